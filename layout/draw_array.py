#!/usr/bin/env python3
# Bitcell and 16 x 16 array layout
import os
import sys

import klayout.db as db

# Device sizes (um) and flavours: edit these to resize the cell
MPL = dict(w=0.42, l=0.15, flavour="standard")  # pfet: hvt, standard or lvt
MPR = dict(w=0.70, l=0.15, flavour="standard")
MNL = dict(w=1.20, l=0.15, flavour="lvt")       # nfet: lvt or standard
MNF = dict(w=1.20, l=0.15, flavour="lvt")
MNR = dict(w=2.50, l=0.70, flavour="lvt")
MNA = dict(w=0.42, l=0.50, flavour="lvt")
MRA = dict(w=0.55, l=0.15, flavour="lvt")
MRB = dict(w=0.55, l=0.15, flavour="lvt")
# MNF and MNL share a strip, as do MRB and MRA: each pair takes one flavour. The kit's lvt
# pfet needs L of at least 0.35 um.
DEVICES = dict(MPL=MPL, MPR=MPR, MNL=MNL, MNF=MNF, MNR=MNR, MNA=MNA, MRA=MRA, MRB=MRB)

ROWS, COLUMNS = 16, 16

# GDS layers of the kit
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, NSDM, PSDM = (66, 44), (95, 20), (93, 44), (94, 20)
LVTN, HVTP = (125, 44), (78, 44)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
MET1_LABEL, MET2_LABEL = (68, 5), (69, 5)

# Rule values used for placement (um)
CUT = 0.17               # licon and mcon
GATE_TO_CUT = 0.055
DIFF_END = 0.06          # diffusion beyond an end licon
DIFF_SPACE = 0.27
ENDCAP = 0.13
POLY_SPACE = 0.21
POLY_TO_DIFF = 0.075
CUT_TO_DIFF = 0.19       # poly licon to n+ diffusion
CUT_TO_PDIFF = 0.235     # poly licon to p+ diffusion or ptap
NODE = 0.28              # uncontacted node between two equal gates
STEP = 0.25              # each half of a node between unequal gates
TAP_HALF = 0.145
IMPLANT = 0.125
WELL = 0.18
RAIL_HALF = 0.17
LINE = 0.23              # met1 word line
TRACK = 0.26             # met2 bit line
METAL_SPACE = 0.14
WORD_SPACE = 0.28        # between WWL and RWL, to lower their coupling
LI_SPACE = 0.17
LI_END = 0.08            # li beyond a licon on one side
PAD_X, PAD_Y = 0.165, 0.145   # half sizes of a met1 pad under a via


def snap(value):
    return round(value / 0.005) * 0.005


