The Q window of dai_core under corners and mismatch
====================================================

The Q of ``dai_core`` is trimmed by the ratio r = I_MP/I_ML, which sets how far the cross-coupled M2 pair cancels the loss at the port. Too little r leaves Q below 10, too much makes Re(Zin) negative and the block oscillates. This note gives the window of r between those two edges at the fifteen corners and on 30 mismatch samples, what sets its width and its spread, the design changes that came from it, and the top IQ code and step that the IQ DAC will take. It answers case 3 of the second review and the mismatch rows of the specification.

Method
------

``dawn-gyrator window`` runs the ``zin`` bench's settings with the ideal PTAT references of the testbench, stepping r upward on a grid at each IL code asked for. For each point it judges the sweep from 10 kHz to 1 GHz as the ``zin`` and ``stab`` post scripts do.

- ``q_start`` is the lowest r at which the peak Q below self-resonance reaches 10.
- ``stable_to`` is the last r before Re(Zin) reaches zero anywhere from 10 kHz to three times the self-resonance, or before the port stops being inductive at 10 kHz.
- Both edges are interpolated linearly between grid points. An edge found by a port that stops being inductive is the last grid point that passed.
- The grid runs in batches of eight points, one ngspice process each, and stops after the batch that holds the first failing point, because a port past its edge oscillates in the power-up transient and is slow to simulate.
- ``--core`` puts a netlist in place of the schematic, here the extracted one that ``signoff extract signoff/dai.toml dai_core`` writes. ``--samples N`` runs seeds 1 to N of the corner's mismatch section, as signoff does for the mismatch rows.

``dawn-gyrator budget`` runs the schematic with a DC source in series with the gates of one device group at a time, plus and minus a few millivolts, which shifts that group's VT. The edges' slope per millivolt times the kit's VT mismatch sigma for the group's size gives its share of the edges' sigma, and the root sum of squares gives the whole. The mean of the plus and minus windows against the nominal one gives each group's bend, which times the sigma squared is the mean shift of an edge under mismatch. A group whose offset narrows the window whichever way it goes shows up there and not in the slope.

Operating point from power-up
-----------------------------

Near the top of the window the block has a second DC state, latched with one side of M1 nearly off, and a plain ``op`` can land in either state. A probe of the extracted netlist before M2's body tie, at tt −40 °C and not kept as a command, found ``op`` in the latched state at r = 1.025 and in the running one at 1.02 and 1.03. A setting that latches this way looks capacitive at 10 kHz, as some samples did at review. The benches therefore take each setting's operating point from ngspice's ``optran``: a transient from zero with the supply switched on, 50 µs long in 20 ns steps, after every ``reset``. ``dawn-gyrator powerup`` checks that state against the end of a separate transient with a 10 µs supply ramp and references that rise with the supply, for every IQ code at one corner.

Runs
----

Every figure of the resized core names one of these runs. The extracted netlist is the one that ``signoff extract signoff/dai.toml dai_core`` writes from the layout of the committed design file. The samples are seeds 1 to 30 of the corner's mismatch section, as signoff draws them.

.. list-table::
   :header-rows: 1
   :widths: 6 60 34

   * - Run
     - Command
     - What it gives
   * - R1
     - ``dawn-gyrator window specs/dai.toml --core build/extracted/dai_core.spice --lcodes 0,1,2,3 --start 0.88 --stop 1.05 --step 0.005``
     - extracted window at the fifteen corners
   * - R2
     - ``dawn-gyrator window specs/dai.toml --core build/extracted/dai_core.spice --corner tt_m40 --samples 30 --lcodes 0,3 --start 0.885 --stop 1.05 --step 0.005``
     - extracted window on 30 samples at tt −40 °C
   * - R3
     - R2 with ``--corner fs_m40``, and the same with ``--corner sf_125``
     - the same at the corners of the least stable_to and the greatest q_start of R1
   * - R4
     - ``dawn-gyrator samples specs/dai.toml --core build/extracted/dai_core.spice``
     - extracted window on 30 samples at ff 125 °C and ss −40 °C, the sizing's binding corners, committed as ``specs/dai_core.samples.toml``
   * - R5
     - ``dawn-gyrator window specs/dai.toml --corner ss_m40 --samples 30 --lcodes 0,3 --start 0.86 --stop 1.03 --step 0.005``
     - schematic window on the same 30 seeds at ss −40 °C
   * - R6
     - ``dawn-gyrator draws specs/dai.toml --corner tt_m40``
     - each device group's VT draws on the schematic against the kit's sigma
   * - R7
     - R6 with ``--core build/extracted/dai_core.spice``
     - the same on the extracted netlist
   * - R8
     - ``dawn-gyrator budget specs/dai.toml --corner tt_m40 --offset-mv 2 --start 0.86 --stop 1.06 --core build/extracted/dai_core.spice``, and the same on the schematic with ``--start 0.84 --stop 1.04``
     - variance budget on the extracted netlist and the schematic
   * - R9
     - R1 at IL codes 0 and 3 and R2, with ``--start 0.86 --stop 1.02``, on the core sized with three fingers per M1 island
     - the attempt with larger M1, M3 and M2
   * - R10
     - ``signoff run signoff/dai.toml``
     - the rows on the extracted netlist

