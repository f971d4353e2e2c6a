# Critical charge bench tests

import json
import math
import re

import pytest

from sibra import netlist, qcrit

from conftest import BITCELL, CASES as CASE_DIR, NEIGHBOURHOOD, joined


def pwl_points(line):
    values = [float(word) for word in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return list(zip(values[0::2], values[1::2]))


def current_at(points, time):
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return i0 + (i1 - i0) * (time - t0) / (t1 - t0) if t1 > t0 else i1
    return points[-1][1]


# pulse shape and direction

@pytest.mark.parametrize("charge", [1.0, 7.5, 40.0])
def test_pulse_carries_its_charge(charge):
    """The triangle's area is peak x 100 ps, so the charge is exact and a factor of 2 shows."""
    points = pwl_points(qcrit.strike_source("i1", "x.q", charge, True, 1e-9))
    area = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
    print(f"{charge} fC asked, {area * 1e15:.6f} fC in the source")
    assert area * 1e15 == pytest.approx(charge, rel=1e-6)


def test_pulse_edges():
    """Zero before the start, rising for 100 ps to the peak, falling for 100 ps, zero after."""
    points = pwl_points(qcrit.strike_source("i1", "x.q", 10.0, True, 1e-9))
    peak = 10e-15 / 100e-12
    checks = {0.5e-9: 0, 1.0e-9: 0, 1.05e-9: peak / 2, 1.1e-9: peak, 1.15e-9: peak / 2, 1.2e-9: 0, 2e-9: 0}
    for time, expected in checks.items():
        assert current_at(points, time) == pytest.approx(expected, abs=peak * 1e-6), f"at {time:g} s"
    rising = [i for t, i in points if 1e-9 <= t <= 1.1e-9]
    falling = [i for t, i in points if 1.1e-9 <= t <= 1.2e-9]
    assert rising == sorted(rising) and falling == sorted(falling, reverse=True)


@pytest.mark.parametrize("name, source, sink", [("q1", "x.q", "vss"), ("q0", "vdda", "x.q"),
                                                ("qb1", "x.qb", "vss"), ("qb0", "vdda", "x.qb")])
def test_pulse_direction(name, source, sink):
    """Out of a node storing one into the substrate, into a node storing zero from the well."""
    case = qcrit.CASES[name]
    words = qcrit.strike_source("i1", f"x.{case.node}", 5.0, case.stores_one, 1e-9).split()
    print(f"{name}: current from {words[1]} to {words[2]}")
    assert (words[1], words[2]) == (source, sink)


def test_cases_cover_both_nodes_and_states():
    assert {(case.node, case.stores_one) for case in qcrit.CASES.values()} == {
        ("q", True), ("q", False), ("qb", True), ("qb", False)}
    assert qcrit.CASES["q1"].initial("0.8") == ("0.8", "0")
    assert qcrit.CASES["qb0"].initial("0.8") == ("0", "0.8")


# judge of one probe

@pytest.mark.parametrize("stores_one, struck, partner, verdict", [
    (True, 0.8, 0.0, False), (True, 0.0, 0.8, True),
    (False, 0.0, 0.8, False), (False, 0.8, 0.0, True),
])
def test_judge_reads_both_orientations(stores_one, struck, partner, verdict):
    assert qcrit.judge(struck, partner, struck, partner, stores_one, 0.8) is verdict


def test_judge_refuses_unsettled_state():
    """A split under half the rail, or a state that changes after mid-window, is no verdict."""
    assert qcrit.judge(0.45, 0.35, 0.45, 0.35, True, 0.8) is None
    assert qcrit.judge(0.8, 0.0, 0.0, 0.8, True, 0.8) is None
    assert qcrit.judge(0.5, 0.3, 0.8, 0.0, True, 0.8) is None


# bisection on a known threshold

def threshold_decider(thresholds, calls):
    def decide(charges):
        calls.append(len(charges))
        return [charge >= thresholds[key] for key, charge in charges]
    return decide


def test_bisection_finds_each_threshold_within_its_resolution():
    thresholds = {"a": 0.37, "b": 6.2, "c": 45.0}
    calls = []
    found = qcrit.bisect(threshold_decider(thresholds, calls), thresholds)
    print(f"found {found} in {len(calls)} runs, resolution {100 * qcrit.resolution():.2f}%")
    assert qcrit.resolution() < 0.01
    for key, value in thresholds.items():
        assert found[key] == pytest.approx(value, rel=qcrit.resolution())
    assert calls == [6] + [3] * qcrit.STEPS


def test_bisection_step_count_sets_resolution():
    found = qcrit.bisect(threshold_decider({"a": 3.0}, []), ["a"], low=1.0, high=16.0, steps=2)
    assert found["a"] == pytest.approx(math.sqrt(2.0 * 4.0))
    assert qcrit.resolution(1.0, 16.0, 2) == pytest.approx(1.0)


@pytest.mark.parametrize("threshold", [0.05, 100.0])
def test_bisection_fails_outside_its_bracket(threshold):
    with pytest.raises(qcrit.QcritError, match="undecided"):
        qcrit.bisect(threshold_decider({"a": threshold}, []), ["a"])


def test_bisection_fails_on_missing_verdict():
    def decide(charges):
        return [None if 1.0 < charge < 50.0 else charge >= 10.0 for _, charge in charges]
    with pytest.raises(qcrit.QcritError, match="no verdict"):
        qcrit.bisect(decide, ["a"])


def test_bisection_fails_on_short_answer():
    with pytest.raises(qcrit.QcritError, match="verdicts"):
        qcrit.bisect(lambda charges: [False], ["a", "b"])


# worst-case picks

@pytest.mark.parametrize("values, name", [
    ({"q1": 5.0, "q0": 7.0, "qb1": 6.0, "qb0": 8.0}, "q1"),
    ({"q1": 8.0, "q0": 7.0, "qb1": 6.0, "qb0": 5.0}, "qb0"),
    ({"q1": 7.0, "q0": 4.5, "qb1": 6.0, "qb0": 8.0}, "q0"),
    ({"q1": 8.0, "q0": 6.0, "qb1": 4.5, "qb0": 7.0}, "qb1"),
])
def test_worst_case_is_the_smallest(values, name):
    assert qcrit.worst(values) == (name, values[name])


def test_worst_case_of_nothing_fails():
    with pytest.raises(qcrit.QcritError):
        qcrit.worst({})


def test_gain_takes_each_cells_own_worst_in_both_orders():
    """Hardened worst over bare worst, even when the two worsts are different cases."""
    hardened = {"q1": 7.0, "q0": 9.0, "qb1": 7.5, "qb0": 8.0}
    bare = {"q1": 4.0, "q0": 3.0, "qb1": 5.0, "qb0": 6.0}
    assert qcrit.gain(hardened, bare) == pytest.approx(7.0 / 3.0)
    swapped = {"q1": 9.0, "q0": 7.0, "qb1": 8.0, "qb0": 7.5}
    assert qcrit.gain(swapped, {"q1": 3.0, "q0": 4.0, "qb1": 6.0, "qb0": 5.0}) == pytest.approx(7.0 / 3.0)
    assert qcrit.gain(bare, hardened) == pytest.approx(3.0 / 7.0)


def test_gain_refuses_zero_bare_charge():
    with pytest.raises(qcrit.QcritError):
        qcrit.gain({"q1": 5.0}, {"q1": 0.0})


# deck and figure source

def test_deck_holds_the_rules(tmp_path):
    bench = qcrit.Bench(tmp_path, tmp_path / "header.spice", "retention", includes=(tmp_path / "cell.spice",))
    probes = [qcrit.Probe("qb0", qcrit.Target("qb0"), 5.0)]
    text = qcrit.deck_text(bench, probes, 100e-9)
    print(text)
    assert text.startswith("* ")
    assert "set num_threads=1" in text and "SIBRA_RUN_COMPLETE" in text
    assert "vvdda vdda 0 {vret}" in text
    assert ".ic v(xp0.qb)=0 v(xp0.q)={vret}" in text
    assert re.search(r"(?m)^cbl0 bl0 vss 2\.5e-14$", text) and "bl_drive" not in text
    circuit = text[:text.index(".control")]
    assert not re.search(r"(?im)^\s*(\.lib|\.temp|[bes]\w*\s)", circuit), "models, temperature or ideal elements"


def test_active_deck_precharges_through_a_resistance(tmp_path):
    bench = qcrit.Bench(tmp_path, tmp_path / "header.spice", "active")
    text = qcrit.deck_text(bench, [qcrit.Probe("q1", qcrit.Target("q1"), 5.0)], 10e-9)
    assert "vbl bl_drive 0 {vdd}" in text and "rbl0 bl0 bl_drive 100" in text and "rwl0 wl0 wl_drive 100" in text


def test_figure_source(tmp_path):
    """The schematic's own devices read as schematic; one extra parasitic reads as extracted."""
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(BITCELL)
    copy = tmp_path / "cells.spice"
    copy.write_text("* the cells of a bench\n" + BITCELL.replace("**.ends", ".ends"))
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(BITCELL.replace("XC1 ", "C0 q VSS 0.31f\nXC1 "))
    assert qcrit.figure_source(copy, schematic) == "schematic"
    assert qcrit.figure_source(extracted, schematic) == "extracted"
    with pytest.raises(qcrit.QcritError):
        qcrit.figure_source(copy, tmp_path / "absent.spice")


# thresholded RC node through ngspice

RC_CAPACITANCE_FF = 50.0
RC_TRIP_V = 0.401


def rc_bench(folder, mode="active"):
    return qcrit.Bench(folder, CASE_DIR / "rc_header.spice", mode, includes=(CASE_DIR / "rc_threshold_cell.spice",))


def test_bisection_recovers_c_times_vtrip(tmp_path):
    """50 fF with a 20 ns RC and a 0.401 V latch: 20.05 fC expected for a strike into the low node and out of the high one."""
    bench = rc_bench(tmp_path)
    found = qcrit.measure(bench, {"q0": qcrit.Target("q0"), "qb1": qcrit.Target("qb1")})
    expected = RC_CAPACITANCE_FF * RC_TRIP_V
    print(f"expected {expected:.3f} fC, found {found} in {bench.runner.runs} ngspice runs")
    assert bench.runner.runs == qcrit.STEPS + 1
    for name, value in found.items():
        assert value == pytest.approx(expected, rel=0.05), name


def test_rc_with_the_pulse_reversed_never_trips(tmp_path, monkeypatch):
    """With the pulse's sign swapped, charge leaves the node that rests low, so the search fails."""
    original = qcrit.strike_source

    def reversed_source(name, node, charge_fc, stores_one, start_s, *rest):
        return original(name, node, charge_fc, not stores_one, start_s, *rest)

    monkeypatch.setattr(qcrit, "strike_source", reversed_source)
    with pytest.raises(qcrit.QcritError, match="does not flip"):
        qcrit.measure(rc_bench(tmp_path), {"q0": qcrit.Target("q0")})


def test_command_fails_on_undecided_search(tmp_path, monkeypatch, capsys):
    """Under signoff's settings, a cell that holds one of its states against any charge exits non-zero."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASE_DIR / "rc_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(joined(tmp_path, CASE_DIR / "rc_threshold_cell.spice", NEIGHBOURHOOD)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(qcrit, "SCHEMATIC", CASE_DIR / "rc_threshold_cell.spice")
    assert qcrit.main(["--mode", "active"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "undecided" in error


def test_command_fails_without_its_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASE_DIR / "rc_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert qcrit.main(["--mode", "retention"]) == 1
    assert "missing" in capsys.readouterr().err


def test_bare_netlist_loses_only_its_mims():
    bare, removed = netlist.remove_mims(BITCELL)
    assert removed == ["XC1", "XC2"]
    assert "cap_cmim" not in bare and bare.count("sg13_lv_") == 6



def test_retention_run_gives_the_known_gain(tmp_path, monkeypatch, capsys):
    """Retention at 0.8 V on the pulled-up RC case: 40 fF with its plates, 20 fF bare, so a gain of 2.

    That case rests with q high, so only q1 is bisected, on the centre of nine RC cells; the bare
    block comes from the same netlist with all its cap_cmim instances removed, as in a signoff run.
    """
    cell = CASE_DIR / "rc_pullup_cell.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASE_DIR / "rc_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(joined(tmp_path, cell, NEIGHBOURHOOD)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(qcrit, "SCHEMATIC", cell)
    monkeypatch.setattr(qcrit, "CASES", {"q1": qcrit.CASES["q1"]})
    assert qcrit.main(["--mode", "retention"]) == 0
    output = capsys.readouterr().out
    print(output)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    assert "bare cell: 18 cap_cmim removed from the 9 tiles" in output
    assert figures["qcrit_q1_fC"] == pytest.approx(40.0 * (0.8 - 0.199), rel=0.05)
    assert figures["qcrit_bare_q1_fC"] == pytest.approx(20.0 * (0.8 - 0.199), rel=0.05)
    assert figures["gain"] == pytest.approx(2.0, rel=0.05)
    result = json.loads((tmp_path / "result.json").read_text())
    assert result["gain"] == pytest.approx(figures["gain"], rel=1e-3) and result["mode"] == "retention"
