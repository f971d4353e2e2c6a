# Checks of the SIBRA-64 pattern bench

import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import type_benches64  # noqa: E402
from sibra import reduced  # noqa: E402

VDD = 1.2
RAMP_PS = 20
SLICES = 8


def edge_ns(edge):
    return 10 + 20 * edge


def stimulus_of(*cycles):
    """A SIBRA-64 stimulus from cycles ("idle", word), ("read", word) and ("write", word, data)."""
    stimulus = type_benches64.Stimulus()
    for kind, word, *data in cycles:
        if kind == "idle":
            stimulus.idle(word=word)
        elif kind == "read":
            stimulus.read(word, 0x00)
        else:
            stimulus.write(word, data[0])
    return stimulus


def pwl(points):
    """PWL source text through points of (time ns, volts)."""
    return "pwl(" + " ".join(f"{at_ns * 1000:.1f}p {volts:.6g}" for at_ns, volts in points) + ")"


def steps(start, moves):
    """PWL from level start through moves of (time ns, level), each 20 ps ramp centred on its time."""
    points, level = [(0, start)], start
    for at_ns, new in moves:
        points += [(at_ns - RAMP_PS / 2000, level), (at_ns + RAMP_PS / 2000, new)]
        level = new
    return pwl(points)


def run(tmp_path, title, lines, stop_ns, figures, subcircuits=(), macro=(), step_ps=10):
    """Run lines in a deck of PWL sources named as the macro's nodes; figures print only if no measure failed."""
    text = "\n".join([title, *subcircuits, ".subckt macro VSS", *macro, ".ends", "xdut 0 macro", "",
                      ".control", "set num_threads=1", f"tran {step_ps}p {stop_ns}n", f"let vd = {VDD}",
                      "let vh = vd / 2", "let fails = 0", *lines,
                      "if fails eq 0", f"  print {' '.join(figures)}", "else",
                      "  echo error: $&fails measures found nothing", "end", ".endc", ".end", ""])
    path = tmp_path / "checks.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print(result.stdout[-3000:])
    print(result.stderr[-1000:])
    assert result.returncode == 0
    return result.stdout


def figure(output, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M | re.I)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


# Sense timing

def read_sources(reads, sae_edges=None):
    """SAE, local wordlines and data lines of reads given as (edge, word, wordline delay ns, splits V).

    SAE rises through VDD/2 2 ns after each edge of sae_edges (every read by default). The data
    lines hold their split from 0.2 ns before that time to 0.2 ns after it, and move elsewhere,
    so a find at any other time reads another value.
    """
    sae_edges = [edge for edge, *_ in reads] if sae_edges is None else sae_edges
    sae = []
    for edge in sae_edges:
        sae += [(edge_ns(edge) + 2.0, VDD), (edge_ns(edge) + 8.0, 0)]
    macro = [f"vsae SAE VSS {steps(0, sae)}"]
    for edge, word, delay_ns, _ in reads:
        start = edge_ns(edge)
        macro.append(f"vwl{word} WL{word} VSS {steps(0, [(start + 1.0, VDD), (start + 2.0 + delay_ns, 0)])}")
    subcircuits = []
    for bit in range(SLICES):
        lines = {"dl": [(0, VDD)], "dlb": [(0, VDD)]}
        for edge, _, _, splits in reads:
            start = edge_ns(edge)
            low = "dl" if splits[bit] < 0 else "dlb"
            level = VDD - abs(splits[bit])
            lines[low] += [(start + 1.0, VDD), (start + 1.8, level), (start + 2.2, level), (start + 2.5, 0),
                           (start + 8.0, 0), (start + 8.5, VDD)]
        subcircuits += [f".subckt slice{bit} VSS", f"vdl dl VSS {pwl(lines['dl'])}",
                        f"vdlb dlb VSS {pwl(lines['dlb'])}", ".ends"]
        macro.append(f"xslice{bit} VSS slice{bit}")
    return subcircuits, macro


def two_reads():
    return stimulus_of(("idle", 0), ("read", 511), ("read", 255))


# split of each slice (dl - dlb, V); the smallest is 40 mV, in slice 5
NARROW = [0.120, 0.150, 0.090, 0.110, 0.130, 0.040, 0.140, 0.160]
WIDE = [0.200, 0.180, 0.210, 0.190, 0.220, 0.170, 0.230, 0.240]


