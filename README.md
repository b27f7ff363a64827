# atrium-pipe

atrium-pipe is the receive front end of a MedRadio telemetry chip in SKY130 at 1.8 V. It takes a 400 MHz band signal from an external balun and gives you differential I and Q outputs at a 10 MHz low IF, with more than 40 dB of gain from the RF pin and no transconductor ahead of the baseband. A passive N-path balun-LNA filters and down-converts, a pipeline of charge-sharing stages stacks the baseband voltage, and one inverter-based complex Gm-C stage adds gain and rejects the image. The technique follows H. Shao, P.-I. Mak, G. Qi and R. P. Martins, "A 266-uW Bluetooth Low-Energy Receiver Featuring an N-Path Passive Balun-LNA and a Pipeline Down-Mixing BB-Extraction Scheme", IEEE Journal of Solid-State Circuits, 2022, Sections II to V.

```
 rf ──50Ω──┤balun├── vin± ──┬── trim_bank (4 bit)
            L1:L2:L3  vout± └── npath ── bb± ── pipeline (5 stages) ── pb± ── gmc ── out_ip/in, out_qp/qn
                                  ▲                          ▲                        ▲
 clk 800 MHz ── lo_gen ── lo1..lo4 ┴──────────────────────────┘          gmc_bias ──┘ vreg, vmid
                   └── clk_seq 200 MHz ── rx_seq ── fast, ready              fast ──▶ gmc
```

## Results

The figures below come from `bash .ci/run` on a fresh clone of commit 41e212b with an empty HOME, which ran `signoff run` on both configurations (`build/signoff/atrium` and `build/signoff/core`). **Transistors** means the schematic with junction areas and estimated wire loads, with npath, trim_bank and pipe_first as their capacitance-only extractions. **Model** means `atrium/model.py` with parameters from block runs at the same corner. **Estimate** means a noise figure, which ngspice cannot simulate directly. The code column gives the trim code of each figure: main, blocker, pd, the model testbenches and the step testbench run at code 8, and trim, core and noise at the code that the trim procedure picks at that corner. Every figure is at gain step 0 unless its row names the steps, and `doc/gain_steps.md` gives the steps at every corner.

