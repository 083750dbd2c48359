"""The post steps on synthetic records with known answers: the clock period at either rate and
its duty, the settle reading where clk would rise, and the OTA input capacitance that a deck
measured.

Each record has the columns that its deck writes and a run.log with the lines that the deck
prints; the phases follow clk as the clock generator makes them, with known delays.
"""

import sys

import numpy as np
import pytest

from tamset import post
from tamset.measure import MeasurementError

VDD = 1.8
STEP = 0.1e-9
EDGE = 0.2e-9
# phase edges after the clk edge that starts them, as the clock generator gives them
P1E_LEAD = 0.5e-9
P1_FALL = 1.0e-9
P2_RISE = 2.5e-9
P2_FALL = 0.8e-9
P1_RISE = 1.5e-9
NS_DELAY = 0.4e-9
NSB_DELAY = 0.6e-9


def square(time, rises, falls):
    """Levels 0 and VDD with 0.2 ns ramps, crossing VDD/2 at exactly the given times."""
    corners = [(0.0, 0.0)]
    for moment, level in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        corners += [(moment - EDGE / 2, VDD - level), (moment + EDGE / 2, level)]
    points, values = zip(*corners)
    return np.interp(time, points, values)


def phases(time, period, pulses, duty=0.5):
    """clk and the phases of a stage whose clk makes the given number of pulses from 0."""
    clk_rise = period * np.arange(pulses)
    clk_fall = clk_rise + duty * period
    p2_rise = clk_fall + P2_RISE
    # p2 falls after clk rises; the first period has no amplifying phase before it
    p2_fall = clk_rise[1:] + P2_FALL
    p1_rise = clk_rise + P1_RISE
    return {
        "clk": square(time, clk_rise, clk_fall),
        "p1": square(time, p1_rise, clk_fall + P1_FALL),
        "p1e": square(time, p1_rise, clk_fall + P1_FALL - P1E_LEAD),
        "p2": square(time, p2_rise, p2_fall),
        "ns": VDD - square(time, clk_rise + NS_DELAY, clk_fall + NS_DELAY),
        "nsb": square(time, clk_rise + NSB_DELAY, clk_fall + NSB_DELAY),
    }, p2_rise


def write_record(folder, name, columns, table, log):
    data = np.column_stack([table[column] for column in columns])
    np.savetxt(folder / name, data, header=" ".join(columns), comments="")
    (folder / "run.log").write_text(log)


def period_line(period):
    return f"clock_period_ns = {period * 1e9:g}\n"


def clock_lines(period, duty):
    return period_line(period) + f"clock_duty = {duty:g}\n"


