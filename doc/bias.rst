The PTAT bias cell dai_bias
==========================

``dai_bias`` makes the reference current of the whole block. Its schematic is written from ``specs/dai_bias.design.toml`` into ``build/dai_bias/dai_bias.spice`` by ``dawn-gyrator build``, and its layout into ``build/dai_bias/dai_bias.gds`` by the same command. The trim cell ``dai_trim`` carries its current into ``dai_core`` in the block ``dai``, as the note *The trim cell dai_trim and the block dai* describes. Its mirror has eight units per branch, and each leg of the trim cell's IL DAC is one more such unit. The sizing step sets R1's length (note *Sizing dai_core from the spec file*).

Circuit
-------

Two branches share a PMOS mirror. In the first, the diode-connected NMOS MN1 sits on one pnp_05v5, Q1. In the second, MN2 shares MN1's gate and sits on the resistor R1 over eight pnp_05v5 in parallel, Q8_1 to Q8_8, each a separate kit instance because the kit's ``mult`` does not multiply the device. MN1 and MN2 hold the top of R1 at Q1's emitter, so the resistor carries the difference of the two emitter-base voltages, UT·ln 8, and each branch carries UT·ln 8/R, about 0.5 µA at 27 °C with R1 a res_xhigh_po_0p35 of 15 µm. A third PMOS leg gives the cell's output ``iref``.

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

Results
-------

The tables of this section come from the first cell, whose mirror had one 4/4 µm unit per branch. The cell now has eight 0.5/4 µm units per branch. ``dawn-gyrator bias`` has not been run on it again, and the sizing step simulates it at tt 27 °C only. In signoff run S6 of the trim note it takes 3471.6 µm².

``dawn-gyrator bias specs/dai.toml`` runs the schematic at the fifteen corners: the operating point with ``iref`` into 0.9 V, and a supply ramp from zero over 10 µs and over 1 ms with no nodeset or initial condition. ``t_settle_us`` is the time from the end of the ramp until the supply current stays within 2% of its final value, and ``i_final_ratio`` is that final current over the operating point's. The hand figure is k·T·ln 8/q.

.. list-table::
   :header-rows: 1
   :widths: 10 9 10 9 9 9 11 11 11 11

   * - Corner
     - iref (µA)
     - Supply (µA)
     - ΔVBE (mV)
     - Hand (mV)
     - Error (%)
     - t_settle, 10 µs ramp (µs)
     - t_settle, 1 ms ramp (µs)
     - Final ratio, 10 µs
     - Final ratio, 1 ms
   * - tt_m40
     - 0.3675
     - 1.2327
     - 40.17
     - 41.78
     - -3.85
     - 0.002
     - 0.000
     - 0.99996
     - 1.00000
   * - tt_27
     - 0.4973
     - 1.6155
     - 54.29
     - 53.78
     - 0.95
     - 0.002
     - 0.000
     - 0.99999
     - 1.00000
   * - tt_125
     - 0.6871
     - 2.1806
     - 74.71
     - 71.35
     - 4.71
     - 0.002
     - 0.000
     - 1.00000
     - 1.00000
   * - ss_m40
     - 0.3591
     - 1.1939
     - 39.37
     - 41.78
     - -5.77
     - 0.030
     - 0.000
     - 1.00013
     - 1.00000
   * - ss_27
     - 0.4898
     - 1.5775
     - 53.62
     - 53.78
     - -0.31
     - 0.002
     - 0.000
     - 1.00001
     - 1.00000
   * - ss_125
     - 0.6779
     - 2.1372
     - 73.98
     - 71.35
     - 3.70
     - 0.002
     - 0.000
     - 1.00001
     - 1.00000
   * - ff_m40
     - 0.3755
     - 1.2715
     - 40.92
     - 41.78
     - -2.05
     - 0.002
     - 0.000
     - 1.00004
     - 1.00000
   * - ff_27
     - 0.5049
     - 1.6540
     - 54.97
     - 53.78
     - 2.20
     - 0.002
     - 0.000
     - 0.99999
     - 1.00000
   * - ff_125
     - 0.7000
     - 2.2337
     - 75.64
     - 71.35
     - 6.02
     - 0.000
     - 0.000
     - 1.00000
     - 1.00000
   * - sf_m40
     - 0.3575
     - 1.1882
     - 39.28
     - 41.78
     - -5.97
     - 0.190
     - 0.103
     - 1.00004
     - 1.00000
   * - sf_27
     - 0.4885
     - 1.5766
     - 53.57
     - 53.78
     - -0.40
     - 0.002
     - 0.000
     - 0.99997
     - 1.00000
   * - sf_125
     - 0.6760
     - 2.1383
     - 73.91
     - 71.35
     - 3.60
     - 0.002
     - 0.000
     - 1.00001
     - 1.00000
   * - fs_m40
     - 0.3765
     - 1.2750
     - 40.95
     - 41.78
     - -1.99
     - 0.002
     - 0.000
     - 0.99994
     - 1.00000
   * - fs_27
     - 0.5071
     - 1.6577
     - 55.07
     - 53.78
     - 2.39
     - 0.002
     - 0.000
     - 1.00000
     - 1.00000
   * - fs_125
     - 0.7121
     - 2.2588
     - 76.30
     - 71.35
     - 6.94
     - 0.490
     - 0.000
     - 1.00000
     - 1.00000

The cell starts within 0.5 µs of the end of either ramp at every corner. The loop holds ΔVBE within 7% of the hand figure. Across temperature iref goes from 0.36 to 0.71 µA. At tt it rises 1.87 times from −40 to 125 °C, against 1.71 for the absolute temperature, and the ΔVBE error moves with it from about −4% to +5%. We have not traced the cause.

