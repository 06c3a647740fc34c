import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44),
    "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}
RAIL_WIDTH, RAIL_PITCH = 0.3, 0.7
SD_WIDTH = 0.4

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("kasbb_ota")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
trunks = {}
rail_marks = []


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def label(layer, x, y, text):
    top.shapes(index[layer + "_label"]).insert(db.DText(text, snap(x), snap(y)))


def cuts(layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    count_x = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    start_x = snap((x1 + x2 - (count_x - 1) * pitch - size) / 2)
    start_y = snap((y1 + y2 - (count_y - 1) * pitch - size) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * pitch, start_y + j * pitch
            rect(layer, x, y, x + size, y + size)


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.19, y - 0.15, x + 0.19, y + 0.15)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# rails
# each row brings its nets out on horizontal met2 rails, and vertical met3 trunks join the rows
# with a via2 wherever a trunk crosses a rail of its own net
def pack(spans):
    tracks, number = [], {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1]):
        for track, taken in enumerate(tracks):
            if all(x1 > right + 0.5 or x2 < left - 0.5 for left, right in taken):
                taken.append((x1, x2))
                number[net] = track
                break
        else:
            number[net] = len(tracks)
            tracks.append([(x1, x2)])
    return number, len(tracks)


def spans_of(points):
    spans = {}
    for net, x in points:
        spans.setdefault(net, [x, x])
        spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
    for net in spans:
        for x in trunks.get(net, ()):
            spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
    return {net: (x1 - 0.3, x2 + 0.3) for net, (x1, x2) in spans.items()}


def draw_rails(spans, numbers, edge, direction):
    where = {}
    for net, (x1, x2) in spans.items():
        y = edge + direction * (0.35 + RAIL_WIDTH / 2 + numbers[net] * RAIL_PITCH)
        rect("met2", x1, y - RAIL_WIDTH / 2, x2, y + RAIL_WIDTH / 2)
        rail_marks.append((net, y))
        for x in trunks.get(net, ()):
            via2(x, y)
        where[net] = y
    return where


def rails_height(count):
    return 0.35 + count * RAIL_PITCH


