The L range, the IQ sweep and the crossings
===========================================

The ``zin`` bench now searches the IQ trim at both ends of the IL range. It runs every qcode upward at the Lmax setting (lcode 0, ILmin) and at the Lmin setting (lcode 3, 2·ILmin) in one ngspice run, then qcode 0 of the Lmax setting again. Its post script takes the best passing code at each end with the same search, and prints these figures.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``l_max_uh``, ``srf_mhz``
     - L and the self-resonance at the Lmax setting and its chosen code, as before
   * - ``l_min_uh``
     - the fitted L at the Lmin setting and its chosen code
   * - ``l_ratio``
     - ``l_max_uh`` over ``l_min_uh``, for row l_ratio
   * - ``l_iq_shift_pct``
     - at each end, the fitted L's greatest less its least over the codes that the search tried, in percent of L at the chosen code; the greater of the two ends, for stretch row l_iq_shift
   * - ``q_peak``
     - the lesser of the two ends' best peak Q, for rows q_peak and q_peak_mc, which ask for Q at every IL code
   * - ``q_code``, ``q_code_lmin``
     - the chosen code at each end

A port that cannot be fitted at either end prints no ``l_ratio``, and a tried code that cannot be fitted prints no ``l_iq_shift_pct``. Each says why on standard error, and signoff then reports the row as not measured.

L over the IL range
-------------------

The run ``signoff run signoff/dai.toml`` on the sized design gave these figures on the extracted netlist. Every corner chose the top code at both ends.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - l_ratio
     - l_iq_shift_pct
     - q_peak
     - l_max_uh
   * - tt_m40
     - 3.252
     - 3.48
     - 10.94
     - 503.6
   * - tt_27
     - 3.370
     - 1.32
     - 11.19
     - 403.3
   * - tt_125
     - 3.385
     - 0.60
     - 10.83
     - 353.7
   * - ss_m40
     - 2.165
     - 13.18
     - 10.76
     - 555.6
   * - ss_27
     - 3.200
     - 3.71
     - 11.05
     - 422.6
   * - ss_125
     - 3.356
     - 1.09
     - 10.74
     - 365.2
   * - ff_m40
     - 3.368
     - 1.60
     - 10.97
     - 474.1
   * - ff_27
     - 3.385
     - 0.80
     - 11.29
     - 386.6
   * - ff_125
     - 3.393
     - 0.34
     - 10.82
     - 343.1
   * - sf_m40
     - 3.356
     - 1.35
     - 10.49
     - 468.5
   * - sf_27
     - 3.362
     - 0.67
     - 10.74
     - 382.7
   * - sf_125
     - 3.368
     - 0.26
     - 10.32
     - 340.1
   * - fs_m40
     - 1.694
     - 17.19
     - 11.11
     - 611.1
   * - fs_27
     - 2.971
     - 6.52
     - 11.64
     - 429.3
   * - fs_125
     - 3.357
     - 1.49
     - 11.27
     - 368.7

Row l_ratio is met at twelve corners with 3.20 to 3.39 and missed at fs −40 °C, ss −40 °C and fs 27 °C. Row q_peak, now judged at both ends, holds at every corner, least 10.32 at sf 125 °C. In the same run q_peak_mc keeps 10 of 30 samples below 10, least 8.554, and its greatest falls from 11.49 to 11.23.

The misses share one cause. At the Lmin setting the stack VDD − VGS3 − VGS1 − VGS2 leaves ``tail`` about 1 UT at fs −40 °C, 21 mV in the sizing step's model, so MT carries about 0.59 of its reference current. KCL at ``inp`` then takes the shortfall out of M1, whose current at lcode 3 rises by far less than the doubling of IL. L at the Lmin setting stays high and Lmax/Lmin falls. The same loss of current makes L move with the code at the cold ss and fs corners, which is the large ``l_iq_shift_pct`` there.

Attempts on l_ratio
~~~~~~~~~~~~~~~~~~~

We tried three changes in the operating-point model, which put Lmax/Lmin at fs −40 °C at 1.83 for the sized design against 1.69 simulated. In each, the MiM was resized for the L target and its share of C2 computed as the sizing step does.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Lmax/Lmin at fs_m40, best
     - Where it stops
   * - M1 and M3 from 2 to 6 units per side, IL 1.3 to 1.8 µA
     - 3.21 at 6 units and 1.3 µA
     - the MiM falls to 0.51 of C2, against 0.7; at IL that restores the share Lmax/Lmin is 2.6
   * - IL raised to 1.8 µA at 2 units
     - 1.43
     - higher density takes headroom away
   * - M2 and M3 widened, up to 4 units each
     - 2.73
     - the MiM falls to 0.66 of C2, and the stable edge drops by 0.06

