# dawn-gyrator

dawn-gyrator sizes a source-input gyrator-C differential active inductor (DAI) on sky130A and proves each sizing by laying the block out and signing it off. Our chips need tunable inductive loads of a few hundred microhenries at microamp currents, where a spiral is impossible. The block `dai` joins the gyrator core `dai_core`, the PTAT bias `dai_bias` and the trim cell `dai_trim`, each laid out and through DRC, LVS and extraction, and the block is laid out whole. It is not signed off: its area, its stability at the top code under mismatch and the other rows in `signoff/pending` are open. Every sign-off bench runs on the extracted block with its codes on the pins.

## Set-up

On a fresh machine two commands do all the set-up. The first installs the package, sizes and builds the default spec `specs/dai.toml` (the sized design file, netlists, benches and the Magic layout into `build/`) and runs `signoff run signoff/dai.toml`:

```
make signoff
```

The second installs the package and runs the tests:

```
make test
```

The project needs the machine's `signoff` command, which judges what we build: DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen, extraction, and the specification's rows over the fifteen corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet. Magic, netgen, ngspice 45 and KLayout must be on the PATH and `PDK_ROOT` must hold sky130A. `.ci/run` runs the test command, builds everything from source, runs the sign-off whole and prints `signoff/pending` and its own run time.

## The cell dai_core

The port is the differential pair of source nodes `inp` and `inn`. Each half stacks the stabiliser M3 and the gyrator transistor M1 (nfet_01v8_lvt, each with its body tied to its source in an isolated p-well over deep n-well) above the IL sink ML. The cross-coupled negative-impedance pair M2 shares the node `tail` with the Q-tuning sink MT, and MP injects the M2 current from VDD so that M1 keeps IL whatever the IQ setting is. M2 has its body on `tail` in an isolated p-well of its own, so that its slope factor follows M1's and the Q window stays in place from −40 to 125 °C. The gyrator capacitor is a floating cap_mim_m3_1 in two cross-connected halves between `n2a` and `n2b`. ML and MP run in strong inversion with long channels, eight units per side each, and MT near weak inversion in sixteen units. MP is a low-threshold pfet_01v8_lvt, so that the MP reference's gate line stands above V(inp). Their references are not in the cell. In the block they sit in the trim cell `dai_trim`, one unit each, and the design commands that run `dai_core` alone feed diode references of the same size as ML, MP and MT in the testbench subcircuit `dai_core_references`.

| order | port | function |
|---|---|---|
| 1 | `inp` | inductor port, positive side |
| 2 | `inn` | inductor port, negative side |
| 3 | `il_ref` | gate line of ML, from the ML reference |
| 4 | `iqp_ref` | gate line of MP, from the MP reference (r·IL) |
| 5 | `iqn_ref` | gate line of MT, from the MT reference (IQ = 2·r·IL) |
| 6 | `vdd` | 1.8 V supply, and the deep n-well |
| 7 | `vss` | ground, substrate and guard ring |

The port's conditions of use are those of the block, given below its port table.

`dawn-gyrator size SPEC` sizes the cell from the spec file and writes its design file, the model's prediction of the port and the simulated Q window of every corner into `build/dai/`. M1 and M3 take four 2/0.5 µm fingers per side and M2 takes M1's unit and count, so that `tail` stays at least 4 UT above ground at every corner and IL code. The MiM is sized for the L target alone, and IL is the least current whose modelled window holds the window budget, or failing that the one whose modelled window is widest within the current and overdrive budgets. The top code sits in the middle of the Q window that the corners share, after the spread of 30 mismatch samples of the extracted block through its own bias, references and DACs at the two binding corners, which `dawn-gyrator samples --block` draws and `specs/dai.samples.toml` holds. It lies on the step of 0.01, as the trim cell sets it by whole units of its trim diode. The window budget takes 2.5 σ of each edge and 0.6 of a code step off that window, and a sizing that leaves nothing is refused unless `--accept-window-miss` asks for the design to be written with the budget marked as missed. The first chip's core misses it, so `make signoff` sizes with that flag (section *Benches and results*). The note *Sizing dai_core from the spec file* gives the rules, the budgets it checks and its results. `specs/dai_core.design.toml` is the committed copy of the sized file, which signoff's `rebuilt` check holds equal to it. A spec that no sizing can meet is refused by the model before the first simulation, with the budget and its figure. `dawn-gyrator build SPEC` takes the sized file and renders the schematic and the benches with Jinja2 and writes the Magic Tcl that places every device with the kit's generators, then runs Magic to write the GDS. `dawn-gyrator check SPEC` only reads the spec and design files. A spec that names another kit than sky130A, or a missing, garbled or impossible field, is refused with a message that names the field.

