# atrium-pipe datasheet

atrium-pipe is the receive front end of a MedRadio telemetry chip in SKY130 at 1.8 V. A 400 MHz band signal enters through an external balun, a passive N-path network down-converts it with the 400 MHz LO that the macro divides from an 800 MHz clock, five charge-sharing pipeline stages stack the baseband, and a complex Gm-C stage centred at +10 MHz adds gain and rejects the image. You get differential I and Q outputs at a 10 MHz low IF with more than 40 dB of gain from the RF pin, and no transconductor ahead of the baseband.

Each figure in this datasheet says where it comes from:

- **transistors**: the schematic with the drawn core (npath, trim_bank and pipe_first) extracted, capacitance only, in ngspice. Unless a table names another run, the figures are from `bash .ci/run` on a fresh clone of commit 41e212b, which ran `signoff run` on `signoff/atrium.toml` and `signoff/core.toml`.
- **model**: `atrium/model.py`, whose parameters come from block runs at the same corner (README, "Model").
- **estimate**: a noise figure, from .noise of the linear equivalent or from the model's periodic noise analysis (`doc/noise.md`).

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.8 V, 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Clock clk | 800 MHz, 0 to vdd, 100 ps edges; the LO is clk / 2 = 400 MHz |
| Wanted tone | LO + 10 MHz (410 MHz for the figures here) |
| RF source | 50 ohm through the balun: three coils, L1 = L2 = 5 nH, L3 = 35 nH, every coupling 0.89, Q = 10 at 400 MHz, centre taps of L2 and L3 grounded |
| Output load | 1 pF on each of out_ip, out_in, out_qp, out_qn |
| Test bus load | about 1 pF on each of tb_ip, tb_in, tb_qp, tb_qn |
| Corners of the figures | tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C), ss_hot (1.62 V, 85 C, high R and C), ff_hot (1.98 V, 85 C, low R and C) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vin_p, vin_n | analog | Secondary coil ends of the balun: C0 plates and the trim bank |
| vout_p, vout_n | analog | Tertiary coil ends: N-path switches and pipeline plates |
| clk | input | 800 MHz clock |
| en | input | Enable, asynchronous; low is power-down |
| trim3..trim0 | input | Trim bank code, static while en is high |
| gain1, gain0 | input | Gain step, 0 (both low) for the maximum gain to 3 for the lowest; a change while en is high re-arms the wake sequence |
| test_en | input | Turns the test buffers on while en is high |
| out_ip, out_in, out_qp, out_qn | output | Differential I and Q at the IF |
| tb_ip, tb_in, tb_qp, tb_qn | output | The selected tap (the pipeline outputs at step 0) buffered to the analog test bus, held at vss unless test_en and en are high |
| ready | output | Asserted 38 clk_seq cycles after en rises or after a gain change is seen, once the output has settled |
| vdd, vss | supply | Supply and ground |

## Starting the receiver

Hold the trim code, set the gain pins and start the clock, then raise en. The LO lines start on whole phase pulses within a few nanoseconds, the Gm-C bias reaches 1% of its final value within about 60 ns at the locked corners, and the sequencer releases the Gm-C gate ties and the clamp of the selected tap together on the 12th clk_seq edge (about 60 ns), or on the 15th at a non-zero gain step. At fs with a 1.62 V supply the bias settles only after the release, and the receiver fails its 30 dB gain. The dummy switches of every pipeline stage hold the taps' running DC near the clamp level, so the Gm-C gates stay within 3 mV of vmid (gate offset below) and the gain does not drift after the run. ready rises on the 38th edge, about 190 ns after en, and the output has then settled within 1 dB at every corner (ready_margin_ns below). When en falls every block turns off, and the LO lines stay low while the clock runs.

## Performance

Transistors unless the source column says otherwise. The code column gives the trim code at which each figure was taken: main, blocker and pd run at code 8, and the trim, core and noise testbenches at the code that the trim procedure picks at that corner (the trim code row).

