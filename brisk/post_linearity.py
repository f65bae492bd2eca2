# ------------------------------------------------------------------------------
# post_linearity.py  INL of the linearity bench's five peaks
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from .linearity import inl_percent
from .spicedata import command_line, log_values

CHARGES_FC = (1, 2, 4, 7, 10)


def main(folder):
    peaks = log_values(Path(folder) / "run.log", [f"peak_{charge}fc" for charge in CHARGES_FC])
    values = [peaks[f"peak_{charge}fc"] for charge in CHARGES_FC]
    print(f"inl_pct = {inl_percent(CHARGES_FC, values, full_scale_charge=10):.6g}")


if __name__ == "__main__":
    command_line(main, os.environ.get("SIGNOFF_DIR") or sys.argv[1])