Window at the corners
---------------------

R1 gives the extracted window at each corner. The table holds the Lmax setting (lcode 0) and the highest IL code (lcode 3). The two middle codes lie between them.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - q_start, lcode 0
     - stable_to, lcode 0
     - q_start, lcode 3
     - stable_to, lcode 3
   * - tt_m40
     - 0.9259
     - 0.9916
     - 0.9149
     - 0.9849
   * - tt_27
     - 0.9290
     - 0.9944
     - 0.9137
     - 0.9860
   * - tt_125
     - 0.9404
     - 0.9979
     - 0.9218
     - 0.9893
   * - ss_m40
     - 0.9235
     - 0.9895
     - 0.9138
     - 0.9832
   * - ss_27
     - 0.9259
     - 0.9917
     - 0.9109
     - 0.9845
   * - ss_125
     - 0.9355
     - 0.9953
     - 0.9171
     - 0.9866
   * - ff_m40
     - 0.9288
     - 0.9946
     - 0.9169
     - 0.9865
   * - ff_27
     - 0.9328
     - 0.9966
     - 0.9172
     - 0.9883
   * - ff_125
     - 0.9460
     - 1.0005
     - 0.9273
     - 0.9915
   * - sf_m40
     - 0.9294
     - 0.9952
     - 0.9171
     - 0.9869
   * - sf_27
     - 0.9330
     - 0.9968
     - 0.9168
     - 0.9883
   * - sf_125
     - 0.9461
     - 1.0008
     - 0.9269
     - 0.9916
   * - fs_m40
     - 0.9228
     - 0.9887
     - 0.9151
     - 0.9832
   * - fs_27
     - 0.9258
     - 0.9912
     - 0.9115
     - 0.9844
   * - fs_125
     - 0.9356
     - 0.9952
     - 0.9177
     - 0.9867

Over all four IL codes the corners share the window from r = 0.9461 (sf 125 °C, lcode 0) to 0.9832 (ss and fs −40 °C, lcode 3), 0.037 wide. Each corner on its own is 0.055 to 0.074 wide. At every IL code the Q edge is highest at 125 °C, and the stable edge is lowest at −40 °C at the slow-NMOS corners, where ``tail`` is lowest. The resize moved the cold corners' stable edge. At lcode 3 that of fs −40 °C now lies only 0.0017 under that of tt −40 °C. Before the resize it dropped by 0.035 at −40 °C at that code, as ``tail`` stood at 21 to 27 mV, where it now stands at 90 mV.

Extraction lifts both edges against the schematic (note *Sizing dai_core from the spec file*), the Q edge by 0.018 to 0.021 and the stable edge by 0.007 to 0.009, so the extracted window is 0.012 narrower than the schematic's 0.049.

Where the spread comes from
---------------------------

Before the resize the extracted samples spread about twice as wide as the schematic's. We checked first whether the extracted devices draw the kit's mismatch as the schematic's do. The kit's only mismatch term in sky130A is a VT shift, ``delvto``, of sw_mm_vth0 times a unit Gaussian over the square root of l·w·mult, one draw per instance. The extracted netlist holds each finger as an instance of the same w and l as the schematic's, with no mult, and Magic swaps the source and drain of some fingers.

R6 and R7 read ``delvto`` of every instance on each seed and compare the sd of each group's mean shift with the kit's sigma for the group's size, and the sd of each instance's shift with that of one finger.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Netlist
     - Group sd over kit sigma
     - Instance sd over kit sigma
     - Groups outside the 99% band
   * - schematic (R6)
     - 0.874 to 1.085
     - 0.929 to 1.079
     - none
   * - extracted (R7)
     - 0.807 to 1.173
     - 0.826 to 1.124
     - none

For 30 seeds the band is 0.673 to 1.343. Every instance draws on its own, with the sigma of its size, on both netlists. The extracted netlist lists the instances in another order than the schematic, so a seed gives each device another draw there and sample N of one netlist is not sample N of the other. Only the statistics compare. The doubling is therefore not an artefact of how extracted devices enter the mismatch model.

The samples whose window lies highest are those with the largest VT difference between M1a and M1b, or M3a and M3b. R7 gives sample 8 a mean M1a − M1b of −11.4 mV, the largest of the 30 seeds and 2.9 times its sigma, and M3a − M3b of +4.4 mV. Sample 8 has the greatest q_start at all five corners drawn. Samples 6 and 3 follow at tt −40 °C with M1a − M1b of +8.8 mV and M3a − M3b of −9.6 mV. A difference of either sign moves the window up, as a second-order effect of the node-2 imbalance that the first design's study found. The mirrors ML and MP, whose groups draw at most 1.5 mV, move the window up or down with the sign of their offset.

