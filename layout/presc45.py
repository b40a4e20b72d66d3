#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# presc45.py : drawn E-TSPC divide-by-4/5 core and swallow bit
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------- layers
LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "npc":   (95, 20),
    "met1.label": (68, 5),
}

# ---------------------------------------------------------------- rules and pitches (um)
CUT         = 0.17     # licon and mcon
VIA         = 0.15
CUT_PITCH   = 0.34
GATE_L      = 0.15
GATE_STEP   = 0.48     # gate to gate, room for the poly pads side by side
DIFF_END    = 0.135    # diffusion past the outer contact's centre
DIFF_GAP    = 0.30     # between islands of one row
PAD_TOP     = 0.22     # poly pad, measured from the diffusion edge
PAD_BOTTOM  = 0.55
TRACK_W     = 0.14
TRACK_PITCH = 0.40
TRACK_EDGE  = 0.30     # first track's centre from the diffusion edge
LAND_W      = 0.32     # via and mcon landings on a track
LAND_H      = 0.26
RAIL_W      = 0.48
TAP_H       = 0.41
TAP_GAP     = 0.30     # between a row's diffusion and its tap strip
MARGIN      = 0.40     # cell edge to the first and last island

# ---------------------------------------------------------------- devices
# Each island is (width, chain): contacts and gates alternate along x. A net
# written ~net is shared diffusion with no contact. Islands are placed in
# stages, PMOS above and NMOS below, each stage starting past the last one.
STAGES = [
    # local clock, xpk1 in two fingers
    ([(3.0, "vdd ck ckl ck vdd")],
     [(3.0, "vss ck ckl")]),

    # flip-flop a
    ([(1.5, "vdd b xa"), (2.25, "vdd xa za"), (3.0, "vdd ckl a")],
     [(1.5, "vss b ~ta ckl xa"), (2.25, "vss ckl za"), (3.0, "vss za a")]),

    # flip-flop b
    ([(2.25, "b ckl vdd xb zb"), (1.5, "vdd c xb na vdd")],
     [(3.0, "b zb vss"), (2.25, "zb ckl vss c ~tb na ~gb ckl xb")]),

    # flip-flop c
    ([(2.25, "c ckl vdd xc zc"), (1.5, "vdd mc xc a vdd")],
     [(3.0, "c zc vss"), (2.25, "zc ckl vss mc ~tc a ~gc ckl xc")]),

    # q4 buffer
    ([(1.5, "na a vdd"), (0.84, "vdd na nq"), (2.0, "vdd nq q4")],
     [(0.75, "vss a na"), (0.42, "vss na nq"), (1.0, "vss nq q4")]),

    # swallow bit
    ([(0.84, "s0b ys vdd q4 ys"), (0.84, "xs q4 ps mc vdd s0b ps"), (0.84, "vdd s0b s0")],
     [(0.84, "s0b ys ~ks q4 vss q4 ~hs xs ys"), (0.42, "xs mc ~gs s0b vss s0b s0")]),
]



# ---------------------------------------------------------------- channel tracks
# Track 0 runs next to the PMOS row. Where a PMOS and an NMOS tap-off share an
# x, the PMOS net sits on the higher track. Keep a off the tracks next to ckl
# and na: its coupling to nets that switch against it cost more speed than its
# length did.
TRACKS = {
    "ck":  0, "na":  0, "ps":  0, "s0":  0, "xa":  0,
    "b":   1, "nq":  1, "s0b": 1, "xb":  1, "xc":  1,
    "c":   2, "q4":  2, "za":  2,
    "ckl": 3, "xs":  3,
    "mc":  4, "zb":  4, "zc":  4,
    "a":   5, "ys":  5,
}

PORTS_LEFT  = ["ck"]
PORTS_RIGHT = ["mc", "q4", "s0"]
RAILS = {"p": "vdd", "n": "vss"}


# ---------------------------------------------------------------- drawing helpers
class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, x, y))


