"""Draws boaquell_core (pass device, buffer, PSR enhancer and canceller) into build/gds/boaquell_core.gds."""

import os
import sys

import klayout.db as db

# Device sizes in um, as in design/core.spice and its children. Finger counts divide w.
SIZES = {
    "pass": dict(w=1750, l=0.4, nf=70),
    "pull": dict(w=36, l=4, nf=8),
    "follow": dict(w=90, l=0.5, nf=12),
    "switch": dict(w=4, l=0.15, nf=1),
    "park": dict(w=2, l=0.5, nf=1),
    "tail": dict(w=24, l=4, nf=2),
    "hp": dict(w=50, l=8, nf=2),
    "ref": dict(w=55, l=8, nf=2),
    "rin": dict(w=0.35, l=13),
    "degen": dict(w=0.35, l=5),
    "cin": dict(w=20, l=20),
    "replica": dict(w=7, l=0.4, nf=1),
    "diode": dict(w=10, l=0.15, nf=1),
    "sink": dict(w=50, l=0.15, nf=2),
    "sink_fast": dict(w=600, l=0.15, nf=30),
    "fast_switch": dict(w=40, l=0.15, nf=20),
    "bias_res": dict(w=0.35, l=1080),
    "knee": dict(w=0.35, l=173),
    "knee_switch": dict(w=1, l=0.15, nf=1),
    "lag": dict(w=0.35, l=60),
    "feed": dict(w=125, l=20),
}
BIAS_ROWS = 7
KNEE_ROWS = 5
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
ROW_LINES = [-21100 - 900 * row for row in range(BIAS_ROWS)]   # canceller's resistor rows, under ON1 down
VOUT_STRAP = (23300, 25300)   # met4 from the array's VOUT plate to the sinks, above the feed capacitor

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "via4": (71, 44), "met5": (72, 20), "capm2": (97, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
    "met5.label": (72, 5),
}

