# ==============================================================================
#  via.py   stacked contacts between conductors
# ==============================================================================

import math

from rhomemtile.description import Cell, DescriptionError


def via_stack(kit, bottom, top, net, vertical=False, reach=None, name="via_stack"):
    """Contacts from `bottom` up to `top` centred on (0, 0), with landing pads of legal area.

    Pads run along x, or along y if `vertical`. A pad whose area would take
    it longer than `reach` stops there and widens instead.
    """
    rule = kit.RULES
    stack = kit.METAL_STACK
    if bottom not in stack or top not in stack or stack.index(bottom) >= stack.index(top):
        raise DescriptionError(f"{name}: no via stack from '{bottom}' up to '{top}'")
    cell = Cell(name, kit)
    levels = stack[stack.index(bottom):stack.index(top) + 1]

    def pad(layer, side, end, area):
        # widen the long side until the pad meets the minimum area, then the short one past the reach
        long_side = max(side + 2 * end, area / side)
        if reach is not None and long_side > reach:
            long_side = max(side + 2 * end, reach)
            side = max(side, area / long_side)
        half_long = math.ceil(long_side / 2 / kit.GRID - 1e-6) * kit.GRID
        half_short = math.ceil(side / 2 / kit.GRID - 1e-6) * kit.GRID
        if vertical:
            cell.box(layer, -half_short, -half_long, half_short, half_long, net=net)
        else:
            cell.box(layer, -half_long, -half_short, half_long, half_short, net=net)

    for lower, upper in zip(levels, levels[1:]):
        cut = kit.CUTS[(lower, upper)]
        size = rule[f"{cut}.size"]
        half = size / 2
        cell.box(cut, -half, -half, half, half, net=net)
        for layer in (lower, upper):
            enclose = rule[f"{layer}.enclose.{cut}"]
            side = max(size + 2 * enclose, rule[f"{layer}.width"])
            pad(layer, side, rule[f"{layer}.enclose.{cut}.end"] - enclose, rule[f"{layer}.area"])
    return cell
