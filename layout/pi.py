import os

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "pi.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("pi")

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), nwell=(31, 0), m1=(8, 0), m2=(10, 0),
              m3=(30, 0), m4=(50, 0), m5=(67, 0), tm1=(126, 0))
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
TEXT = {name: ly.layer(LAYERS[name][0], 25) for name in ("m1", "m2", "m3", "m4")}
ORDER = ["m1", "m2", "m3", "m4", "m5", "tm1"]
KIT_NAME = dict(poly="GatPoly", m1="Metal1", m2="Metal2", m3="Metal3", m4="Metal4", m5="Metal5",
                tm1="TopMetal1")


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hline(layer, x1, x2, y, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def label(layer, text, x, y):
    top.shapes(TEXT[layer]).insert(pya.Text(text, um(x), um(y)))


def place(cell, x, y, rotation=0):
    trans = pya.Trans(rotation, False, um(x), um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return trans


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return pcells[key]


def via(x, y, bottom, upper, columns=1):
    cell = pcell("via_stack", b_layer=KIT_NAME[bottom], t_layer=KIT_NAME[upper], vn_columns=columns, vn_rows=1)
    place(cell, x, y)
    # the stack's own inner pads are under the minimum metal area
    for layer in ORDER[ORDER.index(bottom) + 1:ORDER.index(upper)]:
        if layer in ("m2", "m3", "m4"):
            rect(layer, x - 0.15, y - 0.26, x + 0.15, y + 0.26)


def poly_contact(x, y, pad_w=0.42, pad_h=0.3):
    rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("m1", x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)


def mos(kind, w, l, ng, x, y):
    place(pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng)), x, y)
    pitch = l + 0.38
    strips = [x + 0.07 + k * pitch for k in range(ng + 1)]
    gates = [x + 0.34 + k * pitch for k in range(ng)]
    return strips, gates, strips[-1] + 0.23


def fingers(kind, w, l, ng, x, y):
    """sources down to a bar, drains up to a bar, gates joined above with a contact at the right"""
    strips, gates, right = mos(kind, w, l, ng, x, y)
    w = w / ng
    for k, sx in enumerate(strips):
        if k % 2 == 0:
            rect("m1", sx, y - 1.2, sx + 0.16, y)
        else:
            rect("m1", sx, y + w, sx + 0.16, y + w + 1.18)
    rect("m1", strips[0], y - 1.2, strips[-1] + 0.16, y - 0.92)
    rect("m1", strips[1], y + w + 0.9, strips[-2] + 0.16, y + w + 1.18)
    rect("poly", gates[0], y + w + 0.18, right + 0.65, y + w + 0.6)
    gate = (right + 0.45, y + w + 0.39)
    rect("cont", gate[0] - 0.08, gate[1] - 0.08, gate[0] + 0.08, gate[1] + 0.08)
    rect("m1", gate[0] - 0.21, gate[1] - 0.15, gate[0] + 0.21, gate[1] + 0.15)
    return dict(source=y - 1.06, drain=y + w + 1.04, gate=gate, left=x, right=right)


def resistor(kind, w, l, x, y, rotation=0):
    cell = pcell(kind, w=f"{w}u", l=f"{l}u")
    trans = place(cell, x, y, rotation)
    pads = []
    for shape in cell.begin_shapes_rec(L["m1"]):
        box = shape.shape().bbox().transformed(shape.trans()).transformed(trans)
        pads.append(((box.left + box.right) / 2000, (box.bottom + box.top) / 2000))
    return sorted(pads)


def cap(w, x, y):
    place(pcell("cmim", w=f"{w}u", l=f"{w}u"), x, y)


# weight units and cmos
PITCH = 5.0
COLUMNS = 37
ROW_W = PITCH * COLUMNS
Y_NQ, Y_NI, Y_IB, Y_VDD, Y_VSS0, Y_VSS1 = 8.0, 9.0, 16.39, 5.4, 0.5, 17.7
Y_QUAD = dict(quad0_b=18.7, quad0_n=19.3, quad1_b=19.9, quad1_n=20.5)
Y_IN = dict(quad0=21.2, quad0_x=21.8, quad1=22.4, quad1_x=23.0)

