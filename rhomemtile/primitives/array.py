# ==============================================================================
#  array.py   leaf cells tiled by abutment
# ==============================================================================

from collections import Counter
from dataclasses import dataclass

from rhomemtile.description import Cell, DescriptionError, Pin, snap


@dataclass
class _Piece:
    cell:     Cell
    nets:     dict
    prefix:   str
    dx:       float = 0.0
    dy:       float = 0.0
    mirror_x: bool = False
    mirror_y: bool = False


# ------------------------------------------------------------------------------
#  Placement shared by tile and stack
# ------------------------------------------------------------------------------

def _size(cell, name):
    size = cell.anchors.get("size")
    if size is None:
        raise DescriptionError(f"{name}: cell {cell.name} has no size anchor")
    return size


def _cell_nets(cell):
    found = []
    for dev in cell.devices:
        found += [dev.drain, dev.gate, dev.source, dev.body]
    found += [shape.net for shape in cell.shapes if shape.net is not None]
    found += list(cell.ports) + [pin.name for pin in cell.pins]
    return list(dict.fromkeys(found))


def _pitch(values, kit):
    """The most common of `values` on the grid, the first of them on a tie."""
    return Counter(snap(value, kit.GRID) for value in values).most_common(1)[0][0]


def _moved(box, piece, kit):
    x1, y1, x2, y2 = box
    if piece.mirror_x:
        y1, y2 = -y2, -y1
    if piece.mirror_y:
        x1, x2 = -x2, -x1
    return tuple(snap(v, kit.GRID) for v in (x1 + piece.dx, y1 + piece.dy, x2 + piece.dx, y2 + piece.dy))


def _assemble(kit, name, pieces, size, ports):
    whole = Cell(name, kit)
    mapped = []
    renames = []
    for piece in pieces:
        inner = _cell_nets(piece.cell)
        rename = {net: piece.nets.get(net, piece.prefix + net) for net in inner}
        mapped += [tile_net for net, tile_net in piece.nets.items() if net in inner]
        whole.place(piece.cell, piece.dx, piece.dy, mirror_x=piece.mirror_x, mirror_y=piece.mirror_y,
                    nets=rename, prefix=piece.prefix)
        renames.append(rename)

    # one outline in place of the leaf outlines
    whole.shapes = [shape for shape in whole.shapes if shape.layer != "boundary"]
    width, height = size
    whole.box("boundary", 0, 0, width, height)
    whole.anchors["size"] = (width, height)

    # ports and pins
    whole.ports = list(dict.fromkeys(mapped)) if ports is None else list(ports)
    if len(set(whole.ports)) != len(whole.ports):
        raise DescriptionError(f"{name}: ports {whole.ports} name a net twice")
    for port in whole.ports:
        found = next(((piece, pin) for piece, rename in zip(pieces, renames)
                      for pin in piece.cell.pins if rename.get(pin.name) == port), None)
        if found is None:
            raise DescriptionError(f"{name}: port {port} has no pin in any of its cells")
        piece, pin = found
        whole.pins.append(Pin(port, pin.layer, _moved(pin.box, piece, kit)))
    return whole


# ------------------------------------------------------------------------------
#  Tile and array
# ------------------------------------------------------------------------------

