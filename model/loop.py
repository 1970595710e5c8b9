#!/usr/bin/env python3
# ==============================================================================
# loop.py : linear charge-pump loop, bandwidth and phase margin
# ==============================================================================
"""Usage: loop.py PARAMS"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.deck import BenchError  # noqa: E402
from model import fit  # noqa: E402
from model.design import DIVIDE, REFERENCES, WINDOW  # noqa: E402,F401

WINDOW_STEP = 0.01


# ------------------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------------------

def open_loop(omega, icp, kvco, r, c1, c2, delay=0.0, divide=DIVIDE):
    """Open-loop gain at j omega of the type II, third-order loop.

    icp is the pump current (A), kvco the VCO gain (Hz/V) and c2 the whole
    capacitance on VCTRL. delay (s) stands for the PFD's sampling: the pump
    pulses are a zero-order hold, whose phase is that of half a reference
    period of delay, and the dividers' delay adds to it.
    """
    s = 1j * np.asarray(omega, float)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp / (2 * np.pi) * impedance * 2 * np.pi * kvco / s / divide * np.exp(-s * delay)


def margin(icp, kvco, r, c1, c2, delay=0.0, divide=DIVIDE):
    """(crossover frequency in Hz, phase margin in degrees) of the open loop."""
    for name, value in (("pump current", icp), ("VCO gain", kvco), ("R", r), ("C1", c1), ("C2", c2)):
        if not np.isfinite(value) or value <= 0:
            raise BenchError(f"{name} of {value!r} gives no loop")
    if not np.isfinite(delay) or delay < 0:
        raise BenchError(f"delay of {delay!r} s")

    # |G| falls steadily with frequency, so the crossover is bracketed and bisected on a log scale
    low, high = 2 * np.pi * 1.0, 2 * np.pi * 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(open_loop(middle, icp, kvco, r, c1, c2, 0.0, divide)) > 1:
            low = middle
        else:
            high = middle
    omega = np.sqrt(low * high)
    phase = np.degrees(np.angle(open_loop(omega, icp, kvco, r, c1, c2, 0.0, divide))) - np.degrees(omega * delay)
    if phase > 0:
        phase -= 360
    return omega / (2 * np.pi), 180 + phase


# ------------------------------------------------------------------------------
# Plant from the parameter file
# ------------------------------------------------------------------------------

@dataclass
class Plant:
    grid: np.ndarray
    frequency: np.ndarray
    cvar: np.ndarray
    iup: np.ndarray
    idn: np.ndarray
    vpin: float
    r: float
    c1: float
    c2: float
    delay: float

    def at(self, values, volts):
        return float(np.interp(volts, self.grid, values))

    def kvco(self, band, volts):
        return self.at(np.gradient(self.frequency[band], self.grid), volts)

    def pump(self, volts):
        return (self.at(self.iup, volts) + self.at(self.idn, volts)) / 2


def plant(params):
    """The loop's plant from a parameter file's {name: value}; a missing or unusable value fails."""
    def value(name):
        if name not in params:
            raise BenchError(f"parameter {name} is missing")
        if not np.isfinite(params[name]):
            raise BenchError(f"parameter {name} is not finite")
        return params[name]

    count = value("nv")
    if count != int(count) or not 5 <= count <= 16:
        raise BenchError(f"nv of {count} is not a whole number from 5 to 16")
    points = range(int(count))
    grid = np.array([value(f"vctrl_{k}") for k in points])
    if np.any(np.diff(grid) <= 0):
        raise BenchError("the VCTRL grid does not rise")
    if grid[0] > WINDOW[0] or grid[-1] < WINDOW[1]:
        raise BenchError(f"the VCTRL grid {grid[0]:g} to {grid[-1]:g} V does not cover the window")
    frequency = np.array([[value(f"f_{band}_{k}") for k in points] for band in range(fit.BANDS)])
    found = Plant(grid, frequency, np.array([value(f"cvar_{k}") for k in points]),
                  np.array([value(f"iup_{k}") for k in points]), np.array([value(f"idn_{k}") for k in points]),
                  value("vpin"), value("r_ohm"), value("c1_f"), value("c2_f"),
                  value("div_delay_s"))
    for name in ("frequency", "cvar", "iup", "idn"):
        if np.any(getattr(found, name) <= 0):
            raise BenchError(f"{name} is not positive everywhere on the grid")
    return found


# ------------------------------------------------------------------------------
# Lock points and the window
# ------------------------------------------------------------------------------

def lock_point(loop, reference, divide=DIVIDE):
    """(band, VCTRL) where the band chosen at VPIN reaches divide times the reference."""
    target = divide * reference
    band = fit.nearest_band({code: loop.at(loop.frequency[code], loop.vpin) for code in range(fit.BANDS)}, target)
    volts = np.arange(WINDOW[0], WINDOW[1] + WINDOW_STEP / 2, WINDOW_STEP)
    curve = np.interp(volts, loop.grid, loop.frequency[band])

    # the first rising crossing from the bottom of the window, where the gain is positive
    rising = np.nonzero((curve[:-1] <= target) & (curve[1:] > target))[0]
    if not rising.size:
        raise BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz on a rising part of the window")
    k = rising[0]
    return band, float(volts[k] + (target - curve[k]) / (curve[k + 1] - curve[k]) * WINDOW_STEP)


def loop_at(loop, band, volts, reference):
    """(bandwidth in Hz, phase margin in degrees) with the band at VCTRL volts.

    Where the band's frequency falls with VCTRL the feedback turns positive,
    so the margin there is that of the gain's magnitude less 180 degrees.
    """
    delay = 0.5 / reference + loop.delay
    kvco = loop.kvco(band, volts)
    bandwidth, phase = margin(loop.pump(volts), abs(kvco), loop.r, loop.c1, loop.c2 + loop.at(loop.cvar, volts), delay)
    return bandwidth, phase if kvco > 0 else phase - 180


def worst(results):
    """The entry with the least phase margin; results hold (bandwidth, margin, ...) tuples."""
    if not results:
        raise BenchError("no loop to judge")
    return min(results, key=lambda entry: entry[1])


def summary(params, references=REFERENCES):
    """Phase margin and bandwidth at each lock point and the least margin over the window."""
    loop = plant(params)
    points, window = [], []
    for reference in references:
        band, volts = lock_point(loop, reference)
        bandwidth, phase = loop_at(loop, band, volts, reference)
        points.append((bandwidth, phase, reference, band, volts))
        for sitting in np.arange(WINDOW[0], WINDOW[1] + WINDOW_STEP / 2, WINDOW_STEP):
            window.append(loop_at(loop, band, sitting, reference) + (reference, band, sitting))
    central = min(points, key=lambda entry: abs(entry[2] - 100e6))
    return {"points": points, "worst": worst(points), "window": worst(window), "central": central}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    args = parser.parse_args()
    found = summary(fit.read(args.params))
    for bandwidth, phase, reference, band, volts in found["points"]:
        print(f"# {reference / 1e6:.1f} MHz: band {band}, VCTRL {volts:.3f} V, "
              f"bandwidth {bandwidth / 1e6:.3f} MHz, margin {phase:.2f} deg")
    print(f"pm_deg = {found['worst'][1]:.3f}")
    print(f"bw_mhz = {found['central'][0] / 1e6:.4f}")
    print(f"pm_window_deg = {found['window'][1]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
