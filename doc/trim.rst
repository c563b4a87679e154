The trim cell dai_trim and the block dai
========================================

``dai_trim`` holds the diode references of the ML, MP and MT mirrors of ``dai_core`` and the two code DACs that set them. The block ``dai`` joins it to ``dai_core`` and ``dai_bias``, so that IL and r = I_MP/I_ML follow the codes on the block's pins. ``dawn-gyrator build`` writes their schematics from ``specs/dai_trim.design.toml`` into ``build/dai_trim/dai_trim.spice`` and ``build/dai/dai.spice`` and draws both. The section Layout gives the floorplans.

Circuit
-------

The block has three cells.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Instance
     - Connection
   * - ``Xcore``
     - ``dai_core`` with its gate lines ``il_ref``, ``iqp_ref`` and ``iqn_ref`` driven from the trim cell
   * - ``Xbias``
     - ``dai_bias``, whose ``pbias`` feeds the IL DAC. Its output leg ``iref`` is not used and has its drain on ``vdd``.
   * - ``Xtrim``
     - ``dai_trim``, with the code pins and the three gate lines

The supply budget does not allow references that carry the core's current. Each reference is therefore three units of its core device in series, which carries a sixth of the current of the two core units in parallel.

- **IL DAC.** Legs of pfet_01v8_lvt 1.8/12 µm on ``pbias`` each carry 0.15 of a bias branch's current. Three are always on, ``lcode0`` adds one and ``lcode1`` two, so the ML reference current runs from IL/6 to 2·IL/6.
- **ML reference.** MLr, three ML units in series, diode-connected on ``il_ref``.
- **MP reference.** MQ, three NMOS units in series on ``il_ref``, draws the MP reference current out of MPr, three MP units in series, diode-connected on ``iqp_ref``. MQ's units are ML's width times the top ratio of ``dai_core`` on the 10 nm grid, so the trim cell takes that width from the sized design file. At the sized top ratio of 0.99 they are 1.65 µm against ML's 1.67 µm.
- **MT reference.** MPf, three MP units in series on ``iqp_ref``, copies the MP reference current into MTr, three MT fingers in series, diode-connected on ``iqn_ref``. MT's four fingers then carry IQ = 2·r·IL.
- **IQ DAC.** The feed MF, three nfet_01v8 0.5/20 µm in series on ``il_ref``, draws 0.30 of the ML reference current out of a trim diode of 29 pfet_01v8 0.42/10 µm. Steps of the same unit, 1, 2, 4 and 8 for ``qcode0`` to ``qcode3``, mirror it into ``iqp_ref``. A step is on while its bit is 0, so it takes current from MPr and lowers r. At qcode 15 no step is on and r is MQ's width over ML's, 0.988 from the drawn sizes. Each code below lowers r by one step, 0.0103 from the drawn sizes.
- **Switches.** Every DAC leg is switched at its gate. One inverter and two PMOS switches serve each bit. The pass switch ties the legs' gates to the mirror line, and the other lifts them to ``vdd``.

The nfet_01v8 feed was first drawn 0.42 µm wide. At the ss corner that size stopped every supply ramp from zero at its first time step in ngspice, with the error pointing at the bias cell's Q1. At 0.5 µm the ramps run.

Benches
-------

Signoff runs the benches of ``dai`` on its extracted netlist, which holds all three cells.

- ``supply`` ramps the supply from zero over 10 µs with lcode 3 and qcode 15 on the pins, and prints the mean supply current over the last 50 µs of 300 µs.
- ``startup`` takes the running block's supply current from a plain operating point. It then ramps the supply from zero over 10 µs and over 1 ms with no nodeset or initial condition, runs 300 µs past the ramp and prints ``t_settle_us`` and ``i_final_ratio`` for each ramp.
- ``dawn-gyrator ratio specs/dai.toml --block --lcode L`` reads I_MP/I_ML of each half from the device currents at every qcode, with the operating point from ngspice's power-up transient, and compares it with the code's r from the drawn sizes.

The supply bench reads its current from a transient rather than an operating point. After ngspice's ``optran`` the branch current of the supply source is wrong, 8.56 µA against 13.07 µA from the device currents at tt 27 °C, while the device currents themselves agree.

Results
-------

The runs S1, R1 and R2 below were made on the starting design of ``dai_core`` before the sizing step wrote it, with IL = 1.35 µA, MiM halves of 3.8 µm, the top code at 1.02 and MQ 1.70 µm wide. The section Results with the sized core gives the runs since.

