"""Deck pieces for the whole tr_switch with tr_control in d_cosim."""
import os
import shutil
from pathlib import Path

import rfcore
from rfcore import ROOT, code_bits

CLOCK_PERIOD = 100e-9
# One threshold at VCCD/2: a gap between in_low and in_high passes X on each edge, and
# Icarus counts 0 to X to 1 as two rising clock edges.
BRIDGE_IN = "in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=100p fall_delay=100p"
BRIDGE_OUT = "out_low=0 out_high={vccd} out_undef={vccd/2} input_load=1f t_rise=200p t_fall=200p"


def includes(corner):
    return [f".include {corner.header}", f".include {corner.netlist}",
            f".include {ROOT}/circuits/rf_core.spice", f".include {ROOT}/circuits/tr_switch.spice"]


# Supplies ramp in 0.1 us. The kit's p-well to deep n-well diode makes ngspice take time steps
# near 1e-15 s while VDD is below about 1 V, so a slower ramp costs minutes of CPU for each
# microsecond; ramps slower than this are not simulated.
RAMP = 0.1e-6


def supplies(vdd, vccd, vdd_ramp=(0.0, RAMP), vccd_ramp=(0.0, RAMP), vdd_after=()):
    """Supply ramps through the package's estimated 1 Ohm; vdd_after adds (time, level) points."""
    lines = []
    for name, level, (start, length) in (("vdd", vdd, vdd_ramp), ("vccd", vccd, vccd_ramp)):
        points = f"0 0 {start} 0 {start + length} {level}"
        if name == "vdd":
            points += "".join(f" {time} {after}" for time, after in vdd_after)
        lines += [f"vs{name} {name}_s 0 pwl({points})", f"r{name} {name}_s {name} 1"]
    return lines


def pins(corner, tx_code, rx_code, vref_at=0.2e-6, vref=1.2):
    """Clock, VREF and trim pins from the chip's own VCCD logic and bandgap."""
    lines = [
        "vclk clk_s 0 pulse(0 {vccd} 50n 1n 1n 49n 100n)",
        "rclk clk_s clk 1k",
        "* estimated input load of a sky130hd cell",
        "cclk clk 0 2f",
        f"vvref vref_s 0 pwl(0 0 {vref_at} 0 {vref_at + 0.2e-6} {vref})",
        "* bandgap output resistance, estimated",
        "rvref vref_s vref 1k",
    ]
    for port, code in (("tx", tx_code), ("rx", rx_code)):
        for bit, level in enumerate(code_bits(code)):
            lines += [f"vtrim_{port}{bit} trim_{port}{bit}_s 0 dc {{{level}*vccd}}",
                      f"rtrim_{port}{bit} trim_{port}{bit}_s trim_{port}{bit} 1k"]
    return lines


def logic(top="tr_control", inputs=(), outputs=()):
    """tr_control through d_cosim, its outputs through the drive of the hd output cells.

    d_cosim runs one Icarus simulation a process, so a testbench with logic of its own
    compiles it into one top beside tr_control and names its extra ports here.
    """
    analog_in = ["clk", "en", "mode_tx", "reg_ok", *inputs]
    digital_in = [f"d_{name}_in" for name in analog_in]
    digital_out = ["d_tx", "d_rx", "d_pump", "d_ready", *outputs]
    return [
        f"aadc [{' '.join(analog_in)}] [{' '.join(digital_in)}] input_bridge",
        f".model input_bridge adc_bridge {BRIDGE_IN}",
        f"acontrol [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic_model",
        f'.model logic_model d_cosim simulation="ivlng" sim_args=["{top}.vvp"] delay=100p',
        "adac [d_tx d_rx d_pump d_ready] [tx_cell rx_cell pump_cell ready_cell] output_bridge",
        f".model output_bridge dac_bridge {BRIDGE_OUT}",
        "* 2 kOhm stands for the drive of a sky130hd output cell (estimate)",
        "rtxcell tx_cell ctl_tx 2k",
        "rrxcell rx_cell ctl_rx 2k",
        "rpumpcell pump_cell ctl_stop 2k",
        "rreadycell ready_cell ready 2k",
        "* estimated input load of the radio controller on READY",
        "cready ready 0 20f",
    ]


def stage_logic(folder, top="tr_control"):
    """Copies the compiled logic into the run folder.

    ngspice lowercases the text of a .model line, quotes included, so an absolute path to the
    build folder breaks wherever the project sits under a name with capitals; the deck names
    the copy beside it instead.
    """
    built = ROOT / "build" / "rtl" / f"{top}.vvp"
    if not built.is_file():
        raise SystemExit(f"{built} is missing: run make rtl first")
    shutil.copyfile(built, Path(folder) / f"{top}.vvp")


def switch(corner, tx="tx", ant="ant", rx="rx"):
    return [f"xip {tx} {rx} {ant} clk vref trim_tx0 trim_tx1 trim_tx2 trim_rx0 trim_rx1 trim_rx2 "
            f"ctl_tx ctl_rx ctl_stop reg_ok vdd vccd 0 tr_switch {corner.wells}"]


# ngspice lowers the truncation-error tolerance TRTOL from SPICE's 7 to 1 whenever a deck holds an
# XSPICE A device (its xtrtol default), which took 2.7 times the time points of the same circuit
# without the bridges. Each whole-circuit deck states its own TRTOL, and a relaxed one is kept only
# where a run at 1 showed none of its figures more favourable by more than the stated tolerance
# (design notes, CI time). WENDLE_XTRTOL overrides every deck's value for those reference runs.
START_UP_TRTOL = 3
MISSION_TRTOL = 1


def deck(title, body, control, xtrtol=None):
    xtrtol = os.environ.get("WENDLE_XTRTOL", xtrtol)
    options = [f"option xtrtol={float(xtrtol):g}"] if xtrtol is not None else []
    return "\n".join([f"* {title}", *body, ".control", "set num_threads=1", "set filetype=ascii",
                      *options, *control, ".endc", ".end", ""])


def quiet_body(corner, codes, vdd_ramp=(0.0, RAMP), vccd_ramp=(0.0, RAMP), en_at=1e-6, vref_at=0.2e-6,
               vref=1.2, vdd_after=()):
    """The whole switch with its RF ports terminated and no signal, enabled in receive at en_at."""
    return includes(corner) + supplies(corner.vdd, corner.vccd, vdd_ramp, vccd_ramp, vdd_after) + \
        pins(corner, codes["tx"], codes["rx"], vref_at=vref_at, vref=vref) + logic() + switch(corner) + [
        f"ven en_s 0 pwl(0 0 {en_at} 0 {en_at + 1e-9} {corner.vccd})",
        "ren en_s en 1k",
        "vmode mode_s 0 dc 0",
        "rmode mode_s mode_tx 1k",
        "* estimated input loads of sky130hd cells",
        "cen en 0 2f",
        "cmode mode_tx 0 2f",
        "rtx tx 0 50", "rant ant 0 50", "rrx rx 0 50",
    ]


def listing(corner, codes):
    """ngspice's expanded listing of the whole switch, for its device pairs and junctions."""
    text = deck("whole switch listing", quiet_body(corner, codes), ["listing e", "tran 1n 2n"])
    return rfcore.run_ngspice(corner.folder, "listing", text)
