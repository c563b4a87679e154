Sizing dai_core from the spec file
==================================

``dawn-gyrator size SPEC`` sizes the gyrator core ``dai_core`` from the spec file alone and writes its design file, ``build/dai/dai_core.design.toml``, with the model's prediction of the port at every corner, ``build/dai/prediction.toml``. ``dawn-gyrator build`` takes the core from that file, and the trim cell takes the width of its MQ sink from it. ``specs/dai_core.design.toml`` is the committed copy that the tests and the study commands read. Signoff's ``rebuilt`` check holds it equal to the file just sized, so a hand edit of the copy fails signoff.

The sizing works from the device tables and the operating-point model of the note *Small-signal models of dai_core*. It finds the top IQ code by simulating the schematic.

Rules
-----

Each device role has a fixed unit, and the sizing chooses IL, the unit counts of M1, M3, ML and MP, the MiM and the top code.

.. list-table::
   :header-rows: 1
   :widths: 10 18 16 56

   * - Role
     - Model
     - Unit, w/l (µm)
     - Count
   * - M1
     - nfet_01v8_lvt
     - 2/0.5
     - the fewest units per side at which gm/ID at ILmin and tt 27 °C is at least 0.75 of its weak-inversion value, and at which MT keeps half its reference current at every corner and IL code at r = 1
   * - M3
     - nfet_01v8_lvt
     - 2/0.5
     - one unit with as many fingers as M1 has units, so that gm3 = gm1 at the same current density
   * - M2
     - nfet_01v8_lvt
     - 1/0.35
     - two units per side, the smallest A B B A row, since its gates load node 1
   * - MT
     - nfet_01v8_lvt
     - 6/3, two fingers
     - two units, near weak inversion under the 0.2 V that ``tail`` leaves it
   * - ML
     - nfet_01v8
     - 1.67/20
     - the fewest units per side with 2·ID/gm at most 0.3 V at ILmin and tt 27 °C, so that ML saturates under node 1
   * - MP
     - pfet_01v8
     - 5.4/20
     - as many units as ML

ML and MP take the kit's longest channel. In strong inversion a mirror's current mismatch at a given current falls with the channel length and hardly with the width, so the length sets σ(r) and the width only the overdrive.

Steps
-----

1. **Tables.** The device tables of the six units and the MiM's capacitance at every corner, from the cache under ``build/tables`` when it is current.
2. **ILmin, M1, ML and MP.** For IL from 0.5 µA upward in 0.05 µA steps, the tool counts the units by the rules, sizes the MiM for the L target at tt 27 °C and computes the MiM's share of L at every corner. ILmin is the first IL at which that share is at least 0.7 everywhere. L is proportional to C2, so the share of L is the MiM's share of C2.
3. **MiM.** The side of each square half is the one that gives the spec's L target at tt 27 °C at the Lmax setting and r = 1, rounded up to 0.1 µm.
4. **Top code.** For each corner and IL code the tool simulates the schematic's ``zin`` setting at 17 ratios 0.005 apart about the model's stable edge. The edge is where Re(Zin) reaches zero below three times the self-resonance, interpolated between the last passing and the first failing ratio. The top code is the least edge over the 60 runs less 3σ(r), rounded down to the 0.01 step. σ(r) comes from the kit's VT mismatch of ML and MP against equal references and their gm/ID from the tables, at its worst corner. Each run's result is cached under ``build/dai/search/cache`` with a key of the netlist, the deck, the corner and the kit.
5. **Budgets.** The tool checks the sized core against the budgets below and refuses it, naming the budget, if one is missed.

The model's prediction adds the wiring capacitance of the layout. We took it from the extracted netlist of ``dai_core`` (``signoff extract signoff/dai.toml dai_core``, at IL = 1.35 µA with 3.8 µm MiM halves), as 27.7 fF from each port node to AC ground, 6.53 fF from each node 2, 4.82 fF across the port, 6.20 fF across node 2 and about 2 fF from each node 1 to each node 2.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Budget
     - Figure
     - Limit
   * - current
     - 2·(1 + r)·IL at the highest IL code and the top code, plus 2.8 µA for the bias and trim at 27 °C, PTAT over temperature, at the hottest corner
     - the spec's current budget
   * - headroom
     - MT's current over its reference at the top code, least over corners and IL codes
     - at least 0.5
   * - MiM share
     - the MiM's share of L, least over corners
     - at least 0.7
   * - open MiM
     - L with the MiM open, greatest over corners
     - at most 200 µH, the least L of row l_target
   * - Q
     - modelled peak Q at the top code at the Lmax setting, least over corners
     - the spec's q_peak
   * - C1
     - 2·Cp of the modelled port, greatest over corners
     - at most 150 fF
   * - self-resonance
     - modelled self-resonance at the top code, least over corners
     - the spec's srf_mhz
   * - area
     - gate areas and MiM of the core, a lower bound on the drawn cell
     - the spec's area budget
   * - mismatch
     - σ(r) at its worst corner
     - at most 0.01

The area check is only a lower bound. Row ``area`` judges the drawn block.

Results
-------