@pytest.mark.parametrize("delays, splits", [((0.30, 0.10), (NARROW, WIDE)), ((0.10, 0.30), (WIDE, NARROW))],
                         ids=["worst read first", "worst read last"])
def test_wordline_after_sae_known_answer(tmp_path, delays, splits):
    """The wordline falls 300 ps after SAE in one read and 100 ps in the other: 300 ps either way.

    The figure is printed here whether or not the split measures ran, so that it stands on its own.
    """
    reads = [(1, 511, delays[0], splits[0]), (2, 255, delays[1], splits[1])]
    subcircuits, macro = read_sources(reads)
    lines = type_benches64.sense_timing(two_reads()) + ["print t_wl_after_sae_ps"]
    output = run(tmp_path, "sense timing test", lines, 60, ["split_min_mV"], subcircuits, macro)
    assert not re.search(r"measure (tsae|twl)\d+ found nothing", output)
    assert figure(output, "t_wl_after_sae_ps") == pytest.approx(300, abs=1)


@pytest.mark.parametrize("delays, splits", [((0.30, 0.10), (NARROW, WIDE)), ((0.10, 0.30), (WIDE, NARROW))],
                         ids=["worst read first", "worst read last"])
def test_sense_timing_known_answer(tmp_path, delays, splits):
    """300 ps of wordline after SAE and a 40 mV smallest split, in the first read or in the last."""
    reads = [(1, 511, delays[0], splits[0]), (2, 255, delays[1], splits[1])]
    subcircuits, macro = read_sources(reads)
    lines = type_benches64.sense_timing(two_reads())
    output = run(tmp_path, "sense timing test", lines, 60, ["t_wl_after_sae_ps", "split_min_mV"], subcircuits, macro)
    assert figure(output, "t_wl_after_sae_ps") == pytest.approx(300, abs=1)
    assert figure(output, "split_min_mV") == pytest.approx(40, abs=0.5)


def test_negative_split_counts_by_magnitude(tmp_path):
    """DL 60 mV below DLB is the smallest split; DL 300 mV below DLB is not the smallest, for all its sign."""
    negative = [0.120, -0.300, 0.090, 0.110, 0.130, -0.060, 0.140, 0.160]
    reads = [(1, 511, 0.2, negative), (2, 255, 0.2, WIDE)]
    subcircuits, macro = read_sources(reads)
    lines = type_benches64.sense_timing(two_reads())
    output = run(tmp_path, "sense timing test", lines, 60, ["split_min_mV"], subcircuits, macro)
    assert figure(output, "split_min_mV") == pytest.approx(60, abs=0.5)


def test_split_above_one_volt(tmp_path):
    """Data lines 1.1 V apart at SAE in every slice read 1100 mV."""
    reads = [(1, 511, 0.2, [1.1] * SLICES), (2, 255, 0.2, [-1.1] * SLICES)]
    subcircuits, macro = read_sources(reads)
    lines = type_benches64.sense_timing(two_reads())
    output = run(tmp_path, "sense timing test", lines, 60, ["split_min_mV"], subcircuits, macro)
    assert figure(output, "split_min_mV") == pytest.approx(1100, abs=0.5)


def test_missing_sae_voids_the_figures(tmp_path):
    """SAE stays low in the second read: its measure fails and neither figure is printed."""
    reads = [(1, 511, 0.3, NARROW), (2, 255, 0.1, WIDE)]
    subcircuits, macro = read_sources(reads, sae_edges=[1])
    lines = type_benches64.sense_timing(two_reads())
    output = run(tmp_path, "sense timing test", lines, 60, ["t_wl_after_sae_ps", "split_min_mV"], subcircuits, macro)
    assert "measure tsae2 found nothing" in output
    assert "measure tsae1 found nothing" not in output
    assert re.search(r"^error: \d+ measures found nothing", output, re.M)
    assert not re.search(r"^(t_wl_after_sae_ps|split_min_mv)\s*=", output, re.M | re.I)


def test_sense_timing_reads_every_slice():
    """Each read takes SAE, its own word's local wordline and the data lines of all eight slices."""
    lines = type_benches64.sense_timing(two_reads())
    text = "\n".join(lines)
    assert "v(xdut.WL511)" in text and "v(xdut.WL255)" in text
    for bit in range(SLICES):
        assert f"xdut.xslice{bit}.dl" in text and f"xdut.xslice{bit}.dlb" in text
    assert sum("meas tran" in line for line in lines) == 2 * (2 + SLICES)


