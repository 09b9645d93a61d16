"""model bench: block figures of the drawn core, rf_model in Icarus, and the transistors' .ac."""
import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from wendle_meas import raw, sparams
from wendle_meas.figures import print_figure
import rf
import rfcore
from rfcore import BAND, F0, ROOT, VPUMP_BENCH

# gate levels of the on-resistance fit beside VPUMP_BENCH: VDD, where a precharged pump leaves the
# gates, and the top of the regulation window
VPUMP_HIGH = 5.25
OMEGA = 2 * math.pi * F0

CORE = ROOT / "circuits" / "rf_core.spice"

# rf_core elements behind each fixed figure of rf_model, TX side first; the RX side must match
FIXED = {
    "C_BLOCK": ("xcint", "xcinr"),
    "C_BLOCK_PLATE": ("cbint", "cbinr"),
    "C_SOURCE": ("xcst", "xcsr"),
    "C_SERIES": ("xcsert", "xcserr"),
    "C_SERIES_PLATE": ("cbsert", "cbserr"),
    "C_ANT": ("xc1t", "xc1r"),
    "C_WIRE": ("cwant",),
    "R_BLEED": ("xrbleed",),
    "R_DRAIN": ("rdt", "rdr"),
    "R_SOURCE": ("rst", "rsr"),
    "L_SHUNT": ("lst", "lsr"),
    "INDUCTOR": ("xlt", "xlr"),
}
RESISTANCES = ("R_BLEED", "R_DRAIN", "R_SOURCE")
# switch and trim bank instances, which the bench measures as cells of their own
MEASURED_CELLS = {"xswt": "shunt_switch", "xswr": "shunt_switch",
                  "xtrimt": "trim_bank", "xtrimr": "trim_bank"}
# rf_core parameters that set shunt-path elements, declared in the block deck at rf_core's defaults
SHUNT_PARAMETERS = ("r_drain", "r_source", "l_shunt")
# An ideal inductor straight across its probe source is a loop of voltage branches at the operating
# point, and ngspice only reaches it through gmin and source stepping. So inductors are probed
# through this series resistance, which is taken off again.
PROBE_SERIES = 1.0
CORE_WELLS = ("sw_pw_area", "sw_pw_perim", "sw_dnw_area", "sw_dnw_perim",
              "unit_pw_area", "unit_pw_perim", "unit_dnw_area", "unit_dnw_perim")

# pump transient: CLK from 0.2 us, every edge pumping, 5.2 us of approach
CLOCK_START = 0.2e-6
HALF_PERIOD = 50e-9
PUMP_STOP = 5.4e-6
# The first edges start the toggle stage and are left out of the fit. The approach is not quite
# exponential, so the fit stops a little above the regulation window and follows the part that
# regulation uses.
FIT_SKIP = 4
# highest regulation threshold, VREF + 2 % over the divider's 0.24
REGULATED_TOP = 1.224 / 0.24
FIT_TOP = REGULATED_TOP + 0.25

SUMMARY = "model_bench.json"
MODEL_SOURCES = [ROOT / "model" / "rf_model.sv", ROOT / "benches" / "model_tb.sv"]
MODE_LINE = re.compile(r"^mode (tx|rx) loss_tx_db (\S+) loss_rx_db (\S+) isolation_db (\S+) "
                       r"return_loss_db (\S+)$")
SWEEP_LINE = re.compile(r"^sweep (tx|rx) ([0-7]) loss_db (\S+) return_loss_db (\S+)$")
BAND_LINE = re.compile(r"^band (\S+) isolation_db (\S+)$")


