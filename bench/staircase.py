# ==============================================================================
# staircase.py : AMP's held code from a short tail-code staircase
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure, oscillator  # noqa: E402

# Against 8 ns a code and 6 ps steps (tt, 25 and 125 C), every code's detector
# margin moved by under 6 mV and its swing by under 2 mV, and the held code stayed.
# With the regulated gate references at slow, 125 C the low codes start slower
# (code 2 reaches 0.25 against 0.30 V), but the first positive margin moved by
# 1 mV, the held code stayed at 6 and its swing moved by 1 mV.
DWELL = 6e-9
STEP = 12e-12
START_UP = oscillator.AMP_START_UP


def stop_time(dwell=DWELL, start_up=START_UP, step=STEP):
    """End of a run: the last code's time and two steps, so its window lies inside the record."""
    return start_up + 7 * dwell + 2 * step


def staircase_body(name, vdd, vctrl, temp, common, dwell=DWELL, step=STEP):
    probes = "v(tank) v(xamp.pk) v(xamp.ref)" + (" v(ckp) v(ckn)" if common else "")
    control = "\n".join([oscillator.temperature_line(temp), f"save {probes}",
                         f"tran {step} {stop_time(dwell, START_UP, step):.6e} 0 {step}", f"wrdata {name}.txt {probes}"])
    # A large start-up kick overshoots and latches OK through the detector's hysteresis.
    circuit = oscillator.oscillator_circuit(vdd, vctrl, oscillator.tail_steps(vdd, dwell, START_UP), oscillator.AMP_BANK,
                                            kick=0.02)
    return circuit + f".control\n{control}\n.endc\n"


def staircase(deck, name, temp=None, common=False, dwell=DWELL, step=STEP):
    """(swing, detector margin[, common mode]) of tail codes 0 to 7 at AMP's bank and VPIN.

    As oscillator.amplitude_sweep with margin, on a shorter dwell a code.
    """
    deck.run(name, staircase_body(name, deck.vdd, deck.vdd / 2, temp, common, dwell, step))
    names = ["tank", "peak", "reference"] + (["ckp", "ckn"] if common else [])
    waves = measure.read_wrdata(deck.folder / f"{name}.txt", names)
    t, tank = waves["tank"]
    levels = oscillator.amplitude_levels(t, tank, waves["peak"][1] - waves["reference"][1], dwell, START_UP)
    if common:
        middle = (waves["ckp"][1] + waves["ckn"][1]) / 2
        return [(swing, margin, oscillator.common_mode(t, middle, code, dwell, START_UP))
                for code, (swing, margin) in enumerate(levels)]
    return levels