place(pcell("ptap1", w=f"{ROW_W}u", l="1u"), 0, 0)
place(pcell("ntap1", w=f"{ROW_W}u", l="1u"), 0, 4.9)
place(pcell("ptap1", w=f"{ROW_W}u", l="1u"), 0, 17.2)
rect("nwell", -0.24, 2.9, ROW_W + 0.24, 6.14)


def inverter(x0, ng):
    """0.5 um nmos and 1 um pmos fingers, sources out to the taps, drains joined between them"""
    mos("nmos", 0.5 * ng, 0.13, ng, x0 + 1.6, 1.8)
    strips, gates, _ = mos("pmos", 1.0 * ng, 0.13, ng, x0 + 1.6, 3.3)
    for k, sx in enumerate(strips):
        if k % 2 == 0:
            rect("m1", sx, 0.9, sx + 0.16, 1.8)
            rect("m1", sx, 4.3, sx + 0.16, 5.0)
        else:
            rect("m1", sx, 2.3, sx + 0.16, 3.3)
    for xg in gates:
        rect("poly", xg, 2.3, xg + 0.13, 3.3)
    rect("m1", strips[1], 2.65, max(strips[-2] + 0.16, x0 + 2.75), 2.95)
    rect("poly", x0 + 0.855, 2.65, gates[-1] + 0.13, 2.95)
    poly_contact(x0 + 1.005, 2.8, 0.3, 0.42)
    via(x0 + 1.005, 2.8, "m1", "m2")
    via(x0 + 2.605, 2.8, "m1", "m2")


def unit(x0, k):
    inverter(x0, 2)
    vline("m2", x0 + 1.005, -0.5, 7.05, 0.2)
    vline("m2", x0 + 2.605, 2.8, 7.05, 0.2)
    label("m2", f"w{k}", x0 + 1.005, -0.3)

    # steering pair, q on the left
    mos("nmos", 2, 0.13, 1, x0 + 0.6, 7.5)
    mos("nmos", 2, 0.13, 1, x0 + 2.2, 7.5)
    for xg in (x0 + 1.005, x0 + 2.605):
        rect("poly", xg - 0.065, 6.9, xg + 0.065, 7.5)
        poly_contact(xg, 7.05, 0.3, 0.42)
        via(xg, 7.05, "m1", "m2")
    via(x0 + 0.75, Y_NQ, "m1", "m3")
    via(x0 + 2.86, Y_NI, "m1", "m3")
    rect("m1", x0 + 1.18, 9.5, x0 + 1.34, 10.3)
    rect("m1", x0 + 2.27, 9.5, x0 + 2.43, 10.3)
    rect("m1", x0 + 1.18, 10.0, x0 + 2.43, 10.3)

    # unit current source
    mos("nmos", 10, 0.5, 2, x0 + 0.8, 11.0)
    rect("m1", x0 + 1.75, 10.0, x0 + 1.91, 11.0)
    source_gate_top(x0, 16.0)


def source_gate_top(x0, y_top):
    rect("m1", x0 + 0.87, y_top, x0 + 1.03, 17.3)
    rect("m1", x0 + 2.63, y_top, x0 + 2.79, 17.3)
    rect("poly", x0 + 1.14, 16.18, x0 + 2.52, 16.6)
    poly_contact(x0 + 1.83, Y_IB)
    via(x0 + 1.83, Y_IB, "m1", "m3")


def quad_inverter(x0, name):
    inverter(x0, 4)
    vline("m2", x0 + 1.005, -0.5, Y_IN[name], 0.2)
    vline("m2", x0 + 2.605, 2.8, Y_IN[name + "_x"], 0.2)
    via(x0 + 1.005, Y_IN[name], "m2", "m3")
    via(x0 + 2.605, Y_IN[name + "_x"], "m2", "m3")
    label("m2", name, x0 + 1.005, -0.3)


