"""Run ngspice on the kit's models at a process, supply and temperature."""

import os
import subprocess
import tomllib
from pathlib import Path

from krespike.measure import MeasureError, check_log

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "krespikeamp.limits.toml"

PROCESS_LIBS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVE_LIBS = {"typ": ("res_typ", "cap_typ"), "bcs": ("res_bcs", "cap_bcs"), "wcs": ("res_wcs", "cap_wcs")}

class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / "models").is_dir():
        raise SpiceError(f"no ngspice models under {kit}")
    return kit


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from error


def locked_corners(path=LIMITS):
    """Corners of the locked limits, by process name (tt, ss, ff)."""
    table = read_toml(path)
    corners = {}
    for corner in table.get("corner", []):
        corners[corner["process"]] = {
            "name": corner["name"],
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "passives": corner.get("res", "typ"),
        }
    if not corners:
        raise SpiceError(f"{path}: no [[corner]] entries")
    return corners


def corner(process, temp=None, vdd=None, passives=None):
    """A locked corner by process name, with temperature, supply or passive corner overridden."""
    corners = locked_corners()
    if process not in corners:
        raise SpiceError(f"unknown process corner '{process}' (have {', '.join(sorted(corners))})")
    chosen = dict(corners[process])
    if temp is not None:
        chosen["temp"] = float(temp)
    if vdd is not None:
        chosen["vdd"] = float(vdd)
    if passives is not None:
        if passives not in PASSIVE_LIBS:
            raise SpiceError(f"unknown passive corner '{passives}' (have {', '.join(sorted(PASSIVE_LIBS))})")
        chosen["passives"] = passives
    return chosen


def project_spice(path=ROOT / "signoff" / "krespikeamp.toml"):
    """The [spice] options and included files of the sign-off configuration, so that own runs solve alike."""
    table = read_toml(path).get("spice", {})
    includes = []
    for name in table.get("include", []):
        if "$PDK_ROOT" in name:
            name = name.replace("$PDK_ROOT", str(kit_root().parent))
        if not Path(name).is_file():
            raise SpiceError(f"{path}: [spice] include {name} is missing")
        includes.append(name)
    return table.get("options", ""), includes


def header(process="tt", vdd=1.2, temp=37.0, passives="typ", mismatch=False, seed=1):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    if process not in PROCESS_LIBS:
        raise SpiceError(f"unknown process '{process}'")
    if passives not in PASSIVE_LIBS:
        raise SpiceError(f"unknown passive corner '{passives}'")
    suffix = "_mismatch" if mismatch else ""
    res, cap = PASSIVE_LIBS[passives]
    lines = [
        f".lib {models}/cornerMOSlv.lib {PROCESS_LIBS[process]}{suffix}",
        f".lib {models}/cornerRES.lib {res}{suffix}",
        f".lib {models}/cornerCAP.lib {cap}{suffix}",
        f".option seed={int(seed)}",
    ]
    options, includes = project_spice()
    if options:
        lines.append(f".option {options}")
    lines += [f'.include "{name}"' for name in includes]
    lines += [
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=1800, init=True):
    """Write deck and .spiceinit into folder, run ngspice in batch mode, return the log.

    Under sign-off, init is False, so that ngspice reads the start-up file that sign-off gives it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init:
        (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{path}: timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {result.returncode}")
    try:
        check_log(log, str(folder / f"{name}.log"))
    except MeasureError as error:
        raise SpiceError(str(error)) from error
    return log


def figures(log):
    """Lines 'name = number' of a log, as a dict of floats."""
    found = {}
    for line in log.splitlines():
        left, sep, right = line.partition("=")
        if not sep:
            continue
        key = left.strip()
        if not key or " " in key:
            continue
        try:
            found[key] = float(right.split()[0])
        except (ValueError, IndexError):
            continue
    return found
