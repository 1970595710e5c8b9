#!/usr/bin/env python3
# ==============================================================================
# crossings.py : block testbenches at the crossings of the ranges
# ==============================================================================
"""Usage: crossings.py [--out build/crossings] [--doc doc/crossings.rst]
                      [--crossing NAME ...] [--block NAME ...]

Runs each block's shortest design deck on the schematic at every crossing,
judges it against the block's own figures and writes the tables. Exits 1 when
a deck stops or a figure fails.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import corner, measure  # noqa: E402

ROOT = corner.ROOT
BLOCKS = ROOT / "bench" / "blocks"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b.*$|^.*Timestep too small.*$|^.*simulation\(s\) aborted.*$|"
                   r"^.*no such vector.*$", re.M)
RECORD = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+(at|from|targ)=.*)?\s*$")
PROCESSES = 2


class CrossingError(RuntimeError):
    """A deck that stopped or a log without the figure asked of it."""


# ------------------------------------------------------------------------------
# Log records
# ------------------------------------------------------------------------------

def records(log):
    """Every 'name = value' line of a log, in order; a value that isn't a number is an error.

    A measure's own line ('name = value at= time') counts as its value.
    """
    found = []
    for line in log.split("\n"):
        match = RECORD.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingError(f"{match[1]} = {match[2]}: not a number") from None
        if value != value or abs(value) == float("inf"):
            raise CrossingError(f"{match[1]} = {match[2]}: not finite")
        found.append((match[1], value))
    return found


def groups(found, key):
    """The records cut into one dict per occurrence of key, from that record on."""
    cut = []
    for name, value in found:
        if name == key:
            cut.append({})
        if cut:
            cut[-1][name] = value
    if not cut:
        raise CrossingError(f"no {key} in the log")
    return cut


def pick(table, name):
    if name not in table:
        raise CrossingError(f"no {name} in the log")
    return table[name]


def last(found, name):
    values = [value for key, value in found if key == name]
    if not values:
        raise CrossingError(f"no {name} in the log")
    return values[-1]


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def row(block, figure, value, low=None, high=None, unit=""):
    """(block, figure, value, limit text, passed) for value against [low, high]."""
    if low is None and high is None:
        raise CrossingError(f"{figure}: no limit")
    if low is not None and high is not None:
        limit = f"{low:g} to {high:g} {unit}"
    elif low is not None:
        limit = f"at least {low:g} {unit}"
    else:
        limit = f"at most {high:g} {unit}"
    passed = (low is None or value >= low) and (high is None or value <= high)
    return (block, figure, value, limit.strip(), passed)


def worst(values, target):
    """The value farthest from target; ties keep the first."""
    if not values:
        raise CrossingError("no values to compare")
    return max(values, key=lambda value: abs(value - target))


def judge_bias(found, run):
    return [row("bias", "start-up from the supply ramp (ns)", last(found, "startup_powerup_ns"), high=500),
            row("bias", "start-up from EN (ns)", last(found, "startup_enable_ns"), high=500)]


def judge_vco(found, run):
    low = min(last(found, "f_code15_v0p45_ghz"), last(found, "f_code15_v1p35_ghz"))
    high = max(last(found, "f_code0_v0p45_ghz"), last(found, "f_code0_v1p35_ghz"))
    return [row("vco", "lowest frequency, band 15 (GHz)", low, high=3.12),
            row("vco", "highest frequency, band 0 (GHz)", high, low=3.28),
            row("vco", "swing at A = 111, bank 1000 (V peak)", last(found, "bank8_a7_swing_v"), low=0.8)]


def judge_ampdet(found, run):
    on, off = last(found, "on_diff_pk"), last(found, "off_diff_pk")
    # OK sets the calibration target of 0.8 V differential peak
    return [row("ampdet", "OK rises at (V peak)", on, low=0.72, high=0.88),
            row("ampdet", "hysteresis (mV)", 1e3 * (on - off), low=0)]


def judge_div2(found, run):
    runs = groups(found, "run")
    rows = []
    for index in (3, 4, 6, 7):
        if index >= len(runs):
            raise CrossingError(f"div2 run {index} missing from the log")
        entry = runs[index]
        fin, amp = pick(entry, "fin_ghz"), pick(entry, "amp_v")
        rows.append(row("div2", f"ratio at {fin / 1e9:g} GHz, {amp:g} V", pick(entry, "ratio"), low=1.98, high=2.02))
    rows.append(row("div2", "I-to-Q error at 3.2 GHz (deg)", abs(pick(runs[0], "phase_err")), high=3))
    duty = worst([pick(runs[0], name) for name in ("duty_ip", "duty_in", "duty_qp", "duty_qn")], 50)
    rows.append(row("cml2cmos", "duty, worst output (%)", duty, low=47, high=53))
    return rows


def judge_tspc(found, run):
    rows = []
    for entry in groups(found, "fck_ghz"):
        fck = pick(entry, "fck_ghz")
        if fck <= 1.8 + 1e-9:
            ratio = worst([pick(entry, "fb_ratio"), pick(entry, "fb_ratio_ic")], 16)
            rows.append(row("tspc_div16", f"ratio at {fck:g} GHz", ratio, low=15.9, high=16.1))
    if len(rows) != 2:
        raise CrossingError(f"{len(rows)} of the 1.6 and 1.8 GHz runs in the log")
    return rows


def judge_pfd(found, run):
    runs = {pick(entry, "lag_ps"): entry for entry in groups(found, "lag_ps")}
    if 0 not in runs:
        raise CrossingError("no run at zero lag")
    return [row("pfd", "UP and DN overlap at lock (ps)", pick(runs[0], "overlap_ps"), low=0),
            row("pfd", "width gain near lock", last(found, "gain_near_lock"), low=0.9, high=1.25)]


def judge_cp(found, run):
    static = [entry for entry in groups(found, "vctrl_v")]
    if len(static) != 3:
        raise CrossingError(f"{len(static)} static points in the log, expected 3")
    mismatch = worst([pick(entry, "mismatch_pct") for entry in static], 0)
    # VCTRL must be at VPIN when BAND starts, after BIAS and one AMP step (72
    # reference cycles), and within the 50 mV that the window keeps in reserve.
    rows = [row("cp", "UP/DN mismatch, 0.45 to 1.35 V (%)", abs(mismatch), high=5),
            row("cp", "VCTRL minus VPIN, 1 us after PIN (mV)", last(found, "pin_final_error_mv"), low=-50, high=50)]
    if any(name == "pin_settle_95pct_ns" for name, _ in found):
        rows.append(row("cp", "pre-charge to 95 % of VPIN (ns)", last(found, "pin_settle_95pct_ns"), high=720))
    return rows


def judge_clksw(found, run):
    waves = measure.read_wrdata(run / "clksw_wave.txt", ["yip", "yin", "yqp", "yqn", "sel"])
    vdd = run_vdd(run)
    shortest = min(min(measure.shortest_phases(*waves[name], vdd / 2, 2e-9)) for name in ("yip", "yin", "yqp", "yqn"))
    held = max(last(found, "yqp_byp_max"), last(found, "yqn_byp_max"))
    return [row("clksw, outbuf", "shortest phase through both handovers (ps)", 1e12 * shortest, low=270),
            row("clksw, outbuf", "highest Q line in bypass (V)", held, high=0.1 * vdd)]


BENCHES = {
    "bias": ("bias.sp", judge_bias),
    "vco": ("vco_ends.sp", judge_vco),
    "ampdet": ("ampdet.sp", judge_ampdet),
    "div2": ("div2.sp", judge_div2),
    "tspc_div16": ("tspc_div16.sp", judge_tspc),
    "pfd": ("pfd.sp", judge_pfd),
    "cp": ("cp.sp", judge_cp),
    "clksw": ("clksw.sp", judge_clksw),
}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_vdd(run):
    return float((run / "vdd").read_text())


def simulate(block, name, out):
    """One deck at one crossing: (rows, wall s, CPU s)."""
    deck, judge = BENCHES[block]
    run = out / name / block
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(corner.SPICEINIT)
    (run / "vdd").write_text(str(corner.known()[name]["vdd"]))
    lines = (BLOCKS / deck).read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    (run / "run.sp").write_text(f"{lines[0]}\n{corner.header(name)}{body}\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run))
    start = time.monotonic()
    with open(run / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, env=environment,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall, cpu = time.monotonic() - start, usage.ru_utime + usage.ru_stime

    log = (run / "run.log").read_text()
    stopped = ERROR.search(log)
    # A deck that stops fails, and whatever it printed before is still judged.
    rows = []
    if process.returncode or stopped:
        reason = stopped[0].strip() if stopped else f"exit status {process.returncode}"
        rows.append((block, "deck", None, f"ngspice stopped: {reason}"[:120], False))
    try:
        rows += judge(records(log), run)
    except (CrossingError, measure.MeasureError) as error:
        if not rows:
            rows.append((block, "deck", None, str(error)[:120], False))
    return rows, wall, cpu


# ------------------------------------------------------------------------------
# Start of the ten-cycle deck
# ------------------------------------------------------------------------------
# The loop bench's deck of the whole top level with the logic in d_cosim, preset
# to the AMP band and a high tail code, from its operating point through the
# tank's start. It has no design testbench of its own, so it is built here as
# the loop bench builds it.
START_BAND = 8
START_AMP = 6
START_STOP = 20e-9
START_READ = 5e-9
START_SWING = 0.4


def start_swing(t, plus, minus, begin):
    """Half the peak-to-peak differential tank voltage from begin on (V)."""
    t, plus = measure._checked(t, plus)
    _, minus = measure._checked(t, minus)
    later = t >= begin
    if later.sum() < 10:
        raise CrossingError(f"the run ends before {begin * 1e9:.0f} ns")
    tank = plus[later] - minus[later]
    return float((tank.max() - tank.min()) / 2)


def top_start(name, out):
    """The ten-cycle deck at one crossing: (rows, wall s, CPU s)."""
    from bench import cosim, deck, loop

    run = out / name / "top"
    run.mkdir(parents=True, exist_ok=True)
    top = deck.Deck(run, [], name)
    logic = cosim.build(run, START_BAND, START_AMP)
    body = loop.loop_body(top.vdd, logic, top.vdd / 2, 3.6e9, START_STOP, "v(xtop.ckp) v(xtop.ckn)")
    control = (f".control\nset xtrtol={loop.XTRTOL}\n{cosim.OPERATING_POINT}\nrun\n"
               "wrdata start.txt v(xtop.ckp) v(xtop.ckn)\n.endc\n")
    (run / "start.sp").write_text(f"* pitquad ten-cycle deck start\n{top.header}\n{top.circuit}\n{body}\n{control}.end\n")

    start = time.monotonic()
    with open(run / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "start.sp"], cwd=run, env=top.environment,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall, cpu = time.monotonic() - start, usage.ru_utime + usage.ru_stime

    log = (run / "run.log").read_text()
    stopped = ERROR.search(log) or cosim.FAILED.search(log)
    if process.returncode or stopped or not (run / "start.txt").exists():
        reason = stopped[0].strip() if stopped else f"exit status {process.returncode}"
        return [("top", "ten-cycle deck: operating point and start", None, f"ngspice stopped: {reason}"[:120], False)], wall, cpu
    waves = measure.read_wrdata(run / "start.txt", ["ckp", "ckn"])
    swing = start_swing(*waves["ckp"], waves["ckn"][1], START_STOP - START_READ)
    return [row("top", "ten-cycle deck: tank swing 15 to 20 ns (V)", swing, low=START_SWING)], wall, cpu


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def revision():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    commit, date = git("log", "-1", "--format=%h %cs").split()
    dirty = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    return f"commit {commit} (committed {date}){dirty}"


def rst_table(intro, header, body):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def write_doc(path, results, times, ran, date, jobs=PROCESSES):
    locked = corner.known()
    crossings = sorted({name for name, _ in results}, key=list(locked).index)
    text = [f".. Generated by bench/crossings.py (make crossings) on {date} from {ran}.",
            ".. Edit the generator, not this file.", "",
            "Crossings of the ranges", "=======================", "",
            "Each block's shortest design testbench is run once on the schematic at the crossings that",
            "the supply, temperature and process ranges allow beyond the three sign-off corners. These",
            "runs are not part of sign-off or CI.", "",
            "1. Crossings", "------------", "",
            "A passive crossing keeps the supply and temperature of the sign-off corner of its process,",
            "and every crossing takes its coil Q from that corner. The following table defines them.", ""]
    text += rst_table("", ["Crossing", "Process", "VDD (V)", "Temperature (°C)", "Res and cap", "Coil Q"],
                      [[name, locked[name]["process"], f"{locked[name]['vdd']:g}", f"{locked[name]['temp']:g}",
                        locked[name].get("res", "typ"), f"{locked[name]['params']['coil_q']:g}"]
                       for name in crossings])[2:]
    text += ["Each figure is judged against the block's own design figure. The amplitude detector's",
             "threshold is the calibration target of 0.8 V differential peak, held here to within 10 %.",
             "The pre-charge must bring VCTRL to VPIN within the 72 reference cycles of BIAS and the",
             "first AMP step, and to within the 50 mV that the control window keeps in reserve. The",
             "filter has no testbench of its own and is simulated inside the pump's and the PFD's.",
             "The loop bench's ten-cycle deck of the whole top level, with the logic in d_cosim, is",
             "started at each crossing from its operating point (band 1000, tail code 110, VCTRL at",
             "VPIN) and must find that point and carry a tank swing of 0.4 V or more 15 to 20 ns in.", ""]
    for number, name in enumerate(crossings, 2):
        title = f"{number}. {name}"
        text += [title, "-" * len(title), ""]
        body = []
        for block in [*BENCHES, "top"]:
            for entry in results.get((name, block), []):
                value = "stopped" if entry[2] is None else f"{entry[2]:.4g}"
                body.append([entry[0], entry[1], value, entry[3], "pass" if entry[4] else "FAIL"])
        text += rst_table(f"The following table gives the figures at {name}.",
                          ["Block", "Figure", "Value", "Limit", "Result"], body)
    title = f"{len(crossings) + 2}. Run times"
    text += [title, "-" * len(title), ""]
    text += rst_table("The following table gives the wall and CPU time of each testbench in seconds, with "
                      f"one ngspice thread each and {jobs} testbenches side by side.",
                      ["Testbench"] + crossings,
                      [[BENCHES[block][0] if block in BENCHES else "ten-cycle deck"] +
                       [f"{times[(name, block)][0]:.0f} / {times[(name, block)][1]:.0f}"
                        if (name, block) in times else "" for name in crossings]
                       for block in [*BENCHES, "top"] if any((name, block) in times for name in crossings)])
    Path(path).write_text("\n".join(text).rstrip("\n") + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--doc", default=None)
    parser.add_argument("--crossing", nargs="*", default=list(corner.crossings()), choices=sorted(corner.known()))
    parser.add_argument("--block", nargs="*", default=list(BENCHES), choices=list(BENCHES))
    parser.add_argument("--no-top", dest="top", action="store_false", help="leave out the ten-cycle deck's start")
    parser.add_argument("--jobs", type=int, default=PROCESSES, help="testbenches side by side, one ngspice thread each")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    ran = revision()

    jobs = [(block, name) for name in args.crossing for block in args.block]
    results, times = {}, {}
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {job: pool.submit(simulate, job[0], job[1], out) for job in jobs}
        if args.top:
            futures.update({("top", name): pool.submit(top_start, name, out) for name in args.crossing})
        for (block, name), future in futures.items():
            rows, wall, cpu = future.result()
            results[(name, block)], times[(name, block)] = rows, (wall, cpu)
            for entry in rows:
                value = "stopped" if entry[2] is None else f"{entry[2]:.4g}"
                print(f"{name:13} {entry[0]:14} {entry[1]:45} {value:>9}  {entry[3]:24} {'pass' if entry[4] else 'FAIL'}")
            print(f"{name:13} {block:14} wall {wall:.0f} s, CPU {cpu:.0f} s", flush=True)

    if args.doc:
        write_doc(args.doc, results, times, ran, datetime.datetime.now(datetime.timezone.utc).date().isoformat(), args.jobs)
    failed = [key for key, rows in results.items() if not all(entry[4] for entry in rows)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
