"""Draws the brodem integrator core (OTA with CMFB, steering, trim array, integration capacitors) into build/gds."""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "brodem_core.gds")

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, CAPM = (93, 44), (94, 20), (125, 44), (89, 44)
M3PIN, M3LABEL = (70, 16), (70, 5)

# DEVICE KINDS: (polarity, low Vt)
KINDS = {"pl": ("p", True), "p": ("p", False), "nl": ("n", True), "n": ("n", False)}

# GEOMETRY (nm)
CONTACT = 290  # diffusion between gates, licon 60 from each poly edge
PAD_OFFSET = 500  # gate pad centre beyond the diffusion end
MARGIN = 700  # strip extent beyond its diffusion
STRIP_GAP = 300
BAR_GAP = 350  # diffusion edge to gate bar
BAR = 330
TRACK_PITCH = 450
TRACK = 260
SPINE_PITCH = 800
SPINE_WIDTH = 400

# CAPACITOR UNIT
CAP_SIDE = 7755  # 2 fF/um2 on (w + 0.15 um)^2 gives 125 fF
CAP_PLATE = 140  # m3 beyond capm
CAP_GAP_X = 1200  # bottom plates 1.2 um apart, capm 1.34 um from unrelated m3
BUS = 600
CAP_BUS_GAP = 1200
# A: sump over outn, tabs up. B: sumn over outp, tabs down. Both sides have their centroid at the middle.
CAP_PATTERN = ["ABABABAB",
               "BABABABA",
               "ABABABAB",
               "BABABABA"]


class Strip:
    """One diffusion with its fingers: nets of the nf + 1 contact columns, and one gate net per finger."""

    def __init__(self, kind, width, length, columns, gates, top=None):
        self.kind, self.width, self.length = kind, width, length
        self.columns, self.gates = columns, gates
        self.top = top if top is not None else gates[0]  # gate net on the top bar; any other uses the bottom bar
        assert len(columns) == len(gates) + 1
        assert len(set(gates)) <= 2

    def span(self):
        return 2 * CONTACT + len(self.gates) * (CONTACT + self.length) - CONTACT


def units(kind, width, length, columns, gate):
    return Strip(kind, width, length, columns, [gate] * (len(columns) - 1))