| Figure | Source | Code | Specification | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| Gain, RF pin to I/Q outputs at +10 MHz (main.gain_db) | transistors | 8 | at least 30 dB | 43.1 | 45.1 | 43.3 | 40.0 |
| Gain to the pipeline outputs (main.gain_bb_db) | transistors | 8 | at least 20 dB (own row) | 23.4 | 23.5 | 22.7 | 22.7 |
| Sideband, I + jQ at +10 over -10 MHz (main.sideband_db) | transistors | 8 | printed | 44.9 | 53.5 | 52.6 | 52.4 |
| Settling after enable (main.settle_ns) | transistors | 8 | at most 200 ns | 164.0 | 177.0 | 174.0 | 151.5 |
| ready after settling (main.ready_margin_ns) | transistors | 8 | at least 0 ns (own row) | 25.5 | 13.2 | 16.1 | 37.7 |
| Gm-C gate offset from vmid, last 20 ns (main.gate_offset_mv) | transistors | 8 | at most 3 mV (own row) | 2.17 | 0.41 | 1.27 | 1.27 |
| Gm-C input offset 20 ns after release (main.offset_mv) | transistors | 8 | printed | 4.4 | 4.8 | 5.0 | 3.9 |
| Power, LO running (main.power_mw) | transistors | 8 | at most 6 mW at tt | 2.40 | 1.81 | 1.91 | 3.20 |
| Power-down current, clock running (pd.idd_ua) | transistors | 8 | at most 5 uA at ff_hot |  |  |  | 1.02 |
| Gain change under the blocker at 370 MHz (blocker.gain_change_db) | transistors | 8 | at least -1 dB | 0.03 | -0.11 | 0.08 | -0.08 |
| Trim code picked (trim.code) | model | picked | 0 to 15 | 8 | 4 | 3 | 11 |
| S11 at 410 MHz (trim.s11_db) | transistors | picked | at most -10 dB | -13.5 | -12.8 | -15.2 | -17.2 |
| S11 at 410 MHz, untrimmed (trim.s11_untrimmed_db) | model | 8 | printed | -14.4 | -7.5 | -7.7 | -20.4 |
| Image balance over the pin voltage (trim.balance_pin_signed_db) | transistors | picked | printed | -0.18 | -0.17 | -0.25 | -0.20 |
| Image balance as the tester reads it (trim.balance_tester_signed_db) | transistors | picked | printed | 0.49 | 0.36 | 0.55 | 0.56 |
| Image balance, the larger magnitude (trim.balance_db) | transistors | picked | at most 1 dB | 0.49 | 0.36 | 0.55 | 0.56 |
| Image balance, untrimmed, the larger (trim.balance_untrimmed_db) | model | 8 | printed | 0.42 | 1.04 | 1.22 | 1.34 |
| Image balance through the test buffers (trim.balance_tb_db) | transistors | picked | printed | 0.49 | 0.36 | 0.55 | 0.55 |
| Image rejection (trim.irr_db) | transistors | picked | printed | 46.4 | 47.6 | 35.3 | 32.7 |
| Gain at the picked code (trim.gain_db) | transistors | picked | printed | 43.2 | 45.0 | 43.2 | 40.1 |
| Model against transistor gain at 10 MHz IF (model.error_db) | model and transistors | 8 | at most 1 dB | 0.12 | 0.17 | 0.12 | 0.21 |
| Model gain to the pipeline outputs (pipeline.model_gain_bb_db) | model | 8 | at least 20 dB (own row) | 23.2 | 23.4 | 22.7 | 22.7 |
| Model step 1 size (pipeline.model_step1_db) | model | 8 | 3 to 8 dB (own row) | 3.43 | 3.73 | 3.57 | 3.11 |
| Model step 2 size (pipeline.model_step2_db) | model | 8 | 3 to 8 dB (own row) | 3.78 | 3.67 | 3.39 | 3.82 |
| Model step 3 size (pipeline.model_step3_db) | model | 8 | 3 to 8 dB (own row) | 5.00 | 4.98 | 4.91 | 4.96 |
| Model span, step 0 over step 3 (pipeline.model_span_db) | model | 8 | at least 12 dB (own row) | 12.21 | 12.38 | 11.87 (missed) | 11.89 (missed) |
| Load on pb besides its own C_m and switch (pipeline.pb_load_ff) | model | none | 30 fF budget | 36.2 (missed) | 36.6 (missed) | 38.1 (missed) | 34.7 (missed) |
| Step 1 size (step.step1_db) | transistors | 8 | 3 to 8 dB at tt (own row) | 3.55 |  |  |  |
| Step 2 size (step.step2_db) | transistors | 8 | 3 to 8 dB at tt (own row) | 3.84 |  |  |  |
| Step 3 size (step.step3_db) | transistors | 8 | 3 to 8 dB at tt (own row) | 4.97 |  |  |  |
| Span, step 0 over step 3 (step.span_db) | transistors | 8 | at least 12 dB at tt (own row) | 12.36 |  |  |  |
| Latest settling of the four steps (step.settle_ns) | transistors | 8 | at most 200 ns at tt (own row) | 177.0 |  |  |  |
| Smallest ready margin of the four steps (step.ready_margin_ns) | transistors | 8 | at least 0 ns at tt (own row) | 25.5 |  |  |  |
| Largest gate offset of the four steps (step.gate_offset_mv) | transistors | 8 | at most 3 mV at tt (own row) | 2.17 |  |  |  |
| Worst S11 of the four steps (step.s11_db) | transistors | 8 | at most -10 dB at tt (own row) | -13.5 |  |  |  |
| Step 3 gain change with a -30 dBm tone (step.compression_db) | transistors | 8 | within 1 dB at tt (own row) | -0.29 |  |  |  |
| Phase margin, regulator and common-mode loops (stab.phase_margin_deg) | transistors | none (Gm-C and bias alone) | at least 45 deg | 58.5 | 65.1 | 62.7 | 65.2 |
| Bias start-up, worse of two starts (startup.bias_ns) | transistors | none (Gm-C and bias alone) | at most 100 ns | 46.0 | 51.2 | 52.4 | 60.1 |
| Bias level over its floor at the end (startup.level_margin_mv) | transistors | none (Gm-C and bias alone) | at least 0 mV (own row) | 131 | 153 | 136 | 108 |
| Co-simulated sequencer against its cell netlist (seqcycle.skew_ns) | transistors | none (sequencer alone) | at most 5 ns (own row) | 0.15 | 0.36 |  |  |
| Noise figure, .noise equivalent (noise.nf_db) | estimate | picked | at most 8 dB (stretch, out of reach) | 16.9 (missed) | 16.2 (missed) | 16.8 (missed) | 18.0 (missed) |
| Noise figure, periodic analysis (noise.nf_periodic_db) | estimate | picked | printed | 17.8 | 16.6 | 16.8 | 18.6 |
| First-stage balance of the extracted core alone over the pin (core.balance_pin_signed_db) | transistors | picked | printed | 0.31 | 0.36 | 0.29 | 0.29 |
| First-stage balance of the extracted core alone as the tester reads it (core.balance_tester_signed_db) | transistors | picked | printed | 0.97 | 1.02 | 1.24 | 1.21 |
| First-stage balance of the extracted core alone, the larger (core.balance_db) | transistors | picked | at most 1 dB | 0.97 | 1.02 (missed) | 1.24 (missed) | 1.21 (missed) |

