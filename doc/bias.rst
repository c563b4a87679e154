The PTAT bias cell dai_bias
==========================

``dai_bias`` makes the reference current of the whole block. Its schematic is written from ``specs/dai_bias.design.toml`` into ``build/dai_bias/dai_bias.spice`` by ``dawn-gyrator build``, and its layout into ``build/dai_bias/dai_bias.gds`` by the same command. The trim cell ``dai_trim`` carries its current into ``dai_core`` in the block ``dai``, as the note *The trim cell dai_trim and the block dai* describes. Its mirror has eight units per branch, and each leg of the trim cell's IL DAC is one more such unit. The sizing step sets the lengths of the two resistors (note *Sizing dai_core from the spec file*).

Circuit
-------

Two branches share a PMOS mirror. In the first, the diode-connected NMOS MN1 sits on one pnp_05v5, Q1. In the second, MN2 shares MN1's gate and sits on the resistor over eight pnp_05v5 in parallel, Q8_1 to Q8_8, each a separate kit instance because the kit's ``mult`` does not multiply the device. MN1 and MN2 hold the top of the resistor at Q1's emitter, so the resistor carries the difference of the two emitter-base voltages, UT·ln 8, and each branch carries UT·ln 8/R, about 0.5 µA at 27 °C. A third PMOS leg gives the cell's output ``iref``.

The resistor is R1, a res_xhigh_po_0p35 of 2.47 µm, in series with R2, five res_high_po_0p35 segments of 17.65 µm, 106.8 kΩ in all at tt 27 °C. The section *Compensation of the resistor's coefficient* gives the reason for the pair.

The zero-current state is also a solution, so the cell has a start-up branch. A leaker of four long PMOS in series lifts the node ``kick`` while the cell is off, and the NMOS MSkick on ``kick`` then pulls ``pbias`` down, which starts both branches. Once MN1's gate voltage rises, the long NMOS MSsense takes the leaker's current and ``kick`` falls, which turns MSkick off. MSsense is long, 0.42/8 µm, so that the small gate voltage of the cell that is still off, set by leakage through MN1 and Q1, does not turn it on before the cell has started.

The mirror and the NMOS pair are low-threshold devices near weak inversion, because the second branch stacks a PMOS, MN2 and R1 over a pnp's emitter-base voltage under 1.8 V at −40 °C.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - ``pbias``
     - gate of the PMOS mirror, for the DAC legs
   * - ``nbias``
     - gate of the NMOS pair
   * - ``iref``
     - output leg, one branch current sourced from ``vdd``
   * - ``vdd``
     - 1.8 V supply
   * - ``vss``
     - ground, and the collectors and bases of the PNPs

Compensation of the resistor's coefficient
------------------------------------------

The kit's model file states a temperature law for each part of both resistors, 1 + tc1·d + tc2·d² with d the temperature less tnom.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Part
     - tc1 (1/K)
     - tc2 (1/K²)
     - tnom (°C)
     - In ngspice
   * - res_xhigh_po body
     - −2.47e-3
     - 2.7e-6
     - 25
     - held flat
   * - res_high_po body
     - +0.514e-3
     - 1.22e-6
     - 30
     - applied
   * - res_high_po head
     - none
     - none
     -
     - flat

The res_xhigh_po tc1 is −1.47e-3 less 5e-7 times its sheet resistance of 2000 Ω. Its body is a behavioural resistor, which ngspice holds flat, so a bias of res_xhigh_po alone would carry 1.32 times the simulated current at 125 °C on silicon. We take its heads, about 1% of R1, at the body's law. A line fitted to R1 over its length puts the heads below zero, because the body's effective length is 0.06 µm short of the drawn one.

R2's positive coefficient offsets R1's negative one. The sizing step fits each resistor's heads and body per µm from two lengths in ngspice at tt 27 °C. It then solves two linear conditions for the two lengths, the series value and a stated first-order coefficient of zero at 27 °C, with the heads of every R2 segment counted. It scales the series value until the branch current is within 0.2% of its target. R2 is 92.4 kΩ with its heads, 5.1 times R1's 18.0 kΩ.

