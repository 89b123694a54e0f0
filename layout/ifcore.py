import os
import sys

import klayout.db as db

PYCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ifcore.gds"

# SIZES
# Held to cells/sampler.spice and cells/if_stage.spice by LVS.
SWITCH_N = dict(w=8.0, l=0.13, ng=2)
SWITCH_P = dict(w=2.0, l=0.13, ng=1)
DUMMY_N = dict(w=4.0, l=0.13, ng=1)
DUMMY_P = dict(w=1.0, l=0.13, ng=1)
PIN_CAP = 25.8
VCM_CAP = 26.0
HOLD_CAP_UNIT = 12.94             # two units a side
INPUT_BIAS = dict(w=0.5, l=34.0)
PAIR_FINGER = dict(w=4.0, l=0.18)  # two fingers a side
TAIL = dict(w=100.0, l=1.0, ng=10) # fingers as wide as the reference, five on each side of it
TAIL_REF = dict(w=10.0, l=1.0, ng=1)
SENSE = dict(w=2.5, l=1.0, ng=1)
PULLUP = dict(w=0.15, l=10.0, ng=1)
INV_P = dict(w=0.5, l=0.4, ng=1)
INV_N = dict(w=0.5, l=0.45, ng=1)
INV_N_FAST = dict(w=2.0, l=0.45, ng=1)
HEADER = dict(w=120.0, l=0.4, ng=4)
HOLD_DOWN = dict(w=0.3, l=0.45, ng=1)
LOAD_HALF = dict(w=1.0, l=19.0)    # two halves in series per load
COUPLING_UNIT = 15.27             # two units a side
NEUTRAL_CAP = 2.0                 # gate to the opposite output, one a side
GATE_BIAS = dict(w=0.5, l=45.0)
OUTPUT_CM = dict(w=0.5, l=100.0)

# LAYERS
LAYERS = dict(
    activ=(1, 0), poly=(5, 0), cont=(6, 0), nsd=(7, 0), m1=(8, 0), psd=(14, 0), via1=(19, 0),
    m2=(10, 0), via2=(29, 0), m3=(30, 0), m3pin=(30, 2), m3text=(30, 25), nwell=(31, 0), tgo=(44, 0), via3=(49, 0),
    m4=(50, 0), via4=(66, 0), m5=(67, 0), topvia1=(125, 0), tm1=(126, 0))
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]

# RULES
PAD = 0.29          # via pad and wire width on M1 to M4
PAD_LONG = 0.52     # keeps an isolated pad above the minimum area
PITCH = 0.62        # track pitch in the channels
RISER_GAP = 0.26
RISER_SPACE = 2.0   # between risers, which run side by side across the whole core
TAP = 1.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ifcore")
layer = {name: layout.layer(*ln) for name, ln in LAYERS.items()}
pcell_cache = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        text = {k: (f"{v}u" if isinstance(v, float) else v) for k, v in params.items()}
        pcell_cache[key] = layout.create_cell(name, "SG13_dev", text)
    return pcell_cache[key]


# MIRROR NETS
PAIRS = [("rf_p", "rf_n"), ("hold_p", "hold_n"), ("outp", "outn")]
for stage in ("if1", "if2"):
    PAIRS += [(f"{stage}_gp", f"{stage}_gn"), (f"{stage}_mid_b", f"{stage}_mid_a")]
PAIRS += [("if1_p", "if1_n")]
MIRROR = {}
for a, b in PAIRS:
    MIRROR[a], MIRROR[b] = b, a


def mirrored(net):
    return MIRROR.get(net, net)


def canonical(net):
    return min(net, mirrored(net))


def snap(value):
    return round(value / 0.005) * 0.005


class Pin:
    def __init__(self, net, x, y, side, base):
        self.net, self.x, self.y, self.side, self.base = net, snap(x), snap(y), side, base


