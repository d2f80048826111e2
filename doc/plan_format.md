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
boxes on every diffusion stripe and the device name texts), draws the row from the template, the
plan's shapes and pins, and the VDD and VSS pins and labels on the rails, merges each drawn layer
and writes the flat cell. When the plan has a `routing` object, crgen has chosen the diffusion
contacts and drawn their Metal1, so the script deletes the PCells' own Metal1 and every Cont on
Activ before it draws the plan's shapes. A plan that cannot be read, lacks a field, has an unknown
key or PCell, holds a Cont on Activ at none of the PCells' contact positions, or breaks one of the
limits above stops the script with exit status 2 and a message naming the entry. No GDS is written
then.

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
columns. The PCells contact every stripe, and in a routed plan the router chooses which of those
contacts are drawn (Routing). Two neighbours in a row either share a stripe, which must
carry one net, or are separated by a diffusion break. A break costs exactly one column, because
the Activ space Act.b plus the two ends (2 Cnt.c + Cnt.a) is 510 nm as well. So a row is a chain
of devices, device k + 1 starting at column c_k + ng_k when it shares with device k and at
c_k + ng_k + 1 after a break, and the first device starts at column 0.

With E the last column used in either row, the Activ of both rows fits in 510 (E + 1) nm, half an
Act.b being left at each cell side for the neighbour, so the width is
ceil(510 (E + 1) / 480) sites. In the placement stage's plan the device origins are x = 105 + 510 c.
The routing stage gives every column an x of its own (Solved columns).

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

The routing stage wires every net over a grid of the whole cell, on GatPoly, Cont and Metal1, and on
Metal2 with Via1 where Metal1 cannot finish. It also chooses the diffusion contacts of every stripe,
and records how in a `routing` object. A net is routed when it has two or more terminals (stripes in
different columns, gates in different columns) or is a port. VDD and VSS stripes are joined to their
rail up their own column.

| key | type | meaning |
|---|---|---|
| generator | string | "crgen" |
| layers | list | the layers that the wiring may use |
| tracks | list | y of the horizontal Metal1 tracks, bottom first |
| columns | list | the solved columns, left to right, below |
| attempts | integer | every attempt made, the fixed grid's included |
| rlimit | integer | what was left of the cell's budget after placement |
| rlimit_used | integer | the resource units that routing took, every attempt included |
| excluded_rlimit_used | integer | the part of rlimit_used spent on attempts whose placement was excluded |
| attempt_rlimit | integer | the limit of one attempt on Metal1 alone |
| metal2_attempt_rlimit | integer | the limit of one attempt with Metal2 |
| width_placements, metal2_placements | integer | placements tried at each width on Metal1 alone, and with Metal2 |
| islands_excluded | integer | routings refused during the search for a Metal1 island under M1.d |
| fixed_grid | boolean | true when the fixed half-column grid routed the cell (Search) |
| grid_length | integer | the objective's wire length of the routing, each edge at its least length |
| tried | list | every routing attempt (Search) |
| guard_refusals | integer | routed attempts that the shape guard refused |
| walls | integer | placements tried with Metal2 only, which Metal1 alone cannot route: a diffusion-only net has stripes either side of another that joins the rows, or closes in a stripe of a net that has one in the other row (design review F-29) |
| wire_length | integer | the sum over the plan's Metal1 shapes of their length less their width, in nm |
| metal2_segments | integer | the Metal2 lines: Metal2 rects of one direction and one cross extent that overlap are one line |
| shortest_on_grid | boolean | true when no routing with fewer Metal2 lines, or as few and shorter Metal1, exists on the grid |
| placement | integer | index of the routed placement in the placer's list, 0 being the optimum, or -1 when the fixed grid routed the cell |
| rows | object | the routed rows, in the form of `placement.rows` |
| terminals | list | one record for each diffusion stripe of the routed rows, below |

`placement.rows` keeps the placement optimum, which the plan check compares with CP-SAT, and
`routing.rows` the placement that was routed, which the devices follow. Diffusion sharing is checked
on both. `placement.routed_sites` is the width of the routed placement, and `width` equals it. Each
pin carries `access`, the list of its access points (below).

### Solved columns

The router chooses the x of every column of the cell. A device column is named by its half-column
index k, counted in the column model: the stripe of contact column c is k = 2c + 1, and the gate
between stripes c and c + 1 is k = 2c + 2. An index names one x in both rows, so stripes and gates
that face each other across the rows share their column. Other columns carry only wiring.

