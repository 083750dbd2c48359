"""Model bench: the behavioural model against the transistors at the corner that signoff sets,
run from the project root as `python3 -m tamset.model_bench`."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from tamset import measure, model
from tamset.measure import MeasurementError
from tamset.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = 1.4
GAIN = 4.0
READ_90 = 90e-9
READ_45 = 45e-9
# ff_cold is within the model's static difference by about 23 ns, after which a halved
# slewing current no longer shows there, so the early read is at 20 ns
READ_20 = 20e-9
OUTPUT_STEP = 0.7
NOISE_FREQUENCY = 10e6
GM_FREQUENCY = 1e6
CAP_FREQUENCY = 10e6
SERIES_FREQUENCY = 40e6
TRANSFER_TARGETS = (-0.7, -0.525, -0.35, -0.175, -0.01, 0.0, 0.01, 0.175, 0.35, 0.525, 0.7)
SWITCH_POINTS = 71
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                       r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                       r"^Undefined parameter|Unable to open input file|Transient op started", re.M)


class SimulationError(Exception):
    """An ngspice run that failed or left a result that cannot be trusted."""


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; the bench runs under signoff")
    return value


def kit_cells(netlist_text):
    """The kit's standard cells that the logic and the bench loads use and the netlist lacks.

    The synthesised logic picks its own cells, so they are taken from the kit's netlist, as
    signoff takes them for a plain deck.
    """
    wanted = set()
    for path in (ROOT / "build/tamset_logic.spice", ROOT / "benches/loads.inc"):
        if not path.is_file():
            raise SimulationError(f"{path}: missing (make logic builds the logic netlist)")
        wanted |= {name.lower() for name in re.findall(r"(?i)\bsky130_fd_sc_hd__\w+", path.read_text())}
    present = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    wanted -= present
    if not wanted:
        return ""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NETLIST
    if not kit.is_file():
        raise SimulationError(f"{kit}: the kit's standard-cell netlist is missing")
    parts = {part.split(None, 1)[0].lower(): ".subckt " + part.rstrip()
             for part in re.split(r"(?i)\n\.subckt\s", "\n" + kit.read_text())[1:]}
    absent = sorted(wanted - parts.keys())
    if absent:
        raise SimulationError(f"the kit defines none of {', '.join(absent)}")
    return "\n".join(parts[name] for name in sorted(wanted)) + "\n"


def next_stage_subcircuit():
    text = (ROOT / "benches/loads.inc").read_text()
    found = re.search(r"(?ims)^\.subckt next_stage\b.*?^\.ends next_stage\b", text)
    if not found:
        raise SimulationError("benches/loads.inc has no next_stage subcircuit")
    return found.group(0) + "\n"


def from_template(name, header, netlist):
    text = (ROOT / "benches" / name).read_text()
    for key, value in (("$SIGNOFF_HEADER", f'"{header}"'), ("$SIGNOFF_NETLIST", f'"{netlist}"'), ("$ROOT", str(ROOT))):
        text = text.replace(key, value)
    return text


def settle_deck(header, netlist):
    """benches/settle.sp with the corner's models and netlist, cut after the last amplifying phase.

    The step, clock, sources and loads stay as in the deck. Its record runs on for 2 us to
    find the final value, which the model bench does not need, so the transient stops at
    1.25 us, about 145 ns into the last amplifying phase.
    """
    title, _, body = (ROOT / "benches/settle.sp").read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    body, count = re.subn(r"(?m)^(tran\s+\S+\s+)\S+(.*)$", r"\g<1>1.25u\g<2>", body)
    if count != 1:
        raise SimulationError(f"benches/settle.sp has {count} tran lines, expected one")
    if body.count("\n.control") != 1 or not re.search(r"(?m)^\.param clock_period=", body):
        raise SimulationError("benches/settle.sp has no single control block or no clock_period")

    # with the deck's 0.5 ns step the crossing of p2, the model's time zero, comes out up to
    # 0.24 ns early (ss_hot), which moves the transistors' error at 20 ns by 0.05% of full scale.
    # a source with corners every 10 to 15 ps from 2 to 10 ns after the last clock fall puts the
    # simulator's points on that edge, and drives nothing.
    grid = "vgrid grid 0 pulse(0 1 {5.5*clock_period + 2n} 10p 10p 15p 50p 160)\nrgrid grid 0 1meg\n"
    body = body.replace("\n.control", "\n" + grid + ".control")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n.include kit_cells.spice\n{body}'


def simulate(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    found = LOG_ERROR.search(report)
    if done.returncode != 0 or found:
        cause = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({cause}); see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: ngspice wrote no {output}; see {log}")
    return report


def at(table, column, where, scale="frequency"):
    """Value of a column at one point of the scale, which must be a point of the table."""
    index = np.nonzero(np.isclose(table[scale], where, rtol=1e-9))[0]
    if index.size != 1:
        raise MeasurementError(f"no {scale} point at {where:g}")
    return table[column][index[0]]


def ota_parameters(folder, report):
    rows = re.findall(r"(?m)^transfer (\S+) (\S+) (\S+) (\S+)\s*$", report)
    if len(rows) != len(TRANSFER_TARGETS):
        raise MeasurementError(f"{len(rows)} operating points of the OTA gain, expected {len(TRANSFER_TARGETS)}")
    try:
        transfer = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise MeasurementError("an OTA operating point is not a number") from None
    target, output, held, common = transfer.T
    if np.any(np.abs(output - target) > 5e-3) or np.any(np.abs(common - 0.9) > 5e-3):
        raise MeasurementError("an OTA operating point is off its target")
    rest = target == 0
    if rest.sum() != 1:
        raise MeasurementError("no OTA operating point at zero output")
    input_needed = held - held[rest][0]

    def secant(level):
        point = np.nonzero(target == level)[0]
        if point.size != 1 or input_needed[point[0]] == 0:
            raise MeasurementError(f"no usable OTA operating point at {level} V")
        return (output[point[0]] - output[rest][0]) / input_needed[point[0]]

    small = 0.5 * (secant(0.01) + secant(-0.01))

    source = measure.read_table(folder / "ota_input.dat", ["frequency", "gm_real", "gm_imag", "cin_p", "cin_n"])
    gm_real = at(source, "gm_real", GM_FREQUENCY)
    gm_imag = at(source, "gm_imag", GM_FREQUENCY)
    if abs(gm_imag) > 0.05 * abs(gm_real):
        raise MeasurementError("the short-circuit transconductance is not real at 1 MHz")
    gm1 = abs(gm_real)
    c_in = 0.5 * (at(source, "cin_p", CAP_FREQUENCY) + at(source, "cin_n", CAP_FREQUENCY))

    # excess phase at 10 MHz, taken as a delay
    lag = -math.atan2(math.copysign(1, gm_real) * at(source, "gm_imag", CAP_FREQUENCY),
                      abs(at(source, "gm_real", CAP_FREQUENCY)))
    if not 0 <= lag < 0.5:
        raise MeasurementError(f"the OTA's phase lag at 10 MHz is {lag:.3f} rad, outside 0 to 0.5")
    delay = lag / (2 * math.pi * CAP_FREQUENCY)

    loaded = measure.read_table(folder / "ota_output.dat", ["frequency", "cout_p", "cout_n"])
    c_out = 0.5 * (at(loaded, "cout_p", CAP_FREQUENCY) + at(loaded, "cout_n", CAP_FREQUENCY))

    noise = measure.read_table(folder / "ota_noise.dat", ["frequency", "onoise_spectrum"])
    frequency, density = noise["frequency"], noise["onoise_spectrum"]
    if frequency[0] > NOISE_FREQUENCY or frequency[-1] < NOISE_FREQUENCY or np.any(density <= 0):
        raise MeasurementError("the OTA noise sweep does not cover 10 MHz with a positive density")
    current_density = math.exp(np.interp(math.log(NOISE_FREQUENCY), np.log(frequency), np.log(density)))

    step = measure.read_table(folder / "ota_step.dat", ["time", "current"])
    if step["time"][-1] < 59e-9:
        raise MeasurementError("the OTA step transient stopped early")
    up = step["current"][(step["time"] > 20e-9) & (step["time"] < 29e-9)]
    down = step["current"][(step["time"] > 50e-9) & (step["time"] < 59e-9)]
    if up.size == 0 or down.size == 0 or np.sign(up.mean()) == np.sign(down.mean()):
        raise MeasurementError("the OTA output current did not follow the input step")
    i_slew = 0.5 * (abs(up.mean()) + abs(down.mean()))

    sweep = measure.read_table(folder / "ota_current.dat", ["v-sweep", "current"])
    edge = 2 * i_slew / gm1
    if not sweep["v-sweep"][0] < edge < sweep["v-sweep"][-1]:
        raise MeasurementError(f"the OTA current sweep misses the edge of the linear range, {edge:.3f} V")
    knee = abs(np.interp(edge, sweep["v-sweep"], sweep["current"])) / i_slew

    return {"gm1": gm1, "a0": secant(OUTPUT_STEP), "a0_small": small, "i_slew": i_slew, "c_in": c_in,
            "c_out": c_out, "current_density": current_density, "knee_share": knee, "delay": delay,
            "transfer": np.column_stack([output, input_needed]).tolist()}


def switch_parameters(folder):
    table = measure.read_table(folder / "switch.dat", ["v-sweep", "r_middle", "r_feedback"])
    if table["v-sweep"].size != SWITCH_POINTS:
        raise MeasurementError(f"the switch sweep stopped after {table['v-sweep'].size} of {SWITCH_POINTS} points")
    if np.any(table["r_middle"] <= 0) or np.any(table["r_feedback"] <= 0):
        raise MeasurementError("a switch resistance is not positive")
    return {"r_middle": table["r_middle"].max(), "r_feedback": table["r_feedback"].max()}


def capacitances(folder):
    names = ["c1p", "c2p", "c1n", "c2n", "tp_total", "tn_total", "switch_tp", "switch_tn",
             "switch_outp", "switch_outn", "cmfb_outp", "cmfb_outn", "load_outp", "load_outn"]
    table = measure.read_table(folder / "caps.dat", ["frequency", *names])
    value = {name: at(table, name, CAP_FREQUENCY) for name in names}
    if any(number <= 0 for number in value.values()):
        raise MeasurementError("a capacitance is not positive")
    c1 = 0.5 * (value["c1p"] + value["c1n"])
    c2 = 0.5 * (value["c2p"] + value["c2n"])
    array_top = 0.5 * (value["tp_total"] - value["c1p"] - value["c2p"] + value["tn_total"] - value["c1n"] - value["c2n"])
    return {"c1": c1, "c2": c2,
            "c_p": array_top + 0.5 * (value["switch_tp"] + value["switch_tn"]),
            "c_load": 0.5 * (value["load_outp"] + value["load_outn"] + value["switch_outp"] + value["switch_outn"]),
            "c_cmfb": 0.5 * (value["cmfb_outp"] + value["cmfb_outn"])}


def series_branch(low, high):
    """Split one load into a direct capacitance and a capacitance behind a series resistance.

    low and high are (angular frequency, capacitance, conductance) at two frequencies. A branch
    C_s behind R has G/w^2 = C_s tau/(1 + (w tau)^2) with tau = R C_s, so the fall of G/w^2
    between the two frequencies gives tau. Returns (direct, C_s, tau).
    """
    (w_low, c_low, g_low), (w_high, _, g_high) = low, high
    if g_low <= 0 or g_high <= g_low:
        raise MeasurementError("a load's conductance is not positive and rising with frequency")
    k_low, k_high = g_low / w_low ** 2, g_high / w_high ** 2
    tau_squared = (k_low - k_high) / (k_high * w_high ** 2 - k_low * w_low ** 2)
    if tau_squared > 0:
        tau = math.sqrt(tau_squared)
        stretch = 1 + (w_low * tau) ** 2
        series = k_low * stretch / tau
        if series / stretch <= c_low:
            return c_low - series / stretch, series, tau

    # G/w^2 too flat to resolve tau: the whole load behind one resistance, same to first order
    return 0.0, c_low, k_low / c_low


def output_loads(folder):
    """Loads on each output at the final output of the step, where the end of the settling runs.

    The switch block's junctions sit on the output directly. The CMFB and the next stage with
    the test bus are each split into a direct part and a branch behind a series resistance.
    """
    names = ["switch_c", "switch_g", "cmfb_c", "cmfb_g", "load_c", "load_g"]
    table = measure.read_table(folder / "loads.dat", ["frequency", *names])

    def group(name):
        return [(2 * math.pi * frequency, at(table, f"{name}_c", frequency), at(table, f"{name}_g", frequency))
                for frequency in (CAP_FREQUENCY, SERIES_FREQUENCY)]

    switch = at(table, "switch_c", CAP_FREQUENCY)
    if switch <= 0:
        raise MeasurementError("the switch block's output capacitance is not positive")
    cmfb_direct, cmfb_series, cmfb_tau = series_branch(*group("cmfb"))
    load_direct, load_series, load_tau = series_branch(*group("load"))
    return {"c_direct": switch + cmfb_direct + load_direct, "c_cmfb_series": cmfb_series,
            "tau_cmfb_series": cmfb_tau, "c_load_series": load_series, "tau_load_series": load_tau}


def transistor_step(folder, vdd):
    """Input sampled before the last amplifying phase, and that phase's start, from the settle deck."""
    table = measure.read_table(folder / "settle.dat", ["time", "vod", "vid", "p1e", "p2", "clk"])
    rises = measure.crossings(table["time"], table["p2"], vdd / 2, rising=True)
    if rises.size == 0:
        raise MeasurementError("no amplifying phase in the settling record")
    edge = rises[-1]
    falls = measure.crossings(table["time"], table["clk"], vdd / 2, rising=False)
    falls = falls[falls < edge]
    if falls.size == 0 or not 2.5e-9 < edge - falls[-1] < 9.5e-9:
        raise MeasurementError("p2 rises outside the fine time grid, 2.5 to 9.5 ns after the clock falls")
    if edge + READ_90 + 5e-9 > table["time"][-1]:
        raise MeasurementError("the settling record ends inside the last amplifying phase")
    samples = measure.crossings(table["time"], table["p1e"], vdd / 2, rising=False)
    samples = samples[samples < edge]
    if samples.size == 0:
        raise MeasurementError("no sampling instant before the amplifying phase")
    vid = measure.value_at(table["time"], table["vid"], samples[-1])[0]
    output = measure.value_at(table["time"], table["vod"], [edge, edge + READ_20, edge + READ_45, edge + READ_90])
    return vid, output


