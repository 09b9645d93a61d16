"""compression bench: trim, then single-tone transients TX to ANT, swept on to P1dB and the safe input."""
import os
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from wendle_meas import raw, transient
from wendle_meas.figures import print_figure
import rf
import rfcore
import stress
from rfcore import F0

POWERS_DBM = (0.0, 6.0, 12.0, 18.0, 24.0)
STRESS_DBM = 18.0
# VPUMP can sit near 5.25 V in silicon (VREF +2 %, comparator offset, ripple), so the
# stress run is repeated there; loss and compression stay at the bottom of the window.
VPUMP_STRESS = 5.25
STOP = 15e-9
CYCLES = 10

# P1dB and safe-input searches
TOP_DBM = 30.0
SEARCH_STEP_DB = 6.0
REFINEMENTS = 1
PAIR_LIMIT_V = 5.5


def deck(corner, code, p_dbm, vpump):
    emf = transient.available_power_to_emf(p_dbm)
    source = f"sin(0 {emf} {F0} 0)"
    steps = [f"option temp={corner.temp}", "listing e",
             f"tran 2p {STOP} 0 8p", "write tran.raw all"]
    body = rfcore.core_deck(f"compression at {p_dbm} dBm", corner, "\n".join(steps), vdd=corner.vdd,
                            vpump=vpump, tx_code=code, rx_code=rfcore.UNTRIMMED_CODE, mode="tx",
                            extra=rfcore.port_sources("TX", tran=source))
    return body


class Point(NamedTuple):
    pout: float
    vmax: float
    pair: tuple
    substrate: float
    peaks: dict


def run_point(corner, code, p_dbm, vpump):
    name = f"tran_{p_dbm:g}dbm_{vpump:g}v"
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    log = rfcore.run_ngspice(folder, "tran", deck(corner, code, p_dbm, vpump))
    data = raw.read_raw(folder / "tran.raw")
    time = data["time"].real
    waves = {key[2:-1] if key.startswith("v(") else key: value.real for key, value in data.items()
             if key not in ("_scale", "time")}
    waves["0"] = np.zeros_like(time)
    pairs, apart = stress.device_pairs(log)
    missing = [pair for pair in pairs + apart if pair[0] not in waves or pair[1] not in waves]
    if missing:
        raise SystemExit(f"{len(missing)} device terminals were not saved, first {missing[0]}")
    peaks = transient.pair_peaks(waves, pairs)
    pair = max(peaks, key=peaks.get)
    substrate, _ = transient.max_pair_voltage(waves, apart)
    vout = transient.fundamental(time, waves["ant"], F0, CYCLES)
    return Point(transient.power_dbm(abs(vout)), peaks[pair], pair, substrate, peaks)


def point_line(p_dbm, point, vpump):
    where = f"{p_dbm:g} dBm" if vpump == rfcore.VPUMP_BENCH else f"{p_dbm:g} dBm, VPUMP {vpump:g} V"
    return (f"at {where}: out {point.pout:.3f} dBm, "
            f"largest pair {point.vmax:.3f} V ({point.pair[0]}, {point.pair[1]})")


def extend(corner, code, vpump, points, value, estimate):
    """Searches on from points ({p_dbm: Point}), adding every new run to them."""
    def measure(p_dbm):
        points[p_dbm] = run_point(corner, code, p_dbm, vpump)
        return value(points[p_dbm])

    known = {p: value(point) for p, point in points.items()}
    transient.search_input(measure, known, estimate, TOP_DBM, SEARCH_STEP_DB, REFINEMENTS)
    return sorted(points)


def report_p1db(corner, code, low):
    pins = extend(corner, code, rfcore.VPUMP_BENCH, low, lambda point: point.pout, transient.p1db)
    pout = [low[p].pout for p in pins]
    p1db = transient.p1db(pins, pout)
    if p1db is None:
        drop = transient.compression(pins, pout, pins[-1])
        print(f"no 1 dB compression up to {pins[-1]:g} dBm ({drop:.3f} dB there); "
              "p1db_dbm is printed as the end of the sweep")
        p1db = pins[-1]
    print_figure("p1db_dbm", p1db)


def report_safe_input(corner, code, high):
    lowest = high[STRESS_DBM]
    if lowest.vmax >= PAIR_LIMIT_V:
        print(f"the largest pair is past {PAIR_LIMIT_V:g} V already at {STRESS_DBM:g} dBm with VPUMP "
              f"{VPUMP_STRESS:g} V, the lowest point run there; safe_input_dbm is printed as that point")
        print(f"safe input set by {lowest.pair[0]} to {lowest.pair[1]}")
        print_figure("safe_input_dbm", STRESS_DBM)
        return

    def crossing(pins, peaks):
        return transient.first_pair_at_level(pins, peaks, PAIR_LIMIT_V)

    def estimate(pins, peaks):
        found = crossing(pins, peaks)
        return None if found is None else found[0]

    pins = extend(corner, code, VPUMP_STRESS, high, lambda point: point.peaks, estimate)
    found = crossing(pins, [high[p].peaks for p in pins])
    if found is None:
        print(f"no pair reaches {PAIR_LIMIT_V:g} V up to {pins[-1]:g} dBm with VPUMP {VPUMP_STRESS:g} V; "
              "safe_input_dbm is printed as the end of the sweep")
        found = (pins[-1], high[pins[-1]].pair)
    safe, pair = found
    print(f"safe input set by {pair[0]} to {pair[1]}")
    print_figure("safe_input_dbm", safe)


def main():
    corner = rfcore.Corner()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    code = rf.trim_search(corner)["tx"]
    print_figure("trim_tx_code", code)
    low = {p: run_point(corner, code, p, rfcore.VPUMP_BENCH) for p in POWERS_DBM}
    high = {STRESS_DBM: run_point(corner, code, STRESS_DBM, VPUMP_STRESS)}
    pins = sorted(low)
    print_figure("drop_db", transient.compression(pins, [low[p].pout for p in pins], STRESS_DBM))

    # SIGNOFF_SEED is set for mismatch samples only. A sample is judged on vmax_v alone and the searches
    # would add up to five runs to each, so they are left to the nominal run.
    if sample:
        print("mismatch sample: the P1dB and safe-input searches are not run, since a sample is judged "
              "on vmax_v alone; p1db_dbm and safe_input_dbm come from the nominal run")
    else:
        report_p1db(corner, code, low)
        report_safe_input(corner, code, high)

    stress_low, stress_high = low[STRESS_DBM], high[STRESS_DBM]
    print_figure("vmax_480_v", stress_low.vmax)
    print_figure("vmax_525_v", stress_high.vmax)
    worst = max(stress_low, stress_high, key=lambda point: point.vmax)
    print(f"largest pair at {STRESS_DBM:g} dBm: {worst.pair[0]} to {worst.pair[1]}")
    print_figure("vmax_v", worst.vmax)
    print_figure("substrate_v", max(stress_low.substrate, stress_high.substrate))
    for vpump, points in ((rfcore.VPUMP_BENCH, low), (VPUMP_STRESS, high)):
        for p in sorted(points):
            print(point_line(p, points[p], vpump))


if __name__ == "__main__":
    main()
