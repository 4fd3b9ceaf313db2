"""Plain ngspice runs for the project's own hand checks, with the kit's typical models."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|could not find", re.I | re.M)


class SpiceError(RuntimeError):
    pass


SG13G2_LIBRARIES = {"tt": ("mos_tt", "res_typ", "cap_typ"), "tt_mm": ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch")}
SG13G2_OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


def _kit_root(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = Path(root, {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}.get(kit.name, kit.name))
    if kit.name not in ("sky130", "sg13g2") or not folder.is_dir():
        raise SpiceError(f"no model library is known for kit {kit.name} under PDK_ROOT")
    return folder


def models(kit, corner="tt"):
    """The deck lines that load the kit's models at a corner (tt, or tt_mm with mismatch)."""
    root = _kit_root(kit)
    if kit.name == "sky130":
        library = root / "libs.tech/combined/sky130.lib.spice"
        if not library.is_file():
            raise SpiceError("the kit's model library is missing under PDK_ROOT")
        return f".lib {library} {corner}\n"
    if corner not in SG13G2_LIBRARIES:
        raise SpiceError(f"no corner {corner!r} is set up for kit {kit.name}")
    folder = root / "libs.tech/ngspice/models"
    mos, res, cap = SG13G2_LIBRARIES[corner]
    lines = [f".lib {folder / 'cornerMOSlv.lib'} {mos}", f".lib {folder / 'cornerMOShv.lib'} {mos}",
             f".lib {folder / 'cornerRES.lib'} {res}", f".lib {folder / 'cornerCAP.lib'} {cap}"]
    return "\n".join(lines) + "\n"


def spiceinit(kit=None):
    """ngspice start-up lines; SG13G2's transistors and resistors are compiled models that must be loaded first. The
    project's root is on the source path, as in signoff's runs, so that a bench can source a file of its own."""
    text = SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
    if kit is None or kit.name == "sky130":
        text += "set ngbehavior=hsa\n"
    elif kit.name == "sg13g2":
        folder = _kit_root(kit) / "libs.tech/ngspice/osdi"
        text += "".join(f"osdi '{folder / name}.osdi'\n" for name in SG13G2_OSDI)
    return text


def run(deck, folder, timeout=300, kit=None):
    """Run one deck in folder and return what ngspice printed; any error or a missing value is a failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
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
