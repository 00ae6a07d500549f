# fesmixcells

fesmixcells is a Python 3.11 library that writes Magic 8.3 Tcl for analog layout primitives on SKY130, and the receive-chain blocks built from them. The first block is a 2.5 GHz double-balanced Gilbert down-conversion mixer with ultra-low-power-diode (ULPD) loads. The library draws every device row from layers through its own geometry, writes one Magic script per cell, and writes each cell's SPICE netlist from the same parameters. Every transistor of a netlist carries the drain and source areas and perimeters of its drawn diffusion, so that the kit's models simulate its junction capacitance. The mixer exists as a schematic so far, in xschem, made of cells that the library writes from one sizes table. The three rows that meet at the mixer's X nodes (the RF pair, the switching quad and the bleed sources) are drawn as cells at the table's sizes, ahead of the mixer's top layout, and so are the mixer's two mirror banks. The unit-source array of the IF offset DAC is drawn at the sizes of its own study.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| ulpd | the ULPD load: a pfet_01v8 in n-well and an nfet_01v8 in an isolated p-well inside deep n-well, in series from A to K | A (supply side), K (IF side), VSS (substrate ring) |
| ring_ptap | a closed substrate guard ring of p-taps with local interconnect and metal 1 over it | VSS |
| pair | the RF pair, two nfet_01v8 in diffusion islands of their own, in two crossed rows inside a p-tap ring | XP XN GP GN SP SN VSS |
| quad | the switching quad, four nfet_01v8 in two crossed rows, each row on one shared IF drain, inside a p-tap ring | IFP IFN LOP LON XP XN VSS |
| bleed | the two cascoded pfet_01v8 bleed sources, interleaved, in one n-well inside an n-tap ring | VDD XP XN VBB VBC |
| mirror_nfet | the mixer's nfet mirror bank from IREF: the reference diode and the outputs into the pfet bank, the bleed reference and the cascode gate, interleaved on one diffusion inside a p-tap ring | VSS IREF VBP VBB VBC |
| mirror_pfet | the mixer's pfet mirror bank from VBP: the reference diode and the outputs into the RF and LO replicas, interleaved on one diffusion in an n-well inside an n-tap ring | VDD VBP VB LOCM |
| unit_array | the DAC's 63 cascoded pfet unit sources in a common-centroid grid of 9 rows by 7 columns, inside a ring of dummy units and an n-tap ring | VDD VBP VBC, and one output a unit (T1_0 to T7_7, B4_0 to B4_3, B2_0, B2_1, B1_0) |
| degeneration | the two source resistors of the RF pair, 56 res_high_po_1p41 units a side of the kit's generator in one array of 8 rows, P and N units alternating along each row, a dummy unit at each row end, inside a p-tap ring | SP SN VSS |
| gate_bias | the two 80 kohm strings from VB to the pair's gates, 8 series segments of the kit's resistor generator a side, inside a p-tap ring | VB GP GN VSS |
| coupling | the RF coupling capacitors, four cap_mim_m3_2 units a side of the kit's generator, top plates on the gates | RFP RFN GP GN |
| decoupling | one cap_mim_m3_2 each on VB, VBB, VBC and LOCM, top plates on the bias nets | VDD VSS VB VBB VBC LOCM |
| rf_replica | two fingers of the pair's own drawing with their cascode, over two units of the degeneration's unit, in p-tap rings | VB LOCM VSS |
| lo_replica | the LO replica's diode of two 1.25 um fingers over four series resistor segments, in p-tap rings | LOCM VSS |
| bias | the bleed reference, its cascode and the cascode gate's diode, pfets in one n-well inside an n-tap ring | VDD VBB VBC |
| trim_nfet, trim_pfet | the trim's two mirror banks, from ITRIM into VT and from VT into VBB | VSS ITRIM VT, and VDD VT VBB |
| mixer | schematic only: an instance of every cell above but the ring and the array, two of the ULPD | VDD VSS IREF RFP RFN LOP LON LOCM ITRIM IFP IFN |