R5 draws the same seeds on the schematic at ss −40 °C. There the Q edge spreads with an sd of 0.0099 at lcode 0 and 0.0081 at lcode 3, against 0.0116 and 0.0095 on the extracted netlist (R4), and the stable edge with 0.0090 and 0.0066 against 0.0088 and 0.0061. On the resized core the extracted spread is at most 1.2 times the schematic's. We did not run the first design again to find what doubled its spread there. Its ``tail`` stood at 21 to 27 mV at the cold corners and MT was out of saturation, which the resize removed, but no run ties the two.

R8 shifts each group's VT by ±2 mV at tt −40 °C and lcode 0. To first order both edges have a sigma of 0.0063 to 0.0067 on either netlist, from the ratio mirrors ML and MP and their references MLr and MPr most, then MT and its reference. M1, M3 and M2 add under 0.0004 each to first order. Their bend, the mean shift that a squared offset gives, is 0.0004 to 0.0007 per group on the Q edge, and the whole mean shift is 0.0041 on the Q edge and 0.0028 on the stable edge on the extracted netlist, against 0.0025 and 0.0011 on the schematic. The samples of R2 spread with 0.0118 and 0.0092, wider than the first-order figures. We read the excess as this second-order term of the M1, M3 and M2 differences, which is larger on the extracted netlist and which sample 8 shows. The spread is therefore physical. The kit draws the same on both netlists, and the extracted core is more sensitive to the node-2 imbalance.

Window under mismatch
---------------------

R2, R3 and R4 draw the 30 samples on the extracted netlist at five corners.

.. list-table::
   :header-rows: 1
   :widths: 18 8 19 18 19 18

   * - Corner, IL code
     - Run
     - q_start mean, sd
     - q_start greatest
     - stable_to mean, sd
     - stable_to least
   * - tt_m40, lcode 0
     - R2
     - 0.9338, 0.0118
     - 0.9725 (sample 8)
     - 0.9976, 0.0092
     - 0.9812 (sample 4)
   * - tt_m40, lcode 3
     - R2
     - 0.9214, 0.0100
     - 0.9552 (sample 8)
     - 0.9894, 0.0070
     - 0.9770 (sample 4)
   * - fs_m40, lcode 0
     - R3
     - 0.9305, 0.0115
     - 0.9679 (sample 8)
     - 0.9938, 0.0086
     - 0.9782 (sample 4)
   * - fs_m40, lcode 3
     - R3
     - 0.9209, 0.0091
     - 0.9507 (sample 8)
     - 0.9865, 0.0058
     - 0.9754 (sample 4)
   * - sf_125, lcode 0
     - R3
     - 0.9500, 0.0059
     - 0.9686 (sample 8)
     - 1.0040, 0.0049
     - 0.9952 (sample 4)
   * - sf_125, lcode 3
     - R3
     - 0.9303, 0.0051
     - 0.9471 (sample 8)
     - 0.9943, 0.0038
     - 0.9875 (sample 4)
   * - ff_125, lcode 0
     - R4
     - 0.9499, 0.0058
     - 0.9681 (sample 8)
     - 1.0037, 0.0049
     - 0.9950 (sample 4)
   * - ff_125, lcode 3
     - R4
     - 0.9307, 0.0050
     - 0.9473 (sample 8)
     - 0.9942, 0.0038
     - 0.9874 (sample 4)
   * - ss_m40, lcode 0
     - R4
     - 0.9313, 0.0116
     - 0.9690 (sample 8)
     - 0.9948, 0.0088
     - 0.9792 (sample 4)
   * - ss_m40, lcode 3
     - R4
     - 0.9199, 0.0095
     - 0.9514 (sample 8)
     - 0.9868, 0.0061
     - 0.9754 (sample 4)

The samples lift both edges over the nominal window of R1 on average, the Q edge by 0.003 to 0.008 and the stable edge by 0.003 to 0.006. The spread is about twice as wide at −40 °C as at 125 °C. Every sample's own window is 0.049 wide or more at every corner drawn, but the windows move together, so the samples share only 0.9725 to 0.9770 at tt −40 °C and 0.9514 to 0.9754 at ss −40 °C over both IL codes.

Top code
--------

The sizing sets the top code at r = 0.972, the middle of its missed window budget. At that code the margins to the samples are these.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Edge against r = 0.972
     - Margin
     - Where
   * - least stable_to of the corners (R1)
     - 0.0112
     - ss_m40 and fs_m40, lcode 3
   * - greatest q_start of the corners (R1)
     - 0.0259
     - sf_125, lcode 0
   * - least stable_to of the samples (R2 to R4)
     - 0.0034
     - sample 4 at ss_m40 and fs_m40, lcode 3
   * - greatest q_start of the samples (R2 to R4)
     - −0.0005
     - sample 8 at tt_m40, lcode 0