class Canvas:
    """Draws into one cell and records the pins that the router brings out."""

    def __init__(self, cell):
        self.cell = cell
        self.pins = []

    def box(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y, rotate=False):
        trans = db.DCplxTrans(1, 90 if rotate else 0, False, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pin(self, net, x, y, side, base="m1"):
        self.pins.append(Pin(net, x, y, side, base))


def via_stack(x, y, low, high, long_pads=True):
    """Square vias from metal low to metal high, with pads on every metal between."""
    lo, hi = sorted((METALS.index(low), METALS.index(high)))
    for i in range(lo, hi + 1):
        half_y = PAD_LONG / 2 if long_pads and 0 < i < 4 else PAD / 2
        if i == 4:
            half_y = 0.3
        half_x = 0.3 if i == 4 else PAD / 2
        top.shapes(layer[METALS[i]]).insert(db.DBox(x - half_x, y - half_y, x + half_x, y + half_y))
    for i in range(lo, hi):
        top.shapes(layer[VIAS[i]]).insert(db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))


# DEVICES
def mos(canvas, kind, x, size, strips, gates, sides, y=0.0, tap=None, strip_sides=None):
    """One MOS PCell at (x, y), its lower active edge at y.

    strips: net of each source/drain strip, left to right. gates: net of each finger.
    sides: "up" or "down" for each net, the channel its stub goes to.
    A finger whose gate net equals its neighbour strip's is a dummy tied to that strip.
    strip_sides: sides of single strips, by index, where they differ from their net's.
    """
    x, y = snap(x), snap(y)
    ng = size["ng"]
    cell = pcell(kind, w=size["w"], l=size["l"], ng=ng)
    canvas.place(cell, x, y)
    width = size["w"] / ng
    length = size["l"]
    m1 = sorted({(round(s.bbox().left * layout.dbu, 3)) for s in cell.shapes(layer["m1"]).each()})
    strip_x = [x + left + 0.08 for left in m1]
    assert len(strip_x) == ng + 1 == len(strips), (kind, strips, strip_x)
    finger_x = [(strip_x[i] + strip_x[i + 1]) / 2 for i in range(ng)]

    # strip pads
    low_pad = width < 0.9
    pads = {}
    strip_side = [(strip_sides or {}).get(i, sides[net]) for i, net in enumerate(strips)]
    for i, net in enumerate(strips):
        side = strip_side[i]
        if low_pad:
            ya, yb = width / 2 - PAD_LONG / 2, width / 2 + PAD_LONG / 2
        elif side == "up":
            ya, yb = width - 0.45, width
        else:
            ya, yb = 0.0, 0.45
        canvas.box("m1", strip_x[i] - PAD / 2, y + ya, strip_x[i] + PAD / 2, y + yb)
        pads[i] = (ya, yb)
        canvas.pin(net, strip_x[i], y + (ya + yb) / 2, side)
    pad_high = max(b for a, b in pads.values())
    pad_low = min(a for a, b in pads.values())

    # gate contacts
    poly_w = max(length, 0.30)
    contact_up = max(width + 0.29, pad_high + 0.18 + 0.08)
    contact_down = min(-0.29, pad_low - 0.18 - 0.08)
    runs = []
    for i, net in enumerate(gates):
        side = sides[net]
        yc = contact_up if side == "up" else contact_down
        lo, hi = sorted((width / 2, yc + (0.15 if side == "up" else -0.15)))
        canvas.box("poly", finger_x[i] - length / 2, y + lo, finger_x[i] + length / 2, y + hi)
        canvas.box("poly", finger_x[i] - poly_w / 2, y + yc - 0.15, finger_x[i] + poly_w / 2, y + yc + 0.15)
        canvas.box("cont", finger_x[i] - 0.08, y + yc - 0.08, finger_x[i] + 0.08, y + yc + 0.08)
        tied = [j for j in (i, i + 1) if strips[j] == net]
        if tied:
            left = min(strip_x[tied[0]], finger_x[i]) - 0.08
            right = max(strip_x[tied[-1]], finger_x[i]) + 0.08
            edge = width if side == "up" else 0.0
            canvas.box("m1", left, y + min(edge, yc - 0.08), right, y + max(edge, yc + 0.08))
            canvas.box("m1", finger_x[i] - 0.13, y + yc - 0.08, finger_x[i] + 0.13, y + yc + 0.08)
            continue
        if runs and runs[-1][0] == net and runs[-1][2] == i - 1:
            runs[-1][2] = i
        else:
            runs.append([net, i, i])
    used = {}
    for i, net in enumerate(strips):
        for side in (("up", "down") if low_pad else (strip_side[i],)):
            used.setdefault(side, []).append(strip_x[i])
    for net, first, last in runs:
        side = sides[net]
        yc = contact_up if side == "up" else contact_down
        candidates = [finger_x[first] + k * 0.1 for k in range(-40, 41)]
        candidates += [strip_x[0] - 0.5 - 0.1 * k for k in range(20)] + [strip_x[-1] + 0.5 + 0.1 * k for k in range(20)]
        candidates.sort(key=lambda c: abs(c - (finger_x[first] + finger_x[last]) / 2))
        xv = next(c for c in candidates if all(abs(c - s) >= PAD + 0.22 for s in used.get(side, [])))
        used.setdefault(side, []).append(xv)
        left = min(finger_x[first] - 0.13, xv - PAD / 2)
        right = max(finger_x[last] + 0.13, xv + PAD / 2)
        canvas.box("m1", left, y + yc - 0.08, right, y + yc + 0.08)
        yv = yc + (0.145 if side == "up" else -0.145)
        canvas.box("m1", xv - PAD / 2, y + yc - 0.08 if side == "up" else y + yv - 0.145,
                   xv + PAD / 2, y + yv + 0.145 if side == "up" else y + yc + 0.08)
        canvas.pin(net, xv, y + yv, side)

    right = strip_x[-1] + 0.08
    if tap:
        well_net, well_side = tap
        tx = right + 0.9
        ty = width / 2 - TAP / 2
        canvas.place(pcell("ntap1", w=TAP, l=TAP), tx, y + ty)
        canvas.pin(well_net, tx + TAP / 2, y + ty + TAP / 2, well_side)
        margin = 0.62 if kind.endswith("HV") else 0.31
        left = strip_x[0] - 0.08 - margin
        low = min(-margin, ty - margin)
        high = max(width + margin, ty + TAP + margin)
        right = tx + TAP + margin
        canvas.box("nwell", left, y + low, right, y + high)
        if kind.endswith("HV"):
            canvas.box("tgo", left, y + low, right, y + high)
    return right


