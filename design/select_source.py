#!/usr/bin/env python3
"""Source-point selection for cahow-front."""

import argparse
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from design import chart, decks, tank  # noqa: E402
from design import match as network  # noqa: E402
from measure import noise, touchstone, twoport  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

FREQUENCY = 2.44e9
BAND = (2.400e9, 2.4835e9)
NOISE_STEP_DB = 0.3
INNER_STEP_DB = 0.1
GAIN_STEPS_DB = (0.5, 1.0, 1.5, 2.0)
CORNERS = ("tt", "slow_hot", "fast_cold")
S11_TARGET_DB = -10.0
S11_CORNERS = ("slow_hot", "fast_cold")
S21_TARGET_DB = 12.5
S21_CORNER = "slow_hot"
PARALLEL_RUNS = 2


@dataclass
class Candidate:
    name: str
    gamma: complex
    nf_db: float
    gain_db: float
    match: network.Match = None
    figures: dict = field(default_factory=dict)

    @property
    def impedance(self):
        return 50 * (1 + self.gamma) / (1 - self.gamma)


def say(message):
    print(message, flush=True)


def stage_twoport(corner, folder, iref):
    """Simulate the stage at B and write its Touchstone file with the 290 K noise block."""
    folder.mkdir(parents=True, exist_ok=True)
    decks.write_spiceinit(folder)
    log = decks.run(decks.stage_deck(corner, folder, iref=iref))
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


def circle_points(center, radius, count=720):
    return center + radius * np.exp(1j * np.linspace(0, 2 * np.pi, count, endpoint=False))


def candidates_on_circle(s, params, step_db):
    """Points of the NFmin + step_db circle where it meets available-gain circles."""
    nf_db = params.fmin_db + step_db
    center, radius = noise.noise_circle(params, nf_db)
    prefix = f"n{step_db:.1f}"

    def gain_at(angle):
        return float(twoport.db(twoport.available_gain(s, center + radius * np.exp(1j * angle))))

    angles = np.linspace(0, 2 * np.pi, 721)
    gains = np.array([gain_at(angle) for angle in angles])
    best = angles[np.argmax(gains)]
    best_gain = gain_at(best)
    found = [Candidate(f"{prefix}-top", center + radius * np.exp(1j * best), nf_db, best_gain)]

    # Each lower level crosses the circle twice, once on either side of the tangent point.
    for step in GAIN_STEPS_DB:
        level = best_gain - step
        shifted = gains - level
        for index in np.nonzero(np.sign(shifted[:-1]) != np.sign(shifted[1:]))[0]:
            angle = brentq(lambda a: gain_at(a) - level, angles[index], angles[index + 1])
            side = "a" if np.sin(angle - best) > 0 else "b"
            found.append(Candidate(f"{prefix}-{step:.1f}{side}", center + radius * np.exp(1j * angle),
                                   nf_db, level))
    return found, (center, radius), best_gain


def lna_figures(folder):
    nf = decks.read_columns(folder / "lna_nf.txt")
    band = touchstone.read_twoport(folder / "lna_band.s2p")
    wide = touchstone.read_twoport(folder / "lna_wide.s2p")
    s11 = 20 * np.log10(np.abs(band.s[:, 0, 0]))
    s21 = 20 * np.log10(np.abs(band.s[:, 1, 0]))
    at = [int(np.argmin(np.abs(band.frequency - f))) for f in (BAND[0], FREQUENCY, BAND[1])]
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