# cuts: size and space
CUTS = {
    "licon": (170, 170), "mcon": (170, 190), "via": (150, 170), "via2": (200, 200), "via3": (200, 200),
    "via4": (800, 800),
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

    def mim2(self, x0, y0, w, l):
        """cap_mim_m3_2 with its lower left at (x0, y0); the top plate is met5, the bottom met4."""
        width, length = nm(w), nm(l)
        self.rect("capm2", x0, y0, x0 + width, y0 + length)
        self.rect("met4", x0 - 400, y0 - 400, x0 + width + 400, y0 + length + 400)
        self.rect("met5", x0 + 80, y0 + 80, x0 + width - 80, y0 + length - 80)
        self.cuts("via4", x0 + 600, y0 + 600, x0 + width - 600, y0 + length - 600)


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
    park_rights = []
    for s in range(slices):
        bar = bars[1 + s]
        park_right = buffer_slice(drawing, s, strips[1 + s * nf] - SD // 2, bar, level)
        park_rights.append(park_right)
        drawing.cell.shapes(drawing.index["met1.label"]).insert(
            db.Text(f"VG{s + 1}", db.Trans((bar[0] + bar[2]) // 2, (bar[1] + bar[3]) // 2)))
    bus_ends = {name: right for name in ("VB", "PB", "ON1", "ON2", "VSS")}
    pins = list(bus_ends)
    if enhancer:
        t_drain, bus_ends["PB"] = tail_device(drawing, park_right + 1000, right, level)
        cin, well_right = enhancer_block(drawing, right + 1130, top_tie + 410, level, t_drain)
        bus_ends.update(canceller(drawing, park_rights[0], right, level, vout_plate, cin, well_right))
        pins.remove("VSS")
    drawing.rect("nwell", -180, level["vin_well"], right + 180, top_tie + 590)
    drawing.tap(0, -1310, right, -900, "n")
    for name, end in bus_ends.items():
        hline(drawing, "met2", 0, end, level[name], 500)
    for name in pins:
        drawing.label("met2", name, 500, level[name])
    drawing.label("met2", "VG1", 500, VG_LINE)


def tail_device(drawing, x0, right, level):
    """The enhancer's tail in the VIN well beside the last slice's park, sources up to the array's lower tie.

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


def enhancer_block(drawing, e0, top, level, t_drain):
    """Matched pair, degeneration resistors, Rin and Cin, right of the array from x = e0.

    The pair's upper well tie ends at top, and t_drain is the tail's drain, which joins ETAIL."""
    hp, ref, rin, degen, cin = (SIZES[key] for key in ("hp", "ref", "rin", "degen", "cin"))
    assert hp["nf"] == ref["nf"] and hp["l"] == ref["l"], "pair halves must interleave finger for finger"

    # pair as D A..A | B..B | A..A D in three islands of its own well, A the VHP side
    # The halves differ in width, so each island takes its own finger and their bottoms line up.
    half = hp["nf"] // 2
    hp_finger, ref_finger = nm(hp["w"]) // hp["nf"], nm(ref["w"]) // ref["nf"]
    pair_finger = max(hp_finger, ref_finger)
    yp = top - 410 - 500 - pair_finger
    islands = [(1 + half, hp_finger, [[0], list(range(1, 1 + half))]), (ref["nf"], ref_finger, None),
               (1 + half, hp_finger, [list(range(half)), [half]])]
    x, found = e0 + 500, []
    for count, finger, bars in islands:
        found.append(drawing.mos(x, yp, finger * count / 1000, hp["l"], count, lvt=True, bars=bars))
        x += count * (nm(hp["l"]) + SD) + SD + 400
    pair_right = x - 400
    drawing.rect("psdm", e0 + 375, yp - 125, pair_right + 125, yp + pair_finger + 125)
    (s1, _, b1), (s2, _, (b_bar,)), (s3, _, b3) = found
    # the third island mirrors the first, so both dummies short onto es_hp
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
        hline(drawing, "met2", e0 + 500, max(xs) + 200, lines[net], 320)
        for strip in sorted(set(xs)):
            via1(drawing, strip, lines[net])
    assert lines["INJ_L"] + 500 < yp + min(hp_finger, ref_finger), "pair fingers too short for four lines"
    drawing.label("met2", "PD", e0 + 1000, lines["PD"])
    drawing.label("met2", "INJ_L", e0 + 1000, lines["INJ_L"])
    for end, bar in ((s1[0], b1[0]), (s3[-1], b3[-1])):
        drawing.rect("met1", end - STRIP_M1 // 2, bar[1], end + STRIP_M1 // 2, yp)

    # well ties above and below the pair, the lower one split where the VREF_PSR riser passes
    b_x = (b_bar[0] + b_bar[2]) // 2
    tie = yp + pair_finger + 500
    drawing.tap(e0 + 500, tie, pair_right, tie + 410, "n")
    low_tie = yp - 1700
    drawing.tap(e0 + 500, low_tie, b_x - 700, low_tie + 410, "n")
    drawing.tap(b_x + 700, low_tie, pair_right, low_tie + 410, "n")
    assert (tie - low_tie - 410) // 2 < TIE_REACH, "pair fingers too long for ties above and below"
    drawing.rect("nwell", e0 + 320, low_tie - 180, pair_right + 180, tie + 590)

    # met3 link columns, left to right
    etail_x, eshp_x, esref_x, rs_x = e0 + 12000, e0 + 14000, e0 + 16000, e0 + 18000
    rin_x = e0 + 30000
    vref_x, vhp_x = rin_x - 9800, rin_x + 9800

    # Cin reaches about 3 um under the pair's right dummy to save width. Only ETAIL (the lower
    # well tie) and es_hp (the dummy's gate bar) run under its VHP plate there, and both follow
    # VHP through the hp device.
    cin_x = e0 + 49000
    assert cin_x - 200 > max(nets["PD"]) + 1500, "Cin over a drain of the pair"

    # gates: VHP over the A bars, VREF_PSR below the B bar
    vhp_y = (b1[1][1] + b1[1][3]) // 2
    hline(drawing, "met2", (b1[1][0] + b1[1][2]) // 2, max(vhp_x, (b3[0][0] + b3[0][2]) // 2), vhp_y, 320)
    via1(drawing, (b1[1][0] + b1[1][2]) // 2, vhp_y)
    via1(drawing, (b3[0][0] + b3[0][2]) // 2, vhp_y)
    vref_y = yp - 2600
    drawing.rect("met1", b_x - 200, vref_y - 200, b_x + 200, b_bar[1])
    via1(drawing, b_x, vref_y)

    # degeneration pair side by side, Rin lying under them
    degen_y, rin_y = yp - 8500, yp - 17000
    hp_heads = drawing.resistor(rs_x, degen_y, degen["w"], degen["l"])
    ref_heads = drawing.resistor(rs_x + 1200, degen_y, degen["w"], degen["l"])
    rin_heads = drawing.resistor(rin_x, rin_y, rin["w"], rin["l"], horizontal=True)
    top_hp, top_ref = centre(hp_heads[1]), centre(ref_heads[1])
    bottom_hp, bottom_ref = centre(hp_heads[0]), centre(ref_heads[0])
    rin_left, rin_right = centre(rin_heads[0]), centre(rin_heads[1])
    assert top_hp[1] + 760 < vref_y - 500, "degeneration resistors under the VREF_PSR line"

    links = [
        (etail_x, [tie + 205, top_hp[1] + 600, t_drain[1]]),
        (eshp_x, [lines["es_hp"], bottom_hp[1]]),
        (esref_x, [lines["es_ref"], bottom_ref[1] - 600]),
        (vref_x, [vref_y, rin_left[1]]),
        (vhp_x, [vhp_y, rin_right[1]]),
    ]
    for x, stops in links:
        vline(drawing, x, min(stops), max(stops))
        for y in stops:
            via2(drawing, x, y)

    # met2 stubs from the links to the devices
    via1(drawing, etail_x, tie + 205)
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
    hline(drawing, "met2", b_x, vref_x, vref_y, 320)
    drawing.label("met2", "VREF_PSR", b_x, vref_y)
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
    return (cin_x, cin_y, cin_x + nm(cin["w"]), cin_y + nm(cin["l"])), pair_right + 180


def canceller(drawing, gap_x, right, level, vout_plate, cin, well_right):
    """Replica and diode beside slice 1, bias, knee and lag resistors under the buses, sinks right of
    the enhancer and the feed capacitor over the pass array. Returns the bus ends that it needs."""
    bias_x = replica_and_diode(drawing, gap_x, level)
    gate_end, fast_end, bias_head = resistor_rows(drawing, bias_x)
    knee(drawing, bias_head, level)

    # sinks right of the pair, risers beside Cin to the buses and the resistor rows
    # Risers clear Cin's capm by 1.34 um, which capm.11 asks of unrelated met3.
    riser_x = cin[2] + 1350
    vss_x, on2_x, gate_x, fast_x = riser_x + 1000, riser_x + 2550, riser_x + 3550, riser_x + 4550
    risers = {"VSS": vss_x, "ON2": on2_x, "gate": gate_x, "gate_fast": fast_x}
    stops = sinks(drawing, well_right + 1100, risers, vout_plate, right)
    gate_line = level["VSS"] - 1145

    # The VSS riser runs into the sinks' met3 band and the gate riser up to met4, so their tops have no via2.
    links = [
        (vss_x, stops["VSS"], [level["VSS"]]),
        (on2_x, stops["ON2"], [stops["ON2"], level["ON2"]]),
        (gate_x, stops["met5"] - 600, [stops["gate"], gate_line]),
        (fast_x, stops["gate_fast"], [stops["gate_fast"], fast_end[1]]),
    ]
    for x, top, vias in links:
        vline(drawing, x, top, min(vias))
        for y in vias:
            via2(drawing, x, y)

    # VSS is labelled here, where the sinks' current leaves the core
    drawing.label("met3", "VSS", vss_x, stops["VSS"])

    # resistor ends to their risers in met2 under the buses
    via1(drawing, *gate_end)
    drawing.rect("met2", gate_end[0] - 160, gate_line, gate_end[0] + 160, gate_end[1])
    hline(drawing, "met2", gate_end[0] - 160, gate_x, gate_line, 320)
    via1(drawing, *fast_end)
    hline(drawing, "met2", fast_end[0], fast_x, fast_end[1], 320)

    # feed capacitor over the slices 2 to 4 end of the array, clear of the VOUT strap above it
    feed = SIZES["feed"]
    feed_x, feed_y = right - 1000 - nm(feed["w"]), 1500
    drawing.mim2(feed_x, feed_y, feed["w"], feed["l"])
    assert feed_y + nm(feed["l"]) + 1340 <= VOUT_STRAP[0], "feed capacitor under the VOUT strap"

    # gate: the top plate runs out on met5 to the gate riser
    y = stops["met5"]
    drawing.rect("met5", right - 2000, y - 800, gate_x + 800, y + 800)
    drawing.rect("met4", gate_x - 800, y - 800, gate_x + 800, y + 800)
    drawing.cuts("via4", gate_x - 400, y - 400, gate_x + 400, y + 400)
    drawing.rect("via3", gate_x - 100, y - 700, gate_x + 100, y - 500)

    # VFF: the bottom plate drops past the array's lower tie and runs over the pair to Cin's top plate
    drawing.rect("met4", right - 2600, -5350, right - 600, feed_y)
    drawing.rect("met4", right - 2600, -5350, cin[0] + 1200, -3350)
    return {"ON2": on2_x + 200, "VSS": vss_x + 200}


def width(size):
    return size["nf"] * nm(size["l"]) + (size["nf"] + 1) * SD


def sinks(drawing, x0, risers, vout_plate, right):
    """Sinks and fast switch from x0, with substrate ties between them. Returns where the risers
    meet each net."""
    sink, fast, switch = SIZES["sink"], SIZES["sink_fast"], SIZES["fast_switch"]

    # sink at full height, fast sink above its switch
    ties = [x0]
    sink_x = x0 + 800
    ties.append(sink_x + width(sink) + 430)
    fast_x = ties[1] + 910
    ties.append(fast_x + width(fast) + 500)
    top = 24500
    s_strips, _, (s_bar,) = drawing.mos(sink_x, top - nm(sink["w"]) // sink["nf"], sink["w"], sink["l"],
                                        sink["nf"], kind="n")
    f_strips, (f_y1, _), (f_bar,) = drawing.mos(fast_x, top - nm(fast["w"]) // fast["nf"], fast["w"],
                                                 fast["l"], fast["nf"], kind="n")
    switch_x = fast_x + (width(fast) - width(switch)) // 2
    w_strips, (w_y1, w_y2), (w_bar,) = drawing.mos(switch_x, -700, switch["w"], switch["l"], switch["nf"], kind="n")
    assert w_y2 + 130 + 210 <= f_bar[1] - 20, "switch under the fast sink's gate bar"
    bottom = min(s_bar[1], w_bar[1])

    # ties, the right one split where the fast sink's gate leaves
    f_gate_y = centre(f_bar)[1]
    for x in ties[:2]:
        drawing.tap(x, -500, x + 410, top, "p")
    drawing.tap(ties[2], -700, ties[2] + 410, f_gate_y - 680, "p")
    drawing.tap(ties[2], f_gate_y + 620, ties[2] + 410, top, "p")

    # VSS: sources and ties through via stacks into a met3 band under the devices
    # The band starts 1.35 um above Cin's capm, as capm.11 asks of unrelated met3.
    vss_y = -300
    for x in s_strips[::2] + w_strips[::2] + [x + 205 for x in ties]:
        via1(drawing, x, vss_y)
        via2(drawing, x, vss_y)
    drawing.rect("met3", x0 - 100, -1800, risers["VSS"] + 1000, 150)

    # fast sink's sources to the switch's drains in met2
    drawing.rect("met2", fast_x - 100, 450, fast_x + width(fast) + 100, 13300)
    for x in f_strips[::2]:
        drawing.cuts("via", x - 75, f_y1 + 200, x + 75, 13100)
    for x in w_strips[1::2]:
        drawing.cuts("via", x - 75, 550, x + 75, w_y2 - 100)

    # VOUT: drains into met2 and met3 over the upper half, reached from the array by a met4 strap
    vout = (sink_x - 100, 13700, fast_x + width(fast) + 100, VOUT_STRAP[0] + 1000)
    for x in s_strips[1::2] + f_strips[1::2]:
        drawing.cuts("via", x - 75, vout[1] + 100, x + 75, vout[3] - 100)
    drawing.rect("met2", *vout)
    drawing.rect("met3", *vout)
    sparse_cuts(drawing, "via2", vout, 1000)
    strap_x = right - 20000
    drawing.rect("met4", strap_x, VOUT_STRAP[0], vout[2], VOUT_STRAP[1])
    drawing.cuts("via3", strap_x + 100, VOUT_STRAP[0] + 100, right - 100, vout_plate[3] - 60)
    drawing.cuts("via3", vout[0] + 100, VOUT_STRAP[0] + 100, vout[2] - 100, vout[3] - 60)

    # gates out to the risers: the sink's below the band, the fast sink's past the right tie
    s_gate = centre(s_bar)
    via1(drawing, *s_gate)
    gate_y = bottom - 700
    drawing.rect("met2", s_gate[0] - 160, gate_y, s_gate[0] + 160, s_gate[1])
    hline(drawing, "met2", s_gate[0] - 160, risers["gate"], gate_y, 260)
    w_gate = centre(w_bar)
    via1(drawing, *w_gate)
    hline(drawing, "met2", w_gate[0], risers["ON2"], w_gate[1], 320)
    fast_via = ties[2] + 710
    drawing.rect("met1", f_bar[2], f_bar[1], fast_via + 160, f_bar[3])
    via1(drawing, fast_via, f_gate_y)
    hline(drawing, "met2", fast_via, risers["gate_fast"], f_gate_y, 320)
    return {"VSS": -825, "ON2": w_gate[1], "gate": gate_y, "gate_fast": f_gate_y, "met5": 9300}


def replica_and_diode(drawing, gap_x, level):
    """Replica in the VIN well right of slice 1's park, its diode beside it under the well. Returns the
    bias line's x."""
    replica, diode = SIZES["replica"], SIZES["diode"]

    # replica in a tongue of the VIN well, since its finger is deeper than the pull-ups
    x0 = gap_x + 1500
    finger = nm(replica["w"]) // replica["nf"]
    strips, (y1, _), (bar,) = drawing.mos(x0, ROW_A - finger, replica["w"], replica["l"], replica["nf"], lvt=True)
    drawing.rect("nwell", x0 - 180, y1 - 180, x0 + width(replica) + 180, level["vin_well"])
    for x in strips[::2]:
        drawing.rect("met1", x - STRIP_M1 // 2, ROW_A, x + STRIP_M1 // 2, -1270)

    # gate up to VG1's line
    gate, gate_x = centre(bar), x0 - 600
    via1(drawing, *gate)
    hline(drawing, "met2", gate_x - 130, gate[0], gate[1], 320)
    drawing.rect("met2", gate_x - 130, gate[1], gate_x + 130, VG_LINE)
    hline(drawing, "met2", gap_x - 500, gate_x + 130, VG_LINE, 260)

    # diode clear of the tongue, low enough that its gate bar clears the resistor rows' rpm
    d_finger = nm(diode["w"]) // diode["nf"]
    d_x, d_top = x0 + width(replica) + 180 + 440, -9300
    d_strips, (d_y1, _), (d_bar,) = drawing.mos(d_x, d_top - d_finger, diode["w"], diode["l"], diode["nf"], kind="n")
    assert d_bar[1] - 20 - 200 >= ROW_LINES[0] + 635, "diode's gate bar on the resistor rows"

    # bias: replica drain to the diode's drain and gate, then down in met1 to the first row
    bias_x = d_strips[1]
    drain_y, middle = y1 + 1000, d_top - d_finger // 2
    via1(drawing, strips[1], drain_y)
    hline(drawing, "met2", strips[1], bias_x, drain_y, 320)
    vline(drawing, bias_x, drain_y, middle)
    for y in (drain_y, middle):
        via2(drawing, bias_x, y)
    via1(drawing, bias_x, middle)
    drawing.rect("met1", bias_x - 130, d_bar[1], bias_x + 130, d_y1)
    drawing.rect("met1", bias_x - 140, ROW_LINES[0] - 140, bias_x + 140, d_bar[1])

    # substrate tie beside the diode, joined to its source above and to the VSS bus
    tie_x = d_strips[-1] + SD // 2 + 500
    drawing.tap(tie_x, d_top - d_finger, tie_x + 410, d_top, "p")
    for x in d_strips[::2]:
        drawing.rect("met1", x - 130, d_top, x + 130, d_top + 700)
    drawing.rect("met1", d_strips[0] - 130, d_top + 400, tie_x + 370, d_top + 700)
    drawing.rect("met1", tie_x + 40, d_top - 200, tie_x + 370, d_top + 700)
    vss_x = tie_x + 205
    vline(drawing, vss_x, middle, level["VSS"])
    for y in (middle, level["VSS"]):
        via2(drawing, vss_x, y)
    via1(drawing, vss_x, middle)
    return bias_x


def resistor_rows(drawing, bias_x):
    """The bias resistor as rows in series under the buses, from bias_x on the top row, with the lag
    resistor at the end of the last row. Returns the gate and gate_fast heads' centres and the bias
    head's met1 box.

    LVS merges the pieces in series back into one resistor of the schematic's l."""
    res, lag = SIZES["bias_res"], SIZES["lag"]
    total = nm(res["l"])
    row_l = (total // BIAS_ROWS + 9) // 10 * 10
    last_l = total - (BIAS_ROWS - 1) * row_l
    x_start = bias_x - 1080
    heads = []
    for row, y in enumerate(ROW_LINES):
        body = row_l if row < BIAS_ROWS - 1 else last_l
        heads.append(drawing.resistor(x_start + body // 2 + 2080, y, res["w"], body / 1000, horizontal=True))

    # rows joined at alternate ends, so the chain snakes down
    for row in range(BIAS_ROWS - 1):
        upper, lower = heads[row][1 - row % 2], heads[row + 1][1 - row % 2]
        drawing.rect("met1", upper[0], lower[1], upper[2], upper[3])

    # lag resistor on the last row, 0.6 um past the bias resistor's end
    last = heads[-1][1]
    lag_x = last[2] + 25 + 600
    lag_heads = drawing.resistor(lag_x + nm(lag["l"]) // 2 + 2080, ROW_LINES[-1], lag["w"], lag["l"], horizontal=True)
    drawing.rect("met1", last[0], last[1], lag_heads[0][2], last[3])
    for layer in ("rpm", "psdm"):
        drawing.rect(layer, lag_x - 600, ROW_LINES[-1] - 635, lag_x, ROW_LINES[-1] + 635)
    return centre(last), centre(lag_heads[1]), heads[0][0]


def knee(drawing, bias_head, level):
    """The knee resistor in rows left of the bias resistor, from its bias head, and the knee switch in
    the corner that the knee's short last row leaves free."""
    res, switch = SIZES["knee"], SIZES["knee_switch"]
    assert KNEE_ROWS % 2 == 1, "the knee must end on the left, beside its switch"
    # The last row is 2 um shorter than the others, so the switch fits in the corner beside it.
    total = nm(res["l"])
    row_l = (total + 2000) // KNEE_ROWS // 10 * 10
    last_l = total - (KNEE_ROWS - 1) * row_l

    # rows ending 0.6 um before the bias head, snaking down from it
    end = bias_head[0] - 25 - 600
    heads = []
    for row in range(KNEE_ROWS):
        body = row_l if row < KNEE_ROWS - 1 else last_l
        heads.append(drawing.resistor(end - 2080 - body // 2, ROW_LINES[row], res["w"], body / 1000,
                                      horizontal=True))
    assert heads[0][0][0] - 25 - 200 >= 0, "knee rows past the core's left edge"
    drawing.rect("met1", heads[0][1][0], heads[0][1][1], bias_head[2], heads[0][1][3])
    for row in range(KNEE_ROWS - 1):
        upper, lower = heads[row][row % 2], heads[row + 1][row % 2]
        drawing.rect("met1", upper[0], lower[1], upper[2], upper[3])
    for layer in ("rpm", "psdm"):
        drawing.rect(layer, end, ROW_LINES[KNEE_ROWS - 1] - 635, end + 600, ROW_LINES[0] + 635)

    # switch and its substrate tie under the row above the last
    free = heads[-1][0]
    x0, above = 1000, ROW_LINES[KNEE_ROWS - 2] - 635
    y0 = above - 465 - nm(switch["w"]) // switch["nf"]
    strips, (y1, y2), (bar,) = drawing.mos(x0, y0, switch["w"], switch["l"], switch["nf"], kind="n")
    assert y2 + 130 + 200 <= above, "knee switch on the rows' rpm"
    assert x0 + width(switch) + 125 + 200 <= free[0] - 25 - 200, "knee switch on the last row's rpm"
    tie_x = x0 - 800
    drawing.tap(tie_x, y1, tie_x + 410, y2, "p")
    drawing.rect("met1", tie_x + 40, y1 + 300, strips[0] + 130, y1 + 700)

    # drain to the last row's free head
    drawing.rect("met1", strips[1] - 130, y2, strips[1] + 130, free[3])
    drawing.rect("met1", strips[1] - 130, free[1], free[0], free[3])

    # VSS up to its bus in met2, the gate across it in met3 to ON2
    vss_x = tie_x + 205
    via1(drawing, vss_x, y1 + 500)
    drawing.rect("met2", vss_x - 160, y1 + 500, vss_x + 160, level["VSS"])
    gate = centre(bar)
    via1(drawing, *gate)
    vline(drawing, gate[0], gate[1], level["ON2"])
    for y in (gate[1], level["ON2"]):
        via2(drawing, gate[0], y)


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


if __name__ == "__main__":
    sys.exit(main())
