"""Figures of the transient and noise benches, printed as name = value for signoff.

Run from the project root after a deck, as `python3 -m tamset.post BENCH`; the deck has
written its tables into $SIGNOFF_DIR.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from tamset import measure
from tamset.measure import MeasurementError

FULL_SCALE = 1.4
GAIN = 4.0
SFDR_PREROLL_PERIODS = 8
SFDR_SAMPLES = 128
# the offset, force, startup, gain and hold decks keep the fixed times in ns that they were written
# with for this period, so their post steps fail at any other printed period
FIXED_TIMES_PERIOD = 200e-9
# the spacing of the clk rising edges, and each high time of clk, may differ from what the
# deck printed by this share of the period
PERIOD_TOLERANCE = 1e-3
# decks that print no clock_duty line hold clk high for half the period
DEFAULT_DUTY = 0.5
NO_LINE = object()


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def emit(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def transient_cpu_seconds(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no simulator log")
    times = re.findall(r"Transient analysis time = ([0-9.eE+-]+)", log.read_text())
    if not times:
        raise MeasurementError(f"{log}: no transient analysis time")
    return sum(float(time) for time in times)


def printed_value(folder, name, default=None):
    """The number that the deck printed on its one `name = N` line of run.log.

    A deck that prints no such line gives the default, where there is one.
    """
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no simulator log")
    found = re.findall(rf"^{re.escape(name)} = (.*?)[ \t]*$", log.read_text(), flags=re.M)
    if not found and default is not None:
        return default
    if len(found) != 1:
        raise MeasurementError(f"{log}: {len(found)} {name} lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{log}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{log}: {name} = {found[0]} is not finite")
    return value


def clock(folder, table, vdd, default_duty=None):
    """Clock period in seconds and the share of it that clk is high, as the deck printed them
    on its clock_period_ns and clock_duty lines.

    A deck with no clock_duty line is taken at default_duty, and fails where there is none.
    The record's clk must agree: every spacing of its rising edges equals the printed period,
    and every high time the printed share of it.
    """
    period = printed_value(folder, "clock_period_ns") * 1e-9
    if period <= 0:
        raise MeasurementError(f"printed clock period {period * 1e9:g} ns is not positive")
    duty = printed_value(folder, "clock_duty", NO_LINE if default_duty is not None else None)
    if duty is NO_LINE:
        duty, stated = default_duty, f"a deck with no clock_duty line is taken at {default_duty:g}"
    else:
        stated = f"the deck printed a duty of {duty:g}"
    if not 0 < duty < 1:
        raise MeasurementError(f"printed clock duty {duty:g} is not a share of the period")
    if "clk" not in table:
        raise MeasurementError("the record has no clk column to check the printed period against")
    rises = measure.crossings(table["time"], table["clk"], vdd / 2, rising=True)
    if rises.size < 2:
        raise MeasurementError(f"{rises.size} clk rising edges in the record, too few to check the period")
    spacing = np.diff(rises)
    worst = spacing[np.argmax(np.abs(spacing - period))]
    if abs(worst - period) > PERIOD_TOLERANCE * period:
        raise MeasurementError(f"clk rising edges {worst * 1e9:.4g} ns apart, "
                               f"the deck printed a period of {period * 1e9:.4g} ns")
    falls = measure.crossings(table["time"], table["clk"], vdd / 2, rising=False)
    falls = falls[falls > rises[0]]
    whole = rises[:falls.size]
    high = falls[:whole.size] - whole
    if high.size == 0:
        raise MeasurementError("no whole clk pulse in the record to check the printed duty")
    worst = high[np.argmax(np.abs(high - duty * period))]
    if abs(worst - duty * period) > PERIOD_TOLERANCE * period:
        raise MeasurementError(f"clk high for {worst * 1e9:.4g} ns, {stated} ({duty * period * 1e9:.4g} ns)")
    return period, duty


def clock_period(folder, table, vdd):
    """Clock period in seconds of a deck whose readings do not depend on the duty."""
    return clock(folder, table, vdd, DEFAULT_DUTY)[0]


def fixed_times_period(folder, table, vdd, bench):
    """Clock period of a deck whose fixed times hold for FIXED_TIMES_PERIOD alone."""
    period = clock_period(folder, table, vdd)
    if abs(period - FIXED_TIMES_PERIOD) > PERIOD_TOLERANCE * FIXED_TIMES_PERIOD:
        raise MeasurementError(f"the {bench} deck's fixed times are for a clock period of "
                               f"{FIXED_TIMES_PERIOD * 1e9:g} ns, it printed {period * 1e9:.4g} ns")
    return period


def phase_edges(table, vdd):
    half = vdd / 2
    edges = {}
    if "clk" in table:
        edges["clk_rise"] = measure.crossings(table["time"], table["clk"], half, rising=True)
    return edges | {
        "p1_rise": measure.crossings(table["time"], table["p1"], half, rising=True),
        "p1_fall": measure.crossings(table["time"], table["p1"], half, rising=False),
        "p1e_fall": measure.crossings(table["time"], table["p1e"], half, rising=False),
        "p2_rise": measure.crossings(table["time"], table["p2"], half, rising=True),
        "p2_fall": measure.crossings(table["time"], table["p2"], half, rising=False),
    }


def following(times, after):
    """First element of times later than each of after."""
    times = np.asarray(times)
    index = np.searchsorted(times, after, side="right")
    if np.any(index >= times.size):
        raise MeasurementError("record ends before an expected clock edge")
    return times[index]


# the outputs and their common mode are read this far ahead of the clk rise
READ_LEAD = 0.5e-9


def end_of_phase2_samples(table, edges, start, stop):
    """Differential output at the end of each amplifying phase, with the input sampled before it.

    The output is read READ_LEAD ahead of where clk rises, the instant at which the next
    stage opens its sampling gate, because at ff_cold that stage's gates kick the output within
    the clk edge, and a reading on the edge followed where the simulator put its points (about
    0.4 mV rms over the SFDR record, with its largest spur in no harmonic's bin). The input is
    read where p1e fell, the sampling instant. read holds the clk rises.
    """
    sample_fall = edges["p1e_fall"][(edges["p1e_fall"] > start) & (edges["p1e_fall"] < stop)]
    if sample_fall.size == 0:
        raise MeasurementError("no sampling instant in the record")
    if "clk_rise" not in edges:
        raise MeasurementError("the record has no clk column")
    read = following(edges["clk_rise"], sample_fall)
    if np.any(read > following(edges["p2_fall"], sample_fall)):
        raise MeasurementError("p2 fell before clk rose")
    vid = measure.value_at(table["time"], table["vid"], sample_fall)
    vod = measure.value_at(table["time"], table["vod"], read - READ_LEAD)
    return sample_fall, read, vid, vod


def clock_figures(edges, prefix=""):
    lead = following(edges["p1_fall"], edges["p1e_fall"]) - edges["p1e_fall"]
    overlap_12 = following(edges["p2_rise"], edges["p1_fall"]) - edges["p1_fall"]
    complete = edges["p2_fall"][edges["p2_fall"] < edges["p1_rise"][-1]]
    overlap_21 = following(edges["p1_rise"], complete) - complete
    gaps = np.concatenate([overlap_12, overlap_21])
    emit(prefix + "p1e_lead_ns", lead.min() * 1e9)
    emit(prefix + "nonoverlap_ns", gaps.min() * 1e9)
    emit(prefix + "nonoverlap_max_ns", gaps.max() * 1e9)


def output_valid(table, edges, vdd):
    """Delays from clk rising to p2 falling and to the next stage's sampling gate opening.

    The next stage samples while clk is low, and its gate is open once both of its devices
    are off, so the later of ns falling and nsb rising counts. The stage output is valid
    until p2 falls, so the gate must open first.
    """
    half = vdd / 2
    time = table["time"]
    clk_rise = measure.crossings(time, table["clk"], half, rising=True)
    clk_rise = clk_rise[(clk_rise > 100e-9) & (clk_rise < time[-1] - 50e-9)]
    if clk_rise.size == 0:
        raise MeasurementError("no clk rising edge in the record")
    p2_fall = following(edges["p2_fall"], clk_rise) - clk_rise
    gate_n = following(measure.crossings(time, table["ns"], half, rising=False), clk_rise) - clk_rise
    gate_p = following(measure.crossings(time, table["nsb"], half, rising=True), clk_rise) - clk_rise
    gate_open = np.maximum(gate_n, gate_p)
    if p2_fall.max() > 50e-9 or gate_open.max() > 50e-9:
        raise MeasurementError("an edge is missing after clk rose")
    emit("p2_fall_delay_ns", p2_fall.min() * 1e9)
    emit("sample_open_delay_ns", gate_open.max() * 1e9)
    emit("valid_margin_ns", (p2_fall - gate_open).min() * 1e9)


# the stage deck puts breakpoints every 0.25 ns through the first 8 ns after each clk edge and
# lets the simulator take steps of up to 5 ns elsewhere, so every phase edge must cross inside
# that window, with fine points on both sides
STAGE_FINE_WINDOW = 7.5e-9


def within_fine_window(name, times, period, duty):
    into = times - np.floor(times / period + 1e-9) * period
    high = duty * period
    after = np.where(into >= high * (1 - 1e-9), into - high, into)
    if np.any(after > STAGE_FINE_WINDOW):
        raise MeasurementError(f"{name} {after.max() * 1e9:.3g} ns after a clk edge, "
                               f"past the {STAGE_FINE_WINDOW * 1e9:g} ns of fine time steps")


def stage():
    folder = run_folder()
    table = measure.read_table(folder / "stage.dat", ["time", "vod", "vid", "p1", "p1e", "p2", "clk", "ns", "nsb"])
    vdd = supply()
    period, duty = clock(folder, table, vdd)
    edges = phase_edges(table, vdd)
    for name, times in edges.items():
        within_fine_window(name, times, period, duty)
    for name in ("ns", "nsb"):
        for rising in (True, False):
            within_fine_window(name, measure.crossings(table["time"], table[name], vdd / 2, rising), period, duty)
    # twelve levels after a pre-roll of four periods
    _, _, vid, vod = end_of_phase2_samples(table, edges, 4 * period, 16 * period)
    if vid.size != 12:
        raise MeasurementError(f"{vid.size} samples in the record, expected 12")
    error = np.abs(vod - GAIN * vid) / FULL_SCALE * 100
    for number, (vin, vout) in enumerate(zip(vid, vod)):
        print(f"sample {number}: vid {vin:+.5f} V  vod {vout:+.5f} V")
    emit("error_pct", error.max())
    clock_figures(edges)
    output_valid(table, edges, vdd)
    emit("cpu_s_per_us", transient_cpu_seconds(folder) / (table["time"][-1] * 1e6))


def power():
    """The deck measures the power itself; its clk record must run at the period it printed."""
    folder = run_folder()
    table = measure.read_table(folder / "power.dat", ["time", "clk"])
    period = clock_period(folder, table, supply())
    print(f"clk rises every {period * 1e9:g} ns, as printed")


def clk_read_of_held_phase(table, vdd, period, duty, edge):
    """Where clk would rise at the end of the held amplifying phase that starts at edge.

    The deck holds clk low after its last falling edge, so the instant is that edge plus the
    low part of the period. It must fall after p2 rose and inside the record.
    """
    falls = measure.crossings(table["time"], table["clk"], vdd / 2, rising=False)
    if falls.size == 0:
        raise MeasurementError("no clk falling edge in the record")
    if edge < falls[-1]:
        raise MeasurementError("p2 rose before the last clk fall, so the held amplifying phase is missing")
    read = falls[-1] + (1 - duty) * period
    if read <= edge:
        raise MeasurementError("clk would rise before p2 rose")
    if read >= table["time"][-1]:
        raise MeasurementError("the record ends before clk would rise")
    return read


# clk period, counted from 0, in whose amplifying phase the settle deck's input steps; the two
# whole periods before it show the stage settled
SETTLE_STEP_PERIOD = 9


def settle():
    folder = run_folder()
    table = measure.read_table(folder / "settle.dat",
                               ["time", "vod", "vid", "voc", "isupply", "p1", "p1e", "p2", "clk"])
    vdd = supply()
    period, duty = clock(folder, table, vdd)
    edges = phase_edges(table, vdd)
    if edges["p2_rise"].size == 0:
        raise MeasurementError("no amplifying phase in the record")
    edge = edges["p2_rise"][-1]
    settled_at_start(table, edges, (SETTLE_STEP_PERIOD - 2.5) * period, (SETTLE_STEP_PERIOD - 1.5) * period, period)
    final = measure.value_at(table["time"], table["vod"], table["time"][-1])[0]
    # the output of the last whole amplifying phase before the held one
    _, _, _, before = end_of_phase2_samples(table, edges, 0.0, edge - 0.75 * period)
    read = clk_read_of_held_phase(table, vdd, period, duty, edge)
    print(f"amplifying phase from {edge * 1e9:.2f} ns, previous sample {before[-1]:+.5f} V, final {final:+.5f} V")
    emit("step_v", final - before[-1])
    emit("error_pct", measure.settling_error_pct(table["time"], table["vod"], edge, 90e-9, final))
    emit("error45_pct", measure.settling_error_pct(table["time"], table["vod"], edge, 45e-9, final))
    emit("amplifying_ns", (read - edge) * 1e9)
    emit("error_clk_pct", measure.settling_error_pct(table["time"], table["vod"], edge, read - edge, final))


def gain():
    folder = run_folder()
    table = measure.read_table(folder / "gain.dat", ["time", "vod", "vid", "p1", "p1e", "p2", "clk"])
    vdd = supply()
    fixed_times_period(folder, table, vdd, "gain")
    edges = phase_edges(table, vdd)
    _, _, vid, vod = end_of_phase2_samples(table, edges, 800e-9, 2000e-9)
    high, low = vid > 0, vid < 0
    if high.sum() < 2 or low.sum() < 2:
        raise MeasurementError("gain record needs two samples at each level")
    emit("gain", (vod[high].mean() - vod[low].mean()) / (vid[high].mean() - vid[low].mean()))


def settled_at_start(table, edges, start, again, period):
    """Output common mode and mean supply current at the record start against a later sample.

    The later sample sees the same input, one whole record (sfdr) or one period (offset, settle)
    on, so what differs between the two is the stage still settling. The common mode is read
    just before clk rises: from the rise the next stage's sampling gates kick it by some 15 mV
    in 0.2 ns, and a reading on that edge follows where the simulator put its points (1.3 mV
    between two like instants of the SFDR record at 100 ns and tt).
    """
    read = following(edges["clk_rise"], np.array([start, again]))
    common = measure.value_at(table["time"], table["voc"], read - READ_LEAD)
    current = measure.period_mean(table["time"], table["isupply"], period, read)
    common_shift = 1e3 * abs(common[0] - common[1])
    supply_shift = 100 * abs(current[0] - current[1]) / abs(current[1])
    emit("start_cm_mv", common_shift)
    emit("start_supply_pct", supply_shift)
    if common_shift > 1.0 or supply_shift > 0.1:
        raise MeasurementError("the stage had not settled when the record started")


def tone_bin(folder):
    """Bin of the input tone, as the deck printed it."""
    value = printed_value(folder, "tone_bin")
    if value != round(value) or not 0 < value < 64:
        raise MeasurementError(f"tone bin {value} is not a whole bin below 64")
    return int(value)


def sfdr():
    folder = run_folder()
    signal_bin = tone_bin(folder)
    table = measure.read_table(folder / "sfdr.dat", ["time", "vod", "vid", "voc", "isupply", "p1", "p1e", "p2", "clk"])
    vdd = supply()
    period = clock_period(folder, table, vdd)
    edges = phase_edges(table, vdd)
    start = SFDR_PREROLL_PERIODS * period
    stop = start + SFDR_SAMPLES * period
    settled_at_start(table, edges, start, stop, period)
    _, _, _, vod = end_of_phase2_samples(table, edges, start, stop)
    if vod.size != SFDR_SAMPLES:
        raise MeasurementError(f"{vod.size} samples in the record, expected {SFDR_SAMPLES}")
    emit("amplitude_v", (vod.max() - vod.min()) / 2)
    emit("worst_bin", measure.worst_spur_bin(vod, signal_bin))
    emit("sfdr_db", measure.sfdr_db(vod, signal_bin))


def offset():
    folder = run_folder()
    table = measure.read_table(folder / "offset.dat",
                               ["time", "vod", "vid", "voc", "isupply", "vbus", "sense", "p1", "p1e", "p2", "clk"])
    vdd = supply()
    period = fixed_times_period(folder, table, vdd, "offset")
    edges = phase_edges(table, vdd)
    _, _, vid, vod = end_of_phase2_samples(table, edges, 1650e-9, 1950e-9)
    if vid.size != 2 or vid[0] * vid[1] >= 0:
        raise MeasurementError("offset record needs one sample at each input level")
    measured_gain = (vod[0] - vod[1]) / (vid[0] - vid[1])
    settled_at_start(table, edges, 1300e-9, 1500e-9, period)
    sense = measure.crossings(table["time"], table["sense"], vdd / 2, rising=True)
    if sense.size != 1:
        raise MeasurementError(f"sense closed {sense.size} times, expected once")
    reading = measure.value_at(table["time"], table["vbus"], sense[0] + 600e-9)[0]
    emit("gain", measured_gain)
    emit("reading_mv", reading * 1e3)
    emit("vos_mv", measure.input_referred_offset(reading, measured_gain) * 1e3)


FORCE_LEVEL = 0.15
# 10 ns before clk falls, ahead of the next stage's kick on the held output
FORCE_READ = 590e-9
FORCE_HELD = 10e-9


def force():
    """Gain of the sample held from the forced levels, and the gain that the tester reads.

    The held output is read just before the sense gates close, so that its gain is the
    stage's own. The bus reading then also carries the sense gates and the tester's 1 Mohm.
    """
    folder = run_folder()
    table = measure.read_table(folder / "force.dat", ["time", "vod", "voc", "isupply", "vbus", "sense", "p2", "relay", "clk"])
    vdd = supply()
    period = fixed_times_period(folder, table, vdd, "force")
    clock = {"clk_rise": measure.crossings(table["time"], table["clk"], vdd / 2, rising=True)}
    settled_at_start(table, clock, 1300e-9, 1500e-9, period)
    sense = measure.crossings(table["time"], table["sense"], vdd / 2, rising=True)
    if sense.size != 2:
        raise MeasurementError(f"sense closed {sense.size} times, expected twice")
    released = measure.crossings(table["time"], table["relay"], 0.5, rising=False)
    if released.size != 2 or np.any(released > sense):
        raise MeasurementError("the tester still forces the bus when sense closes")
    reads = sense + FORCE_READ
    if reads[-1] > table["time"][-1]:
        raise MeasurementError("the record ends before the last reading")
    held = measure.value_at(table["time"], table["p2"], np.concatenate([sense - FORCE_HELD, reads]))
    if np.any(held < 0.9 * vdd):
        raise MeasurementError("phase 2 is not held at a reading")
    output = measure.value_at(table["time"], table["vod"], sense - FORCE_HELD)
    bus = measure.value_at(table["time"], table["vbus"], reads)
    held_gain = (output[0] - output[1]) / (2 * FORCE_LEVEL)
    bus_gain = (bus[0] - bus[1]) / (2 * FORCE_LEVEL)
    emit("reading_plus_mv", bus[0] * 1e3)
    emit("reading_minus_mv", bus[1] * 1e3)
    emit("held_gain", held_gain)
    emit("gain", bus_gain)
    emit("bus_loss_pct", 100 * (1 - bus_gain / held_gain))

HOLD_FIRST_READ = 1e-6
C2 = 0.5e-12
HOLD_TO_READ = 2e-6


def hold():
    """Drift of the held test-bus reading, input-referred.

    With equal leakage on both sides the differential reading cannot move, so the drift that
    the leakage would give if it all came from one side is also taken, from the drift of the
    top plates' common mode: each top plate carries C2 + Cin, so one-sided leakage moves the
    output by 2 (C2 + Cin)/C2 times the common-mode drift.

    Cin is the cin_pf that the deck printed, the OTA's input capacitance to a differential
    drive at the held levels. A common-mode move charges only the smaller common-mode input
    capacitance (cin_cm_pf, printed too); the larger figure leaves room for the top plates'
    wiring and switch junctions, which C2 + Cin leaves out, so it errs high.
    """
    folder = run_folder()
    table = measure.read_table(folder / "hold.dat", ["time", "vbus", "sense", "vtop", "clk"])
    vdd = supply()
    fixed_times_period(folder, table, vdd, "hold")
    c_in = printed_value(folder, "cin_pf") * 1e-12
    if not 0 < c_in < 10e-12:
        raise MeasurementError(f"OTA input capacitance {c_in * 1e12:g} pF is not a capacitance of the OTA")
    sense = measure.crossings(table["time"], table["sense"], vdd / 2, rising=True)
    if sense.size != 1:
        raise MeasurementError(f"sense closed {sense.size} times, expected once")
    reads = [sense[0] + HOLD_FIRST_READ, sense[0] + HOLD_FIRST_READ + HOLD_TO_READ]
    if reads[-1] > table["time"][-1]:
        raise MeasurementError("the record ends before the last reading")
    first, last = measure.value_at(table["time"], table["vbus"], reads)
    top_first, top_last = measure.value_at(table["time"], table["vtop"], reads)
    measured = abs(last - first) / GAIN
    one_sided = 2 * (C2 + c_in) / C2 * abs(top_last - top_first) / GAIN
    emit("hold_us", HOLD_TO_READ * 1e6)
    emit("measured_drift_uv", measured * 1e6)
    emit("top_drift_mv", (top_last - top_first) * 1e3)
    emit("drift_mv", max(measured, one_sided) * 1e3)


# the startup deck's supply ramp
STARTUP_RAMP = 1e-6


def startup():
    folder = run_folder()
    table = measure.read_table(folder / "startup.dat", ["time", "voc", "vcm", "isupply", "p1", "p1e", "p2", "clk"])
    vdd = supply()
    period = fixed_times_period(folder, table, vdd, "startup")
    edges = phase_edges(table, vdd)
    # read where clk rises at the end of each amplifying phase, as the next stage does: its
    # sampling gate opens just after and kicks the outputs until p2 falls
    # The phases are defined only once the supply is up, since below about 1.1 V p1 and p2 can
    # overlap, so amplifying phases that start during the ramp are not read.
    rises = edges["p2_rise"]
    rises = rises[(rises > STARTUP_RAMP) & (rises < edges["p2_fall"][-1])]
    if rises.size == 0:
        raise MeasurementError("no amplifying phase after the supply ramp")
    read = following(edges["clk_rise"], rises)
    if np.any(read > following(edges["p2_fall"], rises)):
        raise MeasurementError("p2 fell before clk rose")
    common = measure.value_at(table["time"], table["voc"] - table["vcm"], read)
    current = measure.period_mean(table["time"], table["isupply"], period, read)
    outside = (np.abs(common - common[-1]) > 1e-3) | (np.abs(current - current[-1]) > 1e-3 * abs(current[-1]))
    if outside[-4:].any():
        raise MeasurementError("still settling at the end of the record")
    settled = read[np.nonzero(outside)[0][-1] + 1] if outside.any() else read[0]
    emit("time_us", settled * 1e6)


OP_FALLBACKS = ("source stepping failed", "Transient op started")


def noise():
    folder = run_folder()
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no simulator log")
    text = log.read_text()
    for fallback in OP_FALLBACKS:
        if fallback in text:
            raise MeasurementError(f"{log}: an operating point needed the fallback ({fallback}), "
                                   "so a noise analysis may not sit at the held point")
    # the phase-1 charge probe took the OTA input capacitance from the deck's own .ac point
    c_in = printed_value(folder, "cin_pf")
    if not 0 < c_in < 10:
        raise MeasurementError(f"OTA input capacitance {c_in:g} pF is not a capacitance of the OTA")
    powers = []
    for phase in (1, 2):
        table = measure.read_table(folder / f"noise_phase{phase}.dat", ["frequency", "onoise_spectrum"])
        if table["frequency"][-1] < 9.9e9:
            raise MeasurementError(f"phase {phase} sweep stops below 10 GHz")
        powers.append(measure.integrate_noise(table["frequency"], table["onoise_spectrum"]))
        emit(f"vn_phase{phase}_uv", np.sqrt(powers[-1]) * 1e6)
    print("estimate: .noise of each held phase, integrated to 10 GHz and added as uncorrelated")
    emit("vn_uv", np.sqrt(measure.sampled_output_noise(*powers)) * 1e6)


def contributions(path):
    """Integrated output noise of each device, from ngspice's `print all` of the summary plot.

    Each device line is followed by lines of its own mechanisms (NAME.id, NAME.1overf), which
    are dropped so that every device counts once.
    """
    if not path.is_file():
        raise MeasurementError(f"{path}: no noise summary")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*onoise_total(\S*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1).lstrip(".")] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: not a number in {line.strip()!r}") from None
    if "" not in found:
        raise MeasurementError(f"{path}: no onoise_total line")
    total = found.pop("") ** 2
    devices = {name: value for name, value in found.items() if name.rpartition(".")[0] not in found}
    return total, devices


def held():
    total, devices = contributions(run_folder() / "contributions.txt")
    if total <= 0:
        raise MeasurementError("phase-2 output noise is zero")
    print(f"phase-2 output noise {1e6 * total ** 0.5:.1f} uV rms; largest sources, share of its power:")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:10]:
        print(f"  {name}: {100 * value ** 2 / total:.1f} %")


BENCHES = {"held": held, "stage": stage, "settle": settle, "gain": gain, "sfdr": sfdr, "offset": offset, "force": force,
           "startup": startup, "noise": noise, "hold": hold, "power": power}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tamset.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
