# ==============================================================================
# noise.py : phase noise and jitter budget of the loop
# ==============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.deck import BenchError  # noqa: E402
from model import loop as linear  # noqa: E402

F_LOW = 1e4
F_HIGH = 50e6
POINTS = 400
OUTPUT_DIVIDE = 2

# The specification gives no reference noise. The budget assumes a reference whose
# floor is -150 dBc/Hz at 100 MHz over the whole band, as a good crystal oscillator
# gives, and no close-in rise, since the loop passes that to the output unchanged.
REFERENCE_FLOOR_DBC = -150.0


# ------------------------------------------------------------------------------
# Spectra and jitter
# ------------------------------------------------------------------------------

def offsets(low=F_LOW, high=F_HIGH, points=POINTS):
    """Log-spaced offset frequencies of the integration (Hz)."""
    return np.logspace(np.log10(low), np.log10(high), points)


def checked(frequency, spectrum):
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or frequency.size < 2:
        raise BenchError("a spectrum needs equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(spectrum))):
        raise BenchError("a spectrum with values that are not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("spectrum frequencies must be positive and rise")
    if np.any(spectrum < 0):
        raise BenchError("a negative noise density")
    return frequency, spectrum


def integrate(frequency, spectrum):
    """Integral of a single-sided density over frequency, piecewise linear on log-log axes.

    A density that falls as a power of f between two points is integrated
    exactly, so a coarse grid loses nothing on 1/f and 1/f^2 slopes.
    """
    f, s = checked(frequency, spectrum)
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 == 0 or s2 == 0:
            total += (f2 - f1) * (s1 + s2) / 2
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter(frequency, phase, carrier):
    """rms jitter (s) of a carrier (Hz) from its single-sided phase noise S_phi (rad^2/Hz)."""
    if not carrier > 0:
        raise BenchError(f"carrier of {carrier!r} Hz")
    return np.sqrt(integrate(frequency, phase)) / (2 * np.pi * carrier)


def dbc(phase):
    """L(f) in dBc/Hz from the single-sided S_phi: L = S_phi / 2."""
    return 10 * np.log10(np.asarray(phase, float) / 2)


def divided(phase, ratio=OUTPUT_DIVIDE):
    """Phase noise after a noiseless divider by ratio: 20 log10(ratio) lower."""
    return np.asarray(phase, float) / ratio ** 2


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

@dataclass
class Loop:
    """Linear loop at the lock point: pump current (A), VCO gain (Hz/V), filter, delay (s)."""
    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    delay: float
    reference: float = 100e6
    divide: int = linear.DIVIDE

    def gain(self, frequency):
        return linear.open_loop(2 * np.pi * np.asarray(frequency, float), self.icp, self.kvco,
                                self.r, self.c1, self.c2, self.delay, self.divide)

    def low_pass(self, frequency):
        """|G / (1 + G)|^2, the shaping of reference, pump and filter noise."""
        gain = self.gain(frequency)
        return np.abs(gain / (1 + gain)) ** 2

    def high_pass(self, frequency):
        """|1 / (1 + G)|^2, the shaping of the VCO's own noise."""
        return np.abs(1 / (1 + self.gain(frequency))) ** 2


def checked_loop(loop):
    for name in ("icp", "kvco", "r", "c1", "c2", "reference"):
        value = getattr(loop, name)
        if not np.isfinite(value) or value <= 0:
            raise BenchError(f"loop {name} of {value!r}")
    if not np.isfinite(loop.delay) or loop.delay < 0:
        raise BenchError(f"loop delay of {loop.delay!r} s")
    return loop


# ------------------------------------------------------------------------------
# Sources, as S_phi (rad^2/Hz) at the VCO
# ------------------------------------------------------------------------------

def pump_current(frequency, current, loop):
    """Noise current on VCTRL (A^2/Hz) as VCO phase noise.

    A current i into the filter stands for a phase error of 2 pi i / Icp at
    the PFD, which reaches the VCO times N through the low-pass.
    """
    checked_loop(loop)
    return np.asarray(current, float) * (2 * np.pi * loop.divide / loop.icp) ** 2 * loop.low_pass(frequency)


def pump_average(on, off, width, period):
    """Mean current noise of a pump that is on for width in every period.

    Noise that is white over the on-time is sampled in proportion to the
    on-time. Flicker, which is nearly constant over a pulse, would enter as
    the square of that share, so this over-states the pump's flicker.
    """
    if not 0 < width < period:
        raise BenchError(f"an on-time of {width!r} s in a period of {period!r} s")
    share = width / period
    return share * np.asarray(on, float) + (1 - share) * np.asarray(off, float)


def reference(frequency, loop, floor=REFERENCE_FLOOR_DBC):
    """Reference floor, times N^2 through the low-pass."""
    checked_loop(loop)
    return 2 * 10 ** (floor / 10) * loop.divide ** 2 * loop.low_pass(frequency)


def vco_white(frequency, sensitivity, current):
    """Free-running VCO phase noise from white current noise, after Hajimiri and Lee.

    sensitivity holds Gamma / q_max (rad/C) at phases spread over the cycle
    and current the differential noise current (A^2/Hz) at the same phases.
    With S_phi = 2 L, the paper's L = Gamma_rms^2 i_n^2 / (8 pi^2 f^2 q_max^2)
    reads S_phi = <(Gamma / q_max)^2 i_n^2> / (2 pi f)^2, the mean taken over
    the cycle so that a noise that follows the bias is weighted where it falls.
    """
    sensitivity, current = np.asarray(sensitivity, float), np.asarray(current, float)
    if sensitivity.shape != current.shape or sensitivity.size < 8:
        raise BenchError("an ISF and a noise current at 8 phases or more are needed")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(current))) or np.any(current < 0):
        raise BenchError("an ISF or noise current that is not finite and positive")
    effective = np.mean(sensitivity ** 2 * current)
    return effective / (2 * np.pi * np.asarray(frequency, float)) ** 2


