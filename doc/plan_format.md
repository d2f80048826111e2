# Layout plan format

A layout plan is the only interface between the placer and router (crgen) and the drawing script
(gen/draw_cell.py). It is a JSON object that lists the transistors of one cell as kit PCells, with
their places, and the wiring drawn around them. The row itself (rails, tap strips, NWell, pSD and
the prBoundary) is not in the plan, because gen/draw_cell.py draws it from template/sg13g2_row.json.

All lengths are integers in nanometres, on the 5 nm manufacturing grid, in the cell's own
coordinates: x = 0 on the left edge of the outline and y = 0 on the centre of the VSS rail.

## Top level

| key | type | meaning |
|---|---|---|
| format | string | "crimux-plan-1" |
| cell | string | cell name, also the GDS top cell |
| width | integer | outline width, a whole number of sites |
| source | string | optional: the CDL the plan was made from |
| notes | string | optional: free text |
| placement | object | optional: the placement stage's record, below |
| routing | object | optional: the routing stage's record, below |
| devices | list | PCell instances, below |
| shapes | list | drawn rectangles, below |
| pins | list | signal pins, below |

No other key is accepted, so a misspelt key stops the drawing.

## Devices

| key | type | meaning |
|---|---|---|
| name | string | the CDL device this instance draws (MN1) |
| part | string | optional: one of several instances that together draw one CDL device |
| pcell | string | nmos, pmos, ntap1 or ptap1 from the kit's SG13_dev library |
| model | string | sg13_lv_nmos for nmos, sg13_lv_pmos for pmos |
| w | integer | total gate width over all fingers |
| l | integer | gate length, at least 130 |
| ng | integer | number of fingers, at least 1 |
| x, y | integer | where the PCell's origin (the lower left corner of its Activ) is placed |
| orient | string | optional: R0 (default), R180, MX or MY |

A finger (w / ng) must be at least 150 nm wide and on the 10 nm grid, because the kit's PCell
draws a finger off that grid without contacts. A CDL device with several fingers is normally one
PCell with ng fingers. It can also be split into parts (several PCells with the same name and
distinct part names) when its fingers are placed apart, for example on either side of another
device. The parts are joined in parallel by the wiring, and LVS merges them.

## Shapes

| key | type | meaning |
|---|---|---|
| layer | string | Activ, GatPoly, Cont, Metal1, Via1 or Metal2 |
| net | string | optional: the net the shape belongs to, for reading and for the plan check |
| rect | [x0, y0, x1, y1] | with x0 < x1 and y0 < y1 |

## Pins

| key | type | meaning |
|---|---|---|
| name | string | port name from the CDL; VDD and VSS are the rails and are never listed |
| layer | string | Metal1 or Metal2 |
| rects | list of rect | the pin's metal, drawn on the drawing and the pin layer |
| label | [x, y] | the text label's point, on one of the rects; on the pin grid where possible |

## Drawing

gen/draw_cell.py runs in KLayout with the kit's technology:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
      klayout -zz -r gen/draw_cell.py -rd plan=PLAN -rd template=template/sg13g2_row.json -rd out=build/gds/CELL.gds

