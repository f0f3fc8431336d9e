# ============================================================================
# netlist.py  capacitor values of the simulated cap_array
# ============================================================================
"""Reads the cap_array subcircuit of a simulated netlist and returns the
capacitance between the two plate ports of every integrating and branch
capacitor. Parallel elements between the same two ports add up, so wiring
capacitance that an extraction puts across a capacitor is counted.
"""

import re
from pathlib import Path

# cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of edge, as the kit's model
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def parse_value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Ports and body lines of one subcircuit."""
    body, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise ValueError(f"subcircuit {name} is defined twice")
            ports, inside = [w.lower() for w in words[2:] if "=" not in w], True
        elif inside and head == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise ValueError(f"no subcircuit {name}")
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    return ports, body


def _parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = parse_value(value)
    return values


def element_capacitance(line):
    """(node, node, farads) of a capacitor element, or None for other elements."""
    words = line.lower().split()
    name = words[0]
    if name.startswith("c"):
        nodes = words[1:3]
        rest = [w for w in words[3:] if "=" not in w]
        params = _parameters(words[3:])
        value = params.get("c", None)
        if value is None:
            if not rest:
                raise ValueError(f"capacitor without a value: {line}")
            value = parse_value(rest[-1])
        return nodes[0], nodes[1], value * params.get("m", 1.0)
    if name.startswith("x"):
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 3:
            return None
        model = plain[-1]
        params = _parameters(words[1:])
        if model == "cap_cmim":
            if "w" not in params or "l" not in params:
                raise ValueError(f"cap_cmim without w and l: {line}")
            w_um, l_um = params["w"] * 1e6, params["l"] * 1e6
            unit = MIM_AREA_F_PER_UM2 * w_um * l_um + MIM_EDGE_F_PER_UM * 2 * (w_um + l_um)
            return plain[0], plain[1], unit * params.get("m", 1.0)
        if model == "cparasitic":
            if "c" not in params:
                raise ValueError(f"cparasitic without c: {line}")
            return plain[0], plain[1], params["c"] * params.get("m", 1.0)
    return None


def array_capacitors(path, subckt="cap_array"):
    """{capacitor: farads} between the NAME_t and NAME_b ports of the array."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist not found: {path}")
    ports, body = subcircuit(path.read_text(errors="replace"), subckt)
    between = {}
    for line in body:
        element = element_capacitance(line)
        if element is None:
            continue
        a, b, value = element
        key = frozenset((a, b))
        between[key] = between.get(key, 0.0) + value

    capacitors = {}
    for port in ports:
        if not port.endswith("_t"):
            continue
        name = port[:-2]
        if name + "_b" not in ports:
            raise ValueError(f"port {port} has no bottom-plate port")
        value = between.get(frozenset((name + "_t", name + "_b")), 0.0)
        if value <= 0:
            raise ValueError(f"no capacitance between {name}_t and {name}_b")
        capacitors[name] = value
    if not capacitors:
        raise ValueError(f"subcircuit {subckt} has no plate ports")
    return capacitors


def require_extracted(path, subckt="cap_array"):
    """Fails unless the array in the netlist is an extraction: one device per
    unit and wiring capacitance, where the schematic has multiplied units and
    no wiring."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist not found: {path}")
    _, body = subcircuit(path.read_text(errors="replace"), subckt)
    wiring = 0
    for line in body:
        words = line.lower().split()
        if words[0].startswith("c"):
            wiring += 1
        elif "cap_cmim" in words and _parameters(words[1:]).get("m", 1.0) != 1.0:
            raise ValueError(f"{path.name} holds the schematic array ({line.split()[0]} has m)")
    if wiring == 0:
        raise ValueError(f"{path.name} holds an array with no wiring capacitance, not an extraction")
    return wiring
