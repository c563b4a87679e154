Design review of the DAI: findings and their cover
==================================================

The design review of the first plan found eight faults in the DAI design, and a second round after the first block was measured found six more. Each table gives each finding with its failing case, its severity, the fix now in the design and the test, row or run that covers it. A cover marked *not written* does not exist yet; its part is listed in ``signoff/pending`` under the row named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1. The top IQ code from the node-1 balance is unstable
     - IL = 2 µA, 0.1 pF MiM, IQ = 1.85·IL: Re(Zin) below zero at all fifteen corners, while the grounded-capacitance model put G1 = 0 far higher.
     - high
     - The top code comes from simulation, not from the model: ``dawn-gyrator size`` simulates both window edges of the schematic at every corner and IL code and sets qcode 15 in the middle of what the window budget leaves after the spread of 30 extracted samples, now r = 0.972 (note *Sizing dai_core from the spec file*). Each setting's operating point is the one the block powers up in. The ``zin`` analysis reports a port with Re(Zin) ≤ 0 below self-resonance as unstable with q_peak = 0. The operating-point model now takes M1's transcapacitance from the device tables and places the stable edge 0 to 0.0105 above the simulated one.
     - Rows ``re_zin_min`` and ``re_zin_min_mc`` on the ``stab`` bench at the top code at every IL code, met at the fifteen corners and on 30 samples in ``signoff run signoff/dai.toml``, and the window per corner in *The Q window of dai_core under corners and mismatch*. ``tests/test_zin.py`` and ``tests/test_stab.py`` for the analyses. *Not written:* the test of the model's Re(Zin) = 0 point against simulation (``unbuilt:tool:op_model``).
   * - 2. The Q-trim ratio follows the N/P skew
     - MP as a plain 20/1 µm pfet_01v8_lvt mirror at r = 0.875: effective r from 0.95 to 1.22 over the corners.
     - high
     - ML and MP are long-channel devices in strong inversion, eight units per side. In the block each is set by a reference of one of its own units in the trim cell ``dai_trim``, in the same connection, and every ratio comes from unit counts. A replica of a core half and a follower hold the node where the MP reference and its sink meet at V(inp), where the core's ML and MP drains sit. The benches of ``dai_core`` alone feed references of equal size.
     - ``dawn-gyrator ratio specs/dai.toml --block`` reads I_MP/I_ML of each half from the device currents at every corner, IL code and qcode of the block's schematic. Every code lies within 0.17 of a step of its r from the unit counts, against the bound of 0.3 (runs R9 and R11 of *The trim cell dai_trim and the block dai*). On the core's testbench, whose references hold their drains at their own VGS, r lies up to 0.99 of a step over its code at lcode 3, which ``tests/test_cli.py`` keeps as the command's result and ``unbuilt:sizer:sizing`` lists.
   * - 3. Mirror mismatch is wider than the Q window
     - 30 samples at tt −40 °C with 5/5 µm weak-inversion mirrors: samples both unstable and below Q = 10.
     - high
     - ML and MP in strong inversion at the kit's longest channel, 20 µm, with equal-size references: each of MLa, MLb, MLr is 66.8 µm² and each of MPa, MPb, MPr is 216 µm². M2's body on ``tail`` holds the window still over temperature. The ``zin`` bench trims each sample by searching the codes upward.
     - Row ``re_zin_min_mc`` is met on 30 extracted samples. Row ``q_peak_mc`` misses on 1 of 30 at the resized core's top code of 0.972 (Q = 9.969 on sample 8, run R10 of the window study), where the first design missed on 10 at 0.99 and on 3 at 1.02, and stays in ``signoff/pending``. The variance budget from VT offsets is compared with 30 schematic samples in *The Q window of dai_core under corners and mismatch*.
   * - 4. The capacitance budget leaves no margin on self-resonance
     - 10/1 µm devices: C1 of 175 to 195 fF plus 34 fF of well junction, f0 near 20 MHz at −40 °C.
     - medium
     - M1 and M3 at 0.5 µm, M2 at 0.35 µm, small isolated wells, ML and MP narrow, and n2a and n2b routed inside the core.
     - Row ``srf_lmax`` on the extracted ``dai_core`` at all fifteen corners in ``signoff run signoff/dai.toml``. ``layout/well_junction.py`` and the note *Isolated-well junction capacitance of dai_core* compare the extracted well capacitance with the kit's pw2dn model at four corners: Magic's area term misses 6.5 to 12.1 fF on each port node, which takes the lowest self-resonance from 38.2 to 34.4 MHz, still above the row.
   * - 5. An open MiM does not fail the L target
     - 400 µH needing C2 ≈ 137 fF of which 84 fF came from devices: with the MiM open L stayed at 271 to 361 µH.
     - high
     - Device and wiring capacitance on node 2 are counted in the model. The first fix held the MiM at 70% of C2 and refused a design whose open-MiM L stayed above 200 µH. The second round withdrew that rule (finding 9), and the MiM is now sized for the L target alone, 4.1 × 4.1 µm halves at IL = 1.45 µA.
     - Faults ``mim_open_lvs``, ``mim_open_l`` and ``mim_open_fit`` (``tests/faults/mim_open.patch``), all caught in ``signoff run signoff/dai.toml`` on the resized core. ``tests/test_core_sim.py`` holds the schematic open-MiM L below 200 µH and the MiM share at 70% or more at tt 27 °C, and checks the MiM part of the fitted L against the hand figure 2·C2/gm1² from the operating point. ``tests/test_opmodel.py`` holds the model's open-MiM L within 5% of the schematic's at tt 27 °C (60.2 against 59.5 µH), and the sizing step's budget puts the greatest open-MiM L at 176 µH (fs −40 °C).
   * - 6. The doubled M2 may not fail Re(Zin) at a lowered top code
     - ILmin, 0.1 pF MiM, r = 0.85: with M2 doubled Re(Zin) stays positive at all fifteen corners.
     - medium
     - None to the design. The fault runs at the final top code, and a miss stays listed.
     - Fault ``m2_double_width`` (``tests/faults/m2_double_width.patch``) makes the sizing step write M2 twice as wide after it has set the top code, now 0.972, and row ``re_zin_min`` fails under it at all fifteen corners in ``signoff run signoff/dai.toml``.
   * - 7. The start-up row passes a block that never starts
     - Start-up branch removed: the supply current sits at leakage and settles at once.
     - medium
     - Row ``startup_current`` compares the final current with the running block's operating point, and the bench adds a 1 ms ramp.
     - The ``startup`` bench on the extracted block ``dai`` meets rows startup and startup_current, and fault ``startup_open`` (``tests/faults/startup_open.patch``) fails row startup_current, in ``signoff run signoff/dai.toml`` (note *The trim cell dai_trim and the block dai*).
   * - 8. CI time and the sensitivity method
     - Serial runs with 9 s of model loading each took about 90 minutes. A one-sided +10% IL step read −1.58 against −2.
     - medium
     - Each bench runs its search in one ngspice process and signoff spreads the processes over the cores. The sensitivity is ln(L2/L1)/ln(gm2/gm1) over a central ±5% step.
     - The extracted ``zin`` run and the whole ``.ci/run`` are timed in the README, and ``.ci/run`` prints its run time. ``tests/test_models.py`` checks the method against the analytic −2 of L ∝ gm⁻² and shows the one-sided step's error on a law with curvature (*Small-signal models of dai_core*). The sensitivity of the block itself is not measured yet (``unbuilt:study:sensitivity``).

