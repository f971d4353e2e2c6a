# WLEN margin measure of the access bench

import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import type_benches  # noqa: E402

VDD = 1.2
RAMP_PS = 20

# crossing of VDD/2 of each node at edge 1 (30 ns), ns after the edge
CROSSINGS = {"EN": 0.60, "xdec.pa0": 0.70, "xdec.pa3": 0.75, "xdec.db0": 0.65, "xdec.db3": 0.80, "WLEN": 0.95}
EDGE_NS = 30.0


def write_then_read():
    stimulus = type_benches.Stimulus()
    stimulus.idle()
    stimulus.write(31, 0x00)
    stimulus.read(31, 0x00)
    return stimulus


def ramp(crossings, node, rising):
    """PWL source whose edge crosses VDD/2 at its time in crossings, or a flat level without one."""
    low, high = (0, VDD) if rising else (VDD, 0)
    if node not in crossings:
        return f"pwl(0 {low})"
    start_ps = (EDGE_NS + crossings[node]) * 1000 - RAMP_PS / 2
    return f"pwl(0 {low} {start_ps:.1f}p {low} {start_ps + RAMP_PS:.1f}p {high})"


def deck(lines, crossings):
    """Deck whose nodes carry the macro's names: xdut.EN, xdut.WLEN, xdut.xdec.pa0 and so on."""
    decoder = [f"v{name} {name} VSS {ramp(crossings, 'xdec.' + name, name in ('pa3', 'db3'))}"
               for name in ("pa0", "pa3", "db0", "db3")]
    macro = [f"ven EN VSS {ramp(crossings, 'EN', True)}", f"vwlen WLEN VSS {ramp(crossings, 'WLEN', True)}"]
    return "\n".join(["WLEN margin measure test", ".subckt decoder VSS", *decoder, ".ends",
                       ".subckt macro VSS", "xdec VSS decoder", *macro, ".ends", "xdut 0 macro", "",
                       ".control", "set num_threads=1", "tran 1p 45n", f"let vd = {VDD}", "let vh = vd / 2",
                       "let fails = 0", *lines,
                       "if fails eq 0", "  print t_wlen_margin_ps", "else",
                       "  echo error: $&fails measures found nothing", "end", ".endc", ".end", ""])


def run(tmp_path, text):
    path = tmp_path / "margin.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print(result.stdout[-2000:])
    return result.stdout


def test_switching_lines_of_a_row_change():
    """Edge 1 leaves row 0 for row 15 with EN rising; edge 2 stays on row 15 with EN high."""
    stimulus = write_then_read()
    assert type_benches.switching_lines(stimulus, 1, 15) == [
        ("EN", "rise"), ("xdec.pa0", "fall"), ("xdec.pa3", "rise"), ("xdec.db0", "fall"), ("xdec.db3", "rise")]
    assert type_benches.switching_lines(stimulus, 2, 15) == []


def test_stimulus_without_an_access_is_refused():
    """Idle cycles alone leave the margin unmeasured, which the typist refuses."""
    stimulus = type_benches.Stimulus()
    stimulus.idle()
    stimulus.idle(word=31)
    with pytest.raises(ValueError, match="nothing to measure"):
        type_benches.wlen_margin(stimulus)


def test_margin_known_answer(tmp_path):
    """db3 settles last at 0.80 ns and WLEN rises at 0.95 ns: 150 ps."""
    lines, nodes = type_benches.wlen_margin(write_then_read())
    assert "xdut.xdec.db3" in nodes and "xdut.WLEN" in nodes
    output = run(tmp_path, deck(lines, CROSSINGS))
    values = re.findall(r"^t_wlen_margin_ps\s*=\s*(\S+)", output, re.M)
    assert len(values) == 1
    assert float(values[0]) == pytest.approx(150, abs=1)


def test_missing_crossing_voids_the_figure(tmp_path):
    """A row line that never moves fails its measure, and no figure is printed."""
    lines, _ = type_benches.wlen_margin(write_then_read())
    crossings = {name: value for name, value in CROSSINGS.items() if name != "xdec.db3"}
    output = run(tmp_path, deck(lines, crossings))
    assert not re.search(r"^t_wlen_margin_ps\s*=", output, re.M)
    assert "error: 1 measures found nothing" in output


def test_idle_edges_follow_an_access():
    """Only the cycle after the read watches WLEN: edge 3 follows the read at edge 2."""
    stimulus = write_then_read()
    stimulus.idle()
    stimulus.idle()
    lines = type_benches.wlen_idle(stimulus)
    assert any("from=70n to=90n" in line for line in lines)
    assert not any("from=90n" in line for line in lines)
    with pytest.raises(ValueError, match="no idle cycle"):
        type_benches.wlen_idle(write_then_read())


def test_idle_peak_known_answer(tmp_path):
    """A 0.25 V glitch on WLEN at 75 ns reads 250 mV; the access pulse before it is outside the window."""
    stimulus = write_then_read()
    stimulus.idle()
    lines = type_benches.wlen_idle(stimulus)
    text = "\n".join(["WLEN idle measure test", ".subckt macro VSS",
                      "vwlen WLEN VSS pwl(0 0 51n 0 51.1n 1.2 59n 1.2 59.1n 0 75n 0 75.2n 0.25 75.4n 0)",
                      ".ends", "xdut 0 macro", "", ".control", "set num_threads=1", "tran 10p 95n",
                      "let fails = 0", *lines, "if fails eq 0", "  print wlen_idle_peak_mV", "else",
                      "  echo error: $&fails measures found nothing", "end", ".endc", ".end", ""])
    output = run(tmp_path, text)
    values = re.findall(r"^wlen_idle_peak_mv\s*=\s*(\S+)", output, re.M | re.I)
    assert len(values) == 1
    assert float(values[0]) == pytest.approx(250, abs=2)