def cut_rows(y_near, y_far):
    """Contact centres from the channel side outwards, 0.06 inside the diffusion."""
    step = CUT_PITCH if y_far > y_near else -CUT_PITCH
    first = y_near + (0.06 + CUT / 2) * (1 if step > 0 else -1)
    count = max(1, int((abs(y_far - y_near) - 0.12 + CUT_PITCH - CUT) / CUT_PITCH + 1e-6))
    return [first + k * step for k in range(count)]


# ---------------------------------------------------------------- placement
def parse(chain):
    items = chain.split()
    terminals = items[0::2]
    gates = items[1::2]
    return terminals, gates


def island_length(chain):
    terminals, _ = parse(chain)
    return (len(terminals) - 1) * GATE_STEP + 2 * DIFF_END


def place():
    """Islands with x of their first contact, row and width."""
    islands = []
    x = MARGIN
    for prows in STAGES:
        ends = []
        for row, group in zip("pn", prows):
            cursor = x
            for width, chain in group:
                islands.append((row, width, chain, cursor + DIFF_END))
                cursor += island_length(chain) + DIFF_GAP
            ends.append(cursor)
        x = max(ends)
    return islands, x - DIFF_GAP + MARGIN


def tap_offs(islands):
    """(row, kind, net, x) for every gate and signal contact."""
    offs = []
    for row, width, chain, x0 in islands:
        terminals, gates = parse(chain)
        for k, net in enumerate(terminals):
            if not net.startswith("~") and net != RAILS[row]:
                offs.append((row, "sd", net, round(x0 + k * GATE_STEP, 3)))
        for k, net in enumerate(gates):
            offs.append((row, "gate", net, round(x0 + (k + 0.5) * GATE_STEP, 3)))
    return offs


# ---------------------------------------------------------------- vertical plan
def frame(track_count):
    """y of the NMOS diffusion top, the PMOS diffusion bottom and the cell top."""
    n_bottom = RAIL_W / 2 + TAP_H / 2 + TAP_GAP
    n_top = n_bottom + max(w for _, group in STAGES for w, _ in group)
    channel = 2 * TRACK_EDGE + (track_count - 1) * TRACK_PITCH
    p_bottom = n_top + channel
    p_top = p_bottom + max(w for group, _ in STAGES for w, _ in group)
    tap_middle = p_top + TAP_GAP + TAP_H / 2
    return n_top, p_bottom, tap_middle + RAIL_W / 2


def track_y(net, p_bottom):
    return p_bottom - TRACK_EDGE - TRACKS[net] * TRACK_PITCH


def span(off, p_bottom, n_top):
    """Layer and y range that a tap-off takes in the channel."""
    row, kind, net, x = off
    y = track_y(net, p_bottom)
    if kind == "gate":
        layer, half = "li1", CUT / 2
        if row == "p":
            return layer, min(y - half, p_bottom - PAD_BOTTOM), max(y + half, p_bottom - PAD_TOP)
        return layer, min(y - half, n_top + PAD_TOP), max(y + half, n_top + PAD_BOTTOM)
    layer, half = "met2", LAND_H / 2
    if row == "p":
        return layer, y - half, p_bottom + 0.3
    return layer, n_top - 0.3, y + half


def clashes(offs, p_bottom, n_top):
    """Pairs of tap-offs of different nets that would touch in the channel."""
    rule = {"li1": (CUT + 0.17, 0.17), "met2": (LAND_W / 2 + 0.07 + 0.14, 0.14)}
    found = []
    for i, first in enumerate(offs):
        for second in offs[i + 1:]:
            if first[2] == second[2] or first[1] != second[1]:
                continue
            layer, a1, a2 = span(first, p_bottom, n_top)
            _, b1, b2 = span(second, p_bottom, n_top)
            apart, gap = rule[layer]
            if abs(first[3] - second[3]) < apart - 1e-6 and a1 < b2 + gap and b1 < a2 + gap:
                found.append((first, second))
    return found


def track_runs(offs, width):
    """x extent of each net's track."""
    runs = {}
    for _, _, net, x in offs:
        low, high = runs.get(net, (x, x))
        runs[net] = (min(low, x), max(high, x))
    for net in PORTS_LEFT:
        runs[net] = (0.0, runs[net][1])
    for net in PORTS_RIGHT:
        runs[net] = (runs[net][0], width)
    return runs