| key | type | meaning |
|---|---|---|
| x | integer | the column's centre, a multiple of 5 nm, with 0 < x < width |
| half | integer or null | the half-column index k of a device column, null for a wiring column |

The entries are ordered by x, and x increases strictly from one entry to the next. Every index that
a stripe or a gate of `routing.rows` uses, in either row, is listed exactly once, and no other index
is listed. Below, X(k) is the x of half-column k.

Each device is placed at x = X(g) - 405, with g the half-column of its first gate, because the
PCell's Activ begins 405 nm (255 nm to its first contact column and the 150 nm stripe end) left of
that gate. Its y is given by the placement (Column model). Stripe contacts are centred on X(k) of
their stripe and gates on X(k) of their gate.

The columns of each row must meet the rules below. A stripe is contacted when its record in
`routing.terminals` takes at least one contact. At a shared stripe k, kL = k - 1 is the gate of the
left device and kR = k + 1 the gate of the right one, and the fingers are compared by w / ng.

| where | rule | reason |
|---|---|---|
| gates of one device | X(k + 2) - X(k) = 510 | the PCell's gate pitch |
| inner stripe, or outer stripe of one device | exactly 255 from each gate of its device | the PCell's contact column |
| shared stripe | X(kR) - X(kL) <= 810 | the two PCells' Activs meet (2 x 405) |
| shared, contacted | both gates at least 255 from the stripe | Gat.a / 2 + Cnt.f + Cnt.a / 2 |
| shared, contacted, equal fingers | at least one gate exactly 255 from the stripe | contacts on a PCell's contact column |
| shared, contacted, unequal fingers | the wider finger's gate exactly 255 from the stripe | contacts on the wider PCell's contact column |
| shared, unequal fingers | X(kR) - X(kL) >= 540 | 405 + Gat.a / 2 + Gat.d |
| shared, not contacted, equal fingers | X(kR) - X(kL) >= 310 | Gat.a + Gat.b |
| break after stripe kA, before stripe kB | X(kB) - X(kA) >= 510 | 2 x 150 + Act.b |
| first stripe of the row | X(k) - 150 >= 105 (nMOS), 110 (pMOS) | Act.b / 2, and pSD.c less the template's pSD side |
| last stripe of the row | X(k) + 150 <= width - 105 (nMOS), width - 110 (pMOS) | as for the first stripe |

gen/draw_cell.py accepts a Cont on Activ only at a PCell's contact positions, so a contacted stripe
lies on a PCell's contact column. A stripe shared by fingers of different widths offers the wider
finger's positions (Terminals), which only the wider PCell's Activ holds. The narrower finger's gate
then ends with its end cap beside the wider Activ and must keep Gat.d from it. The plan check
recomputes every rule from the plan and the template's rules, and a plan that breaks one, or whose
column list misses, repeats, misorders or garbles an entry, fails. Given a drawing of the plan with
`--gds`, the plan check also compares the recorded columns with the GDS, in which every gate and the
contacts of every stripe must be centred on X(k) of their half-column.

### Terminals

| key | type | meaning |
|---|---|---|
| row | string | nmos or pmos |
| column | integer | the stripe's contact column |
| net | string | the stripe's net |
| positions | list of integers | y of the centres of the PCell's contact positions on the stripe, bottom first |
| contacts | list of integers | indices into `positions` of the contacts drawn |
| least | integer | the fewest contacts that the stripe must take |

