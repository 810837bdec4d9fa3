# Ring core layout

![ring_core layout](ring_core_layout.png)

The ring core (four delay cells and phase_net) is drawn by
layout/ring_core.py with klayout.db and built by `make gds` into
build/gds/ring_core.gds. The picture above is made from that GDS by
`make layout-plot` (tools/plot_layout.py). The core measures 59.8 um by
130.9 um (7,829.9 um2 as signoff reports it) and is signed off by
signoff/ring_core.toml: zero errors in the kit's KLayout deck and in Magic's
full rules, an LVS match against ip/ring_core.sp and its children, and a
capacitance-only extraction that every bench of the macro simulates. The
rule that diffusion and tap lie under nsdm or psdm, which neither deck
reports, is held by tools/implant_check.py in `make check` (section 6).

## 1 Floor plan

The four cells stand side by side in ring order at a pitch of 12.2 um, cell 0
at the left with its left edge at x=0. Each cell is a vertical slice of rows,
the same in every cell, with the logic mirrored about the cell's centre line
(outp on the left, outn on the right). Coordinates are those of the GDS, in
um. The rows are listed below from the bottom up.

| Row | y (um) | Content |
|---|---|---|
| Lower vss rail | -54.87 to -54.07 | ptap under the rail, joined to the vss rail by the edge straps |
| en | -53.87 to -53.58 | met1 track, full width |
| vbn | -53.38 to -53.09 | met1 track, full width |
| n starve | -52.45 to -25.74 | xmnsl and xmns, gate bars below the row |
| Lower nbot track | -25.54 to -25.25 | starve drains and switch sources |
| Lower vbot track | -25.05 to -24.76 | switch drain, met2 riser at the cell centre |
| Resistor row | -23.96 to -0.50 | phase_net, dummy strip at each end |
| vss rail | 0 to 0.80 | ptap under the rail |
| Tracks | 1.50 to 3.29 | vbot, outp, outn and vss in met1 |
| n logic | 3.54 to 6.54 | six columns |
| Gate pads | 6.54 to 10.85 | n and p gate pads, tracks en, lo, injp, injn, hi and enb |
| p logic | 10.85 to 16.85 | six columns |
| Tracks | 17.10 to 19.67 | vdd, outn, outp, vtop and ptop in met1 |
| p starve | 19.87 to 73.30 | xmpsl and xmps, gate bars above the row |
| vbp | 73.99 to 74.28 | met1 track, full width |
| enb | 74.48 to 74.77 | met1 track, full width |
| vdd rail | 74.97 to 75.77 | ntap under the rail, nwell to 76.07 |

The n starve row lies under the resistor row, so the phase risers cross only
the vss rail and the lower tracks on their way to the bus. vbot is the one
net that crosses the resistor row.

Every device of the schematic is drawn in the fingers given in the
following table.

| Devices | Fingers | Finger W (um) | L (um) |
|---|---|---|---|
| xmps | 3 | 53.43 | 3 |
| xmns | 3 | 26.71 | 3 |
| xmpsl | 2 | 53.43 | 0.15 |
| xmnsl | 2 | 26.71 | 0.15 |
| xmp1, xmp2, xmp5, xmp6 | 2, shared drain | 6 | 0.15 |
| xmn1, xmn2, xmn5, xmn6 | 2, shared drain | 3 | 0.15 |
| xmp3, xmp4, xmn3, xmn4 | 1 | 0.42 | 0.3 |

The total widths of the starve devices and the switches are the constants
STARVE_P_W, STARVE_N_W, SWITCH_P_W and SWITCH_N_W of the script, which
splits each into equal fingers rounded down to a 10 nm step, so every total
is a whole number of such fingers, as in ip/delay_cell.sp. A switch must have
the finger width of its starve device, which the script asserts. A change of
the finger width moves only the rows below the resistor row or above the p
tracks, so the phase wiring is not affected.

