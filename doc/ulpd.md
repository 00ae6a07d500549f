# ULPD small-signal impedance

The ULPD load is an nfet (device 1) and a pfet (device 2) in series between A and K. The pfet's source and body are A and its gate is K. The nfet's source and body are K and its gate is A. Both drains meet at the inner node M. In the mixer A sits on VDD and K is the IF node, so the load's impedance is the one seen between K and AC ground.

## Derivation

fesmixcells.sizing.ulpd writes Kirchhoff's current law at K and M for the two devices' gm, ro = 1/gds, Cgs and Cgd, with A at AC ground, and solves it with sympy. Z is the impedance between K and A. It has the reference paper's form (Section II.A), two poles and one zero.

Z(s) = (R + sX) / (As^2 + Bs + C)

| Coefficient | Expression |
|---|---|
| R | ro1 + ro2 |
| X | (Cgd1 + Cgd2) ro1 ro2 |
| A | ((Cgd1 + Cgd2)(Cgs1 + Cgs2) + Cgd1 Cgd2) ro1 ro2 |
| B | (Cgs1 + Cgs2)(ro1 + ro2) + Cgd1 ro2 (1 + gm1 ro1) + Cgd2 ro1 (1 + gm2 ro2) |
| C | 1 + gm1 ro1 + gm2 ro2 |

R, X, B and C agree with the paper as far as its equations can be read in the reference copy, whose text is broken across lines. For A the copy reads (Cgd1 + Cgd2)(Cgs1 + Cgs2 + Cgd2) ro1 ro2, which carries an extra Cgd2^2 ro1 ro2. The nodal solution does not produce that term, and its A is symmetric in the two devices like every other coefficient. The DC value R/C = (ro1 + ro2)/(1 + gm1 ro1 + gm2 ro2) is the hand result of the two conductances.

Note that Z does not change when the two devices' parameters are exchanged. The cell is the same circuit with A and K exchanged as well, and a two-terminal impedance does not depend on which terminal is driven.

## Parameters

The `ulpd` bench (benches/ulpd.py) sinks the planned quad current of the mixer sizing from K (0.75 mA, from `fesmixcells.sizing.mixer.planned`) with A on the supply and runs one ngspice deck on the extracted cell. The deck prints the operating point of every finger, runs .ac from 10 MHz to 10 GHz at 20 points a decade, and sweeps the current by 1% either side for the DC slope. fesmixcells.sizing.operating_point reads the printed values and refuses a missing, repeated or unparsed one.

ngspice gives gm and gds at the internal drain and source, behind the diffusion resistances. The reader finds those resistances from the internal vbs and vds against the terminal voltages, because the body carries no current, and refers gm and gds to the terminals. Because each body sits on its own source, every other capacitance of the cell lies across one of the model's node pairs and is folded in.

| Model capacitance | Contents |
|---|---|
| Cgs1, Cgs2 | each device's gate to source and gate to body (BSIM4 cgs and cgb with their overlaps), and wiring from K to A or VSS |
| Cgd1 (A to M) | the nfet's gate to drain, the pfet's drain junction and wiring from M to A or VSS |
| Cgd2 (K to M) | the pfet's gate to drain, the nfet's drain junction and wiring from K to M |

A drain junction lies from M to its own device's body, which is the other device's gate, so each junction lands in the other device's Cgd slot. Wiring is placed by the two nets it joins, and wiring from A to VSS drops out because both are AC ground. The gate-to-drain capacitances are taken from the gate's row of the BSIM4 matrix (cgd with its overlap).

benches/ulpd.py takes its settings from signoff and refuses a setting that it cannot use before it runs ngspice, with one line on standard error.

| Input | Refusal | Exit status |
|---|---|---|
| SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_VDD unset | the setting is not set | 2 |
| SIGNOFF_VDD not a finite number of volts above zero | SIGNOFF_VDD is not a positive number of volts | 2 |
| no file at SIGNOFF_NETLIST | no netlist | 1 |
| a failed ngspice run, an unread or missing value, a netlist without the ulpd cell, or an .ac sweep that does not end at 10 GHz | the reader's or the model's message | 1 |

## Results

The figures come from the sign-off run of signoff/primitives.toml at commit 8a19556, and the run at commit d32d43f gave the same ulpd_model figure (7.34% at tt, 5.60% at ff_hot). They are taken on the extracted ULPD cell at the mixer's sizes (nfet 7 um in one finger, pfet 16 um in four fingers, both 0.15 um long) and at the planned quad current of 0.75 mA. The coefficients at tt are the following.

| Coefficient | Value at tt |
|---|---|
| R | 3378 ohm |
| X | 1.88e-8 ohm s |
| A | 6.90e-22 s^2 |
| B | 1.81e-10 s |
| C | 9.02 |

z_err_pct is the largest error of |Z| from 10 MHz to 10 GHz, and the stretch limit of ulpd_model is 10%. z_err_1g_pct is the same up to 1 GHz. z_err_matrix_pct is the error of a second nodal model with the same conductances and wiring, in which each device keeps its full capacitance matrix. dc_err_pct compares R/C with the DC slope.