| Mismatch, five samples at tt | Source | Code | Specification | Range |
|---|---|---|---|---|
| Trim code (trim.code) | model | picked | 0 to 15 | 8 (5 samples) |
| Image balance over the pin voltage (trim.balance_pin_db) | transistors | picked | printed | 0.14 to 0.19 (5 samples) |
| Image balance as the tester reads it (trim.balance_tester_db) | transistors | picked | printed | 0.48 to 0.50 (5 samples) |
| Image balance, the larger (trim.balance_db) | transistors | picked | at most 1 dB | 0.48 to 0.50 (5 samples) |
| S11 at 410 MHz (trim.s11_db) | transistors | picked | printed | -13.5 (5 samples) |
| Image rejection (trim.irr_db) | transistors | picked | at least 15 dB (stretch) | 29.9 to 45.3 (5 samples) |

| Logic | Specification | Run |
|---|---|---|
| seq_sim.failures and seq_sim.reset_unknowns | 0 and 0 | 0 and 0 |
| seq_flow.setup_slack_ns, worst of four Liberty corners with a 5% derate | at least 0 | 1.3604 ns |
| seq_flow.hold_slack_ns | at least 0 | 0.2096 ns |
| seq_flow.violations | 0 | 0 |

Every binding row of `signoff/atrium.toml` is met at every corner and mismatch sample in this run (spec, 36 of 37 items), with the image balance read both ways. The model's span of the gain steps misses 12 dB by 0.11 to 0.13 dB at ss_hot and ff_hot, the first-stage balance of the drawn core alone (core_image_balance) misses its 1 dB at ss_cold, ss_hot and ff_hot, and the noise figure's 8 dB stretch figure is out of reach. These, the steps' misses at ss_hot and ff_hot outside CI, the pb load budget and CI's CPU and time stand in `signoff/pending` with their reasons.

## Using the macro

| Port | Direction | Description |
|---|---|---|
| vin_p, vin_n | analog | Secondary coil ends: C0 plates and the trim bank |
| vout_p, vout_n | analog | Tertiary coil ends: N-path switches and pipeline plates |
| clk | input | 800 MHz clock, CMOS levels |
| en | input | Enable, asynchronous; low is power-down |
| trim3..trim0 | input | Trim bank code, static while en is high |
| gain1, gain0 | input | Gain step, 0 (both low) for the maximum gain, 3 for the lowest. A change while en is high re-arms the wake sequence |
| test_en | input | Turns the test buffers on while en is high |
| out_ip, out_in, out_qp, out_qn | output | Differential I and Q, each loaded by 1 pF |
| tb_ip, tb_in, tb_qp, tb_qn | output | The selected tap (the pipeline outputs at step 0) buffered to the analog test bus (about 1 pF), held at vss unless test_en and en are high |
| ready | output | Asserted 38 clk_seq cycles (about 190 ns) after en rises, or after a gain change is seen, once the output has settled |
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) and ground |

