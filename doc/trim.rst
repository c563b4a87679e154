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

Each reference is one unit of the core device that it sets, in the same connection, and every current ratio in the cell comes from a count of equal units. ML and MP have eight units per side and MT sixteen, so a reference of one unit carries an eighth of IL, or of r·IL, within the current budget. The replica of a core half holds the MP reference's drain at V(inp), where the core's ML and MP drains sit.

- **IL DAC.** Legs of the bias mirror's own unit, pfet_01v8_lvt 0.5/8 µm, on ``pbias``. The mirror has eight such units per branch, so each leg carries an eighth of a branch. Three are always on, ``lcode0`` adds one and ``lcode1`` two, so the ML reference current runs from IL/8 to 2·IL/8. The sizing step sets the bias resistors' lengths so that three legs give IL/8 at tt 27 °C.
- **ML reference.** MLr, one ML unit, diode-connected on ``il_ref``.
- **MP reference.** MQ, one ML unit on ``il_ref``, draws the MP reference current out of the node ``balance``. MPr, one MP unit with its gate on ``iqp_ref``, feeds ``balance``. MQ, MPr and the core's ML and MP then differ only in their drains, which the loop below holds at V(inp).
- **Replica and loop.** M3r, an nfet_01v8_lvt of M3's length and an eighth of its width per side, stands from ``vdd`` on ``n2r`` and carries one ML unit's current through MLs, so ``n2r`` stands where the core holds ``n2a``. The follower M1r, nfet_01v8_lvt 0.42/12 µm, has its gate on ``n2r``, its source and body on ``balance`` and its drain on ``iqp_ref``. It carries the offset units' current, about M1's current density, so it holds ``balance`` near V(inp). Any current that MPr and MQ leave over moves ``iqp_ref``, which sets MPr and the core's MP, until they balance. M3r and M1r each stand in an isolated p-well on their sources, as M3 and M1 do.
- **MT reference.** MPf, one MP unit on ``iqp_ref``, feeds MTr, one MT unit, diode-connected on ``iqn_ref``. MT's sixteen units then carry IQ = 2·r·IL.
- **IQ DAC.** The feed MF, one ML unit on ``il_ref``, runs a trim diode MTD of 100 step units, pfet_01v8 0.42/4 µm. Each step unit on ``trim`` therefore carries a hundredth of the ML reference current. Two offset units MQO feed the follower from ``vdd`` into ``iqp_ref`` and so take their current out of MPr. The steps MQS0 to MQS3, 1, 2, 4 and 8 units, feed ``balance`` and take theirs out of MPr as well, each step while its bit is 0. r is then 1 − (2 + 15 − qcode)/100, 0.98 at qcode 15 and one hundredth lower for each code below. The sizing step sets the offset from the top code and the unit count from the step.
- **Switches.** Every DAC leg is switched at its gate. One inverter and two switches serve each bit. The pass switch ties the legs' gates to the mirror line, and the lift switch ties them to ``vdd``. Both are pfet_01v8 0.42/0.5 µm. The IQ bits add an nfet_01v8 0.42/0.5 µm beside the pass switch.

Four choices in this list come from the first runs of the circuit, on scratch decks of the block's schematic that we did not keep.

- With MP a pfet_01v8, as before, ``iqp_ref`` stood 0.2 to 0.43 V under V(inp), and MQ, whose drain was then ``iqp_ref``, had 0.39 to 0.46 V across it at lcode 3. At tt 125 °C it carried 3.8% less than MLr there. MP is therefore a pfet_01v8_lvt, 4/20 µm, whose gate stood 0.07 to 0.5 V above ``balance`` over the corners with five offset units, so that the follower saturates.
- Before the loop, with MP already a pfet_01v8_lvt, the top code's r lay 0.1 under to 0.9 of a step over its value from the unit counts over the corners, as the MP reference's drain sat at its gate and not at V(inp). With the loop the ratio command's runs R9 and R11 below find every code within 0.17 of a step.
- With 0.15 µm lift switches the off leakage into ``trim`` took 7% of the trim diode's current at ff 125 °C. With a PMOS pass switch alone, 1 µm long, the pass switch left the step gates 38 mV above ``trim`` at sf −40 °C. With an NMOS pass switch alone it did not pass ``trim`` at fs 125 °C, where ``trim`` stands at 1.22 V, and a pfet_01v8_lvt pass switch leaked a quarter of the diode's current there. The pair of 0.5 µm passes it at every corner.
- Step units 2 µm long carried 3 to 4% more than the diode's units, as their drains sit about 0.5 V lower. At 4 µm the whole range of codes lies within 0.16 of a step.

