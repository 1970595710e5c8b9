# ==============================================================================
# fit.py : block model parameters from the corner's simulations
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure  # noqa: E402
from bench.deck import ROOT, BenchError  # noqa: E402
from model.design import AMP_BANK, BANDS, CODES, nearest_band  # noqa: E402,F401

FIT_LIMIT = 0.003
SPAN = 0.03


# ------------------------------------------------------------------------------
# Amplitude code and detector
# ------------------------------------------------------------------------------

def ok_threshold(levels):
    """Swing at which OK rises, from (swing, OK level, detector margin) at each tail code.

    The margin is the comparator's input difference at the end of each code,
    positive where AMP's step would see OK, and it grows in step with the
    swing, so the threshold is where the line between the two codes around its
    change of sign crosses zero. With no positive margin at all, the line
    through the top two codes is carried on past code 7.
    """
    if len(levels) != CODES:
        raise BenchError(f"{len(levels)} amplitude codes, expected {CODES}")
    swings = np.array([entry[0] for entry in levels], float)
    margins = np.array([entry[2] for entry in levels], float)
    if not (np.all(np.isfinite(swings)) and np.all(np.isfinite(margins))):
        raise BenchError("a swing or detector margin that is not finite")
    if np.any(np.diff(swings) <= 0):
        raise BenchError("the swing does not grow with the amplitude code")
    positive = margins > 0
    first = int(np.argmax(positive)) if positive.any() else CODES - 1
    if positive.any() and first == 0:
        raise BenchError("the detector margin is positive at code 0, so its threshold is below every swing")
    if positive.any() and not positive[first:].all():
        raise BenchError("the detector margin falls below zero again at a larger code")
    (low, high), (below, above) = swings[first - 1:first + 1], margins[first - 1:first + 1]
    if above <= below:
        raise BenchError("the detector margin does not grow with the swing")
    return float(low - below * (high - low) / (above - below))


# ------------------------------------------------------------------------------
# Oscillator tuning
# ------------------------------------------------------------------------------

def frequency_at(periods, volts, span=SPAN):
    """Frequency of a ramp at volts, from a straight line through the periods within span of it."""
    near = np.abs(periods.volts - volts) <= span
    if near.sum() < 2:
        raise measure.MeasureError(f"fewer than 2 periods within {span * 1e3:.0f} mV of {volts:.3f} V")
    slope, offset = np.polyfit(periods.volts[near], periods.frequency[near], 1)
    return slope * volts + offset


def both_ways_at(pair, volts, span=SPAN):
    """Frequency at volts as the mean of an up and a down ramp of one band.

    The varactor gates lag VCTRL through their 5 kohm, so an up ramp reads the
    frequency of a lower VCTRL and a down ramp that of a higher one, and the
    mean takes most of that drag out.
    """
    if not isinstance(pair, (tuple, list)) or len(pair) != 2 or any(ramp is None for ramp in pair):
        raise BenchError("a band's reading needs an up and a down ramp")
    up, down = pair
    for ramp, sign, name in ((up, 1, "up"), (down, -1, "down")):
        volts_along = np.asarray(ramp.volts, float)
        if volts_along.size < 2 or np.sign(volts_along[-1] - volts_along[0]) != sign:
            raise BenchError(f"the {name} ramp does not run {name}")
    return (frequency_at(up, volts, span) + frequency_at(down, volts, span)) / 2


def tuning_table(at_reference, ramps, grid, reference, volts=None):
    """f(band, VCTRL) from every band at one voltage and three bands ramped both ways over the grid.

    ramps maps each ramped band to its (up, down) ramps. The tank's 1 / f^2 is
    L times the sum of a fixed, a bank and a varactor capacitance. The
    varactors' share of 1 / f^2 is not the same in every band (about 24 %
    more in band 15 than in band 0 at tt), so at each grid point it is a
    straight line in the band's own 1 / f^2 through the lowest and highest
    ramped bands, and the middle one checks it. volts gives the VCTRL at which
    each band was read where that is not the reference, and the ramps carry
    the reading from there. Returns the table (bands by grid points) and the
    worst relative error at the ramped bands.
    """
    grid = np.asarray(grid, float)
    if sorted(at_reference) != list(range(BANDS)):
        raise BenchError(f"bands measured at the reference voltage: {sorted(at_reference)}, expected 0 to {BANDS - 1}")
    if len(ramps) != 3:
        raise BenchError(f"{len(ramps)} ramped bands, expected the lowest, the highest and one between")
    volts = {code: reference for code in range(BANDS)} if volts is None else volts
    if sorted(volts) != list(range(BANDS)):
        raise BenchError(f"VCTRL of the bands' readings: {sorted(volts)}, expected 0 to {BANDS - 1}")
    measured = {code: np.array([both_ways_at(pair, point) for point in grid]) for code, pair in ramps.items()}
    low, _, high = sorted(ramps)
    ends = np.array([at_reference[low], at_reference[high]]) ** -2.0
    table = []
    for code in range(BANDS):
        share = (at_reference[code] ** -2.0 - ends[0]) / (ends[1] - ends[0])
        lower = measured[low] ** -2.0 - both_ways_at(ramps[low], volts[code]) ** -2.0
        upper = measured[high] ** -2.0 - both_ways_at(ramps[high], volts[code]) ** -2.0
        table.append((at_reference[code] ** -2.0 + lower + share * (upper - lower)) ** -0.5)
    table = np.array(table)
    error = max(float(np.max(np.abs(table[code] / measured[code] - 1))) for code in ramps)
    return table, error