The runs are these.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - Gives
   * - S1
     - ``signoff run signoff/dai.toml``
     - DRC, LVS and extraction of all four cells, rows total_current, startup, startup_current and area on the extracted block, and fault startup_open
   * - R1
     - ``dawn-gyrator ratio specs/dai.toml --block --lcode 0``
     - r through the DACs at the Lmax setting
   * - R2
     - ``dawn-gyrator ratio specs/dai.toml --block --lcode 3``
     - r through the DACs at the highest IL code

S1 meets the three rows at every corner on the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Figure
     - Least
     - Greatest
     - Row limit
   * - ``i_total_ua``
     - 8.09 (ss_m40)
     - 19.03 (ff_125)
     - at most 20
   * - ``t_settle_us``, 10 µs ramp
     - 11.8 (ff_125)
     - 24.7 (sf_m40)
     - at most 100
   * - ``t_settle_us``, 1 ms ramp
     - 0
     - 0
     - at most 100
   * - ``i_final_ratio``
     - 0.9990 (fs_m40)
     - 1.0003 (ff_125)
     - 0.98 to 1.02

Fault ``startup_open`` takes the drain of the start-up device MSkick off ``pbias`` and puts it on ``vss``, in the schematic and the layout of ``dai_bias`` alike. S1 finds row startup_current failing under the patch, as the fault asks. A run of the startup bench under the patch at tt 27 °C on the schematic, ``signoff sim signoff/dai.toml startup --corner tt_27``, showed the block staying off, with ``i_final_ratio`` at 1.3e-5.

R1 and R2 give r at the top code as follows. In the window of the extracted core, from *The Q window of dai_core under corners and mismatch*, section Window at the corners, q_start lies between 0.962 and 0.986 and stable_to between 1.026 and 1.077 over the corners and the two IL codes. Its lowest stable_to is 1.0256 at fs −40 °C and lcode 3.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - IL code
     - −40 °C
     - 27 °C
     - 125 °C
   * - lcode 0
     - 1.003 to 1.017
     - 0.983 to 0.993
     - 0.963 to 0.972
   * - lcode 3
     - 1.014 to 1.023
     - 0.996 to 1.010
     - 0.921 to 0.967

The DAC misses its code by more than one step at 13 of the 15 corners in R1, and at 14 in R2. Two causes add up.

- The series stacks carry less than their share in the kit's models, and the shortfall grows with temperature and falls with current. It does not depend on the process corner. In a scratch ngspice deck that we did not keep as a command, three nfet_01v8 1.67/20 µm units in series beside a diode of one unit carried 0.943 of their share at −40 °C and 0.888 at 125 °C, at 0.7 µA in the diode. Three pfet_01v8 5.4/20 µm units carried 0.945 and 0.960. The NMOS shortfall sets IL above its design value, and the two together set the top r, which falls by about 4.5% from −40 to 125 °C. MQ's wider units only move the whole range.
- At lcode 3 the MQ stack has 0.37 to 0.43 V between ``iqp_ref`` and ground, set by the VSG of MP, against an overdrive of ML's gate line of about 0.5 V at 125 °C. MQ then leaves saturation and carries up to 8% less than MLr.

At lcode 0 and 125 °C the top r lies below q_start at tt, ff and sf, equals it at ss and clears it only at fs. At lcode 3 and 125 °C it lies below q_start at every process corner. At fs −40 °C and lcode 3 it is 1.0229, 0.0027 under stable_to. The zin and stab benches still run on ``dai_core`` with ideal references, so signoff does not see this yet.

In R2 at ff 27 °C and qcode 5 the power-up transient of ``optran`` left the whole block off, with ``il_ref`` at 0.42 V and every mirror at a few nanoamperes. The startup bench at the same corner, with lcode 3 and qcode 15, starts from both ramps. We have not found what makes that one setting stay off.

Results with the sized core
---------------------------

The sizing step of the note *Sizing dai_core from the spec file* set the top code to 0.99 and MQ's units to 1.65 µm. These runs followed.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - Gives
   * - S2
     - ``signoff run signoff/dai.toml``
     - the block's rows on its extracted netlist, with the sized core
   * - R3
     - ``dawn-gyrator ratio specs/dai.toml --block --lcode 0``
     - r through the DACs at the Lmax setting
   * - R4
     - ``dawn-gyrator ratio specs/dai.toml --block --lcode 3``
     - r through the DACs at the highest IL code

S2 meets rows total_current, startup and startup_current at every corner. The supply current runs from 7.98 µA (ss_m40) to 18.80 µA (ff_125), and start-up takes at most 25.4 µs after the 10 µs ramp (sf_m40).

R3 and R4 give the top code's r through the DACs against 0.988 from the drawn sizes.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - IL code
     - −40 °C
     - 27 °C
     - 125 °C
   * - lcode 0
     - 0.969 to 0.981
     - 0.951 to 0.959
     - 0.932 to 0.940
   * - lcode 3
     - 0.981 to 0.988
     - 0.965 to 0.977
     - 0.898 to 0.940

