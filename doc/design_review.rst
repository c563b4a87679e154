Design review of the DAI: findings and their cover
==================================================

The design review of the first plan found eight faults in the DAI design. This table gives each finding with its failing case, its severity, the fix now in the design and the test, row or run that covers it. A cover marked *not written* does not exist yet; its part is listed in ``signoff/pending`` under the row named.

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
     - The model takes every capacitance, transcapacitances included, from the operating point. The top code is the simulated Re(Zin) limit less 3σ of r. The ``zin`` analysis reports a port with Re(Zin) ≤ 0 below self-resonance as unstable with q_peak = 0.
     - ``tests/test_zin.py`` (``test_negative_resistance_gives_zero_q``, ``test_script_reports_unstable_port``) for the analysis. *Not written:* the test of the model's Re(Zin) = 0 point against simulation (``unbuilt:tool:op_model``), the ``stab`` bench for row ``re_zin_min`` and the IQ search for row ``q_peak`` at the final code.
   * - 2. The Q-trim ratio follows the N/P skew
     - MP as a plain 20/1 µm pfet_01v8_lvt mirror at r = 0.875: effective r from 0.95 to 1.22 over the corners.
     - high
     - ML and MP are long-channel devices in strong inversion, each fed from a reference of equal size in ``dai_core``. The replica that holds the reference drains at V(inp) comes with the bias cell.
     - *Not written:* the test of the simulated r against the code at every corner (``unbuilt:dai:replica``, ``unbuilt:dai:trim``).
   * - 3. Mirror mismatch is wider than the Q window
     - 30 samples at tt −40 °C with 5/5 µm weak-inversion mirrors: samples both unstable and below Q = 10.
     - high
     - ML and MP in strong inversion with equal-size unit references. In the starting design each of MLa, MLb, MLr is 24 µm² and each of MPa, MPb, MPr is 22.75 µm².
     - Row ``q_peak_mc`` runs on the ``zin`` bench at one IQ setting and misses, as expected without the trim; it stays in ``signoff/pending``. *Not written:* the per-sample IQ trim, row ``re_zin_min_mc`` (no ``stab`` bench), and the test of the predicted σ(r) against a 30-sample run.
   * - 4. The capacitance budget leaves no margin on self-resonance
     - 10/1 µm devices: C1 of 175 to 195 fF plus 34 fF of well junction, f0 near 20 MHz at −40 °C.
     - medium
     - M1 and M3 at 0.5 µm, M2 at 0.35 µm, small isolated wells, ML and MP narrow, and n2a and n2b routed inside the core.
     - Row ``srf_lmax`` on the extracted ``dai_core`` at all fifteen corners in ``signoff run signoff/dai.toml``. ``layout/well_junction.py`` and the note *Isolated-well junction capacitance of dai_core* compare the extracted well capacitance with the kit's pw2dn model at four corners: Magic's area term misses 6.5 to 12.1 fF on each port node, which takes the lowest self-resonance from 38.2 to 34.4 MHz, still above the row.
   * - 5. An open MiM does not fail the L target
     - 400 µH needing C2 ≈ 137 fF of which 84 fF came from devices: with the MiM open L stayed at 271 to 361 µH.
     - high
     - Device and wiring capacitance on node 2 are counted, and the MiM is at least 70% of C2. The starting design runs the Lmax setting at IL = 1.35 µA with 3.8 × 3.8 µm MiM halves, so that the MiM keeps that share after extraction and L is near 400 µH at tt 27 °C.
     - Faults ``mim_open_lvs`` and ``mim_open_l`` (``tests/faults/mim_open.patch``), run by ``signoff run signoff/dai.toml``; with both top plates floating the extracted L fell to 84 to 162 µH at the fifteen corners in ``signoff run signoff/dai.toml --only lvs,pex,spec`` on a patched copy. ``tests/test_core_sim.py`` holds the schematic open-MiM L below 200 µH and the MiM share at 70% or more at tt 27 °C, and checks the MiM part of the fitted L against the hand figure 2·C2/gm1² from the operating point. *Not written:* the tool's prediction of the open-MiM L (``unbuilt:tool:op_model``).
   * - 6. The doubled M2 may not fail Re(Zin) at a lowered top code
     - ILmin, 0.1 pF MiM, r = 0.85: with M2 doubled Re(Zin) stays positive at all fifteen corners.
     - medium
     - None to the design. The fault runs at the final top code, and a miss stays listed.
     - *Not written:* fault ``m2_double_width``.
   * - 7. The start-up row passes a block that never starts
     - Start-up branch removed: the supply current sits at leakage and settles at once.
     - medium
     - Row ``startup_current`` compares the final current with the running block's operating point, and the bench adds a 1 ms ramp.
     - *Not written:* the ``startup`` bench and fault ``startup_open``, which come with the PTAT cell.
   * - 8. CI time and the sensitivity method
     - Serial runs with 9 s of model loading each took about 90 minutes. A one-sided +10% IL step read −1.58 against −2.
     - medium
     - Each bench runs its search in one ngspice process and signoff spreads the processes over the cores. The sensitivity is ln(L2/L1)/ln(gm2/gm1) over a central ±5% step.
     - The extracted ``zin`` run and the whole ``.ci/run`` are timed in the README, and ``.ci/run`` prints its run time. *Not written:* the test of the sensitivity method against the analytic −2.