In the ULPD cell the pfet's source is A and its gate is K. The nfet's drain meets the pfet's drain, its source is K, its gate is A, and its body is K through a p-tap ring inside the deep n-well. An n-tap ring on A sits in the n-well collar of the deep n-well and also holds the pfet. An outer p-tap ring on VSS ties the substrate, so that the cell's p-well is only isolated while the deep n-well is drawn. The cell is drawn at the mixer's sizes from the sizes table (nfet 7 um in one finger, pfet 16 um in four fingers, both 0.15 um long). The generator's defaults are the provisional sizes of the architecture (nfet 10 um in 4 fingers, pfet 20 um in 8 fingers), which the ULPD test case keeps.

The mixer's schematic places each of its cells as the subcircuit mixer_CELL with the cell's own netlist, so every cell of the mixer is drawn and signed off on its own. The resistors and MIM capacitors are drawn by the kit's Magic device generators, which each cell's Tcl calls. The document Mixer cells gives each cell's drawing and figures and the mixer's area estimated from them.

The pair, the quad, the bleed and the mirror banks are stacks of diffusion rows with routing channels between them. Each diffusion island ends in a dummy finger at both ends, whose gate, drain and source are all tied to the island's outer strip, so that it carries no current and LVS drops it. Each strip has local interconnect over its contacts and a metal 1 stripe into the channel above or below, where it lands on a metal 2 track of its net. Metal 3 straps at the sides join a net's tracks in different channels. Every cell reads its sizes from the sizes table and writes its netlist from the same sizes.

| Cell | Rows | Sizes |
|---|---|---|
| pair | upper row M1 then M2, lower row M2 then M1, one island of 28 fingers each, sources at both island ends and drains inside | 56 fingers of 2.5 um a device, L = 0.15 um |
| quad | upper row M1 and M4 on IFP, lower row M2 and M3 on IFN, the X sources inside each device | 4 fingers of 4 um a device, L = 0.15 um |
| bleed | two main rows of 40 fingers on a shared VDD source, pairs of fingers in ABBA order (BAAB on the second row), and two cascode rows of one island a side, crossed | main 40 fingers of 5 um a side, L = 1 um, cascode 40 fingers of 1 um a side, L = 0.15 um |
| mirror_nfet, mirror_pfet | one row of one island on a shared source, each finger of the sizes table drawn as two fingers of half its width on a drain strip of its own, the drain strips in an order symmetric about the centre | the table's fingers of 4 um, L = 2 um, drawn as fingers of 2 um (nfet bank 8, 2, 4 and 1, pfet bank 4, 10 and 4) |

The rows of the pair and of the bleed's cascodes are crossed (A then B above B then A), so both devices share one centroid and the mirror about the vertical axis maps P onto N. The pair's two rows are centred on one axis, each lower island under an upper one. Their X tracks change level half-way along, XN over XP on metal 3, so that no drain stripe passes a track of the other X net, and the pair's lower gate tracks and the quad's LO tracks cross at the axis in the same way. The pair's sources land on wide metal 2 tracks under metal 3 plates through via arrays, so that each side's source path in the cell is 0.23 ohm. The quad's rows put LOP on M1 (upper left) and M3 (lower right) and LON on M4 and M2, so each LO phase has a common centroid and XP and XN each take one side.

The pair's and the bleed's drains carry only local interconnect across the diffusion, with metal 1 from the diffusion's edge, because metal 1 stripes over both terminals put most of the drain-to-source capacitance on X. The quad keeps metal 1 over every strip, because its X strips are sources, and local interconnect alone would add tens of ohms there. The document Drawing study for X gives the figures behind these choices.

Each finger's gate is contacted at one end only, from a poly bar beside the island on the side away from the drains (the pair, the bleed's rows) or away from X (the quad). The bar carries poly contacts along its length under local interconnect. Between the stripes that cross the bar, via stacks at every other strip join it to the gate's metal 2 track. This strapping leaves 7.9 ohm of gate resistance on each device of the pair at 2.5 GHz, by the drawing study's estimate.

