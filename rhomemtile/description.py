# ==============================================================================
#  description.py   cell description with layout and netlist back ends
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as kdb


class DescriptionError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Parts of a description
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name:   str
    kind:   str            # "pmos" or "nmos"
    drain:  str
    gate:   str
    source: str
    body:   str
    w:      float
    l:      float
    fingers: int = 1


@dataclass
class Shape:
    layer: str
    box:   tuple           # (x1, y1, x2, y2) in um
    net:   str = None


@dataclass
class Pin:
    name:  str
    layer: str
    box:   tuple


@dataclass
class Cell:
    name:    str
    kit:     object
    ports:   list = field(default_factory=list)
    devices: list = field(default_factory=list)
    shapes:  list = field(default_factory=list)
    pins:    list = field(default_factory=list)
    anchors: dict = field(default_factory=dict)

    # drawing helpers
    def box(self, layer, x1, y1, x2, y2, net=None):
        """A box on a layer role; a role that the kit maps to no layer draws nothing."""
        if layer not in self.kit.LAYERS:
            raise DescriptionError(f"{self.name}: layer '{layer}' is not a layer of {self.kit.NAME}")
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        if right - left <= 0 or top - bottom <= 0:
            raise DescriptionError(f"{self.name}: empty box on {layer} at ({x1}, {y1}, {x2}, {y2})")
        if self.kit.LAYERS[layer] is None:
            return None
        shape = Shape(layer, tuple(snap(v, self.kit.GRID) for v in (left, bottom, right, top)), net)
        self.shapes.append(shape)
        return shape

    def device(self, name, kind, drain, gate, source, body, w, l, fingers=1):
        if w <= 0 or l <= 0:
            raise DescriptionError(f"{self.name}: device {name} has W={w} L={l}, both must be positive")
        if any(existing.name == name for existing in self.devices):
            raise DescriptionError(f"{self.name}: device name {name} is used twice")
        self.devices.append(Device(name, kind, drain, gate, source, body, w, l, fingers))

    def pin(self, name, layer, x1, y1, x2, y2):
        if layer not in self.kit.LABELS:
            raise DescriptionError(f"{self.name}: pin {name} must be on a metal, not '{layer}'")
        self.pins.append(Pin(name, layer, (x1, y1, x2, y2)))
        if name not in self.ports:
            self.ports.append(name)

    # placement of another description, flattened
    def place(self, other, dx=0.0, dy=0.0, mirror_x=False, mirror_y=False, nets=None, prefix=""):
        """Copy `other` into this cell, moved by (dx, dy) after any mirror about y = 0 (mirror_x) or x = 0 (mirror_y)."""
        nets = nets or {}

        def rename(net):
            if net is None:
                return None
            return nets.get(net, net)

        def move(box):
            x1, y1, x2, y2 = box
            if mirror_x:
                y1, y2 = -y2, -y1
            if mirror_y:
                x1, x2 = -x2, -x1
            return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)

        for shape in other.shapes:
            self.box(shape.layer, *move(shape.box), net=rename(shape.net))
        for dev in other.devices:
            self.device(prefix + dev.name, dev.kind, rename(dev.drain), rename(dev.gate),
                        rename(dev.source), rename(dev.body), dev.w, dev.l, dev.fingers)
        for key, (x, y) in other.anchors.items():
            self.anchors[prefix + key] = ((-x if mirror_y else x) + dx, (-y if mirror_x else y) + dy)

    def bbox(self, layers=None):
        chosen = [s for s in self.shapes if layers is None or s.layer in layers]
        if not chosen:
            raise DescriptionError(f"{self.name}: nothing drawn")
        return (min(s.box[0] for s in chosen), min(s.box[1] for s in chosen),
                max(s.box[2] for s in chosen), max(s.box[3] for s in chosen))

    def nets(self):
        found = set()
        for dev in self.devices:
            found.update((dev.drain, dev.gate, dev.source, dev.body))
        return found


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid):
    """The grid point at or above `value`."""
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


# ------------------------------------------------------------------------------
#  Layout back end
# ------------------------------------------------------------------------------

def draw(cell, layout=None):
    """Write the description into a klayout.db.Layout and return (layout, top cell)."""
    kit = cell.kit
    if layout is None:
        layout = kdb.Layout()
        layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    dbu = layout.dbu

    def dbox(box):
        return kdb.Box(*(int(round(v / dbu)) for v in box))

    # roles that share one GDS layer merge into one region
    regions = {}
    for shape in cell.shapes:
        regions.setdefault(kit.LAYERS[shape.layer], kdb.Region()).insert(dbox(shape.box))
    for layer, region in regions.items():
        top.shapes(layout.layer(*layer)).insert(region.merged())

    for pin in cell.pins:
        box = dbox(pin.box)
        label = layout.layer(*kit.LABELS[pin.layer])
        mark = layout.layer(*kit.PINS[pin.layer])
        top.shapes(mark).insert(box)
        top.shapes(label).insert(kdb.Text(pin.name, kdb.Trans(box.center().x, box.center().y)))
    return layout, top


def write_gds(cell, path):
    layout, _ = draw(cell)
    layout.write(str(path))


# ------------------------------------------------------------------------------
#  Netlist back end
# ------------------------------------------------------------------------------

def netlist(cell):
    """SPICE subcircuit of the description, with the kit's model names."""
    kit = cell.kit
    if not cell.ports:
        raise DescriptionError(f"{cell.name}: no ports")
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for dev in cell.devices:
        model = {"pmos": kit.PMOS, "nmos": kit.NMOS}.get(dev.kind)
        if model is None:
            raise DescriptionError(f"{cell.name}: device {dev.name} has unknown kind '{dev.kind}'")
        sizes = kit.device_sizes(dev.w, dev.l, dev.fingers)
        lines.append(f"{kit.DEVICE_PREFIX}{dev.name} {dev.drain} {dev.gate} {dev.source} {dev.body} {model} {sizes}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"
