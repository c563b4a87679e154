The trim cell dai_trim and the block dai
========================================

``dai_trim`` holds the diode references of the ML, MP and MT mirrors of ``dai_core`` and the two code DACs that set them. The block ``dai`` joins it to ``dai_core`` and ``dai_bias``, so that IL and r = I_MP/I_ML follow the codes on the block's pins. Both are written from ``specs/dai_trim.design.toml`` into ``build/dai/dai.spice`` by ``dawn-gyrator build``. Neither is laid out yet.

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
- **MP reference.** MQ, three NMOS units in series on ``il_ref``, draws the MP reference current out of MPr, three MP units in series, diode-connected on ``iqp_ref``. MQ's units are 1.70 µm wide against ML's 1.67 µm, for the reason given under Results.
- **MT reference.** MPf, three MP units in series on ``iqp_ref``, copies the MP reference current into MTr, three MT fingers in series, diode-connected on ``iqn_ref``. MT's four fingers then carry IQ = 2·r·IL.
- **IQ DAC.** The feed MF, three nfet_01v8 0.5/20 µm in series on ``il_ref``, draws 0.30 of the ML reference current out of a trim diode of 29 pfet_01v8 0.42/10 µm. Steps of the same unit, 1, 2, 4 and 8 for ``qcode0`` to ``qcode3``, mirror it into ``iqp_ref``. A step is on while its bit is 0, so it takes current from MPr and lowers r. At qcode 15 no step is on and r is MQ's width over ML's, 1.018 from the drawn sizes. Each code below lowers r by one step, 0.0103 from the drawn sizes.
- **Switches.** Every DAC leg is switched at its gate. One inverter and two PMOS switches serve each bit. The pass switch ties the legs' gates to the mirror line, and the other lifts them to ``vdd``.

The nfet_01v8 feed was first drawn 0.42 µm wide. At the ss corner that size stopped every supply ramp from zero at its first time step in ngspice, with the error pointing at the bias cell's Q1. At 0.5 µm the ramps run.

Benches
-------

Signoff lists ``dai`` as a cell with no layout yet and runs its benches on the schematic, with the cells of ``dai_core`` and ``dai_bias`` also from their schematics.

- ``supply`` ramps the supply from zero over 10 µs with lcode 3 and qcode 15 on the pins, and prints the mean supply current over the last 50 µs of 300 µs.
- ``startup`` takes the running block's supply current from a plain operating point. It then ramps the supply from zero over 10 µs and over 1 ms with no nodeset or initial condition, runs 300 µs past the ramp and prints ``t_settle_us`` and ``i_final_ratio`` for each ramp.
- ``dawn-gyrator ratio specs/dai.toml --block --lcode L`` reads I_MP/I_ML of each half from the device currents at every qcode, with the operating point from ngspice's power-up transient, and compares it with the code's r from the drawn sizes.

The supply bench reads its current from a transient rather than an operating point. After ngspice's ``optran`` the branch current of the supply source is wrong, 8.56 µA against 13.07 µA from the device currents at tt 27 °C, while the device currents themselves agree.

Results
-------

The runs are these.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - Gives
   * - S1
     - ``signoff run signoff/dai.toml``
     - rows total_current, startup and startup_current on the schematic, and fault startup_open
   * - R1
     - ``dawn-gyrator ratio specs/dai.toml --block --lcode 0``
     - r through the DACs at the Lmax setting
   * - R2
     - ``dawn-gyrator ratio specs/dai.toml --block --lcode 3``
     - r through the DACs at the highest IL code

S1 meets the three rows at every corner on the schematic. They stay in ``signoff/pending`` until ``dai`` is laid out and extracted.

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
     - 10.9 (ff_125)
     - 23.8 (sf_m40)
     - at most 100
   * - ``t_settle_us``, 1 ms ramp
     - 0
     - 0
     - at most 100
   * - ``i_final_ratio``
     - 0.9992 (sf_m40)
     - 1.0007 (fs_27)
     - 0.98 to 1.02

Fault ``startup_open`` takes the drain of the start-up device MSkick off ``pbias`` and puts it on ``vss``, in the schematic and the layout of ``dai_bias`` alike. In S1 the block then stays off and ``i_final_ratio`` falls to about 1.3e-5, so row startup_current fails as the fault asks.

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
- The block draws 17.7 to 19.0 µA at 125 °C in S1, above the 15 µA that the second review's case 2 sets for the simulated current at 125 °C, since the kit's resistor model holds res_xhigh_po flat against its stated coefficient. The bias is not compensated yet (``unbuilt:dai:ptat_bias``).
- The layout of ``dai_trim`` and ``dai``, and the zin and stab benches on the code pins.