The first trim cell, whose runs S1 to S5 and R1 to R8 below describe, had references of three long units in series and ratios from drawn widths.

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

Signoff runs every bench of the specification on the extracted block ``dai``, which holds all three cells. The core's testbench with ideal PTAT currents into diode references serves only the design commands ``window``, ``budget`` and ``spread``. Each bench drives the code pins from sources of its own.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Settings and figures
   * - ``zin``
     - every qcode upward at lcode 0 and at lcode 3, then qcode 0 of lcode 0 again, with the trim search and the figures of the core's bench
   * - ``stab``
     - qcode 15 at every lcode, the least Re(Zin) from 10 kHz to three times the self-resonance
   * - ``tran``
     - lcode 0 and qcode 15, L from a 10 nA sine against the ``.ac`` value
   * - ``supply``
     - lcode 3 and qcode 15 after a 10 µs supply ramp, the mean supply current over the last 50 µs of 300 µs
   * - ``startup``
     - lcode 3 and qcode 15, the running block's operating point against the end of a 10 µs and a 1 ms ramp from zero

In ``zin``, ``stab`` and ``tran`` each code pin is a VCVS on the supply of gain 0 or 1, and each setting is a set of ``alter`` lines on those gains in one ngspice run. No ``reset`` comes between settings, so the extracted netlist is parsed once and a sample's mismatch stays the same through the search. Each setting takes its operating point from ngspice's ``optran``, a transient of 120 µs in 100 ns steps with the supply and the pins ramped over 10 µs.

- With every source stepped at the start of ``optran``, the operating point that followed at ff 27 °C, lcode 3 and qcode 12 held the bias cell's resistor nodes at megavolts and the block off. With the ramp the block runs there.
- The block settles slowly. At tt −40 °C, lcode 0 and qcode 15 peak Q after 60 µs was 0.4% under its value after 400 µs, and after 120 µs in 100 ns steps it lies within 0.15% of the same in 10 ns steps at tt and fs −40 °C. These came from single settings of signoff's extracted zin decks at those corners, run again with other optran values in scratch folders that we did not keep.
- Even with the ramp, single settings came out with ``pbias`` above the supply and the block off, one mismatch sample at tt −40 °C with 20 ns steps and two settings at ss −40 °C with 100 ns steps, while 10 ns steps ran them. A setting whose port is capacitive at 10 kHz, or whose Re(Zin) there is above 1 MΩ, therefore powers up once more with 10 ns steps. The ``ratio`` command does the same when the bias mirror has less than 0.25 V of VSG after the power-up, against about 0.6 V running. A setting that stays so fails, as the zin search stops at it and the stab bench counts it as 0 Ω. ``tests/test_ratio.py`` keeps the ff 27 °C and the ss −40 °C settings as cases.

The sinks fix the supply current however it splits between the halves, so a core latched with one side of M1 off draws the running current. The ``startup`` bench therefore writes V(n2a) − V(n2b) and V(inp) of the running block and at the end of each ramp. Its post script fails the run when either differs from the running block's by more than 10 mV, and prints ``t_settle_us`` and ``i_final_ratio`` for each ramp otherwise.