| Figure | Source | Code | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| Gain, RF pin to I/Q outputs at +10 MHz (main.gain_db) | transistors | 8 | at least 30 dB | 43.1 | 45.1 | 43.3 | 40.0 |
| Gain to the pipeline outputs (main.gain_bb_db) | transistors | 8 | at least 20 dB (own row) | 23.4 | 23.5 | 22.7 | 22.7 |
| Sideband, I + jQ at +10 over -10 MHz (main.sideband_db) | transistors | 8 | printed | 44.9 | 53.5 | 52.6 | 52.4 |
| Settling after enable (main.settle_ns) | transistors | 8 | at most 200 ns | 164.0 | 177.0 | 174.0 | 151.5 |
| ready after settling (main.ready_margin_ns) | transistors | 8 | at least 0 ns (own row) | 25.5 | 13.2 | 16.1 | 37.7 |
| Gm-C gate offset from vmid, last 20 ns (main.gate_offset_mv) | transistors | 8 | at most 3 mV (own row) | 2.17 | 0.41 | 1.27 | 1.27 |
| Power, LO running (main.power_mw) | transistors | 8 | at most 6 mW at tt | 2.40 | 1.81 | 1.91 | 3.20 |
| Power-down current, clock running (pd.idd_ua) | transistors | 8 | at most 5 uA at ff_hot |  |  |  | 1.02 |
| Gain change under the blocker at 370 MHz (blocker.gain_change_db) | transistors | 8 | at least -1 dB | 0.03 | -0.11 | 0.08 | -0.08 |
| Gain change under -25 dBm at 450 MHz (dB), `make blocker450` on commit 92b87d1 | transistors | 8 | at least -1 dB | -0.02 | +0.10 | -0.06 | -0.03 |
| Trim code picked (trim.code) | model | picked | 0 to 15 | 8 | 4 | 3 | 11 |
| S11 at 410 MHz (trim.s11_db) | transistors | picked | at most -10 dB | -13.6 | -13.0 | -13.2 | -14.4 |
| Image balance over the pin voltage (trim.balance_pin_signed_db) | transistors | picked | printed | -0.18 | -0.17 | -0.25 | -0.20 |
| Image balance as the tester reads it (trim.balance_tester_signed_db) | transistors | picked | printed | 0.49 | 0.36 | 0.55 | 0.56 |
| Image balance, the larger magnitude (trim.balance_db) | transistors | picked | at most 1 dB | 0.49 | 0.36 | 0.55 | 0.56 |
| Image rejection (trim.irr_db) | transistors | picked | printed | 45.3 | 49.5 | 36.1 | 31.1 |
| Gain at the picked code (trim.gain_db) | transistors | picked | printed | 43.2 | 45.0 | 43.2 | 40.1 |
| Model against transistor gain at 10 MHz IF (model.error_db) | model and transistors | 8 | at most 1 dB | 0.12 | 0.17 | 0.12 | 0.21 |
| Phase margin, regulator and common-mode loops (stab.phase_margin_deg) | transistors | none (Gm-C and bias alone) | at least 45 deg | 58.5 | 65.1 | 62.7 | 65.2 |
| Bias start-up, worse of two starts (startup.bias_ns) | transistors | none (Gm-C and bias alone) | at most 100 ns | 46.0 | 51.2 | 52.4 | 60.1 |
| Noise figure, .noise equivalent (noise.nf_db) | estimate | picked | at most 8 dB (stretch, out of reach) | 16.9 (missed) | 16.2 (missed) | 16.8 (missed) | 18.0 (missed) |
| Noise figure, periodic analysis (noise.nf_periodic_db) | estimate | picked | printed | 17.8 | 16.6 | 16.8 | 18.6 |
| First-stage balance of the extracted core alone, the larger (core.balance_db) | transistors | picked | at most 1 dB | 0.97 | 1.02 (missed) | 1.24 (missed) | 1.21 (missed) |

The 450 MHz row comes from `make blocker450` on commit 92b87d1, before the pipeline's dummy switches and the gain steps, and was not run again. The first-stage balance of the extracted core alone misses its 1 dB by 0.02 to 0.24 dB at ss_cold, ss_hot and ff_hot when read as a tester reads it, and the noise figure misses its stretch figure, which is out of reach. Every other figure in this table meets its limit.

## Gain steps

