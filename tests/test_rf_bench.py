"""Tests of the rf bench's trim search readback, on copies of tests/cases/trim_point.raw."""
import math
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rf  # noqa: E402

POINT = Path(__file__).parent / "cases" / "trim_point.raw"
HALF = "5.000000000000000e-01,0.000000000000000e+00"


def write_search(folder, voltages):
    """One raw file a mode and code, with v(ant) at the given magnitude."""
    text = POINT.read_text()
    for mode, levels in voltages.items():
        for code, level in enumerate(levels):
            (Path(folder) / f"trim_{mode}_{code}.raw").write_text(text.replace(HALF, f"{level:.15e},0.0"))


def test_half_the_emf_loses_6_db(tmp_path):
    for mode in ("tx", "rx"):
        for code in range(8):
            shutil.copy(POINT, tmp_path / f"trim_{mode}_{code}.raw")
    losses = rf.trim_losses(tmp_path)
    assert set(losses) == {"tx", "rx"}
    assert losses["tx"] == pytest.approx([20 * math.log10(2)] * 8)
    assert losses["rx"] == pytest.approx([20 * math.log10(2)] * 8)


def test_losses_keep_the_code_order(tmp_path):
    levels = [0.5 + 0.05 * code for code in range(8)]
    write_search(tmp_path, {"tx": levels, "rx": levels[::-1]})
    losses = rf.trim_losses(tmp_path)
    assert losses["tx"] == pytest.approx([-20 * math.log10(level) for level in levels])
    assert losses["rx"] == pytest.approx([-20 * math.log10(level) for level in levels[::-1]])


@pytest.mark.parametrize("tx_best, rx_best", [(2, 6), (6, 2)])
def test_search_keeps_the_least_loss(tmp_path, monkeypatch, tx_best, rx_best):
    def fake_ngspice(folder, name, deck):
        write_search(folder, {"tx": [0.9 if code == tx_best else 0.6 for code in range(8)],
                              "rx": [0.9 if code == rx_best else 0.6 for code in range(8)]})

    monkeypatch.setattr(rf.rfcore, "run_ngspice", fake_ngspice)
    corner = SimpleNamespace(header="corner.spice", netlist="core.spice", wells="", folder=tmp_path)
    assert rf.trim_search(corner) == {"tx": tx_best, "rx": rx_best}


def test_missing_run_fails(tmp_path):
    write_search(tmp_path, {"tx": [0.5] * 8, "rx": [0.5] * 8})
    (tmp_path / "trim_rx_5.raw").unlink()
    with pytest.raises(ValueError, match="no such raw file"):
        rf.trim_losses(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_search(tmp_path, {"tx": [0.5] * 8, "rx": [0.5] * 8})
    path = tmp_path / "trim_tx_3.raw"
    path.write_text(path.read_text().replace("5.000000000000000e-01,0.0", "5.0000O0000000000e-01,0.0"))
    with pytest.raises(ValueError, match="non-numeric"):
        rf.trim_losses(tmp_path)
