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

The pair cell centres both rows on one axis and stands each island of the lower row under one of the upper row's, so that the mirror about the axis maps P onto N and both devices share a centroid on it. Its source strips land on plated tracks (metal 3 over metal 2, joined by via2 along their length) through via1 landings of five cuts. The upper row's source tracks run to source straps of 4 um at the sides. The lower row's run to a crossing left of the axis, where SN changes level on a metal 2 jog doubled in metal 1 and SP passes over it on metal 3. Both reach the lowest plated track of the cell, which holds the SP pin left of the axis and the SN pin, the mirror image of SP's, right of it, so that the degeneration below can be reached straight down. The lower row's gate tracks cross at the axis in the same way, so that each gate's tracks are the mirror image of the other's. The quad's lower channel crosses LOP and LON at the axis, and IFN's track stands 1 um below them, so that each LO net meets IFP and IFN alike. Design review R18 and R20 give the reasons.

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

The source path is the resistance of the pair cell's own wiring from the SP or SN pin to the strips, which the RF replica does not share. It holds the metal 1 stubs from the diffusion's edge, the via1 landings, the metal 2 tracks, the via2 arrays, the metal 3 plates and straps and the source crossing, with the kit's sheet and cut values (0.125 ohm a square of metal 1 and metal 2, 0.047 ohm of metal 3, 4.5 ohm a via1 cut and 3.41 ohm a via2 cut). Every stub, track, plate and strap is taken as a line along its longer side and cut into pieces at each via cut, each stub and each meeting with another piece of its layer, and each piece counts its squares. Each via counts the cuts that Magic writes into it. A track that collects current from its stubs is so counted piece by piece. A track fed evenly along its length and left at one end comes to about a third of its end-to-end resistance, as a lump would. Each finger's current enters at its strip's stub, the pin is held at one potential along its whole label, for a route below that meets it along its length, and the figure is the fingers' mean rise over the side's current (fesmixcells.primitives.stack.resistance). The whole source path, with the top cell's route and the degeneration's own joining metal, has a budget of 0.5 ohm a side, SP and SN within 0.1 ohm (the architecture's section Top cell, routes and extraction).

The balance tables give the capacitance on each gate of the pair and its couplings to each source, and each LO net's coupling to IFP and to IFN in the quad, from the same extractions.

The gate resistance is the real part, at 2.5 GHz, of the input impedance of the fingers of one device in parallel (the pair's GP, the quad's LOP on M1, the bleed's VBC on the XP cascode). Each finger is a poly line of 48.2 ohm a square, contacted at one end and open at the other, taken as a distributed RC line with 1.3 fF/um of gate capacitance (the pair's C_gate at tt in the mixer sizing, 182 fF over 140 um). The poly from the diffusion to the bar and the bar's poly contacts (152 ohm a cut, shared by the fingers of one run) are in series with it. A plain row's gate bar runs the whole row to one end under local interconnect, and its distributed resistance is added. At these sizes the line's real part at 2.5 GHz is within 0.1% of its low-frequency value, one third of the finger's resistance.

The area is the bounding box of the cell in its GDS.

## Results

The tables come from `python -m fesmixcells.sizing.drawing build/drawing` on the drawings of commit bd14db5, Magic 8.3.629 with the sky130A kit. The same command at commit 2bc1202 printed the same figures.

| Row | Drawing | To other terminal (aF/um) | To gate (aF/um) | To body (aF/um) | To other X (fF) | Rest (fF) | On X (fF) | On X (aF/um) | XN - XP (fF) |
|---|---|---|---|---|---|---|---|---|---|
| pair | plain | 176 | 19 | 12 | 0.00 | 0.00 | 29.01 | 207 | - |
| pair | m1 | 173 | 28 | 8 | 1.06 | 0.08 | 30.44 | 217 | +0.10 |
| pair | li_drains | 95 | 22 | 8 | 1.06 | 0.08 | 18.66 | 133 | +0.10 |
| pair | li_sources | 95 | 31 | 9 | 1.14 | 0.13 | 20.14 | 144 | +0.09 |
| pair | wide | 130 | 30 | 10 | 1.31 | 0.10 | 25.29 | 181 | +0.10 |
| pair | wide_li_drains | 76 | 24 | 11 | 1.31 | 0.09 | 16.88 | 121 | +0.10 |
| quad | plain | 171 | 27 | 57 | 0.00 | 0.00 | 8.17 | 255 | - |
| quad | m1 | 170 | 24 | 2 | 0.08 | 0.00 | 6.36 | 199 | +0.00 |
| quad | li_sources | 88 | 18 | 3 | 0.08 | 0.00 | 3.56 | 111 | +0.00 |
| bleed | plain | 189 | 28 | 35 | 0.00 | 0.00 | 10.05 | 251 | - |
| bleed | m1 | 176 | 52 | 31 | 0.86 | 0.17 | 11.41 | 285 | -0.03 |
| bleed | li_drains | 113 | 44 | 30 | 0.86 | 0.17 | 8.50 | 213 | -0.03 |

