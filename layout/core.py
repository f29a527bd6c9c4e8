"""Draws boaquell_core (pass device, buffer and PSR enhancer) into build/gds/boaquell_core.gds."""

import math
import os
import sys

import klayout.db as db

# Device sizes in um, as in design/core.spice and its children. Finger counts divide w.
SIZES = {
    "pass": dict(w=1375, l=0.35, nf=50),
    "pull": dict(w=36, l=4, nf=4),
    "follow": dict(w=30, l=0.5, nf=4),
    "switch": dict(w=4, l=0.15, nf=1),
    "park": dict(w=2, l=0.5, nf=1),
    "tail": dict(w=9, l=4, nf=2),
    "pair": dict(w=25, l=4, nf=4),
    "rin": dict(w=0.35, l=16),
    "degen": dict(w=0.35, l=5),
    "cin": dict(w=50, l=50),
}
SLICES = 4

# Estimated electromigration limits for SKY130 aluminium, since the PDK gives none:
# 0.65 mA/um on met1 and met2, 1.5 mA/um on met3 and met4.
LOAD_MA = 20
MA_PER_UM = {"met2": 0.65, "met3": 1.5}
ROW_A = -2500

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}

# Cuts: size, space, and the enclosure that the layers below and above need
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

    def via_stack(self, x1, y1, x2, y2, low, high):
        """Vias between two metals over a box that both metals cover."""
        order = ["met1", "met2", "met3", "met4"]
        cut = {"met1": "via", "met2": "via2", "met3": "via3"}
        margin = {"via": 85, "via2": 85, "via3": 90}
        for lower in order[order.index(low):order.index(high)]:
            upper = order[order.index(lower) + 1]
            layer = cut[lower]
            self.rect(lower, x1, y1, x2, y2)
            self.rect(upper, x1, y1, x2, y2)
            self.cuts(layer, x1 + margin[layer], y1 + margin[layer], x2 - margin[layer], y2 - margin[layer])

    def strip_contacts(self, x, y1, y2, m1_width=STRIP_M1):
        """li and met1 along a contacted strip centred on x, from y1 to y2."""
        self.cuts("licon", x - 85, y1 + 80, x + 85, y2 - 80)
        self.rect("li", x - 85, y1, x + 85, y2)
        self.cuts("mcon", x - 85, y1 + 60, x + 85, y2 - 60)
        self.rect("met1", x - m1_width // 2, y1, x + m1_width // 2, y2)

    def mos(self, x0, y0, w, l, nf, kind="p", lvt=False, gate="bottom", bars=None, m1_width=STRIP_M1):
        """A fingered MOSFET with its diffusion's lower left at (x0, y0), gates joined by bars of poly.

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

        # gate bars, poly contacts 0.235 um from the diffusion
        down = gate == "bottom"
        edge, sign = (y1, -1) if down else (y2, 1)
        near, far = edge + sign * 155, edge + sign * 485
        for x in gates:
            self.rect("poly", x, far if down else y1 - 130, x + gate_l, y2 + 130 if down else far)
        boxes, npc = [], []
        for group in bars or [range(nf)]:
            bar_x1, bar_x2 = gates[group[0]], gates[group[-1]] + gate_l
            if bar_x2 - bar_x1 < 330:
                middle = (bar_x1 + bar_x2) // 2
                bar_x1, bar_x2 = middle - 165, middle + 165
            self.rect("poly", bar_x1, near, bar_x2, far)
            contact = sorted((edge + sign * 235, edge + sign * 405))
            self.cuts("licon", bar_x1 + 80, contact[0], bar_x2 - 80, contact[1])
            self.rect("li", bar_x1, contact[0], bar_x2, contact[1])
            self.cuts("mcon", bar_x1 + 60, contact[0], bar_x2 - 60, contact[1])
            middle = (bar_x1 + bar_x2) // 2
            bar = (min(bar_x1, middle - 200), min(edge + sign * 175, edge + sign * 465),
                   max(bar_x2, middle + 200), max(edge + sign * 175, edge + sign * 465))
            self.rect("met1", *bar)
            boxes.append(bar)
            npc.append((bar_x1 - 20, bar_x2 + 20))
        self.rect("npc", npc[0][0], edge + sign * 135, npc[-1][1], edge + sign * 505)
        return strips, (y1, y2), boxes

    def tap(self, x1, y1, x2, y2, kind="n"):
        """A well or substrate tie with li and met1 over it."""
        self.rect("tap", x1, y1, x2, y2)
        self.rect("nsdm" if kind == "n" else "psdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        self.cuts("licon", x1 + 120, y1 + 120, x2 - 120, y2 - 120)
        self.rect("li", x1 + 40, y1 + 40, x2 - 40, y2 - 40)
        self.cuts("mcon", x1 + 120, y1 + 120, x2 - 120, y2 - 120)
        self.rect("met1", x1 + 40, y1 + 40, x2 - 40, y2 - 40)

    def resistor(self, x, y, w, l):
        """A res_high_po body centred on (x, y), vertical; returns its two met1 heads."""
        half, body = nm(w) // 2, nm(l) // 2
        self.rect("poly", x - half, y - body - 2080, x + half, y + body + 2080)
        self.rect("polyres", x - half, y - body, x + half, y + body)
        self.rect("npc", x - half - 95, y - body - 2175, x + half + 95, y + body + 2175)
        self.rect("rpm", x - 635, y - body - 2280, x + 635, y + body + 2280)
        self.rect("psdm", x - 635, y - body - 2280, x + 635, y + body + 2280)
        heads = []
        for sign in (-1, 1):
            inner, outer = y + sign * body, y + sign * (body + 2000)
            self.rect("licon", x - 95, min(inner, outer), x + 95, max(inner, outer))
            self.rect("li", x - half, min(inner - sign * 80, outer + sign * 80), x + half, max(inner - sign * 80, outer + sign * 80))
            self.cuts("mcon", x - 85, min(inner, outer) + 10, x + 85, max(inner, outer) - 10)
            head = (x - 140, min(inner - sign * 55, outer + sign * 55), x + 140, max(inner - sign * 55, outer + sign * 55))
            self.rect("met1", *head)
            heads.append(head)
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


def hline(drawing, layer, x1, x2, y, height=300):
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


def vline(drawing, x, y1, y2, width=400, layer="met3"):
    drawing.rect(layer, x - width // 2, min(y1, y2) - width // 2, x + width // 2, max(y1, y2) + width // 2)


def build(drawing, slices=SLICES, enhancer=True):
    pass_size = SIZES["pass"]
    nf = pass_size["nf"]
    assert nf % 2 == 0, "each pass slice starts and ends on a source strip"
    gate_l = nm(pass_size["l"])
    pitch = gate_l + SD
    finger = nm(pass_size["w"]) // nf
    fingers = slices * nf + 2

    # pass array, one dummy at each end with every terminal on VIN
    groups = [[0]] + [list(range(1 + s * nf, 1 + (s + 1) * nf)) for s in range(slices)] + [[fingers - 1]]
    x0 = 0
    strips, (y1, y2), bars = drawing.mos(x0, 0, finger * fingers / 1000, pass_size["l"], fingers, lvt=True,
                                          bars=groups)
    right = strips[-1] + SD // 2
    drawing.rect("lvtn", x0, y1 - 180, right, y2 + 180)
    for end, bar in ((strips[0], bars[0]), (strips[-1], bars[-1])):
        drawing.rect("met1", end - STRIP_M1 // 2, bar[1], end + STRIP_M1 // 2, y1)

    # VIN and VOUT: met2 and met3 plates over the lower and upper halves of the array
    middle = (y1 + y2) // 10 * 5
    vin_plate = (x0, y1 + 300, right, middle - 300)
    vout_plate = (x0, middle + 300, right, y2 - 300)
    sources = [x for n, x in enumerate(strips) if n in (0, len(strips) - 1) or n % 2 == 1]
    for x in strips:
        plate = vin_plate if x in sources else vout_plate
        drawing.cuts("via", x - 75, plate[1] + 85, x + 75, plate[3] - 85)
    for plate in (vin_plate, vout_plate):
        drawing.rect("met2", *plate)
        drawing.rect("met3", *plate)
        sparse_cuts(drawing, "via2", plate, 1000)
    # each plate is met2 and met3 in parallel
    assert (vin_plate[3] - vin_plate[1]) / 1000 * sum(MA_PER_UM.values()) >= LOAD_MA
    drawing.label("met3", "VIN", x0 + 2000, (vin_plate[1] + vin_plate[3]) // 2)
    drawing.label("met3", "VOUT", x0 + 2000, (vout_plate[1] + vout_plate[3]) // 2)

    # well ties above and below the array, reached by the source strips
    tap_y = y2 + 425
    drawing.tap(x0, tap_y, right, tap_y + 410, "n")
    for x in sources:
        drawing.rect("met1", x - STRIP_M1 // 2, y2, x + STRIP_M1 // 2, tap_y + 370)
    for x in (strips[0], strips[-1]):
        drawing.rect("met1", x - STRIP_M1 // 2, -1270, x + STRIP_M1 // 2, y1)

    # buffer slices under their pass slices
    row_a = ROW_A
    buses = {"VB": -22750, "PB": -23750, "ON1": -24750, "ON2": -25750, "VSS": -26750}
    for s in range(slices):
        sx = strips[1 + s * nf] - SD // 2
        buffer_slice(drawing, s, sx, bars[1 + s], buses)
        bar = bars[1 + s]
        drawing.cell.shapes(drawing.index["met1.label"]).insert(
            db.Text(f"VG{s + 1}", db.Trans((bar[0] + bar[2]) // 2, (bar[1] + bar[3]) // 2)))
    tail_right = enhancer_block(drawing, right + 1500, buses) if enhancer else right
    drawing.rect("nwell", x0 - 180, row_a - 9000 - 200, right + 180, tap_y + 410 + 180)
    drawing.rect("nwell", right, row_a - 9000 - 200, tail_right + 180, -720)
    drawing.tap(x0, -1310, tail_right, -900, "n")
    for name, y in buses.items():
        hline(drawing, "met2", x0, tail_right if name == "PB" else right, y, 500)
        drawing.label("met2", name, x0 + 500, y)


def enhancer_block(drawing, e0, buses):
    """Tail, matched pair, degeneration resistors, Rin and Cin, right of the array from x = e0.

    Returns the right end of the tail, where the VIN well tie and the PB bus must reach."""
    tail, pair, rin, degen, cin = (SIZES[key] for key in ("tail", "pair", "rin", "degen", "cin"))

    # tail under the array's lower well tie, sources up to it
    tail_finger = nm(tail["w"]) // tail["nf"]
    t_strips, _, (t_bar,) = drawing.mos(e0 + 500, ROW_A - tail_finger, tail["w"], tail["l"], tail["nf"], lvt=True)
    for x in t_strips[::2]:
        drawing.rect("met1", x - STRIP_M1 // 2, ROW_A, x + STRIP_M1 // 2, -1270)
    tail_right = t_strips[-1] + SD // 2

    # pair as D A..A | B..B | A..A D in three islands of its own well, A the VHP side
    half = pair["nf"] // 2
    pair_finger = nm(pair["w"]) // pair["nf"]
    pair_pitch = nm(pair["l"]) + SD
    yp = 19000
    islands = [(1 + half, [[0], list(range(1, 1 + half))]), (pair["nf"], None),
               (1 + half, [list(range(half)), [half]])]
    x, found = e0 + 500, []
    for count, bars in islands:
        found.append(drawing.mos(x, yp, pair_finger * count / 1000, pair["l"], count, lvt=True, bars=bars))
        x += count * pair_pitch + SD + 700
    pair_right = x - 700
    (s1, _, b1), (s2, _, (b_bar,)), (s3, _, b3) = found
    nets = {
        "es_hp": s1[:1] + s1[1::2] + s3[0::2] + s3[-1:],
        "INJ_R": s1[2::2] + s3[1:-1:2],
        "es_ref": s2[0::2],
        "INJ_L": s2[1::2],
    }
    lines = {}
    for n, (net, xs) in enumerate(nets.items()):
        y = yp + 900 + n * 1300
        lines[net] = y
        hline(drawing, "met2", e0 + 500, pair_right, y, 320)
        for strip in sorted(set(xs)):
            via1(drawing, strip, y)
    drawing.label("met2", "INJ_R", e0 + 1000, lines["INJ_R"])
    drawing.label("met2", "INJ_L", e0 + 1000, lines["INJ_L"])
    for end, bar in ((s1[0], b1[0]), (s3[-1], b3[-1])):
        drawing.rect("met1", end - STRIP_M1 // 2, bar[1], end + STRIP_M1 // 2, yp)
    tap_y = yp + pair_finger + 500
    drawing.tap(e0 + 500, tap_y, pair_right, tap_y + 410, "n")
    drawing.rect("nwell", e0 + 320, yp - 180, pair_right + 180, tap_y + 590)

    # gates: VHP over the A bars, VREF_PSR below the B bar
    vhp_y = (b1[1][1] + b1[1][3]) // 2
    hline(drawing, "met2", (b1[1][0] + b1[1][2]) // 2, e0 + 40000, vhp_y, 320)
    via1(drawing, (b1[1][0] + b1[1][2]) // 2, vhp_y)
    via1(drawing, (b3[0][0] + b3[0][2]) // 2, vhp_y)
    vref_y = yp - 1600
    b_x = (b_bar[0] + b_bar[2]) // 2
    drawing.rect("met1", b_x - 200, vref_y - 200, b_x + 200, b_bar[1])
    via1(drawing, b_x, vref_y)

    # resistors below the pair
    rs_x, rin_x = e0 + 20000, e0 + 30000
    hp_heads = drawing.resistor(rs_x, 10000, degen["w"], degen["l"])
    ref_heads = drawing.resistor(rs_x + 1200, 10000, degen["w"], degen["l"])
    rin_heads = drawing.resistor(rin_x, 2000, rin["w"], rin["l"])

    def centre(box):
        return (box[0] + box[2]) // 20 * 10, (box[1] + box[3]) // 20 * 10

    # met3 links: x, stops on met2, and the met2 stubs that reach them
    etail_x, eshp_x, esref_x, vref_x, vhp_x = e0 + 12000, e0 + 14000, e0 + 16000, e0 + 35000, e0 + 40000
    cin_x = e0 + 47000
    top_hp, top_ref = centre(hp_heads[1]), centre(ref_heads[1])
    bottom_hp, bottom_ref = centre(hp_heads[0]), centre(ref_heads[0])
    rin_top, rin_bottom = centre(rin_heads[1]), centre(rin_heads[0])
    t_drain = (t_strips[1], ROW_A - tail_finger // 2)
    links = [
        (etail_x, [tap_y + 205, top_hp[1] + 600, t_drain[1]]),
        (eshp_x, [lines["es_hp"], bottom_hp[1]]),
        (esref_x, [lines["es_ref"], bottom_ref[1] - 600]),
        (vref_x, [vref_y, rin_bottom[1]]),
        (vhp_x, [vhp_y, rin_top[1]]),
        (e0 + 6000, [(t_bar[1] + t_bar[3]) // 2, buses["PB"]]),
    ]
    for x, stops in links:
        vline(drawing, x, min(stops), max(stops))
        for y in stops:
            via2(drawing, x, y)
    via1(drawing, etail_x, tap_y + 205)
    for head in (top_hp, top_ref):
        drawing.rect("met1", head[0] - 160, head[1], head[0] + 160, top_hp[1] + 760)
        via1(drawing, head[0], top_hp[1] + 600)
    hline(drawing, "met2", etail_x, top_ref[0], top_hp[1] + 600, 320)
    via1(drawing, *t_drain)
    hline(drawing, "met2", t_drain[0], etail_x, t_drain[1], 320)
    via1(drawing, *bottom_hp)
    hline(drawing, "met2", eshp_x, bottom_hp[0], bottom_hp[1], 320)
    drawing.rect("met1", bottom_ref[0] - 160, bottom_ref[1] - 760, bottom_ref[0] + 160, bottom_ref[1])
    via1(drawing, bottom_ref[0], bottom_ref[1] - 600)
    hline(drawing, "met2", esref_x, bottom_ref[0], bottom_ref[1] - 600, 320)
    hline(drawing, "met2", b_x, vref_x, vref_y, 320)
    drawing.label("met2", "VREF_PSR", b_x, vref_y)
    via1(drawing, *rin_bottom)
    hline(drawing, "met2", rin_x, vref_x, rin_bottom[1], 320)
    via1(drawing, *rin_top)
    hline(drawing, "met2", rin_x, vhp_x, rin_top[1], 320)
    via1(drawing, (t_bar[0] + t_bar[2]) // 2, (t_bar[1] + t_bar[3]) // 2)
    hline(drawing, "met2", (t_bar[0] + t_bar[2]) // 2, e0 + 6000, (t_bar[1] + t_bar[3]) // 2, 320)

    # Cin, its bottom plate reached by a met3 tab
    drawing.mim(cin_x, -23000, cin["w"], cin["l"])
    drawing.rect("met3", vhp_x, rin_top[1] - 1000, cin_x, rin_top[1] + 1000)
    drawing.label("met4", "VFF", cin_x + nm(cin["w"]) // 2, 2000)
    return max(tail_right, e0 + 6500)


def sparse_cuts(drawing, layer, box, pitch):
    size = CUTS[layer][0]
    margin = 100
    x1, y1, x2, y2 = box
    for x in range(x1 + margin, x2 - margin - size + 1, pitch):
        for y in range(y1 + margin, y2 - margin - size + 1, pitch):
            drawing.rect(layer, x, y, x + size, y + size)


def buffer_slice(drawing, index, sx, pass_bar, buses):
    """Pull-up, park, follower and switch of one slice, under its pass slice starting at sx."""
    row_a = ROW_A
    pull, park, follow, switch = (SIZES[key] for key in ("pull", "park", "follow", "switch"))
    vg_line = row_a - 470

    # pull-up and park in the VIN well
    strips, _, (pull_bar,) = drawing.mos(sx + 1000, row_a - nm(pull["w"]) // pull["nf"], pull["w"], pull["l"],
                                         pull["nf"], lvt=True)
    park_strips, _, (park_bar,) = drawing.mos(sx + 19500, row_a - nm(park["w"]) // park["nf"], park["w"], park["l"],
                                              park["nf"])
    for x in strips[1::2] + park_strips[1:]:
        via1(drawing, x, vg_line)
    for x in strips[::2] + park_strips[:1]:
        drawing.rect("met1", x - STRIP_M1 // 2, row_a, x + STRIP_M1 // 2, -1270)
    hline(drawing, "met2", strips[0], park_strips[-1], vg_line, 260)

    # follower in its own well on VG, with its tie reached by the source strips
    well_top = row_a - nm(pull["w"]) // pull["nf"] - 200 - 1400
    follow_finger = nm(follow["w"]) // follow["nf"]
    tap_y = well_top - 180 - 410
    follow_top = tap_y - 450
    f_strips, _, (f_bar,) = drawing.mos(sx + 1000, follow_top - follow_finger, follow["w"], follow["l"],
                                        follow["nf"], lvt=True)
    f_right = f_strips[-1] + SD // 2
    drawing.tap(sx + 1000, tap_y, f_right, tap_y + 410, "n")
    drawing.rect("nwell", sx + 820, follow_top - follow_finger - 180, f_right + 180, well_top)
    for x in f_strips[::2]:
        drawing.rect("met1", x - STRIP_M1 // 2, follow_top, x + STRIP_M1 // 2, tap_y + 370)
    fd_line = follow_top - follow_finger + 400
    for x in f_strips[1::2]:
        via1(drawing, x, fd_line)

    # switch and substrate tie beside the follower
    n_x = f_right + 180 + 340 + 200
    n_strips, _, (n_bar,) = drawing.mos(n_x, follow_top - nm(switch["w"]), switch["w"], switch["l"], switch["nf"],
                                        kind="n")
    ptap_x = n_strips[-1] + 700
    drawing.tap(ptap_x, follow_top - nm(switch["w"]), ptap_x + 410, follow_top, "p")
    drawing.rect("met1", n_strips[-1] - 130, follow_top, ptap_x + 370, follow_top + 400)
    drawing.rect("met1", ptap_x + 40, follow_top - 40, ptap_x + 370, follow_top + 400)
    fd_stub = follow_top - nm(switch["w"]) // 2
    via1(drawing, n_strips[0], fd_stub)

    # vertical met3 links
    on = buses["ON1" if index == 0 else "ON2"]
    vg_x, fd_x, vb_x = sx + 2000, sx + 4000, sx + 3000
    on_x, vss_x, pb_x = n_x + 365, ptap_x + 800, sx + 10000
    bar_y = (pass_bar[1] + pass_bar[3]) // 2
    links = [
        (vg_x, [bar_y, vg_line, tap_y + 205]),
        (fd_x, [fd_line, fd_stub]),
        (vb_x, [(f_bar[1] + f_bar[3]) // 2, buses["VB"]]),
        (on_x, [(park_bar[1] + park_bar[3]) // 2, (n_bar[1] + n_bar[3]) // 2, on]),
        (vss_x, [follow_top - 1000, buses["VSS"]]),
        (pb_x, [(pull_bar[1] + pull_bar[3]) // 2, buses["PB"]]),
    ]
    for x, stops in links:
        vline(drawing, x, min(stops), max(stops))
        for y in stops:
            via2(drawing, x, y)

    # met2 stubs from each stop to its met1 or plate
    hline(drawing, "met2", vg_x, vg_x + 300, bar_y, 260)
    via1(drawing, vg_x, bar_y)
    via1(drawing, vg_x, tap_y + 205)
    hline(drawing, "met2", f_strips[1], fd_x, fd_line, 260)
    hline(drawing, "met2", fd_x, n_strips[0], fd_stub, 260)
    via1(drawing, vb_x, (f_bar[1] + f_bar[3]) // 2)
    park_y = (park_bar[1] + park_bar[3]) // 2
    hline(drawing, "met2", on_x, (park_bar[0] + park_bar[2]) // 2, park_y, 260)
    via1(drawing, (park_bar[0] + park_bar[2]) // 2, park_y)
    via1(drawing, on_x, (n_bar[1] + n_bar[3]) // 2)
    via1(drawing, ptap_x + 205, follow_top - 1000)
    hline(drawing, "met2", ptap_x + 205, vss_x, follow_top - 1000, 260)
    via1(drawing, pb_x, (pull_bar[1] + pull_bar[3]) // 2)


if __name__ == "__main__":
    sys.exit(main())