Second review
-------------

A second reading of the plan, with nothing simulated, raised three cases. Each is entered here with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Claim
     - Run
     - Outcome
   * - 1
     - ``reset`` redraws the mismatch, so a trim search over codes picks the best of many chips.
     - The ``zin`` bench repeats qcode 0 after qcode 15 on every sample of ``signoff run signoff/dai.toml``.
     - Does not hold here: signoff and ``dawn-gyrator window`` set the sample's seed with ``.option seed``, and the repeated code gave the same Zin on all 30 samples. The post script fails a run where it does not.
   * - 2
     - ngspice holds res_xhigh_po flat against its stated tc1 of −2.5e-3/K, so a simulated 16 µA at 125 °C is about 21 µA on silicon, and a cold self-resonance of 22 MHz is nearer 19 MHz.
     - Not run: the bias cell is not built.
     - The rule, simulated total current at 125 °C at most 15 µA and self-resonance at −40 °C at least 23.5 MHz on the schematic and the extracted netlist, stands in the pending row of the PTAT cell (``unbuilt:dai:ptat_bias``).
   * - 3
     - The σ(r) ≤ 1% budget does not fit the window once M1 and M3 are short.
     - ``dawn-gyrator window`` at the final lengths on the extracted netlist, corners and 30 samples.
     - Holds: at the final lengths the extracted corners share a window of 0.040, and the mirrors alone give r a sigma of about 0.0067, so 6σ fills it with no margin. The node-2 imbalance adds more on the extracted netlist. With the top code 3σ(r) under the corners' stable edge, 10 of 30 samples miss Q = 10. Still open, under ``dai:spec:q_peak_mc``.

Second round
------------

