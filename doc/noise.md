# Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the receiver's noise figure is an estimate, and the noise testbench gives it two ways side by side. `nf_db`, the figure of the stretch row `noise_figure`, comes from .noise of a linear equivalent of each part, with the sampled noise of the N-path and pipeline nodes added by hand. `nf_periodic_db` comes from a periodic noise analysis of the model's switched network. The testbench prints both, their difference `nf_difference_db`, and the terms of each.

Both are single-sideband figures at the complex output I + jQ at +10 MHz: all the noise there, over the part of it that the 50 ohm source puts in at the wanted sideband (410 MHz). The source's own noise at the image and at the LO harmonics counts as added noise. Every term is at the corner's temperature, the source's included. A term is quoted as a noise density at the RF pin, against the matched source's sqrt(kT R_S), 0.455 nV/rtHz at 27 C, so that

nf = 10 log10(1 + sum of e_k^2 / (kT R_S))

and an NF of 8 dB allows 1.05 nV/rtHz of added noise at the pin.

## Periodic noise analysis

`atrium/periodic_noise.py` takes the network that `atrium/model.py` builds from the block runs at one corner and code: the balun's coupled coils with their series resistors, the front end's and pipeline's measured capacitance and conductance, the trim bank at the code, the 50 ohm source, and every switch's conductance over one LO period in 100 steps, from its measured conductance curve and lo_gen's loaded LO lines.

| Noise group | Source of noise |
|---|---|
| npath_switches | The eight N-path switches |
| dummy_switches | The four switches to the dummy stages on the unread N-path branches |
| stage1_switches to stage5_switches | The four switches of each pipeline stage |
| source | The 50 ohm source, its part at the wanted sideband as the reference and the rest (source_other_sidebands) as added noise |
| coils | The balun's series resistors, as voltage noise in each coil branch |
| trim | The real part of the bank's admittance at the code |
| ports | The passive part of the real part of the front end's and pipeline's admittance (wiring, junctions, the Gm-C input and the test buffers) |
| gmc | The Gm-C stage's own noise from `benches/blocks/noise_gmc.spice`, referred to its input |

Each switch is a white current noise of 4kT g(t) (one-sided) between its nodes, stepwise as its conductance, and each other conductance is 4kT Re(Y) from its symmetric part. The Gm-C input's real part is active, and at ss_cold and ss_hot it is negative in the differential mode at pb (-8.9 and -10.2 nS). Its own noise is the gmc term, so only the positive semidefinite part of the ports is counted, and the testbench prints what is left out as `periodic_ports_active_ns`. The analysis fails on a trim bank that is not passive.

Over a step the network is a fixed linear system x' = A x + B n(t), so the state maps as x(t + h) = e^{Ah} x(t) + w with Cov(w) = int_0^h e^{As} Q e^{A^T s} ds. Van Loan's block exponential would give this in one call, but e^{-Ah} overflows on the stiff nodes (the coupled coil halves give ||A h|| near 25,000), so each step is halved until ||A h|| is below 0.5, summed there by its Taylor series, and joined again with W(2h) = W(h) + e^{Ah} W(h) e^{A^T h}. The output's time-averaged spectrum is found through its response to an impulse, G(s) = int_0^inf c Phi(s + u, s) e^{-jwu} du, which is solved backwards over each step in closed form and closed over the period with (I - e^{-jwT} F)^{-1}. The spectrum is then (1/T) times the sum over the steps of int G Q G^H, which also covers the output between the step boundaries. The output is continuous in time, so the noise folded from every LO harmonic is included and nothing aliases at the step rate.

The outputs are the I and Q differences at the pipeline outputs (pb_ip - pb_in and pb_qp - pb_qn) with their cross-spectrum at 10 MHz. They reach the I/Q outputs through the Gm-C stage's measured 2 x 2 transfer, and I + jQ at +10 MHz takes the wanted sideband. The source's part at 410 MHz comes from the exact transfer of the same system, which agrees with the model's tone response within 0.01% at tt. One hundred steps a period are enough: against 100, 50 and 200 steps move the figure at tt by 0.02 dB and 0.005 dB (without the Gm-C term).