No sample is unstable at the top code at any of the five corners drawn. Sample 8 at tt −40 °C and lcode 0 reaches Q = 10 only at r = 0.9725, 0.0005 above the top code, and signoff finds it at Q = 9.969 there. At the other four corners every sample reaches Q = 10 at the top code. The IL DAC and the replica of the block add their own ratio error, which these runs on the core's testbench do not hold.

Attempts on row q_peak_mc
-------------------------

Row q_peak_mc needs every sample's Q edge under the top code at tt −40 °C, and row re_zin_min_mc every sample's stable edge above it. With one window per sample the two rows ask the samples to share a window, and the top code to lie in it.

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Design and top code
     - Runs
     - Samples below Q = 10 at tt −40 °C
   * - First design, top code 1.02
     - W2, S1
     - 2 of 30 on the draws of W2, 3 of 30 on signoff's draws after the references left the core
   * - First design, top code 0.99 from the least stable edge less 3σ(r)
     - S1
     - 10 of 30, least Q 8.554
   * - Resized core, top code 0.972 from the extracted samples
     - R2, R10
     - 1 of 30, sample 8 at Q = 9.969
   * - Resized core with three fingers per M1 island, IL = 1.45 µA, MiM halves of 4.0 µm
     - R9
     - none at a top code from 0.9483 to 0.9628, but the corners share only 0.025

R9 sized the core with M1's fingers held at three per island by a local change to the sizing step that was not kept, and ran its extracted netlist. Its 30 samples at tt −40 °C spread less, with the Q edge's sd at 0.0087 against 0.0118, since the larger M1 and M3 draw smaller VT differences between the halves. They share r = 0.9483 (sample 5) to 0.9628 (sample 18) over both IL codes, 0.0145 wide against 0.0045 for the committed design. The wider M1 costs the corners, whose shared window narrows from 0.037 to 0.025 (0.9460 at sf 125 °C to 0.9706 at ss and fs −40 °C), and the self-resonance falls from 31.3 to 28.5 MHz in the model. Mismatch at the corners that bind the window narrows it further, on the committed design by 0.023 at the Q edge and 0.008 at the stable edge (R4 against R1), and we did not draw the larger core's samples there. The window shared by all corners and samples is therefore not shown to be wider, and the sizing keeps the fewest fingers that hold ``tail`` up. With four fingers per island the Q at the provisional top code fell to 9.78 at ff 125 °C in the model, and the sizing refused it.

Rows at sign-off
----------------

R10 runs the ``zin`` bench, which searches every code upward and repeats the lowest, and the ``stab`` bench at the top code at every IL code, on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Row
     - Least figure
     - Verdict
   * - ``re_zin_min``
     - 114.4 Ω at fs_27
     - met at all fifteen corners
   * - ``re_zin_min_mc``
     - 52.8 Ω on sample 4
     - met on all 30 samples
   * - ``q_peak``
     - 12.10 at sf_125
     - met at all fifteen corners
   * - ``q_peak_mc``
     - 9.969 on sample 8
     - 1 of 30 below 10, listed in ``signoff/pending``
   * - ``l_ratio``
     - 3.326 at fs_m40
     - met at all fifteen corners
   * - stretch row ``l_iq_shift``
     - 3.74% at fs_m40 at most
     - met
   * - stretch row ``l_sigma``
     - 0.0531
     - missed against 0.05, listed in ``signoff/pending``

Fault ``m2_double_width`` doubles the M2 width after the sizing. The ``stab`` bench then finds Re(Zin) at or below zero at all fifteen corners, so row ``re_zin_min`` fails as the fault asks.

R10 ran these benches on ``dai_core`` with the testbench's ideal references. Signoff now runs them on the extracted block through its own bias, references and DACs, and run S5 of *The trim cell dai_trim and the block dai* gives the rows there. Through the DACs r lies under its drawn value at every corner, so row ``q_peak_mc`` is met on all 30 samples (least 10.26) while row ``q_peak`` is missed at the 125 °C corners. The window study's samples have not been drawn through the block's trim yet.

Window through the block's own trim
-----------------------------------

With single-unit references in the trim cell, ML and MP in eight units per side and MP a pfet_01v8_lvt (note *The trim cell dai_trim and the block dai*, section Circuit), we drew the window of 30 samples twice at the sizing's binding corners, sf 125 °C for q_start and fs −40 °C for stable_to, and IL codes 0 and 3.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - Gives
   * - C1
     - ``dawn-gyrator samples specs/dai.toml --core build/extracted/dai_core.spice``
     - the extracted core on its testbench, with the ML and MP rows folded in six at 0.6 µm track pitch
   * - B1
     - ``dawn-gyrator samples specs/dai.toml --block build/extracted/dai.spice``
     - the extracted block through its own bias, references and DACs, with the ML and MP rows folded in nine at 1.2 µm, the layout that is signed off

