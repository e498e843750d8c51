import argparse
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import networkx as nx
from networkx.algorithms.isomorphism import GraphMatcher

from .netlist import NetlistError, read_subckt

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
THICK_GATE_OX = (44, 0)

# the kit's LVS deck takes drawing and filler less slit as the conductor, and a
# pin shape conducts nothing, so it must lie on drawing
METALS = {
    "Metal1": {"drawing": (8, 0), "filler": (8, 22), "slit": (8, 24), "pin": (8, 2),
               "text": (8, 25)},
    "Metal2": {"drawing": (10, 0), "filler": (10, 22), "slit": (10, 24), "pin": (10, 2),
               "text": (10, 25)},
}

# vias above Via1 would join nets this check cannot see, so they are refused
UPPER_VIAS = {"Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
              "TopVia1": (125, 0), "TopVia2": (133, 0)}

THICK_OXIDE_PREFIX = "sg13_hv_"

SIZE_TOLERANCE = 0.01
MAX_MERGE_TRIALS = 5000
MAX_MAPPINGS = 500


class InputError(Exception):
    pass


@dataclass
class Transistor:
    name: str | None
    kind: str
    gate: str
    sd: tuple[str, str]
    bulk: str
    w: float
    l: float
    x: float
    y: float


@dataclass
class Report:
    cell: str
    ok: bool
    lines: list[str]
    nets: list[str] = field(default_factory=list)
    devices: list[Transistor] = field(default_factory=list)

    def text(self):
        return "\n".join(self.lines) + "\n"


# layout reading

def load_cell(gds_path, cell):
    path = Path(gds_path)
    if not path.is_file():
        raise InputError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        detail = str(error).splitlines()[0] if str(error) else "unknown format"
        raise InputError(f"layout {path} cannot be read as GDS: {detail}") from None
    top = layout.cell(cell)
    if top is None:
        raise InputError(f"layout {path} has no cell {cell}")
    return layout, top


def shapes(layout, top, pairs):
    result = db.Region()
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            result += db.Region(top.begin_shapes_rec(index))
    return result.merged()


def label_layers(pairs):
    return [pairs["text"], pairs["drawing"], pairs["pin"]]


def texts(layout, top, pairs):
    seen = set()
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            key = (text.string, text.x, text.y)
            if key not in seen:
                seen.add(key)
                yield key


# extraction