| Row | Drawing | X diffusion (um2) | X perimeter (um) | Source R (ohm) | Source path SP, SN (ohm) | Gate R (ohm) | Area (um2) |
|---|---|---|---|---|---|---|---|
| pair | plain | 19.60 | 155.7 | 0.99 | - | 428.81 | 113.4 |
| pair | m1 | 19.60 | 155.7 | 0.97 | 0.230, 0.230 | 7.88 | 766.6 |
| pair | li_drains | 19.60 | 155.7 | 0.97 | 0.230, 0.230 | 7.88 | 766.6 |
| pair | li_sources | 19.60 | 155.7 | 3.39 | 0.230, 0.230 | 7.88 | 766.6 |
| pair | wide | 33.60 | 166.9 | 0.97 | 0.245, 0.260 | 7.16 | 1004.9 |
| pair | wide_li_drains | 33.60 | 166.9 | 0.97 | 0.245, 0.260 | 7.16 | 1004.9 |
| quad | plain | 6.80 | 51.4 | 3.45 | - | 194.62 | 16.0 |
| quad | m1 | 4.48 | 34.2 | 4.60 | - | 157.15 | 113.3 |
| quad | li_sources | 4.48 | 34.2 | 31.63 | - | 157.15 | 113.3 |
| bleed | plain | 5.60 | 51.2 | 9.74 | - | 306.87 | 76.7 |
| bleed | m1 | 5.60 | 51.2 | 9.49 | - | 7.33 | 1450.6 |
| bleed | li_drains | 5.60 | 51.2 | 9.49 | - | 7.33 | 1450.6 |

| Row | Drawing | On GP (fF) | On GN (fF) | GP-SP (fF) | GP-SN (fF) | GN-SP (fF) | GN-SN (fF) |
|---|---|---|---|---|---|---|---|
| pair | m1 | 28.08 | 28.12 | 12.28 | 1.64 | 1.75 | 12.21 |
| pair | li_drains | 27.56 | 27.61 | 12.68 | 1.64 | 1.75 | 12.62 |
| pair | li_sources | 27.97 | 28.01 | 11.78 | 1.64 | 1.75 | 11.72 |
| pair | wide | 31.85 | 31.88 | 11.60 | 2.02 | 2.11 | 11.53 |
| pair | wide_li_drains | 31.26 | 31.29 | 11.92 | 2.02 | 2.11 | 11.85 |

| Row | Drawing | LOP-IFP (fF) | LOP-IFN (fF) | LON-IFP (fF) | LON-IFN (fF) |
|---|---|---|---|---|---|
| quad | m1 | 1.07 | 1.06 | 1.07 | 1.11 |
| quad | li_sources | 1.12 | 1.11 | 1.12 | 1.16 |

| Rows | On XP (fF) | On XN (fF) |
|---|---|---|
| chosen (pair li_drains, quad m1, bleed li_drains) | 33.51 | 33.58 |
| plain (pair, quad, bleed) | 47.23 | 47.23 |

### Before the redraw

The same command at commit 7ad5529 gave the figures on X and the areas of the drawings before the pair and the quad were redrawn, and gives them again on the drawings of commit 6c3d506. The study's present code gives their source path and balance on those drawings, which its row drawer draws as that commit did. The pair's SP and SN pins were then its upper source tracks.

