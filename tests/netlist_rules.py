"""Rules that every cell of the channel must keep, read from its SPICE text.

The sign-off of kind models does not look inside the schematics, so these
rules are the project's own: transistors and kit passives only, junction
geometry on every MOS, no multiplier on a subcircuit of the project, and
plain capacitors only as marked wire-load estimates. A cell may include a
sibling cell file at its top, outside any subcircuit.
"""

import re

KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__cap_mim_m3_1",
    "sky130_fd_pr__res_high_po",
}
MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
JUNCTION = ("ad", "as", "pd", "ps")
WIRE_LABEL = "wire load estimate"


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Yield (line number, line, label above) with continuations joined and comments cut."""
    label = ""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("*"):
            label = stripped[1:].strip().lower()
            continue
        if not stripped:
            label = ""
            continue
        body = re.split(r"\s[$;]", " " + stripped, maxsplit=1)[0].strip()
        if body.startswith("+"):
            if pending is None:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            pending[1] += " " + body[1:].strip()
            continue
        if pending is not None:
            yield tuple(pending)
        pending = [number, body, label]
    if pending is not None:
        yield tuple(pending)


def parse(text):
    """Return {subckt name: [(line number, element line, label)]}."""
    cells = {}
    current = None
    for number, line, label in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends with no .subckt open")
            current = None
        elif keyword == ".include" and current is None:
            if len(words) != 2 or "/" in words[1] or not words[1].endswith(".spice"):
                raise NetlistError(f"line {number}: .include names no sibling cell file")
        elif keyword.startswith("."):
            raise NetlistError(f"line {number}: control line {words[0]} in a cell file")
        else:
            if current is None:
                raise NetlistError(f"line {number}: element outside any .subckt")
            cells[current].append((number, line, label))
    if current is not None:
        raise NetlistError(f"{current}: no .ends")
    if not cells:
        raise NetlistError("no .subckt found")
    return cells


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            found[key.lower()] = value
    return found


def check(text, own_cells=()):
    """Return a list of rule violations; own_cells are subcircuits of the project."""
    own = {name.lower() for name in own_cells}
    cells = parse(text)
    own |= set(cells)
    problems = []
    for cell, elements in cells.items():
        for number, line, label in elements:
            words = line.split()
            kind = words[0][0].lower()
            where = f"{cell} line {number}"
            if kind == "x":
                positional = [w for w in words[1:] if "=" not in w]
                if not positional:
                    problems.append(f"{where}: instance without a model")
                    continue
                model = positional[-1].lower()
                params = parameters(words[1:])
                if model in own:
                    if "m" in params:
                        problems.append(f"{where}: m= on the project's subcircuit {model}")
                    continue
                if model not in KIT_DEVICES:
                    problems.append(f"{where}: device {model} is not one of the kit devices allowed")
                    continue
                if model in MOS:
                    missing = [key for key in JUNCTION if key not in params]
                    if missing:
                        problems.append(f"{where}: MOS without {' '.join(missing)}")
            elif kind == "c":
                if WIRE_LABEL not in label:
                    problems.append(f"{where}: plain capacitor outside a wire load estimate group")
            else:
                problems.append(f"{where}: element {words[0]} is not a kit device or an instance")
    return problems
