"""Plain ngspice runs for the project's own hand checks, with the kit's typical models."""

import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|could not find", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def models(kit, corner="tt"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    if kit.name != "sky130":
        raise SpiceError(f"no model library is known for kit {kit.name}")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise SpiceError(f"the kit's model library is missing under PDK_ROOT")
    return f".lib {library} {corner}\n"


def run(deck, folder, timeout=300):
    """Run one deck in folder and return what ngspice printed; any error or a missing value is a failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "deck.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s") from None
    text = done.stdout + done.stderr
    (folder / "deck.log").write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        line = next((line for line in text.splitlines() if FAILURE.search(line)), f"exit code {done.returncode}")
        raise SpiceError(f"ngspice failed: {line.strip()}")
    return text


def values(text, names):
    """The printed values of names, as floats; a name that was not printed, or printed twice, is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise SpiceError(f"{match[1]} was printed twice")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found
