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
and writes the flat cell. A plan that cannot be read, lacks a field, has an unknown key or PCell,
or breaks one of the limits above stops the script with exit status 2 and a message naming the
entry. No GDS is written then.
