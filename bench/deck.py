# ==============================================================================
# deck.py : corner header, netlists and ngspice runs shared by the benches
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import corner, memo  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias", "coil", "capbank", "ampdet", "scl_latch", "div2", "cml2cmos", "tspc_div16", "tspc_dummy", "pfd", "cp",
          "lpf", "clksw", "outbuf"]
PARENTS = ["vco", "pitquad"]
CHILDREN = {"vco": ["coil", "capbank"], "div2": ["scl_latch"]}
BEHAVIOURAL = sorted(path.stem for path in (ROOT / "spice" / "behavioural").glob("*.sp"))
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                   r"^Too (few|many) parameters|Unable to open", re.M)


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


def without_subcircuits(text, names):
    """The netlist with the named subcircuits taken out."""
    keep, skipping = [], False
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            keep.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(keep)


class Deck:
    """The corner's header and the circuit's subcircuits, with chosen blocks behavioural."""

    def __init__(self, folder, behavioural, corner_name):
        self.folder = folder
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or corner.known()[corner_name]["vdd"])
        unknown = set(behavioural) - set(BEHAVIOURAL)
        if unknown:
            raise BenchError(f"no behavioural model of {', '.join(sorted(unknown))}")
        replaced = set(behavioural) | {child for name in behavioural for child in CHILDREN.get(name, [])}
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            leaves = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.header = corner.header(corner_name) + f".include {CELLS}\n"
            leaves = "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in LEAVES if name not in replaced)
        parents = "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in PARENTS if name not in replaced)
        models = "\n".join((ROOT / "spice" / "behavioural" / f"{name}.sp").read_text() for name in behavioural)
        self.circuit = "\n".join([without_subcircuits(leaves, replaced), parents, models])
        self.behavioural = replaced
        self.environment = dict(os.environ)
        if "SIGNOFF_HEADER" not in os.environ:
            (folder / ".spiceinit").write_text(corner.SPICEINIT)
            self.environment["SPICE_USERINIT_DIR"] = str(folder)

    def run(self, name, body):
        """Run one deck, or read its kept run; returns its log text."""
        deck = self.folder / f"{name}.sp"
        text = f"* pitquad {name}\n{self.header}\n{self.circuit}\n{body}\n.end\n"
        deck.write_text(text)
        with memo.Entry(memo.key(text, self.folder, self.environment)) as entry:
            if entry.hit:
                try:
                    kept = entry.load()
                    memo.write_outputs(self.folder, kept["files"])
                    (self.folder / f"{name}.log").write_text(kept["log"])
                    memo.note(f"{name}: read from the run kept as {entry.digest[:12]}")
                    return kept["log"]
                except (memo.MemoError, KeyError, OSError) as error:
                    memo.note(f"{name}: {error}; simulated again")
                    entry.path.unlink(missing_ok=True)
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                  capture_output=True, text=True)
            log = done.stdout + done.stderr
            (self.folder / f"{name}.log").write_text(log)
            if done.returncode or ERROR.search(log):
                found = ERROR.search(log)
                raise BenchError(f"{name}: ngspice failed ({found[0] if found else done.returncode}); see {self.folder / name}.log")
            files = memo.read_outputs(self.folder, memo.outputs(body))
            if files is not None and not entry.hit:
                entry.store({"log": log, "files": files})
        return log


def values(log, names):
    """The named 'name = number' lines of a log; a missing or failed one is an error."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise BenchError(f"no value {name} in the log")
        found[name] = float(match[1])
    return found


def cpu_minutes():
    """CPU time of this process and the simulations it waited for (user plus system, minutes)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