def simulate_candidates(candidates, folder, iref):
    """Whole LNA for each candidate at each corner, at most two ngspice runs at once."""
    table = decks.corners()
    jobs = []
    for candidate in candidates:
        for name in CORNERS:
            run_folder = folder / candidate.name / name
            run_folder.mkdir(parents=True, exist_ok=True)
            decks.write_spiceinit(run_folder)
            top = decks.candidate_cells(candidate.match, run_folder)
            jobs.append((candidate, name, decks.lna_deck(table[name], run_folder, top, iref=iref)))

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
        say(f"  {candidate.name:9s} {name:9s} NF {figures['nf_worst']:5.2f} dB, "
            f"S11 {figures['s11_worst']:6.1f} dB, S21 {figures['s21'][1]:5.2f} dB, "
            f"K {figures['k_min']:.3f}  ({done} of {len(candidates) * len(CORNERS)})")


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
                f"{' and '.join(S11_CORNERS)} and S21 >= {S21_TARGET_DB:g} dB at {S21_CORNER}")
        return min(passing, key=worst_nf), rule, False
    rule = "least summed shortfall against the S11 and S21 targets, then lowest NF"
    return min(candidates, key=lambda candidate: (round(shortfall(candidate), 2), worst_nf(candidate))), rule, True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner of the base-plane two-port")
    parser.add_argument("--iref", type=float, default=200e-6, help="bench reference current (A)")
    parser.add_argument("--out", default=str(decks.ROOT / "build" / "design"))
    parser.add_argument("--chart", default=str(decks.ROOT / "doc" / "source_point.png"))
    args = parser.parse_args()
    started = time.process_time()
    out = Path(args.out).resolve()
    corner = decks.corners()[args.corner]

    # simulate the stage two-port at B
    say(f"stage two-port at B, {corner.name}, IREF {args.iref * 1e6:.0f} uA")
    path, operating = stage_twoport(corner, out / f"stage_{corner.name}", args.iref)
    say(f"  I(Q1) {operating['ic_q1'] * 1e3:.3f} mA, V(B) {operating['vb']:.3f} V, "
        f"V(C) {operating['vc']:.3f} V, written to {path}")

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

    # take candidates where the noise circles meet available-gain circles
    # The stage's Gamma_opt lies close to the conjugate of its input, so points on the 0.3 dB
    # circle alone all miss S11 at RFIN. Gamma_opt and the 0.1 dB circle are taken as well.
    opt_gain = float(twoport.db(twoport.available_gain(s, params.gamma_opt)))
    candidates = [Candidate("opt", params.gamma_opt, params.fmin_db, opt_gain)]
    for step in (INNER_STEP_DB, NOISE_STEP_DB):
        found, ring, ring_gain = candidates_on_circle(s, params, step)
        candidates += found
        say(f"noise circle at {params.fmin_db + step:.2f} dB: centre {abs(ring[0]):.3f} at "
            f"{np.degrees(np.angle(ring[0])):.1f} deg, radius {ring[1]:.3f}; "
            f"G_A on it up to {ring_gain:.2f} dB")
        if step == NOISE_STEP_DB:
            best_gain = ring_gain

    # solve Lg, Cblk and Csh for each candidate
    c_in = decks.wire_load_in()
    kept = []
    for candidate in candidates:
        gamma_out = twoport.gamma_out(s, candidate.gamma)
        if abs(candidate.gamma) >= 1 or abs(gamma_out) >= 1:
            say(f"  {candidate.name}: refused, |Gamma_out| {abs(gamma_out):.3f} is not stable")
            continue
        candidate.match = network.solve(candidate.impedance, FREQUENCY, c_in=c_in)
        described = (f"Zs {candidate.impedance:.1f} ohm, Lg {candidate.match.lg * 1e9:.3f} nH, "
                     f"Cblk {candidate.match.cblk * 1e12:.3f} pF, Csh {candidate.match.csh * 1e15:.1f} fF")
        if not candidate.match.feasible:
            say(f"  {candidate.name}: refused, Csh at or below zero ({described})")
            continue
        say(f"  {candidate.name:9s} NF {candidate.nf_db:.2f} dB, G_A {candidate.gain_db:.2f} dB, {described}")
        kept.append(candidate)
    if not kept:
        say("FAIL: no candidate has a positive Csh")
        return 1

    # simulate the whole LNA for each candidate
    say(f"whole LNA, {len(kept)} candidates at {', '.join(CORNERS)}")
    simulate_candidates(kept, out / "candidates", args.iref)

    # keep the lowest worst-case NF among those that meet S11 and S21
    chosen, rule, fallback = choose(kept)
    if fallback:
        say("!" * 72)
        say(f"!!! NO CANDIDATE MEETS S11 <= {S11_TARGET_DB:g} dB AND S21 >= {S21_TARGET_DB:g} dB")
        say(f"!!! {chosen.name} is taken by the fallback rule: {rule}")
        say("!" * 72)
    if not chosen.match.feasible:
        say(f"FAIL: the chosen candidate has Csh at or below zero ({chosen.match.csh * 1e15:.1f} fF)")
        return 1

    # print the chosen point
    match = chosen.match
    ld = decks.inductors()["ld"]
    rtot, loaded_q = tank.collector_load(ld, **decks.tank())
    side = decks.cmim_side
    say("")
    say(f"chosen point {chosen.name} ({rule})")
    say(f"  Gamma_S {abs(chosen.gamma):.3f} at {np.degrees(np.angle(chosen.gamma)):.1f} deg, "
        f"Zs {chosen.impedance:.1f} ohm at B")
    say(f"  Lg = {match.lg * 1e9:.3f} nH")
    say(f"  Cblk = {match.cblk * 1e12:.3f} pF (cap_cmim {side(match.cblk):.2f} um square)")
    say(f"  Csh = {match.csh * 1e15:.1f} fF (cap_cmim {side(match.csh):.2f} um square)")
    say(f"  Rtot = {rtot:.1f} ohm, loaded Q {loaded_q:.2f} with Ld {ld * 1e9:.2f} nH")
    say(f"  base plane, {corner.name}: NF {chosen.nf_db:.2f} dB, G_A {chosen.gain_db:.2f} dB "
        f"(NFmin {params.fmin_db:.2f} dB, {'Gmax' if k > 1 else 'MSG'} {gmax_db:.2f} dB)")
    say(f"  {'RFIN':9s} {'NF dB at 2.400/2.440/2.4835':29s} {'S11 dB':19s} {'S21 dB':19s} K min  |Delta| max")
    for name in CORNERS:
        figures = chosen.figures[name]
        triple = "/".join
        say(f"  {name:9s} {triple(f'{v:.2f}' for v in figures['nf']):29s} "
            f"{triple(f'{v:.1f}' for v in figures['s11']):19s} "
            f"{triple(f'{v:.2f}' for v in figures['s21']):19s} "
            f"{figures['k_min']:.3f}  {figures['delta_max']:.3f}")

    # draw the chart
    noise_circles = [(f"{params.fmin_db + step:.1f} dB", *noise.noise_circle(params, params.fmin_db + step))
                     for step in (INNER_STEP_DB, NOISE_STEP_DB, 1.0)]
    gain_circles = [(f"{level:.1f} dB", *twoport.available_gain_circle(s, twoport.undb(level)))
                    for level in (best_gain, best_gain - 1.0, best_gain - 2.0)]
    stability = [("input stability circle", *input_circle, "tab:purple"),
                 ("output stability circle", *output_circle, "tab:orange")]
    chart.draw(args.chart, noise_circles, gain_circles, stability,
               [candidate.gamma for candidate in kept], chosen.gamma,
               f"Stage at B, 2.44 GHz, {corner.name}: NFmin {params.fmin_db:.2f} dB, K {k:.2f}")
    say(f"chart written to {args.chart} ({Path(args.chart).stat().st_size / 1024:.0f} kB)")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"done: {time.process_time() - started:.1f} s CPU in Python, "
        f"{children.ru_utime + children.ru_stime:.1f} s in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
