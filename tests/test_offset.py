# Offset sweep fit tests

import json
import re

import pytest

from sibra import netlist, offset, qcrit

from conftest import BITCELL, CASES, NEIGHBOURHOOD, joined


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


@pytest.mark.parametrize("points", [[(0.0, 5.0), (0.1, 5.0), (0.2, 5.0)], [(0.0, 5.0), (0.1, 5.5), (0.2, 6.0)]],
                         ids=["flat", "rising"])
def test_fit_refuses_a_slope_of_zero_or_more(points):
    """A charge that stays or grows with the offset gives no upset capacitance, rather than zero or a negative one."""
    with pytest.raises(offset.FitError, match="does not fall"):
        offset.upset_capacitance(points)


# pulled-up RC node through ngspice

RC_PLATE_FF = 20.0
RC_TRIP_V = 0.199


def rc_environment(monkeypatch, folder):
    """signoff's settings pointing at the RC case, which also stands in for the schematic."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "rc_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(joined(folder, CASES / "rc_pullup_cell.spice", NEIGHBOURHOOD)))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(qcrit, "SCHEMATIC", CASES / "rc_pullup_cell.spice")


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def test_sweep_recovers_the_node_capacitance(tmp_path, monkeypatch, capsys):
    """Q = C (1.2 V - offset - 0.199 V): 40 fF with its plate and 20 fF bare, each within 5%."""
    rc_environment(monkeypatch, tmp_path)
    assert offset.main(["--mode", "active", "--step-mv", "100", "--points", "4"]) == 0
    output = capsys.readouterr().out
    print(output)
    found = figures(output)
    for label, capacitance in (("", 2 * RC_PLATE_FF), ("_bare", RC_PLATE_FF)):
        assert found[f"c_upset{label}_fF"] == pytest.approx(capacitance, rel=0.05)
        assert found[f"qcrit{label}_fit0_fC"] == pytest.approx(capacitance * (1.2 - RC_TRIP_V), rel=0.05)
    result = json.loads((tmp_path / "result.json").read_text())
    assert result["c_upset_fF"] == pytest.approx(found["c_upset_fF"], rel=1e-3)


def test_sweep_refuses_a_cell_whose_charge_does_not_fall(tmp_path, monkeypatch, capsys):
    """The sweep's charges replaced by a flat line make the command fail rather than print a capacitance."""
    rc_environment(monkeypatch, tmp_path)
    original = offset.sweep

    def flat(*arguments):
        points, bench = original(*arguments)
        return [(voltage, points[0][1]) for voltage, _ in points], bench

    monkeypatch.setattr(offset, "sweep", flat)
    assert offset.main(["--mode", "active", "--step-mv", "100", "--points", "2"]) == 1
    assert "does not fall" in capsys.readouterr().err
