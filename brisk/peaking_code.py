# ------------------------------------------------------------------------------
# peaking_code.py  Searched peaking code against the die's table code
# ------------------------------------------------------------------------------
import os
import re
from pathlib import Path

from .spicedata import MeasurementError, command_line, log_values, read_table, run_ngspice
from .trim_bench import ROOT, deck_text
from .waves import peak

DECK = ROOT / "benches" / "peaking_code.spice"
CODES = 16
TARGET_NS = 500.0
TEMPERATURE = 27.0
WINDOW = 3e-6

# The deck and this file take the peak the same way, so their peaking times
# agree to rounding.
AGREEMENT_NS = 0.01


def bisection(peaking_ns, target=TARGET_NS, codes=CODES):
    """(codes tried in order, lowest code whose peaking reaches target, or codes if none does).

    peaking_ns maps a code to its peaking time, which rises with the code."""
    low, high, tried = 0, codes, []
    while low < high:
        middle = (low + high) // 2
        tried.append(middle)
        if peaking_ns[middle] >= target:
            high = middle
        else:
            low = middle + 1
    return tried, low


def nearest(peaking_ns, target=TARGET_NS, codes=CODES):
    """(code, peaking) nearest target, from the bisection's code and the one below it; the lower code on a tie."""
    tried, first = bisection(peaking_ns, target, codes)
    ordered = sorted(tried)
    times = [peaking_ns[code] for code in ordered]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        pairs = ", ".join(f"{code}: {time:.4g} ns" for code, time in zip(ordered, times))
        raise MeasurementError(f"the peaking time does not rise with the code ({pairs})")
    candidates = [code for code in (first - 1, first) if 0 <= code < codes]
    code = min(candidates, key=lambda code: (abs(peaking_ns[code] - target), code))
    return code, peaking_ns[code]


def temperatures(log_text):
    """Temperatures of the analyses in an ngspice log; every one must be TEMPERATURE."""
    found = [float(value) for value in re.findall(r"(?m)^Doing analysis at TEMP = (\S+)", log_text)]
    if not found:
        raise MeasurementError("the log names the temperature of no analysis")
    if any(abs(value - TEMPERATURE) > 1e-9 for value in found):
        raise MeasurementError(f"an analysis ran at {sorted(set(found))} C, not only at {TEMPERATURE:g} C")
    return found


def trials(log_text):
    """[(code, peaking ns)] of the deck's trials in the order it ran them."""
    found = re.findall(r"(?m)^trial\s+(\S+)\s+(\S+)\s*$", log_text)
    if not found:
        raise MeasurementError("the log holds no trial")
    result = []
    for code, seconds in found:
        try:
            result.append((int(code), float(seconds) * 1e9))
        except ValueError:
            raise MeasurementError(f"garbled trial line: trial {code} {seconds}") from None
    return result


def measured(folder, code, start):
    """Peaking time in ns of the file the deck wrote for code (a number, or "table")."""
    time, shout = read_table(Path(folder) / f"peaking_code_{code}.txt", 2, min_rows=100).T
    return (peak(time, shout, start, start + WINDOW)[0] - start) * 1e9


def judged(folder, log_text, start, first_reaching):
    """{code: peaking ns} of the trial files, after checking that the deck's search is the one they give."""
    run = trials(log_text)
    peaking_ns = {}
    for code, deck_ns in run:
        if code in peaking_ns:
            raise MeasurementError(f"the deck ran code {code} twice")
        peaking_ns[code] = measured(folder, code, start)
        if abs(peaking_ns[code] - deck_ns) > AGREEMENT_NS:
            raise MeasurementError(f"code {code}: the deck took {deck_ns:.4f} ns, its file gives "
                                   f"{peaking_ns[code]:.4f} ns")
    try:
        tried, first = bisection(peaking_ns)
    except KeyError as missing:
        raise MeasurementError(f"the search needs code {missing}, which the deck did not run") from None
    if tried != [code for code, _ in run] or first != first_reaching:
        raise MeasurementError(f"the deck tried {[code for code, _ in run]} and stopped at {first_reaching}; "
                               f"the files give {tried} and {first}")
    return peaking_ns


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = run_ngspice(folder / "peaking_code.sp",
                      deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], DECK))
    values = log_values(log, ["code_table", "rc_table", "thit_val", "first_reaching"])
    text = log.read_text(errors="replace")
    temperatures(text)
    table = int(values["code_table"])
    if table != values["code_table"] or not 0 <= table < CODES:
        raise MeasurementError(f"the deck's table code {values['code_table']:g} is not a code")
    peaking_ns = judged(folder, text, values["thit_val"], int(values["first_reaching"]))
    code, peaking = nearest(peaking_ns)

    # The table code also ran on its own, with pk left at the table's value:
    # a search trial of the same code must give the same waveform.
    peaking_table = measured(folder, "table", values["thit_val"])
    if table in peaking_ns and abs(peaking_ns[table] - peaking_table) > AGREEMENT_NS:
        raise MeasurementError(f"code {table} peaks at {peaking_ns[table]:.4f} ns in the search and "
                               f"{peaking_table:.4f} ns with the table's code")

    for tried, deck_ns in trials(text):
        print(f"# code {tried}: {deck_ns:.2f} ns")
    print(f"rc_table = {values['rc_table']:.6g}")
    print(f"code_searched = {code}")
    print(f"code_table = {table}")
    print(f"peaking_searched_ns = {peaking:.6g}")
    print(f"peaking_table_ns = {peaking_table:.6g}")
    print(f"step_difference = {abs(code - table)}")


if __name__ == "__main__":
    command_line(main)