def core_text(path=CORE):
    """rf_core with its continuation lines joined."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def core_elements(path=CORE):
    """rf_core's elements, its well figures and the defaults of its shunt-path parameters.

    Every element must stand for a part of rf_model, so that one added to rf_core fails the bench
    until the model follows it.
    """
    lines = core_text(path)
    elements, wells, defaults = {}, {}, {}
    for line in lines:
        fields = line.split()
        lowered = line.lower()
        if fields and fields[0][0].isalpha():
            elements[fields[0].lower()] = fields
        elif lowered.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line):
                wells[name] = float(value)
        elif lowered.startswith(".subckt rf_core "):
            defaults = dict(re.findall(r"(\w+)=(\S+)", line))
    missing = [name for name in CORE_WELLS if name not in wells]
    missing += [name for name in SHUNT_PARAMETERS if name not in defaults]
    missing += [name for names in FIXED.values() for name in names if name not in elements]
    missing += [name for name in MEASURED_CELLS if name not in elements]
    if missing:
        raise SystemExit(f"rf_core holds no {', '.join(missing)}")

    for name, cell in MEASURED_CELLS.items():
        if split_element(elements[name])[1][0] != cell:
            raise SystemExit(f"rf_core's {name} is not a {cell}")
    modelled = {name for names in FIXED.values() for name in names} | set(MEASURED_CELLS)
    unmodelled = [name for name, fields in elements.items()
                  if name not in modelled and split_element(fields)[1][0] != "well_junction"]
    if unmodelled:
        raise SystemExit(f"rf_model has no part for rf_core's {', '.join(unmodelled)}")
    return elements, wells, {name: defaults[name] for name in SHUNT_PARAMETERS}


def split_element(fields):
    """Nodes, and the cell or value with its parameters, of one element line."""
    if fields[0][0].lower() == "x":
        parameters = [field for field in fields[1:] if "=" in field]
        cell_at = len(fields) - len(parameters) - 1
        return fields[1:cell_at], fields[cell_at:]
    return fields[1:3], fields[3:]


def probe_line(name, fields, series=0):
    """An rf_core element with its first node on a probe and every other node on ground."""
    nodes, tail = split_element(fields)
    lines = [f"vp_{name} p_{name} 0 dc 0 ac 1"]
    probe = f"p_{name}"
    if series:
        lines.append(f"rq_{name} p_{name} q_{name} {series}")
        probe = f"q_{name}"
    return lines + [" ".join([f"{fields[0]}_probe", probe] + ["0"] * (len(nodes) - 1) + tail)]


def magic_values(corner):
    values = dict(word.split("=") for word in corner.wells.split())
    return float(values["switch_cmagic"]), float(values["bank_cmagic"])


def switch_lines(name, wells, magic, vdd, gate, on):
    """One shunt_switch with its drain on an AC probe and its source at AC ground."""
    level = 0 if on else vdd
    return [
        f"vp_{name} p_{name} 0 dc {level} ac 1",
        f"vs_{name} s_{name} 0 dc {level}",
        f"vg_{name} g_{name} 0 dc {gate if on else 0}",
        f"vb_{name} b_{name} 0 dc {level}",
        f"x_{name} p_{name} s_{name} g_{name} b_{name} body_{name} well_{name} vdd 0 shunt_switch",
        f"xj_{name} body_{name} well_{name} 0 well_junction pw_area={wells['sw_pw_area']} "
        f"pw_perim={wells['sw_pw_perim']} dnw_area={wells['sw_dnw_area']} "
        f"dnw_perim={wells['sw_dnw_perim']} pw_magic={magic} dnw_magic={magic}",
    ]


def bank_lines(code, wells, magic, vdd, gate):
    """One trim_bank at a code, its node on an AC probe, gates behind 1 k as from a gate driver."""
    name = f"trim{code}"
    lines = [f"vp_{name} p_{name} 0 dc 0 ac 1"]
    pins = []
    for bit, on in enumerate(rfcore.code_bits(code)):
        lines += [f"vg_{name}_{bit} gs_{name}_{bit} 0 dc {gate * on}",
                  f"rg_{name}_{bit} gs_{name}_{bit} g_{name}_{bit} 1k",
                  f"vb_{name}_{bit} b_{name}_{bit} 0 dc {vdd * (1 - on)}",
                  f"xj_{name}_{bit} body_{name}_{bit} well_{name}_{bit} 0 well_junction "
                  f"pw_area={(1 << bit) * wells['unit_pw_area']} "
                  f"pw_perim={(1 << bit) * wells['unit_pw_perim']} "
                  f"dnw_area={(1 << bit) * wells['unit_dnw_area']} "
                  f"dnw_perim={(1 << bit) * wells['unit_dnw_perim']} "
                  f"pw_magic={magic} dnw_magic={magic}"]
        pins.append(f"g_{name}_{bit} b_{name}_{bit}")
    bodies = " ".join(f"body_{name}_{bit} well_{name}_{bit}" for bit in range(3))
    lines.append(f"x_{name} p_{name} {' '.join(pins)} {bodies} vdd 0 trim_bank")
    return lines


def measure_blocks(corner, tag, vdd, temp):
    """Admittance of every element of one side at F0, at one supply and temperature."""
    elements, wells, defaults = core_elements()
    switch_magic, bank_magic = magic_values(corner)
    lines = [f"* model blocks at {corner.name}, {vdd} V and {temp} C",
             f".include {corner.header}", f".include {corner.netlist}", f"vdd vdd 0 {vdd}",
             ".param " + " ".join(f"{name}={value}" for name, value in defaults.items())]
    probes, series = [], {}

    # fixed elements, each on its own probe
    for figure, names in FIXED.items():
        if any(split_element(elements[name])[1] != split_element(elements[names[0]])[1]
               for name in names[1:]):
            raise SystemExit(f"rf_core: {' and '.join(names)} differ, and rf_model holds one side")
        series[names[0]] = PROBE_SERIES if names[0][0] == "l" else 0
        lines += probe_line(names[0], elements[names[0]], series[names[0]])
        probes.append(names[0])

    # switch on at three gate levels, and off
    levels = {"on_vdd": vdd, "on": VPUMP_BENCH, "on_high": VPUMP_HIGH, "off": 0}
    for name, gate in levels.items():
        lines += switch_lines(name, wells, switch_magic, vdd, gate, name != "off")
        probes.append(name)

    # trim bank at each code
    for code in range(8):
        lines += bank_lines(code, wells, bank_magic, vdd, VPUMP_BENCH)
        probes.append(f"trim{code}")

    currents = " ".join(f"i(vp_{name})" for name in probes)
    lines += [".control", "set num_threads=1", "set filetype=ascii", f"option temp={temp}",
              f"ac lin 1 {F0} {F0}", f"write blocks_{tag}.raw {currents}", ".endc", ".end", ""]
    rfcore.run_ngspice(corner.folder, f"blocks_{tag}", "\n".join(lines))

    data = raw.read_raw(corner.folder / f"blocks_{tag}.raw")
    admittance = {"gate_levels": levels}
    for name in probes:
        key = f"i(vp_{name})"
        if key not in data:
            raise SystemExit(f"blocks_{tag}.raw holds no {key}")
        admittance[name] = -complex(data[key][0])
        if series.get(name):
            admittance[name] = 1 / (1 / admittance[name] - series[name])
    return admittance


def model_parameters(admittance):
    """rf_model's parameters from the measured admittances."""
    parameters = {}
    for figure, names in FIXED.items():
        value = admittance[names[0]]
        if figure in RESISTANCES:
            parameters[figure] = 1 / value.real
        elif figure == "INDUCTOR":
            impedance = 1 / value
            parameters["L_SERIES"] = impedance.imag / OMEGA
            parameters["Q_INDUCTOR"] = impedance.imag / impedance.real
            parameters["F_INDUCTOR"] = F0
        elif figure == "L_SHUNT":
            parameters[figure] = (1 / value).imag / OMEGA
        else:
            parameters[figure] = value.imag / OMEGA

    # R_on = R_SERIES + K / (v - VT_FIT) through the three gate levels
    levels = admittance["gate_levels"]
    names = ("on_vdd", "on", "on_high")
    (v1, v2, v3), (r1, r2, r3) = zip(*((levels[name], (1 / admittance[name]).real) for name in names))
    if not (v1 < v2 < v3 and r1 > r2 > r3 > 0):
        raise SystemExit(f"on resistance {r1:.4g}, {r2:.4g}, {r3:.4g} Ohm at {v1}, {v2}, {v3} V "
                         f"does not fall with the gate level")
    ratio = (r1 - r2) * (v3 - v2) / ((r2 - r3) * (v2 - v1))
    threshold = (v3 - ratio * v1) / (1 - ratio)
    slope = (r1 - r2) / (1 / (v1 - threshold) - 1 / (v2 - threshold))
    parameters["R_ON"] = r2
    parameters["R_SERIES"] = r2 - slope / (v2 - threshold)
    parameters["VGATE_FIT"] = v2
    parameters["VT_FIT"] = threshold
    if not (0 < threshold < v1 and slope > 0 and parameters["R_SERIES"] >= 0):
        raise SystemExit(f"on resistance {r1:.4g}, {r2:.4g}, {r3:.4g} Ohm at {v1}, {v2}, {v3} V "
                         f"fits no threshold below {v1} V and no series part of zero or more")

    off = admittance["off"]
    parameters["C_OFF"] = off.imag / OMEGA
    parameters["R_OFF"] = 1 / off.real
    for code in range(8):
        bank = admittance[f"trim{code}"]
        parameters[f"C_TRIM{code}"] = bank.imag / OMEGA
        parameters[f"Q_TRIM{code}"] = bank.imag / bank.real

    for name, value in parameters.items():
        if not math.isfinite(value) or value < 0:
            raise SystemExit(f"model parameter {name} = {value} is not a positive number")
    return parameters


