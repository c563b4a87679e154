Small-signal models of dai_core
===============================

``dawn_gyrator/models.py`` holds the first-order expressions for the port of ``dai_core``. They are the weak-inversion expressions for gm, Rs, Gp, L and Cp, the Q and the self-resonance of the Rs-L-Gp-Cp port, the lossy gyrator-C model and the L sensitivity to gm. Each is a plain function of numbers in SI units, with temperatures in kelvin and angular frequencies in rad/s. Each refuses a negative current, conductance or capacitance, a zero where it divides, a slope factor below 1 and a value that is not finite, with a ``ValueError`` that names the argument. The operating-point model in ``dawn_gyrator/opmodel.py`` takes every capacitance, the transcapacitances included, from the device tables, and the section Operating-point model describes it. The sizing step of the note *Sizing dai_core from the spec file* builds on it.

Conventions
-----------

- The port is differential, Zin = Z11 + Z22 − Z12 − Z21 = 2/Y1, with Y1 the admittance of one half at ``inp``. The two halves are in series, so the port's series quantities (L, Rs) are twice a half's and its shunt quantities (Gp, Cp) are half.
- C1 and C2 are the whole single-ended capacitances of nodes 1 and 2 in differential mode, devices, wells and MiM together. A capacitor floating between ``n2a`` and ``n2b`` counts twice in C2.
- M1 is the gyrator pair, M2 the negative-impedance pair and M3 the stabiliser, as in the text of the nano-power paper. Its equations index the gyrator as 2, and the table below rewrites them in our names.
- Each M2 carries IQ/2. gsink is the output conductance of one half's ML and MP together.

Body tie
--------

M1 and M3 have their bodies on their sources in isolated p-wells. Equation 23, gm = ID/(n·UT), holds for them as it stands, with n the slope factor at VSB = 0. What the tie changes is the conductance of a device whose source moves. With the body grounded it would be gm + gmb = ID/UT, and with the body on the source it is gm alone. For our port this means the following.

- The gyrator's loop gain is gm1² − gds1², so L = 2·C2/(gm1² − gds1²) with no slope factor beside gm1².
- M1 and M3 carry IL at VSB = 0 and have the same gm, so G2 = gm3 + gds3 + gds1 − gm1 reduces to gds1 + gds3.

The paper's expressions leave gmb out. That is right for our body tie and not for the bulk-grounded devices the paper draws. We therefore use equation 23 unchanged and set gm3 − gm1 to zero in Rs. M2 has its source on ``tail``, a common-mode node, so its body does not enter the differential port.

Expressions
-----------

The paper's forms are from *Nano-Power and High-Q CMOS Differential Active Inductor in Weak Inversion except the high-Q in strong inversion*, sections 2.2.1 and 3.1, and *Synthesis of a microwave CMOS active inductor using simple current mirror-based operational Transconductance Amplifier (OTA)*, section 4.

.. list-table::
   :header-rows: 1
   :widths: 10 36 30 24

   * - Quantity
     - Ours
     - Paper's form, in our names
     - Function
   * - gm
     - ID/(n·UT)
     - nano-power eq. 23, the same
     - ``weak_inversion_gm``
   * - Rs
     - 2·(gds1 + gds3)/(gm1² − gds1²), gm1 = IL/(n·UT)
     - nano-power eq. 27 gives (gds1 + gm3 − gm1)/(2·gm1²)
     - ``weak_inversion_series_resistance``
   * - Gp
     - (gm1 + gds1 + gds2 + gsink − gm2)/2, gm2 = (IQ/2)/(n2·UT)
     - nano-power eq. 28 gives 2·(gds1 + gm1 − gm2)
     - ``weak_inversion_parallel_conductance``
   * - L
     - 2·C2/(gm1² − gds1²)
     - nano-power eq. 29 gives (Cox·W·L/3)/(2·gm1²) of M1
     - ``weak_inversion_inductance``
   * - Cp
     - C1/2
     - nano-power eq. 30 gives 2·Cox·W·L/3 of M2
     - ``weak_inversion_parallel_capacitance``
   * - Q
     - (ωL − ωCp·(Rs² + ω²L²))/(Gp·(Rs² + ω²L²) + Rs)
     - nano-power eq. 16, the same with Cp = 0
     - ``quality_factor``
   * - ω0
     - √(1/(L·Cp) − Rs²/L²)
     -
     - ``self_resonance``
   * - L, Rs, Rp
     - C/Gm², Gds/Gm², 1/Gm
     - OTA eqs. 5 to 7, the same
     - ``lossy_inductance``, ``lossy_series_resistance``, ``lossy_parallel_resistance``
   * - S
     - ln(L2/L1)/ln(gm2/gm1) over IL·(1 ± 0.05)
     - OTA eq. 13 gives −2 for the lossy model
     - ``inductance_sensitivity``, ``central_step``

