# Row template

template/sg13g2_row.json holds the row that every crimux cell is drawn in. It is written by
template/extract_template.py from the kit's sg13g2_stdcell GDS and LEF, the technology LEF and the
DRC deck's rule values, and is never edited: rerun `make template` or `build/venv/bin/python template/extract_template.py` (it reads
$PDK_ROOT, or `--pdk-root DIR`). All lengths are integers in nanometres (the GDS database unit),
with y = 0 on the centre of the VSS rail.

| key | contents |
|---|---|
| generated_by, note | the generator and a warning not to edit the file |
| kit, unit | "ihp-sg13g2", "nm" |
| sources | the kit files that supplied a figure, value or rule text, relative to $PDK_ROOT |
| cells_read | the kit cells compared: sg13g2_inv_1, sg13g2_mux2_1, sg13g2_einvn_2 |
| layers | name to [layer, datatype]: Activ, GatPoly, Cont, Metal1, Metal1.pin, Metal1.text, Via1, Metal2, Metal2.pin, Metal2.text, NWell, pSD, prBoundary |
| site | name, width, height (the LEF SITE of the cells) |
| rails | layer, width, VSS_y, VDD_y (rails are centred on these lines and run the full cell width) |
| taps | height (Activ strip, centred on each rail), cont_size, cont_pitch, cont_offset (x of the first contact's left edge) |
| nwell | y0, y1, side (extension beyond each cell side) |
| psd | side (extension beyond each cell side), bands (list of [y0, y1], bottom first) |
| boundary | layer (a rectangle equal to the LEF SIZE) |
| pin_grid | x_pitch, x_offset (Metal2 of the technology LEF), y_pitch, y_offset (Metal1), row_tracks (height / y_pitch) |
| rules | rule name (as in the kit's design-rule manual, e.g. "M1.b") to {value, text}; value in nm, or nm2 for an area rule. The wide-line spacing rules M1.e and M2.e also hold width and run (nm), the line width and parallel run that the value applies beyond |

## How the figures are found

Every row figure is measured in each of the three cells and the cells must agree to the nanometre;
any difference, a missing cell, file or shape, or an input that does not parse stops the extractor
with a non-zero status and no file written. The same happens when the row height is not a whole
number of Metal1 pitches.

Rule values come from rule_decks/sg13g2_tech_default.json. Metal2 rules without an M2_* key take
the deck's shared Metal2 to Metal5 value (Mn_*), as rule_decks/beol/5_17_metaln.drc does. A listed
rule with no value there is left out with a note on stderr (M2.c1 today). Texts come from
docs/main_rules.md, then docs/extra_rules.md, then the decks' output messages; a rule described
nowhere says so in its text.

Maps keyed by data (layers, rules) are sorted by key; the records keep the order above.
