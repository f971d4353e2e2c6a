# Offset sweep fit tests

import pytest

from sibra import netlist, offset

from conftest import BITCELL


def test_fit_recovers_a_typed_line():
    """Points on Q = 13.2 fC - 26 fF x offset give back the slope and intercept."""
    points = [(0.0, 13.2), (0.05, 11.9), (0.1, 10.6), (0.15, 9.3), (0.2, 8.0)]
    capacitance, intercept, rms = offset.upset_capacitance(points)
    print(f"c_upset {capacitance:.4f} fF, intercept {intercept:.4f} fC, rms {rms:.2e}")
    assert capacitance == pytest.approx(26.0, rel=1e-9)
    assert intercept == pytest.approx(13.2, rel=1e-9)
    assert rms == pytest.approx(0.0, abs=1e-9)


def test_fit_averages_scatter():
    """Alternating +-0.1 fC about Q = 6 fC - 8 fF x offset moves neither figure by more than the scatter allows."""
    points = [(0.1 * index, 6.0 - 0.8 * index + (0.1 if index % 2 else -0.1)) for index in range(6)]
    slope, intercept, rms = offset.fit_line(points)
    print(f"slope {slope:.4f}, intercept {intercept:.4f}, rms {rms:.4f}")
    assert slope == pytest.approx(-8.0, rel=0.05)
    assert intercept == pytest.approx(6.0, abs=0.1)
    assert 0.05 < rms < 0.11


def test_fit_order_does_not_matter():
    points = [(0.0, 5.0), (0.1, 4.0), (0.3, 2.1), (0.2, 2.9)]
    assert offset.fit_line(points) == pytest.approx(offset.fit_line(points[::-1]))


@pytest.mark.parametrize("points", [[], [(0.0, 5.0)], [(0.1, 5.0), (0.1, 4.0)], [(0.0, 5.0), (0.1, float("nan"))]])
def test_fit_fails_without_two_distinct_points(points):
    with pytest.raises(offset.FitError):
        offset.fit_line(points)


def test_command_fails_on_one_point(capsys):
    assert offset.main(["--points", "1", "--folder", "/nonexistent/never-made"]) == 1
    assert "at least two points" in capsys.readouterr().err


def test_offset_cell_moves_only_the_struck_pull_up():
    """The pull-up on q gets its own source port; its well and the other pull-up stay on VDDA."""
    text, moved = netlist.offset_cell(BITCELL, node="q", port="VOFF")
    print(text)
    assert moved == ["XMP1"]
    assert ".subckt sibra_bitcell_offset BL BLB WL VDDA VSS VOFF" in text
    assert "XMP1 q qb VOFF VDDA sg13_lv_pmos" in text
    assert "XMP2 qb q VDDA VDDA sg13_lv_pmos" in text
    assert ".ends sibra_bitcell_offset" in text


def test_offset_cell_of_the_other_node():
    text, moved = netlist.offset_cell(BITCELL, node="qb", port="VOFF")
    assert moved == ["XMP2"] and "XMP2 qb q VOFF VDDA" in text


def test_offset_cell_without_a_pull_up_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.offset_cell(BITCELL.replace("sg13_lv_pmos", "sg13_lv_nmos"), node="q")


def test_plot_is_a_small_png(tmp_path):
    """Two typed-in sweeps give a PNG under 100 kB."""
    hardened = [(0.0, 13.2), (0.1, 10.6), (0.2, 8.0)]
    bare = [(0.0, 5.9), (0.1, 4.4), (0.2, 3.1)]
    path = tmp_path / "plots" / "offset_sweep.png"
    offset.plot(path, [("hardened", hardened, offset.upset_capacitance(hardened), "o"),
                       ("without MIM", bare, offset.upset_capacitance(bare), "s")], "typed-in points")
    data = path.read_bytes()
    print(f"{path.name}: {len(data)} bytes")
    assert data.startswith(b"\x89PNG") and len(data) < 100_000
