# ------------------------------------------------------------------------------
# slow_loop_bench.py  Krummenacher slow loop broken at M4's gate
# ------------------------------------------------------------------------------
import os
import re
from pathlib import Path

from .post_stability import loop
from .spicedata import MeasurementError, command_line, run_ngspice
from .trim_bench import ROOT, deck_text

DECK = ROOT / "benches" / "slow_loop.spice"
SINK_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
SINK_GATE = re.compile(r"(?i)(?:^|[_/.])integ$")
SINK_DEVICES = 6
GATE_NET = "slow_loop_gate"
PROBES = ("Vslow_loop {integ} {gate} dc 0 ac {{slow_v}}",
          "Islow_loop 0 {gate} dc 0 ac {{slow_i}}")
LEAKAGES_NA = (20, 0)


# ---- netlist -------------------------------------------------------------------

def logical_lines(text):
    """Netlist lines with '+' continuations joined to the line they continue, control blocks left out."""
    lines, control = [], False
    for line in text.splitlines():
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            continue
        if control:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """(name, nodes, cell) of an X or M line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    head = []
    for word in words:
        if "=" in word:
            break
        head.append(word)
    if words[0][0].lower() == "m":
        if len(head) < 6:
            raise MeasurementError(f"a MOS line has too few nodes: {line.strip()[:80]}")
        return head[0], head[1:5], head[5]
    if len(head) < 2:
        raise MeasurementError(f"an instance line names no cell: {line.strip()[:80]}")
    return head[0], head[1:-1], head[-1]


def subcircuits(lines):
    """The enclosing subcircuit's name (None at top level) for each line."""
    names, current = [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasurementError(f"a .subckt line opens inside another or names nothing: {line.strip()[:80]}")
            current = words[1]
            names.append(current)
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError("a .ends line closes no subcircuit")
            names.append(current)
            current = None
        else:
            names.append(current)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} is never closed")
    return names


def break_sink_gate(text):
    """The netlist with M4's gates moved onto their own net and a loop probe placed.

    M4 is the stack of SINK_DEVICES lvt nfets whose gate is the INTEG net;
    returns (netlist, subcircuit holding them, INTEG's net name there).
    """
    lines = logical_lines(text)
    owners = subcircuits(lines)
    found = []
    for index, line in enumerate(lines):
        parts = instance(line)
        if parts and parts[2].lower() == SINK_MODEL and len(parts[1]) == 4 and SINK_GATE.search(parts[1][1]):
            found.append(index)
    if len(found) != SINK_DEVICES:
        raise MeasurementError(f"found {len(found)} {SINK_MODEL} devices with their gate on INTEG, "
                               f"not the {SINK_DEVICES} of M4")
    places = {(owners[index], instance(lines[index])[1][1]) for index in found}
    if len(places) != 1:
        raise MeasurementError(f"M4's devices lie on more than one INTEG net or subcircuit: {sorted(places, key=str)}")
    owner, integ = places.pop()
    if owner is None:
        raise MeasurementError("M4's devices lie outside any subcircuit")
    if any(GATE_NET.lower() in line.lower() for line in lines):
        raise MeasurementError(f"the netlist already uses the name {GATE_NET}")

    for index in found:
        words = lines[index].split()
        words[2] = GATE_NET
        lines[index] = " ".join(words)
    probes = [probe.format(integ=integ, gate=GATE_NET) for probe in PROBES]
    end = next(index for index in range(found[-1], len(lines))
               if owners[index] == owner and lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends")
    lines[end:end] = ["* slow loop probe", *probes]
    return "\n".join(lines) + "\n", owner, integ


def instance_path(text, cell):
    """Dotted instance path from the top level down to the one instance of cell."""
    lines = logical_lines(text)
    owners = subcircuits(lines)
    children = {}
    for line, owner in zip(lines, owners):
        parts = instance(line)
        if parts and parts[0][0].lower() == "x":
            children.setdefault(owner, []).append((parts[0], parts[2].lower()))

    def paths(parent, target, seen):
        found = []
        for name, child in children.get(parent, []):
            if child == target.lower():
                found.append([name])
            elif child not in seen:
                found += [[name, *rest] for rest in paths(child, target, seen | {child})]
        return found

    found = paths(None, cell, frozenset())
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} instance paths lead to {cell}, not one")
    return ".".join(found[0]).lower()


# ---- run -----------------------------------------------------------------------

def probed(text, path, integ):
    """The bench with its probe vectors named from the instance path."""
    names = {"{integ_node}": f"{path}.{integ}".lower(), "{gate_node}": f"{path}.{GATE_NET}".lower(),
             "{probe}": f"v.{path}.vslow_loop".lower()}
    for token, value in names.items():
        if token not in text:
            raise MeasurementError(f"{DECK.name} lacks {token}")
        text = text.replace(token, value)
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    broken, owner, integ = break_sink_gate(netlist.read_text())
    cells = folder / "slow_loop_cells.spice"
    cells.write_text(broken)
    text = deck_text(header, cells, DECK)
    path = instance_path(broken + "\n" + text, owner)
    run_ngspice(folder / "slow_loop.sp", probed(text, path, integ))

    margins = []
    for leakage in LEAKAGES_NA:
        crossover, margin = loop(folder, f"slow{leakage}")
        print(f"slow_crossover_{leakage}na_khz = {crossover / 1e3:.6g}")
        print(f"pm_slow_{leakage}na_deg = {margin:.6g}")
        margins.append(margin)
    print(f"pm_deg = {min(margins):.6g}")


if __name__ == "__main__":
    command_line(main)
