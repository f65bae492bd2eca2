# ------------------------------------------------------------------------------
# test_spicedata.py  Reading logs and tables, and refusing garbled ones
# ------------------------------------------------------------------------------
import pytest

from brisk.post_linearity import main as linearity_main
from brisk.spicedata import FAILURES, MeasurementError, log_values, read_table, run_ngspice


def test_table_reads_numbers(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 1.0e-6  2.0\n 2.0e-6  3.5\n")
    assert read_table(path, 2).tolist() == [[1e-6, 2.0], [2e-6, 3.5]]


@pytest.mark.parametrize("text", ["1 2\n3\n", "1 2\n3 x\n", "1 2\n3 nan\n", "1 2\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "none.txt", 2)


def test_log_takes_the_last_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("peak_1fc = 1.0e-02\nnoise\npeak_1fc = 2.0e-02\n")
    assert log_values(path, ["peak_1fc"]) == {"peak_1fc": 0.02}


@pytest.mark.parametrize("text", ["other = 1\n", "peak_1fc = failed\n", "peak_1fc = nan\n"])
def test_log_without_a_good_value_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        log_values(path, ["peak_1fc"])


def test_linearity_post_prints_inl(tmp_path, capsys):
    peaks = {1: 0.02, 2: 0.04, 4: 0.081, 7: 0.14, 10: 0.2}
    (tmp_path / "run.log").write_text("".join(f"peak_{q}fc = {v}\n" for q, v in peaks.items()))
    linearity_main(tmp_path)
    value = float(capsys.readouterr().out.split("=")[1])
    assert 0.2 < value < 0.6


def test_linearity_post_fails_on_a_missing_peak(tmp_path):
    (tmp_path / "run.log").write_text("peak_1fc = 0.02\n")
    with pytest.raises(MeasurementError):
        linearity_main(tmp_path)


RUN_DECK = """* run_ngspice check
R1 a 0 1k
V1 a 0 1
.control
op
print v(a)
{extra}
.endc
.end
"""


def test_run_ngspice_returns_the_log_of_a_clean_run(tmp_path):
    log = run_ngspice(tmp_path / "clean.sp", RUN_DECK.format(extra=""))
    assert log_values(log, ["v(a)"]) == {"v(a)": 1.0}


def test_run_ngspice_names_the_first_failing_line(tmp_path):
    deck = RUN_DECK.format(extra='echo "Error: planted first"\necho "Error: planted second"')
    with pytest.raises(MeasurementError) as raised:
        run_ngspice(tmp_path / "planted.sp", deck)
    message = str(raised.value)
    assert "Error: planted first" in message and "second" not in message
    number = int(message.split("log line ")[1].split(":")[0])
    lines = (tmp_path / "planted.log").read_text().splitlines()
    assert lines[number - 1].strip() == "Error: planted first"


@pytest.mark.parametrize("line", ["doAnalyses: iteration limit reached", "Transient solution failed -",
                                  "d_cosim failed to load simulation binary.",
                                  "Cannot open shared library /x/trim_fsm_cosim.so: no such file"])
def test_failed_operating_points_and_libraries_are_recognised(line):
    assert FAILURES.search(f"Circuit: x\n{line}\nNo. of Data Rows : 10\n")