The unit-source array is drawn by its own module, because each unit holds two gate lengths on one island. A unit is the island dummy, main, cascode, cascode, main, dummy, so that its two halves share the output strip in the middle. The main gates run to a poly bar on one side of the island and the cascode gates to a bar on the other. The rows alternate in orientation, so that each channel serves the two rows beside it: the main gates' VBP track, a VDD track and an n-tap strip in one, and the cascode gates' VBC track between the two rows' output pins in the next. Each output is a pin on metal 2 under its unit. The document Mirror bank and unit-source array gives the placement, the bias and the study of the unit's size.

## Library

| Module | Contents |
|---|---|
| fesmixcells.rules | layout rule values in nm, keyed by their SkyWater rule names |
| fesmixcells.geometry | rectangles on Magic layers on the 5 nm grid, refusing widths under the rule minimum, and devices of the kit's Magic generators placed as subcells |
| fesmixcells.wiring | the resistance of drawn straps and via arrays from the kit's sheet and cut values |
| fesmixcells.magic | the Tcl writer, the batch run of Magic that saves the .mag and writes the GDS, and the extraction of one cell of a GDS in c mode with coupling capacitances |
| fesmixcells.extraction | the project's merged extraction, in which Magic merges the parallel fingers of each device and every merged device carries its finger count in mult, with the reader of extracted netlists |
| fesmixcells.netlist | the SPICE subcircuit writer |
| fesmixcells.primitives | the drain and source areas and perimeters of drawn diffusion strips (diffusion), the transistor row, the guard ring, the ULPD cell, the stacked rows with their channels (stack, with islands of one device and islands of two devices on a shared source in ABBA or ABAB order), the pair, quad and bleed cells, the mirror bank (mirror, with its symmetric order of drain strips), the unit-source array (array, with its common-centroid placement), the degeneration, the gate bias, coupling and decoupling (gate_bias, coupling, decoupling, passives), and the replicas and bias cell (replica, rf_replica, lo_replica, bias) |
| fesmixcells.degeneration_check | the degeneration's arrangement read back from its GDS: every row's dummy ends and lower heads on VSS, and P and N units alternating between them |
| fesmixcells.geometry_check | the check on GDS read back with the klayout module: a ring-only cell's ring, in a device group the dummy finger at both ends of every island and the closed ring around every gate, and in an array the ring of dummy units |
| fesmixcells.build | builds every cell into build/ (tcl, mag, gds, netlist) |
| fesmixcells.sizing.dac | the IF offset DAC's segmentation (seven thermometer cells of 8 units, binary cells of 4, 2 and 1), its unit current and the DNL spread that a unit's spread implies |
| fesmixcells.sizing.ulpd | the ULPD's small-signal impedance in the reference paper's form, derived with sympy, and derived a second time from a small-signal netlist by lcapy's netlist analysis |
| fesmixcells.sizing.operating_point | the ULPD bench deck, the reader of its operating point and the model parameters taken from it |
| fesmixcells.sizing.mixer | the mixer sizing: the sizes table from the design targets, the gain, quad current and headroom predicted at every corner, and the benches on the schematic or on the drawn rows' merged extractions with route allowances |
| fesmixcells.sizing.extraction_study | the merged extraction against signoff's extraction of the drawn rows at tt: the rows' DC currents and AC figures, every net's capacitance and junction area, the pair current's mismatch, and the mixer's conv, twotone and offset benches with their run times |
| fesmixcells.sizing.drawing | the drawing study for X: drawings of the pair, quad and bleed rows extracted in c mode, their capacitance on X by net, and their source resistance, gate resistance and area |
| fesmixcells.characterisation.degeneration | each side's drawn resistance from signoff's extraction against the schematic at tt and the four extreme corners, and the counted resistance of each side's joining metal |
| fesmixcells.characterisation.floorplan | each cell's area from signoff's report, their sum, and the mixer's outline estimated in the plan's bands and in a folded arrangement |
| fesmixcells.characterisation.unit_array | the unit's bias at the DAC's unit current, its spread against its area by Monte Carlo, and the writer of the unit bench's deck |
| fesmixcells.sizes | the reader and checker of the sizes table, fesmixcells/sizing/mixer_sizes.toml |
| fesmixcells.mixer | the mixer's cell netlists from the sizes table, and how the mixer joins them |
| fesmixcells.schematic | the xschem symbol of each mixer cell, the generator of xschem/mixer.sch and the batch netlist of it |
| fesmixcells.measure | the waveform and raw-file readers, the tone measurement, the dBm referral, the input-referred noise and its generators, the IIP3 with its floor and slope checks, the IF offset and the mirror banks' ratio errors of the benches |
| fesmixcells.post | the post command that the mixer benches share, which refuses a setting that is unset or not a positive finite number by name, measures the run folder that signoff names and prints the figures |