| Corner | z_err_pct | z_err_1g_pct | z_err_matrix_pct | R/C (ohm) | DC slope (ohm) | dc_err_pct |
|---|---|---|---|---|---|---|
| tt | 7.34 | 0.14 | 0.76 | 374.5 | 374.5 | 0.000 |
| tt_cold | 6.66 | 0.11 | 0.70 | 333.7 | 333.7 | 0.002 |
| tt_hot | 6.47 | 0.16 | 0.83 | 429.5 | 429.5 | 0.001 |
| ss_cold | 6.72 | 0.12 | 0.71 | 344.5 | 344.5 | 0.002 |
| ss_hot | 7.25 | 0.18 | 0.85 | 442.5 | 442.5 | 0.001 |
| ff_cold | 6.78 | 0.12 | 0.70 | 327.0 | 327.0 | 0.004 |
| ff_hot | 5.60 | 0.12 | 0.83 | 415.6 | 415.6 | 0.001 |

The worst corner is tt at 7.34%, within the 10% stretch limit at every corner. The error grows towards 10 GHz and stays under 0.2% up to 1 GHz, which covers the IF band. The matrix model stays under 0.9% at every corner, so nearly all of the error comes from the reciprocal capacitors of the paper's form. BSIM4's drain row responds to the gate (cdg) differently from the gate row to the drain (cgd), most of all in the pfet, which is saturated. A run of the bench on the schematic netlist at tt (`signoff sim signoff/primitives.toml ulpd --corner tt --schematic`) gave 6.55% at commit 8a19556, and 6.69% at commit d32d43f, where the schematic's transistors carry the junction areas of the drawn rows. The extracted wiring therefore adds less than a point. At 27 C and below the nfet is in its linear region (gds1 above gm1), and at 125 C it is near saturation, which is why R moves by a factor of two over the corners (2306 to 4699 ohm) while R/C moves by about a third. R/C is the R_load of the mixer sizing, which takes the same values from the schematic cell (Mixer sizing, Results).

## Tests

tests/test_ulpd_model.py holds the derivation to the hand resistance within 0.1% with every capacitance at zero, the model to a tt run that the tests make with ngspice on the case in tests/cases/ulpd_tt (the schematic cell at the provisional sizes with stated wiring), and the matrix model to the symbolic one when its capacitances are made reciprocal.

A second derivation, `fesmixcells.sizing.ulpd.nodal`, writes each element of a small-signal netlist into an lcapy netlist where it is connected and takes the impedance at K from lcapy's analysis, without the roles that the first derivation gives the two devices. Conductances become lcapy admittances (Y), capacitors stay capacitors (C) and each gm becomes a voltage-controlled current source (G). lcapy's G drives its current into its first node, the opposite of SPICE, so the device's source is written first. A number enters the netlist as the exact decimal of its float. A symbolic value is left as the element's name and put in after the analysis, because with a symbol for every value lcapy sometimes takes minutes on the tt case.

Written from the cell's own netlist with the model's symbols, the second derivation equals the first coefficient by coefficient. Written from each device's operating point in the tt case (`operating_point.small_signal`), it gives the same coefficients within 1e-6 as the model parameters do, so the folding of junctions and wiring into the model's slots is held as well. nodal refuses an unknown or short element, a port that is not a node of the netlist, a value that is not a finite number or expression, a netlist that lcapy cannot solve, an impedance that is not two poles and one zero, and one with no path to ground at DC.

The test of z_err_pct puts a 3% and a 7% error on two points of a |Z| that falls a hundredfold over the sweep, in both orders, with the larger error above or below the simulated value, and with the sweep forward and reversed. It must give 7% in every case, which is the largest relative error and not the largest error in ohms.

Three cases of the .ac comparison are listed misses (marked xfail). Exchanging every parameter of the two devices, or only their gm and gds together, leaves Z within the 10% limit, and exchanging the two gate-drain slots moves it by about 2%, so the comparison against .ac does not catch those three mistakes. The coefficient comparison against the second derivation catches the exchange of gm and gds and the exchange of the gate-drain slots (more than 1% apart in a coefficient, which the test requires). It cannot catch the exchange of every parameter, which describes the same circuit with A and K exchanged and gives the same coefficients. Exchanging only gm, or doubling either capacitance group, is caught by both.

The bench computes its figures with `figures` from the result of `operating_point.run`. tests/test_ulpd_bench.py runs the deck on the tt case at the bench's own current and holds the figures to the stretch limit. An error planted at 1 GHz must show in z_err_1g_pct, and one at the next point of the sweep must not. The figures must not change when the sweep is reversed, and a sweep without its 10 GHz point must be refused. The test also runs the script on the case as signoff would and requires it to print the same figures. It runs the script as a subprocess, with a run folder under the test's temporary folder, for each unset setting, a garbled supply, a missing netlist and a netlist without the ulpd cell. Each must give one line on standard error and the exit status of the bench's table (Parameters), and a refused setting must leave no run folder.
