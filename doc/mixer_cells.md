# Mixer cells

Every cell that the mixer's top will place is a library cell, written from the sizes table and signed off on its own in signoff/primitives.toml for DRC, LVS and extraction. The mixer's schematic places the same cells as subcircuits named mixer_CELL, with the same ports and devices, so that the schematic, each cell's layout and the drawn-cell sizing (Mixer sizing, Sizing on the drawn cells) describe one circuit. Transistor cells carry the junction areas and perimeters of their drawn diffusion. Resistors and MIM capacitors come from the kit's Magic device generators, which each cell's own Tcl script calls (`magic::gencell_create`). The generator centres each device on its own grid, so a length or side of an odd number of 5 nm steps is drawn 5 nm longer (1.23 um for the degeneration's 1.225 um unit, 15.67 um for the coupling's 15.665 um side). LVS accepts it within its 1%.

| Cell | Ports | Contents | Area (um2) |
|---|---|---|---|
| pair | XP XN GP GN SP SN VSS | RF pair, two crossed rows of islands, 56 fingers of 2.5 um a side | 766.6 |
| quad | IFP IFN LOP LON XP XN VSS | switching quad, two rows, 4 fingers of 4 um a device | 113.3 |
| bleed | VDD XP XN VBB VBC | cascoded pfet bleeds, 40 fingers a side | 1450.6 |
| ulpd | A K VSS | one ULPD load; the mixer places two | 188.3 |
| degeneration | SP SN VSS | 56 resistor units a side in one array | 1730.9 |
| gate_bias | VB GP GN VSS | two strings of 8 resistor segments | 1605.4 |
| coupling | RFP RFN GP GN | four MIM units a side | 2782.5 |
| decoupling | VDD VSS VB VBB VBC LOCM | one MIM for each bias net | 1847.9 |
| rf_replica | VB LOCM VSS | two pair fingers, their cascode and two resistor units | 89.9 |
| lo_replica | LOCM VSS | diode of two 1.25 um fingers over four resistor segments | 229.3 |
| bias | VDD VBB VBC | the bleed reference, its cascode and the cascode gate's diode | 123.1 |
| mirror_nfet | VSS IREF VBP VBB VBC | nfet mirror bank from IREF | 506.0 |
| mirror_pfet | VDD VBP VB LOCM | pfet mirror bank into the replicas | 563.6 |
| trim_nfet | VSS ITRIM VT | nfet bank of the trim | 612.4 |
| trim_pfet | VDD VT VBB | pfet bank of the trim | 201.0 |

The areas are signoff's CELL.area_um2 from `signoff run signoff/primitives.toml` at commit 0376985, which passed drc and pex on all 17 cells of the configuration, lvs on 16 (the ring-only cell stays under its 'tool:' row of signoff/pending) and its five faults. The geometry check (`python -m fesmixcells.geometry_check`) runs with `--cell` and `--devices` on every transistor cell in `make signoff`, and `python -m fesmixcells.degeneration_check` reads the degeneration's arrangement back.

## Degeneration

Each side of the degeneration is 56 units of res_high_po_1p41 (w 1.41 um, l 1.225 um from the sizes table) in parallel from its pin to VSS, about 10 ohm at tt. The units of both sides share one array, so the two resistors track.

| Port | Layer | Place | Connects |
|---|---|---|---|
| SP | metal 4 | top edge, left of the middle | upper heads of the P units |
| SN | metal 4 | top edge, right of the middle | upper heads of the N units |
| VSS | metal 3 | middle of the bottom rail | lower head of every unit, both heads of every dummy, the p-tap ring |

The array has 8 rows of 16 units. Each row holds 14 active units, 7 of each side alternating, and a dummy unit at each end with both heads on VSS. A row that starts with SP is followed by one that starts with SN, so the centroids of the two sides coincide at the middle of the array. The units keep the generator's spacing, a pitch of 1.89 um along a row and 5.91 um between rows. The cell is 32.96 by 51.87 um inside its p-tap ring.

Every lower head sits on a metal 1 bar that runs along its row to both sides of the ring, and straps of metal 2 to 5 over the ring's sides and the dummy columns, with a rail of metal 1 to 4 along the bottom, carry VSS to the bottom edge. Each active unit's upper head carries 24 via1 cuts to a metal 2 patch, which joins its side's metal 3 strip of the row through 24 via2 cuts. The two strips of a row change places from row to row. The SP strips reach a trunk of metal 4 and metal 5 over the left half of the array through 192 via3 cuts each, the trunk's two layers are joined by 180 via4 cuts, and the trunk runs to the top edge. The SN trunk mirrors it on the right. Netgen drops the shorted dummies, and the schematic leaves them out.