def figures_of(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


@pytest.fixture
def run_in(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


# stage

STAGE_COLUMNS = ["time", "vod", "vid", "p1", "p1e", "p2", "clk", "ns", "nsb"]
STAGE_LEVELS = [-0.0875, -0.0625, -0.0375, -0.0125, 0.0125, 0.0375, 0.0625, 0.0875, 0.075, -0.075, 0.025, -0.025]
# error of each sample's output against 4.00 x its input, V; the largest is 7 mV
STAGE_ERRORS = [0.001, -0.002, 0.003, 0.0, -0.007, 0.004, 0.0, 0.002, -0.001, 0.005, 0.0, -0.003]


def stage_record(folder, period, printed=None, log_extra="", duty=0.5, printed_duty=None):
    """The stage deck's record: twelve levels, each changed in phase 2 a quarter period before
    clk rises after four periods, and an output that holds 4.00 x the sampled input plus a
    planted error from each amplifying phase on."""
    time = np.arange(0.0, 16.25 * period, STEP)
    table, p2_rise = phases(time, period, 17, duty)
    changes = (3.75 + np.arange(12)) * period
    vid = np.zeros_like(time)
    for change, level in zip(changes, STAGE_LEVELS):
        vid[time >= change] = 2 * level
    # sample k is taken in the period after its change and amplified from the p2 rise that follows
    vod = np.zeros_like(time)
    for number, (level, error) in enumerate(zip(STAGE_LEVELS, STAGE_ERRORS)):
        vod[time >= p2_rise[4 + number]] = 4 * 2 * level + error
    table |= {"time": time, "vid": vid, "vod": vod}
    log = clock_lines(printed or period, printed_duty or duty) + log_extra + "Transient analysis time = 3.25\n"
    write_record(folder, "stage.dat", STAGE_COLUMNS, table, log)


# at 200 ns and 0.55, p2 rises 12.5 ns after the middle of the period, so the fine window must
# follow the clk fall
@pytest.mark.parametrize("period, duty", [(100e-9, 0.45), (100e-9, 0.5), (100e-9, 0.55), (200e-9, 0.5), (200e-9, 0.55)])
def test_stage_samples_at_the_instants_of_its_period(run_in, capsys, period, duty):
    stage_record(run_in, period, duty=duty)
    table = post.measure.read_table(run_in / "stage.dat")
    assert post.clock(run_in, table, VDD) == pytest.approx((period, duty))
    edges = post.phase_edges(table, VDD)
    sampled, read, vid, vod = post.end_of_phase2_samples(table, edges, 4 * period, 16 * period)
    # sampled where p1e falls, from the fifth period on; read where clk rises again
    expected = (4 + duty + np.arange(12)) * period + P1_FALL - P1E_LEAD
    assert sampled == pytest.approx(expected, abs=1e-12)
    assert read == pytest.approx((5 + np.arange(12)) * period, abs=1e-12)
    assert vid == pytest.approx(2 * np.array(STAGE_LEVELS), abs=1e-9)
    assert vod - 4 * vid == pytest.approx(STAGE_ERRORS, abs=1e-9)

    post.stage()
    figures = figures_of(capsys)
    assert figures["error_pct"] == pytest.approx(100 * 0.007 / 1.4, rel=1e-6)
    assert figures["p1e_lead_ns"] == pytest.approx(P1E_LEAD * 1e9, rel=1e-6)
    assert figures["nonoverlap_ns"] == pytest.approx(0.7, rel=1e-6)
    assert figures["nonoverlap_max_ns"] == pytest.approx(1.5, rel=1e-6)
    assert figures["valid_margin_ns"] == pytest.approx(0.2, rel=1e-6)
    assert figures["cpu_s_per_us"] == pytest.approx(3.25 / (16.25 * period * 1e6), rel=1e-3)


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
@pytest.mark.parametrize("edge", ["P2_RISE", "P1_RISE"])
def test_stage_fails_where_a_phase_edge_lies_past_the_fine_steps(run_in, monkeypatch, edge, duty):
    # an edge 8 ns after its clk edge sits where the deck's fine time steps end
    monkeypatch.setattr(sys.modules[__name__], edge, 8e-9)
    stage_record(run_in, 200e-9, duty=duty)
    with pytest.raises(MeasurementError, match="8 ns after a clk edge, past the 7.5 ns of fine time steps"):
        post.stage()


def test_stage_fails_where_clk_disagrees_with_the_printed_period(run_in):
    # a deck that prints 100 ns but clocks the stage at 200 ns
    stage_record(run_in, 200e-9, printed=100e-9)
    with pytest.raises(MeasurementError, match="clk rising edges 200 ns apart, the deck printed a period of 100 ns"):
        post.stage()


@pytest.mark.parametrize("duty, printed", [(0.55, 0.45), (0.45, 0.55), (0.5, 0.55)])
def test_stage_fails_where_clk_disagrees_with_the_printed_duty(run_in, duty, printed):
    # the rising edges keep the period, so only the high time tells
    stage_record(run_in, 100e-9, duty=duty, printed_duty=printed)
    with pytest.raises(MeasurementError, match=rf"clk high for {duty * 100:g} ns, the deck printed a duty "
                                               rf"of {printed:g} \({printed * 100:g} ns\)"):
        post.stage()


def test_stage_fails_without_its_duty_line(run_in):
    # its fine time steps follow both clk edges, so a half-period guess could pass a record it misreads
    stage_record(run_in, 100e-9)
    (run_in / "run.log").write_text(period_line(100e-9))
    with pytest.raises(MeasurementError, match="0 clock_duty lines"):
        post.stage()


@pytest.mark.parametrize("printed, message", [("0", "not a share"), ("1", "not a share"), ("55", "not a share"),
                                              ("0.55%", "is not a number")])
def test_stage_fails_on_a_duty_that_is_no_share(run_in, printed, message):
    stage_record(run_in, 100e-9)
    (run_in / "run.log").write_text(period_line(100e-9) + f"clock_duty = {printed}\n")
    with pytest.raises(MeasurementError, match=message):
        post.stage()


@pytest.mark.parametrize("log, message", [
    ("Transient analysis time = 3.25\n", "0 clock_period_ns lines"),
    ("clock_period_ns = 200\nclock_period_ns = 200\nclock_duty = 0.5\n", "2 clock_period_ns lines"),
    ("clock_period_ns = 200\nclock_duty = 0.5\nclock_duty = 0.5\n", "2 clock_duty lines"),
    ("clock_period_ns = 2e-7s\n", "is not a number"),
    ("clock_period_ns = \n", "is not a number"),
    ("clock_period_ns = -200\n", "not positive"),
    ("clock_period_ns = nan\n", "not finite"),
])
def test_stage_fails_without_one_readable_period_line(run_in, log, message):
    stage_record(run_in, 200e-9)
    (run_in / "run.log").write_text(log)
    with pytest.raises(MeasurementError, match=message):
        post.stage()


def test_a_deck_echo_of_the_line_is_not_a_period(run_in):
    # the echo command itself, were it in a log, starts with echo and is not the printed line
    stage_record(run_in, 200e-9)
    (run_in / "run.log").write_text('echo "clock_period_ns = $&period_ns"\n')
    with pytest.raises(MeasurementError, match="0 clock_period_ns lines"):
        post.stage()


def test_a_log_missing_fails(run_in):
    stage_record(run_in, 200e-9)
    (run_in / "run.log").unlink()
    with pytest.raises(MeasurementError, match="no simulator log"):
        post.stage()


# settle

SETTLE_COLUMNS = ["time", "vod", "vid", "voc", "isupply", "p1", "p1e", "p2", "clk"]
SETTLE_TAU = 10e-9


def settle_record(folder, period, stop=None, common_mode_step=0.0, duty=0.5, printed_duty=None):
    """The settle deck's record: eleven clk pulses, then clk low and the last amplifying phase
    held, with the output settling from -0.7 V to +0.7 V with a 10 ns time constant from p2
    rising. The common mode moves by common_mode_step half-way through the pre-roll's settled
    check."""
    time = np.arange(0.0, stop or (10 + duty) * period + 2.1e-6, STEP)
    table, p2_rise = phases(time, period, 11, duty)
    edge = p2_rise[-1]
    vid = np.where(time < 9.75 * period, -0.175, 0.175)
    vod = np.where(time < edge, -0.7, 0.7 - 1.4 * np.exp(-(time - edge) / SETTLE_TAU))
    voc = np.where(time < 7.5 * period, 0.9, 0.9 + common_mode_step)
    isupply = np.full_like(time, 0.7e-3)
    table |= {"time": time, "vid": vid, "vod": vod, "voc": voc, "isupply": isupply}
    write_record(folder, "settle.dat", SETTLE_COLUMNS, table, clock_lines(period, printed_duty or duty))
    return edge


@pytest.mark.parametrize("period, duty", [(100e-9, 0.45), (100e-9, 0.5), (100e-9, 0.55), (200e-9, 0.5)])
def test_settle_reads_where_clk_would_rise(run_in, capsys, period, duty):
    edge = settle_record(run_in, period, duty=duty)
    post.settle()
    figures = figures_of(capsys)
    # clk fell last at 10 periods and the duty, so it would rise again at 11 periods, 2.5 ns
    # short of the low part of a period after p2 rose
    amplifying = 11 * period - edge
    assert amplifying == pytest.approx((1 - duty) * period - P2_RISE)
    assert figures["amplifying_ns"] == pytest.approx(amplifying * 1e9, rel=1e-6)
    error = 100 * 1.4 / 0.7 * np.exp(-amplifying / SETTLE_TAU)
    assert figures["error_clk_pct"] == pytest.approx(error, rel=1e-3)
    assert figures["error_pct"] == pytest.approx(200 * np.exp(-9.0), rel=1e-3)
    assert figures["error45_pct"] == pytest.approx(200 * np.exp(-4.5), rel=1e-3)
    assert figures["step_v"] == pytest.approx(1.4, rel=1e-6)


def test_settle_clk_reading_follows_the_duty(run_in, capsys):
    # a 55% duty leaves 10 ns less to settle than a 45% one at 100 ns: e^1 more error
    settle_record(run_in, 100e-9, duty=0.55)
    post.settle()
    short = figures_of(capsys)["error_clk_pct"]
    settle_record(run_in, 100e-9, duty=0.45)
    post.settle()
    long = figures_of(capsys)["error_clk_pct"]
    assert short / long == pytest.approx(np.exp(1.0), rel=1e-3)


@pytest.mark.parametrize("duty, printed", [(0.55, 0.45), (0.45, 0.5)])
def test_settle_fails_where_clk_disagrees_with_the_printed_duty(run_in, duty, printed):
    settle_record(run_in, 100e-9, duty=duty, printed_duty=printed)
    with pytest.raises(MeasurementError, match=f"clk high for {duty * 100:g} ns, the deck printed a duty of {printed:g}"):
        post.settle()


def test_settle_fails_without_its_duty_line(run_in):
    settle_record(run_in, 100e-9)
    (run_in / "run.log").write_text(period_line(100e-9))
    with pytest.raises(MeasurementError, match="0 clock_duty lines"):
        post.settle()


def test_settle_clk_reading_differs_between_the_rates(run_in, capsys):
    # half the period leaves 50 ns less to settle: e^5 more error
    settle_record(run_in, 100e-9)
    post.settle()
    fast = figures_of(capsys)["error_clk_pct"]
    settle_record(run_in, 200e-9)
    post.settle()
    slow = figures_of(capsys)["error_clk_pct"]
    assert fast / slow == pytest.approx(np.exp(5.0), rel=1e-3)


def test_settle_fails_when_the_record_ends_before_the_reading(run_in):
    # the record stops 10 ns after p2 rose, before clk would rise
    settle_record(run_in, 100e-9, stop=10.5 * 100e-9 + P2_RISE + 10e-9)
    with pytest.raises(MeasurementError, match="record ends before clk would rise"):
        post.settle()


def test_settle_fails_when_p2_has_not_risen_after_the_last_clk_fall(run_in):
    settle_record(run_in, 100e-9)
    table = post.measure.read_table(run_in / "settle.dat")
    # p2 held low from the last clk fall: its last rise belongs to the phase before
    table["p2"][table["time"] > 10.5 * 100e-9] = 0.0
    write_record(run_in, "settle.dat", SETTLE_COLUMNS, table, clock_lines(100e-9, 0.5))
    with pytest.raises(MeasurementError, match="p2 rose before the last clk fall"):
        post.settle()


@pytest.mark.parametrize("step, passes", [(0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_settle_fails_when_the_common_mode_still_moves_before_the_step(run_in, capsys, step, passes):
    settle_record(run_in, 100e-9, common_mode_step=step)
    if passes:
        post.settle()
        assert figures_of(capsys)["start_cm_mv"] == pytest.approx(0.9, rel=1e-3)
    else:
        with pytest.raises(MeasurementError, match="had not settled"):
            post.settle()


# power

def power_record(folder, period, printed, duty=0.5, log_extra=""):
    time = np.arange(0.0, 2e-6, STEP)
    clk = np.where(np.mod(time + 1e-12, period) < duty * period, VDD, 0.0)
    write_record(folder, "power.dat", ["time", "clk"], {"time": time, "clk": clk}, period_line(printed) + log_extra)


@pytest.mark.parametrize("period", [100e-9, 200e-9])
def test_power_accepts_a_clock_at_the_printed_period(run_in, capsys, period):
    power_record(run_in, period, printed=period)
    post.power()
    assert f"clk rises every {period * 1e9:g} ns" in capsys.readouterr().out


@pytest.mark.parametrize("period, printed", [(200e-9, 100e-9), (100e-9, 200e-9)])
def test_power_fails_where_clk_disagrees_with_the_printed_period(run_in, period, printed):
    power_record(run_in, period, printed=printed)
    with pytest.raises(MeasurementError, match="the deck printed a period"):
        post.power()


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_power_takes_a_deck_with_no_duty_line_at_half_the_period(run_in, duty):
    power_record(run_in, 100e-9, printed=100e-9, duty=duty)
    with pytest.raises(MeasurementError, match=f"clk high for {duty * 100:g} ns, a deck with no clock_duty line is taken at 0.5 \\(50 ns\\)"):
        post.power()


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_power_reads_a_printed_duty(run_in, capsys, duty):
    power_record(run_in, 100e-9, printed=100e-9, duty=duty, log_extra=f"clock_duty = {duty:g}\n")
    post.power()
    assert "clk rises every 100 ns" in capsys.readouterr().out


def test_power_fails_without_its_record(run_in):
    (run_in / "run.log").write_text(period_line(100e-9))
    with pytest.raises(MeasurementError, match="no such result file"):
        post.power()


# decks with fixed times

HOLD_COLUMNS = ["time", "vbus", "sense", "vtop", "clk"]


def hold_record(folder, period, log):
    """Offset mode held from 3.4 us, read at 4.4 and 6.4 us, the top plates' common mode falling
    by 0.35 mV between the readings."""
    time = np.arange(0.0, 8e-6, 1e-9)
    clk = np.where(np.mod(time + 1e-12, period) < period / 2, VDD, 0.0)
    sense = np.where(time >= 3.4e-6, VDD, 0.0)
    vbus = np.full_like(time, 2e-3) + 1e-6 * (time > 5e-6)
    # 0.175 mV/us from 4 us to 7 us, past both readings
    vtop = 0.9 - 0.175e-3 * np.clip((time - 4e-6) / 1e-6, 0.0, 3.0)
    table = {"time": time, "vbus": vbus, "sense": sense, "vtop": vtop, "clk": clk}
    write_record(folder, "hold.dat", HOLD_COLUMNS, table, log)


def test_hold_refers_the_drift_with_the_printed_input_capacitance(run_in, capsys):
    hold_record(run_in, 200e-9, "clock_period_ns = 200\ncin_pf = 0.4\ncin_cm_pf = 0.11\n")
    post.hold()
    figures = figures_of(capsys)
    assert figures["top_drift_mv"] == pytest.approx(-0.35, rel=1e-6)
    assert figures["measured_drift_uv"] == pytest.approx(0.25, rel=1e-6)
    # 2 (0.5 + 0.4)/0.5 x 0.35 mV / 4
    assert figures["drift_mv"] == pytest.approx(3.6 * 0.35 / 4, rel=1e-6)


@pytest.mark.parametrize("log, message", [
    ("clock_period_ns = 200\n", "0 cin_pf lines"),
    ("clock_period_ns = 200\ncin_pf = 0\n", "not a capacitance"),
    ("clock_period_ns = 100\ncin_pf = 0.4\n", "clk rising edges 200 ns apart"),
])
def test_hold_fails_without_a_measured_capacitance_or_with_another_period(run_in, log, message):
    hold_record(run_in, 200e-9, log)
    with pytest.raises(MeasurementError, match=message):
        post.hold()


def test_hold_fails_at_a_period_its_fixed_times_do_not_assume(run_in):
    # clocked and printed at 100 ns alike: the record agrees, but the deck's times are for 200 ns
    hold_record(run_in, 100e-9, "clock_period_ns = 100\ncin_pf = 0.4\n")
    with pytest.raises(MeasurementError, match="fixed times are for a clock period of 200 ns"):
        post.hold()


# noise

def test_noise_fails_without_its_measured_input_capacitance(run_in):
    # the log of a deck that still used a fixed capacitance: no cin_pf line
    (run_in / "run.log").write_text("op_cm_mv = 1.9\n")
    with pytest.raises(MeasurementError, match="0 cin_pf lines"):
        post.noise()
