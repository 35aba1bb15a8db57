"""ngspice runs of the fit: one deck a folder, one thread a run."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "tintune.osdi"
FAILURE = re.compile(r"^(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


class SpiceError(Exception):
    pass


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
