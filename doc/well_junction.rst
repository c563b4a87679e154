Isolated-well junction capacitance of dai_core
==============================================

M1 and M3 of ``dai_core`` sit in six isolated p-wells over one deep n-well on ``vdd``, each well tied to its device's source. The figures below were measured before M2 moved into a seventh well on ``tail``, which is a common-mode node, and the six wells of M1 and M3 have not changed since. Two wells are on ``inp`` (M1a), two on ``inn`` (M1b), one on ``n2a`` (M3a) and one on ``n2b`` (M3b). Each well puts its p-well to deep n-well junction on a signal node, with the deep n-well as AC ground. Magic's sky130A tech file has only an area term for this junction, so the extracted C1 misses the sidewall and the bias dependence. This note compares the extracted well capacitance with the kit's junction model ``sky130_fd_pr__model__parasitic__diode_pw2dn`` at the operating bias. It answers the open item of finding 4 in *Design review of the DAI plan*.

Method
------

``layout/well_junction.py`` reads the built GDS and finds the isolated p-wells. Magic writes no p-well layer (64/44) to GDS, because its output style derives NWELL with the p-well islands cut out. The script therefore takes each isolated p-well as deep n-well (64/18) that no n-well (64/20) covers, and it refuses a well that reaches the deep n-well edge. It names each well by tracing its p-tap through li, metal and vias to the port labels. ``n2a`` and ``n2b`` carry no label in the GDS, so the script names them as the drain nets of the devices in the ``inp`` and ``inn`` wells. It names ``tail`` as the body of the well whose devices drain into both ports.

For each well it reports two figures.

- Magic's figure is the well area times the ``defaultoverlap`` term for ``pwell`` over ``dnwell`` in the extract section of the tech file. That term is 120 aF/µm², with no perimeter term.
- The kit's figure comes from ngspice. The script places one pw2dn diode per well with the well's area and perimeter at the given reverse bias, and reads the diode capacitance from an operating point. The kit's own equation and corner parameters therefore apply.

At tt, 27 °C and zero bias the pw2dn card gives 0.3824 fF/µm² (``cj``) and 0.3743 fF/µm (``cjsw``). It grades them with ``mj`` = 0.33982, ``pb`` = 0.58758, ``mjsw`` = 0.23357 and ``php`` = 0.5348. The sidewall potential is ``php`` in this card, not ``pbsw``. The tests check these numbers against ngspice to 1%.

Operating point
---------------

The reverse bias of a well is VDD − V(net), with VDD at 1.8 V. The node voltages come from the ``zin`` bench on the schematic. By symmetry ``inn`` equals ``inp`` and ``n2b`` equals ``n2a``.

.. list-table::
   :header-rows: 1

   * - Corner
     - V(inp) (V)
     - V(n2a) (V)
     - Reverse bias on inp wells (V)
     - Reverse bias on n2a well (V)
   * - tt 27 °C
     - 0.809
     - 1.305
     - 0.991
     - 0.495
   * - fs −40 °C
     - 0.672
     - 1.236
     - 1.128
     - 0.564
   * - ss −40 °C
     - 0.688
     - 1.244
     - 1.112
     - 0.556
   * - sf 125 °C
     - 0.974
     - 1.387
     - 0.826
     - 0.413

Results
-------

All six wells are 2.55 × 3.33 µm, each 8.492 µm² in area and 11.76 µm around. Magic's extraction sees the same figures. Its ``.ext`` file gives each ``pw`` node the same area and perimeter. At tt and 27 °C:

.. list-table::
   :header-rows: 1

   * - Net
     - Wells
     - Area (µm²)
     - Perimeter (µm)
     - Magic (fF)
     - Kit pw2dn (fF)
     - Kit − Magic (fF)
   * - inp
     - 2
     - 16.98
     - 23.52
     - 2.04
     - 11.53
     - 9.50
   * - inn
     - 2
     - 16.98
     - 23.52
     - 2.04
     - 11.53
     - 9.50
   * - n2a
     - 1
     - 8.49
     - 11.76
     - 1.02
     - 6.42
     - 5.40
   * - n2b
     - 1
     - 8.49
     - 11.76
     - 1.02
     - 6.42
     - 5.40

At tt the kit model gives 5.7 times Magic's figure on the port wells and 6.3 times on the node-2 wells. About 60% of the kit figure is sidewall, which Magic does not extract at all, and the graded area term alone is still 2.3 times Magic's. The figure changes with corner and temperature. Per net, with each corner's own bias:

.. list-table::
   :header-rows: 1

   * - Corner
     - inp kit (fF)
     - inp kit − Magic (fF)
     - n2a kit (fF)
     - n2a kit − Magic (fF)
   * - fs −40 °C
     - 14.12
     - 12.08
     - 7.81
     - 6.80
   * - ss −40 °C
     - 13.14
     - 11.11
     - 7.27
     - 6.25
   * - sf 125 °C
     - 8.56
     - 6.52
     - 4.82
     - 3.80