The pitches within a cell are given in the following table.

| Item | Pitch or position |
|---|---|
| Cell | 12.2 um |
| Logic columns 0 to 5 | 1.6 um, column 0 at 2.1 um from the cell's left edge |
| Starve rows | 11.04 um wide, centred in the cell, 1.16 um gap for the tap column |
| Logic row dummies | centred 1.88 um beyond each outer cell edge |
| Resistor strips | 3.05 um, the first at 1.525 um |
| Bus tracks | 0.75 um, 17 tracks from y=1.32 |

## 2 Phase wiring

Each cell carries four met2 straps (columns 1 to 4: inp, outp, outn and
inn) from y=1.22 to y=18.485, and the eight phases run as met3 tracks over the
gate-pad band, the whole width of the core, with a grounded shield track
between every two phases and at both edges. Every strap crosses the whole
bus and drops a via on its own track, so the twist from cell 3 back to
cell 0 is simply the track of ph3 or ph7 reaching cell 0. Each phase
therefore has one output strap, one input strap, one track and two resistor
risers, all of the same length and with the same neighbours. The shields
reach vss through a strap over columns 0 and 5 of every cell, so each phase
strap sees the same neighbour in every cell.

## 3 Phase network

Each resistor is two halves of l=18.9 side by side whose far heads are joined
by a short met1 link, so both ends face the cells. Cell k carries resistor k
(ph k to ph k+1) under its outp side and resistor k+4 under its outn side,
mirrored, so each complementary pair shares a centroid and every phase meets
the same wiring one cell along. The near heads rise 15.8 um in met4 to the
bus, with grounded met4 shields between the risers of two cells and between
the two resistors of a cell. A row in which all eight resistors share one
centroid was drawn first and set aside, because its links of unequal length
gave 0.7 deg of systematic step error (design notes of the ring core,
section 10).

The met2 riser of vbot passes between the second halves of resistors k and
k+4, under the grounded met4 shield at the cell centre. Every resistor has
one half next to such a riser, so the riser loads all phases alike.

## 4 Sleep switches

Each switch is drawn as two more fingers of its starve row, at the starve
device's finger width, on the left of the starve device. The row's six
diffusion columns are, from the left, the switch source, the switch drain,
the switch source shared with the starve drain, and the starve source,
drain and source. The ptop (nbot) node is therefore the three source and drain
columns of one diffusion and one short met1 track, and its junction
capacitance decouples the starved rail. The ptop (nbot) and vtop (vbot)
columns leave the row towards the logic and the starve sources towards the
rail.

The two switch gates are joined by their own poly bar beside the starve
gate bar and contacted once, over the switch drain column. The contact
drops in li across the vbp (vbn) track to a full-width enb (en) track next
to the rail. These tracks reach the en and enb ports of the gate-pad band
through met2 straps at the left edge of the core (x = -4.3 for en, below
the vdd strap, and x = -5.1 for enb, above the vss strap). vtop reaches the
p logic through the vtop track directly. vbot reaches the n logic through
a lower vbot track and the met2 riser at the cell centre (x = 12.2k + 6.1).

## 5 Dummies

A dummy closes each end of each of the four logic and starve rows, with
gate, source and drain on the row's rail. In the logic rows it is one
finger of the row's width at L=0.15, standing as far from the outer column
as the columns of two neighbouring cells stand apart (3.03 um). In the
starve rows the dummy before cell 0 is one finger at L=3, and the dummy
after cell 3 is two switch fingers followed by one finger at L=3, so every
starve row meets a starve finger on its left and a switch on its right
across the tap columns. A dummy resistor strip closes each end of the
resistor row at the pitch of the row, both heads on vss. The dummies are
dropped in LVS as shorted devices.

## 6 Taps