We depart from the nano-power paper in three ways.

- Its equation 12 writes the port's admittance as twice a half's, as if the halves were in parallel. For a Z11 + Z22 − Z12 − Z21 port they are in series, so our Rs and L are four times its equations 27 and 29, and our Gp and Cp a quarter of its equations 28 and 30, for the same half circuit.
- Output conductances are arguments. The paper's g0 (equation 26) is the diffusion term alone, which is negligible in saturation, where channel-length modulation and DIBL set gds. We add gds3, gds2 and gsink, which its forms leave out, and keep gds1² from the loop gain.
- C1 and C2 are the nodes' whole capacitances rather than one gate's Cox·W·L/3, because the MiM, the isolated wells and the sinks' drains are most of them.

The OTA paper's model is single-ended. On our differential port it holds with the differential-mode values across ``n2a`` and ``n2b``, Gm = gm1/2, C = C2/2 and Gds = G2/2. That gives L = 2·C2/gm1², Rs = 2·G2/gm1² and Rp = 2/gm1, the half circuit's results with gds1² and M2 left out. M2 cancels most of the Rp term, so the lossy Rp describes the port only with M2 off.

The sensitivity takes two (gm, L) pairs, with gm read from the operating point at IL·(1 − 0.05) and IL·(1 + 0.05). A one-sided step reads the slope beside the operating point rather than at it, and a relative change read against the nominal current step mixes in how gm follows IL.

Comparisons
-----------

All comparisons are in ``tests/test_models.py``. ``PYTHONPATH=. python3 -m pytest -q tests/test_models.py`` gave 67 passed and 1 expected failure in about 20 s.

Hand figures
~~~~~~~~~~~~

Every expression is checked at one point against a hand figure worked to five digits, with the working in the test's comment, to a relative 1e-4. The points are chosen so that a factor of 2 or a swapped sign moves the result by 1% or more. Among them, gds1 is 7% of gm1 in the Rs and L points, so a wrong sign on gds1² shows. Q is checked at a point where the series loss is the larger and at one where the shunt loss is, and against the paper's own form of equation 16 at Cp = 0. ``lossy_series_resistance`` is checked with its two conductances in both orders. Forty refusals cover negative, zero and NaN input and a string.

The sensitivity tests give these figures.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Case
     - Slope at the operating point
     - Read
   * - L ∝ gm⁻², central step, pairs in either order
     - −2
     - −2
   * - L = C/(gm² − g0²), g0 = gm0/2, central ±5% step
     - −2.6667
     - −2.6714
   * - the same, one-sided +10% step
     - −2.6667
     - −2.5901
   * - exploratory core, +10% IL giving gm1 +9.2% and L −15.8%, against the nominal 10%
     - about −2
     - −1.58
   * - the same in logs against gm1's own step
     - about −2
     - −1.954

Against simulation
~~~~~~~~~~~~~~~~~~

