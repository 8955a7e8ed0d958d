# lo_mix_core layout
import pya

# device sizes: finger width, fingers, length (um), as in cells/*.sp
MOS = {
    "pair": (2.0, 6, 0.13),       # CML-to-CMOS stage xcp1 xcp2
    "mirror": (3.0, 8, 0.13),     # xcp3 xcp4
    "tail": (2.75, 8, 0.13),      # stacked tail xcp5 xcp6, each
    "pre_n": (2.3, 8, 0.15),      # pre-inverter xia1
    "pre_p": (3.0, 11, 0.18),
    "inv1_n": (3.0, 8, 0.13),     # trim-node driver xi1
    "inv1_p": (3.0, 12, 0.13),
    "inv2_n": (2.5, 4, 0.13),     # second inverter xi3
    "inv2_p": (2.5, 8, 0.13),
    "keep_n": (2.0, 1, 0.13),     # weak back-to-back pair xx1 xx2
    "keep_p": (2.0, 2, 0.13),
    "switch": (1.8, 4, 0.13),     # trim switch, per unit capacitor of its group
    "pullup": (0.15, 1, 0.5),     # trim pull-up, per unit capacitor of its group
    "out_n": (3.0, 4, 0.13),      # output inverters xi5 xi6, each half
    "out_p": (3.0, 8, 0.13),
    "hold_n": (2.0, 1, 0.13),     # back-to-back pair xx3 xx4, each half
    "hold_p": (4.0, 1, 0.13),
    "mix_n": (3.5, 6, 0.13),      # mixer switches, each half
    "mix_p": (2.0, 1, 0.13),
}
RPPD = {"level": (0.5, 20.0), "bias": (0.5, 20.0), "series": (4.0, 1.5)}   # xrd, xrf, xrs: w, l
FEED_X = -18.0                    # trim-node feed, chain coordinates
COUPLING = 18.26                  # xcc side
UNIT = 1.14                       # trim unit capacitor side
UNIT_LENGTH = 1.145               # 1.14 x 1.14 is under the 1.30 um2 MIM minimum (MIM.f)

# trim bank geometry
PITCH = 3.2                       # unit capacitor pitch, leaves 1.64 of TopMetal1 between banks
SITES = 16                        # units each side of the centre, the outermost a dummy
EDGE = 53.5                       # half width of a bank row
ROW = 11.2                        # bank row height
Y_SWITCH, Y_PULLUP, Y_CAP = 1.2, 6.8, 9.6
TRACK = [3.8 + 0.62 * k for k in range(5)]
TRIM_WIDTH = 0.3                  # trim-node stubs and buses

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
LABELS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}
CUTS = {"m1": ("v1", 0.19), "m2": ("v2", 0.19), "m3": ("v3", 0.19), "m4": ("v4", 0.19), "m5": ("tv1", 0.42)}
PADS = {"m1": (0.26, 0.36), "m2": (0.39, 0.39), "m3": (0.39, 0.39), "m4": (0.39, 0.39),
        "m5": (0.62, 0.62), "tm1": (1.64, 1.64)}

LAYOUT = pya.Layout()
LAYOUT.technology_name = "sg13g2"
INDEX = {name: LAYOUT.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, name):
        self.cell = LAYOUT.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(INDEX[layer]).insert(
            pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def wire(self, layer, x0, y0, x1, y1, width=0.2, end=None):
        half = width / 2
        if end is None:
            end = half if layer == "m1" else max(half, 0.15)
        across, along = (half, end) if x0 == x1 else (end, half)
        self.box(layer, min(x0, x1) - across, min(y0, y1) - along, max(x0, x1) + across, max(y0, y1) + along)

    def via(self, x, y, lower, upper, bare=()):
        for level in range(METALS.index(lower), METALS.index(upper)):
            cut, size = CUTS[METALS[level]]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for metal in METALS[level:level + 2]:
                if metal not in bare:
                    width, height = PADS[metal]
                    self.box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pcell(self, name, params, x, y):
        cell = LAYOUT.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))
        return cell

    def label(self, layer, text, x, y):
        number = LABELS[layer]
        self.cell.shapes(LAYOUT.layer(number, 25)).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))
        self.cell.shapes(LAYOUT.layer(number, 2)).insert(pya.Box(nm(x) - 50, nm(y) - 50, nm(x) + 50, nm(y) + 50))

    def place(self, canvas, x, y, mirror=False):
        turn = pya.Trans.M90 if mirror else pya.Trans.R0
        self.cell.insert(pya.CellInstArray(canvas.cell.cell_index(), pya.Trans(turn, nm(x), nm(y))))


def span(size):
    """Drawn width of a thin-oxide MOS of minimum length."""
    finger, fingers, length = size
    return 0.3 + fingers * (length + 0.38)


def boxes(cell, layer):
    return [shape.box for shape in cell.shapes(INDEX[layer]).each() if shape.is_box()]


