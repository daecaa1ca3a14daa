"""Layout of the comparator bank (spice/comparator_bank.spice), drawn with gdstk.

Writes build/gds/comparator_bank.gds and prints the bank's area.

    python3 layout/comparator_bank.py [build/gds/comparator_bank.gds]

Floorplan, bottom to top, one vertical slice for each comparator (half_low, half_high,
third_low, third_high) and the shared logic at the right end:

    N unit row      long-channel NMOS units, drains up, sources on the vss rail over a ptap strip
    down buses      metal-2 tracks: the four pull-down legs, then the stage net
    N small devices the pull-down leg switches, the parking switch, the restoring NMOS
    kit cell row    tap and four inv_1 for the pull-up switch gates; at the right end the mode
                    inverter, mux2i_1, mux2_1 and two buf_2 of the outputs
    P small devices the pull-up leg switches and the restoring PMOS
    up buses        metal-2 tracks: the stage net, then the four pull-up legs
    P unit row      long-channel PMOS units, drains down, sources on the pair supply rail,
                    the pair header above it, then the vin rail over an ntap strip

Every unit of a stage is one equal device (one finger, the schematic's W and L), so a leg of
2**k units is 2**k copies of the core unit and the binary weights track the core over process,
temperature and gradients.  Units share one poly bar per row (the common gate `sense`), which keeps
the gate edges of all units in one straight line.  Metal 3 carries the nets that cross slices
(sense, mode, mode_b, the four restored outputs and the two mux outputs) over the kit cell row.
"""
import os
import sys

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_GDS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

# GDS layers, from the kit's KLayout layer map (libs.tech/klayout/tech/sky130A.map)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA, M2, VIA2, M3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16)}

# Rule values used below (SKY130 periphery rules)
GATE_EXT = 0.36        # source/drain length beside a gate: 0.055 licon-to-gate + 0.17 licon + 0.135 diff enclosure
STACK_GAP = 0.8        # between the two gates of a stacked unit: room for a dummy's middle contact and
                       # 0.18 lvtn enclosure + 0.18 lvtn-to-gate spacing on the lvt side
UNIT_SPACE = 0.6       # diffusion to diffusion inside a unit row, over the 0.27 rule: at 0.42 um units the
                       # pitch (1.02) takes each unit's metal-1 riser with its 0.32 via pad and leaves 0.14
                       # to a leg switch's riser landing beside it on the next bus
DUMMIES = 2            # dummy units at each row end: the outer active unit then sees the same diffusion,
                       # poly bar and contact pattern on both sides for two pitches, past the range of
                       # STI stress and poly etch loading that shifts an edge unit's threshold.  A dummy
                       # has drain, gate and source on sense: no current, no junction forward-biased
                       # (sense lies between the rails), and LVS drops it as shorted
TRACK = 0.6            # metal-2 bus pitch: 0.32 via pad + 0.28 space
M3_PITCH = 0.8         # metal-3 track pitch: 0.4 wide tracks, 0.4 space
TAP_START = -0.2       # left end of the taps under the N rows and along the kit cell row; their
                       # implants reach 0.125 past it (nsd.5a, psd.5a), as no cell abuts there
IMPLANT_ENCLOSURE = 0.125

lib = gdstk.Library("comparator_bank", unit=1e-6, precision=1e-9)
top = gdstk.Cell("comparator_bank")
lib.add(top)


