"""Keastep model bench: parameters from block runs, then model against transistors."""

import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from keastep.capture import captures
from keastep import capacitance, decks
from keastep.loop import write_deck as write_loop_deck
from keastep.waveform import MeasurementError, last_exit, load, logic_level

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit" / "keastep.sp"
BURST = ROOT / "bench" / "keastep_burst.sp"
DECKS = ROOT / "model" / "decks"
SOURCES = [ROOT / "rtl" / "keastep_seq.sv", ROOT / "model" / "keastep_model.sv", ROOT / "model" / "keastep_burst_tb.sv"]

VCM = 0.9
GAIN_LEVELS = (0.65, 0.7, 0.775, 0.85, 0.9, 0.95, 1.025, 1.1, 1.15)
RESTART_BAND = 0.01
RESTART_NODES = ("tail", "xdut.vcasn", "xdut.vcasp")

# Burst timing of the function bench: en 0.1 ns after a rising clock edge,
# vin changed 30 ns into each hold phase
ENABLE_NS = 52.65
FIRST_CHANGE_NS = 192.7
SAMPLE_NS = 100.0
CALIBRATION_LEVELS = (VCM,) * 3
LEVELS = (0.65, 1.15, 0.7, 1.1, 0.85, 0.95)
LEVELS_GAIN2 = (0.775, 1.025, 0.8, 0.95, 0.85, 1.0)
GAIN2 = {"gain2": 1}
TIMING_AGREEMENT_NS = 0.5
SEQUENCER = ROOT / "build" / "rtl" / "keastep_seq.vvp"


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Decks

def expand(path, titled=False):
    """Text of a deck fragment with its includes inlined and $ROOT made absolute.

    A whole bench deck is titled, and its title line is dropped.

    The sequencer's compiled file is named ./keastep_seq.vvp, and each deck that
    uses it gets its own copy beside it, as signoff's own runs do.
    """
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; run make all first")
    lines = []
    for line in path.read_text().splitlines()[1 if titled else 0:]:
        line = line.replace("$ROOT/build/rtl/keastep_seq.vvp", "./keastep_seq.vvp").replace("$ROOT", str(ROOT))
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match:
            included = pathlib.Path(match.group(1))
            lines.append(expand(included if included.is_absolute() else ROOT / included))
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_parameters(text, values):
    """Deck text with the default of each named .param replaced."""
    for name, value in values.items():
        text, count = re.subn(rf"^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value}", text, flags=re.I | re.M)
        if count == 0:
            raise MeasurementError(f"the deck sets no parameter {name}")
    return text


def write_deck(folder, name, title, body, top=None):
    text = [title, f".include {decks.environment('SIGNOFF_HEADER')}", f".include {decks.environment('SIGNOFF_NETLIST')}"]
    if top is not None:
        if not top.is_file():
            raise MeasurementError(f"{top} is missing; run make all first")
        text.append(f".include {top}")
    # Run each deck in its own folder
    (folder / name).mkdir(exist_ok=True)
    deck = folder / name / f"{name}.sp"
    if "keastep_seq.vvp" in body:
        if not SEQUENCER.is_file():
            raise MeasurementError(f"{SEQUENCER} is missing; run make all first")
        shutil.copy(SEQUENCER, folder / name / "keastep_seq.vvp")
    deck.write_text("\n".join(text) + "\n" + body)
    return deck


# Block figures

