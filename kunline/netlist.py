from dataclasses import dataclass, field
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)   # (instance, nodes, model, parameters)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, name):
    """The ports and device lines of one .subckt in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    lines = _logical_lines(path.read_text())
    subcircuit = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2 and words[1] == name:
            if subcircuit is not None:
                raise NetlistError(f"netlist {path} defines {name} twice")
            subcircuit = Subcircuit(name, [word for word in words[2:] if "=" not in word])
            continue
        if subcircuit is None:
            continue
        if keyword == ".ends":
            return subcircuit
        if keyword.startswith("."):
            raise NetlistError(f"netlist {path}: unexpected {words[0]} inside {name}")
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise NetlistError(f"netlist {path}: cannot read the line '{line}'")
        subcircuit.devices.append((words[0], positional[:-1], positional[-1], parameters))
    if subcircuit is None:
        raise NetlistError(f"netlist {path} has no subcircuit {name}")
    raise NetlistError(f"netlist {path}: subcircuit {name} has no .ends")


def ideal_elements(subcircuit):
    """Instances that are not kit devices: any R, C, L, source or unknown model."""
    found = []
    for instance, nodes, model, parameters in subcircuit.devices:
        if instance[0].upper() != "X" or model not in KIT_DEVICES:
            found.append(f"{instance} ({model})")
    return found