## The cell dai_bias

`dai_bias` is the PTAT reference, from one pnp_05v5 against eight across a res_xhigh_po resistor in series with a res_high_po, about 0.5 µA per branch at 27 °C, with a start-up branch. The res_high_po's positive coefficient offsets the res_xhigh_po's stated negative one, which ngspice leaves out, so that on silicon the current at 125 °C is within 3.5% of the simulated one. `dawn-gyrator build` writes its schematic from `specs/dai_bias.design.toml`, which the spec file names in its field `bias`. `dawn-gyrator bias SPEC` runs it at the corners, its current and ΔVBE against k·T·ln 8/q and its start-up from 10 µs and 1 ms supply ramps, each against its bound. With `--netlist PATH` it runs an extracted netlist of the cell instead of the schematic, and with `--samples N` it adds N mismatch samples at tt −40 °C and tt 125 °C with the current's spread. The note *The PTAT bias cell dai_bias* gives the circuit and the results.

The same build command writes its layout to `build/dai_bias/dai_bias.gds`, and `signoff/dai.toml` lists it as a cell of its own with the ports `pbias nbias iref vdd vss`. We ran `signoff run signoff/dai.toml --only drc,lvs,pex`, and dai_bias passes DRC, LVS and extraction. The note's section *Layout* gives its size. Its extracted netlist meets the command's bounds at every corner but one, where the cell alone settles 103 µs after a 1 ms ramp at fs −40 °C, and under mismatch ΔVBE misses its 10% bound on 1 of 60 samples (note *The PTAT bias cell dai_bias*, section *Results*).

## The trim cell dai_trim and the block dai

`dai_trim` holds the references of ML, MP and MT, the replica of a core half and the two code DACs. Each reference is one unit of the core device that it sets, in the same connection, and every current ratio comes from a count of equal units: IL/8 into the ML reference from three legs of the bias mirror's unit, r·IL/8 into the MP reference, and 1 − (2 + 15 − qcode)/100 for r from a trim diode of 100 units. The replica M3r and its follower M1r hold the node where MQ and the MP reference meet at V(inp), so that the references' drains sit where the core's ML and MP drains sit. The block `dai` joins it to `dai_core` and `dai_bias` with the pins of the trim table. `dawn-gyrator size` writes the design files of all three cells, and `dawn-gyrator build` writes both schematics into `build/dai/dai.spice` from `specs/dai_trim.design.toml`, which the spec file names in its field `trim`, and the five sign-off benches `zin`, `stab`, `tran`, `supply` and `startup` beside them. Both are laid out, and signoff runs every bench on the block's extracted netlist.

| order | port of dai | function |
|---|---|---|
| 1, 2 | `inp`, `inn` | inductor port |
| 3, 4 | `lcode0`, `lcode1` | IL code, ILmin at 0 to 2·ILmin at 3 |
| 5 to 8 | `qcode0` to `qcode3` | IQ code, the top r at 15 and one step lower for each code below |
| 9 | `vdd` | 1.8 V supply |
| 10 | `vss` | ground |

Every figure of the port is a small-signal one, for an open port driven by a small AC current. A chip that takes the block as its inductive load must keep to these conditions.

