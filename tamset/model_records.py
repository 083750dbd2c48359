"""Records of the behavioural model that are too long for CI, from the parameters of named runs.

RUNS (`python3 -m tamset.model_records RUNS`) holds the output folders model_CORNER and
settle_CORNER of `signoff sim signoff/tamset.toml model|settle --corner CORNER --out ...` and
the logs model_CORNER.log, as `make model-records` leaves them.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tamset import model
from tamset.measure import MeasurementError
from tamset.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FULL_SCALE = 1.4
GAIN = 4.0
READ_90 = 90e-9
DRAWS = 1000
SEED = 20261225
KIT_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"


def corner_run(runs, corner):
    path = runs / f"model_{corner}" / "spec" / "model" / corner / "model_parameters.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no model bench run")
    record = json.loads(path.read_text())
    return record, model.Parameters.from_mapping(record["parameters"])


def transistor_45ns(runs, corner):
    path = runs / f"settle_{corner}" / "spec" / "settle" / corner / "post.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no settle bench run")
    found = re.findall(r"(?m)^error45_pct = (\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} error45_pct lines, expected one")
    return float(found[0])


def agreement_row(runs, corner):
    """The 45 ns agreement row as signoff sim printed it for the run: met or missed."""
    path = runs / f"model_{corner}.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no log of the model bench run")
    found = re.findall(r"(?m)^row model_agreement_45ns, (met|missed)\b", path.read_text())
    if len(found) != 1:
        raise MeasurementError(f"{path}: no verdict of the model_agreement_45ns row")
    return found[0]


def secant_gain(transfer, level):
    """OTA gain from zero to the differential output level, from the bench's operating points."""
    output, needed = np.array(transfer).T
    order = np.argsort(output)
    output, needed = output[order], needed[order]
    if not output[0] <= level <= output[-1]:
        raise MeasurementError(f"output {level} V outside the OTA operating points")
    if abs(level) < 0.01:
        small = (np.interp(0.01, output, needed) - np.interp(-0.01, output, needed)) / 0.02
        return 1 / small
    return level / np.interp(level, output, needed)


def linearity(record, parameters):
    """Error at 90 ns against 4.00 x input across the input range, with the OTA gain taken at
    each output level, and its departure from the best straight line."""
    inputs = np.linspace(-0.175, 0.175, 15)
    outputs = []
    for vid in inputs:
        level = parameters.gain * vid
        for _ in range(3):
            stage = parameters.replaced(a0=secant_gain(record["ota_transfer"], np.clip(level, -0.7, 0.7)))
            level = stage.gain * vid
        outputs.append(stage.output(np.array([READ_90]), vid)[0])
    outputs = np.array(outputs)
    slope, offset = np.polyfit(inputs, outputs, 1)
    error = 100 * (outputs - GAIN * inputs) / FULL_SCALE
    bend = 100 * (outputs - (slope * inputs + offset)) / FULL_SCALE
    return inputs, error, bend, slope


def kit_matching():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GLOBALS
    found = re.findall(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", path.read_text()) if path.is_file() else []
    if len(found) != 1:
        raise MeasurementError(f"{path}: no single sw_mm_cmim")
    return float(found[0])


def unit_size():
    text = (ROOT / "netlist/tamset_caps.spice").read_text()
    sizes = set(re.findall(r"(?m)^xc[12][pn]\d+ .* sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", text))
    if len(sizes) != 1:
        raise MeasurementError("the C1 and C2 units are not all of one size")
    width, length = sizes.pop()
    return float(width), float(length)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tamset.model_records RUNS", file=sys.stderr)
        return 2
    runs = Path(argv[1])
    failures = []
    print(f"model records from the runs in {runs}, commit {commit()}; every figure is from the model")

    loaded = {}
    for corner in CORNERS:
        try:
            loaded[corner] = corner_run(runs, corner)
        except (MeasurementError, ModelError, KeyError, ValueError) as error:
            failures.append(f"{corner}: {error}")

    print("\nlinearity: error at 90 ns against 4.00 x input, % of 1.4 V")
    for corner, (record, parameters) in loaded.items():
        try:
            inputs, error, bend, slope = linearity(record, parameters)
        except (MeasurementError, ModelError) as failure:
            failures.append(f"{corner} linearity: {failure}")
            continue
        print(f"{corner}: best-line gain {slope:.5f}, largest departure from it {np.abs(bend).max():.5f} %")
        print("  input mV: " + " ".join(f"{1e3 * value:+7.1f}" for value in inputs))
        print("  error %:  " + " ".join(f"{value:+7.4f}" for value in error))

    print("\nnoise against temperature, differential, uV rms (estimate)")
    sides = [(label, corner) for label, corner in (("slow capacitors (ss_hot parameters)", "ss_hot"),
                                                   ("fast capacitors (ff_cold parameters)", "ff_cold"))
             if corner in loaded]
    temperatures = np.arange(-40.0, 126.0, 15.0)
    temperatures[-1] = 125.0
    print("  temp C:  " + " ".join(f"{value:6.0f}" for value in temperatures))
    for label, corner in sides:
        parameters = loaded[corner][1]
        noise = [1e6 * np.sqrt(parameters.replaced(temp_c=value).noise()) for value in temperatures]
        print(f"  {label}: " + " ".join(f"{value:6.1f}" for value in noise))

    print(f"\ngain spread over {DRAWS} draws of the MIM units, seed {SEED}")
    try:
        width, length = unit_size()
        sigma = model.unit_sigma(kit_matching(), width, length)
        for corner, (record, parameters) in loaded.items():
            gains = model.gain_spread(DRAWS, sigma, ratio=parameters.c1 / parameters.c2, a0=parameters.a0,
                                     beta=parameters.beta, seed=SEED)
            print(f"{corner}: unit sigma {100 * sigma:.4f} %, gain mean {gains.mean():.5f}, sigma {gains.std():.6f} "
                  f"({100 * gains.std() / gains.mean():.4f} %), 3 sigma {300 * gains.std() / gains.mean():.4f} %, "
                  f"from {gains.min():.5f} to {gains.max():.5f}")
    except (MeasurementError, ModelError, OSError) as error:
        failures.append(f"gain spread: {error}")

    print("\nsettling at 10 MS/s: error 45 ns into the amplifying phase, % of the final value")
    for corner in CORNERS:
        try:
            record, parameters = loaded[corner]
            verdict = agreement_row(runs, corner)
            measured = transistor_45ns(runs, corner)
        except (KeyError, MeasurementError) as error:
            failures.append(f"{corner} settling: {error}")
            continue
        figures = record["figures"]
        shown = f"model {figures['settle45_pct']:.4f}" if verdict == "met" else "model not published"
        print(f"{corner}: {shown}, transistors (settling_45ns) {measured:.4f}, "
              f"agreement at 45 ns {figures['agreement45_pct']:.4f} % of full scale, row {verdict}")

    if failures:
        print("\nfailed:")
        for failure in failures:
            print(f"  {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
