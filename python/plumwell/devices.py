"""Thin-oxide devices of a deck, flattened to the simulator's node names, and the largest voltages across them."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, load_raw

# nfet_01v8 and pfet_01v8 in every threshold flavour, and the special devices of the standard cells
THIN = re.compile(r"sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?")
KIT_DEVICE = "sky130_fd_pr__"
# model files of the kit define its devices, which are leaves here
KIT_MODELS = "/libs.tech/"
GROUND = ("0", "gnd")
# the oxide rating of the thin devices: 1.8 V and 10%
RATING = 1.98
# devices per block of the worst-case search, to bound memory on a whole-macro run
BLOCK = 256


class NetlistError(ValueError):
    """A netlist that cannot be flattened completely."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def _logical_lines(text):
    """Lines joined at '+' continuations, comments and control blocks dropped, lower case as ngspice reads them."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"a continuation line comes first: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    lines, control = [], False
    for line in joined:
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif not control:
            lines.append(line)
    return lines


def _tokens(line):
    """Words of an element line, with 'name = value' and spaces inside braces closed up."""
    line = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line)
    line = re.sub(r"\s*=\s*", "=", line)
    return line.lower().split()


class Netlist:
    """The subcircuits and top-level lines of a deck and the files it includes."""

    def __init__(self):
        self.subcircuits = {}
        self.top = []
        self.globals = set()
        # instance path to subcircuit name, filled while flattening
        self.instances = {}

    def read(self, path, title=True, into_top=True):
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        text = path.read_text(errors="replace")
        if title:
            text = text.split("\n", 1)[1] if "\n" in text else ""
        self.read_text(text, path.parent, into_top, str(path))

    def read_text(self, text, folder, into_top=True, where="netlist"):
        current = None
        for line in _logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".end":
                break
            if keyword in (".include", ".inc"):
                self._include(" ".join(words[1:]), folder, into_top)
            elif keyword == ".lib":
                if KIT_MODELS not in line:
                    raise NetlistError(f"{where}: a .lib outside the kit's models is not read: {line!r}")
            elif keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt {words[1]} inside {current.name}")
                ports = []
                for word in _tokens(line)[2:]:
                    if word == "params:" or "=" in word:
                        break
                    ports.append(word)
                current = Subcircuit(words[1].lower(), ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends without .subckt")
                # signoff may write a cell twice when a deck uses it at two levels; only a second,
                # different definition leaves it unclear which one ran
                known = self.subcircuits.get(current.name)
                if known is not None and (known.ports, known.lines) != (current.ports, current.lines):
                    raise NetlistError(f"{where}: subcircuit {current.name} is defined twice, differently")
                self.subcircuits.setdefault(current.name, current)
                current = None
            elif keyword == ".global":
                self.globals.update(word.lower() for word in words[1:])
            elif keyword.startswith("."):
                continue
            elif current is not None:
                current.lines.append(line)
            elif into_top:
                self.top.append(line)
        if current is not None:
            raise NetlistError(f"{where}: subcircuit {current.name} has no .ends")

    def add_library(self, path):
        """Subcircuits of a file that the deck does not define itself, as signoff supplies its cells."""
        library = Netlist()
        library.read(path, title=False, into_top=False)
        for name, subcircuit in library.subcircuits.items():
            self.subcircuits.setdefault(name, subcircuit)

    def _include(self, argument, folder, into_top):
        target = argument.strip().strip("'\"")
        if KIT_MODELS in target:
            return
        path = Path(target) if Path(target).is_absolute() else folder / target
        self.read(path, title=False, into_top=into_top)

    def thin_devices(self):
        """Every thin-oxide MOS of the top level and below, with its drain, gate and source nets."""
        devices = []
        self._expand(self.top, "", {}, devices, [])
        return devices

    def _net(self, node, prefix, ports):
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        if node in self.globals:
            return node
        return prefix + node

    def _expand(self, lines, prefix, ports, devices, stack):
        for line in lines:
            words = _tokens(line)
            kind = words[0][0]
            if kind == "x":
                self._instance(words, prefix, ports, devices, stack)
            elif kind == "m":
                if len(words) < 6:
                    raise NetlistError(f"a MOS line with no model: {line!r}")
                model = words[5]
                if THIN.fullmatch(model):
                    drain, gate, source = (self._net(node, prefix, ports) for node in words[1:4])
                    devices.append(Device(prefix + words[0], drain, gate, source))
                elif not model.startswith(KIT_DEVICE):
                    raise NetlistError(f"MOS {prefix + words[0]} has the model {model}, which is not the kit's")

    def _instance(self, words, prefix, ports, devices, stack):
        fixed = [word for word in words if "=" not in word and word != "params:"]
        name, nodes, cell = fixed[0], fixed[1:-1], fixed[-1] if len(fixed) > 1 else ""
        if cell.startswith(KIT_DEVICE):
            if THIN.fullmatch(cell):
                if len(nodes) != 4:
                    raise NetlistError(f"{prefix + name}: {cell} with {len(nodes)} nodes, not 4")
                drain, gate, source = (self._net(node, prefix, ports) for node in nodes[:3])
                devices.append(Device(prefix + name, drain, gate, source))
            return
        if cell not in self.subcircuits:
            raise NetlistError(f"{prefix + name}: subcircuit {cell!r} is not defined in the netlist read")
        if cell in stack:
            raise NetlistError(f"{prefix + name}: {cell} instantiates itself")
        subcircuit = self.subcircuits[cell]
        self.instances[prefix + name] = cell
        if len(nodes) != len(subcircuit.ports):
            raise NetlistError(f"{prefix + name}: {len(nodes)} nodes for the {len(subcircuit.ports)} ports of {cell}")
        inner = {port: self._net(node, prefix, ports) for port, node in zip(subcircuit.ports, nodes)}
        self._expand(subcircuit.lines, f"{prefix}{name}.", inner, devices, stack + [cell])


def deck_devices(deck, libraries=()):
    """Thin devices of a deck as ngspice flattens it; libraries supply subcircuits that the deck does not define."""
    netlist = Netlist()
    netlist.read(deck)
    for library in libraries:
        netlist.add_library(library)
    return netlist.thin_devices()


def nets(devices):
    """The nets that the devices' drains, gates and sources sit on, ground left out, in first-seen order."""
    found = {}
    for device in devices:
        for net in (device.drain, device.gate, device.source):
            if net != "0":
                found.setdefault(net, None)
    return list(found)