class Extraction:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.pieces = []
        self.parent = []
        self.errors = []
        self.findings = []
        self.transistors = []
        self.labels = []

        def layer(pairs):
            return shapes(layout, top, [pairs] if isinstance(pairs, tuple) else pairs)

        self.activ = layer(ACTIV)
        self.poly = layer(GATPOLY)
        self.psd = layer(PSD)
        self.nwell = layer(NWELL)
        self.metal = {}
        for name, pairs in METALS.items():
            conductor = layer([pairs["drawing"], pairs["filler"]]) - layer(pairs["slit"])
            self.metal[name] = conductor.merged()
            self.check_pins(name, pairs, layer(pairs["pin"]), layer(pairs["drawing"]),
                            list(texts(layout, top, label_layers(pairs))))

        for name, pairs in UPPER_VIAS.items():
            if not layer(pairs).is_empty():
                self.errors.append(f"{name} ({pairs[0]}/{pairs[1]}) is drawn, but this "
                                   f"check extracts only up to Metal2")
        if not layer(THICK_GATE_OX).is_empty():
            self.errors.append("ThickGateOx (44/0) is drawn, but this check extracts only "
                               "thin-oxide devices")

        self.diffusion_ids = self.add("diffusion", (self.activ - self.poly).merged())
        self.poly_ids = self.add("GatPoly", self.poly)
        self.well_ids = self.add("NWell", self.nwell)
        self.metal_ids = {name: self.add(name, region) for name, region in self.metal.items()}
        self.substrate = self.add_node("substrate", None)

        self.find_transistors()
        self.find_taps()
        self.join_contacts(layer(CONT))
        self.join_vias(layer(VIA1))
        for name, pairs in METALS.items():
            self.attach_labels(name, texts(layout, top, label_layers(pairs)))

    def add_node(self, kind, polygon):
        self.pieces.append((kind, polygon, db.Region(polygon) if polygon else None))
        self.parent.append(len(self.parent))
        return len(self.pieces) - 1

    def add(self, kind, region):
        return [self.add_node(kind, polygon) for polygon in region.each()]

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def overlapping(self, ids, region):
        box = region.bbox()
        found = []
        for index in ids:
            polygon, piece = self.pieces[index][1], self.pieces[index][2]
            if polygon.bbox().overlaps(box) and not (piece & region).is_empty():
                found.append(index)
        return found

    def at(self, box):
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"

    def check_pins(self, metal, pairs, pins, drawing, found):
        layer, datatype = pairs["pin"]
        drawn = "{}/{}".format(*pairs["drawing"])
        for pin in pins.each():
            bare = db.Region(pin) - drawing
            if bare.is_empty():
                continue
            names = sorted({string for string, x, y in found if pin.inside(db.Point(x, y))})
            name = f"pin {'+'.join(names)}" if names else "pin"
            self.errors.append(f"{name} ({layer}/{datatype}) at {self.at(bare.bbox())} is not "
                               f"covered by {metal} drawing ({drawn})")

    def find_transistors(self):
        for gate in (self.activ & self.poly).merged().each():
            box = gate.bbox()
            where = self.at(box)
            if not gate.is_box():
                self.errors.append(f"gate at {where} is not a rectangle")
                continue

            # one-unit strips just outside each edge of the gate
            left, bottom, right, top = box.left, box.bottom, box.right, box.top
            strips = {
                "left": db.Box(left - 1, bottom, left, top),
                "right": db.Box(right, bottom, right + 1, top),
                "bottom": db.Box(left, bottom - 1, right, bottom),
                "top": db.Box(left, top, right, top + 1),
            }
            touching = {side: self.overlapping(self.diffusion_ids, db.Region(strip))
                        for side, strip in strips.items()}
            across_x = touching["left"] and touching["right"]
            across_y = touching["bottom"] and touching["top"]
            if across_x and not (touching["bottom"] or touching["top"]):
                sides = (touching["left"], touching["right"])
                width, length = top - bottom, right - left
            elif across_y and not (touching["left"] or touching["right"]):
                sides = (touching["bottom"], touching["top"])
                width, length = right - left, top - bottom
            else:
                self.errors.append(f"gate at {where} does not split Activ into "
                                   f"a source and a drain")
                continue
            if len(sides[0]) != 1 or len(sides[1]) != 1:
                self.errors.append(f"gate at {where} touches more than one diffusion "
                                   f"on a side")
                continue

            region = db.Region(gate)
            in_psd = (region - self.psd).is_empty()
            in_nwell = (region - self.nwell).is_empty()
            off_psd = (region & self.psd).is_empty()
            off_nwell = (region & self.nwell).is_empty()
            if in_psd and in_nwell:
                kind = "pmos"
            elif off_psd and off_nwell:
                kind = "nmos"
            else:
                self.errors.append(f"gate at {where} is neither nmos nor pmos: it must lie "
                                   f"wholly in both pSD and NWell, or in neither")
                continue

            gate_poly = self.overlapping(self.poly_ids, region)
            wells = self.overlapping(self.well_ids, region) if kind == "pmos" else []
            self.transistors.append({
                "kind": kind, "gate": gate_poly[0], "sd": (sides[0][0], sides[1][0]),
                "well": wells[0] if wells else None, "w": width * self.dbu,
                "l": length * self.dbu, "box": box, "where": where,
            })

    def find_taps(self):
        # the kit butts many taps against source diffusion (one Activ shape, split
        # by pSD), so any piece with a p+ part outside NWell or an n+ part inside
        # NWell is a tap, whether or not it also touches a gate
        self.tapped_wells = set()
        self.has_ptap = False
        for index in self.diffusion_ids:
            piece = self.pieces[index][2]
            if not ((piece & self.psd) - self.nwell).is_empty():
                self.join(index, self.substrate)
                self.has_ptap = True
            ntap = (piece & self.nwell) - self.psd
            if not ntap.is_empty():
                for well in self.overlapping(self.well_ids, ntap):
                    self.join(index, well)
                    self.tapped_wells.add(well)

        for transistor in self.transistors:
            where = transistor["where"]
            if transistor["kind"] == "nmos":
                if not self.has_ptap:
                    self.errors.append(f"nmos at {where} has no substrate tap (ptap)")
                transistor["bulk"] = self.substrate
            else:
                well = transistor["well"]
                if well not in self.tapped_wells:
                    self.errors.append(f"pmos at {where} has no ntap in its NWell")
                transistor["bulk"] = well

    def join_contacts(self, contacts):
        metal = self.metal["Metal1"]
        for contact in contacts.each():
            region = db.Region(contact)
            where = self.at(contact.bbox())
            if not (region - metal).is_empty():
                self.errors.append(f"contact at {where} is not covered by Metal1")
                continue
            on_poly = not (region & self.poly).is_empty()
            on_activ = not (region & self.activ).is_empty()
            if on_poly and on_activ:
                self.errors.append(f"contact at {where} lies over both GatPoly and Activ")
                continue
            if not on_poly and not on_activ:
                self.errors.append(f"contact at {where} lies over neither Activ nor GatPoly")
                continue
            below = self.overlapping(self.poly_ids if on_poly else self.diffusion_ids, region)
            above = self.overlapping(self.metal_ids["Metal1"], region)
            for index in below + above[1:]:
                self.join(index, above[0])

    def join_vias(self, vias):
        for via in vias.each():
            region = db.Region(via)
            where = self.at(via.bbox())
            if not (region - self.metal["Metal1"]).is_empty():
                self.errors.append(f"Via1 at {where} is not covered by Metal1")
                continue
            if not (region - self.metal["Metal2"]).is_empty():
                self.errors.append(f"Via1 at {where} is not covered by Metal2")
                continue
            ends = (self.overlapping(self.metal_ids["Metal1"], region)
                    + self.overlapping(self.metal_ids["Metal2"], region))
            for index in ends[1:]:
                self.join(index, ends[0])

    def attach_labels(self, metal, found):
        for string, x, y in found:
            point = db.Point(x, y)
            pieces = [index for index in self.metal_ids[metal]
                      if self.pieces[index][1].inside(point)]
            where = f"({x * self.dbu:.3f}, {y * self.dbu:.3f})"
            if not pieces:
                self.findings.append(f"label {string} at {where} lies on no {metal} shape")
                continue
            self.labels.append((string, pieces[0], where))

    def location(self, root):
        order = ["Metal1", "Metal2", "diffusion", "GatPoly", "NWell"]
        members = [index for index in range(len(self.pieces)) if self.find(index) == root]
        for kind in order:
            for index in members:
                if self.pieces[index][0] == kind:
                    point = next(self.pieces[index][1].each_point_hull())
                    return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"
        return "the substrate"


