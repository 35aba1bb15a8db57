"""Runs the noise bench at the four corners and writes doc/noise.md (make noise)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tintune_measure import MeasureError  # noqa: E402
from tintune_measure import noise  # noqa: E402
from tintune_model import parameters  # noqa: E402

BUILD = ROOT / "build" / "noise"
RECORD = ROOT / "doc" / "noise.md"
PDK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
RING = ROOT / "design" / "tintune_ring.sp"
BENCH = ROOT / "benches" / "noise.sp"
JOBS = 2

# name: MOS corner, passives, temperature, supply
CORNERS = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss_hot": ("ss", "wcs", 85, 1.14),
    "ss_cold": ("ss", "wcs", 0, 1.14),
    "ff_hot": ("ff", "bcs", 85, 1.32),
}

OFFSETS = (100e3, 1e6, 10e6)
BAND = (1e6, 100e6)
WHITE_AT = 20e6
CONTRIBUTION_AT = 1e6
CONTRIBUTORS = 3
BLOCKS = {"xbias": "ring bias", "xconverter": "converter", "xreference": "reference",
          "xsource": "VIN source"}
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)


# bench copy of the ring bias
def devices(path, subcircuit):
    """Model and sizes of every instance in one subcircuit, by instance name."""
    found = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            sizes = [word for word in words if "=" in word]
            model = [word for word in words if "=" not in word][-1]
            found[words[0].lower()] = (model, sorted(sizes))
    return found


def check_copy():
    """Every device of the bench's bias copy has the model and sizes of the same device in the ring."""
    ring = devices(RING, "tintune_ring")
    copy = devices(BENCH, "tintune_ring_bias")
    if not copy:
        return ["the bench holds no tintune_ring_bias devices"]
    errors = []
    for name, (model, sizes) in copy.items():
        if name not in ring:
            errors.append(f"{name} of the bench's bias copy is not in the ring")
        elif ring[name] != (model, sizes):
            errors.append(f"{name} is {model} {' '.join(sizes)} in the bench but "
                          f"{ring[name][0]} {' '.join(ring[name][1])} in the ring")
    return errors


# model parameters
def model_parameters(folder, corner):
    """Fitted parameters of one corner and the corner line at the top of their file."""
    return parameters.read_fitted(Path(folder) / corner / parameters.FILE, corner, CORNERS[corner][3])


# run folders
def header(corner, extra=()):
    mos, passives, temperature, supply = CORNERS[corner]
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
             f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
             f".lib {MODELS}/cornerRES.lib res_{passives}",
             f".lib {MODELS}/cornerCAP.lib cap_{passives}",
             f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
             f".lib {MODELS}/cornerDIO.lib dio_{mos}",
             ".option seed=1 method=gear reltol=1e-4",
             f".temp {temperature}",
             f".param vdd={supply}",
             *extra]
    return "\n".join(lines) + "\n"