Generated layouts, GDS, netlists and sign-off output stay in build/, which is not committed.

## Tools

The project installs its Python packages itself, into .venv. The tools below are not installed by it. The tests need Magic, xschem, ngspice and the kit, and the sign-off needs all of them, on PATH or under $PDK_ROOT. .ci/run stops with one line naming a tool that is missing.

| Tool | Used for | On the team's chip machine | Upstream |
|---|---|---|---|
| Magic 8.3 | drawing every cell from its Tcl, the GDS, and extraction | 8.3.629 in /usr/local/bin | opencircuitdesign.com |
| netgen | lvs, run by signoff | 1.5.321 in /usr/local/bin | opencircuitdesign.com |
| xschem 3.4 | the mixer's schematic and its netlist | 3.4.7 in /usr/local/bin | xschem.sourceforge.io |
| ngspice 45 | every bench and the sizing deck | ngspice-45 in /usr/local/bin | ngspice.sourceforge.io |
| the sky130A kit | models, and the set-up of Magic and xschem | an open_pdks install under $PDK_ROOT (/opt/pdk) | open_pdks |
| signoff | the project's sign-off | /opt/signoff/bin | none, the machine's own command; the project neither contains nor edits it |
| make, patch | the commands below and the planted faults | Debian's packages | .ci/run installs them when missing |

The Python packages are numpy, sympy, klayout (the GDS reader of the geometry check), lcapy (the second derivation of the ULPD impedance, by netlist analysis) and pytest. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is an open item of signoff/pending, and the list is printed at the end of every sign-off run.

## Commands

| Command | What it does | Time on 2 cores |
|---|---|---|
| `make signoff` | sets up the Python environment, builds every layout and netlist, runs `signoff run` on every configuration in signoff/ (printing every 30 s how many bench runs signoff has measured, because it is silent while they run), runs the geometry checks, prints signoff/pending, and ends with the geometry checks' result and the verdict line of each configuration | 11 min 57 s |
| `make test` | sets up the Python environment and runs the tests | 5 min 14 s, of which 4 min 25 s are the tests |

The times are those of the two commands run one after the other on a clean clone at commit 875ab0f, limited to two processors (`taskset -c 0,1`) with an empty HOME. A .ci/run on a clean clone at the same commit took 18 min 1 s in all. A .ci/run on a clean clone at commit 0d54432, with every cell of the mixer drawn and signed off, took 21 min 3 s on two processors, of which the tests took 4 min 52 s, the mixer's spec step 522 s and the primitives' faults 56 s. The mixer's spec step took 599 s of the sign-off, against 281 s in the .ci/run at commit 15538cf. The conv deck at tt took at least 2.67 s of processor time on the mixer netlist of commit 875ab0f and at least 2.80 s on that of commit 9291b40, the least of four runs of each on one processor of the same machine, so the longer step comes from the machine and not from the netlist. The times in the next paragraph are of each command alone in a clone, limited to two processors while other runs used the machine's other processors, the drawing and extraction studies at commit 0fae035 and the sizing runs at commit 396fee7.

