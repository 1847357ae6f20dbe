#!/usr/bin/env python3
"""Source-point selection for cahow-front."""

import argparse
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from design import chart, decks, tank  # noqa: E402
from design import match as network  # noqa: E402
from measure import cascade, ngspice, noise, touchstone, twoport  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

FREQUENCY = 2.44e9
BAND = (2.400e9, 2.4835e9)
BAND_POINTS = (BAND[0], FREQUENCY, BAND[1])
NOISE_STEPS_DB = (0.01, 0.02, 0.035, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 1.0)
GAIN_LEVELS = 6
SCREEN_S11_DB = -7.0
CORNERS = ("tt", "slow_hot", "fast_cold")
S11_TARGET_DB = -10.0
S11_CORNERS = CORNERS
S21_TARGET_DB = 12.5
S21_CORNER = "slow_hot"
AGREEMENT_NF_DB = 0.2
AGREEMENT_S11_DB = 1.0
ALTERNATIVES = 4
PARALLEL_RUNS = 2


@dataclass
class Candidate:
    name: str
    gamma: complex
    nf_db: float
    gain_db: float
    match: network.Match = None
    figures: dict = field(default_factory=dict)
    rfin: list = field(default_factory=list)

    @property
    def impedance(self):
        return 50 * (1 + self.gamma) / (1 - self.gamma)

    @property
    def rfin_nf(self):
        return max(point.nf_db for point in self.rfin)

    @property
    def rfin_s11(self):
        return max(point.s11_db for point in self.rfin)

    @property
    def rfin_gt(self):
        return self.rfin[BAND_POINTS.index(FREQUENCY)].gt_db


def say(message):
    print(message, flush=True)


def stage_twoport(corner, folder, iref, cells):
    """Simulate the stage at B and write its Touchstone file with the 290 K noise block."""
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)
    log = decks.run(decks.stage_deck(corner, folder, iref=iref, cells=cells))
    operating = decks.echoed(log)
    raw = touchstone.read_twoport(folder / "stage_raw.s2p")
    columns = decks.read_columns(folder / "stage_noise.txt")
    if not np.allclose(columns["frequency"], raw.frequency, rtol=1e-9):
        raise MeasurementError("noise vectors and S-parameters have different frequencies")

    # ngspice refers NFmin and Rn to the circuit temperature, not to 290 K
    fmin_db, rn = noise.rescale_to_290(columns["fmin_db"], columns["rn_ohm"], corner.kelvin)
    block = touchstone.NoiseData(frequency=raw.frequency, fmin_db=fmin_db,
                                 gamma_opt=columns["sopt_re"] + 1j * columns["sopt_im"], rn=rn)
    path = folder.parent / f"stage_{corner.name}.s2p"
    touchstone.write_twoport(path, raw.frequency, raw.s, z0=raw.z0, noise=block)
    return path, operating


def candidates_on_circle(s, params, step_db):
    """Points of the NFmin + step_db circle where it meets available-gain circles.

    The levels split the circle's own range of G_A evenly, so that every circle,
    however small, gets points all round.
    """
    nf_db = params.fmin_db + step_db
    center, radius = noise.noise_circle(params, nf_db)
    prefix = f"n{step_db:.3f}"

    def gain_at(angle):
        return float(twoport.db(twoport.available_gain(s, center + radius * np.exp(1j * angle))))

    def point(angle):
        return center + radius * np.exp(1j * angle)

    angles = np.linspace(0, 2 * np.pi, 721)
    gains = np.array([gain_at(angle) for angle in angles])
    top, bottom = angles[np.argmax(gains)], angles[np.argmin(gains)]
    found = [Candidate(f"{prefix}-top", point(top), nf_db, gain_at(top)),
             Candidate(f"{prefix}-bottom", point(bottom), nf_db, gain_at(bottom))]

    # each level crosses the circle on either side of the top, named by the crossing's angle
    span = gains.max() - gains.min()
    for level in gains.max() - span * np.arange(1, GAIN_LEVELS) / GAIN_LEVELS:
        shifted = gains - level
        for index in np.nonzero(np.sign(shifted[:-1]) != np.sign(shifted[1:]))[0]:
            angle = brentq(lambda a: gain_at(a) - level, angles[index], angles[index + 1])
            found.append(Candidate(f"{prefix}-g{level:.2f}@{np.degrees(angle) % 360:03.0f}", point(angle),
                                   nf_db, level))
    return found, (center, radius), gains.max()