``dawn-gyrator ratio specs/dai.toml --block`` runs the schematic of ``dai`` at every corner and IL code, with each qcode on the pins, and reads I_MP/I_ML and I_ML of each half from the device currents. It compares r with the code's r from the drawn sizes and IL with the sized IL at the corner's temperature, scaled as a PTAT current from 27 °C. A code misses when either half's r lies more than 0.3 of a code step from the code's, and an IL code misses when either half's IL lies more than 2% from the sized IL. The command prints the worst code of each corner and IL code, and exits with an error that lists every miss.

``dawn-gyrator samples specs/dai.toml --block build/extracted/dai.spice`` searches the window of the extracted block through its own trim, for the nominal netlist and seeds 1 to 30 at the sizing's two binding corners and IL codes 0 and 3. The block sits at qcode 15, and a study current drawn out of ``balance`` moves r off the top code by the current over one ML unit's current at the corner's temperature. That current comes from a VCCS of 1 µS on a voltage source, because ngspice's ``optran`` leaves an independent current source out of the operating point that it finds. With a current source of 9.4 nA, 0.05 of an ML unit's current at tt 27 °C, r moved by 0.0155, and a 0 V source in series read no current. With the VCCS it moved by 0.0497, as a plain ``op`` gave as well. The edges are in the r that the unit counts give, so the mismatch of the references and DACs lies in them, and the sizing takes its spread from this samples file.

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

Results through the block's own trim
------------------------------------

With every bench on the extracted block, the rows see the trim cell of the sections above, unchanged. These runs followed.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - Gives
   * - R7
     - ``dawn-gyrator ratio specs/dai.toml --block``
     - r and IL through the bias cell and the DACs at every corner, IL code and qcode, on the schematic
   * - R8
     - ``dawn-gyrator ratio specs/dai.toml``
     - the same on ``dai_core`` with the testbench's diode references, each of the core's own units, fed with ideal PTAT currents
   * - S5
     - ``signoff run signoff/dai.toml``
     - every row on the extracted block, and the faults
   * - F1
     - fault ``m2_double_width`` applied to a copy of the project, then ``dawn-gyrator size``, ``dawn-gyrator build`` and ``signoff sim signoff/dai.toml startup``
     - the startup bench's verdict on a core whose M2 is twice as wide

R7 finds the DAC outside the 0.3-step bound at every corner and IL code, and IL outside 2% at 45 of the 60 pairs. The top code's r, against 0.9701 from the drawn sizes, and the IL error over the five process corners are these.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - −40 °C
     - 27 °C
     - 125 °C
   * - top r, lcode 0
     - 0.951 to 0.959
     - 0.930 to 0.938
     - 0.912 to 0.919
   * - top r, lcode 3
     - 0.960 to 0.967
     - 0.945 to 0.956
     - 0.883 to 0.922
   * - IL error, all IL codes
     - −19.5 to −5.1%
     - −8.8 to +3.0%
     - −1.8 to +8.8%

The worst code lies 8.43 steps under its r at sf 125 °C, lcode 3 and qcode 15, and 2.23 steps over it at fs −40 °C, lcode 3 and qcode 0. IL falls short of the sized IL when cold and exceeds it when hot. From −40 to 125 °C at lcode 0 it rises 14% (fs) to 26% (sf) more than the PTAT scaling that the sizing assumes. We have not split that between the bias current, the legs, which are pfet_01v8_lvt 1.8/12 µm against the bias mirror's 4/4 µm, and the ML reference stack. In R7 ten settings at ss −40 °C, one at lcode 0 and nine at lcode 2, came out of their first power-up with the bias cell off, and all ten ran after the second.

R8 holds the references' currents ideal and leaves only the references themselves. Each is two of its core device's units, diode-connected, with the gate and source of the devices it sets. It still misses the bound at 15 of the 60 pairs, from −0.56 of a step at sf 27 °C, lcode 0 to +0.31 at fs −40 °C, lcode 3, each time at qcode 15. The error is most negative at the sf corners and most positive at fs, and it rises by 0.20 to 0.35 of a step from lcode 0 to lcode 3 at every corner. With the units, gates and sources alike, the one difference left is the drain, which sits at the diode's own VGS and not at V(inp). References of the core's units alone therefore do not meet the bound, and the replica that holds their drains at V(inp) is needed as well.

