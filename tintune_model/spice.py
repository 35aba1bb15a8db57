"""ngspice runs of the fit: one deck a folder, one thread a run."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "tintune.osdi"
LIMITS = ROOT / "signoff" / "tintune.limits.toml"
FAILURE = re.compile(r"^(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(limits=LIMITS):
    """The corners of the specification, as the locked limits give them to signoff."""
    try:
        table = tomllib.loads(Path(limits).read_text())["corner"]
        return [Corner(**{key: entry[key] for key in ("name", "process", "vdd", "temp", "res", "cap", "hbt")
                          if key in entry}) for entry in table]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{limits}: no corner table can be read ({error})") from None


def kit_folder():
    """The kit's ngspice folder under PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SpiceError(f"{folder} is missing")
    return folder


def corner_header(corner):
    """The kit's corner libraries, options and temperature for a deck run outside signoff."""
    models = kit_folder() / "models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
             f".lib {models}/cornerMOShv.lib mos_{corner.process}",
             f".lib {models}/cornerRES.lib res_{corner.res}",
             f".lib {models}/cornerCAP.lib cap_{corner.cap}",
             f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
             f".lib {models}/cornerDIO.lib dio_{corner.process}",
             ".option seed=1 method=gear reltol=1e-4",
             f".temp {corner.temp:g}"]
    return "\n".join(lines) + "\n"


def compose(deck, includes=(), parameters=None, model=False):
    """A runnable deck: the body's title, then the includes, parameters and the body itself."""
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    head = [title]
    if model:
        if not OSDI.is_file():
            raise SpiceError(f"{OSDI} is missing: run 'make model' first")
        head += [".control", f"pre_osdi {OSDI}", ".endc"]
    head += [f".include {Path(path).resolve()}" for path in includes]
    for name, value in (parameters or {}).items():
        head.append(f".param {name}={value:.9g}")
    return "\n".join(head + body) + "\n"


def run(folder, deck, raw, includes=(), parameters=None, model=False, environment=None):
    """Run one deck in its own folder and return the raw file that it must write."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(deck, includes, parameters, model)
    (folder / "run.sp").write_text(text)
    raw_path = folder / raw
    raw_path.unlink(missing_ok=True)

    env = dict(os.environ if environment is None else environment)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=env)
    output = (folder / "run.log").read_text(errors="replace")
    failed = [line for line in output.splitlines() if FAILURE.match(line.strip())]
    if done.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit status {done.returncode}"
        raise SpiceError(f"{folder / 'run.sp'}: ngspice failed: {reason} (see {folder / 'run.log'})")
    if not raw_path.is_file() or raw_path.stat().st_size == 0:
        raise SpiceError(f"{folder / 'run.sp'}: ngspice wrote no {raw}")
    return raw_path
