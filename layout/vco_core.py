# ============================================================================
# vco_core.py   gdstk drawing of the ring core and band bank
# ============================================================================
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
NPC    = (95, 20)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
CAPM   = (89, 44)
POLYRES = (66, 13)
RPM    = (86, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
LVTN   = (125, 44)
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PINS   = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# ----------------------------------------------------------------------------
# Rules used, um
# ----------------------------------------------------------------------------
GRID      = 0.005
SD        = 0.29    # contacted source or drain, equal to the netlists' ad = 0.29 w
CUT       = 0.17    # licon and mcon
CUT_PITCH = 0.36    # mcon space 0.19
GATE_GAP  = 0.055   # licon to gate
ENDCAP    = 0.13
HEAD      = 0.26    # diffusion to gate licon, licon.14 asks 0.19
STRIP     = 0.26    # met1 over a cut column, encloses via1 by 0.055
DIFF_GAP  = 0.27
TRACK     = 0.30    # met2 track
TRACK_GAP = 0.30
SPINE     = 0.34    # met3, encloses via2 by 0.07
IMPLANT   = 0.125
VT_MARGIN = 0.18
WELL      = 0.18


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_subcircuits(*paths):
    lines = []
    for path in paths:
        for line in Path(path).read_text().splitlines():
            line = line.split("$")[0].rstrip()
            if not line or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = circuits[words[1]] = {"ports": words[2:], "items": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            current["items"].append((words[0], nodes, params))
    return circuits


def flatten(circuits, name, path="", nets=None):
    """Leaf devices as {path: (model, nodes, params)}, nets named as seen from the top."""
    ports = circuits[name]["ports"]
    nets = nets or {port: port for port in ports}
    devices = {}
    for instance, nodes, params in circuits[name]["items"]:
        if instance[0].upper() == "C":
            continue
        model, nodes = nodes[-1], nodes[:-1]
        mapped = [nets.get(node, f"{path}{node}") for node in nodes]
        if model in circuits:
            inner = dict(zip(circuits[model]["ports"], mapped))
            devices.update(flatten(circuits, model, f"{path}{instance}.", inner))
        else:
            devices[f"{path}{instance}"] = (model, mapped, {k: float(v) for k, v in params.items()})
    return devices


DEVICES = flatten(read_subcircuits(*(ROOT / "cells" / f"{cell}.spice"
                                     for cell in ("ring_core", "band_bank", "vco_core"))), "vco_core")


# ----------------------------------------------------------------------------
# Transistor
# ----------------------------------------------------------------------------
# One finger, contacted at both ends, so the drawn diffusion equals the
# netlist's ad = as = 0.29 w and pd = ps = 2 (w + 0.29). The gate head faces
# the gate channel and the source and drain strips run to the other one.
class Terminal:
    def __init__(self, net, x, y, reach, side):
        self.net, self.x, self.y, self.reach, self.side = net, x, y, reach, side


def transistor(cell, x, y, name, flip=False, up=True):
    model, (drain, gate, source, _), params = DEVICES[name]
    w, l = params["w"], params["l"]
    left, right = (drain, source) if flip else (source, drain)
    if "lvt" in model:
        side = DIFF_GAP / 2 + 0.005
        box(cell, LVTN, x - side, y - VT_MARGIN, x + 2 * SD + l + side, y + w + VT_MARGIN)
    strips, centres, _ = fingers(cell, x, y, w, 1, l)
    reach = gate_head(cell, centres[0], y + w if up else y, 1 if up else -1, 0, l)
    count = int((w - 0.12 - CUT) / CUT_PITCH + 1e-6) + 1
    first = (w - (count - 1) * CUT_PITCH - CUT) / 2
    ends = (y + first - 0.06, y + w - first + 0.06)
    terminals = [Terminal(gate, centres[0], None, reach, "gate")]
    for net, column in zip((left, right), strips):
        terminals.append(Terminal(net, column, ends, ends[0] if up else ends[1], "sd"))
    return terminals, 2 * SD + l


# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------
# A row holds devices side by side. Its gate heads face one channel and its
# source and drain strips the other, and every terminal drops straight to
# the met2 track of its net in that channel. Nets local to the row join
# neighbouring strips in met1. Tracks of one net in several channels are
# joined by met3 spines.
WIDE   = {"VDD": 0.8, "VSS": 0.8, "TAIL": 1.0}
TRACKS = []
SPANS  = {}
PLACES = {}


def slot_height(slot):
    return max(WIDE.get(net, TRACK) for net in slot) + TRACK_GAP


def stub(cell, terminal, y_track):
    end = y_track - 0.16 if y_track < terminal.reach else y_track + 0.16
    drop(cell, terminal.x, terminal.reach, end, y_track)
    SPANS.setdefault((terminal.net, y_track), []).append(terminal.x)


def channel(cell, slots, start, direction):
    """Track centres of a channel growing from start in direction."""
    places, offset = {}, 0.2
    for slot in slots:
        height = slot_height(slot)
        for net in slot:
            places[net] = start + direction * (offset + height / 2)
        offset += height
    return places, offset + 0.1


def row(cell, x0, y0, kind, up, entries, sd_slots, gate_slots, guard=False):
    """Draws one row from its lower left corner and returns its top edge."""
    sign = 1 if up else -1
    devices = [entry for entry in entries if isinstance(entry, str)]
    tallest = max(DEVICES[name.lstrip("~")][2]["w"] for name in devices)
    _, sd_depth = channel(cell, sd_slots, 0, 1)
    _, gate_depth = channel(cell, gate_slots, 0, 1)
    tap_bottom = sd_depth + 0.3
    diffusion = tap_bottom + 0.41 + 0.34
    gate_start = diffusion + tallest + HEAD + CUT + 0.4 + 1.0 * guard
    height = gate_start + gate_depth
    base = y0 if up else y0 + height
    to_y = lambda u: base + sign * u

    # devices
    x, placed = x0 + 1.0, []
    for entry in entries:
        if isinstance(entry, tuple):
            if x > x0 + entry[1] + 1e-6:
                sys.exit(f"row passes {entry[1]} at {x:.2f}")
            x = x0 + entry[1]
            continue
        if not isinstance(entry, str):
            x += entry
            continue
        name, flip = entry.lstrip("~"), entry.startswith("~")
        w = DEVICES[name][2]["w"]
        y = to_y(diffusion) if up else to_y(diffusion) - w
        terminals, width = transistor(cell, x, y, name, flip, up)
        placed.append(terminals)
        for key, terminal in zip("glr", terminals):
            PLACES[name, key] = terminal.x
        x += width + DIFF_GAP
    x1 = x - DIFF_GAP + 0.6

    # implants, one for the row, and low threshold across gaps between such devices
    low = [(e.lstrip("~"), PLACES[e.lstrip("~"), "l"]) for e in devices]
    box(cell, NSDM if kind == "n" else PSDM, x0 + 1.0 - IMPLANT, to_y(diffusion - IMPLANT),
        x1 - 0.6 + IMPLANT, to_y(diffusion + tallest + IMPLANT))
    for (a, xa), (b, xb) in zip(low, low[1:]):
        if "lvt" in DEVICES[a][0] and "lvt" in DEVICES[b][0]:
            shorter = min(DEVICES[a][2]["w"], DEVICES[b][2]["w"])
            box(cell, LVTN, xa, to_y(diffusion - VT_MARGIN), xb, to_y(diffusion + shorter + VT_MARGIN))

    # body tie, closed into a ring around the devices when guarded
    body = "VDD" if kind == "p" else "VSS"
    strips = [tap_bottom] + [gate_start - 1.0] * guard
    implant = NSDM if kind == "p" else PSDM
    for bottom in strips:
        box(cell, TAP, x0 + 0.3, to_y(bottom), x1 + 0.41 * guard, to_y(bottom + 0.41))
        box(cell, implant, x0 + 0.3 - IMPLANT, to_y(bottom - IMPLANT), x1 + 0.41 * guard + IMPLANT,
            to_y(bottom + 0.41 + IMPLANT))
        box(cell, LI, x0 + 0.3, to_y(bottom + 0.12), x1 + 0.41 * guard, to_y(bottom + 0.29))
        for k in range(int((x1 - x0 - 0.6) / 0.6)):
            cut(cell, LICON, x0 + 0.5 + 0.6 * k, to_y(bottom + 0.205), CUT)
    for left in [x0 + 0.3, x1][:2 * guard]:
        box(cell, TAP, left, to_y(strips[0]), left + 0.41, to_y(strips[-1] + 0.41))
        box(cell, LI, left + 0.12, to_y(strips[0]), left + 0.29, to_y(strips[-1] + 0.41))
        box(cell, implant, left - IMPLANT, to_y(strips[0]), left + 0.41 + IMPLANT, to_y(strips[-1] + 0.41))
    cut(cell, MCON, x0 + 0.5, to_y(tap_bottom + 0.205), CUT)
    if kind == "p":
        box(cell, NWELL, x0 + 0.3 - WELL, to_y(tap_bottom - WELL), x1 + WELL,
            to_y(diffusion + tallest + WELL))

    # channels
    sd_place, _ = channel(cell, sd_slots, to_y(sd_depth), -sign)
    gate_place, _ = channel(cell, gate_slots, to_y(gate_start), sign)
    tie = Terminal(body, x0 + 0.5, None, to_y(tap_bottom + 0.205 + 0.145), "sd")
    joined = {id(r[1]) for l, r in zip(placed, placed[1:]) if l[2].net == r[1].net}
    terminals = [tie] + [t for group in placed for t in group if id(t) not in joined]
    for terminal in terminals:
        place = sd_place if terminal.side == "sd" else gate_place
        if terminal.net in place:
            stub(cell, terminal, place[terminal.net])

    # local nets
    for left, right in zip(placed, placed[1:]):
        a, b = left[2], right[1]
        if a.net == b.net:
            box(cell, MET1, a.x, max(a.y[0], b.y[0]), b.x, min(a.y[1], b.y[1]))
    pieces = {}
    for terminal in (t for group in placed for t in group):
        place = sd_place if terminal.side == "sd" else gate_place
        if terminal.net not in place:
            pieces[terminal.net] = pieces.get(terminal.net, 0) + (id(terminal) not in joined)
    for net, count in pieces.items():
        if count != 1:
            sys.exit(f"net {net} lies in {count} pieces without a track beside its row")
    return y0 + height, x1, sd_place, gate_place


def spine(cell, net, x):
    x, low, high = x if isinstance(x, tuple) else (x, -1e9, 1e9)
    tracks = [track for track in TRACKS if track["net"] == net and low <= track["y"] <= high]
    ys = [track["y"] for track in tracks]
    width = max(SPINE, WIDE.get(net, 0))
    low, high = min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 0.6)
    box(cell, MET3, x - width / 2, low, x + width / 2, high)
    for track in tracks:
        track["x0"], track["x1"] = min(track["x0"], x - width / 2 - 0.05), max(track["x1"], x + width / 2 + 0.05)
        count = int((width + 0.07) / 0.4)
        for k in range(count):
            cut(cell, VIA2, x + (k - (count - 1) / 2) * 0.4, track["y"], 0.2)


def label(cell, layer, net, x, y):
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))
    box(cell, PINS[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def finish(cell, spines, ports):
    for (net, y), xs in SPANS.items():
        TRACKS.append({"net": net, "y": y, "x0": min(xs) - 0.2, "x1": max(xs) + 0.2})
    for net, xs in spines.items():
        for x in xs:
            spine(cell, net, x)
    for a in TRACKS:
        for b in TRACKS:
            if a["net"] < b["net"] and a["y"] == b["y"] and a["x0"] < b["x1"] + 0.3 and b["x0"] < a["x1"] + 0.3:
                sys.exit(f"tracks of {a['net']} and {b['net']} overlap at y = {a['y']:.2f}: {a['x0']:.2f}-{a['x1']:.2f}, {b['x0']:.2f}-{b['x1']:.2f}")
    for net in {track["net"] for track in TRACKS}:
        if len({track["y"] for track in TRACKS if track["net"] == net}) > 1 and net not in spines:
            sys.exit(f"net {net} has tracks in several channels and no spine")
    for track in TRACKS:
        half = WIDE.get(track["net"], TRACK) / 2
        box(cell, MET2, track["x0"], track["y"] - half, track["x1"], track["y"] + half)
    for net in ports:
        track = next(track for track in TRACKS if track["net"] == net)
        label(cell, MET2, net, (track["x0"] + track["x1"]) / 2, track["y"])


# ----------------------------------------------------------------------------
# Poly resistors
# ----------------------------------------------------------------------------
# Strips stand side by side at 0.83 um, which poly.9 sets from one body to
# the next strip's head. A device longer than the row is drawn as strips in
# series, which LVS merges back into the netlist's one device. A dummy
# strip has its ends joined, so LVS drops it.
RES_WIDTH = 0.35
RES_PITCH = 0.83


def strip(cell, x, y, length, high):
    """One strip from its body's lower left corner, and its two pad boxes."""
    centre = x + RES_WIDTH / 2
    if high:
        head = 2.08
        box(cell, POLY, x, y - head, x + RES_WIDTH, y + length + head)
        box(cell, NPC, x - 0.095, y - head - 0.095, x + RES_WIDTH + 0.095, y + length + head + 0.095)
        box(cell, RPM, centre - 0.635, y - head - 0.2, centre + 0.635, y + length + head + 0.2)
        pads = []
        for start in (y - 2.0, y + length):
            box(cell, LICON, centre - 0.095, start, centre + 0.095, start + 2.0)
            for layer in (LI, MET1):
                pads.append(box(cell, layer, x, start - 0.08, x + RES_WIDTH, start + 2.08))
            for k in range(6):
                cut(cell, MCON, centre, start + 0.085 + 0.36 * k, CUT)
        pads = pads[1::2]
    else:
        head = 0.35
        box(cell, POLY, x, y - head, x + RES_WIDTH, y + length + head)
        pads = []
        for middle in (y - 0.185, y + length + 0.185):
            cut(cell, LICON, centre, middle, CUT)
            cut(cell, NPC, centre, middle, CUT + 0.2)
            cut(cell, LI, centre, middle, 0.33)
            cut(cell, MCON, centre, middle, CUT)
            pads.append(box(cell, MET1, centre - 0.165, middle - 0.165, centre + 0.165, middle + 0.165))
    box(cell, POLYRES, x, y, x + RES_WIDTH, y + length)
    return pads


def resistors(cell, x, y, chains, below, above, high=False):
    """Strips from x with bodies from y. A chain is (device, lengths, starts at top) or a dummy length."""
    strips = []
    for chain in chains:
        if not isinstance(chain, tuple):
            strips.append((chain, f"dummy{len(strips)}", f"dummy{len(strips)}"))
            continue
        name, lengths, flipped = chain
        a, b = DEVICES[name][1][:2]
        nodes = [a] + [f"{name}.{k}" for k in range(1, len(lengths))] + [b]
        for k, length in enumerate(lengths):
            pair = (nodes[k], nodes[k + 1]) if (k + flipped) % 2 == 0 else (nodes[k + 1], nodes[k])
            strips.append((length, *pair))
    if high:
        box(cell, PSDM, x - 0.11, y - 2.19, x + RES_PITCH * (len(strips) - 1) + RES_WIDTH + 0.11,
            y + max(length for length, *_ in strips) + 2.19)
    pads = [strip(cell, x + k * RES_PITCH, y, length, high) for k, (length, *_) in enumerate(strips)]

    # dummies joined end to end on their outer side
    for k, (length, bottom_net, top_net) in enumerate(strips):
        if bottom_net == top_net:
            bottom, top = pads[k]
            edge = bottom[0] - 0.3 if k == 0 else bottom[2] + 0.3
            for pad in (bottom, top):
                box(cell, MET1, min(edge, pad[0]), pad[1], max(edge, pad[2]), pad[3])
            box(cell, MET1, min(edge, edge + (0.14 if k else -0.14)), bottom[1],
                max(edge, edge + (0.14 if k else -0.14)), top[3])

    # joints and drops
    for side, place in ((1, below), (2, above)):
        for k, (length, *nets) in enumerate(strips):
            pad, net = pads[k][side - 1], nets[side - 1]
            if k and strips[k - 1][side] == net:
                before = pads[k - 1][side - 1]
                middle = (before[2] + pad[0]) / 2
                box(cell, MET1, before[0], before[1], middle + 0.1, before[3])
                box(cell, MET1, middle - 0.1, min(before[1], pad[1]), middle + 0.1, max(before[3], pad[3]))
                box(cell, MET1, middle - 0.1, pad[1], pad[2], pad[3])
            elif net in place:
                centre = (pad[0] + pad[2]) / 2
                stub(cell, Terminal(net, centre, None, pad[1] if side == 1 else pad[3], "sd"), place[net])
    return x + RES_PITCH * len(strips)


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------
# 2 x 2 um from its lower left corner. The top plate is met4 over via3, the
# bottom plate leaves on a met3 tab below. Other met3 keeps 1.2 um away.
def mim(cell, x, y):
    box(cell, CAPM, x, y, x + 2.0, y + 2.0)
    box(cell, MET3, x - 0.14, y - 0.64, x + 2.14, y + 2.14)
    box(cell, MET4, x, y, x + 2.0, y + 2.0)
    for i in range(4):
        for j in range(4):
            cut(cell, VIA3, x + 0.3 + 0.4 * i + 0.1, y + 0.3 + 0.4 * j + 0.1, 0.2)


# ----------------------------------------------------------------------------
# Ring stage
# ----------------------------------------------------------------------------
# A stage stacks its NMOS under its PMOS with the drains and outputs joined
# by straight met1 across the gap between them, where the stage's drain bus
# and the three ring links run in met2. Every link spans the three stages,
# so the interstage wires are alike. The inverter's gates are one poly from
# the NMOS to a bar under the PMOS fingers, contacted at the bar's west end.
STRIPS     = 2 * -int(-DEVICES["XRING.XS1.XR"][2]["l"] // 6.0)
CELL_PITCH = 6.0 + STRIPS * RES_PITCH - 0.06


def stage_levels():
    """Heights in the stage from its device widths: NMOS top, PMOS bottom, lines, ties, height."""
    size = lambda name: DEVICES[ring("XS1." + name)][2]["w"]
    n_top = max(3.1 + size("XN"), 5.1 + size("XTN"))
    p_bottom = n_top + 3.9
    vcn = p_bottom + max(size("XPA") + 0.8, size("XTP") + 1.5)
    levels = {"TAIL": 0.5, "VSS": 1.7, "bVCP": 3.0, "bVCN": 3.6, "VCN": vcn, "VCP": vcn + 0.6,
              "EN": vcn + 1.2, "HOLD": vcn + 1.8, "VDD": vcn + 3.1}
    for name, offset in (("DRAIN", 1.0), ("L1", 1.6), ("L2", 2.2), ("L3", 2.8), ("SHIELD", 3.65)):
        levels[name] = n_top + offset
    return n_top, p_bottom, levels, {"p": 2.3, "n": vcn + 2.2}, vcn + 3.5


def fingers(cell, x, y, w, gates, l=0.15):
    """Diffusion with gates in a row, contacted between them; returns strip and gate centres."""
    strips, centres = [], []
    for k in range(gates):
        start = x + SD + k * (l + 0.28)
        centres.append(start + l / 2)
        box(cell, POLY, start, y - ENDCAP, start + l, y + w + ENDCAP)
    right = x + 2 * SD + gates * l + (gates - 1) * 0.28
    box(cell, DIFF, x, y, right, y + w)
    count = int((w - 0.12 - CUT) / CUT_PITCH + 1e-6) + 1
    first = y + (w - (count - 1) * CUT_PITCH - CUT) / 2
    top = first + (count - 1) * CUT_PITCH + CUT
    for k in range(gates + 1):
        column = x + 0.15 if k == 0 else centres[k - 1] + l / 2 + 0.14
        for j in range(count):
            cut(cell, LICON, column, first + CUT / 2 + j * CUT_PITCH, CUT)
            cut(cell, MCON, column, first + CUT / 2 + j * CUT_PITCH, CUT)
        box(cell, LI, column - CUT / 2, first - 0.09, column + CUT / 2, top + 0.09)
        box(cell, MET1, column - STRIP / 2, first - 0.06, column + STRIP / 2, top + 0.06)
        strips.append(column)
    return strips, centres, right


def gate_head(cell, x, edge, direction, level, l=0.15):
    """Gate contact beyond a diffusion edge, above (direction 1) or below; returns the pad's far edge."""
    near = edge + direction * (HEAD + level * 0.7)
    far = near + direction * CUT
    box(cell, POLY, x - l / 2, edge, x + l / 2, far + direction * 0.08)
    box(cell, POLY, x - 0.135, near - direction * 0.08, x + 0.135, far + direction * 0.08)
    for layer, grow in ((LICON, 0), (MCON, 0), (NPC, 0.1)):
        box(cell, layer, x - CUT / 2 - grow, near - direction * grow, x + CUT / 2 + grow, far + direction * grow)
    box(cell, LI, x - CUT / 2, near - direction * 0.09, x + CUT / 2, far + direction * 0.09)
    box(cell, MET1, x - STRIP / 2, near - direction * 0.06, x + STRIP / 2, far + direction * 0.06)
    return far + direction * 0.06


def drop(cell, x, y0, y1, via=None):
    """Met1 from y0 to y1 at x, with a via1 at via."""
    box(cell, MET1, x - STRIP / 2, y0, x + STRIP / 2, y1)
    if via is not None:
        cut(cell, VIA1, x, via, 0.15)


def ring(name):
    return f"XRING.{name}"


N_TOP, P_BOTTOM, LEVELS, TAPS, BLOCK = stage_levels()


def ring_stage(cell, ox, oy, k):
    s, pull = ring(f"XS{k}."), ring(f"XU{k}")
    at = {name: oy + value for name, value in LEVELS.items()}
    w = lambda name: DEVICES[name if name.startswith("XRING") else s + name][2]["w"]
    link, feed = f"L{k}", f"L{(k + 1) % 3 + 1}"

    # NMOS: inverter, then holders and gate
    n_strips, _, _ = fingers(cell, ox + 1.33, oy + N_TOP - w("XN"), w("XN"), 1)
    t_strips, t_gates, t_right = fingers(cell, ox + 3.92, oy + N_TOP - w("XTN"), w("XTN"), 3)
    deep = max(w("XN"), w("XTN"))
    box(cell, NSDM, ox + 1.2, oy + N_TOP - deep - IMPLANT, t_right + IMPLANT, oy + N_TOP + IMPLANT)
    box(cell, LVTN, ox + 1.15, oy + N_TOP - deep - VT_MARGIN, t_right + VT_MARGIN, oy + N_TOP + VT_MARGIN)
    for x, net, level in zip(t_gates, ("bVCP", "bVCN", "bVCP"), (0, 1, 0)):
        drop(cell, x, at[net] - 0.16, gate_head(cell, x, oy + N_TOP - w("XTN"), -1, level), at[net])
    drop(cell, n_strips[1], at["TAIL"] - 0.16, oy + N_TOP - w("XN") + 0.5, at["TAIL"])

    # PMOS: pull-up, three inverter fingers, holders and gate
    u_strips, u_gates, _ = fingers(cell, ox + 0.3, oy + P_BOTTOM, w(pull), 1, 0.18)
    p_strips, p_gates, _ = fingers(cell, ox + 1.33, oy + P_BOTTOM, w("XPA"), 3)
    q_strips, q_gates, q_right = fingers(cell, ox + 3.92, oy + P_BOTTOM, w("XTP"), 3)
    tall = max(w("XPA"), w("XTP"))
    box(cell, PSDM, ox + 0.3 - IMPLANT, oy + P_BOTTOM - IMPLANT, q_right + IMPLANT, oy + P_BOTTOM + tall + IMPLANT)
    for x, net, level in zip(q_gates, ("VCN", "VCP", "VCN"), (0, 1, 0)):
        drop(cell, x, gate_head(cell, x, oy + P_BOTTOM + w("XTP"), 1, level), at[net] + 0.16, at[net])
    control = "EN" if k < 3 else "HOLD"
    reach = gate_head(cell, u_gates[0], oy + P_BOTTOM + w(pull), 1, 0, 0.18)
    drop(cell, u_gates[0], reach, at[control] + 0.16, at[control])
    for x in p_strips[1::2]:
        drop(cell, x, oy + P_BOTTOM + 1.0, at["VDD"] + 0.16, at["VDD"])
    strip_top = oy + P_BOTTOM + 0.355
    box(cell, MET1, ox - 0.08, oy + P_BOTTOM + 0.065, u_strips[0] + STRIP / 2, strip_top)
    drop(cell, ox + 0.05, oy + P_BOTTOM + 0.065, at["VDD"] + 0.16, at["VDD"])
    box(cell, MET1, u_strips[1] - STRIP / 2, oy + P_BOTTOM + 0.065, p_strips[0], strip_top)

    # gates of the inverter: one poly through the gap and a bar under the fingers
    box(cell, POLY, p_gates[0] - 0.075, oy + N_TOP, p_gates[0] + 0.075, oy + P_BOTTOM)
    for x in p_gates:
        box(cell, POLY, x - 0.075, oy + P_BOTTOM - 0.65, x + 0.075, oy + P_BOTTOM)
    box(cell, POLY, ox + 0.565, oy + P_BOTTOM - 0.65, p_gates[2] + 0.075, oy + P_BOTTOM - 0.35)
    box(cell, POLY, ox + 0.565, oy + P_BOTTOM - 0.86, ox + 0.835, oy + P_BOTTOM - 0.35)
    contact = oy + P_BOTTOM - 0.695
    for layer, size in ((LICON, CUT), (MCON, CUT), (NPC, CUT + 0.2)):
        cut(cell, layer, ox + 0.7, contact, size)
    box(cell, LI, ox + 0.615, contact - 0.175, ox + 0.785, contact + 0.175)
    drop(cell, ox + 0.7, at[feed] - 0.16, contact + 0.145, at[feed])

    # drains and outputs across the gap
    for x in (n_strips[0], t_strips[0], t_strips[1]):
        drop(cell, x, oy + N_TOP - 0.5, oy + P_BOTTOM + 0.5, at["DRAIN"])
    drop(cell, p_strips[2], at["DRAIN"] - 0.16, oy + P_BOTTOM + 0.5, at["DRAIN"])
    for x in t_strips[2:]:
        drop(cell, x, oy + N_TOP - 0.5, oy + P_BOTTOM + 0.5, at[link])

    # interstage resistor, an even number of strips in series hanging from the gap
    count, length = STRIPS, DEVICES[s + "XR"][2]["l"] / STRIPS
    pads = [strip(cell, ox + 6.0 + k * RES_PITCH, oy + N_TOP + 0.25 - length, length, False) for k in range(count)]
    for k in range(count - 1):
        side = k % 2
        box(cell, MET1, pads[k][side][0], pads[k][side][1], pads[k + 1][side][2], pads[k][side][3])
    drop(cell, ox + 6.175, pads[0][1][1], at[link] + 0.16, at[link])
    last = ox + 6.175 + (count - 1) * RES_PITCH
    drop(cell, last, pads[-1][1][1], at["DRAIN"] + 0.16, at["DRAIN"])
    box(cell, MET2, ox + 1.3, at["DRAIN"] - 0.15, last + 0.2, at["DRAIN"] + 0.15)


def ring_block(cell, x0, y0):
    """Three stages, their lines and body ties; returns the drain bus places."""
    x1 = x0 + 3 * CELL_PITCH
    for k in (1, 2, 3):
        ring_stage(cell, x0 + (k - 1) * CELL_PITCH, y0, k)
    for name in ("L1", "L2", "L3"):
        box(cell, MET2, x0 + 0.4, y0 + LEVELS[name] - 0.15, x1 - 0.1, y0 + LEVELS[name] + 0.15)
    nets = {"TAIL": "TAIL", "VSS": "VSS", "SHIELD": "VSS", "bVCP": ring("VCP"), "bVCN": ring("VCN"),
            "VCN": ring("VCN"), "VCP": ring("VCP"), "EN": "EN", "HOLD": ring("HOLD"), "VDD": "VDD"}
    for name, net in nets.items():
        SPANS.setdefault((net, y0 + LEVELS[name]), []).extend([x0 - 0.2, x1])

    # body ties
    for kind, bottom in TAPS.items():
        y = y0 + bottom
        box(cell, TAP, x0 - 0.2, y, x1, y + 0.41)
        box(cell, PSDM if kind == "p" else NSDM, x0 - 0.2 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + 0.41 + IMPLANT)
        box(cell, LI, x0 - 0.2, y + 0.12, x1, y + 0.29)
        for k in range(int((x1 - x0) / 0.6)):
            cut(cell, LICON, x0 + 0.3 * (kind == "n") + 0.6 * k, y + 0.205, CUT)
    for k in (1, 2, 3):
        ox = x0 + (k - 1) * CELL_PITCH
        for x in (ox + 0.05, ox + 1.91, ox + 2.77):
            cut(cell, MCON, x, y0 + TAPS["n"] + 0.205, CUT)
    cut(cell, MCON, x0, y0 + TAPS["p"] + 0.205, CUT)
    drop(cell, x0, y0 + LEVELS["VSS"] - 0.16, y0 + TAPS["p"] + 0.35, y0 + LEVELS["VSS"])
    box(cell, NWELL, x0 - 0.6, y0 + P_BOTTOM - 0.4, x1 + 0.3, y0 + TAPS["n"] + 0.6)
    return x1


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def flip(names, start):
    """Alternates source and drain sides so that neighbours share a strip."""
    return [("~" if (k + start) % 2 else "") + name for k, name in enumerate(names)]


def bank_row():
    order = ["XDUMMY1"] + [f"XUNIT{k}" for k in (1, 2, 3, 4, 14, 5, 15, 12, 11, 13, 16, 6, 17, 7, 8, 9, 10)] + ["XDUMMY2"]
    entries = []
    for unit in order:
        u = f"XBANK.{unit}."
        entries += ["~" + u + "XLEG1", "~" + u + "XSW1", "~" + u + "XEN1", u + "XEN2", u + "XSW2", u + "XLEG2"]
    return entries


def driver_n():
    d = ring("XDRV.")
    return ["~" + d + "XGSW", d + "XND1", "~" + d + "XND2", d + "XNP1", "~" + d + "XNP2", 0.3, d + "XGM"]


def driver_p():
    d = ring("XDRV.")
    switches = flip([d + f"XMSW{k}" for k in range(1, 9)], 0)
    mirrors = flip([d + f"{name}{k}" for name in ("XPD", "XPN", "XPP") for k in range(1, 5)], 0)
    return switches + [0.3] + mirrors


def dummy_p(k):
    d = ring(f"XD{k}.")
    return [d + "XU1", 0.2, "~" + d + "XP1", d + "XPB", 0.2, "~" + d + "XUB", 0.2, d + "XP2A", "~" + d + "XP2B",
            0.2, d + "XU2"]


def dummy_n(k):
    d = ring(f"XD{k}.")
    return [d + "XF1", 0.2, d + "XN1", "~" + d + "XNB", 0.2, "~" + d + "XFB", d + "XF2A", 0.2, d + "XN2A",
            "~" + d + "XN2B", 0.2, "~" + d + "XF2B"]


def trickle():
    return ["~" + ring(f"XDRV.XTK{k}") for k in range(1, 9)]


STAGE  = 24.0    # row-relative x of the ring stages
HOLD   = STAGE + 3 * CELL_PITCH + 2.0
DUMMY  = 72.0    # row-relative x of dummy 1
SPREAD = 10.0
X0     = 6.0     # rows start here, west of it lie the spines of the bias lines


def draw():
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = lib.new_cell("vco_core")
    r = ring
    d1, d2 = (lambda net: r("XD1." + net)), (lambda net: r("XD2." + net))
    drv = lambda net: r("XDRV." + net)

    # band bank
    y, *_ = row(cell, X0, 0, "n", False, bank_row(), [["VSS"], ["TAIL"]],
                [["VBN"], ["EN"], ["BAND0"], ["BAND1"], ["BAND2"], ["VSS"]], guard=True)
    bank_tail = y - 1.5

    # ring stages
    stages = X0 + STAGE
    ring_block(cell, stages, y + 0.4)
    block_tail = y + 0.4 + LEVELS["TAIL"]
    y += 0.4 + BLOCK

    # buffer-input dummies' couplings over the stages, and an equal
    # top-plate wire on TAP, where the buffer's coupling attaches
    wires = []
    for k in (1, 2, 3):
        ox = stages + (k - 1) * CELL_PITCH
        lift = y + 1.5 + 0.8 * (k - 1)
        drain = y - BLOCK + LEVELS["DRAIN"]
        cut(cell, VIA2, ox + 4.2, drain, 0.2)
        box(cell, MET3, ox + 4.2 - SPINE / 2, drain - 0.2, ox + 4.2 + SPINE / 2, lift + 1.2)
        box(cell, MET4, ox + 1.6, lift + 0.8, ox + 4.4, lift + 1.2)
        cut(cell, VIA3, ox + 4.2, lift + 1.0, 0.2)
        if k == 3:
            cell.add(gdstk.Label("TAP", (snap(ox + 1.8), snap(lift + 1.0)), layer=71, texttype=5))
            box(cell, (71, 16), ox + 1.7, lift + 0.9, ox + 1.9, lift + 1.1)
            continue
        mim(cell, ox + 0.6, lift)
        wires.append((ox + 1.6, lift - 0.39))
    y += 5.0

    # driver and power-down logic, NMOS
    entries = driver_n() + [("at", HOLD), "~" + r("XENN"), r("XHE"), "~" + r("XHA"), "~" + r("XHB"), "~" + r("XHC")]
    y, *_ = row(cell, X0, y, "n", False, entries,
                [["VSS"], [drv("GMSW"), r("HOLD")], [drv("NDIODE"), r("ENB")], [r("VCP")], [drv("SOURCE")],
                 [drv("GM")]],
                [["EN"], [drv("NDIODE"), "TAIL"], ["VCTRL", r("ENB")]])

    # driver, power-down logic and dummies, PMOS
    entries = driver_p() + [("at", HOLD), "~" + r("XENP"), r("XHU"), ("at", DUMMY)] + dummy_p(1)
    entries += [("at", DUMMY + SPREAD)] + dummy_p(2)
    y, _, _, p_gates = row(cell, X0, y, "p", True, entries,
                           [["VDD"], [drv("MIRROR"), r("HOLD"), d1("BIAS"), d2("BIAS")],
                            [r("VCN"), r("ENB"), d1("STAGE1"), d2("STAGE1")], [drv("NDIODE"), d1("STAGE2"), d2("STAGE2")],
                            [drv("GM")]],
                           [[r("ENB")], [drv("GM"), d1("GATE"), d2("GATE")], ["EN"], [d1("STAGE1"), d2("STAGE1")]])
    for k, (x, tab) in enumerate(wires):
        target = X0 + DUMMY + k * SPREAD + 5.0
        cut(cell, VIA2, x, tab, 0.2)
        box(cell, MET2, x - 0.2, tab - 0.15, target + 0.25, tab + 0.15)
        cut(cell, VIA2, target, tab, 0.2)
        box(cell, MET3, target - SPINE / 2, tab - 0.2, target + SPINE / 2, p_gates[(d1, d2)[k]("GATE")])

    # trickle and dummies, NMOS
    entries = trickle() + [("at", DUMMY)] + dummy_n(1) + [("at", DUMMY + SPREAD)] + dummy_n(2)
    y, *_ = row(cell, X0, y, "n", True, entries,
                [["VSS"], [d1("STAGE1"), d2("STAGE1"), drv("GM")], [d1("BIAS"), d2("BIAS")],
                 [d1("STAGE2"), d2("STAGE2")], [d1("FOOT2"), d2("FOOT2")]],
                [["EN"], [d1("GATE"), d2("GATE")], [d1("STAGE1"), d2("STAGE1")]])

    # resistor row, its channel below
    slots = [["VSS", d1("GATE"), d2("GATE")], ["VDD", d1("BIAS"), d2("BIAS")], [r("VCN")], [r("VCP")],
             [drv("SOURCE")], [drv("GMSW")]]
    _, depth = channel(cell, slots, 0, 1)
    places, _ = channel(cell, slots, y + depth, -1)
    chains = [9.5, (drv("XRS"), [9.5] * 4, False), (drv("XRN"), [16.7] * 10, False),
              (drv("XRP"), [16.7] * 10, False), 16.7]
    resistors(cell, X0 + 1.0, y + depth + 0.6, chains, places, {})
    for k in (1, 2):
        lengths = [(1, [2.0], False), (2, [4.0], True), (3, [8.0], False), (4, [16.0], True),
                   (5, [16.0, 16.0], False), (6, [16.0, 16.0], False)]
        chains = [(r(f"XD{k}.XR{n}"), strips, flipped) for n, strips, flipped in lengths]
        resistors(cell, X0 + DUMMY + (k - 1) * SPREAD, y + depth + 2.5, chains, places, {}, high=True)
    y += depth + 2.5 + 18.5

    # VBC reaches no device of the core
    box(cell, MET2, 0.2, y + 0.2, 1.2, y + 0.5)
    label(cell, MET2, "VBC", 0.7, y + 0.35)

    # spines
    spines = {"VSS": [0.5], "VDD": [1.7], "EN": [2.7], r("VCN"): [3.4], r("VCP"): [4.1],
              drv("NDIODE"): [X0 + 3.0], drv("GM"): [X0 + 5.5], drv("SOURCE"): [X0 + 7.9],
              drv("GMSW"): [X0 + 1.4], r("ENB"): [X0 + HOLD + 0.5], r("HOLD"): [X0 + HOLD + 1.5],
              "TAIL": [X0 + HOLD + 3.5] + [(stages + (k - 1) * CELL_PITCH + 5.8, bank_tail, block_tail)
                                           for k in (1, 2, 3)]}
    for k, net in ((1, d1), (2, d2)):
        base = X0 + DUMMY + (k - 1) * SPREAD
        for offset, name in ((2.0, "BIAS"), (3.0, "STAGE1"), (4.0, "STAGE2"), (5.0, "GATE")):
            spines[net(name)] = [base + offset]
    return lib, cell, spines


if __name__ == "__main__":
    library, top, spines = draw()
    finish(top, spines, ["VDD", "VSS", "EN", "VCTRL", "VBN", "BAND0", "BAND1", "BAND2"])
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    library.write_gds(out / "vco_core.gds")