The drift with temperature is the same as in R1 and R2, since its causes are in the series stacks and MQ's headroom, not in the code. The DAC misses its code by more than one step at 15 of the 15 corners in R3 and at 14 in R4. In R4 at ff 27 °C the power-up transient left the block off at qcode 11, as it did at qcode 5 in R2.

Results with the resized core
-----------------------------

The resized core of the note *Sizing dai_core from the spec file* has IL = 1.45 µA and the top code at 0.972, which the trim cell's MQ units give as 0.9701. The trim cell's references and DACs are unchanged, and its IL DAC is still drawn for 1.35 µA. These runs followed.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - Gives
   * - R5
     - ``dawn-gyrator ratio specs/dai.toml --block --lcode 0``
     - r through the DACs at the Lmax setting
   * - R6
     - ``dawn-gyrator ratio specs/dai.toml --block --lcode 3``
     - r through the DACs at the highest IL code

The top code's r through the DACs, against 0.9701 from the drawn sizes, is this.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - IL code
     - −40 °C
     - 27 °C
     - 125 °C
   * - lcode 0 (R5)
     - 0.947 to 0.958
     - 0.930 to 0.938
     - 0.912 to 0.919
   * - lcode 3 (R6)
     - 0.960 to 0.967
     - 0.945 to 0.956
     - 0.883 to 0.922

The DAC misses its code by more than one step at all 15 corners at lcode 0 and at 14 at lcode 3, and the drift with temperature is as before the resize. At 125 °C the top code's r through the DACs lies below the extracted core's q_start of 0.936 to 0.946 at lcode 0 (note *The Q window of dai_core under corners and mismatch*, run R1), so the block would not reach Q = 10 there on its own trim. In R6 at ff 27 °C the power-up transient left the block off at qcode 12. Signoff's ac rows do not see any of this yet, as they run on the core with the testbench's references.

Layout
------

``dawn-gyrator build`` writes the layout of ``dai_trim`` into ``build/dai_trim/dai_trim.gds`` and that of the whole block into ``build/dai/dai.gds``. Both are drawn with the kit's generators through the same Magic Tcl template as ``dai_core`` and ``dai_bias``, and each generator checks that it has drawn every kit instance of its netlist once.

The cell dai_trim
~~~~~~~~~~~~~~~~~

The cell is one column of rows inside a p-tap guard ring on ``vss``. From the top:

- The top band holds MTr on the left, three MT fingers in series with a dummy MT finger on ``vss`` at each end. On the right stand the two rows of the code logic, the six inverter NMOS in the upper one and the inverter PMOS and two gate switches of each bit in the lower one. Each bit has a group of its own in both rows, the L bits first.
- The next row holds the six IL DAC legs as one six-finger device with ``il_ref`` on the shared drains. The two legs of lcode1 stand at the ends and the lcode0 leg next to the middle.
- Four rows hold the 29 trim diode units MTD and the 15 IQ step units MQS0 to MQS3, eleven fingers to a row. Fingers come in pairs that share a drain strip, diode pairs and step pairs by turns, and the steps of each bit are dealt over the four rows. Each diode finger has its gate tied to its drain strip on local interconnect.
- MPr and MPf follow, each three MP units in series drawn as one device whose inner nodes are the shared strips, with a dummy MP unit on ``vdd`` at each end.
- MLr, MQ and MF close the column, three units in series each in the same way, with a dummy unit on ``vss`` at each end.

The legs, the diode and step rows and MPr and MPf share one n-well on ``vdd``, and the row of gate switches has an n-well of its own. Each row's tap meets ``vdd`` or ``vss`` through a tie at its right end, so no source is fed through a well alone. MTr's tap runs into the guard ring instead. Metal-2 tracks run above and below each row, and two nets share a track where their spans leave room. Metal-3 spines over the legs carry ``il_ref``, ``iqp_ref``, ``iqn_ref``, ``vdd`` and ``vss`` down the column. Each bit's group carries the spines of its code, its inverted code and its gate line, and ``pbias`` and ``trim`` run in the first L and the first Q group. The twelve ports are labelled on metal 3 at the tops of their spines, in the cell's port order.

The generator refuses a design whose trim diode and step units differ, since they share rows, and one whose diode count leaves a diode and a step finger in one row without a partner of their own kind.

The block dai
~~~~~~~~~~~~~

``dai_core`` and ``dai_bias`` stand side by side with their tops level, and ``dai_trim`` lies under both. Each cell keeps its own guard ring, with 0.5 µm between rings. The routing between the cells runs on metal 3 and 4, and drops to metal 2 only where the supplies of ``dai_bias`` meet the tie tracks of ``dai_trim``.

