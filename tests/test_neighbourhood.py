# Struck tile in its 3 x 3 block

import re

import pytest

from sibra import netlist, offset, qcrit, snm

from conftest import BITCELL, CASES, NEIGHBOURHOOD

TYPED = NEIGHBOURHOOD.read_text()


def flat_block(cell_text=BITCELL):
    """The typed-out block flattened, as a flat extracted block would read."""
    return netlist.flatten(cell_text + TYPED)[0]


# flattening

def test_flatten_names_nodes_as_the_layout():
    flat, typed = netlist.flatten(BITCELL + TYPED)
    print(flat)
    assert typed
    assert flat.startswith(".subckt sibra_nbhd BL0 BL1 BL2 BLB0 BLB1 BLB2 WL0 WL1 WL2 VDDA VSS\n")
    assert len(re.findall(r"(?m)^X", flat)) == 9 * 8
    assert "Xxr1c1_MA1 bl1 wl1 xr1c1_q vss sg13_lv_nmos" in flat
    assert "Xxr2c0_MA2 blb0 wl2 xr2c0_qb vss sg13_lv_nmos" in flat
    assert "Xxr0c2_MP1 xr0c2_q xr0c2_qb vdda vdda sg13_lv_pmos" in flat
    assert "Xxr0c2_C1 vss xr0c2_q cap_cmim" in flat
    assert flat.rstrip().endswith(".ends sibra_nbhd")


def test_flat_block_comes_back_as_it_is():
    flat = flat_block()
    again, typed = netlist.flatten(flat)
    assert not typed and again == flat


def test_flatten_refuses_an_instance_short_of_a_node():
    short = TYPED.replace("xr1c1 BL1 BLB1 WL1 VDDA VSS sibra_bitcell", "xr1c1 BL1 BLB1 WL1 VDDA sibra_bitcell")
    with pytest.raises(netlist.NetlistError, match="xr1c1 has 4 nodes"):
        netlist.flatten(BITCELL + short)


def test_flatten_refuses_an_element_it_cannot_read():
    coupled = BITCELL.replace("XC1 ", "K1 L1 L2 0.5\nXC1 ")
    with pytest.raises(netlist.NetlistError, match="unknown kind"):
        netlist.flatten(coupled + TYPED)


def test_netlist_without_the_block_fails(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(BITCELL)
    with pytest.raises(netlist.NetlistError, match="no subcircuit sibra_nbhd"):
        qcrit.read_neighbourhood([cell], qcrit.Neighbourhood())


def test_block_without_ends_fails():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.flatten(BITCELL + TYPED.replace(".ends sibra_nbhd", ""))


# figure source and the lone cell

def test_typed_block_of_the_schematic_cell_reads_as_schematic(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(BITCELL)
    cells = tmp_path / "cells.spice"
    cells.write_text(BITCELL + TYPED)
    text, source = qcrit.read_neighbourhood([cells], qcrit.Neighbourhood(), schematic)
    assert source == "schematic"
    assert ".subckt sibra_bitcell" not in text and "xr1c1_q" in text


def test_flat_block_must_hold_the_lone_cell_at_its_centre(tmp_path):
    """A flat block reads as extracted; its centre tile must have the devices of the cell listed beside it."""
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(BITCELL)
    cells = tmp_path / "cells.spice"
    cells.write_text(BITCELL + flat_block())
    assert qcrit.read_neighbourhood([cells], qcrit.Neighbourhood(), schematic)[1] == "extracted"

    # drain and source of a device may be swapped by the extraction
    swapped = BITCELL.replace("XMA1 BL WL q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1 as=0.068p ad=0.068p",
                              "XMA1 q WL BL VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1 as=0.068p ad=0.068p")
    assert swapped != BITCELL
    cells.write_text(swapped + flat_block())
    assert qcrit.read_neighbourhood([cells], qcrit.Neighbourhood(), schematic)[1] == "extracted"

    wider = BITCELL.replace("XMN1 q qb VSS VSS sg13_lv_nmos w=0.30u", "XMN1 q qb VSS VSS sg13_lv_nmos w=0.40u")
    cells.write_text(wider + flat_block())
    with pytest.raises(qcrit.QcritError, match="does not hold the devices"):
        qcrit.read_neighbourhood([cells], qcrit.Neighbourhood(), schematic)


# neighbour data and the deck

@pytest.mark.parametrize("data, q1, qb1", [
    ("low", False, False), ("high", True, True), ("same", True, False), ("opposite", False, True)])
def test_neighbour_data(data, q1, qb1):
    """q1 leaves the centre's q high and qb1 leaves it low; the neighbours' q follows the data."""
    block = qcrit.Neighbourhood(data=data)
    assert block.neighbour_q_high(qcrit.CASES["q1"]) is q1
    assert block.neighbour_q_high(qcrit.CASES["q0"]) is (not q1 if data in ("same", "opposite") else q1)
    assert block.neighbour_q_high(qcrit.CASES["qb1"]) is qb1


@pytest.mark.parametrize("settings", [{"data": "checkerboard"}, {"rows": 2}, {"columns": 4}, {"rows": 0}])
def test_block_without_data_or_centre_fails(settings):
    with pytest.raises(qcrit.QcritError):
        qcrit.Neighbourhood(**settings)


def test_deck_sets_every_neighbour(tmp_path):
    bench = qcrit.Bench(tmp_path, tmp_path / "header.spice", "retention", includes=(tmp_path / "block.spice",),
                        neighbourhood=qcrit.Neighbourhood(data="opposite"))
    text = qcrit.deck_text(bench, [qcrit.Probe("q1", qcrit.Target("q1"), 5.0)], 100e-9)
    print(text)
    assert "xp0 bl0_0 bl0_1 bl0_2 blb0_0 blb0_1 blb0_2 wl0_0 wl0_1 wl0_2 vdda vss sibra_nbhd" in text
    assert "istrike0 xp0.xr1c1_q vss pwl(" in text
    ic = text[text.index(".ic "):].splitlines()[0]
    assert "v(xp0.xr1c1_q)={vret} v(xp0.xr1c1_qb)=0" in ic
    assert len(re.findall(r"v\(xp0\.xr\dc\d_q\)=0", ic)) == 8
    assert len(re.findall(r"v\(xp0\.xr\dc\d_qb\)=\{vret\}", ic)) == 8
    assert len(re.findall(r"(?m)^cbl", text)) == 6 and len(re.findall(r"(?m)^rwl0_\d wl0_\d wl_drive 100$", text)) == 3


# thresholded RC block through ngspice

RC_TRIP_V = 0.401


def rc_block(tmp_path, extra=""):
    """The threshold RC case typed out as a block, flattened, with extra lines in the block."""
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "rc_threshold_cell.spice").read_text() + TYPED)
    text, _ = qcrit.read_neighbourhood([cells], qcrit.Neighbourhood(), CASES / "rc_threshold_cell.spice")
    path = tmp_path / "block.spice"
    path.write_text(text.replace(".ends sibra_nbhd", extra + ".ends sibra_nbhd"))
    return path


