"""Reader for the hand-written CDL schematics of the ub cells."""
import re
from dataclasses import dataclass
from pathlib import Path

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float

    def diffusions(self):
        return {self.drain, self.source}


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    directions: dict
    devices: dict

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            raise NetlistError(f"{self.name} has no device {name}") from None


def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read size {text!r}")
    return round(float(match.group(1)) * SCALE[match.group(2)], 6)


def read(path, name=None):
    """The subcircuit NAME (or the only one) of a CDL file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read schematic {path}: {error}") from None
    return parse(text, path, name)


def parse(text, path, name=None):
    """The subcircuit NAME (or the only one) of CDL TEXT; PATH names it in messages."""
    lines = text.splitlines()
    found = {}
    current = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            current = {"name": words[1], "ports": tuple(words[2:]), "directions": {}, "devices": {}}
        elif head == "*.PININFO" and current:
            for item in words[1:]:
                port, _, direction = item.partition(":")
                current["directions"][port] = direction
        elif head.startswith("*"):
            continue
        elif head == ".ENDS":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ENDS without .SUBCKT")
            found[current["name"]] = Subcircuit(**current)
            current = None
        elif current is not None and head.startswith("M"):
            if len(words) < 6:
                raise NetlistError(f"{path}:{number}: cannot read device line")
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{path}:{number}: device {words[0]} has no w or l")
            current["devices"][words[0]] = Device(
                words[0], *words[1:5], words[5], microns(params["w"]), microns(params["l"]))
        elif current is not None:
            raise NetlistError(f"{path}:{number}: cannot read line {line.strip()!r}")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current['name']} has no .ENDS")
    if name is None:
        if len(found) != 1:
            raise NetlistError(f"{path}: expected one subcircuit, found {len(found)}")
        return next(iter(found.values()))
    if name not in found:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return found[name]
