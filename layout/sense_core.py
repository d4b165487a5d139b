import os
import pya

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0),
    "M1pin": (8, 2), "M2pin": (10, 2), "M3pin": (30, 2),
}
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = ["V1", "V2", "V3", "V4"]
SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sense_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
wires = []  # (metal, box, net) for the short check at the end


def box(name, x1, y1, x2, y2, net=None):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(shape)
    if net is not None:
        wires.append((name, shape, net))


def stack(x, y, low, high, net):
    first, last = METALS.index(low), METALS.index(high)
    for k in range(first, last + 1):
        box(METALS[k], x - 0.195, y - 0.195, x + 0.195, y + 0.195, net)
    for k in range(first, last):
        box(CUTS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(metal, x, y, text):
    pin = metal + "pin"
    top.shapes(layer[pin]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layer[pin]).insert(pya.DText(text, pya.DTrans(x, y)))


def pcell(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"sense_core.py: no PCell {name} in SG13_dev (KLAYOUT_PATH?)")
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def extent(cell, name):
    boxes = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) != LAYERS[name]:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_box() or shapes.shape().is_polygon():
                b = shapes.shape().bbox().transformed(shapes.trans()).to_dtype(layout.dbu)
                boxes.append((b.left, b.bottom, b.right, b.top))
            shapes.next()
    return sorted(set(boxes))


