"""Input match solver and source-point choice."""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from design import decks, match, tank
from measure import twoport
from design.select_source import Candidate, agrees, choose

CASES = Path(__file__).resolve().parent / "cases"
LOSSLESS = float("inf")
TARGETS = [240 + 83j, 350 + 170j, 150 - 20j]


@pytest.mark.parametrize("target", TARGETS)
@pytest.mark.parametrize("c_in", [0.0, 10e-15])
def test_lossless_match_into_conjugate_reflects_nothing(target, c_in):
    network = match.solve(target, q=LOSSLESS, c_in=c_in)
    designed = match.source_impedance(network)
    assert designed == pytest.approx(target, rel=1e-9)
    assert abs(match.input_reflection(network, np.conj(designed))) < 1e-9


@pytest.mark.parametrize("resistance", [2.0, 12.6, 40.0])
def test_series_loss_at_the_port_reflects_r_over_100_plus_r(resistance):
    network = match.solve(240 + 83j, q=LOSSLESS)
    load = np.conj(match.source_impedance(network))
    reflection = match.input_reflection(network, load, r_series=resistance)
    assert abs(reflection) == pytest.approx(resistance / (100 + resistance), rel=1e-9)


def test_q10_solution_presents_the_target_with_lg_loss():
    network = match.solve(240 + 83j, c_in=10e-15)
    assert match.source_impedance(network) == pytest.approx(240 + 83j, rel=1e-9)
    assert network.feasible

    # Lg's loss must be in the solution: the lossless one needs less inductance
    lossless = match.solve(240 + 83j, q=LOSSLESS, c_in=10e-15)
    assert network.lg > 1.05 * lossless.lg
    assert abs(match.inductor_impedance(network.lg, match.DESIGN_FREQUENCY).real
               - 2 * np.pi * 2.44e9 * network.lg / 10) < 1e-12


def test_cblk_carries_a_tenth_of_lg_reactance():
    network = match.solve(240 + 83j)
    omega = 2 * np.pi * match.DESIGN_FREQUENCY
    assert 1 / (omega * network.cblk) == pytest.approx(0.1 * omega * network.lg, rel=1e-9)


def test_nearly_series_target_needs_negative_csh():
    network = match.solve(60 + 100j)
    assert network.csh < 0
    assert not network.feasible
    assert match.source_impedance(network) == pytest.approx(60 + 100j, rel=1e-9)


def test_unreachable_target_fails():
    with pytest.raises(ValueError):
        match.solve(-20 + 50j)
    with pytest.raises(ValueError):
        match.solve(30 + 10j)


def test_tank_without_tap_is_port_beside_ld_loss():
    # a huge C1 and no C2 put the port straight across Ld, whose loss is Q^2 + 1 times R
    ld = 3.6e-9
    parallel_loss = 2 * np.pi * 2.44e9 * ld / 10 * 101
    rtot, loaded_q = tank.collector_load(ld, c1=1e-6, c2=0.0)
    assert rtot == pytest.approx(50 * parallel_loss / (50 + parallel_loss), rel=1e-6)
    assert loaded_q == pytest.approx(rtot / (2 * np.pi * 2.44e9 * ld), rel=1e-12)


@pytest.mark.parametrize("capacitance", [0.3e-12, 1.2e-12, 5.2e-12])
def test_cmim_side_round_trip(capacitance):
    side = decks.cmim_side(capacitance)
    assert decks.cmim_capacitance(side, side) == pytest.approx(capacitance, rel=1e-12)


