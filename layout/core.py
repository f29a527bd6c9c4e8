"""Draws boaquell_core (pass device, buffer and PSR enhancer) into build/gds/boaquell_core.gds."""

import os
import sys

import klayout.db as db

# Device sizes in um, as in design/core.spice and its children. Finger counts divide w.
SIZES = {
    # pass device and buffer
    "pass": dict(w=1750, l=0.4, nf=70),
    "pull": dict(w=36, l=4, nf=8),
    "follow": dict(w=90, l=0.5, nf=12),
    "switch": dict(w=4, l=0.15, nf=1),
    "park": dict(w=2, l=0.5, nf=1),

    # enhancer
    "tail": dict(w=24, l=4, nf=2),
    "hp": dict(w=50, l=8, nf=2),
    "ref": dict(w=55, l=8, nf=2),
    "rin": dict(w=0.35, l=13),
    "degen": dict(w=0.35, l=5),
    "cin": dict(w=50, l=50),
}
SLICES = 4

# Estimated electromigration limits for SKY130 aluminium, since the PDK gives none:
# 0.65 mA/um on met1 and met2, 1.5 mA/um on met3 and met4.
LOAD_MA = 20
MA_PER_UM = {"met2": 0.65, "met3": 1.5}

# Magic's LU.3 wants every p-diffusion within 15 um of a well tie.
TIE_REACH = 15000

# geometry from here on is in nm, the database unit
ROW_A = -2500     # top of the pull-ups, under the pass array's lower well tie
VG_LINE = ROW_A - 470

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}

