"""Reading devices out of our SPICE subcircuits."""
import re
from dataclasses import dataclass
from pathlib import Path

MODEL = re.compile(r"^sky130_fd_pr__[a-z0-9_]+$")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    params: dict

    def number(self, key):
        if key not in self.params:
            raise NetlistError(f"{self.name}: no {key}")
        value = self.params[key].strip("'\"")
        try:
            return float(value)
        except ValueError:
            raise NetlistError(f"{self.name}: {key}={value!r} is not a plain number") from None

    @property
    def w(self):
        return self.number("w")

    @property
    def l(self):
        return self.number("l")

    @property
    def m(self):
        return int(self.number("m")) if "m" in self.params else 1


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return words[2:]
    raise NetlistError(f"{path}: no .subckt {name}")


def subckt_devices(path, name=None):
    """Devices of one subcircuit; name defaults to the first in the file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    devices, inside, found = [], False, None
    for line in logical_lines(path.read_text()):
        word = line.split()[0].lower()
        if word == ".subckt":
            parts = line.split()
            if len(parts) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            if name is None or parts[1] == name:
                inside, found = True, parts[1]
            continue
        if word == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if word[0] not in "xm":
            raise NetlistError(f"{path}: unexpected line in {found}: {line}")
        tokens = re.findall(r"\S+='[^']*'|\S+", line)
        nets, params, model = [], {}, None
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = value
            elif model is None and MODEL.match(token):
                model = token
            elif model is None:
                nets.append(token)
            else:
                raise NetlistError(f"{path}: stray token {token!r} in {tokens[0]}")
        if model is None or len(nets) != 4:
            raise NetlistError(f"{path}: {tokens[0]} is not a four-terminal kit device")
        devices.append(Device(tokens[0], tuple(nets), model, params))
    if found is None:
        raise NetlistError(f"{path}: no subcircuit {name or ''}".rstrip())
    if not devices:
        raise NetlistError(f"{path}: {found} has no devices")
    return devices
