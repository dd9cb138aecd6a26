# ==============================================================================
#  mos.py   MOS stack with shared diffusion
# ==============================================================================

import math

from rhomemtile.description import Cell, DescriptionError, snap


def contact_rows(kit, width):
    """Centres of the diffusion contacts across a strip of the given width."""
    rule = kit.RULES
    size = rule["licon.size"]
    pitch = size + rule["licon.space"]
    usable = width - 2 * rule["diff.enclose.licon.end"]
    count = max(1, int((usable - size) / pitch + 1e-9) + 1)
    if usable < size - 1e-9:
        raise DescriptionError(f"diffusion width {width} is too narrow for a contact")
    span = (count - 1) * pitch
    return [snap(width / 2 - span / 2 + i * pitch, kit.GRID) for i in range(count)]


def mos_stack(kit, kind, w, l, gates, nodes, names, body, contacted=None,
              implant=True, name="mos_stack"):
    """Devices in series on one horizontal diffusion strip, with vertical poly gates.

    `nodes` are the diffusion nets from left to right, one more than `gates`,
    and `l` is one length for every gate or a list of one per gate.
    Uncontacted inner nodes are shared diffusion only. The diffusion starts at
    x = 0, y = 0 and the anchors give each node's contact centre and each gate's
    centre line for routing.
    """
    rule = kit.RULES
    if len(nodes) != len(gates) + 1 or len(names) != len(gates):
        raise DescriptionError(f"{name}: {len(gates)} gates need {len(gates) + 1} nodes and {len(gates)} names")
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * len(gates)
    if len(lengths) != len(gates):
        raise DescriptionError(f"{name}: {len(gates)} gates need {len(gates)} lengths, not {len(lengths)}")
    if w < kit.W_MIN or min(lengths) < kit.L_MIN:
        raise DescriptionError(f"{name}: W={w} L={l} is below the minimum W={kit.W_MIN} L={kit.L_MIN}")
    if kind not in ("pmos", "nmos"):
        raise DescriptionError(f"{name}: kind must be pmos or nmos, not '{kind}'")
    if contacted is None:
        contacted = [True] * len(nodes)
    if not (contacted[0] and contacted[-1]):
        raise DescriptionError(f"{name}: both end nodes need contacts")

    cell = Cell(name, kit)
    size = rule["licon.size"]
    enclose = rule["diff.enclose.licon"]
    enclose_end = rule["diff.enclose.licon.end"]
    to_gate = rule["licon.space.gate"]

    # A strip too narrow for a contact widens round each one, and the
    # widening keeps the poly to diffusion space from the gates.
    flare = w < size + 2 * enclose_end - 1e-9
    if flare:
        to_gate = max(to_gate, enclose + rule["poly.space.diff"])
        rows = [snap(w / 2, kit.GRID)]
        low, high = rows[0] - size / 2 - enclose_end, rows[0] + size / 2 + enclose_end
    else:
        rows = contact_rows(kit, w)
        low, high = 0.0, w
    end = max(rule["diff.extend.gate"], to_gate + size + enclose)

    # node and gate positions along the strip
    def positions(end):
        x = 0.0
        node_x = []
        gate_x = []
        for index, net in enumerate(nodes):
            if index == 0:
                node_x.append(x + end - to_gate - size / 2)
                x += end
            else:
                if contacted[index]:
                    node_x.append(x + to_gate + size / 2)
                    x += 2 * to_gate + size if index < len(nodes) - 1 else end
                else:
                    node_x.append(x + rule["poly.space"] / 2)
                    x += rule["poly.space"]
            if index < len(gates):
                gate_x.append(x + lengths[index] / 2)
                x += lengths[index]
        return node_x, gate_x, snap(x, kit.GRID)

    # a narrow short strip grows at both ends to the least diffusion area
    node_x, gate_x, length = positions(end)
    if length * w < rule["diff.area"] - 1e-9:
        end += math.ceil((rule["diff.area"] / w - length) / 2 / kit.GRID - 1e-6) * kit.GRID
        node_x, gate_x, length = positions(end)

    # diffusion and implant
    cell.box("diff", 0, 0, length, w)
    if implant:
        grow = rule["implant.enclose.diff"]
        cell.box("psdm" if kind == "pmos" else "nsdm", -grow, low - grow, length + grow, high + grow)

    # gates
    cap = rule["poly.extend.gate"]
    for index, (gx, gate, gate_length) in enumerate(zip(gate_x, gates, lengths)):
        cell.box("poly", gx - gate_length / 2, -cap, gx + gate_length / 2, w + cap, net=gate)
        cell.anchors[f"gate{index}"] = (snap(gx, kit.GRID), w / 2)
        source, drain = nodes[index], nodes[index + 1]
        cell.device(names[index], kind, drain, gate, source, body, w, gate_length)

    # contacts and local interconnect on each contacted node
    li_end = rule["li.enclose.licon.end"] + kit.GRID
    for index, (nx, net) in enumerate(zip(node_x, nodes)):
        nx = snap(nx, kit.GRID)
        cell.anchors[f"node{index}"] = (nx, w / 2)
        if not contacted[index]:
            continue
        for cy in rows:
            cell.box("licon", nx - size / 2, cy - size / 2, nx + size / 2, cy + size / 2, net=net)
        if flare:
            cell.box("diff", nx - size / 2 - enclose, low, nx + size / 2 + enclose, high)
        bottom = rows[0] - size / 2 - li_end
        top = rows[-1] + size / 2 + li_end
        cell.box("li", nx - size / 2, bottom, nx + size / 2, top, net=net)
        cell.anchors[f"li{index}_bottom"] = (nx, snap(bottom, kit.GRID))
        cell.anchors[f"li{index}_top"] = (nx, snap(top, kit.GRID))

    cell.anchors["end"] = (length, w)
    return cell
