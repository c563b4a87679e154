Sizing dai_core from the spec file
==================================

``dawn-gyrator size SPEC`` sizes the gyrator core ``dai_core`` from the spec file alone and writes its design file, ``build/dai/dai_core.design.toml``, with the model's prediction of the port at every corner, ``build/dai/prediction.toml``. ``dawn-gyrator build`` takes the core from that file, and the trim cell takes the width of its MQ sink from it. ``specs/dai_core.design.toml`` is the committed copy that the tests and the study commands read. Signoff's ``rebuilt`` check holds it equal to the file just sized, so a hand edit of the copy fails signoff.

The sizing works from the device tables and the operating-point model of the note *Small-signal models of dai_core*. It finds the top IQ code by simulating the schematic.

Rules
-----

Each device role has a fixed unit. The sizing chooses IL, the fingers of M1, the MiM and the top code, and the other roles follow.

.. list-table::
   :header-rows: 1
   :widths: 10 18 16 56

   * - Role
     - Model
     - Unit, w/l (µm)
     - Count per side
   * - M1
     - nfet_01v8_lvt
     - 2/0.5
     - two islands of F fingers. F is the fewest, up to 4, at which gm/ID at ILmin and tt 27 °C is at least 0.75 of its weak-inversion value and ``tail`` stands at least 4 UT above ground at every corner and IL code at r = 1
   * - M3
     - nfet_01v8_lvt
     - 2/0.5
     - one island of 2F fingers, so that gm3 = gm1 at the same current density
   * - M2
     - nfet_01v8_lvt
     - 2/0.5
     - M1's unit and count, so that M2 runs at M1's current density and adds no more VGS to the stack than M1
   * - MT
     - nfet_01v8_lvt
     - 6/3, two fingers
     - two units, near weak inversion under the 0.1 V that ``tail`` leaves it at the cold corners
   * - ML
     - nfet_01v8
     - 1.67/20
     - two units, as the trim cell draws its references against two
   * - MP
     - pfet_01v8
     - 5.4/20
     - as many units as ML

ML and MP take the kit's longest channel. In strong inversion a mirror's current mismatch at a given current falls with the channel length and hardly with the width, so the length sets σ(r) and the width only the overdrive. The earlier rule that held the MiM at 70% of C2, so that an open MiM would fail row l_target, is withdrawn. It held M1 at one unit per side and left MT without headroom at the cold corners.

Steps
-----

1. **Tables.** The device tables of the six units and the MiM's capacitance at every corner, from the cache under ``build/tables`` when it is current.
2. **ILmin, M1 and MiM.** For IL from 0.5 µA upward in 0.05 µA steps, the tool counts M1's fingers by the rule above and sizes the MiM for the spec's L target at tt 27 °C, at the Lmax setting and r = 1, rounded up to 0.1 µm. It starts at the first IL whose MiM is at least 2.0 µm square, and from there takes the least IL whose modelled window holds the window budget with the model's σ(r). The window widens with IL, as the MiM takes a larger share of C2 against M1's capacitances. The scan stops at the first IL that misses the current or overdrive budget, and then takes the IL whose modelled window was widest.
3. **Screen.** Before any simulation the modelled window shared by the corners, less only the DACs' 0.6 of a code step, must leave something. A spec that fails here, or whose modelled Q never reaches the spec's q_peak below the stable edge, is refused with the budget and its figure. The model's σ(r) is provisional and its window is narrower than the schematic's, so a miss of the full window budget by the model is reported and left to the simulated window.
4. **Window.** For each corner and IL code the tool simulates the schematic's ``zin`` setting on a grid of r 0.005 apart, from 0.03 below the modelled Q edge to 0.03 above the modelled stable edge. ``q_start`` is the first r whose peak Q reaches the spec's q_peak and ``stable_to`` the last r before Re(Zin) reaches zero below three times the self-resonance, both interpolated between grid points. Each run is cached under ``build/dai/search/cache`` with a key of the netlist, the deck, the corner and the kit. The corner of the greatest ``q_start`` and the corner of the least ``stable_to`` are the binding corners, written to ``build/dai/window.toml``.
5. **Spread.** ``dawn-gyrator samples SPEC --core NETLIST`` runs 30 mismatch samples of the extracted core at the two binding corners and IL codes 0 and 3, each on a grid about the extracted netlist's own edges, and writes ``build/dai/samples.toml``. The committed copy is ``specs/dai_core.samples.toml``, which the spec file names in its field ``samples``. The sizing reads from it each edge's greatest standard deviation and the mean shift of each edge against the schematic's at the same corner and IL code, taken the way that narrows the window. A samples file of another core, or one that lacks a binding corner, is refused. Without one, ``size`` stops before the window simulation unless ``--provisional`` asks for the model's σ(r) in its place.
6. **Top code.** The window budget takes 2.5 σ of each edge and 0.6 of the 0.01 code step off the shared window after the shifts. The top code is the middle of what is left, rounded to 0.001. When nothing is left the sizing is refused with the window budget and its figure, unless ``--accept-window-miss`` asks it to write the middle of the missed window and mark the budget as missed.
7. **Budgets.** The tool checks the sized core against the budgets below and refuses it, naming the budget, if one is missed.

The model's prediction adds the wiring capacitance of the layout, from the extracted netlist of ``dai_core`` at IL = 1.45 µA with 4.1 µm MiM halves (``signoff extract signoff/dai.toml dai_core``, then ``python3 -m dawn_gyrator.wiring build/extracted/dai_core.spice``). It gives 31.0 fF from each port node to AC ground, 8.86 fF from each node 2, 6.39 fF across the port, 7.28 fF across node 2, 2.97 fF from each node 1 to node 2 of its own half and 2.54 fF to that of the other half.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Budget
     - Figure
     - Limit
   * - current
     - 2·(1 + r)·IL at the highest IL code, plus 2.8 µA for the bias and trim at 27 °C, PTAT over temperature, at the hottest corner
     - the spec's current budget
   * - overdrive
     - 2·ID/gm of ML and MP at ILmin and tt 27 °C
     - at most 0.3 V, so that ML saturates under node 1
   * - headroom
     - V(tail)/UT at r = 1 and at the top code, least over corners and IL codes
     - at least 4
   * - C1
     - 2·Cp of the modelled port, greatest over corners
     - at most 150 fF
   * - self-resonance
     - modelled self-resonance, least over corners
     - the spec's srf_mhz, and 23.5/20 of it at the coldest corners until the bias compensates its resistor
   * - area
     - gate areas and MiM of the core, a lower bound on the drawn cell
     - the spec's area budget
   * - window
     - the shared window less the window budget, modelled before the simulation and simulated after it
     - at least 0
   * - Q
     - modelled peak Q at the top code at the Lmax setting, least over corners
     - the spec's q_peak

MT's current over its reference at the top code is printed beside the budgets against a share of 0.95. The area check is only a lower bound. Row ``area`` judges the drawn block.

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