On silicon the pair is flat to first order, and the second-order terms leave it 1.4% higher at 125 °C and 0.6% higher at −40 °C than at 27 °C. In ngspice R2's coefficient is applied and R1's is not, so the simulated series value is 4.9% higher at 125 °C and 2.3% lower at −40 °C. By these figures the current on silicon is 1.035 times the simulated one at 125 °C and 0.971 times at −40 °C, and the temperature study below gives 1.033 and 0.972. ``tests/test_bias.py`` checks the stated coefficients against the kit's model file and the pair's lengths and currents against hand figures.

Results
-------

``dawn-gyrator bias specs/dai.toml --samples 30`` runs the cell's schematic at the fifteen corners, and with ``--netlist`` it runs a netlist of the cell, here the one that ``signoff extract signoff/dai.toml dai_bias`` writes from the layout. Each run takes the operating point with ``iref`` into 0.9 V and a supply ramp from zero over 10 µs and over 1 ms with no nodeset or initial condition. ``t_settle_us`` is the time from the end of a ramp until the supply current stays within 2% of its final value, and ``i_final_ratio`` is that final current over the operating point's. The command bounds them as the spec's rows ``startup`` and ``startup_current`` bound the block's, and bounds ΔVBE within 10% of the hand figure k·T·ln 8/q. It marks each figure outside its bound and names the worst corner of each. A netlist that lacks ``e1``, ``e8`` or ``rtop``, which the operating point reads, is refused before any simulation.

The operating point takes a nodeset near the running state. Without it, the op of the extracted cell at ff 27 °C landed in the zero-current state with ``rtop`` at megavolts, and ``tests/test_bias.py`` keeps that case.

Run P1 is the schematic and run P2 the extracted netlist, both of the sized pair of resistors. The table gives P2's figures, with P1's iref beside them. Settling is the longer of the two ramps', and the final ratio the one further from 1.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10

   * - Corner
     - iref, P1 (µA)
     - iref, P2 (µA)
     - Supply (µA)
     - ΔVBE (mV)
     - Hand (mV)
     - Error (%)
     - t_settle (µs)
     - Final ratio
   * - tt_m40
     - 0.3771
     - 0.3771
     - 1.2588
     - 40.18
     - 41.78
     - −3.83
     - 0.310
     - 0.99983
   * - tt_27
     - 0.5000
     - 0.5000
     - 1.6212
     - 54.45
     - 53.78
     - +1.24
     - 0.210
     - 1.00005
   * - tt_125
     - 0.6619
     - 0.6621
     - 2.1032
     - 75.23
     - 71.35
     - +5.44
     - 1.230
     - 0.99963
   * - ss_m40
     - 0.3739
     - 0.3740
     - 1.2328
     - 38.88
     - 41.78
     - −6.93
     - 0.410
     - 0.99938
   * - ss_27
     - 0.5042
     - 0.5041
     - 1.6151
     - 53.49
     - 53.78
     - −0.54
     - 0.210
     - 0.99982
   * - ss_125
     - 0.6715
     - 0.6717
     - 2.1143
     - 74.42
     - 71.35
     - +4.30
     - 0.130
     - 0.99999
   * - ff_m40
     - 0.3763
     - 0.3763
     - 1.2745
     - 41.22
     - 41.78
     - −1.34
     - 0.290
     - 0.99974
   * - ff_27
     - 0.4933
     - 0.4933
     - 1.6195
     - 55.24
     - 53.78
     - +2.71
     - 0.210
     - 1.00002
   * - ff_125
     - 0.6559
     - 0.6561
     - 2.1006
     - 76.25
     - 71.35
     - +6.87
     - 0.130
     - 0.99997
   * - sf_m40
     - 0.3647
     - 0.3649
     - 1.2080
     - 39.14
     - 41.78
     - −6.32
     - 0.470
     - 0.99940
   * - sf_27
     - 0.4895
     - 0.4895
     - 1.5777
     - 53.60
     - 53.78
     - −0.35
     - 0.230
     - 0.99988
   * - sf_125
     - 0.6486
     - 0.6488
     - 2.0551
     - 74.24
     - 71.35
     - +4.06
     - 0.090
     - 0.99994
   * - fs_m40
     - 0.3881
     - 0.3881
     - 1.3069
     - 41.11
     - 41.78
     - −1.61
     - 0.270
     - 0.99991
   * - fs_27
     - 0.5119
     - 0.5119
     - 1.6691
     - 55.38
     - 53.78
     - +2.97
     - 0.210
     - 1.00000
   * - fs_125
     - 0.7044
     - 0.7047
     - 2.2252
     - 77.91
     - 71.35
     - +9.20
     - 0.110
     - 0.99999

