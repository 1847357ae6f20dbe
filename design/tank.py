"""Collector load of the tapped tank."""

import numpy as np

from .match import DESIGN_FREQUENCY, PORT_IMPEDANCE, inductor_impedance


def collector_admittance(ld, c1, c2, c_out=0.0, frequency=DESIGN_FREQUENCY, port=PORT_IMPEDANCE):
    """Admittance at C of Ld (Q = 10 model) and the C1, C2 tap into the port, without Q1."""
    omega = 2 * np.pi * frequency
    tap = 1 / (1 / (1j * omega * c1) + 1 / (1j * omega * (c2 + c_out) + 1 / port))
    return 1 / inductor_impedance(ld, frequency) + tap


def collector_load(ld, c1, c2, c_out=0.0, frequency=DESIGN_FREQUENCY):
    """Rtot (ohm), the parallel resistance at C, and the loaded Q of Ld against it."""
    rtot = 1 / collector_admittance(ld, c1, c2, c_out, frequency).real
    return rtot, rtot / (2 * np.pi * frequency * ld)