# TRANSISTORS
# The kit's MOS PCells leave the gate uncontacted. Each device gets a contacted poly bar above
# its fingers (Metal1), a source bar below (Metal1) and a drain bar across the middle (Metal2),
# and its pins are via points on those bars. A dummy has every strip and its gate on the rail.
class Mos:
    def __init__(self, kind, w, l, ng, x, y, nets, mirror=False, rail=-1.5, gate_at=-0.9,
                 drain_out=False):
        self.x, self.y, self.sign = x, y, -1 if mirror else 1
        self.nets = nets
        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, x, y)
        cell = pcell(kind, {"w": w + "u", "l": l + "u", "ng": str(ng)}, trans)
        active = extent(cell, "Activ")
        self.right = max(b[2] for b in active)
        poly = extent(cell, "GatPoly")
        fingers = sorted({(b[0], b[2]) for b in poly})
        poly_top = max(b[3] for b in poly)
        metal = extent(cell, "M1")
        strips = sorted({(b[0], b[2]) for b in metal})
        m1_bottom = min(b[1] for b in metal)
        m1_top = max(b[3] for b in metal)
        dummy = set(nets.values()) == {nets["s"]} and nets["s"] in ("VOUT", "VSS")

        # gate bar
        centres = [(a + b) / 2 for a, b in fingers]
        bar_left = min(min(a, c - 0.15) for (a, b), c in zip(fingers, centres))
        bar_right = max(max(b, c + 0.15) for (a, b), c in zip(fingers, centres))
        self.local("GatPoly", bar_left, poly_top, bar_right, poly_top + 0.40)
        for c in centres:
            self.local("Cont", c - 0.08, poly_top + 0.17, c + 0.08, poly_top + 0.33)
        self.gate = (gate_at, poly_top + 0.25)
        self.local("M1", gate_at - 0.195, poly_top + 0.12, centres[-1] + 0.13, poly_top + 0.38,
                   nets["g"])

        if dummy:
            for a, b in strips:
                self.local("M1", a, rail - 0.3, b, m1_bottom, nets["s"])
            self.local("M1", gate_at - 0.2, rail - 0.3, gate_at + 0.2, poly_top + 0.38, nets["g"])
            return

        # source bar
        sources, drains = strips[0::2], strips[1::2]
        self.source = (self.right + 0.9, m1_bottom - 0.47)
        for a, b in sources:
            self.local("M1", a, m1_bottom - 0.60, b, m1_bottom, nets["s"])
        self.local("M1", sources[0][0], m1_bottom - 0.60, self.source[0] + 0.2, m1_bottom - 0.34,
                   nets["s"])
        if nets["s"] in ("VOUT", "VSS"):
            self.local("M1", self.source[0] - 0.2, rail - 0.3, self.source[0] + 0.2,
                       m1_bottom - 0.34, nets["s"])

        # drain bar
        middle = (m1_bottom + m1_top) / 2
        for a, b in drains:
            c = (a + b) / 2
            self.local("M1", c - 0.195, middle - 0.145, c + 0.195, middle + 0.145, nets["d"])
            self.local("V1", c - 0.095, middle - 0.095, c + 0.095, middle + 0.095)
        centre = (drains[len(drains) // 2][0] + drains[len(drains) // 2][1]) / 2
        self.drain = (self.right + 1.6 if drain_out else centre, middle)
        right = max(self.drain[0], (drains[-1][0] + drains[-1][1]) / 2)
        self.local("M2", (drains[0][0] + drains[0][1]) / 2 - 0.145, middle - 0.15,
                   right + 0.145, middle + 0.15, nets["d"])

    def local(self, name, u1, v1, u2, v2, net=None):
        box(name, self.x + u1, self.y + self.sign * v1, self.x + u2, self.y + self.sign * v2, net)

    def pin(self, terminal):
        u, v = {"g": self.gate, "s": self.source, "d": self.drain}[terminal]
        return self.x + u, self.y + self.sign * v, "M2" if terminal == "d" else "M1"


# ROWS AND CHANNELS
# The phases swing VIN with 5 ns edges, so their tracks lie apart below the others, where each
# 1 fF to iadp or tail is a 0.6 uA spike in I_ADP. C_L's switched plate (top) runs beside them.
# The monitor's channel keeps the integrator plates sa and sb apart and away from vn, because
# every femtofarad from sa to sb or vn adds to C_I. COMP2's first stage has a channel of its own
# to the right of the monitor's, at a wider pitch. pb_lv is the one net that runs through both.
PHASE_NETS = ["g1", "g2", "top"]
LCM_NETS = ["sa", "VREF2", "sb", "vcs", "vcm", "vn", "vi", "ax", "av", "lcm_tail", "pd", "gate",
            "bt", "bx", "br", "pr", "bo", "x", "pb_lv", "iadp", "xc"]
COMP2_NETS = ["d1", "d2", "tail", "tap_a", "VREF1"]
NETS = PHASE_NETS + LCM_NETS + COMP2_NETS
PLATE_NETS = ["top", "VSS", "sa", "VOUT", "sb", "vcm", "vn", "vcs", "vi", "gate", "x"]

ROW_START = 14.0
GAP = 4.0
VSS_RAIL = 0.0                      # ptap strip, 0.78 um
NMOS_Y = 2.5
TRACK_Y = 5.6                       # first track
TRACK_METAL = "M3"                  # crossed by Metal2 risers from below and Metal4 from above
PHASE_GAP = 4.0
LCM_Y = TRACK_Y + 0.8 * len(PHASE_NETS) + PHASE_GAP
LCM_PITCH = 1.0
COMP2_Y = TRACK_Y + 8.0
COMP2_PITCH = 2.0

track = {net: TRACK_Y + 0.8 * k for k, net in enumerate(PHASE_NETS)}
track.update({net: LCM_Y + LCM_PITCH * k for k, net in enumerate(LCM_NETS)})
track.update({net: COMP2_Y + COMP2_PITCH * k for k, net in enumerate(COMP2_NETS)})
reach = {net: [] for net in NETS}

VOUT_RAIL = max(track.values()) + 1.8     # ntap strip, 1 um
PMOS_Y = VOUT_RAIL + 2.5
QUAD_TOP = PMOS_Y + 22.5            # upper cross-quad row, mirrored
QUAD_RAIL = QUAD_TOP + 1.3
PLATE_Y = QUAD_RAIL + 4.0           # first plate track, 1 um pitch
CAP_Y = PLATE_Y + len(PLATE_NETS) + 2.0

# COMP2 second stage
# Each local line lies at least 0.6 um from the pins it serves, because a shorter riser leaves a
# notch under 0.21 um between its via pads (M2.b).
BAND_Y = VOUT_RAIL - 1.9            # NMOS band under the second stage's PMOS
BAND_RAIL = BAND_Y - 2.5            # its own ptap strip
LIM_Y = BAND_Y - 1.1                # between the band's sources and its rail
LINK_Y = VOUT_RAIL + 0.5            # n2, p1 and the output, over the VOUT rail
UPPER_Y = PMOS_Y + 3.1              # p1 gates and hys above the PMOS row


def rise(net, device, terminal, riser, y, line, width=0.3):
    x, pin_y, low = device.pin(terminal)
    stack(x, pin_y, low, riser, net)
    box(riser, x - width / 2, pin_y, x + width / 2, y, net)
    stack(x, y, *sorted([line, riser], key=METALS.index), net)
    return x


def drop(net, device, terminal, riser):
    reach[net].append(rise(net, device, terminal, riser, track[net], TRACK_METAL))


def link(net, y, line, riser, pins, width=0.3):
    xs = [rise(net, device, terminal, riser, y, line, width) for device, terminal in pins]
    box(line, min(xs) - 0.195, y - width / 2, max(xs) + 0.195, y + width / 2, net)
    return min(xs)


class Row:
    def __init__(self, kind, y, riser, rail):
        self.kind, self.y, self.riser, self.rail = kind, y, riser, rail
        self.x = ROW_START

    def add(self, w, l, nets, ng=1, kind=None, **options):
        device = Mos(kind or self.kind, w, l, ng, self.x + 1.3, self.y, nets, rail=self.rail,
                     **options)
        self.x = device.x + device.right + GAP - 1.3
        for terminal in ("g", "d", "s"):
            if nets[terminal] in NETS:
                drop(nets[terminal], device, terminal, self.riser)
        return device


def mos_nets(d, g, s):
    return {"d": d, "g": g, "s": s}


pmos = Row("pmos", PMOS_Y, "M4", VOUT_RAIL + 1.0 - PMOS_Y)
nmos = Row("nmos", NMOS_Y, "M2", VSS_RAIL + 1.0 - NMOS_Y)
DUMMY_P = mos_nets("VOUT", "VOUT", "VOUT")
DUMMY_N = mos_nets("VSS", "VSS", "VSS")

PITCH = 80.0
S_UNIT = 74.5
COLUMNS = [ROW_START + k * PITCH for k in range(5)]


def cmim(side, x, y):
    pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, pya.DTrans(x, y))


# LOAD-CURRENT MONITOR
# Drawn from the lcm schematic as committed (integrator with its own plate level, and slew
# boost). The OTA pair, the source and its copy and the boost copies are split in halves and
# placed ABBA, the first two between dummies, and the boost pair's 6:1 units sit as B A B.
def draw_lcm():
    pmos.add("2", "8", mos_nets("lcm_tail", "pb_lv", "VOUT"))  # XM1, XM2 OTA bias
    pmos.add("2", "2", mos_nets("lcm_tail", "gate", "VOUT"))
    pmos.add("10", "1", DUMMY_P, kind="pmosHV")  # XM3, XM4 OTA pair
    for net_d, net_g in (("ax", "vcm"), ("av", "vn"), ("av", "vn"), ("ax", "vcm")):
        pmos.add("10", "1", mos_nets(net_d, net_g, "lcm_tail"), kind="pmosHV")
    pmos.add("10", "1", DUMMY_P, kind="pmosHV")
    pmos.add("2", "4", mos_nets("pd", "pd", "VOUT"))  # XM9, XM10
    pmos.add("2", "4", mos_nets("vi", "pd", "VOUT"))
    pmos.add("2", "8", mos_nets("vcm", "pb_lv", "VOUT"))  # XMC, XMS
    pmos.add("2", "8", mos_nets("vcs", "pb_lv", "VOUT"))
    pmos.add("0.5", "2", mos_nets("gate", "gate", "VOUT"))  # XMD
    pmos.add("4", "2", DUMMY_P)  # XM11, XM12 source and copy
    for net_d in ("xc", "iadp", "iadp", "xc"):
        pmos.add("4", "2", mos_nets(net_d, "gate", "VOUT"))
    pmos.add("4", "2", DUMMY_P)
    pmos.add("5", "1", mos_nets("x", "VREF2", "xc"))  # XMK cascode
    pmos.add("1", "8", mos_nets("xc", "pb_lv", "VOUT"))  # XM13, XM14 floor
    pmos.add("1", "8", mos_nets("iadp", "pb_lv", "VOUT"))
    pmos.add("8", "8", mos_nets("bt", "pb_lv", "VOUT"))  # XB1 to XB12 slew boost
    for w, net_d, net_g in (("3", "br", "VREF2"), ("1", "bx", "x"), ("3", "br", "VREF2")):
        pmos.add(w, "1", mos_nets(net_d, net_g, "bt"), kind="pmosHV")
    pmos.add("1", "4", mos_nets("pr", "pr", "VOUT"))
    pmos.add("1", "4", mos_nets("bo", "pr", "VOUT"))
    pmos.add("0.3", "20", mos_nets("bo", "bo", "VOUT"), kind="pmosHV")
    for net_d in ("xc", "iadp", "iadp", "xc"):
        pmos.add("3", "1", mos_nets(net_d, "bo", "VOUT"), kind="pmosHV")

    nmos.add("1", "0.45", mos_nets("x", "g1", "top"), kind="nmosHV")  # XS1, XS2
    nmos.add("1", "0.45", mos_nets("top", "g2", "VSS"), kind="nmosHV")
    for net_d, net_g, net_s in (("sa", "g1", "x"), ("sa", "g2", "VREF2"), ("sb", "g2", "vcs"),
                                ("sb", "g1", "vn")):
        nmos.add("0.3", "0.45", mos_nets(net_d, net_g, net_s), kind="nmosHV")  # XS3 to XS6
    for net_d, net_g in (("ax", "ax"), ("av", "av"), ("vi", "ax"), ("pd", "av")):
        nmos.add("4", "4", mos_nets(net_d, net_g, "VSS"), kind="nmosHV")  # XM5 to XM8
    for net_d, net_g in (("vcm", "vcm"), ("vcs", "vcs"), ("bx", "bx"), ("bo", "bx"), ("br", "br"),
                         ("pr", "br")):
        nmos.add("0.5", "15", mos_nets(net_d, net_g, "VSS"))  # XNC, XNS, XB4 to XB10
    nmos.add("2", "1", mos_nets("gate", "vi", "VSS"), kind="nmosHV")  # XMN


# Bottom plates (Metal5) sit on the quiet node of each capacitor: VSS for C_S, C_L, the vi load
# and both level capacitors, vi for C_F, VOUT for the two gate capacitors and sa for C_I. Tops
# are TopMetal1. Returns where each plate net leaves its capacitor: net, plate, x, lower edge.
def lcm_capacitors():
    first, second, third, fourth, fifth = COLUMNS
    low, high = CAP_Y, CAP_Y + PITCH
    cmim(26, first, low)  # XCC, XCGV
    cmim(26, first, low + 30)
    cmim(2.58, first + 40, low)  # XCI
    cmim(40.8, second, low)  # XCL
    cmim(26, second + 46, low)  # XCV
    cmim(52.7, third, low)  # XCF
    cmim(18, fourth, low)  # XCM, XCVS
    cmim(18, fourth + 30, low)
    for x, y in [(fifth, low)] + [(column, high) for column in COLUMNS]:
        cmim(S_UNIT, x, y)  # XCS1 to XCS6

    # plates joined across the gaps
    box("TM1", first + 10, low + 25, first + 24, low + 31)
    box("M5", first + 2, low + 26, first + 8, low + 30)
    for column in COLUMNS[:-1]:
        box("TM1", column + S_UNIT - 1, high + 30, column + PITCH + 1, high + 44)
        box("M5", column + S_UNIT, high + 10, column + PITCH, high + 24)
    box("TM1", fifth + 30, low + S_UNIT - 1, fifth + 44, high + 1)
    box("M5", fifth + 10, low + S_UNIT, fifth + 24, high)
    for x, top in ((second + 10, 40.8), (second + 52, 26), (fourth + 2, 18), (fourth + 32, 18)):
        box("M5", x, low + top, x + 14, high)

    return [
        ("gate", "TM1", first + 4, low), ("VOUT", "M5", first + 16, low),
        ("sb", "TM1", first + 41.29, low), ("sa", "M5", first + 42.7, low),
        ("top", "TM1", second + 4, low), ("vi", "TM1", second + 50, low),
        ("vn", "TM1", third + 4, low), ("vi", "M5", third + 14, low),
        ("vcm", "TM1", fourth + 4, low), ("vcs", "TM1", fourth + 34, low),
        ("x", "TM1", fifth + 4, low), ("VSS", "M5", fifth + 14, low),
    ]


# COMP2
# The tail and the input pair come first, so pb_lv and the tail stay short and away from the
# second stage. The second stage's NMOS sit in a band of their own right under its PMOS, so n2
# and p1 cross only the gap between the two and never enter the channel.
def draw_comp2():
    left = pmos.x
    pmos.add("10", "2", mos_nets("tail", "pb_lv", "VOUT"))  # XM0 tail

    # XM1, XM2 input pair, cross-quad: A B over B A, dummies at both ends of both rows
    pmos.x += 1.5
    start = pmos.x
    box("M1", start - 1.4, VOUT_RAIL + 0.5, start - 1.0, QUAD_RAIL + 0.5, "VOUT")  # upper ntap
    pmos.add("10", "1", DUMMY_P)
    pmos.add("20", "1", mos_nets("d1", "tap_a", "tail"), ng=2)
    pmos.add("20", "1", mos_nets("d2", "VREF1", "tail"), ng=2)
    pmos.add("10", "1", DUMMY_P)
    upper = Row("pmos", QUAD_TOP, "M4", -(QUAD_RAIL - QUAD_TOP))
    upper.x = start
    upper.add("10", "1", DUMMY_P, mirror=True)
    upper.add("20", "1", mos_nets("d2", "VREF1", "tail"), ng=2, mirror=True, gate_at=-1.6,
              drain_out=True)
    upper.add("20", "1", mos_nets("d1", "tap_a", "tail"), ng=2, mirror=True, gate_at=-1.6,
              drain_out=True)
    upper.add("10", "1", DUMMY_P, mirror=True)
    pcell("ntap1", {"w": f"{pmos.x - start}u", "l": "1u"}, pya.DTrans(start, QUAD_RAIL))
    box("M1", start, QUAD_RAIL, pmos.x, QUAD_RAIL + 1.0, "VOUT")
    box("NWell", start - 0.5, PMOS_Y, pmos.x + 0.5, QUAD_RAIL + 1.5)

    # second stage, PMOS over NMOS
    # The band starts about 4 um clear of the pair's risers, and so that XM5's drain lies under
    # XM8H's and XM10's gate under XM9's, where each pair joins in one straight riser.
    pmos.x += 10.7
    band = Row("nmos", BAND_Y, "M2", BAND_RAIL + 1.0 - BAND_Y)
    band.x = pmos.x - 12.82
    xm7 = pmos.add("2", "2", mos_nets("p1", "p1", "VOUT"))  # XM7, XM8, XM8H mirror
    xm8 = pmos.add("1.85", "2", mos_nets("n2", "p1", "VOUT"))
    pmos.x -= 1.5  # 2.5 um to XM8H, which n2 crosses
    xm8h = pmos.add("0.3", "4", mos_nets("n2", "p1", "hys"))
    xm9 = pmos.add("0.5", "0.5", mos_nets("pfm_event", "n2", "VOUT"), gate_at=-0.45)  # XM9, XM14
    xm14 = pmos.add("0.5", "0.13", mos_nets("hys", "pfm_event", "VOUT"))
    xm6 = band.add("0.4", "12", mos_nets("p1", "d2", "VSS"))  # XM6, XM5
    xm5 = band.add("0.4", "12", mos_nets("n2", "d1", "VSS"))
    xm10 = band.add("0.5", "0.45", mos_nets("pfm_event", "n2", "lim"), kind="nmosHV",
                    gate_at=-0.45)  # XM10, XM11
    xm11 = band.add("0.15", "4.5", mos_nets("lim", "d2", "VSS"))

    # n2 runs on narrow Metal4 with no other net on that metal within 8 um
    link("n2", LINK_Y, "M4", "M4", [(xm8, "d"), (xm8h, "d"), (xm9, "g"), (xm5, "d"), (xm10, "g")],
         width=0.2)
    link("p1", LINK_Y, "M4", "M4", [(xm7, "g"), (xm6, "d")])
    link("p1", UPPER_Y, "M2", "M2", [(xm7, "g"), (xm7, "d"), (xm8, "g"), (xm8h, "g")])
    link("hys", UPPER_Y, "M2", "M2", [(xm8h, "s"), (xm14, "d")])
    link("lim", LIM_Y, "M3", "M2", [(xm10, "s"), (xm11, "d")])

    # The output joins on Metal2 alone. The drains of XM9 and XM10 lie 0.05 um apart, and two
    # Via2 stacks there would merge into one oversized cut (V2.a).
    output = link("pfm_event", LINK_Y, "M2", "M2", [(xm10, "d"), (xm9, "d"), (xm14, "g")])
    label("M2", output, LINK_Y, "pfm_event")

    # band tap, joined to the VSS rail at its right end, over the last load dummy
    band_left, band_right = xm6.x - 2.0, band.x + 1.3
    pcell("ptap1", {"w": f"{band_right - band_left}u", "l": "0.78u"},
          pya.DTrans(band_left, BAND_RAIL))
    box("M1", band_left, BAND_RAIL, band_right, BAND_RAIL + 1.0, "VSS")
    box("M1", band_right - 0.4, VSS_RAIL + 0.5, band_right, BAND_RAIL + 0.5, "VSS")

    nmos.x = max(nmos.x, left)
    nmos.add("0.6", "18", DUMMY_N)  # XM3, XM4 loads
    nmos.add("0.6", "18", mos_nets("d1", "d1", "VSS"))
    nmos.add("0.6", "18", mos_nets("d2", "d2", "VSS"))
    nmos.add("0.6", "18", DUMMY_N)


draw_lcm()
draw_comp2()
exits = lcm_capacitors()
right_edge = max(pmos.x, nmos.x)

# TAPS AND RAILS
rail_start = ROW_START - 3.0
pcell("ptap1", {"w": f"{right_edge}u", "l": "0.78u"}, pya.DTrans(0, VSS_RAIL))
box("M1", 0, VSS_RAIL, right_edge, VSS_RAIL + 1.0, "VSS")
pcell("ntap1", {"w": f"{pmos.x - rail_start}u", "l": "1u"}, pya.DTrans(rail_start, VOUT_RAIL))
box("M1", rail_start, VOUT_RAIL, pmos.x, VOUT_RAIL + 1.0, "VOUT")
box("NWell", rail_start - 0.5, VOUT_RAIL - 0.5, pmos.x + 0.5, PMOS_Y + 11.5)

# PLATE NETS
# Each plate net leaves its capacitor downwards into a channel of Metal3 tracks above the
# transistors, and reaches its track or rail down a Metal4 column at the left edge.
for net, plate, x, edge in exits:
    y = PLATE_Y + PLATE_NETS.index(net)
    if plate == "TM1":
        box("TM1", x - 1.0, y - 0.7, x + 1.0, edge + 1.0, net)
        box("M5", x - 0.5, y - 0.5, x + 0.5, y + 0.5, net)
        box("TV1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    else:
        box("M5", x - 0.5, y - 0.5, x + 0.5, edge, net)
    box("V4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    stack(x, y, "M3", "M4", net)
    column = 1.0 + PLATE_NETS.index(net)
    box("M3", column - 0.15, y - 0.15, x, y + 0.15, net)
    stack(column, y, "M3", "M4", net)
    if net == "VSS":
        box("M4", column - 0.15, VSS_RAIL + 0.5, column + 0.15, y, net)
        stack(column, VSS_RAIL + 0.5, "M1", "M4", net)
    elif net == "VOUT":
        box("M4", column - 0.15, VOUT_RAIL + 0.5, column + 0.15, y, net)
        stack(column, VOUT_RAIL + 0.5, "M1", "M4", net)
        box("M1", column, VOUT_RAIL + 0.3, rail_start + 0.5, VOUT_RAIL + 0.7, net)
    else:
        box("M4", column - 0.15, track[net], column + 0.15, y, net)
        stack(column, track[net], TRACK_METAL, "M4", net)
        reach[net].append(column)

# TRACKS
for net in NETS:
    if reach[net]:
        y = track[net]
        box(TRACK_METAL, min(reach[net]) - 0.195, y - 0.15, max(reach[net]) + 0.195, y + 0.15,
            net)

# PORTS
for net in ("tap_a", "VREF1", "VREF2", "pb_lv", "g1", "g2", "iadp", "tail"):
    label(TRACK_METAL, min(reach[net]), track[net], net)
label("M1", ROW_START, VSS_RAIL + 0.5, "VSS")
label("M1", rail_start + 0.5, VOUT_RAIL + 0.5, "VOUT")


# SHORT CHECK
# Different nets drawn here must keep the metal spacing, which catches a crossed track before
# DRC and LVS are run.
def short_check():
    regions = {}
    for metal, shape, net in wires:
        key = (metal, net)
        regions.setdefault(key, pya.Region())
        regions[key].insert(pya.Box.from_dbox(shape.transformed(pya.DCplxTrans(1 / layout.dbu))))
    faults = []
    keys = sorted(regions)
    for i, (metal_a, net_a) in enumerate(keys):
        for metal_b, net_b in keys[i + 1:]:
            if metal_a != metal_b:
                continue
            gap = int(round(SPACE[metal_a] / layout.dbu))
            a, b = regions[(metal_a, net_a)].merged(), regions[(metal_b, net_b)].merged()
            hits = (a & b).count() + a.separation_check(b, gap).count()
            if hits:
                where = (a & b) + a.separation_check(b, gap).polygons(10)
                faults.append(f"{metal_a} {net_a}/{net_b} near {where.bbox().to_dtype(layout.dbu)}")
    return faults


faults = short_check()
for fault in faults:
    print("sense_core.py: short or spacing", fault)

out = os.environ.get("SENSE_CORE_GDS", "build/gds/sense_core.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
print(f"sense_core.py: wrote {out}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
if faults:
    raise SystemExit(1)