def share(value):
    return 100 * value / FULL_SCALE


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    netlist_path = Path(setting("SIGNOFF_NETLIST"))
    vdd = float(setting("SIGNOFF_VDD"))
    temp_c = float(setting("SIGNOFF_TEMP"))

    netlist = str(netlist_path)
    (folder / "kit_cells.spice").write_text(kit_cells(netlist_path.read_text()))
    (folder / "next_stage.spice").write_text(next_stage_subcircuit())

    # block decks, then the stage on transistors
    report = simulate(folder, "model_ota", from_template("model_ota.sp", header, netlist),
                      ["ota_input.dat", "ota_output.dat", "ota_noise.dat", "ota_step.dat", "ota_current.dat"])
    ota = ota_parameters(folder, report)
    simulate(folder, "model_switch", from_template("model_switch.sp", header, netlist), ["switch.dat"])
    switches = switch_parameters(folder)
    simulate(folder, "model_caps", from_template("model_caps.sp", header, netlist), ["caps.dat", "loads.dat"])
    caps = capacitances(folder)
    loads = output_loads(folder)
    simulate(folder, "model_settle", settle_deck(header, netlist), ["settle.dat"])
    vid, transistors = transistor_step(folder, vdd)

    parameters = model.Parameters(
        temp_c=temp_c, gm1=ota["gm1"], a0=ota["a0"], i_slew=ota["i_slew"], c_in=ota["c_in"], c_out=ota["c_out"],
        c_load=caps["c_load"], c_cmfb=caps["c_cmfb"], c1=caps["c1"], c2=caps["c2"], c_p=caps["c_p"],
        alpha_gamma=model.alpha_gamma(ota["current_density"], ota["gm1"], temp_c),
        r_feedback=switches["r_feedback"], r_middle=switches["r_middle"], ota_delay=ota["delay"], **loads)

    # errors against 4.00 x input, 20, 45 and 90 ns into the amplifying phase
    reads = np.array([READ_20, READ_45, READ_90])
    target = GAIN * vid
    measured = transistors[1:] - target
    estimate = parameters.output(reads, vid) - target
    gm1_half = parameters.replaced(gm1=parameters.gm1 / 2).output(reads, vid) - target
    slew_half = parameters.replaced(i_slew=parameters.i_slew / 2).output(reads, vid) - target
    piecewise = parameters.output(reads, vid, piecewise=True) - target
    final = parameters.gain * vid
    own = np.abs(parameters.output(reads, vid) - final) / abs(final) * 100

    figures = {
        "agreement_pct": abs(share(estimate[2] - measured[2])),
        "agreement45_pct": abs(share(estimate[1] - measured[1])),
        "agreement45_gm1_half_pct": abs(share(gm1_half[1] - measured[1])),
        "agreement45_slew_half_pct": abs(share(slew_half[1] - measured[1])),
        "agreement45_piecewise_pct": abs(share(piecewise[1] - measured[1])),
        "agreement20_pct": abs(share(estimate[0] - measured[0])),
        "agreement20_gm1_half_pct": abs(share(gm1_half[0] - measured[0])),
        "agreement20_slew_half_pct": abs(share(slew_half[0] - measured[0])),
        "agreement20_piecewise_pct": abs(share(piecewise[0] - measured[0])),
        "error90_pct": share(estimate[2]),
        "error45_pct": share(estimate[1]),
        "error20_pct": share(estimate[0]),
        "transistor_error90_pct": share(measured[2]),
        "transistor_error45_pct": share(measured[1]),
        "transistor_error20_pct": share(measured[0]),
        "transistor_start_mv": 1e3 * transistors[0],
        "settle90_pct": own[2],
        "settle45_pct": own[1],
        "noise_uv": 1e6 * math.sqrt(parameters.noise()),
        "gm1_ms": 1e3 * parameters.gm1,
        "a0": parameters.a0,
        "a0_db": 20 * math.log10(parameters.a0),
        "a0_small_db": 20 * math.log10(ota["a0_small"]),
        "i_slew_ua": 1e6 * parameters.i_slew,
        "knee_share": ota["knee_share"],
        "c_in_pf": 1e12 * parameters.c_in,
        "c_out_pf": 1e12 * parameters.c_out,
        "c_load_pf": 1e12 * parameters.c_load,
        "c_cmfb_pf": 1e12 * parameters.c_cmfb,
        "c_p_pf": 1e12 * parameters.c_p,
        "c1_pf": 1e12 * parameters.c1,
        "c2_pf": 1e12 * parameters.c2,
        "c_ltot_pf": 1e12 * parameters.c_ltot,
        "beta": parameters.beta,
        "gain": parameters.gain,
        "tau_ns": 1e9 * parameters.tau,
        "single_pole_tau_ns": 1e9 * parameters.single_pole_tau,
        "ota_delay_ns": 1e9 * parameters.ota_delay,
        "c_direct_pf": 1e12 * parameters.c_direct,
        "c_cmfb_series_pf": 1e12 * parameters.c_cmfb_series,
        "tau_cmfb_series_ns": 1e9 * parameters.tau_cmfb_series,
        "c_load_series_pf": 1e12 * parameters.c_load_series,
        "tau_load_series_ns": 1e9 * parameters.tau_load_series,
        "alpha_gamma": parameters.alpha_gamma,
        "r_feedback_ohm": parameters.r_feedback,
        "r_middle_ohm": parameters.r_middle,
        "switch_tau_share_pct": 100 * parameters.switch_time_constant / parameters.tau,
    }
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime

    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "vid": vid,
              "parameters": {name: getattr(parameters, name) for name in parameters.__dataclass_fields__},
              "ota_transfer": ota["transfer"], "figures": figures}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"input {vid:+.5f} V, transistors {transistors[0]:+.5f} V at the start of the amplifying phase")
    print("model: tanh slewing law on the loop's time constant, parameters from the OTA, switch and capacitor "
          "decks at this corner")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ModelError, SimulationError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