A unit count that does not fill every row with an even number of units, a length under the generator's least (0.5 um, read from the kit's generator defaults), a length off the grid and a kit other than sky130A are refused.

`python -m fesmixcells.characterisation.degeneration FOLDER` simulates an .op of signoff's extraction (`signoff extract signoff/primitives.toml degeneration`) with 1 mA into one side at a time, at tt and the four extreme corners with their passives, against the same .op of the schematic's 56 units. Each side must lie within 2% of the schematic and SP within 0.5% of SN. At commit 2bc1202 it gives the following.

| Corner | SP (ohm) | SN (ohm) | Schematic (ohm) | SP and SN against the schematic | SP against SN |
|---|---|---|---|---|---|
| tt | 10.0209 | 10.0209 | 10.0003 | +0.206% | 0.0000% |
| ss_cold | 11.0750 | 11.0750 | 11.0525 | +0.204% | 0.0000% |
| ss_hot | 11.6925 | 11.6925 | 11.6678 | +0.212% | 0.0000% |
| ff_cold | 8.5468 | 8.5468 | 8.5297 | +0.201% | 0.0000% |
| ff_hot | 9.0163 | 9.0163 | 8.9976 | +0.208% | 0.0000% |

The whole +0.21% comes from the drawn length of 1.23 um. The same command counts each side's joining metal from its squares and cuts with fesmixcells.wiring: 46.79 mohm a side, SP and SN equal. It takes the trunk's metal 4 and metal 5 in parallel from the pin's top edge to the height of the heads' centroid (35.60 mohm), every via4 and via3 cut of the side in parallel (2.11 and 2.22 mohm), the strips from the trunk to the centroid's column (0.44 mohm) and each unit's own via1, via2 and metal 2 with the 56 units in parallel (6.42 mohm).

A private extraction with wire resistance (signoff with `parasitics = "rc"`, run once outside CI on the cell as drawn at commit 8095bc9) read 10.61 ohm a side at tt, 6.1% over the schematic, and SP within 0.015% of SN. Magic puts about 10.5 ohm between the metal 1 of each head and the resistor body in that mode, so about 0.38 ohm of the 0.59 ohm lies inside the generator's heads, about 0.08 ohm is each side's own metal and 0.13 ohm is VSS, which both sides share. Whether the kit model's head resistance already holds the head's own 10.5 ohm was not traced, and the 2% comparison above is made on the c-mode extraction that the benches simulate.

## Gate bias

The gate bias feeds VB to the pair's gates through two strings of res_high_po_1p41, one to GP and one to GN, each about 80 kohm. No DC current flows, so the strings are not matched.

| Port | Layer | Function |
|---|---|---|
| VB | metal 1 | bias input, a strap over the two middle heads |
| GP | metal 1 | P gate, top head of the leftmost segment |
| GN | metal 1 | N gate, top head of the rightmost segment |
| VSS | metal 1 | p-tap ring, substrate and resistor bodies |

Both strings come from one array of the generator of 16 segments. The P string takes the left eight and the N string the right eight. VB enters both at the top of the two middle segments, and each string winds outwards with metal 1 straps over the heads at the bottom and the top in turn, to GP or GN at the top head of the outermost segment. A p-tap ring on VSS lies 1 um outside the poly.

The kit's model gives every unit 278 ohm of heads and 230 ohm per um of body at tt, so the sizing counts the heads of all eight segments in each string's length, as it does for the LO replica: 8 x 278 + 230 x 338.16 = 80,001 ohm, eight segments of 42.27 um on the generator's 10 nm. The schematic holds the same eight segments in series a side (RP1 to RP8 and RN1 to RN8), so LVS and simulation see the same heads. An .op of signoff's extraction at tt, on the same segments drawn at commit 49ae97d, gives 80.104 kohm a side against 80.107 kohm for a single 346.62 um unit (tests/test_passives.py holds the string at 80 kohm or more). The metal 1 straps add 0.79 ohm a string, which the figure leaves out.

## Coupling