Both ran after the provisional sizing, whose top code of 0.95 sets the trim cell's five offset units. B1's file is the committed samples file of the sizing, ``specs/dai.samples.toml``. The standard deviation of each edge over the 30 samples is this.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner and IL code
     - q_start σ, C1
     - q_start σ, B1
     - stable_to σ, C1
     - stable_to σ, B1
     - mean q_start, B1
     - mean stable_to, B1
   * - sf 125 °C, lcode 0
     - 0.0077
     - 0.0129
     - 0.0056
     - 0.0127
     - 0.9628
     - 1.0082
   * - sf 125 °C, lcode 3
     - 0.0064
     - 0.0108
     - 0.0045
     - 0.0096
     - 0.9437
     - 1.0002
   * - fs −40 °C, lcode 0
     - 0.0145
     - 0.0206
     - 0.0092
     - 0.0196
     - 0.9523
     - 1.0048
   * - fs −40 °C, lcode 3
     - 0.0108
     - 0.0160
     - 0.0063
     - 0.0146
     - 0.9430
     - 0.9980

Through the trim the edges spread 1.4 to 2.3 times as wide as on the core's testbench. The testbench's references are eight units each, and the trim cell's one unit each, so their mismatch reaches r about three times as strongly, and the trim's offset and step units add their own. The two runs also differ in the layout of the ML and MP rows, which moves the nominal edges and not their spread. Over both corners B1's q_start runs from 0.9025 to 0.9922 and its stable_to from 0.9654 to 1.0485, so no code is inside the window of all 30 samples at lcode 0.

We drew the same 30 seeds at tt −40 °C, the corner of the mismatch rows, through the final trim with its two offset units (run B2). B2 is ``run_samples`` of ``dawn_gyrator.samples`` with ``--block``'s TrimWindow on a copy of ``build/dai/window.toml`` that names tt_m40 as both binding corners, run from a scratch script that we did not keep, on the netlist of ``signoff extract signoff/dai.toml dai`` at the final sizing. At lcode 0 the nominal window runs from 0.9389 to 0.9921, and over the samples q_start has a standard deviation of 0.0207 and stable_to of 0.0202. Nine seeds, 6, 12, 15, 16, 17, 19, 21, 23 and 30, have stable_to at or under the top code of 0.98, and seed 18 has q_start over it. These are the nine samples on which signoff run S6 of the trim note finds Re(Zin) at or below zero and the one on which it finds Q under 10, so the window through the study current and signoff's own benches at the top code agree sample by sample.

As a second simulation of the study current, B1's nominal netlist at sf 125 °C and lcode 0 gave q_start 0.9544 and stable_to 1.0004 through the trim, and a first run of the block at the six-row layout gave 0.9613 and 1.0015, where C1's nominal extracted core on its testbench gave 0.9624 and 1.0008. The nominal edges through the trim lie within 0.0011 of the testbench's at the same layout.

The first design
----------------

The sections below are the study of the design before the resize, at main 572d84c and earlier, with one 2/0.5 µm M1 finger in each of two islands per side, M2 of two 1/0.35 µm units and the top code at 1.02 and then 0.99. Its runs W1 to W5, B1, P1, P2 and S1 ran on that design and its layout.

Runs of the first design
~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below names one of these runs. All are from this design file unless a change is named, and the extracted netlist is the one ``signoff extract signoff/dai.toml dai_core`` writes from the current layout.

.. list-table::
   :header-rows: 1
   :widths: 6 60 34

   * - Run
     - Command
     - What it gives
   * - W1
     - ``dawn-gyrator window specs/dai.toml --core build/extracted/dai_core.spice --lcodes 0,1,2,3 --start 0.9 --stop 1.1``
     - extracted window at the fifteen corners
   * - W2
     - ``dawn-gyrator window specs/dai.toml --core build/extracted/dai_core.spice --corner tt_m40 --samples 30 --lcodes 0,3 --start 0.9 --stop 1.12``
     - extracted window on 30 samples
   * - W3
     - ``dawn-gyrator window specs/dai.toml --lcodes 0,3 --start 0.88 --stop 1.1``
     - schematic window at the fifteen corners
   * - W4
     - ``dawn-gyrator window specs/dai.toml --corner tt_m40 --samples 30 --lcodes 0,3 --start 0.88 --stop 1.12``
     - schematic window on 30 samples
   * - W5
     - W2 with ``--corner fs_m40``, and the same with ``--corner sf_125``
     - extracted window on 30 samples at the corners of the lowest stable edge and the highest Q edge
   * - B1
     - ``dawn-gyrator budget specs/dai.toml --corner tt_m40 --offset-mv 5 --start 0.88 --stop 1.12``
     - variance budget on the schematic
   * - P1
     - ``dawn-gyrator powerup specs/dai.toml --corner fs_m40 --core build/extracted/dai_core.spice``
     - power-up check at the corner with the narrowest window
   * - P2
     - ``dawn-gyrator powerup specs/dai.toml --corner tt_m40 --seed 13 --core build/extracted/dai_core.spice``, and the same with ``--seed 24``
     - power-up check and node-2 imbalance of two samples
   * - S1
     - ``signoff run signoff/dai.toml``
     - the rows on the extracted netlist

