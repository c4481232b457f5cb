from dataclasses import dataclass

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20)}

# DRAWN SIZES (um)
GATE = 0.5
FINGER = 2.0
SOURCE = 0.58           # source or drain region between fingers
EXTENSION = 0.13        # poly past the diffusion
PAD = 0.5               # gate contact, from the diffusion edge
CONTACT = 0.17
PITCH = 0.34
RING = 0.41             # tap ring width
INSET = 0.12            # contact to the ring's edge
MARGIN = 0.3            # pads to the ring's hole
WELL = 0.18             # n-well past the ring
PMOS_Y = 8.0            # the PMOS row sits above the NMOS row


@dataclass
class Row:
    pattern: str = "DABBAD"     # gates from the left: A and B the pair, D a dummy
    shift: tuple = ("A", 0.0, 0.0)  # device, dx, dy moved on every gate of that device
    gap: float = 0.0            # cut across the ring's left side
    bare: float | None = None   # stretch of the ring's bottom side left without contacts
    li: bool = True             # li over the ring's contacts


def _box(cell, layout, name, x0, y0, x1, y1):
    index = layout.layer(*LAYERS[name])
    cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def _contact(cell, layout, x, y, metal):
    half = CONTACT / 2
    _box(cell, layout, "licon", x - half, y - half, x + half, y + half)
    _box(cell, layout, "li", x - half - 0.08, y - half, x + half + 0.08, y + half)
    if metal:
        _box(cell, layout, "mcon", x - half, y - half, x + half, y + half)


def _ring_contacts(start, stop, bare):
    """Contact starts along one side; a bare stretch, when asked, sits in the middle."""
    if bare is None:
        count = int((stop - start - CONTACT) / PITCH + 1e-9) + 1
        return [start + k * PITCH for k in range(count)]
    middle = round((start + stop) / 2, 3)
    left = [middle - CONTACT - k * PITCH for k in range(int((middle - start) / PITCH) + 1)]
    right = [middle + bare + k * PITCH for k in range(int((stop - middle - bare) / PITCH) + 1)]
    return [x for x in left + right if start - 1e-9 <= x and x + CONTACT <= stop + 1e-9]


def draw_row(cell, layout, row, y0, well):
    shape = lambda name, *box: _box(cell, layout, name, *box)
    step = GATE + SOURCE
    pads = {"A": [], "B": []}
    for index, device in enumerate(row.pattern):
        dx, dy = (row.shift[1], row.shift[2]) if device == row.shift[0] else (0.0, 0.0)
        left = index * step
        shape("diff", left - SOURCE / 2, y0 + dy, left + GATE + SOURCE / 2, y0 + FINGER + dy)
        bottom, top = y0 - EXTENSION, y0 + FINGER + EXTENSION
        centre = left + GATE / 2 + dx
        if device == "A":
            bottom = y0 - PAD - CONTACT
            pads["A"].append(centre)
            _contact(cell, layout, centre, y0 - PAD, metal=True)
        elif device == "B":
            top = y0 + FINGER + PAD + CONTACT
            pads["B"].append(centre)
            _contact(cell, layout, centre, y0 + FINGER + PAD, metal=False)
        shape("poly", left + dx, bottom, left + GATE + dx, top)
    if pads["A"]:
        shape("met1", min(pads["A"]) - 0.1, y0 - PAD - 0.13, max(pads["A"]) + 0.1, y0 - PAD + 0.13)
    if pads["B"]:
        shape("li", min(pads["B"]), y0 + FINGER + PAD - CONTACT / 2, max(pads["B"]),
              y0 + FINGER + PAD + CONTACT / 2)

    # RING
    hx0, hx1 = -SOURCE / 2 - MARGIN, (len(row.pattern) - 1) * step + GATE + SOURCE / 2 + MARGIN
    hy0, hy1 = y0 - PAD - CONTACT - MARGIN, y0 + FINGER + PAD + CONTACT + MARGIN
    sides = {"left": (hx0 - RING, hy0 - RING, hx0, hy1 + RING), "right": (hx1, hy0 - RING, hx1 + RING, hy1 + RING),
             "bottom": (hx0, hy0 - RING, hx1, hy0), "top": (hx0, hy1, hx1, hy1 + RING)}
    for name, (x0, low, x1, high) in sides.items():
        if name == "left" and row.gap:
            cut = round((low + high) / 2, 3)
            shape("tap", x0, low, x1, cut)
            shape("tap", x0, cut + row.gap, x1, high)
        else:
            shape("tap", x0, low, x1, high)
        if row.li:
            shape("li", x0, low, x1, high)
        vertical = name in ("left", "right")
        across = (x0 if vertical else low) + INSET
        start, stop = (low, high) if vertical else (x0, x1)
        bare = row.bare if name == "bottom" else None
        for along in _ring_contacts(start + INSET, stop - INSET, bare):
            x, y = (across, along) if vertical else (along, across)
            shape("licon", x, y, x + CONTACT, y + CONTACT)
    if well:
        shape("nwell", hx0 - RING - WELL, hy0 - RING - WELL, hx1 + RING + WELL, hy1 + RING + WELL)


def write(path, nmos=None, pmos=None, cell="ring_pair", skip=(), wrap=False):
    """Writes an NMOS row in a p-tap ring and a PMOS row in an n-tap ring in the n-well."""
    layout = db.Layout()
    layout.dbu = 0.001
    pair = layout.create_cell(cell)
    draw_row(pair, layout, nmos or Row(), 0.0, well=False)
    draw_row(pair, layout, pmos or Row(), PMOS_Y, well=True)
    for name in skip:
        layout.clear_layer(layout.layer(*LAYERS[name]))
    if wrap:
        # the pair cell turned by 90 degrees inside a top cell, so its rows run along y
        top = layout.create_cell("top")
        top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(20.0, -3.0))))
    layout.write(str(path))
    return path
