# Critical charge of the bit cell, end to end

import json
import re

import pytest

from sibra import qcrit

from conftest import ROOT


def test_active_typ_end_to_end(cell_netlist, tmp_path, capsys, monkeypatch):
    """qcrit --mode active at typ: four cases, the worst named, a symmetric cell, and a result file."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert qcrit.main(["--mode", "active", "--corner", "typ", "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    print(output)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    assert "figure source: schematic" in output
    for name in ("q1", "q0", "qb1", "qb0"):
        assert figures[f"qcrit_{name}_fC"] > 0
    assert figures["qcrit_q1_fC"] == pytest.approx(figures["qcrit_qb1_fC"], rel=0.01)
    assert figures["qcrit_q0_fC"] == pytest.approx(figures["qcrit_qb0_fC"], rel=0.01)
    assert figures["qcrit_q0_fC"] > figures["qcrit_q1_fC"], "the wider NMOS restores a struck zero harder"
    worst = re.search(r"(?m)^worst case: (\w+)$", output)[1]
    assert figures["qcrit_min_fC"] == figures[f"qcrit_{worst}_fC"] == min(
        figures[f"qcrit_{name}_fC"] for name in ("q1", "q0", "qb1", "qb0"))
    assert figures["cpu_s"] > 0
    result = json.loads((tmp_path / "result.json").read_text())
    assert result["qcrit_min_fC"] == pytest.approx(figures["qcrit_min_fC"], rel=1e-3)
    assert result["source"] == "schematic" and result["worst_case"] == worst