# Select lines and WLEN margin

def test_same_row_and_column_switch_nothing():
    stimulus = stimulus_of(("idle", 0), ("read", 511), ("read", 511))
    assert type_benches64.switching_lines(stimulus, 2, 511) == []


def test_row_change_switches_row_selects():
    """Word 511 is row 63, select 7; word 255 is row 31, select 7."""
    stimulus = stimulus_of(("idle", 0), ("read", 511), ("read", 255))
    assert type_benches64.switching_lines(stimulus, 2, 255) == [("RS63", "fall"), ("RS31", "rise")]


def test_column_change_switches_column_selects():
    """Word 504 is row 63, select 0."""
    stimulus = stimulus_of(("idle", 0), ("read", 511), ("write", 504, 0xA5))
    assert type_benches64.switching_lines(stimulus, 2, 504) == [("COL7", "fall"), ("COL0", "rise")]


def test_access_after_an_idle_cycle_raises_en():
    """The idle cycle before holds the same word, so only EN moves."""
    stimulus = stimulus_of(("idle", 511), ("read", 511))
    assert type_benches64.switching_lines(stimulus, 1, 511) == [("EN", "rise")]


def test_idle_cycle_on_another_word_switches_everything():
    """The pattern's idle cycle on word 0 before reading word 511."""
    stimulus = stimulus_of(("write", 511, 0x00), ("idle", 0), ("read", 511))
    assert type_benches64.switching_lines(stimulus, 2, 511) == [
        ("EN", "rise"), ("RS0", "fall"), ("RS63", "rise"), ("COL0", "fall"), ("COL7", "rise")]


def test_pause_holds_the_word():
    """The clock stops for two cycles with the address held; the read after it changes only the column."""
    stimulus = stimulus_of(("idle", 0), ("read", 511))
    stimulus.pause(2)
    stimulus.read(504, 0x00)
    lines = type_benches64.switching_lines(stimulus, 4, 504)
    assert [line for line in lines if line[0] != "EN"] == [("COL7", "fall"), ("COL0", "rise")]
    type_benches64.wlen_margin(stimulus)


def margin_sources(wlen_after_ns, missing=()):
    """EN, selects and WLEN of an idle cycle on word 0, a write of word 511 at edge 1 and a read of word 250 at edge 2.

    At edge 1 COL7 settles last, at 0.85 ns; at edge 2 RS31 does, at 0.90 ns, after a glitch
    that the last crossing must pass over. WLEN rises wlen_after_ns[edge - 1] after each edge.
    """
    first, second = edge_ns(1), edge_ns(2)
    moves = {"EN": (0, [(first + 0.60, VDD)]),
             "RS0": (VDD, [(first + 0.50, 0)]),
             "RS63": (0, [(first + 0.55, VDD), (second + 0.70, 0)]),
             "RS31": (0, [(second + 0.30, VDD), (second + 0.50, 0), (second + 0.90, VDD)]),
             "COL0": (VDD, [(first + 0.40, 0)]),
             "COL7": (0, [(first + 0.85, VDD), (second + 0.45, 0)]),
             "COL2": (0, [(second + 0.50, VDD)]),
             "WLEN": (0, [(first + wlen_after_ns[0], VDD), (first + 6, 0),
                          (second + wlen_after_ns[1], VDD), (second + 6, 0)])}
    return [f"v{name.lower()} {name} VSS {steps(start, [] if name in missing else changes)}"
            for name, (start, changes) in moves.items()]


def margin_stimulus():
    return stimulus_of(("idle", 0), ("write", 511, 0x0F), ("read", 250))


def test_margin_reads_the_switching_lines():
    _, nodes = type_benches64.wlen_margin(margin_stimulus())
    assert nodes == sorted(["xdut.WLEN", "xdut.EN", "xdut.RS0", "xdut.RS63", "xdut.RS31",
                            "xdut.COL0", "xdut.COL7", "xdut.COL2"])


@pytest.mark.parametrize("wlen_after_ns, expected_ps", [((1.00, 1.20), 150), ((1.15, 1.02), 120)],
                         ids=["smaller margin first", "smaller margin last"])
