"""Keastep datasheet plots."""

import csv
import math
import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keastep import probe  # noqa: E402
from keastep.loop import turns  # noqa: E402
from keastep.waveform import MeasurementError, crossings, interpolate as value_at  # noqa: E402
from model.calibrate import compile_model, run_model  # noqa: E402

RUNS = ROOT / "build" / "plots"
MISMATCH = ROOT / "build" / "signoff" / "mismatch_function"
DOC = ROOT / "doc"
CONFIG = "signoff/keastep.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
NETLISTS = {"configured": "Extracted layout", "schematic": "Schematic"}
# Nets that the loop and noise probe moved, by the net they stand for
PROBED_NETS = {probe.PROBE: probe.NET, probe.OUTPUT_PROBE: probe.OUTPUT}
SIZE_INCHES = (6.0, 3.5)
DPI = 100
MOST_BYTES = 150 * 1024
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Input sweep of the model, and the limits drawn on the plots
SWEEP_LEVELS = 101
SWEEP_LOW = 0.65
SWEEP_HIGH = 1.15
GAIN2_LOW = 0.775
GAIN2_HIGH = 1.025
VCM = 0.9
WAKE_BAND_MV = 1.0
SETTLE_BAND_MV = 0.5
HOLD_LIMIT_TT_MV = 3.0
HOLD_LIMIT_MV = 5.0
OFFSET_SIGMA_LIMIT_MV = 3.0
ACTIVE_LIMIT_UA = 400.0
SLEEP_LIMIT_NA = 100.0
NOISE_GOAL_UV = 150.0
NOISE_AGREEMENT = 0.01
DEVICE_BARS = 8


class PlotError(Exception):
    """A run, file or figure that a plot needs and cannot have."""


def progress(text):
    print(f"plots: {text}", flush=True)


# Readers

def read_values(path):
    """Rows of a values.csv that signoff sim leaves, as dictionaries."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file; run make plots to run its bench")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: no rows")
    for column in ("row", "where", "value", "netlist"):
        if column not in rows[0]:
            raise PlotError(f"{path}: no column {column!r}")
    return rows


def row_value(rows, row, where, path):
    """Value of one row at one place, such as 'tt' or 'tt vin=0.65'."""
    found = [entry["value"] for entry in rows if entry["row"] == row and entry["where"] == where]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} values of row {row} at {where!r}, one is needed")
    return number(found[0], f"{path}: row {row} at {where!r}")


def netlist(rows, path):
    """Words for the netlists that a run simulated."""
    kinds = {entry["netlist"] for entry in rows}
    if len(kinds) != 1 or next(iter(kinds)) not in NETLISTS:
        raise PlotError(f"{path}: netlist column reads {sorted(kinds)}, not one of {sorted(NETLISTS)}")
    return NETLISTS[kinds.pop()]


def load_run(run, corners):
    """Rows of a run's values.csv, checked to cover exactly the corners that its caption names."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    rows = read_values(path)
    named = {re.split(r"[ ,]", entry["where"])[0] for entry in rows}
    if named != set(corners):
        raise PlotError(f"{path}: the run covers {sorted(named)}, the plot needs {sorted(corners)}")
    return rows


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{what}: {text!r} is not finite")
    return value