def ptap(canvas, x, y, side, net="vss"):
    x, y = snap(x), snap(y)
    canvas.place(pcell("ptap1", w=TAP, l=TAP), x, y)
    canvas.pin(net, x + TAP / 2, y + TAP / 2, side)
    return x + TAP


def resistor(canvas, kind, x, y, size, ends, sides):
    """A resistor standing along y, its body from y + 0.43 up; ends are its low and high nets."""
    x, y = snap(x), snap(y)
    w, l = size["w"], size["l"]
    canvas.place(pcell(kind, w=w, l=l, b=0, ps=0.18), x, y + 0.43)
    for net, yy, side in zip(ends, (y + 0.15, y + 0.71 + l), sides):
        canvas.box("m1", x + w / 2 - PAD / 2, yy - 0.13, x + w / 2 + PAD / 2, yy + 0.13)
        canvas.pin(net, x + w / 2, yy, side)
    return x + w


def resistor_flat(canvas, kind, x, y, size, ends, sides):
    """A resistor lying along x, its body from x to x + l at height y."""
    x, y = snap(x), snap(y)
    w, l = size["w"], size["l"]
    cell = pcell(kind, w=w, l=l, b=0, ps=0.18)
    # The PCell's body runs along y, so it is turned by 90 degrees and shifted back onto x.
    canvas.place(cell, x + l, y, rotate=True)
    for net, xx in zip(ends, (x + l + 0.28, x - 0.28)):
        canvas.box("m1", xx - 0.13, y + w / 2 - PAD / 2, xx + 0.13, y + w / 2 + PAD / 2)
        canvas.pin(net, xx, y + w / 2, sides[net])
    return x + l + 0.61


