# Real-number model tests

import pytest

from sibra import model, ngspice, qcrit, strikes

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "model"

# Parameters with round numbers: the bitline path is 0.3 + 50 fF x 0.1 V / 50 uA = 0.4 ns
KNOWN = {"vdd_V": 1.2, "vret_V": 0.8, "t_wlen_ns": 0.5, "t_wl_ns": 0.3, "c_bl_fF": 50.0, "v_split_V": 0.1,
         "i_read_uA": 50.0, "t_sae_ns": 0.6, "t_sense_rise_ns": 0.3, "t_sense_fall_ns": 0.2,
         "t_out_rise_ns": 0.1, "t_out_fall_ns": 0.15, "i_leak_cell_pA": 10.0}
for _number, _name in enumerate(f"qcrit_{phase}_{case}_fC" for phase in model.PHASES for case in model.CASES):
    KNOWN[_name] = 10.0 + _number


def with_changes(**changes):
    parameters = dict(KNOWN)
    parameters.update(changes)
    return parameters


# access-time equation

@pytest.mark.parametrize("changes, rise, fall", [
    ({}, 0.5 + 0.6 + 0.3 + 0.1, 0.5 + 0.6 + 0.2 + 0.15),
    ({"t_sae_ns": 0.3}, 0.5 + 0.4 + 0.3 + 0.1, 0.5 + 0.4 + 0.2 + 0.15),
    ({"i_read_uA": 25.0, "t_sae_ns": 0.45}, 0.5 + 0.5 + 0.3 + 0.1, 0.5 + 0.5 + 0.2 + 0.15),
    ({"c_bl_fF": 25.0, "t_sae_ns": 0.45}, 0.5 + 0.45 + 0.3 + 0.1, 0.5 + 0.45 + 0.2 + 0.15),
])
def test_access_equation_takes_the_later_path(changes, rise, fall):
    """The SAE path and the bitline path each win once, and the other never adds to it."""
    parameters = with_changes(**changes)
    print(f"{changes}: bitline {model.bitline_ns(parameters):.3f} ns, SAE {parameters['t_sae_ns']} ns")
    assert model.access_ns(parameters, "rise") == pytest.approx(rise, abs=1e-12)
    assert model.access_ns(parameters, "fall") == pytest.approx(fall, abs=1e-12)


def test_access_equation_is_not_the_sum():
    """The sum of both paths was the fault of the first model (DR2), 0.4 ns longer here."""
    summed = KNOWN["t_wlen_ns"] + model.bitline_ns(KNOWN) + KNOWN["t_sae_ns"] + 0.3 + 0.1
    assert summed - model.access_ns(KNOWN, "rise") == pytest.approx(0.4, abs=1e-12)


def test_bitline_time_scales_with_capacitance_and_current():
    assert model.bitline_ns(with_changes(c_bl_fF=100.0)) == pytest.approx(0.5)
    assert model.bitline_ns(with_changes(i_read_uA=100.0)) == pytest.approx(0.35)


@pytest.mark.parametrize("changes, edge", [({"i_read_uA": 0.0}, "rise"), ({"i_read_uA": -5.0}, "rise"), ({}, "up")])
def test_access_equation_refuses_bad_input(changes, edge):
    with pytest.raises(model.ModelError):
        model.access_ns(with_changes(**changes), edge)


def test_error_pct():
    assert model.error_pct(1.15, 1.0) == pytest.approx(15.0)
    assert model.error_pct(0.85, 1.0) == pytest.approx(15.0)
    with pytest.raises(model.ModelError):
        model.error_pct(1.0, 0.0)


# the model in Icarus

