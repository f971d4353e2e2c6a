# Row table of a signoff run

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import type_row_table  # noqa: E402

LIMITS = """
[[spec]]
name = "read_access"
figure = "access.t_access_ns"
max = 4

[[spec]]
name = "qcrit_retention"
figure = "qcrit_retention.qcrit_min_fC"
min = 4

[[spec]]
name = "leak_retention_hot"
figure = "leak.i_array_nA"
max = 250
stretch = true
"""

VALUES = """row,where,value,unit,netlist
read_access,slow vdd=1.08,2.25,ns,schematic
qcrit_retention,slow,13.5,fC,configured
leak_retention_hot,fast,327.8,nA,schematic
"""


@pytest.fixture
def files(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    return values, limits


def test_margins_to_max_and_min(files):
    """A max row's margin is limit less figure, a min row's figure less limit."""
    values, limits = files
    text = type_row_table.table(type_row_table.read_values(values), type_row_table.read_limits([limits]))
    print(text)
    assert "| read_access | slow vdd=1.08 | 2.25 ns | at most 4 ns | 1.75 ns | schematic periphery, routed " \
           "controller, extracted array |" in text
    assert "| qcrit_retention | slow | 13.5 fC | at least 4 fC | 9.5 fC | centre tile of the extracted 3 x 3 block |" in text


def test_missed_stretch_row_has_negative_margin(files):
    values, limits = files
    text = type_row_table.table(type_row_table.read_values(values), type_row_table.read_limits([limits]))
    assert "| leak_retention_hot (stretch) | fast | 327.8 nA | at most 250 nA | -77.8 nA |" in text


def test_row_without_limit_fails(files, tmp_path):
    values, _ = files
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "wake"\nfigure = "wake.t_wake_ns"\nmax = 60\n')
    with pytest.raises(type_row_table.TableError, match="read_access has no limit"):
        type_row_table.table(type_row_table.read_values(values), type_row_table.read_limits([other]))


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nread_access,typ,fast,ns,schematic\n")
    with pytest.raises(type_row_table.TableError, match="has no number"):
        type_row_table.read_values(values)


def test_short_record_and_empty_file_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nread_access,typ,2.1\n")
    with pytest.raises(type_row_table.TableError, match="cannot read the record"):
        type_row_table.read_values(values)
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(type_row_table.TableError, match="no figures"):
        type_row_table.read_values(values)


def test_missing_file_fails(tmp_path):
    assert type_row_table.main([str(tmp_path / "values.csv"), str(tmp_path / "limits.toml")]) == 1


def test_samples_fold_to_the_least_margin(tmp_path):
    """Of the samples of a corner, a max row keeps the largest figure and a min row the smallest, in either order."""
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    for order in (("2.1", "2.6"), ("2.6", "2.1")):
        values = tmp_path / "values.csv"
        values.write_text("row,where,value,unit,netlist\n"
                          f"read_access,typ sample 1,{order[0]},ns,configured\n"
                          f"read_access,typ sample 2,{order[1]},ns,configured\n"
                          "qcrit_retention,slow sample 1,9,fC,configured\n"
                          "qcrit_retention,slow sample 2,7,fC,configured\n")
        text = type_row_table.table(type_row_table.read_values(values), type_row_table.read_limits([limits]))
        print(text)
        assert text.count("| read_access |") == 1
        assert "| read_access | typ sample " in text and "| 2.6 ns |" in text
        assert "| qcrit_retention | slow sample 2 | 7 fC |" in text


def test_bench_without_source_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,typ,60,dB,schematic\n")
    with pytest.raises(type_row_table.TableError, match="no source is known for bench ac"):
        type_row_table.table(type_row_table.read_values(values), type_row_table.read_limits([limits]))