class Cell:
    """Shapes of one layout cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(index).insert(box)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def licon_column(x, bottom, top):
    """Centres of the licons that fit a contact region of this height."""
    count = max(1, int((top - bottom - 0.08 + CUT) / 0.34 + 1e-9))
    pitch = 0.34
    middle = (bottom + top) / 2
    return [middle + (i - (count - 1) / 2) * pitch for i in range(count)]


def island(cell, x, top, items, edge=False):
    """Draws one diffusion strip from x rightwards, its top at `top`.

    items are ("contact", net) or ("gate", device name); two gates in a row share an
    uncontacted node. A contact between two gates takes the left one's width, and is cut
    back under the narrower right one, whose poly may run on below. With edge=True the first
    contact is centred on x and shared with the mirrored neighbour. Returns the contacts
    (centre, licon rows), the gate spans by name and the strip's span.
    """
    contacts, gates = {}, {}
    previous = None
    start = x - CUT / 2 - DIFF_END if edge else x
    for index, (kind, name) in enumerate(items):
        if kind == "contact":
            after = DEVICES[items[index + 1][1]] if index + 1 < len(items) else None
            width = (previous or after)["w"]
            if previous is None:
                left = start
                centre = x if edge else x + DIFF_END + CUT / 2
                right = centre + CUT / 2 + GATE_TO_CUT
                cell.box(DIFF, left, top - width, right, top)
            elif after is None:
                centre = x + GATE_TO_CUT + CUT / 2
                right = centre + CUT / 2 + DIFF_END
                cell.box(DIFF, x, top - width, right, top)
            elif after["w"] == width:
                centre = x + GATE_TO_CUT + CUT / 2
                right = centre + CUT / 2 + GATE_TO_CUT
                cell.box(DIFF, x, top - width, right, top)
            else:
                if after["w"] > width:
                    sys.exit("a shared contact needs the wider gate on its left")
                centre = x + GATE_TO_CUT + CUT / 2
                right = centre + CUT / 2 + DIFF_END + POLY_TO_DIFF
                cell.box(DIFF, x, top - width, right - POLY_TO_DIFF, top)
                cell.box(DIFF, x, top - after["w"], right, top)
            ys = licon_column(centre, top - width, top)
            for y in ys:
                cell.square(LICON, centre, y, CUT / 2)
            cell.box(LI, centre - CUT / 2, min(ys) - CUT / 2 - 0.085, centre + CUT / 2,
                     max(ys) + CUT / 2 + 0.085)
            contacts[name] = (centre, ys)
            x = right
        else:
            device = DEVICES[name]
            if previous is not None and items[index - 1][0] == "gate":
                if previous["w"] == device["w"]:
                    cell.box(DIFF, x, top - device["w"], x + NODE, top)
                    x += NODE
                else:
                    cell.box(DIFF, x, top - previous["w"], x + STEP, top)
                    cell.box(DIFF, x + STEP, top - device["w"], x + 2 * STEP, top)
                    x += 2 * STEP
            cell.box(DIFF, x, top - device["w"], x + device["l"], top)
            cell.box(POLY, x, top - device["w"] - ENDCAP, x + device["l"], top + ENDCAP)
            gates[name] = (x, x + device["l"])
            x += device["l"]
            previous = device
    return contacts, gates, (start, x)


def poly_contact(cell, x, y, poly_width=0.0):
    """Licon on a poly pad, inside npc."""
    cell.square(LICON, x, y, CUT / 2)
    cell.box(POLY, x - max(CUT / 2 + 0.08, poly_width / 2), y - CUT / 2 - 0.05,
             x + max(CUT / 2 + 0.08, poly_width / 2), y + CUT / 2 + 0.05)
    cell.square(NPC, x, y, CUT / 2 + 0.1)


def li_pad(cell, x, y, vertical=True):
    reach = CUT / 2 + LI_END + 0.01
    if vertical:
        cell.box(LI, x - CUT / 2, y - reach, x + CUT / 2, y + reach)
    else:
        cell.box(LI, x - reach, y - CUT / 2, x + reach, y + CUT / 2)


def via_stack(cell, x, y):
    """mcon, met1 pad and via from li up to a met2 track."""
    cell.square(MCON, x, y, CUT / 2)
    cell.box(MET1, x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y)
    cell.square(VIA, x, y, 0.075)


def threshold(cell, devices, bounds, top, polarity):
    """Threshold implant over one strip, by flavour."""
    flavours = {device["flavour"] for device in devices}
    if len(flavours) > 1:
        sys.exit(f"devices sharing a strip need one flavour, not {sorted(flavours)}")
    layer = {("n", "lvt"): LVTN, ("p", "lvt"): LVTN, ("p", "hvt"): HVTP}.get(
        (polarity, flavours.pop()))
    if layer:
        width = max(device["w"] for device in devices)
        cell.box(layer, bounds[0] - WELL, top - width - WELL, bounds[1] + WELL, top + WELL)


def draw_bitcell(layout):
    cell = Cell(layout, "sram_bitcell")

    # Place the footer contact and the word lines above the VSS rail
    g1_y = max(RAIL_HALF + METAL_SPACE + PAD_Y, TAP_HALF + CUT_TO_PDIFF + CUT / 2)
    wwl_y = g1_y + PAD_Y + METAL_SPACE + LINE / 2
    rwl_y = wwl_y + LINE + WORD_SPACE

    # Place the nmos strips, tops aligned, clear of the poly contacts below them
    pad_half = CUT / 2 + 0.05
    foot_bottom = max(g1_y + pad_half + POLY_SPACE + ENDCAP, wwl_y + CUT / 2 + CUT_TO_DIFF)
    read_bottom = rwl_y + pad_half + POLY_SPACE + ENDCAP
    top = max(TAP_HALF + DIFF_SPACE + MNR["w"], foot_bottom + max(MNF["w"], MNL["w"], MNA["w"]),
              read_bottom + max(MRA["w"], MRB["w"]))

    # Draw the nmos strips: read stack, footed pull-down, write access, QB pull-down
    read_contacts, read_gates, read_span = island(
        cell, 0.0, top, [("contact", "VSS"), ("gate", "MRB"), ("gate", "MRA"), ("contact", "RBL")],
        edge=True)
    foot = [("contact", "VSS"), ("gate", "MNF"), ("gate", "MNL"), ("contact", "Q")]
    access = [("gate", "MNA"), ("contact", "WBL")]
    foot_x = read_span[1] + DIFF_SPACE
    if MNA["w"] <= MNL["w"]:
        foot_contacts, foot_gates, foot_span = island(cell, foot_x, top, foot + access)
        access_contacts, access_gates, access_span = foot_contacts, foot_gates, foot_span
    else:
        # Give MNA its own strip, joined to Q on li, where it is wider than MNL
        foot_contacts, foot_gates, foot_span = island(cell, foot_x, top, foot)
        access_contacts, access_gates, access_span = island(
            cell, foot_span[1] + DIFF_SPACE, top, [("contact", "Q")] + access)
        link_y = top - MNL["w"] / 2
        cell.box(LI, foot_contacts["Q"][0], link_y - CUT / 2, access_contacts["Q"][0],
                 link_y + CUT / 2)
    mnr_contacts, mnr_gates, mnr_span = island(
        cell, access_span[1] + DIFF_SPACE, top,
        [("contact", "VSS"), ("gate", "MNR"), ("contact", "QB")])
    width = snap(mnr_span[1] + DIFF_SPACE / 2)

    # Place the gap band and the pmos strips
    band_y = top + max(CUT_TO_DIFF + CUT / 2, ENDCAP + POLY_SPACE + CUT / 2 + 0.05)
    pmos_bottom = band_y + CUT / 2 + CUT_TO_PDIFF
    pmos_top = pmos_bottom + max(MPL["w"], MPR["w"])
    height = snap(pmos_top + DIFF_SPACE + TAP_HALF)

    # Draw the pmos strips above MNL and MNR, gates aligned on the drain side
    qb_gate = foot_gates["MNL"]
    q_gate = mnr_gates["MNR"]
    mpl_left = qb_gate[1] - MPL["l"] - GATE_TO_CUT - CUT - DIFF_END
    mpl_contacts, mpl_gates, mpl_span = island(
        cell, mpl_left, pmos_top, [("contact", "VDD"), ("gate", "MPL"), ("contact", "Q")])
    mpr_left = q_gate[1] - MPR["l"] - GATE_TO_CUT - CUT - DIFF_END
    mpr_contacts, mpr_gates, mpr_span = island(
        cell, mpr_left, pmos_top, [("contact", "VDD"), ("gate", "MPR"), ("contact", "QB")])

    # Join the shared gates through the gap band, changing length at its middle
    for lower, upper, pmos in ((qb_gate, mpl_gates["MPL"], MPL), (q_gate, mpr_gates["MPR"], MPR)):
        cell.box(POLY, lower[0], top, lower[1], band_y + pad_half)
        cell.box(POLY, upper[0], band_y - pad_half, upper[1], pmos_top - pmos["w"])

    # Tie MRB's gate to QB by a poly bridge over the read stack
    mrb_gate = read_gates["MRB"]
    mra_gate = read_gates["MRA"]
    cell.box(POLY, mrb_gate[0], top, mrb_gate[1], band_y)
    cell.box(POLY, mrb_gate[0], band_y - pad_half, qb_gate[1], band_y + pad_half)
    bridge_x = (mra_gate[0] + mra_gate[1]) / 2
    poly_contact(cell, bridge_x, band_y)
    li_pad(cell, bridge_x, band_y, vertical=False)

    # Contact Q's gate in the gap band, clear of the QB li on its right
    q_x = min((q_gate[0] + q_gate[1]) / 2, q_gate[1] + GATE_TO_CUT - LI_SPACE - LI_END - CUT / 2)
    poly_contact(cell, q_x, band_y)

    # Wire Q: the pull-down's drain, MPL's drain and the Q gate, on li
    q_foot_x = foot_contacts["Q"][0]
    cell.box(LI, q_foot_x - CUT / 2, top - 0.2, q_foot_x + CUT / 2, max(mpl_contacts["Q"][1]))
    cell.box(LI, q_foot_x - CUT / 2, band_y - CUT / 2, q_x + CUT / 2 + LI_END, band_y + CUT / 2)

    # Wire QB: MNR's and MPR's drains on li, up to the bridge on met1
    qb_x = mnr_contacts["QB"][0]
    cell.box(LI, qb_x - CUT / 2, top - 0.2, qb_x + CUT / 2, max(mpr_contacts["QB"][1]))
    for x in (bridge_x, qb_x):
        cell.square(MCON, x, band_y, CUT / 2)
    cell.box(MET1, bridge_x - CUT / 2 - 0.06, band_y - CUT / 2 - 0.03,
             qb_x + CUT / 2 + 0.06, band_y + CUT / 2 + 0.03)

    # Tie the sources to the rails on li
    for x, ys in (read_contacts["VSS"], foot_contacts["VSS"], mnr_contacts["VSS"]):
        cell.box(LI, x - CUT / 2, -CUT / 2, x + CUT / 2, min(ys))
    for x, ys in (mpl_contacts["VDD"], mpr_contacts["VDD"]):
        cell.box(LI, x - CUT / 2, max(ys), x + CUT / 2, height + CUT / 2)

    # Contact the word-line gates below the read stack and the write access
    for gate, y in ((mra_gate, rwl_y), (access_gates["MNA"], wwl_y)):
        x = (gate[0] + gate[1]) / 2
        cell.box(POLY, gate[0], y, gate[1], top)
        poly_contact(cell, x, y, gate[1] - gate[0])
        li_pad(cell, x, y, vertical=False)
        cell.square(MCON, x, y, CUT / 2)

    # Contact the footer gate under the word lines, clear of the VSS li
    g1_gate = foot_gates["MNF"]
    g1_x = max(foot_contacts["VSS"][0] + CUT + LI_SPACE, (g1_gate[0] + g1_gate[1]) / 2)
    cell.box(POLY, g1_gate[0], g1_y, g1_gate[1], top)
    poly_contact(cell, g1_x, g1_y)
    li_pad(cell, g1_x, g1_y)
    via_stack(cell, g1_x, g1_y)

    # Take the bit lines up to their met2 tracks
    rbl_x, rbl_ys = read_contacts["RBL"]
    wbl_x, wbl_ys = access_contacts["WBL"]
    via_stack(cell, rbl_x, sum(rbl_ys) / len(rbl_ys))
    via_stack(cell, wbl_x, sum(wbl_ys) / len(wbl_ys))

    # Draw the met1 rails and word lines, and the met2 tracks
    cell.box(MET1, -0.3, -RAIL_HALF, width + 0.3, RAIL_HALF)
    cell.box(MET1, -0.3, height - RAIL_HALF, width + 0.3, height + RAIL_HALF)
    cell.box(MET1, 0.0, wwl_y - LINE / 2, width, wwl_y + LINE / 2)
    cell.box(MET1, 0.0, rwl_y - LINE / 2, width, rwl_y + LINE / 2)
    tracks = {"VSS": 0.0, "RBL": rbl_x, "G1": g1_x, "WBL": wbl_x}
    for x in tracks.values():
        cell.box(MET2, x - TRACK / 2, -0.2, x + TRACK / 2, height + 0.2)
    cell.square(VIA, 0.0, 0.0, 0.075)

    # Draw the tap strips: ptap to VSS at the bottom, ntap to VDD at the top
    for y, implant in ((0.0, PSDM), (height, NSDM)):
        cell.box(TAP, 0.0, y - TAP_HALF, width, y + TAP_HALF)
        cell.box(implant, -0.3, y - TAP_HALF - IMPLANT, width + 0.3, y + TAP_HALF + IMPLANT)
        cell.box(LI, 0.0, y - CUT / 2, width, y + CUT / 2)
        x = 0.3
        while x + 0.3 <= width:
            cell.square(LICON, x, y, CUT / 2)
            cell.square(MCON, x, y, CUT / 2)
            x += 0.36

    # Draw the wells and implants
    cell.box(NWELL, -0.3, pmos_bottom - WELL, width + 0.3, height + 0.35)
    # The device implants abut the tap implants, so no narrow gap is left between them
    cell.box(NSDM, -0.3, TAP_HALF + IMPLANT, width + 0.3, top + IMPLANT)
    cell.box(PSDM, -0.3, pmos_bottom - IMPLANT, width + 0.3, height - TAP_HALF - IMPLANT)
    strips = [([MRB, MRA], read_span, top, "n"), ([MNR], mnr_span, top, "n"),
              ([MPL], mpl_span, pmos_top, "p"), ([MPR], mpr_span, pmos_top, "p")]
    if access_span == foot_span:
        strips.append(([MNF, MNL, MNA], foot_span, top, "n"))
    else:
        strips += [([MNF, MNL], foot_span, top, "n"), ([MNA], access_span, top, "n")]
    for devices, span, strip_top, polarity in strips:
        threshold(cell, devices, span, strip_top, polarity)

    return cell, width, height, tracks, dict(wwl=wwl_y, rwl=rwl_y)


def draw_array(layout, bitcell, width, height, tracks, lines):
    array = Cell(layout, "sram_array")

    # Place the cells, mirrored about shared edges
    for row in range(ROWS):
        for column in range(COLUMNS):
            mirror_x = column % 2 == 1
            mirror_y = row % 2 == 1
            x = (column + 1) * width if mirror_x else column * width
            y = (row + 1) * height if mirror_y else row * height
            # A flip in y is a mirror; a flip in x is a mirror turned by 180 degrees
            angle = 180.0 if mirror_x else 0.0
            trans = db.DCplxTrans(1.0, angle, mirror_x != mirror_y, db.DVector(x, y))
            array.cell.insert(db.DCellInstArray(bitcell.cell.cell_index(), trans))

    # Strap the VDD rails at the left edge on met2
    strap_x = -1.0
    total_height = ROWS * height
    array.box(MET2, strap_x - 0.2, 0.0, strap_x + 0.2, total_height)
    for row in range(1, ROWS, 2):
        y = row * height
        array.box(MET1, strap_x - 0.2, y - RAIL_HALF, 0.0, y + RAIL_HALF)
        array.square(VIA, strap_x, y, 0.075)
    array.label(MET2_LABEL, "VDD", strap_x, total_height / 2)

    # Label the ports on metal
    array.label(MET2_LABEL, "VSS", 0.0, total_height / 2)
    for row in range(ROWS):
        for name, offset in (("WWL", lines["wwl"]), ("RWL", lines["rwl"])):
            y = (row + 1) * height - offset if row % 2 else row * height + offset
            array.label(MET1_LABEL, f"{name}{row}", width / 2, y)
    for column in range(COLUMNS):
        for name, offset in (("G1_", tracks["G1"]), ("WBL", tracks["WBL"]), ("RBL", tracks["RBL"])):
            x = (column + 1) * width - offset if column % 2 else column * width + offset
            array.label(MET2_LABEL, f"{name}{column}", x, total_height / 2)
    return array


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sram_array.gds"
    layout = db.Layout()
    layout.dbu = 0.001

    print("drawing sram_bitcell")
    bitcell, width, height, tracks, lines = draw_bitcell(layout)
    print(f"  cell {width:.3f} um wide (column pitch) x {height:.3f} um high (row pitch)")

    print(f"drawing sram_array, {ROWS} x {COLUMNS}")
    draw_array(layout, bitcell, width, height, tracks, lines)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
