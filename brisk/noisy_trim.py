# ------------------------------------------------------------------------------
# noisy_trim.py  Trim searches with a seeded noise current at IN
# ------------------------------------------------------------------------------
import math
import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .spicedata import MeasurementError, command_line, log_values, run_ngspice
from .trim_bench import ROOT, deck_text

CHARGE = 1.602176634e-19
ENC = 510.6                # noise bench, tt, 20 nA, extracted core (electrons rms)
PEAKING = 491.7e-9         # function bench, tt, extracted core
STEP = 10e-9               # noise sample interval
LSB = 473.0                # trim step at tt: 1.397 mV at THR over 18.43 mV/fC, electrons
TRIALS = 8
SEARCH = {1: 126e-6, 7: 795e-6}


def density(enc=ENC, peaking=PEAKING):
    """White current density (A2/Hz) whose ENC through a CR-RC of this peaking time is enc."""
    return (enc * CHARGE) ** 2 / (peaking * math.e ** 2 / 8)


def noise_source(seed, stop, step=STEP, level=None):
    """A PWL current into IN with independent Gaussian samples of the given density."""
    level = density() if level is None else level
    samples = np.random.default_rng(seed).normal(0.0, math.sqrt(level / (2 * step)), int(stop / step) + 2)
    pairs = [f"{index * step:.6g} {value:.4g}" for index, value in enumerate(samples)]
    lines = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "\n".join(("Inoise 0 IN pwl(" if number == 0 else "+ ") + line for number, line in enumerate(lines)) + ")"


def trial(folder, header, netlist, ninj, seed):
    stop = SEARCH[ninj]
    template = (ROOT / "runs" / "noisy_trim.spice")
    text = deck_text(header, netlist, template)
    text = (text.replace("{noise}", noise_source(seed, stop)).replace("{ninj}", str(ninj))
            .replace("{stop}", f"{stop:.4g}").replace("{read}", f"{stop - 1e-6:.4g}"))
    log = run_ngspice(folder / f"noisy_{ninj}_{seed}.sp", text)
    return int(round(log_values(log, ["code"])["code"]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    jobs = [(ninj, seed) for ninj in SEARCH for seed in range(1, TRIALS + 1)]
    with ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 1)) as pool:
        codes = list(pool.map(lambda job: trial(folder, header, netlist, *job), jobs))
    for ninj in SEARCH:
        found = [code for (n, _), code in zip(jobs, codes) if n == ninj]
        if len(found) < 2:
            raise MeasurementError("too few searches")
        print(f"# n_inj {ninj}: codes {' '.join(map(str, found))}")
        print(f"code_sigma_ninj{ninj} = {statistics.stdev(found):.4g}")
        print(f"threshold_sigma_ninj{ninj}_e = {statistics.stdev(found) * LSB:.4g}")


if __name__ == "__main__":
    command_line(main)