Set the trim code that production trim stored for the part and the gain pins, start the clock and raise en. The LO lines start on whole phase pulses within a few nanoseconds, and the Gm-C bias reaches 1% of its final value within about 60 ns at the locked corners. While rx_seq holds fast high, the Gm-C gates are tied to vmid and the selected tap is clamped to vss. rx_seq releases both on its 12th clk_seq edge (about 60 ns), which at the locked corners comes after vmid has settled, and raises ready on its 38th. At fs with a 1.62 V supply the bias settles only after the release, and the receiver fails its 30 dB gain. The dummy switches of every pipeline stage keep the taps' running DC near the clamp level, so the gates stay within 3 mV of vmid and the amplitude at ready is the one the output keeps. When en falls every block turns off and the LO lines stay low while the clock runs.

The balun is not part of the macro. `spice/balun.spice` models it for the testbenches as three coils (L1 = L2 = 5 nH, L3 = 35 nH) with every coupling 0.89, Q = 10 at 400 MHz and the centre taps of L2 and L3 grounded, so the RF nodes sit at 0 V and every switch gets the full supply as gate drive.

Each test buffer is a PMOS source follower on the selected tap whose input adds about 1.4 fF there, and whose gain into 1 pF at 10 MHz is about -2 dB, equal for I and Q and for both sidebands.

### Gain steps

The gain pins select which pipeline node drives the Gm-C stage and the test buffers, as in Shao et al., Section III-C, so each lower step bypasses more of the pipeline. A tap multiplexer (`spice/tap_mux.spice`) of nfet switches beside the Gm-C stage connects one tap to the coupling capacitors, and rx_seq drives its one-hot selects sel0 to sel3 from flops.

| gain1, gain0 | Step | Tap | Gain (dB) | Step size (dB) | Settling (ns) | Gate offset (mV) | S11 (dB) | Noise figure, periodic estimate (dB) |
|---|---|---|---|---|---|---|---|---|
| 0, 0 | 0 (default) | pb, the pipeline output | 43.1 | | 164.0 | 2.17 | -13.5 | 17.8 |
| 0, 1 | 1 | s2 | 39.6 | 3.55 | 177.0 | 1.54 | -13.7 | 16.1 |
| 1, 0 | 2 | s1 | 35.7 | 3.84 | 171.5 | 1.02 | -13.7 | 16.5 |
| 1, 1 | 3 | bb, the N-path node | 30.8 | 4.97 | 170.5 | 0.54 | -13.8 | 20.0 |

The figures are transistor runs at tt and code 8 from the step testbench in `bash .ci/run` on commit 41e212b (the same figures as `signoff sim signoff/atrium.toml step --corner tt` on commit dc6042b), and the noise figure is the noise testbench's periodic estimate in the same run, at the same code. The span from step 0 to step 3 is 12.4 dB, and at step 3 a -30 dBm tone reads 0.29 dB below the -50 dBm gain. `doc/gain_steps.md` (`make gainsteps` and `make gainchange`) gives every step at the four locked corners, the model beside the transistors, the capacitance on each tap, and the settling after a gain change.

The pins are synchronised to clk_seq, so you can change them at any time. rx_seq sees a new code on its third clk_seq edge after the change and re-arms: the selects move, fast rises again and ready falls on that edge, the clamps release 12 edges later and ready rises 38 edges later, as after enable. A part enabled at a non-zero code starts at step 0 and re-arms on the third edge, so its release and ready come three edges (15 ns) later than at step 0. Every tap is clamped to vss at release, and the charge-cancelling dummies of each pipeline stage hold the taps' running DC within a few mV of vss, so the Gm-C gates do not keep the jump between two taps' levels. The exception is s2 at ff_hot, which runs about 9.6 mV high with the Gm-C stage on it and leaves the gates 5 mV off at step 1 (`signoff/pending`).

