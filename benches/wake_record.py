"""Wake of the drawn macro against the power-down hold, outside CI (make wake-record)."""

import argparse
import contextlib
import io
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tintune_measure.__main__ import main as measure, spice_number  # noqa: E402

CONFIG = "signoff/tintune_macro.toml"
RUN_INPUTS = ("design", "layout", "benches", "signoff", "tintune_measure", "Makefile")
INPUTS = (("low", "0.05 V"), ("mid", "0.6 V"), ("top", "VDD − 0.15 V"))
TIMING = ["--after", "299n", "269n", "269n", "--ref-from", "90n", "80n", "80n", "--ref-to", "185n", "120n", "120n"]
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


# A hold is "10u", or "10u@50p" for a run at a larger largest step. At 12.5 ps a stopped microsecond
# costs about 150 s, and signoff sim stops a run after 30 minutes.
def parts(hold):
    time, _, step = hold.partition("@")
    return time, step


def spoken(hold):
    time, step = parts(hold)
    value = spice_number(time)
    text = f"{value * 1e9:g} ns" if value < 1e-6 else f"{value * 1e6:g} µs"
    return f"{text} at a {spice_number(step) * 1e12:g} ps step" if step else text


def work_name(hold):
    time, step = parts(hold)
    return f"hold_{time}_step_{step}" if step else f"hold_{time}"


def folder_name(corner, hold):
    time, step = parts(hold)
    return f"{corner}_hold_{time}_maxstep_{step}_top_1.0" if step else f"{corner}_hold_{time}_top_1.0"


def simulate(work, corners, holds, jobs):
    # one call a hold, so that a long hold never holds up the short ones' results
    for hold in holds:
        time, step = parts(hold)
        out = work / work_name(hold)
        out.mkdir(parents=True, exist_ok=True)
        (work / f"{work_name(hold)}.commit").write_text(commit() + "\n")
        larger = ["--at", f"maxstep={step}"] if step else []
        command = ["signoff", "sim", CONFIG, "pulse", "--corner", ",".join(corners), "--at", f"hold={time}", *larger,
                   "--at", "top=1", "-j", str(jobs), "--out", str(out)]
        print(" ".join(command), flush=True)
        # signoff exits non-zero when a row is missed, and the record still wants those figures
        subprocess.run(command, cwd=ROOT, check=False)


def run_folder(work, corner, hold):
    return work / work_name(hold) / "spec" / "pulse" / folder_name(corner, hold)


def read_run(work, corner, hold, vdd):
    folder = run_folder(work, corner, hold)
    log = (folder / "run.log").read_text()
    seconds = [float(value) for value in ANALYSIS.findall(log)]
    if len(seconds) != len(INPUTS):
        raise SystemExit(f"{folder}: {len(seconds)} analyses ended, not {len(INPUTS)}")

    arguments = ["pulse", "--dir", str(folder), "--vdd", str(vdd), "--inputs", *[label for label, _ in INPUTS],
                 *TIMING]
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        code = measure(arguments)
    if code != 0:
        raise SystemExit(f"{folder}: the measurement failed")
    figures = {}
    for line in printed.getvalue().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, dict(zip([label for label, _ in INPUTS], seconds))


def corner_supply(work, corner, hold):
    header = (run_folder(work, corner, hold) / "run.sp").read_text()
    match = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    if not match:
        raise SystemExit(f"{corner}: no supply in the run's deck")
    return spice_number(match.group(1))


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True, capture_output=True,
                          text=True).stdout.strip()
    # only the files that a run reads, so that a document edited meanwhile does not mark the run
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *RUN_INPUTS],
                             cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if changed else "")


def write(work, corners, holds, record):
    rows, worst = [], []
    for corner in corners:
        vdd = corner_supply(work, corner, holds[0])
        runs = {hold: read_run(work, corner, hold, vdd) for hold in holds}
        for label, level in INPUTS:
            for hold in holds:
                figures, seconds = runs[hold]
                rows.append(f"| {corner} | {level} | {spoken(hold)} | {figures[f'{label}_hold_ns']:.2f} | "
                            f"{figures[f'{label}_first_edge_ns']:.1f} | {figures[f'{label}_peak']:.3f} "
                            f"({figures[f'{label}_peak_cycle']:.0f}) | {figures[f'{label}_settle_ns']:.1f} | "
                            f"{figures[f'{label}_phase_cycles']:+.2f} | {seconds[label]:.0f} |".replace("-", "−"))

        # worst over the three inputs, for the datasheet's bound against the hold
        for hold in holds:
            figures, _ = runs[hold]
            fastest = max(figures[f"{label}_peak"] * figures[f"{label}_f_mhz"] for label, _ in INPUTS)
            ratio = max(figures[f"{label}_peak"] for label, _ in INPUTS)
            wake = max(figures[f"{label}_settle_ns"] for label, _ in INPUTS)
            phase = max((figures[f"{label}_phase_cycles"] for label, _ in INPUTS), key=abs)
            worst.append(f"| {corner} | {spoken(hold)} | {fastest:.0f} | {ratio:.3f} | {wake:.1f} | {phase:+.2f} |".replace("-", "−"))

    made = [f"| {spoken(hold)} | {(work / f'{work_name(hold)}.commit').read_text().strip()} |" for hold in holds]

    text = f"""# Wake record

The drawn macro (cell `tintune`, extracted with capacitance only) leaves power-down after a hold of
{spoken(holds[0])} to {spoken(holds[-1])}. Every run is released at 20 ns, runs to a reference window, enters power-down from the
running ring at a fixed time (185 ns at 0.05 V, 120 ns above) and is released a hold later, so only
the stopped stretch grows with the hold. The figures are those of the wake bench, judged against the
clock of the same run before the entry. The hold is measured at the `pd` pin, after the kit buffer
that drives it. The CPU time is ngspice's analysis time of that input's transient. A hold marked with
a step runs at that largest step (`--at maxstep=...`) instead of the bench's 12.5 ps, because a stopped
microsecond costs about 150 s at 12.5 ps and `signoff sim` stops a run after 30 minutes. The reference
and the wake are then read at the same step, and the 1 µs hold runs at both steps to show what the
larger step moves.

Made by `benches/wake_record.py` (the `make wake-record` target) from `signoff sim {CONFIG} pulse --corner C --at hold=H --at top=1`
(bench `benches/pulse.sp`) at ff_hot and ss_cold, on these commits:

| hold | commit |
| --- | --- |
""" + "\n".join(made) + """

The worst of the three inputs at each hold:

| corner | hold | fastest clock (MHz) | fastest cycle over final | wake to 1 % (ns) | phase at the end (cycles) |
| --- | --- | --- | --- | --- | --- |
""" + "\n".join(worst) + """

Every input at each hold:

| corner | VIN | hold | hold at pd (ns) | first edge (ns) | fastest cycle over final (cycle) | wake to 1 % (ns) | phase at the end (cycles) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
""" + "\n".join(rows) + "\n"
    record.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "wake-record")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "wake-record.md")
    parser.add_argument("--corners", nargs="+", default=["ff_hot", "ss_cold"])
    parser.add_argument("--holds", nargs="+", default=["1n", "2n", "4n", "10n", "30n", "100n", "1u", "1u@50p", "10u@50p"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--measure-only", action="store_true", help="write the record from the runs in --work")
    options = parser.parse_args()
    if not options.measure_only:
        simulate(options.work, options.corners, options.holds, options.jobs)
    write(options.work, options.corners, options.holds, options.record)


if __name__ == "__main__":
    main()
