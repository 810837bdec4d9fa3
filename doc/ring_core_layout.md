# Ring core layout

![ring_core layout](ring_core_layout.png)

The ring core (four delay cells and phase_net) is drawn by
layout/ring_core.py with klayout.db and built by `make gds` into
build/gds/ring_core.gds. The picture above is made from that GDS by
`make layout-plot` (tools/plot_layout.py). The core measures 59.8 um by
166.3 um (9,946.2 um2 as signoff reports it) and is signed off by
signoff/ring_core.toml: zero errors in the kit's KLayout deck and in Magic's
full rules, an LVS match against ip/ring_core.sp and its children, and a
capacitance-only extraction that every bench of the macro simulates.

## 1 Floor plan

The four cells stand side by side in ring order at a pitch of 12.2 um, cell 0
at the left with its left edge at x=0. Each cell is a vertical slice of rows,
the same in every cell, with the logic mirrored about the cell's centre line
(outp on the left, outn on the right). Coordinates are those of the GDS, in
um. The rows are listed below from the bottom up.

| Row | y (um) | Content |
|---|---|---|
| Lower vss rail | -66.18 to -65.38 | ptap under the rail, joined to the vss rail by the edge straps |
| vbn | -65.18 to -64.89 | met1 track, full width |
| n starve | -64.25 to -25.25 | xmns, gate bar below the row |
| Lower nbot track | -25.05 to -24.76 | starve drains, met2 riser at the cell centre |
| Resistor row | -23.96 to -0.50 | phase_net, dummy strip at each end |
| vss rail | 0 to 0.80 | ptap under the rail |
| Tracks | 1.00 to 3.29 | nbot, vbot, outp, outn and vss in met1 |
| n logic | 3.54 to 6.54 | six columns, xmnsl at the cell's left edge |
| Gate pads | 6.54 to 10.85 | n and p gate pads, tracks en, lo, injp, injn, hi and enb |
| p logic | 10.85 to 16.85 | six columns, xmpsl at the cell's left edge |
| Tracks | 17.10 to 19.67 | vdd, outn, outp, vtop and ptop in met1 |
| p starve | 19.87 to 97.87 | xmps, gate bar above the row |
| vbp | 98.56 to 98.85 | met1 track, full width |
| vdd rail | 99.05 to 99.85 | ntap under the rail, nwell to 100.15 |

The n starve row lies under the resistor row, so the phase risers cross only
the vss rail and the lower tracks on their way to the bus. nbot is the one
net that crosses the resistor row.

Every device of the schematic is drawn with the same total width, in the
fingers given in the following table.

| Devices | Fingers | Finger W (um) | L (um) |
|---|---|---|---|
| xmps | 3 | 78 | 3 |
| xmns | 3 | 39 | 3 |
| xmpsl | 4 | 6 | 0.15 |
| xmnsl | 4 | 3 | 0.15 |
| xmp1, xmp2, xmp5, xmp6 | 2, shared drain | 6 | 0.15 |
| xmn1, xmn2, xmn5, xmn6 | 2, shared drain | 3 | 0.15 |
| xmp3, xmp4, xmn3, xmn4 | 1 | 0.42 | 0.3 |

The total widths of xmps and xmns are the constants STARVE_P_W and
STARVE_N_W of the script. A change of either moves only the rows below the
resistor row or above the p tracks, so the phase wiring is not affected.
Totals of 0.75, 0.77, 0.8, 0.83 and 0.9 times the present ones were built
with a matching schematic and pass DRC and LVS.

The pitches within a cell are given in the following table.

| Item | Pitch or position |
|---|---|
| Cell | 12.2 um |
| Logic columns 0 to 5 | 1.6 um, column 0 at 2.1 um from the cell's left edge |
| Sleep switches | centred on the cell's left edge, 2.05 um wide |
| Starve devices | 10.16 um wide, centred in the cell, 2.04 um gap for the tap column |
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

