# SIBRA-64 reduced array and its bench runner

import re

import pytest

from sibra import macro64, netlist, ngspice, reduced

from conftest import BITCELL, ROOT

ARRAY = (ROOT / "spice" / "sibra64_array.sp").read_text()


def cell_lines():
    return reduced.subcircuit(BITCELL, netlist.CELL)


def instances(text, model):
    return re.findall(rf"(?im)^x\S+ .* {model}$", text)


# whole cells and words

def test_whole_cells_are_the_critical_row_and_the_critical_select_of_four_rows():
    cells = reduced.whole_cells()
    assert len(cells) == 64 + 4 * 8
    assert all((63, column) in cells for column in range(64))
    assert (0, 7) in cells and (31, 63) in cells and (62, 15) in cells
    assert (0, 6) not in cells and (62, 0) not in cells


def test_whole_words_are_the_twelve_of_the_pattern():
    assert reduced.whole_words() == [7, 15, 255, 503] + list(range(504, 512))


# loads

def test_load_keeps_both_access_devices_and_the_pull_up_of_the_one():
    load = "\n".join(reduced.load_cell(cell_lines()))
    print(load)
    assert load.startswith(".subckt sibra64_load BL BLB WL VDDA VSS")
    assert "XMA1 bl wl vss vss" in load
    assert "XMA2 blb wl qb vss" in load
    assert "XMP2 qb vss vdda vdda" in load
    assert "XMP1" not in load and "XMN1" not in load and "XMN2" not in load
    assert "XC2 vss qb cap_cmim" in load and "XC1" not in load


def test_column_load_is_rows_times_one_load_with_its_gates_on_vss():
    load = "\n".join(reduced.column_load(cell_lines(), 59))
    print(load)
    assert "XMA1 bl vss vss vss sg13_lv_nmos" in load and load.count("m=59") == 3
    assert "XMA2 blb vss qb vss sg13_lv_nmos" in load
    assert "XC2 vss qb cap_cmim w=118u l=2u" in load


def test_row_load_holds_the_gates_of_every_column():
    load = "\n".join(reduced.row_load(cell_lines(), 64))
    print(load)
    assert load.count("m=64") == 2
    assert "XMA1 vss wl vss vss" in load and "XMA2 vss wl vss vss" in load


def test_cell_without_access_devices_is_refused():
    broken = BITCELL.replace(" WL q VSS", " BL q VSS").replace(" WL qb VSS", " BLB qb VSS")
    with pytest.raises(netlist.NetlistError, match="no access device"):
        reduced.load_cell(reduced.subcircuit(broken, netlist.CELL))


# the reduced array

def test_reduced_array_counts_its_cells_and_lumped_loads():
    text = reduced.reduce(BITCELL + ARRAY)
    assert len(instances(text, "sibra_bitcell")) == 96
    assert len(instances(text, "sibra64_load")) == 5 * 64 - 96
    assert len(instances(text, "sibra64_column_load")) == 64
    assert len(instances(text, "sibra64_row_load")) == 59
    assert "xr63c7 BL7 BLB7 WL63 VDDA VSS sibra_bitcell" in text
    assert "xr2c0" not in text


def test_reduced_array_without_lumping_keeps_every_load():
    text = reduced.reduce(BITCELL + ARRAY, lumped=False)
    assert len(instances(text, "sibra64_load")) == 4096 - 96
    assert "sibra64_column_load" not in text


def test_array_short_of_a_cell_is_refused():
    short = ARRAY.replace("xr17c5 BL5 BLB5 WL17 VDDA VSS sibra_bitcell\n", "")
    with pytest.raises(netlist.NetlistError, match="4095 cells"):
        reduced.reduce(BITCELL + short)


# bench runner

def test_runner_swaps_the_array_and_puts_the_header_first(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    stdcells = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    stdcells.parent.mkdir(parents=True)
    stdcells.write_text("* cells\n")
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include ../build/benches/sibra64_array_reduced.sp\n.include ../spice/x.sp\n.end\n")
    lines = macro64.deck_for_run(deck, "/run/header.spice", tmp_path / "array.sp").splitlines()
    assert lines[:3] == ["title", ".include /run/header.spice", f".include {stdcells}"]
    assert lines[3] == f".include {tmp_path / 'array.sp'}"
    assert lines[4] == f".include {tmp_path / 'spice' / 'x.sp'}"


def test_runner_refuses_a_deck_without_the_array(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    stdcells = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    stdcells.parent.mkdir(parents=True)
    stdcells.write_text("* cells\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include array.sp\n.end\n")
    with pytest.raises(macro64.BenchError, match="0 times"):
        macro64.deck_for_run(deck, "/run/header.spice", tmp_path / "array.sp")


def test_runner_takes_figures_only_after_the_marker():
    log = "qv = 1.2\nfigures follow\nerrors = 0.000000e+00\nt_write_margin_ps = 5.1e+02\n"
    found = macro64.figures(log)
    assert found == {"errors": [0.0], "t_write_margin_ps": [510.0]}


def test_runner_without_figures_fails():
    with pytest.raises(macro64.BenchError, match="no figures"):
        macro64.figures("qv = 1.2\nerror: 2 measures found nothing so no figure is printed\n")


def test_ngspice_is_stopped_at_its_cpu_limit(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text("long run\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\n"
                    "tran 1p 20u\necho SIBRA_RUN_COMPLETE\n.endc\n.end\n")
    simulator = ngspice.Ngspice(tmp_path, timeout_s=60, cpu_limit_s=1)
    with pytest.raises(ngspice.SimulationError, match="limit of 1 s of CPU"):
        simulator.run(deck)
    assert simulator.cpu_s < 30
