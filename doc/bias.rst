The PTAT bias cell dai_bias
==========================

``dai_bias`` makes the reference current of the whole block. Its schematic is written from ``specs/dai_bias.design.toml`` into ``build/dai_bias/dai_bias.spice`` by ``dawn-gyrator build``, and its layout into ``build/dai_bias/dai_bias.gds`` by the same command. The trim cell ``dai_trim`` carries its current into ``dai_core`` in the block ``dai``, as the note *The trim cell dai_trim and the block dai* describes. Its mirror has eight units per branch, and each leg of the trim cell's IL DAC is one more such unit. The sizing step sets the lengths of the two resistors (note *Sizing dai_core from the spec file*).

Circuit
-------

Two branches share a PMOS mirror. In the first, the diode-connected NMOS MN1 sits on one pnp_05v5, Q1. In the second, MN2 shares MN1's gate and sits on the resistor over eight pnp_05v5 in parallel, Q8_1 to Q8_8, each a separate kit instance because the kit's ``mult`` does not multiply the device. MN1 and MN2 hold the top of the resistor at Q1's emitter, so the resistor carries the difference of the two emitter-base voltages, UT·ln 8, and each branch carries UT·ln 8/R, about 0.5 µA at 27 °C. A third PMOS leg gives the cell's output ``iref``.

The resistor is R1, a res_xhigh_po_0p35 of 2.42 µm, in series with R2, five res_high_po_0p35 segments of 17.26 µm. The section *Compensation of the resistor's coefficient* gives the reason for the pair.

The mirror's units are pfet_01v8_lvt 0.5/8 µm. MP1's drain sits at ``nbias`` and MP2's at ``pbias``, and the two differ by 0.26 to 0.49 V with the sign swapping from −40 to 125 °C. With units of 0.5/4 µm the mirror's output conductance then split the branches by −2.9% to +4.4% of their current, MN2 carried what MN1 did not, and the pair's VGS difference put ``rtop`` 2.9 mV under Q1's emitter at ss −40 °C and 4.1 mV over it at fs 125 °C. Q1 and Q8 themselves gave k·T·ln 8/q within 3.4%. A scratch run of the schematic's operating point at six corners (run V1) gave ΔVBE against the hand figure as follows, at the five of them outside 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Variant
     - tt −40 °C
     - ss −40 °C
     - tt 125 °C
     - fs 125 °C
     - sf −40 °C
   * - MP 0.5/4 µm, MN 8/8 µm
     - −3.84%
     - −6.96%
     - +5.44%
     - +9.20%
     - −6.37%
   * - MN 16/16 µm
     - −3.76%
     - −6.79%
     - +5.45%
     - +9.19%
     - −6.27%
   * - MP 0.5/8 µm
     - −3.20%
     - −5.12%
     - +3.36%
     - +4.96%
     - −5.08%
   * - MP 0.5/12 µm
     - −3.65%
     - −5.62%
     - +2.75%
     - +3.96%
     - −5.99%
   * - MP 0.5/16 µm
     - −4.07%
     - −6.39%
     - +2.37%
     - +3.35%
     - −7.51%

A longer MN changes nothing, so the error is the mirror's. Units longer than 8 µm take more VSG, which leaves MP1 less drain voltage at −40 °C, and the cold corners get worse. The sizing step therefore takes 8 µm. The mirror's unit is also the IL DAC's leg.

The zero-current state is also a solution, so the cell has a start-up branch. A leaker of four long PMOS in series lifts the node ``kick`` while the cell is off, and the NMOS MSkick on ``kick`` then pulls ``pbias`` down, which starts both branches. Once MN1's gate voltage rises, the long NMOS MSsense takes the leaker's current and ``kick`` falls, which turns MSkick off. MSsense is long, 0.42/8 µm, so that the small gate voltage of the cell that is still off, set by leakage through MN1 and Q1, does not turn it on before the cell has started.

The mirror and the NMOS pair are low-threshold devices near weak inversion, because the second branch stacks a PMOS, MN2 and the resistor over a pnp's emitter-base voltage under 1.8 V at −40 °C.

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