def read_figures(path):
    """Figures printed as 'name = number' in a bench's log, the last of each name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    return figures[name]


def read_wrdata(path, columns):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames.

    The first column is the scale (time or frequency) and is always returned
    under its own name.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise PlotError(f"{path}: no header line")
        for name in columns:
            if name not in header:
                raise PlotError(f"{path}: no column {name!r}")
        wanted = [header[0]] + [name for name in columns if name != header[0]]
        indices = [header.index(name) for name in wanted]
        data = {name: [] for name in wanted}
        for line_number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise PlotError(f"{path}:{line_number}: {len(fields)} fields, the header has {len(header)}")
            for name, index in zip(wanted, indices):
                data[name].append(number(fields[index], f"{path}:{line_number}"))
    if len(data[header[0]]) < 2:
        raise PlotError(f"{path}: fewer than two rows of data")
    return data


def run_folder(run, bench, where):
    """Folder of one simulation of a signoff sim run, such as tt or tt_vin_0.65."""
    folder = pathlib.Path(run) / "spec" / bench / where
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def sample_folders(run, bench, corner):
    """Folders of the mismatch samples of one corner, in sample order."""
    parent = pathlib.Path(run) / "spec" / bench
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = sorted((int(match.group(1)), path) for path in parent.glob(f"{corner}_sample_*")
                   if (match := pattern.match(path.name)))
    if not found:
        raise PlotError(f"{parent}: no mismatch samples at {corner}")
    return [path for _, path in found]


def held_samples(figures, path):
    """(vin, error in mV) of every sample that the function bench printed."""
    samples = []
    number_of = 1
    while f"sample{number_of}_vin_v" in figures:
        samples.append((figures[f"sample{number_of}_vin_v"], figure_of(figures, f"sample{number_of}_error_mv", path)))
        number_of += 1
    if not samples:
        raise PlotError(f"{path}: no figure sample1_vin_v")
    return samples


def subcircuit_devices(text):
    """Devices of every subcircuit of a netlist: {cell: {name: (model, drain, gate, source)}}.

    Subcircuit instances are taken as devices when their last node is a kit
    transistor, as in the schematics and the extracted cells.
    """
    cells = {}
    current = None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(fields[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            if len(nodes) == 5 and re.match(r"sky130_fd_pr__[np]fet", nodes[4]):
                current[keyword] = (nodes[4], nodes[0], nodes[1], nodes[2])
    return cells


def instances(text, cell):
    """{instance: (subcircuit, nodes)} of the instances inside one subcircuit."""
    found = {}
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            found[keyword] = (nodes[-1], nodes[:-1])
    if not found:
        raise PlotError(f"no instances of subcircuit {cell} in the run's deck")
    return found


def subcircuit_ports(text):
    """{cell: [port, ...]} of every subcircuit of a netlist."""
    return {fields[1].lower(): [port.lower() for port in fields[2:]]
            for fields in (line.split() for line in text.splitlines())
            if len(fields) > 1 and fields[0].lower() == ".subckt"}


def device_noise(path):
    """Integrated output noise of each device, from 'print all' of ngspice's noise2 plot.

    Returns the total and {device: rms volts}. A device total is a name with no
    generator after it: onoise_total.m.xhold.xota.x3.msky130_fd_pr__nfet_01v8 for a
    kit transistor, onoise_total_rhvcm for a resistor.
    """
    figures = read_figures(path)
    total = figure_of(figures, "onoise_total", path)
    devices = {}
    for name, value in figures.items():
        if name.startswith("onoise_total.m.") and re.search(r"\.m[a-z0-9_]+$", name):
            devices[name[len("onoise_total.m."):]] = value
        elif re.fullmatch(r"onoise_total_r[a-z0-9_]+", name) and not re.search(r"_(thermal|1overf)$", name):
            devices[name[len("onoise_total_"):]] = value
    if not devices:
        raise PlotError(f"{path}: no device in the integrated noise")
    power = sum(value ** 2 for value in devices.values())
    if abs(math.sqrt(power) - total) > NOISE_AGREEMENT * total:
        raise PlotError(f"{path}: the devices add up to {math.sqrt(power) * 1e6:.1f} uV, the total is {total * 1e6:.1f} uV")
    return total, devices


def local_nets(nets, instance, ports, instances_named):
    """A flat device's nets as the block's own names, or None if the device is not in the block.

    A net inside the block is named with the instance's prefix (xota_d1), the
    longest prefix that fits, and a net at the top is taken through the port
    that the instance joins to it.
    """
    local = []
    for net in nets:
        owner = max((name for name in instances_named if net.startswith(name + "_")), key=len, default=None)
        if owner == instance:
            local.append(net[len(instance) + 1:])
        elif owner is None and net in ports:
            local.append(ports[net])
        else:
            return None
    return local


def group_devices(devices, top_text, probed_text, schematics, ports):
    """rms noise of each schematic device, by matching the flat extraction's units.

    The noise bench runs one flat extraction of keastep, probed, so a unit is
    named xhold.x44, and the probe moved the input pair's gates from x to xg and
    the output cascodes' ends from out to xo. Each unit is matched to the
    schematic device of the same model, gate and channel nets in the one block
    whose nets it uses, so the units of one device add up as powers. A unit
    that matches no device counts under its block, or under keastep if no
    block or more than one holds it.
    """
    blocks = {}
    for instance, (cell, nodes) in instances(top_text, "keastep").items():
        if cell in schematics:
            blocks[instance] = (cell, {node: port for port, node in reversed(list(zip(ports[cell], nodes)))})
    flat = subcircuit_devices(probed_text).get(probe.PROBED)
    if not flat:
        raise PlotError("the run's probed netlist holds no subcircuit keastep_probed with devices")
    powers = {}
    for path, value in devices.items():
        parts = path.split(".")
        if len(parts) == 1:
            label = f"bench {parts[0]}"
        elif parts[0] != "xhold":
            label = f"{parts[0][1:]} circuit"
        elif len(parts) == 3 and parts[1] in flat:
            model, *nets = flat[parts[1]]
            nets = [PROBED_NETS.get(net, net) for net in nets]
            held = {}
            for instance, (cell, joined) in blocks.items():
                local = local_nets(nets, instance, joined, blocks)
                if local is not None:
                    drain, gate, source = local
                    held[instance] = sorted(name[1:].upper() for name, (own_model, own_drain, own_gate, own_source)
                                            in schematics[cell].items()
                                            if own_model == model and own_gate == gate and {own_drain, own_source} == {drain, source})
            matched = {instance: names for instance, names in held.items() if names}
            if len(matched) == 1:
                instance, names = next(iter(matched.items()))
                label = f"{instance[1:]} {'/'.join(names)}"
            elif len(held) == 1:
                label = f"{next(iter(held))[1:]} other"
            else:
                label = "keastep other"
        else:
            label = f"{parts[0]} other"
        powers[label] = powers.get(label, 0.0) + value ** 2
    return {label: math.sqrt(power) for label, power in powers.items()}


# Figures

def pyplot():
    # Import matplotlib only to draw, because the tests of the readers run in
    # CI's venv, which does not install it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6})
    return matplotlib.pyplot


def save(figure, name, caption):
    """Write a figure into doc with its caption line."""
    plt = pyplot()
    figure.text(0.01, 0.01, f"{caption} Generated by doc/plots.py.", fontsize=5.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MOST_BYTES:
        raise PlotError(f"{path} is {size // 1024} kB, over {MOST_BYTES // 1024} kB")
    progress(f"wrote {path.relative_to(ROOT)} ({size // 1024} kB)")


def command(bench, options):
    return f"signoff sim {CONFIG} {bench} {options}"


def plot_wake():
    run = RUNS / "wake"
    rows = load_run(run, ("tt",))
    folder = run_folder(run, "wake", "tt_vin_0.65")
    figures = read_figures(folder / "post.log")
    wake = row_value(rows, "wake", "tt vin=0.65", run / "spec" / "values.csv") * 1e-9
    final = figure_of(figures, "final_out_v", folder / "post.log")
    data = read_wrdata(folder / "wake.dat", ("v(en)", "v(bias_en)", "tail_sense", "v(out)"))
    time = data["time"]
    en = data["v(en)"]
    rises = crossings(time, en, max(en) / 2, 1)
    if not rises:
        raise PlotError(f"{folder / 'wake.dat'}: en never rises")
    done = rises[0] + wake
    progress(f"wake at tt, vin = 0.65 V: {wake * 1e9:.1f} ns from en, final out {final:.4f} V")

    # Draw the enables, the tail current and out, and zoom on the band
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=SIZE_INCHES)
    nanoseconds = [when * 1e9 for when in time]
    stop = (done + 60e-9) * 1e9
    axes[0][0].plot(nanoseconds, en, label="en")
    axes[0][0].plot(nanoseconds, data["v(bias_en)"], label="bias_en")
    axes[0][0].set_ylabel("V")
    axes[0][0].legend(loc="center right")
    axes[1][0].plot(nanoseconds, [value * 1e6 for value in data["tail_sense"]], color="tab:purple")
    axes[1][0].set_ylabel("tail sense (uA)")
    axes[0][1].plot(nanoseconds, data["v(out)"], color="k")
    axes[0][1].set_ylabel("out (V)")
    axes[1][1].plot(nanoseconds, [(value - final) * 1e3 for value in data["v(out)"]], color="k")
    axes[1][1].axhspan(-WAKE_BAND_MV, WAKE_BAND_MV, color="tab:green", alpha=0.2, label="1 mV band")
    axes[1][1].set_ylim(-5 * WAKE_BAND_MV, 5 * WAKE_BAND_MV)
    axes[1][1].set_ylabel("out - final (mV)")
    axes[1][1].legend(loc="upper right")
    for axis in (axes[0][0], axes[1][0], axes[0][1], axes[1][1]):
        axis.axvline(done * 1e9, color="tab:red", linewidth=0.8)
        axis.set_xlim(0, stop)
    axes[0][1].text(done * 1e9 + 3, 0.95, f"wake {wake * 1e9:.1f} ns", transform=axes[0][1].get_xaxis_transform(),
                    color="tab:red", va="top")
    for axis in axes[1]:
        axis.set_xlabel("time (ns)")
    figure.suptitle("Wake from en at tt, vin = 0.65 V")
    save(figure, "plot_wake.png", f"{netlist(rows, run)}, tt: {command('wake', '--corner tt --at vin=0.65')}.")
    return {"wake_ns": wake * 1e9}


def plot_settling():
    run = RUNS / "settle"
    rows = load_run(run, ("ss_cold",))
    folder = run_folder(run, "settle", "ss_cold")
    figures = read_figures(folder / "post.log")
    data = read_wrdata(folder / "settle.dat", ("v(phi2)", "v(out)"))
    time, phi2, out = data["time"], data["v(phi2)"], data["v(out)"]
    level = max(phi2) / 2
    holds = list(zip(crossings(time, phi2, level, 1), crossings(time, phi2, level, -1)))
    if len(holds) < 2:
        raise PlotError(f"{folder / 'settle.dat'}: {len(holds)} hold windows, two are needed")
    settle = row_value(rows, "settling", "ss_cold", run / "spec" / "values.csv")
    times = {"up": figure_of(figures, "settle_up_ns", folder / "post.log"),
             "down": figure_of(figures, "settle_down_ns", folder / "post.log")}
    progress(f"settling at ss_cold: {times['up']:.1f} ns up, {times['down']:.1f} ns down")

    # Align both steps on their phi2 edge
    plt = pyplot()
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=SIZE_INCHES)
    for (rise, fall), colour in zip(holds, ("tab:blue", "tab:orange")):
        final = value_at(time, out, fall - 1e-9)
        start = value_at(time, out, rise)
        direction = "up" if final > start else "down"
        window = [(when - rise, value) for when, value in zip(time, out) if rise <= when <= rise + 80e-9]
        label = f"{direction}, {times[direction]:.1f} ns"
        whole.plot([when * 1e9 for when, _ in window], [value for _, value in window], color=colour, label=label)
        zoom.plot([when * 1e9 for when, _ in window], [(value - final) * 1e3 for _, value in window], color=colour,
                  label=label)
        zoom.axvline(times[direction], color=colour, linewidth=0.8, linestyle="--")
    zoom.axhspan(-SETTLE_BAND_MV, SETTLE_BAND_MV, color="tab:green", alpha=0.2, label="0.5 mV band")
    zoom.set_ylim(-5 * SETTLE_BAND_MV, 5 * SETTLE_BAND_MV)
    whole.set_ylabel("out (V)")
    zoom.set_ylabel("out - final (mV)")
    for axis in (whole, zoom):
        axis.set_xlabel("time after the phi2 edge (ns)")
        axis.set_xlim(0, 80)
        axis.legend(loc="upper right")
    figure.suptitle(f"Hold settling of a 0.5 V step at ss_cold, {settle:.1f} ns (limit 60 ns)")
    save(figure, "plot_settling.png", f"{netlist(rows, run)}, ss_cold: {command('settle', '--corner ss_cold')}.")
    return {"settle_ns": settle}


def unwrapped(phase):
    """A wrapped phase in degrees drawn as one line, each step between points taken within half a turn."""
    drawn = [phase[0]]
    for before, after in zip(phase, phase[1:]):
        drawn.append(drawn[-1] + turns(after - before))
    return drawn


def plot_loop_gain():
    run = RUNS / "loop"
    corners = ("tt", "ss_cold")
    rows = load_run(run, corners)
    plt = pyplot()
    figure, (magnitude, phase) = plt.subplots(1, 2, figsize=SIZE_INCHES)
    margins = {}
    for corner in corners:
        folder = run_folder(run, "loop", corner)
        data = read_wrdata(folder / "loop.dat", ("hold_db", "hold_phase", "reset_db", "reset_phase"))
        frequency = data["frequency"]
        for loop, style in (("hold", "-"), ("reset", "--")):
            row = "phase_margin" if loop == "hold" else "reset_phase_margin"
            margin = row_value(rows, row, corner, run / "spec" / "values.csv")
            margins[f"{loop}_{corner}"] = margin
            label = f"{loop} {corner}, PM {margin:.1f} deg"
            width = 2.4 if corner == "tt" else 1.0
            magnitude.semilogx(frequency, data[f"{loop}_db"], style, color=COLOURS[corner], linewidth=width, label=label)
            phase.semilogx(frequency, unwrapped(data[f"{loop}_phase"]), style, color=COLOURS[corner], linewidth=width, label=label)
    progress("loop gain: " + ", ".join(f"{name} {value:.1f} deg" for name, value in margins.items()))
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-120, color="0.5", linewidth=0.6, linestyle=":")
    phase.text(12, -115, "60 deg margin", color="0.4")
    magnitude.set_ylim(-40, 80)
    phase.set_ylim(-240, 10)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    for axis in (magnitude, phase):
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="major", linewidth=0.3)
    magnitude.legend(loc="lower left")
    figure.suptitle("Hold and reset loop gain")
    save(figure, "plot_loop_gain.png", f"{netlist(rows, run)}, tt and ss_cold: {command('loop', '--corner tt,ss_cold')}.")
    return {f"pm_{name}_deg": value for name, value in margins.items()}


def plot_held_error():
    run = RUNS / "function"
    rows = load_run(run, CORNERS)
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    worst = {}
    for corner in CORNERS:
        log = run_folder(run, "function", corner) / "post.log"
        samples = held_samples(read_figures(log), log)
        worst[corner] = row_value(rows, "hold_accuracy", corner, run / "spec" / "values.csv")
        axis.plot([vin for vin, _ in samples], [error for _, error in samples], "o", color=COLOURS[corner],
                  markersize=4, label=f"{corner}, worst {worst[corner]:.2f} mV")
    progress("held error: " + ", ".join(f"{corner} {value:.2f} mV" for corner, value in worst.items()))
    limits(axis)
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("held out - vin (mV)")
    axis.legend(loc="lower left", ncol=2)
    axis.set_title("Held error over a full-scale burst of eight samples")
    save(figure, "plot_held_error.png",
         f"{netlist(rows, run)}, four corners: {command('function', '--corner tt,ss_cold,ss_hot,ff_hot')}.")
    return {f"error_{corner}_mv": value for corner, value in worst.items()}


def limits(axis):
    for sign in (1, -1):
        axis.axhline(sign * HOLD_LIMIT_TT_MV, color="tab:blue", linewidth=0.8, linestyle="--",
                     label="hold_accuracy_tt, 3 mV at tt" if sign > 0 else None)
        axis.axhline(sign * HOLD_LIMIT_MV, color="tab:red", linewidth=0.8, linestyle="--",
                     label="hold_accuracy, 5 mV" if sign > 0 else None)
    axis.set_ylim(-1.3 * HOLD_LIMIT_MV, 1.3 * HOLD_LIMIT_MV)
    axis.axhline(0, color="0.6", linewidth=0.5)


def model_held(name, low, high, gain2=0):
    """Held output of the model over a fine input sweep, from its own Icarus run."""
    folder = RUNS / "linearity"
    folder.mkdir(parents=True, exist_ok=True)
    levels = [low + (high - low) * index / (SWEEP_LEVELS - 1) for index in range(SWEEP_LEVELS)]
    parameters = ROOT / "model" / "keastep_tt.params"
    progress(f"running the model over {SWEEP_LEVELS} levels in gain {1 + gain2} in {folder.relative_to(ROOT)}")
    try:
        binary = compile_model(folder)
        held = run_model(folder, binary, parameters, name, levels, gain2)
    except MeasurementError as error:
        raise PlotError(f"model sweep: {error}") from None
    if len(held) != len(levels):
        raise PlotError(f"model sweep: {len(held)} held samples for {len(levels)} levels; see {folder / (name + '.model.log')}")
    return [(level, value) for level, (_, value) in zip(levels, held)]


def model_sweep():
    """Held error of the model in gain 1 over the fine input sweep."""
    return [(level, (value - level) * 1e3) for level, value in model_held("sweep", SWEEP_LOW, SWEEP_HIGH)]


def plot_linearity():
    sweep = model_sweep()
    run = RUNS / "function"
    rows = load_run(run, CORNERS)
    log = run_folder(run, "function", "tt") / "post.log"
    points = held_samples(read_figures(log), log)
    errors = [error for _, error in sweep]
    spread = max(errors) - min(errors)
    residual = line_residual(sweep)
    progress(f"model sweep: held error {min(errors):.3f} to {max(errors):.3f} mV, "
             f"{residual * 1e3:.1f} uV off a straight line")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    axis.plot([vin for vin, _ in sweep], errors, color="k", linewidth=1, label=f"model, {SWEEP_LEVELS} levels")
    axis.plot([vin for vin, _ in points], [error for _, error in points], "o", color=COLOURS["tt"], markersize=4,
              label=f"transistors, function bench at tt ({netlist(rows, run).lower()})")
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("held out - vin (mV)")
    axis.axhline(0, color="0.6", linewidth=0.5)
    axis.legend(loc="lower left")
    axis.text(0.99, 0.97, f"The sweep is the real-number model's: {SWEEP_LEVELS} samples make a "
              f"{SWEEP_LEVELS * 0.1:.1f} us record,\ntoo long for the transistors. The model's error spans "
              f"{spread:.3f} mV\nand lies within {residual * 1e3:.1f} uV of a straight line.",
              transform=axis.transAxes, ha="right", va="top", fontsize=6)
    axis.set_title("Held output linearity at tt")
    save(figure, "plot_linearity.png",
         "Real-number model, tt: vvp keastep_burst_tb +keastep_params=model/keastep_tt.params "
         f"+stimulus=build/plots/linearity/sweep.stimulus.\n{netlist(rows, run)} points, tt: "
         f"{command('function', '--corner tt,ss_cold,ss_hot,ff_hot')}.")
    return {"model_error_span_mv": spread, "model_line_residual_uv": residual * 1e3}


def plot_gains():
    gain1 = model_held("sweep", SWEEP_LOW, SWEEP_HIGH)
    gain2 = model_held("sweep_gain2", GAIN2_LOW, GAIN2_HIGH, 1)
    slopes = {}
    for name, sweep, gain in (("gain1", gain1, 1), ("gain2", gain2, 2)):
        (first, low), (last, high) = sweep[0], sweep[-1]
        slopes[name] = (high - low) / (last - first)
        progress(f"model sweep, gain {gain}: out {low:.4f} to {high:.4f} V, slope {slopes[name]:.5f}")

    plt = pyplot()
    figure, (axis, error_axis) = plt.subplots(2, 1, figsize=(SIZE_INCHES[0], 5.0), sharex=True)
    for sweep, gain, colour in ((gain1, 1, "tab:blue"), (gain2, 2, "tab:red")):
        axis.plot([vin for vin, _ in sweep], [out for _, out in sweep], color=colour, linewidth=1.2, label=f"gain {gain}")
        error_axis.plot([vin for vin, _ in sweep], [(out - VCM - gain * (vin - VCM)) * 1e3 for vin, out in sweep],
                        color=colour, linewidth=1.2, label=f"gain {gain}")
    axis.axhspan(SWEEP_LOW, SWEEP_HIGH, color="0.92", zorder=0)
    axis.set_ylabel("held out (V)")
    axis.legend(loc="upper left")
    axis.set_title("Held output against vin at tt, both gains")
    error_axis.set_xlabel("vin (V)")
    error_axis.set_ylabel("out - vcm - G(vin - vcm) (mV)")
    error_axis.axhline(0, color="0.6", linewidth=0.5)
    error_axis.legend(loc="lower left")
    save(figure, "plot_gains.png",
         "Real-number model, tt: vvp keastep_burst_tb +keastep_params=model/keastep_tt.params\n"
         "+stimulus=build/plots/linearity/sweep.stimulus and sweep_gain2.stimulus (gain2 1), "
         f"{SWEEP_LEVELS} levels each.\nThe parameters come from the model bench on the extracted macro at tt.")
    return {"model_slope_gain1": slopes["gain1"], "model_slope_gain2": slopes["gain2"]}


def line_residual(points):
    """Largest distance of (x, y) points from their least-squares straight line."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in points)