It places the PCells, flattens them, removes the annotation they carry (Metal1 and GatPoly pin
boxes on every diffusion stripe and the device name texts), removes the PCells' own Metal1 when the
plan has a `routing` object (crgen then draws every stripe's Metal1 itself), draws the row from the template, the
plan's shapes and pins, and the VDD and VSS pins and labels on the rails, merges each drawn layer
and writes the flat cell. A plan that cannot be read, lacks a field, has an unknown key or PCell,
or breaks one of the limits above stops the script with exit status 2 and a message naming the
entry. No GDS is written then.

## Placement

crgen writes the plan of a cell in two stages. The placement stage fixes the devices and records
how the optimum was found in a `placement` object. Until the routing stage fills in the wiring,
`shapes` and `pins` are empty lists, `width` is the placement optimum, and `placement.routed_sites`
is null. gen/draw_cell.py accepts the key and does not read it.

| key | type | meaning |
|---|---|---|
| generator | string | "crgen" |
| solver | string | "z3" and the library's version |
| seed | integer | z3's random_seed |
| rlimit | integer | the resource budget for the whole cell |
| rlimit_used | integer | the resource units that the proofs took |
| enumeration_rlimit | integer | the budget of the enumeration of further placements, within rlimit; 0 where crgen only places |
| enumeration_rlimit_used | integer | what the enumeration's checks used, up to the end of the last |
| enumeration_ended | boolean | true when that budget ran out before the enumeration had every placement it sought |
| placements_found | integer | the optimum and the further placements, offered to the router |
| lower_bound_sites | integer | width of the densest row with no break |
| sites | integer | the least width in sites, proved |
| breaks | integer | the fewest diffusion breaks at that width, proved |
| columns | integer | contact columns used by the widest row |
| greedy_sites, greedy_breaks | integer | the netlist-order chain's width and breaks |
| routed_sites | integer or null | the width after routing (step 3) |
| rows | object | `nmos` and `pmos`, each a list of the row's devices from left to right |

Each row entry is an object with `device` (the CDL name), `ng` (fingers after folding), `column`
(the contact column of its left diffusion) and `stripes`, the nets of its ng + 1 diffusion
stripes from left to right. A device's stripes alternate between its two source and drain nets.

### Column model

The kit's nmos and pmos PCells put a contact column on each diffusion stripe, 510 nm apart
(Gat.a + 2 Cnt.f + Cnt.a), with the Activ 150 nm (Cnt.c + Cnt.a / 2) beyond the outer contact
columns. Every stripe is contacted. Two neighbours in a row either share a stripe, which must
carry one net, or are separated by a diffusion break. A break costs exactly one column, because
the Activ space Act.b plus the two ends (2 Cnt.c + Cnt.a) is 510 nm as well. So a row is a chain
of devices, device k + 1 starting at column c_k + ng_k when it shares with device k and at
c_k + ng_k + 1 after a break, and the first device starts at column 0.

With E the last column used in either row, the Activ of both rows fits in 510 (E + 1) nm, half an
Act.b being left at each cell side for the neighbour, so the width is
ceil(510 (E + 1) / 480) sites. Device origins are x = 105 + 510 c, moved right by the routing's
shift in a routed plan.

The rows are set by the widest fingers and the kit's implant rules. nMOS devices sit with the top of
their Activ at y = 1220: a 740 nm finger then starts 300 nm (pSD.j) above the tap's pSD band, which
ends at 180, and its stripe Metal1 keeps M1.b from the VSS rail. pMOS devices sit with the bottom of
their Activ at y = 2180, so that a 1120 nm finger ends 300 nm (pSD.i) inside the row's pSD band,
which ends at 3600. crgen derives both from the template. The rows are 960 nm apart, enough for a
poly contact on each of two facing gates of different nets, one above the other.

A device wider than its row takes more fingers (folding): nMOS fingers are at most 740 nm and
pMOS fingers at most 1120 nm, the widest single fingers of sg13g2_mux2_1. ng is raised from the
CDL's value to the least count whose finger is within the limit and on the 10 nm grid.

The objective is lexicographic: the width in sites first, then the total number of breaks. The
mirror image of a placement (every row reversed) is excluded by requiring, in the row with more
devices (nMOS on a tie), that the first device's CDL index be lower than the last one's.

The greedy baseline takes each row's devices in CDL order. The first starts with its source
stripe. Each next device shares with the one before it when its source or its drain (tried in
that order) is the net of the last stripe so far, and is otherwise placed after a break, starting
with its source.

## Routing

The routing stage wires every net on GatPoly, Cont and Metal1 between the rows, and on Metal2 with
Via1 where Metal1 cannot finish, and records how in a `routing` object. A net is routed when it has
two or more terminals (stripes in different columns, gates in different columns) or is a port. VDD
and VSS stripes run straight to their rail.

| key | type | meaning |
|---|---|---|
| generator | string | "crgen" |
| layers | list | the layers that the wiring may use |
| tracks | list | y of the three Metal1 tracks: nMOS contacts, middle, pMOS contacts |
| shift | integer | how far right of the column model's origin the devices were moved, a multiple of 30 nm |
| attempts | integer | attempts made before one routed, this one included |
| rlimit | integer | what was left of the cell's budget after placement |
| rlimit_used | integer | the resource units that routing took, every attempt included |
| excluded_rlimit_used | integer | the part of rlimit_used spent on attempts whose placement was excluded |
| attempt_rlimit | integer | the limit of one attempt |
| metal1_placements, metal2_placements | integer | placements tried at each width on Metal1 alone, and with Metal2 |
| islands_excluded | integer | routings refused during the search for a Metal1 island under M1.d |
| guard_refusals | integer | routed attempts that the shape guard refused |
| wire_length | integer | the sum over the plan's Metal1 shapes of their length less their width, in nm |
| metal2_segments | integer | the Metal2 lines: Metal2 rects of one direction and one cross extent that overlap are one line |
| shortest_on_grid | boolean | true when no routing with fewer Metal2 lines, or as few and shorter Metal1, exists on the grid |
| placement | integer | index of the routed placement among those crgen tried, 0 being the optimum |
| rows | object | the routed rows, in the form of `placement.rows` |

`placement.rows` keeps the placement optimum, which the plan check compares with CP-SAT, and
`routing.rows` the placement that was routed, which the devices follow. Diffusion sharing is
checked on both. `placement.routed_sites` is the width of the routed placement, and `width` equals
it. Each pin carries `access`, the list of its access points (below).

### Routing grid

Nodes lie on the half-column grid, x = 255 k + shift, at three track heights. The nMOS track is
M1.b plus half a line above the nMOS stripes' Metal1, which ends 20 nm inside the Activ (Cnt.c less
M1.c1), and the pMOS track likewise below the pMOS stripes, so a line along a track passes over
any stripe. The middle track lies on the pin grid row between them. Metal1 lines are 160 nm wide.
Two nodes closer than M1.b must carry one net and be joined by their edge, diagonal neighbours
through a corner node, so every shape on the grid is legal by construction. Each net is one tree
over its Metal1 and Metal2 nodes, its stripes and its gates. An internal net keeps within three
half-columns of its terminals, a port within six.