Power-up check
~~~~~~~~~~~~~~

P1 and P2 ran all sixteen IQ codes at the Lmax setting on the extracted netlist. At every code the operating point that the benches use and the state at the end of the 300 µs ramp run agree to 4 µV or better on ``inp``, ``inn``, ``n2a``, ``n2b`` and ``tail``, at fs −40 °C and on samples 13 and 24 at tt −40 °C. The benches therefore judge the state that the block powers up in.

Window at the corners
~~~~~~~~~~~~~~~~~~~~~

W1 gives the extracted window at each corner. The table holds the Lmax setting (lcode 0) and the highest IL code (lcode 3). The two middle codes lie between them.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - q_start, lcode 0
     - stable_to, lcode 0
     - q_start, lcode 3
     - stable_to, lcode 3
   * - tt_m40
     - 0.9758
     - 1.0523
     - 0.9745
     - 1.0577
   * - tt_27
     - 0.9672
     - 1.0477
     - 0.9697
     - 1.0643
   * - tt_125
     - 0.9711
     - 1.0466
     - 0.9761
     - 1.0693
   * - ss_m40
     - 0.9777
     - 1.0512
     - 0.9814
     - 1.0401
   * - ss_27
     - 0.9676
     - 1.0487
     - 0.9725
     - 1.0629
   * - ss_125
     - 0.9697
     - 1.0481
     - 0.9775
     - 1.0732
   * - ff_m40
     - 0.9752
     - 1.0523
     - 0.9725
     - 1.0593
   * - ff_27
     - 0.9678
     - 1.0467
     - 0.9683
     - 1.0610
   * - ff_125
     - 0.9733
     - 1.0458
     - 0.9767
     - 1.0655
   * - sf_m40
     - 0.9825
     - 1.0606
     - 0.9807
     - 1.0693
   * - sf_27
     - 0.9741
     - 1.0549
     - 0.9773
     - 1.0727
   * - sf_125
     - 0.9789
     - 1.0533
     - 0.9860
     - 1.0771
   * - fs_m40
     - 0.9721
     - 1.0404
     - 0.9800
     - 1.0256
   * - fs_27
     - 0.9618
     - 1.0406
     - 0.9657
     - 1.0473
   * - fs_125
     - 0.9644
     - 1.0410
     - 0.9687
     - 1.0605

Over all four IL codes the corners share the window from r = 0.9860 (sf 125 °C, lcode 3) to 1.0256 (fs −40 °C, lcode 3), 0.040 wide. Each corner on its own is 0.046 to 0.096 wide. At lcode 0 neither edge moves more than 0.008 from −40 to 125 °C at any process; at lcode 3 the upper edge of ss and fs drops by 0.033 and 0.035 at −40 °C. The upper edge at fs −40 °C sits lowest because ``tail`` is only about 55 mV there, so MT falls out of saturation. An operating-point probe of the schematic at r = 1, which we did not keep as a command, gave M2 16% below IL there. That lowers M1 and M2 together, which the node-1 balance allows, but it moves the window. Twice and three times the MT width won back only about 1% of it, since MT is already near weak inversion.

Window under mismatch
~~~~~~~~~~~~~~~~~~~~~

W2 and W4 draw seeds 1 to 30 of the tt corner's mismatch at −40 °C, where signoff runs the mismatch rows.

.. list-table::
   :header-rows: 1
   :widths: 22 10 17 17 17 17

   * - Netlist, IL code
     - Run
     - q_start mean, sd
     - q_start greatest
     - stable_to mean, sd
     - stable_to least
   * - extracted, lcode 0
     - W2
     - 0.9868, 0.0165
     - 1.0368 (sample 13)
     - 1.0611, 0.0124
     - 1.0390 (sample 5)
   * - extracted, lcode 3
     - W2
     - 0.9826, 0.0130
     - 1.0206 (sample 13)
     - 1.0628, 0.0076
     - 1.0466 (sample 5)
   * - schematic, lcode 0
     - W4
     - 0.9587, 0.0080
     - 0.9774 (sample 19)
     - 1.0483, 0.0077
     - 1.0350 (sample 16)
   * - schematic, lcode 3
     - W4
     - 0.9570, 0.0067
     - 0.9707 (sample 19)
     - 1.0529, 0.0062
     - 1.0400 (sample 16)

