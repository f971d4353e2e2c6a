# Petersen rate tests

import json
import subprocess
import tomllib

import pytest

from sibra import rate

from conftest import ROOT, TESTS

with (TESTS / "cases" / "petersen.toml").open("rb") as handle:
    PAPER = tomllib.load(handle)["case"]


@pytest.mark.parametrize("case", PAPER, ids=[case["name"] for case in PAPER])
def test_rate_matches_paper(case):
    """The worked rates of the paper's Section 2, within 3% (its rounding), so a factor of 2 fails."""
    found = rate.upset_rate(case["area_um2"], case["qcrit_fC"], case["depth_um"])
    print(f"{case['name']}: {found:.4g} upsets per bit-day against {case['rate_per_bit_day']:g}")
    assert found == pytest.approx(case["rate_per_bit_day"], rel=0.03)


@pytest.mark.parametrize("case", PAPER, ids=[case["name"] for case in PAPER])
def test_let_matches_paper(case):
    """Threshold LET at 100 MeV cm2/mg per pC/um, within 5% of the paper's figure."""
    found = rate.threshold_let(case["qcrit_fC"], case["depth_um"])
    print(f"{case['name']}: LET {found:.3g} against {case['let_MeV_cm2_mg']:g} MeV cm2/mg")
    assert found == pytest.approx(case["let_MeV_cm2_mg"], rel=0.05)


def test_rate_scales_as_inverse_square_of_charge():
    """Doubling the critical charge quarters the rate; doubling the area doubles it."""
    base = rate.upset_rate(10, 5, 2)
    assert rate.upset_rate(10, 10, 2) == pytest.approx(base / 4)
    assert rate.upset_rate(20, 5, 2) == pytest.approx(base * 2)


@pytest.mark.parametrize("arguments", [(0, 5, 2), (10, 0, 2), (10, 5, 0), (10, -5, 2), (10, float("nan"), 2)])
def test_rate_refuses_bad_input(arguments):
    with pytest.raises(rate.RateError):
        rate.upset_rate(*arguments)


def test_command_labels_an_estimate(capsys):
    assert rate.main(["--area-um2", "117", "--depth-um", "8", "--qc-fc", "58"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "estimate" in output
    assert "rate_per_bit_day = 1.113e-03" in output
    assert "let_threshold_MeV_cm2_mg = 0.725" in output


def test_command_reads_qcrit_result(tmp_path, capsys):
    """--from takes qcrit_min_fC from a result.json as qcrit writes it."""
    result = tmp_path / "result.json"
    result.write_text(json.dumps({"mode": "retention", "where": "corner slow", "source": "schematic",
                                  "worst_case": "q1", "qcrit_min_fC": 58}))
    assert rate.main(["--area-um2", "117", "--depth-um", "8", "--from", str(result)]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "qcrit_fC = 58" in output and "schematic" in output


@pytest.mark.parametrize("content", [None, "", "{not json", '{"qcrit_min_fC": "six"}', '{"mode": "active"}',
                                     '{"qcrit_min_fC": -3}'])
def test_command_fails_on_missing_or_garbled_result(tmp_path, content, capsys):
    result = tmp_path / "result.json"
    if content is not None:
        result.write_text(content)
    assert rate.main(["--area-um2", "1", "--depth-um", "1", "--from", str(result)]) == 1
    print(capsys.readouterr().err)


def write_result(path, charge, where):
    path.write_text(json.dumps({"mode": "retention", "where": where, "source": "schematic",
                                "worst_case": "q1", "qcrit_min_fC": charge}))
    return str(path)


@pytest.mark.parametrize("cold, hot", [(9.0, 7.5), (7.5, 9.0)], ids=["hot worse", "cold worse"])
def test_command_takes_the_worse_temperature(tmp_path, capsys, cold, hot):
    """Given both temperatures of a corner, the smaller charge sets the rate, whichever comes first."""
    files = [write_result(tmp_path / "cold.json", cold, "corner slow, vret 0.8 V, -40 C"),
             write_result(tmp_path / "hot.json", hot, "corner slow, vret 0.8 V, 85 C")]
    assert rate.main(["--area-um2", "1", "--depth-um", "1", "--from", files[0], "--from", files[1]]) == 0
    output = capsys.readouterr().out
    print(output)
    worse = min(cold, hot)
    assert f"qcrit_fC = {worse:g}" in output
    assert ("85 C" if hot < cold else "-40 C") in output.splitlines()[2]


def test_command_fails_when_one_temperature_is_missing(tmp_path, capsys):
    present = write_result(tmp_path / "cold.json", 9.0, "corner slow, -40 C")
    assert rate.main(["--area-um2", "1", "--depth-um", "1", "--from", present, "--from", str(tmp_path / "hot.json")]) == 1
    assert "missing" in capsys.readouterr().err


def test_make_rate_reads_both_temperatures():
    """make rate asks qcrit for -40 C and 85 C at its corner and passes both results to the rate."""
    done = subprocess.run(["make", "-n", "-B", "rate", "AREA_UM2=1", "DEPTH_UM=1"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    print(done.stdout)
    lines = done.stdout.splitlines()
    for temp in ("-40", "85"):
        assert any(f"sibra.qcrit --mode retention --corner slow --temp {temp}" in line for line in lines)
    rate_line = next(line for line in lines if "sibra.rate" in line)
    assert rate_line.count("--from ") == 2
    assert "retention-slow--40C/result.json" in rate_line and "retention-slow-85C/result.json" in rate_line
