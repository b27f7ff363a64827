# atrium-pipe

atrium-pipe is the receive front end of a MedRadio telemetry chip in SKY130 at 1.8 V. It takes a 400 MHz band signal from a balun and delivers differential I and Q outputs at a 10 MHz low IF, with at least 30 dB of gain from the RF pin and no transconductor ahead of the baseband. A passive N-path balun-LNA filters and down-converts, a pipeline of charge-sharing stages stacks the baseband voltage, and one inverter-based complex Gm-C stage adds gain and rejects the image. The technique follows H. Shao, P.-I. Mak, G. Qi and R. P. Martins, "A 266-uW Bluetooth Low-Energy Receiver Featuring an N-Path Passive Balun-LNA and a Pipeline Down-Mixing BB-Extraction Scheme", IEEE Journal of Solid-State Circuits, 2022, Sections II to V.

```
 rf ──50Ω──┤balun├── vin± ──┬── trim_bank (4 bit)
            L1:L2:L3  vout± └── npath ── bb± ── pipeline (5 × pipe_stage) ── pb± ── gmc ── out_ip/in, out_qp/qn
                                  ▲                          ▲                        ▲
 clk 800 MHz ── lo_gen ── lo1..lo4 ┴──────────────────────────┘          gmc_bias ──┘ vreg, vmid
                   └── clk_seq 200 MHz ── rx_seq ── fast, ready              fast ──▶ gmc
```

## Results

Every binding row of the specification is met at every corner, and `signoff run` gives SIGNOFF PASS on both configurations. The figures below were made by `make test` (`signoff run` on both configurations) on commit 168515c. Transistor figures come from the schematic with the drawn core extracted: transistors with junction areas, estimated wire loads on every block that is not drawn, and the capacitance-only extractions of npath, trim_bank and pipe_first. The core row runs the three extracted layouts alone. Model figures come from `atrium/model.py` with parameters from block runs at the same corner, and the noise figure is an estimate from .noise of the linear equivalent. The only figure not met is the noise figure, a stretch row that gates nothing, which `signoff/pending` lists.

| Figure | Source | Specification | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Gain, RF pin to I/Q outputs at +10 MHz (main.gain_db) | transistors | at least 30 dB | 43.7 | 46.4 | 45.0 | 41.1 |
| Gain to the pipeline outputs (main.gain_bb_db) | transistors | at least 20 dB (own row) | 24.6 | 24.8 | 24.5 | 23.8 |
| Sideband, I + jQ at +10 over -10 MHz (main.sideband_db) | transistors | printed | 38.2 | 64.6 | 52.4 | 50.9 |
| Settling after enable (main.settle_ns) | transistors | at most 200 ns | 149.0 | 166.0 | 165.5 | 142.5 |
| ready after settling (main.ready_margin_ns) | transistors | at least 0 ns (own row) | 30.5 | 14.0 | 14.5 | 36.6 |
| Power, LO running (main.power_mw) | transistors | at most 6 mW at tt | 2.25 | 1.69 | 1.79 | 3.02 |
| Gm-C input offset 20 ns after fast falls (main.offset_mv) | transistors | printed | 14.4 | 7.9 | 6.7 | 11.0 |
| Power-down current, clock running (pd.idd_ua) | transistors | at most 5 uA at ff_hot |  |  |  | 1.02 |
| Gain change under the blocker at 370 MHz (blocker.gain_change_db) | transistors | at least -1 dB | -0.09 | -0.39 | -0.22 | -0.15 |
| Trim code chosen by the search (trim.code) | model | within the bank's 0 to 15 | 7 | 4 | 3 | 10 |
| S11 at 410 MHz, trimmed code (trim.s11_db) | transistors | at most -10 dB | -16.6 | -12.8 | -14.8 | -22.0 |
| S11 at code 8, untrimmed (trim.s11_untrimmed_db) | model | printed | -14.6 | -7.5 | -7.6 | -19.7 |
| Image balance, trimmed code (trim.balance_db) | transistors | at most 1 dB | 0.19 | 0.24 | 0.31 | 0.11 |
| Image balance at code 8, untrimmed (trim.balance_untrimmed_db) | model | printed | 0.32 | 0.26 | 0.33 | 0.37 |
| Image balance through the test buffers (trim.balance_tb_db) | transistors | printed | 0.19 | 0.25 | 0.31 | 0.10 |
| Image rejection, trimmed code (trim.irr_db) | transistors | printed | 37.0 | 45.2 | 41.9 | 26.2 |
| Model against transistor gain at 10 MHz IF, code 8 (model.error_db) | model and transistors | at most 1 dB | 0.57 | 0.26 | 0.18 | 0.40 |
| Phase margin, regulator and common-mode loops (stab.phase_margin_deg) | transistors | at least 45 deg | 58.5 | 65.1 | 62.7 | 65.3 |
| Bias start-up, worse of two starts (startup.bias_ns) | transistors | at most 100 ns | 46.0 | 51.0 | 52.6 | 47.7 |
| Co-simulated sequencer against its cell netlist (seqcycle.skew_ns) | transistors | at most 5 ns (own row) | 0.08 | 0.21 |  |  |
| Noise figure (noise.nf_db) | estimate | at most 8 dB (stretch) | 24.4 (missed) | 23.5 (missed) | 23.8 (missed) | 25.5 (missed) |
| First-stage image balance of the extracted core, trimmed code (core.balance_db) | transistors | at most 1 dB | 0.49 | 0.64 | 0.63 | 0.50 |

