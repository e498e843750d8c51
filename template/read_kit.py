import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

GENERATOR = "template/read_kit.py, do not edit"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

RULE_KEYS = (
    "grid", "Act_a", "Act_b", "Act_c", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "M1_e_w", "M1_e_cr",
    "NW_c", "NW_d", "NW_e", "NW_f",
    "pSD_a", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "pSD_j",
    "V1_a", "V1_c", "V1_c1", "M2_a",
)

# The kit stores the Metal2 to Metal5 rules once under Mn, and its deck
# checks M2.a with Mn_a, so M2_a falls back to that key.
RULE_FALLBACKS = {"M2_a": "Mn_a"}

SITE_NAME = "CoreSite"
GDS_MAGIC = b"\x00\x06\x00\x02"


class ReadKitError(Exception):
    pass


# kit files

def default_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReadKitError("PDK_ROOT is not set, so --gds, --lef and --rules must be given")
    kit = Path(root) / "ihp-sg13g2"
    library = kit / "libs.ref" / "sg13g2_stdcell"
    gds = library / "gds" / "sg13g2_stdcell.gds"
    lefs = [library / "lef" / "sg13g2_tech.lef", library / "lef" / "sg13g2_stdcell.lef"]
    rules = kit / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return gds, lefs, rules


def load_layout(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            magic = stream.read(4)
    except OSError as error:
        raise ReadKitError(f"cannot open GDS file {path}: {error.strerror}") from error
    if magic != GDS_MAGIC:
        raise ReadKitError(f"{path} is not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadKitError(f"cannot read GDS file {path}: {error}") from error
    if layout.cells() == 0:
        raise ReadKitError(f"GDS file {path} holds no cells")
    return layout


def load_rules(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ReadKitError(f"cannot open rules file {path}: {error.strerror}") from error
    except ValueError as error:
        raise ReadKitError(f"rules file {path} is not JSON: {error}") from error
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise ReadKitError(f"rules file {path} has no drc_rules table")

    rules, sources = {}, {}
    for key in RULE_KEYS:
        source = key if key in table else RULE_FALLBACKS.get(key)
        if source not in table:
            raise ReadKitError(f"rules file {path} has no {key}")
        try:
            rules[key] = float(table[source])
        except (TypeError, ValueError) as error:
            raise ReadKitError(f"rule {source} in {path} is not a number: {table[source]!r}") from error
        if source != key:
            sources[key] = source
    return rules, sources


def load_lefs(paths):
    site = None
    macros = {}
    site_pattern = re.compile(
        rf"^\s*SITE\s+{SITE_NAME}\s*$(.*?)^\s*END\s+{SITE_NAME}\s*$", re.M | re.S)
    macro_pattern = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
    pin_pattern = re.compile(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)

    for path in paths:
        path = Path(path)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise ReadKitError(f"cannot open LEF file {path}: {error.strerror}") from error
        text = re.sub(r"#.*", "", text)

        match = site_pattern.search(text)
        if match and site is None:
            size = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1))
            if not size:
                raise ReadKitError(f"SITE {SITE_NAME} in {path} has no SIZE")
            site = (float(size.group(1)), float(size.group(2)))

        for macro in macro_pattern.finditer(text):
            pins = {}
            for pin in pin_pattern.finditer(macro.group(2)):
                direction = re.search(r"\bDIRECTION\s+(\w+)\s*;", pin.group(2))
                pins[pin.group(1)] = direction.group(1) if direction else None
            macros[macro.group(1)] = pins

    if site is None:
        raise ReadKitError(f"no SITE {SITE_NAME} in the LEF files: {', '.join(str(p) for p in paths)}")
    return site, macros


def kit_relative(path):
    parts = Path(path).resolve().parts
    for marker in ("libs.ref", "libs.tech"):
        if marker in parts:
            index = parts.index(marker)
            return parts[index - 1], "/".join(parts[index:])
    return None, Path(path).name


# geometry

def merged(cell, index):
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def band(region, left, right, y, low, high):
    """y range around y in which region covers every x from left to right"""
    frame = db.Region(db.Box(left, low, right, high))
    below, above = low, high
    for gap in (frame - region).each():
        box = gap.bbox()
        if box.bottom < y < box.top:
            return None
        if box.top <= y:
            below = max(below, box.top)
        else:
            above = min(above, box.bottom)
    if below == low or above == high:
        return None
    return below, above


def widest(pieces):
    """piece spanning the widest x range, and the distinct bottoms of all pieces"""
    if not pieces:
        return None, []
    boxes = [piece.bbox() for piece in pieces]
    chosen = max(boxes, key=lambda box: (box.width(), -box.bottom, -box.left))
    return chosen, sorted({box.bottom for box in boxes})


def labels(cell, index):
    if index is None:
        return
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            yield text.string, db.Point(text.x, text.y), text.size
        shapes.next()


def single(values):
    distinct = sorted(set(values))
    if not distinct:
        return None
    return distinct[0] if len(distinct) == 1 else distinct


# one cell

def measure(layout, cell, indexes, site, macros, length):
    boundary = merged(cell, indexes["prBoundary"])
    if boundary.is_empty():
        return None, "no prBoundary"
    frame = boundary.bbox()
    site_width = round(site[0] / layout.dbu)
    site_height = round(site[1] / layout.dbu)
    if frame.height() != site_height:
        return None, f"height {length(frame.height())} is not the site height"
    if cell.name not in macros:
        raise ReadKitError(f"cell {cell.name} has no MACRO in the LEF files")

    x0, y0, width, height = frame.left, frame.bottom, frame.width(), frame.height()
    low, high = y0 - height, y0 + 2 * height
    found = {"width": length(width)}
    found["on_sites"] = width % site_width == 0
    found["devices"] = not (merged(cell, indexes["GatPoly"]) & merged(cell, indexes["Activ"])).is_empty()

    def edges(piece):
        if piece is None:
            return {"bottom": None, "top": None, "side_overhang": None}
        left, right = x0 - piece.left, piece.right - (x0 + width)
        return {
            "bottom": length(piece.bottom - y0),
            "top": length(piece.top - y0),
            "side_overhang": length(left) if left == right else [length(left), length(right)],
        }

    # wells and implants
    upper = y0 + height // 2
    nwell, bottoms = widest([p for p in merged(cell, indexes["NWell"]).each() if p.bbox().top > upper])
    found["nwell"] = edges(nwell)
    found["nwell_bottoms"] = [length(b - y0) for b in bottoms]

    psd = merged(cell, indexes["pSD"])
    pmos, _ = widest([p for p in psd.each() if p.bbox().top > upper])
    found["psd"] = edges(pmos)
    tap, _ = widest([p for p in psd.each()
                     if p.bbox().bottom <= y0 <= p.bbox().top and p.bbox().top <= upper])
    found["psd_tap"] = edges(tap)

    # supply rails
    metal = merged(cell, indexes["Metal1"])
    rails = {}
    for name, y in (("vss", y0), ("vdd", y0 + height)):
        rails[name] = band(metal, x0, x0 + width, y, low, high)
    if all(rails.values()):
        found["rail_width"] = single(length(top - bottom) for bottom, top in rails.values())
    else:
        found["rail_width"] = None
    for name, rail in rails.items():
        found[f"{name}_y"] = length((rail[0] + rail[1]) / 2 - y0) if rail else None
    found["rail_span"] = "full" if all(rails.values()) else "partial"

    # tap strips
    active = merged(cell, indexes["Activ"])
    contacts = [p.bbox() for p in merged(cell, indexes["Cont"]).each()]
    strips = []
    for name, y in (("ptap", y0), ("ntap", y0 + height)):
        strip = band(active, x0, x0 + width, y, low, high)
        found[name] = {"active_y": None, "cont_size": None, "cont_pitch": None, "cont_first_x": None}
        if strip is None:
            continue
        strips.append(name)
        inside = sorted((box for box in contacts if box.bottom >= strip[0] and box.top <= strip[1]),
                        key=lambda box: (box.left, box.bottom))
        found[name]["active_y"] = [length(strip[0] - y0), length(strip[1] - y0)]
        if inside:
            sizes = single((box.width(), box.height()) for box in inside)
            if isinstance(sizes, tuple):
                sizes = length(sizes[0]) if sizes[0] == sizes[1] else [length(s) for s in sizes]
            else:
                sizes = [[length(s) for s in size] for size in sizes]
            found[name]["cont_size"] = sizes
            found[name]["cont_first_x"] = length(inside[0].left - x0)
            lefts = sorted({box.left for box in inside})
            found[name]["cont_pitch"] = single(length(b - a) for a, b in zip(lefts, lefts[1:]))
    found["strips"] = " and ".join(strips) if strips else "none"

    # pin labels and input pin access
    pins = merged(cell, indexes["Metal1.pin"])
    texts = list(labels(cell, indexes["Metal1.text"]))
    found["label_size"] = single(length(size) for _, _, size in texts)
    access = {}
    for pin, direction in macros[cell.name].items():
        if direction != "INPUT":
            continue
        shapes = [p.bbox() for p in pins.each()
                  for name, point, _ in texts if name == pin and p.inside(point)]
        if not shapes:
            access[pin] = "no pin shape under the label"
        elif any((box.right - x0) // site_width * site_width >= box.left - x0 for box in shapes):
            access[pin] = "on grid"
        else:
            access[pin] = "off grid"
    found["access"] = access
    return found, None


# majority

def frozen(value):
    if isinstance(value, list):
        return tuple(frozen(item) for item in value)
    return value


def thawed(value):
    if isinstance(value, tuple):
        return [thawed(item) for item in value]
    return value


def vote(values):
    """value most cells share, the alphabetically first cell breaking a tie"""
    groups = {}
    for cell in sorted(values):
        groups.setdefault(frozen(values[cell]), []).append(cell)
    best = min(groups, key=lambda value: (-len(groups[value]), groups[value][0]))
    return {
        "value": thawed(best),
        "count": len(groups[best]),
        "exceptions": [{"cell": cell, "value": values[cell]}
                       for cell in sorted(values) if frozen(values[cell]) != best],
    }


def vote_edges(found, key):
    return {edge: vote({cell: values[key][edge] for cell, values in found.items()})
            for edge in ("bottom", "top", "side_overhang")}


def sorted_deep(value):
    if isinstance(value, dict):
        return {key: sorted_deep(value[key]) for key in sorted(value)}
    if isinstance(value, list):
        return [sorted_deep(item) for item in value]
    return value


# whole library

def read_kit(gds_path, lef_paths, rules_path, cells=None):
    if isinstance(lef_paths, (str, os.PathLike)):
        lef_paths = [lef_paths]
    layout = load_layout(gds_path)
    rules, rule_sources = load_rules(rules_path)
    site, macros = load_lefs(lef_paths)

    if cells is None:
        names = sorted(cell.name for cell in layout.each_cell())
    else:
        names = sorted(set(cells))
        missing = [name for name in names if not layout.has_cell(name)]
        if missing:
            raise ReadKitError(f"cells not in {gds_path}: {', '.join(missing)}")

    steps = max(1, round(rules["grid"] / layout.dbu))

    def length(value):
        snapped = math.floor(value / steps + 0.5) * steps
        return round(snapped * layout.dbu, 6)

    indexes = {name: layout.find_layer(*pair) for name, pair in LAYERS.items()}
    found, left_out = {}, []
    for name in names:
        values, reason = measure(layout, layout.cell(name), indexes, site, macros, length)
        if values is None:
            left_out.append({"cell": name, "reason": reason})
        else:
            found[name] = values
    if not found:
        raise ReadKitError(f"no row cell {site[1]} um high with a prBoundary in {gds_path}")

    kit, gds_source = kit_relative(gds_path)
    split_wells = [{"cell": cell, "bottoms": values["nwell_bottoms"]}
                   for cell, values in found.items() if len(values["nwell_bottoms"]) > 1]

    access = [(cell, pin, state) for cell, values in found.items()
              for pin, state in values["access"].items()]
    on_grid = sum(1 for _, _, state in access if state == "on grid")

    def taps(strip):
        return {key: vote({cell: values[strip][key] for cell, values in found.items()})
                for key in ("active_y", "cont_size", "cont_pitch", "cont_first_x")}

    def per_cell(key):
        return vote({cell: values[key] for cell, values in found.items()})

    template = {
        "kit": kit,
        "library": Path(gds_path).stem,
        "sources": {
            "gds": gds_source,
            "lef": [kit_relative(path)[1] for path in lef_paths],
            "rules": kit_relative(rules_path)[1],
        },
        "cells_read": len(found),
        "cells": sorted(found),
        "cells_left_out": left_out,
        "cells_without_devices": sorted(cell for cell, values in found.items() if not values["devices"]),
        "notes": [
            "Every cell with a prBoundary exactly one site high is read, "
            "including cells without transistors (GatPoly over Activ), which are listed.",
            "NWell and PMOS pSD edges are taken from the widest merged piece that reaches "
            "the upper half of the cell, and tap pSD edges from the widest piece across y = 0.",
            "A side overhang is one number when both sides agree and [left, right] otherwise.",
            "Rails and tap strips are the y ranges in which Metal1 or Activ covers the full cell width.",
            "An input pin is on grid when one of its Metal1.pin shapes under its label "
            "covers an x that is a whole number of site widths from the cell origin.",
        ],
        "site": {
            "name": SITE_NAME,
            "width": site[0],
            "height": site[1],
            "cells_on_sites": sum(1 for values in found.values() if values["on_sites"]),
            "exceptions": [{"cell": cell, "value": values["width"]}
                           for cell, values in found.items() if not values["on_sites"]],
        },
        "height": site[1],
        "boundary_layer": list(LAYERS["prBoundary"]),
        "rails": {
            "layer": list(LAYERS["Metal1"]),
            "width": per_cell("rail_width"),
            "vss_y": per_cell("vss_y"),
            "vdd_y": per_cell("vdd_y"),
            "span": per_cell("rail_span"),
        },
        "pins": {
            "layer": list(LAYERS["Metal1"]),
            "pin_purpose": list(LAYERS["Metal1.pin"]),
            "label_purpose": list(LAYERS["Metal1.text"]),
            "label_size": per_cell("label_size"),
            "access_grid": {
                "pitch": site[0],
                "input_pins": len(access),
                "on_grid": on_grid,
                "share": round(on_grid / len(access), 4) if access else None,
                "exceptions": [{"cell": cell, "pin": pin, "value": state}
                               for cell, pin, state in sorted(access) if state != "on grid"],
            },
        },
        "nwell": {"layer": list(LAYERS["NWell"]), **vote_edges(found, "nwell"), "split": split_wells},
        "psd": {
            "layer": list(LAYERS["pSD"]),
            **vote_edges(found, "psd"),
            "tap": vote_edges(found, "psd_tap"),
        },
        "taps": {
            "ptap": taps("ptap"),
            "ntap": taps("ntap"),
            "both_strips": per_cell("strips"),
        },
        "rules": rules,
        "rule_sources": rule_sources,
        "layers": {name: list(pair) for name, pair in LAYERS.items()},
    }
    return {"generator": GENERATOR, **sorted_deep(template)}


def render(template):
    return json.dumps(template, indent=1) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the cell template from the kit's standard cells.")
    parser.add_argument("--gds", help="standard cell GDS (default from $PDK_ROOT)")
    parser.add_argument("--lef", nargs="+", help="LEF files, one holding SITE CoreSite (default from $PDK_ROOT)")
    parser.add_argument("--rules", help="DRC rule values JSON (default from $PDK_ROOT)")
    parser.add_argument("--cells", nargs="+", help="read only these cells")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "sg13g2.json"),
                        help="template JSON to write")
    args = parser.parse_args(argv)

    try:
        if not (args.gds and args.lef and args.rules):
            gds, lefs, rules = default_paths()
            args.gds = args.gds or gds
            args.lef = args.lef or lefs
            args.rules = args.rules or rules
        template = read_kit(args.gds, args.lef, args.rules, args.cells)
    except ReadKitError as error:
        print(f"read_kit: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(render(template))
    print(f"read_kit: {template['cells_read']} cells read into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
