# Hold SNM measurement tests

import re
import subprocess

import pytest

from sibra import snm
from sibra.netlist import NetlistError

from conftest import BITCELL, NEIGHBOURHOOD, ROOT, joined

RAIL = 0.8
EDGE = 0.002
TOLERANCE = 0.003


def steep(level, threshold):
    """An inverter that switches over EDGE volts at threshold."""
    if level <= threshold - EDGE / 2:
        return RAIL
    if level >= threshold + EDGE / 2:
        return 0.0
    return RAIL * (threshold + EDGE / 2 - level) / EDGE


def butterfly(a, b, points=801):
    """Curve A switching at input a, and curve B (q, qb) of an inverter switching at qb = b."""
    sweep = [RAIL * k / (points - 1) for k in range(points)]
    curve_a = [(x, steep(x, a)) for x in sweep]
    curve_b = [(steep(y, b), y) for y in reversed(sweep)]
    return curve_a, curve_b


def expected(a, b):
    """Squares in the two rectangles that steep inverters leave."""
    return min(a, RAIL - b), min(RAIL - a, b)


def write_rows(path, rows):
    path.write_text(" v-sweep v(xcell.qb) v(xcell.q)\n" + "".join(" ".join(row) + "\n" for row in rows))
    return path


# --- lobes of typed-in curves -------------------------------------------------------------

@pytest.mark.parametrize("a, b", [(0.40, 0.32), (0.44, 0.56), (0.40, 0.40)],
                         ids=["small lobe q high", "small lobe q low", "symmetric"])
def test_steep_pairs_give_known_lobes(a, b):
    q_low, q_high = snm.lobes(*butterfly(a, b))
    want_low, want_high = expected(a, b)
    print(f"a={a} b={b}: lobes {q_low:.4f} {q_high:.4f}, expected {want_low:.4f} {want_high:.4f}")
    assert q_low == pytest.approx(want_low, abs=TOLERANCE)
    assert q_high == pytest.approx(want_high, abs=TOLERANCE)


def test_smaller_lobe_is_found_on_either_side():
    left = snm.lobes(*butterfly(0.44, 0.56))
    right = snm.lobes(*butterfly(0.40, 0.32))
    assert left[0] < left[1]
    assert right[1] < right[0]
    assert min(left) == pytest.approx(0.24, abs=TOLERANCE)
    assert min(right) == pytest.approx(0.32, abs=TOLERANCE)


def test_curve_order_does_not_move_the_lobes():
    curve_a, curve_b = butterfly(0.44, 0.56)
    assert snm.lobes(curve_b, curve_a) == pytest.approx(snm.lobes(curve_a, curve_b), abs=1e-6)


def test_monostable_pair_has_no_margin():
    # two inverters of gain 0.5 cross once, so the rotated gap never closes a lobe
    sweep = [RAIL * k / 800 for k in range(801)]
    curve_a = [(x, RAIL - 0.5 * x) for x in sweep]
    curve_b = [(RAIL - 0.5 * y, y) for y in reversed(sweep)]
    assert snm.lobes(curve_a, curve_b) == (0.0, 0.0)


def test_rail_scale_is_not_halved_or_doubled():
    q_low, q_high = snm.lobes(*butterfly(0.40, 0.40))
    assert 0.39 < min(q_low, q_high) < 0.41


# --- sweep data -----------------------------------------------------------------------------

def test_sweep_file_reads_both_curves(tmp_path):
    rows = [(f"{0.01 * k:.3f}", f"{0.8 - 0.01 * k:.3f}", f"{0.005 * k:.4f}") for k in range(20)]
    curve_a, curve_b = snm.read_butterfly(write_rows(tmp_path / "b.txt", rows))
    assert curve_a[3] == (0.03, pytest.approx(0.77))
    assert curve_b[3] == (0.015, pytest.approx(0.77))


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(snm.SnmError, match="missing"):
        snm.read_butterfly(tmp_path / "absent.txt")


@pytest.mark.parametrize("bad", [("0.1", "0.7", "zz"), ("0.1", "nan", "0.2"), ("0.1", "0.7")],
                         ids=["text", "nan", "two columns"])