def mim(canvas, x, y, size, top_net, bottom_net, side, sides_x=(0.3, 0.7)):
    """cap_cmim with both plates brought out on the edge facing side."""
    x, y = snap(x), snap(y)
    canvas.place(pcell("cmim", w=size, l=size), x, y)
    sign = 1 if side == "up" else -1
    edge = y + size if side == "up" else y
    base = "m4"
    # top plate through TopMetal1 to an M5 landing clear of the bottom plate
    xt = snap(x + size * sides_x[0])
    land = edge + sign * 2.2
    # On a small cap the PCell's own TopMetal1 is narrower than the rule, so the landing covers all of it.
    inside = max(1.0, size - 0.37)
    canvas.box("tm1", xt - 0.82, edge - sign * inside, xt + 0.82, land + sign * 0.82)
    canvas.box("topvia1", xt - 0.21, land - 0.21, xt + 0.21, land + 0.21)
    canvas.box("m5", xt - 0.31, land - 0.31, xt + 0.31, land + 0.31)
    canvas.box("via4", xt - 0.095, land - 0.095, xt + 0.095, land + 0.095)
    canvas.box("m4", xt - 0.3, land - 0.3, xt + 0.3, land + 0.3)
    canvas.pin(top_net, xt, land, side, base)
    # bottom plate through its own M5
    xb = snap(x + size * sides_x[1])
    canvas.box("m5", xb - 0.4, edge, xb + 0.4, land + sign * 0.31)
    canvas.box("via4", xb - 0.095, land - 0.095, xb + 0.095, land + 0.095)
    canvas.box("m4", xb - 0.3, land - 0.3, xb + 0.3, land + 0.3)
    canvas.pin(bottom_net, xb, land, side, base)
    return x + size


# ROW CELLS
# The outer row is drawn once for the positive half and placed again mirrored about the axis.
outer = layout.create_cell("ifcore_half")
half = Canvas(outer)
center = Canvas(top)
SUPPLIES_UP = {"vdd": "up", "vss": "up"}


def outer_sides(*nets):
    return {net: SUPPLIES_UP.get(net, "down") for net in nets}


def center_sides(up=(), down=()):
    sides = {net: "up" for net in up}
    sides.update({net: "down" for net in down})
    return sides


def cap_array(x, unit, plates):
    """Four cap_cmim units in a common-centroid square; plates lists (top, bottom) nets
    for upper left, upper right, lower left, lower right."""
    gap = 4.0
    spots = [(x, gap / 2, "up"), (x + unit + gap, gap / 2, "up"),
             (x, -gap / 2 - unit, "down"), (x + unit + gap, -gap / 2 - unit, "down")]
    for (cx, cy, side), (top_net, bottom_net) in zip(spots, plates):
        mim(center, cx, cy, unit, top_net, bottom_net, side)
    return x + 2 * unit + gap


def sampler(x_half, x_center):
    # pin capacitor, pin-side dummies, switches, hold-side dummies and input bias of the positive half
    x = mim(half, x_half, 3.5, PIN_CAP, "rf_p", "vss", "down") + 3.0
    x = ptap(half, x, 1.0, "up") + 2.0
    x = mos(half, "nmos", x, DUMMY_N, ["rf_p", "rf_p"], ["trk_b"],
            outer_sides("rf_p", "trk_b"), y=1.0) + 2.0
    x = mos(half, "pmos", x, DUMMY_P, ["rf_p", "rf_p"], ["trk"],
            outer_sides("rf_p", "trk", "vdd"), y=1.0, tap=("vdd", "up")) + 2.0
    x = mos(half, "nmos", x, SWITCH_N, ["rf_p", "hold_p", "rf_p"], ["trk", "trk"],
            outer_sides("rf_p", "hold_p", "trk"), y=1.0) + 2.0
    x = mos(half, "pmos", x, SWITCH_P, ["rf_p", "hold_p"], ["trk_b"],
            outer_sides("rf_p", "hold_p", "trk_b", "vdd"), y=1.0, tap=("vdd", "up")) + 2.0
    x = mos(half, "nmos", x, DUMMY_N, ["hold_p", "hold_p"], ["trk_b"],
            outer_sides("hold_p", "trk_b"), y=1.0) + 2.0
    x = mos(half, "pmos", x, DUMMY_P, ["hold_p", "hold_p"], ["trk"],
            outer_sides("hold_p", "trk", "vdd"), y=1.0, tap=("vdd", "up")) + 2.0
    x = resistor_flat(half, "rhigh", x + 0.7, 1.0, INPUT_BIAS, ("vcm", "rf_p"), outer_sides("rf_p", "vcm")) + 2.0

    # common-mode bypass and the hold capacitor array on the axis
    xc = mim(center, x_center, -VCM_CAP / 2, VCM_CAP, "vcm", "vss", "up") + 3.0
    xc = cap_array(xc, HOLD_CAP_UNIT, [("hold_p", "vss"), ("hold_n", "vss"),
                                       ("hold_n", "vss"), ("hold_p", "vss")]) + 3.0
    return x, xc