def plot_offset():
    run = RUNS / "offset"
    rows = load_run(run, ("tt",))
    offsets = []
    for folder in sample_folders(run, "offset", "tt"):
        offsets.append(figure_of(read_figures(folder / "run.log"), "vos_mv", folder / "run.log"))
    sigma = row_value(rows, "offset_sigma", "tt, sigma of 40 samples", run / "spec" / "values.csv")
    if len(offsets) != 40:
        raise PlotError(f"{run}: {len(offsets)} offset samples, 40 are needed")
    progress(f"offset: sigma {sigma:.3f} mV over {len(offsets)} samples, mean {statistics.mean(offsets):.3f} mV")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    axis.hist(offsets, bins=12, color="tab:blue", edgecolor="white")
    mean = statistics.mean(offsets)
    for edge in (mean - sigma, mean + sigma):
        axis.axvline(edge, color="tab:orange", linestyle="--", linewidth=0.8)
    axis.text(0.02, 0.96, f"{len(offsets)} samples, mean {mean:.2f} mV\nsigma {sigma:.2f} mV (offset_sigma limit "
              f"{OFFSET_SIGMA_LIMIT_MV:.0f} mV)\ndashed: mean +- sigma", transform=axis.transAxes, va="top")
    axis.set_xlabel("vos (mV)")
    axis.set_ylabel("samples")
    axis.set_title("OTA input offset with mismatch at tt")
    save(figure, "plot_offset.png", f"{netlist(rows, run)}, tt: {command('offset', '--corner tt --samples 40')}.")
    return {"offset_sigma_mv": sigma}