def prepare(folder, bench, corner, extra=()):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = ["set num_threads=1"]
    spiceinit += [f"osdi {OSDI}/{model}.osdi" for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    spiceinit.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    (folder / "deck.sp").write_text(f"* {bench} at {corner}\n" + header(corner, extra) + deck[1])


def simulate(folder):
    """Runs ngspice in folder; returns an error text, or None."""
    try:
        with open(folder / "ngspice.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
    except OSError as error:
        return f"ngspice cannot start ({error.strerror})"
    if code != 0:
        return f"ngspice exits with {code}, see {folder.relative_to(ROOT)}/ngspice.log"
    # ngspice keeps going after an error inside .control, so its log is read as well
    log = (folder / "ngspice.log").read_text(errors="replace")
    match = ERROR_LINE.search(log)
    if match:
        line = log[match.start():].splitlines()[0].strip()
        return f"ngspice reports '{line[:80]}' in {folder.relative_to(ROOT)}/ngspice.log"
    return None


def runs(corners):
    jobs = []
    for corner in corners:
        folder = BUILD / corner / "bias"
        prepare(folder, "noise", corner)
        jobs.append((corner, folder))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        errors = list(pool.map(lambda job: simulate(job[1]), jobs))
    return {corner: [f"bias: {error}"] for (corner, _), error in zip(jobs, errors) if error}


# figures of one corner
def figures(folder, model):
    bias = noise.read_bias(folder / "bias" / "noise_dc.raw")
    spectra = noise.read_spectra(folder / "bias" / "noise_spectra.raw")

    rate, slope = noise.ring_slope(bias.control, model)
    current, _, own = noise.current_psd(spectra)
    frequency = spectra.frequency
    frequency_power = slope ** 2 * current / bias.mirror ** 2
    white = noise.white_level(frequency, frequency_power, WHITE_AT)

    result = {
        "rate": rate,
        "control": bias.control,
        "mean": bias.mean,
        "mirror": bias.mirror,
        "slope": slope,
        "phase_noise": [noise.phase_noise_dbc(frequency, frequency_power, offset) for offset in OFFSETS],
        "white": white,
        "period_jitter": noise.period_jitter(white, rate),
        "integrated_jitter": noise.integrated_jitter(frequency, frequency_power, rate, *BAND),
        "own_share": noise.log_interpolate(frequency, own, CONTRIBUTION_AT) /
        noise.log_interpolate(frequency, current, CONTRIBUTION_AT),
    }
    for name, value in result.items():
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} came out as {value}")
    result["contributors"] = noise.contributions(folder / "bias" / "noise_contributions.raw",
                                                 CONTRIBUTION_AT)[:CONTRIBUTORS]
    return result


# record
TEMPLATE = """\
# Jitter estimate

This file is written by `make noise` (doc/noise.py) and is not edited by hand.

Every figure here is an estimate. ngspice has no periodic noise analysis and its devices are silent
in transient, so the noise of the running ring cannot be simulated. Instead the noise of the
currents that charge the ring nodes is taken from a `.noise` analysis of the converter, the reference and the
ring's bias at VIN = 0.6 V, simulated on the schematic, and referred to the control current through
the mirror ratio of the same DC point. The ring law of the behavioural model then turns it into
frequency noise. That law is fitted to the extracted core at each corner, so the centre frequency
f0 and the tuning slope are those of the drawn ring, which runs well below the schematic ring (see
the band table in the README).

## Results

{results}

{contributors}

## Model parameters

f0 and df/dI_ctl come from the parameter files below, read from `{params}`. The agreement bench
of `signoff run signoff/tintune.toml` writes them when it fits the model to the extracted core. The
first line of each file names the corner and supply of its fit, and a file fitted at another corner
or supply is refused.

{parameter_files}

## What was run

`benches/noise.sp` holds the reference and converter schematics, fed from VIN through the bench
fixture's source network (the 2 kOhm rppd resistor and the 1 pF MIM pin capacitor, both in). Their
sum `ictl` drives a copy of the ring's bias as drawn in `design/tintune_ring.sp`: xdiode, xcopy with
its switch, xpdiode and the power-down devices, together with the five starving NMOS and the five
starving PMOS of the stages. The switching devices are left out, because a running ring has no
operating point to linearise, and every starving drain is held through a meter at VDD/2, where a
ring node crosses the threshold of the next stage. The deck takes the control current and the mean
starving current at the DC point VIN = {vin} V and runs `.noise` there from 1 kHz to 1 GHz at 20
points a decade, once for each of five outputs: one starving NMOS (n1), one starving PMOS (p1), the
mean of the five NMOS (n5), the mean of the five PMOS (p5) and the mean of all ten.

No transient is run. The ring law is evaluated at the control current of the bench's DC point,
which the converter and the reference set and which a capacitance-only extraction does not change.

{corners}

Every run is one ngspice thread with seed 1, in its own folder under `build/noise/`.

## Formulas

Densities S are one-sided power densities. The own noise of one starving device follows from one
device against the mean of five, S_own,n = 5/4 (S_n1 - S_n5), and the same for the PMOS. Each ring
transition is driven by one starving device, so its own noise counts in full while it conducts.
The common bias noise is the mean of all ten less their own share. The model's ring law takes the
control current, so the starving-current noise is divided by the square of the mirror ratio before
the slope is applied.

| quantity | formula |
| --- | --- |
| charging-current noise | S_I = S_mean - (S_own,n + S_own,p) / 20 + (S_own,n + S_own,p) / 2 |
| mirror ratio | m = I_mean / I_ctl, mean starving current over control current at VIN = {vin} V |
| noise referred to the control current | S_ctl = S_I / m² |
| ring law of the model | f(I) = f_unit (I / 1 µA)^α / (1 + I / i_sat) |
| centre frequency | f0 = f(I_ctl) |
| tuning slope (analytic) | df/dI_ctl = f0 (α / I_ctl - 1 / (I_ctl + i_sat)) |
| frequency noise | S_f = (df/dI_ctl)² S_ctl |
| phase noise | L(Δf) = S_f(Δf) / (2 Δf²) |
| white level | S_f,white = S_f({white}) - S_f(1 kHz) · 1 kHz / {white} |
| rms period jitter | σ_T = sqrt(S_f,white / (2 f0³)) |
| integrated rms jitter | σ_t = sqrt(∫ S_f / f² df) / (2π f0), from {band_low} to {band_high} |

The white level removes the flicker part, scaled as 1/f from 1 kHz. The integration assumes a power
law between the points of the spectrum. A loop closed around Tintune will suppress the VCO's noise
below its bandwidth, so the integrated figure only holds above that.

## What is included and what is not

Included are the thermal and flicker noise of every device in the reference, the converter and the
ring's bias mirrors as the kit's models give it, the noise of the VIN source resistor, the loading of
the bias lines by all ten starving gates, and the own noise of the starving devices. Counting that
own noise in full is right for its white part, which folds down from the harmonics while a device
conducts for one transition a period. It overstates their flicker noise by up to ten times.

Not included are the noise of the switching devices of the ring (xup, xdown, xgate) and of the
buffer, and noise on the supply, on pd and from the loop filter (their sources are ideal). The
noise bench has no wiring, because extraction is only available inside signoff. The extraction is
capacitance only, so it changes neither the DC point nor the noise sources, and the wiring it adds
to the bias lines can only filter their noise. The mirror ratio is taken with every starving drain
at VDD/2, while the drains swing in the running ring.

f0 and the slope are as good as the model's fit. The agreement row of the sign-off compares the
model's frequency with the extracted core, while the slope, its derivative, is not compared on its
own.

## Failures

{failures}
"""

SOURCES = {"bench": "schematic", "model": "model (extracted core)", "both": "both"}


def hertz(value):
    if value >= 1e6:
        return f"{value / 1e6:g} MHz"
    return f"{value / 1e3:g} kHz"


def device(path):
    block, _, name = path.partition(".")
    return f"{name} ({BLOCKS.get(block, block)})"


def table(results):
    def row(label, source, cell):
        return (f"| {label} | " + " | ".join(
            cell(results[corner]) if corner in results else "failed" for corner in CORNERS) +
            f" | {SOURCES[source]} |")

    lines = ["| figure | " + " | ".join(CORNERS) + " | source |",
             "| --- |" + " --- |" * (len(CORNERS) + 1)]
    lines.append(row("f0 at VIN = 0.6 V (MHz)", "model", lambda r: f"{r['rate'] / 1e6:.1f}"))
    lines.append(row("control current I_ctl (µA)", "bench", lambda r: f"{r['control'] * 1e6:.2f}"))
    lines.append(row("mean starving current I_mean (µA)", "bench", lambda r: f"{r['mean'] * 1e6:.2f}"))
    lines.append(row("mirror ratio m", "bench", lambda r: f"{r['mirror']:.3f}"))
    lines.append(row("df/dI_ctl (MHz/µA)", "model", lambda r: f"{r['slope'] / 1e12:.2f}"))
    for index, offset in enumerate(OFFSETS):
        lines.append(row(f"L({hertz(offset)}) (dBc/Hz)", "both",
                         lambda r, i=index: f"{r['phase_noise'][i]:.1f}"))
    lines.append(row(f"white S_f at {hertz(WHITE_AT)} (Hz²/Hz)", "both", lambda r: f"{r['white']:.0f}"))
    lines.append(row("rms period jitter, white part (ps)", "both",
                     lambda r: f"{r['period_jitter'] * 1e12:.2f}"))
    lines.append(row(f"rms jitter from {hertz(BAND[0])} to {hertz(BAND[1])} (ps)", "both",
                     lambda r: f"{r['integrated_jitter'] * 1e12:.1f}"))
    lines.append(row(f"own noise of the starving devices at {hertz(CONTRIBUTION_AT)} (%)", "bench",
                     lambda r: f"{r['own_share'] * 100:.0f}"))
    lines += ["", "The source column says where each figure comes from: the `.noise` bench on the "
              "schematic, the model fitted to the extracted core, or both."]
    return "\n".join(lines)


def contributor_table(results):
    intro = (f"The three devices with the largest share at {hertz(CONTRIBUTION_AT)} in the noise power "
             "of the mean of the ten starving currents, as `.noise` gives it before the own noise of "
             "the starving devices is weighted:")
    lines = [intro, "",
             "| corner | " + " | ".join(f"{rank + 1}." for rank in range(CONTRIBUTORS)) + " |",
             "| --- |" + " --- |" * CONTRIBUTORS]
    for corner, result in results.items():
        cells = [f"{device(path)} {share * 100:.0f} %" for path, share in result["contributors"]]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def parameter_table(params, lines):
    rows = ["| corner | file | first line |", "| --- | --- | --- |"]
    for corner in CORNERS:
        first = f"`{lines[corner]}`" if corner in lines else "not read, see Failures"
        rows.append(f"| {corner} | `{corner}/{parameters.FILE}` | {first} |")
    return "\n".join(rows)


def corner_table():
    lines = ["| corner | MOS | supply (V) | temperature (°C) | resistors and capacitors |",
             "| --- | --- | --- | --- | --- |"]
    for corner, (mos, passives, temperature, supply) in CORNERS.items():
        lines.append(f"| {corner} | {mos} | {supply:g} | {temperature} | {passives} |")
    return "\n".join(lines)


def failure_text(failed):
    if not failed:
        return ("Every parameter file was read, every run finished and every figure was read, "
                "at all four corners.")
    lines = ["The corners below have no figures, and `make noise` exited with an error.", ""]
    for corner, errors in failed.items():
        for error in errors:
            lines.append(f"- {corner}: {error}")
    return "\n".join(lines)


def record(results, failed, params, first_lines, path=RECORD):
    text = TEMPLATE.format(
        results=table(results) if results else "No corner gave figures.",
        contributors=contributor_table(results) if results else "",
        params=params, parameter_files=parameter_table(params, first_lines),
        corners=corner_table(), vin=noise.VIN,
        white=hertz(WHITE_AT), band_low=hertz(BAND[0]), band_high=hertz(BAND[1]),
        failures=failure_text(failed))
    path.write_text(text)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True,
                        help="folder with CORNER/tintune.params, as the agreement bench writes it")
    options = parser.parse_args(arguments)

    if not os.environ.get("PDK_ROOT"):
        print("noise: PDK_ROOT is not set", file=sys.stderr)
        return 1
    errors = check_copy()
    if errors:
        for error in errors:
            print(f"noise: {error}", file=sys.stderr)
        return 1
    # an old record must not outlive a run that crashes
    RECORD.unlink(missing_ok=True)

    models, first_lines, failed = {}, {}, {}
    for corner in CORNERS:
        try:
            models[corner], first_lines[corner] = model_parameters(options.params, corner)
        except parameters.ParameterError as error:
            failed[corner] = [f"model parameters: {error}"]

    failed.update(runs(models))
    results = {}
    for corner in CORNERS:
        if corner in failed:
            continue
        try:
            results[corner] = figures(BUILD / corner, models[corner])
        except MeasureError as error:
            failed[corner] = [str(error)]

    record(results, failed, options.params, first_lines, RECORD)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    for corner, errors in failed.items():
        for error in errors:
            print(f"noise {corner}: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