The positions are those of the kit PCell's contactArray on the stripe's finger. A finger of width w
holds floor((w - 140 + 180) / 340) contacts. The two outer ones sit 70 nm (Cnt.c) inside the Activ,
the others are spread evenly between them and snapped to the 5 nm grid, and a finger with room for
one has it centred. A stripe shared by fingers of different widths offers the wider finger's
positions. The router takes one unbroken run of positions, and the stripe's Metal1 covers the whole
run. A stripe of a rail or of an output port (direction O in the CDL's `*.PININFO` line) takes at
least half of its positions, rounded up, and every other routed stripe at least one. A stripe of a
net with one terminal, such as the node between two devices in series, is not routed and takes none
(`least` 0). Each contact taken is a Cont shape of the plan, 160 nm square, which gen/draw_cell.py
draws in place of the PCells' own (Drawing).

### Routing grid

With the template of today the grid has six horizontal Metal1 tracks.

| y (nm) | track | placed by |
|---|---|---|
| 1120 | over the nMOS row | a line pitch (340 nm, M1.a + M1.b) below the nMOS gap track |
| 1460 | nMOS gap track | M1.b plus half a line above the nMOS contacts' Metal1, which ends 20 nm inside the Activ (Cnt.c less M1.c1) |
| 1680 | pin row | the pin grid row between the two gap tracks |
| 1940 | pMOS gap track | M1.b plus half a line below the pMOS contacts' Metal1 |
| 2280 | over the pMOS row | a line pitch above the pMOS gap track |
| 2620 | over the pMOS row | a line pitch above the last |

The two gap tracks carry the poly contacts (design review DR-15). The pin row lies 220 nm from each,
so a column holds either a node on the pin row or nodes on the gap tracks, which the spacing rule
below keeps. A poly contact stands on the pin row only over a straight gate (one net in both rows),
because over a column of facing gates of two nets its poly would come within Gat.b of the other
net's end cap (DR-20). Over each row the tracks go on at the line pitch as far as a track keeps M1.b
from the Metal1 of the contact nearest the rail on the row's widest finger, and M1.e plus half a line
from the rail (DR-22). crgen derives the tracks from the template, and it stops with exit status 2
and "the gap between the rows ... cannot hold two poly contact tracks" when the gap tracks are less
than a line pitch apart, their poly pads less than Gat.b apart, or a pad within Gat.d or its contact
within Cnt.e of the Activ.

Vertical Metal1 runs on every column: the device half-columns and the columns for wiring alone
(Solved columns), each at least 170 nm (half a line and half of M1.b) from the cell sides. A column
for wiring alone lies between every two used half-columns, left of the first and right of the last
(two there), and any of them may stand exactly on a pin grid column (DR-24). One that draws nothing
stands 5 nm right of its left neighbour, so that the solver does not try its every x.

Nodes are Metal1 squares of 160 nm at every track crossing, contact nodes of 160 by 260 nm (the
contact with M1.c1 beyond it along the column) at every contact position of a routed stripe, and
rail nodes on the rail under every VDD and VSS stripe. A rail draws on the grid only up its own
stripes, as far as their contacts. Edges run along each track between neighbouring columns and up
each column between consecutive nodes, and an edge is drawn only with its two end nodes of the same
net. Every Metal1 rect of the grid (a node, an edge, a poly contact's pad or a Via1 landing) is a
site that at most one net draws, and its sides follow its columns' x. Sites of one column that touch
carry one net. Two sites closer than M1.b are drawn together only where sites of their net fill the
space between them (one site, or the edges of one track between their columns), or else their columns
stand far enough apart: for sites in different columns the rule is a distance between the two
columns, which applies when both are drawn, and it is built for every pair of columns that the rule
can reach at their least spacing. Corners are measured straight across. Each net is one tree over its
Metal1 and Metal2 nodes, its stripes and its gates. An internal net keeps within three half-columns
of its terminals, a port within six, counting the columns for wiring between.

Each gate, or a pair of gates of one net facing each other across the rows, takes a poly contact on
one of the gap tracks (or the pin row, above), over its own column or jogged in poly to a column up
to four columns aside, and at most two. The contact's Metal1 pad is 260 by 160 nm, M1.c1 beyond the
contact along the line. Poly bars join gates of one net in neighbouring gate columns of a row, Gat.d
above the nMOS Activ or below the pMOS Activ. Poly keeps Gat.b from every other gate's poly and Gat.d
from the Activ, and half of Gat.b from the cell's sides, each as a distance between columns. Neither
a bar nor a second contact of the same gate leaves a notch under Gat.b. A pair of gates of one net
facing each other across the rows is always drawn joined by a straight poly line.

Metal2 lines are 290 nm wide, the Metal2 landing of the technology LEF's Via1_XY. They lie on the
stripe half-columns over every track but the pin row and run vertically between neighbouring tracks
and horizontally between neighbouring stripe half-columns. The rails take no Metal2. A Via1
(Via1_XY) joins a track node to the Metal2 node above it, and its Metal1 landing (290 by 210 nm) is a
site of the Metal1 grid. Metal2 keeps M2.b by the same rule as Metal1, Via1 cuts keep V1.b, and no
Metal2 node is drawn without a line of its net (M2.d). Plans record the Metal2 as straight runs.

Every signal port has at least two access points. An access point is a pin grid point inside the
cell that the net's Metal1 covers (a column standing exactly on the pin grid column, or a pin-row
edge passing over it), at which one of the technology LEF's single-cut Via1 (the template's `via1`)
fits with its Metal1 landing M1.b from the Metal1 of other nets and the rails, its cut V1.b from
every Via1 of the cell, and its Metal2 landing M2.b from the Metal2 of other nets. Each point and
each Via1 shape at it is a literal of its own in the model. The pin lists all the net's Metal1
shapes and is labelled at its first access point. A model that draws a Metal1 island under M1.d (a
net in two Metal1 pieces joined by Metal2 or poly) is refused and the search goes on.

