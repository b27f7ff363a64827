# atrium-pipe datasheet

atrium-pipe is the receive front end of a MedRadio telemetry chip in SKY130 at 1.8 V. A 400 MHz band signal enters through an external balun, a passive N-path network down-converts it with the 400 MHz LO that the macro divides from an 800 MHz clock, five charge-sharing pipeline stages stack the baseband, and a complex Gm-C stage centred at +10 MHz adds gain and rejects the image. You get differential I and Q outputs at a 10 MHz low IF with more than 40 dB of gain from the RF pin, and no transconductor ahead of the baseband.

Each figure in this datasheet says where it comes from:

- **transistors**: the schematic with the drawn core (npath, trim_bank and pipe_first) extracted, capacitance only, in ngspice. Unless a table names another run, the figures are from `make test` on commit 168515c.
- **model**: `atrium/model.py`, whose parameters come from block runs at the same corner (README, "Model").
- **estimate**: the noise figure, from .noise of the linear equivalent (`doc/noise.md`).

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
| test_en | input | Turns the test buffers on while en is high |
| out_ip, out_in, out_qp, out_qn | output | Differential I and Q at the IF |
| tb_ip, tb_in, tb_qp, tb_qn | output | Pipeline outputs buffered to the analog test bus, held at vss unless test_en and en are high |
| ready | output | Asserted 36 clk_seq cycles after en rises, once the output has settled |
| vdd, vss | supply | Supply and ground |

## Starting the receiver

Hold the trim code and start the clock, then raise en. The LO lines start on whole phase pulses within a few nanoseconds, the Gm-C bias reaches 1% of its final value within 53 ns at the locked corners, and the sequencer releases the Gm-C clamps on the 10th clk_seq edge (about 50 ns). ready rises on the 36th edge, about 180 ns after en, and the output has then settled within 1 dB at every corner (ready_margin_ns below). When en falls every block turns off, and the LO lines stay low while the clock runs.

## Performance

Transistors unless the source column says otherwise, at the code that the trim search chose.

| Figure | Source | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Gain, RF pin voltage to each I/Q output, smaller of I and Q (dB) | transistors | at least 30 | 43.7 | 46.4 | 45.0 | 41.1 |
| Gain to the pipeline outputs (dB) | transistors | at least 20 | 24.6 | 24.8 | 24.5 | 23.8 |
| Sideband, I + jQ at +10 over -10 MHz (dB) | transistors | | 38.2 | 64.6 | 52.4 | 50.9 |
| Settling from en to within 1 dB (ns) | transistors | at most 200 | 149.0 | 166.0 | 165.5 | 142.5 |
| ready after settling (ns) | transistors | at least 0 | 30.5 | 14.0 | 14.5 | 36.6 |
| Power, LO running (mW) | transistors | at most 6 at tt | 2.25 | 1.69 | 1.79 | 3.02 |
| Power-down current, clock running (uA) | transistors | at most 5 at ff_hot | | | | 1.02 |
| S11 at 410 MHz, trimmed (dB) | transistors | at most -10 | -16.6 | -12.8 | -14.8 | -22.0 |
| Image balance, trimmed (dB) | transistors | at most 1 | 0.19 | 0.24 | 0.31 | 0.11 |
| Image rejection, trimmed (dB) | transistors | | 37.0 | 45.2 | 41.9 | 26.2 |
| Gain change under -25 dBm at 370 MHz (dB) | transistors | at least -1 | -0.09 | -0.39 | -0.22 | -0.15 |
| Gain change under -25 dBm at 450 MHz (dB) | transistors, `make blocker450` | at least -1 | -0.02 | +0.10 | -0.06 | -0.03 |
| Phase margin of the bias and common-mode loops (deg) | transistors | at least 45 | 58.5 | 65.1 | 62.7 | 65.3 |
| Bias start-up, worse of two starts (ns) | transistors | at most 100 | 46.0 | 51.0 | 52.6 | 47.7 |
| First-stage image balance of the extracted core alone (dB) | transistors | at most 1 | 0.49 | 0.64 | 0.63 | 0.50 |
| Model gain at code 8 (dB) | model | | 44.3 | 46.6 | 45.2 | 41.5 |
| Transistor gain at code 8 (dB) | transistors | | 43.7 | 46.4 | 45.0 | 41.1 |
| Model against transistor gain (dB) | model | at most 1 | 0.57 | 0.26 | 0.18 | 0.40 |
| Noise figure (dB) | estimate | at most 8 (stretch) | 24.4 | 23.5 | 23.8 | 25.5 |

The 450 MHz row comes from `make blocker450` on commit 92b87d1, a run of the blocker testbench with the blocker moved to 450 MHz, 40 MHz above the wanted tone. The noise figure misses its stretch figure at every corner (see "Noise" below). Every other figure meets its limit.

