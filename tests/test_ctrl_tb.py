# Controller logic bench runner

import importlib.util
import shutil
import subprocess

import pytest

from conftest import ROOT

RUNNER = ROOT / "benches" / "ctrl_tb.py"
FAULT = ROOT / "tests" / "faults" / "ready_early.patch"

_spec = importlib.util.spec_from_file_location("ctrl_tb", RUNNER)
ctrl_tb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ctrl_tb)


# failures line

def test_failure_count_known_answer():
    output = "ctrl_tb: reset with a write pending\nctrl_tb: FAIL edge 0: READY is 1, expected 0\nfailures = 3\n"
    assert ctrl_tb.failure_count(output) == 3


@pytest.mark.parametrize("output", ["", "ctrl_tb: simulating\n", "failures = 0\nfailures = 0\n"],
                         ids=["empty", "no_line", "two_lines"])
def test_failure_count_needs_exactly_one_line(output):
    with pytest.raises(ctrl_tb.BenchError):
        ctrl_tb.failure_count(output)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2 checks", "failures=0", "failures ="])
def test_failure_count_refuses_garbled_line(line):
    with pytest.raises(ctrl_tb.BenchError):
        ctrl_tb.failure_count(f"ctrl_tb: simulating\n{line}\n")


# whole runs

def test_bench_passes_on_the_rtl(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert ctrl_tb.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed.splitlines()[-1] == "failures = 0"


def test_bench_counts_the_planted_fault(tmp_path, monkeypatch, capsys):
    """READY at edge 0 lets edge 1 write word 17, which the read at edge 2 shows."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    print(f"applying {FAULT.name} to a copy of the RTL")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    sources = (tmp_path / "rtl" / "sibra_ctrl.sv",) + ctrl_tb.SOURCES[1:]
    monkeypatch.setattr(ctrl_tb, "SOURCES", sources)
    monkeypatch.chdir(ROOT)
    assert ctrl_tb.main(["--out", str(tmp_path / "run")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "FAIL edge 0: READY is 1, expected 0" in printed
    assert "FAIL edge 1: 0 reads and 1 writes taken, expected NONE" in printed
    assert int(printed.splitlines()[-1].removeprefix("failures = ")) > 0


def test_sibra64_bench_passes_on_the_rtl(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert ctrl_tb.main(["--macro", "sibra64", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "ctrl_tb: sibra64, 64 rows, 8:1 column mux" in printed
    assert "rtl/sibra64_ctrl.sv" in printed
    assert printed.splitlines()[-1] == "failures = 0"


def test_sibra64_bench_counts_a_wrong_column(tmp_path, monkeypatch, capsys):
    """A column select decoded from the inverted address opens the wrong column of each group."""
    rtl = tmp_path / "sibra_ctrl.sv"
    text = (ROOT / "rtl" / "sibra_ctrl.sv").read_text()
    assert "COL[A[COLUMN_BITS-1:0]] <= 1'b1;" in text
    print("decoding COL from the inverted column address in a copy of the RTL")
    rtl.write_text(text.replace("COL[A[COLUMN_BITS-1:0]] <= 1'b1;", "COL[~A[COLUMN_BITS-1:0]] <= 1'b1;"))
    monkeypatch.setattr(ctrl_tb, "SOURCES", (rtl,) + ctrl_tb.SOURCES[1:])
    monkeypatch.chdir(ROOT)
    assert ctrl_tb.main(["--macro", "sibra64", "--out", str(tmp_path / "run")]) == 0
    printed = capsys.readouterr().out
    print("\n".join(printed.splitlines()[-5:]))
    assert "FAIL write of word 0: row 0 column select 10000000 opened, expected row 0 and 00000001" in printed
    assert int(printed.splitlines()[-1].removeprefix("failures = ")) > 0


def test_unknown_macro_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        ctrl_tb.main(["--macro", "sibra128", "--out", str(tmp_path)])
    assert "invalid choice" in capsys.readouterr().err


def test_bench_fails_without_a_source(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ctrl_tb, "SOURCES", (tmp_path / "missing.sv",) + ctrl_tb.SOURCES[1:])
    monkeypatch.chdir(ROOT)
    assert ctrl_tb.main(["--out", str(tmp_path / "run")]) == 1
    assert "failures" not in capsys.readouterr().out


def test_bench_fails_when_it_does_not_compile(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "sibra_ctrl.sv"
    broken.write_text("module sibra_ctrl (\n")
    monkeypatch.setattr(ctrl_tb, "SOURCES", (broken,) + ctrl_tb.SOURCES[1:])
    monkeypatch.chdir(ROOT)
    assert ctrl_tb.main(["--out", str(tmp_path / "run")]) == 1
    assert "failures" not in capsys.readouterr().out


def test_run_stops_at_its_guard(tmp_path, monkeypatch):
    monkeypatch.setattr(ctrl_tb, "GUARD_S", 0.2)
    with pytest.raises(ctrl_tb.BenchError, match="guard"):
        ctrl_tb.run(["sleep", "5"], tmp_path / "sleep.log")
