"""startup bench: the whole tr_switch from supply ramp through regulation."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from wendle_meas import raw, transient
from wendle_meas.figures import print_figure
import rf
import rfcore
import stress
import wholechip
from rfcore import F0

# EN comes once the supplies and VREF are up. The run then lasts until the loss step 5 us after
# EN, followed by the 3 us window of the final level, ripple and current.
EN_AT = 0.5e-6
STEP_AT = 5e-6
FINAL_WINDOW = 3e-6
STOP = EN_AT + STEP_AT + FINAL_WINDOW
# A mismatch sample only needs the largest terminal pair from power-up through the approach to
# regulation, so it enables as soon as VREF is up and stops as VPUMP reaches its level.
SAMPLE_STOP = 4e-6
SAMPLE_WINDOW = 1.5e-6
SAMPLE_EN_AT = 0.4e-6
SIGNALS = ["xip.vpump", "xip.ph1", "reg_ok", "ready", "xip.gtx", "xip.grx", "vdd", "vccd"]


def on_gates(codes, listing):
    """Gate nodes that are on once the receive mode is reached: the TX switch and the set trim bits.

    They are found by their bodies in the expanded listing, because an extracted trim bank keeps
    the schematic's name for one unit's gate only.
    """
    bodies = {"xip.xcore.pwt"}
    for side, code in (("t", codes["tx"]), ("r", codes["rx"])):
        bodies |= {f"xip.xcore.p{side}{bit}" for bit, level in enumerate(rfcore.code_bits(code)) if level}
    gates = sorted({nodes[1] for kind, _, nodes, _ in stress.elements(listing)
                    if kind == "m" and nodes[3] in bodies and nodes[1] not in bodies})
    if not gates:
        raise SystemExit("no on gate found in the listing")
    return gates


def regulation(corner, codes, saved, pairs, forward, stop, name="regulation", title="startup", **body):
    """One whole-circuit run from power-up: the saved node voltages and VDD's current, and the
    largest of each device pair and junction. body goes to wholechip.quiet_body (en_at, vref,
    vdd_after)."""
    control = [f"option temp={corner.temp}", f"tran 0.5n {stop} 0 2n",
               f"write {name}.raw " + " ".join(f"v({node})" for node in saved) + " i(vsvdd)"]
    control += stress.maxima_commands(pairs, "pair")
    control += stress.maxima_commands(forward, "junction", signed=True)
    deck = wholechip.deck(f"{title} at {corner.name}", wholechip.quiet_body(corner, codes, **body),
                          control, wholechip.START_UP_TRTOL)
    log = rfcore.run_ngspice(corner.folder, name, deck)
    data = raw.read_raw(corner.folder / f"{name}.raw")
    return data, stress.read_maxima(log, "pair", len(pairs)), stress.read_maxima(log, "junction", len(forward))


def loss_at(corner, codes, levels):
    """Insertion loss at 2.45 GHz in both modes with the gates at each VPUMP level."""
    steps = [f"option temp={corner.temp}"]
    for index, level in enumerate(levels):
        steps.append(f"alter vpump dc={level}")
        for mode, (driven, read) in rf.TRIM_DRIVE.items():
            steps += rfcore.control_alters(corner.vdd, mode, codes["tx"], codes["rx"])
            steps += rfcore.excite(driven)
            steps += ["op", f"ac lin 1 {F0} {F0}", f"write step_{index}_{mode}.raw v({read.lower()})"]
    deck = rfcore.core_deck("loss at the start-up gate levels", corner, "\n".join(steps),
                            vdd=corner.vdd, extra=rfcore.port_sources())
    rfcore.run_ngspice(corner.folder, "step", deck)
    loss = {}
    for index in range(len(levels)):
        for mode, (_, read) in rf.TRIM_DRIVE.items():
            value = raw.read_raw(corner.folder / f"step_{index}_{mode}.raw")[f"v({read.lower()})"][0]
            loss[index, mode] = rfcore.loss_db(value)
    return max(abs(loss[0, mode] - loss[1, mode]) for mode in rf.TRIM_DRIVE)


def main():
    corner = rfcore.Corner()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    stop, window_length, en_at = (SAMPLE_STOP, SAMPLE_WINDOW, SAMPLE_EN_AT) if sample else \
        (STOP, FINAL_WINDOW, EN_AT)
    codes = rf.trim_search(corner)
    wholechip.stage_logic(corner.folder)
    log = wholechip.listing(corner, codes)
    pairs, _ = stress.device_pairs(log)
    forward = stress.junctions(log)
    gates = on_gates(codes, log)
    data, maxima, junction = regulation(corner, codes, SIGNALS + gates, pairs, forward, stop, en_at=en_at)

    t = data["time"].real
    vpump = data["v(xip.vpump)"].real
    idd = -data["i(vsvdd)"].real
    window = (stop - window_length, stop)
    pick = (t >= window[0]) & (t <= window[1])
    final = float(np.mean(vpump[pick]))
    print_figure("vpump_v", final)
    if not sample:
        print_figure("ripple_pct", transient.ripple_pct(t, vpump, *window))
        print_figure("idd_ua", float(np.trapezoid(idd[pick], t[pick]) / (t[pick][-1] - t[pick][0])) * 1e6)
    worst_pair = max(maxima, key=maxima.get)
    print(f"largest pair: {worst_pair[0]} to {worst_pair[1]}")
    print_figure("vmax_v", maxima[worst_pair])
    worst_junction = max(junction, key=junction.get)
    print(f"most forward junction in the start-up run: {worst_junction[0]} over {worst_junction[1]}")
    if sample:
        return

    # settling on the on switch's own gate and the set trim bits' gates, behind their resistors
    settle = {}
    for node in gates:
        wave = data[f"v({node})"].real
        level = float(np.mean(wave[pick]))
        settle[node] = transient.settle_time(t, wave, en_at, tol=0.02, final=level)
    slowest = max(settle, key=settle.get)
    print(f"slowest on gate: {slowest}")
    print_figure("settle_us", settle[slowest] * 1e6)
    print_figure("settle_vpump_us", transient.settle_time(t, vpump, en_at, tol=0.02, final=final) * 1e6)

    v_step = float(np.interp(en_at + STEP_AT, t, vpump))
    print_figure("vpump_5us_v", v_step)
    print_figure("il_step_db", loss_at(corner, codes, (v_step, final)))

    print_figure("well_forward_v", junction[worst_junction])


if __name__ == "__main__":
    main()