class Mos:
    """Kit MOS with its gates tied beside the channel and its diffusions brought out as M1 columns."""

    def __init__(self, canvas, kind, size, x, y, flip=False):
        finger, fingers, length = size
        params = {"w": f"{finger * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}
        cell = canvas.pcell(kind, params, x, y)
        self.canvas, self.flip = canvas, flip
        self.bottom, self.top = y, y + max(finger, 0.3)
        activ = boxes(cell, "activ")
        self.width = (max(b.right for b in activ) - min(b.left for b in activ)) / 1000
        self.columns = sorted({x + (b.left + b.right) / 2000 for b in boxes(cell, "m1")})
        self.gates = sorted({(x + b.left / 1000, x + b.right / 1000) for b in boxes(cell, "poly")})
        self.sources, self.drains = self.columns[0::2], self.columns[1::2]
        self.implant = [pya.Box(b.left + nm(x), b.bottom + nm(y), b.right + nm(x), b.top + nm(y)) for b in boxes(cell, "psd")]

        # tie the gates
        self.gate_y = y - 0.28 if flip else self.top + 0.28
        edge = y if flip else self.top
        centres = [(left + right) / 2 for left, right in self.gates]
        for (left, right), centre in zip(self.gates, centres):
            canvas.box("poly", left, edge, right, self.gate_y)
            canvas.box("cont", centre - 0.08, self.gate_y - 0.08, centre + 0.08, self.gate_y + 0.08)
        canvas.box("poly", min(self.gates[0][0], centres[0] - 0.15), self.gate_y - 0.16,
                   max(self.gates[-1][1], centres[-1] + 0.15), self.gate_y + 0.16)
        canvas.box("m1", centres[0] - 0.13, self.gate_y - 0.08, centres[-1] + 0.13, self.gate_y + 0.08)
        self.gate_x = centres

    def landing(self, x=None):
        """A point off the gate tie, clear of the diffusion columns, where a via may land."""
        x = self.gate_x[0] if x is None else x
        y = self.gate_y - 0.35 if self.flip else self.gate_y + 0.35
        self.canvas.box("m1", x - 0.13, self.gate_y, x + 0.13, y + (-0.18 if self.flip else 0.18))
        return x, y

    def edge(self):
        return self.top - 0.02 if self.flip else self.bottom + 0.02

    def reach(self, which, y):
        """Run the M1 columns of sources or drains out to height y."""
        for column in getattr(self, which):
            self.canvas.box("m1", column - 0.08, self.edge(), column + 0.08, y)

    def strap(self, which, offset, layer="m2", reach=()):
        """Strap sources or drains on layer, offset beyond the diffusion on the side away from the gates."""
        y = self.top + offset if self.flip else self.bottom - offset
        columns = getattr(self, which)
        for column in columns:
            self.canvas.box("m1", column - 0.08, self.edge(), column + 0.08, y)
            self.canvas.via(column, y, "m1", layer, bare=(layer,))
        xs = list(columns) + list(reach)
        middle, span = (min(xs) + max(xs)) / 2, max(max(xs) - min(xs) + 0.3, 0.8)
        middle = round(middle / 0.005) * 0.005    # 5 nm drawing grid
        self.canvas.box(layer, middle - span / 2, y - 0.1, middle + span / 2, y + 0.1)
        return y


def implant(canvas, devices):
    """One pSD over a row of close PMOS, so that no pSD notch is left between them."""
    region = pya.Region([box for device in devices for box in device.implant])
    canvas.cell.shapes(INDEX["psd"]).insert(region.bbox())


def tap(canvas, kind, x0, y0, x1, y1):
    canvas.box("activ", x0, y0, x1, y1)
    if kind == "p":
        canvas.box("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    count = int((x1 - x0 - 0.3) // 0.36) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.18
    middle = (y0 + y1) / 2
    for k in range(count):
        centre = start + k * 0.36
        canvas.box("cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    canvas.box("m1", start - 0.13, y0 + 0.04, start + (count - 1) * 0.36 + 0.13, y1 - 0.04)


def unit(canvas, x, y):
    canvas.pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT_LENGTH}u"}, x - UNIT / 2, y - UNIT / 2)


def exit_pad(canvas, x, y, outward):
    """TopVia1 from a trim sheet down to the M5 plate of its end dummy."""
    inner = x + outward * (UNIT / 2 + 0.6)
    outer = inner + outward * 0.42
    canvas.box("tv1", inner, y - 0.21, outer, y + 0.21)
    canvas.box("m5", x + outward * (UNIT / 2 + 0.6), y - 0.31, outer + outward * 0.1, y + 0.31)
    return (inner + outer) / 2


# unit groups of one bank half: (bit, first site, units), mirrored about the centre site
GROUPS = [(1, 0, 1), (2, 1, 1), (3, 2, 2), (4, 4, 4), (5, 8, 8)]


def groups():
    """Groups of adjacent units that share one bottom plate, each bit's groups centred on site 0."""
    for bit, first, units in GROUPS:
        if first == 0:
            yield bit, 0, units
            continue
        yield bit, first, units
        yield bit, -first - units + 1, units


def bank_cell():
    """One half of a trim bank (bits 1 to 5): groups of adjacent units, each with its own switch and pull-up."""
    c = Canvas("bank_half")
    supplies(c, -EDGE, EDGE)
    for y in TRACK:
        c.wire("m2", -EDGE + 0.1, y, EDGE - 0.1, y)
    for bit, first, units in groups():
        xs = [(first + k) * PITCH for k in range(units)]
        group_cell(c, xs, (xs[0] + xs[-1]) / 2, TRACK[bit - 1])

    # dummies at both ends tied to the sheet
    end = SITES * PITCH
    for x in (-end, end):
        unit(c, x, Y_CAP)
    c.box("tm1", -end - UNIT / 2 - 1.44, Y_CAP - 0.82, end + UNIT / 2 + 1.44, Y_CAP + 0.82)
    exit_pad(c, -end, Y_CAP, -1)
    exit_pad(c, end, Y_CAP, 1)
    return c


def group_cell(c, xs, x_switch, track):
    """Adjacent unit capacitors at xs that share one bottom plate, with the group's switch below
    them and its pull-up, on the code track at height track. The plate is the switch's drain strap
    and one riser to each unit, so a group's wiring grows with its units, and no plate net runs
    beside another. Returns the x of the gate riser."""
    units = len(xs)
    finger, fingers, length = MOS["switch"]
    size = (finger, fingers * units, length)
    switch = Mos(c, "nmos", size, x_switch - span(size) / 2, Y_SWITCH)
    finger, fingers, length = MOS["pullup"]
    pullup = Mos(c, "pmos", (finger, fingers * units, length), switch.gate_x[0] - 0.62, Y_PULLUP, flip=True)
    risers = [x - 0.55 for x in xs]
    switch.reach("sources", 0.2)
    pullup.reach("sources", Y_PULLUP + 1.35)
    low = switch.strap("drains", 0.45, reach=risers)
    high = pullup.strap("drains", 0.45, reach=risers)

    # gate riser with its code track
    gate = switch.gate_x[0]
    c.wire("m1", gate, switch.gate_y, gate, pullup.gate_y, 0.26, end=0.08)
    c.via(gate, track, "m1", "m2", bare=("m2",))

    # units, each with its riser into its own plate
    top = Y_CAP - 0.84
    for x, riser in zip(xs, risers):
        unit(c, x, Y_CAP)
        c.wire("m3", riser, low - 0.05, riser, top + 0.05)
        for y in (low, high):
            c.via(riser, y, "m2", "m3", bare=("m2", "m3"))
        c.via(riser, top, "m3", "m5", bare=("m3", "m5"))
    return gate


def supplies(c, x0, x1):
    """Substrate and well ties of a bank row, M1 run out to the rails beside the stack."""
    tap(c, "p", x0, 0, x1, 0.4)
    tap(c, "n", x0, Y_PULLUP + 1.15, x1, Y_PULLUP + 1.55)
    c.box("nwell", x0 - 0.3, Y_PULLUP - 0.31, x1 + 0.3, Y_PULLUP + 1.79)


def bit0_cell():
    """Bit 0 of one bank beside the centre line, with its end dummy and its trim stub.
    Its switch sits 0.4 um outward, clear of the other bank's bit 0 across the centre."""
    c = Canvas("bank_bit0")
    x = -PITCH / 2
    gate = group_cell(c, [x], x - 0.4, TRACK[0])
    unit(c, x - PITCH, Y_CAP)
    c.box("tm1", x - PITCH - UNIT / 2 - 1.44, Y_CAP - 0.82, x + UNIT / 2 + 0.06, Y_CAP + 0.82)
    stub = exit_pad(c, x - PITCH, Y_CAP, -1)
    c.wire("m5", -EDGE, Y_CAP, stub, Y_CAP, TRIM_WIDTH)
    c.wire("m2", -EDGE + 0.1, TRACK[0], gate, TRACK[0], end=0.15)
    return c


def bit0_row():
    c = Canvas("bank_bit0_row")
    supplies(c, -EDGE, EDGE)
    piece = bit0_cell()
    c.place(piece, 0, 0)
    c.place(piece, 0, 0, mirror=True)
    return c


# trim stack, rows from the top; I on the left, Q on the right
STACK = ["i_n", "i_p", "q_n", "q_p", "bit0_n", "bit0_p", "q_p", "q_n", "i_p", "i_n"]
CODE_X = [57.5 + 0.62 * k for k in range(6)]
BUS_X = {"n": 63.5, "p": 67.5}
VDD_X, VSS_X = 54.5, 56.0


def stack(c, y0):
    """Place the trim stack from y0 up, with its buses, code trunks and rails on both sides."""
    half, row0 = bank_cell(), bit0_row()
    top = y0 + len(STACK) * ROW
    for side in (-1, 1):
        c.wire("m2", side * VDD_X, y0, side * VDD_X, top, 1.0)
        c.wire("m1", side * VSS_X, y0, side * VSS_X, top, 1.0)
        for bus in BUS_X.values():
            c.wire("m4", side * bus, y0 + (len(STACK) - 1) * ROW + Y_CAP, side * bus, y0 + Y_CAP, TRIM_WIDTH)
        for x in CODE_X:
            c.wire("m4", side * x, y0, side * x, top)
    for row, name in enumerate(STACK):
        y = y0 + (len(STACK) - 1 - row) * ROW
        c.place(row0 if name.startswith("bit0") else half, 0, y)
        sides = [-1, 1] if name.startswith("bit0") else [-1 if name[0] == "i" else 1]
        bits = [0] if name.startswith("bit0") else range(1, 6)
        for side in sides:
            # trim stub to its bus
            start = EDGE if name.startswith("bit0") else SITES * PITCH + UNIT / 2 + 0.81
            c.wire("m5", side * start, y + Y_CAP, side * BUS_X[name[-1]], y + Y_CAP, TRIM_WIDTH)
            c.via(side * BUS_X[name[-1]], y + Y_CAP, "m4", "m5", bare=("m4", "m5"))

            # code tracks to the trunk
            for bit in bits:
                track = y + TRACK[max(bit - 1, 0)]
                c.via(side * (EDGE - 0.25), track, "m2", "m3")
                c.wire("m3", side * (EDGE - 0.25), track, side * CODE_X[bit], track)
                c.via(side * CODE_X[bit], track, "m3", "m4", bare=("m4",))

            # ties to the rails
            c.box("m1", side * (EDGE - 0.2), y + Y_PULLUP + 1.19, side * (VDD_X + 0.4), y + Y_PULLUP + 1.51)
            c.via(side * VDD_X, y + Y_PULLUP + 1.35, "m1", "m2", bare=("m2",))
            c.box("m1", side * (EDGE - 0.2), y + 0.04, side * VSS_X, y + 0.36)
    return top


# final driver and mixer column, one half of one phase
COLUMN = 17.0
RF_TRACKS = [0.5 + k for k in range(6)]          # rf_p rf_n ifi_p ifi_n ifq_p ifq_n
LO_TRACKS = [16.8 + 2.0 * k for k in range(4)]   # lo_i_p lo_i_n lo_q_p lo_q_n
M_TRACKS = [37.5 + 2.0 * k for k in range(4)]    # m_i_p m_i_n m_q_p m_q_n
Y_MIX_P, Y_MIX_N, Y_OUT_N = 7.4, 12.0, 25.0
OUT = 6.0                                        # half width of the output stage
MIX_NETS = [("p", "n"), ("n", "p"), ("p", "p"), ("n", "n")]   # rf and if of the mixer pairs, left to right


def column_cell():
    """Output inverters, back-to-back pair and mixer switches of one phase, each a half.
    Returns the cell and the x of its risers, which the tracks below and above tap."""
    c = Canvas("lo_column")
    half = COLUMN / 2

    # output stage, lo_n on the left and lo_p on the right
    inverter_n = Mos(c, "nmos", MOS["out_n"], -OUT, Y_OUT_N)
    inverter_p = Mos(c, "nmos", MOS["out_n"], OUT - span(MOS["out_n"]), Y_OUT_N)
    hold_n = Mos(c, "nmos", MOS["hold_n"], -1.0, Y_OUT_N)
    hold_p = Mos(c, "nmos", MOS["hold_n"], 0.19, Y_OUT_N)
    y_pmos = Y_OUT_N + 5.96
    pull_n = Mos(c, "pmos", MOS["out_p"], -OUT, y_pmos, flip=True)
    pull_p = Mos(c, "pmos", MOS["out_p"], OUT - span(MOS["out_p"]), y_pmos, flip=True)
    keep_n = Mos(c, "pmos", MOS["hold_p"], -1.0, y_pmos, flip=True)
    keep_p = Mos(c, "pmos", MOS["hold_p"], 0.19, y_pmos, flip=True)
    tap(c, "p", -half, Y_OUT_N - 1.3, half, Y_OUT_N - 0.9)
    tap(c, "n", -half, y_pmos + 4.9, half, y_pmos + 5.3)
    c.box("nwell", -half, y_pmos - 0.31, half, y_pmos + 5.54)
    for device in (inverter_n, inverter_p, hold_n, hold_p):
        device.reach("sources", Y_OUT_N - 1.1)
    for device in (pull_n, pull_p, keep_n, keep_p):
        device.reach("sources", y_pmos + 5.1)
    lo_n, lo_p = inverter_n.drains[0], inverter_p.drains[-1]
    low = inverter_n.strap("drains", 0.45, reach=[hold_n.drains[0]])
    inverter_p.strap("drains", 0.45, reach=[hold_p.drains[0]])
    high = pull_n.strap("drains", 1.45, reach=[keep_n.drains[0]])
    pull_p.strap("drains", 1.45, reach=[keep_p.drains[0]])
    keep_n.strap("drains", 0.45)
    keep_p.strap("drains", 0.45)
    hold_n.strap("drains", 0.45)
    hold_p.strap("drains", 0.45)
    implant(c, [pull_n, pull_p, keep_n, keep_p])

    # gate channel: inputs, and the cross-coupled pair's gates
    # the inputs land on gates clear of the lo risers
    y_in, y_lo_n, y_lo_p = Y_OUT_N + 5.08, Y_OUT_N + 4.48, Y_OUT_N + 3.88
    m_p, m_n = inverter_n.gate_x[2], inverter_p.gate_x[-3]
    for lower, upper, x in ((inverter_n, pull_n, m_p), (inverter_p, pull_p, m_n),
                            (hold_n, keep_n, hold_n.gate_x[0]), (hold_p, keep_p, hold_p.gate_x[0])):
        c.wire("m1", x, lower.gate_y, x, upper.gate_y, 0.16)
    for x in (m_p, m_n):
        c.via(x, y_in, "m1", "m3")
        c.wire("m3", x, y_in, x, M_TRACKS[-1], end=0.25)
    for riser, keeper, y in ((lo_n, hold_p, y_lo_n), (lo_p, hold_n, y_lo_p)):
        c.wire("m2", riser, y, keeper.gate_x[0], y, end=0.15)
        c.via(keeper.gate_x[0], y, "m1", "m2", bare=("m2",))
        c.via(riser, y, "m2", "m3", bare=("m2", "m3"))

    # lo risers from the output stage to the mixer gates
    width = span(MOS["mix_n"])
    mix_x = [-0.64 - 2 * width - 0.5, -0.64 - width, 0.64, 0.64 + width + 0.5]
    mixers_n = [Mos(c, "nmos", MOS["mix_n"], x, Y_MIX_N) for x in mix_x]
    for x, mixer in ((lo_n, mixers_n[0]), (lo_p, mixers_n[3])):
        landing = mixer.landing(x)[1]
        c.wire("m3", x, high, x, landing, end=0.15)
        c.via(x, high, "m2", "m3", bare=("m2", "m3"))
        c.via(x, low, "m2", "m3", bare=("m2", "m3"))
        c.via(x, landing, "m1", "m3", bare=("m3",))
    for left, right in ((0, 1), (2, 3)):
        c.box("m1", mixers_n[left].gate_x[-1], mixers_n[0].gate_y - 0.08,
              mixers_n[right].gate_x[0], mixers_n[0].gate_y + 0.08)

    # mixer pmos, gates on the opposite phase, diffusions strapped up to the nmos straps
    mixers_p = [Mos(c, "pmos", MOS["mix_p"], x + 0.3, Y_MIX_P, flip=True) for x in mix_x]
    tap(c, "n", -half, Y_MIX_P - 1.5, half, Y_MIX_P - 1.1)
    c.box("nwell", -half, Y_MIX_P - 1.74, half, Y_MIX_P + 2.31)
    for left, right in ((0, 1), (2, 3)):
        c.box("m1", mixers_p[left].gate_x[-1], mixers_p[0].gate_y - 0.08,
              mixers_p[right].gate_x[0], mixers_p[0].gate_y + 0.08)
    for mixer in (mixers_p[0], mixers_p[2]):
        x, y = mixer.landing()
        c.via(x, y, "m1", "m3", bare=("m3",))
        c.wire("m3", x, y, x, LO_TRACKS[-1], end=0.25)
    taps = {"lo_n": [lo_n, mixers_p[2].gate_x[0]], "lo_p": [lo_p, mixers_p[0].gate_x[0]],
            "m_p": m_p, "m_n": m_n, "rf": [], "if": []}
    for x, n, p, (rf_net, if_net) in zip(mix_x, mixers_n, mixers_p, MIX_NETS):
        rf, if_ = x + 1.7, x + 2.7
        taps["rf"].append((rf, rf_net))
        taps["if"].append((if_, if_net))
        n.strap("sources", 1.0, reach=[rf, if_])
        n.strap("drains", 0.45, reach=[rf, if_])
        p.strap("sources", 1.0, reach=[rf])
        p.strap("drains", 0.45, reach=[if_])
        for xv, ys in ((rf, (Y_MIX_N - 1.0, Y_MIX_P + 3.0)), (if_, (Y_MIX_N - 0.45, Y_MIX_P + 2.45))):
            c.wire("m3", xv, RF_TRACKS[0], xv, max(ys), end=0.25)
            for y in ys:
                c.via(xv, y, "m2", "m3", bare=("m2", "m3"))
    return c, taps


# second inverters and keepers of one driver, at the end of the output row
SECOND = 35.5                                    # inner edge from the centre line
STAGE_X = [-16.5, -11.0, -8.0, -5.0]             # xi3, xx2 (out m_p), xx1, xi4 (out m_n)
Y_TRIM_LINE = {"n": Y_OUT_N + 3.38, "p": Y_OUT_N + 5.18}


def second_cell():
    """Second inverters and keepers of both chains, in the rows of the output stage.
    Returns the cell, the x of its m_p and m_n risers and of its k_n and k_p gates."""
    c = Canvas("lo_second")
    y_p = Y_OUT_N + 5.96
    stages = []
    for x, kind in zip(STAGE_X, ("inv2", "keep", "keep", "inv2")):
        stages.append((Mos(c, "nmos", MOS[kind + "_n"], x, Y_OUT_N),
                       Mos(c, "pmos", MOS[kind + "_p"], x, y_p, flip=True)))
    high = y_p + MOS["inv2_p"][0] + 0.45
    tap(c, "p", -17.0, Y_OUT_N - 1.3, 0, Y_OUT_N - 0.9)
    tap(c, "n", -17.0, y_p + 4.9, 0, y_p + 5.3)
    c.box("nwell", -17.3, y_p - 0.31, 0, y_p + 5.54)
    implant(c, [p for n, p in stages])
    for n, p in stages:
        n.reach("sources", Y_OUT_N - 1.1)
        p.reach("sources", y_p + 5.1)
    for inverter, keeper in ((stages[0], stages[1]), (stages[3], stages[2])):
        keeper[0].strap("drains", 0.45)
        keeper[1].strap("drains", high - keeper[1].top)
        inverter[0].strap("drains", 0.45, reach=[keeper[0].drains[0]])
        inverter[1].strap("drains", high - inverter[1].top, reach=[keeper[1].drains[0]])

    # gates, outputs up to the m tracks
    gates = [stages[0][0].gate_x[2], stages[1][0].gate_x[0], stages[2][0].gate_x[0], stages[3][0].gate_x[2]]
    for (n, p), x in zip(stages, gates):
        c.wire("m1", x, n.gate_y, x, p.gate_y, 0.16)
    outputs = [stages[0][0].drains[0], stages[3][0].drains[0]]
    for x in outputs:
        c.wire("m3", x, Y_OUT_N - 0.45, x, M_TRACKS[-1], end=0.25)
        for y in (Y_OUT_N - 0.45, high):
            c.via(x, y, "m2", "m3", bare=("m2", "m3"))

    # keepers take the other output; trim nodes land on the inverter gates
    for output, keeper, y in ((outputs[1], gates[1], Y_OUT_N + 3.98), (outputs[0], gates[2], Y_OUT_N + 4.58)):
        c.wire("m2", output, y, keeper, y, end=0.15)
        c.via(keeper, y, "m1", "m2", bare=("m2",))
        c.via(output, y, "m2", "m3", bare=("m2", "m3"))
    c.via(gates[0], Y_TRIM_LINE["n"], "m1", "m5")
    c.via(gates[3], Y_TRIM_LINE["p"], "m1", "m5")
    return c, {"m_p": outputs[0], "m_n": outputs[1], "n": gates[0], "p": gates[3]}


# driver front end: two mirrored chains, p on the left of the axis
CHAIN = 22.5
Y_INV1, Y_CML = 15.8, 48.8
Y_IN = (59.5, 60.5)              # in_p, in_n
WELL_TIES = (25.86, 58.36)


def resistor(c, key, x, y):
    """Kit rppd standing on (x, y); returns the centres of its lower and upper contact pads."""
    width, length = RPPD[key]
    c.pcell("rppd", {"w": f"{width}u", "l": f"{length}u"}, x, y)
    return (x + width / 2, y - 0.28), (x + width / 2, y + length + 0.28)


def chain_cell():
    """One chain of an LO driver: CML-to-CMOS half, coupling, pre-inverter, trim-node driver and
    its resistors. Returns the cell and the x of its two pair inputs, the one on the d side first."""
    c = Canvas("lo_chain")

    # series resistor and the trim node below it; bias resistor on the outer edge
    trim, a_end = resistor(c, "series", -14.5, 11.9)
    bias_low, bias_high = resistor(c, "bias", -20.5, 11.9)
    c.box("m1", FEED_X - 0.3, 11.47, trim[0], 11.77)

    # pre-inverter on the outer side, trim-node driver beside it
    pre_n = Mos(c, "nmos", MOS["pre_n"], -18.8, Y_INV1)
    inv1_n = Mos(c, "nmos", MOS["inv1_n"], -11.9, Y_INV1)
    y_p = inv1_n.top + 2.96
    pre_p = Mos(c, "pmos", MOS["pre_p"], -18.8, y_p, flip=True)
    inv1_p = Mos(c, "pmos", MOS["inv1_p"], -11.9, y_p, flip=True)
    top = inv1_p.top + 0.45
    tap(c, "p", -19.0, Y_INV1 - 1.3, 0, Y_INV1 - 0.9)
    tap(c, "n", -19.0, top + 0.45, 0, top + 0.85)
    c.box("nwell", -19.3, y_p - 0.31, 0, top + 1.09)
    implant(c, [pre_p, inv1_p])
    for device in (pre_n, inv1_n):
        device.reach("sources", Y_INV1 - 1.1)
    for device in (pre_p, inv1_p):
        device.reach("sources", top + 0.65)
    inv1_n.strap("drains", 0.45)
    inv1_p.strap("drains", 0.45)
    pre_p.strap("drains", 0.45)
    low = pre_n.strap("drains", 0.45, reach=[bias_low[0]])

    # pre-inverter output h: drain column, the driver's gates, the bias resistor's foot
    g_x, h_x, gate_x = pre_n.gate_x[-1], pre_p.drains[0], inv1_n.gate_x[2]
    for lower, upper, x in ((pre_n, pre_p, g_x), (inv1_n, inv1_p, gate_x)):
        c.wire("m1", x, lower.gate_y, x, upper.gate_y, 0.16)
    h_y = Y_INV1 + 4.6
    c.wire("m3", h_x, low, h_x, pre_p.top + 0.45)
    for y in (low, pre_p.top + 0.45, h_y):
        c.via(h_x, y, "m2", "m3", bare=("m2", "m3"))
    c.wire("m2", h_x, h_y, gate_x, h_y, end=0.15)
    c.via(gate_x, h_y, "m1", "m2", bare=("m2",))
    c.wire("m2", bias_low[0], low, bias_low[0], bias_low[1])
    c.via(bias_low[0], bias_low[1], "m1", "m2", bare=("m2",))

    # driver output down to the series resistor
    out = inv1_n.drains[0]
    c.wire("m3", out, a_end[1], out, top)
    for y in (top, Y_INV1 - 0.45):
        c.via(out, y, "m2", "m3", bare=("m2", "m3"))
    c.via(out, a_end[1], "m1", "m3")

    # coupling capacitor, bottom plate on the pre-inverter input
    plate = 27.2
    c.pcell("cmim", {"w": f"{COUPLING}u", "l": f"{COUPLING}u"}, -19.16, plate + 0.6)
    c.via(g_x, pre_n.gate_y + 0.6, "m1", "m3")
    c.wire("m3", g_x, pre_n.gate_y + 0.6, g_x, plate + 0.6)
    c.via(g_x, plate + 0.6, "m3", "m5")
    c.via(bias_high[0], bias_high[1], "m1", "m4")
    c.box("m5", bias_high[0] - 0.31, bias_high[1] - 0.31, -19.5, bias_high[1] + 0.31)
    c.via(bias_high[0], bias_high[1], "m4", "m5", bare=("m5",))

    # level resistor from the top plate to the mirror diode
    c_low, d_high = resistor(c, "level", -21.85, 25.9)
    c.via(c_low[0], c_low[1], "m1", "tm1")
    c.box("tm1", c_low[0] - 0.82, c_low[1] - 0.82, -17.0, plate + 3.0)

    # CML stage
    foot = Mos(c, "nmos", MOS["tail"], -20.4, Y_CML)
    tail = Mos(c, "nmos", MOS["tail"], -15.6, Y_CML)
    pair_d = Mos(c, "nmos", MOS["pair"], -8.5, Y_CML)
    pair_c = Mos(c, "nmos", MOS["pair"], -4.5, Y_CML)
    y_p = Y_CML + 5.46            # pmos row level with the well ties
    load_d = Mos(c, "pmos", MOS["mirror"], -9.6, y_p, flip=True)
    load_c = Mos(c, "pmos", MOS["mirror"], -4.8, y_p, flip=True)
    top = load_d.top + 0.45
    tap(c, "p", -20.5, Y_CML - 1.9, 0, Y_CML - 1.5)
    tap(c, "n", -20.5, top + 0.45, 0, top + 0.85)
    c.box("nwell", -20.8, y_p - 0.31, 0, top + 1.09)
    implant(c, [load_d, load_c])
    foot.reach("sources", Y_CML - 1.7)
    for device in (load_d, load_c):
        device.reach("sources", top + 0.65)
        device.strap("drains", 0.45)
    tail.strap("drains", 0.45, reach=[-9.0])
    tail.strap("sources", 1.0, reach=[foot.drains[0]])
    foot.strap("drains", 1.0)
    c.box("m1", foot.gate_x[-1], foot.gate_y - 0.08, tail.gate_x[0], foot.gate_y + 0.08)
    pair_d.strap("drains", 0.45)
    pair_c.strap("drains", 0.45)
    pair_d.strap("sources", 1.0, reach=[-9.0, pair_c.sources[-1]])
    pair_c.strap("sources", 1.0)
    c.box("m2", -9.1, Y_CML - 1.1, -8.9, Y_CML - 0.35)
    c.box("m1", load_d.gate_x[-1], load_d.gate_y - 0.08, load_c.gate_x[0], load_d.gate_y + 0.08)

    # mirror diode node d, down to the level resistor
    d_x = pair_d.drains[1]
    landing = load_d.landing(d_x)[1]
    c.via(d_x, landing, "m1", "m3")
    c.wire("m3", d_x, d_high[1], d_x, top)
    for y in (top, Y_CML - 0.45, d_high[1]):
        c.via(d_x, y, "m2", "m3", bare=("m2", "m3"))
    c.via(d_high[0], d_high[1], "m1", "m2")
    c.wire("m2", d_high[0], d_high[1], d_x, d_high[1])

    # stage output c, down to the top plate
    c_x = pair_c.drains[1]
    tab = 47.6
    c.wire("m3", c_x, tab, c_x, top)
    for y in (top, Y_CML - 0.45):
        c.via(c_x, y, "m2", "m3", bare=("m2", "m3"))
    c.via(c_x, tab, "m3", "tm1")
    c.box("tm1", c_x - 0.82, plate + 18.0, c_x + 0.82, tab + 0.82)

    # well ties joined near the axis
    for y in WELL_TIES:
        c.via(-0.6, y, "m1", "m3")
    c.wire("m3", -0.6, WELL_TIES[0], -0.6, WELL_TIES[-1])

    # inputs up to the input lines
    inputs = []
    for device in (pair_d, pair_c):
        x, y = device.landing()
        c.via(x, y, "m1", "m3")
        c.wire("m3", x, y, x, Y_IN[1], end=0.25)
        inputs.append(x)

    # tail bias to the outer edge and down to the bias line
    x, y = foot.landing()
    c.via(x, y, "m1", "m2")
    c.wire("m2", x, y, -CHAIN + 0.3, y)
    c.via(-CHAIN + 0.3, y, "m2", "m3")
    c.wire("m3", -CHAIN + 0.3, -3.0, -CHAIN + 0.3, y)
    return c, inputs


def front_cell():
    """Both chains of one LO driver, with their input lines."""
    c = Canvas("lo_front")
    chain, (same, cross) = chain_cell()
    c.place(chain, 0, 0)
    c.place(chain, 0, 0, mirror=True)

    # join the tie strips of the two chains across the axis
    for y in (14.7, 47.1) + WELL_TIES:
        c.box("m1", -0.6, y - 0.16, 0.6, y + 0.16)

    # inputs: in_p on the p chain's pair_c and the n chain's pair_d
    for y in Y_IN:
        c.wire("m4", -CHAIN, y, CHAIN, y)
    for x, y in ((same, Y_IN[1]), (cross, Y_IN[0]), (-same, Y_IN[0]), (-cross, Y_IN[1])):
        c.via(x, y, "m3", "m4", bare=("m4",))
    return c


# placement of the blocks in the core
Y_STACK, Y_FRONT, X_FRONT, Y_BIAS = 46.0, 47.0, 92.0, 45.0
Y_RAIL = 5.0
FEED = (11.62, 14.62)            # trim-node feeds from the p and n chains, above Y_FRONT


def build():
    top = Canvas("lo_mix_core")
    stack(top, Y_STACK)
    (column, lanes), (second, stage), front = column_cell(), second_cell(), front_cell()
    for side, phase in ((-1, "i"), (1, "q")):
        top.place(front, side * X_FRONT, Y_FRONT, mirror=side > 0)
        axis = side * X_FRONT

        # trim nodes: k_n from the p chain, k_p from the n chain, both run to the inner bus
        p_chain, n_chain = axis - side * FEED_X, axis + side * FEED_X
        top.via(p_chain, Y_FRONT + FEED[0], "m1", "m5")
        top.via(n_chain, Y_FRONT + FEED[0], "m1", "m4")
        top.wire("m4", n_chain, Y_FRONT + FEED[0], n_chain, Y_FRONT + FEED[1])
        top.via(n_chain, Y_FRONT + FEED[1], "m4", "m5", bare=("m4",))
        for feed, bus in zip(FEED, ("n", "p")):
            top.wire("m5", axis + side * CHAIN, Y_FRONT + feed, side * BUS_X["n"], Y_FRONT + feed, TRIM_WIDTH)
            top.via(side * BUS_X[bus], Y_FRONT + feed, "m4", "m5", bare=("m4", "m5"))

        # buses down to the second inverters, both lines of one length
        top.place(second, side * SECOND, 0, mirror=side > 0)
        length = BUS_X["p"] - SECOND + stage["p"]
        for bus in ("n", "p"):
            x, y = side * BUS_X[bus], Y_TRIM_LINE[bus]
            top.wire("m4", x, Y_STACK + Y_CAP, x, y, TRIM_WIDTH)
            top.wire("m5", x, y, side * (BUS_X[bus] - length), y, TRIM_WIDTH)
            top.via(x, y, "m4", "m5", bare=("m4", "m5"))

        # bias line, and the second inverters' outputs on the m tracks
        for x in (axis - CHAIN + 0.3, axis + CHAIN - 0.3):
            top.via(x, Y_BIAS, "m3", "m5", bare=("m3", "m5"))
        first = 0 if phase == "i" else 2
        for net, track in (("m_p", first), ("m_n", first + 1)):
            top.via(side * (SECOND - stage[net]), M_TRACKS[track], "m3", "m4", bare=("m3", "m4"))
        top.label("m4", f"c{phase}_p", axis, Y_FRONT + Y_IN[0])
        top.label("m4", f"c{phase}_n", axis, Y_FRONT + Y_IN[1])

        # supplies of the front end to the rails
        for y, end in ((14.7, 19.0), (47.1, 20.5)):
            top.box("m1", axis - side * (end - 0.3), Y_FRONT + y - 0.16, side * VSS_X, Y_FRONT + y + 0.16)
        turn, y = side * (X_FRONT - CHAIN - 0.2), Y_FRONT + WELL_TIES[-1]
        top.box("m1", axis - side * (20.5 - 0.3), y - 0.16, turn - side * 0.2, y + 0.16)
        top.via(turn, y, "m1", "m2")
        top.wire("m2", turn, y, side * VDD_X, y)
    top.wire("m5", -X_FRONT - CHAIN + 0.3, Y_BIAS, X_FRONT + CHAIN - 0.3, Y_BIAS)
    top.label("m5", "vbn", 0, Y_BIAS)

    # final drivers and mixers, I Q Q I
    columns = [(-1.5, "i", False), (-0.5, "q", False), (0.5, "q", True), (1.5, "i", True)]
    for slot, phase, mirror in columns:
        x = slot * COLUMN
        top.place(column, x, 0, mirror=mirror)
        flip = -1 if mirror else 1
        lo = {"p": LO_TRACKS[0 if phase == "i" else 2], "n": LO_TRACKS[1 if phase == "i" else 3]}
        m = M_TRACKS[0 if phase == "i" else 2]
        rf = {"p": RF_TRACKS[0], "n": RF_TRACKS[1]}
        if_ = {"p": RF_TRACKS[2 if phase == "i" else 4], "n": RF_TRACKS[3 if phase == "i" else 5]}
        taps = [(offset, lo[net]) for net in "np" for offset in lanes["lo_" + net]]
        taps += [(lanes["m_p"], m), (lanes["m_n"], m + 2.0)]
        taps += [(offset, rf[net]) for offset, net in lanes["rf"]] + [(offset, if_[net]) for offset, net in lanes["if"]]
        for offset, y in taps:
            top.via(x + flip * offset, y, "m3", "m4", bare=("m3", "m4"))

    # tracks across the columns, each of one length for I and Q
    end = 2 * COLUMN
    for y in RF_TRACKS:
        top.wire("m4", -end, y, end, y)
    reach = 1.5 * COLUMN + max(abs(x) for x in lanes["lo_n"] + lanes["lo_p"])
    for y in LO_TRACKS:
        top.wire("m4", -reach, y, reach, y)
    for k, y in enumerate(M_TRACKS):
        side = -1 if k < 2 else 1
        top.wire("m4", side * (SECOND - stage["m_p"]), y, -side * (1.5 * COLUMN + abs(lanes["m_p"])), y)
    # vss shields between the LO and m tracks, so that every track sees the same neighbours
    for tracks, reach in ((LO_TRACKS, VSS_X), (M_TRACKS, VSS_X)):
        for y in [y - 1.0 for y in tracks] + [tracks[-1] + 1.0]:
            top.wire("m4", -reach, y, reach, y)
            for side in (-1, 1):
                top.via(side * VSS_X, y, "m1", "m4", bare=("m1", "m4"))
    for name, y in zip(["rf_p", "rf_n", "ifi_p", "ifi_n", "ifq_p", "ifq_n"], RF_TRACKS):
        top.label("m4", name, -end + 0.5, y)
    for name, y in zip(["lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n"], LO_TRACKS):
        top.label("m4", name, 0, y)

    # column supplies to the rails, and the wells closed at the ends
    for side in (-1, 1):
        top.box("m1", side * (end - 0.5), Y_OUT_N - 1.26, side * VSS_X, Y_OUT_N - 0.94)
        for y in (Y_MIX_P - 1.3, Y_OUT_N + 5.96 + 5.1):
            top.box("m1", side * (end - 0.5), y - 0.16, side * (VDD_X + 0.13), y + 0.16)
            top.via(side * VDD_X, y, "m1", "m2", bare=("m2",))
        top.box("nwell", side * end, Y_MIX_P - 1.74, side * (end + 0.6), Y_MIX_P + 2.31)
        top.box("nwell", side * end, Y_OUT_N + 5.65, side * (SECOND + 17.3), Y_OUT_N + 11.5)
        top.wire("m2", side * VDD_X, Y_RAIL, side * VDD_X, Y_STACK, 1.0)
        top.wire("m1", side * VSS_X, Y_RAIL, side * VSS_X, Y_STACK, 1.0)
    top.label("m2", "vdd", -VDD_X, Y_RAIL + 1.0)
    top.label("m1", "vss", -VSS_X, Y_RAIL + 1.0)

    # code pins, I trunk on the left and Q on the right
    for side, pins in ((-1, "ti0 ti1 ti2 ti3 ti4 ti5"), (1, "tq0 tq1 tq2 tq3 tq4 tq5")):
        for x, pin in zip(CODE_X, pins.split()):
            top.label("m4", pin, side * x, Y_STACK + 1.0)
    return top


if __name__ == "__main__":
    build()
    LAYOUT.write(out)
