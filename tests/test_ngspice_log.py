# ngspice log reading tests

import pytest

from sibra import ngspice, qcrit

from conftest import CASES, NGSPICE_CASES

LOG = CASES / "qcrit_step.log"
PROBES = [qcrit.Probe("q0", qcrit.Target("q0"), 18.08), qcrit.Probe("qb1", qcrit.Target("qb1"), 18.08)]


def step_verdicts(text):
    return qcrit.read_step(text, PROBES)


def test_complete_log_gives_verdicts():
    """A real step log of the RC case at 18.08 fC: both probes held."""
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
    original = LOG.read_text()
    line = next(line for line in original.splitlines() if line.startswith("p0_end_a"))
    text = original.replace(line, garbled)
    assert garbled in text
    with pytest.raises(ngspice.SimulationError):
        step_verdicts(text)


def test_missing_measure_fails():
    text = "\n".join(line for line in LOG.read_text().splitlines() if not line.startswith("p1_end_b"))
    with pytest.raises(ngspice.SimulationError, match="p1_end_b"):
        step_verdicts(text)


def test_log_names_its_deck():
    first = LOG.read_text().splitlines()[0]
    assert first.startswith("* ngspice log made by make test-cases") and "qcrit_step.sp" in first


# failure text that ngspice itself printed for the decks in tests/cases/ngspice

FAILURES = {
    "timestep_too_small": "Timestep too small",
    "missing_model": "Error on line",
    "singular_matrix": "singular matrix",
}


@pytest.mark.parametrize("name, message", FAILURES.items(), ids=list(FAILURES))
def test_real_failure_log_is_refused(name, message):
    """Each log of a broken deck is refused, naming the failure, even where ngspice still echoed the marker."""
    path = NGSPICE_CASES / f"{name}.log"
    text = path.read_text()
    print(f"{path.name}: {len(text.splitlines())} lines, marker {'present' if ngspice.COMPLETE_MARKER in text else 'absent'}")
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.check_log(text, path.name)


def test_timestep_failure_still_prints_the_marker():
    """ngspice aborts the transient and still runs the rest of the control block, so the marker alone proves nothing."""
    text = ngspice.read_log(NGSPICE_CASES / "timestep_too_small.log")
    assert "simulation(s) aborted" in text


def test_singular_operating_point_is_refused_though_values_print():
    """The operating point fails, ngspice falls back on a transient one and prints a value anyway."""
    text = ngspice.read_log(NGSPICE_CASES / "singular_matrix.log")
    assert ngspice.parse_values(text)["va"] == [1.0]
    assert "Transient op started" in text
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(text)


@pytest.mark.parametrize("name", FAILURES, ids=list(FAILURES))
def test_failure_text_spliced_into_a_good_step_fails(name):
    """The first failure line of each real log, put into a clean step log, voids the step."""
    failure = next(line for line in (NGSPICE_CASES / f"{name}.log").read_text().splitlines()
                   if ngspice.ERROR_LINE.search(line))
    text = LOG.read_text().replace("No. of Data Rows", f"{failure}\nNo. of Data Rows")
    print(f"spliced: {failure.strip()}")
    with pytest.raises(ngspice.SimulationError):
        step_verdicts(text)


@pytest.mark.parametrize("name", FAILURES, ids=list(FAILURES))
def test_deck_of_each_log_is_committed(name):
    deck = NGSPICE_CASES / f"{name}.sp"
    assert deck.read_text().startswith("* ngspice case")
    assert (NGSPICE_CASES / f"{name}.log").read_text().startswith(f"* ngspice log made by make test-cases: ngspice -b {name}.sp")
