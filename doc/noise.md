# Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the receiver's noise figure is an estimate. It comes from .noise of a linear equivalent of each part, with the sampled noise of the pipeline added by hand, and every figure here and printed by `atrium/noise.py` is that estimate.

Every term is a noise voltage density at the RF pin at a 10 MHz IF, added in power and compared with the matched 50 ohm source, whose density at the pin is sqrt(kT R_S) = 0.455 nV/rtHz at 27 C:

nf_db = 10 log10(1 + sum of e_k^2 / (kT R_S))

An NF of 8 dB, the stretch row `noise_figure`, therefore allows 1.05 nV/rtHz of added noise at the pin.

## Decks

| Deck | What it runs | What it gives |
|---|---|---|
| `benches/blocks/noise_poly.spice` | A kit res_high_po (w = 0.35, l = 1.5) beside an ideal resistor set to its value | poly_noise_ratio, the ratio of their densities at 10 MHz |
| `benches/blocks/noise_frontend.spice` | 50 ohm source, balun, trim_bank at a static code and the N-path networks as their RLC equivalent, at 410 MHz | The gain from the pin to the RF equivalent node, S11, and every device's noise at that node |
| `benches/blocks/noise_gmc.spice` | gmc and gmc_bias at their operating point (en high, fast low), driven in quadrature at pb through the last stage's C_m, 1 pF pads, at 10 MHz | The gain at the wanted sideband, and every device's noise at the I output |

All three use the default sparse solver, because KLU breaks .noise, and `atrium/noise.py` fails a run that used KLU. Each deck also runs alone through `benches/corners.toml` (for example `signoff sim benches/corners.toml noise_gmc --corner tt`) with its default parameters.

The kit's poly resistor is noisy in .noise (poly_noise_ratio 1.000 at tt), so the gmc's sense resistors and the bias resistors need no noise added by hand. The script stops if the ratio leaves 0.95 to 1.05.

### Front end

Each N-path network is replaced by Z_NP = R_on + R_p || L_p || C_p between a secondary end and the opposite tertiary end, following H. Shao et al., "A 266-uW Bluetooth Low-Energy Receiver Featuring an N-Path Passive Balun-LNA and a Pipeline Down-Mixing BB-Extraction Scheme", IEEE JSSC 2022, Section II-B:

- R_p = N^2 sin^2(pi/N) / (pi^2 - N^2 sin^2(pi/N)) x (R_S + R_on), with R_S the 50 ohm source, which is 4.28 (R_S + R_on) for N = 4.
- C_p = pi^2 C0 / (2 N sin^2(pi/N)), 2.47 C0 for N = 4, which keeps the baseband time constant N (R_S + R_on) C0 of the switched network once R_p is in parallel.
- L_p resonates with C_p at f_LO.

R_p stands for the power that harmonic folding takes, so its thermal noise stands for the folded noise. The balun, the trim bank with its static switches and the routing capacitance are the real cells. At tt and code 8 the equivalent gives S11 of -26.1 dB against -24.2 dB from the transient front-end sweep (`doc/trim_sweep.md`), which supports the choice of R_S in R_p. The pipeline's load on the N-path nodes is left out.

### Pipeline

The pipeline switches settle within a few tens of picoseconds of a 625 ps phase, so each stage node samples. Its noise is taken as kT/C_m per node, sampled once per LO cycle with independent samples, so it spreads evenly over 0 to f_LO/2. The two nodes of a differential pair add in power. Each stage is referred to the pin through the gain from the pin to its own node. If the transfer from each node to pb is given, it is referred through the gain to pb less that transfer instead, which credits the signal that the later stages stack on top.

Two effects are left out. The charge-sharing memory correlates the samples from one cycle to the next and raises the density at 10 MHz, and the image rejection of the gmc halves the baseband noise that reaches the output against the wanted sideband. The N-path node gets no kT/C term of its own, because its RC of about 1 ns is longer than the 625 ps phase, so it filters rather than samples, and the front-end deck already carries that noise.

### Gm-C stage

The source impedance at pb is the last stage's C_m (8.4 fF) with its RF plate at AC ground. The gmc brings its own 25 fF of input load, so it is not added again. The gates are held at vmid by noiseless 1 Gohm resistors, because a DC solution alone leaves them tens of millivolts off at tt. The noise at the I output is referred to pb through the gain at the wanted sideband (I and Q driven in quadrature), then to the pin through the gain from the pin to pb.

## Running it

```
build/venv/bin/python -m atrium.noise INPUTS.json --header MODELS --netlist CELLS --out FOLDER
```

