# Simulation settings and run history

This note keeps the simulator settings of the whole-receiver testbenches, the CPU time of one whole-circuit run and the wall time of CI, run by run. The README gives only the figures of the current design.

## Tolerances

The whole-receiver decks run with `reltol=1e-3 trtol=20 chgtol=1e-13` (`signoff/atrium.toml`) and a 150 ps step cap, 16 steps in each RF period. ngspice drops the truncation tolerance to 1 wherever an XSPICE device runs, which doubled the CPU time of a main run with the co-simulated sequencer, so `set xtrtol=20` keeps it at 20.

| Setting | What it cost or saved | Accuracy against tighter runs |
|---|---|---|
| trtol=20 | Main at tt from 7.3 to 4.7 CPU-minutes (schematic core) | gain_db moved 0.1 dB |
| Device bypass | Faster still | gain_db moved 1 dB, not used |
| chgtol=1e-13 with a 150 ps cap | Main at tt with the extracted core from 216 to 162 s of user CPU | Against reltol=1e-4, trtol=1 and a 50 ps cap (1587 s at tt, 1488 s at ss_cold): gain_i_db and gain_q_db within 0.17 dB, gain_bb_db within 0.11 dB, settle_ns within 1.5 ns |
| A 200 ps cap | Faster at tt | settle_ns 6.5 ns late at ss_cold, not used |
| A 50 ps cap in the core testbench | About 12% more time | The 150 ps cap read the first-stage balance 0.5 to 0.6 dB high at ff_hot |

The balance figures of the whole-receiver decks move by up to about 0.12 dB against the tighter runs.

The trim and blocker testbenches run each of their two tones or cases as its own co-simulated run, because d_cosim cannot start twice in one ngspice run.

## CPU time of one whole-circuit run

The budget is 3 minutes of one core for one whole-circuit transient at tt. `make cputime` runs `signoff sim signoff/atrium.toml main` with `-j 1` at tt and at ss_cold. This machine's speed varies from day to day by as much as the differences below, so the figures compare only within one day.

| Commit | Circuit | tt (s user CPU) | ss_cold (s user CPU) | How it was run |
|---|---|---|---|---|
| cff209a | Schematic, sequencer co-simulated, before the tolerances above | 293 | | `make cputime` |
| 26bbca5 | Core extracted, 180 trim fingers | 310 | 421 | `make cputime`, two other simulations running |
| 3be0501 | Core extracted, 60 trim fingers, chgtol and 150 ps cap | 161.9 | 204.1 | one at a time |
| 92b87d1 | The same circuits | 103.3 | 102.6 | side by side, nothing else running |
| ad73e32 | Dummy switches in the later pipeline stages | 188.6 | | alone; 187.1 and 175.1 s side by side with c46cb95's 178.1 and 166.4 s |
| 7ba143b | The same circuits | 156.5 | 137.9 | `make cputime`, one after the other, with the noise study running three workers beside them |
| c0e797f | The same circuits | 223.6 | | alone, `signoff sim ... main --corner tt -j 1`, in the same hour as the next rows |
| 41e212b | Gain steps: tap multiplexer, the first stage's dummies, the re-arming sequencer | 235.5 | | alone; 251.6 s beside two copies, one with the multiplexer replaced by wires (243.0 s) and one without the first stage's dummies (242.2 s) |

## CI wall time

The budget is 30 minutes on 8 cores. Each figure is `bash .ci/run` on a fresh clone with an empty HOME unless it says otherwise.

| Commit | Wall time | Notes |
|---|---|---|
| 3be0501 | 1791 s | Core extracted in the receiver |
| 83b2195 | 1507 s | The same testbenches |
| 19a6314 | 1384 s | Model, trim search, noise, logic flow |
| 168515c | 1862 s | `make test`, with `make curves` running beside it for 9 minutes |
| c46cb95 | 1590 s | |
| 2230c5c | 1907 s | Over the budget: the planted pipeline fault reran the model testbench, block runs and a transistor run, at every corner (faults 435 s) |
| 41e212b | 1821 s | Over the budget by 21 s, with the gain steps; 196.0 CPU-minutes in all (below) |

## CPU time of CI, bench by bench

CI must stay within 180 CPU-minutes, so that a machine with 2 cores still finishes it within 120 minutes. Its last run took 179 CPU-minutes and 27.6 minutes on 8 cores, and a step testbench of about five whole-receiver runs at tt will add about 12 CPU-minutes.

The table was measured on commit c0e797f. Each testbench ran on its own at tt and at ss_cold with `signoff sim signoff/atrium.toml BENCH --corner C -j 1` (trim with `--samples 0`), and the core testbench with `signoff sim signoff/core.toml core`. For these runs ngspice and `build/venv/bin/python` were wrapped in `/usr/bin/time`, so that every block run, whole-receiver run and command has its own user plus system time, children included. A run's CPU time is that of its command, or of its deck and post script, without the 17 to 23 s that `signoff sim` spends extracting the drawn cells, which a signoff run does once. At most two runs went side by side, on a machine that ran other simulations at a load of 3 to 12, so the same deck varied by up to 25% from run to run (the LO block run took 33 to 57 s). The CI total takes ss_hot and ff_hot at the mean of tt and ss_cold, and every mismatch sample at tt.

