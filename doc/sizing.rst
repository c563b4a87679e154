Sizing dai_core from the spec file
==================================

``dawn-gyrator size SPEC`` sizes the gyrator core ``dai_core`` from the spec file alone and writes its design file, ``build/dai/dai_core.design.toml``, with the model's prediction of the port at every corner, ``build/dai/prediction.toml``. From the sized core it also writes the design files of the bias cell and the trim cell, ``build/dai/dai_bias.design.toml`` and ``build/dai/dai_trim.design.toml``. ``dawn-gyrator build`` takes the core from the first file and the other two cells from their committed copies. ``specs/dai_core.design.toml``, ``specs/dai_bias.design.toml`` and ``specs/dai_trim.design.toml`` are the committed copies that the build, the tests and the study commands read. Signoff's ``rebuilt`` checks hold each equal to the file just sized, so a hand edit of a copy fails signoff.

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
     - 1.5/3
     - sixteen units in all, near weak inversion under the 0.1 V that ``tail`` leaves it at the cold corners, twice MP's count so that its reference is one unit fed by one MP unit
   * - ML
     - nfet_01v8
     - 0.5/20
     - eight units, so that a reference of one unit carries IL/8 within the current budget
   * - MP
     - pfet_01v8_lvt
     - 4/20
     - as many units as ML

ML and MP take the kit's longest channel. In strong inversion a mirror's current mismatch at a given current falls with the channel length and hardly with the width, so the length sets σ(r) and the width only the overdrive. ML's unit is 0.5 µm wide, as the ss model of nfet_01v8 0.42/20 µm carries milliamperes with a negative output conductance at 125 °C. MP is a low-threshold device, so that the MP reference's gate line stands above V(inp) and the replica's follower in the trim cell saturates (note *The trim cell dai_trim and the block dai*, section Circuit). The earlier rule that held the MiM at 70% of C2, so that an open MiM would fail row l_target, is withdrawn. It held M1 at one unit per side and left MT without headroom at the cold corners.

Steps
-----

