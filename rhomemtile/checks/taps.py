# ==============================================================================
#  taps.py   tap ring check of one GDS cell
# ==============================================================================

import os
import sys

import klayout.db as kdb

from rhomemtile.cli import Parser
from rhomemtile.kits import KITS, KitError, get_kit

ROLES = ("nwell", "diff", "tap", "poly", "psdm")


class TapRingError(ValueError):
    """A failed check, with its findings one to a line."""

    def __init__(self, findings):
        self.findings = list(findings)
        super().__init__("\n".join(self.findings))


# ------------------------------------------------------------------------------
#  Layers
# ------------------------------------------------------------------------------

def kit_layers(kit):
    """GDS layer of every role the check reads, with nsdm None where n+ is not drawn."""
    layers = getattr(kit, "LAYERS", {})
    for role in ROLES:
        if layers.get(role) is None:
            raise KitError(f"{kit.NAME} has no '{role}' layer, which the tap ring check needs")

    # A kit must still list nsdm as None to say that n+ is the absence of psdm.
    if "nsdm" not in layers:
        raise KitError(f"{kit.NAME} has no 'nsdm' role, which the tap ring check needs")
    return {role: layers[role] for role in ROLES + ("nsdm",)}


def _shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _holes(taps):
    holes = []
    for polygon in taps.each_merged():
        for index in range(polygon.holes()):
            holes.append(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index)))))
    return holes


def _centre(polygon, dbu):
    box = polygon.bbox()
    return (round((box.left + box.right) / 2 * dbu, 4), round((box.bottom + box.top) / 2 * dbu, 4))


# ------------------------------------------------------------------------------
#  Check of one cell
# ------------------------------------------------------------------------------

def check_cell(layout, cell, kit):
    """Findings of one cell and the number of its device regions."""
    layers = kit_layers(kit)
    nwell = _shapes(layout, cell, layers["nwell"])
    diff = _shapes(layout, cell, layers["diff"])
    poly = _shapes(layout, cell, layers["poly"])
    psdm = _shapes(layout, cell, layers["psdm"])
    nsdm = _shapes(layout, cell, layers["nsdm"]) if layers["nsdm"] else None

    def n_plus(region):
        return region - psdm if nsdm is None else region & nsdm

    # devices and taps
    devices = diff.overlapping(poly)
    if layers["tap"] == layers["diff"]:
        taps = diff.not_overlapping(poly)
    else:
        taps = _shapes(layout, cell, layers["tap"])
    served = {
        "pmos": _holes(n_plus(taps) & nwell),
        "nmos": _holes((taps & psdm) - nwell),
    }

    # type and first gate of every device region
    gates = poly & diff
    regions = []
    for polygon in devices.each_merged():
        region = kdb.Region(polygon)
        centre = min(_centre(gate, layout.dbu) for gate in (gates & region).each_merged())
        if (region - nwell).is_empty() and (region - psdm).is_empty():
            kind = "pmos"
        elif (region & nwell).is_empty() and (region - n_plus(region)).is_empty():
            kind = "nmos"
        else:
            kind = None
        regions.append((centre, kind, region))
    regions.sort(key=lambda entry: entry[0])

    if not regions:
        return [f"no device in {cell.name}"], 0

    findings = []
    for (x, y), kind, region in regions:
        where = f"gate at ({x:.3f}, {y:.3f})"
        if kind is None:
            findings.append(f"unknown device type: {cell.name} {where} is neither p+ in nwell "
                            f"nor n-type outside nwell")
        elif not any((region - hole).is_empty() for hole in served[kind]):
            findings.append(f"missing tap ring: {cell.name} {kind} {where}")
    return findings, len(regions)


# ------------------------------------------------------------------------------
#  Check of one file
# ------------------------------------------------------------------------------

def read_top(path):
    """The layout of one GDS file and its only top cell."""
    path = str(path)
    if not os.path.isfile(path):
        raise TapRingError([f"cannot read {path}: no such file"])
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        raise TapRingError([f"cannot read {path}: {reason}"]) from None

    tops = layout.top_cells()
    if not tops:
        raise TapRingError([f"no top cell in {path}"])
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise TapRingError([f"{len(tops)} top cells in {path} ({names}), where one is expected"])
    return layout, tops[0]


def check_gds(path, kit_name):
    """Name and device region count of the top cell when it passes, else a TapRingError."""
    kit = get_kit(kit_name)
    layout, cell = read_top(path)
    findings, count = check_cell(layout, cell, kit)
    if findings:
        raise TapRingError(findings)
    return cell.name, count


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = Parser(prog="python -m rhomemtile.checks.taps",
                    description="tap rings round the devices of GDS cells")
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(sorted(KITS))}")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)
    try:
        kit_layers(get_kit(args.kit))
    except KitError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2

    failed = False
    for path in args.files:
        try:
            name, count = check_gds(path, args.kit)
        except TapRingError as error:
            print("\n".join(error.findings))
            failed = True
        else:
            print(f"tap rings: {name} ok ({count} device regions)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
