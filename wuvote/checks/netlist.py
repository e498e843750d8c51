import re
from dataclasses import dataclass, field

from ..text import read_text


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    params: dict


@dataclass(frozen=True)
class Diode:
    name: str
    model: str
    anode: str
    cathode: str
    params: dict


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    pininfo: dict
    diodes: tuple[Diode, ...] = field(default=())

    def nets(self) -> list[str]:
        names = set(self.ports)
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.bulk))
        for diode in self.diodes:
            names.update((diode.anode, diode.cathode))
        return sorted(names)

    def terminals(self, net) -> list[tuple[str, str]]:
        found = []
        for device in self.devices:
            for role, node in (("d", device.drain), ("g", device.gate),
                               ("s", device.source), ("b", device.bulk)):
                if node == net:
                    found.append((device.name, role))
        return found


TRANSISTOR_MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
}
DIODE_MODELS = {"dantenna", "dpantenna"}

SCALES = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
          ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15),
          ("a", 1e-18)]
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")

# the only statements accepted outside a subcircuit
TOP_COMMANDS = {".end", ".global", ".param", ".option", ".options"}


def parse_value(text):
    """Read a SPICE number. Letters after the scale factor (the unit) are ignored."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    mantissa, suffix = match.groups()
    suffix = suffix.lower()
    scale = 1.0
    for prefix, factor in SCALES:
        if suffix.startswith(prefix):
            scale = factor
            break
    if not suffix and re.fullmatch(r"[+-]?\d+", mantissa):
        return int(mantissa)
    return float(mantissa) * scale


def logical_lines(text):
    """Yield (line number, statement) with continuations joined and comments dropped."""
    pending = None
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("*"):
            comment = stripped[1:].lstrip()
            if comment.lower().startswith(".pininfo"):
                if pending:
                    yield pending
                pending = None
                yield number, "*.PININFO " + comment[len(".pininfo"):]
            continue
        stripped = re.split(r"(?:^|\s)\$", stripped, maxsplit=1)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise NetlistError(f"line {number}: continuation '+' follows no statement")
            pending = (pending[0], pending[1] + " " + stripped[1:].strip())
            continue
        if pending:
            yield pending
        pending = (number, stripped)
    if pending:
        yield pending


def split_fields(text):
    text = re.sub(r"\s*=\s*", "=", text)
    return text.split()


def parse_params(fields, where):
    params = {}
    for item in fields:
        key, _, raw = item.partition("=")
        if not key or not raw:
            raise NetlistError(f"{where}: cannot read parameter '{item}'")
        try:
            params[key.lower()] = parse_value(raw)
        except ValueError:
            params[key.lower()] = raw
    return params


def parse_size(params, key, where):
    if key not in params:
        raise NetlistError(f"{where}: no {key}= given")
    value = params.pop(key)
    if not isinstance(value, (int, float)):
        raise NetlistError(f"{where}: {key}={value} is not a number")
    # sizes are in metres, so a value outside 1 nm to 1 mm is a unit slip
    if not 1e-9 <= value <= 1e-3:
        raise NetlistError(f"{where}: {key}={value:g} m is not a plausible size")
    return round(value * 1e6, 6)


def parse_count(params, key, where):
    value = params.get(key, 1)
    if not isinstance(value, int) or value < 1:
        raise NetlistError(f"{where}: {key}={value} must be a positive whole number")
    return value


def parse_transistor(fields, where):
    positional = [item for item in fields if "=" not in item]
    named = [item for item in fields if "=" in item]
    if fields[:len(positional)] != positional:
        raise NetlistError(f"{where}: parameters must follow the terminals and model")
    models = [item for item in positional[1:] if item.lower() in TRANSISTOR_MODELS]
    if len(positional) < 6:
        if models:
            raise NetlistError(f"{where}: device {positional[0]} is missing a terminal "
                               f"(needs drain, gate, source, bulk and model)")
        raise NetlistError(f"{where}: device {positional[0]} has too few fields "
                           f"and no known model")
    if len(positional) > 6:
        raise NetlistError(f"{where}: device {positional[0]} has "
                           f"{len(positional) - 6} field(s) too many")
    name, drain, gate, source, bulk, model = positional
    kind = TRANSISTOR_MODELS.get(model.lower())
    if kind is None:
        raise NetlistError(f"{where}: device {name} has unknown model '{model}'")
    params = parse_params(named, where)
    w = parse_size(params, "w", where)
    l = parse_size(params, "l", where)
    parse_count(params, "m", where)
    parse_count(params, "ng", where)
    return Device(name=name, kind=kind, model=model, drain=drain, gate=gate,
                  source=source, bulk=bulk, w=w, l=l, params=params)


def parse_diode(fields, where):
    positional = [item for item in fields if "=" not in item]
    named = [item for item in fields if "=" in item]
    if len(positional) != 4:
        raise NetlistError(f"{where}: diode needs anode, cathode and model")
    name, anode, cathode, model = positional
    if model.lower() not in DIODE_MODELS:
        raise NetlistError(f"{where}: diode {name} has unknown model '{model}'")
    return Diode(name=name, model=model, anode=anode, cathode=cathode,
                 params=parse_params(named, where))


def parse_pininfo(text, where):
    pins = {}
    for item in text.split()[1:]:
        pin, colon, direction = item.partition(":")
        if not colon or not pin or not direction:
            raise NetlistError(f"{where}: cannot read PININFO entry '{item}'")
        pins[pin] = direction
    return pins


def load_text(path):
    return read_text(path, "netlist", NetlistError)


def read_all(path) -> dict[str, Subckt]:
    text = load_text(path)
    found = {}
    opened = {}
    current = None

    for number, line in logical_lines(text):
        where = f"{path}, line {number}"
        fields = split_fields(line)
        head = fields[0].lower()

        if head == "*.pininfo":
            if current is not None:
                current["pininfo"].update(parse_pininfo(line, where))
            continue

        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside subcircuit {current['name']} "
                                   f"(opened at line {current['line']}, no .ENDS)")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            ports = fields[2:]
            if any("=" in port for port in ports):
                raise NetlistError(f"{where}: subcircuit parameters are not supported")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port of {fields[1]} is listed twice")
            key = fields[1].lower()
            if key in opened:
                raise NetlistError(f"{where}: subcircuit {fields[1]} is defined twice "
                                   f"(first at line {opened[key]})")
            opened[key] = number
            current = {"name": fields[1], "line": number, "ports": tuple(ports),
                       "devices": [], "diodes": [], "pininfo": {}}
            continue

        if head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            if len(fields) > 1 and fields[1].lower() != current["name"].lower():
                raise NetlistError(f"{where}: .ENDS {fields[1]} closes "
                                   f"subcircuit {current['name']}")
            if not current["ports"] and not current["devices"] and not current["diodes"]:
                raise NetlistError(f"{where}: subcircuit {current['name']} is empty")
            names = [item.name for item in current["devices"] + current["diodes"]]
            repeated = sorted({name for name in names if names.count(name) > 1})
            if repeated:
                raise NetlistError(f"{where}: device {repeated[0]} appears twice "
                                   f"in {current['name']}")
            found[current["name"]] = Subckt(
                name=current["name"], ports=current["ports"],
                devices=tuple(current["devices"]), pininfo=current["pininfo"],
                diodes=tuple(current["diodes"]))
            current = None
            continue

        if current is None:
            if head in TOP_COMMANDS:
                continue
            raise NetlistError(f"{where}: unexpected text outside a subcircuit: "
                               f"'{line[:40]}'")

        if head.startswith("."):
            raise NetlistError(f"{where}: {fields[0]} is not supported inside a subcircuit")
        if head.startswith("m"):
            current["devices"].append(parse_transistor(fields, where))
        elif head.startswith("d"):
            current["diodes"].append(parse_diode(fields, where))
        elif head.startswith("x"):
            raise NetlistError(f"{where}: subcircuit instance {fields[0]} in "
                               f"{current['name']}: hierarchical netlists are not "
                               f"supported, flatten the cell first")
        else:
            raise NetlistError(f"{where}: element {fields[0]} is not a transistor "
                               f"or diode")

    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current['name']} opened at line "
                           f"{current['line']} has no .ENDS")
    return found


def read_subckt(path, name) -> Subckt:
    found = read_all(path)
    if name in found:
        return found[name]
    folded = [key for key in found if key.lower() == name.lower()]
    if len(folded) == 1:
        return found[folded[0]]
    raise NetlistError(f"subcircuit {name} not found in {path} "
                       f"({len(found)} subcircuits in the file)")