`tests/test_periodic_noise.py` checks the analysis against known answers:

- An RC alone gives kT/C at every step and 4kTR |H|^2 at 1 MHz, its pole and 3 GHz, for a pole slower and faster than the step.
- A capacitor sampled through a switch for a quarter of each period matches a closed form worked by hand, and when it settles it is a kT/C held for 0.75 T plus 2kT d/g while the switch is on, which is also the .noise estimate's held kT/C.
- A seeded time-domain run of a network of two switches and two resistors (1,500 runs of 64 periods, each sub-step drawn exactly) agrees with the analysis at eight frequencies from 6.25 to 50 MHz within four standard errors and 1%.
- On a receiver built from synthetic block results, the groups add up to the network's losses, the wanted sideband matches the model's tone, the image reaches I + jQ at +10 MHz more than 20 dB below it, and an active port and an active bank are handled as above.

## Linear equivalent

`atrium/noise.py` runs three decks and adds the sampled nodes by hand.

| Deck | What it runs | What it gives |
|---|---|---|
| `benches/blocks/noise_poly.spice` | A kit res_high_po (w = 0.35, l = 1.5) beside an ideal resistor set to its value | poly_noise_ratio, the ratio of their densities at 10 MHz |
| `benches/blocks/noise_frontend.spice` | 50 ohm source, balun, trim_bank at a static code and the N-path networks as their RLC equivalent, at 410 MHz | The gain from the pin to the RF equivalent node, S11, and every device's noise at that node |
| `benches/blocks/noise_gmc.spice` | gmc and gmc_bias at their operating point (en high, fast low), driven in quadrature at pb through the last stage's C_m, 1 pF pads, at 10 MHz | The gain of I + jQ at the wanted sideband, the I output's sideband ratio, and every device's noise at I + jQ |

All three use the default sparse solver, because KLU breaks .noise, and `atrium/noise.py` fails a run that used KLU. Each deck also runs alone through `benches/corners.toml` (for example `signoff sim benches/corners.toml noise_gmc --corner tt`) with its default parameters. The kit's poly resistor is noisy in .noise (poly_noise_ratio 1.000 at tt), and the script stops if the ratio leaves 0.95 to 1.05.

The terms and what each assumes:

- Front end (coils, npath_switches, folding, trim). Each N-path network is Z_NP = R_on + R_p || L_p || C_p between a secondary end and the opposite tertiary end (Shao et al., Section II-B), with R_p = N^2 sin^2(pi/N) / (pi^2 - N^2 sin^2(pi/N)) (R_S + R_on) and C_p = pi^2 C0 / (2 N sin^2(pi/N)), 4.28 (R_S + R_on) and 2.47 C0 for N = 4. `model.npath_rlc` holds the one closed form that the model and the deck use, and `tests/test_model.py` checks it against the bandwidth of a switched four-path filter (within 6%). The paper prints C_p as pi^2 C0 / sin^2(pi/4), eight times larger, which gives an eighth of that bandwidth. R_p stands for the power that harmonic folding takes, so its thermal noise stands for the folded noise. These terms are RF noise at the wanted frequency and are referred to the pin like the signal.
- Sampled nodes (npath_node_ktc, stage1_ktc to stage5_ktc). Each node samples kT/C once a period on its whole capacitance while it holds (pb carries 8.4 fF of C_m and 28 fF of Gm-C input and test buffer), the samples are independent from one period to the next, and a sample held for a fraction h of the period gives a one-sided density of 2kT h^2 / (C f_LO) near DC. The holding fraction is 1 less the duty of the node's input switch, 0.77 at tt. The N-path node samples too, because at the IF the coils short the coil ends to the grounded centre taps and C0 sees only its switch and the coil resistance, about 0.2 ns. Each node's noise reaches pb through the model's transfer from that node to pb at 10 MHz for a current injected at the node, and is referred to the pin through the gain from the pin to pb. I and Q carry independent noise, so I + jQ holds it at both sidebands while the wanted tone is at one, which halves its power against the signal.
- Gm-C stage (gmc_*). The deck forms I + jQ at its inputs and outputs with noiseless sources, a transconductance into an inductor turning Q by 90 degrees at 10 MHz. Each device's noise at the output is referred to the input through the gain of I + jQ at the wanted sideband, and then to the pin through twice the gain from the pin to pb, because I + jQ at pb carries a pin tone's positive-frequency half at twice the I gain. The gates are held at vmid by noiseless 1 Gohm resistors, because a DC solution alone leaves them tens of millivolts off at tt. The same input-referred density, as I + jQ, is the periodic analysis' gmc term.

