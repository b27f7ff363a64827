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

Every receiver figure below is from the schematic with the drawn core extracted: transistors with junction areas, estimated wire loads on every block that is not drawn, and the capacitance-only extractions of npath, trim_bank and pipe_first (which carry no estimated wire loads). The core row runs the three extracted layouts alone. Nothing comes from a model. Each figure was made by `make test` (`signoff run signoff/atrium.toml` and `signoff run signoff/core.toml`) in `bash .ci/run` on a fresh clone of commit 3be0501, and again on commit 83b2195 with the same figures, with the trim code at 8 at every corner. Rows that are not met, and parts not built, are in `signoff/pending`.

| Figure | Specification | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain, RF pin to I/Q outputs at +10 MHz (main.gain_db) | at least 30 dB | 43.3 | 46.0 | 44.5 | 40.5 |
| Gain to the pipeline outputs (main.gain_bb_db) | at least 20 dB (own row) | 23.9 | 24.3 | 23.9 | 23.1 |
| Sideband, I + jQ at +10 over -10 MHz (main.sideband_db) | printed | 39.2 | 70.9 | 53.2 | 52.5 |
| Settling after enable (main.settle_ns) | at most 200 ns | 150.0 | 168.0 | 165.0 | 142.0 |
| ready after settling (main.ready_margin_ns) | at least 0 ns (own row) | 29.5 | 12.1 | 15.0 | 37.1 |
| Power, LO running (main.power_mw) | at most 6 mW at tt | 2.23 | 1.67 | 1.77 | 3.00 |
| Gm-C input offset 20 ns after fast falls (main.offset_mv) | printed | 11.7 | 6.3 | 4.7 | 10.0 |
| Power-down current, clock running (pd.idd_ua) | at most 5 uA at ff_hot |  |  |  | 1.02 |
| Gain change under the blocker (blocker.gain_change_db) | at least -1 dB | -0.01 | -0.52 | -0.18 | -0.12 |
| S11 at 410 MHz, code 8 (trim.s11_db) | at most -10 dB | -14.2 | -7.4 (open) | -7.5 (open) | -24.6 |
| Image balance, code 8 (trim.balance_db) | at most 1 dB | 0.22 | 0.27 | 0.36 | 0.03 |
| Image balance through the test buffers (trim.balance_tb_db) | printed | 0.21 | 0.27 | 0.36 | 0.03 |
| Image rejection, code 8 (trim.irr_db) | printed | 37.1 | 44.5 | 41.3 | 26.4 |
| Phase margin, regulator and common-mode loops (stab.phase_margin_deg) | at least 45 deg | 58.5 | 65.1 | 62.7 | 65.3 |
| Bias start-up, worse of two starts (startup.bias_ns) | at most 100 ns | 46.0 | 51.0 | 52.6 | 47.7 |
| Co-simulated sequencer against its cell netlist (seqcycle.skew_ns) | at most 5 ns (own row) | 0.08 | 0.21 |  |  |
| Image balance, 5 mismatch samples at tt (trim.balance_db) | at most 1 dB | 0.20 to 0.23 | | | |
| Image rejection, 5 mismatch samples at tt (trim.irr_db) | at least 15 dB (stretch) | 31.0 to 40.7 | | | |
| First-stage image balance of the extracted core, code 8 (core.balance_db) | at most 1 dB | 0.78 | 1.14 (open) | 1.16 (open) | 1.21 (open) |

S11, image balance and the core row run at code 8 until the trim search exists. The extraction adds about 4.5% to every MIM unit, so the code that centres the match on the extracted core is 6 at tt, 2 at the ss corners and 10 at ff_hot (the front-end testbench, one run at each corner), one or two codes below the schematic sweep's 7, 3, 4 and 12 in `doc/trim_sweep.md`; at the crossed corners it is 9 at ff_cold_highv, 10 at ss_cold_rclow and 2 at ff_hot_lowv_rchigh (`doc/trim_sweep_ff_cold_highv.md` and `doc/trim_sweep_crossed_extracted.md`, extracted front end), all within 2 to 13. At code 8, S11 therefore misses at both ss corners and the core row at ss_cold, ss_hot and ff_hot; both rows are listed in `signoff/pending` until the trim search picks the code for each part. The balance figures move by up to about 0.12 dB with the simulator's step cap (0.22 dB at tt here against 0.34 dB with a 200 ps cap), and the core row by more (0.78 dB against 1.33 dB; a core run at tt with reltol=1e-4, trtol=1 and a 50 ps cap read 0.88 dB, and S11 -15.5 dB against -14.2 dB), so the worst of them carry that much numerical uncertainty.