R2's positive coefficient offsets R1's negative one. The sizing step fits each resistor's heads and body per µm from two lengths in ngspice at tt 27 °C. It then solves two linear conditions for the two lengths, the series value and a stated first-order coefficient of zero at 27 °C, with the heads of every R2 segment counted. It scales the series value until the branch current is within 0.2% of its target. R2 is 90.7 kΩ with its heads, 5.1 times R1's 17.6 kΩ.

On silicon the pair is flat to first order, and the second-order terms leave it 1.4% higher at 125 °C and 0.6% higher at −40 °C than at 27 °C. In ngspice R2's coefficient is applied and R1's is not, so the simulated series value is 4.9% higher at 125 °C and 2.3% lower at −40 °C. By these figures the current on silicon is 1.035 times the simulated one at 125 °C and 0.971 times at −40 °C, and the temperature study below gives 1.034 and 0.972. ``tests/test_bias.py`` checks the stated coefficients against the kit's model file and the pair's lengths and currents against hand figures.

Results
-------

``dawn-gyrator bias specs/dai.toml --samples 30`` runs the cell's schematic at the fifteen corners, and with ``--netlist`` it runs a netlist of the cell, here the one that ``signoff extract signoff/dai.toml dai_bias`` writes from the layout. Each run takes the operating point with ``iref`` into 0.9 V and a supply ramp from zero over 10 µs and over 1 ms with no nodeset or initial condition. ``t_settle_us`` is the time from the end of a ramp until the supply current stays within 2% of its final value, and ``i_final_ratio`` is that final current over the operating point's. The command bounds them as the spec's rows ``startup`` and ``startup_current`` bound the block's, and bounds ΔVBE within 10% of the hand figure k·T·ln 8/q. It marks each figure outside its bound and names the worst corner of each. A netlist that lacks ``e1``, ``e8`` or ``rtop``, which the operating point reads, is refused before any simulation.

The operating point takes a nodeset near the running state on every node of the loop, with Q1's emitter falling 1.9 mV/K from 0.66 V at 27 °C. With no nodeset, the op of the extracted cell with the earlier 0.5/4 µm mirror units landed at ff 27 °C with almost no current and ``rtop`` at megavolts. With only ``pbias`` and ``nbias`` set, the schematic with MSsense at 0.42/16 µm did the same at tt 27 °C. ``tests/test_bias.py`` keeps both cases.

Run P3 is the schematic and run P4 the extracted netlist, both of the sized pair of resistors and the mirror of 0.5/8 µm units. The table gives P4's figures, with P3's iref beside them. Settling is the longer of the two ramps', and the final ratio the one further from 1.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10

   * - Corner
     - iref, P3 (µA)
     - iref, P4 (µA)
     - Supply (µA)
     - ΔVBE (mV)
     - Hand (mV)
     - Error (%)
     - t_settle (µs)
     - Final ratio
   * - tt_m40
     - 0.3824
     - 0.3824
     - 1.2869
     - 40.42
     - 41.78
     - −3.24
     - 0.770
     - 0.99990
   * - tt_27
     - 0.4995
     - 0.4995
     - 1.6309
     - 54.02
     - 53.78
     - +0.43
     - 0.550
     - 1.00005
   * - tt_125
     - 0.6508
     - 0.6511
     - 2.0811
     - 73.68
     - 71.35
     - +3.27
     - 1.250
     - 1.00001
   * - ss_m40
     - 0.3851
     - 0.3851
     - 1.2800
     - 39.64
     - 41.78
     - −5.12
     - 0.890
     - 0.99933
   * - ss_27
     - 0.5072
     - 0.5072
     - 1.6371
     - 53.39
     - 53.78
     - −0.73
     - 0.590
     - 1.00009
   * - ss_125
     - 0.6632
     - 0.6635
     - 2.1006
     - 73.11
     - 71.35
     - +2.48
     - 2.830
     - 1.00000
   * - ff_m40
     - 0.3778
     - 0.3778
     - 1.2894
     - 41.09
     - 41.78
     - −1.66
     - 0.690
     - 1.00024
   * - ff_27
     - 0.4906
     - 0.4906
     - 1.6213
     - 54.58
     - 53.78
     - +1.47
     - 13.470
     - 0.99999
   * - ff_125
     - 0.6393
     - 0.6396
     - 2.0639
     - 74.32
     - 71.35
     - +4.17
     - 0.350
     - 1.00006
   * - sf_m40
     - 0.3745
     - 0.3745
     - 1.2472
     - 39.64
     - 41.78
     - −5.13
     - 0.990
     - 1.00017
   * - sf_27
     - 0.4940
     - 0.4940
     - 1.6003
     - 53.49
     - 53.78
     - −0.55
     - 0.610
     - 0.99946
   * - sf_125
     - 0.6443
     - 0.6445
     - 2.0496
     - 73.10
     - 71.35
     - +2.46
     - 4.290
     - 1.00006
   * - fs_m40
     - 0.3880
     - 0.3880
     - 1.3203
     - 40.96
     - 41.78
     - −1.95
     - 103.000
     - 1.00087
   * - fs_27
     - 0.5056
     - 0.5056
     - 1.6640
     - 54.58
     - 53.78
     - +1.47
     - 10.470
     - 1.00000
   * - fs_125
     - 0.6675
     - 0.6677
     - 2.1389
     - 74.85
     - 71.35
     - +4.91
     - 0.350
     - 1.00000

