#!/usr/bin/env python3
"""Names, in a run's netlist, of the core devices that the operating bench holds saturated.

usage: saturated.py NETLIST OUTPUT CELL INSTANCE DEVICE...

NETLIST is the cells.spice of the run, CELL the drawn leaf (core), INSTANCE its
path in the deck (xchan.xloops.xcore), and each DEVICE a schematic path inside
the cell (xpre.xm1). On a schematic netlist the names are kept; on an extracted
one every finger of DEVICE is found by its model and terminal nets. Prints an
ngspice script OUTPUT that sets core_nfets and core_pfets.
"""

import re
import sys

MOS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """{name: (ports, [element words])}, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw.strip(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            cells[current][1].append([w.lower() for w in words])
    return cells


def instance_parts(words):
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise NetlistError(f"instance {words[0]} has no model")
    return words[0], positional[:-1], positional[-1]


def flatten(cells, cell, prefix="", nets=None, path=""):
    """Every MOS under CELL as (path, kind, drain, gate, source, bulk), nets named as extraction names them."""
    if cell not in cells:
        raise NetlistError(f"subcircuit {cell} is not in the netlist")
    ports, elements = cells[cell]
    nets = nets or {port: port for port in ports}

    def net(name):
        return nets.get(name, f"{prefix}{name}")

    devices = []
    for words in elements:
        name, terminals, model = instance_parts(words)
        if model in MOS:
            if len(terminals) != 4:
                raise NetlistError(f"{name} has {len(terminals)} terminals")
            devices.append((path + name, MOS[model],
                            *[net(terminal) for terminal in terminals]))
        elif model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(terminals):
                raise NetlistError(f"{name} gives {len(terminals)} nets to {model}'s {len(inner_ports)} ports")
            mapping = {port: net(terminal) for port, terminal in zip(inner_ports, terminals)}
            devices += flatten(cells, model, f"{prefix}{name}_", mapping, f"{path}{name}.")
    return devices


def fingers(schematic, extracted, wanted):
    """{schematic path: [extracted names]} by model, gate, bulk and the unordered drain and source."""
    by_path = {device[0]: device for device in schematic}
    found = {}
    for path in wanted:
        if path not in by_path:
            raise NetlistError(f"{path} is not a MOS of the schematic")
        _, kind, drain, gate, source, bulk = by_path[path]
        matches = [device[0] for device in extracted
                   if device[1] == kind and device[3] == gate and device[5] == bulk
                   and {device[2], device[4]} == {drain, source}]
        if not matches:
            raise NetlistError(f"{path} has no device in the extracted netlist")
        found[path] = matches
    return found


def script(netlist_text, schematic_texts, cell, instance, wanted):
    run_cells = subcircuits(netlist_text)
    if cell not in run_cells:
        raise NetlistError(f"subcircuit {cell} is not in the run's netlist")
    hierarchical = any(instance_parts(words)[2] in run_cells for words in run_cells[cell][1])
    kinds = {device[0]: device[1] for device in flatten(
        run_cells if hierarchical else subcircuits("\n".join(schematic_texts)), cell)}
    if hierarchical:
        names = {path: [path] for path in wanted}
        for path in wanted:
            if path not in kinds:
                raise NetlistError(f"{path} is not a MOS of the schematic")
    else:
        schematic = flatten(subcircuits("\n".join(schematic_texts)), cell)
        names = fingers(schematic, flatten(run_cells, cell), wanted)
    lists = {"nfet": [], "pfet": []}
    for path in wanted:
        lists[kinds[path]] += [f"{instance}.{name}" for name in names[path]]
    return ("*ng_script\n"
            f"set core_nfets = ( {' '.join(lists['nfet'])} )\n"
            f"set core_pfets = ( {' '.join(lists['pfet'])} )\n"
            "set core_devices_found = 1\n")


def main(arguments):
    if len(arguments) < 5:
        sys.stderr.write(__doc__)
        return 2
    netlist, output, cell, instance = arguments[0], arguments[1], arguments[2].lower(), arguments[3]
    wanted = [argument.lower() for argument in arguments[4:]]
    root = __file__.rsplit("/benches/", 1)[0]
    schematic_texts = [open(f"{root}/cells/{name}.spice").read() for name in ("core", "preamp", "reset_loop")]
    text = script(open(netlist).read(), schematic_texts, cell, instance, wanted)
    with open(output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (NetlistError, OSError) as error:
        sys.stderr.write(f"saturated: {error}\n")
        sys.exit(1)
