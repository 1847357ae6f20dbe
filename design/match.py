"""Input match of Lg, Cblk and Csh."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from measure import cascade

DESIGN_FREQUENCY = 2.44e9
PORT_IMPEDANCE = 50.0
INDUCTOR_Q = 10.0

# The series capacitance carries a tenth of the series branch's inductive reactance.
# It blocks DC at RFIN, and the branch resonates near 0.77 GHz, far below the band,
# while the extra Lg it needs costs about 0.1 dB of noise.
BLOCK_RATIO = 0.1


@dataclass
class Match:
    """Lg (H), Cblk and Csh (F), the wiring at IN that the solution assumed, and Lg's model.

    c_in is IN's wiring to ground and c_across the wiring from IN to B, which lies
    across Cblk. dcr is Lg's DC resistance; None puts the whole loss in series at
    every frequency.
    """

    lg: float
    cblk: float
    csh: float
    c_in: float = 0.0
    q: float = INDUCTOR_Q
    dcr: float | None = None
    c_across: float = 0.0

    @property
    def feasible(self):
        return self.csh > 0

    @property
    def series_c(self):
        return self.cblk + self.c_across


def inductor_impedance(inductance, frequency, q=INDUCTOR_Q, dcr=None):
    """Impedance of ind_q10: dcr in series, then L with a resistor across it.

    The series form at the design frequency is exactly L with wL/q whatever dcr is.
    """
    omega = 2 * np.pi * frequency
    if np.isinf(q):
        return 1j * omega * inductance
    reactance = 2 * np.pi * DESIGN_FREQUENCY * inductance
    loss = reactance / q
    dcr = loss if dcr is None else dcr
    if not 0 <= dcr <= loss:
        raise ValueError(f"dcr {dcr} ohm must lie from 0 to the series loss {loss} ohm")
    rest = loss - dcr
    if rest == 0:
        return dcr + 1j * omega * inductance
    parallel_r = (rest * rest + reactance * reactance) / rest
    parallel_l = (rest * rest + reactance * reactance) / (reactance * 2 * np.pi * DESIGN_FREQUENCY)
    branch = 1j * omega * parallel_l
    return dcr + branch * parallel_r / (branch + parallel_r)


def _parallel_c(impedance, capacitance, frequency):
    return 1 / (1 / impedance + 2j * np.pi * frequency * capacitance)


def source_impedance(match, frequency=DESIGN_FREQUENCY, port=PORT_IMPEDANCE, r_series=0.0):
    """Impedance seen from B looking back through Csh, Cblk and Lg to the port."""
    omega = 2 * np.pi * frequency
    z = port + r_series + inductor_impedance(match.lg, frequency, match.q, match.dcr)
    z = _parallel_c(z, match.c_in, frequency)
    z = z + 1 / (1j * omega * match.series_c)
    return _parallel_c(z, match.csh, frequency)


def input_impedance(match, z_load, frequency=DESIGN_FREQUENCY, r_series=0.0):
    """Impedance at the port side of the network when B is loaded by z_load."""
    omega = 2 * np.pi * frequency
    z = _parallel_c(z_load, match.csh, frequency)
    z = z + 1 / (1j * omega * match.series_c)
    z = _parallel_c(z, match.c_in, frequency)
    return z + inductor_impedance(match.lg, frequency, match.q, match.dcr) + r_series


def input_reflection(match, z_load, frequency=DESIGN_FREQUENCY, port=PORT_IMPEDANCE, r_series=0.0):
    """S11 at the port with B loaded by z_load (r_series sits between the port and Lg)."""
    z = input_impedance(match, z_load, frequency, r_series)
    return (z - port) / (z + port)


def solve(z_target, frequency=DESIGN_FREQUENCY, q=INDUCTOR_Q, c_in=0.0, port=PORT_IMPEDANCE,
          block_ratio=BLOCK_RATIO, dcr_share=None, c_across=0.0):
    """Lg, Cblk and Csh that present z_target at B.

    Re(1/Z) of the series branch falls monotonically as Lg grows, so Lg is found by
    bracketing, and Csh takes up the remaining susceptance. Csh can come out at or
    below zero; the caller must check Match.feasible. dcr_share is the part of Lg's
    series loss that the model puts at DC (None for all of it). Cblk is the series
    capacitance less the wiring across it.
    """
    omega = 2 * np.pi * frequency
    y_target = 1 / complex(z_target)
    if y_target.real <= 0:
        raise ValueError(f"source impedance {z_target} has no positive real part")

    def dcr(lg):
        return None if dcr_share is None or np.isinf(q) else dcr_share * 2 * np.pi * DESIGN_FREQUENCY * lg / q

    def branch(lg):
        cblk = 1 / (block_ratio * omega * omega * lg) - c_across
        trial = Match(lg=lg, cblk=cblk, csh=0.0, c_in=c_in, q=q, dcr=dcr(lg), c_across=c_across)
        return source_impedance(trial, frequency, port), cblk

    def excess_conductance(lg):
        return (1 / branch(lg)[0]).real - y_target.real

    low, high = 1e-12, 200e-9
    if excess_conductance(low) < 0 or excess_conductance(high) > 0:
        raise ValueError(f"no Lg up to {high * 1e9:.0f} nH reaches {z_target} ohm")
    lg = brentq(excess_conductance, low, high, xtol=1e-22, rtol=1e-15)
    z_branch, cblk = branch(lg)
    csh = (y_target.imag - (1 / z_branch).imag) / omega
    return Match(lg=lg, cblk=cblk, csh=csh, c_in=c_in, q=q, dcr=dcr(lg), c_across=c_across)


def network_s(match, frequency=DESIGN_FREQUENCY, port=PORT_IMPEDANCE):
    """S-parameters of Lg, IN's wiring, Cblk and Csh, from RFIN (port 1) to B (port 2)."""
    omega = 2 * np.pi * frequency
    abcd = (cascade.series(inductor_impedance(match.lg, frequency, match.q, match.dcr))
            @ cascade.shunt(1j * omega * match.c_in)
            @ cascade.series(1 / (1j * omega * match.series_c))
            @ cascade.shunt(1j * omega * match.csh))
    return cascade.abcd_to_s(abcd, port)
