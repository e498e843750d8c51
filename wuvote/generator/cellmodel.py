import math
from dataclasses import dataclass, field

SUPPLIES = ("VDD", "VSS")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
BULKS = {"nmos": "VSS", "pmos": "VDD"}
CONTACTED, UNCONTACTED, BREAK = "contacted", "uncontacted", "break"


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int          # nm
    length: int         # nm

    @property
    def strip(self):
        return "n" if self.kind == "nmos" else "p"


@dataclass(frozen=True)
class Column:
    n: Finger = None
    p: Finger = None
    n_flip: bool = False
    p_flip: bool = False

    def finger(self, strip):
        return self.n if strip == "n" else self.p

    def sides(self, strip):
        """Left and right diffusion nets of a strip, or (None, None) where the strip is empty."""
        finger = self.finger(strip)
        if finger is None:
            return None, None
        flip = self.n_flip if strip == "n" else self.p_flip
        return (finger.drain, finger.source) if flip else (finger.source, finger.drain)

    def gate(self, strip):
        finger = self.finger(strip)
        return finger.gate if finger else None

    @property
    def fingers(self):
        return [finger for finger in (self.n, self.p) if finger]

    @property
    def length(self):
        return max(finger.length for finger in self.fingers)

    @property
    def split(self):
        return self.n is not None and self.p is not None and self.n.gate != self.p.gate

    def mirrored(self):
        return Column(self.n, self.p, not self.n_flip if self.n else False, not self.p_flip if self.p else False)

    def key(self):
        return tuple((finger.name, flip) if finger else ("", False)
                     for finger, flip in ((self.n, self.n_flip), (self.p, self.p_flip)))


def signature(column):
    """What the router sees of a column: per strip the gate net, the left and right diffusion
    nets and the finger's width and length, without finger or device names."""
    found = []
    for strip in "np":
        finger = column.finger(strip)
        found.append((finger.gate, *column.sides(strip), finger.width, finger.length) if finger else ())
    return tuple(found)


@dataclass
class Stage:
    name: str
    fingers: list
    splits: list = field(default_factory=list)    # (N gate net, P gate net) allowed to share a column


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    stages: list

    @property
    def fingers(self):
        return [finger for stage in self.stages for finger in stage.fingers]

    def inner_nets(self):
        """Nets that join exactly two source or drain terminals and nothing else, so a
        diffusion they share needs no contact."""
        counts, gates = {}, set()
        for finger in self.fingers:
            gates.add(finger.gate)
            for net in (finger.drain, finger.source):
                counts[net] = counts.get(net, 0) + 1
        return {net for net, count in counts.items()
                if count == 2 and net not in gates and net not in self.ports}


def fold(device, grid):
    """The fingers that draw one schematic device in its strip."""
    kind = MODELS.get(device.model.lower())
    if kind is None:
        raise CellError(f"{device.name}: model {device.model} is not drawn by the template "
                        f"(it draws {', '.join(sorted(MODELS))} only)")
    if device.bulk != BULKS[kind]:
        raise CellError(f"{device.name}: bulk {device.bulk}, the template taps {BULKS[kind]} only")
    if device.params.get("m", 1) != 1:
        raise CellError(f"{device.name}: m={device.params['m']}; give the fingers as ng= instead")
    low, high = grid.n_activ if kind == "nmos" else grid.p_activ
    strip = high - low
    total = round(device.w * 1000)
    length = round(device.l * 1000)
    count = max(device.params.get("ng", 1), math.ceil(total / strip))
    width = total // count
    if width * count != total or width % grid.grid:
        raise CellError(f"{device.name} is {total / 1000:.3f} um wide, which does not fold into {count} "
                        f"fingers on the {grid.grid} nm grid (its strip holds {strip / 1000:.3f} um)")
    least = grid.cont + 2 * grid.cont_activ
    if width < least:
        raise CellError(f"{device.name}: fingers of {width / 1000:.3f} um are narrower than a contacted "
                        f"diffusion ({least / 1000:.3f} um)")
    if length < grid.poly:
        raise CellError(f"{device.name} is {length / 1000:.3f} um long, shorter than the kit's "
                        f"{grid.poly / 1000:.3f} um")
    if length % (2 * grid.grid):
        raise CellError(f"{device.name}: a length of {length / 1000:.3f} um puts the gate edges off the "
                        f"{grid.grid} nm grid")
    names = [device.name] if count == 1 else [f"{device.name}.{index + 1}" for index in range(count)]
    return [Finger(name, device.name, kind, device.drain, device.gate, device.source, width, length)
            for name in names]


def gap_kind(left, right, inner):
    """How the diffusion between two neighbouring columns is drawn."""
    shared_inner, contact = False, False
    for strip in "np":
        a, b = left.finger(strip), right.finger(strip)
        if a is None and b is None:
            continue
        if a is None or b is None:
            contact = True
            continue
        facing = left.sides(strip)[1], right.sides(strip)[0]
        if facing[0] != facing[1]:
            return BREAK
        # unequal widths share a stepped Activ, and the step takes the room of a contacted gap
        if facing[0] in inner and a.width == b.width:
            shared_inner = True
        else:
            contact = True
    return UNCONTACTED if shared_inner and not contact else CONTACTED


def pitch(kind, left, right, grid):
    """Gate centre to gate centre across a gap."""
    base = {CONTACTED: 2 * grid.half_pitch, UNCONTACTED: grid.poly + grid.rules["Gat_b"],
            BREAK: 4 * grid.half_pitch}[kind]
    return base + (left.length - grid.poly) // 2 + (right.length - grid.poly) // 2


def end(column, grid):
    """Cell edge to the gate centre of an outer column."""
    return grid.edge + grid.half_pitch + (column.length - grid.poly) // 2