@pytest.mark.parametrize("changes", [{}, {"t_sae_ns": 0.3}], ids=["sae_path", "bitline_path"])
def test_model_reads_with_the_equation(tmp_path, changes):
    """The model's clock-to-Q of the access bench's two critical reads is the equation's, edge by edge."""
    parameters = with_changes(**changes)
    access, strike, cpu = model.run_model(tmp_path, parameters)
    print(f"model: rise {access['t_access_rise_ns']:.6f} ns, fall {access['t_access_fall_ns']:.6f} ns")
    assert access["t_access_rise_ns"] == pytest.approx(model.access_ns(parameters, "rise"), abs=1e-6)
    assert access["t_access_fall_ns"] == pytest.approx(model.access_ns(parameters, "fall"), abs=1e-6)
    assert access["t_access_ns"] == pytest.approx(model.access_ns(parameters, "rise"), abs=1e-6)


def test_model_strikes_use_the_right_charge(tmp_path):
    """Each phase, node and stored level has its own value here, so a swapped lookup shows."""
    access, found, cpu = model.run_model(tmp_path, KNOWN)
    for phase in model.PHASES:
        for case in model.CASES:
            name = f"qcrit_{phase}_{case}_fC"
            print(f"{name}: given {KNOWN[name]:g}, model {found['model_' + name]:.6g}")
            assert found["model_" + name] == pytest.approx(KNOWN[name], rel=1e-6)
    assert found["model_i_array_nA"] == pytest.approx(256 * 10.0 * 1e-3)


def test_model_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, with_changes(t_nothing_ns=1.0))


def test_parameter_file_names_every_parameter(tmp_path):
    model.parameter_file({"t_wlen_ns": 0.5, "c_bl_fF": 47.25}, tmp_path / "parameters.svh")
    text = (tmp_path / "parameters.svh").read_text()
    assert ".C_BL_FF(47.25), \\" in text and ".T_WLEN_NS(0.5)\\" in text


# block runs, read from real ngspice logs of decks with known waveforms

def run_block(folder, name, measures, stop_s, edit=None):
    text = (CASES / f"{name}.sp").read_text()
    if edit:
        assert edit[0] in text
        text = text.replace(*edit)
    deck = folder / f"{name}.sp"
    deck.write_text(text + model.tail(measures, stop_s))
    print(f"running {name}.sp" + (f" with {edit[1]!r} for {edit[0]!r}" if edit else ""))
    return ngspice.Ngspice(folder).run(deck)


def wlen_block(folder, edit=None):
    at = model.FIRST_EDGE_S + model.PERIOD_S
    return run_block(folder, "wlen_block", model.wlen_measures(at), at + 1.2e-9, edit)


def test_sense_block_is_read_edge_by_edge(tmp_path):
    found = model.read_sense(run_block(tmp_path, "sense_block", model.sense_measures(model.SENSE_READS_S), 14e-9))
    print(found)
    expected = {"t_sae_ns": 0.5, "t_sense_rise_ns": 0.3, "t_out_rise_ns": 0.06, "t_sense_fall_ns": 0.2,
                "t_out_fall_ns": 0.08}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name


def test_bitline_block_gives_the_capacitance(tmp_path):
    start = 1.5e-9
    found = model.read_bitline(run_block(tmp_path, "bitline_block", model.bitline_measures(start), 4e-9), start)
    print(found)
    assert found["c_bl_fF"] == pytest.approx(40.0, rel=1e-3)
    assert found["c_half_fF"] == pytest.approx(25.0, rel=1e-3)


def test_wlen_block_gives_delay_and_edge(tmp_path):
    found, edge_s = model.read_wlen(wlen_block(tmp_path))
    print(found, edge_s)
    assert found["t_wlen_ns"] == pytest.approx(0.45, abs=1e-4)
    assert edge_s == pytest.approx(0.15e-9, rel=1e-3)


def test_wlen_block_without_enable_fails(tmp_path):
    with pytest.raises(model.ModelError, match="EN"):
        model.read_wlen(wlen_block(tmp_path, ("ven EN 0 1.2", "ven EN 0 0")))


