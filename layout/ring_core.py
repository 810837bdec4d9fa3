# ============================================================================
# ring_core.py  Drawing of the ring core and its phase network
# ============================================================================
#
# Usage: python3 layout/ring_core.py OUT.gds
#
# Coordinates are integer nanometres. The cells sit side by side in ring
# order, x growing from cell 0 to cell 3, each as rows stacked in y:
#
#   rail vss                  ptap under the rail
#   en, vbn                   met1 tracks
#   n starve                  xmnsl and xmns in one diffusion, gates below
#   nbot, vbot                met1 tracks, vbot rising at the cell centre in met2
#   resistor row              phase_net
#   rail vss                  ptap under the rail
#   vbot outp outn vss        met1 tracks
#   n logic                   six columns
#   gate pads                 bus of eight phases in met3 over this band
#   p logic                   six columns
#   vdd outn outp vtop ptop   met1 tracks
#   p starve                  xmpsl and xmps in one diffusion, gates above
#   vbp, enb                  met1 tracks
#   rail vdd                  ntap under the rail

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
LABEL_LAYERS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5),
                "met3": (70, 5), "met4": (71, 5)}
PIN_LAYERS = {"met1": (68, 16), "met3": (70, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring_core")
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(
        db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    half = size // 2
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, text, x, y, width=300, height=300):
    top.shapes(layout.layer(*LABEL_LAYERS[layer])).insert(
        db.Text(text, db.Trans(db.Point(x, y))))
    if layer in PIN_LAYERS:
        top.shapes(layout.layer(*PIN_LAYERS[layer])).insert(
            db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2))


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

placed_mcons = set()


def mcon(x, y):
    # strips of one net that touch share the first contact
    if any(yy == y and abs(xx - x) < 360 for xx, yy in placed_mcons):
        return
    placed_mcons.add((x, y))
    square("mcon", x, y, 170)


def via1(x, y):
    square("via1", x, y, 150)


def via2(x, y):
    square("via2", x, y, 200)


def via3(x, y):
    square("via3", x, y, 200)


def li_drop(x, y_from, y_to):
    # li strip 170 wide, 80 past each end point so a contact at either end
    # is enclosed
    box("li", x - 85, min(y_from, y_to) - 165, x + 85, max(y_from, y_to) + 165)


def gate_contact(x, y, bar_half_width):
    # poly pad around one licon, with its npc and li
    box("poly", x - max(bar_half_width, 165), y - 165, x + max(bar_half_width, 165), y + 165)
    square("licon", x, y, 170)
    box("npc", x - 185, y - 185, x + 185, y + 185)


def stack_li_to_met2(x, y):
    mcon(x, y)
    square("met1", x, y, 320)
    via1(x, y)


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

SD = 290       # source or drain column: licon 170 with 60 to gate and edge


def mos_row(x_left, y_bottom, width, lengths):
    """Diffusion with one finger of each length and its contacted columns;
    returns the column and finger centres."""
    span = sum(lengths) + (len(lengths) + 1) * SD
    box("diff", x_left, y_bottom, x_left + span, y_bottom + width)
    columns, gates = [], []
    count = max(1, (width - 240 + 170) // 340)
    first = y_bottom + (width - (count * 340 - 170)) // 2
    x = x_left
    for j in range(len(lengths) + 1):
        xc = x + SD // 2
        columns.append(xc)
        for n in range(count):
            y = first + n * 340
            box("licon", xc - 85, y, xc + 85, y + 170)
        box("li", xc - 85, y_bottom + 40, xc + 85, y_bottom + width - 40)
        if j < len(lengths):
            gates.append(x + SD + lengths[j] // 2)
            x += SD + lengths[j]
    return columns, gates


def mos(x_left, y_bottom, width, length, fingers, well):
    return mos_row(x_left, y_bottom, width, [length] * fingers)


def fingers_poly(gates, length, y0, y1):
    for xg in gates:
        box("poly", xg - length // 2, y0, xg + length // 2, y1)


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

CELL_W = 12200
COLUMN_X = [2100 + 1600 * i for i in range(6)]
CELLS = 4
X_LEFT, X_RIGHT = -5500, CELLS * CELL_W + 5500
VDD_STRAP = [-4300, CELLS * CELL_W + 4300]
VSS_STRAP = [-5100, CELLS * CELL_W + 5100]
TRACK = 290


def track(y_bottom, x0, x1):
    box("met1", x0, y_bottom, x1, y_bottom + TRACK)


# starve rows
# The total widths are those of xmps, xmns, xmpsl and xmnsl. Each is split
# into equal fingers on a 10 nm step, which keeps the centred contacts on the
# grid, and only the outer rails move when a width changes. A switch shares
# its row's finger width, so its two fingers continue the starve device's
# diffusion from the shared drain.
STARVE_P_W       = 160290
STARVE_N_W       = 80130
STARVE_L         = 3000
STARVE_FINGERS   = 3
SWITCH_P_W       = 106860
SWITCH_N_W       = 53420
SWITCH_L         = 150
SWITCH_FINGERS   = 2
ROW_LENGTHS      = [SWITCH_L] * SWITCH_FINGERS + [STARVE_L] * STARVE_FINGERS
ROW_SPAN         = sum(ROW_LENGTHS) + (len(ROW_LENGTHS) + 1) * SD
ROW_GAP          = CELL_W - ROW_SPAN          # between the starve rows of two cells


def finger_width(total, fingers):
    return total // fingers // 10 * 10


PSTARVE_FW = finger_width(STARVE_P_W, STARVE_FINGERS)
NSTARVE_FW = finger_width(STARVE_N_W, STARVE_FINGERS)
assert PSTARVE_FW == finger_width(SWITCH_P_W, SWITCH_FINGERS)
assert NSTARVE_FW == finger_width(SWITCH_N_W, SWITCH_FINGERS)

# logic row dummies, as far beyond the outer columns as the columns of two
# cells stand apart
LOGIC_SPAN = 2 * 150 + 3 * SD
LOGIC_GAP = CELL_W - (COLUMN_X[5] - COLUMN_X[0]) - LOGIC_SPAN
LOGIC_DUMMY_X = LOGIC_GAP + LOGIC_SPAN // 2 - COLUMN_X[0] + (150 + 2 * SD) // 2

# middle rail and logic rows
RAIL_VSS = (0, 800)
TAP_VSS = (150, 650)
C1_Y = 1500
C1 = {"vbot": C1_Y, "outp": C1_Y + 500, "outn": C1_Y + 1000,
      "vss": C1_Y + 1500}
NLOGIC_Y, NLOGIC_W = C1_Y + 2040, 3000
LATCH_W = 420
BAND_A = NLOGIC_Y + NLOGIC_W + 160 + 165          # n pad centre
T_TRACKS = {name: BAND_A + 355 + 500 * i
            for i, name in enumerate(("en", "lo", "injp", "injn", "hi", "enb"))}
BAND_D = T_TRACKS["enb"] + 800                     # p pad centre
PLOGIC_Y, PLOGIC_W = BAND_D + 165 + 160, 6000
C3 = {"vdd": 0, "outn": 500, "outp": 1000, "vtop": 1780, "ptop": 2280}  # offsets above p logic


def c3(name):
    return PLOGIC_Y + PLOGIC_W + 250 + C3[name]


# p starve row and top rail
PSTARVE_Y = c3("ptop") + TRACK + 200
BAR_P = PSTARVE_Y + PSTARVE_FW + 160 + 165
TRACK_VBP = (BAR_P + 165 + 200, BAR_P + 165 + 200 + TRACK)
TRACK_ENB = (TRACK_VBP[1] + 200, TRACK_VBP[1] + 200 + TRACK)
RAIL_VDD = (TRACK_ENB[1] + 200, TRACK_ENB[1] + 1000)
TAP_VDD = (RAIL_VDD[0] + 150, RAIL_VDD[1] - 150)

# resistor row under the middle rail
RES_HALF = 18900
RES_HEAD = 2080
RES_PITCH = CELL_W // 4
RES_TOP = RAIL_VSS[0] - 700
RES_BOTTOM = RES_TOP - 2 * RES_HEAD - RES_HALF

# n starve row and bottom rail
# The n starve row sits under the resistor row, so the phase risers stay as
# short as the logic allows. vbot crosses the resistor row in met2 at the
# cell centre, between the two resistors of the cell.
VBOT_Y = RES_BOTTOM - 1000 - TRACK
NBOT_Y = VBOT_Y - 200 - TRACK
RISER_X = CELL_W // 2
NSTARVE_Y = NBOT_Y - 200 - NSTARVE_FW
BAR_N = NSTARVE_Y - 160 - 165
TRACK_VBN = (NSTARVE_Y - 930, NSTARVE_Y - 930 + TRACK)
TRACK_EN = (NSTARVE_Y - 1420, NSTARVE_Y - 1420 + TRACK)
RAIL_VSS_LOW = (NSTARVE_Y - 2420, NSTARVE_Y - 1620)
TAP_VSS_LOW = (RAIL_VSS_LOW[0] + 150, RAIL_VSS_LOW[1] - 150)

# bus: shield, ph0, shield, ph1, ... ph7, shield
BUS_Y0, BUS_PITCH, BUS_H = C1_Y - 180, 750, 340
BUS = [BUS_Y0 + BUS_PITCH * t for t in range(17)]
STRAP_Y = (BUS[0] - 100, max(BUS[-1] + BUS_H, c3("outp") + TRACK) + 100)
BUS_X = (-300, CELLS * CELL_W + 300)          # to the outer riser shields


def bus_y(phase):
    return BUS[2 * phase + 1] + BUS_H // 2


def rail_centre(rail):
    return (rail[0] + rail[1]) // 2


# ----------------------------------------------------------------------------
# Delay cells
# ----------------------------------------------------------------------------

# column: (fingers, gate length, n gate net, p gate net, n drain, p drain)
COLUMNS = [
    (2, 150, "lo",   "injn", "outn", "outn"),     # mn6 dummy, mp5 injection
    (2, 150, "inp",  "inp",  "outn", "outn"),     # mn1, mp1
    (1, 300, "outp", "outp", "outn", "outn"),     # mn3, mp3 latch
    (1, 300, "outn", "outn", "outp", "outp"),     # mn4, mp4 latch
    (2, 150, "inn",  "inn",  "outp", "outp"),     # mn2, mp2
    (2, 150, "injp", "hi",   "outp", "outp"),     # mn5 injection, mp6 dummy
]
# phase carried by each strap: cell k's columns 1 to 4
STRAP_PHASE = {1: lambda k: (k - 1) % 8, 2: lambda k: k,
               3: lambda k: k + 4, 4: lambda k: (k + 3) % 8}


def column_device(cx, fingers, length, y, width, well, mirror):
    span = fingers * length + (fingers + 1) * SD
    columns, gates = mos(cx - span // 2, y, width, length, fingers, well)
    if mirror:
        columns = columns[::-1]
    return columns, gates


def source_drain(fingers, drain, source):
    if fingers == 2:
        return [source, drain, source]
    return [source, drain]


def draw_cell(k):
    x = k * CELL_W
    vbot, vtop = [], []
    nets_c1, nets_c3 = {"outn": [], "outp": []}, {"outn": [], "outp": []}

    # logic columns
    for i, (fingers, length, n_gate, p_gate, n_drain, p_drain) in enumerate(COLUMNS):
        cx = x + COLUMN_X[i]
        mirror = i == 3
        n_source = "vss" if i in (0, 5) else "vbot"
        p_source = "vdd" if i in (0, 5) else "vtop"
        n_width = LATCH_W if length == 300 else NLOGIC_W
        p_width = LATCH_W if length == 300 else PLOGIC_W
        p_y = PLOGIC_Y + PLOGIC_W - p_width

        n_cols, gates = column_device(cx, fingers, length, NLOGIC_Y, n_width, "n", mirror)
        p_cols, _ = column_device(cx, fingers, length, p_y, p_width, "p", mirror)
        n_roles = source_drain(fingers, n_drain, n_source)
        p_roles = source_drain(fingers, p_drain, p_source)

        # n strips down into the tracks below, drains to the lower one
        for xc, role in zip(n_cols, n_roles):
            if role == "vbot":
                li_drop(xc, NLOGIC_Y + 200, C1["vbot"] + TRACK // 2)
                mcon(xc, C1["vbot"] + TRACK // 2)
                vbot.append(xc)
            elif role == "vss":
                li_drop(xc, NLOGIC_Y + 200, C1["vss"] + TRACK // 2)
                mcon(xc, C1["vss"] + TRACK // 2)
            else:
                li_drop(xc, NLOGIC_Y + 200, C1["outp"] + TRACK // 2)
                mcon(xc, C1[role] + TRACK // 2)
                nets_c1[role].append(xc)

        # p strips up into the tracks above
        for xc, role in zip(p_cols, p_roles):
            if role == "vtop":
                li_drop(xc, PLOGIC_Y + PLOGIC_W - 200, c3("vtop") + TRACK // 2)
                mcon(xc, c3("vtop") + TRACK // 2)
                vtop.append(xc)
            elif role == "vdd":
                li_drop(xc, PLOGIC_Y + PLOGIC_W - 200, c3("vdd") + TRACK // 2)
                mcon(xc, c3("vdd") + TRACK // 2)
            else:
                li_drop(xc, PLOGIC_Y + PLOGIC_W - 200, c3("outp") + TRACK // 2)
                mcon(xc, c3(role) + TRACK // 2)
                nets_c3[role].append(xc)

        # gates: n poly up to its pad, p poly down to its own pad
        bar = (gates[-1] - gates[0] + length) // 2
        centre = (gates[0] + gates[-1]) // 2
        fingers_poly(gates, length, NLOGIC_Y - 130, BAND_A)
        fingers_poly(gates, length, BAND_D, PLOGIC_Y + PLOGIC_W + 130)
        gate_contact(centre, BAND_A, bar)
        gate_contact(centre, BAND_D, bar)

        if i in (0, 5):
            # tied or injection gates reach their met1 track by li
            n_net = "injp" if (n_gate == "injp" and k == 0) else "lo"
            p_net = "injn" if (p_gate == "injn" and k == 0) else "hi"
            for y_pad, net in ((BAND_A, n_net), (BAND_D, p_net)):
                y_track = T_TRACKS[net] + TRACK // 2
                li_drop(centre, y_pad, y_track)
                mcon(centre, y_track)
        else:
            # both pads land on the column's phase strap
            for y_pad in (BAND_A, BAND_D):
                box("li", centre - 85, y_pad - 165, centre + 85, y_pad + 165)
                stack_li_to_met2(centre, y_pad)

    # phase straps, each across the whole bus
    for i in (1, 2, 3, 4):
        cx = x + COLUMN_X[i]
        box("met2", cx - 150, STRAP_Y[0], cx + 150, STRAP_Y[1])
        via2(cx, bus_y(STRAP_PHASE[i](k)))

    # drains to the output straps in both track groups
    strap = {"outp": x + COLUMN_X[2], "outn": x + COLUMN_X[3]}
    for net in ("outn", "outp"):
        for y, xs in ((C1[net], nets_c1[net]), (c3(net), nets_c3[net])):
            xs = xs + [strap[net]]
            track(y, min(xs) - 200, max(xs) + 200)
            via1(strap[net], y + TRACK // 2)

    # starve rows
    ptop, vtop_switch = starve_row(x, "p")
    nbot, vbot_switch = starve_row(x, "n")
    vtop.extend(vtop_switch)

    # vbot down through the resistor row to the switch
    vbot_switch.append(x + RISER_X)
    y_low, y_high = VBOT_Y + TRACK // 2, C1["vbot"] + TRACK // 2
    box("met2", x + RISER_X - 150, y_low - 235, x + RISER_X + 150, y_high + 235)
    via1(x + RISER_X, y_low)
    via1(x + RISER_X, y_high)

    for y, xs in ((NBOT_Y, nbot), (VBOT_Y, vbot_switch), (C1["vbot"], vbot),
                  (c3("vtop"), vtop), (c3("ptop"), ptop)):
        track(y, min(xs) - 200, max(xs) + 200)


def starve_row(x, well):
    # Columns from the left: switch source, switch drain, switch source
    # shared with the starve drain, then starve source, drain and source.
    # ptop, nbot, vtop and vbot leave towards the logic, the starve sources
    # towards the rail, and the gates are contacted on the rail side.
    if well == "p":
        y, width, bar_y, rail = PSTARVE_Y, PSTARVE_FW, BAR_P, RAIL_VDD
        y_inner, y_outer = y + 200, y + width - 200
        drain_tracks = {"ptop": c3("ptop"), "vtop": c3("vtop")}
        roles = ("ptop", "vtop", "ptop", "vdd", "ptop", "vdd")
        switch_track, bias_track = TRACK_ENB, TRACK_VBP
    else:
        y, width, bar_y, rail = NSTARVE_Y, NSTARVE_FW, BAR_N, RAIL_VSS_LOW
        y_inner, y_outer = y + width - 200, y + 200
        drain_tracks = {"nbot": NBOT_Y, "vbot": VBOT_Y}
        roles = ("nbot", "vbot", "nbot", "vss", "nbot", "vss")
        switch_track, bias_track = TRACK_EN, TRACK_VBN
    columns, gates = mos_row(x + ROW_GAP // 2, y, width, ROW_LENGTHS)

    drains = {net: [] for net in drain_tracks}
    for xc, role in zip(columns, roles):
        if role in drain_tracks:
            y_track = drain_tracks[role] + TRACK // 2
            li_drop(xc, y_inner, y_track)
            mcon(xc, y_track)
            drains[role].append(xc)
        else:
            li_drop(xc, y_outer, rail_centre(rail))

    # switch fingers joined by a bar, contacted over the switch drain
    switch = gates[:SWITCH_FINGERS]
    fingers_poly(switch, SWITCH_L, min(y - 130, bar_y), max(y + width + 130, bar_y))
    gate_contact(columns[1], bar_y, (switch[-1] - switch[0] + SWITCH_L) // 2)
    li_drop(columns[1], bar_y, sum(switch_track) // 2)
    mcon(columns[1], sum(switch_track) // 2)

    starve_gates(gates[SWITCH_FINGERS:], y, width, bar_y, sum(bias_track) // 2)
    return list(drains.values())


def starve_gates(gates, y, width, bar_y, y_to, contact=True):
    # fingers joined by a bar, each contacted and dropped in li to y_to,
    # with an mcon there unless the li lands on the tap of a rail
    fingers_poly(gates, STARVE_L, min(y - 130, bar_y), max(y + width + 130, bar_y))
    box("poly", gates[0] - STARVE_L // 2, bar_y - 165, gates[-1] + STARVE_L // 2, bar_y + 165)
    for xg in gates:
        square("licon", xg, bar_y, 170)
        box("npc", xg - 185, bar_y - 185, xg + 185, bar_y + 185)
        li_drop(xg, bar_y, y_to)
        if contact:
            mcon(xg, y_to)


# ----------------------------------------------------------------------------
# Row-end dummies
# ----------------------------------------------------------------------------

def draw_dummies(cx_logic, x_starve, lengths):
    # logic rows: one finger, all terminals on the rail of its row
    for y, width, well, track_y, pad, net in (
            (NLOGIC_Y, NLOGIC_W, "n", C1["vss"], BAND_A, "lo"),
            (PLOGIC_Y, PLOGIC_W, "p", c3("vdd"), BAND_D, "hi")):
        cols, gates = mos(cx_logic - (150 + 2 * SD) // 2, y, width, 150, 1, well)
        y_track = track_y + TRACK // 2
        for xc in cols:
            li_drop(xc, y + width // 2, y_track)
            mcon(xc, y_track)
        if well == "n":
            fingers_poly(gates, 150, y - 130, pad)
        else:
            fingers_poly(gates, 150, pad, y + width + 130)
        gate_contact(gates[0], pad, 75)
        li_drop(gates[0], pad, T_TRACKS[net] + TRACK // 2)
        mcon(gates[0], T_TRACKS[net] + TRACK // 2)

    # starve rows: fingers of the row's width, every terminal on the rail
    for y, width, well, rail, bar_y in (
            (NSTARVE_Y, NSTARVE_FW, "n", RAIL_VSS_LOW, BAR_N),
            (PSTARVE_Y, PSTARVE_FW, "p", RAIL_VDD, BAR_P)):
        cols, gates = mos_row(x_starve, y, width, lengths)
        for xc in cols:
            li_drop(xc, y + width // 2, rail_centre(rail))
        short = [xg for xg, length in zip(gates, lengths) if length == SWITCH_L]
        if short:
            fingers_poly(short, SWITCH_L, min(y - 130, bar_y), max(y + width + 130, bar_y))
            gate_contact(cols[1], bar_y, (short[-1] - short[0] + SWITCH_L) // 2)
            li_drop(cols[1], bar_y, rail_centre(rail))
        starve_gates(gates[len(short):], y, width, bar_y, rail_centre(rail), contact=False)


# ----------------------------------------------------------------------------
# Rails, taps, tracks and edge straps
# ----------------------------------------------------------------------------

def tap_strip(y0, y1, kind):
    box("tap", X_LEFT + 300, y0, X_RIGHT - 300, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    box(implant, X_LEFT + 175, y0 - 125, X_RIGHT - 175, y1 + 125)
    box("li", X_LEFT + 300, y0, X_RIGHT - 300, y1)
    yc = (y0 + y1) // 2
    x = X_LEFT + 500
    while x + 85 <= X_RIGHT - 420:
        square("licon", x, yc, 170)
        x += 340
    x = X_LEFT + 500
    while x + 85 <= X_RIGHT - 420:
        mcon(x, yc)
        x += 360


def draw_implants():
    for y, width, implant in ((NLOGIC_Y, NLOGIC_W, "nsdm"), (PLOGIC_Y, PLOGIC_W, "psdm")):
        box(implant, X_LEFT + 175, y - 125, X_RIGHT - 175, y + width + 125)

    # The starve rows are taller than the 15 um that a diffusion may lie
    # from a tap of the other type, so a tap column stands in each gap
    # between their devices and joins the tap under the rail.
    for y, width, implant, tap_implant, y0, y1 in (
            (NSTARVE_Y, NSTARVE_FW, "nsdm", "psdm", TAP_VSS_LOW[0], NSTARVE_Y + NSTARVE_FW),
            (PSTARVE_Y, PSTARVE_FW, "psdm", "nsdm", PSTARVE_Y, TAP_VDD[1])):
        row = db.Region(db.Box(X_LEFT + 175, y - 125, X_RIGHT - 175, y + width + 125))
        for k in range(CELLS + 1):
            x = k * CELL_W
            box("tap", x - 250, y0, x + 250, y1)
            box(tap_implant, x - 375, y0 - 125, x + 375, y1 + 125)   # encloses the tap by 0.125 at both ends
            box("li", x - 165, y0, x + 165, y1)
            yc = y + 250
            while yc + 250 <= y + width:
                square("licon", x, yc, 170)
                yc += 340
            row -= db.Region(db.Box(x - 375, y - 125, x + 375, y + width + 125))
        top.shapes(index[implant]).insert(row)


def draw_rails():
    for rail in (RAIL_VSS_LOW, RAIL_VSS, RAIL_VDD):
        box("met1", X_LEFT, rail[0], X_RIGHT, rail[1])
    tap_strip(*TAP_VSS_LOW, "p")
    tap_strip(*TAP_VSS, "p")
    tap_strip(*TAP_VDD, "n")
    box("nwell", X_LEFT, PLOGIC_Y - 400, X_RIGHT, RAIL_VDD[1] + 300)

    for y, _ in (TRACK_VBN, TRACK_VBP, TRACK_EN, TRACK_ENB):
        track(y, X_LEFT, X_RIGHT)
    track(C1["vss"], X_LEFT, X_RIGHT)
    track(c3("vdd"), VDD_STRAP[0] - 200, VDD_STRAP[1] + 200)
    for name, y in T_TRACKS.items():
        x0, x1 = (VDD_STRAP[0] - 200, VDD_STRAP[1] + 200) if name == "hi" else (X_LEFT, X_RIGHT)
        track(y, x0, x1)

    # bus: every track runs the full width
    for y in BUS:
        box("met3", BUS_X[0], y, BUS_X[1], y + BUS_H)

    # shields to vss through a strap over columns 0 and 5 of every cell, so
    # each phase strap has the same neighbours in every cell
    for x in [k * CELL_W + COLUMN_X[i] for k in range(CELLS) for i in (0, 5)]:
        box("met2", x - 150, STRAP_Y[0], x + 150, STRAP_Y[1])
        via1(x, C1["vss"] + TRACK // 2)
        via1(x, T_TRACKS["lo"] + TRACK // 2)
        for t in range(0, 17, 2):
            via2(x, BUS[t] + BUS_H // 2)

    # edge straps, which also join the two vss rails
    for x in VSS_STRAP:
        box("met2", x - 150, RAIL_VSS_LOW[0] + 100, x + 150, T_TRACKS["lo"] + TRACK + 100)
        for y in (rail_centre(RAIL_VSS_LOW), rail_centre(RAIL_VSS), C1["vss"] + TRACK // 2,
                  T_TRACKS["lo"] + TRACK // 2):
            via1(x, y)
    for x in VDD_STRAP:
        box("met2", x - 150, T_TRACKS["hi"] - 200, x + 150, RAIL_VDD[1] - 100)
        for y in (T_TRACKS["hi"] + TRACK // 2, c3("vdd") + TRACK // 2, rail_centre(RAIL_VDD)):
            via1(x, y)

    # en and enb out to the starve rows at the left edge, en under the vdd
    # strap and enb over the vss strap
    for x, y_from, y_to in ((VDD_STRAP[0], T_TRACKS["en"], TRACK_EN[0]),
                            (VSS_STRAP[0], T_TRACKS["enb"], TRACK_ENB[0])):
        y0, y1 = sorted((y_from + TRACK // 2, y_to + TRACK // 2))
        box("met2", x - 150, y0 - 235, x + 150, y1 + 235)
        via1(x, y0)
        via1(x, y1)


# ----------------------------------------------------------------------------
# Phase network
# ----------------------------------------------------------------------------

# Each resistor is two series halves of l=18.9 side by side, whose far heads
# are joined, so both of its ends face the cells. Cell k carries resistor k
# (ph k to ph k+1) under its outp side and resistor k+4 mirrored under its
# outn side, so each complementary pair shares a centroid and every phase
# meets the same wiring one cell along. A dummy strip closes each end.


def resistor_strip(xc):
    near = RES_TOP - RES_HEAD            # body top
    far = near - RES_HALF                # body bottom
    box("poly", xc - 705, far - RES_HEAD, xc + 705, RES_TOP)
    box("polyres", xc - 705, far, xc + 705, near)
    heads = []
    for edge, sign in ((near, 1), (far, -1)):
        y0, y1 = sorted((edge, edge + sign * 2000))
        for x in (xc - 450, xc + 260):
            box("licon", x, y0, x + 190, y1)
        ly0, ly1 = sorted((edge - sign * 80, edge + sign * RES_HEAD))
        box("li", xc - 705, ly0, xc + 705, ly1)
        my0, my1 = sorted((edge - sign * 55, edge + sign * 2050))
        box("met1", xc - 655, my0, xc + 655, my1)
        for column in range(4):
            for row in range(6):
                mcon(xc - 540 + column * 360, y0 + 95 + row * 360)
        heads.append((my0 + my1) // 20 * 10)
    return heads


def draw_network():
    xs = [RES_PITCH // 2 + p * RES_PITCH for p in range(-1, 4 * CELLS + 1)]
    box("rpm", xs[0] - 905, RES_BOTTOM - 200, xs[-1] + 905, RES_TOP + 200)
    box("psdm", xs[0] - 815, RES_BOTTOM - 110, xs[-1] + 815, RES_TOP + 110)
    box("npc", xs[0] - 800, RES_BOTTOM - 95, xs[-1] + 800, RES_TOP + 95)

    for p, xc in enumerate(xs):
        near, far = resistor_strip(xc)
        if p in (0, len(xs) - 1):
            # dummy: both heads on vss
            box("met1", xc - 655, far, xc + 655, RAIL_VSS[0] + 100)
            continue
        cell, slot = divmod(p - 1, 4)
        # slots: half a of resistor k, half b of k, half b of k+4, half a of k+4
        phase = (cell, cell + 1, cell + 5, cell + 4)[slot] % 8

        # far heads of the two halves joined
        if slot in (0, 2):
            box("met1", xc, far - 200, xc + RES_PITCH, far + 200)

        # near head up to the bus in met4
        via1(xc, near)
        square("met2", xc, near, 400)
        via2(xc, near)
        square("met3", xc, near, 520)
        via3(xc, near)
        box("met4", xc - 200, near - 260, xc + 200, BUS[-1] + BUS_H + 100)
        via3(xc, bus_y(phase))

    # vss shields between the risers of two cells and between the two
    # resistors of a cell, tied to the bus shields
    near = RES_TOP - RES_HEAD // 2
    for x in range(0, CELLS * CELL_W + 1, CELL_W // 2):
        box("met4", x - 200, near - 260, x + 200, BUS[-1] + BUS_H + 100)
        for t in range(0, 17, 2):
            via3(x, BUS[t] + BUS_H // 2)


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def draw_labels():
    for phase in range(8):
        label("met3", f"ph{phase}", BUS_X[0] + 200, bus_y(phase), 300, 300)
    x = X_LEFT + 200
    label("met1", "vss", x, rail_centre(RAIL_VSS))
    label("met1", "vdd", x, rail_centre(RAIL_VDD))
    label("met1", "vbn", x, TRACK_VBN[0] + TRACK // 2, 300, 200)
    label("met1", "vbp", x, TRACK_VBP[0] + TRACK // 2, 300, 200)
    for name in ("en", "enb", "injp", "injn"):
        label("met1", name, x, T_TRACKS[name] + TRACK // 2, 300, 200)


for k in range(CELLS):
    draw_cell(k)

# The starve row dummy after cell 3 starts with two switch fingers, so cell
# 3 meets the same neighbour across its tap column as the other cells.
draw_dummies(-LOGIC_DUMMY_X, -ROW_GAP // 2 - STARVE_L - 2 * SD, [STARVE_L])
draw_dummies(CELLS * CELL_W + LOGIC_DUMMY_X, CELLS * CELL_W + ROW_GAP // 2,
             [SWITCH_L] * SWITCH_FINGERS + [STARVE_L])
draw_implants()
draw_rails()
draw_network()
draw_labels()

for layer in index.values():
    region = db.Region(top.shapes(layer))
    region.merge()
    top.shapes(layer).clear()
    top.shapes(layer).insert(region)
layout.write(sys.argv[1])
