# Ring core layout

![ring_core layout](ring_core_layout.png)

The ring core (four delay cells and phase_net) is drawn by
layout/ring_core.py with klayout.db and built by `make gds` into
build/gds/ring_core.gds. The picture above is made from that GDS by
`make layout-plot` (tools/plot_layout.py). The core measures 59.8 um by
74.5 um (4,454 um2 as signoff reports it) and is signed off by
signoff/ring_core.toml: zero errors in the kit's KLayout deck and in Magic's
full rules, an LVS match against ip/ring_core.sp and its children, and a
capacitance-only extraction that every bench of the macro simulates.

## 1 Floor plan

The four cells stand side by side in ring order, cell 0 at the left, each
12.2 um wide. Each cell is a vertical slice of rows, the same in every cell
and mirrored about the cell's centre line, outp on the left and outn on the
right.

| Row (bottom to top) | Content |
|---|---|
| Resistor row | phase_net, below the vss rail |
| vss rail, vbn | ptap under the rail, vbn track in met1 |
| n starve | 6 fingers of W=9.75 L=1.5 (W=58.5) |
| Tracks | vbot, outp, outn and vss in met1 |
| n logic | six columns: injection dummy, main, latch, latch, main, injection |
| Gate pads | n and p gates of a column meet on one met2 strap, tie tracks lo, injp, injn, hi |
| p logic | the same six columns, W=12 main and injection devices |
| Tracks | vdd, outn, outp and vtop in met1 |
| p starve | 6 fingers of W=19.5 L=1.5 (W=117) |
| vbp, vdd rail | ntap under the rail |

Every device of the schematic is drawn with the same total width; the main,
injection and dummy devices as two fingers with a shared drain, the latch
devices as one finger, the starve devices as six.

## 2 Phase wiring

Each cell carries four met2 straps (columns 1 to 4: inp, outp, outn and
inn), and the eight phases run as met3 tracks over the gate-pad band, the
whole width of the core, with a grounded shield track between every two
phases and at both edges. Every strap crosses the whole bus and drops a via
on its own track, so the twist from cell 3 back to cell 0 is simply the
track of ph3 or ph7 reaching cell 0. Each phase therefore has one output
strap, one input strap, one track and two resistor risers, all of the same
length and with the same neighbours. The shields reach vss through a strap
over columns 0 and 5 of every cell, so each phase strap sees the same
neighbour in every cell.

## 3 Phase network

Each resistor is two halves of l=18.9 side by side whose far heads are joined
by a short met1 link, so both ends face the cells. Cell k carries resistor k
(ph k to ph k+1) under its outp side and resistor k+4 under its outn side,
mirrored, so each complementary pair shares a centroid and every phase meets
the same wiring one cell along. The near heads rise in met4 to the bus, with
grounded met4 shields between the risers of two cells and between the two
resistors of a cell. A row in which all eight resistors share one centroid
was drawn first and set aside, because its links of unequal length gave
0.7 deg of systematic step error (design notes of the ring core, section 10).

## 4 Dummies

A dummy device closes each end of each of the four transistor rows, one
finger of the row's width and length with gate, source and drain on the
row's rail, at the same spacing as the neighbouring cell's device, so the
outer devices of cells 0 and 3 see the same poly and diffusion around them
as the inner ones. A dummy resistor strip closes each end of the resistor
row at the pitch of the row, both heads on vss. The dummies are dropped in
LVS as shorted devices.

## 5 Taps

The starve rows are taller than the 15 um that a diffusion may lie from a
tap of the other type, so a tap column stands in each gap between the starve
devices of two cells and joins the tap under the rail. The logic rows reach
these columns within 6 um.

## 6 Extraction

The extraction of 2026-12-21 (`signoff run signoff/ring_core.toml`) puts
36.7 to 37.3 fF of wiring on each phase node, 13.4 fF on each vtop and
8.1 fF on each vbot. With the Miller weight of each coupling between phases,
the effective load differs by 0.6 fF from phase to phase. The ring bench
reads the step error of the extracted core alone at each corner; the
results table of the README gives the figures.