The runs are the ``zin`` bench's settings on the schematic of ``specs/dai_core.design.toml`` at tt 27 °C, at the Lmax setting (IL = 1.35 µA), each with its operating point from power-up and the post script's Rs-L-Rp-Cp fit below 0.7 times the self-resonance. We took the figures below on the starting design before the sizing step wrote the design file, with IL = 1.35 µA, MiM halves of 3.8 µm and the top code at 1.02. ``tests/test_models.py`` now runs on the sized design and passes with the same tolerances, and we have not taken its figures again.

- qcode 10 (r = 0.97), well inside the window, with probes of M1a's gm, gds and ID, M3a's gm and gds, and the two MiM halves.
- qcode 10 with both MiM halves removed.
- r = 0, which turns M2 and MP off and leaves the port uncompensated.
- One M1 unit, diode-connected with its body on its source, at 1 nA and at 10 nA.

At qcode 10 the two M1a units give gm1 = 29.17 µS, gds1 = 0.405 µS and ID = 1.316 µA, and the MiM halves are 31.2 fF each. The fit gives L = 349.24 µH with the MiM and 55.96 µH with it open, with an rms error of 4e-6 and 2.8%.

.. list-table::
   :header-rows: 1
   :widths: 36 22 20 10 12

   * - Test
     - Model
     - Simulation
     - Model/sim
     - Tolerance
   * - ``test_lossy_inductance_against_simulated_mim_part``, C = 62.41 fF, Gm = gm1/2
     - 293.39 µH
     - 293.28 µH, L with the MiM less L open
     - 1.0004
     - 2%
   * - ``test_lossy_series_resistance_against_simulation``, Gds = G2/2 from M1 and M3
     - 1902.5 Ω
     - 1902.3 Ω
     - 1.0001
     - 2%
   * - ``test_lossy_parallel_resistance_against_uncompensated_port``, r = 0, gm1 = 29.86 µS
     - 66.98 kΩ
     - 68.22 kΩ
     - 0.982
     - 5%
   * - ``test_quality_factor_and_self_resonance_of_fitted_port_against_simulation``, Q at 19.05 MHz
     - 11.419
     - 11.420
     - 0.9999
     - 1%
   * - the same, self-resonance
     - 90.235 MHz
     - 90.230 MHz
     - 1.0001
     - 1%
   * - ``test_weak_inversion_gm_of_an_m1_unit_follows_its_current``, n = 1.412 from the unit at 1 nA, gm at 10 nA
     - 273.8 nS
     - 264.6 nS
     - 1.035
     - 5%
   * - ``test_weak_inversion_gm_against_simulation``, strict xfail, gm1 at qcode 10 with the same n
     - 36.05 µS
     - 29.17 µS
     - 1.236
     - 10%

The tolerances cover what each model leaves out. For L and Rs that is the gds1² term, the fit of the MiM-open port and any part of L that does not scale with C2. For Rp it is gds1 and the sinks' output conductance, and M1's transcapacitance, which lowers Re(Y1). For Q and the self-resonance it is the fit's extrapolation above 0.7 times the self-resonance. For the weak-inversion gm it is the slope factor's drift with gate voltage.

What these comparisons show, and what they do not
--------------------------------------------------