The coupling holds four cap_mim_m3_2 units a side of 15.665 um in a 2 by 2 block, the P block on the left and the N block 2 um to its right. The top plate (metal 5) of every unit is on the gate, so the bottom plate's substrate capacitance loads the driven RF pin and not the gate. In each block the left column is placed at orientation 180, which turns its bottom-plate strip outwards, so the four top plates face each other across 1.2 um. One metal 5 rectangle joins the top plates to the gate, and a metal 4 rectangle under the block joins the bottom plates to the RF pin.

| Port | Layer | Function |
|---|---|---|
| RFP | metal 5 | P RF input, bottom plates |
| RFN | metal 5 | N RF input, bottom plates |
| GP | metal 5 | P gate, top plates |
| GN | metal 5 | N gate, top plates |

An .ac run at 1 MHz on signoff's extraction at tt gives 2.088 pF from each gate to its RF pin: 2.002 pF from the four devices and 86.0 fF of metal 5 to metal 4 capacitance that Magic counts across the whole top plate, including where the MIM layer lies between the two metals, so that figure is likely high. The hand value is 1.964 pF, 2 fF/um2 over the drawn 4 x 15.67 um squares. Each gate has 2.48 fF to the substrate and each RF pin 17.7 fF.

## Decoupling

The decoupling holds one MIM for each bias net, in one row, each with its top plate on the bias net: CB (VB, 20 um), CBC (VBC, 10 um) and CLO (LOCM, 20 um) on a VSS rail, and CBB (VBB, 20 um) on VDD 2 um further on. A metal 4 rectangle under each rail joins its bottom plates. An .ac run at tt on signoff's extraction gives 843, 843, 216 and 845 fF on VB, VBB, VBC and LOCM.

| Port | Layer | Function |
|---|---|---|
| VDD | metal 5 | bottom plate of CBB |
| VSS | metal 5 | bottom plates of CB, CBC and CLO |
| VB, VBB, VBC, LOCM | metal 5 | top plates |

The coupling and the decoupling have no substrate tie, and signoff extracts their substrate as an untied node. The gate bias's ports lie on metal 1 inside its ring, so the top cell reaches them on metal 2. The capacitances and the string's resistance above were run on the cells drawn at commit 49ae97d.

## RF replica

The RF replica copies one pair device and its degeneration at 1 to 28. M1 is two fingers of the pair's own finger and row drawing (an island of pair.DRAWING with a dummy at each end, its drain on local interconnect only as the pair's drains are). Above it the cascode M2, two fingers of 1.25 um at the quad's length, takes VB at its drain and LOCM at its gate, so that the replica's drain sits near X. The source runs to the upper heads of two units at the degeneration's unit, in a second p-tap ring below the transistor's, joined to it on metal 1. The replica reads the pair's finger width and length from the pair's entries of the sizes table, so a fault that cuts the pair's finger width cuts the replica's too, and tests/test_replica.py holds that.

| Port | Function |
|---|---|
| VB | the pair's gate bias, the cascode's drain and M1's gate |
| LOCM | the cascode's gate |
| VSS | the rings and the units' lower heads |

The kit shifts the threshold at the ss and ff corners by the width of one instance, which an extraction gives as one finger. A replica in the pair's fingers takes the pair's own shift, so the drawn pair's current follows its drawn replica (Mixer sizing, Sizing on the drawn cells).

## LO replica

The LO replica is a diode of the table's two 1.25 um fingers at the quad's length on LOCM, over its resistor to VSS. The resistor is four equal segments in series. Every segment carries two heads of about 278 ohm at tt, and netgen adds series lengths, so LVS sees only the whole length and never the heads. The schematic therefore writes each segment as its own device, and the sizing derives the body length with the heads of all four segments counted (fesmixcells.sizing.mixer.series_length). The table's 56.04 um gives 4 x 278 + 230 x 56.04 = 14,001 ohm at tt against the intended 0.35 V over 25 uA, 14,000 ohm. The LO replica's level was raised from 0.30 V to 0.35 V so that the pair's and the quad's drain voltages meet their floors with every cell drawn (Mixer sizing, LO replica level).

| Port | Function |
|---|---|
| LOCM | the diode's drain and gate |
| VSS | the rings and the last segment's head |

An .op of each at the mirror's 25 uA, run on the cells of commit a782dba at the 0.30 V level of that commit (47.32 um in four segments against one resistor of 50.965 um), gives LOCM in mV.

| Corner | One resistor of 50.965 um | Four segments of 11.83 um | Four segments, heads not counted | Merged extraction |
|---|---|---|---|---|
| tt | 1126.8 | 1126.6 | 1150.2 | 1126.6 |
| ss_cold | 1233.5 | 1233.7 | 1259.8 | 1239.6 |
| ff_hot | 1029.6 | 1028.9 | 1050.0 | 1023.1 |