In ``tests/test_bias.py`` the cell with MSkick removed stays off after a 1 ms ramp at tt −40 °C, at under a tenth of the running current. Two earlier sizings with MSsense at 1/1 µm started 169 and 189 µs after the end of a 1 ms ramp at ff 27 °C in the same command, because the off cell's leakage already turned MSsense on. The long MSsense is the fix.

Temperature study
-----------------

``dawn-gyrator temperature specs/dai.toml`` joins the schematics of ``dai_bias`` and ``dai_core`` in a study deck. Ideal testbench mirrors copy the output leg into the core's three references, with the gain that gives IL = 1.35 µA at 27 °C and the top IQ code, r = 1.02, at the Lmax setting. Each temperature takes its operating point from a power-up transient, so the bias starts itself. The second half repeats the run with the kit resistor replaced by a plain one of the same value at 27 °C that carries the kit's stated coefficient, tc1 = −2.5e-3/K, which its ngspice model leaves out. Both are at tt.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10

   * - Temp (°C)
     - iref (µA)
     - L (µH)
     - SRF (MHz)
     - Q
     - iref, stated tc1 (µA)
     - L, stated tc1 (µH)
     - SRF, stated tc1 (MHz)
     - Q, stated tc1
   * - −40
     - 0.3675
     - 478.8
     - 77.35
     - 16.86
     - 0.3196
     - 613.1
     - 68.60
     - 16.84
   * - 0
     - 0.4453
     - 385.3
     - 86.08
     - 17.63
     - 0.4225
     - 424.6
     - 82.14
     - 18.37
   * - 27
     - 0.4973
     - 350.6
     - 90.02
     - 19.27
     - 0.5026
     - 344.0
     - 90.71
     - 19.24
   * - 85
     - 0.6088
     - 304.4
     - 95.72
     - 19.39
     - 0.7164
     - 227.8
     - 109.89
     - 18.59
   * - 125
     - 0.6871
     - 285.6
     - 97.83
     - 19.13
     - 0.9121
     - 172.7
     - 123.91
     - 17.58

With the kit's resistor the PTAT bias does not hold L still: L falls by 40% from −40 to 125 °C. The cell's current rises faster than the absolute temperature, and we expect that M1 is not deep enough in weak inversion for gm to follow the current alone; the two causes have not been separated. With the stated coefficient the current at 125 °C is 1.33 times higher again, as the hand figure 1/(1 − 0.0025 × 98) gives, and L falls to 173 µH, under the 200 µH of row ``l_target``. At −40 °C the self-resonance drops from 77.4 to 68.6 MHz. These are schematic figures; the extracted self-resonance of ``dai_core`` is about half the schematic's. The bias must therefore be compensated before the block can meet ``l_target`` at 125 °C on silicon, for instance with part of the resistor in a material of the opposite coefficient. That is not designed yet.

Layout
------

The cell is one column inside a p-tap guard ring on ``vss``, drawn with the kit's generators. From the top:

- Four PMOS rows hold the eight units each of MP1, MP2 and MPout, interleaved by branch, six to a row with a dummy on ``vdd`` at each end. The first layout had one unit of each, side by side. The four leaker units follow, one to a row, each turned against the one above, so that each inner node joins two neighbouring rows on one side. All these rows share one n-well, tied to ``vdd`` through the mirror's source taps.
- The NMOS row holds MSsense, MN1, MN2 and MSkick, with its p-tap joined to the guard ring.
- The nine PNPs form a 3 × 3 array at the kit's pitch of 6.44 µm, at which neighbouring collector rings abut. Q1 is in the centre, so the eight on ``e8`` share its centroid. A metal-2 ring through the eight outer emitters makes ``e8``, and ``e1`` rises from Q1 on metal 3. Metal 1 covers every base and collector ring and runs to the guard ring.
- R1 stands beside the array in one piece, from the bottom strap of the ``e8`` ring up to ``rtop``.

A bus of metal-3 spines on the right joins the rows, and the five ports are labelled on it in the top cell. The kit's pnp_05v5 is placed with ``magic::gencell``, which puts its fixed cell into the layout. ``magic::gencell_makecell`` would leave its wrapper cell empty. The generator refuses an R1 longer than the array is tall less its two heads, 15.02 µm, and a leaker unit of more than one finger.

MN1 and MN2 are one unit each, side by side, so they are not in common centroid. Their offset adds directly to the voltage across R1.

We ran ``signoff run signoff/dai.toml --only drc,lvs,pex``, which gave these results for dai_bias.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - PASS, no violation in the kit's KLayout deck or in Magic's full rules
   * - LVS
     - PASS, 21 devices and 5 ports match, in the configured port order
   * - PEX
     - PASS, 168.5 fF of wiring capacitance
   * - Size
     - 36.25 × 60.495 µm, 2192.9 µm²

The whole ``signoff run signoff/dai.toml`` gave the same for the cell and ended ``SIGNOFF OPEN``, with only the rows listed as open failing. No bench measures the cell yet, which the run notes.

The cell is more than twice the 900 µm² that the area budget of *Differential active inductor on SKY130: architecture* sets aside for the PTAT cell. The four leaker rows take about a quarter of it, and the width of the bus is left empty beside the array and R1.

Not built
---------

- Corner and start-up runs on the extracted netlist of the cell.
- The replica, the DACs and the whole block ``dai`` that carry ``pbias`` into ``dai_core``, and the rows ``total_current``, ``startup`` and ``startup_current`` on it.
- Mismatch runs of the cell.
- A bias that holds L at 125 °C with the resistor's stated coefficient.
- The supply current here includes the output leg and about 0.12 µA of leaker current at 27 °C, which the current budget of the whole block must hold.