On the extracted netlist the samples lift both edges on average, q_start by 0.011 and stable_to by 0.009 over the nominal tt −40 °C window of W1, and the spread of q_start is twice the schematic's. The samples whose window lies highest carry the largest node-2 imbalance. P2 gives n2a − n2b of −19.4 mV at the top code on sample 13, whose q_start is the highest, against 0.3 mV on sample 24, which sits near the middle. An operating-point probe of all 30 samples at r = 1, which we did not keep as a command, put the imbalance's sd at 9.9 mV on the extracted netlist and 8.4 mV on the schematic, and its largest values on samples 2, 13 and 16. Node 2 has almost no net conductance by design (gm3 ≈ gm1), so VT mismatch between M1a and M1b or M3a and M3b shifts it by tens of millivolts, the two halves then run at different currents, and Q falls whichever way the imbalance goes. That effect is of second order and does not show in a first-order budget.

Variance budget
~~~~~~~~~~~~~~~

B1 shifted each group by ±5 mV on the schematic at tt −40 °C, lcode 0. The kit's sigma is for the group's size, from Avt of 5.456 mV·µm for nfet_01v8_lvt, 3.356 mV·µm for nfet_01v8 with the card's size factor and 5.856 mV·µm for pfet_01v8.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Group
     - σ(VT), mV
     - q_start σ
     - stable_to σ
     - q_start mean shift
     - stable_to mean shift
   * - MLr
     - 0.455
     - 0.0042
     - 0.0047
     - 0.0000
     - 0.0000
   * - MPr
     - 0.398
     - 0.0033
     - 0.0038
     - 0.0000
     - 0.0000
   * - MLa, MLb each
     - 0.455
     - 0.0021
     - 0.0023
     - 0.0000
     - 0.0000
   * - MPa, MPb each
     - 0.398
     - 0.0017
     - 0.0020
     - 0.0000
     - 0.0000
   * - MT, MTr each
     - 0.643
     - 0.0008
     - 0.0009
     - 0.0000
     - 0.0000
   * - M2a, M2b each
     - 6.521
     - 0.0001 or less
     - 0.0000
     - 0.0014
     - 0.0006
   * - M1a, M1b, M3a, M3b each
     - 3.858
     - 0.0002 or less
     - 0.0002 or less
     - 0.0004 to 0.0005
     - 0.0002 to 0.0004
   * - all
     -
     - 0.0067
     - 0.0075
     - 0.0045
     - 0.0023

The ratio mirrors ML and MP set the spread, their references most, since a reference error moves both halves. M1, M2 and M3 add nothing to first order and only the mean shift. Against W4 on the schematic the budget gives q_start σ of 0.0067 for a sample sd of 0.0080, and stable_to σ of 0.0075 for 0.0077. It puts the mean shift of q_start at 0.0045 where the samples give 0.0035 over the nominal window of W3, and of stable_to at 0.0023 for 0.0032. On the extracted netlist the mean shift and the sd are about twice as large (W2), while the imbalance itself is nearly the same. We read this as the extracted port having less Q in hand, so that the same imbalance costs more of it. The budget does not cover that, and the extracted samples are the figure to size against.

Design changes and attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran each change below on the extracted netlist of its own layout, or on the schematic where the layout was not drawn, with the command of the run named and the one change made in the design file or netlist. All but the second row ran while the power-up transient still took 50 ns steps over 100 µs. On the design file the two settings gave W1 edges within 0.0006 of each other.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Design
     - Runs
     - Result
   * - ML and MP at 20 µm, M2's body on the substrate
     - W1, W2 to r = 1.08
     - Corners share 0.9799 to 1.0088 over the four IL codes. Both edges fall by 0.019 to 0.035 from −40 to 125 °C at lcode 0. The samples reach q_start 1.0082, which leaves 0.0006 for a top code.
   * - The design file: as above, M2's body on ``tail``
     - W1, W2
     - Corners share 0.9860 to 1.0256. The edges hold within 0.008 over temperature at lcode 0. The samples reach q_start 1.0368, and two of them lie above 1.0256.
   * - M3 with three, then four fingers
     - W2 at lcode 0
     - gm3 above gm1 damps node 2, but G2 then costs the Q. With three fingers 23 of 30 samples never reach Q = 10 before Re(Zin) turns negative, with four all 30.
   * - M2 2 µm wide
     - W3
     - The window moves down by about 0.07 and the IL codes part, lcode 0 from 0.9125 to 0.9650 and lcode 3 from 0.8969 to 0.9540 at the worst corners, so they share 0.042 against 0.053 for the design file on the schematic (W3, 0.9676 to 1.0203).

The M2 body tie is the change that holds. Its slope factor then follows M1's, and the balance G1 = 0 no longer drifts as ``tail`` rises with temperature. The M2 row moved into the core's deep n-well as a seventh isolated p-well on ``tail``, which is a common-mode node, and the cell stays at 78.95 × 59.53 µm.

Top code and step
~~~~~~~~~~~~~~~~~