def g(v):
    """Snap to the 5 nm manufacturing grid."""
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1, cell=top):
    x0, x1 = sorted((g(x0), g(x1)))
    y0, y1 = sorted((g(y0), g(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y, cell=top):
    """A port: text on the label purpose and a small pin shape over the drawn metal."""
    cell.add(gdstk.Label(text, (g(x), g(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    rect(PIN[layer], x - 0.07, y - 0.07, x + 0.07, y + 0.07, cell)


def mcon(x, y, li=True):
    """li to metal 1 at (x, y): 0.17 cut, li 0.33 square, metal 1 0.29 square.  On a kit cell's
    li1 pin (li=False) the pin itself is the li: a pad would come too close to the cell's own li."""
    x, y = g(x), g(y)
    rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if li:
        rect(LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via1(x, y):
    """metal 1 to metal 2: 0.15 cut, 0.32 square pads (0.085 enclosure)."""
    x, y = g(x), g(y)
    rect(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    """metal 2 to metal 3: 0.2 cut, metal-2 pad 0.28 x 0.37 (0.04 and 0.085 enclosure), metal 3 0.4
    (the track width)."""
    x, y = g(x), g(y)
    rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def vwire(layer, x, y0, y1, w):
    x = g(x)
    rect(layer, x - w / 2, y0, x + w / 2, y1)


def hwire(layer, y, x0, x1, w):
    y = g(y)
    rect(layer, x0, y - w / 2, x1, y + w / 2)


def contact_row(x0, x1, y, metal=True):
    """A row of diffusion contacts across x0..x1 centred on y: licons at 0.34 pitch (0.06 from the
    diffusion edges), li over them with 0.08 end enclosure, mcons at 0.36 pitch, metal 1 over those.
    Returns the metal-1 x extent."""
    span = x1 - x0 - 0.12
    n = max(1, int((span - 0.17) / 0.34 + 1e-6) + 1)
    first = g((x0 + x1) / 2 - (n - 1) * 0.34 / 2)
    for i in range(n):
        cx = first + i * 0.34
        rect(LICON, cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
    # li 0.08 past the end licons and flush at the sides, so that two rows 0.44 apart (a 0.15 gate
    # between them) keep 0.27 of li spacing
    lx0, lx1 = first - 0.165, first + (n - 1) * 0.34 + 0.165
    rect(LI, lx0, y - 0.085, lx1, y + 0.085)
    if not metal:
        return lx0, lx1
    m = max(1, int((lx1 - lx0 - 0.33) / 0.36 + 1e-6) + 1)
    mfirst = g((lx0 + lx1) / 2 - (m - 1) * 0.36 / 2)
    for i in range(m):
        cx = mfirst + i * 0.36
        rect(MCON, cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
    mx0, mx1 = mfirst - 0.085 - 0.06, mfirst + (m - 1) * 0.36 + 0.085 + 0.06
    rect(M1, mx0, y - 0.115, mx1, y + 0.115)
    return mx0, mx1


def poly_contacts(xc, y0, y1):
    """A column of poly contacts centred on xc over y0..y1 (poly already drawn): licons at 0.34 pitch,
    npc 0.1 around them, li, mcons and a metal-1 strip."""
    n = max(1, int((y1 - y0 - 0.16 - 0.17) / 0.34 + 1e-6) + 1)
    first = g((y0 + y1) / 2 - (n - 1) * 0.34 / 2)
    for i in range(n):
        cy = first + i * 0.34
        rect(LICON, xc - 0.085, cy - 0.085, xc + 0.085, cy + 0.085)
    ly0, ly1 = first - 0.085 - 0.08, first + (n - 1) * 0.34 + 0.085 + 0.08
    rect(NPC, xc - 0.185, ly0 - 0.02, xc + 0.185, ly1 + 0.02)
    rect(LI, xc - 0.085, ly0, xc + 0.085, ly1)
    m = max(1, int((ly1 - ly0 - 0.17) / 0.36 + 1e-6) + 1)
    mfirst = g((ly0 + ly1) / 2 - (m - 1) * 0.36 / 2)
    for i in range(m):
        cy = mfirst + i * 0.36
        rect(MCON, xc - 0.085, cy - 0.085, xc + 0.085, cy + 0.085)
    rect(M1, xc - 0.145, mfirst - 0.115, xc + 0.145, mfirst + (m - 1) * 0.36 + 0.115)
    return (ly0 + ly1) / 2


def gate_pad(xc, yc):
    """A single poly contact centred on (xc, yc): poly 0.27 x 0.33, npc, li, mcon and metal 1."""
    xc, yc = g(xc), g(yc)
    rect(POLY, xc - 0.135, yc - 0.165, xc + 0.135, yc + 0.165)
    rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    rect(NPC, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    rect(LI, xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
    rect(MCON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    rect(M1, xc - 0.145, yc - 0.16, xc + 0.145, yc + 0.16)


# ---------------------------------------------------------------------------------------------
# Small devices: one finger, channel along x, W = 0.42.  The contacts sit at the outer ends of
# 0.6 um source/drain regions, so that each terminal's metal-1 riser passes the gate pad
# (0.17 clear) and can leave upwards or downwards.


class Small:
    EXT = 0.6

    def __init__(self, x0, y0, length, kind, gate_side):
        """kind 'n' or 'p'; gate_side +1 puts the gate contact above the device, -1 below."""
        w = 0.42
        self.x0, self.y0, self.l = x0, y0, length
        x1 = x0 + 2 * self.EXT + length
        rect(DIFF, x0, y0, x1, y0 + w)
        gx0, gx1 = x0 + self.EXT, x0 + self.EXT + length
        yc = y0 + w / 2
        # licons 0.13 in from the diffusion ends
        self.left = (x0 + 0.215, yc)
        self.right = (x1 - 0.215, yc)
        for cx, _ in (self.left, self.right):
            rect(LICON, cx - 0.085, yc - 0.085, cx + 0.085, yc + 0.085)
            rect(LI, cx - 0.085, yc - 0.165, cx + 0.085, yc + 0.165)
            rect(MCON, cx - 0.085, yc - 0.085, cx + 0.085, yc + 0.085)
            rect(M1, cx - 0.145, yc - 0.115, cx + 0.145, yc + 0.115)
        gxc = (gx0 + gx1) / 2
        if gate_side > 0:
            pad_y = y0 + w + 0.415
            rect(POLY, gx0, y0 - 0.13, gx1, pad_y)
        else:
            pad_y = y0 - 0.415
            rect(POLY, gx0, pad_y, gx1, y0 + w + 0.13)
        gate_pad(gxc, pad_y)
        self.gate = (gxc, pad_y)
        self.x1 = x1
        self.ybot = min(y0, pad_y - 0.165)
        self.ytop = max(y0 + w, pad_y + 0.165)


# ---------------------------------------------------------------------------------------------
# Unit rows: one column a unit, channel along y, units side by side along x under shared poly
# bars.  A column is drawn from its drain end ('drain side', towards the buses) to its source end
# (on the rail).  direction +1: drain at the bottom (PMOS rows), -1: drain at the top (NMOS rows).


def interleave(counts):
    """Order the units of a row so that every weight is spread over the row and mirror-symmetric
    about its centre: a linear gradient in threshold or oxide then moves every weight's centroid by
    the same amount, and the code steps stay equal fractions of the core."""
    half = {net: n // 2 for net, n in counts.items()}
    odd = [net for net, n in counts.items() if n % 2]
    length = sum(half.values())
    slots = []
    for net, n in half.items():
        for i in range(n):
            slots.append(((i + 0.5) * length / n, net))
    slots.sort(key=lambda s: (s[0], s[1]))
    left = [net for _, net in slots]
    return left + odd + left[::-1]


class Row:
    def __init__(self, x_first, y_drain, direction, segs, nets, kind):
        """segs: [(W, L, lvt)] from the drain side; nets: the drain net of every column ('dummy'
        for the end dummies); kind 'n' or 'p' for the implant."""
        self.dir = direction
        self.kind = kind
        wmax = max(s[0] for s in segs)
        self.pitch = g(wmax + UNIT_SPACE)
        self.cols = []
        d = direction

        def Y(v):
            return y_drain + d * v

        # local y (from the drain end of the diffusion) of each gate
        pos = GATE_EXT
        gates = []
        for i, (w, length, lvt) in enumerate(segs):
            gates.append((pos, pos + length))
            pos += length + (STACK_GAP if i + 1 < len(segs) else 0)
        source_end = pos + GATE_EXT
        self.source_end = Y(source_end)
        self.gates = [(Y(a), Y(b)) for a, b in gates]
        n = len(nets)
        centres = [x_first + wmax / 2 + i * self.pitch for i in range(n)]
        self.centres = centres
        self.nets = nets
        # diffusion, stepped where a stacked unit changes width (mid-gap, 0.4 from each gate).
        # A dummy of a stacked row stops in the gap: it repeats the first (matched) device only,
        # so the second bar crosses no dummy and the dummy can be shorted whole.
        for cx, net in zip(centres, nets):
            if net == "dummy" and len(segs) > 1:
                w = segs[0][0]
                rect(DIFF, cx - w / 2, Y(0), cx + w / 2, Y(gates[0][1] + 0.6))
                continue
            start = 0.0
            for i, (w, length, lvt) in enumerate(segs):
                end = source_end if i + 1 == len(segs) else gates[i][1] + STACK_GAP / 2
                rect(DIFF, cx - w / 2, Y(start), cx + w / 2, Y(end))
                start = end
        # poly bars: the first (sense) runs over the dummies and is contacted at both ends, which
        # also halves its RC; the second is contacted at the right end
        x_left_diff = [centres[0] - s[0] / 2 for s in segs]
        x_right_diff = [centres[-1] + s[0] / 2 for s in segs]
        self.bar_contact = []
        for i, (w, length, lvt) in enumerate(segs):
            ya, yb = self.gates[i]
            if i == 0:
                xc = x_left_diff[i] - 0.325
                xr = x_right_diff[i] + 0.325
                rect(POLY, xc - 0.165, ya, xr + 0.165, yb)
                poly_contacts(xr, min(ya, yb) + 0.3, max(ya, yb) - 0.3)
                self.bar_right = xr
            else:
                xc = x_right_diff[i] + 0.325
                rect(POLY, x_left_diff[i] - 0.13, ya, xc + 0.165, yb)
            yc = poly_contacts(xc, min(ya, yb) + 0.3, max(ya, yb) - 0.3)
            self.bar_contact.append((xc, yc))
            if lvt:
                rect(LVTN, x_left_diff[i] - 0.18, ya - d * 0.18, x_right_diff[i] + 0.18, yb + d * 0.18)
        # drain contacts and the source contacts (the rail is drawn by the caller)
        w0, wl = segs[0][0], segs[-1][0]
        self.drain_y = Y(0.215)
        self.source_y = Y(source_end - 0.215)
        self.drain_pad = []
        for cx, net in zip(centres, nets):
            mx = contact_row(cx - w0 / 2, cx + w0 / 2, self.drain_y)
            self.drain_pad.append(mx)
            if net == "dummy":
                # a dummy has drain, source and gate on sense: shorted, it draws no current and
                # drops out of LVS.  Its far contact is joined to the drain by li along the column
                # (under the rail's metal 1, with no mcon)
                far = self.source_y if len(segs) == 1 else Y(gates[0][1] + 0.4)
                contact_row(cx - w0 / 2, cx + w0 / 2, far, metal=False)
                vwire(LI, cx, self.drain_y, far, 0.17)
            else:
                contact_row(cx - wl / 2, cx + wl / 2, self.source_y)
        # metal-1 straps from the sense bar's end contacts to the dummies' drains
        yc0 = self.bar_contact[0][1]
        for xc, pads in ((self.bar_contact[0][0], self.drain_pad[:DUMMIES]),
                         (self.bar_right, self.drain_pad[-DUMMIES:])):
            vwire(M1, xc, yc0, self.drain_y, 0.29)
            hwire(M1, self.drain_y, min(xc - 0.145, pads[0][0]), max(xc + 0.145, pads[-1][1]), 0.23)
        self.x0 = min(x_left_diff) - 0.5
        self.x1 = max(x_right_diff) + 0.5
        self.wmax = wmax
        # implant and threshold layers over the whole row
        imp = NSDM if kind == "n" else PSDM
        rect(imp, min(x_left_diff) - 0.125, Y(-0.125), max(x_right_diff) + 0.125, Y(source_end + 0.125))


# ---------------------------------------------------------------------------------------------
# The four comparators, as in the schematic

COMPARATORS = [
    # name, supply, park gate net, P unit segs from the drain side (W, L, lvt), P core count,
    # gate nets of the P bars, N unit segs, N core count, gate nets of the N bars; a second bar is a
    # source resistor held on (half_high PMOS gate vss, third_low NMOS gate vin).  Small devices are
    # as in the schematic: leg switches and parking switch 0.42/0.15, restoring PMOS 0.42/0.5 and
    # NMOS 0.42/1.5, headers 4/0.15
    dict(name="half_low", supply="supply_half", park="mode_b",
         p=[(0.42, 11.1, True)], p_core=13, p_bars=["sense"],
         n=[(0.42, 8.0, False)], n_core=14, n_bars=["sense"]),
    dict(name="half_high", supply="supply_half", park="mode_b",
         p=[(0.64, 4.4, True), (0.42, 18.0, False)], p_core=17, p_bars=["sense", "vss"],
         n=[(0.42, 10.0, False)], n_core=18, n_bars=["sense"], header=("supply_half", "mode_b")),
    dict(name="third_low", supply="supply_third", park="mode",
         p=[(0.84, 11.0, False)], p_core=9, p_bars=["sense"],
         n=[(3.0, 8.0, True), (0.42, 5.0, False)], n_core=9, n_bars=["sense", "vin"]),
    dict(name="third_high", supply="supply_third", park="mode",
         p=[(1.72, 8.0, False)], p_core=8, p_bars=["sense"],
         n=[(1.5, 4.0, True)], n_core=8, n_bars=["sense"], header=("supply_third", "mode")),
]

LEG_UNITS = {0: 1, 1: 2, 2: 4, 3: 8}

# Vertical plan (um).  The N rows stand on a common vss rail, the P rows hang from a common
# supply/vin rail, so the rails of all four slices line up and join across the slices.
Y_N_SOURCE = 1.0                    # bottom (source end) of every N row's diffusion


def length_of(segs):
    return 2 * GATE_EXT + sum(s[1] for s in segs) + STACK_GAP * (len(segs) - 1)


H_N = max(length_of(c["n"]) for c in COMPARATORS)
H_P = max(length_of(c["p"]) for c in COMPARATORS)
Y_ROW = g(Y_N_SOURCE + H_N + 5.8)   # bottom of the kit cell row (its VGND rail centre)
Y_C = Y_ROW - 1.6                   # N small devices
Y_E = Y_ROW + 5.6                   # P small devices
# the stage track is the one nearest the small devices, so that their stage risers cross no leg bus
DOWN_TRACKS = {"stage": Y_ROW - 2.8, **{k: Y_ROW - 2.8 - TRACK * (k + 1) for k in range(4)}}
UP_TRACKS = {"stage": Y_ROW + 7.2, **{k: Y_ROW + 7.2 + TRACK * (k + 1) for k in range(4)}}
Y_P_DRAIN_MIN = Y_ROW + 10.1
Y_P_SOURCE = g(Y_P_DRAIN_MIN + H_P)  # top (source end) of every P row's diffusion
JOG = [Y_ROW + 3.25 + 0.45 * i for i in range(4)]
M3_TRACKS = {name: Y_ROW - 1.6 + M3_PITCH * i for i, name in enumerate(
    ["sense", "mode_b", "mode", "restored_half_low", "restored_half_high",
     "restored_third_low", "restored_third_high"])}
MUX_TRACK = Y_ROW - 1.6             # the mux outputs reuse the sense level right of the slices

# P top rails (relative to Y_P_SOURCE): supply rail, header, vin rail, ntap strip
SUPPLY_RAIL = (Y_P_SOURCE - 0.33, Y_P_SOURCE + 0.6)
HEADER_DIFF = (Y_P_SOURCE + 0.27, Y_P_SOURCE + 1.14)
VIN_RAIL = (Y_P_SOURCE + 0.81, Y_P_SOURCE + 1.9)
NTAP = (Y_P_SOURCE + 1.41, Y_P_SOURCE + 1.83)
# N bottom rail: vss over the ptap strip
PTAP = (Y_N_SOURCE - 0.74, Y_N_SOURCE - 0.32)
VSS_RAIL = (Y_N_SOURCE - 0.8, Y_N_SOURCE + 0.33)

kit = gdstk.read_gds(KIT_GDS)
kit_cells = {c.name: c for c in kit.cells}
used_kit = set()
kit_spans = []


def place_kit(name, x):
    cell = kit_cells["sky130_fd_sc_hd__" + name]
    if cell.name not in used_kit:
        used_kit.add(cell.name)
        lib.add(cell, *cell.dependencies(True))
    top.add(gdstk.Reference(cell, (g(x), Y_ROW)))
    kit_spans.append((g(x), g(x + WIDTH[name])))


# kit cell pin points (cell coordinates) where a contact to metal 1 lands on the li1 pin
INV_A, INV_Y = (0.485, 1.195), (0.885, 1.9)
WIDTH = {"tapvpwrvgnd_1": 0.46, "inv_1": 1.38, "mux2i_1": 3.68, "mux2_1": 4.14, "buf_2": 1.84}


def pin_to_track(px, py, track_y):
    """li1 pin -> metal 1 -> metal 2 riser -> metal 3 track."""
    mcon(px, py, li=False)
    via1(px, py)
    # a short riser is as wide as its pads, so that no notch is left between them
    vwire(M2, px, min(py, track_y), max(py, track_y), 0.14 if abs(py - track_y) > 0.8 else 0.28)
    via2(px, track_y)


def draw_slice(c, sx0, supply_to=None):
    name = c["name"]
    x_sense = sx0 + 0.3
    x_stage = sx0 + 1.1
    x_first = sx0 + 1.8
    # ---- unit rows
    p_counts = {"stage": c["p_core"], **{f"up{k}": LEG_UNITS[k] for k in range(4)}}
    n_counts = {"stage": c["n_core"], **{f"down{k}": LEG_UNITS[k] for k in range(4)}}
    p_nets = ["dummy"] * DUMMIES + interleave(p_counts) + ["dummy"] * DUMMIES
    n_nets = ["dummy"] * DUMMIES + interleave(n_counts) + ["dummy"] * DUMMIES
    p_drain = Y_P_SOURCE - length_of(c["p"])
    prow = Row(x_first, p_drain, +1, c["p"], p_nets, "p")
    nrow = Row(x_first, Y_N_SOURCE + length_of(c["n"]), -1, c["n"], n_nets, "n")

    vias = {("up", k): [] for k in ["stage", 0, 1, 2, 3]}
    vias.update({("down", k): [] for k in ["stage", 0, 1, 2, 3]})

    def key(net):
        return "stage" if net == "stage" else int(net[-1])

    # drain risers to the buses
    for row, side, tracks in ((prow, "up", UP_TRACKS), (nrow, "down", DOWN_TRACKS)):
        for cx, net in zip(row.centres, row.nets):
            if net == "dummy":
                continue
            ty = tracks[key(net)]
            vwire(M1, cx, row.drain_y, ty, 0.23)
            vias[(side, key(net))].append(cx)
    # sense bar contacts: metal-1 stub to the sense riser in the left margin
    for row in (prow, nrow):
        xc, yc = row.bar_contact[0]
        hwire(M1, yc, x_sense - 0.16, xc, 0.29)
        via1(x_sense, yc)
    vwire(M2, x_sense, nrow.bar_contact[0][1], prow.bar_contact[0][1], 0.2)
    via2(x_sense, M3_TRACKS["sense"])

    # ---- small devices: leg switches under a column of their own leg (the riser then only meets
    # its own net), spread apart
    def pick(row, prefix):
        chosen = {}
        for k in range(4):
            options = [cx for cx, net in zip(row.centres, row.nets) if net == f"{prefix}{k}"]
            best = max(options, key=lambda x: min([abs(x - o) for o in chosen.values()] + [1e9]))
            chosen[k] = best
        return chosen

    up_x = pick(prow, "up")
    down_x = pick(nrow, "down")
    right_edge = max(prow.x1, nrow.x1)
    ups, downs = {}, {}
    for k in range(4):
        # leg on the left terminal, stage on the right
        downs[k] = Small(down_x[k] - 0.215, Y_C, 0.15, "n", +1)
        d = downs[k]
        vwire(M1, d.left[0], DOWN_TRACKS[k], d.left[1], 0.23)
        vias[("down", k)].append(d.left[0])
        vwire(M1, d.right[0], DOWN_TRACKS["stage"], d.right[1], 0.23)
        vias[("down", "stage")].append(d.right[0])
        label(M1, f"trim_{name}_down{k}", d.gate[0], d.gate[1])
        ups[k] = Small(up_x[k] - 0.215, Y_E, 0.15, "p", -1)
        u = ups[k]
        vwire(M1, u.left[0], u.left[1], UP_TRACKS[k], 0.23)
        vias[("up", k)].append(u.left[0])
        vwire(M1, u.right[0], u.right[1], UP_TRACKS["stage"], 0.23)
        vias[("up", "stage")].append(u.right[0])
        right_edge = max(right_edge, d.x1, u.x1)
    # restoring inverter and parking switch right of everything else
    x_rest = right_edge + 1.0
    rn = Small(x_rest - 0.215, Y_C, 1.5, "n", -1)
    rp = Small(x_rest - 0.215, Y_E, 0.5, "p", +1)
    pk = Small(rn.x1 + 0.8, Y_C, 0.15, "n", -1)
    # restored: left terminals, joined by a metal-2 riser that also meets its metal-3 track
    via1(*rn.left)
    via1(*rp.left)
    vwire(M2, x_rest, rn.left[1], rp.left[1], 0.2)
    via2(x_rest, M3_TRACKS["restored_" + name])
    # stage to both gates
    vwire(M1, rn.gate[0], DOWN_TRACKS["stage"], rn.gate[1], 0.23)
    vias[("down", "stage")].append(rn.gate[0])
    vwire(M1, rp.gate[0], rp.gate[1], UP_TRACKS["stage"], 0.23)
    vias[("up", "stage")].append(rp.gate[0])
    # sources: vss up to the kit row's VGND rail, vin down to its VPWR rail
    vwire(M1, rn.right[0], rn.right[1], Y_ROW, 0.23)
    vwire(M1, rp.right[0], Y_ROW + 2.72, rp.right[1], 0.23)
    # parking switch: vss on the left, stage on the right, gate to the mode or mode_b track
    vwire(M1, pk.left[0], pk.left[1], Y_ROW, 0.23)
    vwire(M1, pk.right[0], DOWN_TRACKS["stage"], pk.right[1], 0.23)
    vias[("down", "stage")].append(pk.right[0])
    via1(*pk.gate)
    vwire(M2, pk.gate[0], pk.gate[1], M3_TRACKS[c["park"]], 0.2)
    via2(pk.gate[0], M3_TRACKS[c["park"]])
    # implants over the small devices
    xs = [d.x0 for d in downs.values()] + [rn.x0, pk.x0]
    xe = [d.x1 for d in downs.values()] + [rn.x1, pk.x1]
    rect(NSDM, min(xs) - 0.125, Y_C - 0.125, max(xe) + 0.125, Y_C + 0.545)
    xs = [u.x0 for u in ups.values()] + [rp.x0]
    xe = [u.x1 for u in ups.values()] + [rp.x1]
    rect(PSDM, min(xs) - 0.125, Y_E - 0.125, max(xe) + 0.125, Y_E + 0.545)

    # ---- stage between the two bus sets, in the left margin
    vias[("down", "stage")].append(x_stage)
    vias[("up", "stage")].append(x_stage)
    vwire(M2, x_stage, DOWN_TRACKS["stage"], UP_TRACKS["stage"], 0.2)

    # ---- kit inverters for the pull-up switch gates, in switch order so the gate jogs never cross
    order = sorted(range(4), key=lambda k: ups[k].gate[0])
    mean = sum(ups[k].gate[0] for k in range(4)) / 4
    block_w = 0.46 + 4 * 1.38
    bx = max(x_stage + 0.8, min(mean - block_w / 2, x_rest - 1.2 - block_w))
    bx = g(round((bx - sx0) / 0.005) * 0.005 + sx0)
    place_kit("tapvpwrvgnd_1", bx)
    ys = {}
    for i, k in enumerate(order):
        cx = bx + 0.46 + i * 1.38
        place_kit("inv_1", cx)
        ax, ay = cx + INV_A[0], Y_ROW + INV_A[1]
        mcon(ax, ay, li=False)
        label(M1, f"trim_{name}_up{k}", ax, ay)
        yx, yy = cx + INV_Y[0], Y_ROW + INV_Y[1]
        mcon(yx, yy, li=False)
        via1(yx, yy)
        ys[k] = yx
    # jog levels: right-going jogs lowest for the rightmost inverter, left-going lowest for the leftmost
    right = sorted([k for k in range(4) if ups[k].gate[0] >= ys[k]], key=lambda k: -ys[k])
    left = sorted([k for k in range(4) if ups[k].gate[0] < ys[k]], key=lambda k: ys[k])
    for group in (right, left):
        for level, k in enumerate(group):
            yj = JOG[level]
            gx, gy = ups[k].gate
            vwire(M2, ys[k], Y_ROW + INV_Y[1], yj + 0.1, 0.2)
            hwire(M2, yj, min(ys[k], gx) - 0.1, max(ys[k], gx) + 0.1, 0.2)
            vwire(M2, gx, yj - 0.1, gy, 0.2)
            via1(gx, gy)

    # ---- buses: one via where risers land close together (a leg switch beside a stage unit),
    # the risers there joined in metal 1
    for (side, k), xs_ in vias.items():
        ty = (UP_TRACKS if side == "up" else DOWN_TRACKS)[k]
        hwire(M2, ty, min(xs_) - 0.16, max(xs_) + 0.16, 0.32)
        xs_ = sorted(set(g(v) for v in xs_))
        cluster = [xs_[0]]
        for v in xs_[1:] + [None]:
            if v is not None and v - cluster[-1] < 0.46:
                cluster.append(v)
                continue
            via1(cluster[0], ty)
            if len(cluster) > 1:
                hwire(M1, ty, cluster[0] - 0.16, cluster[-1] + 0.16, 0.32)
            cluster = [v]

    # ---- right margin: second bar riser, vin/vss risers, header
    xr0 = max(right_edge, pk.x1, rn.x1, rp.x1) + 0.8
    x_bar2 = xr0
    x_rail = xr0 + 0.8
    if len(c["p"]) > 1:           # half_high: the source resistors' gates to vss (VGND rail)
        assert c["p_bars"][1] == "vss"
        xc, yc = prow.bar_contact[1]
        hwire(M1, yc, xc, x_bar2 + 0.16, 0.29)
        via1(x_bar2, yc)
        vwire(M2, x_bar2, Y_ROW, yc, 0.2)
        via1(x_bar2, Y_ROW)
    if len(c["n"]) > 1:           # third_low: the source resistors' gates to vin (VPWR rail)
        assert c["n_bars"][1] == "vin"
        xc, yc = nrow.bar_contact[1]
        hwire(M1, yc, xc, x_bar2 + 0.16, 0.29)
        via1(x_bar2, yc)
        vwire(M2, x_bar2, yc, Y_ROW + 2.72, 0.2)
        via1(x_bar2, Y_ROW + 2.72)
    vin_y = (VIN_RAIL[0] + VIN_RAIL[1]) / 2
    vss_y = (VSS_RAIL[0] + VSS_RAIL[1]) / 2
    via1(x_rail, vin_y)
    vwire(M2, x_rail, Y_ROW + 2.72, vin_y, 0.2)
    via1(x_rail, Y_ROW + 2.72)
    via1(x_rail, vss_y)
    vwire(M2, x_rail, vss_y, Y_ROW, 0.2)
    via1(x_rail, Y_ROW)
    x_end = x_rail + 0.6
    rail_x1 = x_rail + 0.3
    if "header" in c:
        supply, gate_net = c["header"]
        hx0, hx1 = x_rail + 0.6, x_rail + 4.6
        rect(DIFF, hx0, HEADER_DIFF[0], hx1, HEADER_DIFF[1])
        rect(PSDM, hx0 - 0.125, HEADER_DIFF[0] - 0.125, hx1 + 0.125, HEADER_DIFF[1] + 0.125)
        contact_row(hx0, hx1, HEADER_DIFF[0] + 0.215)
        contact_row(hx0, hx1, HEADER_DIFF[1] - 0.215)
        gy0 = HEADER_DIFF[0] + 0.36
        gpx = hx1 + 0.325
        rect(POLY, hx0 - 0.13, gy0, gpx, gy0 + 0.15)
        gate_pad(gpx, gy0 + 0.075)
        via1(gpx, gy0 + 0.075)
        vwire(M2, gpx, M3_TRACKS[gate_net], gy0 + 0.075, 0.2)
        via2(gpx, M3_TRACKS[gate_net])
        rail_x1 = hx1
        x_end = gpx + 0.8
    # P top rails and the ntap strip: the PMOS sources sit on the pair supply, not on vin, so the
    # n-well gets its own vin rail over a full-width ntap strip at the rows' source end, and the
    # kit row's taps hold the drain end (no PMOS diffusion lies 15 um from an ntap)
    # the first slice of a pair carries its supply rail on to the next slice's header
    rect(M1, prow.x0 - 0.2, SUPPLY_RAIL[0], supply_to(x_end) if supply_to else rail_x1, SUPPLY_RAIL[1])
    rect(M1, prow.x0 - 0.2, VIN_RAIL[0], rail_x1, VIN_RAIL[1])
    rect(TAP, prow.x0, NTAP[0], x_end - 0.4, NTAP[1])
    rect(NSDM, prow.x0 - 0.125, NTAP[0] - 0.125, x_end - 0.4 + 0.125, NTAP[1] + 0.125)
    contact_row(prow.x0, x_end - 0.4, (NTAP[0] + NTAP[1]) / 2)
    return x_end, prow, nrow


def main(out):
    x = 0.0
    rows = []
    for c in COMPARATORS:
        pair_first = "header" not in c
        x_end, prow, nrow = draw_slice(c, x, (lambda e: e + 1.5 + 1.5) if pair_first else None)
        rows.append((c, x, x_end))
        x = x_end + 1.5
    # shared logic at the right end of the kit cell row
    lx = x
    place_kit("tapvpwrvgnd_1", lx)
    inv_x = lx + 0.46
    place_kit("inv_1", inv_x)
    pin_to_track(inv_x + INV_A[0], Y_ROW + INV_A[1], M3_TRACKS["mode"])
    pin_to_track(inv_x + INV_Y[0], Y_ROW + INV_Y[1], M3_TRACKS["mode_b"])
    m_x = inv_x + 1.38
    place_kit("mux2i_1", m_x)       # below: A0 third_low (mode high), A1 half_low, inverting
    pin_to_track(m_x + 0.25, Y_ROW + 1.17, M3_TRACKS["restored_third_low"])
    pin_to_track(m_x + 1.135, Y_ROW + 1.535, M3_TRACKS["restored_half_low"])
    pin_to_track(m_x + 3.43, Y_ROW + 1.19, M3_TRACKS["mode"])
    pin_to_track(m_x + 0.715, Y_ROW + 2.035, MUX_TRACK)
    b1_x = m_x + 3.68
    place_kit("buf_2", b1_x)
    pin_to_track(b1_x + 0.26, Y_ROW + 1.17, MUX_TRACK)
    hwire(M3, MUX_TRACK, m_x + 0.715 - 0.2, b1_x + 0.26 + 0.2, 0.4)
    mcon(b1_x + 1.23, Y_ROW + 1.195, li=False)
    label(M1, "below", b1_x + 1.23, Y_ROW + 1.195)
    x2 = b1_x + 1.84
    place_kit("mux2_1", x2)         # above: A0 third_high, A1 half_high
    pin_to_track(x2 + 2.13, Y_ROW + 0.6, M3_TRACKS["restored_third_high"])
    pin_to_track(x2 + 2.53, Y_ROW + 1.2, M3_TRACKS["restored_half_high"])
    pin_to_track(x2 + 3.2, Y_ROW + 1.535, M3_TRACKS["mode"])
    pin_to_track(x2 + 0.175, Y_ROW + 1.2, MUX_TRACK)
    b2_x = x2 + 4.14
    place_kit("buf_2", b2_x)
    pin_to_track(b2_x + 0.26, Y_ROW + 1.17, MUX_TRACK)
    hwire(M3, MUX_TRACK, x2 + 0.175 - 0.2, b2_x + 0.26 + 0.2, 0.4)
    mcon(b2_x + 1.23, Y_ROW + 1.195, li=False)
    label(M1, "above", b2_x + 1.23, Y_ROW + 1.195)
    x_right = b2_x + 1.84

    # metal-3 tracks across the slices
    first_sense = 0.3
    last_sense = rows[-1][1] + 0.3
    hwire(M3, M3_TRACKS["sense"], first_sense - 0.2, last_sense + 0.2, 0.4)
    label(M3, "sense", first_sense, M3_TRACKS["sense"])
    for net in ("mode_b", "mode", "restored_half_low", "restored_half_high",
                "restored_third_low", "restored_third_high"):
        hwire(M3, M3_TRACKS[net], 0.0, x_right, 0.4)
    label(M3, "mode", x_right - 0.3, M3_TRACKS["mode"])
    # kit row rails across the whole bank, and one n-well over the PMOS half of the kit row,
    # the P small devices, the up buses and the P rows (all PMOS bodies are vin)
    rect(M1, -0.5, Y_ROW - 0.24, x_right, Y_ROW + 0.24)
    rect(M1, -0.5, Y_ROW + 2.48, x_right, Y_ROW + 2.96)
    # substrate and well taps along the kit cell row wherever no kit cell stands, so that the small
    # devices and the unit rows' drain ends lie within the latch-up distance (15 um) of a tap
    edges = sorted(kit_spans)
    gaps, start = [], TAP_START
    for a, b in edges:
        if a - start > 1.0:
            gaps.append((start, a))
        start = max(start, b)
    gaps.append((start, x_right))
    for a, b in gaps:
        if b - a < 1.0:
            continue
        # as in the kit's tap cell: ptap 0.32 to 0.845 and ntap 1.525 to 2.4 above the row's base,
        # with its implant pattern, so that the strips abut the kit cells as a tap cell does.  At
        # the bank's left end no cell abuts: the taps run to the end, their implants past them
        left_end = a <= TAP_START
        da, db = (a if left_end else a + 0.3), b - 0.3
        ia = a - IMPLANT_ENCLOSURE if left_end else a
        rect(NSDM, ia, Y_ROW - 0.19, b, Y_ROW + 0.19)
        rect(PSDM, ia, Y_ROW + 0.19, b, Y_ROW + 0.975)
        rect(TAP, da, Y_ROW + 0.32, db, Y_ROW + 0.845)
        contact_row(da, db, Y_ROW + 0.5825, metal=False)
        rect(LI, da - 0.1, Y_ROW - 0.165, db + 0.1, Y_ROW + 0.6675)
        rect(NSDM, ia, Y_ROW + 1.395, b, Y_ROW + 2.53)
        rect(PSDM, ia, Y_ROW + 2.53, b, Y_ROW + 2.91)
        rect(TAP, da, Y_ROW + 1.525, db, Y_ROW + 2.4)
        contact_row(da, db, Y_ROW + 1.9625, metal=False)
        rect(LI, da - 0.1, Y_ROW + 1.8775, db + 0.1, Y_ROW + 2.885)
        for yy in (Y_ROW, Y_ROW + 2.72):
            n = int((db - da - 0.4) / 0.36)
            for i in range(n):
                cx = g(da + 0.2 + 0.085 + i * 0.36)
                rect(MCON, cx - 0.085, yy - 0.085, cx + 0.085, yy + 0.085)
    label(M1, "vss", -0.3, Y_ROW)
    label(M1, "vin", -0.3, Y_ROW + 2.72)
    rect(NWELL, -0.7, Y_ROW + 1.305, x_right + 0.19, NTAP[1] + 0.3)
    # vss rail and ptap strip under all N rows: the NMOS sources and bodies are both vss, so the
    # rail that takes the source current also holds the substrate beside every unit, and the rails
    # of the four slices are one piece
    ptap_end = rows[-1][2] - 0.4
    rect(TAP, TAP_START, PTAP[0], ptap_end, PTAP[1])
    rect(PSDM, TAP_START - IMPLANT_ENCLOSURE, PTAP[0] - IMPLANT_ENCLOSURE, ptap_end + IMPLANT_ENCLOSURE,
         PTAP[1] + IMPLANT_ENCLOSURE)
    contact_row(TAP_START, ptap_end, (PTAP[0] + PTAP[1]) / 2)
    rect(M1, -0.5, VSS_RAIL[0], rows[-1][2], VSS_RAIL[1])

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    bb = top.bounding_box()
    w, h = bb[1][0] - bb[0][0], bb[1][1] - bb[0][1]
    print(f"comparator_bank: {w:.1f} x {h:.1f} um = {w * h:.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator_bank.gds")