- The port takes no DC current. It is AC-coupled to what it loads and sits at its own DC level, because even a small DC current moves M1's current off IL, and the Q window with it, and can make the port unstable or latch it.
- A larger signal latches the cross-coupled pair for as long as it lasts.
- A change of the IL code while the block runs can leave the port latched until the replica loop settles.
- A qcode trimmed at one temperature can leave a chip unstable at another.

Two sign-off benches and one design command are described here with the block.

- `supply` ramps the supply from zero with lcode 3 and qcode 15 on the pins and prints the mean supply current over the last 50 µs of 300 µs as `i_total_ua`.
- `startup` takes the running block's supply current and its core's state, V(n2a) − V(n2b) and V(inp), from a plain operating point, then ramps the supply from zero over 10 µs and over 1 ms with no nodeset or initial condition. Its post script, `python3 -m dawn_gyrator.startup`, fails the run when the core's state at the end of a ramp lies more than 10 mV from the running block's, since a core latched with one side of M1 off draws the same current. Otherwise it prints `t_settle_us` and `i_final_ratio` for each ramp.
- `dawn-gyrator ratio SPEC --block` reads I_MP/I_ML and IL of each half from the device currents of the block's schematic at every corner, IL code and qcode, with the codes on the pins. It compares r with the r that the unit counts give the code, against a bound of 0.3 of a code step, and IL with the sized IL at the corner's temperature, against 2%, and fails when either is missed.

The note *The trim cell dai_trim and the block dai* gives the circuit and the results. Fault `startup_open` applies `tests/faults/startup_open.patch`, which takes the drain of the start-up device MSkick off `pbias` in the schematic and the layout of `dai_bias`, and signoff checks that row startup_current then fails.

## Layout

The cells and the block are written as Magic Tcl from one template and drawn with the kit's generators. One function in `dawn_gyrator/primitives.py` writes a cell's Tcl, runs Magic and checks that the GDS was written, and the rows, track bands, spines and guard ring come from the same module. Each generator checks that it has drawn every kit instance of its netlist once.

`dai_core` is drawn in two columns with a wiring bus between them, inside one p-tap guard ring on `vss`.

- The left column holds the core. M1 sits in four isolated p-well islands A B B A, one unit of the design file's fingers in each with a dummy finger tied to its body, and M3a and M3b take two more islands, one unit each. The M2 row, its units A B B A with a dummy at each end, lies below them in a seventh isolated p-well on `tail`. All seven sit in one deep n-well whose n-tap ring goes to `vdd`. The two MiM halves lie over the islands on metal 3 and 4, and n2a and n2b are routed inside the core. The guard ring keeps 0.3 µm above the halves' metal 3, so it rises above the top row for halves longer than 2.7 µm. The three MT rows sit below the deep n-well.
- The right column holds the ML rows and the MP rows, each pair A B B A about its centre with end dummies, folded into nine rows of two units each. Their metal-2 tracks stand 1.2 µm apart, as the port nets run the length of every row. `python3 -m dawn_gyrator.wiring` on the netlist of `signoff extract signoff/dai.toml dai_core` gave 99 fF to AC ground per port node with six rows at 0.6 µm pitch, and 72 fF with nine rows at 1.2 µm.
- The seven ports are labelled on metal 3 in the top cell.

The generator refuses with a LayoutError, naming the design file's field, a design that it cannot draw. Such designs have an M1 count other than two units per side, an odd count in a mirrored row, ML or MP units that do not fold into nine rows or MT units that do not fold into three, or an MP that is not a pfet or another device that is not an nfet.

`dai_bias` is one column inside its own p-tap guard ring on `vss`, with a bus of metal-3 spines on its right that carries the five port labels.

- At the top, the eight units each of MP1, MP2 and MPout, pfet_01v8_lvt 0.5/8 µm, stand interleaved in eight rows of three with a dummy at each end, and the four leaker units follow one to a row. All the PMOS rows share one n-well on `vdd`.
- Below them, the NMOS row holds MSsense, MN1, MN2 and MSkick.
- At the bottom, the nine PNPs form a 3 × 3 array at the kit's own pitch with Q1 in the centre. The segments of R2 stand in columns beside them, reaching up to 5 µm below the array when they are longer than the array is tall, and R1 stands in the next column. A metal-2 ring through the eight outer emitters makes `e8`, and `e1` leaves Q1 on metal 3.