def test_garbled_sweep_file_fails(tmp_path, bad):
    rows = [("0.0", "0.8", "0.0")] * 12 + [bad]
    with pytest.raises(snm.SnmError):
        snm.read_butterfly(write_rows(tmp_path / "b.txt", rows))


def test_short_sweep_file_fails(tmp_path):
    with pytest.raises(snm.SnmError, match="too few"):
        snm.read_butterfly(write_rows(tmp_path / "b.txt", [("0.0", "0.8", "0.0")] * 3))


def test_folded_curve_fails():
    curve_a, curve_b = butterfly(0.40, 0.40)
    curve_a[400:420] = list(reversed(curve_a[400:420]))
    with pytest.raises(snm.SnmError, match="monotonic"):
        snm.lobes(curve_a, curve_b)


def test_disjoint_curves_fail():
    curve_a, _ = butterfly(0.40, 0.40)
    shifted = [(x + 2.0, y) for x, y in curve_a]
    with pytest.raises(snm.SnmError, match="same range"):
        snm.lobes(curve_a, shifted)


# --- netlist edit and run set-up ------------------------------------------------------------

def test_loop_opens_at_q():
    text, cut = snm.open_loop(BITCELL)
    print("\n" + text)
    assert sorted(cut) == ["XMN2", "XMP2"]
    assert ".subckt sibra_bitcell_open BL BLB WL VDDA VSS VIN" in text
    assert "XMP2 qb VIN VDDA VDDA" in text
    assert "XMN2 qb VIN VSS VSS" in text
    assert "XMP1 q qb VDDA VDDA" in text
    assert ".ends sibra_bitcell_open" in text


def test_loop_without_q_inverter_fails():
    broken = BITCELL.replace("XMP2 qb q ", "XMP2 qb qb ")
    with pytest.raises(NetlistError):
        snm.open_loop(broken)


def test_rail_comes_from_the_header():
    assert snm.rail_from_header(".temp 27\n.param vdd=1.2\n.param vret=0.8\n") == 0.8
    with pytest.raises(snm.SnmError):
        snm.rail_from_header(".temp 27\n.param vdd=1.2\n")


def test_incomplete_signoff_environment_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) != 0


def test_missing_cell_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vret=0.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main([]) != 0


# --- nominal or sampled ---------------------------------------------------------------------

KIT_MODELS = "/kit/libs.tech/ngspice/models"


def header_text(section, seed=None):
    lines = [f".lib {KIT_MODELS}/cornerMOSlv.lib {section}", ".temp 27", ".param vdd=1.2", ".param vret=0.8"]
    if seed is not None:
        lines.insert(1, f".option seed={seed} method=gear klu")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, label", [
    (header_text("mos_tt"), "nominal, no mismatch"),
    (header_text("mos_tt", seed=4), "nominal, no mismatch"),
    (header_text("mos_ss_mismatch", seed=17), "mismatch sample, seed 17"),
], ids=["nominal", "nominal with a seed", "sample"])
def test_label_follows_the_models(text, label):
    assert snm.sample_label(text) == label


def test_mismatch_without_a_seed_fails():
    with pytest.raises(snm.SnmError, match="no seed"):
        snm.sample_label(header_text("mos_tt_mismatch"))


def run_make_snm():
    done = subprocess.run(["make", "snm", "CORNER=typ"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    return done.stdout


def test_make_snm_says_nominal(cell_netlist):
    """make snm runs the bit cell at typ with the corner's own models, and says that the figure is nominal."""
    output = run_make_snm()
    assert "figure: nominal, no mismatch" in output
    assert re.search(r"(?m)^hold_snm_mV = \d+\.\d+$", output)


def test_sample_names_its_seed(cell_netlist, tmp_path, monkeypatch, capsys):
    """A mismatch header with seed 3, as signoff writes one, gives a figure labelled with that seed."""
    from sibra import corners
    lines = corners.header_lines(corners.find("typ"))
    lines = [re.sub(r" (mos|res|cap|hbt)_(\w+)$", r" \1_\2_mismatch", line) if "cornerDIO" not in line else line
             for line in lines]
    header = tmp_path / "header.spice"
    header.write_text("* typ sample 3\n" + "\n".join(lines) + "\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(joined(tmp_path, cell_netlist, NEIGHBOURHOOD)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main([]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "figure: mismatch sample, seed 3" in output
