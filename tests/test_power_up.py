# Power-up judgement tests

import subprocess

import pytest

from sibra import ngspice, power_up

from conftest import ROOT

SANE = {"vdda_ret_v": 0.63, "vdda_end_v": 1.2, "vdd_end_v": 1.2, "vret_end_v": 0.8, "vdda_max_v": 1.2}


def values(split, count=256):
    found = {}
    for index in range(count):
        row, column = divmod(index, 16)
        found[f"q_ret_r{row}c{column}"] = [split]
        found[f"qb_ret_r{row}c{column}"] = [0.0]
    return found


def test_splits_pair_q_with_qb():
    splits = power_up.cell_splits(values(0.6), "ret")
    assert len(splits) == 256 and splits["r15c15"] == pytest.approx(0.6)


def test_missing_cell_fails():
    short = values(0.6)
    del short["qb_ret_r3c4"]
    with pytest.raises(ngspice.SimulationError):
        power_up.cell_splits(short, "ret")


def test_sane_power_up_has_no_problems():
    splits = {f"r0c{column}": 0.6 for column in range(256)}
    assert power_up.judge(SANE, splits, {name: 1.2 for name in splits}) == []


@pytest.mark.parametrize("change, words", [
    ({"vdda_max_v": 1.4}, "VDDA peaks"),
    ({"vdda_end_v": 1.1}, "not within 1%"),
])
def test_rail_problems_are_named(change, words):
    splits = {"r0c0": 0.6}
    problems = power_up.judge(dict(SANE, **change), splits, {"r0c0": 1.2})
    print(problems)
    assert len(problems) == 1 and words in problems[0]


def test_unresolved_cell_is_named():
    """A cell split by less than half of VDDA with VRET alone counts as unresolved."""
    problems = power_up.judge(SANE, {"r0c0": 0.6, "r7c3": 0.2}, {"r0c0": 1.2, "r7c3": 1.2})
    assert problems == ["1 cells unresolved with VRET alone (r7c3)"]


def test_checks_are_typed_out_for_every_cell(tmp_path):
    target = tmp_path / "power_up_cells.sp"
    subprocess.run(["python3", str(ROOT / "scripts" / "type_power_up.py"), str(target)], check=True)
    text = target.read_text()
    assert text.count(".ic ") == 256
    assert text.count(".meas tran q_ret_") == 256 and text.count(".meas tran qb_end_") == 256
    assert "typed out by scripts/type_power_up.py" in text.splitlines()[1]