`dai_trim` is one column of rows inside its own p-tap guard ring on `vss`. MTr stands at the top left, beside two rows of code logic, one for the inverters' NMOS and the IQ bits' NMOS pass switches and one for the inverters' PMOS and the PMOS gate switches. The six IL DAC legs follow in a row of their own, then six rows of the trim diode MTD, the offset units MQO and the IQ steps MQS0 to MQS3, all in one n-well with MPr and MPf. The single-unit references MPr, MPf, MLr, MQ, MF and MLs follow, each with a dummy at each end, and at the bottom M3r and M1r stand in isolated p-wells on their sources inside a deep n-well of their own. Nets share metal-2 tracks where their spans allow, and the twelve ports are labelled on metal 3 in the cell's port order. It passes DRC, LVS and extraction through signoff as a cell of its own.

The block `dai` places `dai_core` and `dai_bias` side by side over `dai_trim`, each with its own guard ring. Every position comes from the cells as drawn.

- `il_ref`, `iqp_ref`, `iqn_ref`, `vdd` and `vss` of `dai_core` run to the spines of `dai_trim` along metal-3 tracks of a channel under `dai_core`, with metal-4 drops at both ends.
- `pbias` of `dai_bias` comes down on metal 4 and crosses the top of `dai_trim` to its spine.
- `vdd` and `vss` of `dai_bias` drop straight down on metal 4 onto the highest tie track of `dai_trim` on each, and the block draws that track's metal 2 out to meet them. `dai_bias` stands far enough right that the drops clear every metal-3 shape of `dai_trim`, which moves it right of the gap to `dai_core` when the core is narrow.

Before it writes the Tcl, the block's generator checks that the metal it adds keeps 0.14 µm on metal 2 and 0.3 µm on metals 3 and 4 from metal of other nets, its own and the cells'. A cell's metal takes the net of the spine or track that it touches, and metal of no known net counts as another net. A block that fails the check is refused with a LayoutError naming both nets. One Magic run draws the three cells and the block into `build/dai/dai.gds`, and its ten ports are labelled on metal 3 in the top cell.

The committed design file has F = 2, that is M1 and M2 units of two fingers and one M3 unit of four fingers per side, with MiM halves of 4.1 µm. Signoff run R10 of the window study gives its areas in the first row of the table. Before the top code and MiM were set we built the same design with F from 1 to 4 and square MiM halves from 2.0 to 4.0 µm in steps of 0.4 µm, and ran `signoff run signoff/dai.toml --only drc,lvs,pex` on each. Every cell and the block passed DRC, LVS and extraction. The table gives the areas that signoff printed, against the 10000 µm² of row `area`. The section *Layout* of the trim cell's note gives the floorplans and why the block is too large.

| F | MiM half | `dai_core` | `dai_trim` | `dai_bias` | `dai` |
|---|---|---|---|---|---|
| 2 | 4.1 µm | 3773.6 µm² | 7553.0 µm² | 2192.9 µm² | 15177 µm² |
| 2 | 2.8 µm | 3718.2 µm² | 7556.6 µm² | 2192.9 µm² | 15181 µm² |
| 2 | 2.0 µm | 3713.9 µm² | 7556.6 µm² | 2192.9 µm² | 15181 µm² |
| 3 | 2.8 µm | 3993.8 µm² | 7556.6 µm² | 2192.9 µm² | 15969 µm² |
| 3 | 2.0 µm | 3989.2 µm² | 7556.6 µm² | 2192.9 µm² | 15969 µm² |

`dawn-gyrator build` prints each cell's outline after its layout: the bounding box, its area, and the share of it that the kit's device cells cover, their outlines joined so that an overlap counts once. `dawn-gyrator picture SPEC` draws each built layout with KLayout in the kit's layer colours, every level of the hierarchy shown, into a PNG beside its GDS. The build of the committed design printed these outlines.

