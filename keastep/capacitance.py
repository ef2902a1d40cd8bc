"""Keastep summing-node capacitances."""

import dataclasses
import pathlib
import re
import sys

from keastep import decks, netlist
from keastep.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit" / "keastep.sp"
CELL = "keastep"
SUMMING = "x"
INPUT_PLATE = "p"
SECOND_PLATE = "p2"
OUTPUT = "out"
FREQUENCY = 1e6
DECK_TIMEOUT_S = 300

# Capacitance corners that make extract prints, in its order
CORNERS = (("tt", "typical"), ("ss_cold", "high"), ("ff_hot", "low"))
FIGURES = ("cs_ff", "cs2_ff", "cf_ff", "cxp_ff", "cxp2_ff", "cxo_ff", "ratio", "ratio_error_pct",
           "ratio_gain2", "ratio_gain2_error_pct")


def progress(text):
    print(f"caps: {text}", file=sys.stderr, flush=True)


def pair(first, second):
    return tuple(sorted((first, second)))


@dataclasses.dataclass
class Capacitances:
    mims: dict
    plain: dict
    top_in_netlist: bool

    def mim(self, first, second):
        return self.mims.get(pair(first, second), [])

    def coupling(self, first, second):
        return self.plain.get(pair(first, second), 0.0)

    def summing_mims(self):
        """MIM devices of Cs (x to p), Cs2 (x to p2) and Cf (x to out), in that order."""
        return self.mim(SUMMING, INPUT_PLATE) + self.mim(SUMMING, SECOND_PLATE) + self.mim(SUMMING, OUTPUT)


# Netlist reading

def by_net_pair(devices):
    """MIM devices and summed plain capacitors of a flattened netlist, by net pair."""
    mims = {}
    plain = {}
    for device in devices:
        key = pair(*device.nodes[:2])
        if device.kind == "mim":
            mims.setdefault(key, []).append(device)
        elif device.kind == "c":
            plain[key] = plain.get(key, 0.0) + device.value
        elif device.kind == "r":
            # A resistor splits a net into pieces, and the couplings of every piece but one would be missed
            raise MeasurementError(f"{device.name} is a resistor, and the netlist must be extracted for capacitance only")
    return mims, plain


def read(netlist_text, top_text=None):
    """Capacitances of keastep in the netlist, or of the schematic top over the netlist's cells.

    The netlist's own keastep is used when it holds one, as signoff drops a
    deck's copy of a listed cell.
    """
    try:
        cells = netlist.subcircuits(netlist_text)
        twice = [name for name, cell in cells.items() if cell.definitions > 1]
        if twice:
            raise MeasurementError(f"subcircuit {twice[0]} is defined twice")
        top_in_netlist = CELL in cells
        if not top_in_netlist:
            if top_text is None:
                raise MeasurementError(f"no subcircuit {CELL} in the netlist")
            cells = netlist.merged(cells, top_text)
        mims, plain = by_net_pair(netlist.flatten(cells, CELL))
    except netlist.NetlistError as error:
        raise MeasurementError(str(error)) from None
    found = Capacitances(mims, plain, top_in_netlist)
    for other in (INPUT_PLATE, SECOND_PLATE, OUTPUT):
        if not found.mim(SUMMING, other):
            raise MeasurementError(f"no MIM capacitor between {SUMMING} and {other} in {CELL}")
    return found


def read_simulated(netlist_path):
    """Capacitances of the netlist that signoff simulates, with the schematic top until keastep is drawn."""
    netlist_file = pathlib.Path(netlist_path)
    if not netlist_file.is_file():
        raise MeasurementError(f"{netlist_file} is missing")
    if not TOP.is_file():
        raise MeasurementError(f"{TOP} is missing")
    return read(netlist_file.read_text(), TOP.read_text())


# Simulation of the MIM devices

