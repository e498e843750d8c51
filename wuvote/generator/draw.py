import klayout.db as db

from .geometry import CONT, M1

# layers a cell uses only where its router puts them
UPPER = {"Via1": (19, 0), "Metal2": (10, 0)}


class DrawError(Exception):
    pass


class Drawing:
    """The shapes of one cell, per layer and per Metal1 and Metal2 net, in nm."""

    def __init__(self, grid, name, width):
        self.grid, self.name, self.width = grid, name, width
        self.layers = dict(grid.layers)
        for layer, number in UPPER.items():
            self.layers.setdefault(layer, number)
        self.shapes = {layer: db.Region() for layer in self.layers}
        self.metal = {}
        self.metal2 = {}
        self.labels = []
        self.gate_area = {}
        self.diffusion_area = {}

    def add(self, layer, left, bottom, right, top):
        self.shapes[layer].insert(db.Box(left, bottom, right, top))

    def wire(self, net, left, bottom, right, top):
        self.metal.setdefault(net, db.Region()).insert(db.Box(left, bottom, right, top))

    def upper(self, net, left, bottom, right, top):
        self.metal2.setdefault(net, db.Region()).insert(db.Box(left, bottom, right, top))


def draw(geometry, route, name, ports):
    grid = geometry.grid
    width, height = geometry.width, grid.height
    drawing = Drawing(grid, name, width)
    cont_half = grid.cont // 2

    # frame, taps and wells
    drawing.add("prBoundary", 0, 0, width, height)
    drawing.add("Activ", 0, grid.tap_p[0], width, grid.tap_p[1])
    drawing.add("Activ", 0, grid.tap_n[0], width, grid.tap_n[1])
    x = grid.tap_cont_offset
    while x + grid.cont + grid.cont_activ <= width:
        for low, high in (grid.tap_p, grid.tap_n):
            middle = (low + high) // 2
            drawing.add("Cont", x, middle - cont_half, x + grid.cont, middle + cont_half)
        x += grid.tap_cont_pitch
    drawing.add("pSD", -grid.tap_psd_overhang, grid.tap_psd[0], width + grid.tap_psd_overhang, grid.tap_psd[1])
    drawing.add("pSD", -grid.psd_overhang, grid.psd[0], width + grid.psd_overhang, grid.psd[1])
    drawing.add("NWell", -grid.nwell_overhang, grid.nwell[0], width + grid.nwell_overhang, grid.nwell[1])
    for activ in geometry.activ:
        drawing.add("Activ", activ.left, activ.bottom, activ.right, activ.top)

    # the fixed shapes and the router's choices
    chosen = set(route.chosen)
    for feature in geometry.features:
        if not (feature.fixed or feature.name in chosen):
            continue
        for layer, boxes in feature.shapes.items():
            for shape in boxes:
                if layer == M1:
                    drawing.wire(feature.net, shape.left, shape.bottom, shape.right, shape.top)
                else:
                    drawing.add(layer, shape.left, shape.bottom, shape.right, shape.top)
    for net, placed in route.trunks.items():
        for track, left, right in placed:
            shape = geometry.trunk_box(track, left, right)
            drawing.wire(net, shape.left, shape.bottom, shape.right, shape.top)

    # one label per pin on its first landing, the rails at their middle
    for net in geometry.pins:
        landings = sorted((f.x, f.shapes[M1][0]) for f in geometry.features
                          if f.kind == "landing" and f.net == net and f.name in chosen)
        if not landings:
            raise DrawError(f"{name}: pin {net} has no landing")
        x, shape = landings[0]
        drawing.labels.append((net, x, (shape.bottom + shape.top) // 2))
    drawing.labels.append(("VSS", width // 2, 0))
    drawing.labels.append(("VDD", width // 2, height))

    # antenna areas for the LEF, in nm2
    for column in geometry.columns:
        for finger in column.fingers:
            drawing.gate_area[finger.gate] = drawing.gate_area.get(finger.gate, 0) + finger.width * finger.length
    diffusion = drawing.shapes["Activ"] & db.Region(db.Box(0, grid.tap_p[1], width, grid.tap_n[0]))
    pieces = (diffusion - drawing.shapes["GatPoly"]).merged()
    straps = [(f.net, shape) for f in geometry.features if f.kind == "strap" for shape in f.shapes.get(CONT, [])]
    for piece in pieces.each():
        nets = {net for net, shape in straps if piece.inside(db.Point((shape.left + shape.right) // 2,
                                                                        (shape.bottom + shape.top) // 2))}
        for net in nets:
            drawing.diffusion_area[net] = drawing.diffusion_area.get(net, 0) + piece.area()

    missing = sorted(set(ports) - set(drawing.metal))
    if missing:
        raise DrawError(f"{name}: no Metal1 for the ports {', '.join(missing)}")
    return drawing


def write_gds(drawing, path, ports):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(drawing.name)
    layers = {name: layout.layer(*number) for name, number in drawing.layers.items()}
    for name, region in drawing.shapes.items():
        if not region.is_empty():
            cell.shapes(layers[name]).insert(region.merged())
    metal = db.Region()
    for region in drawing.metal.values():
        metal += region
    cell.shapes(layers["Metal1"]).insert(metal.merged())
    upper = db.Region()
    for region in drawing.metal2.values():
        upper += region
    if not upper.is_empty():
        cell.shapes(layers["Metal2"]).insert(upper.merged())
    for net in ports:
        cell.shapes(layers["Metal1.pin"]).insert(drawing.metal[net].merged())
    for net, x, y in drawing.labels:
        text = db.Text(net, db.Trans(x, y))
        text.halign, text.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter
        text.size = drawing.grid.label_size
        cell.shapes(layers["Metal1.text"]).insert(text)
    layout.write(str(path))
    return layout