| cell | outline | area | kit device cells | share of the outline |
|---|---|---|---|---|
| `dai_core` | 85.27 × 127.88 µm | 10903.9 µm² | 68 | 22.9% |
| `dai_bias` | 53.33 × 94.06 µm | 5016.2 µm² | 63 | 25.3% |
| `dai_trim` | 118.03 × 73.07 µm | 8624.5 µm² | 58 | 19.1% |
| `dai` | 138.85 × 206.40 µm | 28657.9 µm² | 189 | 18.9% |

`doc/dai.png` is the block as `dawn-gyrator picture specs/dai.toml --width 600` drew it from that build. It shows the empty left column of `dai_core` under the core devices, the space beside `dai_bias` and the short rows of `dai_trim`.

`python3 -m dawn_gyrator.wiring build/extracted/dai_core.spice` reads the extracted netlist that `signoff extract signoff/dai.toml dai_core` writes and prints the six wiring capacitances that the sizing model adds, each the mean of the two halves. Every net other than `inp`, `inn`, `n2a` and `n2b` counts as AC ground, `tail` included, since it is a virtual ground for the differential port. A missing netlist, a garbled capacitor line, or a node 1 or node 2 with no capacitor fails the command.

`python3 layout/guard_ring.py build/dai_core/dai_core.gds` checks that the guard ring is closed around every device, contacted and on `vss`, and that the deep n-well has its closed n-tap ring. With `--cell dai_bias` on `build/dai_bias/dai_bias.gds` it passes for the bias cell too, and with `--cell dai_trim` for the trim cell. Magic extracts the isolated p-wells with an area term only, so `layout/well_junction.py` measures each well and gives its capacitance from the kit's pw2dn junction model. `doc/well_junction.rst` compares the two and the effect on the self-resonance.

## Benches and results

Every sign-off bench runs on the extracted block `dai`, with its own bias, references and DACs, and drives the code pins from sources of the testbench. The zin and stab benches drive a 1 A AC current into `inp` and out of `inn` from 10 kHz to 1 GHz. Each pin is a VCVS on the supply, and each code setting alters their gains to 0 or 1 in a single ngspice run with no `reset`, so a sample's mismatch stays the same across the settings. Each setting takes its operating point from a transient of 120 µs in 100 ns steps that starts at zero with the supply and the pins ramped over 10 µs (ngspice's `optran`), because near the top of the trim range a plain `op` can land in a latched second state, and because with the sources stepped one setting at ff 27 °C came out with the block off. A setting whose port is capacitive at 10 kHz, or whose Re(Zin) there is above 1 MΩ as that of a block that is off, powers up once more with 10 ns steps, and fails if it stays so. The core's testbench, with ideal PTAT currents into diode references of the same size as ML, MP and MT (`dai_core_references`), serves only the design commands, such as `size`, `samples`, `window`, `budget` and `spread`.

- `zin` runs every qcode upward at the Lmax setting (lcode 0, IL = 1.45 µA at 27 °C) and at the Lmin setting (lcode 3, twice that), and then qcode 0 of lcode 0 again. Its post script, `python3 -m dawn_gyrator.zin`, stops at the first code whose port is unstable or not inductive at each end, takes the passing code with the best Q, and reports its self-resonance, its peak Q below it and L from a complex least-squares fit of a series Rs-L branch in parallel with Rp and Cp below 0.7 times the self-resonance. It fails the run if the repeated code differs from the first. A port with no passing code is reported with q_peak = 0. For row l_fit_error it reads the sizing step's L for the run's corner, named by `SIGNOFF_CORNER`, from `build/dai/prediction.toml`, or the file named by the environment's `DAI_PREDICTION`, or the one given with `--prediction PATH`. It also reports `l_ratio`, L at the Lmax setting over L at the Lmin setting, `l_iq_shift_pct`, the largest change of L over the codes tried, and `q_peak` as the lesser of the two ends (note *The L range, the IQ sweep and the crossings*). It reports the prediction at the chosen code, or at qcode 0 when no code passes, as `l_predicted_uh`, and the fitted L's distance from it in percent of the prediction as `l_fit_error_pct`. A missing or malformed prediction, or an unset corner, fails the run.
- `stab` runs qcode 15 at every IL code, and its post script, `python3 -m dawn_gyrator.stab`, reports the least Re(Zin) from 10 kHz to three times the self-resonance. A port that is capacitive at 10 kHz, as a latched block is, counts as 0 Ω.
- `tran` runs lcode 0 at qcode 15. After the same power-up and `.ac` sweep it drives a 10 nA, 1 MHz sine current into `inp` and out of `inn` for 30 cycles. Its post script, `python3 -m dawn_gyrator.tran`, drops the first 10 cycles and fits a sine, a cosine and a constant at 1 MHz to the port voltage and to the drive current by linear least squares. It reports L = Im(Zin)/ω from the transient as `l_tran_uh`, from the `.ac` Zin at 1 MHz as `l_ac_uh`, and the magnitude of their difference in percent of `l_ac_uh` as `l_tran_error_pct`.
- `supply` and `startup` are described with the block above.