| Testbench | Runs in CI | CPU per run at tt (s) | CPU per run at ss_cold (s) | CI total (CPU-min) |
|---|---|---|---|---|
| main | 4 | 130 | 151 | 9.3 |
| pd | 1, at ff_hot (97 s) | 84 | 76 | 1.6 |
| blocker | 4 | 357 | 350 | 23.6 |
| trim | 9, the four corners and five samples at tt | 328 | 325 | 49.1 |
| noise | 4 | 78 | 77 | 5.2 |
| pipeline | 8, four more for the pipeline fault | 69 | 67 | 9.1 |
| model | 4 | 204 | 206 | 13.7 |
| stab | 4 | 2 | 1 | 0.1 |
| startup | 8, four more for the kick fault | 5 | 6 | 0.8 |
| seqcycle | 2 | 273 | 281 | 9.2 |
| seq_sim | 2, one more for the ready fault | 4.5 | | 0.2 |
| seq_flow | 1 | 126 | | 2.1 |
| core (`signoff/core.toml`, 254 s at ss_hot and 271 s at ff_hot) | 4 | 338 | 324 | 19.8 |
| DRC, LVS, extraction and the LVS fault of `signoff/core.toml` | 1 | | | 2.1 |
| pytest | 1 | 254 | | 4.3 |
| venv, logic and layout | 1 | 42 | | 0.7 |
| signoff's own extraction, for the run and the pipeline fault's copy | 2 | 20 | | 0.7 |
| Sum | | | | 151.5 |

The sum falls 27.5 CPU-minutes, about 15%, short of the 179 of CI. In CI every core is busy, because `make test` runs both configurations side by side with one job per core each, while these runs shared the machine with at most one other of their own. Whole-receiver runs are known to move by that much with the load (see the table of one whole-circuit run above).

The command testbenches split as follows. The block runs are those of `atrium.blocks.measure_blocks`, and Python is the rest of the command: the trim search on the model, the noise estimate's arithmetic and the periodic noise analysis.

| Testbench | Corner | Block runs (s) | LO block run (s) | Whole-receiver runs (s) | Noise decks (s) | Python (s) |
|---|---|---|---|---|---|---|
| trim | tt | 49 | 40 | 276 | | 3 |
| trim | ss_cold | 40 | 33 | 281 | | 4 |
| noise | tt | 68 | 57 | | 3 | 7 |
| noise | ss_cold | 64 | 56 | | 6 | 7 |
| pipeline | tt | 68 | 56 | | | 1 |
| pipeline | ss_cold | 66 | 57 | | | 1 |
| model | tt | 53 | 44 | 150 | | 1 |
| model | ss_cold | 55 | 46 | 150 | | 1 |
| blocker | tt | | | 356 | | 1 |
| blocker | ss_cold | | | 349 | | 1 |
| core | tt | 52 | 42 | 282 | | 4 |
| core | ss_cold | 50 | 43 | 270 | | 4 |

Of the block runs at tt (model testbench), the gmc offset transient took 1.6 s, the switch sweep 1.4 s, the LO run 44 s, the port admittance 3.4 s (5.4 s with the test buffers on), the trim bank 1.1 s, the Gm-C transfer 1.1 s and the test buffer 0.5 s. On the block results of the model testbench at tt the trim search takes 2.0 s and the periodic noise analysis 1.7 s.

Most of CI's CPU goes into 35 whole-receiver transients (main 4, pd 1, blocker 8, trim 18, model 4), about 86 CPU-minutes, and the core testbench's four runs of two tones each, about 16 CPU-minutes. Then come the 29 sets of block runs (trim 9, pipeline 8, noise 4, model 4, core 4), about 27 CPU-minutes, of which the LO run is 23. seqcycle takes 9 CPU-minutes for 500 ns of lo_gen and the sequencer's cell netlist, and pytest 4.3.

### Savings

Two changes make room for the step testbench.

| Change | Before | After | Saved in CI (CPU-min) |
|---|---|---|---|
| The LO block run enables lo_gen at 2.5 ns instead of 10 ns and folds one period from 10 ns instead of four from 25 ns, so its transient ends at 12.5 ns instead of 35 ns | 22,225 Newton iterations at tt, 21,611 at ss_cold. Block runs of the pipeline testbench 55.7 s at tt and 58.8 s at ss_cold | 8,248 and 7,962 iterations. 27.3 and 28.2 s, run side by side with the runs before | 14.3, for 29 sets |
| pytest runs numpy on one BLAS thread (`tests/conftest.py`), where OpenBLAS started one thread per core | 254 s of CPU in 93 s | 53 s of CPU in 57 s | 3.4 |