Every corner meets every bound on both netlists. The cell starts within 1.3 µs of the end of either ramp. The extracted netlist gives the schematic's iref within 0.1% at every corner. ΔVBE lies from −6.9% (ss −40 °C) to +9.2% (fs 125 °C) from the hand figure, and the error rises with temperature at every process, so iref at tt rises 1.76 times from −40 to 125 °C against 1.71 for the absolute temperature. We have not traced the cause.

The same runs drew 30 mismatch samples, seeds 1 to 30, at tt −40 °C and tt 125 °C. A seed does not draw the same mismatch on the two netlists, as their instances come in another order.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16 16

   * - Run, corner
     - iref mean (µA)
     - iref σ (µA)
     - σ/mean
     - Worst ΔVBE error (%)
     - Samples past 10%
     - Worst t_settle (µs)
   * - P1, tt_m40
     - 0.3712
     - 0.0318
     - 0.0858
     - −16.95 (seed 17)
     - 6 of 30
     - 0.002
   * - P1, tt_125
     - 0.6569
     - 0.0293
     - 0.0445
     - +12.18 (seed 15)
     - 2 of 30
     - 0.200
   * - P2, tt_m40
     - 0.3711
     - 0.0371
     - 0.0999
     - −19.07 (seed 7)
     - 6 of 30
     - 0.550
   * - P2, tt_125
     - 0.6567
     - 0.0343
     - 0.0522
     - +11.18 (seed 3)
     - 2 of 30
     - 2.590

Every sample starts, and its final current is within 0.1% of its operating point. Under mismatch ΔVBE misses the command's 10% bound on 8 of 60 samples on each netlist, and iref spreads by 8.6 to 10% at −40 °C. That spread goes straight into IL, since the trim cell's legs copy the mirror. MN1 and MN2 are single units side by side, and we expect their offset to be the largest part, as it adds directly to ΔVBE, but we have not split the spread by device.

In ``tests/test_bias.py`` the cell with MSkick removed stays off after a 1 ms ramp at tt −40 °C, at under a tenth of the running current. Two earlier sizings with MSsense at 1/1 µm started 169 and 189 µs after the end of a 1 ms ramp at ff 27 °C in the same command, because the off cell's leakage already turned MSsense on. The long MSsense is the fix.

Temperature study
-----------------

``dawn-gyrator temperature specs/dai.toml --temps=-40,27,125`` joins the schematics of ``dai_bias`` and ``dai_core`` in a study deck. Ideal testbench mirrors copy the output leg into the core's three references, with the gain that gives the design's IL at 27 °C and the top IQ code at the Lmax setting. Each temperature takes its operating point from a power-up transient, so the bias starts itself. The second half repeats the run with R1 replaced by a plain resistor of the same value at 27 °C that carries its stated tc1 and tc2. R2 stays the kit's, since ngspice already applies its stated coefficient. Both halves are at tt. Run T2 gave these figures for the sized pair.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10

   * - Temp (°C)
     - iref (µA)
     - L (µH)
     - SRF (MHz)
     - Q
     - iref, stated (µA)
     - L, stated (µH)
     - SRF, stated (MHz)
     - Q, stated
   * - −40
     - 0.3771
     - 460.7
     - 46.01
     - 28.06
     - 0.3665
     - 484.9
     - 44.22
     - 27.82
   * - 27
     - 0.5000
     - 354.9
     - 51.85
     - 23.98
     - 0.5000
     - 355.0
     - 51.85
     - 23.98
   * - 125
     - 0.6616
     - 316.3
     - 54.66
     - 20.86
     - 0.6836
     - 297.9
     - 56.78
     - 21.09

With the stated coefficients the current at 125 °C is 1.033 times the simulated one and at −40 °C 0.972 times. The single res_xhigh_po of 15 µm gave 1.33 and 0.87 in the same study, and L fell to 173 µH at 125 °C, under the 200 µH of row ``l_target``. With the pair L at 125 °C is 298 µH with the stated coefficients and 316 µH in ngspice. The self-resonance at −40 °C moves from 46.0 to 44.2 MHz. These are figures of the schematics on the core's testbench, and the extracted block's self-resonance is about half of them.

The block with the pair
-----------------------