The extracted netlist gives the schematic's iref within 0.05% at every corner. ΔVBE lies from −5.1% (sf −40 °C) to +4.9% (fs 125 °C) from the hand figure, and iref at tt rises 1.70 times from −40 to 125 °C against 1.71 for the absolute temperature. Every figure meets its bound on the schematic. On the extracted netlist the cell alone settles 103 µs after the end of the 1 ms ramp at fs −40 °C, past the bound, and 10 to 13.5 µs after the 10 µs ramp at ff and fs 27 °C. The paragraph on MSsense below gives what we found.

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
   * - P3, tt_m40
     - 0.3800
     - 0.0187
     - 0.0491
     - −9.66 (seed 11)
     - 0 of 30
     - 0.200
   * - P3, tt_125
     - 0.6492
     - 0.0168
     - 0.0258
     - +7.12 (seed 15)
     - 0 of 30
     - 3.330
   * - P4, tt_m40
     - 0.3821
     - 0.0181
     - 0.0473
     - −10.81 (seed 29)
     - 1 of 30
     - 0.950
   * - P4, tt_125
     - 0.6500
     - 0.0154
     - 0.0237
     - +7.18 (seed 14)
     - 0 of 30
     - 1.730

Every sample starts, and its final current is within 0.1% of its operating point. Under mismatch ΔVBE misses the command's 10% bound on one sample of the extracted netlist, and iref spreads by 4.7 to 4.9% at −40 °C. Runs P1 and P2, of the same pair with the earlier 0.5/4 µm mirror units, gave 8.6 to 10% and eight samples of 60 past the bound on each netlist, so the mirror's own mismatch was the larger part. The spread goes straight into IL, since the trim cell's legs copy the mirror.

In ``tests/test_bias.py`` the cell with MSkick removed stays off after a 1 ms ramp at tt −40 °C, at under a tenth of the running current. Two earlier sizings with MSsense at 1/1 µm started 169 and 189 µs after the end of a 1 ms ramp at ff 27 °C in the same command, because the off cell's leakage already turned MSsense on. With the mirror's 0.5/8 µm units the extracted cell alone sits at 12% of its current through a 1 ms ramp at fs −40 °C and settles 103 µs after its end, past the command's bound of 100 µs. The block starts there within 23 µs, as row startup needs. An MSsense of 0.42/16 µm settled the cell alone within 1 µs at every corner, but in the temperature study's deck the core then came out of its power-up at −40 and 27 °C with no inductive port in ngspice's models and a Q of 1.3 and 2.1 with R1's stated coefficient (run T4), as the latched state does. MSsense therefore stays at 0.42/8 µm.