The header holds the corner's models, and the netlist the cells balun, trim_bank, gmc and gmc_bias. Under a signoff command bench they default to $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the folder to $SIGNOFF_DIR. The script writes `.temp` and `.param vdd` from the inputs after the header, runs each deck with one ngspice thread, and prints `nf_db`, each term as `noise_<term>_nv` and `noise_<term>_share`, and the checks below. It exits non-zero on any failed run, missing figure, device outside the groups, or device sum that misses onoise_spectrum by more than 1%.

| Key | Unit | Meaning |
|---|---|---|
| ron_ohm | ohm | N-path switch resistance |
| c0_f | F | N-path capacitor C0 |
| stage_c_f | F | C_m of stages 1 to 5 |
| stage_gain_db | dB | Gain from the pin to node m at 10 MHz, m = 0 (N-path node) to 5 |
| pb_gain_db | dB | Gain from the pin to pb at 10 MHz |
| stage_transfer_db | dB | Optional. Transfer from node m to pb, m = 1 to 5 |
| code | | Trim code, 8 if absent |
| temperature_c, vdd | C, V | 27 and 1.8 if absent |
| lo_hz | Hz | 400e6 if absent |
| source_c_f | F | Source capacitance at pb, the last C_m if absent |

| Check | Meaning |
|---|---|
| poly_noise_ratio | Kit poly resistor against an ideal one |
| frontend_s11_db | S11 of the linear equivalent at 410 MHz |
| frontend_source_pin_nv | The source's own density at the pin in the front-end deck, 0.455 when matched |
| frontend_node_gain_db, model_node_gain_db | Gain to the N-path node from the equivalent (the RF node gain times pi / (N sin(pi/N))) and from the inputs |
| gmc_gain_db, gmc_sideband_db | gmc gain at the wanted sideband, and its ratio to the other sideband |

`tests/test_noise.py` checks the arithmetic against known answers and runs the poly deck and the whole estimate at tt.

## Estimate at tt

The noise testbench (`noise` in `signoff/atrium.toml`) takes its inputs from the model at each corner: the N-path switch resistance and C0 from the block runs, each stage's C_m from the front end's capacitance, the model's gain from the pin to every pipeline node, and the code that the trim search picks. The run below is `make test` on commit 168515c at tt (code 7, schematic with the drawn core extracted).

| Term | Density at the pin (nV/rtHz) | Share of the added power |
|---|---|---|
| Pipeline stage 5, kT/C of 8.4 fF | 4.20 | 30.9% |
| Pipeline stage 4, kT/C of 15 fF | 3.44 | 20.7% |
| Pipeline stage 3, kT/C of 25 fF | 3.14 | 17.2% |
| Pipeline stage 2, kT/C of 45 fF | 2.97 | 15.4% |
| Pipeline stage 1, kT/C of 118 fF | 2.78 | 13.5% |
| gmc input transconductors | 0.79 | 1.1% |
| Folding (R_p) | 0.49 | 0.4% |
| gmc common-mode control | 0.33 | 0.2% |
| Balun coil losses | 0.32 | 0.2% |
| N-path switches (R_on) | 0.31 | 0.2% |
| gmc cross-coupled pairs | 0.31 | 0.2% |
| gmc loads | 0.12 | |
| Trim bank switches | 0.10 | |
| gmc gate bias pseudo-resistors | 0.011 | |
| gmc tie, dummy and clamp switches | 0.004 | |
| Source (reference) | 0.455 | |

The estimate is an NF of 24.4 dB at tt, 23.5 dB at ss_cold, 23.8 dB at ss_hot and 25.5 dB at ff_hot, against the 8 dB stretch row. The kT/C of the five pipeline stages makes 98% of the added noise. Without it the front end and the Gm-C stage add 1.14 nV/rtHz, an NF of 8.6 dB, mainly through the gmc input transconductors and the folding term. The pseudo-resistor gate bias adds 0.011 nV/rtHz, so the gate bias is no longer a term to size.

Each stage is referred through the gain from the pin to its own node, which gives no credit for the signal that later stages stack on top of its noise, so the estimate is on the high side. `doc/noise_sizing.md` sizes the pipeline against it on the model: four times every C_m gives 17.6 dB and sixteen times 14.4 dB, while S11 at the same code falls to -12.0 and -7.5 dB and the charge sharing slows. The stretch figure is therefore out of reach by sizing the pipeline in this architecture at a 400 MHz LO.

An earlier run of the same decks by hand (commit 7337e0e, inputs in `tests/cases/noise_tt.json`, with the 59 fF first stage and gains spaced evenly in dB from 8.6 to 23.9 dB) gave 28.6 dB.