The switch on pb is 1.5 um wide and the others 0.42 um. A narrow switch on pb let the Gm-C load lag pb's LO-rate edges and moved pb's running DC by 10 mV at ff_hot (`doc/failures.md`). The multiplexer, its bus and the Gm-C and test-buffer input put 34.7 to 38.1 fF on pb besides its own stage at the four corners (model), over the 30 fF that the plan budgets for pb (`signoff/pending`), and add 30 to 33 fF to each earlier tap when it is selected.

## Production trim

The MIM capacitors move by -11% to +12% over the corners, so the input match must be re-centred on the LO for each part. `atrium/trim.py` holds the procedure that the tester runs. At every code the tester applies a tone at 410 MHz and then one at 390 MHz, each at -50 dBm available power, with test_en high, and reads I = tb_ip - tb_in and Q = tb_qp - tb_qn. A+ is the complex amplitude of I + jQ at +10 MHz with the upper tone and A- that at -10 MHz with the lower tone. The tester's balance is 20 log10(|A+| / |A-|), read at equal available power, so it contains the input match's tilt between 390 and 410 MHz, about 0.2 to 0.4 dB per code.

The procedure picks the code with the largest |A+| + |A-| among the codes whose tester balance lies within a guard band of 0.68 dB. That sum peaks where the match is centred on 410 MHz, about four codes from the code that zeroes the tester's balance, so the guard band keeps the pick inside the window where S11 is at most -10 dB and both balance readings lie within 1 dB. Where no code lies within the guard band but some lie within 1 dB, the code with the smallest balance is taken. A part with no code within 1 dB fails trim. An exact tie goes to the lower code, whatever order the codes were read in.

You call `trim_part(apply_tone, pin_amplitude)`, where `apply_tone(code, offset_hz)` sets the code, applies the tone at 400 MHz + offset_hz and returns a `Reading`, and pin_amplitude is the tone's amplitude at a matched pin. The result holds the chosen code, the rule that chose it, and for every code A+, A-, the signed balance and the summed magnitude. Every reading is checked, and one invalid reading fails the whole part with `TrimFailure`, which names the code and the reason.

| Check | Limit | Catches |
|---|---|---|
| A capture of N samples whose length N T_s holds whole IF periods, or N + 1 samples with a repeated end point; equal I and Q lengths; at least two periods and 8 samples a period | within 0.001 of a sample | truncated or mismatched captures |
| Every sample finite | | NaN or infinite samples |
| Wanted tone over its image in the same reading | at least 10 dB | swapped I and Q |
| Rms residual after DC and both sidebands, against the wanted amplitude | at most 10% | clipped readings, whose balance can read near 0 dB |
| Gain of each reading over pin_amplitude, against the part's own largest reading | within 12 dB, and at least 10 dB | dropped or all-zero captures, a dead path |

In CI the trim testbench runs the procedure at every corner and in every mismatch sample on readings that the model gives, whose parameters come from the block runs of that corner or sample, and then runs only the chosen code on transistors. `make trimwindow` runs it on the model at every locked and crossed corner and in five mismatch samples, with the source tilted by 0.2 dB both ways, and writes the window, the pick and its margins to `doc/trim_window.md`.

## Model

`atrium/model.py` holds the receiver's model in numpy and scipy. Its closed forms follow Shao et al., Sections II and III: the transformer's T section, the N-path network's parallel RLC equivalent, the down-conversion factor of a window with its duty and phase error, eq. 10 for the DC gain of M stages, eq. 11 for the charge-sharing capacitance, eq. 12 for the baseband pole, and one charge-sharing step. For the N-path's parallel capacitance it takes pi^2 C0 / (2 N sin^2(pi/N)), which matches the switched network's bandwidth, where the paper prints a form eight times larger. Because the closed forms miss the tapered pipeline at 10 MHz by more than 1 dB, the gain, S11 and balance come from the front end solved as a periodically switched linear circuit: the balun's coupled coils, the measured capacitance and conductance of the front end and pipeline, and every switch's conductance over one LO period in 100 steps, each step solved exactly with its matrix exponential. The Gm-C stage enters as its measured 2 x 2 transfer.