| Row | Drawing | On X before (fF) | On X after (fF) | XN - XP before (fF) | XN - XP after (fF) | Source path SP, SN before (ohm) | Source path SP, SN after (ohm) | Area before (um2) | Area after (um2) |
|---|---|---|---|---|---|---|---|---|---|
| pair | m1 | 30.56 | 30.44 | +0.01 | +0.10 | 2.874, 2.816 | 0.230, 0.230 | 483.0 | 766.6 |
| pair | li_drains | 18.77 | 18.66 | +0.01 | +0.10 | 2.874, 2.816 | 0.230, 0.230 | 483.0 | 766.6 |
| pair | li_sources | 20.31 | 20.14 | -0.01 | +0.09 | 2.874, 2.816 | 0.230, 0.230 | 483.0 | 766.6 |
| pair | wide | 25.52 | 25.29 | -0.03 | +0.10 | 3.133, 3.068 | 0.245, 0.260 | 669.3 | 1004.9 |
| pair | wide_li_drains | 17.10 | 16.88 | -0.03 | +0.10 | 3.133, 3.068 | 0.245, 0.260 | 669.3 | 1004.9 |
| quad | m1 | 6.38 | 6.36 | +0.00 | +0.00 | - | - | 109.3 | 113.3 |
| quad | li_sources | 3.59 | 3.56 | +0.00 | +0.00 | - | - | 109.3 | 113.3 |

| Row | Drawing | Figure | Before (fF) | After (fF) |
|---|---|---|---|---|
| pair | li_drains | on GP | 29.95 | 27.56 |
| pair | li_drains | on GN | 26.38 | 27.61 |
| pair | li_drains | GP-SP | 13.44 | 12.68 |
| pair | li_drains | GP-SN | 3.51 | 1.64 |
| pair | li_drains | GN-SP | 0.83 | 1.75 |
| pair | li_drains | GN-SN | 12.20 | 12.62 |
| quad | m1 | LOP-IFP | 1.07 | 1.07 |
| quad | m1 | LOP-IFN | 1.53 | 1.06 |
| quad | m1 | LON-IFP | 1.07 | 1.07 |
| quad | m1 | LON-IFN | 1.00 | 1.11 |

## Choice

The pair takes li_drains. Metal 1 over both terminals puts about 170 aF/um between drain and source, most of it between the metal 1 stripes, and taking metal 1 off the drains halves it (95 aF/um) at the same area and source resistance. Taking it off the sources instead gives the same drain-to-source figure, but more to the gate, and it leaves 3.39 ohm in series with the degeneration instead of 0.97 ohm. The wider contact-to-gate spacing saves a further 1.78 fF of wiring (wide_li_drains), but it adds 14 um2 of drain diffusion, which is about 19 fF at zero bias with the area junction capacitance of the kit's nfet_01v8 at tt (1.34e-3 F/m2), and 31% more area.

The quad keeps metal 1 over every strip (m1). Its X strips are sources, and local interconnect alone would put 31.6 ohm in series with the sources on each X node against 4.6 ohm, for 2.8 fF less on X.

The bleed takes li_drains for its cascodes, 8.50 fF against 11.41 fF, at the same area.

The chosen rows put 33.51 fF on XP and 33.58 fF on XN, equal within 0.07 fF, against 47.23 fF for the library's plain rows in this run. The architecture's figure of about 51 fF for the plain rows also holds a 47 um route of about 4 fF, which no cell here contains, and its 24.6 fF from drain to source in the plain pair row is the first row above (176 aF/um over 140 um, 24.64 fF). Each chosen cell carries one X node's share on XP and the other's on XN. The pair's XN carries 0.10 fF more than its XP, from the metal 3 bridge on which XN passes over XP's jog, and in the quad and the bleed the difference is under 0.05 fF.

The chosen pair's gate leaves 7.9 ohm at 2.5 GHz, against 429 ohm in the plain row, whose only gate contact is at one end of a 24 um bar.

The redrawn pair's source path is 0.230 ohm on SP and 0.230 ohm on SN, against 2.874 and 2.816 ohm before, when one via2 cut at each end of a 0.4 um strap joined the source tracks. GP and GN carry 27.56 and 27.61 fF, against 29.95 and 26.38 fF before, when GP's track ran the whole width of the lower channel beside SN's. GP's coupling to SN (1.64 fF) now nearly matches GN's to SP (1.75 fF), and GP's to SP (12.68 fF) GN's to SN (12.62 fF). XP carries 0.11 fF and XN 0.02 fF less than before. The source plates add about 0.12 fF to each X node, and the X tracks take it off again, standing 0.3 um from the rows and 1.8 um apart (0.535 um and 1.2 um before).