S5 gives these figures over the fifteen corners, and over 30 samples at tt −40 °C for the mismatch rows.

.. list-table::
   :header-rows: 1
   :widths: 28 26 23 23

   * - Figure
     - Row
     - Least
     - Greatest
   * - ``q_peak``
     - q_peak, at least 10
     - 8.21 (sf_125)
     - 12.18 (fs_m40)
   * - ``l_max_uh``
     - l_target, at least 200 µH
     - 329 (ff_125)
     - 867 (ss_m40)
   * - ``l_fit_error_pct``
     - l_fit_error, at most 25 %
     - 1.61 (sf_125)
     - 75.2 (sf_m40)
   * - ``srf_mhz``
     - srf_lmax, at least 20 MHz
     - 23.59 (ss_m40)
     - 38.08 (ff_125)
   * - ``l_ratio``
     - l_ratio, at least 3
     - 3.448 (fs_125)
     - 3.567 (ff_m40)
   * - ``re_zin_min_ohm``
     - re_zin_min, above 0.001 Ω
     - 286 (fs_m40)
     - 748 (sf_125)
   * - ``l_tran_error_pct``
     - l_tran_error, at most 10 %
     - 0.004 (sf_m40)
     - 0.037 (fs_m40)
   * - ``i_total_ua``
     - total_current, at most 20 µA
     - 8.46 (ss_m40)
     - 18.77 (ff_125)
   * - ``t_settle_us``
     - startup, at most 100 µs
     - 0
     - 25.7 (sf_m40)
   * - ``i_final_ratio``
     - startup_current, 0.98 to 1.02
     - 0.9993
     - 1.0010 (ss_m40)
   * - ``q_peak``, 30 samples
     - q_peak_mc, at least 10
     - 10.26 (sample 12)
     - 13.33
   * - ``re_zin_min_ohm``, 30 samples
     - re_zin_min_mc, above 0.001 Ω
     - 207 (sample 13)
     - 526
   * - ``l_iq_shift_pct``
     - stretch row l_iq_shift, at most 10 %
     - 0.78 (fs_125)
     - 4.03 (ss_m40)
   * - L sigma/mean, 30 samples
     - stretch row l_sigma, at most 0.05
     - 0.157
     -

Row q_peak is missed at the five 125 °C corners and at sf 27 °C. The search takes qcode 15 at every corner, and there R7 puts the DAC's r at 0.912 to 0.919 at lcode 0 and 125 °C, under the extracted core's q_start of 0.936 to 0.946 (run R1 of *The Q window of dai_core under corners and mismatch*). Row l_fit_error is missed at the five −40 °C corners and at ss and sf 27 °C, where L lies 27 to 75% over the prediction. The prediction is the sizing step's at the sized IL and r. At lcode 0 R7 puts IL 5 to 18% under the sized IL at −40 °C and about 6% under it at ss and sf 27 °C, and L follows IL about as 1/IL². That does not account for all of it, as L lies 18% over the prediction at tt 27 °C where IL is 1.4% under. M1's current is IL less I_MP plus half of I_MT, and MT's reference stack, which R7 does not read, sets I_MT. Row q_peak_mc is met on all 30 samples, the least at Q = 10.26. Through the DACs r lies under its drawn value at −40 °C as well, further from the stable edge that decided sample 8 on the core's testbench. Row l_sigma rises from 0.053 on the core's testbench (run R10 of the window study) to 0.157, as the mismatch of the bias cell, the reference stacks and the DACs now adds to the core's. We have not split it by device group. Fault ``mim_open_fit`` cannot be judged while row l_fit_error fails without it, and signoff lists it as such. The other four faults are caught.

In S5 five settings came out of their first power-up capacitive or off and ran it again with 10 ns steps, one at sf 27 °C and four on mismatch samples, and every one then ran.

