# SIBRA-64 reduced array, reduced wordline bank and their bench runner

import re

import pytest

from sibra import macro64, netlist, ngspice, reduced

from conftest import BITCELL, ROOT

ARRAY = (ROOT / "spice" / "sibra64_array.sp").read_text()
BANK = (ROOT / "spice" / "sibra64_wordlines.sp").read_text()

# local wordline cell as xschem netlists it
LOCAL_WORDLINE = """** sch_path: cells/sibra64_lwl.sch
.subckt sibra64_lwl RS CW WL VDD VSS
*.iopin RS
*.iopin CW
*.iopin WL
*.iopin VDD
*.iopin VSS
XMNGa wl_n CW sG_0 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNGb sG_0 RS VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPGa wl_n CW VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPGb wl_n RS VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND WL wl_n VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMPD WL wl_n VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends
.end
"""
ACCESSED_WORDLINES = {8 * row + word for row in (63, 0, 1, 31, 62) for word in range(8)}
DECODER = (ROOT / "spice" / "sibra64_rowdec.sp").read_text()

# row gate as xschem netlists it
ROW_GATE = """** sch_path: cells/sibra64_nand3.sch
.subckt sibra64_nand3 A B C Y VDD VSS
*.iopin A
*.iopin B
*.iopin C
*.iopin Y
*.iopin VDD
*.iopin VSS
XMNa Y A s_0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNb s_0 B s_1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNc s_1 C VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMPa Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPb Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPc Y C VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
.end
"""


def cell_lines():
    return reduced.subcircuit(BITCELL, netlist.CELL)


def instances(text, model):
    return re.findall(rf"(?im)^x\S+ .* {model}$", text)


def port_list(text, name):
    return reduced.ports(reduced.joined(reduced.subcircuit(text, name)))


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
    assert load.startswith(".subckt sibra64_column_load59 BL BLB VDDA VSS")
    assert "XMA1 bl vss vss vss sg13_lv_nmos" in load and load.count("m=59") == 3
    assert "XMA2 blb vss qb vss sg13_lv_nmos" in load
    assert "XC2 vss qb cap_cmim w=118u l=2u" in load


def test_cell_without_access_devices_is_refused():
    broken = BITCELL.replace(" WL q VSS", " BL q VSS").replace(" WL qb VSS", " BLB qb VSS")
    with pytest.raises(netlist.NetlistError, match="no access device"):
        reduced.load_cell(reduced.subcircuit(broken, netlist.CELL))


# the reduced array

def test_reduced_array_lumps_every_load_by_column():
    text = reduced.reduce(BITCELL + ARRAY)
    print(text.splitlines()[0])
    assert port_list(text, "sibra64_array") == port_list(ARRAY, "sibra64_array")
    assert len(instances(text, "sibra_bitcell")) == 96
    assert len(instances(text, "sibra64_load")) == 0 and ".subckt sibra64_load" not in text
    assert len(instances(text, "sibra64_column_load59")) == 8
    assert len(instances(text, "sibra64_column_load63")) == 56
    assert "xcl7 BL7 BLB7 VDDA VSS sibra64_column_load59" in text
    assert "xcl0 BL0 BLB0 VDDA VSS sibra64_column_load63" in text
    assert "xr63c7 BL7 BLB7 WL511 VDDA VSS sibra_bitcell" in text
    assert "xr0c15 BL15 BLB15 WL7 VDDA VSS sibra_bitcell" in text
    assert "xr2c0 " not in text and "xr0c6 " not in text


def test_reduced_array_keeps_the_tracks_of_the_accessed_rows_alone():
    text = reduced.reduce(BITCELL + ARRAY)
    tracks = {int(number) for number in re.findall(r"(?m)^cwl(\d+) WL\1 VSS ", text)}
    print(f"{len(tracks)} tracks kept")
    assert tracks == ACCESSED_WORDLINES and len(tracks) == 40


def test_reduced_array_without_lumping_keeps_every_load_on_its_wordline():
    text = reduced.reduce(BITCELL + ARRAY, lumped=False)
    assert len(instances(text, "sibra64_load")) == 4096 - 96
    assert "xr2c3 BL3 BLB3 WL19 VDDA VSS sibra64_load" in text
    assert len(re.findall(r"(?m)^cwl\d+ ", text)) == 512
    assert "sibra64_column_load" not in text


def test_array_short_of_a_cell_is_refused():
    short = ARRAY.replace("xr17c5 BL5 BLB5 WL141 VDDA VSS sibra_bitcell\n", "")
    assert short != ARRAY
    with pytest.raises(netlist.NetlistError, match="4095 cells"):
        reduced.reduce(BITCELL + short)