def vco_modulation(frequency, gain, density):
    """Free-running phase noise of a slow input x with density S_x and gain df/dx (Hz per unit).

    The frequency noise gain^2 S_x integrates to S_phi = gain^2 S_x / f^2.
    """
    return gain ** 2 * np.asarray(density, float) / np.asarray(frequency, float) ** 2


def shaped_vco(frequency, free, loop):
    checked_loop(loop)
    return np.asarray(free, float) * loop.high_pass(frequency)


def gate_level(frequency, gain, density, loop):
    """S_phi in closed loop of a varactor gate level with density S_v (V^2/Hz) and its group's gain df/dV (Hz/V).

    The gate levels tune the VCO as VCTRL does, so (gain V_n / f)^2 is left
    to the loop's high-pass like the VCO's own noise.
    """
    if not np.isfinite(gain):
        raise BenchError(f"a gate gain of {gain!r} Hz/V")
    density = np.asarray(density, float)
    if density.shape != np.shape(frequency) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError("a gate level density must be finite, not negative and on the offset grid")
    return shaped_vco(frequency, vco_modulation(frequency, gain, density), loop)


# ------------------------------------------------------------------------------
# Impulse sensitivity from charge kicks
# ------------------------------------------------------------------------------

def line_at(index, times, where):
    slope, intercept = np.polyfit(index, times, 1)
    return slope * where + intercept, slope


def kick_response(edges, kick, before=8, skip=8, after=8):
    """(phase of the kick in the cycle, phase shift in rad) from an oscillator's rising edges.

    Lines through the edges before the kick and through those after the
    amplitude has recovered are both taken to the first edge after the kick.
    A shift that brings the edges earlier is a positive phase shift.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
        raise BenchError("edge times must rise")
    first = int(np.searchsorted(edges, kick))
    if first < before + 1 or first + skip + after > edges.size:
        raise BenchError(f"too few edges around the kick at {kick * 1e9:.3f} ns")
    index = np.arange(edges.size, dtype=float)
    early, period = line_at(index[first - before:first], edges[first - before:first], first)
    late, _ = line_at(index[first + skip:first + skip + after], edges[first + skip:first + skip + after], first)
    phase = (kick - edges[first - 1]) / period
    if not 0 <= phase < 1.0 + 1e-9:
        raise BenchError(f"the kick at {kick * 1e9:.3f} ns falls {phase:.2f} periods after its edge")
    return phase % 1.0, -2 * np.pi * (late - early) / period


def sensitivity(edges, kicks, charge, **fit):
    """(phases, Gamma / q_max in rad/C) of each kick, sorted by phase."""
    if not charge or not np.isfinite(charge):
        raise BenchError(f"a kick of {charge!r} C")
    found = sorted(kick_response(edges, kick, **fit) for kick in kicks)
    if len(found) < 8:
        raise BenchError(f"{len(found)} kicks: at least 8 are needed")
    phases, shifts = np.array(found).T
    return phases, shifts / charge


def periodic(phases, values, where):
    """Values at phases (0 to 1) taken to where by linear interpolation round the cycle."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape or phases.size < 2:
        raise BenchError("phases and values must match")
    order = np.argsort(phases)
    return np.interp(np.asarray(where, float) % 1.0, phases[order], values[order], period=1.0)


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def budget(frequency, sources, carrier):
    """Jitter (s) of each source's S_phi at the VCO and of their sum, at the divide-by-2 output.

    The dividers' phase noise is their input's, N times smaller in rad, so the
    sum is taken at the VCO and then divided; the jitter in seconds is the same.
    """
    if not sources:
        raise BenchError("no noise source")
    output = carrier / OUTPUT_DIVIDE
    shares = {name: jitter(frequency, divided(spectrum), output) for name, spectrum in sources.items()}
    total = jitter(frequency, divided(sum(np.asarray(spectrum, float) for spectrum in sources.values())), output)
    return total, shares
