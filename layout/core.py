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

    # enhancer: high-pass and constant-gm reference
    "cin": dict(w=50, l=50),
    "rin": dict(w=0.35, l=10),
    "ref_d": dict(w=8, l=2, nf=1),
    "ref_k": dict(w=64, l=2, nf=8),
    "ref_kc": dict(w=8, l=0.5, nf=1),
    "rb": dict(w=0.35, l=1024),
    "ref_n": dict(w=4, l=8, nf=1),
    "c_pg": dict(w=10, l=10),
    "ref_on": dict(w=2, l=0.5, nf=1),
    "ref_off": dict(w=1, l=0.15, nf=1),
    "su_p": dict(w=0.42, l=20, nf=1),
    "su_n": dict(w=2, l=1, nf=1),
    "su": dict(w=0.42, l=2, nf=1),

    # enhancer: VIN - VOUT sense
    "k": dict(w=4, l=2, nf=1),
    "k2_bias": dict(w=4, l=8, nf=1),
    "rk": dict(w=0.35, l=2530),
    "k_switch": dict(w=1, l=0.5, nf=1),
    "k_diode": dict(w=4, l=8, nf=1),

    # enhancer: tail
    "copy": dict(w=24, l=2, nf=2),
    "copy_cascode": dict(w=8, l=0.5, nf=1),
    "k_mirror": dict(w=3, l=8, nf=1),
    "nt": dict(w=4, l=8, nf=1),
    "td": dict(w=8, l=2, nf=1),
    "r_tg": dict(w=0.35, l=1070),
    "c_tg": dict(w=30, l=30),
    "tail": dict(w=138.4, l=2, nf=8),

    # enhancer: pair, cascodes and the reference side's mirror
    "rs": dict(w=0.35, l=1.5),
    "hp": dict(w=25, l=2, nf=2),
    "ref": dict(w=24.25, l=2, nf=2),
    "casc": dict(w=40, l=0.5, nf=4),
    "e": dict(w=4, l=1, nf=1),
    "rd": dict(w=0.35, l=107),
}
SLICES = 4

# Estimated electromigration limits for SKY130 aluminium, since the PDK gives none:
# 0.65 mA/um on met1 and met2, 1.5 mA/um on met3 and met4.
LOAD_MA = 20
MA_PER_UM = {"met2": 0.65, "met3": 1.5}

# Magic's LU.3 wants every p-diffusion within 15 um of a well tie.
TIE_REACH = 15000

# licon.15: npc encloses every poly contact by 0.1 um. Magic ignores drawn npc and makes its own,
# and the kit's KLayout deck checks npc round poly contacts only inside areaid:core (licon.6),
# so the script checks its drawn npc itself.
NPC_ENCLOSURE = 100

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
WIRE = {"met2": 320, "met3": 400, "met4": 500}

# res_high_po: legs 0.48 um apart (poly.9, as the kit's generator draws them), heads 2 um long
RES_W = 350
RES_PITCH = RES_W + 480
HEAD = 2080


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

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.Text(text, db.Trans(x, y)))
        self.rect(layer, x - 100, y - 100, x + 100, y + 100)

    def cuts(self, layer, x1, y1, x2, y2):
        """Fills a box with a centred array of cuts; the box is where cuts may lie. Returns the array's extent."""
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
        return left, bottom, left + columns * pitch - space, bottom + rows * pitch - space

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
        boxes, contacts = [], []
        for group in bars or [range(nf)]:
            bar_x1, bar_x2 = gates[group[0]], gates[group[-1]] + gate_l
            middle = (bar_x1 + bar_x2) // 2
            bar_x1, bar_x2 = min(bar_x1, middle - 165), max(bar_x2, middle + 165)
            self.rect("poly", bar_x1, y1 - 485, bar_x2, y1 - 155)
            contacts.append(self.cuts("licon", bar_x1 + 80, y1 - 405, bar_x2 - 80, y1 - 235))
            self.rect("li", bar_x1, y1 - 405, bar_x2, y1 - 235)
            self.cuts("mcon", bar_x1 + 60, y1 - 405, bar_x2 - 60, y1 - 235)
            bar = (min(bar_x1, middle - 200), y1 - 465, max(bar_x2, middle + 200), y1 - 175)
            self.rect("met1", *bar)
            boxes.append(bar)

        # one npc over every bar, since npc gaps under 0.27 um are illegal, reaching 0.1 um past
        # the outer poly contacts (licon.15)
        npc_x1 = min(min(box[0] for box in boxes), min(cut[0] for cut in contacts) - 100)
        npc_x2 = max(max(box[2] for box in boxes), max(cut[2] for cut in contacts) + 100)
        self.rect("npc", npc_x1, y1 - 505, npc_x2, y1 - 135)
        return strips, (y1, y2), boxes

    def tap(self, x1, y1, x2, y2, kind="n"):
        """A well or substrate tie with li and met1 over it."""
        self.rect("tap", x1, y1, x2, y2)
        self.rect("nsdm" if kind == "n" else "psdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        self.cuts("licon", x1 + 120, y1 + 120, x2 - 120, y2 - 120)
        self.rect("li", x1 + 40, y1 + 40, x2 - 40, y2 - 40)
        self.cuts("mcon", x1 + 120, y1 + 120, x2 - 120, y2 - 120)
        self.rect("met1", x1 + 40, y1 + 40, x2 - 40, y2 - 40)

    def snake(self, path, clip, grow=(460, 460)):
        """res_high_po along a centre line of straight runs (points in nm), with a contact head past
        each end; its implants stay inside clip. Returns the heads' met1 boxes, first end first, and
        the body length in nm as Magic extracts it, where each corner square counts as half."""
        half = RES_W // 2
        body = db.Region()
        for n, (start, end) in enumerate(zip(path, path[1:])):
            step = direction(start, end)
            back = 0 if n == 0 else half
            ahead = 0 if n == len(path) - 2 else half
            body.insert(run_box(start, end, step, back, ahead, half))
        body.merge()
        poly = body.dup()
        heads = []
        for end, inner in ((path[0], path[1]), (path[-1], path[-2])):
            out = direction(inner, end)
            poly.insert(run_box(end, end, out, 0, HEAD, half))
            self.region("licon", db.Region(run_box(end, end, out, 0, 2000, 95)))
            self.region("li", db.Region(run_box(end, end, out, 80, HEAD, half)))
            cut_box = run_box(end, end, out, -10, 1990, 85)
            self.cuts("mcon", cut_box.left, cut_box.bottom, cut_box.right, cut_box.top)
            met1 = run_box(end, end, out, 55, 2055, 140)
            self.region("met1", db.Region(met1))
            heads.append((met1.left, met1.bottom, met1.right, met1.top))
        poly.merge()
        self.region("poly", poly)
        self.region("polyres", body)
        self.region("npc", closed(poly.sized(95), 140))
        implant = closed(poly.sized(*grow), 420) & db.Region(clip)
        self.region("rpm", implant)
        self.region("psdm", implant)
        runs = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(path, path[1:]))
        return heads, runs - half * (len(path) - 2)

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
        return (x0, y0, x0 + width, y0 + length)


