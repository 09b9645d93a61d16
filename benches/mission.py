"""mission bench: the whole tr_switch with tr_control in d_cosim, from power-up to disable."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from wendle_meas import raw, transient
from wendle_meas.figures import print_figure
import rf
import rfcore
import wholechip
from rfcore import F0

# The radio controller raises FINISHED a few cycles after it disables the switch, and the run
# stops there; STOP only bounds a run whose READY never comes.
STOP = 16e-6
BURST_DBM = 18.0
IL_MAX_DB = 1.8
ISO_MIN_DB = 20.0
WINDOW_CYCLES = 40
STALE_AFTER = 20e-9
SETTLED_SUPPLIES = 0.2e-6
DISABLE_GRACE = 3 * wholechip.CLOCK_PERIOD
# MODE_TX to READY, the radio's turnaround
CHANGE_MAX = 2.5e-6
SIGNALS = ["tx", "ant", "rx", "ready", "en", "mode_tx", "reg_ok", "win_tx", "win_ant", "finished",
           "xip.gtx", "xip.grx", "xip.vpump", "xip.ph1"]


def build(corner, codes):
    emf = transient.available_power_to_emf(BURST_DBM)
    tone = f"sin(2*3.14159265358979*{F0}*time)"
    body = wholechip.includes(corner) + wholechip.supplies(corner.vdd, corner.vccd) + \
        wholechip.pins(corner, codes["tx"], codes["rx"]) + \
        wholechip.logic(top="mission_top", inputs=["ready"], outputs=["d_en", "d_mode", "d_btx", "d_bant", "d_finished"]) + \
        wholechip.switch(corner) + [
        "* radio controller and RF bursts of the testbench",
        "adrive [d_en d_mode] [en_cell mode_cell] output_bridge",
        "ren en_cell en 1k",
        "rmode mode_cell mode_tx 1k",
        "* estimated input loads of sky130hd cells",
        "cen en 0 2f",
        "cmode mode_tx 0 2f",
        "awindow [d_btx d_bant d_finished] [win_tx win_ant finished] window_bridge",
        ".model window_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n",
        f"bpa pa 0 v = {emf} * {tone} * v(win_tx)",
        "rpa pa tx 50",
        f"bantenna antenna 0 v = {emf} * {tone} * v(win_ant)",
        "rantenna antenna ant 50",
        "rlna rx 0 50",
        ".save " + " ".join(f"v({name})" for name in SIGNALS),
    ]
    control = [f"option temp={corner.temp}", "stop when v(finished) > 0.5", f"tran 0.1n {STOP} 0 1n",
               "write mission.raw " + " ".join(f"v({name})" for name in SIGNALS)]
    return wholechip.deck(f"mission at {corner.name}", body, control, wholechip.MISSION_TRTOL)


def edges(t, v, level, rising=True):
    above = v > level
    change = np.flatnonzero(above[1:] != above[:-1]) + 1
    return [t[i] for i in change if above[i] == rising]


def intervals(t, flag):
    """(start, stop) of every run where flag is true."""
    runs, start = [], None
    for time, value in zip(t, flag):
        if value and start is None:
            start = time
        elif not value and start is not None:
            runs.append((start, time))
            start = None
    if start is not None:
        runs.append((start, t[-1]))
    return runs


def window_figures(t, waves, window, driven, p_avail):
    start, stop = window
    pick = (t >= start) & (t <= stop)
    cycles = min(WINDOW_CYCLES, int((stop - start) * F0) - 10)
    if cycles < 10:
        return None, None
    power = {port: transient.power_dbm(abs(transient.fundamental(t[pick], waves[port][pick], F0, cycles)))
             for port in ("ant", "rx", "tx")}
    if driven == "tx":
        return p_avail - power["ant"], p_avail - power["rx"]
    return p_avail - power["rx"], None


def judge(t, waves, vdd, vccd):
    logic_level, drive_level = vccd / 2, vdd / 2
    errors = {"unfinished": int(not np.any(waves["finished"] > 0.5))}
    t_en_rise = edges(t, waves["en"], logic_level)
    t_en_fall = edges(t, waves["en"], logic_level, rising=False)
    toggles = edges(t, waves["mode_tx"], logic_level) + edges(t, waves["mode_tx"], logic_level, rising=False)
    ready_rise = edges(t, waves["ready"], logic_level)
    ready_fall = edges(t, waves["ready"], logic_level, rising=False)
    if not t_en_rise or not t_en_fall:
        raise SystemExit("the stimulus never enabled and disabled the switch")
    t_on, t_off = t_en_rise[0], t_en_fall[-1]

    powered = t > SETTLED_SUPPLIES
    off = (waves["xip.gtx"] < drive_level) & (waves["xip.grx"] < drive_level) & powered
    errors["both_off"] = len(intervals(t, off))

    changes = sorted(toggles + [t_off])
    errors["ready_drop"] = sum(
        1 for fall in ready_fall
        if not any(change - 5e-9 <= fall <= change + 2 * wholechip.CLOCK_PERIOD for change in changes))
    errors["stale_ready"] = sum(
        1 for change in toggles if np.interp(change + STALE_AFTER, t, waves["ready"]) > logic_level)

    reg = waves["reg_ok"] > logic_level
    after = t > t_on
    low_seen = np.cumsum(after & ~reg) > 0
    flag_times = t[after & low_seen & reg]
    first_flag = flag_times[0] if flag_times.size else np.inf
    errors["ready_before_flag"] = sum(1 for rise in ready_rise if rise < first_flag)

    late = t > t_off + DISABLE_GRACE
    errors["left_on"] = int(np.any(waves["ready"][late] > logic_level)) + \
        int(np.any((waves["xip.gtx"][late] < drive_level) | (waves["xip.grx"][late] < drive_level))) + \
        int(len(edges(t[late], waves["xip.ph1"][late], drive_level)) > 0)

    p_avail = BURST_DBM
    figures, wrong_mode, bad_rf, short = {}, 0, 0, 0
    windows = {"tx": intervals(t, waves["win_tx"] > 0.5), "rx": intervals(t, waves["win_ant"] > 0.5)}
    expected = {"tx": 2, "rx": 1}
    missing = sum(max(0, expected[m] - len(windows[m])) for m in windows)
    for mode, runs in windows.items():
        for index, window in enumerate(runs):
            loss, iso = window_figures(t, waves, window, mode, p_avail)
            if loss is None:
                # a burst cut short by READY falling within a few RF cycles of rising
                short += 1
                continue
            middle = 0.5 * (window[0] + window[1])
            tx_on = np.interp(middle, t, waves["xip.gtx"]) > drive_level
            rx_on = np.interp(middle, t, waves["xip.grx"]) > drive_level
            if (mode == "tx" and (tx_on or not rx_on)) or (mode == "rx" and (rx_on or not tx_on)):
                wrong_mode += 1
            figures[f"{mode}{index + 1}_il_db"] = loss
            bad_rf += loss > IL_MAX_DB
            if iso is not None:
                figures[f"{mode}{index + 1}_iso_db"] = iso
                bad_rf += iso < ISO_MIN_DB
    errors["missing_burst"] = missing
    errors["wrong_mode"] = wrong_mode
    errors["rf_window"] = bad_rf
    errors["short_ready"] = short
    if ready_rise:
        figures["first_ready_us"] = (ready_rise[0] - t_on) * 1e6
    turnaround = []
    # the pin's own rise with VCCD at power-up is no mode change
    for change in sorted(time for time in toggles if t_on < time < t_off):
        later = [rise for rise in ready_rise if rise > change]
        turnaround.append(later[0] - change if later else np.inf)
    errors["slow_change"] = sum(1 for time in turnaround if time > CHANGE_MAX)
    if turnaround and np.all(np.isfinite(turnaround)):
        figures["change_us"] = max(turnaround) * 1e6
    return errors, figures


def main():
    corner = rfcore.Corner()
    codes = rf.trim_search(corner)
    wholechip.stage_logic(corner.folder, "mission_top")
    rfcore.run_ngspice(corner.folder, "mission", build(corner, codes))
    data = raw.read_raw(corner.folder / "mission.raw")
    t = data["time"].real
    waves = {name: data[f"v({name})"].real for name in SIGNALS}
    errors, figures = judge(t, waves, corner.vdd, corner.vccd)
    for name, count in errors.items():
        print(f"{name}: {count}")
    for name, value in figures.items():
        print_figure(name, value)
    print_figure("errors", sum(errors.values()))


if __name__ == "__main__":
    main()