## Trim

The input match must be centred on the LO for each part, because the MIM capacitors move by -11% to +12% over the corners. You trim with `atrium/trim.py` on the tester: for every code it applies a tone at 410 MHz and one at 390 MHz at -50 dBm available with test_en high, reads I and Q on the test bus, checks every reading, and picks the code with the largest summed reading among the codes whose image balance is within 1 dB. A part fails trim on any invalid reading or when no code meets the balance (README, "Production trim"). Keep the code static while en is high.

In CI the readings come from the model, whose parameters come from the block runs of each corner or mismatch sample, and the chosen code is then run on transistors. Before trim every part runs at code 8.

| Corner or sample | Code before | Code after | S11 before, model (dB) | S11 after, transistors (dB) | Balance before, model (dB) | Balance after, transistors (dB) | Image rejection after, transistors (dB) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 7 | -14.6 | -16.6 | 0.32 | 0.19 | 37.0 |
| ss_cold | 8 | 4 | -7.5 | -12.8 | 0.26 | 0.24 | 45.2 |
| ss_hot | 8 | 3 | -7.6 | -14.8 | 0.33 | 0.31 | 41.9 |
| ff_hot | 8 | 10 | -19.7 | -22.0 | 0.37 | 0.11 | 26.2 |
| tt, sample 1 | 8 | 7 | -14.6 | -16.7 | 0.33 | 0.19 | 43.4 |
| tt, sample 2 | 8 | 7 | -14.7 | -16.6 | 0.31 | 0.18 | 28.7 |
| tt, sample 3 | 8 | 7 | -14.7 | -16.6 | 0.31 | 0.19 | 35.7 |
| tt, sample 4 | 8 | 7 | -14.6 | -16.6 | 0.33 | 0.19 | 41.0 |
| tt, sample 5 | 8 | 7 | -14.6 | -16.6 | 0.31 | 0.19 | 42.6 |

Without trim, code 8 leaves S11 at -7.5 dB at the ss corners, which misses -10 dB. The balance before trim is the model's at code 8. Where the model and the transistors were both run at one code, on the earlier 59 fF first stage, they read 0.37 and 0.34 dB at tt and code 8, and 0.34 and 0.29 dB at ss_cold and code 3. The front-end sweeps in `doc/trim_sweep.md` and its companions record S11 against every code at the locked and crossed corners on the circuits before the first stage grew to 118 fF, with the best code between 2 and 13 everywhere.

## Curves

The curves are drawn by `scripts/datasheet_plots.py` from the curves testbench, which `make curves` ran at tt on commit 168515c. The model is solved at code 8 and at the trimmed code, and the points are whole-receiver runs at code 8.

| Tone (MHz) | Output gain, model / transistors (dB) | Pipeline gain, model / transistors (dB) | S11, model / transistors (dB) |
|---|---|---|---|
| 395 (image) | 34.5 / 33.9 | 27.0 / 26.9 | -13.9 / -14.3 |
| 405 | 41.7 / 41.1 | 26.8 / 26.8 | -25.8 / -21.1 |
| 410 | 44.3 / 43.7 | 24.5 / 24.6 | -14.6 / -13.7 |
| 415 | 38.6 / 38.7 | 22.0 / 22.2 | -10.6 / -10.1 |
| 420 | 31.5 / 31.7 | 19.8 / 19.9 | -8.3 / -8.0 |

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

The noise figure is an estimate from .noise of the receiver's linear equivalent and the model's gains, because ngspice has no periodic noise analysis. At tt it is 24.4 dB against the 8 dB stretch figure. The kT/C of the five pipeline stages makes almost all of it (2.8 to 4.2 nV/rtHz each at the pin, against 0.46 nV/rtHz from the matched source), and the front end and the Gm-C stage together add 1.1 nV/rtHz. Sizing every pipeline capacitor up sixteen times brings the estimate only to 14.4 dB on the model (`doc/noise_sizing.md`), so this architecture at a 400 MHz LO does not reach 8 dB. `doc/noise.md` gives every term and its assumptions.

## Logic

rx_seq, the wake sequencer, passes its self-checking testbench on RTL and gate netlist with no failure and no unknown output after reset. The stock OpenROAD flow routes it with no violation, and its worst slacks over ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 with a 5% derate are 0.957 ns setup and 0.289 ns hold.

## Layout

| Drawn leaf | Area |
|---|---|
| trim_bank | 79,118 um2 (716 x 110.5 um) |
| npath | 21,972 um2 (282 x 78 um) |
| pipe_first | 1,094 um2 |
| Core | 102,184 um2 |

![Drawn core: trim_bank, npath and pipe_first](core_layout.png)

The three leaves pass DRC and LVS and are extracted with capacitance only. The extraction adds about 4.5% to every MIM unit, which the trim absorbs.