`make layout` only builds the cells, the mixer's symbols and xschem's netlist of the mixer, and needs no package beyond the standard library (2 s). `python -m fesmixcells.sizing.mixer` rewrites the sizes table, and with `--predict FOLDER` it also runs the sizing deck and the conv, noise and twotone benches at every corner and prints the tables of the document Mixer sizing (5 min 0 s). `--set NAME=VALUE` changes a design target for a trade run, whose table goes into FOLDER, and `--crossings` runs the crossings of the passives and the supply instead of the locked corners (2 min 21 s). `--rows` draws every cell of the mixer at the table's sizes, extracts each merged, and runs the sizing deck and the benches with these extractions in place of the schematic cells and with the route allowances of the floorplan, and prints each route's net's capacitance inside the cells. `--jobs N` limits the ngspice runs at a time, and without it the run takes one for each processor that the process may use. `--help` lists the names that `--set` takes. While the benches run, a line on stderr names each run as it ends. After its tables every `--predict` run checks each of its corners: the noise bench's static gain against conv and pi/2 within 2 dB (design review R1), the predicted gain against conv within 1.5 dB (design review R2), and the pair's and the quad's drain-to-source voltage against the Budgets' floors of 0.20 V and 0.15 V and over their saturation voltage (design review R16). It prints one line on stderr for each corner past a bound and then exits with status 1. A design target or size that is zero, not finite, negative or not whole where it must be is refused by name in one line. `python -m fesmixcells.sizing.drawing FOLDER` draws and extracts every drawing of the rows at X in FOLDER and prints the tables of the drawing study (5 s). `python -m fesmixcells.characterisation.degeneration FOLDER` compares the degeneration's sides from build/extracted/degeneration.spice, which `signoff extract signoff/primitives.toml degeneration` writes (4 s). `python -m fesmixcells.characterisation.floorplan REPORT GDS` prints the area tables of the document Mixer cells from signoff's report.json of the primitives and the GDS folder. `python -m fesmixcells.characterisation.unit_array FOLDER` runs the unit-spread study of the unit-source array at five unit sizes and prints its table and the chosen unit's headroom (39 s at commit 62fb1ab), and with `--bench` it also writes benches/unit/unit.sp at the chosen size's bias. `python -m fesmixcells.sizing.extraction_study FOLDER` runs the comparison of the merged extraction with signoff's on the GDS that `make layout` writes into build/gds (22 min 13 s, most of it one two-tone run on one transistor a finger) and exits 1 if any comparison fails.

## Benches

| Bench | Cell | What it prints |
|---|---|---|
| ulpd (benches/ulpd.py) | ulpd | z_err_pct, the largest error of the symbolic \|Z\| against ngspice .ac from 10 MHz to 10 GHz, z_err_matrix_pct, the same for a nodal model with the devices' full capacitance matrices, and dc_err_pct, the symbolic DC value against the slope of a DC sweep, all at the planned quad current of the mixer sizing (0.75 mA) |
| conv (benches/conv) | mixer | gain_db, the differential IF peak at 250 MHz over the differential RF peak at 2.5 GHz, idd_ma, the mean supply current with IREF, and lo_if_db, the LO at the LO pins over the LO at the IF pins, from a coherent window of two 4 ns periods after 4 ns of start-up |
| noise (benches/noise) | mixer | vn_nv, the output noise density at 250 MHz over the gain of an .ac run from the differential RF input, with LOP and LON held at LOCM plus and minus half the LO peak, and static_gain_db, that gain |
| twotone (benches/twotone) | mixer | iip3_dbm, from the worse IM3 product at 230 or 290 MHz for two tones of p_tone_dbm, im3_slope, its growth in dB per dB against a second run 5 dB lower, and floor_margin_db, the least height of an IM3 product over the floor, from a Hann-weighted 100 ns window after 300 ns of start-up |
| offset (benches/offset) | mixer | vos_mv, the mean differential IF voltage over 9 LO periods after 4 ns of start-up, with the LO running and the RF inputs grounded |
| unit (benches/unit) | unit_array | iout_ua, the output current of the LSB unit B1_0 at the centre, iout_edge_ua, that of T1_0 beside the dummy ring, and iout_mean_ua, the mean of all 63 units, with the gates at the DAC's unit current and every output at 1.0 V |
| mirror (benches/mirror) | mirror_nfet, mirror_pfet | ratio_err_pct, the largest error of any output against its nominal ratio to its bank's reference, and each output's error, with every output held by a voltage-controlled source at the voltage of its net in the mixer's schematic, which runs in the same deck |