def test_candidate_cells_change_only_three_values(tmp_path):
    network = match.Match(lg=7.5e-9, cblk=3.1e-12, csh=0.4e-12)
    top = decks.candidate_cells(network, tmp_path)
    cell = tmp_path / "cahow_match.spice"
    for instance, capacitance in (("XCblk", network.cblk), ("XCsh", network.csh)):
        width = decks.instance_parameter(cell, instance, "w") * 1e6
        length = decks.instance_parameter(cell, instance, "l") * 1e6
        assert decks.cmim_capacitance(width, length) == pytest.approx(capacitance, rel=2e-3)
    assert decks.instance_parameter(top, "XLg", "l") == pytest.approx(7.5e-9, rel=1e-4)
    assert decks.instance_parameter(top, "XLe", "l") == decks.inductors()["le"]
    original = (decks.CELLS / "cahow_match.spice").read_text().splitlines()
    changed = cell.read_text().splitlines()
    assert len(original) == len(changed)
    assert sum(a != b for a, b in zip(original, changed)) == 2


def test_cell_without_wire_load_fails():
    with pytest.raises(ValueError, match="XCin"):
        decks.instance_parameter(CASES / "design_match_no_wire_load.spice", "XCin", "c")


def figures(nf, s11, s21):
    corner = {"nf_worst": nf, "s11_worst": s11, "s21": [s21 + 0.1, s21, s21 - 0.1]}
    return {"tt": dict(corner, nf_worst=nf - 0.4), "slow_hot": dict(corner), "fast_cold": dict(corner)}


def candidate(name, nf, s11, s21):
    return Candidate(name, 0.5, nf, 14.0, match.Match(1e-9, 1e-12, 1e-13), figures(nf, s11, s21))


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_lowest_nf_among_passing(order):
    field = [candidate("low-nf-fails-s11", 1.8, -8.0, 13.0),
             candidate("passes-worse-nf", 2.3, -12.0, 12.8),
             candidate("passes-better-nf", 2.1, -11.0, 12.6),
             candidate("low-nf-fails-s21", 1.9, -14.0, 12.4)][::order]
    chosen, _, fallback = choose(field)
    assert chosen.name == "passes-better-nf"
    assert not fallback


@pytest.mark.parametrize("order", [1, -1])
def test_choice_falls_back_to_least_shortfall(order):
    field = [candidate("misses-by-2", 1.7, -8.0, 12.5),
             candidate("misses-by-0.5", 2.4, -10.0, 12.0),
             candidate("misses-by-3", 1.6, -7.0, 12.5)][::order]
    chosen, rule, fallback = choose(field)
    assert fallback
    assert chosen.name == "misses-by-0.5"
    assert "shortfall" in rule


@pytest.mark.parametrize("dcr_share", [None, 0.0, 0.25, 0.5])
def test_ind_q10_is_l_with_its_q_at_the_design_frequency(dcr_share):
    inductance = 7.2e-9
    loss = 2 * np.pi * 2.44e9 * inductance / 10
    dcr = None if dcr_share is None else dcr_share * loss
    assert match.inductor_impedance(inductance, 2.44e9, dcr=dcr) == pytest.approx(
        loss + 2j * np.pi * 2.44e9 * inductance, rel=1e-12)


def test_ind_q10_keeps_its_dc_resistance_apart():
    # near DC only dcr is left, and below 2.44 GHz a partial dcr leaves less loss than the series form
    inductance, dcr = 7.2e-9, 0.7
    assert match.inductor_impedance(inductance, 1e3, dcr=dcr).real == pytest.approx(dcr, rel=1e-6)
    assert (match.inductor_impedance(inductance, 1e9, dcr=dcr).real
            < match.inductor_impedance(inductance, 1e9).real)
    with pytest.raises(ValueError, match="dcr"):
        match.inductor_impedance(inductance, 2.44e9, dcr=12.0)


@pytest.mark.parametrize("target", TARGETS)
def test_network_two_port_presents_the_target_at_b(target):
    network = match.solve(target, c_in=10e-15, dcr_share=0.25)
    s = match.network_s(network)
    gamma = (target - 50) / (target + 50)
    assert complex(twoport.gamma_out(s, 0)) == pytest.approx(gamma, abs=1e-9)
    assert network.dcr == pytest.approx(0.25 * 2 * np.pi * 2.44e9 * network.lg / 10, rel=1e-12)

    # the two-port agrees with the impedance form at RFIN for any load at B
    load = 30 - 80j
    reflection = complex(twoport.gamma_in(s, (load - 50) / (load + 50)))
    assert reflection == pytest.approx(match.input_reflection(network, load), abs=1e-9)