def keeper(x0, y_line):
    """50 uA: two 2 um fingers, the drain in the middle down to its line, the sources up to vss"""
    mos("nmos", 4, 0.5, 2, x0 + 0.8, 14.0)
    rect("m1", x0 + 1.75, y_line - 0.15, x0 + 1.91, 14.0)
    via(x0 + 1.83, y_line, "m1", "m3")
    source_gate_top(x0, 16.0)


def bias(x0):
    mos("nmos", 8, 0.5, 2, x0 + 0.8, 12.0)
    rect("m1", x0 + 1.75, 11.25, x0 + 1.91, 12.0)
    via(x0 + 1.83, 11.4, "m1", "m3")
    vline("m3", x0 + 1.83, 11.4, Y_IB, 0.3)
    source_gate_top(x0, 16.0)


for k in range(32):
    unit(PITCH * k, k)
quad_inverter(PITCH * 32, "quad0")
quad_inverter(PITCH * 33, "quad1")
keeper(PITCH * 34, Y_NI)
keeper(PITCH * 35, Y_NQ)
bias(PITCH * 36)

for k in range(COLUMNS):
    for y in (Y_VSS0, Y_VDD, Y_VSS1):
        via(PITCH * k + 4.0, y, "m1", "m3")

hline("m3", -1.3, ROW_W, Y_VSS0, 0.6)
hline("m3", 0, ROW_W, Y_VDD, 0.6)
hline("m3", 0, ROW_W, Y_NQ, 0.4)
hline("m3", 0, ROW_W, Y_NI, 0.4)
hline("m3", 0, ROW_W, Y_IB, 0.4)
hline("m3", -1.3, ROW_W, Y_VSS1, 0.6)
vline("m4", -1.0, Y_VSS0, Y_VSS1, 0.4)
via(-1.0, Y_VSS0, "m3", "m4")
via(-1.0, Y_VSS1, "m3", "m4")
label("m3", "vss", -1.0, Y_VSS0)
label("m3", "vdd", 0.5, Y_VDD)
label("m3", "ib", 0.5, Y_IB)


def drop(x, y_from, y_to, bottom="m1"):
    """m4 from a pad down to an m3 line"""
    via(x, y_from, bottom, "m4")
    vline("m4", x, y_to, y_from, 0.3)
    via(x, y_to, "m3", "m4")


# select drivers, right of the switch row
X_DRIVER = dict(quad0_n=169.0, quad0_b=175.5, quad1_n=182.0, quad1_b=188.5)

# tails and sign switches
Y_S = 22.5
CELL = 6.7
Y_H = 40.0
WIDTH_H = 24 * CELL


def centre(k):
    return CELL * (k + 0.5)


tail_i = fingers("nmos", 150, 0.5, 30, 2.0, Y_S)
tail_q = fingers("nmos", 150, 0.5, 30, WIDTH_H - tail_i["right"], Y_S)
for tail in (tail_i, tail_q):
    rect("m1", tail["left"] + 0.07, 17.5, tail["right"] - 0.07, Y_S - 0.92)
    drop(tail["gate"][0], tail["gate"][1], Y_IB)

emitters = [CELL * 6, CELL * 10, CELL * 14, CELL * 18]
switch_gate = ["quad0_n", "quad0_b", "quad1_n", "quad1_b"]
switch_line = [Y_NI, Y_NI, Y_NQ, Y_NQ]
for xe, gate_net, y_line in zip(emitters, switch_gate, switch_line):
    switch = fingers("nmos", 40, 0.13, 8, xe - 2.19, Y_S)
    drop(switch["left"] + 0.5, switch["source"], y_line)
    drop(switch["gate"][0], switch["gate"][1], Y_QUAD[gate_net])
    hline("m3", switch["gate"][0] - 0.15, X_DRIVER[gate_net] + 1.65, Y_QUAD[gate_net], 0.3)

    # idle keeper from the emitter node to the switch source
    pads = resistor("rhigh", 0.5, 18.5, xe + 0.28, 30.5, 3)
    near, far = pads
    rect("m1", xe - 0.13, Y_S + 5.9, xe + 0.13, near[1] + 0.05)
    drop(far[0], far[1], y_line)

    vline("m2", xe, switch["drain"], Y_H, 1.0)
    via(xe, switch["drain"], "m1", "m2", 3)

