"""Touchstone v1 two-port files with a noise block."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import make_interp_spline
from skrf.io.touchstone import Touchstone

from .errors import MeasurementError
from .noise import NoiseParameters

S_COLUMNS = 9
NOISE_COLUMNS = 5


@dataclass
class NoiseData:
    """Noise block: frequency (Hz), Fmin (dB), optimum source reflection and Rn (ohm), as arrays."""

    frequency: np.ndarray
    fmin_db: np.ndarray
    gamma_opt: np.ndarray
    rn: np.ndarray


@dataclass
class TwoPort:
    """S-parameters of shape (n, 2, 2) against frequency (Hz), reference z0 (ohm) and optional noise."""

    frequency: np.ndarray
    s: np.ndarray
    z0: float = 50.0
    noise: NoiseData | None = None

    def s_at(self, frequency):
        """S-parameters at a frequency or array, by a cubic spline on real and imaginary parts."""
        return interpolate(self.frequency, self.s, frequency)

    def noise_at(self, frequency):
        """Noise parameters interpolated at one frequency."""
        if self.noise is None:
            raise MeasurementError("the two-port has no noise block")
        at = float(frequency)
        return NoiseParameters(
            fmin_db=float(interpolate(self.noise.frequency, self.noise.fmin_db, at)),
            gamma_opt=complex(interpolate(self.noise.frequency, self.noise.gamma_opt, at)),
            rn=float(interpolate(self.noise.frequency, self.noise.rn, at)),
            z0=self.z0)


def interpolate(frequency, values, at):
    """Interpolate values (first axis against frequency) at the frequencies `at` inside the range."""
    frequency = np.asarray(frequency, dtype=float)
    at_array = np.asarray(at, dtype=float)
    low, high = frequency[0], frequency[-1]
    tolerance = 1e-9 * max(abs(high), 1.0)
    if np.any(at_array < low - tolerance) or np.any(at_array > high + tolerance):
        raise MeasurementError(
            f"frequency {at} Hz lies outside the data, {low:g} to {high:g} Hz")
    if len(frequency) == 1:
        return np.broadcast_to(values[0], at_array.shape + np.shape(values)[1:]).copy()
    spline = make_interp_spline(frequency, values, k=min(3, len(frequency) - 1))
    return spline(np.clip(at_array, low, high))


def _data_lines(path, text):
    """Return (line number, numbers) of each data line, checking that every value is finite."""
    rows = []
    has_option_line = False
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.partition("!")[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            has_option_line = True
            continue
        if content.startswith("["):
            raise MeasurementError(f"{path}:{number}: Touchstone v2 keywords are not read here")
        try:
            values = [float(word) for word in content.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{content}'") from None
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: value is not finite in '{content}'")
        rows.append((number, values))
    if not has_option_line:
        raise MeasurementError(f"{path}: no option line (# Hz S RI R 50)")
    if not rows:
        raise MeasurementError(f"{path}: no S-parameter data")
    return rows


def _split_blocks(path, rows):
    """Split data lines into the S block and the noise block, which starts where frequency falls."""
    s_rows, noise_rows = [], []
    for number, values in rows:
        block = noise_rows if noise_rows or (s_rows and values[0] < s_rows[-1][1][0]) else s_rows
        columns = S_COLUMNS if block is s_rows else NOISE_COLUMNS
        if block is noise_rows and len(values) == S_COLUMNS:
            raise MeasurementError(f"{path}:{number}: S-parameter frequency does not increase")
        if len(values) != columns:
            kind = "S-parameter" if block is s_rows else "noise"
            raise MeasurementError(
                f"{path}:{number}: {kind} line has {len(values)} columns, expected {columns}")
        if block and values[0] <= block[-1][1][0]:
            raise MeasurementError(f"{path}:{number}: frequency does not increase")
        block.append((number, values))
    return s_rows, noise_rows


def read_twoport(path, require_noise=False):
    """Read a Touchstone v1 .s2p file (with its noise block, if any) through scikit-rf."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if path.suffix.lower() != ".s2p":
        raise MeasurementError(f"{path}: a two-port Touchstone file must end in .s2p")
    try:
        text = path.read_text(encoding="utf-8", errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    # Check the layout first, because scikit-rf takes any falling frequency as the noise block.
    s_rows, noise_rows = _split_blocks(path, _data_lines(path, text))

    try:
        touchstone = Touchstone(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf cannot read it ({error})") from None
    if touchstone.rank != 2:
        raise MeasurementError(f"{path}: not a two-port file")
    z0 = np.unique(np.asarray(touchstone.z0))
    if len(z0) != 1 or not np.isreal(z0[0]) or z0[0].real <= 0:
        raise MeasurementError(f"{path}: needs one real reference impedance, got {z0}")
    z0 = float(z0[0].real)
    frequency = np.asarray(touchstone.f, dtype=float)
    s = np.asarray(touchstone.s, dtype=complex)
    if len(frequency) != len(s_rows) or not np.all(np.isfinite(s)):
        raise MeasurementError(f"{path}: S-parameter data read inconsistently")

    noise = None
    if touchstone.noise is not None:
        block = np.asarray(touchstone.noise, dtype=float)
        if block.shape != (len(noise_rows), NOISE_COLUMNS):
            raise MeasurementError(f"{path}: noise block read inconsistently")
        noise = NoiseData(
            frequency=block[:, 0],
            fmin_db=block[:, 1],
            gamma_opt=block[:, 2] * np.exp(1j * np.radians(block[:, 3])),
            rn=block[:, 4] * z0)
        if np.any(np.abs(noise.gamma_opt) >= 1) or np.any(noise.rn < 0):
            raise MeasurementError(f"{path}: noise block out of range (|Gamma_opt| < 1, Rn >= 0)")
    if require_noise and noise is None:
        raise MeasurementError(f"{path}: no noise block (Fmin, Gamma_opt, Rn) after the S-parameters")
    return TwoPort(frequency=frequency, s=s, z0=z0, noise=noise)


def write_twoport(path, frequency, s, z0=50.0, noise=None):
    """Write Touchstone v1 (Hz, S, RI) with the noise block: Fmin dB, |Gamma_opt|, angle, Rn / z0."""
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise MeasurementError(f"{path}: a two-port Touchstone file must end in .s2p")
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = np.asarray(s, dtype=complex).reshape(-1, 2, 2)
    if len(s) != len(frequency):
        raise MeasurementError(f"{len(frequency)} frequencies for {len(s)} S-parameter matrices")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s))):
        raise MeasurementError("every frequency and S-parameter must be finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must increase")

    lines = ["! two-port S-parameters", f"# Hz S RI R {z0:g}"]
    for f, matrix in zip(frequency, s):
        entries = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        lines.append(f"{f:.9e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in entries))

    if noise is not None:
        noise_frequency = np.atleast_1d(np.asarray(noise.frequency, dtype=float))
        columns = [np.broadcast_to(np.asarray(value), noise_frequency.shape)
                   for value in (noise.fmin_db, noise.gamma_opt, noise.rn)]
        if np.any(np.diff(noise_frequency) <= 0):
            raise MeasurementError("noise frequency must increase")

        # Touchstone v1 marks the noise block only by a falling frequency.
        if noise_frequency[0] >= frequency[-1]:
            raise MeasurementError(
                "the noise block must start below the last S-parameter frequency")
        lines.append("! noise: frequency, Fmin (dB), |Gamma_opt|, angle (deg), Rn / z0")
        for f, fmin_db, gamma, rn in zip(noise_frequency, *columns):
            lines.append(f"{f:.9e} {fmin_db:.9e} {abs(gamma):.9e} "
                         f"{np.degrees(np.angle(gamma)):.9e} {rn / z0:.9e}")

    path.write_text("\n".join(lines) + "\n")
