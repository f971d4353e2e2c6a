# Read waveform plot

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import plot_read  # noqa: E402


def wave_file(tmp_path, rows):
    path = tmp_path / "access_wave.txt"
    path.write_text("\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")
    return path


def test_pairs_are_split_by_name(tmp_path):
    """Each name takes the value column after its own time column."""
    names = ["CLK", "Q7"]
    path = wave_file(tmp_path, [[0, 0.0, 0, 1.2], [1e-9, 1.2, 1e-9, 0.0], [2e-9, 0.6, 2e-9, 0.3]])
    time, waves = plot_read.read_waves(path, names)
    assert time == [0, 1e-9, 2e-9]
    assert waves == {"CLK": [0.0, 1.2, 0.6], "Q7": [1.2, 0.0, 0.3]}


def test_window_in_ns(tmp_path):
    time, waves = [0, 1e-9, 2e-9, 3e-9], {"Q7": [0.0, 0.1, 0.2, 0.3]}
    time_ns, shown = plot_read.window(time, waves, 1.0, 2.0)
    assert time_ns == pytest.approx([1.0, 2.0])
    assert shown == {"Q7": [0.1, 0.2]}
    with pytest.raises(plot_read.WaveError, match="no waveform between"):
        plot_read.window(time, waves, 5.0, 6.0)


def test_wrong_column_count_fails(tmp_path):
    path = wave_file(tmp_path, [[0, 0.0, 0]])
    with pytest.raises(plot_read.WaveError, match="3 columns, expected 4"):
        plot_read.read_waves(path, ["CLK", "Q7"])


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "access_wave.txt"
    path.write_text("0 0.0 0 nan?\n")
    with pytest.raises(plot_read.WaveError, match="line 1"):
        plot_read.read_waves(path, ["CLK", "Q7"])
    path.write_text("\n")
    with pytest.raises(plot_read.WaveError, match="no waveform"):
        plot_read.read_waves(path, ["CLK", "Q7"])
    assert plot_read.main([str(tmp_path / "missing.txt"), str(tmp_path / "out.png"),
                           "--start-ns", "0", "--stop-ns", "1"]) == 1


def ramp(time_ns, start_ns, rise_ns, low=0.0, high=1.2):
    """A linear edge from low to high between start_ns and start_ns + rise_ns."""
    return [low + (high - low) * min(max((t - start_ns) / rise_ns, 0.0), 1.0) for t in time_ns]


def test_read_edges_known_answer():
    """Linear edges cross VDD/2 at their midpoints; the split is read where SAE crosses."""
    time_ns = [k * 0.01 for k in range(501)]
    waves = {"CLK": ramp(time_ns, 1.0, 0.1), "WLEN": ramp(time_ns, 1.6, 0.2),
             "WL15": ramp(time_ns, 1.9, 0.2), "SAE": ramp(time_ns, 2.1, 0.2),
             "Q7": ramp(time_ns, 2.5, 0.1, 1.2, 0.0), "DL": [1.2] * 501,
             "DLB": ramp(time_ns, 1.8, 1.0, 1.2, 0.2)}
    edges, split = plot_read.read_edges(time_ns, waves, 1.2)
    assert edges["WLEN"] == pytest.approx(0.65)
    assert edges["WL15"] == pytest.approx(0.95)
    assert edges["SAE"] == pytest.approx(1.15)
    assert edges["Q7"] == pytest.approx(1.5)
    # SAE crosses at 2.2 ns, 0.4 ns into DLB's 1 V fall over 1 ns
    assert split == pytest.approx(400.0)


def test_read_edges_missing_edge_fails():
    time_ns = [0.0, 1.0, 2.0]
    waves = {name: [0.0, 1.2, 1.2] for name in ("CLK", "WLEN", "WL15", "Q7", "DL", "DLB")}
    waves["SAE"] = [0.0, 0.0, 0.0]
    with pytest.raises(plot_read.WaveError, match="SAE does not rise"):
        plot_read.read_edges(time_ns, waves, 1.2)