def plot_mismatch():
    run = MISMATCH
    corners = ("tt", "ss_cold")
    rows = load_run(run, corners)
    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    worst = {}
    counts = set()
    for shift, corner in zip((-0.006, 0.006), corners):
        levels = {}
        folders = sample_folders(run, "function", corner)
        counts.add(len(folders))
        for folder in folders:
            log = folder / "post.log"
            for vin, error in held_samples(read_figures(log), log):
                levels.setdefault(round(vin, 4), []).append(error)
        worst[corner] = max(abs(error) for errors in levels.values() for error in errors)
        for index, (vin, errors) in enumerate(sorted(levels.items())):
            axis.plot([vin + shift] * len(errors), errors, "o", color=COLOURS[corner], markersize=2, alpha=0.5)
            axis.vlines(vin + shift, min(errors), max(errors), color=COLOURS[corner], linewidth=1.2,
                        label=f"{corner}, {len(folders)} samples, worst {worst[corner]:.2f} mV" if index == 0 else None)
    if len(counts) != 1:
        raise PlotError(f"{run}: the corners have {sorted(counts)} samples")
    samples = counts.pop()
    progress("mismatch: " + ", ".join(f"{corner} worst {value:.2f} mV" for corner, value in worst.items()))
    limits(axis)
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("held out - vin (mV)")
    axis.legend(loc="lower left", ncol=2)
    axis.set_title("Held error with mismatch, each sample's points and their range")
    save(figure, "plot_mismatch.png",
         f"{netlist(rows, run)}, tt and ss_cold: {command('function', f'--corner tt,ss_cold --samples {samples}')}.")
    return {f"mismatch_worst_{corner}_mv": value for corner, value in worst.items()}