- The corrected factors hold. L and Rs of the differential port agree with 2·C2/gm1² and 2·G2/gm1² to 0.04% when gm1 and gds come from the operating point. The paper's own factors would be off by four.
- The whole fitted L is compared with a prediction in the section Operating-point model, not here. Its device part, 16% of it here, needs C2 from the operating point's capacitances.
- Q and the self-resonance are checked with the fitted elements, so the test shows that the expressions match the simulated Zin. It is not a prediction of the elements.
- Gp and Cp of the weak-inversion layer are not compared with a simulation. Gp needs M1's transcapacitance (finding 1 of the design review) and Cp needs C1 from the operating point. In a scratch run at r = 0, not kept as a test, the fitted shunt conductance 2/Rp was 29.32 µS against G1 = 30.30 µS from the probed gm1, gds1 and sinks, 3% of gm1 below it.
- Equation 23 holds for an M1 unit in weak inversion, but not for M1 at the starting design. Its gm1/ID is 22.2 /V against 27.4 /V for a unit at 1 nA, so M1 runs in moderate inversion and equation 23 overstates gm1 by 24%, which would understate L by 35%. The sizing step should take gm from the device tables, and the weak-inversion layer holds only well below M1's present current density.
- In the kit's model, 1 + gmbs/gm of M1 at VSB = 0 is 1.18 at its operating point, in a scratch run not kept as a test, against the 1.41 that the unit's gm/ID at 1 nA gives. The slope factor should therefore come from gm/ID in weak inversion rather than from gmbs.
- Only tt 27 °C on the schematic was run for these comparisons. Corners, temperatures, the extracted netlist and mismatch were not.

Operating-point model
---------------------

``dawn_gyrator/opmodel.py`` predicts the port from the device tables. It solves the DC stack, then the small-signal network of both halves with every capacitance, and fits the modelled Zin as the ``zin`` post script fits the simulated one.

- **DC.** ML and MP carry IL and r·IL from their references. MT carries 2·r·IL from its reference, scaled by its output conductance for the distance of ``tail`` from the reference's drain voltage and by 1 − exp(−V(tail)/UT) as ``tail`` falls towards a few UT. KCL at ``inp`` then gives I_M1 = IL − r·IL + I_M2. The node voltages follow from the diode tables of M3, M1 and M2, whose drain and gate sit at the same DC voltage.
- **Small signal.** Each device is a three-terminal element with its body on its source. Its gate and drain rows come from the tables' small-signal totals, gm and gds, and the source row follows from the rows and columns of a device summing to zero. The MiM halves float between ``n2a`` and ``n2b``. The nodes ``inp``, ``inn``, ``n2a``, ``n2b`` and ``tail`` are solved at the ``zin`` bench's 501 frequencies.
- **Outputs.** L, Rs, Gp = 1/Rp, Cp, the peak Q and the self-resonance from the fit, and the ratio r at which Re(Zin) first reaches zero below three times the self-resonance (``stable_to``).

Without the tail term of MT the model put L 13 to 17% below the extracted port at the cold ss and fs corners, and without MT's output conductance 6% below at tt 27 °C. With both and the layout's wiring allowance it came within 3.4% of the extracted L of the datasheet at all fifteen corners, before the design was sized.

``tests/test_opmodel.py`` holds the model against the schematic of the sized design at lcode 0, with no wiring allowance. ``PYTHONPATH=. python3 -m pytest -q tests/test_opmodel.py`` gave 14 passed. The figures below come from the same fixtures, run once from a script on the sized design file.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Comparison
     - Model
     - Simulation
     - Tolerance
   * - stable edge r, tt_27
     - 1.0346
     - 1.0368
     - 0.05
   * - stable edge r, fs_m40
     - 1.0356
     - 1.0324
     - 0.05
   * - stable edge r, sf_125
     - 1.0357
     - 1.0417
     - 0.05
   * - L at tt_27, qcode 10
     - 345.7 µH
     - 342.0 µH
     - 5%
   * - L with the MiM open, tt_27, qcode 10
     - 60.2 µH
     - 59.5 µH
     - 5%

Two hand-built operating points check the solver without ngspice, L = 2·C2/(gm1² − gds1²) and Rs = 2·(gds1 + gds3)/(gm1² − gds1²) to 1e-3, and refusals cover a current or ratio that is not positive and an edge outside the bisection's bounds.

Sensitivity study
-----------------