## Usage

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys (with read_slang), Icarus Verilog, Magic, KLayout and `signoff`, the project's sign-off command. `signoff` is a tool this project needs and does not ship: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Sets up the Python environment in `build/venv`, synthesises rx_seq, draws the core into `build/layout`, runs the main testbench at tt and prints its figures |
| `make test` | Runs the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make bench BENCH=trim CORNER=ss_cold` | Runs one testbench at one corner while you design |
| `make cputime` | Times one main run at tt and one at ss_cold |
| `make trimsweep` | Runs the 16 trim codes on the front-end testbench at every locked and crossed corner and in five mismatch samples, and writes `doc/trim_sweep.md` (outside CI) |
| `make crossed` | Runs each block's shortest testbench at the five crossed corners and writes `doc/crossed_corners.md`, then the trim sweep at the same corners (outside CI) |
| `make trimsweep-slow` | Runs the trim sweep on the extracted front end with each code as its own run side by side: at ff_cold_highv, whose operating point needs gmin stepping, into `doc/trim_sweep_ff_cold_highv.md`, and at the crossed corners ss_cold_rclow and ff_hot_lowv_rchigh into `doc/trim_sweep_crossed_extracted.md` (outside CI) |
| `make picture` | Redraws `doc/core_layout.png` from the drawn core |
| `make curves` | Runs the curves testbench at tt and draws the datasheet plots into `doc/` from its `curves.json`: gain and S11 against frequency from the model at code 8 and at the trimmed code, with five whole-receiver runs at code 8 as points, gain against pipeline depth, and the settling envelope. The five runs go side by side, `CURVES_JOBS` (1 to 5, default 5) at a time (outside CI) |

One main run took 161.9 s of user CPU at tt and 204.1 s at ss_cold with the three extracted layouts (the two `signoff sim` commands that `make cputime` runs, run by hand one at a time on an otherwise idle machine, on the circuits of commit 3be0501), against the 3 minutes that the CI budget allows for each whole-circuit run at tt. The co-simulated sequencer, 30 um trim switch fingers (60 extracted transistors instead of 180), a 1e-13 C charge tolerance and a 150 ps step cap brought it there from 320 s; `signoff/atrium.toml` gives the accuracy of those tolerances against tight runs at tt and ss_cold. trim and blocker run two analyses each, which d_cosim cannot do in one ngspice run, so they run the sequencer as transistors (`build/rtl/atrium_rx_cells.spice`, written by make). The whole `bash .ci/run` took 1791 s (29.9 minutes) of wall time on 8 cores on a fresh clone of commit 3be0501 and 1507 s (25.1 minutes) on commit 83b2195, whose testbenches in CI are the same, against the 30-minute CI budget.

## Macro

| Port | Direction | Description |
|---|---|---|
| vin_p, vin_n | analog | Secondary coil ends: C0 plates and the trim bank |
| vout_p, vout_n | analog | Tertiary coil ends: N-path switches and pipeline plates |
| clk | input | 800 MHz clock, CMOS levels |
| en | input | Enable, asynchronous; low is power-down |
| trim3..trim0 | input | Trim bank code, static while en is high; the match is centred near code 7 at tt on the schematic and near code 6 on the extracted core |
| test_en | input | Turns the test buffers on while en is high |
| out_ip, out_in, out_qp, out_qn | output | Differential I and Q, each loaded by 1 pF |
| tb_ip, tb_in, tb_qp, tb_qn | output | Pipeline outputs buffered to the analog test bus (about 1 pF), held at vss unless test_en and en are high |
| ready | output | Asserted 36 clk_seq cycles (about 180 ns) after en rises, once the output has settled |
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) and ground |

The tester reads the pipeline outputs (pb_ip, pb_in, pb_qp, pb_qn) for trim through the test buffers. Each buffer is a PMOS source follower whose input adds about 1.4 fF to its pipeline output, within the 30 fF that each output may carry, and whose gain into 1 pF at 10 MHz is about -2 dB, equal for I and Q and for both sidebands. The trim testbench reads the image balance both at the pipeline outputs and through the buffers.

### Production trim

`atrium/trim.py` holds the trim procedure that the tester runs on each part. At every code the tester applies a tone at 410 MHz and then one at 390 MHz, each at a known available power, and reads I = tb_ip - tb_in and Q = tb_qp - tb_qn at a uniform sample rate. A+ is the complex amplitude of I + jQ at +10 MHz with the upper tone and A- its amplitude at -10 MHz with the lower tone, and the image balance is 20 log10(|A+| / |A-|). The balance moves only about 0.01 dB per code while the match moves strongly, so the procedure picks the code with the largest |A+| + |A-| among the codes whose balance lies within 1 dB. An exact tie goes to the lower code, whatever order the codes were read in.

You call `trim_part(apply_tone, pin_amplitude, expected_gain)`, where `apply_tone(code, offset_hz)` sets the code, applies the tone at 400 MHz + offset_hz and returns a `Reading`. The result holds the chosen code and, for every code, A+, A-, the signed balance and the summed magnitude. Every reading is checked before it is scored, and one invalid reading fails the whole part with `TrimFailure`, which names the code and the reason. A part also fails when no code meets the balance limit.

| Check on each reading | Default | Catches |
|---|---|---|
| I and Q of equal length, at least two whole 100 ns periods, at least 8 samples a period | within 0.001 of a sample | truncated or mismatched captures |
| Every sample finite | | NaN or infinite samples |
| Wanted tone over its image (the other sideband of the same reading) | at least 10 dB | swapped I and Q |
| Wanted amplitude over the tone's amplitude at the pin, against the expected gain | within 6 dB | dropped or all-zero captures, a wrong gain range |
| Rms residual after DC and both sidebands, against the wanted amplitude | at most 10% | clipped readings, whose balance can read near 0 dB |

The gain window is relative to one expected gain for every code. Codes far from the match centre read lower than the centre code, so at a corner where the centre sits near one end of the bank you may need a wider window or an expected gain between the two.

The balun is not part of the macro. `spice/balun.spice` models it for the testbenches as three coils with every coupling 0.89, Q = 10 at 400 MHz and the centre taps of L2 and L3 grounded, so the RF nodes sit at 0 V and every switch gets the full supply as gate drive.

## Blocks

| Block | File | Function |
|---|---|---|
| lo_gen | `spice/lo_gen.spice` | Clock gate, two-latch divide-by-two, AND gating to four non-overlapping 25% phases, tapered buffers, and a second divide-by-two for clk_seq. After a restart the start-up latches release the LO lines on whole phase pulses |
| npath | `spice/npath.spice` | Two four-phase switch-capacitor filters. bb_ip and bb_qp are the vin_p filter's LO1 and LO4 nodes, bb_in and bb_qn the vin_n filter's, so both I pipelines and both Q pipelines run on one phase each. Drawn |
| pipe_first | `spice/pipe_first.spice` | First charge-sharing stage for the four paths, 59 fF C_m. Drawn |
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

`layout/core.tcl` draws npath, trim_bank and pipe_first with the kit's Magic device generators, and `make layout` writes their GDS into `build/layout`. npath places its ten columns (a dummy, A1, A4, A2, A3, B3, B2, B4, B1 and a dummy) so that the I and Q centroids coincide and the vin_p half mirrors the vin_n half, each C0 being two 1.25 pF units in its column. Its buses run below the switches in the order vout_n, vout_p, vss, lo1, vss, lo2, vss, lo3, vss, lo4, vss, so that a vss shield separates the RF buses from the LO buses and every two LO buses. pipe_first places a dummy, I+, Q+, Q-, I- and a dummy in one row. trim_bank places the vin_n half as the mirror image of the vin_p half about the centre line, each half being eleven columns of 1.81 pF units on one bottom plate (bit 3, bit 2, bit 1, bit 0 and the fixed units, outermost first), with each bit's 30 um switch fingers under its own columns. All three pass DRC (KLayout and Magic), match their schematics in LVS, and are extracted with capacitance only in `signoff/core.toml`, and every receiver row of `signoff/atrium.toml` runs the three extracted layouts.

| Drawn leaf | Area (signoff, layout) |
|---|---|
| trim_bank | 79,118 um2 (716 x 110.5 um) |
| npath | 21,972 um2 (282 x 78 um) |
| pipe_first | 742 um2 (49 x 15 um) |
| Core | 101,832 um2 |

The extraction adds about 4.5% between the plates of every MIM unit (114 fF on each 2.5 pF C0, 81 fF on each 1.81 pF trim unit), which looks like Magic counting the metal4 over the capacitor's own top plate. It has not been checked against another extractor. Every receiver row runs with it, and it moves the code that centres the match down by one or two codes from the schematic's (`doc/failures.md`).

![Drawn core: trim_bank, npath and pipe_first, left to right](doc/core_layout.png)

## Budgets

Gains are referred to the RF pin voltage at 10 MHz IF. Eq. 10 of the reference gives +17.6 dB for five stages at DC, but charge sharing between equal stages is slow against a 10 MHz IF with a 400 MHz LO: the slowest mode of five equal stages keeps 0.904 of its value each LO cycle, a 6.4 MHz pole whatever C_m is, and with 30 fF of load on a 20 fF last stage five stages give only about 8.5 dB. The pipeline capacitors therefore taper from 59 fF to 8 fF, so each later stage follows its predecessor within a few LO cycles, and the Gm-C stage carries the rest of the gain.

| Gain at 10 MHz IF, tt | Budget | Run (main at tt, commit 3be0501, drawn core extracted) |
|---|---|---|
| Pin to the pipeline outputs | 20 dB or more | 23.9 dB |
| Gm-C stage at +10 MHz | about 18 dB | 19.3 dB (difference of the two figures) |
| Pin to the I/Q outputs | 34 dB or more at every corner | 43.3 dB |

| Power at tt | Budget | Run |
|---|---|---|
| Whole receiver, LO running | 6 mW | 2.23 mW (main at tt, commit 3be0501, drawn core extracted), without the sequencer's flops |
| Power-down current at ff_hot, clock running, test buffers off | 5 uA | 1.02 uA (pd at ff_hot, commit 3be0501, drawn core extracted) |

C0 is 2.5 pF, above the 1 pF of the first plan, because a larger C0 with the tapered pipeline keeps S11 below -10 dB at the code that centres the match. Eq. 12 then puts the baseband pole near 20 MHz rather than 35 MHz. The S11 that the 35 MHz bound stands for is measured directly by the trim testbench, and `doc/trim_sweep.md` records it against code at every corner.

## Testbenches

Each whole-circuit testbench drives the balun from a 50 ohm source with levels in available power, runs an 800 MHz clock with 100 ps edges behind 50 ohm, raises en at 10 ns and runs 400 ns from enable. Each output carries 1 pF, and each test bus line 1 pF. Figures are taken over 200 to 400 ns after enable by `atrium/figures.py` from the waveforms that the deck writes.

| Testbench | Deck | Figures |
|---|---|---|
| main | `benches/main.spice` | gain_db (the smaller of I and Q), gain_i_db, gain_q_db, gain_bb_db at the pipeline outputs, sideband_db, settle_ns, ready_ns, ready_margin_ns, power_mw, offset_mv |
| pd | `benches/pd.spice` | idd_ua, the mean vdd current with en low and the clock running |
| blocker | `benches/blocker.spice` | gain_change_db, the larger drop of I and Q under a -25 dBm tone at 370 MHz |
| trim | `benches/trim.spice` | code, s11_db, balance_db, balance_signed_db, irr_db, with the test buffers on, and balance_tb_db read through them with balance_tb_diff_db |
| stab | `benches/stab.spice` | phase_margin_deg, the smallest of the regulator and both common-mode loops |
| startup | `benches/startup.spice` | bias_ns, the later of two starts of vreg and vmid to within 1% |
| seqcycle | `benches/blocks/seqcycle.spice` | skew_ns and reset_error_v, the co-simulated sequencer against its cell netlist over two starts of en |
| core | `benches/core.spice` (in `signoff/core.toml`) | balance_db at the first-stage outputs of the drawn core, driven through the balun, clocked by lo_gen and loaded by the rest of the pipeline and the gmc |

Gain is the DFT amplitude of a differential output at 10 MHz over that of the RF pin voltage at the tone. sideband_db compares the complex I + jQ at +10 MHz with that at -10 MHz and is positive when the wanted tone rotates the right way. balance_db is the magnitude of the difference between the +10 MHz gain for a 410 MHz tone and the -10 MHz gain for a 390 MHz tone, at the pipeline outputs with the gmc attached, and balance_signed_db keeps its sign. irr_db is the output at +10 MHz for the wanted tone over that for the image tone. settle_ns is the last time after enable at which the 10 MHz envelope, averaged over a centred 100 ns window, lies outside 1 dB of its mean over 300 to 350 ns. ready_margin_ns is ready_ns less settle_ns.

Block testbenches run outside CI, through `benches/corners.toml`, which holds the locked corners and the five crossed corners: `benches/blocks/locycle.spice` (lo_gen enable cycling), `benches/blocks/frontend.spice` (the 16-code front-end sweep), `benches/blocks/gmc_input.spice` (gate bias leakage, load and noise), `benches/blocks/testbuf.spice` (test buffer gain, load and off current), and the three noise decks `benches/blocks/noise_poly.spice`, `noise_frontend.spice` and `noise_gmc.spice`, which `atrium/noise.py` runs for the noise estimate.

The model testbench, which is not built yet, will print error_db as the magnitude of the difference between model and transistor gain, so that a model reading low cannot pass a one-sided limit.

## Documents

- `doc/design_review.rst` keeps the review of the plan, with the test or run that covers each finding.
- `doc/failures.md` records each design failure with its cause and fix.
- `doc/noise.md` describes the noise estimate from .noise of the linear equivalent, its assumptions and its terms at tt (an NF of 28.6 dB against the 8 dB stretch row, set by the pipeline's kT/C).
- `doc/trim_sweep.md`, `doc/trim_sweep_ff_cold_highv.md`, `doc/trim_sweep_crossed_extracted.md` and `doc/crossed_corners.md` are generated by `make trimsweep`, `make trimsweep-slow` and `make crossed`, and name the commit that made them.
- `signoff/pending` lists every row that is not met and every part that is not built, with the reason.
