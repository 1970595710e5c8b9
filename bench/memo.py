# ==============================================================================
# memo.py : ngspice results reused between the benches of a run
# ==============================================================================
"""The model, loop and noise benches run some of the same decks at a corner
(the pump, reset, divider and oscillator runs of the characterisation), and a
planted fault changes one block while the others' decks stay as they were. A
run is kept under build/memo, keyed by what decides its result: the deck's
text with only the subcircuits it instantiates, the start-up file, the content
of every file the deck names, and ngspice itself. A run with the same key
later, in this bench or another, reads the kept log and output files instead
of simulating. A lock on the key makes a second bench wait for the first.
"""

import fcntl
import gzip
import hashlib
import os
import pickle
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = Path(os.environ.get("PITQUAD_MEMO") or ROOT / "build" / "memo")

SUBCIRCUIT = re.compile(r"(?ims)^[ \t]*\.subckt[ \t]+(\S+).*?^[ \t]*\.ends\b[^\n]*")
TOKEN      = re.compile(r"[^\s=(),{}\[\]'\";]+")
OUTPUT     = re.compile(r"(?im)^[ \t]*(?:wrdata|write)[ \t]+(\S+)")
COMMENT    = re.compile(r"(?m)^[ \t]*\*.*\n?|^[ \t]*\n")
INSTALLED  = ("/opt/", "/usr/", "/etc/", "/proc/", "/sys/", "/dev/")


class MemoError(RuntimeError):
    """A kept run that can't be used."""


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------

def used_text(text):
    """The deck without comments and the subcircuits that nothing in it instantiates, the kept ones in name order."""
    text = COMMENT.sub("", text)
    blocks = {}
    for match in SUBCIRCUIT.finditer(text):
        kept = blocks.setdefault(match[1].lower(), [])
        if match[0] not in kept:
            kept.append(match[0])
    rest = re.sub(r"\n\s*\n+", "\n", SUBCIRCUIT.sub("", text))
    wanted, waiting = set(), [rest]
    while waiting:
        for token in TOKEN.findall(waiting.pop()):
            name = token.lower()
            if name in blocks and name not in wanted:
                wanted.add(name)
                waiting.extend(blocks[name])
    return rest + "\n".join(block for name in sorted(wanted) for block in blocks[name])


def outputs(text):
    """The files that the deck's control lines write, as written."""
    return sorted(set(OUTPUT.findall(text)))


def named_files(text, folder):
    """{token: content digest} of the files other than its outputs that the deck names."""
    written = set(outputs(text))
    found = {}
    for token in set(TOKEN.findall(text)) - written:
        if not re.search(r"[A-Za-z]", token) or not re.search(r"[./]", token) or token.startswith(INSTALLED):
            continue
        path = Path(token) if token.startswith("/") else Path(folder) / token
        try:
            if path.is_file():
                found[token] = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError:
            continue
    return found


def simulator():
    """ngspice's path, size and time of change, so that a rebuilt simulator keys anew."""
    path = shutil.which("ngspice")
    if not path:
        raise MemoError("ngspice is not on PATH")
    status = os.stat(path)
    return f"{os.path.realpath(path)} {status.st_size} {status.st_mtime_ns}"


def key(text, folder, environment):
    """The digest of all that decides a run of the deck text in folder."""
    start_up = Path(environment.get("SPICE_USERINIT_DIR") or folder) / ".spiceinit"
    init = start_up.read_text() if start_up.is_file() else ""
    parts = [used_text(text), init, repr(sorted(named_files(text, folder).items())), simulator()]
    joined = "\0".join(parts).replace(str(Path(folder).resolve()), "<folder>").replace(str(ROOT), "<root>")
    return hashlib.sha256(joined.encode()).hexdigest()


# ------------------------------------------------------------------------------
# Store
# ------------------------------------------------------------------------------

class Entry:
    """The kept run of one key, held under its lock while it is made.

    Entered, it waits for any other maker of the key. hit tells whether the
    run is kept; if not, the lock stays held until store or exit, so that a
    second bench waits and then reads the run instead of repeating it.
    """

    def __init__(self, digest):
        self.digest = digest
        self.path = STORE / digest[:2] / f"{digest}.pickle.gz"
        self.lock = None
        self.hit = False

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.lock = open(self.path.with_suffix(".lock"), "w")
        fcntl.flock(self.lock, fcntl.LOCK_EX)
        self.hit = self.path.is_file()
        if self.hit:
            self.release()
        return self

    def load(self):
        try:
            with gzip.open(self.path, "rb") as stream:
                value = pickle.load(stream)
        except (OSError, EOFError, pickle.UnpicklingError, ValueError) as error:
            raise MemoError(f"kept run {self.path} can't be read ({error})") from None
        if not isinstance(value, dict) or value.get("key") != self.digest:
            raise MemoError(f"kept run {self.path} is not the run of its key")
        return value

    def store(self, value):
        value = dict(value, key=self.digest)
        part = self.path.with_name(f"{self.path.name}.{os.getpid()}.part")
        with gzip.open(part, "wb", compresslevel=1) as stream:
            pickle.dump(value, stream)
        os.replace(part, self.path)
        self.release()

    def release(self):
        if self.lock:
            fcntl.flock(self.lock, fcntl.LOCK_UN)
            self.lock.close()
            self.lock = None

    def __exit__(self, *exception):
        self.release()


def read_outputs(folder, names):
    """{name: bytes} of the output files; None if one is missing."""
    found = {}
    for name in names:
        path = Path(folder) / name
        if not path.is_file():
            return None
        found[name] = path.read_bytes()
    return found


def write_outputs(folder, files):
    for name, data in files.items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(data)


def note(text):
    print(f"memo: {text}", file=sys.stderr)