def tile(kit, name, rows, ports=None):
    """Rows of (cell, nets) from the bottom up, abutted on their pitch boxes, odd rows mirrored.

    Nets that `nets` leaves unmapped take the prefix r{row}c{column}_ of
    their instance. `ports` defaults to every mapped net in order of first use.
    """
    if not rows or not all(rows):
        raise DescriptionError(f"{name}: a tile needs at least one row of at least one cell")
    count = len(rows[0])
    for i, row in enumerate(rows):
        if len(row) != count:
            raise DescriptionError(f"{name}: row {i} has {len(row)} cells, row 0 has {count}")

    # pitches
    sizes = [[_size(cell, name) for cell, _ in row] for row in rows]
    heights = [_pitch([height for _, height in row], kit) for row in sizes]
    widths = [_pitch([row[j][0] for row in sizes], kit) for j in range(count)]
    for i, row in enumerate(rows):
        for j, (cell, _) in enumerate(row):
            width, height = sizes[i][j]
            if snap(height, kit.GRID) != heights[i]:
                raise DescriptionError(f"{name}: cell {cell.name} in row {i}, column {j} is {height:g} um high, "
                                       f"the row pitch is {heights[i]:g} um")
            if snap(width, kit.GRID) != widths[j]:
                raise DescriptionError(f"{name}: cell {cell.name} in row {i}, column {j} is {width:g} um wide, "
                                       f"the column pitch is {widths[j]:g} um")

    # placement
    pieces = []
    bottom = 0.0
    for i, row in enumerate(rows):
        mirrored = i % 2 == 1
        left = 0.0
        for j, (cell, nets) in enumerate(row):
            dy = bottom + heights[i] if mirrored else bottom
            pieces.append(_Piece(cell, nets or {}, f"r{i}c{j}_", left, dy, mirror_x=mirrored))
            left = snap(left + widths[j], kit.GRID)
        bottom = snap(bottom + heights[i], kit.GRID)
    return _assemble(kit, name, pieces, (left, bottom), ports)


def array(kit, name, pick, rows, cols, ring=True, ports=None):
    """A core of rows x cols cells from pick(row, col), with a ring at rows -1, `rows` and cols -1, `cols`."""
    if rows < 1 or cols < 1:
        raise DescriptionError(f"{name}: an array needs at least one row and one column, not {rows} x {cols}")
    edge = 1 if ring else 0
    grid = [[pick(row, col) for col in range(-edge, cols + edge)] for row in range(-edge, rows + edge)]
    return tile(kit, name, grid, ports)


# ------------------------------------------------------------------------------
#  Periphery stack
# ------------------------------------------------------------------------------

def stack(kit, name, slice_cell, count, low_cap, high_cap, nets=None, direction="vertical", ports=None,
          cap_nets=None, mirror=True):
    """`count` slices between two end caps, every odd slice mirrored across the stacking direction
    unless `mirror` is false.

    Vertical stacks run from `low_cap` at the bottom to `high_cap` at the top,
    horizontal ones from left to right. nets(i) maps the nets of slice i, and
    cap_nets = (low, high) those of the caps.
    """
    if count < 1:
        raise DescriptionError(f"{name}: a stack needs at least one slice, not {count}")
    if direction not in ("vertical", "horizontal"):
        raise DescriptionError(f"{name}: direction must be 'vertical' or 'horizontal', not '{direction}'")
    vertical = direction == "vertical"
    low_nets, high_nets = cap_nets or ({}, {})

    # pieces in order
    parts = [(low_cap, low_nets, "capl_", "low cap", False)]
    for i in range(count):
        parts.append((slice_cell, nets(i) if nets else {}, f"s{i}_", "slice", mirror and i % 2 == 1))
    parts.append((high_cap, high_nets, "caph_", "high cap", False))

    # pitch across the stack
    sense = "wide" if vertical else "high"
    width, height = _size(slice_cell, name)
    across = snap(width if vertical else height, kit.GRID)
    for cell, _, _, role, _ in parts:
        width, height = _size(cell, name)
        found = width if vertical else height
        if snap(found, kit.GRID) != across:
            raise DescriptionError(f"{name}: {role} {cell.name} is {found:g} um {sense}, "
                                   f"the slice {slice_cell.name} is {across:g} um {sense}")

    # placement
    pieces = []
    start = 0.0
    for cell, mapping, prefix, _, mirrored in parts:
        width, height = _size(cell, name)
        along = height if vertical else width
        offset = start + along if mirrored else start
        if vertical:
            pieces.append(_Piece(cell, mapping or {}, prefix, 0.0, offset, mirror_x=mirrored))
        else:
            pieces.append(_Piece(cell, mapping or {}, prefix, offset, 0.0, mirror_y=mirrored))
        start = snap(start + along, kit.GRID)
    size = (across, start) if vertical else (start, across)
    return _assemble(kit, name, pieces, size, ports)
