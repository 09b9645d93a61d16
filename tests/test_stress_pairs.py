"""Terminal pairs of benches/stress.py: which elements count as devices."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stress

# an expanded listing cut down to one element of each kind that the pairs sort
LISTING = """\
   10 : m.xcore.xswt.xm.msky130_fd_pr__nfet_g5v0d10v5 xcore.dts xcore.xswt.g xcore.sts xcore.pwt nfet_model
   11 : c.xcore.xcint.c1 xcore.tx xcore.xcint.a 1e-11
   12 : c.xcore.xrbleed.xc0.c0 xcore.xrbleed.n1 0 1e-15
   13 : c.xcore.cwant xcore.ant 0 6e-14
   14 : c.xcore.cbint xcore.dt 0 7.4e-14
   15 : c.xcore.cbsert xcore.ant 0 7.4e-14
   16 : r.xcore.rdt xcore.dt xcore.dts 0.13
"""


def test_estimated_loads_are_apart():
    pairs, apart = stress.device_pairs(LISTING)
    assert ("xcore.dt", "0") in apart
    assert ("xcore.ant", "0") in apart
    assert ("xcore.xrbleed.n1", "0") in apart
    assert all(b != "0" for _, b in pairs)


def test_devices_and_mim_stay_pairs():
    pairs, _ = stress.device_pairs(LISTING)
    assert ("xcore.tx", "xcore.xcint.a") in pairs
    assert ("xcore.dts", "xcore.xswt.g") in pairs
    assert ("xcore.dt", "xcore.dts") in pairs