The signoff runs set OPENBLAS_NUM_THREADS=1 for every command already, so only pytest ran on eight threads.

An en at 2.5 ns falls on the clock phase of the receiver's en at 10 ns, so the lines start in the receiver's phase (with en at 1 ns they came out half an LO period later, lo1 where lo3 had been). At tt and at ss_cold, the slowest corner for the enable latches, the lines have not started 2.5 ns after en and lie within 0.2 mV of their final shape 5 ns after en. The period from 7.5 ns after en lies within 0.05 mV of the mean of four periods from 15 ns at both corners, and each period repeats the one before within 0.06 mV, so the clk_seq divider leaves nothing that averaging would remove.

The accuracy was checked at tt and ss_cold. Against an LO run at reltol=1e-4, trtol=1 and a 1 ps step cap (230 s at tt, 194 s at ss_cold) the LO run before the change gave the same code and model figures within 0.0006 dB, and after the change the model figures lie within 0.0001 dB of those before. The trim, model, noise, pipeline and core testbenches at tt and ss_cold print the same code and the same transistor figures to every printed digit, nf_db and nf_periodic_db unchanged, model_gain_bb_db within 0.0001 dB, error_db within 0.00001 dB, and lo_phase_error_ps 0.003 ps larger.

These were judged and left as they are.

- A 10 ps step cap in the LO run would cut its CPU by another 40%, but it moved the folded lines by up to 23 mV at tt, the model figures by up to 0.002 dB, and the duty of lo2 and lo4 from 23.0% to 22.5%, which the tight run does not show and which changes the noise estimate's holding fractions.
- The other block runs take about 9 s a set together, 4.4 CPU-minutes in CI. The port admittance repeats the operating point for each of its 28 AC columns, which ngspice does before every AC analysis.
- The trim search (2 s) and the periodic noise analysis (1.7 s) are too small to matter, and so are the noise decks (3 to 6 s).
- main saving only v(rf) instead of its 20 vectors took the same 11,028 iterations and 1,783 time points over 100 ns, so the saved vectors cost no time. A time step argument of 100 ps instead of 20 ps changed nothing in seqcycle.
- seqcycle costs about 25 ms a time point, with 5.7 Newton iterations a point in lo_gen and the sequencer's cell netlist, and it costs the same without the co-simulated sequencer. A 250 ps step cap cut its iterations by 14% but moved the cell netlist's fast by 0.2 ns, as much as the skew that the row reads.
- The whole-receiver step cap and tolerances are recorded above against tight runs and stay. Their repeated runs (blocker's run without the blocker is main's, model reruns main) cannot share results, because benches share no results.
- The order and `-j` of signoff's runs change the wall time and hardly the CPU time. The flow (seq_flow) takes 2.1 CPU-minutes.

With both changes CI comes to about 134 CPU-minutes by this table, 151.5 less 17.7, and by the same ratio about 158 of CI's 179, which leaves about 22 CPU-minutes for the step testbench's 12.

A whole `signoff run signoff/atrium.toml -j 2` on commit 6ebadfd, with the same wrappers, passed every check (24 of 24 spec items, 3 of 3 faults) in 68.5 minutes and 131.8 CPU-minutes, at a load of 6 to 12 from other work. It ran every testbench as often as the table counts, picked codes 8, 4, 4 and 12 at tt, ss_cold, ss_hot and ff_hot and code 8 in all five samples, and printed the figures of the README. Its 25 LO runs took 22 s on average, and its whole-receiver runs 143 to 216 s against 130 to 194 s in the table, so you should compare CPU times only within one day and one load.

### With the gain steps

The gain steps add the step testbench (five whole-receiver runs side by side at tt, 839 s of user CPU together in a run at tt while the circuits were built, on a loaded machine, about 14 CPU-minutes), three port-admittance runs in each pipeline and noise testbench (about 4 s each, 36 runs in CI with the pipeline fault's), and a sequencer of 18 flops instead of 8, which made seqcycle about 366 s at tt and 348 s at ss_cold against 273 and 281 s.

`time bash .ci/run` on a fresh clone of commit 41e212b, with an empty HOME, CI=true and nothing else running, took 1821 s and 193.4 minutes of user and 2.6 minutes of system CPU, 196.0 CPU-minutes in all. That is over the 180 CPU-minutes and the 30 minutes that CI may take, and it stands in `signoff/pending`. The atrium configuration's spec group took 1600 s of it and its faults 122 s, and the core configuration's spec group 668 s beside them. At 2 cores the same work comes to about 100 minutes, within CI's 120. The room left is in seqcycle, which simulates lo_gen at 800 MHz only to make clk_seq, and in the number of jobs that the two configurations run side by side, which loads 8 cores with about 16 simulations.
