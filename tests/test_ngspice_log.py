# ngspice log reading tests

import pytest

from sibra import ngspice, qcrit

from conftest import FIXTURES

LOG = FIXTURES / "qcrit_step.log"
PROBES = [qcrit.Probe("q0", qcrit.Target("q0"), 18.08), qcrit.Probe("qb1", qcrit.Target("qb1"), 18.08)]


def step_verdicts(text):
    return qcrit.read_step(text, PROBES)


def test_complete_log_gives_verdicts():
    """A real step log of the RC fixture at 18.08 fC: both probes held."""
    text = ngspice.read_log(LOG)
    verdicts = step_verdicts(text)
    print(f"verdicts {verdicts}")
    assert verdicts == [False, False]


def test_truncated_log_fails(tmp_path):
    """Cut just before the completion marker: every value is there, the run is still refused."""
    text = LOG.read_text()
    cut = tmp_path / "step.log"
    cut.write_text(text[:text.index(ngspice.COMPLETE_MARKER)])
    with pytest.raises(ngspice.SimulationError, match="truncated"):
        ngspice.read_log(cut)


def test_log_cut_mid_values_fails(tmp_path):
    text = LOG.read_text()
    cut = tmp_path / "step.log"
    cut.write_text(text[:text.index("p1_mid_a")])
    with pytest.raises(ngspice.SimulationError):
        step_verdicts(ngspice.read_log(cut))


def test_missing_log_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.read_log(tmp_path / "absent.log")


def test_empty_log_fails(tmp_path):
    empty = tmp_path / "step.log"
    empty.write_text("\n")
    with pytest.raises(ngspice.SimulationError, match="empty"):
        ngspice.read_log(empty)


@pytest.mark.parametrize("garbled", ["p0_end_a            =  nan(ind)",
                                     "p0_end_a            =  2.2O4573e-01",
                                     "p0_end_a            =  failed"])
def test_garbled_value_fails(garbled):
    """A value line that is not a number fails the step rather than being skipped."""
    text = LOG.read_text().replace("p0_end_a            =  2.204573e-01", garbled)
    assert garbled in text
    with pytest.raises(ngspice.SimulationError):
        step_verdicts(text)


def test_missing_measure_fails():
    text = "\n".join(line for line in LOG.read_text().splitlines() if not line.startswith("p1_end_b"))
    with pytest.raises(ngspice.SimulationError, match="p1_end_b"):
        step_verdicts(text)


def test_error_line_fails():
    text = LOG.read_text().replace("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows")
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        step_verdicts(text)
