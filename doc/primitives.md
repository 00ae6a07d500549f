# Mirror bank and unit-source array

The mirror bank sets every bias current of the mixer from IREF, and the unit-source array holds the 63 current sources of the IF offset DAC. Both are library primitives, drawn by fesmixcells.primitives.mirror and fesmixcells.primitives.array, and both are signed off on their own in signoff/primitives.toml. Unless a section names another run, every figure below comes from the runs at commit 62fb1ab that it names.

## Mirror bank

A mirror bank is one reference and its outputs on one diffusion island, all sharing the gate net (the reference's drain) and the source rail. Each finger of the sizes table is drawn as two fingers of half its width on a drain strip of its own, so that every drain strip lies between two fingers of one device and every source strip is shared. The drain strips are placed in an order that is symmetric about the island's centre, so every device's centroid is the centre. Half of each device's fingers fill one half of the island in smooth weighted round robin, which spreads each device evenly, and the other half mirrors it. A device with an odd count takes the centre, so a bank may hold only one such device. The island ends in a dummy finger at each end, on the rail.

The drains rise to one metal 2 track each in the channel above the row. The gate bar lies below the row, with stubs beside the drain strips into a track of the gate net, and a metal 3 strap joins it to the reference's drain track. The sources fall to the ring. The nfet bank sits in a p-tap ring on VSS, and the pfet bank in an n-well inside an n-tap ring on VDD.

| Cell | Reference | Outputs (fingers) | Order of drain strips | Area (um2) |
|---|---|---|---|---|
| mirror_nfet | MREF, 8 fingers, IREF | MN1 into VBP (2), MN2 into VBB (4), MN3 into VBC (1) | IREF VBB IREF VBP IREF VBB IREF VBC IREF VBB IREF VBP IREF VBB IREF | 506.0 |
| mirror_pfet | MPREF, 4 fingers, VBP | MPRF into VB (10), MPLO into LOCM (4) | VB VBP VB LOCM VB VBP VB LOCM VB VB LOCM VB VBP VB LOCM VB VBP VB | 563.6 |

The table's finger is 4 um by 2 um for both banks, drawn as 2 um fingers. The mixer's schematic takes its mirror devices from these two cells, so its netlist carries their drawn junctions and their 2 um fingers. With that change the mixer's schematic gives 5.65 to 7.27 dB of gain, 2.15 to 3.03 nV/sqrt(Hz), 0.75 to 3.57 dBm of IIP3, 3.86 to 4.06 mA over the seven corners and an offset sigma of 4.30 mV at tt (`signoff run signoff/mixer.toml` in the .ci/run at commit 12a3e6a), which keeps the rounded figures of signoff/pending.

### Mirror bench

The mirror bench (benches/mirror) holds every output at the voltage of its net in the mixer. The mixer's schematic runs in the same deck at its operating point, with the LO held at LOCM and the RF inputs grounded, and a voltage-controlled source copies each bias voltage onto the drawn bank's output. The nfet bank takes 100 uA into its reference and the pfet bank its nominal 25 uA. Each output's error is its current over its bank's reference current, over its nominal ratio (its fingers over the reference's), less one. The stretch row mirror_ratio takes the largest magnitude.

| Corner | VBP | VBB | VBC | VB | LOCM | mirror_ratio (%) | on the schematic (%) |
|---|---|---|---|---|---|---|---|
| tt | -1.73 | -2.51 | -5.27 | -0.37 | -0.83 | 5.27 | 5.27 |
| tt_cold | -2.60 | -3.42 | -6.05 | -0.47 | -0.91 | 6.05 | 6.05 |
| tt_hot | -0.78 | -1.52 | -4.21 | -0.22 | -0.74 | 4.21 | 4.21 |
| ss_cold | -2.81 | -3.72 | -7.27 | -0.52 | -1.11 | 7.27 | 8.07 |
| ss_hot | -0.97 | -1.78 | -5.46 | -0.27 | -0.96 | 5.46 | 6.04 |
| ff_cold | -2.39 | -3.14 | -5.21 | -0.42 | -0.74 | 5.21 | 4.35 |
| ff_hot | -0.58 | -1.28 | -3.36 | -0.18 | -0.56 | 3.36 | 2.73 |

The output errors in the table are in percent, after extraction, from `signoff run signoff/primitives.toml` at commit 62fb1ab, and the last column is `signoff sim signoff/primitives.toml mirror --schematic` at the same commit. At tt the two agree, and at the ss and ff corners they differ because the kit shifts the threshold by the width of a finger, which the schematic gives as the device's total width.

The row is missed at every corner (at most 2%). Every nfet output runs low, because the mixer holds its drain between 0.26 and 0.51 V (VBC, VBB and VBP at tt) while the reference diode sits at 0.79 V. The VBC output is the worst, because the cascode-gate diode of the mixer holds its drain at 0.26 V at tt, where a 2 um long nfet at this current is not yet saturated. In a trial on the schematic at ss_cold (the bench's deck at commit 62fb1ab with the nfet bank's fingers changed), fingers of 16 um by 4 um, eight times the gate area, still left 4.3% on VBC, so the bank's size alone does not meet the row. The remedy lies in the mixer's bias, a VBC high enough for the output to saturate or a cascode bias taken from a pfet output, and the item stays open in signoff/pending.

## Unit-source array

The array holds the DAC's 63 units, 7 thermometer cells of 8 units and binary cells of 4, 2 and 1 (fesmixcells.sizing.dac). Each unit is a cascoded pfet source, one island of dummy, main, cascode, cascode, main and dummy gates, so that the unit's two halves share the output strip in the middle and each half's cascode source is a strip of its own. The main gates (VBP) run to a poly bar on one side of the island and the cascode gates (VBC) to a bar on the other. Every gate of a dummy, and of a dummy unit, is on VDD.

| Part | Size |
|---|---|
| main device | two fingers of 1.75 um by 3.5 um, 12.25 um2 in all |
| cascode | two fingers of 1.75 um by 0.5 um |
| island dummies | 3.5 um long, on VDD |
| active grid | 9 rows by 7 columns |
| dummy ring | one unit all round, 11 rows by 9 columns of islands |
| cell | 7754.9 um2 (signoff's unit_array.area_um2 at commit 62fb1ab) |

The rows alternate in orientation, so each channel serves the two rows beside it. One channel holds the VBP track, a VDD track and an n-tap strip, which keeps every p-diffusion within the 15 um of rule LU.3 of a tap. The next holds the VBC track between the output pins of its two rows. Metal 3 straps join the VBP tracks on the left and the VBC tracks on the right, and the VDD tracks land on the n-tap ring at both ends. Each output is a pin on metal 2 under its unit, named by its DAC cell and its index in that cell.

| Port | Function |
|---|---|
| VDD | supply, the n-well and the ring |
| VBP | the main gates |
| VBC | the cascode gates |
| T1_0 to T7_7 | the units of thermometer cells 1 to 7, 8 each |
| B4_0 to B4_3, B2_0, B2_1, B1_0 | the units of the binary cells |

Each place of the grid pairs with its mirror through the centre, and both take one cell. The thermometer cells take the pairs of the upper four rows, one place a row, moved on by two columns from row to row. The binary cells take the middle row, with B1 at the centre, so every cell has the grid's centre as its centroid.

| Row | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| 0 | T1_0 | T2_0 | T3_0 | T4_0 | T5_0 | T6_0 | T7_0 |
| 1 | T3_1 | T4_1 | T5_1 | T6_1 | T7_1 | T1_1 | T2_1 |
| 2 | T5_2 | T6_2 | T7_2 | T1_2 | T2_2 | T3_2 | T4_2 |
| 3 | T7_3 | T1_3 | T2_3 | T3_3 | T4_3 | T5_3 | T6_3 |
| 4 | B4_0 | B2_0 | B4_1 | B1_0 | B4_2 | B2_1 | B4_3 |
| 5 | T6_4 | T5_4 | T4_4 | T3_4 | T2_4 | T1_4 | T7_4 |
| 6 | T4_5 | T3_5 | T2_5 | T1_5 | T7_5 | T6_5 | T5_5 |
| 7 | T2_6 | T1_6 | T7_6 | T6_6 | T5_6 | T4_6 | T3_6 |
| 8 | T7_7 | T6_7 | T5_7 | T4_7 | T3_7 | T2_7 | T1_7 |

### Bias

The DAC's full scale is 0.15 mA, so a unit carries 2.381 uA. The unit bench holds the main gates at the source-to-gate voltage that gives this current at tt (1.2542 V), the cascode gates 0.35 V lower, and every output at 1.0 V, the top of the IF node's range and so the least headroom that the DAC's load leaves. The DAC's switches are not designed yet, so their drop is not in the bench. At tt the main device then runs 0.482 V from source to drain against 0.238 V of saturation voltage, and the cascode 0.317 V against 0.115 V (`python -m fesmixcells.characterisation.unit_array FOLDER` at commit 62fb1ab). The gates are held by ideal sources, so that the bench measures the unit's own mismatch and not that of a reference device, which moves every unit together and so sets the DAC's gain, not its DNL.

### Unit bench

The unit bench (benches/unit) prints iout_ua, the output current of B1_0, which is the LSB cell alone and sits at the centre of the grid. Every unit is the same drawing, every active unit has units on all four sides because of the dummy ring, and the kit's mismatch is a random threshold shift of each device, scaled by its own area only, so the spread of one unit is that of every unit. The bench also prints the current of T1_0, a unit beside the dummy ring at a corner, and the mean of all 63 units.

signoff's extraction of the array writes every finger as a device of its own, so each finger draws its own mismatch at its own area, and no device is merged. Design review R14 asks that a merged device carry its finger count in mult, and here none exists to carry it.

| Run | B1_0, sigma/mean | T1_0, sigma/mean | mean of 63 units, sigma/mean | B1_0, mean (uA) |
|---|---|---|---|---|
| after extraction, `signoff run` | 0.01123 | 0.00981 | 0.00139 | 2.387 |
| schematic, `signoff sim ... unit --schematic` | 0.01273 | 0.01034 | 0.00174 | 2.380 |

Both runs are at commit 62fb1ab, on the same 40 fixed seeds. The binding row unit_spread reads B1_0 after extraction and is met at 0.01123 against 0.02, a margin of 44%. The mean of 63 units spreads by about the unit's spread over the root of 63 (0.00156 from the study's 0.0124), as independent units should.

## Unit spread against area

`python -m fesmixcells.characterisation.unit_array FOLDER` sizes the unit at five areas of the main device, each at W/L = 1, so that every size runs at the same overdrive. For each it finds the main gate's voltage for 2.381 uA at tt by a DC sweep without mismatch, and then runs 400 units with mismatch in one deck at seed 1, each unit drawing its own. The threshold estimate is a second calculation of the same figure: gm/I_D of the main device at the operating point times the kit's threshold mismatch of pfet_01v8 (5.856 mV um, sw_mm_vth0_sky130_fd_pr__pfet_01v8) over the root of the main device's area.

| Main area (um2) | Main finger (um) | V_SG (V) | gm/I_D (1/V) | sigma/mean | threshold estimate | margin to 0.02 | worst DNL sigma (LSB) |
|---|---|---|---|---|---|---|---|
| 1 | 0.5 by 1 | 1.1648 | 7.16 | 0.0411 | 0.0419 | -105% | 0.1591 |
| 4 | 1 by 2 | 1.2187 | 7.10 | 0.0212 | 0.0208 | -6% | 0.0822 |
| 9 | 1.5 by 3 | 1.2458 | 7.13 | 0.0144 | 0.0139 | 28% | 0.0557 |
| 12.25 | 1.75 by 3.5 | 1.2542 | 7.13 | 0.0124 | 0.0119 | 38% | 0.0480 |
| 16 | 2 by 4 | 1.2608 | 7.13 | 0.0109 | 0.0104 | 46% | 0.0421 |

The spread falls as one over the root of the area, and the two calculations agree within 4% at every size. The row is judged on an estimate from 40 samples, whose standard error is 11% of the spread (one over the root of 78). 9 um2 meets the row at 0.0144, but three standard errors take its 40-sample estimate to 0.0193, 4% under the row. 12.25 um2 is chosen, because three standard errors leave its estimate at 0.0166, 17% under the row, for 20% more array area than 9 um2 (7754.9 against 6487.8 um2 by the drawn boxes at commit 62fb1ab). Its spread of 0.0124 leaves a margin of 38% to the row.

## DNL of the DAC

A step from code k to k + 1 turns some cells on and others off, and its DNL in LSB is the change of current over the unit current, less one. With units of independent spread sigma/mean, the sigma of that DNL is the spread times the root of the number of units that switch (fesmixcells.sizing.dac.dnl_sigma). The worst steps are the carries from the binary cells into a thermometer cell (codes 7 to 8, 15 to 16 and so on), where 8 units turn on and 7 turn off.

The hand figure is the root of 15 (3.873) times the chosen spread of 0.0124, or 0.0480 LSB, which is the figure that the function gives in the study's table, and tests/test_dac.py holds the function to the same closed form at three steps. The row monotonic (DNL at least -0.9 LSB) then lies 19 sigma away, and the stretch row dnl (at most 0.5 LSB) 10 sigma away. This holds for the unit's own mismatch only. The switches, the decoder and the wiring of the DAC add their own errors, and the DAC's benches will measure them.