The documents in doc/ are ULPD small-signal impedance (the ULPD derivation and its figures per corner), Mixer sizing (the mixer's sizing, bench figures, noise budget and trade table), Drawing study for X (the drawings of the rows at X, their figures and the choice among them), Mirror bank and unit-source array (the two primitives, their benches, the unit's spread against its area and the DAC's DNL) and Design review (the test or run that covers each finding of the design review).

## Sign-off

signoff/primitives.toml includes the locked primitives limits and lists every cell of the Cells table but the mixer for drc, lvs and pex. It runs the unit bench on the extracted array on 40 mismatch samples at tt for the binding row unit_spread, and at every corner the ulpd bench on the extracted ULPD for the stretch row ulpd_model and the mirror bench on the extracted banks for the stretch row mirror_ratio. Its fault entries plant five patches of tests/faults in a copy of the project.

| Fault | Patch | Must fail |
|---|---|---|
| ulpd_body_substrate | removes the deep n-well from the ULPD generator | lvs of the ULPD |
| lo_gate_swap | gives the quad's lower row the gates of its upper row, in the layout only | lvs of the quad |
| pair_ring_removed | draws the pair's ring into a layout that is thrown away | the geometry check of the pair |
| array_dummy_unit_active | draws the dummy unit at the left end of the array's third row as an active unit | the geometry check of the array with --dummy-ring |
| degeneration_units_swapped | exchanges the sides of two neighbouring units of the degeneration's third row, which LVS cannot see | the degeneration check |

The ring-only cell holds no device, which signoff's lvs cannot match, so that item stays open under a 'tool:' row and `python -m fesmixcells.geometry_check build/gds/ring_ptap.gds --cell ring_ptap --net VSS` stands in for it. That check refuses a cell that holds a transistor gate, since it stands in for that cell's lvs, and requires one closed, rectangular loop of tap diffusion with closed local interconnect and metal 1 loops over it, contact and mcon cuts on every side, and the label of the net given with --net on the metal 1 over the tap. --cell and --net are required, and a GDS that does not hold the named cell fails, whatever else it holds. A pass prints one line on stdout, and every problem prints one line on stderr and gives exit status 1. `make signoff` also runs the check with `--devices` on every transistor cell (the pair, the quad, the ULPD, the bleed, the two mirror banks, the RF and LO replicas, the bias cell and the two trim banks), and `python -m fesmixcells.degeneration_check build/gds/degeneration.gds --cell degeneration` on the degeneration. It requires that the first and last gate over every diffusion island have one net on both sides, and that a closed tap loop with the same metal and cuts holds every gate. On the unit-source array it adds `--dummy-ring`, which finds the grid of islands by their lower and left edges and requires every gate over an island of the outermost rows and columns to have its poly on the net of the diffusion on both of its sides. A grid of fewer than 3 rows or columns is refused.

signoff/mixer.toml includes the locked mixer limits, lists the mixer with no layout yet and build/netlist/mixer.spice as its schematic, and runs the conv, noise and twotone benches at every corner and the offset bench on 40 mismatch samples at tt. The mixer is specified at a 1.8 V supply. At 1.62 V it fails the gain row at ss, -40 C and at ss, 125 C, and meets every row at ff, 125 C. Until the layout exists the gain, supply, noise, IIP3 and offset rows are met on the schematic only, and they stay in signoff/pending with the rows that wait for the layout and the Verilog-A model.