1. **Tables.** The device tables of the six units and the MiM's capacitance at every corner, from the cache under ``build/tables`` when it is current.
2. **ILmin, M1 and MiM.** For IL from 0.5 µA upward in 0.05 µA steps, the tool counts M1's fingers by the rule above and sizes the MiM for the spec's L target at tt 27 °C, at the Lmax setting and r = 1, rounded up to 0.1 µm. It starts at the first IL whose MiM is at least 2.0 µm square, and from there takes the least IL whose modelled window holds the window budget with the model's σ(r). The window widens with IL, as the MiM takes a larger share of C2 against M1's capacitances. The scan stops at the first IL that misses the current or overdrive budget, and then takes the IL whose modelled window was widest.
3. **Screen.** Before any simulation the modelled window shared by the corners, less only the DACs' 0.6 of a code step, must leave something. A spec that fails here, or whose modelled Q never reaches the spec's q_peak below the stable edge, is refused with the budget and its figure. The model's σ(r) is provisional and its window is narrower than the schematic's, so a miss of the full window budget by the model is reported and left to the simulated window.
4. **Window.** For each corner and IL code the tool simulates the schematic's ``zin`` setting on a grid of r 0.005 apart, from 0.03 below the modelled Q edge to 0.03 above the modelled stable edge. ``q_start`` is the first r whose peak Q reaches the spec's q_peak and ``stable_to`` the last r before Re(Zin) reaches zero below three times the self-resonance, both interpolated between grid points. When an edge lies off the grid, the grid moves out by 0.03 on that side and the run is repeated, three times at most. Each run is cached under ``build/dai/search/cache`` with a key of the netlist, the deck, the corner and the kit. The corner of the greatest ``q_start`` and the corner of the least ``stable_to`` are the binding corners, written to ``build/dai/window.toml``.
5. **Spread.** ``dawn-gyrator samples SPEC --block NETLIST`` runs 30 mismatch samples of the extracted block ``dai`` at the two binding corners and IL codes 0 and 3, through the block's own bias, references and DACs, each on a grid about the extracted netlist's own edges, and writes ``build/dai/samples.toml``. The block sits at the top code, and a study current drawn out of the trim cell's node ``balance`` moves r off it, one ML unit's current at the corner's temperature for each unit of r. The edges are therefore in the r that the unit counts give, with the mismatch of the references and DACs in them. ``--core NETLIST`` searches the extracted core on its testbench in the same way. The committed copy is ``specs/dai_core.samples.toml``, which the spec file names in its field ``samples``. The sizing reads from it each edge's greatest standard deviation and the mean shift of each edge against the schematic's at the same corner and IL code, taken the way that narrows the window. A samples file of another core, or one that lacks a binding corner, is refused. Without one, ``size`` stops before the window simulation unless ``--provisional`` asks for the model's σ(r) in its place.
6. **Top code.** The window budget takes 2.5 σ of each edge and 0.6 of the 0.01 code step off the shared window after the shifts. The top code is the middle of what is left, rounded to 0.01, since the trim cell sets it by whole offset units of its trim diode, each a hundredth of the ML reference current. When nothing is left the sizing is refused with the window budget and its figure, unless ``--accept-window-miss`` asks it to write the middle of the missed window and mark the budget as missed.
7. **Budgets.** The tool checks the sized core against the budgets below and refuses it, naming the budget, if one is missed.
8. **Bias and trim cells.** The bias cell's devices are fixed units, its PMOS mirror eight units of the IL DAC's leg per branch. The bias resistor is R1, a res_xhigh_po, in series with R2, a res_high_po in segments of at most 20 µm. The tool fits both resistors' heads and body per µm in ngspice at tt 27 °C and gives R2 the share that makes the pair's stated first-order coefficient zero at 27 °C (note *The PTAT bias cell dai_bias*, section *Compensation of the resistor's coefficient*). It simulates the bias cell at tt 27 °C and scales the pair's series value, from 110 kΩ and with both lengths in 0.01 µm steps, until the output leg carries IL/3 within 0.2%, so that three legs of an eighth of a branch give IL/8 into the ML reference. It refuses the sizing if four simulations do not get there, or if a length falls under the kit's 0.5 µm or R2 needs more than 12 segments. The trim cell's trim diode takes 1/step units, 100, and as many offset units as the top code lies steps under 1, and the rest of its units are fixed.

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
     - the top code less the greatest simulated q_start over corners and IL codes
     - at least 0

MT's current over its reference at the top code is printed beside the budgets against a share of 0.95. The model's Q edge lies 0.014 to 0.020 above the schematic's, so Q at the top code is judged on the simulated edges. The area check is only a lower bound. Row ``area`` judges the drawn block.

Results
-------

``dawn-gyrator size specs/dai.toml --accept-window-miss`` gave the design below from the committed samples file. The run took 49 s with the device tables and the 60 window runs cached. Without the cache the 60 runs take about 3 minutes on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Choice
     - Sized
     - Design before the resize
   * - ILmin at 27 °C
     - 1.45 µA
     - 1.30 µA
   * - M1 per side
     - two islands of two 2/0.5 µm fingers
     - one 2/0.5 µm finger in each of two islands
   * - M3 per side
     - one island of four 2/0.5 µm fingers
     - one island of two fingers
   * - M2 per side
     - M1's unit and count
     - two 1/0.35 µm units
   * - MiM halves
     - 4.1 × 4.1 µm
     - 3.6 × 3.6 µm
   * - top code r
     - 0.972
     - 0.99

The IL scan started at 1.05 µA, the first IL whose MiM for 400 µH is at least 2 µm square. Its modelled window less the window budget rose with IL from −0.0371 at 1.05 µA to −0.0026 at 1.45 µA, where the overdrive of MP reached 0.2952 V. At 1.5 µA it would pass 0.3 V, and the scan stopped there. So 1.45 µA is the IL of the widest modelled window, and the model's miss is left to the simulated window. Two fingers per island is the fewest that holds ``tail`` 4 UT up at fs −40 °C and lcode 3.

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Budget
     - Figure, worst corner
     - Limit
   * - current
     - 18.89 µA (tt_125)
     - 20 µA
   * - overdrive of ML and MP
     - 0.2952 V (MPa, tt_27)
     - 0.3 V
   * - headroom, V(tail)/UT at the top code
     - 4.47 (fs_m40, lcode 3, ``tail`` at 90 mV)
     - 4
   * - C1
     - 99.6 fF (fs_125)
     - 150 fF
   * - self-resonance, and the cold-corner guard
     - 31.3 MHz (fs_m40)
     - 20 MHz, and 23.5 MHz at −40 °C
   * - area, gates and MiM
     - 695 µm²
     - 10000 µm²
   * - window, modelled window less the DACs' tolerance
     - 0.0368
     - 0
   * - window, simulated
     - −0.0234, missed and accepted
     - 0
   * - Q, top code over the greatest simulated q_start
     - 0.0463 (ff_125, lcode 0)
     - 0

The schematic's corners share the window from q_start 0.9257 (ff_125, lcode 0) to stable_to 0.9751 (ss_m40, lcode 3), 0.049 wide. The samples file lifts the Q edge by 0.0262 and the stable edge by 0.0101 on average, and gives the edges a greatest standard deviation of 0.0116 and 0.0088, both at ss_m40, lcode 0. The budget of 2.5 σ on each edge and 0.6 of a code step then asks for 0.0571 more than the shifted window holds, by 0.0234. The top code 0.972 is the middle of the missed window. MT keeps 0.902 of its reference at fs −40 °C and lcode 3 at that code, against the plan's 0.95, which is printed as not met. The mirror's output conductance between its reference's VGS and the 90 mV of ``tail`` sets it, and a longer or wider MT did not reach 0.95 in schematic probes that we did not keep as commands.

The model puts the Q edge 0.0142 to 0.0197 and the stable edge 0.0019 to 0.0106 above the simulated ones over the 60 runs, so the modelled window is narrower than the simulated one.

Against signoff
---------------

Run R10 of the window study, ``signoff run signoff/dai.toml`` on this design, compared the ``zin`` bench's fitted L on the extracted netlist with the prediction at the code that the bench chose. Row ``l_fit_error`` is met at every corner, from 0.03% at ss_125 to 5.55% at sf_125 against 25%. Rows l_ratio (3.326 at least, at fs_m40), q_peak, srf_lmax, re_zin_min, re_zin_min_mc, l_target, l_tran_error, total_current, startup and startup_current are met in the same run, and the five faults are caught. Row q_peak_mc misses on sample 8 alone, at 9.969, and the window study gives the cause and the attempts.

Special cases
-------------

- A spec whose budgets cannot be met is refused with the budget's name, its worst figure and where. ``tests/test_sizing.py`` sets each limit just past the sized design's figure and checks the refusal, and refuses a 4 µA current budget and a q_peak of 40 with no simulation run.
- When no IL on the grid reaches the L target with a drawable MiM, or no M1 count meets both of its rules, the tool refuses with the rule it could not meet.
- A window edge still off the grid after three moves stops the sizing, naming the corner, the IL code and the side.
- A samples file drawn for another core, garbled, or without a binding corner is refused, and a spec with no samples file is refused before the window simulation unless ``--provisional`` is given.
- ``dawn-gyrator build`` without a sized design file stops and asks for ``dawn-gyrator size``. ``--design`` builds from another design file, which the tests use.

Not done
--------

- The bias cell's devices are fixed units, and only its two resistors are sized.
- The window search runs on the core's testbench, whose diode references put r up to a step over its code at lcode 3 (run R10 of the trim note). The spread and its shift come through the block's own trim at the binding corners only.
- The window budget is missed by 0.0913 through the trim, and the first chip's core is sized with ``--accept-window-miss``.
- The crossings with the MiM and resistor corners have not been run on the resized core.