# graphs

def node_match(first, second):
    return (first["type"] == second["type"] and first.get("kind") == second.get("kind")
            and first.get("port") == second.get("port"))


def close(drawn, schematic):
    return abs(drawn - schematic) <= SIZE_TOLERANCE * schematic + 1e-9


def sized_match(first, second):
    if not node_match(first, second):
        return False
    if first["type"] != "device":
        return True
    return close(first["w"], second["w"]) and close(first["l"], second["l"])


def edge_match(first, second):
    return first["roles"] == second["roles"]


def add_terminals(graph, device, terminals):
    roles = {}
    for role, net in terminals:
        roles.setdefault(net, []).append(role)
    for net, found in roles.items():
        graph.add_edge(device, net, roles=tuple(sorted(found)))


def layout_graph(extraction, ports):
    graph = nx.Graph()
    names = {}
    for index, transistor in enumerate(extraction.transistors):
        node = ("device", (index,))
        graph.add_node(node, type="device", kind=transistor["kind"],
                       w=transistor["w"], l=transistor["l"])
        find = extraction.find
        terminals = [("g", find(transistor["gate"])), ("sd", find(transistor["sd"][0])),
                     ("sd", find(transistor["sd"][1])), ("b", find(transistor["bulk"]))]
        add_terminals(graph, node, [(role, ("net", root)) for role, root in terminals])

    labels = {}
    for string, piece, _ in extraction.labels:
        labels.setdefault(("net", extraction.find(piece)), set()).add(string)
    for node, found in labels.items():
        port = frozenset(found & set(ports))
        if port and node not in graph:
            graph.add_node(node)
        if node in graph:
            names[node] = "+".join(sorted(found))

    for node in graph.nodes:
        if node[0] == "net":
            graph.nodes[node].update(type="net", port=frozenset(labels.get(node, set())
                                                              & set(ports)))
            if node not in names:
                names[node] = extraction.location(node[1])
    return graph, labels, names


