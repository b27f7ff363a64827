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

Every figure below is from the schematic (transistors with junction areas and estimated wire loads), made by `signoff run signoff/atrium.toml` as listed in the Run column. Nothing is drawn or extracted yet, and no figure comes from a model. Rows that are not met, and parts not built, are in `signoff/pending`.

| Figure | Specification | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Gain, RF pin to I/Q outputs at +10 MHz (main.gain_db) | at least 30 dB | 41.4 | 43.4 | 42.3 | 38.4 | met |
| Gain to the pipeline outputs (main.gain_bb_db) | at least 20 dB (own row) | 23.1 | 23.3 | 23.2 | 22.4 | met |
| Sideband, I + jQ at +10 over -10 MHz (main.sideband_db) | positive and large | 46.8 | 47.2 | 52.9 | 39.6 | printed |
| Settling after enable (main.settle_ns) | at most 200 ns | 186.5 | 199 | 197 | 177.5 | met, 1 ns margin at ss_cold |
| Power, LO running (main.power_mw) | at most 6 mW at tt | 1.98 | 1.52 | 1.59 | 2.68 | met |
| Gm-C input offset 20 ns after fast falls (main.offset_mv) | small | 7.2 | 6.5 | 7.2 | 9.7 | printed |
| Power-down current, clock running (pd.idd_ua) | at most 5 uA at ff_hot | | | | 4.07 | met |
| Gain change under the blocker (blocker.gain_change_db) | at least -1 dB | -0.24 | -0.59 | -0.24 | -0.16 | met |
| S11 at 410 MHz, code 8 (trim.s11_db) | at most -10 dB | -11.3 | -6.3 | -6.2 | -23.1 | missed at ss, no trim search yet |
| Image balance, code 8 (trim.balance_db) | at most 1 dB | 0.32 | 0.34 | 0.38 | 0.25 | met |
| Image balance, 5 mismatch samples at tt (trim.balance_db) | at most 1 dB | 0.23 to 0.44 | | | | met |
| Image rejection, 5 mismatch samples at tt (trim.irr_db) | at least 15 dB (stretch) | 37.9 to 60.4 | | | | met |
| Phase margin, regulator and common-mode loops (stab.phase_margin_deg) | at least 45 deg | 58.4 | 65.0 | 62.1 | 64.5 | met |
| Bias start-up, worse of two starts (startup.bias_ns) | at most 100 ns | 45.8 | 52.0 | 53.6 | 47.4 | met |

Run: `signoff run signoff/atrium.toml` on commit cff209a, schematic, with the trim code at 8 at every corner.