def sweep_columns(path, names):
    """Columns of a DC sweep written by wrdata, whose first column is the swept source."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or rows[0][0] != "v-sweep":
        raise MeasurementError(f"{path}: not a DC sweep")
    header = rows[0]
    columns = []
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}")
        index = header.index(name)
        try:
            values = [float(row[index]) for row in rows[1:]]
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}: a row is short or not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: a value is not finite")
        columns.append(values)
    return columns


def chord_gains(folder):
    out, inn = sweep_columns(folder / "gain" / "gain.dat", ("v(out)", "v(inn)"))

    def at_level(level):
        for index in range(1, len(out)):
            if (out[index - 1] - level) * (out[index] - level) <= 0 and out[index] != out[index - 1]:
                share = (level - out[index - 1]) / (out[index] - out[index - 1])
                return inn[index - 1] + share * (inn[index] - inn[index - 1])
        raise MeasurementError(f"the OTA never reaches {level} V in the gain sweep ({out[0]:.3f} to {out[-1]:.3f} V)")

    if len(out) < 10:
        raise MeasurementError("the gain sweep has too few points")
    reference = at_level(VCM)
    gains = {}
    for level in GAIN_LEVELS:
        if level == VCM:
            step = 0.01
            delta = at_level(VCM - step) - at_level(VCM + step)
            gains[level] = 2 * step / delta
        else:
            gains[level] = (level - VCM) / (reference - at_level(level))
        if not gains[level] > 0:
            raise MeasurementError(f"the chord gain at {level} V is not positive")
    return gains


def loop_figures(output):
    """Hold-loop figures from the loop bench's output."""
    crossover = decks.echoed(output, "fc_hold_mhz") * 1e6
    margin = decks.echoed(output, "pm_hold_deg")
    beta = decks.echoed(output, "beta_hold")
    if not 0 < margin < 90:
        raise MeasurementError(f"a phase margin of {margin:.1f} deg cannot come from one integrator and one pole")
    # Fit one integrator and p2 to the crossover and its phase margin
    p2 = crossover / math.tan(math.radians(90 - margin))
    unity = crossover * math.sqrt(1 + (crossover / p2) ** 2)
    return {"beta": beta, "gbw": unity / beta, "p2": p2, "crossover": crossover, "margin": margin}


TRACK_LEVELS = 6
# Tracking windows from the phi1 rise to the phi1e fall, and the smallest residue kept
TRACK_WINDOW = {0: 25e-9, 1: 30e-9}
TRACK_FLOOR = 1e-5


def table_value(table, level):
    """Linear interpolation of a {level: value} table, flat beyond its ends, as the model reads it."""
    points = sorted(table.items())
    if level <= points[0][0]:
        return points[0][1]
    for (low, low_value), (high, high_value) in zip(points, points[1:]):
        if level <= high:
            return low_value + (high_value - low_value) * (level - low) / (high - low)
    return points[-1][1]


def tracking_table(output, figures, gains, gain2):
    """Level and tracking time constant at each sample of the track deck, levels rising.

    Each sample tracks vin from vcm for the window of its gain. What its held
    output falls short of the level that the other terms of the model give is
    the share of vin - vcm that the plates kept of their start at vcm, and
    the time constant is the one that leaves that share over the window. A
    share under the floor, or past vin, is taken as the floor.
    """
    suffix = "_gain2" if gain2 else ""
    moved_per_volt = (figures["cs"] + (figures["cs2"] if gain2 else 0.0)) / (figures["cf"] + figures["cxo"])
    offset = figures["vos" + suffix]
    window = TRACK_WINDOW[gain2]
    table = []
    for number in range(1, TRACK_LEVELS + 1):
        level = decks.echoed(output, f"track_level_v{number}")
        held = decks.echoed(output, f"track_held_v{number}")
        moved = moved_per_volt * (level - VCM)
        if abs(moved) < 1e-3:
            raise MeasurementError(f"the track deck's level {level:.4f} V lies too near vcm to read its tracking")
        settled = moved * (1 - 1 / (table_value(gains, VCM + offset + moved) * figures["beta" + suffix]))
        share = 1 - (held - VCM - offset) / settled
        if share >= 1:
            raise MeasurementError(f"the sample at {level:.4f} V holds {held:.5f} V, which tracked nothing")
        table.append((level, window / math.log(1 / max(share, TRACK_FLOOR))))
    if any(later[0] <= earlier[0] for earlier, later in zip(table, table[1:])):
        raise MeasurementError("the track deck's levels do not rise")
    return table