def test_lossless_network_two_port_is_lossless():
    s = match.network_s(match.solve(240 + 83j, q=LOSSLESS, c_in=10e-15))
    assert np.conj(s.T) @ s == pytest.approx(np.eye(2), abs=1e-9)


def test_dcr_rule_is_read_from_the_top_cell(tmp_path):
    (tmp_path / "cahow_lna.spice").write_text((CASES / "design_top_dcr_rule.spice").read_text())
    share, rloss = decks.dcr_rule(tmp_path)
    assert share == 0.3333
    assert rloss(6e-9) == pytest.approx(2 * 3.14159265 * 2.44e9 * 6e-9 / 10, rel=1e-12)
    expected = {"lg": 6e-9, "le": 2e-9, "ld": 3.6e-9}
    for name, dcr in decks.inductor_dcr(tmp_path).items():
        assert dcr == pytest.approx(0.3333 * 2 * 3.14159265 * 2.44e9 * expected[name] / 10, rel=1e-12)


def test_top_cell_without_dcr_rule_fails(tmp_path):
    (tmp_path / "cahow_lna.spice").write_text((CASES / "design_top_no_dcr_rule.spice").read_text())
    with pytest.raises(ValueError, match="dcrshare"):
        decks.inductor_dcr(tmp_path)


def test_candidate_lg_carries_its_own_dcr(tmp_path):
    network = match.Match(lg=6.5e-9, cblk=6e-12, csh=0.4e-12)
    top = decks.candidate_cells(network, tmp_path)
    assert decks.inductor_dcr(tmp_path)["lg"] == pytest.approx(0.25 * 2 * np.pi * 2.44e9 * 6.5e-9 / 10, rel=1e-4)
    assert top == tmp_path.resolve() / "cahow_lna.spice"


def test_snapshot_holds_the_cells_and_the_bench_blocks(tmp_path):
    cells = decks.snapshot(tmp_path)
    assert sorted(path.name for path in cells.glob("*.spice")) == sorted(
        path.name for path in decks.CELLS.glob("*.spice"))
    assert (decks.bench_library(cells) / "chip_supply.spice").is_file()
    assert decks.inductors(cells) == decks.inductors()


def test_stage_deck_feeds_vcc_through_the_chip_network(tmp_path):
    deck = decks.stage_deck(decks.corners()["tt"], tmp_path).read_text()
    assert "chip_supply lsup=1n rsup=0.3 csup=20p" in deck
    assert "Xtank c out vt vcc 0 cahow_tank" in deck
    assert "XLd vt c ind_q10" in deck


@pytest.mark.parametrize("nf_shift, s11_shift, agreed", [
    (0.0, 0.0, True), (0.19, 0.9, True), (-0.19, -0.9, True),
    (0.21, 0.0, False), (-0.21, 0.0, False), (0.0, 1.1, False), (0.0, -1.1, False)])
def test_cascade_must_agree_with_the_whole_lna(nf_shift, s11_shift, agreed):
    chosen = candidate("chosen", 1.9, -12.0, 12.8)
    chosen.figures["tt"] = dict(chosen.figures["tt"], nf=[1.5, 1.52, 1.54], s11=[-14.0, -16.0, -18.0])
    chosen.rfin = [SimpleNamespace(nf_db=nf + nf_shift, s11_db=s11 + s11_shift, gt_db=13.5)
                   for nf, s11 in zip([1.5, 1.52, 1.54], [-14.0, -16.0, -18.0])]
    assert agrees(chosen, "tt") is agreed