Temperature study
-----------------

``dawn-gyrator temperature specs/dai.toml --temps=-40,27,125`` joins the schematics of ``dai_bias`` and ``dai_core`` in a study deck. Ideal testbench mirrors copy the output leg into the core's three references, with the gain that gives the design's IL at 27 °C and the top IQ code at the Lmax setting. Each temperature takes its operating point from a power-up transient, so the bias starts itself. The second half repeats the run with R1 replaced by a plain resistor of the same value at 27 °C that carries its stated tc1 and tc2. R2 stays the kit's, since ngspice already applies its stated coefficient. Both halves are at tt. Run T3 gave these figures for the sized pair and the mirror of 0.5/8 µm units.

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
     - 0.3824
     - 446.3
     - 46.17
     - 25.54
     - 0.3716
     - 469.9
     - 45.14
     - 25.36
   * - 27
     - 0.4995
     - 356.2
     - 51.82
     - 25.29
     - 0.4995
     - 356.2
     - 51.82
     - 25.29
   * - 125
     - 0.6508
     - 325.3
     - 54.29
     - 20.77
     - 0.6727
     - 306.1
     - 55.59
     - 21.00

With the stated coefficients the current at 125 °C is 1.034 times the simulated one and at −40 °C 0.972 times. The single res_xhigh_po of 15 µm gave 1.33 and 0.87 in the same study, and L fell to 173 µH at 125 °C, under the 200 µH of row ``l_target``. With the pair L at 125 °C is 306 µH with the stated coefficients and 325 µH in ngspice. The self-resonance at −40 °C moves from 46.2 to 45.1 MHz. These are figures of the schematics on the core's testbench, and the extracted block's self-resonance is about half of them. Run T2, with the mirror's earlier 0.5/4 µm units, gave the same ratios, 1.033 and 0.972.

The block with the pair
-----------------------

Runs S7 and S10 are ``signoff run signoff/dai.toml --only spec`` on the block, every bench on its extracted netlist, S7 with the pair and the mirror's 0.5/4 µm units and S10 with the 0.5/8 µm units of the committed design. S10 had R2's segments at 17.27 µm. The sizing step now writes 17.26 µm, as the operating point's fuller nodeset moved the current of its second simulation by a little under 0.01%, and runs P3, P4 and T3 also had 17.27 µm. Run G4 is a scratch script that ran the ``supply`` deck of the block on its schematic at the five 125 °C corners with the committed design.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - Guard or row
     - Before R2 (S6)
     - R2, 4 µm (S7)
     - R2, 8 µm (S10)
   * - Total current at 125 °C, extracted (µA)
     - guard 15, row 20
     - 20.06 to 21.66
     - 19.34 to 20.74
     - 19.19 to 19.77
   * - Total current at 125 °C, schematic, run G4 (µA)
     - guard 15, row 20
     -
     -
     - 19.19 to 19.77
   * - Self-resonance at −40 °C, extracted (MHz)
     - guard 23.5
     - 22.68 to 25.47
     - 23.71 to 25.42
     - 24.25 to 25.41
   * - Least L at the Lmax setting (µH)
     - row 200
     - 288
     - 312
     - 357
   * - Greatest fit error against the prediction (%)
     - row 25
     - 22.36
     - 15.97
     - 4.92
   * - Least peak Q of 30 samples at tt −40 °C
     - row 10
     - 9.961
     - 9.798
     - 10.45
   * - Samples with Re(Zin) at or below zero
     - row, none
     - 9 of 30
     - 7 of 30
     - 5 of 30
   * - L sigma/mean of 30 samples
     - stretch 0.05
     - 0.176
     - 0.251
     - 0.172