def capacitance_deck(mims):
    """An .ac deck that drives each MIM device on its first node and reads the current out of its second."""
    lines = ["* Keastep MIM capacitors at the corner"]
    control = [".control", "set numdgt=12", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index, mim in enumerate(mims):
        lines += [
            f"Vdrive{index} drive{index} 0 dc 0 ac 1",
            f"Xmim{index} drive{index} sense{index} {mim.model} {' '.join(mim.parameters)}".rstrip(),
            f"Vsense{index} sense{index} 0 0",
        ]
        control += [f"let mim{index} = mag(i(vsense{index}))/(2*pi*{FREQUENCY:g})", f"print mim{index}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def simulated_values(output, mims):
    """Capacitance of each MIM device from the deck's output, in farads."""
    values = []
    for index, mim in enumerate(mims):
        value = decks.printed(output, f"mim{index}", f"the capacitor deck, for {mim.name},", once=True)
        if value <= 0:
            raise MeasurementError(f"{mim.name} simulates as {value} F")
        values.append(value)
    return values


def summing_node(capacitances, output):
    """Cs, Cs2 and Cf from the simulated MIM devices, and the other capacitance of each pair, in farads."""
    mims = capacitances.summing_mims()
    values = dict(zip((mim.name for mim in mims), simulated_values(output, mims)))
    return {
        "cs": sum(values[mim.name] for mim in capacitances.mim(SUMMING, INPUT_PLATE)),
        "cs2": sum(values[mim.name] for mim in capacitances.mim(SUMMING, SECOND_PLATE)),
        "cf": sum(values[mim.name] for mim in capacitances.mim(SUMMING, OUTPUT)),
        "cxp": capacitances.coupling(SUMMING, INPUT_PLATE),
        "cxp2": capacitances.coupling(SUMMING, SECOND_PLATE),
        "cxo": capacitances.coupling(SUMMING, OUTPUT),
    }


def model_capacitances(figures):
    """Cs, Cs2, Cf and Cxo as the real-number model takes them, with each plate's coupling to x counted in its capacitor."""
    return {"cs": figures["cs"] + figures["cxp"], "cs2": figures["cs2"] + figures["cxp2"], "cf": figures["cf"], "cxo": figures["cxo"]}


def gain_ratio(figures):
    """Held gain in gain 1, where p2 is joined to x and Cs2 holds no charge."""
    return (figures["cs"] + figures["cxp"]) / (figures["cf"] + figures["cxo"])


def gain2_ratio(figures):
    """Held gain in gain 2, where Cs2 samples with Cs."""
    return (figures["cs"] + figures["cxp"] + figures["cs2"] + figures["cxp2"]) / (figures["cf"] + figures["cxo"])


# Bench

def measure(folder, header, netlist_path):
    capacitances = read_simulated(netlist_path)
    mims = capacitances.summing_mims()
    source = "the netlist" if capacitances.top_in_netlist else f"{TOP.relative_to(ROOT)} over the netlist's cells"
    progress(f"keastep from {source}: {len(capacitances.mim(SUMMING, INPUT_PLATE))} MIM x-p, "
             f"{len(capacitances.mim(SUMMING, SECOND_PLATE))} MIM x-p2, {len(capacitances.mim(SUMMING, OUTPUT))} MIM x-out")

    # Simulate the MIM devices at the corner
    deck = pathlib.Path(folder) / "capacitors.sp"
    deck.write_text(f"Keastep MIM capacitors\n.include {header}\n.include {netlist_path}\n" + capacitance_deck(mims))
    figures = summing_node(capacitances, decks.run(deck, timeout=DECK_TIMEOUT_S))

    ratio = gain_ratio(figures)
    ratio_gain2 = gain2_ratio(figures)
    return {
        "cs_ff": figures["cs"] * 1e15,
        "cs2_ff": figures["cs2"] * 1e15,
        "cf_ff": figures["cf"] * 1e15,
        "cxp_ff": figures["cxp"] * 1e15,
        "cxp2_ff": figures["cxp2"] * 1e15,
        "cxo_ff": figures["cxo"] * 1e15,
        "ratio": ratio,
        "ratio_error_pct": abs(ratio - 1) * 100,
        "ratio_gain2": ratio_gain2,
        "ratio_gain2_error_pct": abs(ratio_gain2 / 2 - 1) * 100,
    }


def printed_figures(text):
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def report(folder):
    """Print Cxo and the gain ratio of each capacitance corner from a signoff sim of this bench."""
    rows = []
    for corner, capacitance in CORNERS:
        log = pathlib.Path(folder) / "spec" / "caps" / corner / "command.log"
        if not log.is_file():
            raise MeasurementError(f"{log} is missing; the caps bench did not run at {corner}")
        figures = printed_figures(log.read_text())
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise MeasurementError(f"{log} has no {', '.join(missing)}")
        rows.append((corner, capacitance, figures))
    print("Corner   Capacitance  Cs (fF)  Cs2 (fF)   Cf (fF)  Cxp (fF) Cxp2 (fF)  Cxo (fF)   Gain 1  Error (%)   Gain 2  Error (%)")
    for corner, capacitance, figures in rows:
        print(f"{corner:<8} {capacitance:<11} {figures['cs_ff']:8.2f} {figures['cs2_ff']:9.2f} {figures['cf_ff']:9.2f} "
              f"{figures['cxp_ff']:9.3f} {figures['cxp2_ff']:9.3f} {figures['cxo_ff']:9.3f} {figures['ratio']:8.6f} "
              f"{(figures['ratio'] - 1) * 100:+10.4f} {figures['ratio_gain2']:8.6f} {(figures['ratio_gain2'] / 2 - 1) * 100:+10.4f}")


def main(arguments):
    if arguments[:1] == ["--report"] and len(arguments) == 2:
        report(arguments[1])
        return
    if arguments:
        raise MeasurementError("usage: python3 -m keastep.capacitance [--report FOLDER]")
    figures = measure(decks.environment("SIGNOFF_DIR"), decks.environment("SIGNOFF_HEADER"), decks.environment("SIGNOFF_NETLIST"))
    for name in FIGURES:
        print(f"{name} = {figures[name]:.7f}" if name.startswith("ratio") and not name.endswith("pct") else f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