def _node_values(raw):
    values = {}
    for name, vector in raw.items():
        if name.startswith("v(") and name.endswith(")"):
            values[name[2:-1]] = vector
    return values


def worst_voltages(devices, raw):
    """The largest |Vgs|, |Vgd| and |Vds| over every device and every point of the run, with the device that sets each."""
    if not devices:
        raise WaveError("no thin-oxide device to judge")
    values = _node_values(raw)
    missing = sorted({net for net in nets(devices) if net not in values})
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise WaveError(f"{len(missing)} device nets were not saved: {shown}")
    lengths = {len(vector) for vector in values.values()}
    if len(lengths) != 1:
        raise WaveError("the saved vectors differ in length")
    names = ["0"] + sorted(values)
    index = {name: position for position, name in enumerate(names)}
    table = np.column_stack([np.zeros(lengths.pop())] + [values[name] for name in names[1:]])
    if not np.all(np.isfinite(table)):
        raise WaveError("a saved node voltage is not finite")

    pairs = {"vgs": ("gate", "source"), "vgd": ("gate", "drain"), "vds": ("drain", "source")}
    worst = {}
    for label, (first, second) in pairs.items():
        best, who = -1.0, None
        for start in range(0, len(devices), BLOCK):
            block = devices[start:start + BLOCK]
            one = table[:, [index[getattr(device, first)] for device in block]]
            other = table[:, [index[getattr(device, second)] for device in block]]
            peaks = np.max(np.abs(one - other), axis=0)
            position = int(np.argmax(peaks))
            if peaks[position] > best:
                best, who = float(peaks[position]), block[position].name
        worst[label] = (best, who)
    return worst


def figures(devices, raw_files):
    """Figures of the largest device voltages over one or more runs of the same netlist."""
    if not raw_files:
        raise WaveError("no run to judge")
    overall = {}
    for path in raw_files:
        for label, (value, who) in worst_voltages(devices, load_raw(path)).items():
            if label not in overall or value > overall[label][0]:
                overall[label] = (value, who, Path(path).name)
    result = {f"device_{label}_v": value for label, (value, _, _) in overall.items()}
    result["device_voltage_v"] = max(result.values())
    result["thin_devices"] = len(devices)
    where = {label: f"{who} in {run}" for label, (_, who, run) in overall.items()}
    return result, where


def folder_figures(folder, raw_names, deck="run.sp"):
    """Device-voltage figures of a sign-off run folder: the netlist that ran and the node tables it wrote."""
    try:
        devices = deck_devices(Path(folder, deck))
    except NetlistError as error:
        raise WaveError(f"device list: {error}") from None
    result, where = figures(devices, [Path(folder, name) for name in raw_names])
    for label, text in where.items():
        print(f"devices: largest {label} on {text}", file=sys.stderr)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a run folder holding run.sp and the tables named")
    parser.add_argument("raw", nargs="+", help="binary tables of node voltages that the deck wrote")
    args = parser.parse_args(argv)
    try:
        result = folder_figures(args.folder, args.raw)
    except WaveError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