## Running it

The noise testbench (`noise` in `signoff/atrium.toml`, `python -m atrium.benches noise`) runs the block runs and the trim search on the model, then both estimates at the code the search picks, and prints nf_db, nf_periodic_db, nf_difference_db and every term. It takes about 70 s of one core at each corner, of which the periodic analysis and the transfers take about 3 s. `atrium/noise.py` also runs alone on a file of inputs:

```
build/venv/bin/python -m atrium.noise INPUTS.json --header MODELS --netlist CELLS --out FOLDER
```

The header holds the corner's models, and the netlist the cells balun, trim_bank, gmc and gmc_bias. Under a signoff command bench they default to $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the folder to $SIGNOFF_DIR. The script exits non-zero on any failed run, missing figure, device outside the groups, or device sum that misses onoise_spectrum by more than 1%. The testbench writes its inputs to `blocks/noise_inputs.json` in its run folder, and `tests/cases/noise_tt.json` holds the tt inputs of a run on commit 3f18fe2, before the pipeline's dummy switches.

| Key | Unit | Meaning |
|---|---|---|
| ron_ohm | ohm | N-path switch resistance |
| c0_f | F | N-path capacitor C0 |
| node_c_f | F | Whole capacitance of each sampled node, the N-path node first and pb last |
| hold_fraction | | Fraction of the period each node holds |
| node_gain_db | dB | Gain from the pin to each node at 10 MHz |
| node_transfer_db | dB | Transfer from each node to pb at 10 MHz |
| pb_gain_db | dB | Gain from the pin to pb at 10 MHz |
| source_c_f | F | Source capacitance at pb for the Gm-C deck, the last stage's C_m |
| code | | Trim code, 8 if absent |
| temperature_c, vdd | C, V | 27 and 1.8 if absent |
| lo_hz | Hz | 400e6 if absent |

## Estimates at the four corners

The runs below are the noise testbench of `signoff run signoff/atrium.toml --only spec`, started on commit fb6eb10, with the pipeline's dummy switches and its 0.42/0.3 um middle switches. The block runs are transistor runs of the schematic with the drawn core (npath, trim_bank, pipe_first) extracted, and both figures come from the model built on them and from the .noise decks on the schematic cells, at the code that the trim procedure picks on the model.

| Corner | Code | nf_db (.noise equivalent) | nf_periodic_db (periodic analysis) | nf_difference_db |
|---|---|---|---|---|
| tt | 8 | 16.45 | 17.61 | 1.17 |
| ss_cold | 4 | 15.82 | 16.50 | 0.68 |
| ss_hot | 4 | 16.39 | 17.03 | 0.65 |
| ff_hot | 12 | 17.53 | 18.62 | 1.09 |

