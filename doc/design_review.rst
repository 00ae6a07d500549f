=============
Design review
=============

The findings of the design review of the architecture (R1 to R7), of its
review of the bleed alternative and the third planning point (R8 to R11) and
of its review of the mixer layout plan (R12 to R15) and of its review of the
top cell's plan (R16 to R20) were taken into the fesmixcells architecture as
stated, and no requirement was eased. Each row
below names the test or run that covers its finding. A row whose cover is
not built yet names its open item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 28 24 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1, static LO
     - With AC-coupled LO pins the coupling capacitors are open at the .noise
       operating point, so all four quad gates sit at the replica level and
       the static gain is zero. The noise figure is then unbounded at every
       corner, and the bandwidth bench fails in the same way.
     - high
     - The LO is DC-coupled and the replica's level is brought out at LOCM.
       Benches centre the LO on LOCM, and the noise and bandwidth benches hold
       LOP and LON at LOCM plus and minus 0.281 V. The noise bench prints its
       static gain.
     - The noise bench's static_gain_db, compared at tt with conv.gain_db
       plus 3.92 dB within 2 dB by tests/test_noise.py, which also plants a
       balanced LO (tests/faults/noise_lo_balanced.patch) and one held 50 mV
       either side of LOCM (noise_lo_weak.patch). Every sizing run
       (``--predict``) makes the same check at each of its corners and exits
       with status 1 past it, which tests/test_predict.py holds.
     - Covered on the schematic, and open on the drawn rows. The static gain
       exceeds conv and pi/2 by 0.72 to 1.82 dB at every corner on the
       schematic (Mixer sizing, the sizing run at commit 6f8d6c6). With
       ``--rows`` it exceeds them by 2.05 dB at ss_hot and 2.12 dB at ff_hot,
       and that run is refused (Mixer sizing, Figures on the drawn rows). The
       balanced LO leaves no gain, which the noise measurement refuses, and
       the weak LO falls about 10 dB short, which the switching check
       refuses.
   * - R2, conversion gain
     - The prototype's 3.0 dB had a 0.8 V LO, no coupling network, ideal bleed
       sources and no parasitics. The locked 0.56 V LO, the coupling divider,
       the capacitance at X and extraction leave about 1.5 to 1.8 dB at tt. A
       quad carrying less than about 0.6 mA cuts off near each LO crossing.
     - high
     - Sizing applies the coupling and C_X factors and the locked LO drive,
       with C_X from an extraction of the drawn rows. The plan takes 2 pF
       coupling, a cascoded bleed, a quad current of at least 1.5 C_X A omega
       and more pair current from the supply margin. The schematic targets
       4 dB at the worst corner before layout.
     - The sizing script's prediction against a schematic conv run at every
       corner, and then the gain row after extraction.
     - Partly covered. ``python -m fesmixcells.sizing.mixer --predict`` gives
       the prediction and the conv figure side by side at every corner
       (Mixer sizing), and exits with status 1 where they lie more than
       1.5 dB apart. The schematic conv bench gives 5.71 to 7.29 dB in
       ``signoff run signoff/mixer.toml`` at commit eeda939, at most 1.18 dB
       from the prediction. With ``--rows`` the benches take the drawn rows'
       merged extractions and give 5.68 to 6.58 dB, and the prediction lies
       1.66 to 1.99 dB over conv at ff_cold, ff_hot and the ff, 125 C,
       1.62 V crossing, so that run is refused. The gain row after
       extraction waits for the layout (``plan:mixer:layout``,
       ``mixer:spec:gain``).
   * - R3, noise at 125 C
     - The prototype's 4.0 nV/sqrt(Hz) at tt_hot already used the whole
       364 ohm per side. The gate bias resistors, the bleed device and the
       degeneration at ss_hot raise the estimate to 4.1 to 4.3 nV/sqrt(Hz).
     - high
     - The budget is drawn up at ss_hot and ff_hot with every contributor
       named. The plan takes 2 pF coupling with bias resistors of at least
       80 kohm, a separate bleed allocation, a smaller degeneration paid for
       from the IIP3 margin and more pair current. The schematic targets
       3.5 nV/sqrt(Hz) at the worst corner.
     - The noise budget of Mixer sizing, from the noise bench's own
       generators at ss_hot and ff_hot in
       ``python -m fesmixcells.sizing.mixer --predict build/sizing`` at
       commit b332047, with the degeneration's share also in closed form.
     - Covered on the schematic. The worst corner is ss_hot at
       3.17 nV/sqrt(Hz), under the 3.5 nV/sqrt(Hz) target. The pair gives
       61% of the output noise power, the bleed 13 to 15%, the degeneration
       11 to 13%, the ULPD loads 9 to 12% and the gate bias resistors under
       1%. The row after extraction waits for the layout
       (``mixer:spec:noise``).
   * - R4, split-diffusion pair
     - The pseudo-differential RF pair has four diffusion nets (two sources on
       separate degeneration, X and Y). Strips shared between A and B fingers
       would short the sources or X to Y, so LVS fails and the degeneration
       is lost.
     - high
     - The pair primitive has a split-diffusion mode with each device in its
       own islands, interleaved in ABBA order, and a shorted dummy finger at
       every island end. The geometry check expects these dummies.
     - LVS of the RF pair instance in signoff/primitives.toml, and the
       geometry check's test.
     - Covered. The pair cell draws each device in diffusion islands of its
       own, with a shorted dummy finger at both ends of every island, and
       ``signoff run signoff/primitives.toml`` matches its 2 devices and 7
       ports in lvs (at commit 7ad5529). ``python -m fesmixcells.geometry_check
       build/gds/pair.gds --net VSS --devices`` finds a dummy at both ends of
       every island in ``make signoff``, and tests/test_geometry_check.py
       removes a dummy from the first and from the last island, and leaves
       an island with no gate, each of which the check names.
   * - R5, DAC common-mode current
     - A 0.3 mA steering DAC puts 0.15 mA into each IF node at every code,
       which is 40% of the ULPD current. Cutting the bleed to suit fails the
       mixer's gain row alone, and keeping it leaves the trimmed mixer at an
       operating point that no row measures.
     - high
     - The full scale is at most 0.15 mA and is sized from the range row. The
       DAC returns a copy of its per-side common-mode current into the
       mixer's ITRIM input, so each bleed drops by the same amount only when
       the DAC is attached.
     - The mixer's gain, noise and offset benches run with the DAC attached
       at codes 0, 31, 32 and 63.
     - Open, ``plan:ifdac:dac``
   * - R6, ULPD body fault
     - The ULPD cell had no substrate tie. With the deep n-well removed the
       p-well joins a substrate that is tied only to IF, so the extracted cell
       equals the schematic and the fault passes LVS.
     - medium
     - The ULPD cell has an outer substrate ring on a VSS port, and the fault
       is planted as the removal of the deep n-well. The removal then shorts
       IF to VSS.
     - The fault entry in signoff/primitives.toml, whose fault check must
       fail LVS.
     - Covered. The sign-off run of signoff/primitives.toml reports the fault
       caught by lvs of the ULPD cell, with K and VSS shorted.
   * - R7, degeneration resistor
     - One res_high_po_1p41 unit carries about 255 ohm of end resistance,
       which moves by about 109 ohm over the resistor corners. A 60 ohm
       design then spreads to 68 to 80 ohm at ss and 42 to 53 ohm at ff.
     - medium
     - Rs and its replica are built from copies of one unit device in
       parallel. The drawn Rs at each corner enters the sizing script and
       every budget.
     - The sizing script's test of the drawn Rs against an ngspice .op of the
       resistor at the ss and ff corners.
     - Covered. tests/test_sizing.py compares the sizing's drawn Rs, from an
       .op of the bank at its planned current, with the slope of a DC sweep
       of the same bank at ss_cold, ss_hot, ff_cold and ff_hot, within 2%.
       The drawn Rs enters every predicted figure.
   * - R8, resistor bleed
     - A resistor bleed does not follow the pair current, which is a copy of
       IREF. At ss, -40 C with low passives it reaches the pair current and
       starves the quad, and at ff, 125 C with high passives it falls to
       about 1 mA, so the ULPD current doubles and the gain drops.
     - high
     - The resistor bleed is rejected. The bleed is a cascoded pfet source
       from the same reference, set to the pair current less the quad current
       required.
     - The crossings study, and the quad current at every corner in the
       sizing report.
     - Partly covered. Each bleed is 40 fingers of the bleed reference,
       mirrored from IREF, and the sizing report gives the pair, bleed and
       quad currents at every corner (Mixer sizing). The crossings
       study runs on the schematic with ``--crossings``. The bleed tracks the
       pair there, and the quad falls 1.2% under its floor at ss, -40 C with
       low passives, which stays listed under ``plan:mixer:crossings``.
   * - R9, quad current floor
     - Every planning point left the quad 0.3 to 0.45 mA a side, under the
       plan's floor of 1.5 C_X A omega, and the sizing factor left out the
       bleed's conductance at X.
     - medium
     - The sizing holds the quad current to the floor with C_X from an
       extraction, and the node-X factor includes every conductance at X.
     - The sizing report's quad current against the floor at every corner,
       and the gain row after extraction.
     - Covered as R13 changed it. The node-X factor takes the pair's, the
       bleed's and the idle quad device's conductances, and the floor is
       printed with C_X from the drawn rows' extraction and the X route
       (Mixer sizing, Sizing on the drawn rows). The quad carries 0.67 to
       0.76 of it there, and the gain, noise and IIP3 targets hold with the
       quad where it is, because R13 made the floor a diagnostic.
   * - R10, schematic noise target
     - Both compared planning points miss the schematic noise target of
       3.5 nV/sqrt(Hz) (3.68 and 3.78 at ff_hot).
     - medium
     - The third planning point records a second sizing. The schematic
       target stays 3.5 nV/sqrt(Hz).
     - The noise bench at every corner in ``signoff run
       signoff/mixer.toml``, and the trade table of Mixer sizing (seven
       sizings on the drawn rows at commit e2a5826, with the noise and the
       IIP3 at their worst corner and crossing).
     - Covered on the schematic and on the drawn rows. The chosen sizing
       (10 ohm of degeneration) gives 2.15 to 3.03 nV/sqrt(Hz) with an IIP3
       of at least 0.78 dBm on the schematic, and at most 3.08 nV/sqrt(Hz)
       with at least 1.13 dBm on the drawn rows, so the noise target and an
       IIP3 of -1 dBm hold together. The row after extraction waits for the
       layout (``mixer:spec:noise``).
   * - R11, unit formula
     - The unit formula 278 + 230 l ohm was said to be low for 0.5 um units,
       because the kit's head resistance has a voltage coefficient.
     - low
     - Not confirmed. ngspice gives 393.0 ohm for a 0.5 um unit at tt with
       10, 40, 100 and 400 mV across it, which is the formula's value. The
       formula is stated for tt only, and every corner's degeneration comes
       from an .op of the drawn bank.
     - tests/test_unit_resistor.py, which runs that unit at the four voltages
       and holds each within 0.5% of the formula and all four within 0.1% of
       each other, and R7's test of the drawn degeneration against .op at ss
       and ff.
     - Covered by both tests. The sizing uses the formula only to choose the
       unit length (1.225 um for 56 units of 10 ohm), and every figure takes
       the drawn Rs from the .op.
   * - R12, junction areas
     - The schematic's transistors carry no drain and source areas or
       perimeters, so the kit model takes no junction capacitance. The
       schematic read 6.48 dB at tt and 5.27 dB at ss_cold, and 6.20 and
       4.91 dB with the areas that the kit's own symbols give.
     - medium
     - The netlist writer gives each transistor the areas and perimeters of
       its drawn diffusion.
     - A test of one row's written areas against Magic's extraction of the
       same row, and the sizing report's figures.
     - Covered. tests/test_junctions.py holds the written areas and
       perimeters of a plain row of three and of four fingers within 1% of
       Magic's extraction of the row, and the pair's drain with them. The
       schematic with the areas reads 6.23 dB at tt and 4.95 dB at ss_cold
       at the 15 ohm sizing (Mixer sizing, Junction areas, at commit
       eeda939).
   * - R13, capacitance at X
     - X carried about 51 fF in the library's plain rows against a 15 fF
       allowance, 24.6 fF of it between the pair's drain and source stripes.
       With every drawn parasitic the gain at ss_cold was 3.28 dB, 0.28 dB
       over the row, and holding the quad at its R9 floor dropped it to
       2.64 dB.
     - high
     - The sizing is closed on the extracted drawn rows before the top cell
       is drawn. The pair's drawing is chosen for the least drain-to-source
       coupling, after at least three drawings have been extracted. The R9
       floor becomes a printed diagnostic. The target stays 4 dB at every
       corner.
     - The sizing report on the extracted rows at every corner and at the
       crossings, and then the gain row after extraction.
     - Covered in part. The drawing study chooses drains on local
       interconnect only, 93 aF/um from drain to source against 171 aF/um
       with metal 1 over both terminals, and puts 33.66 fF of wiring on XP
       (commit 7ad5529). ``python -m fesmixcells.sizing.mixer --predict
       FOLDER --rows`` runs the benches on the merged extractions of the
       drawn rows with stated route allowances, and its trade of seven
       sizings at every corner and crossing chose 10 ohm of degeneration.
       It gives at least 5.68 dB at the corners and 4.78 dB at the
       crossings (Mixer sizing, Sizing on the drawn rows, at commit
       eeda939). The gain row after extraction waits for the layout,
       ``plan:mixer:layout``.
   * - R14, merged extraction
     - Magic's extraction writes one transistor a finger. A 41 ns two-tone
       run took 69.5 s on such a netlist against 5.1 s on the schematic, so
       the two-tone bench alone would take about 65 minutes on 2 cores.
     - high
     - The benches simulate the project's own merged extraction, with mult
       equal to the finger count, compared once at tt with signoff's
       extraction.
     - The comparison at tt (gain and IIP3 within 0.1 dB, offset sigma
       within its sampling error) and the time of .ci/run on 2 cores.
     - Covered at tt. fesmixcells.extraction merges the fingers and
       writes mult on every merged device. The extraction study at commit
       e48697b gives the mixer's conversion gain within 0.002 dB, its IIP3
       within 0.005 dB and its offset sigma over 40 samples at 0.982 of
       signoff's extraction's, within the 95% bound of 0.731 to 1.369. The
       whole two-tone deck took 85.9 s against 732.0 s (Mixer sizing,
       Merged extraction). The benches of .ci/run
       simulate the schematic only until the mixer's layout exists. The
       unit-source array's unit_spread runs on signoff's own extraction,
       one device a finger, so no device is merged and every finger draws
       its own mismatch at its own area (Mirror bank and unit-source
       array, Unit bench).
   * - R15, mirror of a one-row pair
     - A pair drawn in one row in ABBA order is its own mirror image, so XP
       joins the outer islands and XN the inner ones. With 14-finger islands
       their trunks are about 24 and 8 um, about 1.4 fF apart.
     - low
     - The pair is drawn in two crossed rows, AB above BA, which the mirror
       maps P onto N.
     - The extraction's XP and XN capacitances within 1 fF.
     - Covered. The pair and the bleed cascodes are drawn in crossed rows,
       and the drawing study gives XN less XP of 0.01 fF for the pair,
       0.00 fF for the quad and -0.03 fF for the bleed, 33.64 fF on XN and
       33.66 fF on XP in all (at commit 7ad5529). After the redraw of the
       pair and the quad they give 33.51 fF on XP and 33.58 fF on XN (the
       drawing study at commit bd14db5). tests/test_drawing.py holds the
       chosen rows' XP and XN within 1 fF.
   * - R16, LO replica
     - The plan drew the LO replica as one 4 um quad finger at 25 uA, so
       LOCM and X sat 50 to 74 mV lower than the sized replica set them, and
       each extra head of its resistor's segments adds about 7 mV that LVS
       cannot see.
     - high
     - The LO replica is drawn at the table's fingers, the heads of every
       segment are counted in its resistor and written in the schematic, and
       the pair's and the quad's drain voltage and saturation voltage are
       printed at every corner and crossing against the Budgets' floors.
     - The sizing report with every cell drawn, at every corner and
       crossing.
     - Covered on the drawn cells. The LO replica is two fingers of 1.25 um
       over four segments of 14.01 um, whose eight heads the sizing counts
       (56.04 um, 14,001 ohm at tt against 14,000 ohm for its 0.35 V at
       25 uA), and the schematic writes the four segments.
       tests/test_replica.py holds the count. The sizing report prints the
       pair's and the quad's VDS, Vdsat and VDS less Vdsat and refuses a
       corner under a floor, which tests/test_predict.py holds just past
       each floor. With every cell drawn and the level raised from 0.30 V
       to 0.35 V, both floors hold at the seven corners and three
       crossings, the pair's with 1 mV to spare at ss, -40 C with low
       passives and the quad's with 2 mV at ss_cold (Mixer sizing, LO
       replica level, at commit 4c0ba66). The schematic misses the pair's
       floor at that crossing by 7 mV (commit 38a5737).
   * - R17, quarter-width pair fault
     - The fault rf_pair_quarter cut the pair to 14 fingers, which the pair
       cell refuses, so the faulty build crashes and can never fail
       spec:gain.
     - high
     - The fault cuts the finger width from 2.5 um to 0.625 um at 56
       fingers, and the RF replica follows the same entry.
     - The fault entry of signoff/mixer.toml, run once at the seven corners
       before it lands.
     - Open until the top cell, ``plan:mixer:rf_pair_quarter``. The RF
       replica takes the pair's finger width and length from the pair's
       entries of the sizes table, which tests/test_replica.py holds at
       0.625 um by 0.18 um.
   * - R18, unshared source resistance
     - The pair cell joined its source tracks by one via2 cut at each end of
       a 0.4 um metal 3 strap, about 2.7 ohm a side that the RF replica does
       not share. Each such ohm takes about 31 uA from the pair and so from
       the quad.
     - high
     - The whole unshared source path is at most 0.5 ohm a side, the pair's
       straps are via arrays on wide metal 3, the bleed is fed from both long
       edges, the RF replica sits beside the degeneration on its VSS, and an
       extraction with wire resistance at tt holds the quad current within
       3%.
     - The drawn squares and cuts of each path, and the rc comparison at tt.
     - Covered in the cells, and open for the top cell's routes and the rc
       comparison (``plan:mixer:layout``). Counted from squares and cuts,
       the pair's source path is 0.230 ohm a side (2.874 and 2.816 ohm
       before) and the degeneration's joining metal 0.047 ohm, 0.277 ohm in
       the cells, which leaves 0.223 ohm to the route (Mixer cells, Pair and
       quad). tests/test_pair_quad.py holds the count against hand counts
       of one strap and of one- and two-cut landings.
   * - R19, runs on the extraction
     - The new characterisation package was to run the specification's
       benches on the extraction at the locked corners, which is what
       signoff runs.
     - medium
     - The figures of the extracted mixer at the locked corners are read
       from signoff's report.json, and the project's runs cover only what
       signoff does not run.
     - The package's contents at the landing.
     - Open until the top cell. The drawn-cell sizing runs on the cells'
       own merged extractions with route allowances, which signoff does not
       run, and no bench of the project's own runs on an extraction of the
       mixer.
   * - R20, IF and LO symmetry of the quad
     - No drawing of the quad mirrors its X, LO and IF pairs at once, and
       the drawn quad coupled LOP 1.07 fF to IFP and 1.53 fF to IFN. The
       bleed is one cell, not two halves beside the quad.
     - low
     - IF is the quad's self-symmetric pair and rises on the axis over the
       quad on metal 4, the quad is redrawn so that each LO net couples
       equally to IFP and IFN within 0.1 fF, and the bleed is placed whole
       above the quad.
     - The net budget table of the extraction (IFP and IFN within 1 fF, LO
       balance within 0.5 fF).
     - Covered in the quad, and open for the top cell. The redrawn quad
       couples LOP 1.07 fF to IFP and 1.06 fF to IFN, and LON 1.07 fF and
       1.11 fF (the drawing study at commit bd14db5), and
       tests/test_pair_quad.py holds each within 0.1 fF. The IF route on the
       axis, the bleed's place and the net budget table wait for the top
       cell.