def test_margin_known_answer(tmp_path, wlen_after_ns, expected_ps):
    """Margins of 150 and 300 ps, or of 300 and 120 ps, from COL7 at edge 1 and RS31 at edge 2."""
    lines, _ = type_benches64.wlen_margin(margin_stimulus())
    output = run(tmp_path, "WLEN margin test", lines, 62, ["t_wlen_margin_ps"], macro=margin_sources(wlen_after_ns))
    assert figure(output, "t_wlen_margin_ps") == pytest.approx(expected_ps, abs=1)


def test_margin_missing_crossing_voids_the_figure(tmp_path):
    """COL2 never rises, so the read's measure of it fails and no figure is printed."""
    lines, _ = type_benches64.wlen_margin(margin_stimulus())
    output = run(tmp_path, "WLEN margin test", lines, 62, ["t_wlen_margin_ps"],
                 macro=margin_sources((1.00, 1.20), missing=("COL2",)))
    assert "error: 1 measures found nothing" in output
    assert not re.search(r"^t_wlen_margin_ps\s*=", output, re.M)


def test_margin_without_an_access_is_refused():
    with pytest.raises(ValueError, match="nothing to measure"):
        type_benches64.wlen_margin(stimulus_of(("idle", 0), ("idle", 511)))


# WLEN in idle cycles

def idle_stimulus():
    """Accesses at edges 1 and 3; idle cycles at edges 2 and 4 follow them, edges 0 and 5 do not."""
    return stimulus_of(("idle", 0), ("write", 511, 0x0F), ("idle", 0), ("read", 511), ("idle", 0), ("idle", 0))


def test_idle_windows():
    lines = type_benches64.wlen_idle(idle_stimulus())
    windows = re.findall(r"from=(\S+)n to=(\S+)n", "\n".join(lines))
    assert windows == [("50", "70"), ("90", "110")]


def test_idle_refused_without_an_idle_cycle():
    with pytest.raises(ValueError, match="no idle cycle"):
        type_benches64.wlen_idle(stimulus_of(("idle", 0), ("write", 511, 0x0F), ("read", 511)))
    with pytest.raises(ValueError, match="no idle cycle"):
        type_benches64.wlen_idle(stimulus_of(("idle", 0), ("idle", 511)))


@pytest.mark.parametrize("glitches", [(0.25, 0.40), (0.40, 0.25)], ids=["highest last", "highest first"])
def test_idle_peak_known_answer(tmp_path, glitches):
    """Glitches at 55 and 95 ns, the higher one 400 mV; the access pulses and a 0.9 V bump at 115 ns fall outside."""
    points = [(0, 0)]
    for start in (30, 70):
        points += [(start + 0.99, 0), (start + 1.01, VDD), (start + 5.99, VDD), (start + 6.01, 0)]
    for at_ns, volts in ((55, glitches[0]), (95, glitches[1]), (115, 0.9)):
        points += [(at_ns, 0), (at_ns + 0.2, volts), (at_ns + 0.4, 0)]
    lines = type_benches64.wlen_idle(idle_stimulus())
    output = run(tmp_path, "WLEN idle test", lines, 125, ["wlen_idle_peak_mV"],
                 macro=[f"vwlen WLEN VSS {pwl(sorted(points))}"])
    assert figure(output, "wlen_idle_peak_mV") == pytest.approx(400, abs=2)


# Cell checks

CHECK = re.compile(r"^meas tran qv find v\((\S+)\) at=(\S+)n$")
COMPARE = re.compile(r"^let cell_errors = cell_errors \+ \(abs\(qv - vd \* ([01])\) gt vd / 2\)$")


def expected_data(lines):
    """{(check time ns, node): expected bit} from the typed cell checks; any other measure or comparison fails."""
    found, pending = {}, None
    for line in lines:
        check = CHECK.match(line)
        if check:
            assert pending is None, f"check without its comparison before: {line}"
            pending = (float(check.group(2)), check.group(1))
        elif line.startswith("let cell_errors = cell_errors"):
            compare = COMPARE.match(line)
            assert compare and pending, f"unparsed comparison: {line}"
            assert pending not in found, f"cell checked twice: {pending}"
            found[pending] = int(compare.group(1))
            pending = None
        elif "meas" in line:
            raise AssertionError(f"unparsed measure: {line}")
    assert pending is None
    return found


def node(row, column):
    return f"xdut.xarray.xr{row}c{column}.q"


def inverse_checkerboard(row, column):
    return 1 if (row + column) % 2 == 0 else 0