The sizing step of the first design set the top code at 0.99 as the least stable edge of the corners on the schematic less 3σ(r). The rest of this part was written with the top code at 1.02 on the starting design, and its figures are for that design. At 0.99 row q_peak_mc has 10 of 30 samples below Q = 10, and no sample is unstable at tt −40 °C.

We set the top IQ code, qcode 15, to r = 1.02, and the step to 0.01, so that qcode 0 is r = 0.87. The IQ DAC of the whole block takes that range and step.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Edge against r = 1.02
     - Margin
     - Where
   * - least stable_to of the corners (W1)
     - 0.0056
     - fs −40 °C, lcode 3
   * - least stable_to of the samples (W2)
     - 0.019
     - sample 5, lcode 0
   * - greatest q_start of the corners (W1)
     - 0.034
     - sf 125 °C, lcode 3
   * - greatest q_start of the samples (W2)
     - −0.017
     - sample 13, lcode 0, and −0.0069 on sample 16

Every corner is stable at the top code and reaches Q ≥ 10 at it, and so does every sample but 13 and 16. The code cannot rise far enough for them, as fs −40 °C at lcode 3 would then go unstable. Raising it to 1.025 would leave 0.0006 of margin there and still miss sample 13. Each sample's best code in S1 is the top code itself, because Q rises with r up to the edge. The codes below the top serve a chip that is unstable at the top code, and lower Q where the application wants less peaking.

Mismatch at the edge corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signoff draws mismatch at tt −40 °C only. W5 draws the same 30 seeds at fs −40 °C, where the corners' stable edge is lowest, and at sf 125 °C, where their Q edge is highest, on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner, IL code
     - q_start greatest
     - stable_to least
     - Samples outside r = 1.02
   * - fs −40 °C, lcode 0
     - 1.0233 (sample 13)
     - 1.0256 (sample 5)
     - sample 13 below Q = 10
   * - fs −40 °C, lcode 3
     - 1.0123 (sample 13)
     - 1.0151 (sample 5), 1.0193 (sample 7)
     - samples 5 and 7 unstable
   * - sf 125 °C, lcode 0
     - 1.0141 (sample 13)
     - 1.0453 (sample 5)
     - none
   * - sf 125 °C, lcode 3
     - 1.0152 (sample 13)
     - 1.0710 (sample 5)
     - none

At fs −40 °C two samples go unstable at the top code at the highest IL code. Signoff does not see this, as its mismatch rows run at tt −40 °C, but a chip team must: the top code is not stable on every chip at that corner. Lowering it to 1.015 would still leave sample 5 on the edge there and would drop a third tt sample, sample 2, below Q = 10.

Rows at sign-off
~~~~~~~~~~~~~~~~

S1 runs the ``zin`` bench, which searches every code upward and repeats the lowest, and the ``stab`` bench at the top code at every IL code.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Row
     - Least figure
     - Verdict
   * - ``re_zin_min``
     - 267.5 Ω at fs −40 °C
     - met at all fifteen corners
   * - ``re_zin_min_mc``
     - 414.6 Ω on sample 5
     - met on all 30 samples
   * - ``q_peak``
     - 12.65 at sf −40 °C
     - met at all fifteen corners
   * - ``q_peak_mc``
     - 9.197 on sample 13
     - 2 of 30 below 10 (samples 13 and 16, 9.640), listed in ``signoff/pending``

The references of ML, MP and MT later left ``dai_core`` for the trim cell, and the benches of the core alone now feed equal diode references in the testbench. That reorders the devices and with them the mismatch draws of each seed, so the samples above are no longer the samples that signoff draws. On the new draws ``signoff run signoff/dai.toml`` gives ``q_peak_mc`` a least of 9.289 on sample 16 with 3 of 30 below 10, ``re_zin_min_mc`` a least of 486.9 Ω, and L a sigma over mean of 0.0996 against 0.0555 before. The corner rows moved by less than 2%. We have not re-run the window study on the new draws.

Fault ``m2_double_width`` doubles the M2 width. The block then powers up latched at 13 of the 15 corners, the port is capacitive at 10 kHz, and the ``stab`` post script reports it as 0 Ω, so row ``re_zin_min`` fails as the fault asks.

Open
----

- Row q_peak_mc misses on sample 8 of the resized core at tt −40 °C, by 0.0005 in r. Its window lies highest at all five corners drawn, from the largest M1 imbalance of the 30 seeds. The attempts above are recorded, and the row stays in ``signoff/pending`` with its figure.
- The sizing's window budget is missed by 0.0234, and the first chip's core is sized with ``--accept-window-miss``.
- The sizing's spread now comes through the block's own trim (run B1), but its nominal edges at every corner still come from the core's testbench, whose references take r up to a step over its code at lcode 3 (note *The trim cell dai_trim and the block dai*, run R10). The samples' shift against the testbench's edges absorbs that at the binding corners only.
- Mismatch has been drawn at five of the fifteen corners on the extracted netlist.