def write_parameters(folder, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["// rf_model parameters measured by benches/model.py; generated, do not edit"]
    lines += [f"defparam rf.{name} = {value:.9g};" for name, value in parameters.items()]
    (folder / "rf_model_parameters.svh").write_text("\n".join(lines) + "\n")


def run_testbench(folder, work, name, arguments):
    """model_tb in Icarus with the parameters in folder; returns its output lines."""
    work = Path(work or folder)
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "model_tb.vvp"
    compile_step = subprocess.run(
        ["iverilog", "-g2012", "-DCORNER_PARAMETERS", f"-I{folder}", "-s", "model_tb", "-o",
         str(binary)] + [str(source) for source in MODEL_SOURCES],
        capture_output=True, text=True)
    if compile_step.returncode != 0 or compile_step.stdout.strip() or compile_step.stderr.strip():
        raise SystemExit(f"iverilog failed on rf_model: {compile_step.stdout}{compile_step.stderr}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: vvp took {cpu:.2f} s of CPU")
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise SystemExit(f"vvp failed on rf_model: {run.stderr.strip() or run.returncode}")
    return run.stdout.splitlines()


def run_model(folder, kept_tx, kept_rx, work=None, vpump=VPUMP_BENCH):
    """Both modes at the kept codes and each side's code sweep; every output line must parse."""
    lines = run_testbench(folder, work, "model_tb", [f"+trim_tx={kept_tx}", f"+trim_rx={kept_rx}",
                                                     f"+vpump={vpump}", f"+freq={F0}"])
    modes, sweeps = {}, {"tx": {}, "rx": {}}
    for line in lines:
        mode = MODE_LINE.match(line)
        sweep = SWEEP_LINE.match(line)
        if mode:
            values = [float(value) for value in mode.groups()[1:]]
            modes[mode.group(1)] = dict(zip(("loss_tx_db", "loss_rx_db", "isolation_db",
                                             "return_loss_db"), values))
        elif sweep:
            sweeps[sweep.group(1)][int(sweep.group(2))] = (float(sweep.group(3)), float(sweep.group(4)))
        else:
            raise SystemExit(f"rf_model printed an unexpected line: {line!r}")
    if sorted(modes) != ["rx", "tx"] or any(len(sweeps[side]) != 8 for side in sweeps):
        raise SystemExit("rf_model output is incomplete")
    every = [v for mode in modes.values() for v in mode.values()]
    every += [v for side in sweeps.values() for pair in side.values() for v in pair]
    if not all(math.isfinite(value) for value in every):
        raise SystemExit("rf_model printed a value that is not a finite number")
    return modes, sweeps


def run_band(folder, kept_tx, kept_rx, frequencies, work=None, vpump=VPUMP_BENCH):
    """Transmit isolation at the kept codes at each of frequencies, which must be evenly spaced."""
    lines = run_testbench(folder, work, "model_band", [
        f"+trim_tx={kept_tx}", f"+trim_rx={kept_rx}", f"+vpump={vpump}",
        f"+band_points={len(frequencies)}", f"+band_low={frequencies[0]}", f"+band_high={frequencies[-1]}"])
    found, isolation = [], []
    for line in lines:
        point = BAND_LINE.match(line)
        if not point:
            raise SystemExit(f"rf_model printed an unexpected line: {line!r}")
        found.append(float(point.group(1)))
        isolation.append(float(point.group(2)))
    if len(found) != len(frequencies) or not np.allclose(found, frequencies, rtol=1e-8, atol=0):
        raise SystemExit(f"rf_model ran at {found} Hz, not at the transistors' {list(frequencies)} Hz")
    if not all(math.isfinite(value) for value in isolation):
        raise SystemExit("rf_model printed a value that is not a finite number")
    return isolation


def pump_deck(corner):
    """charge_pump and clock_driver with PUMP on SAMPLE, so every CLK edge transfers."""
    vdd = corner.vdd
    return "\n".join([
        f"* model pump at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vdd vdd 0 {vdd}",
        f"vccd vccd 0 {corner.vccd}",
        f"vclk clk_s 0 pulse(0 {vdd} {CLOCK_START} 1n 1n {HALF_PERIOD - 1e-9} {2 * HALF_PERIOD})",
        "rclk clk_s clk 100",
        f"vrun run_s 0 pwl(0 0 0.1u 0 0.101u {vdd})",
        "rrun run_s run 1k",
        "vref vref_s 0 1.2",
        "rref vref_s vref 1k",
        "xdriver clk run sample sample ph1 ph2 pass1 pass2 vdd 0 clock_driver",
        "xpump ph1 ph2 pass1 pass2 run vpump vdd 0 charge_pump",
        "* the comparator stays as VPUMP's divider load, its decision unused",
        "xcomp vpump vref sample decision reg_ok high vdd vccd 0 pump_comparator",
        "xdis high decision run vpump vdd 0 pump_discharge",
        "* the gate drivers' and RF core's load, as on the pump bench",
        "cgates vpump 0 3.5p",
        "creg reg_ok 0 5f",
        ".control", "set num_threads=1", "set filetype=ascii", f"option temp={corner.temp}",
        f"tran 0.2n {PUMP_STOP} 0 0.5n", "write pump.raw v(vpump)", ".endc", ".end", ""])


def fit_exponential(time, level):
    """v(t) = final - step exp(-t / tau) by least squares, with tau searched on a log grid."""
    def residual(tau):
        basis = np.column_stack([np.ones_like(time), -np.exp(-(time - time[0]) / tau)])
        solution, *_ = np.linalg.lstsq(basis, level, rcond=None)
        return float(np.sqrt(np.mean((basis @ solution - level) ** 2))), solution

    grid = np.geomspace(0.05e-6, 100e-6, 400)
    best = int(np.argmin([residual(tau)[0] for tau in grid]))
    if best in (0, len(grid) - 1):
        raise SystemExit(f"VPUMP fits no time constant inside {grid[0]:.3g} to {grid[-1]:.3g} s")

    # golden-section refinement between the grid neighbours
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if residual(math.exp(left))[0] < residual(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    rms, (final, _) = residual(tau)
    return final, tau, rms


def measure_pump(corner):
    """Final level and time constant of VPUMP, from its level just before each edge."""
    rfcore.run_ngspice(corner.folder, "pump", pump_deck(corner))
    data = raw.read_raw(corner.folder / "pump.raw")
    time, vpump = data["time"].real, data["v(vpump)"].real
    edges = np.arange(CLOCK_START + FIT_SKIP * HALF_PERIOD, PUMP_STOP - 1e-9, HALF_PERIOD)
    levels = np.interp(edges - 2e-9, time, vpump)
    if levels[-1] < REGULATED_TOP:
        raise SystemExit(f"VPUMP reached only {levels[-1]:.3f} V in {PUMP_STOP * 1e6:.1f} us, below "
                         f"the highest regulation threshold of {REGULATED_TOP:.2f} V")
    inside = levels <= FIT_TOP
    return fit_exponential(edges[inside], levels[inside])


def transistor_figures(corner):
    kept = rf.trim_search(corner)
    networks = rf.measure(corner, kept["tx"], kept["rx"], "trimmed")
    tx, rx = networks["tx"], networks["rx"]
    figures = {
        "loss_tx_db": sparams.transmission_db(tx, "ANT", "TX", F0),
        "loss_rx_db": sparams.transmission_db(rx, "RX", "ANT", F0),
        "isolation_db": sparams.transmission_db(tx, "RX", "TX", F0),
        "return_loss_tx_db": sparams.transmission_db(tx, "ANT", "ANT", F0),
        "return_loss_rx_db": sparams.transmission_db(rx, "ANT", "ANT", F0),
        "iso_db": sparams.worst_transmission_db(tx, "RX", "TX", BAND),
    }
    figures["band_hz"] = [float(freq) for freq in tx.f]
    figures["band_isolation_db"] = [sparams.transmission_db(tx, "RX", "TX", freq) for freq in tx.f]
    figures["trim_losses_db"] = rf.trim_losses(corner.folder)
    return kept, figures


def loss_error(modes, transistor):
    """Larger of the two modes' differences in insertion loss, model against transistors."""
    return max(abs(modes["tx"]["loss_tx_db"] - transistor["loss_tx_db"]),
               abs(modes["rx"]["loss_rx_db"] - transistor["loss_rx_db"]))


def isolation_error(model_isolation, transistor_isolation):
    """Largest difference in transmit isolation over the band, point by point."""
    if not model_isolation or len(model_isolation) != len(transistor_isolation):
        raise SystemExit(f"the model has {len(model_isolation)} band points and the transistors "
                         f"{len(transistor_isolation)}")
    return max(abs(model - transistor) for model, transistor in zip(model_isolation, transistor_isolation))


def main():
    corner = rfcore.Corner()
    folder = corner.folder
    (folder / SUMMARY).unlink(missing_ok=True)

    blocks = model_parameters(measure_blocks(corner, "corner", corner.vdd, corner.temp))
    trim_blocks = model_parameters(measure_blocks(corner, "trim", rfcore.TRIM_VDD, rfcore.TRIM_TEMP))
    kept, transistor = transistor_figures(corner)
    vpump_final, tau, fit_rms = measure_pump(corner)

    # the model at the corner and at the trim conditions
    write_parameters(folder / "model_corner", blocks)
    write_parameters(folder / "model_trim", trim_blocks)
    modes, _ = run_model(folder / "model_corner", kept["tx"], kept["rx"])
    band_isolation = run_band(folder / "model_corner", kept["tx"], kept["rx"], transistor["band_hz"])
    _, sweeps = run_model(folder / "model_trim", kept["tx"], kept["rx"])
    model_kept = {side: min(range(8), key=lambda code: sweeps[side][code][0]) for side in sweeps}

    il_tx = modes["tx"]["loss_tx_db"]
    il_rx = modes["rx"]["loss_rx_db"]
    return_loss = min(modes["tx"]["return_loss_db"], modes["rx"]["return_loss_db"])
    transistor_return_loss = min(transistor["return_loss_tx_db"], transistor["return_loss_rx_db"])
    il_error = loss_error(modes, transistor)
    iso_error = isolation_error(band_isolation, transistor["band_isolation_db"])
    print_figure("il_error_db", il_error)
    print_figure("il_tx_db", il_tx)
    print_figure("il_rx_db", il_rx)
    print_figure("transistor_il_tx_db", transistor["loss_tx_db"])
    print_figure("transistor_il_rx_db", transistor["loss_rx_db"])
    print_figure("isolation_db", modes["tx"]["isolation_db"])
    print_figure("transistor_isolation_db", transistor["isolation_db"])
    print_figure("iso_db", min(band_isolation))
    print_figure("transistor_iso_db", transistor["iso_db"])
    print_figure("iso_error_db", iso_error)
    print_figure("return_loss_db", return_loss)
    print_figure("return_loss_error_db", abs(return_loss - transistor_return_loss))
    print_figure("trim_tx_code", kept["tx"])
    print_figure("trim_rx_code", kept["rx"])
    print_figure("model_trim_tx_code", model_kept["tx"])
    print_figure("model_trim_rx_code", model_kept["rx"])
    print_figure("ron_ohm", blocks["R_ON"])
    print_figure("vt_fit_v", blocks["VT_FIT"])
    print_figure("coff_ff", blocks["C_OFF"] * 1e15)
    print_figure("vpump_final_v", vpump_final)
    print_figure("tau_us", tau * 1e6)
    print_figure("pump_fit_rms_mv", fit_rms * 1e3)

    # for the trim calibration, written last so that a failed run leaves none
    (folder / SUMMARY).write_text(json.dumps({
        "corner": corner.name, "il_error_db": il_error, "iso_error_db": iso_error, "kept": kept,
        "model_kept": model_kept, "transistor": transistor, "model": modes,
        "model_band_isolation_db": band_isolation, "sweeps": sweeps, "parameters": blocks,
        "trim_parameters": trim_blocks, "vpump_final_v": vpump_final, "tau_us": tau * 1e6}, indent=1))


if __name__ == "__main__":
    main()