def plot_noise():
    run = RUNS / "noise"
    rows = load_run(run, CORNERS)
    phases = ("sampling_uv", "hold_uv", "reset_uv", "noise_uv")
    figures = {}
    for corner in CORNERS:
        log = run_folder(run, "noise", corner) / "command.log"
        printed = read_figures(log)
        figures[corner] = {name: figure_of(printed, name, log) for name in phases}

    # Break the hold phase at tt down by schematic device
    folder = run_folder(run, "noise", "tt")
    total, devices = device_noise(folder / "hold_devices.txt")
    schematics = {}
    ports = {}
    for path in sorted((ROOT / "circuit").glob("keastep_*.sp")):
        schematics.update(subcircuit_devices(path.read_text()))
        ports.update(subcircuit_ports(path.read_text()))
    grouped = group_devices(devices, (ROOT / "circuit" / "keastep.sp").read_text(),
                            (folder / "keastep_probed.sp").read_text(), schematics, ports)
    ranked = sorted(grouped.items(), key=lambda item: item[1], reverse=True)
    shown = ranked[:DEVICE_BARS]
    rest = math.sqrt(sum(value ** 2 for _, value in ranked[DEVICE_BARS:]))
    progress(f"noise at tt: {figures['tt']['noise_uv']:.0f} uV, hold {total * 1e6:.0f} uV, largest "
             + ", ".join(f"{label} {value * 1e6:.0f} uV" for label, value in shown[:3]))

    plt = pyplot()
    figure, (by_phase, by_device) = plt.subplots(1, 2, figsize=SIZE_INCHES, gridspec_kw={"width_ratios": [1.2, 1]})
    width = 0.2
    names = {"sampling_uv": "kT/C sampling", "hold_uv": "hold OTA", "reset_uv": "reset", "noise_uv": "total"}
    for offset, (name, colour) in enumerate(zip(phases, ("tab:gray", "tab:blue", "tab:orange", "k"))):
        by_phase.bar([index + (offset - 1.5) * width for index in range(len(CORNERS))],
                     [figures[corner][name] for corner in CORNERS], width, color=colour, label=names[name])
    by_phase.axhline(NOISE_GOAL_UV, color="tab:red", linestyle="--", linewidth=0.8, label="150 uV stretch goal")
    by_phase.set_xticks(range(len(CORNERS)), CORNERS)
    by_phase.set_ylabel("rms at out (uV)")
    by_phase.legend(loc="upper left", ncol=2)
    by_phase.set_ylim(0, 1.35 * max(figures[corner]["noise_uv"] for corner in CORNERS))
    by_phase.set_title("Estimate by phase")
    labels = [label for label, _ in shown] + ["the rest"]
    values = [value * 1e6 for _, value in shown] + [rest * 1e6]
    by_device.barh(range(len(labels)), values, color="tab:blue")
    by_device.set_yticks(range(len(labels)), labels)
    by_device.invert_yaxis()
    by_device.set_xlabel("rms at out (uV)")
    by_device.set_title(f"Hold phase at tt, {total * 1e6:.0f} uV, by device")
    figure.suptitle("Sampled output noise, an estimate")
    save(figure, "plot_noise.png",
         f"Estimate from .noise plus kT/Cs. {netlist(rows, run)}: {command('noise', '--corner tt,ss_cold,ss_hot,ff_hot')}.")
    return {f"noise_{corner}_uv": figures[corner]["noise_uv"] for corner in CORNERS}