Effect on C1 and self-resonance
-------------------------------

The well on ``inp`` and ``inn`` adds directly to C1, since the deep n-well is on ``vdd``. Against an extracted C1 of roughly 50 to 60 fF, the missing 6.5 to 12.1 fF is 11 to 24% of C1. With the self-resonance scaling as 1/√C1, the extracted 38.2 MHz at fs −40 °C falls to 34.3 to 34.9 MHz, and the 53.1 MHz at sf 125 °C falls to 49.9 to 50.4 MHz.

The ``n2a`` and ``n2b`` wells add to C2, which raises L in proportion. At a fixed IL this also lowers f0 by the square root of the C2 ratio.

To check the scaling we re-ran the ``zin`` bench on the extracted netlist from sign-off with the kit − Magic difference added as capacitors from each well net to ``vdd``, at each corner's own figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - SRF extracted (MHz)
     - SRF with node-1 wells (MHz)
     - SRF with all wells (MHz)
     - L extracted (µH)
     - L with all wells (µH)
     - Peak Q extracted
     - Peak Q with all wells
   * - fs −40 °C
     - 38.17
     - 34.40
     - 33.74
     - 661.3
     - 687.2
     - 11.04
     - 10.76
   * - ss −40 °C
     - 40.66
     - 36.93
     - 36.29
     - 583.4
     - 604.5
     - 10.69
     - 10.45
   * - tt 27 °C
     - 48.53
     - 44.63
     - 43.97
     - 413.7
     - 426.6
     - 12.39
     - 12.08
   * - sf 125 °C
     - 53.10
     - 49.99
     - 49.49
     - 349.4
     - 357.1
     - 13.66
     - 13.33

The extracted column reproduces the sign-off SRF at fs −40 °C and sf 125 °C. The node-1 re-run agrees with the 1/√C1 scaling for a C1 of 51 to 52 fF.

What this means for the design:

- Row ``srf_lmax`` keeps its margin. The lowest SRF, at fs −40 °C, stays 13.7 MHz above the 20 MHz limit.
- L rises by 2 to 4%, which moves L further above the 200 µH floor of row ``l_target``.
- Peak Q falls by 0.2 to 0.3. At ss −40 °C, the corner with the least Q, the margin over the limit of 10 shrinks from 0.69 to 0.45.
- The extracted rows count only 15 to 24% of the port-well junction, so sign-off overstates the SRF by 7 to 13%.
- *Differential active inductor on SKY130: architecture*, section Small-signal model, quotes 0.28 fF/µm² and 0.30 fF/µm for this junction. The pw2dn card gives 0.3824 fF/µm² and 0.3743 fF/µm at tt and 27 °C. The architecture's figures are close to the card's ``pw2dn_defet`` variant, which scales both terms by 0.75 to 0.287 fF/µm² and 0.281 fF/µm.

Commands
--------

The layout:

.. code-block:: sh

   python3 -m dawn_gyrator build specs/dai.toml

The node voltages, once for each corner (here fs −40 °C):

.. code-block:: sh

   python3 -c "from dawn_gyrator.bench import run_zin; from dawn_gyrator.design import load_design; \
   print(run_zin(load_design('specs/dai_core.design.toml'), 'fs', -40, 'build/well_junction/op_fs_m40', \
   probes=['v(inp)', 'v(inn)', 'v(xdut.n2a)', 'v(xdut.n2b)'])[1])"

The well table, once for each corner with the reverse biases above (here tt 27 °C):

.. code-block:: sh

   python3 layout/well_junction.py build/dai_core/dai_core.gds --corner tt --temp 27 \
       --bias inp=0.991 --bias inn=0.991 --bias n2a=0.495 --bias n2b=0.495

The ``zin`` re-runs came from a short script that we did not add to the repository. It reads ``build/signoff/dai/netlists/dai_core.spice``, appends ``Cjw_inp inp vdd 12.077f``, ``Cjw_inn inn vdd 12.077f``, ``Cjw_n2a n2a vdd 6.795f`` and ``Cjw_n2b n2b vdd 6.795f`` (fs −40 °C figures) before ``.ends``, and calls ``run_zin(design, 'fs', -40, folder, core=netlist)``. The node-1 column appends only the first two lines.

What was and was not run
------------------------

- We ran the build, the node voltages at the four corners in the tables, the well table at those corners and the ``zin`` re-runs above.
- The extracted netlist was the one already in ``build/signoff/dai`` from an earlier ``signoff run signoff/dai.toml``. We did not run sign-off again, but the unchanged netlist gives the sign-off SRF figures again.
- We compared only the four corners shown, not all fifteen.
- The re-runs use linear capacitors at each corner's DC bias, which is what the AC analysis does with the junction anyway. A re-run with pw2dn diode instances in the extracted netlist failed to find an operating point in ngspice, and we did not chase it.
- Magic's own well term stays in the extracted netlist. The difference column adds only what it misses.