def dummy(kind, width, length, rail, count=2):
    return units(kind, width, length, [rail] * (count + 1), rail)


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count + 1)]


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("brodem_core")
        self.layers = {}
        self.rails = []  # (net, y)
        self.spine_points = {}  # net -> list of y

    def box(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def text(self, layer, x, y, name):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(db.Text(name, db.Trans(x, y)))

    # VIAS
    def via1(self, x, y):
        self.centred(VIA, x, y, 150, 150)
        self.centred(M1, x, y, 260, 320)
        self.centred(M2, x, y, 320, 260)

    def via2(self, x, y):
        self.centred(VIA2, x, y, 200, 200)
        self.centred(M2, x, y, 370, 300)
        self.centred(M3, x, y, SPINE_WIDTH, 500)

    def via3(self, x, y):
        self.centred(VIA3, x, y, 200, 200)
        self.centred(M3, x, y, 500, 500)
        self.centred(M4, x, y, 500, 500)

    # TRANSISTORS
    def strip(self, strip, x0, y0, stubs):
        """Draws a strip with its diffusion's lower left corner at (x0, y0); stubs collects (net, x, y from)."""
        polarity, low_vt = KINDS[strip.kind]
        width, length = strip.width, strip.length
        right = x0 + strip.span()
        self.box(DIFF, x0, y0, right, y0 + width)
        if low_vt:
            self.box(LVTN, x0 - 180, y0 - 180, right + 180, y0 + width + 180)

        # contact columns
        count = max(1, (width - 120 - 170) // 360 + 1)
        first = y0 + ((width - (360 * count - 190)) // 2) // 5 * 5
        for index, net in enumerate(strip.columns):
            x = x0 + CONTACT // 2 + index * (CONTACT + length)
            for row in range(count):
                y = first + row * 360
                self.box(LICON, x - 85, y, x + 85, y + 170)
                self.box(MCON, x - 85, y, x + 85, y + 170)
            top = first + 360 * (count - 1) + 170
            self.box(LI, x - 85, first - 80, x + 85, top + 80)
            self.box(M1, x - 115, first - 60, x + 115, top + 60)
            stubs.append((net, x, first - 60))

        # gates and bars
        top_bar = y0 + width + BAR_GAP
        bottom_bar = y0 - BAR_GAP - BAR
        top_fingers, bottom_fingers = [], []
        for index, net in enumerate(strip.gates):
            x = x0 + CONTACT + index * (CONTACT + length)
            if net == strip.top:
                self.box(POLY, x, y0 - 130, x + length, top_bar)
                top_fingers.append(x)
            else:
                self.box(POLY, x, bottom_bar + BAR, x + length, y0 + width + 130)
                bottom_fingers.append(x)
        if top_fingers:
            pad = right + PAD_OFFSET
            self.box(POLY, min(top_fingers), top_bar, pad + BAR // 2, top_bar + BAR)
            self.gate_pad(pad, top_bar + BAR // 2, strip.top, stubs)
        if bottom_fingers:
            pad = x0 - PAD_OFFSET
            other = [net for net in strip.gates if net != strip.top][0]
            self.box(POLY, pad - BAR // 2, bottom_bar, max(bottom_fingers) + length, bottom_bar + BAR)
            self.gate_pad(pad, bottom_bar + BAR // 2, other, stubs)
        return polarity

    def gate_pad(self, x, y, net, stubs):
        self.centred(LICON, x, y, 170, 170)
        self.centred(NPC, x, y, 370, 370)
        self.centred(LI, x, y, 330, 330)
        self.centred(MCON, x, y, 170, 170)
        self.box(M1, x - 115, y - 145, x + 115, y + 85)
        stubs.append((net, x, y - 145))

    def row(self, strips, y0, rail=None):
        """Places a row of strips from x = 0 and returns its top (above the bars) and its stubs."""
        stubs = []
        x = 0
        polarity = None
        height = max(strip.width for strip in strips)
        for strip in strips:
            x += MARGIN
            kind = self.strip(strip, x, y0, stubs)
            assert polarity in (None, kind)
            polarity = kind
            x += strip.span() + MARGIN + STRIP_GAP
        x_end = x - STRIP_GAP

        # implant and tap
        implant, tap_implant = (PSDM, NSDM) if polarity == "p" else (NSDM, PSDM)
        self.box(implant, 0, y0 - 125, x_end, y0 + height + 125)
        tap_top = y0 - BAR_GAP - BAR - 400
        tap_bottom = tap_top - 340
        self.box(TAP, 0, tap_bottom, x_end, tap_top)
        self.box(tap_implant, -125, tap_bottom - 125, x_end + 125, tap_top + 125)
        rail_y = (tap_top + tap_bottom) // 2
        for x in range(300, x_end - 300, 400):
            self.centred(LICON, x, rail_y, 170, 170)
            self.centred(MCON, x, rail_y, 170, 170)
        self.box(LI, 100, rail_y - 125, x_end - 100, rail_y + 125)
        self.box(M1, 100, rail_y - 170, x_end - 100, rail_y + 170)
        rail = rail or ("vdd" if polarity == "p" else "vss")
        self.rails.append((rail, rail_y))
        if polarity == "p":
            self.box(NWELL, -180, tap_bottom - 180, x_end + 180, y0 + height + 180)
        return y0 + height + BAR_GAP + BAR, stubs, x_end

    def channel(self, stubs, bottom, spine):
        """Tracks above a row, one a net, each stub rising to its own."""
        nets = sorted({net for net, _, _ in stubs}, key=track_order)
        y = bottom + 600
        for net in nets:
            xs = [x for name, x, _ in stubs if name == net]
            left = spine[net] - 200 if net in spine else min(xs) - 200
            self.box(M2, left, y - TRACK // 2, max(xs) + 200, y + TRACK // 2)
            if net in spine:
                self.via2(spine[net], y)
                self.spine_points.setdefault(net, []).append(y)
            for name, x, start in stubs:
                if name == net:
                    self.box(M1, x - 115, start, x + 115, y)
                    self.via1(x, y)
            y += TRACK_PITCH
        return y - TRACK_PITCH + 600

    # CAPACITORS
    def capacitor(self, x, y, upward):
        """Unit capacitor with its plate's lower left corner at (x, y); tabs to the bus above or below."""
        plate = CAP_SIDE + 2 * CAP_PLATE
        self.box(M3, x, y, x + plate, y + plate)
        cx, cy = x + CAP_PLATE, y + CAP_PLATE
        self.box(CAPM, cx, cy, cx + CAP_SIDE, cy + CAP_SIDE)
        self.box(M4, cx, cy, cx + CAP_SIDE, cy + CAP_SIDE)
        step = 400
        count = (CAP_SIDE - 280 - 200) // step + 1
        offset = (CAP_SIDE - (step * (count - 1) + 200)) // 2 // 5 * 5
        for i in range(count):
            for j in range(count):
                self.box(VIA3, cx + offset + i * step, cy + offset + j * step, cx + offset + i * step + 200, cy + offset + j * step + 200)
        middle = x + plate // 2 // 5 * 5
        if upward:
            self.box(M3, middle - 2500, y + plate - 100, middle - 1500, y + plate + CAP_BUS_GAP + BUS)
            self.box(M4, middle + 1000, cy + CAP_SIDE - 100, middle + 2000, y + plate + CAP_BUS_GAP + BUS)
        else:
            self.box(M3, middle - 2500, y - CAP_BUS_GAP - BUS, middle - 1500, y + 100)
            self.box(M4, middle + 1000, y - CAP_BUS_GAP - BUS, middle + 2000, cy + 100)


def rows():
    """Strips of each row, bottom row first."""
    # nfet steering and trim array
    trim_pairs = ["d"] * 22
    for index in (5, 15):
        trim_pairs[index] = "bit3"
    trim_pairs[10] = "bit2"

    def trim_half(suffix, diode, outer):
        nets = [f"{outer}_{suffix}"]
        for pair in trim_pairs:
            nets += ["rail", diode if pair == "d" else f"{pair}_{suffix}"]
        nets += ["rail", f"bit1_{suffix}"]
        return nets

    def trim_rows(kind, rail, suffix, diode, ramp_diode, ramp_out, ramp_kind):
        """Four rows, each the mirror of the row as far from the array's centre on the other side."""
        left = [rail if net == "rail" else net for net in trim_half(suffix, diode, "fixed")]
        right = [rail if net == "rail" else net for net in trim_half(suffix, diode, "bit0")][::-1]
        quarters = [left[:24], left[23:], right[:24], right[23:]]
        rows = [[dummy(kind, 450, 4000, rail), units(kind, 450, 4000, quarter, diode), dummy(kind, 450, 4000, rail)]
                for quarter in quarters]
        rows[1].insert(2, units(ramp_kind, 2000, 4000, [ramp_diode, rail], ramp_diode))
        rows[2].insert(1, units(ramp_kind, 2000, 4000, [rail, ramp_out], ramp_diode))
        return rows

    n_array = trim_rows("n", "vss", "snkpd", "ibn_trim", "ibn_ramp", "snkpd", "n")
    p_array = trim_rows("p", "vdd", "srcpd", "ibp_trim", "ibp_ramp", "srcpd", "pl")

    # nfet switches, steering, trim bits, dump
    n_switch = [
        units("n", 1000, 150, ["foldn", "sinkn"], "pdb"),
        units("n", 1000, 150, ["foldp", "sinkp"], "pdb"),
    ]
    for name in "abcd":
        n_switch.append(units("n", 1000, 150, [f"cms{name}", f"cmtail{name}"], "pdb"))
    n_switch += [
        units("n", 420, 150, ["envdb", "vss"], "envd"),
        Strip("n", 420, 150, ["sumn", "snk", "sump"], ["envd", "envdb"]),
        units("n", 1000, 150, ["snk", "snkpd"], "pdb_ramp"),
        units("n", 420, 150, ["fixed_snk", "fixed_snkpd"], "pdb_ramp"),
        units("n", 420, 150, ["sumn", "fixed_snk"], "vdd"),
        units("n", 500, 10000, ["naid", "vss"], "ibn_ota"),
    ]
    for bit in range(4):
        n_switch += [
            units("n", 420, 150, [f"trimb{bit}", "vss"], f"trim{bit}"),
            units("n", 420, 150, [f"bit{bit}_snk", f"bit{bit}_snkpd"], "pdb_ramp"),
            Strip("n", 420, 150, ["sumn", f"bit{bit}_snk", "sump"], [f"trimb{bit}", f"trim{bit}"]),
        ]
    n_dump = [
        dummy("nl", 7000, 350, "vss", 1),
        units("nl", 7000, 350, ["outn", "sump", "outn"], "dump"),
        units("nl", 7000, 350, ["outp", "sumn", "outp"], "dump"),
        units("nl", 7000, 350, ["outn", "outp", "outn"], "dump"),
        units("nl", 7000, 350, ["sumn", "sump", "sumn"], "dump"),
        units("nl", 7000, 350, ["sump", "sump"], "dump_b"),
        units("nl", 7000, 350, ["sumn", "sumn"], "dump_b"),
        dummy("nl", 7000, 350, "vss", 1),
    ]

    # nfet cascodes and common-mode sense pairs
    n_sense = [
        dummy("nl", 2000, 2000, "vss", 1),
        units("nl", 2000, 2000, ["ibn_ota", "vnref"], "ibn_ota"),
        units("nl", 2000, 2000, ["drvn", "foldn", "drvn", "foldn"], "ibn_ota"),
        units("nl", 2000, 2000, ["drvp", "foldp", "drvp", "foldp"], "ibn_ota"),
        dummy("nl", 2000, 2000, "vss", 1),
        units("nl", 1000, 1000, ["vdd", "ibn_ota"], "naid"),
        dummy("nl", 8000, 500, "vss", 1),
    ]
    # each pair has its narrow finger between two halves of its wide device
    for name, gate, wide in (("a", "outp", "cmout"), ("b", "outp", "cmfb"), ("d", "outn", "cmfb"), ("c", "outn", "cmout")):
        narrow = "cmfb" if wide == "cmout" else "cmout"
        wide_gate, narrow_gate = (gate, "vref") if wide == "cmout" else ("vref", gate)
        half = [wide, f"cms{name}", wide, f"cms{name}", wide]
        n_sense += [units("nl", 8000, 500, half, wide_gate),
                    units("nl", 8000, 500, [f"cms{name}", narrow], narrow_gate),
                    units("nl", 8000, 500, half, wide_gate)]
    n_sense.append(dummy("nl", 8000, 500, "vss", 1))

    # nfet mirrors at 20 nA a unit, the two sinks interleaved over two rows
    sinks = ["sinkn", "vss", "sinkp", "vss", "sinkn", "vss", "sinkn", "vss", "sinkp", "vss",
             "sinkp", "vss", "sinkn", "vss", "sinkn", "vss", "sinkp", "vss", "sinkp"]
    n_mirror = [
        dummy("n", 1000, 10000, "vss", 1),
        units("n", 1000, 10000, ["vnref", "vss"], "ibn_ota"),
        units("n", 1000, 10000, sinks[:10], "ibn_ota"),
        dummy("n", 1000, 10000, "vss", 1),
    ]
    n_mirror_upper = [
        dummy("n", 1000, 10000, "vss", 1),
        units("n", 1000, 10000, sinks[9:], "ibn_ota"),
        dummy("n", 1000, 10000, "vss", 1),
    ]
    n_tail = [dummy("n", 1000, 10000, "vss", 1)]
    for name in "abcd":
        n_tail.append(units("n", 1000, 10000, ["vss", f"cmmid{name}", f"cmtail{name}"], "ibn_ota"))
    n_tail.append(dummy("n", 1000, 10000, "vss", 1))
    n_tail.append(units("n", 500, 4000, ["paid", "vss"], "ibn_ramp"))

    # pfet mirrors
    p_mirror = [
        dummy("pl", 4000, 8000, "vdd", 1),
        units("pl", 4000, 8000, alternate("tailsrc", "cs", 12), "ibp_ota"),
        dummy("pl", 4000, 8000, "vdd", 1),
    ]
    p_load = [
        dummy("pl", 4000, 8000, "vdd", 1),
        units("pl", 4000, 8000, ["vpref", "vdd", "ibn_ota"], "ibp_ota"),
        units("pl", 4000, 8000, ["topn", "vdd", "topp"], "ibp_ota"),
        dummy("pl", 4000, 8000, "vdd", 1),
        dummy("pl", 1000, 8000, "vdd", 1),
        units("pl", 1000, 8000, ["vdd", "topn", "vdd"], "cmfb"),
        units("pl", 1000, 8000, ["vdd", "topp", "vdd"], "cmfb"),
        units("pl", 1000, 8000, ["cmfb", "vdd"], "cmfb"),
        units("pl", 1000, 8000, ["vdd", "cmout"], "cmout"),
        dummy("pl", 1000, 8000, "vdd", 1),
    ]

    # pfet input pair, interdigitated AABBBBAA three times
    pair_columns = ["cs"]
    pair_gates = []
    for _ in range(3):
        pair_columns += ["foldn", "cs", "foldp", "cs", "foldp", "cs", "foldn", "cs"]
        pair_gates += ["sump", "sump", "sumn", "sumn", "sumn", "sumn", "sump", "sump"]
    # the pair's bodies are tied to its common source, so it has a well of its own
    p_pair = [
        dummy("pl", 10000, 1000, "cs", 1),
        Strip("pl", 10000, 1000, pair_columns, pair_gates, top="sumn"),
        dummy("pl", 10000, 1000, "cs", 1),
    ]
    # The 16 um devices are drawn as 8 um fingers, so that no pdiff lies over 15 um from the well tap.
    p_big = [
        units("pl", 10000, 350, alternate("vdd", "tailsrc", 4), "pd"),
        units("pl", 8000, 1000, ["ibp_ota", "vpref", "ibp_ota"], "ibp_ota"),
        units("pl", 8000, 1000, alternate("drvn", "topsn", 6), "ibp_ota"),
        units("pl", 8000, 1000, alternate("drvp", "topsp", 6), "ibp_ota"),
        units("pl", 2000, 8000, ["paid", "vdd"], "ibp_ota"),
    ]

    # pfet switches, steering, trim bits, dump
    p_switch = [
        units("pl", 1000, 350, ["topsn", "topn"], "pd"),
        units("pl", 1000, 350, ["topsp", "topp"], "pd"),
        units("pl", 1000, 1000, ["vss", "ibp_ota"], "paid"),
        units("pl", 500, 4000, ["naid", "vdd"], "ibp_ramp"),
        units("pl", 8000, 350, ["outn", "sump", "outn", "sump", "outn"], "dump_b"),
        units("pl", 8000, 350, ["outp", "sumn", "outp", "sumn", "outp"], "dump_b"),
        units("pl", 8000, 350, ["outn", "outp", "outn", "outp", "outn"], "dump_b"),
        units("pl", 8000, 350, ["sumn", "sump", "sumn", "sump", "sumn"], "dump_b"),
        units("p", 420, 150, ["envdb", "vdd"], "envd"),
        Strip("p", 420, 150, ["sump", "src", "sumn"], ["envdb", "envd"]),
        units("pl", 1000, 350, ["src", "srcpd"], "pd_ramp"),
        units("pl", 420, 350, ["fixed_src", "fixed_srcpd"], "pd_ramp"),
        units("p", 420, 150, ["sump", "fixed_src"], "vss"),
    ]
    for bit in range(4):
        p_switch += [
            units("p", 420, 150, [f"trimb{bit}", "vdd"], f"trim{bit}"),
            units("pl", 420, 350, [f"bit{bit}_src", f"bit{bit}_srcpd"], "pd_ramp"),
            Strip("p", 420, 150, ["sump", f"bit{bit}_src", "sumn"], [f"trim{bit}", f"trimb{bit}"]),
        ]

    return ([(row, None) for row in n_array] + [(n_switch, None), (n_dump, None), (n_sense, None),
             (n_mirror, None), (n_mirror_upper, None), (n_tail, None), (p_load, None), (p_mirror, None), (p_pair, "cs"), (p_big, None),
             (p_switch, None)] + [(row, None) for row in p_array])


PORTS = ["envd", "trim0", "trim1", "trim2", "trim3", "sump", "sumn", "drvp", "drvn", "outp", "outn", "vref",
         "dump", "dump_b", "pd", "pdb", "pd_ramp", "pdb_ramp", "ibp_ramp", "ibn_ramp", "ibp_trim", "ibn_trim",
         "ibp_ota", "ibn_ota", "vdd", "vss"]
CAP_NETS = ["outn", "sump", "outp", "sumn"]

# The two summing nodes, and the two outputs, are kept apart on the spine and in every channel. Each summing
# node sits next to the output across its own capacitor, where coupling only adds to C_f.
SPINE_FIRST = ["sump", "outn", "vss", "outp", "sumn"]


def spine_order(net):
    return (SPINE_FIRST.index(net), "") if net in SPINE_FIRST else (len(SPINE_FIRST), net)


def track_order(net):
    edges = {"sump": 0, "outn": 1, "outp": 3, "sumn": 4}
    return (edges.get(net, 2), net)


def build():
    layout = Layout()
    all_rows = rows()

    # nets on the spine: ports and every net of more than one row
    seen = {}
    for index, (strips, _) in enumerate(all_rows):
        for strip in strips:
            for net in strip.columns + strip.gates:
                seen.setdefault(net, set()).add(index)
    spine_nets = sorted({net for net, where in seen.items() if len(where) > 1} | set(PORTS), key=spine_order)
    spine = {net: -1000 - index * SPINE_PITCH for index, net in enumerate(spine_nets)}

    # rows and channels
    y = 2000
    right = 0
    for strips, rail in all_rows:
        top, stubs, x_end = layout.row(strips, y, rail)
        right = max(right, x_end)
        channel_top = layout.channel(stubs, top, spine)
        y = channel_top + 1700

    # rails to the spine
    for net, rail_y in layout.rails:
        layout.box(M1, spine[net] - 200, rail_y - 170, 200, rail_y + 170)
        layout.via1(spine[net], rail_y)
        layout.via2(spine[net], rail_y)
        layout.spine_points.setdefault(net, []).append(rail_y)

    # capacitor header tracks
    header = y
    track_y = {}
    for index, net in enumerate(CAP_NETS):
        track_y[net] = header + index * 900
    columns, cap_rows = len(CAP_PATTERN[0]), len(CAP_PATTERN)
    pitch_x = CAP_SIDE + 2 * CAP_PLATE + CAP_GAP_X

    # The array is centred over the four spine lines, so that both sides' header tracks are about as long.
    centre = sum(spine[net] for net in CAP_NETS) // 4
    array_x = (centre - (columns * pitch_x - CAP_GAP_X) // 2) // 5 * 5
    plate = CAP_SIDE + 2 * CAP_PLATE
    pitch_y = plate + 2 * CAP_BUS_GAP + 2 * BUS + 1500
    array_y = header + 4 * 900 + CAP_BUS_GAP + BUS + 1000
    array_right = array_x + columns * pitch_x - CAP_GAP_X
    vertical = {"outn": array_x - 1500, "sump": array_x - 2700, "outp": array_right + 1500, "sumn": array_right + 2700}
    for net in CAP_NETS:
        ty = track_y[net]
        layout.box(M2, min(spine[net], vertical[net]) - 300, ty - 150, max(spine[net], vertical[net]) + 300, ty + 150)
        layout.via2(spine[net], ty)
        layout.spine_points[net].append(ty)
        layout.via2(vertical[net], ty)
        if net in ("sump", "sumn"):
            layout.via3(vertical[net], ty)

    # capacitor array
    top_of_array = array_y + (cap_rows - 1) * pitch_y + plate
    for r in range(cap_rows):
        base = array_y + r * pitch_y
        for c in range(columns):
            layout.capacitor(array_x + c * pitch_x, base, upward=CAP_PATTERN[r][c] == "A")
        up_bus = base + plate + CAP_BUS_GAP
        down_bus = base - CAP_BUS_GAP - BUS
        layout.box(M3, vertical["outn"] - 300, up_bus, array_right, up_bus + BUS)
        layout.box(M4, vertical["sump"] - 300, up_bus, array_right, up_bus + BUS)
        layout.box(M3, array_x, down_bus, vertical["outp"] + 300, down_bus + BUS)
        layout.box(M4, array_x, down_bus, vertical["sumn"] + 300, down_bus + BUS)
    for net, layer in (("outn", M3), ("sump", M4), ("outp", M3), ("sumn", M4)):
        x = vertical[net]
        layout.box(layer, x - 300, track_y[net] - 250, x + 300, top_of_array + CAP_BUS_GAP + BUS)

    # spine lines and port labels
    for net, x in spine.items():
        points = layout.spine_points.get(net, [])
        if not points:
            sys.exit(f"net {net} reaches no track")
        low, high = min(points) - 250, max(points) + 250
        if net in PORTS:
            high = max(high, low + 2000)
        layout.box(M3, x - SPINE_WIDTH // 2, low, x + SPINE_WIDTH // 2, high)
        if net in PORTS:
            layout.box(M3PIN, x - SPINE_WIDTH // 2, high - 600, x + SPINE_WIDTH // 2, high)
            layout.text(M3PIN, x, high - 300, net)
            layout.text(M3LABEL, x, high - 300, net)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.layout.write(OUT)
    return layout


if __name__ == "__main__":
    build()
    print(OUT)
