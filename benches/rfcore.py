"""Deck pieces shared by the benches that drive rf_core and its gate drivers."""
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("TX", "ANT", "RX")
EMF = 2.0
F0 = 2.45e9
BAND = (2.40e9, 2.48e9)
VPUMP_BENCH = 4.80
TRIM_VDD = 3.3
TRIM_TEMP = 27.0
UNTRIMMED_CODE = 4
# Magic's sky130A rules extract 120 aF/um2 of area capacitance for p-well over deep n-well and
# for deep n-well over substrate
MAGIC_WELL_CAP = 1.2e-4
DRAWN = {"shunt_switch": "switch_cmagic", "trim_bank": "bank_cmagic"}


class Corner:
    """The corner a command bench runs at, from the sign-off environment."""

    def __init__(self, env=os.environ):
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vccd = float(env["SIGNOFF_VCCD"])
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.folder = Path(env["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"sign-off variable {missing} is not set")
        self.wells = well_params(Path(self.netlist).read_text())


def well_params(netlist):
    """rf_core parameters that keep the well junctions of an extracted block from counting twice."""
    words = []
    for cell, param in DRAWN.items():
        if f".subckt {cell} " not in netlist:
            raise SystemExit(f"the netlist holds no {cell}")
        extracted = f"* {cell}, extracted by Magic" in netlist
        words.append(f"{param}={MAGIC_WELL_CAP if extracted else 0}")
    return " ".join(words)


def loss_db(voltage):
    """Insertion loss from the voltage across a 50 Ohm load driven through 50 Ohm by EMF."""
    return -20 * np.log10(2 * abs(voltage) / EMF)


def code_bits(code):
    if not 0 <= code <= 7:
        raise ValueError(f"trim code {code} is outside 0 to 7")
    return [(code >> bit) & 1 for bit in range(3)]


def core_deck(title, corner, analyses, vdd, vpump=VPUMP_BENCH, tx_code=UNTRIMMED_CODE,
              rx_code=UNTRIMMED_CODE, mode="tx", extra=""):
    """rf_core with its eight gate drivers, 50 Ohm ports and a VPUMP supply.

    Control inputs stand for the level shifters' outputs: a VDD-level source behind 1 kOhm.
    """
    tx_on, rx_on = (0.0, vdd) if mode == "tx" else (vdd, 0.0)
    lines = [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/circuits/rf_core.spice",
        f"vdd vdd 0 {vdd}",
        f"vpump vpump 0 {vpump}",
        "xcore tx rx ant gtx btx grx brx gt0 bt0 gt1 bt1 gt2 bt2 gr0 br0 gr1 br1 gr2 br2 vdd 0 rf_core "
        + corner.wells,
    ]
    controls = {"ctx": tx_on, "crx": rx_on}
    for bit, level in enumerate(code_bits(tx_code)):
        controls[f"ct{bit}"] = level * vdd
    for bit, level in enumerate(code_bits(rx_code)):
        controls[f"cr{bit}"] = level * vdd
    for name, level in controls.items():
        lines += [f"v{name} {name}_s 0 dc {level}", f"r{name} {name}_s {name} 1k"]
    lines += [
        "xgtx ctx gtx btx vpump vdd 0 gate_driver",
        "xgrx crx grx brx vpump vdd 0 gate_driver",
    ]
    for bit in range(3):
        lines.append(f"xgt{bit} ct{bit} gt{bit} bt{bit} vpump vdd 0 gate_driver")
        lines.append(f"xgr{bit} cr{bit} gr{bit} br{bit} vpump vdd 0 gate_driver")
    lines += [extra,
              ".control", "set num_threads=1", "set filetype=ascii", analyses, ".endc", ".end", ""]
    return "\n".join(lines)


def port_sources(driven=None, tran=""):
    """50 Ohm terminations; the driven port's source carries the AC excitation."""
    lines = []
    for port in PORTS:
        node = port.lower()
        ac = EMF if port == driven else 0
        lines += [f"vs{node} s{node} 0 dc 0 ac {ac} {tran if port == driven else ''}".rstrip(),
                  f"rs{node} s{node} {node} 50"]
    return "\n".join(lines)


def control_alters(vdd, mode, tx_code, rx_code):
    tx_on, rx_on = (0.0, vdd) if mode == "tx" else (vdd, 0.0)
    lines = [f"alter vctx dc={tx_on}", f"alter vcrx dc={rx_on}"]
    for bit, level in enumerate(code_bits(tx_code)):
        lines.append(f"alter vct{bit} dc={level * vdd}")
    for bit, level in enumerate(code_bits(rx_code)):
        lines.append(f"alter vcr{bit} dc={level * vdd}")
    return lines


def excite(port):
    return [f"alter vs{p.lower()} ac={EMF if p == port else 0}" for p in PORTS]


# ngspice that rejects a time step after the Icarus side has advanced reports a time reversal.
# A step back of under 0.1 ns, a thousandth of the clock period, cannot reorder a clock edge, so
# it is counted and reported; a longer one fails the bench like any other error.
REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!$")
REVERSAL_LIMIT = 1e-10


def run_ngspice(folder, name, deck):
    """Runs one deck in the bench folder; any ngspice error fails the bench."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: ngspice took {cpu:.1f} s of CPU")
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    bad, reversals = [], []
    for line in (result.stdout + result.stderr).splitlines():
        reversal = REVERSAL.match(line.strip())
        if reversal:
            step = float(reversal.group(1)) - float(reversal.group(2))
            if 0 <= step < REVERSAL_LIMIT:
                reversals.append(step)
                continue
        if line.lower().startswith("error") or "fatal" in line.lower():
            bad.append(line)
    if result.returncode != 0 or bad:
        raise SystemExit(f"ngspice failed on {name}: {bad[:3] or result.returncode}")
    if reversals:
        print(f"{name}: {len(reversals)} time reversals in the Icarus shim, the longest "
              f"{max(reversals) * 1e12:.1f} ps, under the {REVERSAL_LIMIT * 1e12:.0f} ps allowed")
    return result.stdout
