"""Terminal pairs and junctions of every device, from ngspice's expanded listing."""
import re

TERMINALS = {"m": 4, "c": 2, "d": 2, "r": 2}
ELEMENT = re.compile(r"^\s*\d+\s*:\s*([mcdr])(\.\S+)\s+(.*)$")
# A poly resistor's body-to-substrate capacitance sits over field oxide, far from any 5.5 V
# limit, and the estimates of a wire's or a MIM bottom plate's load are no devices: all are
# reported apart, never in vmax.
APART = re.compile(r"\.xc[01]\.c0$|\.cw\w*$|\.cb\w*$")
PMOS_MODEL = re.compile(r"phv_model|pshort_model|pfet")


def elements(listing):
    for line in listing.splitlines():
        match = ELEMENT.match(line)
        if match:
            kind, name, rest = match.groups()
            words = rest.split()
            yield kind, name, words[:TERMINALS[kind]], words[TERMINALS[kind]:]


def device_pairs(listing):
    """The device pairs, and apart the resistor-substrate and wire-load pairs."""
    pairs, apart = set(), set()
    for kind, name, nodes, _ in elements(listing):
        into = apart if kind == "c" and APART.search(name) else pairs
        for i, a in enumerate(nodes):
            for b in nodes[i + 1:]:
                if a != b:
                    into.add((a, b))
    if not pairs:
        raise SystemExit("no device terminals found in the expanded listing")
    return sorted(pairs), sorted(apart)


def junctions(listing):
    """(p side, n side) of every diode and every MOS drain and source junction."""
    found = set()
    for kind, name, nodes, rest in elements(listing):
        if kind == "d":
            found.add((nodes[0], nodes[1]))
        elif kind == "m":
            drain, _, source, body = nodes
            pmos = bool(rest) and PMOS_MODEL.search(rest[0]) is not None
            for side in (drain, source):
                if side != body:
                    found.add((side, body) if pmos else (body, side))
    if not found:
        raise SystemExit("no junctions found in the expanded listing")
    return sorted(found)


def vector(node):
    return "0" if node == "0" else f"v({node})"


def maxima_commands(pairs, tag, signed=False):
    """ngspice lines that print the largest |v(a) - v(b)| (or v(a) - v(b)) of each pair."""
    lines = []
    for index, (a, b) in enumerate(pairs):
        difference = f"{vector(a)}-{vector(b)}"
        value = difference if signed else f"abs({difference})"
        lines += [f"let {tag}{index} = vecmax({value})",
                  f'echo "{tag} {a} {b} $&{tag}{index}"']
    return lines


def read_maxima(log, tag, count):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == tag:
            found[(words[1], words[2])] = float(words[3])
    if len(found) != count:
        raise SystemExit(f"{tag}: {len(found)} of {count} maxima were printed")
    return found