# ---------------------------------------------------------------- drawing
def draw_island(cell, row, width, chain, x0, p_bottom, n_top, top):
    terminals, gates = parse(chain)
    x1 = x0 + (len(terminals) - 1) * GATE_STEP
    if row == "p":
        y_near, y_far, inward = p_bottom, p_bottom + width, -1
    else:
        y_near, y_far, inward = n_top, n_top - width, 1
    cell.box("diff", x0 - DIFF_END, y_near, x1 + DIFF_END, y_far)

    # gates and their pads
    for k, net in enumerate(gates):
        x = x0 + (k + 0.5) * GATE_STEP
        y_pad = y_near + inward * (PAD_TOP + PAD_BOTTOM) / 2
        cell.box("poly", x - GATE_L / 2, y_far - inward * 0.13, x + GATE_L / 2, y_pad)
        cell.box("poly", x - 0.135, y_near + inward * PAD_TOP, x + 0.135, y_near + inward * PAD_BOTTOM)
        cell.square("licon", x, y_pad, CUT)
        cell.box("li1", x - CUT / 2, y_near + inward * PAD_TOP, x + CUT / 2, y_near + inward * PAD_BOTTOM)

    # source and drain contacts
    for k, net in enumerate(terminals):
        if net.startswith("~"):
            continue
        x = x0 + k * GATE_STEP
        rows = cut_rows(y_near, y_far)
        for y in rows:
            cell.square("licon", x, y, CUT)
        low, high = sorted((rows[0] + inward * (CUT / 2 + 0.08), rows[-1] - inward * (CUT / 2 + 0.08)))
        if net == RAILS[row]:
            if row == "p":
                high = top - RAIL_W / 2 + CUT / 2
            else:
                low = RAIL_W / 2 - CUT / 2
        cell.box("li1", x - CUT / 2, low, x + CUT / 2, high)


def draw_tap_off(cell, off, p_bottom, n_top):
    row, kind, net, x = off
    _, low, high = span(off, p_bottom, n_top)
    if kind == "gate":
        cell.box("li1", x - CUT / 2, low, x + CUT / 2, high)
        return

    # contact nearest the channel carries the via stack
    y_cut = p_bottom + 0.06 + CUT / 2 if row == "p" else n_top - 0.06 - CUT / 2
    y = track_y(net, p_bottom)
    cell.square("mcon", x, y_cut, CUT)
    cell.box("met1", x - 0.13, y_cut - 0.16, x + 0.13, y_cut + 0.16)
    cell.square("via", x, y_cut, VIA)
    cell.box("met2", x - 0.13, y_cut - 0.16, x + 0.13, y_cut + 0.16)
    # a run too short for a 0.14 um notch is drawn at pad width
    wide = 0.07 if abs(y - y_cut) > 0.16 + LAND_H / 2 + 0.14 else 0.13
    cell.box("met2", x - wide, min(y, y_cut), x + wide, max(y, y_cut))


def draw_landings(cell, offs, p_bottom):
    """One cut per group of a net's tap-offs that lie closer than a cut pitch."""
    landing = {"gate": ("li1", "mcon", CUT, CUT / 2, CUT / 2, 0.36),
               "sd":   ("met2", "via", VIA, LAND_W / 2, LAND_H / 2, 0.40)}
    pads = []
    for kind, (layer, cut, size, side, half, pitch) in landing.items():
        places = sorted({(net, x) for _, k, net, x in offs if k == kind})
        groups = []
        for net, x in places:
            if groups and groups[-1][0] == net and x - groups[-1][2] < pitch:
                groups[-1][2] = x
            else:
                groups.append([net, x, x])
        for net, first, last in groups:
            y = track_y(net, p_bottom)
            cell.box(layer, first - side, y - half, last + side, y + half)
            cell.box("met1", first - LAND_W / 2, y - LAND_H / 2, last + LAND_W / 2, y + LAND_H / 2)
            cell.square(cut, (first + last) / 2, y, size)
            pads.append((net, first - LAND_W / 2, last + LAND_W / 2))

    # a mcon and a via landing of one net closer than a notch are filled across
    pads.sort()
    for (net, _, right), (other, left, _) in zip(pads, pads[1:]):
        if net == other and 0 < left - right < 0.14:
            y = track_y(net, p_bottom)
            cell.box("met1", right, y - LAND_H / 2, left, y + LAND_H / 2)


