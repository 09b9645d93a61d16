"""powerup bench: the whole tr_switch powered up with EN low, in both supply orders and at a slow ramp."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from wendle_meas import raw
from wendle_meas.figures import print_figure
import rf
import rfcore
import stress
import wholechip

SIGNALS = ["xip.vpump", "xip.ph1", "ready", "xip.gtx", "xip.grx"]
RAMP = wholechip.RAMP
SLOW_RAMP = 10e-6
# (VDD ramp, VCCD ramp, EN, VREF, stop). EN rises before VREF, so the pump must wait for a valid
# reference; each run stops 0.15 to 0.4 us after VREF, once the pump's first transfers have
# shown their junction bias.
CASES = {
    "vdd_first": ((0.0, RAMP), (0.3e-6, RAMP), 0.6e-6, 1.6e-6, 2.0e-6),
    "vccd_first": ((0.3e-6, RAMP), (0.0, RAMP), 0.6e-6, 1.6e-6, 2.0e-6),
    "slow_ramp": ((0.0, SLOW_RAMP), (0.0, SLOW_RAMP), 10.1e-6, 10.25e-6, 10.4e-6),
}


def errors_of(corner, t, wave, case):
    """Errors of one power-up: a switch off, a transfer, READY or a lifted VPUMP before VREF."""
    vdd_ramp, vccd_ramp, _, vref_at, _ = case
    up = max(start + length for start, length in (vdd_ramp, vccd_ramp))
    powered = t >= up
    before_vref = powered & (t < vref_at)
    if np.count_nonzero(before_vref) < 2:
        raise SystemExit("the power-up run holds no time point between the supplies and VREF")
    errors = 0
    errors += int(np.any(wave["xip.gtx"][before_vref] < 0.5 * corner.vdd))
    errors += int(np.any(wave["xip.grx"][before_vref] < 0.5 * corner.vdd))
    ph1 = wave["xip.ph1"][before_vref] > 0.5 * corner.vdd
    errors += int(np.any(ph1[1:] != ph1[:-1]))
    errors += int(np.any(wave["ready"][t < vref_at] > 0.5 * corner.vccd))
    # VPUMP held near VDD by the precharge while the pump waits
    errors += int(np.any(wave["xip.vpump"][before_vref] > corner.vdd + 0.3))
    return errors


def powerup(corner, codes, name, case, forward):
    vdd_ramp, vccd_ramp, en_at, vref_at, stop = case
    body = wholechip.quiet_body(corner, codes, vdd_ramp=vdd_ramp, vccd_ramp=vccd_ramp, en_at=en_at,
                                vref_at=vref_at)
    control = [f"option temp={corner.temp}", f"tran 0.5n {stop} 0 2n",
               f"write {name}.raw " + " ".join(f"v({signal})" for signal in SIGNALS)]
    control += stress.maxima_commands(forward, "junction", signed=True)
    log = rfcore.run_ngspice(corner.folder, name, wholechip.deck(f"power-up, {name}", body, control,
                                                                wholechip.START_UP_TRTOL))
    junction = stress.read_maxima(log, "junction", len(forward))
    data = raw.read_raw(corner.folder / f"{name}.raw")
    wave = {signal: data[f"v({signal})"].real for signal in SIGNALS}
    errors = errors_of(corner, data["time"].real, wave, case)
    worst = max(junction, key=junction.get)
    print(f"power-up {name}: {errors} errors, most forward junction {worst[0]} over {worst[1]} "
          f"at {junction[worst]:.3f} V")
    return errors, junction[worst]


def main():
    corner = rfcore.Corner()
    codes = rf.trim_search(corner)
    wholechip.stage_logic(corner.folder)
    forward = stress.junctions(wholechip.listing(corner, codes))

    # one ngspice run at a time, so that sign-off's count of runs is the count of busy cores
    results = {name: powerup(corner, codes, name, case, forward) for name, case in CASES.items()}
    print_figure("errors", sum(count for count, _ in results.values()))
    print_figure("well_forward_fast_v", max(results["vdd_first"][1], results["vccd_first"][1]))
    print_figure("well_forward_slow_v", results["slow_ramp"][1])
    print_figure("well_forward_v", max(worst for _, worst in results.values()))


if __name__ == "__main__":
    main()