F1 ran before the post script took the running-current band, and we judged its run folders again with the final post script. At tt, ss, ff and fs −40 °C the supply current after the 10 µs ramp does not settle within 300 µs and ends at 0.60 to 1.42 of the running current, with V(n2a) − V(n2b) between −48 and +12 mV, so rows startup and startup_current fail there. After the 1 ms ramp, and at the other eleven corners after both ramps, the block ends in its running state. We read this as the DAC's r, which R7 puts highest at −40 °C, reaching the doubled M2's stable edge there and not when hot. No run has checked that reading.

Results with single-unit references and the replica
---------------------------------------------------

The cell of the section Circuit, on the core with ML and MP in eight units per side and MP a pfet_01v8_lvt, gave these runs. R9 and R10 ran on the provisional sizing, with the top code at 0.95 and five offset units. The final sizing then took the spread of B1 and set the top code to 0.98, with two offset units, which S6 signs off.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - Gives
   * - R9
     - ``dawn-gyrator ratio specs/dai.toml --block``
     - r and IL through the bias cell, the references and the DACs at every corner, IL code and qcode, on the schematic
   * - R10
     - ``dawn-gyrator ratio specs/dai.toml --lcode 3``
     - the same on ``dai_core`` with the testbench's diode references of eight units each, fed with ideal PTAT currents
   * - B1
     - ``dawn-gyrator samples specs/dai.toml --block build/extracted/dai.spice``
     - the window of 30 samples through the block's own trim at the binding corners (note *The Q window of dai_core under corners and mismatch*, section Window through the block's own trim)
   * - S6
     - ``signoff run signoff/dai.toml``
     - every row on the extracted block, and the faults
   * - R11
     - ``dawn-gyrator ratio specs/dai.toml --block``
     - R9 again at the final sizing

R9 finds every code at every corner and IL code within 0.3 of a step of its r from the unit counts. The worst code lies 0.16 of a step under at ss and fs 125 °C, lcode 3 and qcode 0, and 0.07 over at ff −40 °C, lcode 0 and qcode 15. The top code's r lies between 0.9495 and 0.9507 against 0.95.

IL misses the bound of 2% at 46 of the 60 pairs. It lies within it at every IL code at tt and ff 27 °C, at lcodes 0 to 2 at sf 27 °C, at lcodes 0 and 1 at ss 27 °C and at lcode 3 at fs 27 °C, and otherwise runs from −8.47% at ss −40 °C, lcode 3 to +14.98% at fs 125 °C, lcode 0.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - −40 °C
     - 27 °C
     - 125 °C
   * - IL error, all IL codes
     - −8.47 to −2.02%
     - −2.25 to +2.60%
     - +2.22 to +14.98%

The legs carry their share of the bias branch. At lcode 0 and qcode 15 one leg carried 1.7% more than one unit of MP1 at tt 27 °C and 0.3% more at fs 125 °C, in a scratch deck of the block's schematic. The bias branch itself rises with temperature faster than the PTAT scaling that the sizing assumes: eight units of MP1 carried 0.493 µA at tt 27 °C, 0.692 µA at tt 125 °C and 0.734 µA at fs 125 °C, 5.8% and 12% over the PTAT figure. The IL error therefore comes from the bias cell, whose corner runs are the subject of ``unbuilt:dai:ptat_bias``.

R11 repeats R9 at the final sizing, whose two offset units feed the follower with less current than five did. Every code lies within 0.3 of a step again, from 0.02 over at sf 125 °C, lcode 3 and qcode 5 to 0.17 over at ff −40 °C, lcode 0 and qcode 15, with the top code's r between 0.9802 and 0.9817 against 0.98. IL is as in R9, within 2% at 14 of the 60 pairs. In a scratch deck of the final schematic ``balance`` stood 0.04 to 0.06 V above V(inp), and the follower's gate margin fell to 32 mV at sf 27 °C, lcode 3 and qcode 15.