def draw_rails(cell, width, n_top, p_bottom, top):
    n_bottom = n_top - max(w for _, group in STAGES for w, _ in group)
    p_top = p_bottom + max(w for group, _ in STAGES for w, _ in group)
    for y_mid, implant, net in ((RAIL_W / 2, "psdm", "vss"), (top - RAIL_W / 2, "nsdm", "vdd")):
        cell.box("met1", 0, y_mid - RAIL_W / 2, width, y_mid + RAIL_W / 2)
        cell.box("tap", 0.1, y_mid - TAP_H / 2, width - 0.1, y_mid + TAP_H / 2)
        cell.box("li1", 0.1, y_mid - CUT / 2, width - 0.1, y_mid + CUT / 2)
        edge = y_mid + (TAP_H / 2 + TAP_GAP / 2) * (1 if net == "vss" else -1)
        outer = y_mid + (TAP_H / 2 + 0.125) * (-1 if net == "vss" else 1)
        cell.box(implant, -0.025, outer, width + 0.025, edge)
        x = 0.1 + 0.12 + CUT / 2
        while x + CUT / 2 <= width - 0.1 - 0.12 + 1e-9:
            cell.square("licon", x, y_mid, CUT)
            x += CUT_PITCH
        x = 0.1 + 0.08 + CUT / 2
        while x + CUT / 2 <= width - 0.1 - 0.08 + 1e-9:
            cell.square("mcon", x, y_mid, CUT)
            x += 0.36
        cell.label("met1.label", net, width / 2, y_mid)

    # implants and well
    cell.box("nsdm", -0.025, n_bottom - TAP_GAP / 2, width + 0.025, n_top + 0.125)
    cell.box("psdm", -0.025, p_bottom - 0.125, width + 0.025, p_top + TAP_GAP / 2)
    cell.box("nwell", -0.2, p_bottom - 0.18, width + 0.2, top + 0.2)
    cell.box("npc", 0, p_bottom - PAD_BOTTOM - 0.02, width, p_bottom - PAD_TOP + 0.02)
    cell.box("npc", 0, n_top + PAD_TOP - 0.02, width, n_top + PAD_BOTTOM + 0.02)


def draw_tracks(cell, runs, p_bottom):
    for net, (low, high) in runs.items():
        y = track_y(net, p_bottom)
        left = low if net in PORTS_LEFT else low - LAND_W / 2
        right = high if net in PORTS_RIGHT else high + LAND_W / 2
        cell.box("met1", left, y - TRACK_W / 2, right, y + TRACK_W / 2)
        if net in PORTS_LEFT:
            cell.label("met1.label", net, left + 0.1, y)
        if net in PORTS_RIGHT:
            cell.label("met1.label", net, right - 0.1, y)


# ---------------------------------------------------------------- main
def build():
    islands, width = place()
    offs = tap_offs(islands)
    n_top, p_bottom, top = frame(max(TRACKS.values()) + 1)
    problems = clashes(offs, p_bottom, n_top)
    if problems:
        for first, second in problems:
            print(f"presc45: {first[2]} and {second[2]} meet at x = {first[3]:.2f}", file=sys.stderr)
        raise SystemExit(1)

    cell = Cell("presc45")
    for row, width_um, chain, x0 in islands:
        draw_island(cell, row, width_um, chain, x0, p_bottom, n_top, top)
    for off in offs:
        draw_tap_off(cell, off, p_bottom, n_top)
    draw_landings(cell, offs, p_bottom)
    draw_tracks(cell, track_runs(offs, width), p_bottom)
    draw_rails(cell, width, n_top, p_bottom, top)
    return cell


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: presc45.py OUT.gds")
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    build().layout.write(str(out))


if __name__ == "__main__":
    main()
