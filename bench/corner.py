# ==============================================================================
# corner.py : SKY130 model header for one corner of the limits file
# ==============================================================================

import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pitquad.limits.toml"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=10
"""


def corners():
    with open(LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: entry for entry in table["corner"]}


# ------------------------------------------------------------------------------
# Crossings of the ranges
# ------------------------------------------------------------------------------
# Run by make crossings only, never by sign-off. Each takes its transistors'
# coil_q from the locked corner of the same process.

def crossings():
    locked = corners()
    slow, fast = locked["slow"], locked["fast"]
    return {
        "slow_cold": dict(slow, name="slow_cold", temp=fast["temp"]),
        "fast_hot":  dict(fast, name="fast_hot", vdd=slow["vdd"], temp=slow["temp"]),
        "slow_rc_low":  dict(slow, name="slow_rc_low", res=fast["res"], cap=fast["cap"]),
        "fast_rc_high": dict(fast, name="fast_rc_high", res=slow["res"], cap=slow["cap"]),
    }


def known():
    """Locked corners and crossings by name."""
    return {**corners(), **crossings()}


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SystemExit(f"no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(name):
    """Model cards, temperature and parameters of one corner."""
    corner = known()[name]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise SystemExit(f"no model library at {library}: set PDK_ROOT")
    text = "\n".join(_section(library, corner["process"]))

    # passive corners
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")

    lines = [text, f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"