def input_network(gamma, settings):
    return network.solve(50 * (1 + gamma) / (1 - gamma), FREQUENCY, **settings)


def rfin_cascade(match, stage, kelvin):
    """RFIN figures of the input network ahead of the stage at each band point."""
    return [cascade.input_cascade(network.network_s(match, frequency), stage.s_at(frequency),
                                  stage.noise_at(frequency), kelvin, z0=stage.z0)
            for frequency in BAND_POINTS]


def rfin_map(stage, kelvin, settings):
    """RFIN NF at 2.44 GHz of a source point at B, NaN where no network with Csh above zero reaches it."""
    s = stage.s_at(FREQUENCY)
    params = stage.noise_at(FREQUENCY)

    def nf_at(gamma):
        if abs(gamma) >= 0.98:
            return np.nan
        try:
            match = input_network(gamma, settings)
        except ValueError:
            return np.nan
        if not match.feasible:
            return np.nan
        return cascade.input_cascade(network.network_s(match), s, params, kelvin, z0=stage.z0).nf_db
    return nf_at


def rfin_grid(nf_at, real, imaginary):
    return real, imaginary, np.array([[nf_at(complex(x, y)) for x in real] for y in imaginary])


def rfin_floor(nf_at, grid):
    """Least RFIN NF over the source plane, from the grid's best point refined."""
    real, imaginary, values = grid
    if np.all(np.isnan(values)):
        raise MeasurementError("no source point is reachable with Csh above zero")
    row, column = np.unravel_index(np.nanargmin(values), values.shape)

    def penalised(point):
        value = nf_at(complex(*point))
        return 99.0 if np.isnan(value) else value

    start = np.array([real[column], imaginary[row]])
    result = minimize(penalised, start, method="Nelder-Mead",
                      options={"xatol": 1e-5, "fatol": 1e-6, "maxiter": 400})
    if result.fun <= values[row, column]:
        return float(result.fun), complex(*result.x)
    return float(values[row, column]), complex(*start)


def lna_figures(folder):
    nf = decks.read_columns(folder / "lna_nf.txt")
    band = touchstone.read_twoport(folder / "lna_band.s2p")
    wide = touchstone.read_twoport(folder / "lna_wide.s2p")
    s11 = 20 * np.log10(np.abs(band.s[:, 0, 0]))
    s21 = 20 * np.log10(np.abs(band.s[:, 1, 0]))
    at = [int(np.argmin(np.abs(band.frequency - f))) for f in BAND_POINTS]
    return {
        "nf": [float(np.interp(band.frequency[i], nf["frequency"], nf["nf"])) for i in at],
        "nf_worst": float(nf["nf"].max()),
        "s11": [float(s11[i]) for i in at],
        "s11_worst": float(s11.max()),
        "s21": [float(s21[i]) for i in at],
        "s21_least": float(s21.min()),
        "k_min": float(twoport.rollet_k(wide.s).min()),
        "delta_max": float(np.abs(twoport.delta(wide.s)).max()),
    }


def simulate_candidates(candidates, folder, iref, cells):
    """Whole LNA for each candidate at each corner, at most two ngspice runs at once."""
    table = decks.corners()
    jobs = []
    for candidate in candidates:
        for name in CORNERS:
            run_folder = folder / candidate.name / name
            run_folder.mkdir(parents=True, exist_ok=True)
            ngspice.write_spiceinit(run_folder)
            top = decks.candidate_cells(candidate.match, run_folder, cells)
            jobs.append((candidate, name, decks.lna_deck(table[name], run_folder, top, iref=iref, cells=cells)))

    running = []
    done = 0
    while jobs or running:
        while jobs and len(running) < PARALLEL_RUNS:
            candidate, name, deck = jobs.pop(0)
            running.append((candidate, name, deck, decks.start(deck)))
        candidate, name, deck, process = running.pop(0)
        decks.check(deck, process.wait())
        candidate.figures[name] = lna_figures(deck.parent)
        done += 1
        figures = candidate.figures[name]
        say(f"  {candidate.name:20s} {name:9s} NF {figures['nf_worst']:5.2f} dB, "
            f"S11 {figures['s11_worst']:6.1f} dB, S21 {figures['s21'][1]:5.2f} dB, "
            f"K {figures['k_min']:.3f}  ({done} of {len(candidates) * len(CORNERS)})")


