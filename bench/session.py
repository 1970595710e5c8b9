# ==============================================================================
# session.py : one ngspice transient stepped from Python
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import measure, memo  # noqa: E402
from bench.deck import ERROR, BenchError  # noqa: E402

MARK = "session_done"

# In pipe mode a missing vector is only a warning
MISSING = re.compile(r"^Warning from checkvalid.*$|is not available", re.M)


class Session:
    """ngspice in pipe mode on one deck, paused and resumed at chosen times.

    The transient runs to each time asked for and waits there, so sources can
    be altered from what the run has shown so far. Every answer is checked as
    a batch log is, and the whole exchange is kept in NAME.log. A session kept
    under the same key is replayed while each command is the kept one, and
    ngspice is started and brought to the same point at the first that is not.
    """

    def __init__(self, deck, name, body, step, stop):
        self.folder, self.name, self.step, self.stop = deck.folder, name, step, stop
        self.time = 0.0
        path = self.folder / f"{name}.sp"
        text = f"* pitquad {name}\n{deck.header}\n{deck.circuit}\n{body}\n.end\n"
        path.write_text(text)
        self.path, self.environment = path, deck.environment
        self.log = open(self.folder / f"{name}.log", "w")
        self.process, self.sent, self.replay, self.record = None, [], None, None
        self.entry = memo.Entry(memo.key(text, self.folder, deck.environment)).__enter__()
        if self.entry.hit:
            try:
                self.replay = list(self.entry.load()["exchange"])
                memo.note(f"{name}: replayed from the session kept as {self.entry.digest[:12]}")
            except (memo.MemoError, KeyError, TypeError) as error:
                memo.note(f"{name}: {error}; simulated again")
                self.entry.path.unlink(missing_ok=True)
        else:
            self.record = []
        if self.replay is None:
            self.start()
        self.command()

    def start(self):
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder, env=self.environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)

    def command(self, *lines):
        """Send lines and return what ngspice printed for them."""
        if self.replay is not None:
            if self.replay and tuple(self.replay[0][0]) == lines:
                _, text, files = self.replay.pop(0)
                memo.write_outputs(self.folder, files)
                self.log.write(text)
                self.sent.append(lines)
                return text
            memo.note(f"{self.name}: left the kept session after {len(self.sent)} commands; simulated from the start")
            self.replay = None
            self.start()
            for earlier in self.sent:
                self.exchange(earlier)
        text = self.exchange(lines)
        self.sent.append(lines)
        if self.record is not None:
            files = memo.read_outputs(self.folder, memo.outputs("\n".join(lines)))
            if files is None:
                self.record = None
            else:
                self.record.append((lines, text, files))
        return text

    def exchange(self, lines):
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
            self.record = None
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

    def close(self, finished=False):
        """Stop ngspice; a finished recording is kept for later runs of the same deck."""
        if self.process and self.process.poll() is None:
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
        if finished and self.record is not None and not self.entry.hit:
            self.entry.store({"exchange": self.record})
        self.record = None
        self.entry.release()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, *_):
        self.close(finished=kind is None)
