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