def direction(start, end):
    return (end[0] > start[0]) - (end[0] < start[0]), (end[1] > start[1]) - (end[1] < start[1])


def run_box(start, end, step, back, ahead, half):
    """The box of a straight run from start to end, stretched back and ahead along it and half wide."""
    (x1, y1), (x2, y2) = start, end
    x1, y1 = x1 - step[0] * back, y1 - step[1] * back
    x2, y2 = x2 + step[0] * ahead, y2 + step[1] * ahead
    if step[0]:
        return db.Box(min(x1, x2), y1 - half, max(x1, x2), y1 + half)
    return db.Box(x1 - half, min(y1, y2), x1 + half, max(y1, y2))


def closed(region, gap):
    return region.sized(gap).sized(-gap)


def npc_misses(drawing):
    """Centres of the poly contacts that npc encloses by less than licon.15 asks."""
    def merged(layer):
        return db.Region(drawing.cell.begin_shapes_rec(drawing.index[layer])).merged()
    npc = merged("npc")
    contacts = (merged("licon") & merged("poly")) - merged("diff") - merged("tap")
    short = npc.enclosing_check(contacts, NPC_ENCLOSURE, False, db.Metrics.Euclidian)
    return [pair.bbox().center() for pair in short.each()] + [cut.bbox().center() for cut in (contacts - npc).each()]


def main():
    drawing = Drawing("boaquell_core")
    os.makedirs("build/gds", exist_ok=True)
    build(drawing)
    drawing.cell.flatten(True)
    drawing.layout.write("build/gds/boaquell_core.gds")
    box = drawing.cell.bbox()
    print(f"boaquell_core {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2")
    misses = npc_misses(drawing)
    if misses:
        sites = ", ".join(f"({p.x / 1000:.3f}, {p.y / 1000:.3f})" for p in misses)
        print(f"licon.15: npc encloses {len(misses)} poly contacts by less than "
              f"{NPC_ENCLOSURE / 1000} um, at {sites}", file=sys.stderr)
        return 1
    return 0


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


def via3(drawing, x, y):
    """One via from met3 to met4 centred on (x, y), with pads on both."""
    drawing.rect("via3", x - 100, y - 100, x + 100, y + 100)
    drawing.rect("met3", x - 250, y - 250, x + 250, y + 250)
    drawing.rect("met4", x - 250, y - 250, x + 250, y + 250)