The met2 riser of nbot passes between the second halves of resistors k and
k+4, under the grounded met4 shield at the cell centre. Every resistor has
one half next to such a riser, so the riser loads all phases alike.

## 4 Sleep switches

The switch pair of each cell is placed on the cell's left edge, xmnsl in the
n logic row and xmpsl in the p logic row. Their drains (vbot and vtop) take
the two inner columns and their sources (nbot and ptop) the three outer
ones. The gates meet the en and enb tracks of the gate-pad band, which run
the whole width of the core. nbot reaches the starve drains through the met2
riser at the cell centre (x = 12.2k + 6.1), and ptop reaches them directly,
the first drain of xmps being joined to the outer source column of xmpsl in
li over the ptop track.

## 5 Dummies

A dummy device closes each end of each of the four logic and starve rows,
one finger of the row's width and length with gate, source and drain on the
row's rail. In the logic rows a dummy switch pair of the same size stands
after cell 3, so column 5 of cell 3 has the same neighbour as column 5 of
the other cells, and the one-finger dummies stand 0.49 um beyond the first
switch and the dummy switch. The starve dummies stand one tap gap beyond the
outer cells. A dummy resistor strip closes each end of the resistor row at
the pitch of the row, both heads on vss. The dummies are dropped in LVS as
shorted devices.

## 6 Taps

The starve rows are taller than the 15 um that a diffusion may lie from a
tap of the other type, so a tap column stands in each gap between the starve
devices of two cells and joins the tap under the rail. The n logic row and
xmnsl lie within 6 um of the tap under the vss rail, and the p logic row
and xmpsl within 11 um of the tap columns of the p starve row.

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
| vbp | met1 | -5.30, 98.70 | 98.555 to 98.845 | -5.5 to 54.3 |
| vbn | met1 | -5.30, -65.035 | -65.18 to -64.89 | -5.5 to 54.3 |
| en | met1 | -5.30, 7.365 | 7.22 to 7.51 | -5.5 to 54.3 |
| enb | met1 | -5.30, 9.865 | 9.72 to 10.01 | -5.5 to 54.3 |
| injp | met1 | -5.30, 8.365 | 8.22 to 8.51 | -5.5 to 54.3 |
| injn | met1 | -5.30, 8.865 | 8.72 to 9.01 | -5.5 to 54.3 |
| vdd | met1 | -5.30, 99.445 | 99.045 to 99.845 | -5.5 to 54.3 |
| vss | met1 | -5.30, 0.40 | 0 to 0.80 | -5.5 to 54.3 |

The bounding box runs from (-5.5, -66.18) to (54.3, 100.145). The phase
tracks are shielded on both sides by grounded met3 tracks, which end with
them at x=-0.3 and x=49.1. The lower vss rail (-66.18 to -65.38) carries no
label.

## 8 Extraction

The signoff run of this drawing (`signoff run signoff/ring_core.toml`) puts
the wiring capacitance in the following table on each net.

| Net | Wiring (fF) |
|---|---|
| ph0 to ph7 | 34.96 to 35.53 |
| vtop | 9.18 to 9.22 |
| vbot | 7.01 to 7.06 |
| ptop | 23.77 to 23.79 |
| nbot | 14.80 to 14.87 |

The phase nodes carry 1.8 fF less than in the drawing with the starve
devices at L=1.5, because the risers are 10.4 um shorter, and they differ
by 0.57 fF, with ph4 and ph5 highest. Most of the wiring on ptop and nbot is
the li of the starve drain columns beside their gates. The ring bench reads
the step error of the extracted core alone at each corner, as given in the
following table.

| Corner | ibias after trim (uA) | f (MHz) | step_error_deg |
|---|---|---|---|
| tt | 20.38 | 403.8 | 0.257 |
| ss | 22.06 | 398.9 | 0.163 |
| ff | 17.61 | 405.3 | 0.191 |