The segmented replica stays within 1.7 mV of the single resistor over the seven corners. Heads left uncounted would raise LOCM by about 23 mV. The extraction departs from the schematic by about 6 mV at the ss and ff corners, because the kit shifts the threshold by the width of one finger.

## Bias cell and trim

The bias cell holds the pfets of the mixer's bias that are in neither bank: the bleed reference MBR (two fingers of 5 um by 1 um, the bleed's finger, from VDD to CR), its cascode MBRC (two fingers of 1 um by 0.15 um from CR to VBB, gate VBC) and the cascode gate's diode MPC (one finger of 1 um by 1 um on VBC), in three rows in one n-well inside an n-tap ring on VDD. A gate bar reaches its track only through a stub between two fingers, so MPC's single finger shares its bar with a finger shorted on VBC, which netgen drops. Two half-width fingers were not used, because the narrower finger raised VBC by 51 mV at tt.

The trim is two mirror banks at the mirror's finger of 4 um by 2 um, each table finger drawn as two fingers of 2 um. trim_nfet takes the current into ITRIM in its reference MIN (20 table fingers) and copies it into VT through MOUT (2), and trim_pfet takes VT in its reference MP (4) and returns the current into VBB through MRET (2). The mixer's mirror is the two banks of the mirror bank primitive (Mirror bank and unit-source array, Mirror bank) and the bias cell, and VBP and VT are nets of the mixer's top.

## ULPD

Both rows of the ULPD end in a shorted dummy finger, so that the geometry check passes on it. The pfet's dummies are on A. The nfet has one finger, so its strips are K K M M, and one dummy is on K and the other on M (drain, gate and source on M, body on K), which adds about 11 fF between K and M. The ULPD model of the ulpd bench leaves a shorted dummy out as a device and takes its gate to body capacitance as wiring. The cell grew from 163.4 to 188.3 um2.

## Pair and quad

The pair and the quad were redrawn for symmetry and low source resistance. The document Drawing study gives their drawings and figures before and after. Both rows of the pair are centred on one axis with each lower island under an upper one, so the mirror maps P onto N. The sources land on wide metal 2 tracks under metal 3 plates through five-cut via1 landings, the upper row's sources reach 4 um straps at the sides, and the lower row's cross just left of the axis. SP and SN are plates at the bottom of the cell. The lower row's gate tracks cross at the axis. The quad's lower channel crosses LOP and LON at the axis.

| Figure | Before (6c3d506) | After (bd14db5) | Bound |
|---|---|---|---|
| pair's source path, SP and SN (ohm) | 2.874, 2.816 | 0.230, 0.230 | 0.5 a side for the whole path |
| GP, GN (fF) | 29.95, 26.38 | 27.56, 27.61 | equal within 0.5 fF |
| GP to SP, GP to SN (fF) | 13.44, 3.51 | 12.68, 1.64 | |
| GN to SP, GN to SN (fF) | 0.84, 12.20 | 1.75, 12.62 | |
| pair's XP, XN (fF) | 18.77, 18.78 | 18.66, 18.75 | equal within 1 fF |
| LOP to IFP, LOP to IFN (fF) | 1.07, 1.53 | 1.07, 1.06 | equal within 0.1 fF |
| LON to IFP, LON to IFN (fF) | 1.07, 1.00 | 1.07, 1.11 | equal within 0.1 fF |
| pair's area (um2) | 483.0 | 766.6 | 600 in the area budget |

The source path is counted by fesmixcells.primitives.stack.resistance from the drawn squares and cuts, from the pin to the fingers, with the pin held along its label. Each gate keeps about 12.6 fF to its own source, most of it along its fingers, so the balance is read as GP to SP against GN to SN and GP to SN against GN to SP. The pair's whole source path inside the cells is then 0.230 ohm in the pair and 0.047 ohm in the degeneration's joining metal, 0.277 ohm a side, which leaves 0.223 ohm of the 0.5 ohm budget to the top cell's route from the pair down to the degeneration. The redrawn pair takes 28% more than its line of the area budget, because its 4 um source straps and plated tracks hold the source path.

## Area