| Mismatch, five samples at tt | Source | Specification | Range |
|---|---|---|---|
| Trim code (trim.code) | model | | 7 in every sample |
| Image balance, trimmed code (trim.balance_db) | transistors | at most 1 dB | 0.18 to 0.19 |
| Image rejection (trim.irr_db) | transistors | at least 15 dB (stretch) | 28.7 to 43.4 |

| Logic | Specification | Run |
|---|---|---|
| seq_sim.failures and seq_sim.reset_unknowns | 0 and 0 | 0 and 0 |
| seq_flow.setup_slack_ns, worst of four Liberty corners with a 5% derate | at least 0 | 0.957 ns (ss_n40C_1v60) |
| seq_flow.hold_slack_ns | at least 0 | 0.289 ns (ff_n40C_1v95) |
| seq_flow.violations | 0 | 0 |

The model agrees with the transistors within 0.6 dB at every corner, and its gain to the pipeline outputs within 0.3 dB (0.07 dB or less except at ff_hot). It reads the output gain a little high because in the receiver the pipeline outputs settle about 34 mV below vss after the clamps release, which pulls the Gm-C gates below vmid, while its own Gm-C block run holds them within 3 mV of vmid (`doc/failures.md`). The noise estimate misses the 8 dB stretch figure by 15 to 17 dB, set by the kT/C of the five pipeline stages (`doc/noise.md`, and `doc/noise_sizing.md` for what sizing the pipeline would take).

The whole-receiver decks run with a 150 ps step cap, whose balance figures move by up to about 0.12 dB against tighter runs. The core testbench runs with a 50 ps cap, because its first-stage nodes follow the RF plate through each window and the 150 ps cap read their balance 0.5 to 0.6 dB high.

The datasheet is `doc/datasheet.md`.