def schematic_graph(subckt):
    graph = nx.Graph()
    for net in subckt.nets():
        graph.add_node(("net", net), type="net",
                       port=frozenset([net]) if net in subckt.ports else frozenset())
    for device in subckt.devices:
        # w is the total over ng fingers, and m copies stand in parallel
        node = ("device", device.name)
        graph.add_node(node, type="device", kind=device.kind, l=device.l, source=device.name,
                       w=round(device.w * device.params.get("m", 1), 6))
        add_terminals(graph, node, [("g", ("net", device.gate)),
                                    ("sd", ("net", device.drain)),
                                    ("sd", ("net", device.source)),
                                    ("b", ("net", device.bulk))])
    return graph


def join_fingers(nodes):
    return tuple(sorted(index for node in nodes for index in node[1]))


def join_names(nodes):
    return "+".join(node[1] for node in nodes)


def fold(graph, join):
    """Merge parallel devices (equal kind, length and terminals) into one of their summed width."""
    groups = {}
    for node in graph.nodes:
        if node[0] == "device":
            ends = frozenset((net, graph.edges[node, net]["roles"])
                             for net in graph.neighbors(node))
            groups.setdefault((graph.nodes[node]["kind"], graph.nodes[node]["l"], ends),
                              []).append(node)

    result = graph.copy()
    for (_, _, ends), nodes in groups.items():
        if len(nodes) == 1:
            continue
        data = dict(graph.nodes[nodes[0]])
        data["w"] = round(sum(graph.nodes[node]["w"] for node in nodes), 6)
        result.remove_nodes_from(nodes)
        node = ("device", join(nodes))
        result.add_node(node, **data)
        for net, roles in ends:
            result.add_edge(node, net, roles=roles)
    return result


def merged(graph, keep, drop):
    result = graph.copy()
    for neighbour in graph.neighbors(drop):
        roles = graph.edges[drop, neighbour]["roles"]
        if result.has_edge(keep, neighbour):
            roles = tuple(sorted(result.edges[keep, neighbour]["roles"] + roles))
        result.add_edge(keep, neighbour, roles=roles)
    result.nodes[keep]["port"] = graph.nodes[keep]["port"] | graph.nodes[drop]["port"]
    result.remove_node(drop)
    return result


def isomorphism(first, second, match=node_match):
    if not nx.faster_could_be_isomorphic(first, second):
        return None
    matcher = GraphMatcher(first, second, node_match=match, edge_match=edge_match)
    if matcher.is_isomorphic():
        return dict(matcher.mapping)
    return None