def test_whole_cell_off_the_accessed_wordlines_is_refused():
    moved = ARRAY.replace("xr63c7 BL7 BLB7 WL511 ", "xr63c7 BL7 BLB7 WL100 ")
    assert moved != ARRAY
    with pytest.raises(netlist.NetlistError, match="xr63c7 sits on WL100"):
        reduced.reduce(BITCELL + moved)


# the reduced wordline bank

def test_bank_keeps_the_gates_of_the_accessed_rows_whole():
    text = reduced.reduce_wordlines(LOCAL_WORDLINE + BANK)
    print(text.splitlines()[0])
    assert text.startswith("* sibra64_wordlines reduced by sibra/reduced.py: 40 whole local wordline gates, 472 lumped")
    assert port_list(text, "sibra64_wordlines") == port_list(BANK, "sibra64_wordlines")
    assert {int(number) for number in re.findall(r"(?m)^xl(\d+) ", text)} == ACCESSED_WORDLINES
    assert "xl511 RS63 CW7 WL511 VDD VSS sibra64_lwl" in text
    assert len(re.findall(r"(?m)^xcw\d+ ", text)) == 8 and len(re.findall(r"(?m)^ccw\d+ ", text)) == 8
    assert len(re.findall(r"(?m)^crs\d+ ", text)) == 64
    assert not re.search(r"(?m)^\.subckt sibra64_lwl\s", text)


def test_bank_lumps_the_quiet_gates_by_cw_line_and_by_row_select():
    text = reduced.reduce_wordlines(LOCAL_WORDLINE + BANK)
    assert len(instances(text, "sibra64_lwl_cw_load59")) == 8
    assert len(instances(text, "sibra64_lwl_rs_load8")) == 59
    assert "xload_cw3 CW3 VDD VSS sibra64_lwl_cw_load59" in text
    assert "xload_rs2 RS2 VDD VSS sibra64_lwl_rs_load8" in text and "xload_rs31 " not in text
    assert not re.search(r"(?m)^[^.*\n].*\bWL16\b", text)


def test_gate_loads_hold_the_input_devices_with_the_output_at_vdd():
    gate = reduced.subcircuit(LOCAL_WORDLINE, "sibra64_lwl")
    cw = "\n".join(reduced.gate_load(gate, "cw", 59))
    rs = "\n".join(reduced.gate_load(gate, "rs", 8))
    print(cw + "\n" + rs)
    assert cw.startswith(".subckt sibra64_lwl_cw_load59 CW VDD VSS")
    assert "XMNGa vdd cw vdd vss sg13_lv_nmos" in cw and "XMPGa vdd cw vdd vdd sg13_lv_pmos" in cw
    assert cw.count("m=59") == 2
    assert "XMNGb vss rs vss vss sg13_lv_nmos" in rs and "XMPGb vdd rs vdd vdd sg13_lv_pmos" in rs
    assert rs.count("m=8") == 2
    assert "XMND" not in cw + rs and "XMPD" not in cw + rs


@pytest.mark.parametrize("cell, message", [
    ("", "no complete subcircuit sibra64_lwl"),
    (LOCAL_WORDLINE.replace("XMND WL wl_n VSS VSS", "XMND WL wl_n"), "XMND is neither a MOSFET"),
    (LOCAL_WORDLINE.replace("XMPGb wl_n RS VDD VDD", "XMPGb"), "line 'XMPGb sg13_lv_pmos"),
    (LOCAL_WORDLINE.replace(" wl_n VSS VSS", " WL VSS VSS").replace(" wl_n VDD VDD sg13_lv_pmos w=4", " WL VDD VDD sg13_lv_pmos w=4"),
     "0 inner nodes that gate a device"),
])
def test_missing_or_garbled_local_wordline_cell_is_refused(cell, message):
    with pytest.raises(netlist.NetlistError, match=message):
        reduced.reduce_wordlines(cell + BANK)


def test_bank_short_of_a_gate_is_refused():
    short = BANK.replace("xl141 RS17 CW5 WL141 VDD VSS sibra64_lwl\n", "")
    assert short != BANK
    with pytest.raises(netlist.NetlistError, match="511 local wordline gates"):
        reduced.reduce_wordlines(LOCAL_WORDLINE + short)


