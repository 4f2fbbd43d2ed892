import os

import pya

out = "build/layout"
plot = os.environ.get("LAYOUT_PLOT", "")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("delay_line")

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
layer = {name: ly.layer(*number) for name, number in layers.items()}
text = {name: ly.layer(number, 25) for name, number in (("m1", 8), ("m2", 10), ("m3", 30), ("m4", 50))}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(name, metal, x, y):
    top.shapes(text[metal]).insert(pya.DText(name, snap(x), snap(y)))


def via(x, y, low, high, pads=True):
    for level in range(low, high):
        rect(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        if pads is True or level in pads:
            rect(f"m{level}", x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def hline(metal, x1, x2, y, width=0.3):
    rect(metal, min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)


def vline(metal, x, y1, y2, width=0.3):
    low, high = min(y1, y2) - 0.2, max(y1, y2) + 0.2
    if high - low < 0.6:
        high = low + 0.6
    rect(metal, x - width / 2, low, x + width / 2, high)


def riser(x, y_gate, y_line):
    if y_line > y_gate:
        rect("m1", x - 0.15, y_gate, x + 0.15, y_line + 0.2)
    else:
        rect("m1", x - 0.15, y_line - 0.2, x + 0.15, y_gate)
    via(x, y_line, 1, 2, pads=[])


def drop(x, y, metal, pads=()):
    low, high = sorted((metal, 3))
    via(x, y, low, high, pads=list(pads))


def column(x, y1, y2, first=2, second=4, pads=()):
    vline("m3", x, y1, y2)
    drop(x, y1, first, pads)
    drop(x, y2, second, pads)


def contacts(x1, x2, y):
    count = int((x2 - x1 - 0.16) / 0.36) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for n in range(count):
        rect("cont", start + n * 0.36 - 0.08, y - 0.08, start + n * 0.36 + 0.08, y + 0.08)


def ptap(x1, x2, y):
    rect("activ", x1, y, x2, y + 0.6)
    rect("psd", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.7)
    rect("m1", x1, y, x2, y + 0.6)
    contacts(x1 + 0.1, x2 - 0.1, y + 0.3)


def ntap(x1, x2, y):
    rect("activ", x1, y, x2, y + 0.6)
    rect("m1", x1, y, x2, y + 0.6)
    contacts(x1 + 0.1, x2 - 0.1, y + 0.3)


class Mos:
    def __init__(self, kind, x, y, finger, length, ng, span=None):
        cell = ly.create_cell(kind, "SG13_dev", {"w": f"{finger * ng:.6g}u", "l": f"{length:g}u", "ng": ng})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        self.x, self.y, self.finger, self.length, self.ng = snap(x), snap(y), finger, length, ng
        self.pitch = 0.38 + length
        self.width = 0.30 + ng * self.pitch
        self.left, self.right = span or (self.x, self.x + self.width)
        self.gates = {}

    def strip(self, n):
        return self.x + 0.15 + n * self.pitch

    def sources(self):
        return list(range(0, self.ng + 1, 2))

    def drains(self):
        return list(range(1, self.ng + 1, 2))

    def gate(self, side="top"):
        ys = (self.y + self.finger + 0.15, self.y + self.finger + 0.48) if side == "top" else (self.y - 0.48, self.y - 0.15)
        centre = (ys[0] + ys[1]) / 2 + (0.015 if side == "top" else -0.015)
        middles = [self.x + 0.34 + self.length / 2 + n * self.pitch for n in range(self.ng)]
        rect("poly", min(self.x + 0.34, middles[0] - 0.15), ys[0], max(self.x + 0.34 + self.length + (self.ng - 1) * self.pitch, middles[-1] + 0.15), ys[1])
        for middle in middles:
            rect("cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
        rect("m1", self.left, centre - 0.13, self.right, centre + 0.13)
        self.gates[side] = centre
        return centre

    def strap(self, strips, y, x1=None, x2=None):
        for n in strips:
            via(self.strip(n), y, 1, 2, pads=[1])
        xs = [self.strip(n) for n in strips] + [value for value in (x1, x2) if value is not None]
        if max(xs) - min(xs) < 0.2:
            xs += [min(xs) - 0.1, max(xs) + 0.1]
        hline("m2", min(xs), max(xs), y)

    def extend(self, strips, y):
        for n in strips:
            rect("m1", self.strip(n) - 0.08, self.y + self.finger / 2, self.strip(n) + 0.08, y)


# finger width and length of the matched groups, in um
pair_finger, pair_length = 4.0, 0.26
tail_finger, tail_length = 1.0, 0.5
load_finger, load_length = 2.83, 0.37

# heights in every slice, in um
slice_width = 25.0
aux_rail, aux_row = -5.3, -4.0
cap_gate = aux_row + 2.33
bus = {"gate1": 0.5, "gate0": 1.2, "nbias": 1.9, "vpl": 13.4, "vplhigh": 14.0}
tail_row, low_rail, pair_row = 3.0, 4.7, 6.0
pair_strap = {"tail": 6.5, "a": 7.9, "b": 9.3}
gate_line = {"in_p": 11.0, "in_n": 11.6, "selbp": 12.2, "selbn": 12.8}
load_row, high_rail, switch_row, top_rail = 15.0, 18.5, 20.0, 25.0
load_strap = {"p": 15.45, "n": 17.4}
switch_strap = {"outer_p": 20.45, "outer_n": 21.45, "mid_p": 22.45, "mid_n": 23.45}
switch_drain, switch_source = 20.45, {"p": 21.45, "n": 22.45}
switch_line = 24.33
# the p and n links of a stage on m4 and m5, 2.9 um apart
link = {"p": 11.7, "n": 14.6}
in_n_drop, in_n_via = 11.0, 12.5
track = {"selbp": 26.4, "selbn": 27.1, "replica": 11.0, "ring": 25.0, "ringb": 25.7}
stage_columns = {"in_n": 1.7, "selbp": 2.4, "selbn": 3.1, "tail": 4.4, "vss": 5.1, "ringb": 6.5,
                 "out_n": 15.77, "out_p": 12.5}
select_columns = {"in_p": 0.8, "in_n": 2.6, "selbp": 4.4, "selbn": 6.2, "ring": 1.5, "ring2": 3.3, "ringb": 5.1,
                  "ringb2": 6.9, "tail": 8.0, "vss": 8.7, "out_n": 15.77, "out_p": 12.5}
replica_columns = dict(stage_columns, out_p=23.3)


# band fingers at the centre and both ends, dummies outside
def tail_devices(x0, finger, tail_column):
    x = x0 + 0.9
    placed = []
    for net, ng in (("dummy", 1), ("gate1", 3), ("nbias", 4), ("gate0", 3), ("nbias", 5), ("gate1", 3), ("dummy", 1)):
        device = Mos("nmos", x, tail_row, finger, tail_length, ng)
        device.gate("bottom")
        device.extend(device.sources(), low_rail + 0.3)
        placed.append((net, device))
        x += device.width + 0.6
    for net, device in placed:
        if net == "dummy":
            device.extend(device.drains(), low_rail + 0.3)
            rect("m1", device.strip(0) - 0.08, device.gates["bottom"], device.strip(0) + 0.08, device.y + 0.2)
            continue
        riser(device.x + device.width / 2, device.gates["bottom"], bus[net])
        device.strap(device.drains(), tail_row + 0.5)
    first, last = placed[1][1], placed[-2][1]
    xs = [x0 + tail_column, first.strip(1), last.strip(last.drains()[-1])]
    hline("m2", min(xs), max(xs), tail_row + 0.5)


# dummies at both ends of the pair row
def pair_devices(x0, order):
    x = x0 + (slice_width - (2 * 0.94 + len(order) * 1.58 + (len(order) + 1) * 0.6)) / 2
    placed = []
    for name in ["dummy"] + order + ["dummy"]:
        device = Mos("nmos", x, pair_row, pair_finger, pair_length, 1 if name == "dummy" else 2)
        device.gate("top")
        placed.append((name, device))
        x += device.width + 0.6
    return placed


# load halves in common centroid, dummies at both ends
def load_devices(x0, order):
    x = x0 + 6.5
    placed = []
    for name in ["dummy"] + order + ["dummy"]:
        device = Mos("pmos", x, load_row, load_finger, load_length, 1)
        device.gate("bottom")
        device.extend(device.sources(), high_rail + 0.3)
        if name == "dummy":
            device.extend(device.drains(), high_rail + 0.3)
            rect("m1", device.strip(0) - 0.08, device.gates["bottom"], device.strip(0) + 0.08, device.y + 0.2)
        else:
            side, net = name.split()
            riser(device.x + device.width / 2, device.gates["bottom"], bus[net])
            device.strap(device.drains(), load_strap[side])
        placed.append((name, device))
        x += device.width + 1.0
    return placed


# a drain strip up to m4 and across to its output column
def lift(x, y, column_x):
    via(x, y, 1, 4, pads=[1, 2, 3])
    hline("m4", x, column_x, y)


def rails(x0, x1):
    ptap(x0, x1, low_rail)
    ntap(x0, x1, high_rail)


# one slice of the row: select, stage, last, dummy or replica
def stage(x0, kind):
    offsets = {"select": select_columns, "replica": replica_columns}.get(kind, stage_columns)
    at = {name: x0 + value for name, value in offsets.items()}
    rails(x0, x0 + slice_width)
    ntap(x0, x0 + slice_width, top_rail)
    rect("m1", x0 + 0.2, high_rail, x0 + 0.6, top_rail + 0.6)
    tail_devices(x0, tail_finger, offsets["tail"])

    # pair row
    if kind == "select":
        order = ["ap", "an", "bp", "bn", "bn", "bp", "an", "ap"]
        nets = {"ap": ("in_p", "a"), "an": ("in_n", "b"), "bp": ("selbp", "a"), "bn": ("selbn", "b")}
    else:
        order = ["a", "b", "b", "a"]
        nets = {"a": ("in_p", "a"), "b": ("in_n", "b")}
    if kind == "replica":
        nets["a"] = None
    linked = kind in ("stage", "last", "dummy")
    risers = {}
    bars = []
    for name, device in pair_devices(x0, order):
        if name == "dummy" or nets[name] is None:
            device.extend(device.sources() + device.drains(), low_rail + 0.3)
            rect("m1", device.strip(0) - 0.08, device.y + device.finger - 0.2, device.strip(0) + 0.08, device.gates["top"])
            continue
        line, drain = nets[name]
        x = device.x + device.width / 2
        if linked and line == "in_n":
            bars.append(device)
        else:
            riser(x, device.gates["top"], gate_line[line])
            risers.setdefault(line, []).append(x)
        device.strap(device.sources(), pair_strap["tail"], x1=at["tail"])
        if drain == "a" and kind == "select" and device.strip(1) < at["tail"]:
            # the selector's outer drain sits among the control columns, so it joins the next one on m2
            device.strap(device.drains(), pair_strap["a"], x2=device.strip(1) + 2 * (device.width + 0.6))
        elif drain == "a" and kind != "replica":
            lift(device.strip(1), pair_strap["a"], at["out_n"])
        else:
            device.strap(device.drains(), pair_strap[drain], x2=at["out_n" if drain == "a" else "out_p"])
    column(at["tail"], tail_row + 0.5, pair_strap["tail"], 2, 2)
    for line, xs in risers.items():
        hline("m2", min(xs) if linked else at[line], max(xs), gate_line[line])

    # links from the slice before, in_p onto its gate line, in_n onto the joined gate bars of the inner pair
    if linked:
        x = min(risers["in_p"])
        column(x, gate_line["in_p"], link["p"], 2, 4)
        hline("m4", x0 - slice_width + stage_columns["out_p"], x, link["p"])
        y = bars[0].gates["top"]
        rect("m1", bars[0].right, y - 0.13, bars[1].left, y + 0.13)
        x = x0 + in_n_drop
        riser(x, y, in_n_via)
        via(x, in_n_via, 2, 3, pads=[2, 3])
        vline("m3", x, in_n_via, link["n"])
        drop(x, link["n"], 5, pads=[4])
        hline("m5", x0 - slice_width + stage_columns["out_n"], x, link["n"])
    if kind == "replica":
        column(at["in_n"], gate_line["in_n"], high_rail + 0.3, 2, 1, pads=[2])

    # loads
    order = ["p vpl", "n vplhigh", "n vpl", "p vplhigh"] if kind != "replica" else ["p vpl", "dummy", "dummy", "p vplhigh"]
    loads = [(name[0], device) for name, device in load_devices(x0, order) if name != "dummy"]
    for side in ("p", "n"):
        xs = [device.strip(1) for name, device in loads if name == side]
        if side == "n" and xs:
            for x in xs:
                lift(x, load_strap["n"], at["out_n"])
        elif xs:
            hline("m2", min(xs + [at["out_" + side]]), max(xs + [at["out_" + side]]), load_strap[side])

    # output columns
    if kind == "replica":
        vline("m3", at["out_p"], pair_strap["b"], load_strap["p"])
        for y in (pair_strap["b"], load_strap["p"]):
            drop(at["out_p"], y, 2)
        drop(at["out_p"], track["replica"], 4)
    else:
        low = cap_gate if kind in ("select", "dummy") else None
        high = kind in ("stage", "last")
        # the dummy's p output runs up to the n strap, which evens out the wiring of its two outputs
        top = {"p": load_strap["n"] if kind == "dummy" else load_strap["p"], "n": load_strap["n"]}
        vline("m3", at["out_n"], low if low is not None else pair_strap["a"], switch_drain if high else top["n"])
        vline("m3", at["out_p"], low if low is not None else pair_strap["b"], switch_drain if high else top["p"])
        for y in (pair_strap["a"], load_strap["n"]):
            drop(at["out_n"], y, 4)
        for y in (pair_strap["b"], load_strap["p"]):
            drop(at["out_p"], y, 2)
        if kind != "dummy":
            drop(at["out_p"], link["p"], 4)
            drop(at["out_n"], link["n"], 5, pads=[4])

    # switch row, with the drain of each output switch under its output
    if kind in ("stage", "last", "select"):
        switches = {}
        for side in ("p", "n"):
            x = {"p": x0 + 17.5, "n": x0 + 14.0}[side] if kind == "select" else at["out_" + side] - 0.66
            device = Mos("pmos", x, switch_row, 4.0, 0.13, 2)
            device.gate("top")
            switches[side] = device
            if kind == "select":
                device.strap(device.drains(), switch_strap["mid_" + side])
            else:
                device.strap(device.drains(), switch_drain)
                drop(at["out_" + side], switch_drain, 2)
        outer = {side: switch_strap["outer_" + side] for side in ("p", "n")} if kind == "select" else switch_source
        # the same gate line in every slice, on vdd where the switch stays open
        hline("m2", at["ring" if kind == "select" else "ringb"], max(device.right for device in switches.values()), switch_line)
        for device in switches.values():
            for n in range(device.ng):
                via(device.x + 0.34 + device.length / 2 + n * device.pitch, switch_line, 1, 2, pads=[])
        if kind == "stage":
            for side, device in switches.items():
                rect("m1", device.left, device.gates["top"], device.right, top_rail + 0.3)
                device.strap(device.sources(), outer[side], x1=at["vss"])
            column(at["vss"], low_rail + 0.3, outer["n"], 1, 2, pads=[2])
            drop(at["vss"], outer["p"], 2)
        else:
            net = "ring" if kind == "select" else "ringb"
            column(at[net], switch_line, track[net], 2, 4)
            targets = {"p": "in_p", "n": "in_n"} if kind == "select" else {"p": "selbn", "n": "selbp"}
            for side, device in switches.items():
                device.strap(device.sources(), outer[side], x1=at[targets[side]])
                drop(at[targets[side]], outer[side], 2)
            if kind == "select":
                vline("m3", at["in_p"], aux_row, outer["p"])
                vline("m3", at["in_n"], aux_row, outer["n"])
                drop(at["in_p"], gate_line["in_p"], 2)
                drop(at["in_n"], gate_line["in_n"], 2)
                for net in ("selbp", "selbn"):
                    vline("m3", at[net], aux_row, track[net])
                    via(at[net], gate_line[net], 2, 3, pads=[])
                    via(at[net], track[net], 3, 4, pads=[])
                for net, side in (("inp", "p"), ("inn", "n")):
                    label(net, "m2", switches[side].strip(1), switch_strap["mid_" + side])
            else:
                column(at["selbp"], outer["n"], track["selbp"], 2, 4)
                column(at["selbn"], outer["p"], track["selbn"], 2, 4)
    return at


# low row of the selector and dummy slices
def aux(x0, kind, at):
    ptap(x0, x0 + slice_width, aux_rail)
    column(at["vss"], aux_rail + 0.3, low_rail + 0.3, 1, 1, pads=[2])
    if kind == "select":
        for drain, gate in (("in_p", "ring"), ("in_n", "ring2"), ("selbp", "ringb"), ("selbn", "ringb2")):
            x = at[drain] - 0.66
            device = Mos("nmos", x, aux_row, 0.5, 0.13, 1, span=(x, at[gate] + 0.25))
            device.gate("top")
            device.extend(device.sources(), aux_rail + 0.3)
            via(device.strip(1), aux_row + 0.25, 1, 3, pads=[1, 2])
            net = gate.rstrip("2")
            column(at[gate], device.gates["top"], track[net], 1, 4, pads=[2])
        caps = (("out_p", x0 + 11.7, 1, 0.9), ("out_n", x0 + 15.0, 1, 0.9))
    else:
        caps = (("out_p", x0 + 7.5, 4, 1.3), ("out_n", x0 + 15.0, 4, 1.3))
    # each cap under its output column
    for side, x, ng, length in caps:
        device = Mos("nmos", x, aux_row, 2.0, length, ng)
        device.gate("top")
        device.extend(device.sources() + device.drains(), aux_rail + 0.3)
        via(at[side], device.gates["top"], 1, 3, pads=[2])


rect("nwell", -0.5, load_row - 0.7, 7 * slice_width + 0.5, top_rail + 0.9)
kinds = ["select", "stage", "stage", "stage", "last", "dummy", "replica"]
columns = [stage(n * slice_width, kind) for n, kind in enumerate(kinds)]
aux(0, "select", columns[0])
aux(5 * slice_width, "dummy", columns[5])
row_end = len(kinds) * slice_width
# feedback lines above the top rail, clear of every stage output
hline("m4", columns[0]["selbp"], columns[4]["selbp"], track["selbp"])
hline("m4", columns[0]["selbn"], columns[4]["selbn"], track["selbn"])
for n in range(1, 5):
    label(f"s{n}p", "m3", columns[n]["out_p"], load_strap["p"])
    label(f"s{n}n", "m3", columns[n]["out_n"], load_strap["n"])
label("linp", "m3", columns[0]["out_p"], load_strap["p"])
label("linn", "m3", columns[0]["out_n"], load_strap["n"])
label("vss", "m1", 1.0, low_rail + 0.3)
label("vdd", "m1", 1.0, high_rail + 0.3)

# bias, beside the row, on m4 tracks 0.7 um apart counted from the replica line
bias_track = {"nbias": -19, "gate0": -18, "gate1": -17, "gate2": -16, "vpl": -15, "vplhigh": -14, "ib": -13, "pbias": -12,
              "pquiet": -11, "pfine": -10, "nfine": -9, "nfine_src": -8, "pfine_src": -7, "band0": -6, "band0b": -5,
              "band1": -4, "band1b": -3, "band2": -2, "band2b": -1, "replica": 0, "vctl": 1, "vsw": 2, "replow": 3,
              "swlow": 4, "amptail": 5, "mirror": 6, "vdd": 7, "vss": 8, "ring": 20, "ringb": 21}
track.update({net: 11.0 + 0.7 * k for net, k in bias_track.items()})
taps = {net: [] for net in bias_track}
taps["replica"].append(columns[6]["out_p"])
taps["ring"].append(columns[0]["ring"])
taps["ringb"].append(columns[0]["ringb"])


def tap(net, x, y, metal, pads=()):
    column(x, y, track[net], metal, 4, pads)
    taps[net].append(x)


x = row_end + 2.5
for net, y in bus.items():
    hline("m2", 0.5, x, y)
    tap(net, x, y, 2)
    x += 0.7
tap("vss", x, low_rail + 0.3, 1, pads=[2])
tap("vdd", x + 0.7, high_rail + 0.3, 1, pads=[2])
bias_start = x + 4.5
cap_start = bias_start + 2.5

zones = {"n1": (tail_row, "bottom", "vss", low_rail + 0.3), "n2": (pair_row, "top", "vss", low_rail + 0.3),
         "p1": (load_row, "bottom", "vdd", high_rail + 0.3), "well": (22.8, "top", None, 21.8)}
bias = [
    # unit diodes and band switches
    ("n1", "nmos", 1.0, 0.5, 9, "nbias", "nbias", "vss"),
    ("n1", "nmos", 1.0, 0.5, 13, "nbias", "gate2", "vss"),
    ("n1", "nmos", 0.5, 0.13, 1, "gate0", "band0b", "vss"),
    ("n1", "nmos", 0.5, 0.13, 1, "gate1", "band1b", "vss"),
    ("n1", "nmos", 0.5, 0.13, 1, "gate2", "band2", "vss"),
    ("n2", "nmos", 2.0, 0.13, 4, "gate0", "band0", "nbias"),
    ("n2", "nmos", 2.0, 0.13, 4, "gate1", "band1", "nbias"),
    ("n2", "nmos", 2.0, 0.13, 2, "gate2", "band2b", "nbias"),
    # control complements
    ("n1", "nmos", 0.5, 0.13, 1, "ringb", "ring", "vss"),
    ("p1", "pmos", 1.0, 0.13, 1, "ringb", "ring", "vdd"),
    ("n1", "nmos", 0.5, 0.13, 1, "band0b", "band0", "vss"),
    ("p1", "pmos", 1.0, 0.13, 1, "band0b", "band0", "vdd"),
    ("n1", "nmos", 0.5, 0.13, 1, "band1b", "band1", "vss"),
    ("p1", "pmos", 1.0, 0.13, 1, "band1b", "band1", "vdd"),
    ("n1", "nmos", 0.5, 0.13, 1, "band2b", "band2", "vss"),
    ("p1", "pmos", 1.0, 0.13, 1, "band2b", "band2", "vdd"),
    # input current and fixed share
    ("n2", "nmos", 2.0, 1.0, 2, "ib", "ib", "vss"),
    ("n2", "nmos", 2.0, 1.0, 2, "pbias", "ib", "vss"),
    ("p1", "pmos", 2.0, 1.0, 2, "pbias", "pbias", "vdd"),
    ("p1", "pmos", 1.8, 1.0, 6, "nbias", "pquiet", "vdd"),
    # fine control
    ("n2", "nmos", 2.0, 0.5, 2, "pfine", "vctl", "nfine_src"),
    ("p1", "pmos", 2.0, 0.5, 4, "pfine", "pfine", "vdd"),
    ("p1", "pmos", 2.0, 0.5, 4, "nbias", "pfine", "vdd"),
    ("n2", "nmos", 1.5, 1.0, 2, "nfine", "nfine", "vss"),
    ("n2", "nmos", 1.5, 1.0, 2, "nbias", "nfine", "vss"),
    # band2 load switches
    ("n2", "nmos", 1.0, 0.13, 1, "vplhigh", "band2", "vpl"),
    ("p1", "pmos", 1.0, 0.13, 1, "vplhigh", "band2b", "vpl"),
    ("p1", "pmos", 0.5, 0.13, 1, "vplhigh", "band2", "vdd"),
    # level shifts and replica amplifier
    ("n2", "nmos", 2.0, 0.26, 1, "vdd", "replica", "replow"),
    ("n2", "nmos", 2.0, 0.26, 1, "vdd", "vsw", "swlow"),
    ("n2", "nmos", 2.0, 1.0, 1, "replow", "ib", "vss"),
    ("n2", "nmos", 2.0, 1.0, 1, "swlow", "ib", "vss"),
    ("p1", "pmos", 2.0, 1.0, 2, "amptail", "pquiet", "vdd"),
    ("n2", "nmos", 2.0, 1.0, 2, "mirror", "mirror", "vss"),
    ("n2", "nmos", 2.0, 1.0, 2, "vpl", "mirror", "vss"),
]


def bias_device(zone, kind, finger, length, ng, drain, gate, source, x):
    y, side, rail, rail_y = zones[zone]
    on_rail = source == rail or zone == "well"
    if not on_rail and finger < 1.5:
        y += 0.6 if side == "top" else 0.0
    width = 0.30 + ng * (0.38 + length)
    span = max(width, 0.7 * (2 if on_rail else 3) + 0.1)
    device = Mos(kind, x, y, finger, length, ng, span=(x, x + span))
    xs = [x + 0.35 + 0.7 * n for n in range(3)]
    tap(gate, xs[0], device.gate(side), 1, pads=[2])
    if on_rail:
        device.extend(device.sources(), rail_y)
        yd = y + finger / 2
    elif finger >= 1.5:
        ys, yd = y + 0.35, y + finger - 0.35
    elif side == "top":
        device.extend(device.sources(), y - 0.55)
        ys, yd = y - 0.4, y + finger / 2
    else:
        device.extend(device.sources(), y + finger + 0.75)
        ys, yd = y + finger + 0.55, y + finger / 2
    device.strap(device.drains(), yd, x1=x, x2=x + span)
    tap(drain, xs[1], yd, 2)
    if not on_rail:
        device.strap(device.sources(), ys, x1=x, x2=x + span)
        tap(source, xs[2], ys, 2)
    return x + span + 0.8


x = bias_start
for entry in bias:
    x = bias_device(*entry, x)
bias_end = x
rails(row_end, bias_end)
rect("nwell", row_end, load_row - 0.7, bias_end + 0.5, high_rail + 0.9)

# own wells: the fine pmos on its source, the amplifier pair on its tail
x += 1.5
for devices in ([("pmos", 4.0, 0.5, 2, "nfine", "vctl", "pfine_src")],
                [("pmos", 2.0, 1.0, 2, "mirror", "replow", "amptail"), ("pmos", 2.0, 1.0, 2, "vpl", "swlow", "amptail")]):
    start = x
    for entry in devices:
        x = bias_device("well", *entry, x)
    net = devices[0][-1]
    ntap(start, x - 0.8, 21.5)
    rect("nwell", start - 0.5, 21.26, x - 0.3, 22.8 + 4.0 + 0.9)
    tap(net, x - 1.1, 21.8, 1, pads=[2])
    x += 2.5


# rppd bars below the row, drawn as long as the schematic's
def resistor(x, y, w, l):
    cell = ly.create_cell("rppd", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R270, snap(x), snap(y))))
    return (x - 0.28, y - w / 2), (x + l + 0.28, y - w / 2)


vss_end, nfine_end = resistor(130.0, -6.5, 1.0, 40.0)
rect("m1", vss_end[0] - 0.15, vss_end[1], vss_end[0] + 0.15, aux_rail + 0.3)
tap("nfine_src", *nfine_end, 1, pads=[2])
vdd_end, pfine_end = resistor(128.0, -9.0, 1.0, 56.0)
tap("vdd", *vdd_end, 1, pads=[2])
tap("pfine_src", *pfine_end, 1, pads=[2])
# filter bars joined at the far end, so that both taps sit beside the bias
middle, pbias_end = resistor(20.0, -11.5, 0.5, 155.0)
far, pquiet_end = resistor(21.0, -13.5, 0.5, 155.0)
rect("m1", middle[0] - 0.15, far[1] - 0.23, far[0] + 0.15, far[1] + 0.23)
rect("m1", middle[0] - 0.15, far[1], middle[0] + 0.15, middle[1])
tap("pbias", *pbias_end, 1, pads=[2])
tap("pquiet", *pquiet_end, 1, pads=[2])

# mim caps over the bias, bottom plate tab on the left, top plate tab on the right
x = cap_start
for size, bottom, upper in ((36, "pquiet", "vdd"), (31, "vss", "nbias"), (25, "vdd", "vpl")):
    cell = ly.create_cell("cmim", "SG13_dev", {"w": f"{size}u", "l": f"{size}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), -3.0)))
    y = track[bottom]
    rect("m5", x - 2.5, y - 0.5, x - 0.3, y + 0.5)
    via(x - 2.0, y, 4, 5, pads=[])
    taps[bottom].append(x - 2.0)
    y, right = track[upper], x + size
    low = max(y - 1.0, -2.0)
    rect("tm1", right - 3.0, low, right + 4.0, max(y + 1.0, low + 1.7))
    rect("tm1", right + 1.5, y - 1.0, right + 4.0, y + 1.0)
    rect("m5", right + 2.7, y - 0.6, right + 3.9, y + 0.6)
    rect("topvia1", right + 3.3 - 0.21, y - 0.21, right + 3.3 + 0.21, y + 0.21)
    via(right + 3.3, y, 4, 5, pads=[])
    taps[upper].append(right + 3.3)
    x = right + 9.0

for net, xs in taps.items():
    hline("m4", min(xs), max(xs) + (0.5 if len(xs) == 1 else 0), track[net])
for net in ("band2", "band1", "band0", "vctl", "ib", "vsw", "ring"):
    label(net, "m4", min(taps[net]), track[net])

os.makedirs(out, exist_ok=True)
ly.write(os.path.join(out, "delay_line.gds"))
print(f"delay_line {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

# gate resistance per device, with GatPoly at 7 ohm per square (RPSQ in libs.tech/parasitics/itf/sg13g2_typ.itf)
# and every finger contacted at one end of its gate bar
sheet = 7.0
groups = (("pair", pair_finger, pair_length, 4), ("tail", tail_finger, tail_length, 9),
          ("tail_band0", tail_finger, tail_length, 3), ("tail_band1", tail_finger, tail_length, 6),
          ("load", load_finger, load_length, 1), ("selector_pair", pair_finger, pair_length, 4),
          ("selector_tail", tail_finger, tail_length, 9))
with open(os.path.join(out, "delay_line_gates.txt"), "w") as report:
    for name, finger, length, fingers in groups:
        ohms = sheet * finger / length / 3 / fingers
        report.write(f"group={name} fingers={fingers} finger_um={finger:g} length_um={length:g} ends=1 "
                     f"sheet_ohm={sheet:g} gate_ohm={ohms:.3g}\n")

if plot:
    view = pya.LayoutView()
    view.show_layout(ly, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(plot, 2000, 300)