# tap ring
def ring(x1, y1, x2, y2, kind):
    width = 0.29
    implant = "psdm" if kind == "p" else "nsdm"
    for box in ((x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)):
        rect("tap", *box)
        rect("li", *box)
        rect(implant, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        if box[2] - box[0] > box[3] - box[1]:
            cuts("licon", box[0] + 0.4, box[1] + 0.06, box[2] - 0.4, box[3] - 0.06, 0.17, 0.17)
        else:
            cuts("licon", box[0] + 0.06, box[1] + 0.4, box[2] - 0.06, box[3] - 0.4, 0.17, 0.17)
            cuts("mcon", box[0] + 0.06, box[1] + 0.4, box[2] - 0.06, box[3] - 0.4, 0.17, 0.19)


# transistor rows
# a segment is one diffusion of (finger width, l, strip nets, gate nets), and a gate net of None
# is a dummy tied to the ring. strips run up to rails over the ring and gates down to rails under it
def mos_row(kind, x_left, base, segments, ring_net, low_vt=False):
    strips, gates, diffs = [], [], []
    x = x_left
    for finger, length, strip_nets, gate_nets in segments:
        assert len(strip_nets) == len(gate_nets) + 1
        start = x
        for number, net in enumerate(strip_nets):
            strips.append((net, x + SD_WIDTH / 2, finger))
            if number < len(gate_nets):
                gates.append((gate_nets[number], x + SD_WIDTH + length / 2, length, finger))
                x += SD_WIDTH + length
        x += SD_WIDTH
        diffs.append((start, x, finger))
        x += 1.0
    x_right = x - 1.0
    ring_x1, ring_x2 = x_left - 0.6, x_right + 0.6
    sides = (ring_x1 - 0.145, ring_x2 + 0.145)

    above = spans_of([(net, centre) for net, centre, _ in strips] + [(ring_net, side) for side in sides])
    below = spans_of([(net, centre) for net, centre, _, _ in gates if net])
    above_numbers, above_count = pack(above)
    below_numbers, below_count = pack(below)

    ring_y1 = base + rails_height(below_count) + 0.29
    pad_y1 = ring_y1 + 0.4
    pad_y2 = pad_y1 + 0.33
    diff_y1 = pad_y2 + 0.27
    tallest = max(finger for *_, finger in diffs)
    ring_y2 = diff_y1 + tallest + 0.6
    ring(ring_x1, ring_y1, ring_x2, ring_y2, "n" if kind == "p" else "p")
    if kind == "p":
        rect("nwell", ring_x1 - 0.47, ring_y1 - 0.47, ring_x2 + 0.47, ring_y2 + 0.47)
    upper = draw_rails(above, above_numbers, ring_y2 + 0.29, 1)
    lower = draw_rails(below, below_numbers, ring_y1 - 0.29, -1)
    strip_top = ring_y2 + 0.29 + rails_height(above_count)
    gate_bottom = ring_y1 - 0.29 - rails_height(below_count)

    implant = "psdm" if kind == "p" else "nsdm"
    for x1, x2, finger in diffs:
        rect("diff", x1, diff_y1, x2, diff_y1 + finger)
        rect(implant, x1 - 0.125, diff_y1 - 0.125, x2 + 0.125, diff_y1 + finger + 0.125)
        if low_vt:
            rect("lvtn", x1 - 0.25, diff_y1 - 0.25, x2 + 0.25, diff_y1 + finger + 0.25)

    for net, centre, finger in strips:
        cuts("licon", centre - 0.085, diff_y1 + 0.1, centre + 0.085, diff_y1 + finger - 0.1, 0.17, 0.17)
        cuts("mcon", centre - 0.085, diff_y1 + 0.1, centre + 0.085, diff_y1 + finger - 0.1, 0.17, 0.19)
        rect("li", centre - 0.085, diff_y1, centre + 0.085, diff_y1 + finger)
        rect("met1", centre - 0.13, diff_y1 + 0.03, centre + 0.13, strip_top)
        via1(centre, upper[net])

    for net, centre, length, finger in gates:
        half = max(length, 0.27) / 2
        rect("poly", centre - length / 2, pad_y2, centre + length / 2, diff_y1 + finger + 0.13)
        rect("poly", centre - half, pad_y1, centre + half, pad_y2)
        rect("licon", centre - 0.085, pad_y1 + 0.08, centre + 0.085, pad_y2 - 0.08)
        rect("li", centre - 0.085, pad_y1, centre + 0.085, pad_y2)
        if net is None:
            rect("li", centre - 0.085, ring_y1 - 0.1, centre + 0.085, pad_y1)
            continue
        rect("mcon", centre - 0.085, pad_y1 + 0.08, centre + 0.085, pad_y2 - 0.08)
        rect("met1", centre - 0.13, gate_bottom, centre + 0.13, pad_y2 - 0.02)
        via1(centre, lower[net])
    contacted = [centre for net, centre, _, _ in gates]
    rect("npc", min(contacted) - 0.2, pad_y1 - 0.02, max(contacted) + 0.2, pad_y2 + 0.02)

    for side in sides:
        rect("met1", side - 0.13, ring_y1 - 0.29, side + 0.13, strip_top)
        via1(side, upper[ring_net])
    return strip_top


def row_width(segments):
    return sum(len(gates) * (length + SD_WIDTH) + SD_WIDTH for _, length, _, gates in segments) + len(segments) - 1


def centred(kind, base, segments, ring_net, low_vt=False):
    return mos_row(kind, -row_width(segments) / 2, base, segments, ring_net, low_vt)


# poly resistors
# the head runs 2.08 um past the body, so Magic finds the 2.16 um contact region that its
# res_high_po recipe needs
HEAD = 2.08


# a chain is (x, w, l, strips, bottom net, top net, step), its strips joined in series
# alternately at top and bottom by li
def resistor_row(base, chains):
    heads, poly = [], []
    for x, width, length, count, bottom_net, top_net, step in chains:
        for number in range(count):
            centre = x + number * step
            poly.append((centre, width, length))
            if number == 0:
                heads.append((bottom_net, centre, width, "bottom", length))
            if number == count - 1:
                heads.append((top_net, centre, width, "top" if count % 2 else "bottom", length))
    tallest = max(length for _, _, length in poly)
    left = min(centre - width / 2 for centre, width, _ in poly) - 1.0
    right = max(centre + width / 2 for centre, width, _ in poly) + 1.0
    sides = (left - 0.145, right + 0.145)
    above = spans_of([(net, centre) for net, centre, _, end, _ in heads if end == "top"] + [("vss", side) for side in sides])
    below = spans_of([(net, centre) for net, centre, _, end, _ in heads if end == "bottom"])
    above_numbers, above_count = pack(above)
    below_numbers, below_count = pack(below)
    ring_y1 = base + rails_height(below_count) + 0.29
    y0 = ring_y1 + 1.0
    ring_y2 = y0 + 2 * HEAD + tallest + 1.0
    ring(left, ring_y1, right, ring_y2, "p")
    upper = draw_rails(above, above_numbers, ring_y2 + 0.29, 1)
    lower = draw_rails(below, below_numbers, ring_y1 - 0.29, -1)
    strip_top = ring_y2 + 0.29 + rails_height(above_count)
    strip_bottom = ring_y1 - 0.29 - rails_height(below_count)

    for centre, width, length in poly:
        x1, x2 = centre - width / 2, centre + width / 2
        body1, body2 = y0 + HEAD, y0 + HEAD + length
        rect("poly", x1, y0, x2, body2 + HEAD)
        rect("polyres", x1, body1, x2, body2)
        rect("npc", x1 - 0.095, y0 - 0.095, x2 + 0.095, body2 + HEAD + 0.095)
        columns = [centre] if width < 1 else [centre - width / 2 + 0.35, centre + width / 2 - 0.35]
        for column in columns:
            rect("licon", column - 0.095, body1 - 2.0, column + 0.095, body1)
            rect("licon", column - 0.095, body2, column + 0.095, body2 + 2.0)
        rect("li", x1, body1 - HEAD, x2, body1 + 0.08)
        rect("li", x1, body2 - 0.08, x2, body2 + HEAD)
    for x, width, length, count, _, _, step in chains:
        centres = sorted(x + number * step for number in range(count))
        x1, x2 = centres[0] - width / 2, centres[-1] + width / 2
        grow = max(0.2, (1.27 - (x2 - x1)) / 2)
        rect("rpm", x1 - grow, y0 - 0.2, x2 + grow, y0 + 2 * HEAD + length + 0.2)
        rect("psdm", x1 - grow, y0 - 0.2, x2 + grow, y0 + 2 * HEAD + length + 0.2)
        for number in range(count - 1):
            x1, x2 = sorted((x + number * step, x + (number + 1) * step))
            x1, x2 = x1 - width / 2, x2 + width / 2
            if number % 2 == 0:
                rect("li", x1, y0 + HEAD + length - 0.08, x2, y0 + 2 * HEAD + length)
            else:
                rect("li", x1, y0, x2, y0 + HEAD + 0.08)
    for net, centre, width, end, length in heads:
        x1, x2 = centre - width / 2 + 0.02, centre + width / 2 - 0.02
        if end == "top":
            y1, y2 = y0 + HEAD + length, y0 + 2 * HEAD + length
            cuts("mcon", x1, y1 + 0.05, x2, y2 - 0.05, 0.17, 0.19)
            rect("met1", x1 - 0.03, y1 + 0.02, x2 + 0.03, strip_top)
            via1(centre, upper[net])
        else:
            y1, y2 = y0, y0 + HEAD
            cuts("mcon", x1, y1 + 0.05, x2, y2 - 0.05, 0.17, 0.19)
            rect("met1", x1 - 0.03, strip_bottom, x2 + 0.03, y2 - 0.02)
            via1(centre, lower[net])
    for side in sides:
        rect("met1", side - 0.13, ring_y1 - 0.29, side + 0.13, strip_top)
        via1(side, upper["vss"])
    return strip_top, upper, lower


# mim capacitors
# the met3 plate is drawn apart, so stacked capacitors can share one
def mim(x1, y1, x2, y2):
    rect("capm", x1, y1, x2, y2)
    cuts("via3", x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3, 0.2, 0.4)
    rect("met4", x1 + 0.15, y1 + 0.15, x2 - 0.15, y2 - 0.15)


# trunks, inner to outer, mirrored about x = 0
order = [("tail", "tail"), ("tailc", "tailc"), ("cmg", "cmr"), ("c1", "c2"), ("x1", "x2"), ("outp", "outn"),
         ("bleed1", "bleed2"), ("ib", "ib"), ("cms", "vcm"), ("vdd", "vdd"), ("vss", "vss")]
for number, (left, right) in enumerate(order):
    trunks.setdefault(left, []).append(-40.5 - number)
    trunks.setdefault(right, []).append(40.5 + number)
trunks["z1"], trunks["z2"] = [-22.0], [22.0]
trunks["sensep"], trunks["sensen"] = [-1.5], [1.5]


def alternate(first, other, count):
    return [first if number % 2 == 0 else other for number in range(count)]


# two-finger units round their drain, in the order given, and a dummy at each end
def common_centroid(units, drain_a, drain_b, gate_a, gate_b, source):
    strips, gates = [source, source], [None]
    for unit in units:
        drain, gate = (drain_a, gate_a) if unit == "A" else (drain_b, gate_b)
        strips += [drain, source]
        gates += [gate, gate]
    return strips + [source], gates + [None]


y = 0.0

# output stage nfets, common centroid
y = centred("n", y, [(10, 0.5, ["outp", "vss", "outn", "vss", "outp", "vss", "outn", "vss", "outp"],
                      ["x1", "x2", "x2", "x1", "x1", "x2", "x2", "x1"])], "vss") + 0.3

# first-stage loads, ABBA, low vt
y = centred("n", y, [(5, 5, ["x1", "vss", "x2", "vss", "x1"], ["cmg"] * 4)], "vss", low_vt=True) + 0.3

# cmfb diodes, ABBA, low vt
y = centred("n", y, [(4.725, 5, ["cmg", "vss", "cmr", "vss", "cmg"], ["cmg", "cmr", "cmr", "cmg"])], "vss", low_vt=True) + 0.3

# cascodes, each in the well of its own source
cascode = [(10, 0.5, alternate("x1", "c1", 11), ["vss"] * 10)]
width = row_width(cascode)
mos_row("p", -width - 2.0, y, cascode, "c1")
y = mos_row("p", 2.0, y, [(10, 0.5, alternate("x2", "c2", 11), ["vss"] * 10)], "c2") + 0.3

# input pair, common centroid in the tail well
y = centred("p", y, [(20, 0.2, *common_centroid("ABBA" * 8, "c1", "c2", "inp", "inn", "tail"))], "tail") + 0.3

# cmfb pair, common centroid in a well on vdd
y = centred("p", y, [(15, 0.18, *common_centroid("ABBA" * 6, "cmg", "cmr", "cms", "vcm", "tailc"))], "vdd") + 0.3

# current sources on ib, mirror symmetric
left_main = alternate("outp", "vdd", 26) + alternate("tail", "vdd", 6) + alternate("tailc", "vdd", 6)
right_main = [{"outp": "outn"}.get(net, net) for net in reversed(left_main)]
y = centred("p", y, [(5, 0.5, ["x1", "bleed1"], ["ib"]), (10, 0.5, left_main, ["ib"] * 37),
                     (5, 0.5, ["ib", "vdd", "ib"], ["ib", "ib"]), (10, 0.5, right_main, ["ib"] * 37),
                     (5, 0.5, ["bleed2", "x2"], ["ib"])], "vdd") + 0.3

# resistors: sense chains at the centre, then the nulling and bleed resistors
y, upper, lower = resistor_row(y, [
    (-2.0, 0.35, 30, 9, "sensep", "cms", -0.95), (-13.0, 1.41, 4, 1, "x1", "z1", 0),
    (-17.0, 0.35, 20, 1, "vdd", "bleed1", 0),
    (2.0, 0.35, 30, 9, "sensen", "cms", 0.95), (13.0, 1.41, 4, 1, "x2", "z2", 0),
    (17.0, 0.35, 20, 1, "vdd", "bleed2", 0)])

# capacitors: miller pairs at the sides, sense leads at the centre
cap_y = y + 3.0
for side, zero, sense in ((-1, "z1", "sensep"), (1, "z2", "sensen")):
    outer = min(side * 46.0, side * 21.0)
    rect("met3", outer, cap_y, outer + 25.2, cap_y + 50.8)
    mim(outer + 0.3, cap_y + 0.3, outer + 24.9, cap_y + 24.9)
    mim(outer + 0.3, cap_y + 25.9, outer + 24.9, cap_y + 50.5)
    rect("met4", outer + 0.45, cap_y + 24.7, outer + 24.75, cap_y + 26.1)
    rect("met4", trunks[zero][0] - 0.2, upper[zero], trunks[zero][0] + 0.2, cap_y + 1.0)
    via3(trunks[zero][0], upper[zero])
    small = sorted((side * 2.4, side * 19.0))
    rect("met3", small[0], cap_y, small[1], cap_y + 16.6)
    mim(small[0] + 0.3, cap_y + 0.3, small[1] - 0.3, cap_y + 16.3)
    tab = side * 6.0
    rect("met3", tab - 0.2, upper["cms"], tab + 0.2, cap_y)
    via2(tab, upper["cms"])
    probe = trunks[sense][0]
    rect("met4", probe - 0.2, lower[sense], probe + 0.2, cap_y + 1.5)
    rect("met4", probe, cap_y + 0.5, small[1] - 1.0 if side < 0 else small[0] + 1.0, cap_y + 1.5)
    via3(probe, lower[sense])
    label("met4", probe, cap_y - 1.0, sense)

# trunks
for net, places in trunks.items():
    heights = [height for name, height in rail_marks if name == net]
    if net in ("outp", "outn"):
        heights.append(cap_y + 1.0)
    for x in places:
        if net not in ("z1", "z2", "sensep", "sensen"):
            rect("met3", x - 0.2, min(heights) - 0.2, x + 0.2, max(heights) + 0.2)

# ports
for net in ("outp", "outn", "vcm", "ib", "vdd", "vss"):
    label("met3", trunks[net][0], min(height for each, height in rail_marks if each == net), net)
for net in ("inp", "inn"):
    height = next(height for each, height in rail_marks if each == net)
    label("met2", -10.0 if net == "inp" else 10.0, height, net)

output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/kasbb_ota.gds")
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