## Usage

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys (with read_slang) and `signoff`, the project's sign-off command. `signoff` is a tool this project needs and does not ship: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Sets up the Python environment in `build/venv`, synthesises rx_seq to sky130_fd_sc_hd cells, runs the main testbench at tt and prints its figures |
| `make test` | Runs the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make bench BENCH=trim CORNER=ss_cold` | Runs one testbench at one corner while you design |
| `make cputime` | Times one main run at tt |

One main run at tt took 293 s of user CPU (4.9 minutes of one core) in `make cputime` on commit cff209a, against the 3 minutes that the CI budget allows for each whole-circuit run. About half of the devices are the 353 transistors of rx_seq, and device evaluation dominates the run. A whole `signoff run` took 29 minutes of wall time on 8 cores.

## Macro

| Port | Direction | Description |
|---|---|---|
| vin_p, vin_n | analog | Secondary coil ends: C0 plates and the trim bank |
| vout_p, vout_n | analog | Tertiary coil ends: N-path switches and pipeline plates |
| clk | input | 800 MHz clock, CMOS levels |
| en | input | Enable, asynchronous; low is power-down |
| trim3..trim0 | input | Trim bank code, static while en is high; 8 is mid-scale |
| out_ip, out_in, out_qp, out_qn | output | Differential I and Q, each loaded by 1 pF |
| ready | output | Asserted 36 clk_seq cycles (180 ns) after en rises |
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) and ground |

The tester reaches the pipeline outputs (pb_ip, pb_in, pb_qp, pb_qn) through the chip's analog test bus, and trim depends on those readings. A 1 pF bus on a pipeline output would drop the 10 MHz reading by well over 10 dB and load the network being trimmed, so each pipeline output needs a test buffer (a PMOS follower suits its 0 V level) with its own macro port and a test enable, its input counted in the 30 fF that each output may carry. The buffers are not built yet, and the trim testbench probes the pipeline outputs directly.

The balun is not part of the macro. `spice/balun.spice` models it for the testbenches as three coils with every coupling 0.89, Q = 10 at 400 MHz and the centre taps of L2 and L3 grounded, so the RF nodes sit at 0 V and every switch gets the full supply as gate drive.

## Blocks

| Block | File | Function |
|---|---|---|
| lo_gen | `spice/lo_gen.spice` | Clock gate, two-latch divide-by-two, AND gating to four non-overlapping 25% phases, tapered buffers, and a second divide-by-two for clk_seq |
| npath | `spice/npath.spice` | Two four-phase switch-capacitor filters. bb_ip and bb_qp are the vin_p filter's LO1 and LO4 nodes, bb_in and bb_qn the vin_n filter's, so both I pipelines and both Q pipelines run on one phase each |
| pipe_stage | `spice/pipe_stage.spice` | One charge-sharing stage for the four paths |
| pipeline | `spice/pipeline.spice` | Five stages, I switches on LO3, LO1, ..., Q switches on LO2, LO4, ..., RF plates alternating between vout_n and vout_p |
| trim_bank | `spice/trim_bank.spice` | Binary 4-bit MIM bank on each of vin_p and vin_n that re-centres the passband on the LO |
| gmc | `spice/gmc.spice` | Complex Gm-C stage centred at +10 MHz, AC-coupled, with clamps that hold both plates of each coupling capacitor while fast is high |
| gmc_bias | `spice/gmc_bias.spice` | Reference, start-up, regulator for vreg and the replica that gives vmid |
| rx_seq | `rtl/rx_seq.sv` | Wake sequencer on clk_seq: fast falls on the 16th edge, ready rises on the 36th |
| atrium_rx | `spice/atrium_rx.spice` | The macro |

rx_seq is synthesised by `scripts/synth.tcl` and written as a SPICE netlist of kit standard cells by `scripts/netlist_spice.py`, so every whole-circuit testbench runs it as transistors.

## Budgets

Gains are referred to the RF pin voltage at 10 MHz IF. Eq. 10 of the reference gives +17.6 dB for five stages at DC, but charge sharing between equal stages is slow against a 10 MHz IF with a 400 MHz LO: the slowest mode of five equal stages keeps 0.904 of its value each LO cycle, a 6.4 MHz pole whatever C_m is, and with 30 fF of load on a 20 fF last stage five stages give only about 8.5 dB. The pipeline capacitors therefore taper from 59 fF to 8 fF, so each later stage follows its predecessor within a few LO cycles, and the Gm-C stage carries the rest of the gain.

| Gain at 10 MHz IF, tt | Budget | Run (main at tt, schematic) |
|---|---|---|
| Pin to the pipeline outputs | 20 dB or more | 23.1 dB |
| Gm-C stage at +10 MHz | about 18 dB | 18.3 dB (difference of the two figures) |
| Pin to the I/Q outputs | 36 dB, 6 dB above the limit | 41.4 dB |

C0 is 2.5 pF, above the 1 pF of the first plan, because a larger C0 with the tapered pipeline keeps S11 below -10 dB at the code where the image balance is centred. Eq. 12 then puts the baseband pole near 20 MHz rather than 35 MHz. The S11 that the 35 MHz bound stands for is measured directly by the trim testbench.

| Power at tt | Budget | Run |
|---|---|---|
| Whole receiver, LO running | 6 mW | 1.98 mW (main at tt) |
| Power-down current at ff_hot, clock running | 5 uA | 4.07 uA (pd at ff_hot) |

## Testbenches

Each whole-circuit testbench drives the balun from a 50 ohm source with levels in available power, runs an 800 MHz clock with 100 ps edges behind 50 ohm, raises en at 10 ns and runs 400 ns from enable. Each output carries 1 pF. Figures are taken over 200 to 400 ns after enable by `atrium/figures.py` from the waveforms that the deck writes.

| Testbench | Deck | Figures |
|---|---|---|
| main | `benches/main.spice` | gain_db (the smaller of I and Q), gain_i_db, gain_q_db, gain_bb_db at the pipeline outputs, sideband_db, settle_ns, power_mw, offset_mv |
| pd | `benches/pd.spice` | idd_ua, the mean vdd current with en low and the clock running |
| blocker | `benches/blocker.spice` | gain_change_db, the larger drop of I and Q under a -25 dBm tone at 370 MHz |
| trim | `benches/trim.spice` | code, s11_db, balance_db, balance_signed_db, irr_db |
| stab | `benches/stab.spice` | phase_margin_deg, the smallest of the regulator and both common-mode loops |
| startup | `benches/startup.spice` | bias_ns, the later of two starts of vreg and vmid to within 1% |

Gain is the DFT amplitude of a differential output at 10 MHz over that of the RF pin voltage at the tone. sideband_db compares the complex I + jQ at +10 MHz with that at -10 MHz and is positive when the wanted tone rotates the right way. balance_db is the magnitude of the difference between the +10 MHz gain for a 410 MHz tone and the -10 MHz gain for a 390 MHz tone, at the pipeline outputs with the gmc attached, and balance_signed_db keeps its sign. irr_db is the output at +10 MHz for the wanted tone over that for the image tone. settle_ns is the last time after enable at which the 10 MHz envelope, averaged over a centred 100 ns window, lies outside 1 dB of its mean over 300 to 350 ns.

The model testbench, which is not built yet, will print error_db as the magnitude of the difference between model and transistor gain, so that a model reading low cannot pass a one-sided limit.

## Documents

- `doc/design_review.rst` keeps the review of the plan, with the test or run that covers each finding.
- `doc/failures.md` records each design failure with its cause and fix.
- `signoff/pending` lists every row that is not met and every part that is not built, with the reason.