`python -m fesmixcells.characterisation.floorplan build/signoff/primitives/report.json build/gds` reads each cell's area from signoff's report and its outline from its GDS, and places the outlines in bands, with 5 um between cells and between bands for the routes. Each band holds columns side by side and each column its cells stacked. The decoupling lies on metal 4 and metal 5 over the column of the four bias banks, where it fits, and takes no area of its own. On signoff's report of commit 0376985 it gives the following.

| Cell | Instances | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|---|
| degeneration | 1 | 33.21 | 52.12 | 1730.9 |
| rf_replica | 1 | 5.33 | 16.86 | 89.9 |
| coupling | 1 | 81.48 | 34.15 | 2782.5 |
| pair | 1 | 38.60 | 19.86 | 766.6 |
| gate_bias | 1 | 32.59 | 49.26 | 1605.4 |
| quad | 1 | 7.71 | 14.70 | 113.3 |
| bleed | 1 | 58.68 | 24.72 | 1450.6 |
| ulpd | 2 | 12.43 | 15.14 | 376.5 |
| trim_nfet | 1 | 107.45 | 5.70 | 612.4 |
| mirror_nfet | 1 | 75.53 | 6.70 | 506.0 |
| mirror_pfet | 1 | 89.31 | 6.31 | 563.6 |
| trim_pfet | 1 | 34.60 | 5.81 | 201.0 |
| lo_replica | 1 | 9.11 | 25.17 | 229.3 |
| bias | 1 | 8.64 | 14.25 | 123.1 |
| decoupling | 1 | 88.80 | 20.81 | 1847.9 |
| sum | | | | 12999.1 |

The plan's bands put the degeneration and the RF replica at the bottom, the pair between the coupling and the gate bias above them, the quad with the bleed above it, the two loads, and the bias banks, the LO replica and the bias cell at the top. The folded arrangement moves the bias column beside the degeneration and the loads beside the quad and bleed.

```
 plan (162.7 x 220.5 um)                      folded (183.7 x 155.8 um)

 +--------------------------------------+     +------------------------------------------+
 | banks (decoupling over) | LO | bias  |     |        ULPD | quad/bleed | ULPD          |
 |            ULPD  ULPD               |     | coupling    |   pair     | gate bias     |
 |            quad/bleed               |     | degeneration | RF rep | banks | LO | bias |
 | coupling   |   pair   |  gate bias  |     +------------------------------------------+
 |        degeneration | RF replica    |
 +--------------------------------------+
```

| Arrangement | Width (um) | Height (um) | Area (um2) | Against the 20,000 um2 goal | Against the 30,000 um2 limit |
|---|---|---|---|---|---|
| plan's bands | 162.7 | 220.5 | 35,863 | 1.79 | 1.20 |
| folded | 183.7 | 155.8 | 28,626 | 1.43 | 0.95 |

The cells take 12,999 um2, but the plan's bands are as wide as the pair's band (162.7 um, with the coupling and the gate bias beside the pair) while the degeneration's, the quad's and the loads' bands are 30 to 59 um wide, so the plan's estimate lies 20% over the specification's area and the folded one 5% under it. Neither meets the design's goal. The top cell must fold the bands further, or split the coupling and the gate bias into a half a side around the pair, to approach it.

## Tests

| Test file | Holds |
|---|---|
| tests/test_degeneration.py | refusals of unit counts, lengths and the kit nokit; the generator's dimensions and the arrangement read back from the GDS; the planted swap of two units (tests/faults/degeneration_units_swapped.patch) failing the read-back check; each side's resistance against a hand value from the unit formula; the 2% and 0.5% comparisons just inside and outside, in both orders |
| tests/test_passives.py | refusals of the three passive cells; the generators' shapes read back; the gate bias string's length and its resistance at 80 kohm or more; the coupling capacitance against 2 fF/um2 within 10%, with half and twice that value failing |
| tests/test_replica.py | refusals of the replicas, the bias cell and the trim banks; the LO replica's segment heads counted; the RF replica following the pair's finger width; every mixer cell a library cell |
| tests/test_pair_quad.py | the counted source path against hand counts of one strap and of one- and two-cut landings; SP and SN at most 0.25 ohm and within 0.05 ohm; the gate and LO balance read from a merged extraction |
| tests/test_ulpd_dummies.py | the ULPD's dummies found by the geometry check, and each one's removal failing it |
| tests/test_floorplan.py | the bands against a hand sum, the tallest column in both orders, the decoupling's fit over the banks, a missing or garbled area and a missing GDS failing |
| tests/test_mixer_cells.py | every cell of the mixer's schematic a drawn library cell with the schematic's ports |