def ramped_bands(chosen):
    """The lowest and highest bands and the chosen one, or the middle band when the chosen is an end."""
    return [0, chosen if 0 < chosen < BANDS - 1 else BANDS // 2, BANDS - 1]


def capacitance_table(up, down, grid, capacitance):
    """Capacitance on VCTRL at each grid point from an up and a down ramp."""
    values = np.array([capacitance(up, down, volts) for volts in grid])
    if np.any(values <= 0):
        raise BenchError("the varactors' capacitance is not positive across the grid")
    return values


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

def wire_on_vctrl():
    """Estimated wire load of VCTRL in the top level (F)."""
    for line in (ROOT / "spice" / "pitquad.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() == "cw_vctrl":
            return float(words[3].lower().rstrip("f")) * 1e-15
    raise BenchError("no wire load on VCTRL in the top level")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def parameters(data):
    """Parameter names and values in the order of the parameter file."""
    grid = np.asarray(data["grid"], float)
    found = {"vdd": data["vdd"], "vpin": data["vpin"], "nv": len(grid)}
    found.update({f"vctrl_{k}": volts for k, volts in enumerate(grid)})
    for code in range(BANDS):
        found.update({f"f_{code}_{k}": value for k, value in enumerate(data["tuning"][code])})
    found.update({f"cvar_{k}": value for k, value in enumerate(data["cvar"])})
    found.update({f"swing_{code}": entry[0] for code, entry in enumerate(data["levels"])})
    found.update({f"swing_band_{code}": data["swing_band"][code] / data["swing_band"][AMP_BANK] for code in range(BANDS)})
    found["ok_v"] = ok_threshold(data["levels"])
    found.update({f"iup_{k}": value for k, value in enumerate(data["iup"])})
    found.update({f"idn_{k}": value for k, value in enumerate(data["idn"])})
    found.update({"pin_i": data["pin_i"], "r_ohm": data["r_ohm"], "c1_f": data["c1_f"],
                  "c2_f": data["c2_filter_f"] + data["c_pump_f"] + wire_on_vctrl(),
                  "pfd_reset_s": data["pfd_reset_s"], "div_delay_s": data["div_delay_s"]})
    for name, value in found.items():
        if not np.isfinite(value):
            raise BenchError(f"parameter {name} is not finite")
    return found


def heading(corner, run):
    return [f"block model parameters at corner {corner}",
            f"run {run}",
            "fitted by model/fit.py to the block simulations of that run (bench/characterise.py)"]


def write(path, found, comments):
    lines = [f"# {line}" for line in comments]
    width = max(len(name) for name in found)
    for name, value in found.items():
        text = str(value) if name == "nv" else f"{value:.9g}"
        lines.append(f"{name:<{width}}  {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The parameter file as {name: value}; a line that is not 'name value' is an error."""
    found = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            found[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: not a 'name value' line") from None
        if len(words) != 2:
            raise BenchError(f"{path}:{number}: not a 'name value' line")
    return found


def report(data, found):
    print(f"characterise_s = {data['seconds']:.1f}")
    print(f"tuning_fit_err_pct = {data['fit_error'] * 100:.3f}")
    print(f"amp_code = {data['amp_code']}")
    print(f"swing_bank_v = {data['levels'][data['amp_code']][0]:.4f}")
    print(f"ok_v = {found['ok_v']:.4f}")
    print(f"icp_up_ua = {np.interp(data['vpin'], data['grid'], data['iup']) * 1e6:.2f}")
    print(f"icp_dn_ua = {np.interp(data['vpin'], data['grid'], data['idn']) * 1e6:.2f}")
    print(f"pin_ua = {found['pin_i'] * 1e6:.2f}")
    print(f"r_kohm = {found['r_ohm'] / 1e3:.3f}")
    print(f"c1_pf = {found['c1_f'] * 1e12:.3f}")
    print(f"c2_pf = {found['c2_f'] * 1e12:.4f}")
    print(f"pfd_reset_ps = {found['pfd_reset_s'] * 1e12:.1f}")
    print(f"div_delay_ps = {found['div_delay_s'] * 1e12:.1f}")