In the redrawn quad LOP couples 1.07 fF to IFP and 1.06 fF to IFN, and LON 1.07 fF and 1.11 fF, against 1.53 fF from LOP to IFN before. The jog of the LO crossing is LON's and passes over IFN's middle stub, so LON keeps 0.05 fF more on IFN than LOP. X carries 0.03 fF less than before, with its track 0.45 um from both rows (0.535 um before).

## Areas

| Cell | Area before (um2) | Area after (um2) | Plan's budget (um2) |
|---|---|---|---|
| pair | 482.99 | 766.60 | 600 with dummies and ring |
| quad | 109.25 | 113.34 | 600 with dummies and ring |
| bleed | 1450.6 | 1450.6 | 1500 for the mirror bank and the cascoded bleed sources together |

The areas are signoff's figures (CELL.area_um2) from `signoff run` with `--only drc,lvs,pex` on a configuration of the pair, quad, bleed and mirror cells that includes signoff/primitives.limits.toml, on the drawings of commit bd14db5 and on the cells drawn at 6c3d506 for the figures before. `signoff run signoff/primitives.toml` at commit 19bf819 gave the same areas. The redrawn pair takes 28% more than its line of the budget. Its source straps of 4 um at both sides, the plated tracks and the second source level of its lower channel hold the source path at 0.23 ohm a side, and the wider X channel and gate spacing hold X under its figure before the redraw. The bleed alone takes 97% of the budget that it shares with the mirror bank. Most of it is the main rows (40 fingers of 5 um at L = 1 um a side). The mirror banks are drawn now, 506.02 um2 (mirror_nfet) and 563.58 um2 (mirror_pfet) in the same run, so the bleed and the banks together take 2520.2 um2 against that line's 1500 um2.

## Limits of the study

- The capacitances are c-mode extractions without wire resistance. The junction capacitance of the X diffusion is not in them. The schematic netlist carries the drawn areas, and the document Mixer sizing gives their effect.
- The resistances are hand formulas over the drawn geometry with the extraction style's values. Magic's resistance extraction was not run. The source path counts each piece along its centre line, so current that spreads across a wide plate or turns a corner is not followed, and its figure rests on a route that meets the pin along its whole label. With the pin held at its label's centre only, the pair's source path is about 0.06 ohm higher.
- Only the chosen drawings are built as cells and signed off in DRC and LVS. The other drawings were drawn and extracted for this study only, and no DRC was run on them.
- The mixer's figures on these rows are not part of this study. The document Mixer sizing gives them, in the section Sizing on the drawn rows.

## Tests

| Test | What it holds |
|---|---|
| tests/test_drawing.py | the plain pair row's drain-to-source capacitance against a hand sum of Magic's sidewall formula over the 28 drain strips (22.75 fF against 24.64 fF extracted, within 15%), its drain diffusion against 28 strips of 2.5 by 0.28 um, the chosen rows' XP and XN within 1 fF and under the plain rows, the source resistance of one strip and of the pair against hand values, the pair's source path as the pair cell's own count and at most 0.25 ohm, the pair's gate resistance against a hand value, the contact cuts of the pair against those in its GDS, the line impedance against an ngspice ladder of 400 sections at 2.5 GHz within 1%, the area against the drawn box, the split of capacitances by net and the balance figures, and a garbled or incomplete netlist, a missing GDS or cell, a strip without contact and a net without capacitance refused |
| tests/test_pair_quad.py | the source path count against a hand count of one stub, via and strap, of a landing of one and of two cuts and of a track fed evenly by ten stubs, broken wiring refused (no label, two labels, a label off the wiring, a via without its metal, a strip without a path, no finger), the pair's SP and SN at most 0.25 ohm and within 0.05 ohm, its pins mirror images with only the ring below them, its gates mirror images P onto N, from the merged extractions GP and GN within 0.5 fF, GP-SP against GN-SN and GP-SN against GN-SP within 0.2 fF, XP and XN within 1 fF and at most 18.78 fF, each LO net's couplings to IFP and IFN within 0.1 fF and the quad's X at most 6.383 fF, and every new option of the row drawer just past its limit refused and at it taken |