``dawn-gyrator sensitivity specs/dai.toml --corners tt_m40,tt_27,tt_125`` runs the ``zin`` bench's setting on the schematic at the Lmax setting and the top qcode, with IL 5% below and 5% above its design value. It reads gm1 of M1a from each operating point, fits L as the ``zin`` post script does, and gives ln(L2/L1)/ln(gm2/gm1). The lossy model gives −2, and we hold the figure to −2 ± 0.3.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - gm1, IL −5% (µS)
     - gm1, IL +5% (µS)
     - L, IL −5% to +5% (µH)
     - Sensitivity
   * - tt_m40
     - 24.879
     - 27.182
     - 480.65 to 402.99
     - −1.9907
   * - tt_27
     - 27.813
     - 30.424
     - 383.98 to 321.16
     - −1.9910
   * - tt_125
     - 29.718
     - 32.522
     - 336.19 to 280.93
     - −1.9913

The fitted L follows gm1⁻² to within 0.5% of the exponent at all three temperatures. ``tests/test_sensitivity.py`` repeats the tt 27 °C run and checks the band edges of the figure. The other process corners and the extracted netlist were not run.

Device tables
-------------

The operating-point model and the sizing step take gm, gds and the capacitances of each device from tables that ngspice makes. ``dawn_gyrator/tables.py`` sweeps one kit instance of each device that the design file of ``dai_core`` names, with the finger width and length given there, at each corner of the spec. Devices that share model, width, length and drain bias share a table, so M1 and M3 have one. The width belongs to the table because the kit bins its models by W as well as L.

- The gate-source voltage runs from 0.1 to 1.8 V in 10 mV steps, 171 points, negative for the PMOS.
- Body and source are at ground, as for M1 and M3 in their isolated p-wells. For M2, ML, MT and MP this leaves out the body effect they see in the core.
- Each table holds one drain bias, from the device's place in the core. At tt 27 °C and the top code, ``inp`` sits at 0.81 V and ``tail`` at 0.27 V.
- Each point is an ``op`` of its own after ``alter`` of the two sources, inside one ngspice process per device and corner. A ``dc`` sweep leaves the BSIM4 capacitances unset, and printing one after a ``dc`` sweep gives a single value, not one per point.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 14 36

   * - Devices
     - Model
     - w (µm)
     - l (µm)
     - Drain bias
   * - m1, m3
     - nfet_01v8_lvt
     - 2
     - 0.5
     - VDS = VGS, as M3 is a diode and M1's gate and drain sit at the same DC voltage
   * - m2
     - nfet_01v8_lvt
     - 1
     - 0.35
     - VDS = VGS, for the same reason as M1
   * - mt
     - nfet_01v8_lvt
     - 6
     - 3
     - VDS = 0.25 V, near ``tail``
   * - ml
     - nfet_01v8
     - 1.67
     - 20
     - VDS = 0.8 V, near ``inp``
   * - mp
     - pfet_01v8
     - 5.4
     - 20
     - VDS = −1.0 V, from VDD to ``inp``

Each point records vgs, vds, id, id_per_w, gm, gm_over_id, gds, gmbs, cgg, cgs, cgd, cdg, csg, capbd and capbs, in SI units with widths in µm. ngspice's operating-point capacitances leave out the overlap capacitances, so each point also runs an ``ac`` analysis at 1 MHz with the source and body at AC ground, once with the gate driven and once with the drain. It records the gate and drain rows of the capacitance matrix with overlaps and the drain junction as cgg_total, cgd_total, cdg_total and cdd_total. At VGS = 0.5 V an M1 unit has cgg of 4.18 fF and cgg_total of 5.20 fF. Voltages keep ngspice's signs. The off-diagonal capacitances are ∂Qi/∂Vj as ngspice reports them, so cgs, cgd, cdg and csg are negative in the usual case. The junction terms are ngspice's ``capbd`` and ``capbs``, because its ``cbd`` and ``cbs`` are derivatives of the body charge.