## Usage

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys (with read_slang), Icarus Verilog, Magic, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off command. `signoff` is a tool this project needs and does not ship: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Sets up the Python environment in `build/venv`, synthesises rx_seq, draws the core into `build/layout`, runs the main testbench at tt and prints its figures |
| `make test` | Runs the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make bench BENCH=trim CORNER=ss_cold` | Runs one testbench at one corner while you design |
| `make seq-sim` | Runs the self-checking testbench of rx_seq on its RTL and gate netlist |
| `make seq-flow` | Places, routes and times rx_seq with the stock OpenROAD flow |
| `make cputime` | Times one main run at tt and one at ss_cold |
| `make blocker450` | Runs the blocker testbench with the -25 dBm tone at 450 MHz at every locked corner (outside CI) |
| `make curves` | Runs the curves testbench at tt and draws the datasheet plots into `doc/` from its `curves.json`: gain and S11 against frequency from the model at code 8 and at the trimmed code, with five whole-receiver runs at code 8 as points, gain against pipeline depth, and the settling envelope. The five runs go side by side, `CURVES_JOBS` (1 to 5, default 5) at a time (outside CI) |
| `make trimsweep` | Runs the 16 trim codes on the front-end testbench at every locked and crossed corner and in five mismatch samples, and writes `doc/trim_sweep.md` (outside CI) |
| `make crossed` | Runs each block's shortest testbench at the five crossed corners and writes `doc/crossed_corners.md`, then the trim sweep at the same corners (outside CI) |
| `make trimsweep-slow` | Runs the trim sweep on the extracted front end with each code as its own run side by side at ff_cold_highv, ss_cold_rclow and ff_hot_lowv_rchigh (outside CI) |
| `make picture` | Redraws `doc/core_layout.png` from the drawn core |

One main run took 103.3 s of user CPU at tt and 102.6 s at ss_cold with the three extracted layouts (the two `signoff sim` commands that `make cputime` runs, with -j 1, run side by side on commit 92b87d1 while nothing else ran), against the 3 minutes that the CI budget allows for each whole-circuit run at tt. On commit 3be0501 the same commands took 161.9 and 204.1 s, run one at a time; this machine's speed varies from day to day by about that much, so the figures compare only within one day. The co-simulated sequencer, 30 um trim switch fingers, a 1e-13 C charge tolerance and a 150 ps step cap brought main from 320 s, and `signoff/atrium.toml` gives the accuracy of those tolerances against tight runs at tt and ss_cold. The trim and blocker testbenches run each of their two tones or cases as its own co-simulated run, because d_cosim cannot start twice in one ngspice run. `make test` took 1862 s of wall time on commit 168515c on 8 cores, with `make curves` running beside it for its first 9 minutes. `bash .ci/run` on a fresh clone of commit 19a6314, whose testbenches differ from this commit's only in the model's later-stage switch, took 1384 s (23.1 minutes) on 8 cores with an empty HOME and nothing else running, against the 30-minute CI budget.

## Macro

| Port | Direction | Description |
|---|---|---|
| vin_p, vin_n | analog | Secondary coil ends: C0 plates and the trim bank |
| vout_p, vout_n | analog | Tertiary coil ends: N-path switches and pipeline plates |
| clk | input | 800 MHz clock, CMOS levels |
| en | input | Enable, asynchronous; low is power-down |
| trim3..trim0 | input | Trim bank code, static while en is high; the trim procedure picks it for each part (code 7 at tt) |
| test_en | input | Turns the test buffers on while en is high |
| out_ip, out_in, out_qp, out_qn | output | Differential I and Q, each loaded by 1 pF |
| tb_ip, tb_in, tb_qp, tb_qn | output | Pipeline outputs buffered to the analog test bus (about 1 pF), held at vss unless test_en and en are high |
| ready | output | Asserted 36 clk_seq cycles (about 180 ns) after en rises, once the output has settled |
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) and ground |

The tester reads the pipeline outputs (pb_ip, pb_in, pb_qp, pb_qn) for trim through the test buffers. Each buffer is a PMOS source follower whose input adds about 1.4 fF to its pipeline output, within the 30 fF that each output may carry, and whose gain into 1 pF at 10 MHz is about -2 dB, equal for I and Q and for both sidebands. The trim testbench reads the image balance both at the pipeline outputs and through the buffers.

The balun is not part of the macro. `spice/balun.spice` models it for the testbenches as three coils with every coupling 0.89, Q = 10 at 400 MHz and the centre taps of L2 and L3 grounded, so the RF nodes sit at 0 V and every switch gets the full supply as gate drive.

## Production trim

`atrium/trim.py` holds the trim procedure that the tester runs on each part. At every code the tester applies a tone at 410 MHz and then one at 390 MHz, each at -50 dBm available, with test_en high, and reads I = tb_ip - tb_in and Q = tb_qp - tb_qn at a uniform sample rate. A+ is the complex amplitude of I + jQ at +10 MHz with the upper tone and A- its amplitude at -10 MHz with the lower tone, and the image balance is 20 log10(|A+| / |A-|). The balance moves only about 0.01 dB per code while the match moves strongly, so the procedure picks the code with the largest |A+| + |A-| among the codes whose balance lies within 1 dB. An exact tie goes to the lower code, whatever order the codes were read in.

You call `trim_part(apply_tone, pin_amplitude, expected_gain)`, where `apply_tone(code, offset_hz)` sets the code, applies the tone at 400 MHz + offset_hz and returns a `Reading`. The result holds the chosen code and, for every code, A+, A-, the signed balance and the summed magnitude. Every reading is checked before it is scored, and one invalid reading fails the whole part with `TrimFailure`, which names the code and the reason. A part also fails when no code meets the balance limit.

| Check on each reading | Default | Catches |
|---|---|---|
| I and Q of equal length, at least two whole 100 ns periods, at least 8 samples a period | within 0.001 of a sample | truncated or mismatched captures |
| Every sample finite | | NaN or infinite samples |
| Wanted tone over its image (the other sideband of the same reading) | at least 10 dB | swapped I and Q |
| Wanted amplitude over the tone's amplitude at the pin, against the expected gain | within 6 dB | dropped or all-zero captures, a wrong gain range |
| Rms residual after DC and both sidebands, against the wanted amplitude | at most 10% | clipped readings, whose balance can read near 0 dB |

The trim testbench runs the same procedure in CI at every corner and in every mismatch sample. Its readings come from the model, whose parameters come from the block runs of that corner or sample, through the test buffers' measured gain, and the expected gain is 22 dB from the matched pin amplitude to the test bus. Only the chosen code is then run on transistors, one run with each tone. The gain window is relative to one expected gain for every code, so codes far from the match centre read lower than the centre code. In every run so far the search found its code within the window.

## Model

`atrium/model.py` holds the receiver's model in numpy and scipy. Its closed forms follow Shao et al., Sections II and III: the transformer's T section and its voltage ratio k sqrt(L3/L2), the N-path network's parallel RLC equivalent, the down-conversion factor sinc(pi d f/f_LO) of a window of duty d with its phase error, eq. 10 for the DC gain of M stages, eq. 11 for the charge-sharing capacitance, eq. 12 for the baseband pole, a single charge-sharing step and the stage-by-stage recursion at the IF, and the noise densities of a switch, a transconductor and a sampling capacitor. Because the closed forms miss the tapered pipeline at 10 MHz by more than 1 dB, the gain, S11 and balance come from the front end solved as a periodically switched linear circuit: the balun's coupled coils, the capacitance and conductance of the front end and pipeline, and every switch's conductance over one LO period in 100 steps. Each step is solved exactly with its matrix exponential, the steady response to a tone follows from the one-period map, and the IF phasor of every pipeline node is its coefficient at the tone less the LO. The Gm-C stage enters as its measured 2 x 2 transfer from the I and Q pipeline outputs to the I and Q outputs.

`atrium/blocks.py` runs the block runs through the corner's models and the testbench's netlist, so the drawn cells are their extractions and a mismatch sample's run draws its own mismatch:

| Block run | Gives |
|---|---|
| An N-path, a first-stage and a later-stage pipeline switch, DC sweep of the gate | conductance against gate voltage, sources at 0 V |
| lo_gen loaded by npath, the pipeline and the macro's LO routing, 35 ns | the four LO lines over one period, their duty and phase error |
| The front end and pipeline with every switch open, AC at 10 MHz | the capacitance and conductance of 28 nodes, C0 and every C_m with its plates and the Gm-C input load |
| trim_bank at every code, AC at 410 MHz | the bank's two-port admittance |
| gmc and gmc_bias, a short transient after fast falls | the gates' offset from vmid, at which the AC runs hold them |
| gmc and gmc_bias, AC | the 2 x 2 transfer at 10 MHz (and over 1 to 40 MHz for the curves) |
| test_buf into 1 pF, AC at 10 MHz | the test buffers' gain |

The model testbench (`python -m atrium.benches model`) prints the block figures, model_gain_db, model_gain_bb_db and model_s11_db at code 8, the model's gain to every pipeline node, then runs the receiver once on transistors at code 8 and prints gain_db, gain_bb_db and error_db, the magnitude of model minus transistor gain. `tests/test_model.py` checks the model against known answers: a lossless ideal transformer, coupled coils in the switched network, a 25% duty with no phase error (sinc(pi/4) and quadrature on four paths), one charge-sharing step by hand, eq. 10, and error_db in both orders.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate. The noise testbench takes the model's gain to each pipeline node at the trimmed code, runs .noise of the front end's linear equivalent (50 ohm source, balun, trim bank, and each N-path network as its RLC equivalent with the measured switch resistance and C0) and of the Gm-C stage with its bias, adds the kT/C of each pipeline stage referred through the gain from the pin to its node, and prints nf_db and every term. The kit's poly resistors are noisy in .noise (checked by the testbench on every run). At tt the five stages' kT/C terms are 2.8 to 4.2 nV/rtHz at the pin against the source's 0.46 nV/rtHz, and the front end and Gm-C stage together add 1.1 nV/rtHz (`doc/noise.md`). Referring each stage through the gain to its own node gives no credit for the signal that later stages stack on, so the estimate is on the high side. `doc/noise_sizing.md` shows on the model that four times every C_m brings the estimate to 17.6 dB and sixteen times to 14.4 dB, with S11 at the same code falling to -7.5 dB, so the 8 dB stretch figure is out of reach by sizing the pipeline.

## Wake sequencer

`make seq-sim` runs the testbench in `benches/seq` on rx_seq's RTL and on its gate netlist with the kit's functional cell models, and compares fast and ready with a separate reference model at every clk_seq cycle and after every fall of en. It starts from an unknown state, holds en high over 0 to 40 edges and far past ready, drops it around the 10th and 36th edges and for less than a cycle, and prints the summed failures and unknown outputs of both runs. `make seq-flow` places and routes rx_seq with the stock OpenROAD flow (sky130hd, clk_seq at 5 ns) in `build/seq_flow`, extracts the routed wires with OpenRCX, and times the block at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, one corner at a time with a 5% derate. It prints the worst setup and hold slack and the sum of the router's DRC violations, unrouted nets and slew, capacitance and fanout violations. The flow synthesises the RTL itself, so its routed netlist is timed but not simulated; `scripts/synth.tcl`'s netlist is the one that the testbench and the whole-receiver runs simulate.

## Blocks

| Block | File | Function |
|---|---|---|
| lo_gen | `spice/lo_gen.spice` | Clock gate, two-latch divide-by-two, AND gating to four non-overlapping 25% phases, tapered buffers, and a second divide-by-two for clk_seq. After a restart the start-up latches release the LO lines on whole phase pulses |
| npath | `spice/npath.spice` | Two four-phase switch-capacitor filters. bb_ip and bb_qp are the vin_p filter's LO1 and LO4 nodes, bb_in and bb_qn the vin_n filter's, so both I pipelines and both Q pipelines run on one phase each. Drawn |
| pipe_first | `spice/pipe_first.spice` | First charge-sharing stage for the four paths, 118 fF C_m and 2 um switches. Drawn |
| pipe_stage | `spice/pipe_stage.spice` | One later charge-sharing stage for the four paths |
| pipeline | `spice/pipeline.spice` | pipe_first and four pipe_stage, I switches on LO3, LO1, ..., Q switches on LO2, LO4, ..., RF plates alternating between vout_n and vout_p |
| trim_bank | `spice/trim_bank.spice` | 12 fixed 1.81 pF units across the coil ends and binary bits of 1, 2, 4 and 8 units on each of vin_p and vin_n, which centre the match on the LO |
| gmc | `spice/gmc.spice` | Complex Gm-C stage centred at +10 MHz, AC-coupled with pseudo-resistor gate bias, with clamps that hold both plates of each coupling capacitor while fast is high |
| gmc_bias | `spice/gmc_bias.spice` | Reference, start-up, regulator for vreg and the replica that gives vmid |
| test_buf | `spice/test_buf.spice` | PMOS followers from the pipeline outputs to the test bus, on while test_en and en are high |
| rx_seq | `rtl/rx_seq.sv` | Wake sequencer on clk_seq: fast falls on the 10th edge, ready rises on the 36th |
| atrium_rx | `spice/atrium_rx.spice` | The macro |

rx_seq is synthesised by `scripts/synth.tcl` to sky130_fd_sc_hd cells. The whole-circuit testbenches run its gate netlist in Icarus through ngspice's d_cosim, on the kit's functional cell models, behind kit cells that receive clk_seq and en and drive fast and ready (`spice/rx_seq.spice`). The same netlist written as kit transistors by `scripts/netlist_spice.py` runs beside the co-simulation in the seqcycle testbench, and the rows sequencer_timing and sequencer_reset hold the two together. The co-simulation leaves out the dynamic power of the eight flops, about 0.07 mW at tt in the cell netlist (main at tt, commit cff209a), which main's power_mw does not include.

## Layout

`layout/core.tcl` draws npath, trim_bank and pipe_first with the kit's Magic device generators, and `make layout` writes their GDS into `build/layout`. npath places its ten columns (a dummy, A1, A4, A2, A3, B3, B2, B4, B1 and a dummy) so that the I and Q centroids coincide and the vin_p half mirrors the vin_n half, each C0 being two 1.25 pF units in its column. Its buses run below the switches in the order vout_n, vout_p, vss, lo1, vss, lo2, vss, lo3, vss, lo4, vss, so that a vss shield separates the RF buses from the LO buses and every two LO buses. pipe_first places a dummy, I+, Q+, Q-, I- and a dummy in one row of 7.5 um capacitor units and 2 um switches. trim_bank places the vin_n half as the mirror image of the vin_p half about the centre line, each half being eleven columns of 1.81 pF units on one bottom plate (bit 3, bit 2, bit 1, bit 0 and the fixed units, outermost first), with each bit's 30 um switch fingers under its own columns. All three pass DRC (KLayout and Magic), match their schematics in LVS, and are extracted with capacitance only in `signoff/core.toml`, and every receiver row of `signoff/atrium.toml` runs the three extracted layouts.

| Drawn leaf | Area (signoff, layout) |
|---|---|
| trim_bank | 79,118 um2 (716 x 110.5 um) |
| npath | 21,972 um2 (282 x 78 um) |
| pipe_first | 1,094 um2 |
| Core | 102,184 um2 |

The extraction adds about 4.5% between the plates of every MIM unit (114 fF on each 2.5 pF C0, 81 fF on each 1.81 pF trim unit), which looks like Magic counting the metal4 over the capacitor's own top plate. It has not been checked against another extractor. Every receiver row runs with it, and it moves the code that centres the match down by one or two codes from the schematic's (`doc/failures.md`).

![Drawn core: trim_bank, npath and pipe_first, left to right](doc/core_layout.png)

## Budgets

Gains are referred to the RF pin voltage at 10 MHz IF. Eq. 10 of the reference gives +17.6 dB for five stages at DC, but charge sharing between equal stages is slow against a 10 MHz IF with a 400 MHz LO: the slowest mode of five equal stages keeps 0.904 of its value each LO cycle, a 6.4 MHz pole whatever C_m is, and with 30 fF of load on a 20 fF last stage five stages give only about 8.5 dB. The pipeline capacitors therefore taper from 118 fF to 8 fF, so each later stage follows its predecessor within a few LO cycles, and the Gm-C stage carries the rest of the gain.

| Gain at 10 MHz IF, tt | Budget | Run (main at tt, `make test` on commit 168515c, drawn core extracted) |
|---|---|---|
| Pin to the pipeline outputs | 20 dB or more | 24.6 dB |
| Gm-C stage at +10 MHz | about 18 dB | 19.1 dB (difference of the two figures) |
| Pin to the I/Q outputs | 34 dB or more at every corner | 43.7 dB |

| Power at tt | Budget | Run |
|---|---|---|
| Whole receiver, LO running | 6 mW | 2.25 mW (main at tt, `make test` on commit 168515c, drawn core extracted), without the sequencer's flops |
| Power-down current at ff_hot, clock running, test buffers off | 5 uA | 1.02 uA (pd at ff_hot, the same run) |

C0 is 2.5 pF, above the 1 pF of the first plan, because a larger C0 with the tapered pipeline keeps S11 below -10 dB at the code that centres the match. Eq. 12 then puts the baseband pole near 20 MHz rather than 35 MHz. The S11 that the 35 MHz bound stands for is measured directly by the trim testbench, and `doc/trim_sweep.md` records it against code at every corner (on the circuits of commit 23c88f9, before the first stage grew).

## Testbenches

Each whole-circuit testbench drives the balun from a 50 ohm source with levels in available power, runs an 800 MHz clock with 100 ps edges behind 50 ohm, raises en at 10 ns and runs 400 ns from enable. Each output carries 1 pF, and each test bus line 1 pF. Figures are taken over 200 to 400 ns after enable by `atrium/figures.py` from the waveforms that the deck writes. The command testbenches are in `atrium/benches.py`.

| Testbench | Deck or command | Figures |
|---|---|---|
| main | `benches/main.spice` | gain_db (the smaller of I and Q), gain_i_db, gain_q_db, gain_bb_db at the pipeline outputs, sideband_db, settle_ns, ready_ns, ready_margin_ns, power_mw, offset_mv |
| pd | `benches/pd.spice` | idd_ua, the mean vdd current with en low and the clock running |
| blocker | command, two runs of `benches/blocker.spice` | gain_change_db, the larger drop of I and Q under a -25 dBm tone at 370 MHz |
| trim | command: block runs, the trim search on the model, two runs of `benches/trim.spice` at the chosen code | code, s11_db, balance_db, balance_signed_db, irr_db and balance_tb_db on transistors; balance_untrimmed_db and s11_untrimmed_db, the model's at code 8 |
| model | command: block runs, the model, one run of `benches/main.spice` at code 8 | model_gain_db, gain_db, error_db and the block figures |
| noise | command: block runs, the model, `benches/blocks/noise_*.spice` | nf_db and every term, an estimate |
| stab | `benches/stab.spice` | phase_margin_deg, the smallest of the regulator and both common-mode loops |
| startup | `benches/startup.spice` | bias_ns, the later of two starts of vreg and vmid to within 1% |
| seqcycle | `benches/blocks/seqcycle.spice` | skew_ns and reset_error_v, the co-simulated sequencer against its cell netlist over two starts of en |
| seq_sim | `scripts/seq_sim.sh` | failures and reset_unknowns |
| seq_flow | `scripts/seq_flow.sh` | setup_slack_ns, hold_slack_ns and violations |
| curves | `python -m atrium.curves` (by `make curves` only) | the datasheet's curves |
| core | command in `signoff/core.toml`: block runs, the trim search, `benches/core.spice` at the chosen code | balance_db at the first-stage outputs of the drawn core, driven through the balun, clocked by lo_gen and loaded by the rest of the pipeline and the gmc |

Gain is the DFT amplitude of a differential output at 10 MHz over that of the RF pin voltage at the tone. sideband_db compares the complex I + jQ at +10 MHz with that at -10 MHz and is positive when the wanted tone rotates the right way. balance_db is the magnitude of the difference between the +10 MHz gain for a 410 MHz tone and the -10 MHz gain for a 390 MHz tone, at the pipeline outputs with the gmc attached, and balance_signed_db keeps its sign. irr_db is the output at +10 MHz for the wanted tone over that for the image tone. settle_ns is the last time after enable at which the 10 MHz envelope, averaged over a centred 100 ns window, lies outside 1 dB of its mean over 300 to 350 ns. ready_margin_ns is ready_ns less settle_ns.

The planted faults are a gmc_bias start-up kick wired to nothing (caught by startup), the last pipeline stage's capacitor typed a hundred times too large, which the model's block runs read (caught by pipeline_gain), a first-stage switch on the wrong LO bus in the layout (caught by LVS), and ready decoded one count late in rx_seq (caught by seq_sim).

Block testbenches run outside CI, through `benches/corners.toml`, which holds the locked corners and the five crossed corners: `benches/blocks/locycle.spice` (lo_gen enable cycling), `benches/blocks/frontend.spice` (the 16-code front-end sweep), `benches/blocks/gmc_input.spice` (gate bias leakage, load and noise), `benches/blocks/testbuf.spice` (test buffer gain, load and off current), and the three noise decks `benches/blocks/noise_poly.spice`, `noise_frontend.spice` and `noise_gmc.spice`.

## Documents

- `doc/datasheet.md` is the datasheet, with its curves drawn by `scripts/datasheet_plots.py` (`make curves`).
- `doc/design_review.rst` keeps the review of the plan, with the test or run that covers each finding.
- `doc/failures.md` records each design failure with its cause and fix.
- `doc/noise.md` describes the noise estimate, and `doc/noise_sizing.md`, written by `scripts/noise_sizing.py`, sizes the pipeline against it on the model.
- `doc/trim_sweep.md`, `doc/trim_sweep_ff_cold_highv.md`, `doc/trim_sweep_crossed_extracted.md` and `doc/crossed_corners.md` are generated by `make trimsweep`, `make trimsweep-slow` and `make crossed`, and name the commit that made them. They were run on the circuits before the first stage grew to 118 fF.
- `signoff/pending` lists every row that is not met and every part that is not built, with the reason.
