"""Headroom bench"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim.spice_device import FIXTURE, SimulationError, run_ngspice
from trim.wrdata import RecordError, read_table

SCHEMATIC_TOP = ROOT / "cells" / "ortblend.spice"

# devices that must stay saturated, by instance path below the channel
# The first unit of a device drawn as several stands for all of them, since they share their terminals.
SATURATED = {
    "xcore.xhall": "mtp0 mtn0 mtfp mtfn mtsa mtra mtsb mtrb mlp0 mln0 mlfp mlfn m1 m2 m3 m4",
    "xcore.xcin": "mtp0 mtn0 mtsa mtra mtsb mtrb mlp0 mln0 m1 m2",
    "xcore.xloss": "mtsp mtsn mtsa mtra mtsb mtrb mlp mln m1 m2",
    "xout.xcore": "mt m1a m2a mlp0 mln0 mcp0 mcn0 m5p0 m5n0 m7p0 m7n0 mct mc1 mc2",
    "xbias": "m1 m2 m3 m6 m4a ms1 ms2 ms3 mc1 mc2 mc3 mc4 mc6 mpa mnb0 mpc",
}

# switches closed at the nominal codes (gain 24, corner 7)
CLOSED = {
    "xout.xcoil": "msp4 msn4 mdp5 mdn5 mtp mtn",
    "xout.xhall": "msp4 msn4",
    "xcore.xbank_hall": "ms0p ms0n ms2p",
    "xcore": "mcbp mcbn",
}

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


class NetlistError(ValueError):
    """A device that the bench needs is missing from the netlist."""


def read_subckts(paths):
    """Subcircuits of the files and their includes as {name: (ports, lines)}; the first definition wins."""
    found = {}

    def read(path):
        text = Path(path).read_text().lower().replace("\n+", " ")
        current = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".include":
                read(Path(path).parent / words[1].strip("\"'"))
            elif words[0] == ".subckt":
                current = None if words[1] in found else words[1]
                if current:
                    found[current] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current:
                found[current][1].append(line.split("$")[0].split())

    for path in paths:
        read(path)
    return found


def flatten(subckts, top="ortblend"):
    """Every MOS below top as {path: (model, gate, drain and source)}, nets named as a flat extraction names them.

    A net inside instance a.b.c is called a.b_c, which is how a drawn block's flat netlist names the
    same net, so one device can be found in either netlist by its model and terminals.
    """
    devices = {}

    def walk(name, path, nets):
        ports, lines = subckts[name]
        local = dict(zip(ports, nets))

        def net(word):
            if word in local:
                return local[word]
            return f"{path[0]}.{'_'.join(path[1:] + [word])}" if path else word

        for words in lines:
            if not words[0].startswith("x"):
                continue
            terminals = [word for word in words[1:] if "=" not in word]
            model, pins = terminals[-1], terminals[:-1]
            if MOS.fullmatch(model):
                drain, gate, source = (net(word) for word in pins[:3])
                devices[".".join(path + [words[0]])] = (model, gate, frozenset((drain, source)))
            elif model in subckts:
                walk(model, path + [words[0]], [net(word) for word in pins])

    walk(top, [], subckts[top][0])
    return devices


def locate(schematic, simulated, groups):
    """Map each listed schematic device to the simulated device with the same model and terminals."""
    by_terminals = {}
    for path, key in simulated.items():
        by_terminals.setdefault(key, path)
    located = {}
    for prefix, names in groups.items():
        for name in names.split():
            path = f"{prefix}.x{name}"
            if path not in schematic:
                raise NetlistError(f"{path}: not in the schematic")
            if schematic[path] not in by_terminals:
                raise NetlistError(f"{path}: no device with its model and terminals in the simulated netlist")
            located[f"{prefix.split('.')[-1]}_{name}"] = (by_terminals[schematic[path]], schematic[path][0])
    return located


def vectors(located, kind):
    """ngspice lines that define one margin vector a device, and their names."""
    first, second = ("vds", "vdsat") if kind == "sat" else ("vgs", "vth")
    lines, names = [], []
    for label, (path, model) in located.items():
        device = f"@m.xdut.{path}.m{model}"
        lines.append(f"let {kind}_{label} = abs({device}[{first}])-abs({device}[{second}])")
        names.append(f"{kind}_{label}")
    return lines, names


def margins(folder, records):
    """Each column's smallest value over every row of the records, by column name."""
    found = {}
    for record in records:
        names, data = read_table(Path(folder) / record)
        for name, value in zip(names[1:], data[:, 1:].min(axis=0)):
            found[name] = min(value, found.get(name, value))
    return found


def smallest(folder, records):
    """The smallest value over every column and row of the records, with its column name."""
    return min((value, name) for name, value in margins(folder, records).items())


def deck(header, netlist, saturated, closed):
    """Full-scale DC sweep for the Hall path, then a full-scale 100 kHz tone for the coil path."""
    sat_lines, sat_names = vectors(saturated, "sat")
    on_lines, on_names = vectors(closed, "on")
    measures = sat_lines + on_lines
    saves = [f"save {word}" for line in measures for word in re.findall(r"@m\.\S+?\[\w+\]", line)]
    return "\n".join([
        "* Ortblend headroom at full-scale peaks",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{FIXTURE}"',
        "vdd vdd 0 {vdd}",
        "iprim 0 ip dc 0 sin(0 10 100k)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=6",
        *saves,
        "dc iprim -10 10 10",
        *measures,
        f"wrdata headroom_dc.txt {' '.join(sat_names)}",
        f"wrdata switch_dc.txt {' '.join(on_names)}",
        # The 10 A tone runs four periods before the two that are judged, after which the margins no
        # longer move in their printed decimal.
        "tran 20n 60u 40u",
        *measures,
        f"wrdata headroom_tran.txt {' '.join(sat_names)}",
        f"wrdata switch_tran.txt {' '.join(on_names)}",
        ".endc",
        ".end",
        "",
    ])


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # find the listed devices in the simulated cells
    schematic = flatten(read_subckts([SCHEMATIC_TOP]))
    simulated = flatten(read_subckts([netlist, SCHEMATIC_TOP]))
    saturated = locate(schematic, simulated, SATURATED)
    closed = locate(schematic, simulated, CLOSED)
    print(f"headroom: {len(saturated)} saturated devices and {len(closed)} switches found", flush=True)

    # run both extremes
    run_ngspice(deck(header, netlist, saturated, closed), folder, "headroom")
    for figure, records in {"tail_mv": ("headroom_dc.txt", "headroom_tran.txt"),
                            "switch_mv": ("switch_dc.txt", "switch_tran.txt")}.items():
        for name, margin in sorted(margins(folder, records).items(), key=lambda item: item[1]):
            print(f"headroom: {name} {margin * 1000:.1f} mV", flush=True)
        value, name = smallest(folder, records)
        print(f"headroom: {figure} set by {name}", flush=True)
        print(f"{figure} = {value * 1000:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, SimulationError, RecordError) as error:
        sys.exit(f"headroom bench: {error}")