Both miss the 8 dB stretch row, by 7.8 to 10.6 dB. On the circuits with the gain steps and the first stage's charge dummies (`bash .ci/run` on commit 41e212b) the two read 16.9 and 17.8 dB at tt, 16.2 and 16.6 dB at ss_cold, 16.8 and 16.8 dB at ss_hot and 18.0 and 18.6 dB at ff_hot, at codes 8, 4, 3 and 11. The periodic estimate at the lower gain steps is 16.1, 16.5 and 20.0 dB at tt for steps 1, 2 and 3 (15.4 to 17.1, 15.4 to 18.3 and 18.7 to 22.2 dB over the corners). Steps 1 and 2 leave out the noisiest pipeline nodes, and step 3 takes the N-path node, where the Gm-C stage's own noise meets the least gain ahead of it. The terms at tt, at the pin (nV/rtHz), with the share of the added power:

| Term | Periodic analysis | Share | .noise equivalent | Share |
|---|---|---|---|---|
| Pipeline stage 4 (15 fF) | 1.87 | 29.9% | 1.71 | 32.8% |
| Pipeline stage 5 (pb, 8.4 fF and the Gm-C load) | 1.74 | 25.6% | 1.15 | 14.9% |
| Pipeline stage 3 (25 fF) | 1.46 | 18.2% | 1.35 | 20.5% |
| Pipeline stage 2 (45 fF) | 1.07 | 9.7% | 0.95 | 10.2% |
| Gm-C stage | 1.01 | 8.7% | 0.85, 0.35, 0.33 and 0.13 (input, common mode, cross, loads) | 10.8% together |
| N-path switches, with their sampling of C0 and the folding | 0.58 | 2.9% | 0.31, 0.27 and 0.48 (switches, node kT/C, folding) | 4.4% together |
| Pipeline stage 1 (118 fF) | 0.54 | 2.5% | 0.68 | 5.1% |
| Balun coil resistance | 0.49 | 2.0% | 0.32 | 1.2% |
| Source at the image and the LO harmonics | 0.17 | 0.2% | | |
| Trim bank | 0.13 | 0.1% | 0.11 | 0.1% |
| Dummy-stage switches | 0.11 | 0.1% | | |
| Ports | 0.005 | | | |

In the periodic analysis the stages' terms are their switches' noise, which is what samples each node. The three largest terms are the switches of stages 4, 5 and 3 at every corner (28 to 30%, 24 to 27% and 18%), and the last four pipeline nodes make 83% of the added noise at tt. The dummy switches that hold the pipeline outputs' DC at the clamp level (README) have source and drain on one node, so they pass no current between nodes and add no term of their own.

The periodic analysis reads 0.65 to 1.17 dB above the .noise equivalent at every corner. The two split the pipeline differently: the periodic analysis puts more power on pb than a held kT/C on its whole 36 fF gives, and on the N-path switches and the coils, whose noise it folds from every LO harmonic and samples onto C0 and the pipeline, while the equivalent keeps the RF band, R_p for the folding, and a held kT/C on the N-path node. Neither sees the Gm-C stage's noise change with its source impedance, which the deck fixes at the last stage's C_m. On the circuits of commit 3f18fe2, before the dummy switches, the two read 16.34 and 17.05 dB at tt, 15.57 and 16.07 dB at ss_cold, 15.91 and 15.99 dB at ss_hot and 17.46 and 17.94 dB at ff_hot, at codes 7, 4, 3 and 10.

Before this correction, nf_db took each node's kT/C on C_m alone, referred it through the gain to its own node, gave no credit for the sideband selection and left out the N-path node, and read 24.4 dB at tt, 23.5 dB at ss_cold, 23.8 dB at ss_hot and 25.5 dB at ff_hot (`make test` on commit 168515c). The pipeline sizing drawn from it at a fixed code is replaced by the study below.

## Noise architecture study

`make noisestudy` runs `scripts/noise_study.py`, which writes `doc/noise_study.md`. It runs the noise testbench at each locked corner that has no run yet, measures the LO drive's and the Gm-C stage's power at tt, and judges sizings on the model with the periodic analysis, two at a time on one thread each (`--workers` takes up to four). `atrium/sizing.py` scales the measured block runs of each corner to a sizing:

