# ------------------------------------------------------------------------------
# trim_bench.py  Runs the trim bench for one corner and sample
# ------------------------------------------------------------------------------
import os
import re
from pathlib import Path

from .spicedata import MeasurementError, command_line, log_values, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim.spice"
def inlined(path, parents=()):
    """The file's lines with the project's own .include files read in and $ROOT set."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not Path(match[1]).is_absolute():
            other = (path.parent / match[1]).resolve()
            if other in parents:
                raise MeasurementError(f"{path} includes itself through {other}")
            lines += inlined(other, (*parents, path))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def deck_text(header, netlist, source=DECK):
    """The bench with the corner's header and the cells in front, its own includes read in."""
    lines = inlined(source)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = run_ngspice(folder / "trim.sp", deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    values = log_values(log, ["code", "threshold_e", "threshold0_e"])
    print(f"code = {values['code']:g}")
    print(f"threshold_e = {values['threshold_e']:.6g}")
    print(f"threshold0_e = {values['threshold0_e']:.6g}")


if __name__ == "__main__":
    command_line(main)