With the 8 µm units row ``total_current`` is met in ngspice, which holds R1 flat, and the self-resonance guard holds at every −40 °C corner. Row ``q_peak_mc`` was met in S10 but not in CI's run at 0f69316, the committed design with R2's segments 0.01 µm shorter, where sample 7 gave a peak Q of 9.976 and 8 of 30 samples had Re(Zin) at or below zero. The two extracted netlists differ in R2's segments, so we do not take a seed to draw the same mismatch in both, and the row stands within one sample of its bound. The stretch row l_iq_shift missed at ss −40 °C in S10 and at tt 27 °C in CI's run, each time from one setting. The current guard of 15 µA is missed at all five 125 °C corners. With R1's stated coefficient the current at 125 °C is about 1.035 times these figures, up to 20.46 µA at fs 125 °C, so row ``total_current`` is missed there. The block starts within 22.9 µs of the end of either ramp at every corner (S10). We did not run the schematic's self-resonance at −40 °C. The trim note's ratio runs of IL, R9 and R11, are of the bias before R2 and have not been repeated.

Layout
------

The cell is one column inside a p-tap guard ring on ``vss``, drawn with the kit's generators. From the top:

- Eight PMOS rows hold the eight units each of MP1, MP2 and MPout, one unit of each branch to a row with a dummy on ``vdd`` at each end. A row holds whole triples of units with at most 24 µm of channel length, so the 0.5/4 µm units of the earlier mirror stood six to a row. The first layout had one unit of each, side by side. The four leaker units follow, one to a row, each turned against the one above, so that each inner node joins two neighbouring rows on one side. All these rows share one n-well, tied to ``vdd`` through the mirror's source taps.
- The NMOS row holds MSsense, MN1, MN2 and MSkick, with its p-tap joined to the guard ring.
- The nine PNPs form a 3 × 3 array at the kit's pitch of 6.44 µm, at which neighbouring collector rings abut. Q1 is in the centre, so the eight on ``e8`` share its centroid. A metal-2 ring through the eight outer emitters makes ``e8``, and ``e1`` rises from Q1 on metal 3. Metal 1 covers every base and collector ring and runs to the guard ring.
- R2's five segments stand in columns beside the array at a pitch of 1.67 µm, joined head to head by metal-1 straps, the first from the bottom strap of the ``e8`` ring. A segment longer than the array's 15.02 µm between heads reaches down to 5 µm below it, and the guard ring follows. R1 stands in the next column, 1.5 µm further out, hung from the free head of the last segment, with ``rtop`` at its other head.

A bus of metal-3 spines on the right joins the rows, and the five ports are labelled on it in the top cell. The kit's pnp_05v5 is placed with ``magic::gencell``, which puts its fixed cell into the layout. ``magic::gencell_makecell`` would leave its wrapper cell empty. The generator refuses a segment longer than 20.02 µm and a leaker unit of more than one finger. The vias on the resistor heads sit on the 5 nm grid. Magic wrote no via cut for one whose centre fell half a grid step off, and LVS then found the first segment open.

MN1 and MN2 are one unit each, side by side, so they are not in common centroid. Their offset adds directly to the voltage across the resistor.

We ran ``signoff run signoff/dai.toml --only drc,lvs,pex`` on the sized pair of resistors and the mirror of 0.5/8 µm units, which gave these results for dai_bias.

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
     - 53.33 × 94.06 µm, 5016.2 µm²

We ran the same checks on a scratch copy with R2 in six segments of 14.71 µm, whose last segment's free head is the lower one, and it also passed DRC and LVS.

The cell is 5.6 times the 900 µm² that the area budget of *Differential active inductor on SKY130: architecture* sets aside for the PTAT cell. The mirror's eight units per branch take eight rows and the leaker four more, the resistor columns widen the cell beside the array, and the width of the bus is left empty beside the array. With 0.5/4 µm units in four rows the cell was 3596.6 µm². Packing it is part of the block's area work.

Not built
---------

- The cell inside its 900 µm² area budget.
- A trace of the ΔVBE error that rises with temperature, and a split of the mismatch spread by device.
- The temperature study at corners other than tt.
- The supply current here includes the output leg and about 0.12 µA of leaker current at 27 °C, which the current budget of the whole block must hold.