`atrium/blocks.py` runs the block runs through the corner's models and the testbench's netlist, so the drawn cells are their extractions and a mismatch sample draws its own mismatch.

| Block run | Gives |
|---|---|
| An N-path switch, the first stage's switch and each later stage's own switch, DC sweep of the gate | conductance against gate voltage |
| lo_gen loaded by npath, the pipeline and the macro's LO routing | the four LO lines over one period |
| The front end and pipeline with every switch open, AC at 10 MHz | the capacitance and conductance of 28 nodes |
| trim_bank at every code, AC at 410 MHz | the bank's two-port admittance |
| gmc and gmc_bias, a transient through the release of fast | the gates' offset from vmid, at which the AC runs hold them |
| gmc and gmc_bias, AC | the 2 x 2 transfer at 10 MHz |
| test_buf into 1 pF, AC at 10 MHz | the test buffers' gain |

The model testbench prints model_gain_db, model_gain_bb_db and model_s11_db at code 8, then runs main once on transistors at code 8 and prints error_db, the magnitude of model minus transistor gain.

## Noise

The noise testbench prints two estimates side by side, both single-sideband figures at I + jQ at +10 MHz at the code the procedure picks. nf_db, the figure of the stretch row, comes from .noise of a linear equivalent of the front end and the Gm-C stage, with each sampled node's kT/C added on its whole capacitance and holding time. nf_periodic_db comes from `atrium/periodic_noise.py`, a periodic noise analysis of the model's switched network with every switch's conductance over the LO period as a white noise current, the source, the coil resistances, the bank and the ports, the exact noise covariance of each step and folding from every LO harmonic. Both miss the 8 dB stretch figure, mainly through the switches of pipeline stages 3 to 5. The figure is out of reach for this technique at a 400 MHz LO and a 10 MHz IF: the terms that no pipeline sizing moves (the N-path switches, the coils at Q = 10, the source's other sidebands, the bank and the dummy stages) already give a 6.1 dB floor, and the Gm-C input term alone uses more than the rest of the 8 dB budget. The row is recorded as out of reach with its three attempts, and `doc/noise.md` gives the terms, the noise architecture study (`make noisestudy`, `doc/noise_study.md`) and why its proposal is not built. The lower gain steps bypass the noisiest pipeline nodes, so the testbench also prints the periodic estimate at each of them.

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys (with read_slang), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off command. `signoff` is a tool this project needs and does not ship. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Sets up the Python environment in `build/venv`, synthesises rx_seq, draws the core into `build/layout`, runs main at tt and prints its figures |
| `make test` | Runs the Python tests, then `signoff run` on every configuration in `signoff/` (what CI runs) |
| `make bench BENCH=trim CORNER=ss_cold` | Runs one testbench at one corner |
| `make seq-sim` | Runs the self-checking testbench of rx_seq on its RTL and gate netlist |
| `make seq-flow` | Places, routes and times rx_seq with the stock OpenROAD flow |
| `make cputime` | Times one main run at tt and one at ss_cold (235.5 s of user CPU at tt alone on the circuits of commit 41e212b, over the 3 minutes each run may take and listed in `signoff/pending`; `doc/runs.md`) |
| `make trimwindow` | Runs the trim procedure on the model at every locked and crossed corner and in five samples, and writes `doc/trim_window.md` (outside CI) |
| `make noisestudy` | Runs the noise architecture study on the model and writes `doc/noise_study.md` (outside CI) |
| `make blocker450` | Runs the blocker testbench with the -25 dBm tone at 450 MHz at every locked corner (outside CI) |
| `make curves` | Draws the datasheet's curves from the model and five whole-receiver runs at tt (outside CI) |
| `make gainsteps` | Runs the step testbench and the model's steps at the four locked corners and writes `doc/gain_steps.md` (outside CI; `GAIN_JOBS` sets how many corners run at once) |
| `make gainchange` | Runs the receiver with the gain pins changed from step 0 to step 3 and back while en is high, at tt and ss_cold, and adds the settling after each change to `doc/gain_steps.md` (outside CI) |
| `make crossed` | Runs each block's shortest testbench at the five crossed corners and writes `doc/crossed_corners.md` (outside CI) |
| `make picture` | Redraws `doc/core_layout.png` from the drawn core |