``dawn-gyrator size specs/dai.toml`` gave the design below. The run took 180 s for its 60 simulations with the device tables cached, and 38 s again with the search cached.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Choice
     - Sized
     - Starting design before
   * - ILmin at 27 °C
     - 1.30 µA
     - 1.35 µA
   * - M1, M3, M2, MT, ML, MP
     - the same units and counts
     - the same
   * - MiM halves
     - 3.6 × 3.6 µm
     - 3.8 × 3.8 µm
   * - top code r
     - 0.99
     - 1.02

At IL = 1.25 µA the MiM would have been 0.699 of L at its lowest. One M1 unit per side gives 0.742 of the weak-inversion gm/ID at 1.35 µA and leaves MT too little headroom.

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Budget
     - Figure, worst corner
     - Limit
   * - current
     - 17.44 µA (125 °C)
     - 20 µA
   * - headroom, MT's share
     - 0.588 (fs_m40, lcode 3, ``tail`` at 21 mV)
     - 0.5
   * - MiM share
     - 0.706 (ff_m40)
     - 0.7
   * - open-MiM L
     - 176 µH (fs_m40)
     - 200 µH
   * - peak Q at the top code
     - 10.86 (sf_m40)
     - 10
   * - C1
     - 59.8 fF (ss_125)
     - 150 fF
   * - self-resonance
     - 37.9 MHz (fs_m40)
     - 20 MHz
   * - area, gates and MiM
     - 673 µm²
     - 10000 µm²
   * - σ(r)
     - 0.0083
     - 0.01

The least stable edge is 1.0200 at fs −40 °C and lcode 3, where ``tail`` sits near 1 UT and MT falls out of saturation. The next lowest are 1.0250 and 1.0300 at the same corner's lcodes 2 and 1. Less 3σ(r) = 0.0249 that leaves 0.9951, so the top code is 0.99. The model's edges lie 0 to 0.0105 above the simulated ones over all 60 runs.

Against signoff
---------------

The run ``signoff run signoff/dai.toml`` on the sized design compared the ``zin`` bench's fitted L on the extracted netlist with the prediction at the code that the bench chose.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - L fitted (µH)
     - l_fit_error_pct
     - peak Q
   * - tt_m40
     - 503.6
     - 0.51
     - 10.94
   * - tt_27
     - 403.3
     - 0.49
     - 11.51
   * - tt_125
     - 353.7
     - 0.05
     - 11.27
   * - ss_m40
     - 555.6
     - 1.33
     - 10.84
   * - ss_27
     - 422.6
     - 0.13
     - 11.46
   * - ss_125
     - 365.2
     - 0.10
     - 11.35
   * - ff_m40
     - 474.1
     - 1.11
     - 10.97
   * - ff_27
     - 386.6
     - 0.54
     - 11.48
   * - ff_125
     - 343.1
     - 2.60
     - 11.12
   * - sf_m40
     - 468.5
     - 1.21
     - 10.49
   * - sf_27
     - 382.7
     - 0.57
     - 11.01
   * - sf_125
     - 340.1
     - 3.52
     - 10.73
   * - fs_m40
     - 611.1
     - 2.45
     - 11.35
   * - fs_27
     - 429.3
     - 0.14
     - 11.98
   * - fs_125
     - 368.7
     - 0.07
     - 11.78

The peak Q here is that of the Lmax setting alone. The bench has since judged both ends of the IL range (note *The L range, the IQ sweep and the crossings*). Row ``l_fit_error`` is met at every corner, at most 3.52% against 25%. Rows total_current, q_peak, srf_lmax, re_zin_min, re_zin_min_mc, l_target, l_tran_error, startup and startup_current are met in the same run, and the four faults are caught. Fault ``m2_double_width`` now doubles M2's width in the design file that the sizing writes, after the top code has been found at the width chosen.

The lower top code costs Q under mismatch. Row ``q_peak_mc`` at tt −40 °C has 10 of 30 extracted samples below Q = 10, least 8.554 on sample 7, where the top code of 1.02 left 3. The top code now keeps 3σ(r) from the stable edge at every corner, where 1.02 left 0.0056 at fs −40 °C and two samples unstable there. The window between the samples' Q edge and the corners' stable edge is narrower than 3σ(r) on both sides, so no top code meets both. L's sigma over mean in the same samples fell to 0.0684 from 0.0996.

Special cases
-------------

- A spec whose budgets cannot be met is refused with the budget's name, its worst figure and where. ``tests/test_sizing.py`` sets each limit just past the sized design's figure and checks the refusal.
- When no IL on the grid gives the MiM its share, or no M1 count meets both of its rules, the tool refuses with the rule it could not meet.
- A stable edge outside the 17-point grid stops the sizing, with the side on which it lies.
- ``dawn-gyrator build`` without a sized design file stops and asks for ``dawn-gyrator size``. ``--design`` builds from another design file, which the tests use.

Not done
--------

- ``dai_bias`` and the trim cell's legs, feed and trim diode keep hand-set design files. The IL DAC is drawn for IL = 1.35 µA at 27 °C, so the block runs its core about 4% above the sized ILmin.
- The sizing does not model the trim cell's DAC error, which the note *The trim cell dai_trim and the block dai* gives.
- The crossings with the MiM and resistor corners have not been run.
