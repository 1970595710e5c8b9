# ==============================================================================
# test_model_sv.py : known answers for the SystemVerilog block models
# ==============================================================================

import math
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

VPIN = 0.9
GRID = [0.3, 0.6, 0.9, 1.2, 1.5]
KVCO = 220e6
F_TARGET = 3.2e9
BAND_STEP = 34e6
C1 = 30e-12
C2 = 0.6e-12
R = 12e3
PUMP = 200e-6
PFD_RESET = 330e-12
DIV_DELAY = 300e-12
REF_HZ = 1e8


def band_frequency(band, volts):
    return F_TARGET + (7 - band) * BAND_STEP + KVCO * (volts - VPIN)


def parameters(**changes):
    """A linear plant whose answers are known in closed form; a value of None drops the line."""
    table = {"vdd": 1.8, "vpin": VPIN, "nv": len(GRID)}
    for k, volts in enumerate(GRID):
        table[f"vctrl_{k}"] = volts
        table[f"cvar_{k}"] = 0.4e-12
        table[f"iup_{k}"] = PUMP
        table[f"idn_{k}"] = PUMP
        for band in range(16):
            table[f"f_{band}_{k}"] = band_frequency(band, volts)
    for code in range(8):
        table[f"swing_{code}"] = 0.3 + 0.1 * code
    for band in range(16):
        table[f"swing_band_{band}"] = 1.0
    table.update({"ok_v": 0.75, "pin_i": 50e-6, "r_ohm": R, "c1_f": C1, "c2_f": 0.2e-12,
                  "pfd_reset_s": PFD_RESET, "div_delay_s": DIV_DELAY})
    table.update(changes)
    lines = ["# linear plant for the model tests"]
    lines += [f"{name} {value!r}" for name, value in table.items() if value is not None]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    build = subprocess.run([str(ROOT / "model" / "build.sh"), str(folder)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    return folder / "model_run"


def run(model_run, folder, mode, text=None, **plusargs):
    params = folder / "plant.params"
    params.write_text(parameters() if text is None else text)
    out = folder / f"{mode}.txt"
    arguments = {"params": params, "mode": mode, "ref_hz": REF_HZ, "out": out, **plusargs}
    result = subprocess.run([str(model_run)] + [f"+{name}={value}" for name, value in arguments.items()],
                            capture_output=True, text=True, timeout=300)
    return result, out


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values


# ------------------------------------------------------------------------------
# Oscillator and divider
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("band, point", [(7, 2), (8, 3), (6, 1)])
def test_feedback_is_table_frequency_over_32(model_run, tmp_path, band, point):
    """With the pump dead the FB period is exactly 32 periods of the tabulated frequency."""
    result, out = run(model_run, tmp_path, "step", band=band, vctrl=GRID[point], pump_dead=1, cycles=40)
    assert result.returncode == 0, result.stdout + result.stderr
    times, errors = np.loadtxt(out, unpack=True)
    period = 32 / band_frequency(band, GRID[point])
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    assert slope == pytest.approx(period - 1 / REF_HZ, abs=1e-16)
    assert errors[0] == pytest.approx(500e-12, abs=1e-16)
    assert np.diff(times) == pytest.approx(1 / REF_HZ, abs=1e-16)


def test_swing_below_start_stops_oscillator(model_run, tmp_path):
    text = parameters(swing_4=0.0)
    result, _ = run(model_run, tmp_path, "step", text, band=7, vctrl=VPIN)
    assert result.returncode != 0
    assert "does not run" in result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Pump and filter against the two-pole RC solution
# ------------------------------------------------------------------------------

def filter_deviation_integral(start, width, t):
    """Integral of VCTRL's deviation up to t for a pump pulse of PUMP amps from start, width long."""
    total = C1 + C2
    tau = R * C1 * C2 / total
    settled = PUMP * tau / C2
    on = min(max(t - start, 0.0), width)
    after = max(t - start - width, 0.0)
    across = settled * (1 - math.exp(-on / tau))
    value = PUMP * on ** 2 / (2 * total) + C1 / total * settled * (on - tau * (1 - math.exp(-on / tau)))
    return value + PUMP * on * after / total + C1 / total * across * tau * (1 - math.exp(-after / tau))


def crossing(phase, target, low, high):
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if phase(middle) < target else (low, middle)
    return 0.5 * (low + high)


def expected_first_errors():
    """First two phase errors of a 500 ps step, from the closed-form filter and a linear VCO.

    The pump currents are equal, so only UP alone moves charge: from each reference edge
    to the FB edge that follows it.
    """
    start = 1e-12
    f0 = band_frequency(7, VPIN)
    ref0 = start + 16 / f0 + DIV_DELAY - 500e-12
    pulses = []

    def phase(t, extra=None):
        value = f0 * (t - start)
        for pulse_start, width in pulses + ([extra] if extra else []):
            value += KVCO * filter_deviation_integral(pulse_start, width, t)
        return value

    errors = []
    for cycle, target in enumerate((16, 48)):
        ref = ref0 + cycle / REF_HZ
        open_pulse = (ref, math.inf)
        cross = crossing(lambda t: phase(t, open_pulse), target, ref - 5e-9, ref + 5e-9)
        edge = cross + DIV_DELAY
        pulses.append((ref, edge - ref))
        errors.append(edge - ref)
    return errors


def test_filter_step_response_matches_rc_solution(model_run, tmp_path):
    result, out = run(model_run, tmp_path, "step", band=7, vctrl=VPIN, cycles=40)
    assert result.returncode == 0, result.stdout + result.stderr
    _, errors = np.loadtxt(out, unpack=True)
    first, second = expected_first_errors()
    assert 55e-12 < first - second < 70e-12
    assert errors[0] == pytest.approx(first, abs=0.02e-12)
    assert errors[1] == pytest.approx(second, abs=0.05e-12)


def test_step_settles_towards_zero(model_run, tmp_path):
    result, out = run(model_run, tmp_path, "step", band=7, vctrl=VPIN, cycles=300)
    assert result.returncode == 0, result.stdout + result.stderr
    _, errors = np.loadtxt(out, unpack=True)
    assert errors.size == 300
    assert abs(errors[-20:]).max() < 1e-12
    assert figures(result.stdout)["settle_ns"] < 2000


@pytest.mark.parametrize("up, down", [(220e-6, 200e-6), (200e-6, 220e-6)])
def test_static_error_from_pump_mismatch_and_reset_width(model_run, tmp_path, up, down):
    """Charge balance over the PFD's reset pulse: the stronger side's pulse is shortened."""
    changes = {f"iup_{k}": up for k in range(len(GRID))} | {f"idn_{k}": down for k in range(len(GRID))}
    result, out = run(model_run, tmp_path, "step", parameters(**changes), band=7, vctrl=VPIN, cycles=400)
    assert result.returncode == 0, result.stdout + result.stderr
    _, errors = np.loadtxt(out, unpack=True)
    expected = PFD_RESET * (down - up) / min(up, down)
    assert errors[-20:].mean() == pytest.approx(expected, abs=0.05e-12)


# ------------------------------------------------------------------------------
# Fitted range and run failures
# ------------------------------------------------------------------------------

def test_vctrl_outside_grid_stops_run(model_run, tmp_path):
    result, _ = run(model_run, tmp_path, "step", band=7, vctrl=0.25)
    assert result.returncode != 0
    assert "outside the fitted grid" in result.stdout + result.stderr


def far_bank(offset):
    """Every band moved by offset, so the search finds no code for 100 MHz."""
    return parameters(**{f"f_{band}_{k}": band_frequency(band, volts) + offset
                         for band in range(16) for k, volts in enumerate(GRID)})


@pytest.mark.parametrize("offset", [1.5e9, -1.5e9])
def test_unreachable_bank_reports_lock_at_bound(model_run, tmp_path, offset):
    result, _ = run(model_run, tmp_path, "lock", far_bank(offset))
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["locked_in_bound"] == 0
    assert 39.9 < values["lock_us"] < 41


def test_unreachable_bank_fails_self_test(model_run, tmp_path):
    result, _ = run(model_run, tmp_path, "fmon", far_bank(1.5e9))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["fmon_errors"] == 1


def test_lock_within_bound_is_marked(model_run, tmp_path):
    result, _ = run(model_run, tmp_path, "lock")
    values = figures(result.stdout)
    assert values["locked_in_bound"] == 1
    assert values["off_grid_us"] == -1


def test_missing_parameter_fails(model_run, tmp_path):
    result, _ = run(model_run, tmp_path, "step", parameters(idn_3=None), band=7, vctrl=VPIN)
    assert result.returncode != 0
    assert "holds no idn_3" in result.stdout + result.stderr


def test_garbled_parameter_line_fails(model_run, tmp_path):
    text = parameters().replace("r_ohm 12000.0", "r_ohm 12000.0 ohm")
    result, _ = run(model_run, tmp_path, "step", text, band=7, vctrl=VPIN)
    assert result.returncode != 0


def test_missing_params_plusarg_fails(model_run, tmp_path):
    result = subprocess.run([str(model_run), "+mode=lock", "+ref_hz=1e8", f"+out={tmp_path / 'x.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


def test_lock_timeout_counts_reference_cycles(model_run, tmp_path):
    result, _ = run(model_run, tmp_path, "lock", max_cycles=300)
    assert result.returncode != 0
    assert "timed out after 300 reference cycles" in result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Closed loop with the control logic
# ------------------------------------------------------------------------------

def test_lock_from_reset(model_run, tmp_path):
    result, out = run(model_run, tmp_path, "lock")
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert 1 < values["lock_us"] < 20
    assert values["band_code"] == 7
    # first OK at A = 5 (0.8 V over 0.75 V), held one step above
    assert values["amp_code"] == 6
    assert abs(np.loadtxt(out, usecols=1)[-50:]).max() < 100


def test_self_test_passes_in_lock(model_run, tmp_path):
    result, _ = run(model_run, tmp_path, "fmon")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["fmon_errors"] == 0
