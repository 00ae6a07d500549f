=============
Design review
=============

The findings of the design review of the architecture were taken into the
fesmixcells architecture as stated, and no requirement was eased. Each row
below names the test or run that covers its finding. A row whose cover is not
built yet names its open item in signoff/pending.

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
     - The noise bench's static_gain_db, compared once with conv.gain_db plus
       3.9 dB.
     - Open, ``plan:mixer:schematic``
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
     - The sizing script's test against a schematic conv run at every corner,
       and then the gain row after extraction.
     - Open, ``plan:mixer:sizing`` and ``mixer:spec:gain``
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
     - A noise contribution table from the noise bench at ss_hot and ff_hot,
       in the sizing report.
     - Open, ``plan:mixer:sizing``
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
     - Open, ``plan:primitives:pair``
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
     - Open, ``plan:mixer:sizing``