def test_checks_cover_the_whole_cells_after_every_access():
    stimulus = stimulus_of(("idle", 0), ("read", 511), ("write", 511, 0x0F), ("read", 511))
    found = expected_data(type_benches64.cell_checks(stimulus, inverse=True))
    whole = {node(row, column) for row, column in reduced.whole_cells()}
    assert len(whole) == 96
    for at_ns in (45.5, 65.5, 85.5):
        assert {name for time, name in found if time == at_ns} == whole
    assert {time for time, _ in found} == {45.5, 65.5, 85.5}


@pytest.mark.parametrize("inverse", [True, False], ids=["inverse", "checkerboard"])
def test_write_sets_the_expected_data(inverse):
    """0x0F to word 511 (row 63, select 7) at edge 2: bits 0-3 in columns 7-31, bits 4-7 in 39-63."""
    stimulus = stimulus_of(("idle", 0), ("read", 511), ("write", 511, 0x0F), ("read", 511), ("write", 511, 0xF0))
    found = expected_data(type_benches64.cell_checks(stimulus, inverse=inverse))

    def preload(row, column):
        return inverse_checkerboard(row, column) if inverse else 1 - inverse_checkerboard(row, column)

    # before the write
    for column in range(7, 64, 8):
        assert found[(45.5, node(63, column))] == preload(63, column)

    # after the write and through the read
    for at_ns in (65.5, 85.5):
        for column in (7, 15, 23, 31):
            assert found[(at_ns, node(63, column))] == 1
        for column in (39, 47, 55, 63):
            assert found[(at_ns, node(63, column))] == 0

    # after the second write
    for column in range(7, 64, 8):
        assert found[(105.5, node(63, column))] == (0 if column < 39 else 1)

    # cells of other words keep their preload
    for row, column in ((63, 6), (63, 5), (63, 0), (0, 7), (1, 7), (31, 7), (62, 7)):
        for at_ns in (45.5, 65.5, 85.5, 105.5):
            assert found[(at_ns, node(row, column))] == preload(row, column)


def test_write_outside_the_whole_cells_adds_no_check():
    stimulus = stimulus_of(("idle", 0), ("write", 0, 0x0F), ("read", 511))
    found = expected_data(type_benches64.cell_checks(stimulus, inverse=True))
    whole = {node(row, column) for row, column in reduced.whole_cells()}
    assert {name for _, name in found} == whole


def test_cell_errors_known_answer(tmp_path):
    """96 storage nodes at their expected levels after a write of 0x0F to word 511, two of them wrong: 2 errors.

    Two more sit off the rail but on the right side of VDD/2 and count as right.
    """
    stimulus = stimulus_of(("idle", 0), ("write", 511, 0x0F))
    lines = type_benches64.cell_checks(stimulus, inverse=True)
    levels = {}
    for row, column in sorted(reduced.whole_cells()):
        bit = inverse_checkerboard(row, column)
        if row == 63 and column % 8 == 7:
            bit = 1 if column < 32 else 0
        levels[(row, column)] = VDD * bit
    assert levels[(63, 7)] == VDD and levels[(0, 7)] == 0
    levels[(63, 7)] = 0
    levels[(0, 7)] = VDD
    assert levels[(62, 7)] == 0 and levels[(63, 15)] == VDD
    levels[(62, 7)] = 0.5
    levels[(63, 15)] = 0.7
    cells = [f"xr{row}c{column} VSS cell volts={volts:.6g}" for (row, column), volts in levels.items()]
    subcircuits = [".subckt cell VSS volts=0", "vq q VSS {volts}", ".ends", ".subckt array VSS", *cells, ".ends"]
    output = run(tmp_path, "cell check test", lines, 52, ["cell_errors"], subcircuits, ["xarray VSS array"],
                 step_ps=1000)
    assert figure(output, "cell_errors") == 2


# the typed pattern deck

def test_every_pattern_measure_falls_inside_the_transient(tmp_path):
    """Each at= and to= time of the pattern deck's check lists lies at or before the end of its transient."""
    includes = {}
    deck = type_benches64.pattern(includes)
    stop = next(float(line.split()[2].rstrip("n")) for line in deck if line.startswith("tran "))
    times = []
    for name, lines in includes.items():
        for line in lines:
            times += [float(value) for value in re.findall(r"\b(?:at|to)=([0-9.]+)n", line)]
    assert len(times) > 5000
    print(f"{len(times)} measure times, the latest {max(times)} ns, transient to {stop} ns")
    assert max(times) <= stop
