# ------------------------------------------------------------------------------
# test_results_table.py  README table from a made-up run
# ------------------------------------------------------------------------------
import pytest

from brisk.results_table import BEGIN, END, table, update
from brisk.spicedata import MeasurementError

LIMITS = """
[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 600
unit = "e- rms"

[[spec]]
name = "stability"
figure = "stability.pm_deg"
min = 60
unit = "degrees"
"""

CSV = """row,where,value,unit,netlist
enc,tt,500,e- rms,schematic
enc,ss_hot,560,e- rms,schematic
stability,tt,85,degrees,schematic
stability,tt sample 1,70,degrees,schematic
stability,tt sample 2,90,degrees,schematic
"""


def write(tmp_path, csv_text=CSV):
    config = tmp_path / "c.toml"
    config.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text(csv_text)
    return config, values


def test_worst_follows_the_limit_side(tmp_path):
    text = table(*write(tmp_path))
    enc = next(line for line in text.splitlines() if line.startswith("| enc"))
    stability = next(line for line in text.splitlines() if line.startswith("| stability"))
    assert "| 500 | 560 | not run | not run |" in enc
    assert "| 70 (3 samples) |" in stability


def test_worst_of_a_max_row_is_the_largest_in_either_order(tmp_path):
    swapped = CSV.replace("enc,tt,500", "enc,tt,650").replace("enc,ss_hot,560", "enc,ss_hot,400")
    assert "| 650 | 400 |" in table(*write(tmp_path, swapped))


def test_garbled_or_missing_values_fail(tmp_path):
    config, values = write(tmp_path, CSV + "enc,tt,lots,e- rms,schematic\n")
    with pytest.raises(MeasurementError):
        table(config, values)
    with pytest.raises(MeasurementError):
        table(config, tmp_path / "none.csv")


def test_update_needs_its_markers(tmp_path):
    config, values = write(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{BEGIN}\nstale table\n{END}\nrest\n")
    update(readme, config, values)
    assert "stale table" not in readme.read_text() and "| enc |" in readme.read_text()
    readme.write_text("no markers\n")
    with pytest.raises(MeasurementError):
        update(readme, config, values)


def test_a_row_judged_at_typical_alone_shows_a_dash_elsewhere(tmp_path):
    config, values = write(tmp_path)
    config.write_text(LIMITS.replace('unit = "degrees"', 'unit = "degrees"\ncorners = ["tt"]'))
    stability = next(line for line in table(config, values).splitlines() if line.startswith("| stability"))
    assert "| 70 (3 samples) | - | - | - |" in stability


def test_each_row_names_the_bench_that_made_it(tmp_path):
    text = table(*write(tmp_path))
    enc = next(line for line in text.splitlines() if line.startswith("| enc"))
    stability = next(line for line in text.splitlines() if line.startswith("| stability"))
    assert enc.endswith("| schematic | noise bench, sign-off run |")
    assert stability.endswith("| schematic | stability bench, sign-off run |")


def test_a_row_without_a_figure_fails(tmp_path):
    config, values = write(tmp_path)
    config.write_text(LIMITS.replace('figure = "stability.pm_deg"\n', ""))
    with pytest.raises(MeasurementError):
        table(config, values)


def test_a_drawn_cell_is_named_as_extracted(tmp_path):
    config, values = write(tmp_path)
    config.write_text(LIMITS + '\n[[cell]]\nname = "core"\nlayout = "build/layout/core.mag"\n')
    text = table(config, values)
    enc = next(line for line in text.splitlines() if line.startswith("| enc"))
    assert enc.endswith("| extracted core, other blocks schematic | noise bench, sign-off run |")
    # without the drawn cell the same run reads as the schematic
    config.write_text(LIMITS)
    assert "extracted" not in table(config, values)


def test_a_two_sided_row_shows_the_value_nearest_or_beyond_either_bound(tmp_path):
    config, values = write(tmp_path)
    config.write_text(LIMITS.replace("min = 60", "min = 60\nmax = 100"))
    for first, second, worst in (("70", "98", "98"), ("98", "70", "98"), ("55", "90", "55"), ("90", "55", "55")):
        csv_text = CSV.replace("tt sample 1,70", f"tt sample 1,{first}").replace("tt sample 2,90", f"tt sample 2,{second}")
        values.write_text(csv_text.replace("stability,tt,85", "stability,tt,80"))
        stability = next(line for line in table(config, values).splitlines() if line.startswith("| stability"))
        assert f"| {worst} (3 samples) |" in stability
