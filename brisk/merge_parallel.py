# ------------------------------------------------------------------------------
# merge_parallel.py  Extracted netlist with parallel fingers merged
# ------------------------------------------------------------------------------
# Magic extracts every finger of a device as an instance of its own, and
# ngspice then evaluates the same transistor model tens of times over, which
# makes the channel's transients about three times slower than on the
# schematic. Identical instances on the same nets are merged into one with m
# set to their count. The kit's models use m to scale the device and mult only
# in their mismatch terms, as 1/sqrt(w*l*mult), so mult is set to the count
# as well: one draw then has the spread of the count's independent draws.
# Capacitors and every other line are kept as they are. Resistors are never
# merged, and one written with m is written out as that many instances:
# ngspice drops an m given to the kit's res_high_po_0p69 wrapper unless some
# other line of the deck gives m to res_high_po itself, so a merged strip
# array simulated as one strip in the benches without the trim DAC.
import re
import sys
from pathlib import Path

from .spicedata import MeasurementError

SYMMETRIC = re.compile(r"sky130_fd_pr__(nfet|pfet|res)_")
RESISTOR = re.compile(r"sky130_fd_pr__res_")
SWAPPED = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"))
PARAMETER = re.compile(r"^([a-z_]\w*)=(\S+)$", re.IGNORECASE)


def parse(line):
    """(name, nets, model, {parameter: value}) of an X line; the model is its last word without '='."""
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3 or plain != list(range(len(plain))):
        raise MeasurementError(f"cannot read the instance line: {line.strip()[:80]}")
    parameters = {}
    for word in words[len(plain):]:
        match = PARAMETER.match(word)
        if not match:
            raise MeasurementError(f"cannot read '{word}' in: {line.strip()[:80]}")
        parameters[match[1].lower()] = match[2]
    return words[0], words[1:len(plain) - 1], words[len(plain) - 1], parameters


def canonical(nets, model, parameters):
    """Nets and parameters with a symmetric device's two ends in name order, its end parameters swapped along."""
    nets, parameters = list(nets), dict(parameters)
    if SYMMETRIC.search(model) and len(nets) >= 2 and nets[0] > nets[-2 if len(nets) == 4 else 1]:
        last = 2 if len(nets) == 4 else 1
        nets[0], nets[last] = nets[last], nets[0]
        for first, second in SWAPPED:
            if first in parameters or second in parameters:
                parameters[first], parameters[second] = parameters.get(second), parameters.get(first)
                parameters = {key: value for key, value in parameters.items() if value is not None}
    return nets, parameters


def count(parameters, key):
    value = float(parameters.get(key, 1))
    if value <= 0 or value != int(value):
        raise MeasurementError(f"{key}={parameters[key]} is not a whole positive count")
    return int(value)


def merge(text):
    """The netlist text with identical parallel instances merged; (text, instances before, after)."""
    lines = text.replace("\n+", " ").splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasurementError("the netlist holds no .subckt")
    out, groups, order = [], {}, []
    before = resistors = 0
    for line in lines:
        if not line[:1].lower() == "x":
            out.append(line)
            continue
        before += 1
        name, nets, model, parameters = parse(line)
        multiplier = count(parameters, "m")
        parameters.pop("m", None)
        parameters.pop("mult", None)
        if RESISTOR.search(model):
            for index in range(multiplier):
                words = [name if index == 0 else f"{name}_{index + 1}", *nets, model]
                out.append(" ".join(words + [f"{key}={value}" for key, value in parameters.items()]))
            resistors += multiplier
            continue
        nets, parameters = canonical(nets, model, parameters)
        key = (model, tuple(nets), tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = [name, 0]
            order.append(key)
            out.append(key)
        groups[key][1] += multiplier
    text = []
    for line in out:
        if isinstance(line, tuple):
            model, nets, parameters = line
            name, total = groups[line]
            words = [name, *nets, model] + [f"{key}={value}" for key, value in parameters]
            if total > 1:
                words += [f"m={total}", f"mult={total}"]
            line = " ".join(words)
        text.append(line)
    return "\n".join(text) + "\n", before, len(order) + resistors


def main(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise MeasurementError(f"{source} is missing: run `signoff extract` first")
    text, before, after = merge(source.read_text())
    header = (f"* Generated by brisk.merge_parallel from {source.name}: {before} instances, "
              f"identical parallel ones merged into {after}\n")
    target.write_text(header + text)
    print(f"merge_parallel: {before} instances in {source}, {after} in {target}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (MeasurementError, OSError, TypeError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
