#!/usr/bin/env python3
import re
import struct
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"FAIL: the klayout Python module cannot be loaded by {sys.executable}: {error}")
    print("layout presence FAIL: the check cannot run")
    sys.exit(1)

LAYERS = {
    (64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly",
    (66, 44): "licon", (67, 20): "li", (67, 44): "mcon", (68, 20): "met1",
    (68, 44): "via1", (69, 20): "met2", (69, 44): "via2", (70, 20): "met3",
    (70, 44): "via3", (71, 20): "met4", (71, 44): "via4", (72, 20): "met5",
    (89, 44): "capm", (93, 44): "nsdm", (94, 20): "psdm",
}

# labels by gds layer, whatever the text type
TEXT_LAYERS = {
    65: ("ptap", "ntap"), 67: ("li",), 68: ("met1",), 69: ("met2",),
    70: ("met3",), 71: ("met4",), 72: ("met5",), 89: ("capm",),
}

CONDUCTORS = ("ptap", "ntap", "li", "met1", "met2", "met3", "met4", "met5", "capm")

VIAS = (
    ("licon", ("ptap", "ntap"), "li"),
    ("mcon", ("li",), "met1"),
    ("via1", ("met1",), "met2"),
    ("via2", ("met2",), "met3"),
    ("via4", ("met4",), "met5"),
)

# cut size and spacing in um, rules licon.1 and licon.2 for licon and ct.1
# and ct.2 for mcon, as the squares-grid of Magic's gdsii output draws them
CUTS = (("licon", 0.17, 0.17), ("mcon", 0.17, 0.19))

# the generator's cut rows stop 0.06 um short of the inner corners at both
# ends, so a side holds the cuts that fit in its inner edge less 0.12 um
ROW_END = 0.06

HEADER = b"\x00\x06\x00\x02"
ENDLIB = 4
STRANS = 26
RECORD_TYPES = 60


class Unreadable(Exception):
    pass


def frame(data):
    size = len(data)
    if size < 6:
        raise Unreadable(f"not a GDS file: only {size} bytes")
    if data[:4] != HEADER:
        raise Unreadable("not a GDS file: it does not begin with a HEADER record")
    position = 0
    while position < size:
        if position + 4 > size:
            raise Unreadable(f"truncated: record header cut at byte {position}")
        length, kind = struct.unpack_from(">HB", data, position)
        if length < 4 or length % 2:
            raise Unreadable(f"corrupt record length {length} at byte {position}")
        if position + length > size:
            raise Unreadable(f"truncated: record at byte {position} needs {length} bytes, {size - position} left")
        if kind >= RECORD_TYPES:
            raise Unreadable(f"unknown record type {kind} at byte {position}")

        # klayout only warns about absolute transformations and ignores them, so
        # they fail here
        if kind == STRANS and length >= 6 and struct.unpack_from(">H", data, position + 4)[0] & 0x0006:
            raise Unreadable(f"absolute magnification or angle at byte {position}")

        position += length
        if kind == ENDLIB:
            return
    raise Unreadable("truncated: no ENDLIB record")


def read(path):
    with open(path, "rb") as channel:
        data = channel.read()
    frame(data)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(str(error).split(", in file:")[0]) from None

    for cell in layout.each_cell():
        if cell.is_ghost_cell():
            parent = layout.cell(next(cell.each_parent_cell()))
            raise Unreadable(f"cell {parent.name} places {cell.name}, which the file does not define")
    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise Unreadable("no top cell: every cell is placed by another")
    if len(tops) > 1:
        raise Unreadable(f"more than one top cell: {', '.join(tops)}")

    for cell in layout.each_cell():
        for instance in cell.each_inst():
            if not instance.cplx_trans.is_ortho():
                raise Unreadable(f"rotation by {instance.cplx_trans.angle:g} degrees "
                                 f"of {instance.cell.name} in cell {cell.name}")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key not in LAYERS:
            continue
        for cell in layout.each_cell():
            for shape in cell.shapes(index).each():
                if (shape.is_polygon() or shape.is_path()) and not shape.polygon.is_rectilinear():
                    kind = "path" if shape.is_path() else "polygon"
                    raise Unreadable(f"{kind} in cell {cell.name} on {info.layer}/{info.datatype} "
                                     f"({LAYERS[key]}) is not rectilinear: {shape.polygon}")
    return layout


class Cell:
    def __init__(self, layout):
        self.layout = layout
        self.top = layout.top_cell()
        self.name = self.top.name
        self.dbu = layout.dbu
        self.regions = {name: self.region(*key) for key, name in LAYERS.items()}
        self.regions["ptap"] = self.regions["tap"] & self.regions["psdm"]
        self.regions["ntap"] = self.regions["tap"] & self.regions["nsdm"] & self.regions["nwell"]
        self.supplies = self.nets()

    def region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def at(self, box):
        return f"({self.um(box.left)} {self.um(box.bottom)})-({self.um(box.right)} {self.um(box.top)}) um"

    def dbu_of(self, microns):
        return int(round(microns / self.dbu))

    # shapes of the nets that carry vss or vdd, by conductor and label
    def nets(self):
        regions = self.regions
        extractor = db.LayoutToNetlist(self.name, self.dbu)
        for name in CONDUCTORS:
            extractor.register(regions[name], name)
            extractor.connect(regions[name])

        # a via3 over capm is the top plate contact and does not reach the met3 under it
        cuts = {name: regions[name] for name, below, above in VIAS}
        cuts["via3"] = regions["via3"].not_overlapping(regions["capm"])
        cuts["via3_plate"] = regions["via3"].overlapping(regions["capm"])
        vias = VIAS + (("via3", ("met3",), "met4"), ("via3_plate", ("capm",), "met4"))
        for via, below, above in vias:
            extractor.register(cuts[via], via)
            for layer in (*below, above):
                extractor.connect(cuts[via], regions[layer])

        for number, layers in TEXT_LAYERS.items():
            texts = db.Texts()
            for index in self.layout.layer_indexes():
                if self.layout.get_info(index).layer == number:
                    texts += db.Texts(self.top.begin_shapes_rec(index))
            extractor.register(texts, f"text{number}")
            for layer in layers:
                extractor.connect(regions[layer], texts)
        extractor.extract_netlist()

        supplies = {}
        for circuit in extractor.netlist().each_circuit():
            for net in circuit.each_net():
                labels = {label.strip().lower() for label in net.name.split(",")} if net.name else set()
                for label in labels & {"vss", "vdd"}:
                    for layer in CONDUCTORS:
                        shapes = extractor.shapes_of_net(net, regions[layer], True)
                        supplies.setdefault((layer, label), db.Region()).insert(shapes)
        return supplies

    def carries(self, shapes, layer, label):
        supply = self.supplies.get((layer, label))
        return supply is not None and not shapes.overlapping(supply).is_empty()


def dictionary(text):
    parts = re.split(r"(\d+)", text.lower())
    return [int(part) if i % 2 else part for i, part in enumerate(parts)]


def owner_name(path):
    names = []
    for element in path:
        instance = element.inst()
        name = instance.property(61)
        if instance.is_regular_array():
            names.append(f"{name or ''}[{element.ib()},{element.ia()}]")
        else:
            names.append(str(name) if name is not None else instance.cell.name)
    return "/".join(names)


# gates as poly over diffusion, by the instance that owns the diffusion, each
# gate n or p from its implant or, where that is unclear, its well
def devices(cell):
    index = cell.layout.find_layer(65, 20)
    owned = {}
    if index is not None:
        shapes = cell.top.begin_shapes_rec(index)
        while not shapes.at_end():
            polygon = shapes.shape().polygon
            if polygon is not None:
                owned.setdefault(owner_name(shapes.path()), db.Region()).insert(polygon.transformed(shapes.trans()))
            shapes.next()

    regions = cell.regions
    result = {}
    for owner, diff in owned.items():
        for gate in (diff & regions["poly"]).merged(True, 0).each():
            gate = db.Region(gate)
            n = not gate.overlapping(regions["nsdm"]).is_empty()
            p = not gate.overlapping(regions["psdm"]).is_empty()
            if n == p:
                kind = "p" if not gate.overlapping(regions["nwell"]).is_empty() else "n"
            else:
                kind = "p" if p else "n"
            name = owner or f"gate at {cell.at(gate.bbox())}"
            result.setdefault((kind, name), db.Region()).insert(gate)
    return [(kind, name, result[kind, name]) for kind, name in sorted(result, key=lambda key: dictionary(key[1]))]


RINGS = {
    "n": ("ptap", "vss", "p-tap ring"),
    "p": ("ntap", "vdd", "n-tap ring in n-well"),
}


def guard_rings(cell):
    items = []
    # innermost first, so that it is the ring named where several qualify
    rings = {}
    for tap in ("ptap", "ntap"):
        polygons = sorted(cell.regions[tap].merged(False, 0).each(), key=lambda polygon: polygon.bbox().area())
        rings[tap] = [db.Region(polygon) for polygon in polygons]
    for kind, owner, gates in devices(cell):
        tap, supply, name = RINGS[kind]
        device = f"{kind}fet {owner}"
        box = gates.bbox()
        around = [ring for ring in rings[tap] if ring.bbox().contains(box.p1) and ring.bbox().contains(box.p2)]
        closed = [ring for ring in around if (gates - ring.hulls()).is_empty()]
        if not closed:
            if around:
                ring = around[0]
                items.append(("fail", f"{cell.name}: guard ring missing: {name} at {cell.at(ring.bbox())} "
                                      f"around {device} has a gap"))
            else:
                items.append(("fail", f"{cell.name}: guard ring missing: no {name} around {device}"))
            continue
        tied = [ring for ring in closed if cell.carries(ring, tap, supply)]
        ring = f"{name} at {cell.at((tied or closed)[0].bbox())}"
        if tied:
            items.append(("pass", f"{cell.name}: {device} in a closed {ring} tied to {supply}"))
        else:
            items.append(("fail", f"{cell.name}: guard ring not tied: {ring} around {device} "
                                  f"does not reach a {supply} label"))
    return items


def fitting(cell, length, size, spacing):
    row = length - 2 * cell.dbu_of(ROW_END)
    pitch = cell.dbu_of(size) + cell.dbu_of(spacing)
    return max(0, (row + cell.dbu_of(spacing)) // pitch)


# the four sides of a ring, each between its inner edge and the outline, with
# the corners left to neither side
def sides(outline, hole):
    return (
        ("bottom", db.Box(hole.left, outline.bottom, hole.right, hole.bottom), hole.width(), False),
        ("top", db.Box(hole.left, hole.top, hole.right, outline.top), hole.width(), False),
        ("left", db.Box(outline.left, hole.bottom, hole.left, hole.top), hole.height(), True),
        ("right", db.Box(hole.right, hole.bottom, outline.right, hole.top), hole.height(), True),
    )


def ring_contacts(cell):
    regions = cell.regions
    cuts = {
        "licon": regions["licon"].merged(True, 0).inside(regions["li"]),
        "mcon": regions["mcon"].merged(True, 0).inside(regions["li"]).inside(regions["met1"]),
    }
    end = cell.dbu_of(ROW_END)
    half = cell.dbu_of(CUTS[0][1]) // 2
    items = []
    for tap, name in (("ptap", "p-tap ring"), ("ntap", "n-tap ring in n-well")):
        for polygon in regions[tap].merged(False, 0).each():
            if polygon.holes() == 0:
                continue
            ring = f"{name} at {cell.at(polygon.bbox())}"
            opening = db.Polygon([point for point in polygon.each_point_hole(0)])
            if polygon.holes() > 1 or not opening.is_box():
                items.append(("fail", f"{cell.name}: guard ring contacts not counted: {ring} has "
                                      f"{polygon.holes()} openings or one that is not a rectangle"))
                continue

            outline = polygon.bbox()
            hole = opening.bbox()
            report = []
            short = []
            for side, box, length, upright in sides(outline, hole):
                area = db.Region(box) & db.Region(polygon)
                if upright:
                    middle = (box.left + box.right) // 2
                    row = db.Box(middle - half, box.bottom + end, middle + half, box.top - end)
                else:
                    middle = (box.bottom + box.top) // 2
                    row = db.Box(box.left + end, middle - half, box.right - end, middle + half)
                tie = (db.Region(row) - regions["met1"]).is_empty()
                counts = []
                for cut, size, spacing in CUTS:
                    found = cuts[cut].inside(area).count()
                    if cut == "mcon" and not tie:
                        counts.append("no metal1")
                        continue
                    allowed = fitting(cell, length, size, spacing)
                    counts.append(f"{found}/{allowed} {cut}")
                    if found < allowed:
                        short.append(f"{cell.name}: guard ring short of contacts: {ring}, {side} side, "
                                     f"{found} {cut} where {allowed} fit")
                report.append(f"{side} {' '.join(counts)}")
            if short:
                items.extend(("fail", message) for message in short)
            else:
                items.append(("pass", f"{cell.name}: {ring} has its contacts (found/fit): {', '.join(report)}"))
    return items


# lane of every unit along one axis (0 for x, 1 for y) and the lane count
def lanes(boxes, axis):
    spans = [(box.left, box.right) if axis == 0 else (box.bottom, box.top) for box in boxes]
    lane = [0] * len(boxes)
    count = 0
    reach = None
    for i in sorted(range(len(boxes)), key=lambda i: spans[i][0]):
        start, end = spans[i]
        if reach is None or start >= reach:
            count += 1
        reach = end if reach is None else max(reach, end)
        lane[i] = count - 1
    return lane, count


def dummy_ring(cell):
    regions = cell.regions
    units = [db.Region(polygon) for polygon in regions["capm"].merged(True, 0).each()]
    if not units:
        return []
    boxes = [unit.bbox() for unit in units]

    # rows and columns as runs of units whose extents overlap, so that units
    # of unequal size placed by centre or by corner still line up
    row_of, rows = lanes(boxes, 1)
    column_of, columns = lanes(boxes, 0)
    placed = {}
    for i, place in enumerate(zip(row_of, column_of)):
        if place in placed:
            other = boxes[placed[place]]
            return [("fail", f"{cell.name}: mim units are not on a regular grid: units at {cell.at(other)} "
                             f"and {cell.at(boxes[i])} share row {place[0]} column {place[1]}")]
        placed[place] = i

    items = [("pass", f"{cell.name}: {len(units)} mim units on a grid of {rows} rows and {columns} columns "
                      "(row 0 and column 0 at the lower left)")]
    if rows < 3 or columns < 3:
        items.append(("fail", f"{cell.name}: dummy ring missing: a grid of {rows} rows and {columns} columns "
                              "has no unit inside its outer ring"))

    for row in range(rows):
        for column in range(columns):
            if 0 < row < rows - 1 and 0 < column < columns - 1:
                continue
            place = f"row {row} column {column}"
            if (row, column) not in placed:
                items.append(("fail", f"{cell.name}: dummy ring missing: no unit at {place}"))
                continue
            i = placed[row, column]
            bottom = regions["met3"].overlapping(db.Region(boxes[i]))
            loose = []
            if not cell.carries(units[i], "capm", "vss"):
                loose.append("top plate")
            if not cell.carries(bottom, "met3", "vss"):
                loose.append("bottom plate" if not bottom.is_empty() else "bottom plate (no met3)")
            if loose:
                items.append(("fail", f"{cell.name}: dummy ring missing: unit at {place} has its "
                                      f"{' and '.join(loose)} not tied to vss"))
            else:
                items.append(("pass", f"{cell.name}: dummy unit at {place} tied to vss"))
    return items


def check_file(path):
    try:
        layout = read(path)
    except FileNotFoundError:
        return [("fail", f"{path}: no such file")]
    except OSError as error:
        return [("fail", f"{path}: cannot be read: {error.strerror}")]
    except Unreadable as error:
        return [("fail", f"{path}: {error}")]

    cell = Cell(layout)
    items = [("pass", f"{path}: top cell {cell.name}")]
    rings = guard_rings(cell)
    dummies = dummy_ring(cell)
    if not rings and not dummies:
        items.append(("fail", f"{cell.name}: nothing to check: no MOS gate and no mim unit"))
    return items + rings + ring_contacts(cell) + dummies


def main(paths):
    if not paths:
        print(f"usage: {sys.argv[0]} FILE.gds ...", file=sys.stderr)
        return 1
    passed = failed = 0
    for path in paths:
        try:
            items = check_file(path)
        except Exception as error:
            items = [("fail", f"{path}: the check stopped on {type(error).__name__}: {error}")]
        for status, message in items:
            if status == "pass":
                passed += 1
                print(f"pass: {message}")
            else:
                failed += 1
                print(f"FAIL: {message}")
    files = len(paths)
    verdict = "FAIL" if failed else "PASS"
    print(f"layout presence {verdict}: {passed + failed} items in {files} {'file' if files == 1 else 'files'}, "
          f"{failed} failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
