"""Datasheet plots from the tables that the benches write."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tamset import measure, post  # noqa: E402


def run_supply(table_path):
    """Supply of the run that wrote the table, from the .param line of its deck, as the post step
    takes it from signoff, so that the plot finds the same clock edges."""
    deck = Path(table_path).parent / "run.sp"
    if deck.is_file():
        for line in deck.read_text().splitlines():
            found = re.match(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", line.strip())
            if found:
                return float(found.group(1))
    raise measure.MeasurementError(f"{deck}: no .param vdd line")


def stage(table_path, output, label):
    table = measure.read_table(table_path, ["time", "vod", "vid", "p1", "p1e", "p2", "clk"])
    vdd = run_supply(table_path)
    period = post.clock_period(Path(table_path).parent, table, vdd)
    edges = post.phase_edges(table, vdd)
    _, read, vid, vod = post.end_of_phase2_samples(table, edges, 4 * period, 16 * period)
    figure, (wave, error) = plt.subplots(2, 1, figsize=(7, 5.5), height_ratios=[2, 1])
    wave.plot(table["time"] * 1e6, table["vod"], lw=0.8, label="vop - von")
    wave.plot(table["time"] * 1e6, 4 * table["vid"], lw=0.8, ls="--", label="4.00 x (vip - vin)")
    wave.plot(read * 1e6, vod, "o", ms=4, label="read at clk rising")
    wave.set_ylabel("V")
    wave.set_xlabel("time, us")
    wave.legend(loc="upper left", fontsize=8)
    wave.set_title(label, fontsize=9)
    order = np.argsort(vid)
    error.plot(4 * vid[order], 100 * (vod[order] - 4 * vid[order]) / post.FULL_SCALE, "o-", ms=4)
    error.set_xlabel("ideal output, V")
    error.set_ylabel("error, % of 1.4 V")
    for axis in (wave, error):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def settle(table_path, output, label):
    table = measure.read_table(table_path, ["time", "vod", "p1", "p1e", "p2"])
    vdd = run_supply(table_path)
    edge = post.phase_edges(table, vdd)["p2_rise"][-1]
    final = table["vod"][-1]
    near = (table["time"] > edge - 10e-9) & (table["time"] < edge + 120e-9)
    time = (table["time"][near] - edge) * 1e9
    error = 100 * np.abs(table["vod"][near] - final) / abs(final)
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.semilogy(time, np.maximum(error, 1e-5), lw=0.8)
    axis.axhline(0.1, color="k", lw=0.6, ls="--")
    axis.axvline(90, color="k", lw=0.6, ls=":")
    axis.set_xlabel("time into the amplifying phase, ns")
    axis.set_ylabel("error, % of final value")
    axis.set_title(label, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def sfdr(table_path, output, label):
    table = measure.read_table(table_path, ["time", "vod", "vid", "p1", "p1e", "p2", "clk"])
    vdd = run_supply(table_path)
    folder = Path(table_path).parent
    period = post.clock_period(folder, table, vdd)
    signal_bin = post.tone_bin(folder)
    edges = post.phase_edges(table, vdd)
    start = post.SFDR_PREROLL_PERIODS * period
    _, _, _, vod = post.end_of_phase2_samples(table, edges, start, start + post.SFDR_SAMPLES * period)
    spectrum = measure.spectrum_db(vod)
    spectrum -= spectrum.max()
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.stem(np.arange(spectrum.size) / period / vod.size / 1e6, spectrum, bottom=-140, markerfmt=" ")
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency, MHz")
    axis.set_ylabel("dBc")
    axis.set_title(f"{label}, SFDR {measure.sfdr_db(vod, signal_bin):.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)



def model_linearity(runs, output, label):
    """Model error at 90 ns across the input range at each corner, from the model bench runs
    that `make model-records` leaves in runs."""
    from tamset import model_records

    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner in model_records.CORNERS:
        record, parameters = model_records.corner_run(Path(runs), corner)
        inputs, error, _, _ = model_records.linearity(record, parameters)
        axis.plot(4 * inputs, error, "o-", ms=3, lw=0.8, label=corner)
    axis.set_xlabel("ideal output, 4.00 x input, V")
    axis.set_ylabel("error at 90 ns, % of 1.4 V")
    axis.set_title(label, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def model_noise(runs, output, label):
    """Model noise against temperature with the slow (ss_hot) and fast (ff_cold) capacitors."""
    from tamset import model_records

    temperatures = np.linspace(-40, 125, 34)
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner, name in (("ss_hot", "slow capacitors, ss_hot parameters"), ("ff_cold", "fast capacitors, ff_cold parameters")):
        _, parameters = model_records.corner_run(Path(runs), corner)
        noise = [1e6 * np.sqrt(parameters.replaced(temp_c=value).noise()) for value in temperatures]
        axis.plot(temperatures, noise, lw=1.0, label=name)
    axis.axhline(600, color="k", lw=0.6, ls="--")
    axis.set_ylim(0, 650)
    axis.set_xlabel("temperature, C")
    axis.set_ylabel("output noise, uV rms")
    axis.set_title(label, fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


PLOTS = {"stage": stage, "settle": settle, "sfdr": sfdr, "model-linearity": model_linearity,
         "model-noise": model_noise}


def main(argv):
    if len(argv) not in (4, 5) or argv[1] not in PLOTS:
        print(f"usage: python3 -m tamset.plot {{{','.join(PLOTS)}}} TABLE PNG [TITLE]", file=sys.stderr)
        return 2
    label = argv[4] if len(argv) == 5 else Path(argv[2]).name
    try:
        PLOTS[argv[1]](argv[2], argv[3], label)
    except (measure.MeasurementError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