No change of widths or IL within the MiM share reaches 3 at fs −40 °C in the model. The row stays open with 1.694 as its best figure. A lower-VT stack or a supply above 1.8 V would change the picture, and neither is in this topology or this spec.

L spread under mismatch
-----------------------

``dawn-gyrator spread specs/dai.toml --corner tt_m40`` runs the ``zin`` setting of the top code at the Lmax setting on the schematic, nominal and with a ±2 mV VT offset on each device group in turn, the per-gate offset method of the window budget. It fits L and reads gm1 of M1a in each run, and scales each group's L shift per mV by the kit's VT sigma for its size.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Group
     - σ(VT), mV
     - L per mV, %
     - σ(L), %
     - σ(gm1 of M1a), %
   * - MT
     - 0.643
     - 4.479
     - 2.880
     - 1.445
   * - MTr
     - 0.643
     - −4.445
     - 2.858
     - 1.434
   * - MLr
     - 0.455
     - −1.876
     - 0.853
     - 0.428
   * - MPr
     - 0.398
     - −1.734
     - 0.691
     - 0.347
   * - MLa, MLb
     - 0.455
     - 0.940
     - 0.427 each
     - 0.441, 0.011
   * - MPa, MPb
     - 0.398
     - 0.868
     - 0.346 each
     - 0.356, 0.009
   * - M2a, M2b
     - 6.521
     - 0.036
     - 0.232 each
     - 7.85, 7.62
   * - M1a, M1b, M3a, M3b
     - 3.858
     - 0.027 to 0.030
     - 0.105 to 0.115
     - 4.3 to 4.5
   * - all, root sum of squares
     -
     -
     - 4.293
     -

L = 2·C2/(gm1² − gds1²), and every group moves L through gm1. The mirrors move it through M1's current. MT and its reference set IQ, and KCL at ``inp`` puts IQ/2 less r·IL into M1, so they give 4.06% of L together. ML, MP and their references give 1.35% more. M1, M2 and M3 unbalance node 2 and move the two halves' gm1 in opposite directions, 4 to 8% each, but that cancels in L to first order and leaves them 0.4%.

The trim state adds nothing at tt −40 °C. All 30 extracted samples of the signoff run chose the top code, so their spread of L is the spread at a fixed code. That is 6.84% on the extracted netlist against 4.29% from the schematic budget. The window edges of *The Q window of dai_core under corners and mismatch* also spread about twice as far on the extracted samples as on the schematic.

Four times MT's area would halve its part and bring the schematic budget to about 2.5%. It would lengthen the MT rows of ``dai_core`` and the MT reference stack of ``dai_trim``, and the block is already over row ``area``. We have not resized MT, and stretch row l_sigma stays open at 0.0684.

Crossings
---------

``signoff/crossings.toml`` adds 18 corners to the signoff configuration, outside CI. They are ss at −40 °C and ff at 125 °C with a 1.62 V supply, and each of ss, ff, sf and fs at −40 and 125 °C with the kit's resistor and capacitor corners both low and both high. ``dawn-gyrator predict specs/dai.toml --corners signoff/crossings.toml`` writes the model's prediction for them, with the MiM measured at each capacitor corner, and the post script takes it from ``DAI_PREDICTION``.

``DAI_PREDICTION=build/dai/prediction_crossings.toml signoff sim signoff/crossings.toml zin stab --samples 0 -j 6 --out build/crossings`` ran both benches on the extracted netlist at the top code 0.99 in 146 s.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Crossing
     - l_max_uh
     - srf_mhz
     - q_peak
     - l_ratio
     - l_iq_shift_pct
     - l_fit_error_pct
     - re_zin_min_ohm
   * - ss_m40_1v62
     - 3313.7
     - 15.28
     - 9.35
     - 1.107
     - 46.4
     - 5.44
     - 4410
   * - ff_125_1v62
     - 358.0
     - 46.38
     - 10.90
     - 3.383
     - 1.04
     - 0.03
     - 667
   * - ss_m40_low
     - 495.3
     - 39.56
     - 10.86
     - 2.164
     - 13.2
     - 1.42
     - 1040
   * - ss_m40_high
     - 622.7
     - 35.27
     - 10.67
     - 2.166
     - 13.2
     - 1.24
     - 1461
   * - ss_125_low
     - 325.6
     - 48.41
     - 10.84
     - 3.354
     - 1.09
     - 0.21
     - 662
   * - ss_125_high
     - 409.4
     - 43.15
     - 10.67
     - 3.358
     - 1.10
     - 0.00
     - 926
   * - ff_m40_low
     - 422.5
     - 43.35
     - 11.07
     - 3.366
     - 1.60
     - 1.06
     - 717
   * - ff_m40_high
     - 531.5
     - 38.64
     - 10.88
     - 3.370
     - 1.60
     - 1.16
     - 1020
   * - ff_125_low
     - 305.7
     - 50.50
     - 10.91
     - 3.391
     - 0.34
     - 2.53
     - 570
   * - ff_125_high
     - 384.7
     - 44.99
     - 10.74
     - 3.395
     - 0.34
     - 2.65
     - 806
   * - sf_m40_low
     - 417.5
     - 43.54
     - 10.59
     - 3.354
     - 1.35
     - 1.17
     - 807
   * - sf_m40_high
     - 525.4
     - 38.79
     - 10.42
     - 3.357
     - 1.35
     - 1.26
     - 1122
   * - sf_125_low
     - 303.0
     - 50.55
     - 10.41
     - 3.365
     - 0.26
     - 3.48
     - 677
   * - sf_125_high
     - 381.5
     - 45.02
     - 10.26
     - 3.369
     - 0.26
     - 3.57
     - 944
   * - fs_m40_low
     - 545.0
     - 37.78
     - 11.22
     - 1.693
     - 17.2
     - 2.56
     - 1093
   * - fs_m40_high
     - 684.9
     - 33.69
     - 11.02
     - 1.694
     - 17.2
     - 2.36
     - 1556
   * - fs_125_low
     - 328.7
     - 48.31
     - 11.38
     - 3.355
     - 1.49
     - 0.19
     - 577
   * - fs_125_high
     - 413.2
     - 43.07
     - 11.18
     - 3.358
     - 1.49
     - 0.04
     - 819

