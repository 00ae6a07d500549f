# Drawing study for X

The RF pair's drains, the quad's sources and the bleed cascodes' drains meet at the mixer's X nodes, and every femtofarad there shunts the RF current at 2.5 GHz. The three rows are drawn as the pair, quad and bleed cells (see the README's Cells section). This study extracts several drawings of each row at the sizes table's sizes and chooses the drawing of each row for the least capacitance on X, with XP and XN equal.

## Drawings

| Row | Drawing | What changes |
|---|---|---|
| pair | plain | the library's plain row of one device, one island of 56 fingers, metal 1 over every strip, a source bus below and a drain bus above |
| pair | m1 | the pair cell's two crossed rows of islands with dummy ends, metal 1 over every strip |
| pair | li_drains (chosen) | as m1, with the drain strips on local interconnect across the diffusion and metal 1 only from the diffusion's edge |
| pair | li_sources | as m1, with the source strips on local interconnect only |
| pair | wide | as m1, with 0.155 um from contact to gate instead of the rule's 0.055 um |
| pair | wide_li_drains | as li_drains, with 0.155 um from contact to gate |
| quad | plain | the library's plain row of one device of 4 fingers, X on the source bus |
| quad | m1 (chosen) | the quad cell's two crossed rows on shared IF drains, metal 1 over every strip |
| quad | li_sources | as m1, with the X source strips on local interconnect only |
| bleed | plain | the library's plain row of one cascode of 40 fingers, in an n-well |
| bleed | m1 | the bleed cell's main rows and crossed cascode rows, metal 1 over every strip |
| bleed | li_drains (chosen) | as m1, with the cascode drain strips on local interconnect only |

A plain row draws one device only, so its figures on X are those of the devices on one X node (two for the quad) and its area is that of the one row, without ring or channels.

## Method

`python -m fesmixcells.sizing.drawing FOLDER` draws every drawing, writes its GDS with Magic, and extracts it in c mode with coupling capacitances and without wire resistance (fesmixcells.magic.extract, ext2spice with no merge and no threshold). The capacitance on XP is split by the net at its other end.

| Column | Nets at the other end |
|---|---|
| to other terminal | the other diffusion of the devices on XP (SP for the pair, IFP and IFN for the quad, CP for the bleed cascode) |
| to gate | the gate of those devices (GP, LOP and LON, VBC) |
| to body | the substrate, the ring, the n-well (VSS, VDD, VSUBS) |
| to other X | XN |
| rest | every other net (GN, SN, the bleed's main rows) |

The per-um figures are over the width of the devices on one X node (140 um for the pair, 32 um for the quad's two devices, 40 um for the bleed cascode). The extraction's capacitances are wiring only. The junction capacitance of the X diffusion is the transistor model's, from the drain areas and perimeters that Magic writes on each device, and the second table gives that area and perimeter. The gate's intrinsic and overlap capacitances are also the model's and are not in the tables.

The source resistance is the series resistance of the strips of one source node, from the Magic extraction style's values (185 ohm a diffusion contact cut on n-diffusion and 585 ohm on p-diffusion, 9.3 ohm an mcon cut, 12.8 ohm a square of local interconnect and 0.125 ohm of metal 1). The current enters a strip along its width and leaves at one end, so a strip's conductor counts a third of its end-to-end resistance. Each strip's resistance is weighted by the square of its share of the fingers' current. The node is the pair's SP, the quad's XP over both of its devices and the bleed cascode's CP. The tracks and straps beyond the strips are not included.

The gate resistance is the real part, at 2.5 GHz, of the input impedance of the fingers of one device in parallel (the pair's GP, the quad's LOP on M1, the bleed's VBC on the XP cascode). Each finger is a poly line of 48.2 ohm a square, contacted at one end and open at the other, taken as a distributed RC line with 1.3 fF/um of gate capacitance (the pair's C_gate at tt in the mixer sizing, 182 fF over 140 um). The poly from the diffusion to the bar and the bar's poly contacts (152 ohm a cut, shared by the fingers of one run) are in series with it. A plain row's gate bar runs the whole row to one end under local interconnect, and its distributed resistance is added. At these sizes the line's real part at 2.5 GHz is within 0.1% of its low-frequency value, one third of the finger's resistance.

The area is the bounding box of the cell in its GDS.

## Results

The tables come from `python -m fesmixcells.sizing.drawing build/drawing` at commit 7ad5529, Magic 8.3.629 with the sky130A kit.

| Row | Drawing | To other terminal (aF/um) | To gate (aF/um) | To body (aF/um) | To other X (fF) | Rest (fF) | On X (fF) | On X (aF/um) | XN - XP (fF) |
|---|---|---|---|---|---|---|---|---|---|
| pair | plain | 176 | 19 | 12 | 0.00 | 0.00 | 29.01 | 207 | - |
| pair | m1 | 171 | 27 | 9 | 1.10 | 0.53 | 30.56 | 218 | +0.01 |
| pair | li_drains | 93 | 20 | 9 | 1.10 | 0.53 | 18.77 | 134 | +0.01 |
| pair | li_sources | 94 | 29 | 10 | 1.18 | 0.54 | 20.31 | 145 | -0.01 |
| pair | wide | 128 | 28 | 12 | 1.45 | 0.66 | 25.52 | 182 | -0.03 |
| pair | wide_li_drains | 73 | 21 | 13 | 1.45 | 0.67 | 17.10 | 122 | -0.03 |
| quad | plain | 171 | 27 | 57 | 0.00 | 0.00 | 8.17 | 255 | - |
| quad | m1 | 170 | 24 | 3 | 0.09 | 0.00 | 6.38 | 199 | +0.00 |
| quad | li_sources | 88 | 18 | 3 | 0.09 | 0.00 | 3.59 | 112 | +0.00 |
| bleed | plain | 189 | 28 | 35 | 0.00 | 0.00 | 10.05 | 251 | - |
| bleed | m1 | 176 | 52 | 31 | 0.86 | 0.17 | 11.41 | 285 | -0.03 |
| bleed | li_drains | 113 | 44 | 30 | 0.86 | 0.17 | 8.50 | 213 | -0.03 |

| Row | Drawing | X diffusion (um2) | X perimeter (um) | Source R (ohm) | Gate R (ohm) | Area (um2) |
|---|---|---|---|---|---|---|
| pair | plain | 19.60 | 155.7 | 0.99 | 428.81 | 113.4 |
| pair | m1 | 19.60 | 155.7 | 0.97 | 7.88 | 483.0 |
| pair | li_drains | 19.60 | 155.7 | 0.97 | 7.88 | 483.0 |
| pair | li_sources | 19.60 | 155.7 | 3.39 | 7.88 | 483.0 |
| pair | wide | 33.60 | 166.9 | 0.97 | 7.16 | 669.3 |
| pair | wide_li_drains | 33.60 | 166.9 | 0.97 | 7.16 | 669.3 |
| quad | plain | 6.80 | 51.4 | 3.45 | 194.62 | 16.0 |
| quad | m1 | 4.48 | 34.2 | 4.60 | 157.15 | 109.3 |
| quad | li_sources | 4.48 | 34.2 | 31.63 | 157.15 | 109.3 |
| bleed | plain | 5.60 | 51.2 | 9.74 | 306.87 | 76.7 |
| bleed | m1 | 5.60 | 51.2 | 9.49 | 7.33 | 1450.6 |
| bleed | li_drains | 5.60 | 51.2 | 9.49 | 7.33 | 1450.6 |

| Rows | On XP (fF) | On XN (fF) |
|---|---|---|
| chosen (pair li_drains, quad m1, bleed li_drains) | 33.66 | 33.64 |
| plain (pair, quad, bleed) | 47.23 | 47.23 |

## Choice

The pair takes li_drains. Metal 1 over both terminals puts about 170 aF/um between drain and source, most of it between the metal 1 stripes, and taking metal 1 off the drains halves it (93 aF/um) at the same area and source resistance. Taking it off the sources instead gives the same drain-to-source figure, but more to the gate, and it leaves 3.39 ohm in series with the degeneration instead of 0.97 ohm. The wider contact-to-gate spacing saves a further 1.67 fF of wiring (wide_li_drains), but it adds 14 um2 of drain diffusion, which is about 19 fF at zero bias with the area junction capacitance of the kit's nfet_01v8 at tt (1.34e-3 F/m2), and 39% more area.

The quad keeps metal 1 over every strip (m1). Its X strips are sources, and local interconnect alone would put 31.6 ohm in series with the sources on each X node against 4.6 ohm, for 2.8 fF less on X.

The bleed takes li_drains for its cascodes, 8.50 fF against 11.41 fF, at the same area.

The chosen rows put 33.66 fF on XP and 33.64 fF on XN, equal within 0.02 fF, against 47.23 fF for the library's plain rows in this run. The architecture's figure of about 51 fF for the plain rows also holds a 47 um route of about 4 fF, which no cell here contains, and its 24.6 fF from drain to source in the plain pair row is the first row above (176 aF/um over 140 um, 24.64 fF). Each chosen cell carries one X node's share on XP and the other's on XN, and in each the difference is under 0.05 fF.

The chosen pair's gate leaves 7.9 ohm at 2.5 GHz, against 429 ohm in the plain row, whose only gate contact is at one end of a 24 um bar.

## Areas

| Cell | Area (um2) | Plan's budget (um2) |
|---|---|---|
| pair | 482.99 | 600 with dummies and ring |
| quad | 109.25 | 600 with dummies and ring |
| bleed | 1450.6 | 1500 for the mirror bank and the cascoded bleed sources together |

The areas are signoff's figures from `signoff run signoff/primitives.toml` at commit 7ad5529. The bleed alone takes 97% of the budget that it shares with the mirror bank. Most of it is the main rows (40 fingers of 5 um at L = 1 um a side). The mirror bank is not drawn yet, so that line of the budget is not yet known to hold.

## Limits of the study

- The capacitances are c-mode extractions without wire resistance. The junction capacitance of the X diffusion is not in them. The schematic netlist carries the drawn areas, and the document Mixer sizing gives their effect.
- The resistances are hand formulas over the drawn geometry with the extraction style's values. Magic's resistance extraction was not run.
- Only the chosen drawings are built as cells and signed off in DRC and LVS. The other drawings were drawn and extracted for this study only, and no DRC was run on them.
- The mixer's figures on these rows are not part of this study. The document Mixer sizing gives them, in the section Sizing on the drawn rows.

## Tests

| Test | What it holds |
|---|---|
| tests/test_drawing.py | the plain pair row's drain-to-source capacitance against a hand sum of Magic's sidewall formula over the 28 drain strips (22.75 fF against 24.64 fF extracted, within 15%), its drain diffusion against 28 strips of 2.5 by 0.28 um, the chosen rows' XP and XN within 1 fF and under the plain rows, the source resistance of one strip and of the pair against hand values, the pair's gate resistance against a hand value, the contact cuts of the pair against those in its GDS, the line impedance against an ngspice ladder of 400 sections at 2.5 GHz within 1%, the area against the drawn box, the split of capacitances by net, and a garbled or incomplete netlist, a missing GDS or cell and a strip without contact refused |