### Search

z3 minimises first the Metal2 lines, each worth 1,000,000 nm of Metal1, then the wire length, in
which each drawn edge and pad counts at its least length: a horizontal edge at its columns' least
spacing, so that each step of the descent saves a whole edge (DR-27). The search runs as follows,
all within the cell's one rlimit.

1. The least width, with its first two placements on Metal1 alone. The simple cells route here.
2. The widest width (the optimum's plus `--wider`), `width_placements` placements on Metal1 alone
   and then `metal2_placements` with Metal2, until one routes.
3. One site narrower at a time while a placement still routes there, on Metal1 alone and then with
   Metal2, each attempt bounded below the best so far (fewer sites, or as many with fewer Metal2
   lines). A width where nothing routes ends the search (DR-26).
4. The narrowest routing found again, with the shortest wiring sought, within the larger of the two
   attempt limits. The plan records `shortest_on_grid` true when that descent was proved.

Steps 1 to 3 stop at the first routing of each attempt. Until a routing is found, they spend at most
half of the routing rlimit. Where they find nothing, the fixed half-column grid of the previous
router (every device column at 255 k + shift, vertical lines on the pin grid columns that no
half-column covers, no pin row) routes the cell with what is left, trying each width from the least
upward. The plan then carries `routing.fixed_grid` true, and its columns are the half-columns at
their fixed x (design review F-32). A placement in which a net joined only by diffusion has stripes
on both sides of another such net that joins the rows, or closes in a stripe of a net with a stripe
in the other row, is tried with Metal2 only and is counted in `walls` (design review F-29).

Every attempt is listed in `routing.tried`: its placement (an index into the placer's list, or -1
for the fixed grid's own), its width, whether Metal2 was offered, the rlimit it used, its Metal2
lines when it routed, and "routed" or crgen's reason. `routing.grid_length` is the objective's
length of the plan's routing.

The placer offers, after the optimum, further placements at each width, most gates of one net facing
each other first and within two breaks (plus two for each site wider) of the optimum. Their
enumeration has its own budget (`enumeration_rlimit`) inside the cell's rlimit, shared evenly among
the widths still to come, and ends with what it has found when that is spent. A cell whose attempts
all fail, or that spends its rlimit before any routing, stops crgen with exit status 2, and no plan
is written.

| option | default | meaning |
|---|---|---|
| --wider | 4 | sites beyond the optimum's width that are tried |
| --attempt-rlimit | 20000000 | the limit of one attempt on Metal1 alone |
| --metal2-attempt-rlimit | 60000000 | the limit of one attempt with Metal2 |
| --width-placements | 8 | placements a width on Metal1 alone |
| --metal2-placements | 2 | placements a width with Metal2 |
| --alternatives | 31 | further placements that the placer offers at each width |
| --enumeration-rlimit | 50000000 | the budget of the enumeration of further placements |
| --verbose | | prints each failed attempt (placement, width, rlimit used and reason) on standard error |
| --place-only | | writes the placement stage's plan alone |

Each routed attempt, and the plan again before it is written, passes the Boost.Polygon shape guard
on the merged shapes of the devices and the wiring (M1.a, M1.b, M1.e, Gat.a, Gat.b, Cnt.a, Cnt.b,
Cnt.c, Cnt.d, Cnt.e, Cnt.f, M1.c1, M1.d, M2.a, M2.b, M2.d, V1.a, V1.b, V1.c, V1.c1, M2.c, nets
touching, poly over Activ). A space filled by the layer itself, as in a step of one line, is
shielded, as in the kit's deck. An attempt that the guard refuses excludes its placement and is
counted.