The table gives the least and greatest figure over the fifteen corners on the extracted block, and over 30 samples at tt −40 °C for the mismatch rows, from `signoff run signoff/dai.toml --only spec` with every bench on the block, R2 in the bias and the mirror's 0.5/8 µm units (run S10 of the bias note).

| figure | row | least | greatest |
|---|---|---|---|
| `l_max_uh` | l_target, at least 200 µH | 357 (fs_125) | 535 (fs_m40) |
| `l_fit_error_pct` | l_fit_error, at most 25 % | 0.018 (tt_125) | 4.92 (sf_m40) |
| `srf_mhz` | srf_lmax, at least 20 MHz | 24.25 (ss_m40) | 29.59 (fs_125) |
| `q_peak` | q_peak, at least 10 | 12.09 (sf_125) | 14.34 (fs_m40) |
| `l_ratio` | l_ratio, at least 3 | 3.290 (fs_m40) | 3.493 (tt_125) |
| `l_iq_shift_pct` | stretch row l_iq_shift, at most 10 % | 0.35 (tt_125) | 86.2 (ss_m40) |
| `re_zin_min_ohm` | re_zin_min, above 0.001 Ω | 55.8 (tt_27) | 79.9 (fs_m40) |
| `l_tran_error_pct` | l_tran_error, at most 10 % | 0.0031 (tt_m40) | 0.057 (fs_125) |
| `i_total_ua` | total_current, at most 20 µA | 11.02 (sf_m40) | 19.77 (fs_125) |
| `t_settle_us` | startup, at most 100 µs | 0 | 22.9 (sf_m40) |
| `i_final_ratio` | startup_current, 0.98 to 1.02 | 1.0000 | 1.0000 |
| `q_peak`, 30 samples | q_peak_mc, at least 10 | 10.45 (sample 19) | 15.91 |
| `re_zin_min_ohm`, 30 samples | re_zin_min_mc, above 0.001 Ω | −1.158e7 (sample 20) | 234 |
| L sigma/mean, 30 samples | stretch row l_sigma, at most 0.05 | 0.172 | |
| `dai_core.area_um2` | | 10904 | |
| `dai.area_um2` | area, at most 10000 µm² | 28658 | |

