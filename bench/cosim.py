# ==============================================================================
# cosim.py : control logic in a deck through d_cosim and Icarus
# ==============================================================================

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.deck import ROOT, BenchError  # noqa: E402

SHELL = ROOT / "bench" / "logic" / "cosim_shell.sv"
TOP = "pitquad_cosim"

# Ports of the shell in order; the nets are the deck's own names
INPUTS = ["ref", "fb", "byp", "ok", "up", "dn"]
OUTPUTS = ["en", "pump_en", "pin", "sel", "stop", "b3", "b2", "b1", "b0", "a2", "a1", "a0", "lor", "locked"]

# The shell's own bench outputs after the logic's: the reference clock and the end of the run
BENCH = ["ref_bench", "finished"]

# Clock to output of a sky130hd flop with its load, and the edge of the
# cell driving each control line
OUTPUT_DELAY = 300e-12
OUTPUT_EDGE = 100e-12
INPUT_DELAY = 1e-12

# The bench reference's pulse that clears the PFD after the feedback edge it follows
CLEAR_DELAY = 1e-9
CLEAR_WIDTH = 1e-9

# A dac_bridge driving an analog net directly stopped the operating point at fast:
# gmin and source stepping failed and the transient's own operating point ran for
# over 10 minutes. Each output drives its net through about a sky130hd cell's
# output resistance instead.
OUTPUT_OHMS = 1e3

# With the regulated VCO references source stepping fails on the whole top level at
# fast under the sign-off's ngspice settings, and the default fallback, a 10 us
# transient at 100 ns steps, ran for over 30 minutes. A 5 ns fallback at 100 ps steps
# found the point in 12 s, and the loss-of-reference run at fast from it matched a run
# from source stepping within 15 ps on every edge. Gmin stepping is left out: after
# the fallback it failed again and sent the loop's deck back to the fallback until
# ngspice gave up.
OPERATING_POINT = "optran 1 0 1 100p 5n 0"


# The RTL's flops switch on their clock edge. REF's toggle would then change
# exactly at the feedback edges that sample it in lock, and the bridges'
# time-step jitter would pick the order. REF enters 300 ps late, as the
# toggle's clock to output would make it.
REF_DELAY = OUTPUT_DELAY

# ngspice only warns on these, and the run goes on with the logic dead
FAILED = re.compile(r"mismatched XSPICE/co-simulator|Unable to open input file|time reversal|"
                    r"Top module has no ports|^\s*(ERROR|FATAL|%Error)", re.M | re.I)


def preset_levels(band, amp):
    """Level of each output, in OUTPUTS order, as the bench's preset leaves it: locked with the codes."""
    if not (0 <= band <= 15 and 0 <= amp <= 7):
        raise BenchError(f"band {band} or amplitude {amp} out of range")
    levels = {"en": 1, "pump_en": 0, "pin": 0, "sel": 0, "stop": 0, "lor": 0, "locked": 1}
    levels.update({f"b{bit}": band >> bit & 1 for bit in range(4)})
    levels.update({f"a{bit}": amp >> bit & 1 for bit in range(3)})
    return [levels[name] for name in OUTPUTS]


@dataclass
class Reference:
    """The shell's reference: edges regular edges after the clear pulse, following the first feedback edge after settle.

    finish (s after SEL) raises FINISHED, and zero never does.
    """
    edges: int
    settle: float
    finish: float = 0.0
    period: float = 1e-8


def reference_parameters(reference):
    """iverilog -P values of the shell's reference, times in ps."""
    if reference is None:
        return {"REF_EDGES": 0}
    if reference.edges < 1 or reference.settle < 0 or reference.finish < 0 or reference.period <= 2 * CLEAR_WIDTH:
        raise BenchError(f"a reference of {reference.edges} edges, {reference.settle:g} s settling, "
                         f"{reference.period:g} s period and {reference.finish:g} s to the end can't be run")
    lead = OUTPUT_DELAY + OUTPUT_EDGE / 2 + INPUT_DELAY
    return {"REF_EDGES": reference.edges, "REF_SETTLE": reference.settle * 1e12, "REF_PERIOD": reference.period * 1e12,
            "REF_LEAD": lead * 1e12, "CLEAR_DELAY": CLEAR_DELAY * 1e12, "CLEAR_WIDTH": CLEAR_WIDTH * 1e12,
            "FINISH_AFTER_SEL": reference.finish * 1e12}