def disagreement(candidate, corner="tt"):
    """Largest cascade-against-simulation difference over the band points, NF and S11 in dB."""
    figures = candidate.figures[corner]
    nf = max(abs(point.nf_db - value) for point, value in zip(candidate.rfin, figures["nf"]))
    s11 = max(abs(point.s11_db - value) for point, value in zip(candidate.rfin, figures["s11"]))
    return nf, s11


def agrees(candidate, corner="tt"):
    nf, s11 = disagreement(candidate, corner)
    return nf <= AGREEMENT_NF_DB and s11 <= AGREEMENT_S11_DB


def qualifies(candidate):
    figures = candidate.figures
    return (all(figures[name]["s11_worst"] <= S11_TARGET_DB for name in S11_CORNERS)
            and figures[S21_CORNER]["s21"][1] >= S21_TARGET_DB)


def worst_nf(candidate):
    return max(figures["nf_worst"] for figures in candidate.figures.values())


def shortfall(candidate):
    """dB by which a candidate misses the S11 and S21 targets, summed."""
    figures = candidate.figures
    s11 = sum(max(0.0, figures[name]["s11_worst"] - S11_TARGET_DB) for name in S11_CORNERS)
    return s11 + max(0.0, S21_TARGET_DB - figures[S21_CORNER]["s21"][1])


def choose(candidates):
    """The chosen candidate, the rule that chose it, and whether that was the fallback rule."""
    passing = [candidate for candidate in candidates if qualifies(candidate)]
    if passing:
        rule = (f"lowest worst-case NF of {len(passing)} candidates with S11 <= {S11_TARGET_DB:g} dB at "
                f"{', '.join(S11_CORNERS)} and S21 >= {S21_TARGET_DB:g} dB at {S21_CORNER}")
        return min(passing, key=worst_nf), rule, False
    rule = "least summed shortfall against the S11 and S21 targets, then lowest NF"
    return min(candidates, key=lambda candidate: (round(shortfall(candidate), 2), worst_nf(candidate))), rule, True


def verdict(candidate):
    """What keeps a candidate from the rule, or 'meets'."""
    figures = candidate.figures
    misses = [f"S11 {figures[name]['s11_worst']:.1f} dB at {name}" for name in S11_CORNERS
              if figures[name]["s11_worst"] > S11_TARGET_DB]
    if figures[S21_CORNER]["s21"][1] < S21_TARGET_DB:
        misses.append(f"S21 {figures[S21_CORNER]['s21'][1]:.2f} dB at {S21_CORNER}")
    return "misses " + ", ".join(misses) if misses else "meets"


def worst_corner(candidate, key):
    name = max(candidate.figures, key=lambda corner: candidate.figures[corner][key])
    return candidate.figures[name][key], name