def plot_supply():
    run = RUNS / "supply"
    rows = load_run(run, CORNERS)
    pins = {}
    for corner in CORNERS:
        log = run_folder(run, "supply", corner) / "post.log"
        printed = read_figures(log)
        pins[corner] = {name: figure_of(printed, name, log) for name in
                        ("active_vdda_ua", "active_dvdd_ua", "powerdown_vdda_na", "powerdown_dvdd_na")}
        active = row_value(rows, "active_current", corner, run / "spec" / "values.csv")
        sleep = row_value(rows, "powerdown_current", corner, run / "spec" / "values.csv")

        # Check that the pins add up to the rows' figures
        for total, first, second in ((active, "active_vdda_ua", "active_dvdd_ua"), (sleep, "powerdown_vdda_na", "powerdown_dvdd_na")):
            if abs(pins[corner][first] + pins[corner][second] - total) > 1e-3 * total:
                raise PlotError(f"{log}: {first} and {second} do not add up to {total:g}")
        pins[corner]["active"], pins[corner]["sleep"] = active, sleep
    progress("supply: " + ", ".join(f"{corner} {pins[corner]['active']:.1f} uA, {pins[corner]['sleep']:.2f} nA"
                                     for corner in CORNERS))

    plt = pyplot()
    figure, (active_axis, sleep_axis) = plt.subplots(1, 2, figsize=SIZE_INCHES)
    places = range(len(CORNERS))
    for axis, kind, limit, unit, corner_of_limit in ((active_axis, "active", ACTIVE_LIMIT_UA, "uA", "tt"),
                                                      (sleep_axis, "powerdown", SLEEP_LIMIT_NA, "nA", "ff_hot")):
        vdda = [pins[corner][f"{kind}_vdda_{unit.lower()}"] for corner in CORNERS]
        dvdd = [pins[corner][f"{kind}_dvdd_{unit.lower()}"] for corner in CORNERS]
        axis.bar(places, vdda, color="tab:blue", label="vdda")
        axis.bar(places, dvdd, bottom=vdda, color="tab:orange", label="dvdd")
        for place, low, high in zip(places, vdda, dvdd):
            axis.text(place, low + high, f"{low + high:.3g}", ha="center", va="bottom", fontsize=6)
        axis.set_xticks(places, CORNERS)

        # Draw the limit, or name it where it lies far above the bars
        highest = max(low + high for low, high in zip(vdda, dvdd))
        if limit < 3 * highest:
            axis.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
            axis.text(-0.45, limit, f"limit {limit:.0f} {unit} at {corner_of_limit}", ha="left", va="bottom",
                      color="tab:red")
            axis.set_ylim(0, 1.25 * limit)
        else:
            axis.text(0.02, 0.97, f"limit {limit:.0f} {unit} at {corner_of_limit},\nabove this scale",
                      transform=axis.transAxes, va="top", color="tab:red")
            axis.set_ylim(0, 1.5 * highest)
        axis.set_ylabel(f"current ({unit})")
        axis.legend(loc="upper right")
    active_axis.set_title("Active, over a burst")
    sleep_axis.set_title("Sleep, 5 to 6.4 us after the burst")
    save(figure, "plot_supply.png",
         f"{netlist(rows, run)}, four corners: {command('supply', '--corner tt,ss_cold,ss_hot,ff_hot')}.")
    return {"active_tt_ua": pins["tt"]["active"], "sleep_ff_hot_na": pins["ff_hot"]["sleep"]}


PLOTS = (plot_wake, plot_settling, plot_loop_gain, plot_held_error, plot_linearity, plot_gains, plot_offset,
         plot_mismatch, plot_noise, plot_supply)


def main():
    figures = {}
    try:
        for plot in PLOTS:
            progress(f"{plot.__name__}")
            figures.update(plot())
    except (PlotError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