## Blocks

| Block | File | Function |
|---|---|---|
| lo_gen | `spice/lo_gen.spice` | Clock gate, two-latch divide-by-two, AND gating to four non-overlapping 25% phases, tapered buffers, and a second divide-by-two for clk_seq |
| npath | `spice/npath.spice` | Two four-phase switch-capacitor filters with C0 = 2.5 pF. Drawn |
| pipe_first | `spice/pipe_first.spice` | First charge-sharing stage for the four paths, 118 fF C_m and 2 um switches, with dummy switches on a local inverse of its LO lines that take back each switch's channel charge on s1. Drawn |
| pipe_stage | `spice/pipe_stage.spice` | One later charge-sharing stage, with dummy switches on a local inverse of its LO line that take back each switch's channel charge |
| pipeline | `spice/pipeline.spice` | pipe_first and four pipe_stage, C_m 118, 45, 25, 15 and 8.4 fF, I switches on LO3, LO1, ..., Q switches on LO2, LO4, ..., and the tap multiplexer |
| tap_mux | `spice/tap_mux.spice` | Gain-step multiplexer from pb, s2, s1 or the N-path node to the Gm-C stage and the test buffers |
| trim_bank | `spice/trim_bank.spice` | 12 fixed 1.81 pF units across the coil ends and binary bits of 1, 2, 4 and 8 units on each of vin_p and vin_n. Drawn |
| gmc | `spice/gmc.spice` | Complex Gm-C stage centred at +10 MHz, AC-coupled with pseudo-resistor gate bias, with the gate ties and the pipeline-output clamps |
| gmc_bias | `spice/gmc_bias.spice` | Reference, start-up, regulator for vreg and the replica that gives vmid |
| test_buf | `spice/test_buf.spice` | PMOS followers from the pipeline outputs to the test bus |
| rx_seq | `rtl/rx_seq.sv` | Wake sequencer on clk_seq: fast falls on the 12th edge, ready rises on the 38th. It synchronises the gain pins, drives the tap selects sel0 to sel3, and restarts the sequence on every change of code |
| atrium_rx | `spice/atrium_rx.spice` | The macro |

rx_seq is synthesised by `scripts/synth.tcl` to sky130_fd_sc_hd cells. The whole-circuit testbenches run its gate netlist in Icarus through ngspice's d_cosim, and the seqcycle testbench runs the same netlist as kit transistors beside it. The stock flow synthesises the RTL itself, so its routed netlist is timed but not simulated.

## Testbenches

Each whole-circuit testbench drives the balun from a 50 ohm source with levels in available power, runs an 800 MHz clock with 100 ps edges behind 50 ohm, raises en at 10 ns and runs 400 ns from enable. Each output and each test bus line carries 1 pF. Figures are taken over 200 to 400 ns after enable by `atrium/figures.py`, and the command testbenches are in `atrium/benches.py`.

