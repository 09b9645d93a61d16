"""startup bench: the whole tr_switch from supply ramp through regulation, and power-up with EN low."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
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

EN_AT = 1e-6
STOP = 9e-6
STEP_AT = 5e-6
FINAL_WINDOW = 3e-6
# A mismatch sample only needs the largest terminal pair from power-up through the approach to
# regulation, so it enables as soon as VREF is up and stops as VPUMP reaches its level.
SAMPLE_STOP = 4e-6
SAMPLE_WINDOW = 1.5e-6
SAMPLE_EN_AT = 0.4e-6
SIGNALS = ["xip.vpump", "xip.ph1", "reg_ok", "ready", "xip.gtx", "xip.grx", "vdd", "vccd"]
# power-up with EN low, in either supply order and at a slow ramp, with VREF only after EN
RAMP = wholechip.RAMP
SLOW_RAMP = 10e-6
POWERUP = {
    "vdd_first": ((0.0, RAMP), (0.3e-6, RAMP), 0.6e-6, 1.6e-6, 2.0e-6),
    "vccd_first": ((0.3e-6, RAMP), (0.0, RAMP), 0.6e-6, 1.6e-6, 2.0e-6),
    "slow_ramp": ((0.0, SLOW_RAMP), (0.0, SLOW_RAMP), 10.1e-6, 10.25e-6, 10.4e-6),
}


def whole_body(corner, codes, vdd_ramp=(0.0, wholechip.RAMP), vccd_ramp=(0.0, wholechip.RAMP),
               en_at=EN_AT, vref_at=0.2e-6):
    return wholechip.includes(corner) + \
        wholechip.supplies(corner.vdd, corner.vccd, vdd_ramp, vccd_ramp) + \
        wholechip.pins(corner, codes["tx"], codes["rx"], vref_at=vref_at) + \
        wholechip.logic() + wholechip.switch(corner) + [
        f"ven en_s 0 pwl(0 0 {en_at} 0 {en_at + 1e-9} {corner.vccd})",
        "ren en_s en 1k",
        "vmode mode_s 0 dc 0",
        "rmode mode_s mode_tx 1k",
        "* estimated input loads of sky130hd cells",
        "cen en 0 2f",
        "cmode mode_tx 0 2f",
        "* RF ports terminated, no signal",
        "rtx tx 0 50", "rant ant 0 50", "rrx rx 0 50",
    ]


def listing(corner, codes):
    deck = wholechip.deck("startup listing", whole_body(corner, codes), ["listing e", "tran 1n 2n"])
    return rfcore.run_ngspice(corner.folder, "listing", deck)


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


def regulation(corner, codes, gates, pairs, forward, stop, en_at):
    saved = SIGNALS + gates
    control = [f"option temp={corner.temp}", f"tran 0.5n {stop} 0 2n",
               "write regulation.raw " + " ".join(f"v({name})" for name in saved) + " i(vsvdd)"]
    control += stress.maxima_commands(pairs, "pair")
    control += stress.maxima_commands(forward, "junction", signed=True)
    deck = wholechip.deck(f"startup at {corner.name}", whole_body(corner, codes, en_at=en_at), control,
                          wholechip.START_UP_TRUNCATION)
    log = rfcore.run_ngspice(corner.folder, "regulation", deck)
    data = raw.read_raw(corner.folder / "regulation.raw")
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


def powerup(corner, codes, name, case, forward):
    """Errors of one power-up with EN low, and the most forward junction during it."""
    vdd_ramp, vccd_ramp, en_at, vref_at, stop = case
    body = whole_body(corner, codes, vdd_ramp=vdd_ramp, vccd_ramp=vccd_ramp, en_at=en_at,
                      vref_at=vref_at)
    control = [f"option temp={corner.temp}", f"tran 0.5n {stop} 0 2n",
               f"write {name}.raw " + " ".join(f"v({signal})" for signal in SIGNALS)]
    control += stress.maxima_commands(forward, "junction", signed=True)
    log = rfcore.run_ngspice(corner.folder, name, wholechip.deck(f"power-up, {name}", body, control,
                                                                wholechip.START_UP_TRUNCATION))
    junction = stress.read_maxima(log, "junction", len(forward))
    data = raw.read_raw(corner.folder / f"{name}.raw")
    t = data["time"].real
    wave = {signal: data[f"v({signal})"].real for signal in SIGNALS}
    up = max(start + length for start, length in (vdd_ramp, vccd_ramp))
    powered = t >= up
    before_vref = powered & (t < vref_at)
    errors = 0
    # both switches on from the moment both supplies are up until regulation can start
    errors += int(np.any(wave["xip.gtx"][before_vref] < 0.5 * corner.vdd))
    errors += int(np.any(wave["xip.grx"][before_vref] < 0.5 * corner.vdd))
    # no pump transfer and no READY before VREF is valid
    ph1 = wave["xip.ph1"] > 0.5 * corner.vdd
    errors += int(np.any(ph1[before_vref][1:] != ph1[before_vref][:-1]))
    errors += int(np.any(wave["ready"][t < vref_at] > 0.5 * corner.vccd))
    # VPUMP held near VDD by the precharge while the pump waits
    errors += int(np.any(wave["xip.vpump"][before_vref] > corner.vdd + 0.3))
    worst = max(junction, key=junction.get)
    print(f"power-up {name}: {errors} errors, most forward junction {worst[0]} over {worst[1]} "
          f"at {junction[worst]:.3f} V")
    return errors, junction[worst]


def main():
    corner = rfcore.Corner()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    stop, window_length, en_at = (SAMPLE_STOP, SAMPLE_WINDOW, SAMPLE_EN_AT) if sample else \
        (STOP, FINAL_WINDOW, EN_AT)
    codes = rf.trim_search(corner)
    wholechip.stage_logic(corner.folder)
    log = listing(corner, codes)
    pairs, _ = stress.device_pairs(log)
    forward = stress.junctions(log)
    # the power-up transients run beside the start-up run, one ngspice process each
    pool = ThreadPoolExecutor(len(POWERUP))
    powerups = {} if sample else {name: pool.submit(powerup, corner, codes, name, case, forward)
                                  for name, case in POWERUP.items()}
    gates = on_gates(codes, log)
    data, maxima, junction = regulation(corner, codes, gates, pairs, forward, stop, en_at)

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
        settle[node] = transient.settle_time(t, wave, EN_AT, tol=0.02, final=level)
    slowest = max(settle, key=settle.get)
    print(f"slowest on gate: {slowest}")
    print_figure("settle_us", settle[slowest] * 1e6)
    print_figure("settle_vpump_us", transient.settle_time(t, vpump, EN_AT, tol=0.02, final=final) * 1e6)

    v_step = float(np.interp(EN_AT + STEP_AT, t, vpump))
    print_figure("vpump_5us_v", v_step)
    print_figure("il_step_db", loss_at(corner, codes, (v_step, final)))

    errors = 0
    ramp_forward = {}
    for name, job in powerups.items():
        count, worst = job.result()
        errors += count
        ramp_forward[name] = worst
    pool.shutdown()
    print_figure("powerup_errors", errors)
    print_figure("well_forward_fast_v", max(junction[worst_junction], ramp_forward["vdd_first"],
                                            ramp_forward["vccd_first"]))
    print_figure("well_forward_slow_v", ramp_forward["slow_ramp"])
    print_figure("well_forward_v", max(junction[worst_junction], *ramp_forward.values()))


if __name__ == "__main__":
    main()