R10 puts r on the core's testbench up to 0.99 of a step over its code at lcode 3, from +0.39 at ff 27 °C to +0.99 at fs 125 °C, and within the bound only at the three sf corners. The testbench's references hold their drains at their own VGS, and MP's reference then has its drain above V(inp). The sizing's window search runs on this testbench, so its edges in r are those of the testbench's r. B1's shift against them carries the difference at the binding corners.

S6 gives these figures over the fifteen corners, and over 30 samples at tt −40 °C for the mismatch rows, at the top code 0.98.

.. list-table::
   :header-rows: 1
   :widths: 28 26 23 23

   * - Figure
     - Row
     - Least
     - Greatest
   * - ``q_peak``
     - q_peak, at least 10
     - 12.21 (sf_125)
     - 14.32 (fs_m40)
   * - ``l_max_uh``
     - l_target, at least 200 µH
     - 288 (fs_125)
     - 606 (ss_m40)
   * - ``l_fit_error_pct``
     - l_fit_error, at most 25 %
     - 0.053 (sf_27)
     - 22.36 (fs_125)
   * - ``srf_mhz``
     - srf_lmax, at least 20 MHz
     - 22.68 (ss_m40)
     - 32.78 (fs_125)
   * - ``l_ratio``
     - l_ratio, at least 3
     - 3.260 (fs_125)
     - 3.455 (fs_27)
   * - ``re_zin_min_ohm``
     - re_zin_min, above 0.001 Ω
     - 56.4 (ff_27)
     - 79.3 (fs_m40)
   * - ``l_tran_error_pct``
     - l_tran_error, at most 10 %
     - 0.012 (fs_m40)
     - 0.077 (ff_125)
   * - ``i_total_ua``
     - total_current, at most 20 µA
     - 10.22 (ss_m40)
     - 21.66 (fs_125)
   * - ``t_settle_us``
     - startup, at most 100 µs
     - 0
     - 19.2 (sf_m40)
   * - ``q_peak``, 30 samples
     - q_peak_mc, at least 10
     - 9.961 (sample 18)
     - 16.74
   * - ``re_zin_min_ohm``, 30 samples
     - re_zin_min_mc, above 0.001 Ω
     - −2438.8 (sample 17)
     - 287
   * - ``l_iq_shift_pct``
     - stretch row l_iq_shift, at most 10 %
     - 0.27 (ff_125)
     - 4.28 (fs_m40)
   * - L sigma/mean, 30 samples
     - stretch row l_sigma, at most 0.05
     - 0.176
     -

Rows q_peak and l_fit_error, missed in S5 at the 125 °C and −40 °C corners, are met at every corner through the block's own trim. Row total_current is missed at the five 125 °C corners, from 20.06 µA at ss to 21.66 µA at fs, where the bias branch runs fastest over the PTAT scaling. Row re_zin_min_mc is missed on 9 of the 30 samples and q_peak_mc on one, sample 18 at Q = 9.961. Run B2 of the window study, the same seeds through the trim at tt −40 °C, puts the top code past the stable edge of the same nine samples and under the Q edge of sample 18. The top code of 0.98 is the middle of a window budget missed by 0.0913, and B1's stable edges at fs −40 °C reach down to 0.9654. Row area is missed, as the section Layout gives. All five faults are caught, ``mim_open_fit`` among them now that row l_fit_error is met without it. In S6 nine settings of mismatch samples powered up a second time with 10 ns steps, and signoff notes that some operating points came only from ngspice's transient fallback.

Layout
------

``dawn-gyrator build`` writes the layout of ``dai_trim`` into ``build/dai_trim/dai_trim.gds`` and that of the whole block into ``build/dai/dai.gds``. Both are drawn with the kit's generators through the same Magic Tcl template as ``dai_core`` and ``dai_bias``, and each generator checks that it has drawn every kit instance of its netlist once.

The cell dai_trim
~~~~~~~~~~~~~~~~~

The cell is one column of rows inside a p-tap guard ring on ``vss``. From the top:

- The top band holds MTr on the left, one MT unit with a dummy MT unit on ``vss`` at each end. On the right stand the two rows of the code logic, the six inverter NMOS and the four IQ bits' NMOS pass switches in the upper one and the inverter PMOS and two PMOS gate switches of each bit in the lower one. Each bit has a group of its own in both rows, the L bits first.
- The next row holds the six IL DAC legs as one six-finger device with ``il_ref`` on the shared drains. The two legs of lcode1 stand at the ends and the lcode0 leg next to the middle.
- Six rows hold the 100 trim diode units MTD, the two offset units MQO and the 15 IQ step units MQS0 to MQS3. Fingers come in pairs of one drain net that share a drain strip, and the offset and step pairs are spread evenly among the diode pairs. A finger left without a partner of its net ends one of the last rows. Each diode finger has its gate tied to its drain strip on local interconnect.
- MPr and MPf follow, then MLr, MQ, MF and MLs, each one unit with a dummy unit at each end.
- At the bottom, M3r and M1r stand in isolated p-wells on their sources, side by side in a deep n-well of their own with an n-tap ring on ``vdd``, as M3 and M1 do in the core.

The legs, the diode and step rows and MPr and MPf share one n-well on ``vdd``, and the row of gate switches has an n-well of its own. Each row's tap meets ``vdd`` or ``vss`` through a tie at its right end, so no source is fed through a well alone. MTr's tap runs into the guard ring instead. Metal-2 tracks run above and below each row, and two nets share a track where their spans leave room. Metal-3 spines over the legs carry ``il_ref``, ``iqp_ref``, ``iqn_ref``, ``vdd``, ``vss``, ``balance`` and ``n2r`` down the column. Each bit's group carries the spines of its code, its inverted code and its gate line, and ``pbias`` and ``trim`` run in the first L and the first Q group. The twelve ports are labelled on metal 3 at the tops of their spines, in the cell's port order.

The generator refuses a core whose MTr row would run into the code logic.

The first cell drew its reference stacks as one device of three fingers in series each, with four rows of 29 diode and 15 step units.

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

In S6, with the single-unit references, ``dai_core`` takes 10904 µm², ``dai_trim`` 8624.5 µm², ``dai_bias`` 3471.6 µm² and the block 27614 µm². ML and MP have eight units of 20 µm length per side, folded in nine rows to hold the port nodes' wiring at 72 fF, the bias mirror has eight units per branch in four rows, and the trim cell has 117 step units in six rows. The paragraph below describes the first cell.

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

- IL through the bias cell and the IL DAC misses the 2% bound at 46 of 60 corner and IL code pairs in R9, from the bias branch's rise with temperature (``unbuilt:dai:trim``, ``unbuilt:dai:ptat_bias``). R9 ran on the bias before R2 and the mirror's 8 µm units and has not been repeated.
- The window's 30 samples at tt −40 °C through the trim (run B2 of the window study) were drawn with a scratch script on a window file that names tt −40 °C as the binding corner, and ``dawn-gyrator samples`` has no option for another corner.
- The references of one unit spread the window edges 1.4 to 2.3 times as wide as the core's testbench did (run B1), and the window budget is missed by 0.0913 (``unbuilt:sizer:sizing``).
- The zin and stab benches judge a setting by its port alone. A setting that powers up capacitive or off runs again and fails, but a core latched into a second state whose port stays inductive passes. ``tests/test_zin.py`` keeps such a port, from the core's testbench at tt 27 °C with MPr offset by −1 mV and r = 1.00, as a strict xfail.
- The extracted block's current at 125 °C stays above the 15 µA that the second review's case 2 sets for the simulated current. The bias is now compensated, and row total_current is met with 19.77 µA at most (note *The PTAT bias cell dai_bias*, section *The block with the pair*, run S10), but the guard is missed (``unbuilt:dai:ptat_bias``).
- Row ``area``: the single-unit references put ML and MP in eight units per side, and the block grows, as the section Layout gives.