``dawn-gyrator tables SPEC`` writes the tables to ``build/tables/``, one CSV file with a header row per device and corner, named like ``nfet_01v8_lvt_w2_l0.5_diode_tt_27.csv``. Each run keeps its deck and log in ``build/tables/runs/``. The file ``build/tables/key`` holds a SHA-256 hash of the path, size and modification time of every file under the kit's ``libs.tech/combined`` and ``libs.ref/sky130_fd_pr/spice``, of the sweep settings and drain biases, of the column list and of ngspice's version line.

- When the key matches, a table whose file reads back whole is reused.
- When the kit, the sweep or ngspice changes, every table file is deleted and the tables are simulated again.
- A file that is missing, cut short, has a wrong header or row, a value that is not finite, bias points that are not the sweep's, or an ID/W that does not rise at every step is simulated again and never read.

Files are written through a temporary name, so a stopped run leaves no half file. The command runs four ngspice processes at once by default (``--workers``), each with one thread in its own folder, prints a line on standard error as each run finishes, and returns the tables in device order, then corner order. ``--corner`` limits it to one corner.

The same folder holds one small file per corner, such as ``cap_mim_m3_1_tt_27.csv``, with the capacitance of square cap_mim_m3_1 of 4 and 16 µm from an ``ac`` run. ``mim_tables`` fits C = a·(w + d)·(l + d) to them, which gives 2.00 fF/µm² and d = 0.15 µm at every corner of the spec, as their process corners leave the MiM typical.

``lookup(table, density)`` gives vgs, gm/ID, ID/W, gds and gmbs per width and each capacitance per width at a current density ID/W in A/µm, by linear interpolation in log(ID/W). It takes a number or an array. A density outside the table, or one that is not positive, raises ``TableError`` with the table's range. ``find(tables, "m1", "tt_27")`` picks a device's table at a corner.

Runs and checks
~~~~~~~~~~~~~~~

We ran ``dawn-gyrator tables specs/dai.toml`` once with an empty cache on this 8-core machine, shared with other runs at a load average near 6.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - Tables
     - Wall time
   * - empty cache, four workers
     - 75 (5 devices, 15 corners)
     - 104 s
   * - the same again, cache current
     - 75 from the cache
     - 1.4 s

Each ngspice run took 3.9 to 8.0 s, most of it loading the kit. At |VGS| = 0.1 V the tables start between 1e-24 A/µm (MP, sf_m40) and 1e-9 A/µm (M2, sf_125), and at 1.8 V they end between 0.80 µA/µm (MP, sf_m40) and 0.43 mA/µm (M2, ff_m40). The cold PMOS tables reach densities far below any leakage a real device shows, so lookups down there mean nothing.

``tests/test_tables.py`` sweeps M1 at tt 27 °C over three points and checks the cache, the refusals and the lookup. ``PYTHONPATH=. python3 -m pytest -q tests/test_tables.py`` gave 26 passed in 27 s.

- The point at VGS = 0.5 V agrees with a separate single ``op`` in every recorded parameter within 0.1%.
- The cache is reused when nothing changed and rebuilt when the sweep changes, when its file is cut short and when the key file is garbled. A key computed from a kit file changes when the file does. Six kinds of garbled file are refused on reading.
- A lookup at a table point gives its row, one between two points lies between them, densities in either order give the same values, and densities just outside either end are refused.
- A spec whose corner names the unknown process ``xx`` and a PATH without ngspice both fail with a message.

In a scratch run, not kept as a test, the M1 table at tt_27 gave gm/ID = 22.15 /V at M1a's density in the core at qcode 10 (1.316 µA over 4 µm). That makes gm1 29.16 µS, against the 29.17 µS probed in the core in *Against simulation* above. The tables have not been compared with the core at other corners. Only the devices of ``dai_core`` are tabled, not those of ``dai_bias`` or ``dai_trim``. In the MP table, capbs steps from 0.76 to 1.30 fF between |VGS| = 0.49 and 0.50 V at tt 27 °C with VBS at zero. We have not traced the step in the kit's model, and with the body on the source that capacitance is shorted.