@pytest.mark.parametrize("flag, cell_text, source, summary", [
    ("--wordlines", LOCAL_WORDLINE, "sibra64_wordlines", "40 whole local wordline gates"),
    ("--decoder", ROW_GATE, "sibra64_rowdec", "59 quiet rows as 12 predecode line loads"),
])
def test_command_writes_the_reduced_netlist(tmp_path, capsys, flag, cell_text, source, summary):
    cell = tmp_path / "cell.spice"
    cell.write_text(cell_text)
    out = tmp_path / "reduced.sp"
    assert reduced.main([flag, "--out", str(out), str(cell), str(ROOT / "spice" / f"{source}.sp")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert summary in printed and out.read_text().startswith(f"* {source} reduced")


def test_bank_without_select_loads_keeps_only_the_cw_loads():
    text = reduced.reduce_wordlines(LOCAL_WORDLINE + BANK, select_loads=False)
    print(text.splitlines()[0])
    assert text.startswith("* sibra64_wordlines reduced by sibra/reduced.py: 40 whole local wordline gates, "
                           "472 lumped into 8 CW loads\n")
    assert len(instances(text, "sibra64_lwl_cw_load59")) == 8
    assert "_rs_load" not in text
    assert len(re.findall(r"(?m)^crs\d+ ", text)) == 64


# row decoder

def test_decoder_keeps_the_gates_and_drivers_of_the_accessed_rows_whole():
    text = reduced.reduce_decoder(ROW_GATE + DECODER)
    print(text.splitlines()[0])
    assert text.startswith("* sibra64_rowdec reduced by sibra/reduced.py: the row gates and select drivers of rows "
                           "0, 1, 31, 62, 63 whole, 59 quiet rows as 12 predecode line loads")
    assert port_list(text, "sibra64_rowdec") == port_list(DECODER, "sibra64_rowdec")
    assert {int(row) for row in re.findall(r"(?m)^xnw(\d+) ", text)} == {0, 1, 31, 62, 63}
    assert {int(row) for row in re.findall(r"(?m)^xrs(\d+) ", text)} == {0, 1, 31, 62, 63}
    assert "xnw62 pc3 pb3 pa2 rs62_n VDD VSS sibra64_nand3" in text
    assert len(re.findall(r"(?m)^rhold\d+ RS\d+ VSS 1k$", text)) == 59 and "rhold63 " not in text
    assert len(re.findall(r"(?m)^xnpa\d+ ", text)) == 4 and len(re.findall(r"(?m)^cpc\d+ ", text)) == 4


def test_decoder_lumps_the_quiet_gates_by_predecode_line():
    text = reduced.reduce_decoder(ROW_GATE + DECODER)
    loads = dict(re.findall(r"(?m)^xload_(p[abc]\d) \S+ VDD VSS (\S+)$", text))
    print(loads)
    assert len(loads) == 12
    # rows 31 and 63 use pa3, rows 0, 1 and 31 use pc0 and pc1 once
    assert loads["pa3"] == "sibra64_nand3_c_load14" and loads["pa0"] == "sibra64_nand3_c_load15"
    assert loads["pc0"] == "sibra64_nand3_a_load14" and loads["pc2"] == "sibra64_nand3_a_load16"
    assert loads["pb3"] == "sibra64_nand3_b_load13"


def test_row_gate_loads_hold_the_top_device_at_the_output_and_the_stack_below_at_vss():
    text = reduced.reduce_decoder(ROW_GATE + DECODER)
    top = "\n".join(reduced.subcircuit(text, "sibra64_nand3_a_load16"))
    bottom = "\n".join(reduced.subcircuit(text, "sibra64_nand3_c_load14"))
    print(top + "\n" + bottom)
    assert "XMNa vdd a vdd vss sg13_lv_nmos" in top and "XMPa vdd a vdd vdd sg13_lv_pmos" in top
    assert top.count("m=16") == 2
    assert "XMNc vss c vss vss sg13_lv_nmos" in bottom and bottom.count("m=14") == 2


def test_decoder_short_of_a_row_is_refused():
    short = DECODER.replace("xrs17 rs17_n RS17 VDD VSS sibra64_rsdrv\n", "")
    assert short != DECODER
    with pytest.raises(netlist.NetlistError, match="64 row gates and 63 select drivers"):
        reduced.reduce_decoder(ROW_GATE + short)


def test_command_refuses_select_loads_off_outside_the_bank(tmp_path):
    with pytest.raises(SystemExit):
        reduced.main(["--decoder", "--no-select-loads", "--out", str(tmp_path / "x.sp"), "a.sp"])


# bench runner

def fake_kit(root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(root))
    stdcells = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    stdcells.parent.mkdir(parents=True)
    stdcells.write_text("* cells\n")
    return stdcells


def test_runner_swaps_the_array_and_the_bank_and_puts_the_header_first(tmp_path, monkeypatch):
    stdcells = fake_kit(tmp_path, monkeypatch)
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include ../build/benches/sibra64_array_reduced.sp\n.include ../spice/x.sp\n"
                    ".include ../spice/sibra64_wordlines.sp\n.end\n")
    lines = macro64.deck_for_run(deck, "/run/header.spice", tmp_path / "array.sp", tmp_path / "bank.sp").splitlines()
    assert lines[:3] == ["title", ".include /run/header.spice", f".include {stdcells}"]
    assert lines[3] == f".include {tmp_path / 'array.sp'}"
    assert lines[4] == f".include {tmp_path / 'spice' / 'x.sp'}"
    assert lines[5] == f".include {tmp_path / 'bank.sp'}"


@pytest.mark.parametrize("includes, missing", [
    (".include ../spice/sibra64_wordlines.sp\n", "sibra64_array_reduced.sp 0 times"),
    (".include array/sibra64_array_reduced.sp\n", "sibra64_wordlines.sp 0 times"),
    (".include array/sibra64_array_reduced.sp\n.include ../spice/sibra64_wordlines.sp\n.include sibra64_wordlines.sp\n",
     "sibra64_wordlines.sp 2 times"),
])
def test_runner_refuses_a_deck_without_one_swap(tmp_path, monkeypatch, includes, missing):
    fake_kit(tmp_path, monkeypatch)
    deck = tmp_path / "bench.sp"
    deck.write_text(f"title\n{includes}.end\n")
    with pytest.raises(macro64.BenchError, match=missing):
        macro64.deck_for_run(deck, "/run/header.spice", tmp_path / "array.sp", tmp_path / "bank.sp")


def runner_inputs(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(BITCELL + ARRAY)
    cell = tmp_path / "sibra64_lwl.spice"
    cell.write_text(LOCAL_WORDLINE)
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include ../build/benches/sibra64_array_reduced.sp\n.include ../spice/sibra64_wordlines.sp\n.end\n")
    run = tmp_path / "run"
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells), ("SIGNOFF_DIR", run)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(macro64, "LOCAL_WORDLINE_NETLIST", cell)
    return deck, run, cell


def fake_ngspice(monkeypatch):
    """Stand in for ngspice, keeping the text of each deck that it is given."""
    decks = []

    class Simulator:
        def __init__(self, folder, timeout_s, cpu_limit_s):
            pass

        def run(self, path):
            decks.append(path.read_text())
            return "figures follow\nerrors = 0\n"

    monkeypatch.setattr(macro64.ngspice, "Ngspice", Simulator)
    return decks


def test_runner_builds_both_reduced_files_and_runs_the_deck_on_them(tmp_path, monkeypatch, capsys):
    deck, run, _ = runner_inputs(tmp_path, monkeypatch)
    decks = fake_ngspice(monkeypatch)
    assert macro64.main([str(deck)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "96 whole cells" in printed and "40 whole local wordline gates" in printed
    assert f".include {run / 'sibra64_array_reduced.sp'}" in decks[0].splitlines()
    assert f".include {run / 'sibra64_wordlines_reduced.sp'}" in decks[0].splitlines()
    assert (run / "sibra64_wordlines_reduced.sp").read_text().startswith("* sibra64_wordlines reduced")


def test_runner_with_quiet_rows_as_loads_swaps_the_decoder_too(tmp_path, monkeypatch, capsys):
    deck, run, _ = runner_inputs(tmp_path, monkeypatch)
    deck.write_text(deck.read_text().replace(".end\n", ".include ../spice/sibra64_rowdec.sp\n.end\n"))
    gate = tmp_path / "sibra64_nand3.spice"
    gate.write_text(ROW_GATE)
    monkeypatch.setattr(macro64, "ROW_GATE_NETLIST", gate)
    decks = fake_ngspice(monkeypatch)
    assert macro64.main([str(deck), "--quiet-rows-as-loads"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "59 quiet rows as 12 predecode line loads" in printed and "lumped into 8 CW loads" in printed
    assert f".include {run / 'sibra64_rowdec_reduced.sp'}" in decks[0].splitlines()
    assert (run / "sibra64_rowdec_reduced.sp").read_text().startswith("* sibra64_rowdec reduced")


def test_runner_without_the_local_wordline_netlist_fails(tmp_path, monkeypatch, capsys):
    deck, run, cell = runner_inputs(tmp_path, monkeypatch)
    cell.unlink()
    assert macro64.main([str(deck)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{cell} is missing" in error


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