| Testbench | Figures |
|---|---|
| main | gain_db (the smaller of I and Q), gain_i_db, gain_q_db, gain_bb_db at the pipeline outputs, sideband_db, settle_ns, ready_ns, ready_margin_ns, power_mw, offset_mv, gate_offset_mv |
| pd | idd_ua, the mean vdd current with en low and the clock running |
| blocker | gain_change_db, the larger drop of I and Q under a -25 dBm tone at 370 MHz |
| trim | code, s11_db, balance_pin_db, balance_tester_db, balance_db (the larger), balance_tb_db, irr_db and gain_db on transistors at the chosen code; the model's figures at the chosen code and at code 8 |
| model | model_gain_db, model_gain_bb_db, gain_db, error_db |
| pipeline | model_gain_bb_db and the model's other figures at code 8, from block runs alone, which the planted pipeline fault reruns; the model's gain at each step, model_step1_db to model_step3_db, model_span_db, and the capacitance on each tap |
| step | gain_stepN_db, gain_bb_stepN_db (at the tap), settle_stepN_ns, ready_margin_stepN_ns, gate_offset_stepN_mv and s11_stepN_db for steps 0 to 3 at code 8, the step sizes step1_db to step3_db, span_db, the worst of each figure over the steps, and compression_db at step 3 with a -30 dBm tone; five runs side by side |
| gainchange | settling, release, ready and the gate offset after each of two gain changes, 1230 ns (make gainchange, no row) |
| noise | nf_db, nf_periodic_db, nf_difference_db and every term, and nf_periodic_step1_db to nf_periodic_step3_db at the lower gain steps, estimates |
| stab | phase_margin_deg, the smallest of the regulator and both common-mode loops |
| startup | bias_ns, the later of two starts of vreg and vmid to within 1%, and level_margin_mv, their margin over 1.0 V and 0.55 V at the end of each start |
| seqcycle | skew_ns and reset_error_v, the co-simulated sequencer against its cell netlist |
| seq_sim, seq_flow | failures and reset_unknowns; setup_slack_ns, hold_slack_ns and violations |
| core | balance_pin_db, balance_tester_db and balance_db at the first-stage outputs of the drawn core alone, at the code the procedure picks |

Gain is the DFT amplitude of a differential output at 10 MHz over that of the RF pin voltage at the tone. balance_pin_db compares |I + jQ| at +10 MHz for a 410 MHz tone with that at -10 MHz for a 390 MHz tone, each over the pin voltage at its tone, and balance_tester_db the same over the source's open-circuit voltage. settle_ns is the last time after enable at which the 10 MHz envelope, averaged over a centred 100 ns window, lies outside 1 dB of its mean over 300 to 350 ns. gate_offset_mv is the largest DC offset of a Gm-C gate from vmid over the last 20 ns, with the 10 MHz tone taken out.

The planted faults are a gmc_bias start-up kick wired to nothing (caught by bias_level), the last pipeline stage's capacitor typed a hundred times too large (caught by model_pipeline_gain on the model), a first-stage switch on the wrong LO bus in the layout (caught by LVS), and ready decoded one count late in rx_seq (caught by seq_sim).

## Layout

`layout/core.tcl` draws npath, trim_bank and pipe_first with the kit's Magic device generators, common-centroid for I and Q with dummies at the array ends and the two halves of trim_bank mirrored. All three pass DRC and LVS and are extracted with capacitance only in `signoff/core.toml`, and every receiver row of `signoff/atrium.toml` runs the three extracted layouts. The core covers 102,440 um2 (trim_bank 79,118, npath 21,972, pipe_first 1,350). The extraction adds about 4.5% between the plates of every MIM unit, which the trim absorbs (`doc/failures.md`).

![Drawn core: trim_bank, npath and pipe_first, left to right](doc/core_layout.png)

## Documents

- `doc/datasheet.md` is the datasheet, with its curves drawn by `scripts/datasheet_plots.py` (`make curves`).
- `doc/noise.md` describes both noise estimates, the noise architecture study and why its proposal is not built, and why the 8 dB stretch figure is out of reach, and `doc/noise_study.md` (generated by `make noisestudy`) gives the study's candidates.
- `doc/gain_steps.md` (generated by `scripts/gain_steps.py` from `doc/gain_steps.json`, `make gainsteps` and `make gainchange`) gives the gain steps at every locked corner and the settling after a gain change.
- `doc/trim_window.md` (generated by `make trimwindow`) gives the trim window, pick and margins on the model at every locked and crossed corner and sample.
- `doc/crossed_corners.md` (generated by `make crossed`) holds the block testbenches at the crossed corners, on the circuits of the commit it names.
- `doc/design_review.rst` keeps the review of the plan, with the test or run that covers each finding.
- `doc/failures.md` records each design failure with its cause and fix.
- `doc/runs.md` keeps the simulator settings, the CPU time of a whole-circuit run and the CI wall time, run by run.
- `signoff/pending` lists every row that is not met and every part that is not built, with the reason.
