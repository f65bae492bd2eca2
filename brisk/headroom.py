# ------------------------------------------------------------------------------
# headroom.py  Vds - Vdsat of every core device, at rest and in a hit
# ------------------------------------------------------------------------------
import os
import re
from pathlib import Path

from .spicedata import MeasurementError, command_line, run_ngspice
from .trim_bench import ROOT

BENCH = """* core headroom at rest and at the largest excursion of a 100 fC hit
.include "{header}"
.include "{netlist}"
.include "{root}/cells/channel.spice"
.include "{root}/benches/sensor.spice"
.include "{root}/benches/supply.spice"
.include "{root}/benches/static_pins.spice"
.param qhit = 100f
Xdut     IN OUT SHOUT VDD 0 IBIAS IKRUM VREF VTH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TP VTP PK3 PK2 PK1 PK0 channel
Xsensor  IN 0 sensor il=20n
Xhit     IN 0 hit q={{qhit}} t0=2u
.control
set noaskquit
op
{rest}
tran 2n 12u
meas tran bottom min v(xdut.csaout) from=2u to=12u
let level = bottom + 1m
meas tran bottom_at when v(xdut.csaout)=$&level fall=1 from=2u to=12u
let stop = bottom_at
tran 2n $&stop
{hit}
.endc
.end
"""


def devices(netlist_text, cell="core"):
    """Instance paths and models of every MOS under cell, as ngspice names them below xdut.

    MOS capacitors (drain on source) and the triode resistors, whose instance
    names start with XR in the cells, work out of saturation by design and
    are left out. A series stack that shares one gate is one long device: only
    its drain end must be saturated, so its inner members are left out too.
    """
    subckts = {}
    for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", netlist_text):
        subckts[name.lower()] = [line.split() for line in body.splitlines() if line[:1].lower() == "x"]
    if cell not in subckts:
        raise MeasurementError(f"the netlist holds no subckt {cell}")
    found = []

    def walk(name, path):
        sources = {(words[2].lower(), words[3].lower()) for words in subckts[name] if len(words) > 4}
        for words in subckts[name]:
            if len(words) < 5:
                continue
            model = next((word.lower() for word in reversed(words) if "=" not in word), "")
            capacitor = words[1].lower() == words[3].lower()
            resistor = words[0].lower().startswith("xr")
            inner = (words[2].lower(), words[1].lower()) in sources
            if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model) and not (capacitor or resistor or inner):
                found.append((f"{path}.{words[0].lower()}", model))
            elif model in subckts:
                walk(model, f"{path}.{words[0].lower()}")

    walk(cell, "xdut.xcore")
    if not found:
        raise MeasurementError(f"{cell} holds no MOS device")
    return found


def probes(found, tag):
    lines = []
    for number, (path, model) in enumerate(found):
        vector = f"@m.{path}.m{model}"
        lines.append(f"let {tag}{number} = abs({vector}[vds]) - abs({vector}[vdsat])")
        lines.append(f"echo \"{tag} {path} $&{tag}{number}\"")
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    found = devices(netlist.read_text())
    log = run_ngspice(folder / "headroom.sp", BENCH.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT,
                                                          rest=probes(found, "rest"), hit=probes(found, "hit")))
    text = log.read_text(errors="replace")
    margins = {}
    for tag, path, value in re.findall(r"(?m)^(rest|hit) (\S+) (\S+)$", text):
        margins.setdefault(tag, {})[path] = float(value)
    for tag in ("rest", "hit"):
        if len(margins.get(tag, {})) != len(found):
            raise MeasurementError(f"{log} lacks the {tag} margin of some devices")
        for path, value in sorted(margins[tag].items(), key=lambda pair: pair[1])[:5]:
            print(f"# {tag}: {path} {value * 1e3:.0f} mV")
        print(f"{tag}_least_mv = {min(margins[tag].values()) * 1e3:.4g}")


if __name__ == "__main__":
    command_line(main)