Rows re_zin_min_mc and area and the stretch rows l_sigma and l_iq_shift are missed and listed in `signoff/pending`. Row total_current is met in ngspice, which holds R1 of the bias flat over temperature, and missed with R1's stated coefficient at 125 °C, up to 20.46 µA at fs 125 °C by the bias note's figure from runs S10 and T3. Signoff's row passes on ngspice's figures, so the miss is listed under `unbuilt:dai:ptat_bias`. Row q_peak_mc, met in S10, missed on one sample with Q = 9.976 in CI's run at 0f69316, whose R2 segments are 0.01 µm shorter, so it is listed too. Five of the 30 samples are unstable at the top code, since the references of one unit spread the window's edges 1.4 to 2.3 times as wide as the core's testbench did and the window budget is missed by 0.0913. At ss −40 °C and lcode 3 one setting, qcode 12, gave an L of 22 µH against about 155 µH at its neighbours, which the zin judge passes and which spoils l_iq_shift. The block grew by 1044 µm² when the bias mirror's units went from 4 to 8 µm. Before R2 was added (run S6 of the trim note) the block drew up to 21.66 µA, its least self-resonance was 22.68 MHz, the fit error reached 22.36%, one sample stayed under Q = 10 and L sigma/mean was 0.176. The sizing step places the top code from the simulated window of every corner and IL code on the core's testbench and the spread of 30 samples of the extracted block through its own trim at the binding corners (note *Sizing dai_core from the spec file*). The window study, *The Q window of dai_core under corners and mismatch*, gives the window per corner and per sample at five corners, where the spread comes from, and the attempts at closing row q_peak_mc on the core's testbench, run R10 there. Its runs use these commands.

| command | does |
|---|---|
| `dawn-gyrator size SPEC` | sizes dai_core from the spec file, sets the top code and writes the design file, the prediction and the window into `build/NAME/`; `--provisional` places the top code with the model's σ(r) when the spec names no samples file, and `--accept-window-miss` writes a design that misses the window budget, marked as missed |
| `dawn-gyrator samples SPEC --block NETLIST` | the window of 30 mismatch samples of the extracted block `dai` through its own trim at the sizing's two binding corners, with r moved off the top code by a study current at the trim cell's node `balance`, into `build/NAME/samples.toml` for the spec's field `samples`; `--core NETLIST` searches the extracted core on its testbench instead |
| `dawn-gyrator window SPEC` | the r where Q first reaches 10 and the last stable r, per corner, or per sample with `--corner C --samples N`, on the schematic or on a netlist given by `--core` |
| `dawn-gyrator budget SPEC --corner C` | the same with a VT offset on one device group at a time, and the edges' sigma from the kit's mismatch, on the schematic or with `--core` on a given netlist |
| `dawn-gyrator draws SPEC --corner C` | each device group's VT draws over 30 mismatch seeds against the kit's sigma for its size, on the schematic or with `--core` on a given netlist |
| `dawn-gyrator powerup SPEC --corner C` | each qcode's operating point against the end of a supply ramp |
| `dawn-gyrator ratio SPEC` | I_MP/I_ML and IL from the device currents at every corner, IL code and qcode, against the code's ratio and the sized IL, on the core's testbench or through the trim cell with `--block` |
| `dawn-gyrator sensitivity SPEC` | L against gm1 over a central ±5% IL step at the Lmax setting, against the lossy model's −2 |
| `dawn-gyrator report SPEC` | a Markdown datasheet with plots of Zin, L, Q and Re(Zin) at the corners, on the schematic or on a netlist given by `--core` |
| `dawn-gyrator picture SPEC` | a PNG of each built layout, drawn with KLayout |
| `dawn-gyrator bias SPEC` | the PTAT cell's current and start-up at the corners, on the schematic or with `--netlist` on an extracted netlist, and with `--samples` under mismatch |
| `dawn-gyrator temperature SPEC` | L over temperature with the PTAT cell feeding the core through testbench mirrors, with the kit's resistors and with R1 at its stated coefficient |
| `dawn-gyrator predict SPEC --corners FILE` | the model's prediction of the sized design at the `[[corner]]` tables of another file, such as `signoff/crossings.toml` |
| `dawn-gyrator spread SPEC --corner C` | L and gm1 against a VT offset on each device group, and each group's part in the spread of L |
| `dawn-gyrator tables SPEC` | ngspice operating-point tables of gm/ID, ID/W, gds and the capacitances of each core device at the spec's corners, cached in `build/tables/` (note *Small-signal models of dai_core*, section *Device tables*) |

The faults `mim_open_lvs`, `mim_open_l` and `mim_open_fit` apply `tests/faults/mim_open.patch`, which leaves both MiM top plates floating. Signoff checks that LVS, the L target and the fit against the prediction then fail. The fault `m2_double_width` applies `tests/faults/m2_double_width.patch`, which makes the sizing step write M2 twice as wide as it chose, after the top code is set, and signoff checks that row re_zin_min then fails.