def test_block_with_a_missing_crossing_fails(tmp_path):
    """WLEN never rises, so its measure fails and the block gives no figure."""
    with pytest.raises((model.ModelError, ngspice.SimulationError)):
        model.read_wlen(wlen_block(tmp_path, ("vwlen WLEN 0 pwl(0 0 4.375n 0 4.525n 1.2)", "vwlen WLEN 0 0")))


def test_truncated_block_log_fails(tmp_path):
    text = wlen_block(tmp_path)
    cut = text[:text.index("twlen10")]
    with pytest.raises(model.ModelError, match="no value"):
        model.read_wlen(cut)


def test_garbled_block_value_fails():
    text = f"vd = 1.2\ntwlen = 4.05e-09\ntwl = 4.5x-09\n{ngspice.COMPLETE_MARKER}\n"
    with pytest.raises(model.ModelError, match="garbled"):
        model.read_decoder(text)


def test_cell_block_currents(tmp_path):
    """The smaller read current counts; the leakage is the mean of both states."""
    found = model.read_cell(run_block(tmp_path, "cell_block", model.cell_measures(), 31e-9))
    print(found)
    assert found["i_read_uA"] == pytest.approx(50.0, rel=1e-4)
    assert found["i_leak_cell_pA"] == pytest.approx(10.0, rel=1e-3)
    assert found["vret_V"] == pytest.approx(0.8)


def test_cell_block_that_lost_its_state_fails(tmp_path):
    with pytest.raises(model.ModelError, match="lost its state"):
        model.read_cell(run_block(tmp_path, "cell_block", model.cell_measures(), 31e-9, ("vq q 0 0.8", "vq q 0 0.4")))


# deck edits

STDCELLS = """.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
"""


def test_routed_controller_with_its_ports_is_taken(tmp_path):
    path = tmp_path / "ctrl.spice"
    path.write_text(f"* routed\n.subckt sibra_ctrl {' '.join(model.CONTROLLER_PORTS)}\n.ends sibra_ctrl\n")
    assert model.controller(path) == path


@pytest.mark.parametrize("text", [
    ".subckt sibra_ctrl CLK RST_N CS WE\n.ends\n",
    ".subckt other_ctrl CLK\n.ends\n",
    "",
])
def test_controller_in_another_port_order_fails(tmp_path, text):
    """A controller without CLK_WL, another subcircuit, or an empty file."""
    path = tmp_path / "ctrl.spice"
    path.write_text(text)
    with pytest.raises(model.ModelError, match="sibra_ctrl"):
        model.controller(path)


def test_access_deck_takes_the_corner_cells(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "ctrl.spice").write_text("* controller\n")
    deck = tmp_path / "benches" / "access.sp"
    deck.write_text("SIBRA read access bench\n.include ../build/ctrl.spice\n.include ../build/cells/sibra_bitcell.spice\n"
                    ".include ../spice/sibra_array.sp\n.control\nprint t_access_ns errors\n.endc\n.end\n")
    monkeypatch.setattr(model, "ACCESS_DECK", deck)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    stdcells = tmp_path / model.STDCELLS
    stdcells.parent.mkdir(parents=True)
    stdcells.write_text(STDCELLS)
    text = model.access_deck("/corner/header.spice", "/corner/cells.spice").splitlines()
    print("\n".join(text))
    assert text[:4] == ["SIBRA read access bench", ".include /corner/header.spice", ".include /corner/cells.spice",
                        f".include {stdcells}"]
    assert f".include {tmp_path / 'build' / 'ctrl.spice'}" in text
    assert not any("sibra_bitcell" in line or "sibra_array" in line for line in text)
    assert text[text.index(".endc") - 1] == f"echo {ngspice.COMPLETE_MARKER}"

    # an include that is not built fails
    (tmp_path / "build" / "ctrl.spice").unlink()
    with pytest.raises(model.ModelError, match="make all"):
        model.access_deck("/corner/header.spice", "/corner/cells.spice")