def if_stage(name, inp, inn, outp, outn, ib, x_half, x_center):
    gp, gn, cm, tail = f"{name}_gp", f"{name}_gn", f"{name}_cm", f"{name}_tail"
    rl1, rl2, top_net = f"{name}_rl1", f"{name}_rl2", f"{name}_top"
    sense, sense1, sense2 = f"{name}_sense", f"{name}_sense1", f"{name}_sense2"
    active, idle = f"{name}_active", f"{name}_idle"

    # gate and output bias resistors of the positive half
    # The output resistor lies above the gate resistor, offset so that its stubs pass the lower one.
    x = resistor_flat(half, "rhigh", x_half + 0.7, 1.0, GATE_BIAS, (cm, gp), outer_sides(gp, cm)) + 2.5
    x = ptap(half, x, 1.0, "up") + 2.0
    x = max(x, resistor_flat(half, "rhigh", x_half + 2.7, 3.0, OUTPUT_CM, (outp, cm), outer_sides(outp, cm)) + 2.5)

    # neutralising capacitor of the positive half, its plates brought out at its middle and its edge
    x = mim(half, x + 1.0, 3.2, NEUTRAL_CAP, gp, outp, "down", sides_x=(0.5, 1.0)) + 2.5

    # coupling capacitors
    xc = cap_array(x_center, COUPLING_UNIT, [(inp, gp), (inn, gn), (inn, gn), (inp, gp)]) + 3.0

    xc = ptap(center, xc, -TAP / 2, "down") + 2.0

    # input pair ABBA with a tied dummy finger at each end
    # One tail strip leaves upwards beside outp and one downwards beside outn, so both load alike.
    pair = dict(w=PAIR_FINGER["w"] * 6, l=PAIR_FINGER["l"], ng=6)
    width = PAIR_FINGER["w"]
    xc = mos(center, "nmos", xc, pair, [outn, outn, tail, outp, tail, outn, outn],
             [outn, gp, gn, gn, gp, outn], center_sides(up=(gp, outp), down=(gn, outn, tail)),
             y=-width / 2, strip_sides={2: "up"}) + 2.5

    # tail mirror
    # The reference finger sits between the two halves of the tail, so both share one centroid.
    # The tail strips leave alternately up and down, three each way, as the pair's do, and the gates
    # of one half leave upwards and of the other downwards, so outp and outn see ib alike.
    finger = TAIL["w"] / TAIL["ng"]
    count = TAIL["ng"] // 2
    half_tail = dict(w=finger * count, l=TAIL["l"], ng=count)
    strips = ["vss" if i % 2 == 0 else tail for i in range(count + 1)]
    xc = mos(center, "nmos", xc, half_tail, strips, [ib] * count, center_sides(up=(ib,), down=("vss", tail)),
             y=-finger / 2, strip_sides={1: "up", 5: "up"}) + 1.5
    xc = mos(center, "nmos", xc, TAIL_REF, [ib, "vss"], [ib], center_sides(up=(ib,), down=("vss",)),
             y=-finger / 2) + 1.5
    xc = mos(center, "nmos", xc, half_tail, strips[::-1], [ib] * count, center_sides(up=(tail,), down=(ib, "vss")),
             y=-finger / 2, strip_sides={0: "down", 4: "down"}) + 1.5
    xc = ptap(center, xc, -TAP / 2, "down") + 2.5

    # loads, two halves each in series, interleaved ABBA
    # The mid node of the outer pair comes out at both ends, so it crosses the axis once.
    mid_a, mid_b = f"{name}_mid_a", f"{name}_mid_b"
    y0 = -(LOAD_HALF["l"] + 0.86) / 2
    for low, high in [(mid_a, top_net), (mid_b, top_net), (mid_b, outp), (outn, mid_a)]:
        resistor(center, "rppd", xc, y0, LOAD_HALF, (low, high), ("down", "up"))
        xc += LOAD_HALF["w"] + 1.2
    xc += 1.5

    # power-down header
    finger = HEADER["w"] / HEADER["ng"]
    xc = mos(center, "pmosHV", xc, HEADER, [top_net, "vdd", top_net, "vdd", top_net], [idle] * 4,
             center_sides(up=(top_net, "vdd", idle)), y=-finger / 2, tap=("vdd", "up")) + 3.0

    xc = ptap(center, xc, -TAP / 2, "down") + 2.5

    # sense and inverters
    sides = center_sides(up=(ib, sense, sense1, sense2, active, idle, top_net, "vdd"), down=("vss",))
    small = [
        ("nmos", SENSE, [sense, sense1], [ib], None),
        ("nmos", SENSE, [sense1, sense2], [ib], None),
        ("nmos", SENSE, [sense2, "vss"], [ib], None),
        ("pmosHV", PULLUP, [sense, "vdd"], ["vss"], ("vdd", "up")),
        ("pmosHV", INV_P, [active, "vdd"], [sense], ("vdd", "up")),
        ("ptap", None, None, None, None),
        ("nmosHV", INV_N, [active, "vss"], [sense], None),
        ("pmosHV", INV_P, [idle, "vdd"], [active], ("vdd", "up")),
        ("nmosHV", INV_N_FAST, [idle, "vss"], [active], None),
        ("nmosHV", HOLD_DOWN, [top_net, "vss"], [idle], None),
    ]
    for kind, size, strips, gates, tap in small:
        if kind == "ptap":
            xc = ptap(center, xc, -TAP / 2, "down") + 2.5
            continue
        gap = 2.5 if kind.endswith("HV") else 1.5
        xc = mos(center, kind, xc, size, strips, gates, sides, y=-size["w"] / 2, tap=tap) + gap
    xc = ptap(center, xc, -TAP / 2, "down") + 2.5
    return x, xc