# cuts: size and space
CUTS = {
    "licon": (170, 170), "mcon": (170, 190), "via": (150, 170), "via2": (200, 200), "via3": (200, 200),
}
SD = 290          # source or drain strip between gates
STRIP_M1 = 400    # met1 on a strip, wide enough for two fingers' current


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.Text(text, db.Trans(x, y)))
        self.rect(layer, x - 100, y - 100, x + 100, y + 100)

    def cuts(self, layer, x1, y1, x2, y2):
        """Fills a box with a centred array of cuts; the box is where cuts may lie."""
        size, space = CUTS[layer]
        pitch = size + space
        columns = max(1, (x2 - x1 + space) // pitch)
        rows = max(1, (y2 - y1 + space) // pitch)
        left = (x1 + x2 - (columns * pitch - space)) // 2 // 5 * 5
        bottom = (y1 + y2 - (rows * pitch - space)) // 2 // 5 * 5
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def strip_contacts(self, x, y1, y2, m1_width=STRIP_M1):
        """li and met1 along a contacted strip centred on x, from y1 to y2."""
        self.cuts("licon", x - 85, y1 + 80, x + 85, y2 - 80)
        self.rect("li", x - 85, y1, x + 85, y2)
        self.cuts("mcon", x - 85, y1 + 60, x + 85, y2 - 60)
        self.rect("met1", x - m1_width // 2, y1, x + m1_width // 2, y2)

    def mos(self, x0, y0, w, l, nf, kind="p", lvt=False, bars=None, m1_width=STRIP_M1):
        """A fingered MOSFET with its diffusion's lower left at (x0, y0), gates joined below by bars of poly.

        bars lists the fingers that each bar joins (one bar for all by default). Returns the strips'
        centres, the diffusion's y range and each bar's met1 box."""
        finger, gate_l = nm(w) // nf, nm(l)
        pitch = gate_l + SD
        m1_width = min(m1_width, pitch - 180)
        width = nf * gate_l + (nf + 1) * SD
        y1, y2 = y0, y0 + finger
        self.rect("diff", x0, y1, x0 + width, y2)
        self.rect("psdm" if kind == "p" else "nsdm", x0 - 125, y1 - 125, x0 + width + 125, y2 + 125)
        strips = [x0 + SD // 2 + n * pitch for n in range(nf + 1)]
        for x in strips:
            self.strip_contacts(x, y1, y2, m1_width)
        gates = [x0 + SD + n * pitch for n in range(nf)]
        if lvt:
            self.rect("lvtn", gates[0] - 180, y1 - 180, gates[-1] + gate_l + 180, y2 + 180)

        # gate bars below, poly contacts 0.235 um from the diffusion
        for x in gates:
            self.rect("poly", x, y1 - 485, x + gate_l, y2 + 130)
        boxes = []
        for group in bars or [range(nf)]:
            bar_x1, bar_x2 = gates[group[0]], gates[group[-1]] + gate_l
            middle = (bar_x1 + bar_x2) // 2
            bar_x1, bar_x2 = min(bar_x1, middle - 165), max(bar_x2, middle + 165)
            self.rect("poly", bar_x1, y1 - 485, bar_x2, y1 - 155)
            self.cuts("licon", bar_x1 + 80, y1 - 405, bar_x2 - 80, y1 - 235)
            self.rect("li", bar_x1, y1 - 405, bar_x2, y1 - 235)
            self.cuts("mcon", bar_x1 + 60, y1 - 405, bar_x2 - 60, y1 - 235)
            bar = (min(bar_x1, middle - 200), y1 - 465, max(bar_x2, middle + 200), y1 - 175)
            self.rect("met1", *bar)
            boxes.append(bar)

        # one npc over every bar, since npc gaps under 0.27 um are illegal
        self.rect("npc", boxes[0][0], y1 - 505, boxes[-1][2], y1 - 135)
        return strips, (y1, y2), boxes

    def tap(self, x1, y1, x2, y2, kind="n"):
        """A well or substrate tie with li and met1 over it."""
        self.rect("tap", x1, y1, x2, y2)
        self.rect("nsdm" if kind == "n" else "psdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        self.cuts("licon", x1 + 120, y1 + 120, x2 - 120, y2 - 120)
        self.rect("li", x1 + 40, y1 + 40, x2 - 40, y2 - 40)
        self.cuts("mcon", x1 + 120, y1 + 120, x2 - 120, y2 - 120)
        self.rect("met1", x1 + 40, y1 + 40, x2 - 40, y2 - 40)

    def resistor(self, x, y, w, l, horizontal=False):
        """A res_high_po body centred on (x, y), vertical unless horizontal; returns its two met1 heads,
        the lower or left one first."""
        def rect(layer, across1, along1, across2, along2):
            if horizontal:
                self.rect(layer, x + along1, y + across1, x + along2, y + across2)
            else:
                self.rect(layer, x + across1, y + along1, x + across2, y + along2)

        def cuts(layer, across1, along1, across2, along2):
            if horizontal:
                self.cuts(layer, x + along1, y + across1, x + along2, y + across2)
            else:
                self.cuts(layer, x + across1, y + along1, x + across2, y + along2)

        half, body = nm(w) // 2, nm(l) // 2
        rect("poly", -half, -body - 2080, half, body + 2080)
        rect("polyres", -half, -body, half, body)
        rect("npc", -half - 95, -body - 2175, half + 95, body + 2175)
        rect("rpm", -635, -body - 2280, 635, body + 2280)
        rect("psdm", -635, -body - 2280, 635, body + 2280)
        heads = []
        for sign in (-1, 1):
            inner, outer = sign * body, sign * (body + 2000)
            rect("licon", -95, min(inner, outer), 95, max(inner, outer))
            rect("li", -half, min(inner - sign * 80, outer + sign * 80), half, max(inner - sign * 80, outer + sign * 80))
            cuts("mcon", -85, min(inner, outer) + 10, 85, max(inner, outer) - 10)
            along1, along2 = min(inner - sign * 55, outer + sign * 55), max(inner - sign * 55, outer + sign * 55)
            rect("met1", -140, along1, 140, along2)
            heads.append((x + along1, y - 140, x + along2, y + 140) if horizontal
                         else (x - 140, y + along1, x + 140, y + along2))
        return heads

    def mim(self, x0, y0, w, l):
        """cap_mim_m3_1 with its lower left at (x0, y0); the top plate is met4, the bottom met3."""
        width, length = nm(w), nm(l)
        self.rect("capm", x0, y0, x0 + width, y0 + length)
        self.rect("met3", x0 - 200, y0 - 200, x0 + width + 200, y0 + length + 200)
        self.rect("met4", x0 + 195, y0 + 195, x0 + width - 195, y0 + length - 195)
        size, pitch = 200, 2000
        for column in range(int((width - 600) // pitch) + 1):
            for row in range(int((length - 600) // pitch) + 1):
                x, y = x0 + 300 + column * pitch, y0 + 300 + row * pitch
                self.rect("via3", x, y, x + size, y + size)


def main():
    drawing = Drawing("boaquell_core")
    os.makedirs("build/gds", exist_ok=True)
    build(drawing)
    drawing.cell.flatten(True)
    drawing.layout.write("build/gds/boaquell_core.gds")
    box = drawing.cell.bbox()
    print(f"boaquell_core {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2")


def hline(drawing, layer, x1, x2, y, height):
    drawing.rect(layer, x1, y - height // 2, x2, y + height // 2)


def via1(drawing, x, y, width=320):
    """One via from met1 to met2 centred on (x, y), with a met2 pad."""
    drawing.rect("via", x - 75, y - 75, x + 75, y + 75)
    drawing.rect("met2", x - width // 2, y - 160, x + width // 2, y + 160)


def via2(drawing, x, y):
    """One via from met2 to met3 centred on (x, y), with pads on both."""
    drawing.rect("via2", x - 100, y - 100, x + 100, y + 100)
    drawing.rect("met2", x - 185, y - 150, x + 185, y + 150)
    drawing.rect("met3", x - 200, y - 200, x + 200, y + 200)


def vline(drawing, x, y1, y2, width=400):
    drawing.rect("met3", x - width // 2, min(y1, y2) - width // 2, x + width // 2, max(y1, y2) + width // 2)


def levels():
    """Heights of the buffer rows and the buses under the pass array, from the device sizes."""
    pull, park, follow, switch = (SIZES[key] for key in ("pull", "park", "follow", "switch"))
    level = {}
    level["vin_well"] = ROW_A - max(nm(pull["w"]) // pull["nf"], nm(park["w"]) // park["nf"]) - 200
    level["follow_well"] = level["vin_well"] - 1400
    level["follow_tie"] = level["follow_well"] - 180 - 410
    level["follow_top"] = level["follow_tie"] - 450
    lowest = level["follow_top"] - max(nm(follow["w"]) // follow["nf"], nm(switch["w"]) // switch["nf"]) - 465
    for n, name in enumerate(("VB", "PB", "ON1", "ON2", "VSS")):
        level[name] = lowest - 1500 - n * 1000
    return level


def build(drawing, slices=SLICES, enhancer=True):
    pass_size = SIZES["pass"]
    nf = pass_size["nf"]
    assert nf % 2 == 0, "each pass slice starts and ends on a source strip"
    finger = nm(pass_size["w"]) // nf
    assert finger // 2 + 900 < TIE_REACH, "pass fingers too wide for ties above and below"
    fingers = slices * nf + 2
    level = levels()

    # pass array, one dummy at each end with every terminal on VIN
    groups = [[0]] + [list(range(1 + s * nf, 1 + (s + 1) * nf)) for s in range(slices)] + [[fingers - 1]]
    strips, (y1, y2), bars = drawing.mos(0, 0, finger * fingers / 1000, pass_size["l"], fingers, lvt=True,
                                          bars=groups)
    right = strips[-1] + SD // 2
    drawing.rect("lvtn", 0, y1 - 180, right, y2 + 180)
    for end, bar in ((strips[0], bars[0]), (strips[-1], bars[-1])):
        drawing.rect("met1", end - STRIP_M1 // 2, -1270, end + STRIP_M1 // 2, y1)

    # VIN and VOUT: met2 and met3 plates over the lower and upper halves of the array
    middle = (y1 + y2) // 10 * 5
    vin_plate = (0, y1 + 300, right, middle - 300)
    vout_plate = (0, middle + 300, right, y2 - 300)
    sources = [x for n, x in enumerate(strips) if n in (0, len(strips) - 1) or n % 2 == 1]
    for x in strips:
        plate = vin_plate if x in sources else vout_plate
        drawing.cuts("via", x - 75, plate[1] + 85, x + 75, plate[3] - 85)
    for plate in (vin_plate, vout_plate):
        drawing.rect("met2", *plate)
        drawing.rect("met3", *plate)
        sparse_cuts(drawing, "via2", plate, 1000)
    assert (vin_plate[3] - vin_plate[1]) / 1000 * sum(MA_PER_UM.values()) >= LOAD_MA, "plates too narrow"
    drawing.label("met3", "VIN", 2000, (vin_plate[1] + vin_plate[3]) // 2)
    drawing.label("met3", "VOUT", 2000, (vout_plate[1] + vout_plate[3]) // 2)

    # well ties above and below the array, reached by the source strips
    top_tie = y2 + 425
    drawing.tap(0, top_tie, right, top_tie + 410, "n")
    for x in sources:
        drawing.rect("met1", x - STRIP_M1 // 2, y2, x + STRIP_M1 // 2, top_tie + 370)

    # buffer slices under their pass slices, VG labelled on each gate bar for probing
    for s in range(slices):
        bar = bars[1 + s]
        park_right = buffer_slice(drawing, s, strips[1 + s * nf] - SD // 2, bar, level)
        drawing.cell.shapes(drawing.index["met1.label"]).insert(
            db.Text(f"VG{s + 1}", db.Trans((bar[0] + bar[2]) // 2, (bar[1] + bar[3]) // 2)))
    pb_end = right
    if enhancer:
        pb_end = draw_enhancer(drawing, park_right, right, top_tie + 410, level)

    # VIN well, its lower tie and the buses
    drawing.rect("nwell", -180, level["vin_well"], right + 180, top_tie + 590)
    drawing.tap(0, -1310, right, -900, "n")
    for name in ("VB", "PB", "ON1", "ON2", "VSS"):
        hline(drawing, "met2", 0, pb_end if name == "PB" else right, level[name], 500)
        drawing.label("met2", name, 500, level[name])
    drawing.label("met2", "VG1", 500, VG_LINE)


def centre(box):
    return (box[0] + box[2]) // 20 * 10, (box[1] + box[3]) // 20 * 10


def sparse_cuts(drawing, layer, box, pitch):
    size = CUTS[layer][0]
    x1, y1, x2, y2 = box
    for x in range(x1 + 100, x2 - 100 - size + 1, pitch):
        for y in range(y1 + 100, y2 - 100 - size + 1, pitch):
            drawing.rect(layer, x, y, x + size, y + size)


def buffer_slice(drawing, index, sx, pass_bar, level):
    """Pull-up, park, follower and switch of one slice, under its pass slice starting at sx."""
    pull, park, follow, switch = (SIZES[key] for key in ("pull", "park", "follow", "switch"))

    # pull-up and park in the VIN well, sources up to the array's lower well tie
    strips, _, (pull_bar,) = drawing.mos(sx + 1000, ROW_A - nm(pull["w"]) // pull["nf"], pull["w"], pull["l"],
                                         pull["nf"], lvt=True)
    park_x = strips[-1] + SD // 2 + 1000
    park_strips, _, (park_bar,) = drawing.mos(park_x, ROW_A - nm(park["w"]) // park["nf"], park["w"], park["l"],
                                              park["nf"])
    for x in strips[1::2] + park_strips[1:]:
        via1(drawing, x, VG_LINE)
    for x in strips[::2] + park_strips[:1]:
        drawing.rect("met1", x - STRIP_M1 // 2, ROW_A, x + STRIP_M1 // 2, -1270)
    # slice 1's line runs on to the left edge as the VG1 pin
    hline(drawing, "met2", 0 if index == 0 else strips[0], park_strips[-1], VG_LINE, 260)

    # follower in its own well on VG, with its tie reached by the source strips
    follow_finger = nm(follow["w"]) // follow["nf"]
    tie, follow_top = level["follow_tie"], level["follow_top"]
    f_strips, _, (f_bar,) = drawing.mos(sx + 1000, follow_top - follow_finger, follow["w"], follow["l"],
                                        follow["nf"], lvt=True)
    f_right = f_strips[-1] + SD // 2
    drawing.tap(sx + 1000, tie, f_right, tie + 410, "n")
    drawing.rect("nwell", sx + 820, follow_top - follow_finger - 180, f_right + 180, level["follow_well"])
    for x in f_strips[::2]:
        drawing.rect("met1", x - STRIP_M1 // 2, follow_top, x + STRIP_M1 // 2, tie + 370)
    fd_line = follow_top - follow_finger + 400
    for x in f_strips[1::2]:
        via1(drawing, x, fd_line)

    # switch and substrate tie beside the follower, 0.34 um clear of its well
    n_x = f_right + 180 + 340 + 200
    n_strips, _, (n_bar,) = drawing.mos(n_x, follow_top - nm(switch["w"]), switch["w"], switch["l"], switch["nf"],
                                        kind="n")
    ptap_x = n_strips[-1] + 700
    drawing.tap(ptap_x, follow_top - nm(switch["w"]), ptap_x + 410, follow_top, "p")
    drawing.rect("met1", n_strips[-1] - 130, follow_top, ptap_x + 370, follow_top + 400)
    drawing.rect("met1", ptap_x + 40, follow_top - 40, ptap_x + 370, follow_top + 400)
    fd_stub = follow_top - nm(switch["w"]) // 2
    via1(drawing, n_strips[0], fd_stub)
    assert park_strips[-1] + 1000 < sx + nm(SIZES["pass"]["l"] + 0.29) * SIZES["pass"]["nf"], "slice too narrow"

    # met3 links
    vg_x, fd_x, vb_x = sx + 2000, f_right + 260, centre(f_bar)[0]
    on_x, vss_x, pb_x = centre(n_bar)[0], ptap_x + 800, centre(pull_bar)[0]
    bar_y, park_gate, vss_y = centre(pass_bar)[1], centre(park_bar), follow_top - 1000
    links = [
        (vg_x, [bar_y, VG_LINE, tie + 205]),
        (fd_x, [fd_line, fd_stub]),
        (vb_x, [centre(f_bar)[1], level["VB"]]),
        (on_x, [park_gate[1], centre(n_bar)[1], level["ON1" if index == 0 else "ON2"]]),
        (vss_x, [vss_y, level["VSS"]]),
        (pb_x, [centre(pull_bar)[1], level["PB"]]),
    ]
    for x, stops in links:
        vline(drawing, x, min(stops), max(stops))
        for y in stops:
            via2(drawing, x, y)

    # met2 stubs from the links to the devices
    via1(drawing, vg_x, bar_y)
    via1(drawing, vg_x, tie + 205)
    hline(drawing, "met2", f_strips[1], fd_x, fd_line, 260)
    hline(drawing, "met2", fd_x, n_strips[0], fd_stub, 260)
    via1(drawing, *centre(f_bar))
    hline(drawing, "met2", on_x, park_gate[0], park_gate[1], 260)
    via1(drawing, *park_gate)
    via1(drawing, *centre(n_bar))
    via1(drawing, ptap_x + 205, vss_y)
    hline(drawing, "met2", ptap_x + 205, vss_x, vss_y, 260)
    via1(drawing, *centre(pull_bar))
    return park_strips[-1] + SD // 2


def draw_enhancer(drawing, park_right, right, top, level):
    """Tail beside the last slice's park, then the pair, its resistors and Cin right of the array.

    The pair's upper well tie ends at top. Returns the right end that the PB bus must reach."""
    t_drain, pb_end = tail_device(drawing, park_right + 1000, right, level)
    pair = enhancer_pair(drawing, right + 1130, top)
    enhancer_passives(drawing, pair, level, t_drain)
    return pb_end


def tail_device(drawing, x0, right, level):
    """The tail in the VIN well from x0, sources up to the array's lower tie.

    Returns its drain's met2 point and the right end that the PB bus must reach."""
    tail = SIZES["tail"]
    finger = nm(tail["w"]) // tail["nf"]
    strips, (y1, _), (bar,) = drawing.mos(x0, ROW_A - finger, tail["w"], tail["l"], tail["nf"], lvt=True)
    assert strips[-1] + SD // 2 < right, "tail wider than the space beside the park"
    assert ROW_A - finger + TIE_REACH > -900, "tail too deep for the VIN well tie"
    drawing.rect("nwell", x0 - 180, y1 - 180, right + 180, level["vin_well"])
    for x in strips[::2]:
        drawing.rect("met1", x - STRIP_M1 // 2, ROW_A, x + STRIP_M1 // 2, -1270)

    # gate down to the PB bus
    gate = centre(bar)
    pb_x = gate[0] + 2000
    via1(drawing, *gate)
    hline(drawing, "met2", gate[0], pb_x, gate[1], 320)
    vline(drawing, pb_x, gate[1], level["PB"])
    for y in (gate[1], level["PB"]):
        via2(drawing, pb_x, y)

    drain = (strips[1], ROW_A - finger // 2)
    via1(drawing, *drain)
    return drain, pb_x + 500


def enhancer_pair(drawing, x0, top):
    """The degenerated pair from x0 in its own well, its upper well tie ending at top.

    Returns what the passives and links need: the met2 lines on the strips, the upper tie's link
    point, the VHP and VREF_PSR points, the rightmost drain and the right dummy's gate edge."""
    hp, ref = SIZES["hp"], SIZES["ref"]
    assert hp["nf"] == ref["nf"] and hp["l"] == ref["l"], "pair halves must interleave finger for finger"

    # D A..A | B..B | A..A D in three islands, A the VHP side
    # The halves differ in width, so each island takes its own finger and their bottoms line up.
    half = hp["nf"] // 2
    hp_finger, ref_finger = nm(hp["w"]) // hp["nf"], nm(ref["w"]) // ref["nf"]
    pair_finger = max(hp_finger, ref_finger)
    yp = top - 410 - 500 - pair_finger
    islands = [(1 + half, hp_finger, [[0], list(range(1, 1 + half))]), (ref["nf"], ref_finger, None),
               (1 + half, hp_finger, [list(range(half)), [half]])]
    x, found = x0 + 500, []
    for count, finger, bars in islands:
        found.append(drawing.mos(x, yp, finger * count / 1000, hp["l"], count, lvt=True, bars=bars))
        x += count * (nm(hp["l"]) + SD) + SD + 400
    pair_right = x - 400
    drawing.rect("psdm", x0 + 375, yp - 125, pair_right + 125, yp + pair_finger + 125)
    (s1, _, b1), (s2, _, (b_bar,)), (s3, _, b3) = found

    # strips to their met2 lines
    # The third island mirrors the first, so both dummies short onto es_hp.
    hp_side = ["es_hp"] + ["es_hp" if k % 2 == 0 else "PD" for k in range(half + 1)]
    nets = {
        "es_hp": [x for x, net in zip(s1 + s3, hp_side + hp_side[::-1]) if net == "es_hp"],
        "PD": [x for x, net in zip(s1 + s3, hp_side + hp_side[::-1]) if net == "PD"],
        "es_ref": s2[0::2],
        "INJ_L": s2[1::2],
    }
    lines = {}
    for n, (net, xs) in enumerate(nets.items()):
        lines[net] = yp + 900 + n * 1300
        hline(drawing, "met2", x0 + 500, max(xs) + 200, lines[net], 320)
        for strip in sorted(set(xs)):
            via1(drawing, strip, lines[net])
    assert lines["INJ_L"] + 500 < yp + min(hp_finger, ref_finger), "pair fingers too short for four lines"
    drawing.label("met2", "PD", x0 + 1000, lines["PD"])
    drawing.label("met2", "INJ_L", x0 + 1000, lines["INJ_L"])
    for end, bar in ((s1[0], b1[0]), (s3[-1], b3[-1])):
        drawing.rect("met1", end - STRIP_M1 // 2, bar[1], end + STRIP_M1 // 2, yp)

    # well ties above and below, the lower one split where the VREF_PSR riser passes
    b_x = centre(b_bar)[0]
    tie = yp + pair_finger + 500
    drawing.tap(x0 + 500, tie, pair_right, tie + 410, "n")
    low_tie = yp - 1700
    drawing.tap(x0 + 500, low_tie, b_x - 700, low_tie + 410, "n")
    drawing.tap(b_x + 700, low_tie, pair_right, low_tie + 410, "n")
    assert (tie - low_tie - 410) // 2 < TIE_REACH, "pair fingers too long for ties above and below"
    drawing.rect("nwell", x0 + 320, low_tie - 180, pair_right + 180, tie + 590)

    # VHP over the A bars
    a_left, a_right = centre(b1[1]), centre(b3[0])
    hline(drawing, "met2", a_left[0], a_right[0], a_left[1], 320)
    via1(drawing, *a_left)
    via1(drawing, *a_right)

    # VREF_PSR down from the B bar, under the lower tie
    vref_y = low_tie - 900
    drawing.rect("met1", b_x - 200, vref_y - 200, b_x + 200, b_bar[1])
    via1(drawing, b_x, vref_y)
    drawing.label("met2", "VREF_PSR", b_x, vref_y)

    return {
        "lines": lines, "upper_tie": tie + 205, "vhp": a_left, "vref": (b_x, vref_y),
        "drain_right": max(nets["PD"] + nets["INJ_L"]), "dummy_gate": s3[-2] + SD // 2,
    }


def enhancer_passives(drawing, pair, level, t_drain):
    """Degeneration resistors, Rin and Cin under and beside the pair, and the met3 links that join
    them to the pair and to the tail's drain at t_drain."""
    rin, degen, cin = (SIZES[key] for key in ("rin", "degen", "cin"))
    lines = pair["lines"]

    # columns left to right: ETAIL, es_hp and es_ref over the first A gate, the degeneration
    # resistors, VREF_PSR, Rin lying flat, VHP and Cin
    etail_x, eshp_x, esref_x = (pair["vhp"][0] + step * 2000 for step in (-1, 0, 1))
    rs_x = esref_x + 2000
    vref_x = rs_x + 1200 + 1000
    rin_x = vref_x + nm(rin["l"]) // 2 + 3300
    vhp_x = rin_x + nm(rin["l"]) // 2 + 3300

    # Cin's plate reaches over the pair's right dummy to save width, but never over an active finger.
    # Only ETAIL (the well and its ties) and es_hp (the dummy) lie under its VHP plate there, and both
    # follow VHP through the hp device.
    cin_x = max(pair["dummy_gate"] + 200, vhp_x + 1600)
    assert cin_x - 200 > pair["drain_right"] + 1500, "Cin over a drain of the pair"

    # degeneration pair side by side, their ETAIL stubs 1.14 um under the VREF_PSR line, Rin beside them
    degen_y = pair["vref"][1] - 500 - 1140 - 760 - 1000 - nm(degen["l"]) // 2
    hp_heads = drawing.resistor(rs_x, degen_y, degen["w"], degen["l"])
    ref_heads = drawing.resistor(rs_x + 1200, degen_y, degen["w"], degen["l"])
    rin_heads = drawing.resistor(rin_x, degen_y, rin["w"], rin["l"], horizontal=True)
    top_hp, top_ref = centre(hp_heads[1]), centre(ref_heads[1])
    bottom_hp, bottom_ref = centre(hp_heads[0]), centre(ref_heads[0])
    rin_left, rin_right = centre(rin_heads[0]), centre(rin_heads[1])

    links = [
        (etail_x, [pair["upper_tie"], top_hp[1] + 600, t_drain[1]]),
        (eshp_x, [lines["es_hp"], bottom_hp[1]]),
        (esref_x, [lines["es_ref"], bottom_ref[1] - 600]),
        (vref_x, [pair["vref"][1], rin_left[1]]),
        (vhp_x, [pair["vhp"][1], rin_right[1]]),
    ]
    for x, stops in links:
        vline(drawing, x, min(stops), max(stops))
        for y in stops:
            via2(drawing, x, y)

    # met2 stubs from the links to the devices
    via1(drawing, etail_x, pair["upper_tie"])
    for head in (top_hp, top_ref):
        drawing.rect("met1", head[0] - 160, head[1], head[0] + 160, top_hp[1] + 760)
        via1(drawing, head[0], top_hp[1] + 600)
    hline(drawing, "met2", etail_x, top_ref[0], top_hp[1] + 600, 320)
    hline(drawing, "met2", t_drain[0], etail_x, t_drain[1], 320)
    via1(drawing, *bottom_hp)
    hline(drawing, "met2", eshp_x, bottom_hp[0], bottom_hp[1], 320)
    drawing.rect("met1", bottom_ref[0] - 160, bottom_ref[1] - 760, bottom_ref[0] + 160, bottom_ref[1])
    via1(drawing, bottom_ref[0], bottom_ref[1] - 600)
    hline(drawing, "met2", esref_x, bottom_ref[0], bottom_ref[1] - 600, 320)
    hline(drawing, "met2", pair["vref"][0], vref_x, pair["vref"][1], 320)
    hline(drawing, "met2", pair["vhp"][0], vhp_x, pair["vhp"][1], 320)
    via1(drawing, *rin_left)
    hline(drawing, "met2", vref_x, rin_left[0], rin_left[1], 320)
    via1(drawing, *rin_right)
    hline(drawing, "met2", rin_right[0], vhp_x, rin_right[1], 320)

    # Cin from the bus floor up, its bottom plate reached by a met3 tab
    cin_y = level["VSS"] - 50
    assert cin_y < rin_right[1] - 1000 and rin_right[1] + 1000 < cin_y + nm(cin["l"]), "Rin's tab misses Cin"
    drawing.mim(cin_x, cin_y, cin["w"], cin["l"])
    drawing.rect("met3", vhp_x, rin_right[1] - 1000, cin_x, rin_right[1] + 1000)
    drawing.label("met4", "VFF", cin_x + nm(cin["w"]) // 2, cin_y + nm(cin["l"]) // 2)


if __name__ == "__main__":
    sys.exit(main())