def vline(drawing, x, y1, y2, width=400, layer="met3"):
    drawing.rect(layer, x - width // 2, min(y1, y2) - width // 2, x + width // 2, max(y1, y2) + width // 2)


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
    caps = array_caps(drawing, vin_plate, vout_plate, right) if enhancer else ()
    sources = [x for n, x in enumerate(strips) if n in (0, len(strips) - 1) or n % 2 == 1]
    for x in strips:
        plate = vin_plate if x in sources else vout_plate
        drawing.cuts("via", x - 75, plate[1] + 85, x + 75, plate[3] - 85)
    for plate in (vin_plate, vout_plate):
        drawing.rect("met2", *plate)
        drawing.rect("met3", *plate)
        sparse_cuts(drawing, "via2", plate, 1000, caps)
    assert (vin_plate[3] - vin_plate[1]) / 1000 * sum(MA_PER_UM.values()) >= LOAD_MA, "plates too narrow"
    drawing.label("met3", "VIN", 2000, (vin_plate[1] + vin_plate[3]) // 2)
    drawing.label("met3", "VOUT", 2000, (vout_plate[1] + vout_plate[3]) // 2)

    # sources up to the well tie above the array
    top_tie = y2 + 425
    for x in sources:
        drawing.rect("met1", x - STRIP_M1 // 2, y2, x + STRIP_M1 // 2, top_tie + 370)

    # buffer slices under their pass slices, VG labelled on each gate bar for probing
    starts, ptaps = [], []
    for s in range(slices):
        bar = bars[1 + s]
        starts.append(strips[1 + s * nf] - SD // 2)
        ptaps.append(buffer_slice(drawing, s, starts[-1], bar, level))
        drawing.cell.shapes(drawing.index["met1.label"]).insert(
            db.Text(f"VG{s + 1}", db.Trans((bar[0] + bar[2]) // 2, (bar[1] + bar[3]) // 2)))
    ends = {"tie_right": right, "bus_end": {}}
    if enhancer:
        ends = draw_enhancer(drawing, starts, ptaps, right, top_tie, caps[1], level)

    # VIN well, its ties and the buses
    drawing.tap(0, top_tie, ends["tie_right"], top_tie + 410, "n")
    drawing.rect("nwell", -180, level["vin_well"], right + 180, top_tie + 590)
    drawing.tap(0, -1310, right, -900, "n")
    for name in ("VB", "PB", "ON1", "ON2", "VSS"):
        hline(drawing, "met2", 0, ends["bus_end"].get(name, right), level[name], 500)
        drawing.label("met2", name, 500, level[name])
    drawing.label("met2", "VG1", 500, VG_LINE)


def centre(box):
    return (box[0] + box[2]) // 20 * 10, (box[1] + box[3]) // 20 * 10


def sparse_cuts(drawing, layer, box, pitch, keep_out=()):
    """Cuts on a grid over box, none within 0.3 um of a box in keep_out.

    capm.8 asks only 0.1 um between via2 and a MIM, but Magic measures from its larger contact
    type."""
    size = CUTS[layer][0]
    x1, y1, x2, y2 = box
    for x in range(x1 + 100, x2 - 100 - size + 1, pitch):
        for y in range(y1 + 100, y2 - 100 - size + 1, pitch):
            if not any(x < k[2] + 300 and k[0] - 300 < x + size and y < k[3] + 300 and k[1] - 300 < y + size
                       for k in keep_out):
                drawing.rect(layer, x, y, x + size, y + size)


def buffer_slice(drawing, index, sx, pass_bar, level):
    """Pull-up, park, follower and switch of one slice, under its pass slice starting at sx.

    Returns the right edge of the slice's substrate tie."""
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
    return ptap_x + 410


def array_caps(drawing, vin_plate, vout_plate, right):
    """c_tg and c_pg on the right end of the array's VIN plate, which is their bottom plate.

    c_tg reaches on below the array, over slice 4's pull-ups and xrk. Returns both boxes."""
    c_tg, c_pg = SIZES["c_tg"], SIZES["c_pg"]
    top = vout_plate[1] - 1340
    assert top - nm(c_pg["l"]) > vin_plate[1] + 140, "c_pg taller than the VIN plate"
    tg = drawing.mim(right + 980 - nm(c_tg["w"]), top - nm(c_tg["l"]), c_tg["w"], c_tg["l"])
    pg = drawing.mim(tg[0] - 3850 - nm(c_pg["w"]), top - nm(c_pg["l"]), c_pg["w"], c_pg["l"])
    return tg, pg


def gap_resistor(drawing, starts, ptaps, level):
    """xrk, from slice 4's side leftwards through the gap beside each follower, running on under the
    next follower and the buses. Returns its heads, ks first, both at the top of a leg."""
    pull_finger = nm(SIZES["pull"]["w"]) // SIZES["pull"]["nf"]
    top = ROW_A - pull_finger - 485 - 480
    bottom = level["VSS"] - 250
    y_high, y_low = top - RES_W // 2, bottom + 200 + RES_W // 2
    y_link = y_low + 260

    # legs from each ptap to the next follower's tie, right to left
    gaps = []
    for s, (start, ptap) in enumerate(zip(starts, ptaps)):
        legs = list(range(ptap + 480 + RES_W // 2, start + 48540 + 1, RES_PITCH))[::-1]
        if s == len(starts) - 1:
            legs = legs[:len(legs) - (len(legs) + 1) % 2]
        elif s > 0:
            legs = legs[:len(legs) - len(legs) % 2]
        gaps.append(legs)

    # gap 4's upper bends come down until the VIN end rises clear of the buses
    length = nm(SIZES["rk"]["l"])
    for drop in range(0, 1000, 50):
        path = [(gaps[-1][0], top - HEAD)]
        for s in range(len(starts) - 1, -1, -1):
            first = s == len(starts) - 1
            for k, x in enumerate(gaps[s]):
                down = (k % 2 == 0) == first
                last = k == len(gaps[s]) - 1 and s > 0
                if not first and k == 0:
                    path.append((x, y_link))
                path.append((x, (y_link if last else y_low) if down else y_high - drop * first))
                if k < len(gaps[s]) - 1:
                    path.append((gaps[s][k + 1], path[-1][1]))
        path = cut_to_length(path, length)
        if path and path[-1][1] > path[-2][1] and path[-1][1] > level["VB"] + 500:
            break
    heads, drawn = drawing.snake(path, db.Box(0, bottom, starts[-1] + 50000, top + 1000))
    assert abs(drawn - length) < 5, drawn
    return heads


def cut_to_length(path, length):
    """path ended where its extracted length reaches length, or None where the head would not fit."""
    done = 0
    for n, (start, end) in enumerate(zip(path, path[1:])):
        run = abs(end[0] - start[0]) + abs(end[1] - start[1])
        corner = RES_W // 2 if n else 0
        if done + run - corner >= length:
            rest = length - done + corner
            if rest + HEAD > run + RES_W // 2:
                return None
            step = direction(start, end)
            return path[:n + 1] + [(start[0] + step[0] * rest, start[1] + step[1] * rest)]
        done += run - corner
    raise AssertionError("path too short for the resistor")


def own_well(drawing, box, tie):
    """An n-well over box with its tie at tie."""
    drawing.rect("nwell", *box)
    drawing.tap(*tie, "n")


def draw_enhancer(drawing, starts, ptaps, right, top_tie, pg_cap, level):
    """The enhancer, in a column right of the array and under Cin beyond it; xrk lies under the
    buffer, and c_tg and c_pg over the array. Returns where the array's upper tie and the buses
    must end."""
    ks_head, vin_head = gap_resistor(drawing, starts, ptaps, level)
    parts = {"x0": right + 1130}
    x0 = parts["x0"]
    top = top_tie - 425
    bottom = level["VSS"] - 250

    # tail, in two halves around a well tie
    # LU.3 wants every point of the 17.3 um fingers within 15 um of a tie.
    tail = SIZES["tail"]
    finger = nm(tail["w"]) // tail["nf"]
    half = tail["nf"] // 2
    left = drawing.mos(x0, top - finger, tail["w"] / 2, tail["l"], half, lvt=True)
    tap_x = left[0][-1] + SD // 2 + 270
    right_half = drawing.mos(tap_x + 680, top - finger, tail["w"] / 2, tail["l"], half, lvt=True)
    drawing.tap(tap_x, top - finger, tap_x + 410, top, "n")
    drawing.rect("met1", tap_x + 40, top - 100, tap_x + 370, top_tie + 370)
    drawing.rect("nsdm", tap_x - 125, top, tap_x + 535, top_tie)
    parts["tail"] = (left[0] + right_half[0], left[1], left[2] + right_half[2])
    parts["tail_drains"] = left[0][1::2] + right_half[0][1::2]
    tail_right = right_half[0][-1] + SD // 2
    for x in left[0][::2] + right_half[0][::2]:
        drawing.rect("met1", x - STRIP_M1 // 2, top, x + STRIP_M1 // 2, top_tie + 370)

    # start-up pull-up under the tail
    su_p = SIZES["su_p"]
    parts["su_p"] = drawing.mos(x0, top - finger - 1600, su_p["w"], su_p["l"], 1, lvt=True)
    su_p_right = parts["su_p"][0][-1] + SD // 2
    drawing.rect("nwell", right, top - finger - 1600 - 180, su_p_right + 180, top - finger + 180)
    drawing.rect("nwell", right, top - finger - 180, tail_right + 180, top_tie + 590)

    # pair in islands D A | B B | A D with their bottoms level, well tie on the array's tie row
    hp, ref = SIZES["hp"], SIZES["ref"]
    hp_finger, ref_finger = nm(hp["w"]) // hp["nf"], nm(ref["w"]) // ref["nf"]
    pair_bottom = top - 75 - hp_finger
    pair_left = tail_right + 180 + 1270 + 180 + 160
    islands, x = [], pair_left
    for count, finger_w, bars in ((2, hp_finger, [[0], [1]]), (2, ref_finger, None), (2, hp_finger, [[0], [1]])):
        islands.append(drawing.mos(x, pair_bottom, finger_w * count / 1000, hp["l"], count, lvt=True, bars=bars))
        x = islands[-1][0][-1] + SD // 2 + 400
    pair_right = x - 400
    drawing.rect("psdm", pair_left - 125, pair_bottom - 125, pair_right + 125, pair_bottom + hp_finger + 125)
    drawing.tap(pair_left, top_tie, pair_right, top_tie + 410, "n")
    drawing.rect("nwell", pair_left - 340, pair_bottom - 180, pair_right + 180, top_tie + 590)
    parts["pair"] = islands

    # cascodes side by side, each in its own well tied to its source
    casc = SIZES["casc"]
    casc_finger = nm(casc["w"]) // casc["nf"]
    parts["casc_x0"] = x = pair_right + 180 + 1270 + 180
    parts["casc"] = []
    for n in range(2):
        device = drawing.mos(x, top - 75 - casc_finger, casc["w"], casc["l"], casc["nf"], lvt=True)
        device_right = device[0][-1] + SD // 2
        own_well(drawing, (x - 180, top - 75 - casc_finger - 180, device_right + 180, top_tie + 590),
                 (x, top_tie, device_right, top_tie + 410))
        for strip in device[0][::2]:
            drawing.rect("met1", strip - STRIP_M1 // 2, top - 75, strip + STRIP_M1 // 2, top_tie + 370)
        parts["casc"].append(device)
        x = device_right + 180 + 1270 + 180

    # VIN devices: copy, td with ref_off under it, and ref_d level with ref_k
    mid_top = top - finger - 1600 - 900
    ref_top = mid_top - 730 - 1090
    copy, td, ref_d, ref_off = (SIZES[key] for key in ("copy", "td", "ref_d", "ref_off"))
    parts["copy"] = drawing.mos(x0 + 200, mid_top - nm(copy["w"]) // copy["nf"], copy["w"], copy["l"],
                                copy["nf"], lvt=True)
    x = parts["copy"][0][-1] + SD // 2 + 400
    parts["td"] = drawing.mos(x, mid_top - nm(td["w"]), td["w"], td["l"], 1, lvt=True)
    parts["ref_off"] = drawing.mos(x, mid_top - nm(td["w"]) - 1800 - nm(ref_off["w"]), ref_off["w"],
                                   ref_off["l"], 1)
    x = parts["td"][0][-1] + SD // 2 + 400
    parts["ref_d"] = drawing.mos(x, ref_top - nm(ref_d["w"]), ref_d["w"], ref_d["l"], 1, lvt=True)
    vin_right = parts["ref_d"][0][-1] + SD // 2 + 180
    copy_bottom = parts["copy"][1][0]
    drawing.rect("psdm", x0 + 75, copy_bottom - 125, vin_right - 55, mid_top + 125)
    drawing.rect("nwell", right, copy_bottom - 180, vin_right, top - finger - 1600)

    # ref_k, ref_kc and copy_cascode, each in its own well with its tie on top
    # ref_k sits lower, where its well clears the start-up device's, and ref_d matches it.
    x = vin_right + 1270 + 180
    for key in ("ref_k", "ref_kc", "copy_cascode"):
        size = SIZES[key]
        nf = size.get("nf", 1)
        finger_w = nm(size["w"]) // nf
        well_top = mid_top - (730 if key == "ref_k" else 0)
        device = drawing.mos(x, well_top - 1090 - finger_w, size["w"], size["l"], nf, lvt=True)
        device_right = device[0][-1] + SD // 2
        own_well(drawing, (x - 180, well_top - 1090 - finger_w - 180, device_right + 180, well_top + 180),
                 (x, well_top - 410, device_right, well_top))
        for strip in device[0][::2]:
            drawing.rect("met1", strip - STRIP_M1 // 2, well_top - 1090, strip + STRIP_M1 // 2, well_top - 40)
        parts[key] = device
        x = device_right + 180 + 1270 + 180

    # xk2 and xk1 side by side under the pair, ties beside them
    k = SIZES["k"]
    k_top = pair_bottom - 1700
    x = su_p_right + 180 + 1270 + 180
    for key in ("k2", "k1"):
        device = drawing.mos(x + 410 + 270, k_top - nm(k["w"]), k["w"], k["l"], 1, lvt=True)
        device_right = device[0][-1] + SD // 2
        parts[key + "_tie"] = (x, k_top - nm(k["w"]), x + 410, k_top)
        own_well(drawing, (x - 180, k_top - nm(k["w"]) - 180, device_right + 180, k_top + 180),
                 parts[key + "_tie"])
        parts[key] = device
        x = device_right + 180 + 1270 + 180

    # NMOS rows: the mirrors sharing nsrc, a ptap row, then the single devices
    row1_top = copy_bottom - 1300
    ref_n, nt = SIZES["ref_n"], SIZES["nt"]
    parts["ref_n"] = drawing.mos(x0, row1_top - nm(ref_n["w"]), 2 * ref_n["w"], ref_n["l"], 2, kind="n")
    x = parts["ref_n"][0][-1] + SD // 2 + 400
    parts["nt"] = drawing.mos(x, row1_top - nm(nt["w"]), 2 * nt["w"], nt["l"], 2, kind="n")
    row1_bottom = row1_top - nm(ref_n["w"])
    tie_y = row1_bottom - 1300
    drawing.tap(x0, tie_y - 410, parts["nt"][0][-1] + SD // 2, tie_y, "p")
    parts["mid_tap"] = tie_y - 205
    row2_top = tie_y - 900
    x = x0
    for key in ("k2_bias", "k_diode", "k_mirror", "ref_on", "su_n", "su", "k_switch"):
        size = SIZES[key]
        parts[key] = drawing.mos(x, row2_top - nm(size["w"]), size["w"], size["l"], 1, kind="n")
        x = parts[key][0][-1] + SD // 2 + 400
    drawing.rect("nsdm", x0 - 125, row2_top + 125, x - 275, row2_top - nm(SIZES["k2_bias"]["w"]) - 125)
    drawing.rect("nsdm", x0 - 125, row1_top + 125, parts["nt"][0][-1] + SD // 2 + 125, row1_bottom - 125)

    # under Cin: the mirror over its resistors, drawn alike side by side, then Rin
    e, rd, rin, rs = (SIZES[key] for key in ("e", "rd", "rin", "rs"))
    clip = db.Box(0, bottom, 10 ** 6, top_tie + 2000)
    rd_left = parts["casc_x0"] + 560
    rd_top = 4000
    run = (nm(rd["l"]) - 4 * RES_PITCH + 8 * (RES_W // 2)) // 25 * 5
    parts["rd"] = []
    for n in range(2):
        path = []
        for k in range(5):
            x = rd_left + (5 * n + k) * RES_PITCH
            ends = (rd_top, rd_top - run) if k % 2 == 0 else (rd_top - run, rd_top)
            path += [(x, ends[0]), (x, ends[1])]
        heads, drawn = drawing.snake(path, clip)
        assert abs(drawn - nm(rd["l"])) < 10, drawn
        parts["rd"].append(heads)
    rin_x = rd_left + 10 * RES_PITCH
    parts["rin"], _ = drawing.snake([(rin_x, 1000), (rin_x, 1000 + nm(rin["l"]))], clip)
    e_bottom = rd_top + HEAD + 480 + 485
    parts["ed"] = drawing.mos(rd_left, e_bottom, e["w"], e["l"], 1, kind="n")
    parts["em"] = drawing.mos(rd_left + 5 * RES_PITCH, e_bottom, e["w"], e["l"], 1, kind="n")
    e_right = parts["ed"][0][-1] + SD // 2
    parts["e_tap"] = (e_right + 870, e_bottom, e_right + 1280, e_bottom + nm(e["w"]))
    drawing.tap(*parts["e_tap"], "p")
    drawing.tap(x0, bottom + 200, rin_x - 200, bottom + 610, "p")

    # degeneration resistors under the pair, beside xk1
    parts["rs"] = []
    for n in range(2):
        x = x0 + 31900 + n * RES_PITCH
        heads, _ = drawing.snake([(x, 7830), (x, 7830 + nm(rs["l"]))], clip, grow=(460, 200))
        parts["rs"].append(heads)

    # xr_tg in the lower 30 legs and xrb in the upper, heads on the left, and Cin over them
    legs = 30
    block_left = rin_x + 635 + 840 + 460 + HEAD
    block_right = 0
    for key, first in (("r_tg", 0), ("rb", legs)):
        run = (nm(SIZES[key]["l"]) - (legs - 1) * RES_PITCH + (2 * legs - 2) * (RES_W // 2)) // legs // 5 * 5
        path = []
        for k in range(legs):
            y = bottom + 460 + RES_W // 2 + (first + k) * RES_PITCH
            ends = (block_left, block_left + run) if k % 2 == 0 else (block_left + run, block_left)
            path += [(ends[0], y), (ends[1], y)]
        parts[key], drawn = drawing.snake(path, clip)
        assert abs(drawn - nm(SIZES[key]["l"])) < 200, drawn
        block_right = max(block_right, block_left + run)
    cin = SIZES["cin"]
    cin_right = block_right + RES_W // 2 + 460 - 200
    parts["cin"] = drawing.mim(cin_right - nm(cin["w"]), bottom + 200, cin["w"], cin["l"])

    wire_enhancer(drawing, parts, right, top_tie, level, pg_cap, ks_head, vin_head)
    return {"tie_right": tail_right, "bus_end": {"PB": x0 + 13200, "ON1": x0 + 34100, "VSS": x0 + 35000}}


def path(drawing, layer, points, width=None):
    """A wire on one layer through points, each run straight."""
    half = (width or WIRE[layer]) // 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        drawing.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(drawing, x, y, low, high):
    """Vias from metal low up to metal high (1 to 4) at (x, y), with their pads."""
    for level in range(low, high):
        (via1, via2, via3)[level - 1](drawing, x, y)


def diode(drawing, strip, device):
    """A drain strip run down onto its own gate bar."""
    bar = device[2][0]
    drawing.rect("met1", strip - 200, (bar[1] + bar[3]) // 2, strip + 200, device[1][0] + 100)


def wire_enhancer(drawing, parts, right, top_tie, level, pg_cap, ks_head, vin_head):
    """The enhancer's wiring. met3 keeps 1.34 um from Cin, under which only met1 and met2 run."""
    x0 = parts["x0"]
    tail, su_p, casc = parts["tail"], parts["su_p"], parts["casc"]
    hp_left, ref_middle, hp_right = parts["pair"]
    pair_gate_y = centre(ref_middle[2][0])[1]

    # VIN: sources onto the array's VIN plate and upper tie, xrb over the top, xrk up to the plate
    su_p_y = (su_p[1][0] + su_p[1][1]) // 2
    stack(drawing, su_p[0][0], su_p_y, 1, 2)
    path(drawing, "met2", [(right - 200, su_p_y), (su_p[0][0], su_p_y)])
    vin_y = 3000
    for x in (parts["copy"][0][0], parts["copy"][0][2], parts["td"][0][0], parts["ref_d"][0][0]):
        stack(drawing, x, vin_y, 1, 2)
    path(drawing, "met2", [(right - 200, vin_y), (parts["ref_d"][0][0], vin_y)])
    off_y = -4850
    for x in (parts["copy"][0][2], parts["ref_off"][0][0]):
        stack(drawing, x, off_y, 1, 2)
    path(drawing, "met2", [(parts["copy"][0][2], off_y), (parts["ref_off"][0][0], off_y)])
    rb_vin = centre(parts["rb"][1])
    over_y = top_tie + 975
    stack(drawing, right + 19330, top_tie + 205, 1, 2)
    path(drawing, "met2", [(right + 19330, top_tie + 205), (right + 19330, over_y), (rb_vin[0] - 700, over_y),
                           (rb_vin[0] - 700, rb_vin[1])])
    stack(drawing, rb_vin[0] - 700, rb_vin[1], 1, 2)
    riser = centre(vin_head)
    stack(drawing, *riser, 1, 3)
    path(drawing, "met3", [riser, (riser[0], 1000)])

    # VSS: a strap at the column's left joins the ptap rows, and the bus runs on over the lower one
    tap_y = level["VSS"] - 250 + 405
    mid_y = parts["mid_tap"]
    drawing.rect("met1", right + 630, tap_y - 165, right + 930, mid_y + 165)
    for y in (tap_y, mid_y):
        drawing.rect("met1", right + 630, y - 165, x0 + 100, y + 165)
    for x in range(x0 + 500, x0 + 34500, 4000):
        stack(drawing, x, tap_y, 1, 2)
    for strip in (parts["k_diode"][0][1], parts["k_mirror"][0][0], parts["ref_on"][0][1], parts["su_n"][0][1]):
        drawing.rect("met1", strip - 200, parts["k_diode"][1][1], strip + 200, mid_y)
    for heads in parts["rd"]:
        drawing.rect("met1", heads[1][0], tap_y, heads[1][2], heads[1][1] + 100)
    e_tap = parts["e_tap"]
    drawing.rect("met1", e_tap[0] + 40, tap_y, e_tap[0] + 370, e_tap[1] + 100)

    # tg: c_tg's top plate to the tail's gates and xr_tg
    tg_y = centre(tail[2][0])[1]
    tg_x, tg_down = right + 2630, x0 + 34300
    path(drawing, "met4", [(right + 400, tg_y), (tg_down, tg_y)])
    stack(drawing, tg_x, tg_y, 1, 4)
    tail_gate = centre(tail[2][1])
    stack(drawing, *tail_gate, 1, 2)
    path(drawing, "met2", [(tg_x, tg_y), tail_gate])
    tg_head = centre(parts["r_tg"][1])
    stack(drawing, tg_down, tg_y, 3, 4)
    path(drawing, "met3", [(tg_down, tg_y), (tg_down, tg_head[1])])
    stack(drawing, tg_down, tg_head[1], 2, 3)
    path(drawing, "met2", [(tg_down, tg_head[1]), (tg_head[0] - 700, tg_head[1])])
    stack(drawing, tg_head[0] - 700, tg_head[1], 1, 2)

    # td: xr_tg's lower head to xnt_mirror and xtd
    td_head = centre(parts["r_tg"][0])
    mirror_drain = parts["nt"][0][2]
    stack(drawing, td_head[0] - 700, td_head[1], 1, 2)
    path(drawing, "met2", [(td_head[0] - 700, td_head[1]), (td_head[0] - 700, -20800), (x0 + 34900, -20800),
                           (x0 + 34900, -9000), (mirror_drain, -9000)])
    stack(drawing, mirror_drain, -9000, 1, 4)
    td_drain = parts["td"][0][1]
    path(drawing, "met4", [(mirror_drain, -9000), (mirror_drain, 0), (td_drain, 0)])
    stack(drawing, td_drain, 0, 1, 4)
    diode(drawing, td_drain, parts["td"])

    # pg: c_pg, the gates of copy, ref_d and ref_k, and the drains of ref_d, ref_off, ref_n1 and su
    copy_gate = parts["copy"][2][0]
    pg_x, gate_y = copy_gate[0] + 3310, centre(copy_gate)[1]
    strap_y, cap_x = 11950, (pg_cap[0] + pg_cap[2]) // 2
    path(drawing, "met4", [(cap_x, pg_cap[3] - 1000), (cap_x, strap_y), (pg_x, strap_y)])
    stack(drawing, pg_x, strap_y, 3, 4)
    path(drawing, "met3", [(pg_x, strap_y), (pg_x, gate_y)])
    stack(drawing, pg_x, gate_y, 1, 3)
    turn_x = parts["ref_d"][0][1] + 615
    ref_d_gate, ref_k_gate = centre(parts["ref_d"][2][0]), centre(parts["ref_k"][2][0])
    n1_x = parts["copy"][0][0] + 655
    path(drawing, "met2", [(n1_x, gate_y), (turn_x, gate_y), (turn_x, ref_d_gate[1]), ref_d_gate])
    path(drawing, "met2", [(turn_x, ref_k_gate[1]), (parts["ref_k"][2][0][0] + 550, ref_k_gate[1])])
    stack(drawing, *ref_d_gate, 1, 2)
    stack(drawing, parts["ref_k"][2][0][0] + 550, ref_k_gate[1], 1, 2)
    diode(drawing, parts["ref_d"][0][1], parts["ref_d"])
    off_drain = (parts["ref_off"][0][1], -5350)
    stack(drawing, *off_drain, 1, 2)
    path(drawing, "met2", [off_drain, (ref_d_gate[0], off_drain[1]), ref_d_gate])
    n1_drain = parts["ref_n"][0][0]
    stack(drawing, n1_x, gate_y, 1, 2)
    path(drawing, "met2", [(n1_x, gate_y), (n1_x, -9000), (n1_drain, -9000)])
    stack(drawing, n1_drain, -9000, 1, 2)
    su_drain = (parts["su"][0][1], (parts["su"][1][0] + parts["su"][1][1]) // 2)
    pg_end = parts["ref_k"][2][0][2] - 180
    stack(drawing, pg_end, ref_k_gate[1], 1, 2)
    path(drawing, "met2", [(pg_end, ref_k_gate[1]), (su_drain[0], ref_k_gate[1])])
    stack(drawing, su_drain[0], ref_k_gate[1], 2, 3)
    path(drawing, "met3", [(su_drain[0], ref_k_gate[1]), su_drain])
    stack(drawing, *su_drain, 1, 3)

    # ng: ref_kc's drain to the mirror gates over met4
    ng_y = -3000
    kc_drain = parts["ref_kc"][0][1]
    n_gate = centre(parts["ref_n"][2][0])
    ng_left, ng_right = parts["ref_n"][2][0][2] - 580, parts["ref_k"][0][-1] + 775
    su_n_gate = (parts["su_n"][2][0][0] + 300, centre(parts["su_n"][2][0])[1])
    stack(drawing, kc_drain, ng_y, 1, 2)
    path(drawing, "met2", [(kc_drain, ng_y), (ng_right, ng_y)])
    stack(drawing, ng_right, ng_y, 2, 4)
    path(drawing, "met4", [(ng_right, ng_y), (ng_left, ng_y)])
    for x, y in ((ng_left, n_gate[1]), su_n_gate):
        stack(drawing, x, ng_y, 3, 4)
        path(drawing, "met3", [(x, ng_y), (x, y)])
        stack(drawing, x, y, 1, 3)
    diode(drawing, parts["ref_n"][0][2], parts["ref_n"])
    bias_gate = centre(parts["k2_bias"][2][0])
    stack(drawing, bias_gate[0] - 250, n_gate[1], 1, 2)
    stack(drawing, bias_gate[0] - 250, bias_gate[1], 1, 2)
    path(drawing, "met2", [(bias_gate[0] - 250, n_gate[1]), (bias_gate[0] - 250, bias_gate[1])])

    # nsrc: the mirrors' common source, ref_on and su
    nsrc_y = -9500
    n_source, nt_source = parts["ref_n"][0][1], parts["nt"][0][1]
    on_drain, su_source = parts["ref_on"][0][0], parts["su"][0][0]
    su_y = (parts["su"][1][0] + parts["su"][1][1]) // 2
    for x in (n_source, nt_source):
        stack(drawing, x, nsrc_y, 1, 2)
    path(drawing, "met2", [(n_source, nsrc_y), (on_drain, nsrc_y), (on_drain, su_y), (su_source, su_y)])
    stack(drawing, on_drain, su_y, 1, 2)
    stack(drawing, su_source, su_y, 1, 2)
    bias_source = parts["k2_bias"][0][1]
    path(drawing, "met2", [(n_source, nsrc_y), (bias_source, -16000)])
    stack(drawing, bias_source, -16000, 1, 2)

    # nt: the diode, k_mirror's drain and the copy cascode's
    nt_gate = centre(parts["nt"][2][0])
    diode(drawing, parts["nt"][0][0], parts["nt"])
    km_drain = parts["k_mirror"][0][1]
    stack(drawing, km_drain, -14800, 1, 2)
    stack(drawing, km_drain, nt_gate[1], 1, 2)
    path(drawing, "met2", [(km_drain, -14800), (km_drain, nt_gate[1])])
    cascode_drain = parts["copy_cascode"][0][1]
    stack(drawing, cascode_drain, -3500, 1, 2)
    nt_x = x0 + 33500
    path(drawing, "met2", [(cascode_drain, -3500), (cascode_drain, -6000), (nt_x, -6000), (nt_x, nt_gate[1])])
    stack(drawing, nt_x, nt_gate[1], 1, 2)

    # kd: the diode, k_mirror's gate and the switch
    diode(drawing, parts["k_diode"][0][0], parts["k_diode"])
    diode_gate, mirror_gate = centre(parts["k_diode"][2][0]), centre(parts["k_mirror"][2][0])
    switch_drain = parts["k_switch"][0][0]
    kd_y = -19300
    stack(drawing, diode_gate[0] + 3800, diode_gate[1], 1, 2)
    stack(drawing, mirror_gate[0] - 3450, mirror_gate[1], 1, 2)
    stack(drawing, switch_drain, -14800, 1, 2)
    path(drawing, "met2", [(diode_gate[0] + 3800, diode_gate[1]), (diode_gate[0] + 3800, kd_y),
                           (switch_drain - 150, kd_y), (switch_drain - 150, -14800), (switch_drain, -14800)])
    path(drawing, "met2", [(mirror_gate[0] - 3450, mirror_gate[1]), (mirror_gate[0] - 3450, kd_y)])

    # k1d: the switch to xk1
    k1_drain = parts["k1"][0][1]
    switch_source = parts["k_switch"][0][1]
    stack(drawing, k1_drain, 8000, 1, 3)
    path(drawing, "met3", [(k1_drain, 8000), (k1_drain, -13000)])
    stack(drawing, k1_drain, -13000, 2, 3)
    path(drawing, "met2", [(k1_drain, -13000), (switch_source, -13000), (switch_source, -14800)])
    stack(drawing, switch_source, -14800, 1, 2)

    # su: the start-up pull-up's drain, su_n's and su's gate
    su_p_drain = (su_p[0][1], su_p_y)
    su_y = -15700
    su_gate = centre(parts["su"][2][0])
    stack(drawing, *su_p_drain, 1, 3)
    path(drawing, "met3", [su_p_drain, (su_p_drain[0], su_y)])
    stack(drawing, su_p_drain[0], su_y, 2, 3)
    path(drawing, "met2", [(su_p_drain[0], su_y), (su_gate[0], su_y), su_gate])
    stack(drawing, *su_gate, 1, 2)
    stack(drawing, parts["su_n"][0][0], su_y, 1, 2)

    # pcopy: the copy's drain to its cascode over met4
    copy_drain = (parts["copy"][0][1], 4000)
    cascode_source = parts["copy_cascode"][0][0]
    stack(drawing, *copy_drain, 1, 4)
    path(drawing, "met4", [copy_drain, (x0 + 33300, copy_drain[1])])
    stack(drawing, x0 + 33300, copy_drain[1], 2, 4)
    path(drawing, "met2", [(x0 + 33300, copy_drain[1]), (cascode_source, copy_drain[1])])
    stack(drawing, cascode_source, copy_drain[1], 1, 2)

    # rkc: ref_k's drains to ref_kc's source
    rkc_y = -1000
    drains = parts["ref_k"][0][1::2] + [parts["ref_kc"][0][0]]
    for x in drains:
        stack(drawing, x, rkc_y, 1, 2)
    path(drawing, "met2", [(drains[0], rkc_y), (drains[-1], rkc_y)])

    # GMREF: ref_k's source and well to xrb, labelled for the testbench's probe
    gmref_head = centre(parts["rb"][0])
    gmref_source = parts["ref_k"][0][-1]
    stack(drawing, gmref_source, gmref_head[1], 1, 2)
    stack(drawing, gmref_head[0] - 700, gmref_head[1], 1, 2)
    path(drawing, "met2", [(gmref_source, gmref_head[1]), (gmref_head[0] - 700, gmref_head[1])])
    drawing.label("met2", "GMREF", gmref_head[0] - 4000, gmref_head[1])

    # PB and ON1 up from their buses
    pb_x = x0 + 13000
    su_p_gate = centre(su_p[2][0])
    stack(drawing, pb_x, level["PB"], 2, 3)
    path(drawing, "met3", [(pb_x, level["PB"]), (pb_x, su_p_gate[1])])
    stack(drawing, pb_x, su_p_gate[1], 1, 3)
    for key in ("ref_off", "ref_on", "k_switch"):
        gate = centre(parts[key][2][0])
        stack(drawing, gate[0], level["ON1"], 2, 3)
        path(drawing, "met3", [(gate[0], level["ON1"]), gate])
        stack(drawing, *gate, 1, 3)

    # g2: xk2's diode and xk1's gate, down to k2_bias over met4
    k2, k1 = parts["k2"], parts["k1"]
    g2_y = centre(k2[2][0])[1]
    drawing.rect("met1", k2[2][0][2] - 100, g2_y - 145, k1[2][0][0] + 100, g2_y + 145)
    diode(drawing, k2[0][1], k2)
    g2_x = k1[0][0] - 1315
    bias_drain = parts["k2_bias"][0][0]
    stack(drawing, g2_x, g2_y, 1, 3)
    path(drawing, "met3", [(g2_x, g2_y), (g2_x, -17000)])
    stack(drawing, g2_x, -17000, 3, 4)
    path(drawing, "met4", [(g2_x, -17000), (bias_drain + 1855, -17000)])
    stack(drawing, bias_drain + 1855, -17000, 2, 4)
    path(drawing, "met2", [(bias_drain + 1855, -17000), (bias_drain, -17000)])
    stack(drawing, bias_drain, -17000, 1, 2)

    # VOUT and ks: xk2's and xk1's sources and wells
    for device, tie in ((k2, parts["k2_tie"]), (k1, parts["k1_tie"])):
        drawing.rect("met1", tie[2] - 100, device[1][0], device[0][0], device[1][1])
    vout_x = x0 + 19500
    drawing.rect("met3", right - 500, 13000, vout_x + 200, 14000)
    path(drawing, "met3", [(vout_x, 13500), (vout_x, 8500)])
    stack(drawing, vout_x, 8500, 2, 3)
    k2_tie = centre(parts["k2_tie"])
    path(drawing, "met2", [(vout_x, 8500), (k2_tie[0], 8500)])
    stack(drawing, k2_tie[0], 8500, 1, 2)
    ks = centre(ks_head)
    ks_x, k1_tie = x0 + 11700, centre(parts["k1_tie"])
    stack(drawing, *ks, 1, 2)
    path(drawing, "met2", [ks, (ks[0], -500), (ks_x, -500)])
    stack(drawing, ks_x, -500, 2, 3)
    path(drawing, "met3", [(ks_x, -500), (ks_x, 9500)])
    stack(drawing, ks_x, 9500, 3, 4)
    path(drawing, "met4", [(ks_x, 9500), (k1_tie[0], 9500)])
    stack(drawing, k1_tie[0], 9500, 1, 4)

    # ETAIL: the tail's drains, the pair's well and the degeneration resistors
    etail_y = 10500
    for x in parts["tail_drains"]:
        stack(drawing, x, etail_y, 1, 2)
    rs = parts["rs"]
    etail_x = rs[0][0][0] - 560
    low = [centre(heads[0]) for heads in rs]
    path(drawing, "met2", [(tail[0][1], etail_y), (etail_x, etail_y), (etail_x, low[0][1]), low[1]])
    for point in low:
        stack(drawing, *point, 1, 2)
    stack(drawing, tail[0][-2], top_tie - 1130, 1, 2)
    tie_x = hp_left[0][0] + 255
    path(drawing, "met2", [(tail[0][-2], top_tie - 1130), (tie_x, top_tie - 1130), (tie_x, top_tie + 205)])
    stack(drawing, tie_x, top_tie + 205, 1, 2)

    # pair: sources and drains on met2 lines, dummies shorted onto es_hp
    lines = {"es_hp": (13325, [hp_left[0][0], hp_left[0][1], hp_right[0][1], hp_right[0][2]]),
             "es_ref": (15925, [ref_middle[0][0], ref_middle[0][2]]),
             "ech": (20500, [hp_left[0][2], hp_right[0][0]] + casc[0][0][::2]),
             "ec": (22000, [ref_middle[0][1]] + casc[1][0][::2])}
    for y, strips in lines.values():
        for x in strips:
            stack(drawing, x, y, 1, 2)
        path(drawing, "met2", [(min(strips), y), (max(strips), y)])
    path(drawing, "met2", [(ref_middle[0][2], 15925), (rs[1][0][0], 15925)])
    for end, bar in ((hp_left[0][0], hp_left[2][0]), (hp_right[0][-1], hp_right[2][-1])):
        drawing.rect("met1", end - STRIP_M1 // 2, bar[1], end + STRIP_M1 // 2, hp_left[1][0])
    for heads, net in zip(rs, ("es_hp", "es_ref")):
        top_head = centre(heads[1])
        stack(drawing, top_head[0], top_head[1] - 600, 1, 3)
        path(drawing, "met3", [(top_head[0], top_head[1] - 600), (top_head[0], lines[net][0])])
        stack(drawing, top_head[0], lines[net][0], 2, 3)

    # VHP: the hp gates, Cin's bottom plate and Rin
    a_left, a_right = centre(hp_left[2][1]), centre(hp_right[2][0])
    rin_top = centre(parts["rin"][1])
    cin = parts["cin"]
    vhp_via = cin[0] - 1550
    for x in (a_left[0], a_right[0], rin_top[0]):
        stack(drawing, x, pair_gate_y, 1, 2)
    path(drawing, "met2", [(a_left[0], pair_gate_y), (rin_top[0], pair_gate_y)])
    stack(drawing, vhp_via, pair_gate_y, 2, 3)
    drawing.rect("met3", vhp_via - 300, pair_gate_y - 300, cin[0], pair_gate_y + 300)

    # VREF_PSR: a met1 trunk from the cascodes' gates down to ref_kc's, with Rin and the pair
    trunk = parts["casc_x0"] - 240
    b_gate = centre(ref_middle[2][0])
    kc_gate = centre(parts["ref_kc"][2][0])
    casc_y = centre(casc[0][2][0])[1]
    drawing.rect("met1", kc_gate[0], kc_gate[1] - 145, trunk + 200, kc_gate[1] + 145)
    drawing.rect("met1", trunk - 200, kc_gate[1] - 145, trunk + 200, casc_y + 130)
    for x in (trunk, centre(casc[0][2][0])[0], centre(casc[1][2][0])[0]):
        stack(drawing, x, casc_y, 1, 2)
    path(drawing, "met2", [(trunk, casc_y), (centre(casc[1][2][0])[0], casc_y)])
    rin_low = centre(parts["rin"][0])
    stack(drawing, trunk, 0, 1, 2)
    stack(drawing, *rin_low, 1, 2)
    path(drawing, "met2", [(trunk, 0), rin_low])
    drop_x = b_gate[0] + 900
    drawing.rect("met1", drop_x - 200, 11140, drop_x + 200, b_gate[1])
    stack(drawing, drop_x, 11300, 1, 2)
    stack(drawing, trunk, 11300, 1, 2)
    path(drawing, "met2", [(drop_x, 11300), (trunk, 11300)])
    drawing.label("met2", "VREF_PSR", trunk + 3000, 0)

    # PD and ed: the cascodes' drains down to the mirror
    drain_y = 17000
    pd_x = casc[0][0][-1] + 955
    for x in casc[0][0][1::2]:
        stack(drawing, x, drain_y, 1, 2)
    path(drawing, "met2", [(casc[0][0][1], drain_y), (pd_x, drain_y)])
    em_drain = parts["em"][0][1]
    stack(drawing, pd_x, drain_y, 1, 2)
    path(drawing, "met1", [(pd_x, drain_y), (pd_x, 9500)], 400)
    stack(drawing, pd_x, 9500, 1, 2)
    path(drawing, "met2", [(pd_x, 9500), (em_drain, 9500)])
    stack(drawing, em_drain, 9500, 1, 2)
    drawing.label("met2", "PD", casc[0][0][1] + 400, drain_y)
    ed_x = rin_top[0] + 600
    for x in casc[1][0][1::2]:
        stack(drawing, x, drain_y, 1, 2)
    path(drawing, "met2", [(casc[1][0][1], drain_y), (ed_x, drain_y)])
    stack(drawing, ed_x, drain_y, 1, 2)
    ed_gate, em_gate = centre(parts["ed"][2][0]), centre(parts["em"][2][0])
    path(drawing, "met1", [(ed_x, drain_y), (ed_x, ed_gate[1])], 400)
    stack(drawing, ed_x, ed_gate[1], 1, 2)
    for x in (ed_gate[0], em_gate[0]):
        stack(drawing, x, ed_gate[1], 1, 2)
    path(drawing, "met2", [(ed_gate[0], ed_gate[1]), (ed_x, ed_gate[1])])
    diode(drawing, parts["ed"][0][1], parts["ed"])

    # the mirror's sources onto its resistors
    for device, heads in ((parts["ed"], parts["rd"][0]), (parts["em"], parts["rd"][1])):
        drawing.rect("met1", heads[0][0], heads[0][3] - 100, heads[0][2], device[1][0] + 100)

    drawing.label("met4", "VFF", (cin[0] + cin[2]) // 2, (cin[1] + cin[3]) // 2)


if __name__ == "__main__":
    sys.exit(main())