def without_bulk(graph):
    result = graph.copy()
    for first, second, roles in graph.edges(data="roles"):
        kept = tuple(role for role in roles if role != "b")
        if kept:
            result.edges[first, second]["roles"] = kept
        else:
            result.remove_edge(first, second)
    return result


def bulk_net(graph, device):
    for neighbour in graph.neighbors(device):
        if "b" in graph.edges[device, neighbour]["roles"]:
            return neighbour
    return None


def net_nodes(graph):
    return [node for node in graph.nodes if node[0] == "net"]


def device_counts(graph):
    counts = {"nmos": 0, "pmos": 0}
    for node in graph.nodes:
        if node[0] == "device":
            counts[graph.nodes[node]["kind"]] += 1
    return counts


# comparison

class Comparison:
    def __init__(self, extraction, subckt):
        self.extraction = extraction
        self.subckt = subckt
        layout, self.labels, self.names = layout_graph(extraction, subckt.ports)
        self.layout = fold(layout, join_fingers)
        self.schematic = fold(schematic_graph(subckt), join_names)
        self.findings = []
        self.split = set()
        self.shorts = set()
        self.mapping = None

    def describe(self, net):
        return net if net in self.subckt.ports else f"inner net {net}"

    def check_labels(self):
        known = set(self.subckt.nets())
        pieces = {}
        for node, found in self.labels.items():
            if len(found) > 1:
                names = sorted(found)
                self.shorts.add(frozenset(names))
                self.findings.append(f"short between {' and '.join(names)}: their labels "
                                     f"lie on one net at "
                                     f"{self.extraction.location(node[1])}")
            for string in found:
                pieces.setdefault(string, []).append(node)
                if string not in known:
                    self.findings.append(f"label {string} names no net of "
                                         f"{self.subckt.name}")
        for string, nodes in sorted(pieces.items()):
            if len(nodes) > 1:
                self.findings.append(f"net {string} is in {len(nodes)} pieces")
        for port in self.subckt.ports:
            if port not in pieces:
                self.findings.append(f"port {port} has no label on Metal1")

    def run(self):
        self.check_labels()

        mapping = isomorphism(self.layout, self.schematic, sized_match)
        if mapping is not None:
            self.mapping = mapping
            return

        mapping = self.best_sized_mapping()
        if mapping is not None:
            self.mapping = mapping
            return

        mapping = self.best_bulk_mapping()
        if mapping is not None:
            self.mapping = mapping
            return

        # an open between the fingers of one device also changes the count, so the
        # count is reported only when no single open, short or extra device explains
        # the layout
        if not (self.find_opens() or self.find_shorts() or self.find_extra_devices()):
            drawn, wanted = device_counts(self.layout), device_counts(self.schematic)
            if drawn != wanted:
                self.findings.append(f"device count differs: layout has {drawn['nmos']} nmos "
                                     f"and {drawn['pmos']} pmos, schematic {wanted['nmos']} "
                                     f"nmos and {wanted['pmos']} pmos")
            self.findings.append(self.summary("layout and schematic are not isomorphic"))
            self.compare_ports()

    def compare_ports(self):
        # with several faults at once no single merge explains the layout, so fall
        # back to counting the terminals that each labelled port reaches
        def reach(graph, node):
            return sum(len(graph.edges[node, neighbour]["roles"])
                       for neighbour in graph.neighbors(node))

        for port in self.subckt.ports:
            drawn = [node for node in net_nodes(self.layout)
                     if self.layout.nodes[node]["port"] == frozenset([port])]
            if len(drawn) != 1:
                continue
            found, wanted = reach(self.layout, drawn[0]), reach(self.schematic, ("net", port))
            if found < wanted:
                self.findings.append(f"net {port} reaches {found} of its {wanted} terminals, "
                                     f"so it is open")
            elif found > wanted:
                self.findings.append(f"net {port} reaches {found} terminals instead of "
                                     f"{wanted}, so it is shorted to another net")

    def summary(self, lead):
        def counts(graph):
            devices = sum(1 for node in graph.nodes if node[0] == "device")
            return devices, len(net_nodes(graph))
        drawn, wanted = counts(self.layout), counts(self.schematic)
        return (f"{lead}: layout has {drawn[0]} devices and {drawn[1]} nets, "
                f"schematic {wanted[0]} devices and {wanted[1]} nets")

    def best_mapping(self, layout, schematic, misses_of):
        """The mapping with fewest misses, which become findings, or None when the graphs differ."""
        if not nx.faster_could_be_isomorphic(layout, schematic):
            return None
        matcher = GraphMatcher(layout, schematic, node_match=node_match, edge_match=edge_match)
        best, best_misses = None, None
        for mapping in itertools.islice(matcher.isomorphisms_iter(), MAX_MAPPINGS):
            misses = misses_of(mapping)
            if best is None or len(misses) < len(best_misses):
                best, best_misses = dict(mapping), misses
        if best is None:
            return None
        self.findings.extend(best_misses)
        return best

    def best_sized_mapping(self):
        return self.best_mapping(self.layout, self.schematic, self.size_misses)

    def best_bulk_mapping(self):
        return self.best_mapping(without_bulk(self.layout), without_bulk(self.schematic),
                                 lambda mapping: self.bulk_misses(mapping) + self.size_misses(mapping))

    def bulk_misses(self, mapping):
        misses = []
        for node, target in mapping.items():
            if node[0] != "device":
                continue
            drawn = mapping[bulk_net(self.layout, node)]
            wanted = bulk_net(self.schematic, target)
            if drawn != wanted:
                misses.append(f"bulk of {target[1]} is on {self.describe(drawn[1])} in the "
                              f"layout and on {self.describe(wanted[1])} in the schematic")
        return sorted(misses)

    def size_misses(self, mapping):
        misses = []
        for node, target in mapping.items():
            if node[0] != "device":
                continue
            drawn, wanted = self.layout.nodes[node], self.schematic.nodes[target]
            if not (close(drawn["w"], wanted["w"]) and close(drawn["l"], wanted["l"])):
                misses.append(f"size mismatch {target[1]}: drawn W {drawn['w']:.3f} "
                              f"L {drawn['l']:.3f} um, schematic W {wanted['w']:.3f} "
                              f"L {wanted['l']:.3f} um")
        return sorted(misses)

    def role(self, device, net):
        source = self.schematic.nodes[device]["source"]
        for candidate in self.subckt.devices:
            if candidate.name == source:
                roles = []
                if candidate.drain == net:
                    roles.append("d")
                if candidate.source == net:
                    roles.append("s")
                return "sd" if len(roles) != 1 else roles[0]
        return "sd"

    def terminals(self, piece, mapping, net):
        # fingers parted by the split are one device again in the mapping
        owner = {index: node for node in mapping if node[0] == "device" for index in node[1]}
        names = []
        for neighbour in self.layout.neighbors(piece):
            target = mapping[owner[neighbour[1][0]]]
            for role in self.layout.edges[piece, neighbour]["roles"]:
                shown = self.role(target, net) if role == "sd" else role
                names.append(f"{target[1]}.{shown}")
        return " ".join(sorted(names)) or "no device"

    def piece_name(self, piece):
        found = self.labels.get(piece)
        if found:
            return f"the piece labelled {'+'.join(sorted(found))}"
        return f"the piece at {self.extraction.location(piece[1])}"

    def find_opens(self):
        nets = net_nodes(self.layout)
        if len(nets) <= len(net_nodes(self.schematic)):
            return False
        found = False
        for trial, (first, second) in enumerate(itertools.combinations(nets, 2)):
            if trial >= MAX_MERGE_TRIALS:
                break
            ports = self.layout.nodes[first]["port"] | self.layout.nodes[second]["port"]
            if len(ports) > 1:
                continue
            mapping = isomorphism(fold(merged(self.layout, first, second), join_fingers),
                                  self.schematic)
            if mapping is None:
                continue
            net = mapping[first][1]
            found = True
            self.mapping = {node: target for node, target in mapping.items() if node != first}
            if net in self.split:
                continue
            self.split.add(net)
            lead = (f"net {net} is split" if net in self.subckt.ports
                    else f"inner net {net} of the schematic is split")
            self.findings.append(
                f"{lead}: {self.terminals(first, mapping, net)} on {self.piece_name(first)}, "
                f"{self.terminals(second, mapping, net)} on {self.piece_name(second)}")
        return found

    def find_shorts(self):
        nets = net_nodes(self.schematic)
        if len(nets) <= len(net_nodes(self.layout)):
            return False
        found = False
        for trial, (first, second) in enumerate(itertools.combinations(nets, 2)):
            if trial >= MAX_MERGE_TRIALS:
                break
            mapping = isomorphism(self.layout,
                                  fold(merged(self.schematic, first, second), join_names))
            if mapping is None:
                continue
            found = True
            self.mapping = {node: target for node, target in mapping.items()
                            if target != first}
            pair = frozenset((first[1], second[1]))
            if pair in self.shorts:
                continue
            self.shorts.add(pair)
            inverse = {target: node for node, target in mapping.items()}
            where = self.extraction.location(inverse[first][1])
            self.findings.append(f"short between {self.describe(first[1])} and "
                                 f"{self.describe(second[1])} at {where}")
        return found

    def find_extra_devices(self):
        # a gate drawn across diffusion that one net should fill, such as GatPoly over
        # a supply tie, leaves a device between two pieces that the schematic joins
        drawn = sum(device_counts(self.layout).values())
        if drawn <= sum(device_counts(self.schematic).values()):
            return False
        devices = sorted(node for node in self.layout.nodes if node[0] == "device")
        explained = []
        for device in devices[:MAX_MERGE_TRIALS]:
            candidate, sides = self.without_device(device)
            if candidate is None:
                continue
            mapping = isomorphism(candidate, self.schematic)
            if mapping is not None:
                sized = isomorphism(candidate, self.schematic, sized_match) is not None
                explained.append((sized, device, sides, mapping))
        if any(sized for sized, *_ in explained):
            explained = [entry for entry in explained if entry[0]]
        for _, device, sides, mapping in explained:
            if self.mapping is None:
                self.mapping = mapping
            gate = next(net for net in self.layout.neighbors(device)
                        if "g" in self.layout.edges[device, net]["roles"])
            gate_name = (self.describe(mapping[gate][1]) if gate in mapping
                         else self.piece_name(gate))
            net = self.describe(mapping[sides[0]][1])
            if len(sides) == 1:
                ends = f"and both sides on {net}"
            else:
                ends = f"between {net} and {self.piece_name(sides[1])}, which the schematic joins"
            kind = self.layout.nodes[device]["kind"]
            where = self.extraction.transistors[device[1][0]]["where"]
            self.findings.append(f"extra {kind} at {where} with gate {gate_name} {ends}")
        return bool(explained)

    def without_device(self, device):
        """The layout without device, its two sides made one net, or None when both are ports."""
        sides = [net for net in self.layout.neighbors(device)
                 if "sd" in self.layout.edges[device, net]["roles"]]
        result = self.layout.copy()
        result.remove_node(device)
        if len(sides) == 2:
            if len(self.layout.nodes[sides[0]]["port"] | self.layout.nodes[sides[1]]["port"]) > 1:
                return None, sides
            if not self.layout.nodes[sides[0]]["port"]:
                sides.reverse()
            result = merged(result, *sides)
        result.remove_nodes_from([node for node in list(result.nodes)
                                  if node[0] == "net" and result.degree(node) == 0
                                  and not result.nodes[node]["port"]])
        return fold(result, join_fingers), sides