def test_transistor_access_with_wrong_bits_fails():
    text = f"t_access_ns = 1.3672\nerrors = 2\n{ngspice.COMPLETE_MARKER}\n"
    with pytest.raises(model.ModelError, match="wrong bits"):
        model.read_access(text)


def test_subcircuit_is_cut_out():
    text = ".subckt a x y\nm1 x y 0 0 n\n.ends a\n.subckt sibra_bitcell BL BLB WL VDDA VSS\nX0 q WL BL VSS n\n.ends\n"
    assert model.subcircuit(text, "sibra_bitcell") == ".subckt sibra_bitcell BL BLB WL VDDA VSS\nX0 q WL BL VSS n\n.ends\n"
    with pytest.raises(model.ModelError):
        model.subcircuit(text, "sibra_array")


# strike campaign

def campaign_output(charge, upsets):
    lines = []
    for phase in strikes.PHASES:
        for case in model.CASES:
            lines.append(f"strikes charge_fC {charge:g} phase {phase} case {case} strikes 256 "
                         f"upsets {upsets.get((phase, case), 0)}")
    return "\n".join(lines + ["strike_errors = 0"])


def test_campaign_counts_are_read():
    counts = strikes.read_counts(campaign_output(16, {("read", "q1"): 7}), 16)
    assert counts[("read", "q1")] == (256, 7) and counts[("idle", "q1")] == (256, 0)


def test_campaign_with_a_missing_line_fails():
    text = "\n".join(campaign_output(16, {}).splitlines()[1:])
    with pytest.raises(strikes.CampaignError):
        strikes.read_counts(text, 16)


def test_campaign_with_errors_fails():
    with pytest.raises(strikes.CampaignError):
        strikes.read_counts(campaign_output(16, {}).replace("strike_errors = 0", "strike_errors = 3"), 16)


@pytest.mark.parametrize("first, second", [("retention", "read"), ("read", "retention")])
def test_worst_phase_is_the_lowest_charge(first, second):
    """Either phase may come first, in both orders."""
    table = {12: strikes.read_counts(campaign_output(12, {(first, "q0"): 3}), 12),
             16: strikes.read_counts(campaign_output(16, {(first, "q0"): 9, (second, "qb1"): 20}), 16)}
    assert strikes.worst_phase(table) == (first, 12)


def test_no_upset_has_no_worst_phase():
    table = {12: strikes.read_counts(campaign_output(12, {}), 12)}
    assert strikes.worst_phase(table) == (None, None)


# critical-charge decks of the phases

def test_phase_decks(tmp_path):
    """Idle keeps the precharged bitlines and a low wordline; read and half float the bitlines from VDD on their own
    capacitance, with the wordline rising as the strike starts."""
    benches = model.phase_benches(tmp_path, tmp_path / "header.spice", tmp_path / "cell.spice",
                                  {"c_bl_fF": 46.0, "c_half_fF": 27.0})
    probe = [qcrit.Probe("q1", qcrit.Target("q1"), 5.0)]
    idle = qcrit.deck_text(benches["idle"], probe, 10e-9)
    assert "vwl wl_drive 0 0" in idle and "rbl0 bl0 bl_drive 100" in idle and "cbl0" not in idle
    for phase, load in (("read", "4.6e-14"), ("half", "2.7e-14")):
        text = qcrit.deck_text(benches[phase], probe, 10e-9)
        print(f"{phase}: {[line for line in text.splitlines() if line.startswith(('vwl', 'cbl0'))]}")
        assert f"cbl0 bl0 vss {load}" in text and f"cblb0 blb0 vss {load}" in text
        assert "vwl wl_drive 0 pwl(0 0 9.500000e-10 0 1.000000e-09 {vdd})" in text
        assert "v(bl0)={vdd} v(blb0)={vdd}" in text and "rbl0" not in text
    retention = qcrit.deck_text(benches["retention"], probe, 10e-9)
    assert "vvdda vdda 0 {vret}" in retention and "vwl wl_drive 0 0" in retention