The second round came after the first block was built and measured. Findings 9, 11 and 12 are answered by the resized core. Finding 14 and the benches of finding 10 are answered by the benches on the block, and the references of finding 10 by the trim cell of single-unit references and its replica, while the bias of finding 13 is not built. Their parts stay in ``signoff/pending`` under the rows named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 9. The MiM-share rule made the design weaker so that a fault would be caught
     - The MiM at 0.706 of C2 held M1 at one unit per side. Row l_ratio was 1.69 at fs −40 °C, and low-current and fast specs were refused where the rule drove IL.
     - high
     - The rule and the open-MiM refusal are withdrawn. The MiM is sized for the L target alone, and ILmin is the least current whose modelled window holds the window budget, or else the one whose modelled window is widest within the current and overdrive budgets, now 1.45 µA. Fault ``mim_open_fit`` holds the open plate against row ``l_fit_error`` beside ``mim_open_l``.
     - Row ``l_ratio`` is met at all fifteen corners in run R10 of the window study (``signoff run signoff/dai.toml``), least 3.326 at fs −40 °C. Faults ``mim_open_l`` and ``mim_open_fit`` are caught in the same run, with L at 108.5 to 164.1 µH and the fit 68 to 70% from the prediction. ``tests/test_sizing.py`` refuses a 4 µA spec on the current budget with no simulation run. The sensor configuration of use case 2 is not built (``unbuilt:retarget:sensor``).
   * - 10. Every ac row was measured with ideal references, not the block's trim
     - The extracted block with its own bias and DACs gave peak Q of 8.29 to 8.90 at 125 °C at lcode 0, where the core's bench reported 10.3 to 11.6.
     - high
     - Every sign-off bench runs on the extracted block with its codes on the pins, stepped inside one ngspice run, and signoff no longer reports kit devices outside a layout. ``dawn-gyrator ratio --block`` judges r against 0.3 of a code step and IL against 2% at every corner, IL code and qcode. Each reference is one unit of the device that it sets, in the same connection, every ratio comes from unit counts, and a replica of a core half with a follower holds the MP reference's drain at V(inp).
     - Run S6 of the trim note meets rows q_peak and l_fit_error at every corner through the block's own trim, and runs R9 and R11 put every code within 0.17 of a step of its r. IL misses the 2% bound at 46 of 60 corner and IL code pairs, from the bias branch's rise with temperature, under ``unbuilt:dai:trim`` and ``unbuilt:dai:ptat_bias``. Tests of the bounds are in ``tests/test_ratio.py``.
   * - 11. MT's headroom rule allowed it to lose half its current
     - fs −40 °C, lcode 3: ``tail`` at 21 to 27 mV and MT at 0.59 of its reference.
     - high
     - M1 takes two islands of 2/0.5 µm fingers per side, M3 one island with as many fingers, and M2 M1's unit and count. The sizing holds ``tail`` at least 4 UT above ground at every corner and IL code at r = 1, and prints MT's share of its reference at the top code beside its budgets.
     - Row ``l_ratio`` in run R10, and the stretch row ``l_iq_shift`` at 3.74% at most (fs −40 °C) against 10%. The sizing's headroom budget, 4.47 UT at fs −40 °C and lcode 3, with a test just past the limit in ``tests/test_sizing.py``. MT keeps 0.902 of its reference there, short of the plan's 0.95, and that part stays under ``unbuilt:sizer:sizing``.
   * - 12. The top code was to be placed on half the spread that sign-off sees
     - A shared window of 0.042 with the top code 0.021 from each edge passes 30 extracted samples with a probability of about 4%.
     - high
     - The sizing simulates both edges at every corner and IL code and reads their spread from 30 samples of the extracted block through its own bias, references and DACs at the two binding corners (``dawn-gyrator samples --block``), with r moved off the top code by a study current at the trim cell's node ``balance``. The window budget takes 2.5 σ of each edge and 0.6 of a code step off the shared window, and the top code sits in the middle of what is left. The kit's VT draws were compared on the schematic and the extracted netlist before the spread was used.
     - The sizing's window budget with tests just past it and worst picks in both orders (``tests/test_sizing.py``). Through the trim the edges spread 1.4 to 2.3 times as wide as on the core's testbench (run B1 of the window study), the budget is missed by 0.0913 and the design is sized with ``--accept-window-miss``. In run S6 of the trim note row ``re_zin_min_mc`` misses on 9 of 30 samples and ``q_peak_mc`` on 1, both listed in ``signoff/pending``. Drawn through the trim at tt −40 °C (run B2 of the window study), the window leaves the top code outside the same nine samples and under Q = 10 on the same one.
   * - 13. Lowering ILmin cannot absorb the resistor's temperature coefficient
     - 18.8 µA at 125 °C in simulation is about 24.9 µA on silicon.
     - high
     - R2 of res_high_po offsets R1's stated coefficient.
     - Row ``total_current`` misses at 125 °C with that coefficient (``unbuilt:dai:ptat_bias``).
   * - 14. The start-up rows cannot see a latched core
     - A power-up with one side of M1 off reads ``i_final_ratio`` = 1.00.
     - medium
     - The ``startup`` bench writes V(n2a) − V(n2b) and V(inp) of the running block and at the end of each ramp. Its post script fails the run when the supply current ends at the running current but the state lies more than 10 mV from the running block's.
     - Cases just past the 10 mV and the current band in ``tests/test_trim.py``. Fault ``m2_double_width`` run against the bench once outside CI (run F1 of the trim note) fails rows startup and startup_current at the four −40 °C corners other than sf.
