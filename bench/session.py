# ==============================================================================
# session.py : one ngspice transient stepped from Python
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure  # noqa: E402
from bench.deck import ERROR, BenchError  # noqa: E402

MARK = "session_done"

# In pipe mode a missing vector is only a warning
MISSING = re.compile(r"^Warning from checkvalid.*$|is not available", re.M)


class Session:
    """ngspice in pipe mode on one deck, paused and resumed at chosen times.

    The transient runs to each time asked for and waits there, so sources can
    be altered from what the run has shown so far. Every answer is checked as
    a batch log is, and the whole exchange is kept in NAME.log.
    """

    def __init__(self, deck, name, body, step, stop):
        self.folder, self.name, self.step, self.stop = deck.folder, name, step, stop
        self.time = 0.0
        path = self.folder / f"{name}.sp"
        path.write_text(f"* pitquad {name}\n{deck.header}\n{deck.circuit}\n{body}\n.end\n")
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, env=deck.environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command()

    def command(self, *lines):
        """Send lines and return what ngspice printed for them."""
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {MARK}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise BenchError(f"{self.name}: ngspice has stopped; see {self.folder / self.name}.log") from None
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(answer))
                raise BenchError(f"{self.name}: ngspice has stopped; see {self.folder / self.name}.log")
            if line.strip() == MARK:
                break
            answer.append(line)
        text = "".join(answer)
        self.log.write(text)
        self.log.flush()
        found = ERROR.search(text) or MISSING.search(text)
        if found:
            self.close()
            raise BenchError(f"{self.name}: ngspice failed ({found[0]}); see {self.folder / self.name}.log")
        return text

    def run_to(self, time):
        """Run the transient on to time (s) and pause there."""
        if not self.time < time <= self.stop:
            raise BenchError(f"{self.name}: {time * 1e9:.3f} ns is not between {self.time * 1e9:.3f} ns and the end")
        start = f"tran {self.step:g} {self.stop:.6e} 0 {self.step:g}" if self.time == 0 else "resume"
        text = self.command(f"stop when time = {time:.9e}", start)
        if "condition met" not in text:
            raise BenchError(f"{self.name}: the run did not pause at {time * 1e9:.3f} ns")
        self.time = time

    def alter_pwl(self, source, points):
        """Give source a new PWL of (time, value) points."""
        self.command(f"alter @{source}[pwl] = [ " + " ".join(f"{time:.9e} {value:.9g}" for time, value in points) + " ]")

    def waves(self, label, names, probes):
        """The probes from the start to now as {name: (t, v)}."""
        file = f"{self.name}_{label}.txt"
        self.command(f"wrdata {file} {' '.join(probes)}")
        return measure.read_wrdata(self.folder / file, names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