The starve rows are taller than the 15 um that a diffusion may lie from a
tap of the other type, so a tap column stands in each gap between the starve
rows of two cells and joins the tap under the rail. Its implant, psdm in the
n starve row and nsdm in the p starve row, is 0.75 um wide and encloses the
column by 0.125 um at both ends, filling the gap that the row's own implant
leaves around it. The n logic row lies
within 6 um of the tap under the vss rail, and the p logic row within
11 um of the tap columns of the p starve row.

## 7 Ports

Every port is a label with a pin shape on a track or rail that runs the
width of the core, so the buffer bank and the slimmer can connect at any x.
The label positions and the extent of each shape are given in the following
table.

| Port | Layer | Label x, y (um) | Shape y (um) | Shape x (um) |
|---|---|---|---|---|
| ph0 | met3 | -0.10, 2.24 | 2.07 to 2.41 | -0.3 to 49.1 |
| ph1 | met3 | -0.10, 3.74 | 3.57 to 3.91 | -0.3 to 49.1 |
| ph2 | met3 | -0.10, 5.24 | 5.07 to 5.41 | -0.3 to 49.1 |
| ph3 | met3 | -0.10, 6.74 | 6.57 to 6.91 | -0.3 to 49.1 |
| ph4 | met3 | -0.10, 8.24 | 8.07 to 8.41 | -0.3 to 49.1 |
| ph5 | met3 | -0.10, 9.74 | 9.57 to 9.91 | -0.3 to 49.1 |
| ph6 | met3 | -0.10, 11.24 | 11.07 to 11.41 | -0.3 to 49.1 |
| ph7 | met3 | -0.10, 12.74 | 12.57 to 12.91 | -0.3 to 49.1 |
| vbp | met1 | -5.30, 74.13 | 73.985 to 74.275 | -5.5 to 54.3 |
| vbn | met1 | -5.30, -53.235 | -53.38 to -53.09 | -5.5 to 54.3 |
| en | met1 | -5.30, 7.365 | 7.22 to 7.51 | -5.5 to 54.3 |
| enb | met1 | -5.30, 9.865 | 9.72 to 10.01 | -5.5 to 54.3 |
| injp | met1 | -5.30, 8.365 | 8.22 to 8.51 | -5.5 to 54.3 |
| injn | met1 | -5.30, 8.865 | 8.72 to 9.01 | -5.5 to 54.3 |
| vdd | met1 | -5.30, 75.365 | 74.965 to 75.765 | -5.5 to 54.3 |
| vss | met1 | -5.30, 0.40 | 0 to 0.80 | -5.5 to 54.3 |

The bounding box runs from (-5.5, -54.87) to (54.3, 76.065). The phase
tracks are shielded on both sides by grounded met3 tracks, which end with
them at x=-0.3 and x=49.1. The lower vss rail (-54.87 to -54.07) and the en
and enb tracks by the starve rows carry no label.

## 8 Extraction

The signoff run of this drawing on commit 358ee96 (2026-12-22,
`signoff run signoff/ring_core.toml`, SIGNOFF PASS) puts the wiring
capacitance in the following table on each net.

| Net | Wiring (fF) |
|---|---|
| ph0 to ph7 | 34.87 to 35.51 |
| vtop | 14.61 to 14.64 |
| vbot | 11.98 to 11.99 |
| ptop | 22.96 to 23.01 |
| nbot | 10.69 to 10.72 |

The phase nodes differ by 0.64 fF, with ph4 and ph5 highest. vbot
carries the met2 riser through the resistor row and vtop the track from
the switch drain to the logic, while ptop and nbot are each one diffusion
and one short track. Most of the wiring on ptop and nbot is the li of the
drain columns beside their gates. The ring bench of the same run reads the
step error of the extracted core alone at each corner, as given in the
following table.

| Corner | ibias after trim (uA) | f (MHz) | step_error_deg |
|---|---|---|---|
| tt | 22.22 | 403.1 | 0.277 |
| ss | 24.90 | 402.8 | 0.272 |
| ff | 18.98 | 402.8 | 0.159 |
