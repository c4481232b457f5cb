from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


class LayoutCheckError(RuntimeError):
    pass


# SKY130 GDS LAYERS
LAYERS = {
    "sky130": {
        "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
        "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
        "via2": (69, 44), "met3": (70, 20),
    },
}
REQUIRED = ("nwell", "diff", "tap", "poly", "licon", "li")
CONDUCTORS = ("poly", "li", "met1", "met2", "met3")
CONTACTS = (("poly", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"))

# LIMITS
CENTROID_UM = 0.005      # mean gate centres of the two devices, in x and in y
BARE_UM = 1.0            # longest stretch of a ring without a contact, along its inner edge
RING_BAND_UM = 0.41      # ring width searched for contacts: one licon and its tap enclosure each side
GAP_SEARCH_UM = 1.0      # a ring with gaps up to this is still found, so it fails as open


@dataclass
class Item:
    pair: str
    name: str
    passed: bool
    text: str

    def line(self):
        return f"{self.pair:<5} {self.name:<9} {'PASS' if self.passed else 'FAIL'}  {self.text}"


# INPUT
def load(path, cell_name, kit="sky130"):
    """The flattened shapes of every layer of one cell."""
    if kit not in LAYERS:
        raise LayoutCheckError(f"no GDS layer map for kit '{kit}'")
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path} cannot be read as GDS: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise LayoutCheckError(f"{path} has no cell {cell_name} (cells: {names})")
    indexes, regions = {}, {}
    for name, (number, datatype) in LAYERS[kit].items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        if regions[name].is_empty() and name in REQUIRED:
            raise LayoutCheckError(f"cell {cell_name} in {path} has nothing on {name} ({number}/{datatype})")
        indexes[name] = index
    return layout, cell, indexes, regions


def connectivity(layout, cell, indexes):
    """Nets over poly, the contacts and the metals; diffusion stays out, so a gate never joins its source."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in CONDUCTORS + tuple(via for _, via, _ in CONTACTS):
        index = indexes[name]
        layers[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)
        extractor.connect(layers[name])
    for lower, via, upper in CONTACTS:
        extractor.connect(layers[lower], layers[via])
        extractor.connect(layers[via], layers[upper])
    extractor.extract_netlist()
    return extractor, layers["poly"]


def gate_nets(extractor, poly, gates):
    nets = []
    for gate in gates:
        net = extractor.probe_net(poly, inner_point(gate))
        if net is None:
            raise LayoutCheckError(f"no poly net found at the gate {gate.bbox()}")
        nets.append(net.cluster_id)
    return nets


def inner_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return polygon.decompose_trapezoids(0)[0].bbox().center()


# RINGS
def hole_polygons(region):
    for polygon in region.each():
        for hole in range(polygon.holes()):
            yield db.Polygon(list(polygon.each_point_hole(hole)))


def find_pairs(regions, dbu):
    """Each tap ring that encloses gates holds one pair: one over NMOS and one in the n-well over PMOS.

    The tap is first closed over gaps up to GAP_SEARCH_UM, so a ring with a small gap is still found
    and then fails as open."""
    tap = regions["tap"].merged()
    reach = round(GAP_SEARCH_UM / 2 / dbu)
    gates = (regions["poly"] & regions["diff"]).merged()
    found = {"NMOS": [], "PMOS": []}
    for hole in hole_polygons(tap.sized(reach).sized(-reach)):
        inside = gates.inside(db.Region(hole))
        if inside.is_empty():
            continue
        in_well = inside.inside(regions["nwell"]).count()
        if 0 < in_well < inside.count():
            raise LayoutCheckError(f"the tap ring at {hole.bbox()} holds both NMOS and PMOS gates")
        found["PMOS" if in_well else "NMOS"].append((hole, list(inside.each())))
    for kind, rings in found.items():
        if len(rings) != 1:
            raise LayoutCheckError(f"found {len(rings)} tap rings around {kind} gates, expected exactly one")
    return {kind: rings[0] for kind, rings in found.items()}


def ring_closed(tap, gates):
    wanted = db.Region(gates)
    for hole in hole_polygons(tap):
        if wanted.inside(db.Region(hole)).count() == len(gates):
            return True
    return False


# CONTACTS ALONG THE RING
def hole_sides(hole):
    """Edges of the hole with the unit normal that points into the ring."""
    points = list(hole.each_point_hull())
    sides = []
    for start, end in zip(points, points[1:] + points[:1]):
        if start.x != end.x and start.y != end.y:
            raise LayoutCheckError(f"the tap ring hole at {hole.bbox()} has a side that is not Manhattan")
        direction = ((end.x > start.x) - (end.x < start.x), (end.y > start.y) - (end.y < start.y))
        middle = db.Point((start.x + end.x) // 2, (start.y + end.y) // 2)
        normal = (direction[1], -direction[0])
        if hole.inside(db.Point(middle.x + normal[0], middle.y + normal[1])):
            normal = (-normal[0], -normal[1])
        sides.append((start, end, direction, normal))
    return sides


def contact_spans(side, contacts, band):
    """Stretches of one side, from its start, that contacts cover; a contact in a corner counts at the corner."""
    start, end, direction, normal = side
    length = abs(end.x - start.x) + abs(end.y - start.y)
    xs = (start.x - direction[0] * band, end.x + (direction[0] + normal[0]) * band)
    ys = (start.y - direction[1] * band, end.y + (direction[1] + normal[1]) * band)
    search = db.Box(min(xs), min(ys), max(xs), max(ys))
    spans = []
    for contact in contacts.interacting(db.Region(search)).each():
        box = contact.bbox() & search
        along = [(box.left - start.x) * direction[0] + (box.bottom - start.y) * direction[1],
                 (box.right - start.x) * direction[0] + (box.top - start.y) * direction[1]]
        low, high = max(min(along), 0), min(max(along), length)
        spans.append((min(low, length), max(high, 0)))
    return length, spans


def bare_stretch(hole, regions, dbu):
    """Longest stretch along the hole's edge, in um, that no ring contact under li covers."""
    band = round(RING_BAND_UM / dbu)
    ring = regions["tap"] & (db.Region(hole).sized(band) - db.Region(hole))
    contacts = (regions["licon"] & regions["li"] & ring).merged()
    offset, covered = 0, []
    for side in hole_sides(hole):
        length, spans = contact_spans(side, contacts, band)
        covered += [(offset + low, offset + high) for low, high in spans]
        offset += length
    return longest_gap(covered, offset) * dbu


def longest_gap(spans, perimeter):
    if not spans:
        return perimeter
    spans = sorted(spans)
    gap, reach = 0, spans[0][1]
    for low, high in spans[1:]:
        gap = max(gap, low - reach)
        reach = max(reach, high)
    return max(gap, perimeter - reach + spans[0][0])


# PAIR
def split_pair(gates, nets):
    """The two nets with the most gates are the pair; every other gate is a dummy."""
    counts = {}
    for net in nets:
        counts[net] = counts.get(net, 0) + 1
    ranked = sorted(counts, key=lambda net: (-counts[net], net))
    if len(ranked) < 2:
        return None, f"the {len(gates)} gates form {len(ranked)} net"
    first, second = ranked[:2]
    if counts[first] != counts[second]:
        return None, f"the two largest gate nets carry {counts[first]} and {counts[second]} gates"
    if len(ranked) > 2 and counts[ranked[2]] == counts[first]:
        return None, f"three gate nets carry {counts[first]} gates each"
    return (first, second), f"{counts[first]} gates each"


def centroid(gates, nets, pair, dbu):
    sums = {net: [0, 0] for net in pair}
    for gate, net in zip(gates, nets):
        if net in sums:
            box = gate.bbox()
            sums[net][0] += box.left + box.right
            sums[net][1] += box.bottom + box.top
    count = nets.count(pair[0])
    dx, dy = ((sums[pair[0]][axis] - sums[pair[1]][axis]) * dbu / (2 * count) for axis in (0, 1))
    return dx, dy


def end_gates(gates, nets):
    """Nets of the outermost gates at each end of the row, which runs along the wider spread of centres."""
    centres = [gate.bbox().center() for gate in gates]
    xs, ys = [point.x for point in centres], [point.y for point in centres]
    along_x = max(xs) - min(xs) >= max(ys) - min(ys)
    position = xs if along_x else ys
    names = ("left", "right") if along_x else ("bottom", "top")
    ends = {}
    for name, extreme in zip(names, (min(position), max(position))):
        ends[name] = [net for net, value in zip(nets, position) if value == extreme]
    return ends


# CHECK
def check_pair(kind, hole, gates, nets, regions, dbu):
    items = []
    if ring_closed(regions["tap"].merged(), gates):
        items.append(Item(kind, "ring", True, f"closed tap ring around {len(gates)} gates"))
    else:
        items.append(Item(kind, "ring", False, f"tap ring around {len(gates)} gates is open"))

    bare = bare_stretch(hole, regions, dbu)
    items.append(Item(kind, "contacts", bare <= BARE_UM + 1e-9, f"longest stretch of the ring without a contact "
                                                                 f"under li {bare:.3f} um (limit {BARE_UM:g} um)"))

    pair, detail = split_pair(gates, nets)
    if pair is None:
        items.append(Item(kind, "centroid", False, f"no pair: {detail}"))
        items.append(Item(kind, "dummies", False, f"no pair: {detail}"))
        return items
    dx, dy = centroid(gates, nets, pair, dbu)
    passed = max(abs(dx), abs(dy)) <= CENTROID_UM + 1e-9
    items.append(Item(kind, "centroid", passed, f"pair of {detail}, centres apart by {dx * 1e3:.1f} nm in x and "
                                                f"{dy * 1e3:.1f} nm in y (limit {CENTROID_UM * 1e3:g} nm)"))
    ends = end_gates(gates, nets)
    wrong = [name for name, end in ends.items() if any(net in pair for net in end)]
    dummies = len(gates) - 2 * nets.count(pair[0])
    text = (f"pair gate at the {' and '.join(wrong)} end" if wrong else f"dummy at the {' and '.join(ends)} ends")
    text += f", {dummies} {'dummy' if dummies == 1 else 'dummies'} in the ring"
    items.append(Item(kind, "dummies", not wrong, text))
    return items


def check(path, cell_name, kit="sky130"):
    """Items of both pairs; raises LayoutCheckError when the check cannot run."""
    layout, cell, indexes, regions = load(path, cell_name, kit)
    pairs = find_pairs(regions, layout.dbu)
    extractor, poly = connectivity(layout, cell, indexes)
    items = []
    for kind in ("NMOS", "PMOS"):
        hole, gates = pairs[kind]
        nets = gate_nets(extractor, poly, gates)
        items += check_pair(kind, hole, gates, nets, regions, layout.dbu)
    return items


def report(items):
    passed = all(item.passed for item in items)
    lines = [item.line() for item in items] + [f"LAYOUT RULES {'PASS' if passed else 'FAIL'}"]
    return passed, "\n".join(lines) + "\n"