- C_m from the MIM density (1.985 fF/um2 and 0.16 fF/um of perimeter, fitted to the drawn sizes) with the bottom-plate parasitic that `spice/pipe_stage.spice` carries, each scaled from the measured coupling so that the MIM corner stays.
- A switch's conductance curve scaled by its width from the measured switch of its own stage, and 0.94 fF of junction and overlap on each node it touches for each um.
- Three to five stages, the removed stages' nodes and capacitors taken out of the port admittance, and pb on the last stage's plate.
- C0 scaled with its bottom plates on the coil ends.
- The bank's fixed part (its code 0) and its step (each code less code 0) scaled apart.
- The tertiary's coils and resistors scaled with L3/L2, so that Q and every coupling stay.
- The Gm-C transfer scaled with its input transconductance and the share of pb that reaches the gate (36 fF of gate behind 42 fF today, 30 fF of it the input inverters'), its load on pb as the coupling capacitor in series with the gate, and its noise with the input inverters' going as 1/gm and the rest as 1/gm^2, both through the gate share.

`tests/test_sizing.py` checks that today's sizing reproduces the model's figures and noise figure exactly, and that each change moves only its own entries. The LO lines keep today's waveforms, as if lo_gen's buffers grew with their load, and the LO drive's power grows with the switch gate it drives (1.66 uW/um, measured at tt). The study's power for today's sizing, 2.35 mW, lies within 0.03 mW of main's 2.32 mW at tt (the run on fb6eb10).

The study judged 270 sizings at tt, then the 30 best at every corner with two bank steps (60 runs), each at the code that `atrium.benches.model_trim` picks with the 0.68 dB guard band and its bank re-centred on its trim window at tt (`make noisestudy` on the circuits of commit a961f98, with the wider switch choices of 2a48753, `doc/noise_study.md`). Today's sizing reads an NF of 16.5 to 18.6 dB on the periodic analysis, and its pipeline outputs lose 3.3 to 3.8 dB from 1 to 10 MHz, just outside the 3 dB margin. Every sizing, today's included, loads pb with 30.2 fF at ss_hot on the model, 0.2 fF over the 30 fF budget, because the last stage's dummy switches sit on pb, so the study's strict margin test finds no sizing that keeps every margin, and the proposal below is judged with that load taken as today's.

## Proposed sizing

The proposal is the sizing with the lowest noise figure that keeps every other margin of the trim window at every corner at the code the procedure picks: three stages with 118, 70 and 50 fF and middle switches four times today's width, half today's C0, a lower step-up ratio, and the bank re-centred. The figures are from the model and the periodic analysis, not from transistors, and the .noise equivalent was not evaluated on it.

| Part | Today | Proposed |
|---|---|---|
| Pipeline stages | 5 | 3 |
| C_m | 118, 45, 25, 15, 8.4 fF | 118, 70, 50 fF |
| Pipeline switches | 2/0.15, 0.42/0.3, 0.42/0.3, 0.42/0.3, 1.1/0.15 um | 2/0.15, 1.68/0.3, 1.68/0.3 um |
| C0 | 2.5 pF | 1.25 pF |
| L3/L2 (L1 = L2 = 5 nH) | 7 | 5 |
| Bank fixed part and step | 21.7 pF across, 1.81 pF a code | both 1.042 times today's |
| Gm-C input | as today | as today |

| Corner | Code picked | Gain (dB) | 10 against 1 MHz at pb (dB) | S11 (dB) | Tester's balance (dB) | Pin balance (dB) | pb load (fF) | Power (mW) | NF, periodic (dB) | Codes in the window |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 42.0 | -0.8 | -14.5 | 0.68 | 0.02 | 28.7 | 2.36 | 14.9 | 7, 8 |
| ss_cold | 4 | 44.0 | -0.8 | -12.0 | 0.55 | 0.06 | 28.9 | | 14.1 | 4 |
| ss_hot | 4 | 42.7 | -0.8 | -12.3 | 0.44 | 0.06 | 30.2 | | 14.5 | 4 |
| ff_hot | 11 | 39.5 | -0.8 | -15.7 | 0.60 | 0.00 | 27.7 | | 16.1 | 11, 12 |

Against today's sizing it lowers the noise figure by 1.9 to 2.7 dB at every corner and keeps the pipeline's gain flat to 10 MHz, at 1.5 to 1.8 dB less gain to the outputs (22.0 to 22.2 dB at pb, against the 20 dB row). What limits it:

- The noise is set by the switches of stages 3 and 2 (30% and 28% of the added noise at tt) and by the Gm-C stage (21% at tt, 29% at ff_hot). A larger Gm-C input lowers its share but loads pb over the budget: twice today's behind 56 fF gives the lowest figure that meets the specification's limits alone (12.2 to 13.8 dB, five stages of 118, 280, 200, 160 and 120 fF), with 40 to 41 fF on pb and 5.7 to 6.5 dB lost from 1 to 10 MHz.
- The trim window is one code wide at ss_cold and ss_hot, so the pick depends on the guard band, and S11 sits 2.0 to 2.3 dB inside its margin there. The transistor runs read S11 about 1 dB worse than the model today.
- The four times wider middle switches inject four times the charge, so the dummy switches that keep the pipeline outputs at their clamp level must be sized again, and the first-stage balance that the core row reads has not been evaluated on it.
- The step-up ratio of 5 is a different balun from today's 7.

No sizing studied comes within 4 dB of the 8 dB stretch figure: the lowest noise figure seen at any corner is 12.2 dB. These figures are the recorded attempts on the model for the noise_figure row (`doc/failures.md`).

The proposal is not built, for four reasons:

- It fails S11 under the 0.2 dB source tilt. Its pick at ss_cold reads 0.55 dB of tester's balance, so a tilt moves the pick to code 5, about -10 dB on the model and about -9 dB on transistors, which read S11 0.8 to 1.7 dB worse than the model.
- It would not close the core row. Trim still places the pick near the guard band, where the match's tilt between the two tones is 0.66 to 0.70 dB, so the first stage reads about 1.0 dB again.
- Three stages leave no four taps for the gain steps. The step from s2 to pb would be 1.8 to 2.9 dB, below the 3 dB minimum.
- It buys 2 to 3 dB on a stretch figure that no sizing can reach (below).

The front end, the balun with L3/L2 = 7 and the five-stage pipeline therefore stay.

## Why 8 dB is out of reach

An NF of 8 dB allows F - 1 = 5.3, that is 1.05 nV/rtHz of added noise at the pin against the 0.455 nV/rtHz of the matched source. The terms that no pipeline sizing moves already use most of it. At tt on the periodic analysis they are the N-path switches with their folding (0.58 nV/rtHz), the coils at Q = 10 (0.49), the source at the image and the LO harmonics (0.17), the trim bank (0.13) and the dummy stages (0.11), which add up to F - 1 = 3.1, a floor of 6.1 dB. The Gm-C input term alone is F - 1 = 4.9 today and 6.3 in the proposal, more than the 2.2 left.

The pipeline nodes cannot close the rest either. Each charge-sharing node adds about (1/C_prev + 1/C_node) / (R_S f_LO G^2) to F - 1, where G is the gain from the pin to the node, so the last two nodes would need about 1 pF each at 22 dB of gain, 13 to 15 times the proposal's. That capacitance would load the match far past its trim window, and five equal stages already form a 6.4 MHz pole at f_LO / f_IF = 40. The row is therefore recorded as out of reach with its three attempts (the first sizing, and the studies before and after the dummy switches), and it stays printed as unmet with its best figure.
