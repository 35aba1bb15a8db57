"""Top of the band on the drawn macro, under mismatch and with VIN on the rail (make top-record)."""

import argparse
import os
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tintune_macro.toml"
BENCH = "top"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
MISMATCH_CORNER = "ss_cold"
SAMPLES = 30
LIMIT_MHZ = 250
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_dfrbp_1")

# VIN below the supply: the band's top and the rail
HEADROOMS = (0.15, 0.0)

# name, MOS, passives, temperature, supply
CORNER_TABLE = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss_hot": ("ss", "wcs", 85, 1.14),
    "ss_cold": ("ss", "wcs", 0, 1.14),
    "ff_hot": ("ff", "bcs", 85, 1.32),
}
CROSSING = ("ff_cold_high", "ff", "bcs", 0, 1.32)

FIGURE = re.compile(r"^f_mhz = (\S+)$", re.MULTILINE)
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")


class RecordError(Exception):
    pass


def run(command, **options):
    print("+ " + shlex.join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, text=True, capture_output=True, **options)
    if done.returncode != 0:
        raise RecordError(f"{shlex.join(command)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def figures(folder):
    """Frequency and ngspice analysis time of one run folder."""
    post, log = folder / "post.log", folder / "run.log"
    if not post.is_file() or not log.is_file():
        raise RecordError(f"{folder}: no post.log or run.log")
    found = FIGURE.search(post.read_text())
    times = ANALYSIS_TIME.findall(log.read_text())
    if not found or not times:
        raise RecordError(f"{folder}: no frequency in post.log or no analysis time in run.log")
    return float(found.group(1)), sum(float(value) for value in times)


def bench_folders(out):
    folder = ROOT / out / "spec" / BENCH
    if not folder.is_dir():
        raise RecordError(f"{folder}: signoff sim left no runs")
    return folder


def mismatch(jobs):
    out = "build/top-record/mismatch"
    run(["signoff", "sim", CONFIG, BENCH, "--corner", MISMATCH_CORNER, "--samples", str(SAMPLES),
         "-j", str(jobs), "--out", out])
    folder = bench_folders(out)
    results = [figures(folder / f"{MISMATCH_CORNER}_sample_{sample}") for sample in range(1, SAMPLES + 1)]
    return [rate for rate, _ in results], [seconds for _, seconds in results]


def corners(jobs):
    out = "build/top-record/corners"
    sweep = ",".join(f"{headroom:g}" for headroom in HEADROOMS)
    run(["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS), "--samples", "0",
         "--at", f"headroom={sweep}", "-j", str(jobs), "--out", out])
    folder = bench_folders(out)
    found = {}
    for corner in CORNERS:
        for path in folder.glob(f"{corner}_headroom_*"):
            headroom = float(path.name.rpartition("_")[2])
            found[corner, headroom] = figures(path)
    missing = [(corner, headroom) for corner in CORNERS for headroom in HEADROOMS
               if (corner, headroom) not in found]
    if missing:
        raise RecordError(f"{folder}: no run for {missing}")
    return found


def post_options():
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    bench = next(bench for bench in config["bench"] if bench["name"] == BENCH)
    return shlex.split(bench["post"])


def crossing_run(name, mos, passives, temp, vdd, headroom, cells):
    """One run of the bench's deck at a crossing, with an own header and the extracted netlists."""
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = pdk / "libs.tech" / "ngspice" / "models"
    folder = ROOT / "build" / "top-record" / "crossing" / f"{name}_headroom_{headroom:g}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()

    osdi = [f"osdi {pdk / 'libs.tech' / 'ngspice' / 'osdi' / model}.osdi"
            for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi,
                                                  f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")

    # The deck's own includes of the kit cells and of the schematic give way to the extractions.
    body = (ROOT / "benches" / f"{BENCH}.sp").read_text().splitlines()[1:]
    kept = [line for line in body
            if not re.match(r"\.include\s+(\S*sg13g2_stdcell\.spice|design/)", line)]
    if len(kept) != len(body) - 2:
        raise RecordError(f"benches/{BENCH}.sp: expected one kit-cell include and one design include")
    lines = [f".param headroom={headroom:g}" if line.startswith(".param headroom=") else line
             for line in kept]
    header = [
        f"* {BENCH} at {name}, VIN = VDD - {headroom:g} V, extracted macro",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{mos}",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
        *(f".include {cells / cell}.spice" for cell in ("tintune", *KIT_CELLS)),
    ]
    (folder / "deck.sp").write_text("\n".join(header + lines) + "\n")

    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, text=True, capture_output=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.MULTILINE):
        raise RecordError(f"{folder}: ngspice failed, see run.log")
    measure = [sys.executable, *post_options()[1:], "--dir", str(folder), "--vdd", str(vdd)]
    (folder / "post.log").write_text(run(measure))
    return figures(folder)


def crossing(jobs):
    cells = ROOT / "build" / "top-record" / "cells"
    run(["signoff", "extract", CONFIG, "tintune", *KIT_CELLS, "-j", str(jobs),
         "--to", str(cells.relative_to(ROOT)), "--out", "build/top-record/extract"])
    return {headroom: crossing_run(*CROSSING, headroom, cells) for headroom in HEADROOMS}


def commit():
    head = run(["git", "rev-parse", "--short", "HEAD"]).strip()
    changed = run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/top-record.md"])
    return f"{head} with local changes" if changed.strip() else head


def write(path, rates, seconds, found, crossed, jobs):
    mean = statistics.mean(rates)
    sigma = statistics.stdev(rates)
    slowest = rates.index(min(rates)) + 1
    sample_cpu = sum(seconds)

    rows = []
    for corner in CORNERS:
        mos, passives, temp, vdd = CORNER_TABLE[corner]
        top, _ = found[corner, HEADROOMS[0]]
        rail, _ = found[corner, HEADROOMS[1]]
        rows.append((corner, mos, passives, temp, vdd, top, rail))
    name, mos, passives, temp, vdd = CROSSING
    rows.append((f"{name} (crossing)", mos, passives, temp, vdd, crossed[HEADROOMS[0]][0], crossed[HEADROOMS[1]][0]))
    run_cpu = [value for _, value in found.values()] + [value for _, value in crossed.values()]

    text = f"""# Top of the band on the drawn macro

These figures come from the `{BENCH}` bench of `{CONFIG}` on the whole drawn macro, extracted by
Magic with its capacitance, and with the bench's kit cells (the pd buffer, the reset inverter and the
divider's flip-flop) extracted as well. The bench starts from the operating point with `pd` low, so
that the bias has settled at the start and the ring is kicked off by its output held low. The
frequency is taken from 5 ns to 25 ns at the fixture's 12.5 ps largest step. `make top-record` made
this record on commit {commit()}, with `-j {jobs}`.

## Under mismatch

The project row `top_mismatch` holds every one of {SAMPLES} fixed-seed mismatch samples at
{MISMATCH_CORNER} to at least {LIMIT_MHZ} MHz at VIN = VDD - 0.15 V (0.99 V), because {MISMATCH_CORNER} has
the lowest top of the four corners. The slowest sample is still {min(rates) / LIMIT_MHZ:.2f} times the limit.

| corner | samples | least (MHz) | mean (MHz) | greatest (MHz) | sigma/mean | slowest sample | CPU, all samples (s) | CPU, largest sample (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| {MISMATCH_CORNER} | {SAMPLES} | {min(rates):.2f} | {mean:.2f} | {max(rates):.2f} | {sigma / mean * 100:.2f} % | {slowest} ({(min(rates) / mean - 1) * 100:+.1f} %) | {sample_cpu:.1f} | {max(seconds):.1f} |

The CPU figures are ngspice's own analysis time of each run, one thread a run.

## Highest frequency

A charge pump can drive the loop filter to the rail while the loop acquires, so the divider must
follow the clock at VIN = VDD. The table gives it beside the band's top at every corner of the limits
and at the fastest crossing of the ranges (ff MOS, fast passives, 0 C, 1.32 V), which signoff does not
run. The crossing has its own deck header over the same netlists, written by `signoff extract`.
Every run is nominal (no mismatch).

| run | MOS | passives | temp (C) | VDD (V) | f at VDD - 0.15 V (MHz) | f at VIN = VDD (MHz) | rise |
| --- | --- | --- | --- | --- | --- | --- | --- |
"""
    for corner, mos, passives, temp, vdd, top, rail in rows:
        text += (f"| {corner} | {mos} | {passives} | {temp} | {vdd:g} | {top:.1f} | {rail:.1f} | "
                 f"{(rail / top - 1) * 100:+.1f} % |\n")
    fastest = max(rows, key=lambda row: row[6])
    text += f"""
The highest frequency is {fastest[6]:.1f} MHz, at {fastest[0].split()[0]} with VIN on the rail. Each of these runs
took {min(run_cpu):.1f} s to {max(run_cpu):.1f} s of ngspice analysis time.
"""
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "top-record.md")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="cores for signoff")
    options = parser.parse_args()
    try:
        rates, seconds = mismatch(options.jobs)
        found = corners(options.jobs)
        crossed = crossing(options.jobs)
        write(options.record, rates, seconds, found, crossed, options.jobs)
    except RecordError as error:
        print(f"top_record: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