## Datasheet

`doc/datasheet/datasheet.md` and its four plots are generated by `dawn-gyrator report specs/dai.toml --core build/extracted/dai_core.spice`, after `signoff extract signoff/dai.toml dai_core` has written the extracted netlist. They hold L, the self-resonance and the peak Q at the Lmax setting and the top qcode at the fifteen corners, and Zin, L, Q and Re(Zin) against frequency. The report runs the core's testbench with ideal references, so its figures are the core's own and not the block's. The committed copy was generated again for the resized core, and its least and greatest L, self-resonance and peak Q equal those of signoff run R10 of the window study, which still ran the `zin` rows on that testbench, to the rounding of the table. We did not compare its other figures. Signoff now runs the block through its own trim, and the two differ by what the section *Benches and results* gives.

## CI time

`.ci/run` installs the package once and then runs `make test` beside the build and the sign-off, as the tests run one ngspice at a time and the sign-off runs many. A failure of either fails the run, and the test log is printed after the sign-off.

The benches on the block step the code pins inside one ngspice run. Each pin is a VCVS on the supply whose gain the control block alters between settings. An `alterparam` would need a `reset`, which parses the extracted netlist again, and that took about 40% of the `zin` deck's time. We ran signoff's extracted `zin` deck of tt −40 °C from the run at 5591d01 in a scratch folder both ways, each beside two to four other ngspice runs on the machine. It took 96 s of wall time with `alterparam` and `reset` and 59 s with the altered VCVS, and all 33 files of Zin were equal to the last digit.

The whole `.ci/run` on a fresh clone with an empty HOME printed 2545 s at 04bc686 on this 8-core machine with nothing else running, under the 45-minute budget. The tests took 1699 s beside the build and sign-off, the spec rows 695 s and the five faults 1260 s. It printed 3208 s at ccfada2, the first commit with the tests beside the sign-off, while we ran other simulations on the same machine. The tests took 2303 s of it, the spec rows 1179 s and the five faults 1258 s, and the faults `mim_open_l` and `mim_open_fit` set the length, at about 150 s a corner. With the MiM's top plates open the `zin` deck warns of a singular matrix at the floating plate in every setting, and a corner took about twice as long as the intact block's did in the spec rows of the same run. At 5591d01, with the tests before the build, the run printed 3689 s, of which the tests took 1339 s, the spec rows 586 s and the faults 1260 s. The block's extracted netlist then held 16 ML, 16 MP and 117 step units where it held 4, 4 and 44 before the trim issue, and every bench and fault simulates it. The run had been 1976 s when every bench moved onto the block (422d323), 1909 s when the core was resized, 1003 s when the sizing step was added, 662 s with the block and its hand-set core, and 316 s with `dai_core` alone.

## Repository

| folder | holds |
|---|---|
| `dawn_gyrator/` | the package, with spec and design loading, the small-signal and operating-point models, the device tables, the sizing step, netlist, bench and Tcl rendering, a layout generator for each cell over one module of primitives, the post scripts of the benches, the window search, the datasheet and the command line |
| `templates/` | Jinja2 netlist and bench templates, and the Magic Tcl template of the cells |
| `specs/` | the first chip's spec file and the design files of dai_core, dai_bias and dai_trim |
| `signoff/` | `dai.toml`, the locked `dai.limits.toml`, `pending`, and `crossings.toml` for the crossing runs outside CI |
| `layout/` | the guard-ring check and the isolated-well junction measurement, KLayout Python |
| `tests/` | pytest, with `cases/` for inputs we write and `faults/` for fault patches |
| `doc/` | the design review table, the isolated-well junction note, the Q-window study, the bias cell note, the trim cell and block note, the small-signal model note, the sizing note, the L-range and crossings note, the generated datasheet and the generated picture of the block |
| `build/` | everything generated, ignored by git |