def build(folder, band, amp, preset=True, reference=None):
    """The shell and the RTL compiled by Icarus into folder/logic.vvp; returns (path, output levels at start)."""
    levels = preset_levels(band, amp) if preset else [0] * len(OUTPUTS)
    polarity = "".join(str(level) for level in levels)
    image = Path(folder) / "logic.vvp"
    sources = [SHELL] + sorted((ROOT / "rtl").glob("*.sv"))
    values = {"BAND": band, "AMP": amp, "PRESET": int(preset), "POLARITY": f"14'b{polarity}"}
    values.update(reference_parameters(reference))
    command = ["iverilog", "-g2012", "-s", TOP] + [f"-P{TOP}.{name}={value}" for name, value in values.items()]
    command += ["-o", str(image)]
    done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    (Path(folder) / "logic_build.log").write_text(done.stdout + done.stderr)
    if done.returncode or not image.exists():
        raise BenchError(f"iverilog failed; see {Path(folder) / 'logic_build.log'}")
    return image, levels


def lines(vdd, image, levels, inputs=INPUTS, outputs=OUTPUTS):
    """adc_bridge, d_cosim and dac_bridge lines joining the logic to the deck's nets.

    Digital nets are the analog names with a d_ prefix. An output whose
    level at start is high is inverted on its way out, as the shell sends it
    inverted. Every bridge delay is set, because XSPICE's default is 1 ns.
    """
    if len(inputs) != len(INPUTS) or len(outputs) != len(OUTPUTS) or len(levels) != len(OUTPUTS):
        raise BenchError("the logic has 6 inputs and 14 outputs")
    if any(level not in (0, 1) for level in levels):
        raise BenchError(f"output levels {levels} are not all 0 or 1")
    digital_in = " ".join(f"d_{net}" for net in inputs)
    digital_out = " ".join(("~" if level else "") + f"d_{net}" for net, level in zip(outputs, levels))
    digital_out += " " + " ".join(f"d_{net}" for net in BENCH)
    drives = "\n".join(f"Rlogic_{net} {net}_drive {net} {OUTPUT_OHMS:g}" for net in outputs)
    return f"""
* control logic, Icarus through d_cosim
Alogic_ref [{inputs[0]}] [d_{inputs[0]}] logic_sense_ref
Alogic_in  [{" ".join(inputs[1:])}] [{" ".join(f"d_{net}" for net in inputs[1:])}] logic_sense
Alogic     [{digital_in}] [{digital_out}] logic_rtl
Alogic_out [{" ".join(f"d_{net}" for net in outputs)}] [{" ".join(f"{net}_drive" for net in outputs)}] logic_drive
{drives}
* the shell's reference clock and end of run, for the deck's own source resistor and stop
Alogic_bench [{" ".join(f"d_{net}" for net in BENCH)}] [{" ".join(BENCH)}] logic_drive
.model logic_sense adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay={INPUT_DELAY:g} fall_delay={INPUT_DELAY:g}
.model logic_sense_ref adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay={REF_DELAY:g} fall_delay={REF_DELAY:g}
.model logic_rtl d_cosim simulation="ivlng" sim_args=["{Path(image).resolve()}"] delay={OUTPUT_DELAY:g}
.model logic_drive dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}
"""


def check(log):
    """The log of a deck with the logic; a logic that did not load or run is an error."""
    found = FAILED.search(log)
    if found:
        raise BenchError(f"the logic did not run in the deck: {found[0].strip()}")
    return log
