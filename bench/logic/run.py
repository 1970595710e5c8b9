# ==============================================================================
# run.py : logic bench, Verilator cases and the Icarus reset test
# ==============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
HERE = Path(__file__).resolve().parent

CASES = [
    "lock_97m5", "lock_100m", "lock_102m5",
    "counter_plus_1pct", "counter_minus_1pct", "counter_plus_2pct", "counter_minus_2pct",
    "counter_band_0", "counter_band_15",
    "band_unreachable", "dead_pump", "slow_slip", "missing_edge",
    "lost_in_lock", "lost_in_band", "lost_in_close", "fb_stopped", "no_oscillation",
    "bypass_vco_stopped", "amp_held", "fmon_flag", "fmon_flag_slow", "fmon_selftest", "registers", "reset_reads",
    "reset_mid_run",
]

# Package first, then the blocks and the plant top
MODELS = ["model_params", "vco_model", "ampdet_model", "div_model", "pfd_model", "cp_model", "lpf_model",
          "pitquad_model"]

CASE_LINE = re.compile(r"^case (\S+): (pass|fail)\b\s*(.*)$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)\s*$")


class BenchError(RuntimeError):
    """A simulation that could not be built or started."""


# ------------------------------------------------------------------------------
# Reading the logs
# ------------------------------------------------------------------------------
def case_result(name, log):
    """(passed, what it saw) from one case's log; a case with no verdict line fails."""
    verdicts = [match for match in map(CASE_LINE.match, log.splitlines()) if match and match.group(1) == name]
    if len(verdicts) != 1:
        lines = [line for line in log.splitlines() if line.strip()]
        return False, "no verdict: " + (lines[-1] if lines else "empty log")
    return verdicts[0].group(2) == "pass", verdicts[0].group(3).strip()


def unknown_outputs(log):
    """The count printed by the reset test; a missing or repeated line is an error."""
    counts = [int(match.group(1)) for match in map(UNKNOWN_LINE.match, log.splitlines()) if match]
    if len(counts) != 1:
        raise BenchError("the reset test printed no single unknown_outputs line")
    return counts[0]


def summary(results):
    """Figures of the bench from (name, passed) pairs."""
    names = [name for name, _ in results]
    if len(set(names)) != len(names):
        raise BenchError("a case was run twice")
    return {"cases": len(results), "failures": sum(1 for _, passed in results if not passed)}


# ------------------------------------------------------------------------------
# Verilator cases
# ------------------------------------------------------------------------------
def build_cases(folder):
    sources = [ROOT / "model" / f"{name}.sv" for name in MODELS]
    sources += sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "logic_tb.sv"]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError("missing sources: " + ", ".join(missing))
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-ZERODLY", "--top-module", "logic_tb",
               "--Mdir", str(folder / "obj"), "-o", "../logic_run", "--build-jobs", "1",
               "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1"] + [str(path) for path in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "logic_run").is_file():
        raise BenchError(f"Verilator build failed, see {folder / 'build.log'}")
    return folder / "logic_run"


def run_case(binary, name, params, folder):
    command = [str(binary), f"+case={name}", f"+params={params}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
        log = result.stdout + result.stderr
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or b""
        log = (output.decode() if isinstance(output, bytes) else output) + "\ntime-out after 300 s"
    (folder / f"{name}.log").write_text(log)
    if f"started {name}" not in log:
        raise BenchError(f"case {name} did not start: {log.strip().splitlines()[-1:] or 'no output'}")
    return case_result(name, log)


# ------------------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------------------
def reset_test(folder):
    sources = [HERE / "reset_tb.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("Icarus could not compile the reset test: " + compiled.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "reset.log").write_text(log)
    if result.returncode != 0:
        raise BenchError("the reset test failed to run: " + log.strip())
    return unknown_outputs(log)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def cpu_minutes():
    """CPU time of this bench and the tools it waited for (user plus system, minutes)."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage) / 60


def main():
    parser = argparse.ArgumentParser(description="logic bench: cases closed around the model and the reset test")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_tt.params"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    options = parser.parse_args()

    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(options.params).resolve()
    try:
        if not params.is_file():
            raise BenchError(f"no parameter file {params}")
        print(f"parameters: {params}")

        begin = time.monotonic()
        unknown = reset_test(folder)
        print(f"reset test: {time.monotonic() - begin:.1f} s")

        begin = time.monotonic()
        binary = build_cases(folder)
        print(f"Verilator build: {time.monotonic() - begin:.1f} s")

        results = []
        for name in options.case or CASES:
            begin = time.monotonic()
            passed, seen = run_case(binary, name, params, folder)
            results.append((name, passed))
            print(f"case {name}: {'pass' if passed else 'fail'} ({time.monotonic() - begin:.1f} s)  {seen}", flush=True)
        figures = summary(results)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"cases = {figures['cases']}")
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