Run S7 is ``signoff run signoff/dai.toml --only spec`` on the block with the sized pair, every bench on its extracted netlist. Run G3 is a scratch script that ran the ``supply`` deck of the block on its schematic at the five 125 °C corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Guard
     - Before R2 (S6)
     - With R2 (S7)
   * - Total current at 125 °C, extracted (µA)
     - at most 15
     - 20.06 to 21.66
     - 19.34 to 20.74
   * - Total current at 125 °C, schematic, run G3 (µA)
     - at most 15
     -
     - 19.34 to 20.74
   * - Self-resonance at −40 °C, extracted (MHz)
     - at least 23.5
     - 22.68 to 25.47
     - 23.71 to 25.42
   * - Least L at the Lmax setting (µH)
     -
     - 288
     - 312
   * - Greatest fit error against the prediction (%)
     -
     - 22.36
     - 15.97

The self-resonance guard now holds at every −40 °C corner. The current guard is missed at all five 125 °C corners, and row ``total_current`` is missed at fs 125 °C only. With the stated coefficients the current at 125 °C would be about 1.035 times these figures, so fs 125 °C stays over 20 µA on silicon. We did not run the schematic's self-resonance at −40 °C. The trim note's ratio runs of IL, R9 and R11, are of the bias before R2 and have not been repeated.

Layout
------

The cell is one column inside a p-tap guard ring on ``vss``, drawn with the kit's generators. From the top:

- Four PMOS rows hold the eight units each of MP1, MP2 and MPout, interleaved by branch, six to a row with a dummy on ``vdd`` at each end. The first layout had one unit of each, side by side. The four leaker units follow, one to a row, each turned against the one above, so that each inner node joins two neighbouring rows on one side. All these rows share one n-well, tied to ``vdd`` through the mirror's source taps.
- The NMOS row holds MSsense, MN1, MN2 and MSkick, with its p-tap joined to the guard ring.
- The nine PNPs form a 3 × 3 array at the kit's pitch of 6.44 µm, at which neighbouring collector rings abut. Q1 is in the centre, so the eight on ``e8`` share its centroid. A metal-2 ring through the eight outer emitters makes ``e8``, and ``e1`` rises from Q1 on metal 3. Metal 1 covers every base and collector ring and runs to the guard ring.
- R2's five segments stand in columns beside the array at a pitch of 1.67 µm, joined head to head by metal-1 straps, the first from the bottom strap of the ``e8`` ring. A segment longer than the array's 15.02 µm between heads reaches down to 5 µm below it, and the guard ring follows. R1 stands in the next column, 1.5 µm further out, hung from the free head of the last segment, with ``rtop`` at its other head.

A bus of metal-3 spines on the right joins the rows, and the five ports are labelled on it in the top cell. The kit's pnp_05v5 is placed with ``magic::gencell``, which puts its fixed cell into the layout. ``magic::gencell_makecell`` would leave its wrapper cell empty. The generator refuses a segment longer than 20.02 µm and a leaker unit of more than one finger. The vias on the resistor heads sit on the 5 nm grid. Magic wrote no via cut for one whose centre fell half a grid step off, and LVS then found the first segment open.

MN1 and MN2 are one unit each, side by side, so they are not in common centroid. Their offset adds directly to the voltage across the resistor.

We ran ``signoff run signoff/dai.toml --only drc,lvs,pex`` on the sized pair of resistors, which gave these results for dai_bias.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - PASS, no violation in the kit's KLayout deck or in Magic's full rules
   * - LVS
     - PASS, the 47 devices of the schematic and 5 ports match
   * - PEX
     - PASS
   * - Size
     - 48.27 × 74.51 µm, 3596.6 µm²

We ran the same checks on a scratch copy with R2 in six segments of 14.71 µm, whose last segment's free head is the lower one, and it also passed DRC and LVS.

The cell is four times the 900 µm² that the area budget of *Differential active inductor on SKY130: architecture* sets aside for the PTAT cell. The mirror's eight units per branch take four rows and the leaker four more, the resistor columns widen the cell beside the array, and the width of the bus is left empty beside the array. Packing it is part of the block's area work.

Not built
---------

- The cell inside its 900 µm² area budget.
- A trace of the ΔVBE error that rises with temperature, and a split of the mismatch spread by device.
- The temperature study at corners other than tt.
- The supply current here includes the output leg and about 0.12 µA of leaker current at 27 °C, which the current budget of the whole block must hold.
