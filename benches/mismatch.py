"""Threshold mismatch for the seeded runs: every transistor gets its own delvtrand."""

import math
import re
import zlib

import numpy as np

# ASAP7 has no mismatch models, so the plan's sigma of 12 mV for one fin is used,
# scaled by the device's total fin count.
SIGMA_ONE_FIN = 0.012

DEVICE_MODEL = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$", re.IGNORECASE)


class MismatchError(ValueError):
    pass


def sigma(fins):
    return SIGMA_ONE_FIN / math.sqrt(fins)


def offset(seed, path, fins):
    """The threshold offset of one device, in volts.

    Each device draws from its own stream, keyed by the seed and its instance path,
    so a device keeps its offset when the bench around it changes.
    """
    stream = np.random.default_rng([int(seed), zlib.crc32(path.lower().encode())])
    return sigma(fins) * float(stream.standard_normal())


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]", " " + line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """name -> (header tokens, body lines) for every .subckt in text."""
    found = {}
    current = None
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            if current is not None:
                raise MismatchError(f"nested .subckt: {line}")
            tokens = line.split()
            if len(tokens) < 2:
                raise MismatchError(f"unnamed .subckt: {line}")
            current = tokens[1].lower()
            found[current] = (tokens, [])
        elif lower.startswith(".ends"):
            if current is None:
                raise MismatchError(f".ends outside a .subckt: {line}")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise MismatchError(f".subckt {current} has no .ends")
    return found


def split_instance(line):
    """Name, nodes, subcircuit and parameters of an X line."""
    tokens = line.split()
    words = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
    if not words:
        raise MismatchError(f"instance without a subcircuit: {line}")
    first_param = next((i for i, token in enumerate(tokens) if "=" in token or token.lower() == "params:"),
                       len(tokens))
    return tokens[0], tokens[1:first_param - 1], tokens[first_param - 1].lower(), tokens[first_param:]


def device_fins(line):
    tokens = line.split()
    if len(tokens) < 6 or not DEVICE_MODEL.match(tokens[5]):
        raise MismatchError(f"transistor line not read as d g s b model: {line}")
    fins = [token.split("=", 1)[1] for token in tokens[6:] if token.lower().startswith("nfin=")]
    if len(fins) != 1 or not fins[0].isdigit() or int(fins[0]) < 1:
        raise MismatchError(f"transistor line without a whole nfin: {line}")
    if any(token.lower().startswith("delvtrand=") for token in tokens):
        raise MismatchError(f"transistor line already carries delvtrand: {line}")
    return int(fins[0])


class Draw:
    """Copies of the subcircuits under the given top-level instances, one a path.

    selected(path, cell) tells whether the devices of that instance get mismatch;
    a copy keeps the choice of its parent once that is true.
    """

    def __init__(self, text, seed, selected=None):
        self.cells = subcircuits(text)
        self.seed = int(seed)
        self.selected = selected or (lambda path, cell: True)
        self.copies = []
        self.devices = []

    def instance(self, line, parent="", inherited=False):
        name, nodes, cell, params = split_instance(line)
        if cell not in self.cells:
            raise MismatchError(f"no subcircuit {cell} for {line}")
        path = f"{parent}.{name}".lstrip(".").lower()
        chosen = inherited or bool(self.selected(path, cell))
        header, body = self.cells[cell]
        copy = f"{cell}__{path.replace('.', '_')}"
        lines = [" ".join([header[0], copy] + header[2:])]
        for item in body:
            letter = item[0].lower()
            if letter == "x":
                lines.append(self.instance(item, path, chosen))
            elif letter in "nm":
                fins = device_fins(item)
                if chosen:
                    device = f"{path}.{item.split()[0]}".lower()
                    shift = offset(self.seed, device, fins)
                    self.devices.append((device, fins, shift))
                    item = f"{item} delvtrand={shift:.6e}"
                lines.append(item)
            elif letter in "rcvilbegfhd" or item.startswith("."):
                lines.append(item)
            else:
                raise MismatchError(f"line not read: {item}")
        lines.append(f".ends {copy}")
        self.copies.append("\n".join(lines))
        return " ".join([name] + nodes + [copy] + params)

    def top(self, lines):
        """Rewrite the bench's own instance lines; return them joined."""
        return "\n".join(self.instance(line) for line in lines)

    def netlist(self):
        return "\n\n".join(self.copies) + "\n"

    def summary(self):
        shifts = np.array([shift for _, _, shift in self.devices])
        if shifts.size == 0:
            raise MismatchError("no transistor was given an offset")
        return (f"seed {self.seed}: {len(self.devices)} transistors, sigma 12 mV/sqrt(fins), "
                f"offsets {1e3 * shifts.min():.2f} to {1e3 * shifts.max():.2f} mV")
