# Guard-ring rule for matched arrays

import os
import sys

import klayout.db as db

# array marker
MARKER_LAYER = (81, 79)
MARKER_TEXT = "matched_array"

# ring net
RING_NET = "vss"

# longest uncut stretch, um
CUT_STRETCH_MAX = 1.0

# inner edge distance limit, um
RING_DISTANCE_MAX = 2.0

# gap search margin, um
SEARCH_MARGIN = 1.0

# gap frame width, um
FRAME_WIDTH = 0.1

# conductor layers
TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)

# label layers per conductor
TEXT_LAYERS = {
    "li1": [(67, 5)],
    "met1": [(68, 5), (68, 16), (68, 20)],
    "met2": [(69, 5), (69, 16), (69, 20)],
}

CONNECTIONS = [("ptap", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2")]

GDS_HEADER = b"\x00\x06\x00\x02"

USAGE = "usage: guard_ring.py FILE.gds [FILE.gds ...]"


class FileError(Exception):
    pass


def one_line(error, limit=300):
    text = " ".join(str(error).split())
    return text if len(text) <= limit else text[:limit] + " ..."


def say(line):
    print(line, flush=True)


def warn(line):
    print(line, file=sys.stderr, flush=True)


def um(value):
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


class Array:
    def __init__(self, layout, cell, box):
        self.dbu = layout.dbu
        self.cell = cell
        self.box = box
        self.region = db.Region(box)
        reach = self.dbu_of(RING_DISTANCE_MAX + SEARCH_MARGIN)
        self.window = box.enlarged(reach, reach)
        self.layers = {}
        for name, layer in [("tap", TAP), ("psdm", PSDM), ("licon", LICON), ("li1", LI1), ("mcon", MCON), ("met1", MET1), ("via1", VIA1), ("met2", MET2)]:
            self.layers[name] = self.flat_region(layout, layer)
        self.layers["ptap"] = self.layers["tap"] & self.layers["psdm"]
        self.texts = {}
        for conductor, layers in TEXT_LAYERS.items():
            texts = db.Texts()
            for layer in layers:
                texts += self.flat_texts(layout, layer)
            self.texts[conductor] = texts

    def flat_region(self, layout, layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def flat_texts(self, layout, layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def dbu_of(self, microns):
        return int(round(microns / self.dbu))

    def place(self, point):
        return f"({um(point.x * self.dbu)}, {um(point.y * self.dbu)}) um"

    def length(self, value):
        return um(value * self.dbu)


# marked cells
def find_markers(layout):
    index = layout.find_layer(*MARKER_LAYER)
    if index is None:
        return []
    found = []
    for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
        shapes = cell.shapes(index)
        points = [shape.text.position() for shape in shapes.each(db.Shapes.STexts) if shape.text_string == MARKER_TEXT]
        if not points:
            continue
        for shape in shapes.each(db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths):
            polygon = shape.polygon
            if polygon is not None and any(polygon.inside(point) for point in points):
                found.append((cell, polygon.bbox()))
    return found


# closed loops
def find_loops(region, box):
    target = db.Region(box)
    loops = []
    for polygon in region.merged().each():
        for hole_index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(hole_index)))
            if (target - db.Region(hole)).is_empty():
                loops.append((hole.area(), polygon, hole))
    loops.sort(key=lambda loop: loop[0])
    return [(polygon, hole) for _, polygon, hole in loops]


def side_slabs(box, window):
    return {
        "left": db.Box(window.left, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, window.right, box.top),
        "bottom": db.Box(box.left, window.bottom, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, window.top),
    }


def side_centre(box, side):
    centre = box.center()
    return {
        "left": db.Point(box.left, centre.y),
        "right": db.Point(box.right, centre.y),
        "bottom": db.Point(centre.x, box.bottom),
        "top": db.Point(centre.x, box.top),
    }[side]


def locate_gaps(array, name, region, window):
    near = (region - array.region) & db.Region(window)
    if near.is_empty():
        return [f"no {name} loop around the array, none within {um(RING_DISTANCE_MAX + SEARCH_MARGIN)} um of it, array centre at {array.place(array.box.center())}"]

    breaches = []
    for side, slab in side_slabs(array.box, window).items():
        if (near & db.Region(slab)).is_empty():
            breaches.append(f"{name} loop open, no {name} on the {side} side of the array, at {array.place(side_centre(array.box, side))}")
    if breaches:
        return breaches

    frame = near.bbox()
    width = array.dbu_of(FRAME_WIDTH)
    inner = frame.enlarged(-width, -width)
    if inner.empty():
        return [f"{name} does not close around the array, frame {array.place(frame.p1)} to {array.place(frame.p2)}"]
    band = db.Region(frame) - db.Region(inner)
    outer_line = db.Region(frame) - db.Region(frame.enlarged(-1, -1))
    inner_line = db.Region(inner.enlarged(1, 1)) - db.Region(inner)

    # keep gaps across the band
    missing = (band - region).merged()
    gaps = missing.interacting(outer_line).interacting(inner_line)
    for gap in sorted(gaps.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        extent = gap.bbox()
        along = max(extent.width(), extent.height())
        breaches.append(f"{name} loop open, {array.length(along)} um gap at {array.place(extent.center())}")
    if not breaches:
        breaches.append(f"{name} does not close around the array, frame {array.place(frame.p1)} to {array.place(frame.p2)}")
    return breaches


# ring layers
def check_tap(array):
    ptap = array.layers["ptap"]
    loops = find_loops(ptap, array.box)
    if loops:
        polygon, hole = loops[0]
        return polygon, hole, []

    crossing = ptap.not_inside(array.region) & db.Region(array.box.enlarged(1, 1))
    if not crossing.is_empty():
        return None, None, [f"p+ tap touches or overlaps the array at {array.place(crossing.bbox().center())}"]
    return None, None, locate_gaps(array, "p+ tap", ptap, array.window)


def check_conductor(array, name, tap_polygon, window):
    region = array.layers[name]
    loops = find_loops(region - array.region, array.box)
    if tap_polygon is not None:
        over = [loop for loop in loops if not (db.Region(loop[0]) & db.Region(tap_polygon)).is_empty()]
        if loops and not over:
            return None, [f"{name} loop does not lie over the p+ tap loop, {name} loop at {array.place(loops[0][0].bbox().center())}"]
        loops = over
    if loops:
        return loops[0], []
    return None, locate_gaps(array, name, region, window)


def sides_of(polygon, hole):
    outer = polygon.bbox()
    inner = hole.bbox()
    return {
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"),
        "bottom": (db.Box(inner.left, outer.bottom, inner.right, inner.bottom), "x"),
        "top": (db.Box(inner.left, inner.top, inner.right, outer.top), "x"),
    }


def check_cuts(array, cut_name, loop_name, polygon, hole):
    loop = db.Region(polygon)
    cuts = array.layers[cut_name] & loop
    limit = array.dbu_of(CUT_STRETCH_MAX)
    breaches = []
    for side, (side_box, axis) in sides_of(polygon, hole).items():
        bar = (loop & db.Region(side_box)).bbox()
        start, end = (side_box.bottom, side_box.top) if axis == "y" else (side_box.left, side_box.right)
        spans = []
        for cut in (cuts & db.Region(side_box)).each():
            extent = cut.bbox()
            low, high = (extent.bottom, extent.top) if axis == "y" else (extent.left, extent.right)
            spans.append((max(low, start), min(high, end)))
        spans.sort()

        longest, longest_from = 0, start
        position = start
        for low, high in spans:
            if low - position > longest:
                longest, longest_from = low - position, position
            position = max(position, high)
        if end - position > longest:
            longest, longest_from = end - position, position

        if longest > limit:
            middle = longest_from + longest // 2
            point = db.Point(bar.center().x, middle) if axis == "y" else db.Point(middle, bar.center().y)
            breaches.append(
                f"{cut_name} leaves {array.length(longest)} um without a cut on the {side} side of the {loop_name} loop, "
                f"over {um(CUT_STRETCH_MAX)} um, at {array.place(point)}"
            )
    return breaches


def check_distance(array, hole):
    inner = hole.bbox()
    box = array.box
    distances = {
        "left": box.left - inner.left,
        "right": inner.right - box.right,
        "bottom": box.bottom - inner.bottom,
        "top": inner.top - box.top,
    }
    limit = array.dbu_of(RING_DISTANCE_MAX)
    breaches = []
    for side, distance in distances.items():
        if distance <= 0:
            breaches.append(f"p+ tap touches the array on the {side} side, at {array.place(side_centre(box, side))}")
        elif distance > limit:
            breaches.append(f"{side} side inner edge {array.length(distance)} um from the array, over {um(RING_DISTANCE_MAX)} um")
    return distances, breaches


# ring net
def inside_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.Point(int(round(x)), int(round(y)))


def ring_labels(array, pieces):
    l2n = db.LayoutToNetlist(array.cell.name, array.dbu)
    layers = {}
    for name in ("ptap", "licon", "li1", "mcon", "met1", "via1", "met2"):
        layers[name] = array.layers[name].dup()
        l2n.register(layers[name], name)
        l2n.connect(layers[name])
    for lower, upper in CONNECTIONS:
        l2n.connect(layers[lower], layers[upper])
    texts = {}
    for conductor, collection in array.texts.items():
        texts[conductor] = collection.dup()
        l2n.register(texts[conductor], conductor + "_text")
        l2n.connect(layers[conductor], texts[conductor])
    l2n.extract_netlist()

    labels = {}
    seen = set()
    for polygon in pieces:
        net = l2n.probe_net(layers["ptap"], inside_point(polygon))
        if net is None or net.cluster_id in seen:
            continue
        seen.add(net.cluster_id)
        for collection in texts.values():
            for text in l2n.texts_of_net(net, l2n.layer_of(collection), True).each():
                labels.setdefault(text.string, text.position())
    return labels


def check_net(array, pieces):
    labels = ring_labels(array, pieces)
    where = array.place(inside_point(pieces[0]))
    if not labels:
        return [f"ring net has no label, expected {RING_NET}, ring at {where}"]
    others = sorted(name for name in labels if name != RING_NET)
    if not others:
        return []
    named = ", ".join(f"{name} at {array.place(labels[name])}" for name in others)
    if RING_NET in labels:
        return [f"ring net joins {RING_NET} to {named}, a short"]
    return [f"ring net is labelled {named}, not {RING_NET}"]


def check_array(array):
    tap_polygon, tap_hole, breaches = check_tap(array)
    conductor_window = tap_polygon.bbox() if tap_polygon is not None else array.window
    li1_loop, li1_breaches = check_conductor(array, "li1", tap_polygon, conductor_window)
    _, met1_breaches = check_conductor(array, "met1", tap_polygon, conductor_window)
    breaches += li1_breaches + met1_breaches

    distances = None
    if tap_polygon is not None:
        breaches += check_cuts(array, "licon", "p+ tap", tap_polygon, tap_hole)
        distances, distance_breaches = check_distance(array, tap_hole)
        breaches += distance_breaches
    if li1_loop is not None:
        breaches += check_cuts(array, "mcon", "li1", *li1_loop)

    if tap_polygon is not None:
        pieces = [tap_polygon]
    else:
        pieces = list(((array.layers["ptap"] - array.region) & db.Region(array.window)).each())
    if pieces:
        breaches += check_net(array, pieces)
    return distances, breaches


# file checks
def check_file(path):
    if not os.path.exists(path):
        raise FileError("no such file")
    if not os.path.isfile(path):
        raise FileError("not a file")
    with open(path, "rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise FileError("not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise FileError(f"unreadable GDS, {one_line(error)}")

    markers = find_markers(layout)
    if not markers:
        raise FileError("no cell is marked as a matched array")

    failed = 0
    for cell, box in markers:
        array = Array(layout, cell, box)
        name = cell.name
        if sum(1 for other, _ in markers if other is cell) > 1:
            name = f"{cell.name}, array at {array.place(box.center())}"
        say(f"{path}: {name}: checking the array {array.place(box.p1)} to {array.place(box.p2)}")
        distances, breaches = check_array(array)
        for breach in breaches:
            warn(f"{path}: {name}: guard ring breach: {breach}")
        if breaches:
            failed += 1
        else:
            near, far = min(distances.values()), max(distances.values())
            say(f"{path}: {name}: closed p+ tap ring on {RING_NET}, inner edge {array.length(near)} to {array.length(far)} um from the array")
    return failed


def main(paths):
    if not paths:
        warn(USAGE)
        return 2
    failed_files = 0
    for path in paths:
        say(f"{path}: checking")
        try:
            failed = check_file(path)
        except FileError as error:
            warn(f"{path}: cannot check the guard ring: {error}")
            failed = 1
        except Exception as error:
            warn(f"{path}: guard ring check stopped, {type(error).__name__}: {one_line(error)}")
            failed = 1
        if failed:
            failed_files += 1
    if failed_files:
        warn(f"guard ring: {failed_files} of {len(paths)} files fail")
        return 1
    say(f"guard_ring.py: all {len(paths)} files pass")
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except BaseException as error:
        print(f"guard ring check stopped, {type(error).__name__}: {one_line(error)}", file=sys.stderr, flush=True)
        status = 1
    sys.exit(status)
