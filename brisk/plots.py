# ------------------------------------------------------------------------------
# plots.py  Datasheet plots from the pulses run
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .spicedata import command_line, read_table  # noqa: E402

HITS = ((1, 2e-6), (2, 32e-6), (4, 62e-6), (7, 92e-6), (10, 122e-6))
PILEUP = (152e-6, 182e-6)


def main(folder, out="doc"):
    time, shout, csaout, _ = read_table(Path(folder) / "pulses.txt", 4, min_rows=1000).T
    out = Path(out)

    # shaped pulses, 1 to 10 fC
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    for charge, start in HITS:
        window = (time >= start - 0.5e-6) & (time <= start + 4e-6)
        axis.plot((time[window] - start) * 1e6, (shout[window] - shout[window][0]) * 1e3, label=f"{charge} fC")
    axis.set_xlabel("time from hit (us)")
    axis.set_ylabel("SHOUT - baseline (mV)")
    axis.set_title("Shaped pulses, tt, 20 nA (extracted core and shaper)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "pulses.png")

    # pile-up: 100 fC then 10 fC 30 us later
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=110, sharex=True)
    window = (time >= PILEUP[0] - 2e-6) & (time <= PILEUP[1] + 6e-6)
    top.plot((time[window] - PILEUP[0]) * 1e6, csaout[window], color="tab:blue")
    top.set_ylabel("CSAOUT (V)")
    top.set_title("100 fC, then 10 fC 30 us later, tt, 20 nA (extracted core and shaper)", fontsize=9)
    bottom.plot((time[window] - PILEUP[0]) * 1e6, shout[window], color="tab:red")
    bottom.set_ylabel("SHOUT (V)")
    bottom.set_xlabel("time from the 100 fC hit (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "pileup.png")


if __name__ == "__main__":
    command_line(main, *sys.argv[1:])
