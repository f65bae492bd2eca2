# ------------------------------------------------------------------------------
# test_compare_table.py  Schematic against extracted blocks table
# ------------------------------------------------------------------------------

import pytest

from brisk.compare_table import BEGIN, CORNERS, END, FIGURES, figure, table, update
from brisk.spicedata import MeasurementError


def write_run(root, scale):
    """A sim folder in which every figure is its position in FIGURES plus one, times scale."""
    for index, (_, bench, name, _) in enumerate(FIGURES):
        for offset, corner in enumerate(CORNERS):
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            log = folder / ("post.log" if bench in ("function", "stability", "pileup") else "run.log")
            text = log.read_text() if log.is_file() else ""
            log.write_text(text + f"{name} = {(index + 1 + offset / 10) * scale}\n")
    return root


def test_each_figure_is_read_from_its_own_bench_and_corner(tmp_path):
    run = write_run(tmp_path, 1.0)
    assert figure(run, "noise", "tt", "enc_e") == pytest.approx(1.0)
    assert figure(run, "noise", "ff_cold", "gain_mv_fc") == pytest.approx(2.3)
    assert figure(run, "stability", "ss_hot", "pm_deg") == pytest.approx(6.1)


def test_later_value_wins_and_a_longer_name_is_not_taken(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("enc_e_total = 9\nenc_e = 1\nenc_e = 2\n")
    assert figure(tmp_path, "noise", "tt", "enc_e") == 2


def test_difference_is_extracted_less_schematic(tmp_path):
    schematic = write_run(tmp_path / "schematic", 1.0)
    extracted = write_run(tmp_path / "extracted", 1.1)
    lines = table(schematic, extracted).splitlines()
    assert lines[2] == "| ENC at 20 nA | e- rms | tt | 1 | 1.1 | +0.1 |"
    # swapped runs give the opposite sign
    assert table(extracted, schematic).splitlines()[2].endswith("| -0.1 |")


def test_update_replaces_only_the_marked_part(tmp_path):
    schematic = write_run(tmp_path / "schematic", 1.0)
    extracted = write_run(tmp_path / "extracted", 2.0)
    document = tmp_path / "datasheet.md"
    document.write_text(f"before\n{BEGIN}\nstale table\n{END}\nafter\n")
    update(document, schematic, extracted)
    text = document.read_text()
    assert text.startswith("before\n") and text.endswith("after\n") and "stale table" not in text
    assert "| ENC at 20 nA | e- rms | tt | 1 | 2 | +1 |" in text


def test_missing_or_garbled_figures_fail(tmp_path):
    run = write_run(tmp_path / "run", 1.0)
    with pytest.raises(MeasurementError):
        figure(run, "noise", "ss_cold", "enc0_e")
    with pytest.raises(MeasurementError):
        figure(tmp_path / "nothing", "noise", "tt", "enc_e")
    (run / "spec" / "power" / "tt" / "run.log").write_text("mw = 1.2.3\n")
    with pytest.raises(MeasurementError):
        figure(run, "power", "tt", "mw")
    document = tmp_path / "datasheet.md"
    document.write_text("no markers\n")
    with pytest.raises(MeasurementError):
        update(document, run, run)