Each gate, or an nMOS and a pMOS gate of one net in one column, takes a poly contact on a track,
over its own column or jogged in poly up to two half-columns aside, and may take a second one on
another track. Poly bars join gates of one net in neighbouring gate columns of a row, Gat.d above
the nMOS Activ or below the pMOS Activ. Poly keeps Gat.b from every other gate's poly and Gat.d
from the Activ, and half of Gat.b from the cell's sides; a bar leaves no notch under Gat.b beside
its own gates' contacts. A contact's Metal1 pad is 260 by 160 nm, M1.c1 beyond the contact across
the line.

A stripe reaches its row's track through a Metal1 stub, or Metal2 through a Via1 (the technology
LEF's Via1_YY, Metal1 landing 210 by 290 nm) on its own Metal1 at y 960 (nMOS) or 2440 (pMOS), M2.b
plus two landings from the next track. Metal2 runs on the stripe columns only (510 nm apart, so
lines on neighbouring columns keep M2.b) at five levels: over the nMOS stripes, the three tracks and
over the pMOS stripes. Lines run vertically, and horizontally over a row for the nets with a stripe
in that row, 200 nm wide and 145 nm past their last node (the Via1's Metal2 endcap). A Via1 on a
track (Via1_XY, Metal1 landing 290 by 210 nm) joins a Metal1 node to the Metal2 line above it; its
landing keeps the diagonal nodes, the stubs beside it and the contacts on the next tracks clear, and
on the nMOS or pMOS track only a stripe of its own net, with its stub, may lie under it. Pieces of
two nets keep M2.b; pieces of one net closer than M2.b must be joined by a third that covers the gap.
A Metal2 line meets M2.d by its length (430 nm between its end nodes), and Via1 cuts keep V1.b.

Every signal port has at least two access points: pin grid points inside the cell that its Metal1
covers and at which one of the technology LEF's single-cut Via1 (the template's `via1`) fits, its
Metal1 landing M1.b from the Metal1 of other nets and the rails, its cut V1.b from every Via1 of the
cell, and its Metal2 landing M2.b from the Metal2 of other nets. The pin lists all the net's Metal1
shapes and is labelled at its first access point. A port whose one terminal is a stripe may take its
pin on the stripe's own Metal1. A port's stripe may also reach on past its Activ to the pin grid row
short of its track (y 1260 above the nMOS row, 2100 below the pMOS row), ending 80 nm past that row
and keeping M1.b from every other net's Metal1, so that a stripe that covers one grid row in its
Activ gains a second access point without taking the track (a `reach`). A pair of gates of one net
facing each other across the rows is always drawn joined by a straight poly line, whether it takes a
contact or is reached through a poly bar. A net with no stripe carries at least 403 nm of line, and a model
that draws a Metal1 island under M1.d (a net in two Metal1 pieces joined by Metal2 or poly) is
refused and the search goes on.

z3 chooses the shift with the wiring and minimises first the Metal2 lines, then the line length
between nodes. An attempt has its own limit (`attempt_rlimit`, 20,000,000 by default): a search that
finds no routing within it excludes the placement, and an improvement that is undecided within it
ends with the best routing found (`shortest_on_grid` false). Widths are tried from the optimum's up
to four sites wider. At each width the placements of that width (whose breaks leave room between the
devices) are taken in turn with narrower ones widened: 32 of them on Metal1 alone, then 4 with
Metal2. The placer offers, after the optimum, further placements at each width, most gates of one net
facing each other first and within two breaks (plus two for each site wider) of the optimum; their
enumeration has its own budget (`enumeration_rlimit`, 50,000,000 by default) inside the cell's
rlimit, shared evenly among the widths still to come, and ends with what it has found when that is
spent; the count of gates facing their own net starts from the most that can (a matching). Besides the placer's placements, the optimum spread by one or two empty columns wherever no
device spans the gap is tried. All of it runs within the one rlimit of the cell; a cell that spends
it, or whose attempts all fail, stops crgen with exit status 2, and no plan is written.
`--place-only` writes the placement stage's plan alone. Each routed attempt, and the plan again
before it is written, passes the Boost.Polygon shape guard on the merged shapes of the devices and
the wiring (M1.a, M1.b, Gat.a, Gat.b, Cnt.a, Cnt.b, Cnt.d, Cnt.e, M1.c1, M1.d, M2.a, M2.b, M2.d,
V1.a, V1.b, V1.c, V1.c1, M2.c, nets touching, poly over Activ); a space filled by the layer itself,
as in a step of one line, is shielded, as in the kit's deck. An attempt that the guard refuses
excludes its placement and is counted.
