import json
import math
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "template" / "sg13g2.json"
NM = 1000


class TemplateError(Exception):
    pass


def nm(value):
    return int(round(value * NM))


@dataclass(frozen=True)
class Row:
    name: str
    y: int              # centre, nm
    strip: str          # "n", "p" or "" where the row holds no diffusion contacts
    channel: str        # "bottom", "n", "middle", "p", "top"
    run_limit: int      # longest horizontal run in nm, 0 for none
    pad: bool           # a Via1 landing fits on this row


@dataclass(frozen=True)
class Grid:
    """Every dimension of the generator in nm, derived from the recorded template."""
    height: int
    site: int
    grid: int
    rail_half: int
    tap_p: tuple
    tap_n: tuple
    tap_psd: tuple
    tap_cont_pitch: int
    tap_cont_offset: int
    tap_psd_overhang: int
    nwell: tuple
    nwell_overhang: int
    psd: tuple
    psd_overhang: int
    n_activ: tuple
    p_activ: tuple
    jumper_bottom: tuple
    jumper_top: tuple
    rows: tuple
    half_pitch: int
    edge: int
    cont: int
    cont_activ: int
    poly: int
    poly_pad: int
    m1_width: int
    m1_space: int
    node_width: int
    pad: tuple          # Via1 landing, width and height
    m1_run_limit: int
    endcap: int
    label_size: int
    layers: dict
    rules: dict = None

    def contact_rows(self, strip):
        return [row for row in self.rows if row.strip == strip]

    def span(self, positions):
        return 2 * self.edge + self.half_pitch * (positions - 1)

    def sites(self, positions):
        return math.ceil(self.span(positions) / self.site)


def load(path=RECORD):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TemplateError(f"no template record at {path}; run template/read_kit.py")
    except json.JSONDecodeError as error:
        raise TemplateError(f"template record {path} is not JSON: {error}")
    try:
        return derive(record)
    except KeyError as error:
        raise TemplateError(f"template record {path} lacks {error}")