# FLOORPLAN
# Signal runs along x on the axis y = 0, the positive half above it.
x_half, x_center = sampler(0.0, 0.0)
x = max(x_half, x_center) + 2.0
x_half, x_center = if_stage("if1", "hold_p", "hold_n", "if1_p", "if1_n", "ib_if1", x, x)
x = max(x_half, x_center) + 2.0
x_half, x_center = if_stage("if2", "if1_p", "if1_n", "outp", "outn", "ib_if2", x, x)
width = max(x_half, x_center) + 2.0


# CHANNELS
def channel_of(row, side):
    if row == "center":
        return "p" if side == "up" else "n"
    if row == "half":
        return "p" if side == "down" else "t"
    return "n" if side == "up" else "b"


pins = [(pin, "center") for pin in center.pins]
center_box = top.dbbox()
half_box = outer.dbbox()
margin = 1.6

nets_by_channel = {c: set() for c in "ptnb"}
for pin in half.pins:
    nets_by_channel[channel_of("half", pin.side)].add(pin.net)
    nets_by_channel[channel_of("mirror", "up" if pin.side == "down" else "down")].add(mirrored(pin.net))
for pin in center.pins:
    nets_by_channel[channel_of("center", pin.side)].add(pin.net)

# Tracks of the positive nets lie next to the axis and those of the negative nets beyond the shared
# ones, so the two halves of a differential net never run side by side.
POSITIVE = {a for a, b in PAIRS}


def track_order(net):
    group = 0 if net in POSITIVE else 2 if net in MIRROR else 1
    return (group, canonical(net))


inner = sorted(nets_by_channel["p"] | {mirrored(n) for n in nets_by_channel["n"]}, key=track_order)
inner_index = {net: k for k, net in enumerate(inner)}
channel_p_low = snap(max(center_box.top, -center_box.bottom) + margin)
half_y = snap(channel_p_low + len(inner) * PITCH + margin - half_box.bottom)
top.insert(db.DCellInstArray(outer.cell_index(), db.DCplxTrans(1, 0, False, 0, half_y)))
top.insert(db.DCellInstArray(outer.cell_index(), db.DCplxTrans(1, 0, True, 0, -half_y)))
for pin in half.pins:
    pins.append((Pin(pin.net, pin.x, half_y + pin.y, pin.side, pin.base), "half"))
    pins.append((Pin(mirrored(pin.net), pin.x, -half_y - pin.y, "up" if pin.side == "down" else "down",
                     pin.base), "mirror"))

RAIL = 1.2
rail_low = snap(half_y + half_box.top + margin)
track_y = {}
for net in nets_by_channel["p"]:
    track_y[("p", net)] = channel_p_low + PITCH / 2 + inner_index[net] * PITCH
for net in nets_by_channel["n"]:
    track_y[("n", net)] = -(channel_p_low + PITCH / 2 + inner_index[mirrored(net)] * PITCH)