def print_trade(chosen, simulated):
    """The chosen point against its nearest neighbours on the chart and the lowest-NF candidate."""
    others = sorted((candidate for candidate in simulated if candidate is not chosen),
                    key=lambda candidate: abs(candidate.gamma - chosen.gamma))
    shown = others[:ALTERNATIVES]
    lowest = min(others, key=worst_nf, default=None)
    if lowest is not None and lowest not in shown:
        shown.append(lowest)
    say(f"  {'candidate':20s} {'Gamma_S at B':15s} {'Lg nH':>6s} {'NF dB':>6s} {'dNF':>6s} "
        f"{'S11 dB':>7s} {'S21 sh':>7s}  rule")
    for candidate in [chosen] + shown:
        nf, _ = worst_corner(candidate, "nf_worst")
        s11, corner = worst_corner(candidate, "s11_worst")
        say(f"  {candidate.name:20s} {abs(candidate.gamma):.3f} at {np.degrees(np.angle(candidate.gamma)):5.1f} deg "
            f"{candidate.match.lg * 1e9:6.2f} {nf:6.2f} {nf - worst_nf(chosen):+6.2f} "
            f"{s11:7.1f} {candidate.figures[S21_CORNER]['s21'][1]:7.2f}  "
            f"{'chosen' if candidate is chosen else verdict(candidate)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=CORNERS, help="corner of the base-plane two-port")
    parser.add_argument("--iref", type=float, default=200e-6, help="bench reference current (A)")
    parser.add_argument("--out", default=str(decks.ROOT / "build" / "design"))
    parser.add_argument("--chart", default=str(decks.ROOT / "doc" / "source_point.png"))
    args = parser.parse_args()
    started = time.process_time()
    out = Path(args.out).resolve()
    corner = decks.corners()[args.corner]

    # copy the cells and the extracted core as they stand now
    try:
        decks.check_extraction()
        cells = decks.snapshot(out / "snapshot")
        extracted = decks.extracted_netlist(cells)
        capacitors = decks.match_capacitors(extracted)
        in_wiring = decks.wiring(extracted, "IN")
        share, _ = decks.dcr_rule(cells)
    except ValueError as error:
        say(f"FAIL: {error}")
        return 1
    say(f"cells and extracted core copied to {cells.parent}; Lg model Q = 10 with dcrshare {share:g}")
    for role, element in capacitors.items():
        width, length = (decks.element_parameter(extracted, element, key) * 1e6 for key in ("w", "l"))
        nets = " to ".join(map(decks.net_label, element.nodes))
        say(f"  {role} is {element.name} ({nets}, {width:.2f} by {length:.2f} um)")

    # take IN's wiring into the network, because the stage at b leaves IN out
    c_across = in_wiring.pop("b", 0.0)
    c_in = sum(in_wiring.values())
    settings = {"c_in": c_in, "c_across": c_across, "dcr_share": share}
    to_others = ", ".join(f"{value * 1e15:.1f} fF to {decks.net_label(net)}"
                          for net, value in sorted(in_wiring.items()))
    say(f"input network from RFIN to b: Lg, IN's extracted wiring to ground ({to_others or 'none'}), Cblk with "
        f"{c_across * 1e15:.1f} fF of wiring across it, and Csh. The rest of b's wiring stays in the stage.")

    # simulate the stage two-port at B
    say(f"stage two-port at B on the extracted core without Cblk and Csh, {corner.name}, "
        f"IREF {args.iref * 1e6:.0f} uA, VCC through {decks.SUPPLY.replace(' ', ', ')}")
    path, operating = stage_twoport(corner, out / f"stage_{corner.name}", args.iref, cells)
    say(f"  I(Q1) {operating['ic_q1'] * 1e3:.3f} mA, V(B) {operating['vb']:.3f} V, "
        f"V(C) {operating['vc']:.3f} V, V(VT) {operating['vt']:.3f} V, written to {path}")

    # read it back and take the figures at 2.44 GHz
    stage = touchstone.read_twoport(path, require_noise=True)
    s = stage.s_at(FREQUENCY)
    params = stage.noise_at(FREQUENCY)
    k = float(twoport.rollet_k(s))
    u = float(twoport.unilateral_figure_of_merit(s))
    low, high = twoport.unilateral_error_bounds(u)
    gmax_db = float(twoport.db(twoport.max_gain(s)))
    k_all = twoport.rollet_k(stage.s)
    say(f"  at 2.44 GHz: K {k:.3f}, |Delta| {abs(twoport.delta(s)):.3f}, U {u:.3f} "
        f"(G_T/G_TU {twoport.db(low):+.2f} to {twoport.db(high):+.2f} dB), "
        f"{'Gmax' if k > 1 else 'MSG'} {gmax_db:.2f} dB")
    say(f"  least K from 0.1 to 10 GHz {k_all.min():.3f} at {stage.frequency[np.argmin(k_all)] / 1e9:.2f} GHz")
    say(f"  NFmin {params.fmin_db:.3f} dB, Gamma_opt {abs(params.gamma_opt):.3f} at "
        f"{np.degrees(np.angle(params.gamma_opt)):.1f} deg "
        f"({50 * (1 + params.gamma_opt) / (1 - params.gamma_opt):.1f} ohm), Rn {params.rn:.1f} ohm")
    input_circle = twoport.input_stability_circle(s)
    output_circle = twoport.output_stability_circle(s)
    for label, (center, radius) in (("input", input_circle), ("output", output_circle)):
        say(f"  {label} stability circle: centre {abs(center):.3f} at {np.degrees(np.angle(center)):.1f} deg, "
            f"radius {radius:.3f}")

    # find the floor that Lg's Q sets at RFIN
    # The network's loss is taken at the circuit temperature, F = 1 + (T/290)(1/G_A - 1).
    nf_at = rfin_map(stage, corner.kelvin, settings)
    whole_plane = rfin_grid(nf_at, np.linspace(-1, 1, 61), np.linspace(-1, 1, 61))
    floor_nf, floor_gamma = rfin_floor(nf_at, whole_plane)
    floor_match = input_network(floor_gamma, settings)
    floor_rfin = rfin_cascade(floor_match, stage, corner.kelvin)[BAND_POINTS.index(FREQUENCY)]
    say(f"RFIN floor by cascade at 2.44 GHz, {corner.name}: NF {floor_nf:.3f} dB at Gamma_S "
        f"{abs(floor_gamma):.3f} at {np.degrees(np.angle(floor_gamma)):.1f} deg "
        f"(Lg {floor_match.lg * 1e9:.2f} nH, S11 {floor_rfin.s11_db:.1f} dB, base-plane NF "
        f"{noise.noise_figure_db(params, floor_gamma):.2f} dB)")

    # take candidates where the noise circles meet the available-gain circles
    opt_gain = float(twoport.db(twoport.available_gain(s, params.gamma_opt)))
    candidates = [Candidate("opt", params.gamma_opt, params.fmin_db, opt_gain)]
    rings = []
    say(f"candidates on noise circles at {GAIN_LEVELS - 1} available-gain levels each, out to the circle "
        f"with no point at or under {SCREEN_S11_DB:g} dB of S11 at RFIN")
    for step in NOISE_STEPS_DB:
        found, ring, ring_gain = candidates_on_circle(s, params, step)
        rings.append((step, ring, ring_gain))
        candidates += found
        reachable = []
        for candidate in found:
            try:
                candidate.match = input_network(candidate.gamma, settings)
            except ValueError:
                continue
            candidate.rfin = rfin_cascade(candidate.match, stage, corner.kelvin)
            reachable.append(candidate.rfin_s11)
        best_s11 = min(reachable, default=np.inf)
        say(f"  NFmin + {step:.3f} dB: centre {abs(ring[0]):.3f} at {np.degrees(np.angle(ring[0])):.1f} deg, "
            f"radius {ring[1]:.3f}, G_A up to {ring_gain:.2f} dB, {len(found)} points, "
            f"best S11 at RFIN {best_s11:.1f} dB")
        if best_s11 > SCREEN_S11_DB:
            break
    candidates[0].match = input_network(params.gamma_opt, settings)
    candidates[0].rfin = rfin_cascade(candidates[0].match, stage, corner.kelvin)

    # keep what the network reaches and what the cascade does not rule out
    kept, screened = [], []
    for candidate in candidates:
        gamma_out = twoport.gamma_out(s, candidate.gamma)
        if abs(candidate.gamma) >= 1 or abs(gamma_out) >= 1:
            say(f"  {candidate.name}: refused, |Gamma_out| {abs(gamma_out):.3f} is not stable")
            continue
        if candidate.match is None:
            say(f"  {candidate.name}: refused, no Lg reaches {candidate.impedance:.1f} ohm")
            continue
        if not candidate.match.feasible:
            say(f"  {candidate.name}: refused, Csh at or below zero ({candidate.match.csh * 1e15:.1f} fF)")
            continue
        (screened if candidate.rfin_s11 > SCREEN_S11_DB else kept).append(candidate)
    names = [candidate.name for candidate in candidates]
    if len(set(names)) != len(names):
        raise RuntimeError("two candidates share a name, so they would share a run folder")
    if not kept:
        say(f"FAIL: no candidate has a positive Csh and S11 at RFIN at or under {SCREEN_S11_DB:g} dB")
        return 1
    say(f"{len(kept)} candidates kept, {len(screened)} left out by the cascade (S11 at RFIN above "
        f"{SCREEN_S11_DB:g} dB at {corner.name})")

    # simulate the whole LNA for each candidate
    say(f"whole LNA on the extracted core, {len(kept)} candidates at {', '.join(CORNERS)}")
    simulate_candidates(kept, out / "candidates", args.iref, cells)

    # compare the cascade with the whole LNA at the base corner
    say("")
    say(f"cascade against the whole LNA at {corner.name}, worst over 2.400/2.440/2.4835 GHz "
        f"(G_T and S21 at 2.44 GHz)")
    say(f"  {'candidate':20s} {'Lg nH':>6s} {'Cblk pF':>7s} {'Csh fF':>6s} {'NF at B':>7s} "
        f"{'NF cascade/sim':>15s} {'S11 cascade/sim':>16s} {'G_T/S21':>12s}")
    for candidate in sorted(kept, key=lambda candidate: candidate.rfin_nf):
        figures = candidate.figures[corner.name]
        say(f"  {candidate.name:20s} {candidate.match.lg * 1e9:6.2f} {candidate.match.cblk * 1e12:7.2f} "
            f"{candidate.match.csh * 1e15:6.0f} {candidate.nf_db:7.2f} "
            f"{candidate.rfin_nf:7.2f}/{figures['nf_worst']:<7.2f} "
            f"{candidate.rfin_s11:7.1f}/{figures['s11_worst']:<8.1f} "
            f"{candidate.rfin_gt:5.2f}/{figures['s21'][1]:<6.2f}")
    differences = [disagreement(candidate, corner.name) for candidate in kept]
    say(f"  over all {len(kept)}: NF differs by at most {max(nf for nf, _ in differences):.3f} dB, "
        f"S11 by at most {max(s11 for _, s11 in differences):.2f} dB")

    # keep the lowest worst-case NF among those that meet S11 and S21
    chosen, rule, fallback = choose(kept)
    if fallback:
        say("!" * 72)
        say(f"!!! NO CANDIDATE MEETS S11 <= {S11_TARGET_DB:g} dB AND S21 >= {S21_TARGET_DB:g} dB")
        say(f"!!! {chosen.name} is taken by the fallback rule: {rule}")
        say("!" * 72)

    # print the chosen point
    match = chosen.match
    ld = decks.inductors(cells)["ld"]
    rtot, loaded_q = tank.collector_load(ld, **decks.tank(cells))
    side = decks.cmim_side
    say("")
    say(f"chosen point {chosen.name} ({rule})")
    say(f"  Gamma_S {abs(chosen.gamma):.3f} at {np.degrees(np.angle(chosen.gamma)):.1f} deg, "
        f"Zs {chosen.impedance:.1f} ohm at B")
    say(f"  Lg = {match.lg * 1e9:.3f} nH (dcr {match.dcr:.2f} ohm)")
    say(f"  Cblk = {match.cblk * 1e12:.3f} pF (cap_cmim {side(match.cblk):.2f} um square)")
    say(f"  Csh = {match.csh * 1e15:.1f} fF (cap_cmim {side(match.csh):.2f} um square)")
    say(f"  Rtot = {rtot:.1f} ohm, loaded Q {loaded_q:.2f} with Ld {ld * 1e9:.2f} nH (without Cvt and the supply)")
    say(f"  base plane, {corner.name}: NF {chosen.nf_db:.2f} dB, G_A {chosen.gain_db:.2f} dB "
        f"(NFmin {params.fmin_db:.2f} dB, {'Gmax' if k > 1 else 'MSG'} {gmax_db:.2f} dB)")
    rfin = chosen.rfin[BAND_POINTS.index(FREQUENCY)]
    say(f"  RFIN by cascade, {corner.name}, 2.44 GHz: NF {rfin.nf_db:.2f} dB (network {rfin.network_nf_db:.2f} dB "
        f"at G_A {rfin.network_gain_db:.2f} dB, stage {rfin.stage_nf_db:.2f} dB), S11 {rfin.s11_db:.1f} dB, "
        f"G_T {rfin.gt_db:.2f} dB")
    say(f"  RFIN floor {floor_nf:.2f} dB at the same corner and frequency, {rfin.nf_db - floor_nf:.2f} dB "
        f"below the chosen point, where S11 at RFIN is {floor_rfin.s11_db:.1f} dB")
    say(f"  {'RFIN sim':9s} {'NF dB at 2.400/2.440/2.4835':29s} {'S11 dB':19s} {'S21 dB':19s} K min  |Delta| max")
    for name in CORNERS:
        figures = chosen.figures[name]
        triple = "/".join
        say(f"  {name:9s} {triple(f'{v:.2f}' for v in figures['nf']):29s} "
            f"{triple(f'{v:.1f}' for v in figures['s11']):19s} "
            f"{triple(f'{v:.2f}' for v in figures['s21']):19s} "
            f"{figures['k_min']:.3f}  {figures['delta_max']:.3f}")
    say("trade against the nearest candidates on the chart and the lowest-NF one "
        "(worst over the corners, S21 at 2.44 GHz at slow_hot)")
    print_trade(chosen, kept)

    # draw the chart, with a finer RFIN map around the candidates
    spread = np.array([candidate.gamma for candidate in kept] + [floor_gamma])
    middle = complex(spread.real.min() + spread.real.max(), spread.imag.min() + spread.imag.max()) / 2
    half = 0.5 * max(np.ptp(spread.real), np.ptp(spread.imag)) + 0.05
    region = rfin_grid(nf_at, np.linspace(middle.real - half, middle.real + half, 41),
                       np.linspace(middle.imag - half, middle.imag + half, 41))
    inner = [step for step, _, _ in rings]
    noise_circles = [(f"{params.fmin_db + step:.2f}", *ring) for step, ring, _ in rings
                     if step in (inner[0], 0.05, 0.1, 0.2, inner[-1])]
    gain_circles = [(f"{level:.1f} dB", *twoport.available_gain_circle(s, twoport.undb(level)))
                    for level in (gmax_db - 0.5, gmax_db - 1.5, gmax_db - 2.5)]
    stability = [("input stability circle", *input_circle, "tab:purple"),
                 ("output stability circle", *output_circle, "tab:orange")]
    chart.draw(args.chart, noise_circles, gain_circles, stability,
               [(candidate.gamma, candidate.rfin_nf) for candidate in kept], chosen.gamma,
               (floor_gamma, floor_nf), (whole_plane, region),
               f"Stage at B, 2.44 GHz, {corner.name}: NFmin {params.fmin_db:.2f} dB, K {k:.2f}\n"
               f"RFIN NF by cascade: chosen {rfin.nf_db:.2f} dB, floor {floor_nf:.2f} dB")
    say(f"chart written to {args.chart} ({Path(args.chart).stat().st_size / 1024:.0f} kB)")

    # hold the cascade to the simulation at the chosen point
    nf_difference, s11_difference = disagreement(chosen, corner.name)
    say(f"cascade against the whole LNA at {corner.name} for {chosen.name}: NF within {nf_difference:.3f} dB "
        f"(limit {AGREEMENT_NF_DB:g}), S11 within {s11_difference:.2f} dB (limit {AGREEMENT_S11_DB:g})")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"done: {time.process_time() - started:.1f} s CPU in Python, "
        f"{children.ru_utime + children.ru_stime:.1f} s in ngspice")
    if not agrees(chosen, corner.name):
        say(f"FAIL: the cascade and the whole LNA disagree at {chosen.name}, so the chart does not "
            f"describe the amplifier")
        return 1
    if not chosen.match.feasible:
        say(f"FAIL: the chosen candidate has Csh at or below zero ({chosen.match.csh * 1e15:.1f} fF)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