for x, tail in ((CELL * 2, tail_i), (WIDTH_H - CELL * 2, tail_q)):
    vline("m2", x, tail["drain"], Y_H, 1.0)
    via(x, tail["drain"], "m1", "m2", 3)

# select drivers: nmos to vlo below, pmos to vdd above, switch gates down to the quad lines
Y_DN, Y_DP, Y_DTAP, Y_NTAP = 26.0, 31.0, 23.2, 34.0
X_VSS, X_VLO, X_VDD = 165.0, 179.1, 197.0
DRIVER_IN = dict(quad0_n="quad0", quad0_b="quad0_x", quad1_n="quad1", quad1_b="quad1_x")

place(pcell("ptap1", w="29u", l="1u"), 168.5, Y_DTAP)
place(pcell("ntap1", w="29u", l="1u"), 168.5, Y_NTAP)
rect("nwell", 168.0, Y_DP - 1.7, 198.0, Y_NTAP + 1.4)
for out, x in X_DRIVER.items():
    low = fingers("nmos", 8, 0.13, 8, x, Y_DN)
    high = fingers("pmos", 6, 0.13, 6, x, Y_DP)
    xg = low["gate"][0]
    hline("m1", high["gate"][0], xg + 0.15, high["gate"][1], 0.3)
    via(xg, low["gate"][1], "m1", "m2")
    via(xg, high["gate"][1], "m1", "m2")
    vline("m2", xg, Y_IN[DRIVER_IN[out]], high["gate"][1], 0.2)
    via(xg, Y_IN[DRIVER_IN[out]], "m2", "m3")
    column = PITCH * (33 if DRIVER_IN[out].startswith("quad1") else 32)
    hline("m3", column + (2.605 if DRIVER_IN[out].endswith("_x") else 1.005) - 0.15, xg + 0.15, Y_IN[DRIVER_IN[out]], 0.3)
    xo = x + 1.5
    vline("m2", xo, Y_QUAD[out], high["drain"], 0.3)
    via(xo, low["drain"], "m1", "m2")
    via(xo, high["drain"], "m1", "m2")
    via(xo, Y_QUAD[out], "m2", "m3")

left, right = X_DRIVER["quad0_n"], X_DRIVER["quad1_b"]
hline("m1", left + 0.07, right + 4.31, low["source"], 0.28)
hline("m1", left + 0.07, X_VDD + 0.15, high["source"], 0.28)
via(X_VLO, low["source"], "m1", "m2")
via(X_VDD, high["source"], "m1", "m4")
hline("m1", 196.0, X_VDD + 0.15, Y_NTAP + 0.5, 0.3)
via(X_VDD, Y_NTAP + 0.5, "m1", "m4")
hline("m1", X_VSS - 0.15, 169.0, Y_DTAP + 0.5, 0.3)
via(X_VSS, Y_DTAP + 0.5, "m1", "m4")

# vdd and vss up to the drivers on m4
hline("m3", ROW_W, X_VDD + 0.3, Y_VDD, 0.6)
via(X_VDD, Y_VDD, "m3", "m4")
via(X_VSS, Y_VSS1, "m3", "m4")

# vlo divider and its hold cap
Y_DIV = 38.0
near, far = resistor("rhigh", 0.5, 7.8, 169.0, Y_DIV, 3)
hline("m1", X_VSS - 0.15, near[0], near[1], 0.3)
via(X_VSS, near[1], "m1", "m4")
vlo_pad = far
near, far = resistor("rhigh", 0.5, 14.4, 181.0, Y_DIV, 3)
hline("m1", vlo_pad[0], near[0], near[1], 0.3)
via(X_VLO, near[1], "m1", "m2")
vline("m2", X_VLO, low["source"], Y_DIV + 1.5, 0.3)
hline("m1", far[0], X_VDD + 0.15, far[1], 0.3)
via(X_VDD, far[1], "m1", "m4")
vline("m4", X_VDD, Y_VDD, far[1], 0.4)
vline("m4", X_VSS, Y_VSS1, 41.2, 0.4)