for k, net in enumerate(sorted(nets_by_channel["t"] | nets_by_channel["b"], reverse=True)):
    track_y[("t", net)] = rail_low + RAIL / 2 + k * (RAIL + 0.8)
    track_y[("b", net)] = -track_y[("t", net)]
extent = {}


def extend(key, x):
    low, high = extent.get(key, (x, x))
    extent[key] = (min(low, x), max(high, x))


# STUBS
m4_shapes = []
for pin, row in pins:
    channel = channel_of(row, pin.side)
    ty = track_y[(channel, pin.net)]
    stub = "m2" if row == "center" or channel in "tb" else "m4"
    via_stack(pin.x, pin.y, pin.base, stub)
    top.shapes(layer[stub]).insert(db.DBox(pin.x - PAD / 2, min(pin.y, ty) - PAD / 2,
                                           pin.x + PAD / 2, max(pin.y, ty) + PAD / 2))
    via_stack(pin.x, ty, stub, "m3", long_pads=False)
    if stub == "m4" or pin.base == "m4":
        low, high = sorted((pin.y, ty))
        m4_shapes.append(db.DBox(pin.x - 0.3, (low if stub == "m4" else pin.y) - 0.3,
                                 pin.x + 0.3, (high if stub == "m4" else pin.y) + 0.3))
    extend((channel, pin.net), pin.x)


# RISERS
# A net on more than one channel is joined by M4 across the rows, placed where no M4 stub runs.
order = "tpnb"
for net in sorted({net for (_, net) in track_y}):
    channels = [c for c in order if (c, net) in extent]
    for a, b in zip(channels, channels[1:]):
        ya, yb = track_y[(a, net)], track_y[(b, net)]
        low, high = sorted((ya, yb))
        wanted = snap((sum(extent[(a, net)]) + sum(extent[(b, net)])) / 4)
        for step in range(4000):
            xr = snap(wanted + (step // 2 + 1) * 0.1 * (1 if step % 2 else -1)) if step else wanted
            if xr < 1.0 or xr > width - 1.0:
                continue
            box = db.DBox(xr - PAD / 2 - RISER_GAP, low - 0.5, xr + PAD / 2 + RISER_GAP, high + 0.5)
            if not any(box.overlaps(s) for s in m4_shapes):
                break
        else:
            raise RuntimeError(f"no room for a riser of {net}")
        top.shapes(layer["m4"]).insert(db.DBox(xr - PAD / 2, low - PAD / 2, xr + PAD / 2, high + PAD / 2))
        m4_shapes.append(db.DBox(xr - RISER_SPACE, low, xr + RISER_SPACE, high))
        for c, ty in ((a, ya), (b, yb)):
            via_stack(xr, ty, "m4", "m3", long_pads=False)
            extend((c, net), xr)


# TRACKS
PORTS = {"rf_p": "left", "rf_n": "left", "outp": "right", "outn": "right"}
for (channel, net), (low, high) in extent.items():
    ty = track_y[(channel, net)]
    half_w = RAIL / 2 if channel in "tb" else PAD / 2
    if channel in "tb":
        low, high = 0.0, width
    if PORTS.get(net) == "left":
        low = 0.0
    if PORTS.get(net) == "right":
        high = width
    top.shapes(layer["m3"]).insert(db.DBox(low - PAD / 2, ty - half_w, high + PAD / 2, ty + half_w))
    if os.environ.get("IFCORE_NET_LABELS"):
        top.shapes(layer["m3text"]).insert(db.DText(f"{net}", db.DTrans(low, ty)))


# PORT LABELS
labelled = {"vdd": "t", "vss": "t", "rf_p": "p", "rf_n": "n", "trk": "p", "trk_b": "p", "vcm": "p",
            "ib_if1": "p", "ib_if2": "p", "outp": "p", "outn": "n"}
for net, channel in labelled.items():
    low, high = extent[(channel, net)]
    if PORTS.get(net) == "left":
        low = 0.0
    if PORTS.get(net) == "right":
        low = width - PAD
    ty = track_y[(channel, net)]
    xl = low + PAD / 2 if PORTS.get(net) != "right" else width - PAD / 2
    top.shapes(layer["m3pin"]).insert(db.DBox(xl - PAD / 2, ty - PAD / 2, xl + PAD / 2, ty + PAD / 2))
    top.shapes(layer["m3pin"]).insert(db.DText(net, db.DTrans(xl, ty)))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