- ``il_ref``, ``iqp_ref``, ``iqn_ref``, ``vdd`` and ``vss`` leave the bottoms of the spines of ``dai_core`` on metal 4, run along a channel under ``dai_core`` on metal 3 and come down onto the spines of ``dai_trim`` on metal 4.
- ``pbias`` comes down over ``dai_bias`` on metal 4 and crosses the top of ``dai_trim`` to its spine.
- ``vdd`` and ``vss`` of ``dai_bias`` come down on metal 4 beside the spines of ``dai_trim`` onto the tie tracks of its top rows.
- The output leg ``iref`` of ``dai_bias`` is tied to ``vdd`` on metal 4 beside its spines.

The ten ports of the block are labelled on metal 3 in the top cell, over the spines of ``dai_core`` for ``inp``, ``inn``, ``vdd`` and ``vss`` and over those of ``dai_trim`` for the code inputs. One Magic run draws the three cells and then the block, so that each cell that the kit's generators make has one name in ``dai.gds``.

Results
~~~~~~~

S1, ``signoff run signoff/dai.toml``, gave these results for the two layouts.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Check
     - dai_trim
     - dai
   * - DRC
     - PASS, no violation in the kit's KLayout deck or in Magic's full rules
     - PASS, no violation in either
   * - LVS
     - PASS, 92 devices and 12 ports match, in the configured port order
     - PASS, 139 devices and 10 ports match, in the configured port order
   * - PEX
     - PASS, 1062.4 fF of wiring capacitance
     - PASS, 1614.4 fF of wiring capacitance
   * - Size
     - 118.21 × 63.975 µm, 7562.5 µm²
     - 118.21 × 124.72 µm, 14743 µm²

``python3 layout/guard_ring.py build/dai_trim/dai_trim.gds --cell dai_trim`` passes as well.

The block misses the row ``area``, which allows 10000 µm². ``dai_core`` and ``dai_bias`` side by side already take a band of 116.5 × 60.5 µm, and ``dai_core`` is 17 µm shorter than ``dai_bias``, which leaves a channel of about 79 × 17 µm empty under it. The trim cell is wide because each reference stack with its two end dummies is 103 µm long at L = 20 µm. Its track bands cost more than the devices themselves in the rows of 0.42 µm wide diode and step units. Turning the long devices so that their channels run across the rows would shorten these rows, but by our estimate of such a floorplan the block would still stand near 11000 µm².

Layout not done
~~~~~~~~~~~~~~~

- No bench has been run on the extracted ``dai_trim`` alone.
- The reference stacks and the diode and step rows cannot share a centroid with the devices of ``dai_core`` that they mirror, which sit in another cell.

Attempts
--------

- MQ of the same units as ML gave a top r of 0.990, 0.968 and 0.949 at tt −40, 27 and 125 °C at lcode 0, in a probe of the block's device currents like R1. Units 2% wider give the table above.
- References of one core unit each, not in series, would make r exact by construction. They carry IL/2 each, and by the branch currents of R1 and S1 they would add about 2 µA at 125 °C, which takes the total over the 20 µA of row total_current.
- A source follower from MQ's drain to ``iqp_ref`` would give MQ its headroom and MPr the drain voltage of MP. By hand its loop crosses over near 3 MHz while the follower's pole on the MP gate line, about 5 pF, lies near 60 kHz at the current we could spend, so it needs about 10 pF of compensation on MQ's drain. We have not drawn it.
- Considered and not tried: ML and MP in ``dai_core`` drawn as four units of half the width, so that one unit as reference carries IL/4. r would then be exact by construction at about the present current, but each reference would be a quarter of its mirror, which raises σ(r) by about a factor of 1.3, and MQ would still lack headroom at lcode 3. It needs the core drawn and signed off again.

Open
----

- The DAC's top r over temperature, above. Closing it needs references whose error does not follow temperature, or headroom for MQ, within the current budget. The replica of the architecture, which holds the reference drains at V(inp), is not built.
- The step falls from 0.0103 to about 0.008 at lcode 3 and −40 °C, where the low codes then lie up to 0.03 above their r.
- The extracted block draws 17.5 to 18.8 µA at 125 °C in S2, above the 15 µA that the second review's case 2 sets for the simulated current at 125 °C, since the kit's resistor model holds res_xhigh_po flat against its stated coefficient. The bias is not compensated yet (``unbuilt:dai:ptat_bias``).
- Row ``area``: the block is 14737 µm² against 10000 µm² in S2, as the section Layout explains.
- The zin and stab benches still run on ``dai_core`` with ideal references, not on the code pins of ``dai``.