cap(26, 164.6, 41.5)
via(X_VSS, 41.2, "m4", "m5")
via(X_VLO, Y_DIV + 1.5, "m2", "tm1")
rect("tm1", X_VLO - 0.82, Y_DIV + 1.5 - 0.82, X_VLO + 0.82, 43.0)

# switch gate hold caps over the unit row
for k, net in enumerate(("quad0_b", "quad0_n", "quad1_b", "quad1_n")):
    x = 124.0 + 12.0 * k
    cap(10, x, 4.0)
    via(x + 0.5, 3.7, "m4", "m5")
    vline("m4", x + 0.5, Y_VSS0, 3.7, 0.3)
    via(x + 0.5, Y_VSS0, "m3", "m4")
    xt = x + 8.0
    via(xt, Y_QUAD[net], "m3", "tm1")
    rect("tm1", xt - 0.82, 12.0, xt + 0.82, Y_QUAD[net] + 0.82)

# hbt row
kit = pya.Layout()
kit.read(os.path.join(PDK, "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = ly.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

Y_C1, Y_C2 = Y_H + 4.6, Y_H + 5.4
Y_B1, Y_B2, Y_B3 = Y_H - 4.2, Y_H - 5.0, Y_H - 5.8
C_LINE = {1: Y_C1, 2: Y_C2}
B_LINE = {1: Y_B1, 2: Y_B2, 3: Y_B3}

# collector line, base line; 0 leaves the terminal to the buffer wiring
row = [(0, 1), (0, 2), (0, 3), (0, 1)]
row += [(1, 1), (2, 2), (2, 2), (1, 1)] + [(2, 1), (1, 2), (1, 2), (2, 1)]
row += [(1, 1), (2, 2), (2, 2), (1, 1)] + [(2, 1), (1, 2), (1, 2), (2, 1)]
row += [(0, 1), (0, 2), (0, 3), (0, 1)]

for k, (c_line, b_line) in enumerate(row):
    x = centre(k)
    place(npn, x, Y_H)
    if c_line:
        vline("m1", x, Y_H + 1.1, C_LINE[c_line] + 0.15, 0.4)
        via(x, C_LINE[c_line], "m1", "m3")
    vline("m1", x, B_LINE[b_line] - 0.15, Y_H - 1.1, 0.4)
    via(x, B_LINE[b_line], "m1", "m3")

# emitter bars: buffer tails and the four core groups
for first, last in ((1, 2), (4, 7), (8, 11), (12, 15), (16, 19), (21, 22)):
    rect("m2", centre(first), Y_H - 0.3, centre(last), Y_H + 0.3)

# cascode emitters to the input pair collectors
for cascode, inner in ((0, 1), (3, 2), (20, 21), (23, 22)):
    xc, xi = centre(cascode), centre(inner)
    xb = (xc + xi) / 2
    hline("m2", xc, xb + 0.15 * (1 if xi > xc else -1), Y_H, 0.3)
    vline("m2", xb, Y_H, Y_H + 2.35, 0.3)
    hline("m2", xb, xi, Y_H + 2.2, 0.3)
    vline("m1", xi, Y_H + 1.1, Y_H + 2.35, 0.4)
    via(xi, Y_H + 2.2, "m1", "m2")

# collector and base lines
core_l, core_r = centre(4) - 0.2, centre(19) + 0.2
hline("m3", core_l, core_r, Y_C1, 0.3)
hline("m3", core_l, core_r, Y_C2, 0.3)
label("m3", "out_n", CELL * 12, Y_C1)
label("m3", "out_p", CELL * 12, Y_C2)
hline("m3", centre(4) - 0.2, centre(11) + 0.2, Y_B1, 0.3)
hline("m3", centre(4) - 0.2, centre(11) + 0.2, Y_B2, 0.3)
hline("m3", centre(12) - 0.2, centre(19) + 0.2, Y_B1, 0.3)
hline("m3", centre(12) - 0.2, centre(19) + 0.2, Y_B2, 0.3)
hline("m3", centre(0) - 0.2, centre(3) + 0.2, Y_B1, 0.3)
hline("m3", centre(20) - 0.2, centre(23) + 0.2, Y_B1, 0.3)
hline("m3", -1.0, centre(1) + 0.2, Y_B2, 0.3)
hline("m3", -1.0, centre(2) + 0.2, Y_B3, 0.3)
hline("m3", centre(21) - 0.2, WIDTH_H + 1.0, Y_B2, 0.3)
hline("m3", centre(22) - 0.2, WIDTH_H + 1.0, Y_B3, 0.3)
label("m3", "i_p", -0.5, Y_B2)
label("m3", "i_n", -0.5, Y_B3)
label("m3", "q_n", WIDTH_H + 0.5, Y_B2)
label("m3", "q_p", WIDTH_H + 0.5, Y_B3)

# buffer outputs: bi_n and bq_n on the first collector line, bi_p and bq_p on the second,
# each down on m4 to its feed line under the coupling caps
Y_FEED = dict(p=24.5, n=23.5)
X_FEED = dict(p=26.2, n=27.4)
hline("m3", centre(0) - 0.2, 27.6, Y_C1, 0.3)
hline("m3", 20.3, 26.4, Y_C2, 0.3)
hline("m3", WIDTH_H - 27.6, centre(23) + 0.2, Y_C1, 0.3)
hline("m3", WIDTH_H - 26.4, WIDTH_H - 20.3, Y_C2, 0.3)
for polarity, y_top in (("p", Y_C2), ("n", Y_C1)):
    for xm in (X_FEED[polarity], WIDTH_H - X_FEED[polarity]):
        via(xm, y_top, "m3", "m4")
        vline("m4", xm, Y_FEED[polarity], y_top, 0.3)
        via(xm, Y_FEED[polarity], "m3", "m4")

# core base coupling over the switch row
# the schematic puts each coupling cap's top plate on the buffer side, so every core base
# carries a bottom plate and its substrate capacitance
Y_MIM = 20.4
for side in (0, 1):
    def sx(x):
        return WIDTH_H - x if side else x

    for polarity, x_cap, x_res, y_base in (("p", 34.0, 31.1, Y_B1), ("n", 51.0, 35.4, Y_B2)):
        cap(13, min(sx(x_cap), sx(x_cap + 13.0)), Y_MIM)

        # bottom plate straight up to the core base line, the same tab for all four
        xt = sx(x_cap + 6.5)
        rect("m5", xt - 1.0, Y_MIM + 12.0, xt + 1.0, Y_B1 + 0.4)
        via(xt, y_base, "m3", "m5")

        # top plate from the buffer feed line
        xb = sx(x_cap - 1.5)
        via(xb, Y_FEED[polarity], "m3", "tm1")
        rect("tm1", sx(x_cap - 2.32), Y_FEED[polarity] - 0.82, sx(x_cap + 2.0), Y_FEED[polarity] + 0.82)
        hline("m3", sx(X_FEED[polarity]), xb, Y_FEED[polarity], 0.3)

        # common-mode divider below, base bias above, the midpoint joined on m2
        xr = sx(x_res)
        feed, middle = resistor("rppd", 1, 3.85, xr - 0.5, 24.8)
        vline("m1", xr, Y_FEED[polarity] - 0.15, feed[1], 0.3)
        via(xr, Y_FEED[polarity], "m1", "m3")
        low, high = resistor("rppd", 2, 2.3, xr - 1.0, 31.7)
        vline("m1", xr, high[1], y_base + 0.15, 0.3)
        via(xr, y_base, "m1", "m3")
        via(xr, middle[1], "m1", "m2")
        via(xr, low[1], "m1", "m2")
        vline("m2", xr, middle[1], low[1], 0.3)
    hline("m2", sx(31.1), sx(35.4), 30.2, 0.3)

# loads, caps and cascode bias
Y_TOP, Y_VCAS, Y_VCC = Y_H + 10.2, Y_H + 12.0, Y_H + 14.2
Y_R = Y_H + 7.0

for side in (0, 1):
    def sx(x):
        return WIDTH_H - x if side else x

    # buffer loads above the cascodes
    for k in (0, 3):
        xc = sx(centre(k))
        low, high = resistor("rppd", 2, 1.6, xc - 1.0, Y_R)
        vline("m1", xc, Y_H + 1.1, low[1] + 0.1, 0.4)
        vline("m1", xc, high[1] - 0.1, Y_TOP + 0.15, 0.4)
        via(xc, Y_TOP, "m1", "m3")
    via(sx(centre(0)), Y_C1, "m1", "m3")
    via(sx(centre(3)), Y_C2, "m1", "m3")
    hline("m3", min(sx(centre(0)), sx(centre(3))) - 0.15, max(sx(centre(0)), sx(centre(3))) + 0.15, Y_TOP, 0.3)

    # shared drop
    low, high = resistor("rppd", 4, 1.2, sx(15.0) if side else 11.0, Y_H + 11.5)
    xr = sx(13.0)
    via(xr, low[1], "m1", "m3")
    vline("m3", xr, Y_TOP, low[1], 0.3)
    vline("m1", xr, high[1] - 0.1, Y_VCC + 0.15, 0.3)
    via(xr, Y_VCC, "m1", "m3")

    # peaking cap: bottom plate from the first collector line, top plate from the second
    cap(11.5, sx(17.5) if side else 6.0, Y_H + 16.0)
    xb = sx(8.0)
    via(xb, Y_C1, "m3", "m4")
    vline("m4", xb, Y_C1, Y_H + 15.7, 0.3)
    via(xb, Y_H + 15.7, "m4", "m5")
    xt = sx(20.5)
    via(xt, Y_C2, "m3", "m4")
    vline("m4", xt, Y_C2, Y_H + 18.0, 0.3)
    via(xt, Y_H + 18.0, "m4", "tm1")
    rect("tm1", min(xt, sx(17.0)) - 0.82, Y_H + 17.18, max(xt, sx(17.0)) + 0.82, Y_H + 18.82)

    # cascode bases
    xv = sx(CELL)
    via(xv, Y_B1, "m3", "m4")
    vline("m4", xv, Y_B1, Y_VCAS, 0.3)
    via(xv, Y_VCAS, "m3", "m4")

hline("m3", CELL - 0.2, WIDTH_H - CELL + 0.2, Y_VCAS, 0.3)
hline("m3", 0, WIDTH_H, Y_VCC, 0.8)
label("m3", "vcc", 0.5, Y_VCC)

# core loads
for x_body, x_drop, y_line in ((73.0, 73.7, Y_C2), (WIDTH_H - 77.0, WIDTH_H - 73.7, Y_C1)):
    low, high = resistor("rppd", 4, 1.1, x_body, Y_R)
    vline("m1", x_drop, y_line - 0.15, low[1] + 0.1, 0.3)
    via(x_drop, y_line, "m1", "m3")
    vline("m1", x_drop, high[1] - 0.1, Y_VCC + 0.15, 0.3)
    via(x_drop, Y_VCC, "m1", "m3")

# cascode bias divider and its hold cap
near, far = resistor("rhigh", 1, 39.5, 31.5, Y_H + 11.0, 3)
drop(near[0], near[1], Y_VSS1)
via(far[0], far[1], "m1", "m3")
vline("m3", far[0], far[1], Y_VCAS, 0.3)
near, far = resistor("rhigh", 1, 6.4, 40.0, Y_H + 13.8, 3)
via(near[0], near[1], "m1", "m3")
vline("m3", near[0], Y_VCAS, near[1], 0.3)
via(far[0], far[1], "m1", "m3")
vline("m3", far[0], far[1], Y_VCC, 0.3)

cap(10, 75.0, Y_H + 16.0)
via(78.0, Y_VCC, "m3", "m4")
vline("m4", 78.0, Y_VCC, Y_H + 15.7, 0.3)
via(78.0, Y_H + 15.7, "m4", "m5")
via(88.5, Y_VCAS, "m3", "tm1")
rect("tm1", 83.0, Y_VCAS - 0.82, 89.32, Y_H + 17.7)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