def derive(record):
    def value(item):
        return item["value"] if isinstance(item, dict) and "value" in item else item

    rules = {key: nm(value) for key, value in record["rules"].items() if key != "grid"}
    grid = nm(record["rules"]["grid"])
    height = nm(value(record["height"]))
    site = nm(record["site"]["width"])
    rail_half = nm(value(record["rails"]["width"])) // 2
    taps = record["taps"]
    tap_p = tuple(nm(v) for v in value(taps["ptap"]["active_y"]))
    tap_n = tuple(nm(v) for v in value(taps["ntap"]["active_y"]))
    tap_psd = (nm(value(record["psd"]["tap"]["bottom"])), nm(value(record["psd"]["tap"]["top"])))
    tap_psd_overhang = nm(value(record["psd"]["tap"]["side_overhang"]))
    tap_cont_pitch = nm(value(taps["ptap"]["cont_pitch"]))
    tap_cont_offset = nm(value(taps["ptap"]["cont_first_x"]))
    nwell = (nm(value(record["nwell"]["bottom"])), nm(value(record["nwell"]["top"])))
    nwell_overhang = nm(value(record["nwell"]["side_overhang"]))
    psd = (nm(value(record["psd"]["bottom"])), nm(value(record["psd"]["top"])))
    psd_overhang = nm(value(record["psd"]["side_overhang"]))

    cont, m1, space = rules["Cnt_a"], rules["M1_a"], rules["M1_b"]
    half = m1 // 2
    pitch = m1 + space
    poly = rules["Gat_a"]
    poly_pad = cont + 2 * rules["Cnt_d"]

    # poly jumper tracks outside Activ, then the strips between them
    jumper_bottom = (tap_p[1] + rules["Gat_d"], tap_p[1] + rules["Gat_d"] + poly)
    jumper_top = (tap_n[0] - rules["Gat_d"] - poly, tap_n[0] - rules["Gat_d"])
    n_bottom = max(jumper_bottom[1] + rules["Gat_b"] + rules["Gat_c"], tap_psd[1] + rules["pSD_j"])
    p_top = min(jumper_top[0] - rules["Gat_b"] - rules["Gat_c"], psd[1] - rules["pSD_c"])

    rows = []
    vss_edge, vdd_edge = rail_half, height - rail_half
    bottom = vss_edge + rules["M1_e"] + half
    first_n = n_bottom + rules["Cnt_c"] + cont // 2
    if first_n - bottom < pitch:
        raise TemplateError("no Metal1 track fits between the VSS rail and the N strip")
    rows.append(Row("b0", bottom, "", "bottom", 0, True))

    n_rows = []
    y = first_n
    n_limit = min(nwell[0] - rules["NW_d"], psd[0] - rules["pSD_j"])
    while y + cont // 2 + rules["Cnt_c"] <= n_limit:
        n_rows.append(y)
        y += pitch
    if len(n_rows) < 1:
        raise TemplateError("the N strip holds no contact row")
    n_top = n_rows[-1] + cont // 2 + rules["Cnt_c"]
    rows += [Row(f"n{i}", y, "n", "n", 0, True) for i, y in enumerate(n_rows)]

    middle = [n_top + rules["Cnt_e"] + cont // 2]
    middle.append(middle[0] + pitch)
    rows += [Row(f"m{i}", y, "", "middle", 0, True) for i, y in enumerate(middle)]

    p_bottom = max(middle[-1] + cont // 2 + rules["Cnt_e"], nwell[0] + rules["NW_c"], psd[0] + rules["pSD_c"])
    y = p_bottom + rules["Cnt_c"] + cont // 2
    p_rows = []
    while y + cont // 2 + rules["Cnt_c"] <= p_top:
        p_rows.append(y)
        y += pitch
    if not p_rows:
        raise TemplateError("the P strip holds no contact row")
    rows += [Row(f"p{i}", y, "p", "p", 0, True) for i, y in enumerate(p_rows)]

    # plain tracks above the P strip, counted down from the VDD rail
    top = []
    y = vdd_edge - space - half
    while y - pitch >= p_rows[-1] - 1:
        top.insert(0, y)
        y -= pitch
    landing = (rules["V1_a"] + 2 * rules["V1_c1"], rules["V1_a"] + 2 * rules["V1_c"])
    for i, y in enumerate(top):
        if y == p_rows[-1]:
            continue
        wide = vdd_edge - (y + half) < rules["M1_e"]
        fits = vdd_edge - (y + landing[1] // 2) >= space and not wide
        rows.append(Row(f"t{i}", y, "", "top", rules["M1_e_cr"] if wide else 0, fits))
    rows.sort(key=lambda row: row.y)
    for below, above in zip(rows, rows[1:]):
        if above.y - below.y < pitch:
            raise TemplateError(f"rows {below.name} and {above.name} are closer than the Metal1 pitch")

    half_pitch = cont // 2 + rules["Cnt_f"] + poly // 2
    node_width = cont + 2 * rules["M1_c1"]
    # an outer diffusion keeps half the Activ space to the cell edge, and the implant and well
    # enclosures that the cell's own pSD and NWell overhangs leave it
    outer = max(rules["Act_b"] // 2, rules["pSD_c"] - psd_overhang, rules["NW_c"] - nwell_overhang)
    edge = max(outer + rules["Cnt_c"] + cont // 2, space // 2 + node_width // 2)
    edge = -(-edge // grid) * grid

    layers = {name: tuple(value) for name, value in record["layers"].items()}
    return Grid(height=height, site=site, grid=grid, rail_half=rail_half, tap_p=tap_p, tap_n=tap_n,
                tap_psd=tap_psd, tap_cont_pitch=tap_cont_pitch, tap_cont_offset=tap_cont_offset, tap_psd_overhang=tap_psd_overhang,
                nwell=nwell, nwell_overhang=nwell_overhang, psd=psd, psd_overhang=psd_overhang,
                n_activ=(n_bottom, n_top), p_activ=(p_bottom, p_top),
                jumper_bottom=jumper_bottom, jumper_top=jumper_top, rows=tuple(rows),
                half_pitch=half_pitch, edge=edge, cont=cont, cont_activ=rules["Cnt_c"], poly=poly,
                poly_pad=poly_pad, m1_width=m1, m1_space=space, node_width=node_width, pad=landing, m1_run_limit=rules["M1_e_cr"],
                endcap=rules["Gat_c"], label_size=nm(value(record["pins"]["label_size"])),
                layers=layers, rules=rules)