- The capacitor corners scale L by about 0.89 and 1.12 against the nominal corner and move the self-resonance the other way. Every row but l_ratio holds, and l_ratio misses at ss and fs −40 °C as it does at the nominal corners.
- ff at 125 °C with 1.62 V meets every row.
- ss at −40 °C with 1.62 V does not work as an inductor of this design. The stack takes nearly the whole supply, MT has no headroom, and M1 runs at a fraction of IL, so L is 3.3 mH and the self-resonance 15.3 MHz. Rows srf_lmax, q_peak and l_ratio miss there. The stab bench's 4410 Ω at lcode 0 is the port of that starved stack, not a margin. Mending it needs headroom that the model sweeps above did not find, so the case stays open in ``signoff/pending`` (``unbuilt:study:crossings``) with these figures.
- The prediction agrees with the fitted L within 5.44% at every crossing, the worst at ss −40 °C with 1.62 V.

The resized core
----------------

The figures above are of the design before the resize. The sizing now gives M1, M3 and M2 two 2/0.5 µm fingers in each of two islands per side, with IL = 1.45 µA, and holds ``tail`` at least 4 UT above ground at every corner and IL code (note *Sizing dai_core from the spec file*). Run R10 of the window study, ``signoff run signoff/dai.toml`` on that design, gave these figures on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - l_ratio
     - l_iq_shift_pct
     - q_peak
     - l_max_uh
   * - tt_m40
     - 3.452
     - 1.50
     - 14.44
     - 486.2
   * - tt_27
     - 3.505
     - 0.76
     - 13.91
     - 401.5
   * - tt_125
     - 3.535
     - 0.27
     - 12.70
     - 359.1
   * - ss_m40
     - 3.407
     - 2.50
     - 14.91
     - 511.9
   * - ss_27
     - 3.501
     - 1.12
     - 14.41
     - 416.1
   * - ss_125
     - 3.532
     - 0.48
     - 13.26
     - 368.3
   * - ff_m40
     - 3.449
     - 1.04
     - 13.93
     - 463.4
   * - ff_27
     - 3.501
     - 0.47
     - 13.42
     - 387.8
   * - ff_125
     - 3.534
     - 0.33
     - 12.14
     - 350.3
   * - sf_m40
     - 3.434
     - 0.88
     - 13.79
     - 457.9
   * - sf_27
     - 3.483
     - 0.37
     - 13.37
     - 383.1
   * - sf_125
     - 3.517
     - 0.38
     - 12.10
     - 346.4
   * - fs_m40
     - 3.326
     - 3.74
     - 15.12
     - 520.3
   * - fs_27
     - 3.510
     - 1.34
     - 14.48
     - 421.5
   * - fs_125
     - 3.549
     - 0.58
     - 13.26
     - 372.5

Row l_ratio is met at all fifteen corners, least 3.326 at fs −40 °C, and the stretch row l_iq_shift at 3.74% at most. ``tail`` stands at 90 mV at fs −40 °C and lcode 3 in the sizing's model, where it stood at 21 to 27 mV, and MT keeps 0.902 of its reference there. The crossings have not been run on the resized core.

Not done
--------

- On the design before the resize the mismatch samples were run at tt −40 °C only, as signoff draws them, and the spread was attributed on the schematic. The window study gives the resized core's samples at five corners.
- The crossings ran at the top code that the sizing step chose for the spec's corners. The sizing does not take the crossings into its top code.