The gain pins gain1 and gain0 select the tap that drives the Gm-C stage and the test buffers: pb at step 0 (both low, the default and the maximum gain), s2 at step 1, s1 at step 2 and the N-path node at step 3. Transistors at the trimmed code of each corner (8, 4, 3 and 11), from `make gainsteps` on commit e5c35f4 (`doc/gain_steps.md`), with the noise estimate from the noise testbench on a copy of commit 0053ef1, which has the same circuits.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain at step 0 (dB) | | 43.14 | 44.98 | 43.18 | 40.10 |
| Gain at step 1 (dB) | | 39.59 | 41.14 | 39.42 | 37.16 |
| Gain at step 2 (dB) | | 35.74 | 37.49 | 36.09 | 33.26 |
| Gain at step 3 (dB) | | 30.78 | 32.58 | 31.26 | 28.25 |
| Step 1 size (dB) | 3 to 8 | 3.55 | 3.84 | 3.76 | 2.95 (missed) |
| Step 2 size (dB) | 3 to 8 | 3.84 | 3.65 | 3.33 | 3.90 |
| Step 3 size (dB) | 3 to 8 | 4.97 | 4.90 | 4.83 | 5.01 |
| Span, step 0 over step 3 (dB) | at least 12 | 12.36 | 12.40 | 11.92 (missed) | 11.85 (missed) |
| Latest settling of the four steps (ns) | at most 200 | 177.0 | 190.5 | 189.5 | 166.0 |
| Smallest ready margin of the four steps (ns) | at least 0 | 25.5 | 13.7 | 15.5 | 37.7 |
| Largest Gm-C gate offset of the four steps (mV) | at most 3 | 2.17 | 1.30 | 1.44 | 5.03 at step 1 (missed) |
| Worst S11 of the four steps (dB) | at most -10 | -13.50 | -12.57 | -14.64 | -17.23 |
| Gain change at step 3 with a -30 dBm tone (dB) | within 1 | -0.29 | -0.62 | -0.48 | -0.35 |
| Noise figure at step 0, periodic estimate (dB) | printed | 17.8 | 16.6 | 16.8 | 18.6 |
| Noise figure at step 1, periodic estimate (dB) | printed | 16.1 | 15.4 | 16.2 | 17.1 |
| Noise figure at step 2, periodic estimate (dB) | printed | 16.5 | 15.4 | 16.1 | 18.3 |
| Noise figure at step 3, periodic estimate (dB) | printed | 20.0 | 18.7 | 19.6 | 22.2 |

The rows of `signoff/atrium.toml` hold the steps on transistors at tt and the model's step sizes and span at every corner. The span misses 12 dB by 0.08 to 0.15 dB at ss_hot and ff_hot, on the model and on transistors, because the multiplexer, its bus and the Gm-C input load pb with 35 to 38 fF. At ff_hot s2 runs about 9.6 mV above vss with the Gm-C stage on it, so the gates end 5 mV from vmid at step 1 and step 1 is 2.95 dB. These misses stand in `signoff/pending`. Step 3 takes the N-path node ahead of the whole pipeline, so the Gm-C stage's own noise counts most there.

A change of the gain pins while en is high re-arms the wake sequence: on the third clk_seq edge after the change the selects move, the tap is clamped and ready falls, and the release and ready follow 12 and 38 edges later. From `make gainchange` on commit dc6042b, with the same circuits as above:

| Figure, counted from the change | tt, 0 to 3 | tt, 3 to 0 | ss_cold, 0 to 3 | ss_cold, 3 to 0 |
|---|---|---|---|---|
| Output within 1 dB of its new amplitude (ns) | 88.0 | 177.0 | 93.5 | 187.5 |
| ready rises (ns) | 204.5 | 204.5 | 205.2 | 205.2 |
| ready after settling (ns) | 116.5 | 27.5 | 111.7 | 17.7 |
| Gm-C gate offset 400 ns after the change (mV) | 0.44 | 1.05 | 0.81 | 2.06 |

## Trim

The input match must be centred on the LO for each part, because the MIM capacitors move by -11% to +12% over the corners. You trim with `atrium/trim.py` on the tester: for every code it applies a tone at 410 MHz and one at 390 MHz at -50 dBm available with test_en high, reads I and Q on the test bus, checks every reading, and picks the code with the largest summed reading among the codes whose tester balance (the two tones at equal available power) is within 0.68 dB. A part fails trim on any invalid reading or when no code lies within 1 dB of balance (README, "Production trim"). Keep the code static while en is high.

In CI the readings come from the model, whose parameters come from the block runs of each corner or mismatch sample, and the chosen code is then run on transistors, where the balance is read both over the pin voltage at each tone and over the source as a tester reads it. Before trim every part runs at code 8.