def test_centre_of_rc_block_recovers_c_times_vtrip(tmp_path):
    """50 fF at 0.401 V: 20.05 fC on the centre, whose neighbours share no capacitance with it."""
    bench = qcrit.Bench(tmp_path, CASES / "rc_header.spice", "active", includes=(rc_block(tmp_path),),
                        neighbourhood=qcrit.Neighbourhood())
    found = qcrit.measure(bench, {"q0": qcrit.Target("q0")})
    print(found)
    assert found["q0"] == pytest.approx(50.0 * RC_TRIP_V, rel=0.05)


def test_coupling_to_a_neighbour_adds_to_the_centre(tmp_path):
    """10 fF from the centre's q to a neighbour's q, which rests on its own 50 fF and 20 ns RC, adds
    10 x 50 / 60 fF: 23.39 fC, where a lone cell gives 20.05 fC."""
    block = rc_block(tmp_path, "Ccouple xr1c1_q xr1c2_q 10f\n")
    bench = qcrit.Bench(tmp_path, CASES / "rc_header.spice", "active", includes=(block,),
                        neighbourhood=qcrit.Neighbourhood(data="low"))
    found = qcrit.measure(bench, {"q0": qcrit.Target("q0")})
    print(found)
    assert found["q0"] == pytest.approx((50.0 + 10.0 * 50.0 / 60.0) * RC_TRIP_V, rel=0.05)


# offset and noise-margin edits of the centre tile

def test_offset_moves_the_centre_pull_up_only():
    text, moved = netlist.offset_cell(flat_block(), node="xr1c1_q", port=offset.PORT, name="sibra_nbhd_offset",
                                      cell=netlist.NEIGHBOURHOOD)
    assert moved == ["Xxr1c1_MP1"]
    assert "Xxr1c1_MP1 xr1c1_q xr1c1_qb VOFF vdda sg13_lv_pmos" in text
    assert "Xxr1c2_MP1 xr1c2_q xr1c2_qb vdda vdda sg13_lv_pmos" in text
    assert ".subckt sibra_nbhd_offset BL0 BL1 BL2 BLB0 BLB1 BLB2 WL0 WL1 WL2 VDDA VSS VOFF" in text


def test_loop_opens_at_the_centre_only():
    text, cut = snm.open_loop(flat_block(), node="xr1c1_q", name="sibra_nbhd_open", cell=netlist.NEIGHBOURHOOD)
    assert sorted(cut) == ["Xxr1c1_MN2", "Xxr1c1_MP2"]
    assert "Xxr1c1_MP2 xr1c1_qb VIN vdda vdda" in text and "Xxr0c0_MP2 xr0c0_qb xr0c0_q vdda vdda" in text
    deck = snm.deck("header.spice", "cell_open.spice", 0.8)
    assert "xcell bl bl bl blb blb blb wl wl wl vdda 0 vin sibra_nbhd_open" in deck
    assert "wrdata butterfly.txt v(xcell.xr1c1_qb) v(xcell.xr1c1_q)" in deck
    assert deck.count("=0 v(xcell.") == 8