def transistor_records(extraction, comparison):
    mapping = comparison.mapping or {}
    names = dict(comparison.names)
    names.update({node: target[1] for node, target in mapping.items() if node[0] == "net"})

    def net(piece):
        return names[("net", extraction.find(piece))]

    targets = {index: target for node, target in mapping.items() if node[0] == "device"
               for index in node[1]}

    records = []
    for index, transistor in enumerate(extraction.transistors):
        target = targets.get(index)
        centre = transistor["box"].center()
        records.append(Transistor(
            name=target[1] if target else None, kind=transistor["kind"],
            gate=net(transistor["gate"]),
            sd=(net(transistor["sd"][0]), net(transistor["sd"][1])),
            bulk=net(transistor["bulk"]), w=round(transistor["w"], 6),
            l=round(transistor["l"], 6), x=round(centre.x * extraction.dbu, 6),
            y=round(centre.y * extraction.dbu, 6)))
    records.sort(key=lambda record: (record.name or "", record.x, record.y))
    return records, sorted(set(names.values()))


def check(gds_path, cdl_path, cell) -> Report:
    """Compare one layout cell with its CDL subcircuit. Raises InputError for an unreadable file."""
    if not Path(cdl_path).is_file():
        raise InputError(f"netlist {cdl_path} does not exist")
    try:
        subckt = read_subckt(cdl_path, cell)
    except NetlistError as error:
        raise InputError(str(error)) from None
    layout, top = load_cell(gds_path, cell)

    if subckt.diodes:
        names = " ".join(diode.name for diode in subckt.diodes)
        return Report(cell, False, [f"FAIL {cell}: the schematic has diodes ({names}), "
                                    f"which this check does not extract"])

    # ThickGateOx is not read, so a thick-oxide device would match a thin-oxide gate
    thick = [f"{device.name} {device.model}" for device in subckt.devices
             if device.model.lower().startswith(THICK_OXIDE_PREFIX)]
    if thick:
        return Report(cell, False, [f"FAIL {cell}: the schematic has thick-oxide devices "
                                    f"({', '.join(thick)}), which this check does not "
                                    f"extract"])

    extraction = Extraction(layout, top)
    if extraction.errors:
        lines = [f"FAIL {cell}: {extraction.errors[0]}"] + extraction.errors[1:]
        return Report(cell, False, lines)

    comparison = Comparison(extraction, subckt)
    comparison.run()
    findings = extraction.findings + comparison.findings
    devices, nets = transistor_records(extraction, comparison)

    if findings:
        lines = [f"FAIL {cell}: {findings[0]}"] + findings[1:]
    else:
        lines = [f"PASS {cell}",
                 f"{len(devices)} devices, {len(nets)} nets, ports "
                 f"{' '.join(subckt.ports)}"]
    for device in devices:
        name = f"{device.name} " if device.name else ""
        lines.append(f"{name}{device.kind} at ({device.x:.3f}, {device.y:.3f}) "
                     f"W {device.w:.3f} L {device.l:.3f} g={device.gate} "
                     f"sd={device.sd[0]},{device.sd[1]} b={device.bulk}")
    return Report(cell, not findings, lines, nets, devices)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m wuvote.checks.connect",
        description="Check the connectivity of a cell layout against its CDL subcircuit.")
    parser.add_argument("gds")
    parser.add_argument("cdl")
    parser.add_argument("cell")
    parser.add_argument("--out", help="write the report to this file as well")
    args = parser.parse_args(argv)

    try:
        report = check(args.gds, args.cdl, args.cell)
        text, status = report.text(), 0 if report.ok else 1
    except InputError as error:
        text, status = f"FAIL {args.cell}: {error}\n", 2
        print(text, end="", file=sys.stderr)

    if status != 2:
        print(text, end="")
    if args.out:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