def restart_time(folder):
    waveform = load(folder / "restart" / "restart.dat", ("en",) + RESTART_NODES)
    rises = waveform.crossings("en", float(os.environ.get("SIGNOFF_DVDD", "1.8")) / 2, 1)
    if not rises:
        raise MeasurementError("en never rises in the restart run")
    start = rises[0]
    longest = 0.0
    for node in RESTART_NODES:
        final = waveform[node][-1]
        band = RESTART_BAND * abs(final)
        if abs(waveform.value_at(node, waveform.end - 20e-9) - final) > band:
            raise MeasurementError(f"{node} has not settled by the end of the restart run")
        longest = max(longest, last_exit(waveform, node, final, band, start, waveform.end) - start)
    return longest


def held_samples(folder, name):
    waveform = load(folder / name / f"{name}.dat", ("vsource", "out", "clk", "phi1", "phi2", "ready", "bias_en"))
    level = logic_level()
    held = []
    for window, capture in captures(waveform, level):
        held.append((capture, waveform.value_at("out", capture)))
    return held


# Whole-circuit bursts

def stimulus(levels):
    """Input points of a burst: the first level from the start, each next one 30 ns into a hold."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:]):
        change = FIRST_CHANGE_NS + index * SAMPLE_NS
        points += [(change, levels[index]), (change + 1.0, level)]
    stop = FIRST_CHANGE_NS + (len(levels) - 1) * SAMPLE_NS + 60.0
    return points, stop


def burst_deck(name, levels, gain2=0):
    points, stop = stimulus(levels)
    pwl = " ".join(f"{time:g}n {value:g}" for time, value in points)
    return "\n".join([
        f"* Keastep model: whole circuit, {name} burst",
        with_parameters(expand(BURST), {"gain2": gain2}),
        f"Ven en 0 pwl(0 0 {ENABLE_NS - 0.05:g}n 0 {ENABLE_NS + 0.05:g}n {{dvdd}})",
        f"Vvin vsource 0 pwl({pwl})",
        ".control",
        "set num_threads=1",
        "save v(vsource) v(out) v(clk) v(bias_en) v(phi1) v(phi2) v(ready)",
        f"tran 0.1n {stop:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat v(vsource) v(out) v(clk) v(bias_en) v(phi1) v(phi2) v(ready)",
        ".endc",
        ".end",
    ]) + "\n"


# Model runs

def write_parameters(path, figures, gains, gains_gain2):
    lines = [
        f"# Keastep model parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}",
        "# Generated by model/calibrate.py from block runs of the netlist that signoff simulated;",
        "# make model-params copies the typical corner's file to model/keastep_tt.params",
        f"cs {figures['cs']:.6e}",
        f"cf {figures['cf']:.6e}",
        f"cxo {figures['cxo']:.6e}",
        f"beta {figures['beta']:.6f}",
        f"gbw {figures['gbw']:.6e}",
        f"p2 {figures['p2']:.6e}",
        f"vos {figures['vos']:.6e}",
        f"tau_wake {figures['tau_wake']:.6e}",
        f"cs2 {figures['cs2']:.6e}",
        f"beta_gain2 {figures['beta_gain2']:.6f}",
        f"gbw_gain2 {figures['gbw_gain2']:.6e}",
        f"p2_gain2 {figures['p2_gain2']:.6e}",
        f"vos_gain2 {figures['vos_gain2']:.6e}",
    ]
    lines += [f"gain {level:.3f} {gain:.2f}" for level, gain in sorted(gains.items())]
    lines += [f"gain_gain2 {level:.3f} {gain:.2f}" for level, gain in sorted(gains_gain2.items())]
    lines += [f"track {level:.4f} {tau:.6e}" for level, tau in figures["track"]]
    lines += [f"track_gain2 {level:.4f} {tau:.6e}" for level, tau in figures["track_gain2"]]
    path.write_text("\n".join(lines) + "\n")


def compile_model(folder):
    recorded = ROOT / "build" / "rtl" / "bias_cycles"
    if not recorded.is_file():
        raise MeasurementError(f"{recorded} is missing; run make all first")
    binary = folder / "keastep_burst_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "keastep_burst_tb", f"-Pkeastep_burst_tb.BIAS_CYCLES={recorded.read_text().strip()}",
               "-o", str(binary)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError("iverilog failed on the model; see iverilog.log")
    return binary


def run_model(folder, binary, parameters, name, levels, gain2=0):
    points, stop = stimulus(levels)
    stimulus_file = folder / f"{name}.stimulus"
    lines = [f"enable {ENABLE_NS:g} 0", f"stop {stop:g}", f"gain2 {gain2}"] + [f"vin {time:g} {value:.6f}" for time, value in points]
    stimulus_file.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+keastep_params={parameters}", f"+stimulus={stimulus_file}",
                             f"+trace={folder / (name + '.model.txt')}"], capture_output=True, text=True)
    (folder / f"{name}.model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"the model run {name} failed; see {name}.model.log")
    held = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "sample":
            value = float(fields[3])
            if not math.isfinite(value):
                raise MeasurementError(f"the model's sample {fields[1]} is unknown at its capture edge")
            held.append((float(fields[2]) * 1e-9, value))
    return held


def compare(folder, binary, parameters, name, levels, gain2=0):
    """Model minus transistors at every capture edge of the same burst after its calibration samples, in volts."""
    burst = CALIBRATION_LEVELS + tuple(levels)
    model = run_model(folder, binary, parameters, name, burst, gain2)
    transistors = held_samples(folder, name)
    if len(model) != len(transistors) or len(transistors) != len(burst):
        raise MeasurementError(f"{name}: {len(transistors)} transistor and {len(model)} model samples for {len(burst)} levels")
    skip = len(CALIBRATION_LEVELS)
    model, transistors = model[skip:], transistors[skip:]
    errors = []
    for number, ((model_time, model_out), (time, out)) in enumerate(zip(model, transistors), start=1):
        if abs(model_time - time) > TIMING_AGREEMENT_NS * 1e-9:
            raise MeasurementError(f"{name}: sample {number} is captured at {time * 1e9:.2f} ns on transistors, {model_time * 1e9:.2f} ns in the model")
        errors.append(model_out - out)
    return errors


def held_offset(folder, name):
    """Held offset of the calibration samples at vcm that start a burst, and their spread.

    The offset is the second sample's. The third holds through vin's step to
    the first level, and the first follows the wake.
    """
    held = held_samples(folder, name)
    if len(held) < len(CALIBRATION_LEVELS):
        raise MeasurementError(f"the {name} burst flags {len(held)} samples")
    offsets = [value - VCM for _, value in held[:len(CALIBRATION_LEVELS)]]
    return offsets[1], max(offsets) - min(offsets)


def main():
    folder = pathlib.Path(decks.environment("SIGNOFF_DIR"))
    capacitances = capacitance.read_simulated(decks.environment("SIGNOFF_NETLIST"))

    # Include the schematic top only until the netlist holds the drawn keastep
    restart_top = None if capacitances.top_in_netlist else TOP

    # Write every deck, the gain-2 ones from the same decks with gain2 set
    loop_gain2 = write_loop_deck(folder / "loop_gain2", "Keastep model: hold loop in gain 2")
    loop_gain2.write_text(with_parameters(loop_gain2.read_text(), GAIN2))
    runs = {
        "gain": write_deck(folder, "gain", "Keastep model: OTA chord gain", expand(DECKS / "gain.sp")),
        "loop": write_loop_deck(folder / "loop", "Keastep model: hold loop"),
        "loop_gain2": loop_gain2,
        "restart": write_deck(folder, "restart", "Keastep model: bias restart", expand(DECKS / "restart.sp"), restart_top),
        "track": write_deck(folder, "track", "Keastep model: tracking", expand(DECKS / "track.sp"), restart_top),
        "track_gain2": write_deck(folder, "track_gain2", "Keastep model: tracking in gain 2",
                                  with_parameters(expand(DECKS / "track.sp"), GAIN2), restart_top),
        "caps": write_deck(folder, "caps", "Keastep model: capacitors", capacitance.capacitance_deck(capacitances.summing_mims())),
        "levels": write_deck(folder, "levels", "Keastep model: offset and levels", burst_deck("levels", CALIBRATION_LEVELS + LEVELS)),
        "levels_gain2": write_deck(folder, "levels_gain2", "Keastep model: offset and levels in gain 2",
                                   burst_deck("levels_gain2", CALIBRATION_LEVELS + LEVELS_GAIN2, 1)),
    }

    # Run the decks two at a time
    progress(f"running {len(runs)} decks in {folder}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(decks.run, deck) for name, deck in runs.items()}
        outputs = {name: future.result() for name, future in futures.items()}

    # Take the model's parameters
    figures = {}
    gains = chord_gains(folder)
    # Gain 2 runs the OTA at the bias of gain 1, so its chord gains are the same
    gains_gain2 = dict(gains)
    figures.update(loop_figures(outputs["loop"]))
    figures.update({f"{name}_gain2": value for name, value in loop_figures(outputs["loop_gain2"]).items()})
    figures.update(capacitance.model_capacitances(capacitance.summing_node(capacitances, outputs["caps"])))
    restart = restart_time(folder)
    figures["tau_wake"] = restart / math.log(1 / RESTART_BAND)
    figures["vos"], spread = held_offset(folder, "levels")
    figures["vos_gain2"], spread_gain2 = held_offset(folder, "levels_gain2")
    figures["track"] = tracking_table(outputs["track"], figures, gains, 0)
    figures["track_gain2"] = tracking_table(outputs["track_gain2"], figures, gains_gain2, 1)
    parameters = folder / "keastep_model.params"
    write_parameters(parameters, figures, gains, gains_gain2)

    # Run the model on the same bursts and compare held samples
    binary = compile_model(folder)
    errors = compare(folder, binary, parameters, "levels", LEVELS)
    errors_gain2 = compare(folder, binary, parameters, "levels_gain2", LEVELS_GAIN2, 1)

    print(f"error_mv = {max(abs(error) for error in errors) * 1e3:.4f}")
    print(f"error_gain2_mv = {max(abs(error) for error in errors_gain2) * 1e3:.4f}")
    for number, (level, error) in enumerate(zip(LEVELS, errors), start=1):
        print(f"sample{number}_vin_v = {level}")
        print(f"sample{number}_error_mv = {error * 1e3:.4f}")
    for number, (level, error) in enumerate(zip(LEVELS_GAIN2, errors_gain2), start=1):
        print(f"gain2_sample{number}_vin_v = {level}")
        print(f"gain2_sample{number}_error_mv = {error * 1e3:.4f}")
    print(f"vos_mv = {figures['vos'] * 1e3:.4f}")
    print(f"vos_spread_mv = {spread * 1e3:.4f}")
    print(f"vos_gain2_mv = {figures['vos_gain2'] * 1e3:.4f}")
    print(f"vos_gain2_spread_mv = {spread_gain2 * 1e3:.4f}")
    print(f"gain_low = {gains[0.65]:.1f}")
    print(f"gain_mid = {gains[0.9]:.1f}")
    print(f"gain_high = {gains[1.15]:.1f}")
    for suffix in ("", "_gain2"):
        print(f"beta{suffix} = {figures['beta' + suffix]:.5f}")
        print(f"gbw{suffix}_mhz = {figures['gbw' + suffix] / 1e6:.3f}")
        print(f"p2{suffix}_mhz = {figures['p2' + suffix] / 1e6:.3f}")
        print(f"crossover{suffix}_mhz = {figures['crossover' + suffix] / 1e6:.3f}")
        print(f"margin{suffix}_deg = {figures['margin' + suffix]:.2f}")
    print(f"cs_ff = {figures['cs'] * 1e15:.3f}")
    print(f"cs2_ff = {figures['cs2'] * 1e15:.3f}")
    print(f"cf_ff = {figures['cf'] * 1e15:.3f}")
    print(f"cxo_ff = {figures['cxo'] * 1e15:.4f}")
    print(f"restart_ns = {restart * 1e9:.3f}")
    print(f"tau_wake_ns = {figures['tau_wake'] * 1e9:.4f}")
    print(f"tau_track_ns = {max(tau for _, tau in figures['track']) * 1e9:.4f}")
    print(f"tau_track_gain2_ns = {max(tau for _, tau in figures['track_gain2']) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