| Corner or sample | Code before | Code after | S11 before, model (dB) | S11 after (dB) | Balance before, model, the larger (dB) | Balance after over the pin (dB) | Balance after as the tester reads it (dB) | Image rejection after (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 8 | -14.4 | -13.5 | 0.42 | -0.18 | +0.49 | 46.4 |
| ss_cold | 8 | 4 | -7.5 | -12.8 | 1.04 | -0.17 | +0.36 | 47.6 |
| ss_hot | 8 | 3 | -7.7 | -15.2 | 1.22 | -0.25 | +0.55 | 35.3 |
| ff_hot | 8 | 11 | -20.4 | -17.2 | 1.34 | -0.20 | +0.56 | 32.7 |
| tt, sample 1 | 8 | 8 | -14.4 | -13.5 | 0.43 | -0.18 | +0.48 | 40.0 |
| tt, sample 2 | 8 | 8 | -14.4 | -13.5 | 0.41 | -0.14 | +0.50 | 29.9 |
| tt, sample 3 | 8 | 8 | -14.4 | -13.5 | 0.43 | -0.19 | +0.48 | 38.0 |
| tt, sample 4 | 8 | 8 | -14.4 | -13.5 | 0.43 | -0.17 | +0.49 | 45.3 |
| tt, sample 5 | 8 | 8 | -14.4 | -13.5 | 0.43 | -0.18 | +0.49 | 42.5 |

The figures before trim are the model's at code 8. Without trim, code 8 leaves S11 near -7.6 dB at the ss corners, which misses -10 dB. `doc/trim_window.md` gives the window, pick and margins on the model at every locked and crossed corner and in five mismatch samples.

## Curves

The curves are drawn by `scripts/datasheet_plots.py` from the curves testbench, which `make curves` ran at tt on commit 2a48753. The model is solved at code 8 and at the trimmed code, and the points are whole-receiver runs at code 8.

| Tone (MHz) | Output gain, model / transistors (dB) | Pipeline gain, model / transistors (dB) | S11, model / transistors (dB) |
|---|---|---|---|
| 395 (image) | 33.9 / 34.0 | 26.3 / 26.5 | -13.8 / -14.3 |
| 405 | 41.2 / 41.3 | 26.2 / 26.4 | -25.3 / -20.9 |
| 410 | 43.7 / 43.8 | 23.8 / 24.1 | -14.7 / -13.6 |
| 415 | 37.8 / 38.1 | 21.4 / 21.7 | -10.7 / -10.2 |
| 420 | 30.7 / 31.0 | 19.1 / 19.3 | -8.4 / -8.0 |

The points are at code 8. Near 405 MHz S11 passes through a sharp minimum, so a small shift of the match between model and transistors reads as several dB there. The S11 limit applies only at 410 MHz and at the trimmed code.

![Gain against RF frequency](gain_vs_frequency.png)

Gain from the RF pin voltage to the I/Q outputs and to the pipeline outputs against the tone's frequency, model and transistors. Below 400 MHz the tone is the image, so the output curve there shows the image rejection of the complex Gm-C stage.

![S11 against RF frequency](s11_vs_frequency.png)

S11 against the tone's frequency, model and transistors. The limit applies at 410 MHz.

![Gain against pipeline depth](gain_vs_depth.png)

Gain from the pin to each pipeline node at 410 MHz in the model, against eq. 10 of Shao et al. at DC. The tapered stages at a 10 MHz IF and their loads keep the gain below the DC closed form.

![Settling envelope](settling.png)

The output envelope at +10 MHz from en, transistors at tt, with the 1 dB band, the 200 ns limit and the rise of ready.

## Noise

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Two estimates are printed side by side at the code the trim procedure picks, both single-sideband at I + jQ at +10 MHz: nf_db from .noise of the linear equivalent with each sampled node's kT/C added, which the stretch row reads, and nf_periodic_db from a periodic noise analysis of the model's switched network.

| Corner | Code | nf_db, .noise equivalent (dB) | nf_periodic_db, periodic analysis (dB) | Difference (dB) |
|---|---|---|---|---|
| tt | 8 | 16.9 | 17.8 | +0.90 |
| ss_cold | 4 | 16.2 | 16.6 | +0.46 |
| ss_hot | 3 | 16.8 | 16.8 | +0.05 |
| ff_hot | 11 | 18.0 | 18.6 | +0.59 |

Both miss the 8 dB stretch figure, which is out of reach for this technique at a 400 MHz LO and a 10 MHz IF and is recorded so with its three attempts. The terms that no pipeline sizing moves already give a floor of 6.1 dB, and the Gm-C input term alone is more than the rest of the budget (`doc/noise.md`). The switches of pipeline stages 3 to 5, which sample their small nodes, make most of the added noise. The noise architecture study's proposal (`doc/noise_study.md`) is not built, because it fails S11 under a tilted source, would not close the core row and leaves no four taps for the gain steps.

## Logic

rx_seq, the wake sequencer with its gain-pin synchroniser and tap selects (18 flops), passes its self-checking testbench on RTL and gate netlist with 0 failures and 0 unknown outputs after reset, with enables at every code, gain changes once settled, during a re-arm and back, en falling during a re-arm and random changes. The stock OpenROAD flow routes it with 0 violations, and its worst slacks over ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 with a 5% derate are 1.3604 ns setup and 0.2096 ns hold (`bash .ci/run` on commit 41e212b).

## Layout

| Drawn leaf | Area |
|---|---|
| trim_bank | 79,118 um2 (716 x 110.5 um) |
| npath | 21,972 um2 (282 x 78 um) |
| pipe_first | 1,350 um2 (62.4 x 21.6 um) |
| Core | 102,440 um2 |

![Drawn core: trim_bank, npath and pipe_first](core_layout.png)

The three leaves pass DRC and LVS and are extracted with capacitance only. The extraction adds about 4.5% to every MIM unit, which the trim absorbs.
