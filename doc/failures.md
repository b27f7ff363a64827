# Design failures

Each entry gives what failed, why, and the fix. Every figure is from the schematic. Where an entry names no run, the figure comes from a block testbench run while the block was designed, which is not kept in the project.

## Gm-C stage and bias

- **Gate bias noise.** The four 0.6 Mohm poly gate resistors gave about 26 nV/rtHz at each gate at 10 MHz, an NF above 20 dB from them alone. Back-to-back diode-connected LVT PMOS pairs now bias the gates (27 Gohm at tt, 70 Mohm at ff_hot), and the bias noise at 10 MHz is 55.9 dB lower at tt on `benches/blocks/gmc_input.spice`. At ff_hot the pair falls to 70 Mohm, so the drop is only 20.6 dB there.
- **Pseudo-resistor gates float in an operating point.** In a DC solution ngspice's gmin set the gates rather than the pseudo-resistors (up to 1e14 ohm at ss_cold), so the gates sat 523 mV from vmid at ss_cold and the common-mode loops of stab never crossed unity gain. stab now holds each gate at vmid through 1 Gohm for its operating point, and the leakage check of gmc_input runs without the holders and with the transient fallback turned off, so a failed operating point stops the run.
- **Settling at 199 ns at ss_cold.** The gmc's own decay dominated (tau about 42 ns after the clamps release, the pipeline adding about 7 ns), and the bias was up by 50 to 53 ns. rx_seq now releases fast after 10 clk_seq cycles instead of 16. Releasing after 12 and 11 cycles gave 174 and 169 ns at ss_cold, and 10 cycles gives 165 ns.
- **Start-up at fs is near 90 ns.** At the crossed corner fs the regulator overshoots vreg by 16% and settles with a tau of about 40 ns, so startup reads 89.2 ns against the 100 ns limit and the 80 ns target. Doubling the error amplifier's tail gave 93.2 ns at fs and cut the margin at sf to 45.9 degrees, and doubling its mirror gave 82.6 ns and 49.1 degrees, so neither was kept. A main run at fs (schematic, gmc of this revision) still gave 43.4 dB of gain and settled in 155.5 ns.

- **Centre frequency followed the poly resistor.** A replica set by the constant-gm reference moved the complex pole by -20% and +14% over the corners, because gm followed the resistor corner. vreg is now set by a PTAT step above a low-density replica inverter, raised 4% by a divider, so the pole depends on resistor ratios.
- **Common-mode latch.** With L = 2 common-mode inverters the I outputs went to 0.91 V and the Q outputs to 0.32 V at tt, because the cross-coupled inverters close a positive common-mode loop between I and Q. The common-mode inverters now have 2 gm above the cross-coupling gm.
- **Miller effect on the input.** The load on each pipeline output was 32.5 fF at +10 MHz and 29.1 fF at -10 MHz, which skews the image balance read at that node. PMOS neutralisers from the opposite output now cancel the gate-drain charge, and the two sidebands differ by 0.2 fF at tt.
- **Reference ran only on its start-up kick.** The wide NMOS drain was wired away from the PMOS diode. Rewired.
- **Start-up took 110 ns.** The weak-inversion reference had 1 to 3 pF on its bias nodes and a weak pull-up. A 10 uA moderate-inversion reference, smaller mirrors and a stronger pull-up bring it near 50 ns.
- **vmid dipped 1.3% when the input ties opened** at ff_hot. A 0.5 pF MIM now holds vmid.
- **Power-down leakage.** The L = 0.35 LVT header leaked 8.1 uA at ff_hot. The header is now L = 1, and the logic inverters L = 0.35.
- **Regulator phase margin of 25 degrees** without compensation. The L = 1 header's gate now sets the dominant pole, for 58 to 65 degrees.
- **Testbench slips.** An alterparam placed after reset ran the previous tone, which looked like an oscillation in the blocker run; alterparam now comes before reset. Deck parameters named ln and sgn clash with ngspice functions and were renamed.

## Receiver

- **Whole-circuit run at 4.9 CPU-minutes.** About half of the devices were the 353 transistors of rx_seq. The benches now co-simulate rx_seq's gate netlist in Icarus behind kit cells (`spice/rx_seq.spice`), which cut one main run at tt from 274 to about 180 s of user CPU, both measured with the schematic core on a loaded machine.
- **Co-simulated RTL missed its reset.** Run as behavioural RTL, rx_seq never saw en fall, because en is low from time zero and lo_gen holds clk_seq low in power-down, so fast stayed low through the whole main run. The co-simulation now runs the synthesised gate netlist on the kit's functional cell models, whose resets are level-sensitive like the transistors', and `seqcycle` checks fast before the first start.
- **ngspice slowed down with XSPICE.** ngspice drops the truncation tolerance to 1 when any XSPICE device is present, and the first co-simulated main run took 516 s. `set xtrtol=20` keeps the tolerance at 20.
- **Co-simulation cannot run a second analysis.** trim and blocker run two transients with `reset` between them. After the reset d_cosim reported mismatched input counts, and in the receiver the second transient hung or ran on with a dead sequencer. Those two testbenches now include `build/rtl/atrium_rx_cells.spice`, a copy of the macro that make writes with the sequencer as kit transistors.
- **Co-simulation found no netlist from a deeper run folder.** The compiled netlist is named by a path six folders above each run, so runs put under `build/signoff/crossed/` failed to open it. `scripts/crossed.py` now writes its runs directly under `build/signoff`.
- **I/Q gains moved 0.3 dB apart with the co-simulation.** The kit buffer that received clk_seq loaded lo_gen's clk_seq driver with 2 fF instead of the 14.3 fF of the eight flop clock pins, which moved the balance of lo_gen's two dividers. Pin-load capacitors now make up the Liberty capacitance of the flops' pins, and gain_i and gain_q came back within 0.01 dB.
- **Extracted C0 carries an extra 114 fF.** The extracted npath holds about 114 fF between each C0's top and bottom plates besides the 2.5 pF device, consistent with Magic counting the metal4 top plate over the metal3 bottom plate through the capm layer. It was not investigated further, and every receiver row runs with it.

- **Whole-circuit run too slow.** The first main run at tt took 7.3 CPU-minutes, against 3 in the plan. Most of the time is device evaluation of the 353 transistors of rx_seq and the 235 of lo_gen at every Newton step. A truncation tolerance of 20 brings it to 4.7 CPU-minutes with gain_db within 0.1 dB; device bypass was faster still but moved gain_db by 1 dB and was dropped. With the final blocks, `make cputime` on commit cff209a measured 293 s, still over the 3-minute plan.
- **S11 missed at the ss corners at code 8.** The signoff run on commit cff209a gave -6.2 dB at ss_hot and -6.3 dB at ss_cold, against -10 dB. The high MIM corner moves the passband centre below the LO, and the trim testbench runs code 8 at every corner because the trim search is not built yet. The search over the 16 codes on the model comes with the model; the row stays in `signoff/pending` until then.

## LO generator

- **Short first LO pulse after a restart.** When en fell and rose again, the first lo1 pulse was a runt: 352 ps at tt, 169 ps at ss_cold and 201 ps at ss_hot against about 580 ps in steady state, on `benches/blocks/locycle.spice`. The start-up latches were gated by x1 and x2, which are both high in every gap, so several stages set in one half period and en1 rose about 150 ps into a p1 pulse. Each latch now sets only while its own phase is high, so en1 rises inside a whole p2 pulse and en2 inside the next p1 pulse. The first pulse after a restart now equals the steady width within 1 ps at every locked and crossed corner, over five starts at different clock phases.
- **Phases shifted when the start-up load moved.** Moving the start-up gates from x1 and x2 to p1 and p2 widened the phases by 3 to 7 ps and closed the gaps by 4 to 5 ps. The longer L = 0.16 p1 and p2 drivers now present the load that the start-up gates used to.
- **L = 0.16 drivers at the old width.** The phases narrowed by 5 to 14 ps and the gaps opened by 4 to 15 ps, by corner. The line drivers were widened from 7.6 to 8.2 um.
- **en1 late in its p2 pulse.** At ss_cold en1 rose 466 ps into a 555 ps p2 pulse. A wider NAND stack and output PMOS bring it to 360 ps.
- **Later stop after en falls.** en1 now falls about 115 ps after en, and a pulse that has started runs to the end of p1, so every LO output is low 489 ps after en falls at tt instead of 137 ps. No row covers it, and a stronger pull-up in the LO gates would cut that pulse into a runt.

- **NOR cross-couple gave a drifting gap.** A NOR cross-couple with a stacked PMOS pull-up gave a 90 ps non-overlap gap that grew 2.5 times from ff_hot to ss_cold. A NAND cross-couple with inverting phase drivers replaced it.
- **Wide first pulse.** Holding the clock split off until start left the first lo1 708 ps wide, because p1 started on the clock edge instead of waiting for p2 to end. The phases now run from en, and the LO NAND3 gates are enabled instead.
- **Divider latches hung mid-rail.** Minimum-size divider latches could not drive the LO gate inputs at ss_cold. The holding gates are now 1 um wide.
- **Input trip point moved with the corner.** A standard L = 0.15 input NAND moved its trip point from -10 to -88 mV across the corners, which pulled the phase widths up to 31 ps apart. The input gate is now an LVT NAND with L = 0.35.
- **Power-down leakage at ff_hot.** PMOS off-current at L = 0.15 is about 40 nA/um at ff_hot, so lo_gen alone drew 3.99 uA in power-down, and the receiver 4.07 uA in pd at ff_hot against the 5 uA limit. L = 0.16 on the large PMOS drivers and L = 0.18 on the keepers and clk_seq drivers cut lo_gen to 0.84 uA on locycle at ff_hot.
- **Testbench slips.** `vector(4)` in ngspice holds 0 to 3, not zeros, which corrupted averaged widths, and `{vdd}` cannot be used inside .control, so the block testbenches read the supply from a measure.

## Test buffers

- **Follower well tied to its source.** With the n-well on the source, the off output floated to about 0.8 V and the input capacitance was 2.4 to 3.6 fF, over the 2 fF allowance. A pull-down alone still gave 2.3 fF, because the well then sat at 0 V. The wells are now at vdd and an L = 0.5 um pull-down holds each output at vss when off, for 1.3 to 1.4 fF.
- **Balance moves when the buffers are on.** With the buffers on, balance_db at tt read 0.38 dB against 0.28 dB with them off (trim at tt, schematic), while the reading through the buffers differs from the pipeline outputs by under 0.002 dB. The cause is not settled. The buffers start with en, and each charges its 1 pF bus line at that moment. The trim testbench keeps them on, as the tester does.
- **Testbench slips.** A value set with `let` is lost when a later analysis starts a new plot, so the test buffer testbench carries the supply and the 3 dB level in shell variables. A trim run at a corner also runs the five mismatch samples unless `--samples 0` is given.

## Drawn core

- **First-stage image balance at 1.0 to 1.2 dB.** With the trim search in place the core testbench still read 1.11 dB at ss_cold (code 3) and 1.24 dB at ff_hot (code 10), against 1.14 and 1.21 dB at code 8, because the first stage's balance is almost flat in code. Part of it was the simulator: a 150 ps step cap read the first-stage nodes' balance 0.5 to 0.6 dB high at ff_hot against a 50 ps cap (schematic core, 1.44 against 0.82 dB), and on the extracted core at ss_cold the 50 ps cap read 1.04 dB and a run at reltol=1e-4, trtol=1 and a 50 ps cap 1.01 dB. The rest is the first stage following its moving RF plate through its window: the model put it at 1.02 dB at ss_cold, and found that a wider first-stage switch and a larger C_m1 both cut it. On the schematic core at ff_hot with the 50 ps cap, C_m1 of 118 fF with 2 um switches read 0.49 dB and with 4 um switches 0.46 dB, against 0.82 dB as drawn. pipe_first now has 118 fF (7.5 um) units and 2 um switches, the npath dummy stages follow it, and the core testbench runs with a 50 ps step cap, which cost about 12% more time. The extracted core then reads 0.49, 0.64, 0.63 and 0.50 dB at tt, ss_cold, ss_hot and ff_hot, and main at ss_cold gained 0.4 dB with settle_ns 166 ns.

- **Receiver beats at ff_hot with the extracted core.** With npath, pipe_first and trim_bank extracted in the receiver, main at ff_hot read settle_ns 291 ns against the 200 ns limit, ready_margin_ns -111.9 ns and gain_bb_db 21.6 dB, and trim at ff_hot read balance_db 1.06 dB and irr_db 12.1 dB, while tt, ss_cold and ss_hot met every row (CI run on commit 26bbca5). The output envelope beat at about 10 MHz. Cause: in the drawn npath the lo1 bus ran 0.6 um beside the vout_p bus for 280 um, 17.4 fF of coupling from one LO phase into one RF node, against under 1.7 fF from any other LO bus to either RF node. Main at ff_hot on the extracted npath alone (the other leaves as schematics, circuits of commit a00929f) read settle_ns 261 ns with the 16 fF couplings between neighbouring LO buses moved to ground, and 139.5 ns with the LO-to-RF couplings moved to ground instead, against 141 ns with every coupling moved to ground. Fix: vss shields now run between the RF buses and the LO buses and between every two LO buses of npath, which leaves at most 0.8 fF from any LO bus to either RF bus and 39 to 46 fF from each LO bus to vss. With the three extracted layouts in the receiver, main at ff_hot reads settle_ns 140 ns, ready_margin_ns 39.1 ns and gain_db 40.3 dB, and trim at ff_hot balance_db 0.15 dB and irr_db 33.0 dB (single runs while the fix was made, before the trim fingers were widened).
- **Core balance over 1 dB at code 8.** The extracted core's first-stage balance at code 8 was 0.89 dB at tt, 1.10 dB at ss_cold, 1.14 dB at ss_hot and 1.23 dB at ff_hot (CI on commit 195431b), and with the shielded npath and the 30 um trim fingers 0.78, 1.14, 1.16 and 1.21 dB (CI on commit 3be0501), where the match-centring code of the extracted core is 6, 2, 2 and 10. The first stage sees the passband's offset more than the pipeline outputs do. The figure also moves with the simulator's step cap: the same core testbench at tt read 1.33 dB with a 200 ps cap, and 0.88 dB at reltol=1e-4, trtol=1 and a 50 ps cap (2351 s of CPU). It waits for the trim search, which picks the code per part, and stays in `signoff/pending` until then.
- **S11 row left stale on the open list.** Once the receiver ran the drawn leaves as schematics, S11 at code 8 met -10 dB at both ss corners (-10.56 and -10.43 dB), so its open-list row had nothing under it and was removed before the final CI.
- **Extracted trim switches cost CPU.** The trim bank's 180 switch fingers of 10 um extracted as 180 transistors where the schematic had eight with a multiplier, and with the whole core extracted one main run took 310 s of user CPU at tt and 421 s at ss_cold (`make cputime`, commit 26bbca5, on a machine running two other simulations). With the same extracted netlist but its fingers merged by hand into eight devices, main at tt took 233 s against 320 s, so the fingers cost about 90 s. The trim switches gate a static code, so their poly length costs nothing: they are now 30 um fingers, 60 in all, and the bank grew from 64,798 to 79,118 um2.
- **Extracted MIM units move the match centre down.** Magic's extraction adds about 4.5% between the plates of every MIM unit (81 fF on each 1.81 pF trim unit, 114 fF on each 2.5 pF C0), so the extracted tank resonates lower than the schematic. On the front-end testbench with the three extracted layouts (`signoff sim benches/corners.toml frontend`, one run at each corner while the core was mended) the best code is 6 at tt, 2 at ss_cold, 2 at ss_hot and 10 at ff_hot, against 7, 3, 4 and 12 on the schematic sweep (`make trimsweep` on 23c88f9, a table since replaced by `doc/trim_window.md`), and S11 at code 8 reads -15.2, -7.8, -7.9 and -18.9 dB. In the receiver the trim testbench reads -7.44 dB at ss_cold and -7.53 dB at ss_hot at code 8 (CI on commit 3be0501). The bank stays centred on the schematic, whose MIM value is the kit model's, because the added capacitance scales with each capacitor's area (about 0.09 fF/um2 on both unit sizes), as metal4 over the metal3 bottom plate would, and is likely an extraction artefact, though it was not checked against another extractor; S11 at code 8 is on the open list until the trim search picks the code for each part. The best codes stay within 2 to 13 at the locked corners either way, and on the extracted front end at the crossed corners ff_cold_highv (9), ss_cold_rclow (10) and ff_hot_lowv_rchigh (2, at the edge).
- **Receiver run over 3 CPU-minutes with the extracted core.** With the 30 um trim fingers main at tt still took 216 s of user CPU (ngspice's own count, five runs side by side). About 6 Newton iterations per time point and a 100 ps step cap set the cost. A charge tolerance of 1e-13 C removed nearly every rejected time point, and a 150 ps step cap brings one run at tt to 162 s on an otherwise idle machine. A 200 ps cap gave 160 to 170 s at tt, but at ss_cold it needed more iterations per point (275 s against 201 s with a 100 ps cap) and read settle_ns 173 ns where a run at reltol=1e-4, trtol=1 and a 50 ps cap read 166.5 ns, so it was not kept. `signoff/atrium.toml` gives the accuracy of the kept tolerances against those tight runs.
- **CI at the edge of its 30 minutes.** With the extracted core `bash .ci/run` took 1791 s on 8 cores (fresh clone of commit 3be0501), and 1507 s on commit 83b2195 with the same testbenches. The blocker testbench's two transients with the sequencer as transistors were tried as one 760 ns co-simulated run with the blocker starting at 410 ns: it took 677 s of user CPU at ss_cold, not clearly less than the two runs (818 s of wall time in that CI, on a machine that both configurations shared; their CPU time alone was not measured), and read -0.46 dB against -0.52 dB, so it was not kept.
- **First-stage output below vss.** pipe_first had no charge dummies, so s1's running DC sat at -14.7, -10.9, -11.3 and -16.7 mV at tt, ss_cold, ss_hot and ff_hot, which a gain step tapping s1 would carry to the Gm-C gates. Stage 2's 0.79 um s2 dummies took part of it back further down, which left s2 at -4.7 to -7.4 mV and pb at -3.6 to -7.5 mV. Every figure in this entry and the next four is the mean over 200 to 400 ns of each path on a copy of the core testbench with the stage nodes saved, at the codes 8, 4, 4 and 12, with the core extracted unless it says otherwise. pipe_first now has 1.15/0.15 um dummies on the s1 side of each switch, driven by a local inverter of each LO line, and stage 2's s2 dummies are back at their default 0.42 um. s1 reads -1.3 to -1.4, -1.4 to -1.5, -1.6 to -1.8 and +1.0 to +1.5 mV, s2 +1.1 to +1.3, +0.6, -0.2 to +0.2 and +5.7 to +6.4 mV, and pb +0.1 to +0.4, -0.5 to -0.7, -1.8 to -1.9 and -0.9 to -1.9 mV. bb stays at -2.1 to -3.5 mV.
- **Dummies weaker once drawn.** 1.1 um dummies on an inverter of pipe_stage's size (0.84 and 0.42 um, L = 0.35) put s1 at -1.6 to +1.3 mV with the schematic cell, but at -4.2 to -0.5 mV once the cell was drawn and extracted, weakest at the ss corners. The drawn inverted lines carry about 11 fF of wiring beside the dummy gates. On ideal 100 ps LO edges the pull-up then reached half swing 495 ps after the LO fell at ss_cold, so the dummies were still turning on when stage 2 connected s1 to s2. The pull-down took 228 ps at ss_hot, so the dummies released their charge late in the switch's window, and some of it stayed on s1 when the switch opened. The inverter is now twice pipe_stage's (1.68 and 0.84 um), which brings those delays to 309 and 126 ps. With the shield of the next entry this lifted s1 at ss_hot from -4.0 to -4.2 mV to -1.9 to -2.2 mV with the same 1.1 um dummies, and 1.15 um centres s1 between the corners.
- **I and Q dummies apart at ss_hot.** With the stronger pull-up alone, s1 read -4.1 mV on I and -3.0 mV on Q at ss_hot. The two inverted buses ran side by side with 3.3 fF between them, and each line's edges pulled on the other path's dummy gates. A vss shield between them leaves 0.2 fF, and I and Q now agree within 0.25 mV at ss_hot.
- **Dummies on the N-path side made bb worse.** Dummies of the same size on the bb side as well moved bb from -2.86 to -3.07 mV at tt and s1 by -1.3 mV (schematic first stage), so none are drawn there. bb is held by the 76 ohm N-path switch and 2.5 pF, and its offset comes from the N-path switches themselves, which the first stage's dummies do not change.
- **s2 above vss at ff_hot.** Once the first stage had its dummies, stage 2's 0.79 um s2 dummies lifted s2 to +7 to +20 mV (schematic first stage, 1.1 um dummies). At 0.42 um, the kit's smallest nfet width, s2 still reads +5.7 to +6.4 mV at ff_hot, where it sits 4.8 to 4.9 mV above s1 against 1.7 to 2.6 mV at the other corners. A gain step that taps s2 needs a change to pipe_stage's dummies, which was not made.
- **Core balance picked one code lower at ff_hot.** With the first stage's dummies the trim procedure on the model picks code 11 at ff_hot instead of 12, and the first-stage balance as the tester reads it rose from 1.03 to 1.25 dB there, while the pin reading stays at 0.29 dB (`signoff run signoff/core.toml` on commit 2d0e619, against `signoff sim signoff/core.toml core` at each corner on commit c0e797f). At a fixed code the dummies lower the tester reading by about 0.02 dB: code 12 reads 1.03 dB before and 1.01 dB after, and code 11 1.27 and 1.25 dB (core testbench at ff_hot). The pick was already near its edge, as the source tilt of -0.2 dB picked code 11 before (`doc/trim_window.md`). The row stays in `signoff/pending`.

- **Generator size limit.** The kit's MIM generator draws at most 30 um a side, so C0 became two units and the trim bank 1.81 pF units.
- **Device placement off by the ring.** The generator places a device by its fixed bounding box, not its p-well, so every nfet of the first pipe_first draft sat 0.265 um off and LVS found opens and shorts. The placement offsets now come from the generated cells' bounding boxes.
- **MIM spacing to other metal3.** A via stack's metal3 under a top-plate connection sat 0.45 um from the bottom plate, against 1.34 um from the capacitor and 1.2 um between bottom plates. The stacks now sit 1.6 um or more away.
- **Bottom-plate contact shorted the trim bits.** The generator runs a metal4 bottom-plate contact up the right edge of every unit, and metal4 bridges between the top plates of neighbouring columns crossed it, which shorted vin_p to vin_n. Each column now reaches its switches through its own via stack, and the column pitch grew from 31.5 to 32.5 um to clear that contact.

## Model and trim

- **Gm-C gates off vmid in an operating point.** The model's first Gm-C block run took the AC transfer at a DC solution, in which junction leakage set the floating gates 78 mV below vmid at tt, and it gave 14.9 dB at +10 MHz against 19.4 dB from main at tt. In the receiver the tie switches set each gate and the pseudo-resistor holds it far longer than a run. The block runs now hold each gate at vmid plus the offset that a short transient of the gmc measures after fast falls, through an inductor that is open at any signal frequency, and the transfer reads 19.8 dB.
- **Model gain 0.4 dB high** (mended later, see "Gm-C gates below vmid after release"). In the receiver the pipeline outputs sit about 34 mV below vss after the clamps release (main at tt), which pulls each gmc gate 6 to 14 mV below vmid through the coupling capacitor, while the gmc's own block run leaves it 2.5 mV below. The model therefore reads the Gm-C stage's gain a little high: model_gain_db exceeded gain_db by 0.42 dB at tt and 0.37 dB at ff_hot in the first model runs, inside the 1 dB of model_agreement, and the gain to the pipeline outputs agreed within 0.03 and 0.30 dB. It was left as it was until the gate offset was mended.
- **Model harmonics demodulated at the wrong frequency.** The first switched-network solver took the IF coefficient of each node at the shift alone instead of at the tone plus the shift, and read S11 as -0.2 dB. The 25% duty test with a known sinc(pi/4) answer caught it.
- **Planted pipeline fault caught by a hair.** The first planted slip typed only the width of the last stage's capacitor as 19 um, ten times its area. The model's gain to the pipeline outputs fell to 19.3 dB at tt with the 59 fF first stage, and with the 118 fF first stage to 19.7 dB at ff_hot and about 20 dB elsewhere, so the pipeline_gain row would have caught it at one corner by a few tenths of a dB. The planted slip now types both sides as 19 um, and the model reads 5.0 dB at tt.
- **Co-simulated sequencer missing in a fault's copy.** rx_seq named its compiled netlist by a path relative to a run folder six levels below the project's root, and in the copy where signoff plants a fault the run folder sits deeper, so the planted pipeline fault's four main runs could not open the netlist and gave no figure (`make test` on commit dfb2478). The decks that run the sequencer now define its d_cosim model with the netlist under $ROOT, which signoff links into each run folder, and the command testbenches link it the same way.
- **Model ran the later stages on the first stage's switch.** The switch block run measured pipe_first's switch and the model used it for all five stages, which was right while every pipeline switch was 1 um. Once pipe_first's switches grew to 2 um (393 ohm at tt against 821 ohm for the later stages' 1 um), the model ran stages 2 to 5 on switches half their real resistance; `make test` on commit dfb2478 still read model_agreement at 0.24 to 0.59 dB, but on the wrong later stages. The block run now measures a pipe_stage switch as well, and the model gives stage 1 and the npath dummy stages the first-stage switch and stages 2 to 5 their own.
- **Block runs unreadable.** ngspice prints a one-point analysis as name = value lines and a sweep as a table, and a DC sweep's scale is v-sweep, not time. The block runs read both forms and the scale by position.

## Passive front end

- **Trim sweep at ff_cold_highv did not finish.** At ff, 1.98 V and -20 C every code's operating point needed dynamic gmin stepping, and the sweep, whose sixteen codes run one after another in one ngspice run, took about 7 CPU-minutes a code; it was stopped after about 13 CPU-minutes (`make trimsweep`, circuits of 23c88f9). `frontend.spice` now takes `only_code`, and `make trimsweep-slow` runs the sixteen codes as separate runs side by side and forms the summary in `scripts/trimsweep.py`: on the front end with the three drawn leaves extracted the best code there is 9, with S11 -27.4 dB and balance 0.29 dB, and code 8 gives -20.5 dB (commit 9aeea87, a table since replaced by `doc/trim_window.md`). The same target ran the crossed corners at the capacitor extremes on the extracted front end: best code 10 at ss_cold_rclow and 2 at ff_hot_lowv_rchigh, S11 -18.3 dB at both. Those code sweeps on transistors were replaced by the trim window on the model (`make trimwindow`), which sweeps every corner and sample in a few minutes.
- **Trim bank centred on balance, not on the match.** The fixed centring capacitance put the best-match code near 1 at tt and below 0 at the high capacitance corner, so S11 at code 8 was -6.3 dB at ss. The bank now holds 12 fixed units across the coil ends and binary bits of 1, 2, 4 and 8 units of 1.81 pF on each end, and the code sweep of that time (`make trimsweep`, since replaced by `make trimwindow`) found the best code at 7 at tt and between 3 and 12 at every corner swept.
- **First re-centred unit too small.** With a 1.77 pF unit code 8 was best at tt but ff_hot needed code 13, on the edge of the range, because the low capacitance corner scales the whole 64.6 pF, C0 included, and moves the best code by about 4.7 codes. The 1.81 pF unit, the largest that the kit's generator draws as one 30 um square, moves tt to code 7 and leaves about one code of margin at both capacitance corners.
- **Front-end testbench read 6 dB low.** A real tone's integral holds half its amplitude. It was caught against the receiver's gain_bb_db and fixed in the deck.
- **C0 too large for the generator.** A 35.2 um C0 exceeds the 30 um limit of the kit's MIM generator, so each C0 is two 24.84 um units.

- **No passband near the LO.** With no input capacitance Z_in at 410 MHz was 1.8 + j13.8 ohm (S11 -0.6 dB), because the N-path adds no net capacitance at the LO and the 5 nH coils need about 64.6 pF per coil end to resonate. The trim bank now holds a fixed 27.4 pF between the coil ends (54.8 pF to vss per end) beside its four bits.
- **Low gain with equal 20 fF stages.** The pipeline outputs reached only 19.1 dB, and stage 1 added 1.8 dB over the N-path baseband, because charge sharing between equal capacitors is too slow for a 10 MHz IF. The capacitors now taper from 59 fF to 8 fF.
- **Balanced code far from the S11 centre.** With C0 = 1 pF and a 150 fF first stage, S11 at 410 MHz was -8.6 dB at the code that balances the image, because balance is almost flat in code and the uneven input tank offset it by about 1 dB. C0 = 2.5 pF and a 59 fF first stage give -12 dB at that code on the front-end testbench.
- **Fast pipeline switches lost gain.** 2.5 um switches (0.3 kohm) cost 0.4 to 0.5 dB at the pipeline outputs, because they track the moving RF plate and keep its value at the end of the window instead of its average. The switches are now 1 um wide (0.8 kohm).
- **Echo of a parameter voided a run.** Echoing a .param with `$&` inside .control voided the ngspice run under signoff. The trim testbench now reads the code through `.csparam`.

## Production trim, gate offset and noise

- **Trim signed off a code that a tester would refuse.** The trim row read the image balance over the pin voltage at each tone, about 0.01 dB per code, while the procedure's own readings, taken at equal available power like a tester's, carry the match's tilt of 0.2 to 0.4 dB per code. Maximising the summed reading within 1 dB put the pick on the edge of the tester's window: code 10 at ff_hot, where the transistor run read the tester's balance as 1.12 dB. The trim testbench now judges the larger of both readings, and the procedure picks within a guard band of the tester's balance. A first guard of 0.6 dB picked code 5 at ss_cold (S11 -11.5 dB) and code 14 at ff_cold_highv (-11.75 dB), under the 2 dB S11 margin, and 0.65 dB was chosen on the circuits of commit cdd2af5. Once the pipeline's dummy switches were in, 0.65 dB picked code 14 at ff_cold_highv (S11 -11.7 dB on the model) where code 13 reads 0.66 dB and keeps both margins, so the guard is now 0.68 dB, below the 0.7 dB that keeps 0.3 dB of balance margin (`make trimwindow` on commit 2f293d6).
- **A coherent capture failed every part.** The procedure wanted the last sample on a whole number of IF periods, so 400 samples at 1 ns or 4096 samples at 409.6 MS/s read as truncated. Both capture forms are accepted now.
- **Far codes failed the gain window.** A window of +/-6 dB around one expected gain rejected ss_hot code 15, 4.4 dB low on the model. Each reading is now judged against the part's own largest reading, with a 10 dB floor.
- **Window bench tilted the source one way only.** `math.copysign` applied +0.2 dB for both tilts, which the identical tilted picks at tt and ss_cold showed before anything was committed.
- **First-stage balance over 1 dB as the tester reads it.** With core.balance_db taken as the larger of the pin and the tester reading, the drawn core read 1.30 dB at tt (code 8) and at ff_hot (code 12) on the circuits of commit ca82aa3 (`signoff sim signoff/core.toml core`), while the pin reading was 0.50 and 0.52 dB. On the model the first stage alone reads 0.5 to 0.7 dB over the pin, the whole chain -0.25 to -0.44 dB, so at the code where trim centres the chain's tester reading the first stage sits about 0.85 dB above it. Three guard bands were tried on the model: 0.65 dB (1.26 to 1.56 dB at every corner and sample), 0.3 dB (0.98 to 1.19 dB, with S11 at -11.5 dB at ss_cold) and 0.1 dB (ss_cold moves to code 6, where S11 misses at -9.85 dB). No guard meets the core row and S11 together at ss_cold. With the dummy switches in the later stages the model puts the first stage at 0.89 to 1.14 dB at the picks (`doc/trim_window.md`). Closing it takes a change of the first stage or of the match's tilt, which belongs with the noise architecture's redraw of the core, and the row stays in `signoff/pending` with its figures.
- **Gm-C gates below vmid after release.** The pipeline outputs ran 34.6 mV (I) and 27.2 mV (Q) below vss after the clamps released (main at tt, commit c46cb95), because each switch's charge injection is a DC current into its nodes that flows back along the switched chain. The node DCs built up along the chain, -2.8 mV at the N-path node, -13.8, -22.7, -30.2 and -40 mV at stages 1 to 4, so most of it came from stages 2 to 5. Dummy switches on an inverted LO line in each later stage take the charge back. Attempts on scratch runs of 210 ns: half-size dummies with the 1 um switches left pb at -19.9 mV at tt and +0.5 mV at ff_hot; a wider stage-2 dummy reached 0 mV at tt but +27 mV at ff_hot; slow-falling switch drivers cost 1.4 dB of gain; 0.42/0.3 um switches with 0.42 um dummies left about 10 mV of spread between corners; a 1.5 um last switch reversed the spread. The channel charge splits differently by corner, so no set of dummies nulled every corner until a 1.1 um last switch balanced the trend of the narrow stages (pb at -1.0 mV at tt, -3.7 mV at ss_cold, +1.8 mV at ff_hot).
- **Bias still moving at release.** With fast falling 50 ns after en, vmid was still up to 12.7 mV above its final value at ss_cold, so even a pipeline output at vss left the gates 9 to 10 mV high. rx_seq releases on its 12th edge now, which leaves 1.2 to 1.8 mV, and ready moved from the 36th to the 38th edge because at the 36th the ready margin at ss_cold was 3.0 ns.
- **Gm-C tie dummy over-corrected.** The dummy had the tie's width at half its length, twice the tie's overlap, and left about 1.5 mV on each gate. The tie is now 0.84/0.3 um and the dummy 0.42/0.3 um.
- **Start-up slower at ff_hot.** The wider ties dip vmid by 6.8 mV (1.04%) when they open, so bias_ns at ff_hot grew from 47.7 to 60.1 ns, within the 100 ns row and over the plan's 55 ns.
- **Main run dearer.** The 48 devices of the dummy switches and inverters cost about 5% of CPU. One main run at tt took 188.6 s of user CPU alone and 187.1 and 175.1 s side by side with the previous commit's 178.1 and 166.4 s, on a machine whose load moves single runs by about 10% (`doc/runs.md`).
- **Model misses the dummies.** The model's pipeline gain error at tt grew from 0.07 to 0.26 dB, because the AC block run sees every dummy on and the model does not switch them. The output gain error fell from 0.57 to 0.11 dB, because the block run and the receiver now share the gate bias.
- **Periodic noise analysis rejected the ports at the ss corners.** The Gm-C input's differential conductance at pb is negative there (-8.9 and -10.2 nS), so the port admittance is not passive. Only its passive part counts as thermal noise, the rest is printed as periodic_ports_active_ns, and the Gm-C stage's own noise is its own term.
- **Van Loan's exponential overflowed.** The coupled coil halves give ||A h|| near 25,000 in one step, so e^{-Ah} overflows. Each step is halved until ||A h|| is below 0.5, summed by its Taylor series and joined by doubling.
- **Time-domain check read low.** A rectangular window biased the periodogram by -2.5 to -5% at the lowest bins. A Hann window fixed it.
- **First noise studies misled.** Centring each candidate's bank on its S11 minimum left 22 of 162 candidates with the tester's balance zero above code 15, and the lowest-noise ones at S11 of -6 to -9 dB. Scaling the first stage with the rest closed the match. A window that counted only S11 and balance let a candidate lose 4.1 to 4.4 dB from 1 to 10 MHz. The study now centres the bank on the trim window, keeps stage 1, and counts a window only where the picked code keeps every other margin.
- **Noise figure out of reach by sizing alone.** The noise architecture study (`make noisestudy` on the circuits of commit a961f98, `doc/noise_study.md`) stands as the recorded attempts for the noise_figure row: 270 sizings at tt and 60 at every corner, each at the code the procedure picks. Today's sizing reads 16.5 to 18.6 dB on the periodic analysis. The proposal (`doc/noise.md`), three stages of 118, 70 and 50 fF with 1.68/0.3 um middle switches, C0 of 1.25 pF and L3/L2 of 5, reads 14.1 to 16.1 dB with every trim-window margin kept. Five stages of 118, 280, 200, 160 and 120 fF with a Gm-C input twice today's read 12.2 to 13.8 dB but lose 5.7 to 6.5 dB from 1 to 10 MHz and load pb with 40 fF. The first study on the circuits before the dummy switches (commit 444a6f4) proposed three stages of 118, 90 and 50 fF with 1 um switches at 13.3 to 15.4 dB. No sizing came within 4 dB of 8 dB.
- **Every sizing over the pb load budget.** The last stage's dummy switches sit on pb, and the model puts the load there at 30.2 fF at ss_hot for today's sizing and every candidate, 0.2 fF over the 30 fF budget, so the study's strict margin test passes none. The proposal is judged with that load taken as today's.
- **CI over its 30 minutes.** `bash .ci/run` on a fresh clone of commit 2230c5c passed in 1907 s, of which the planted faults took 435 s, because the pipeline fault reran the model testbench (block runs and a whole-receiver run) at every corner. The row model_pipeline_gain now reads the same figure from a testbench of block runs and the model alone, which the fault reruns in about a minute a corner.

## Gain steps

- **Narrow tap switch lifted pb at ff_hot.** With a 0.42/0.15 um switch (about 2 kohm) between pb and the Gm-C load, pb ran at +10.5 mV (I) and +8.7 mV (Q) at ff_hot, against about 0 mV with the load on pb directly, and the Gm-C gates ended 6.0 mV above vmid, over the 3 mV of the gate_offset row (main on the circuits of commit dc92a70, and a scratch copy with the multiplexer replaced by wires, which read 1.46 mV). The Gm-C load lagged pb's LO-rate edges behind the switch and changed how the last stage's channel charge split between s4 and pb. A 1.5 um switch (0.6 kohm) reads 1.06 mV at ff_hot and 2.27 mV at tt, and 3 um read 2.13 and 1.93 mV with 0.4 dB less gain.
- **Taps s1 and s2 far from the clamp level.** At tt the gates ended 6.4 mV below vmid at step 1 and 5.7 mV below at step 2, because s2 and s1 ran at -13.5 and -11.1 mV (I and Q) against -1.8 and +1.5 mV at pb and -2.7 mV at the N-path node (step testbench at tt on commit dc92a70). pipe_first had no charge-cancelling dummies, and stage 2's next-side dummies had been widened to take its charge back further down the chain.
- **A differential clamp lost the plates' level.** Shorting each tap pair together instead of clamping it to vss made the gate offset independent of the tap's DC on a Gm-C block run with a 160 fF tap (1.9 mV at 0 and at -13 mV). On an 8.4 fF tap behind 300 kohm it left the gates 16.8 mV low, because nothing held the tap while vmid rose at enable and coupled through the coupling capacitors, so the tap was still 33 mV high at release. The clamp to vss stays.
- **pb high again once s1 was fixed.** With pipe_first's dummies s1 and s2 came up to near vss, and pb followed: +2.0 mV (I) and +3.0 mV (Q) at tt and +4.9 mV at ff_hot, with the gates 4.5 mV above vmid at tt (step testbench and main on commit 51ef98e). Narrower pb-side dummies in the last stage lower pb most at tt and ff_hot, where the switch's charge is largest: 0.47 um left 3.1 mV at tt, 0.40 um is below the kit's smallest nfet width and has no model, and 0.42 um reads 2.17 mV at tt, 0.41 mV at ss_cold, 1.27 mV at ss_hot and 1.27 mV at ff_hot (scratch copies of 51ef98e).
- **Gain-change testbench changed nothing.** Its pin changes were set before the fixture's own defaults, and the last .param of a name wins, so the first run held step 0 and found no falling ready. The deck now sets them after the fixture.
- **Gain-step table lost a mode and judged the wrong code.** `make gainsteps` and `make gainchange` started together, each read the record at its start and wrote it at its end, so the later one dropped the other's figures. The script now reads the record again before it writes. The first `make gainsteps` also ran every corner at code 8, where S11 at ss_cold is -7.2 dB untrimmed, and counted the run as failed because `signoff sim` judges the tt rows at that corner too. The steps now run at each corner's trimmed code, and only a bench that printed nothing counts as failed. The next run failed at every corner because signoff passes `--at code=8` as 8.0 and names the run folder after it, so the bench now reads the code as a number and checks it against the bank's codes, and the script finds the folder by its corner.
- **Gain pin load over a D pin.** A kit buf_1 input (2.10 fF) is larger than the flop's D pin (1.98 fF) that the co-simulation wrapper stands for, so the gain pins are received by buf_2 (1.73 fF) with 0.25 fF beside it.
- **Icarus stopped on the reference model.** An unpacked-array assignment in the sequencer's reference model ended compilation with "Sorry: cannot evaluate VEC4 expression" and a crash. The model uses two plain stages instead.
- **seqcycle gave no figures at first.** It measured crossings past each output's last one, and a failed measure voids the run. Each output is now measured only up to its last crossing on the cell netlist. A first version of the deck also left out the gain pins' step to code 2, which showed as four sel0 crossings instead of five.
- **The clk_seq load more than doubled.** The re-arming sequencer has 18 flops against 8, so its clock pins load lo_gen's clk_seq driver with 32.2 fF instead of 14.3 fF. The block runs and the core testbench carry the new load, and the model's LO phase error at tt reads 9.6 ps against 4.8 ps before, with the I and Q gains still within 0.1 dB of each other at tt.

## CI time

- **The LO block run took half of every set of block runs.** It ran four LO periods from 25 ns after an enable at 10 ns, 22,225 Newton iterations at tt. It now enables at 2.5 ns, on the same clock phase, and takes one period from 10 ns (8,248 iterations). The folded lines move by less than 0.05 mV and the model's figures by less than 0.0001 dB. An enable at 1 ns put the lines half an LO period late, a start at 8.5 ns was off the 2.5 ns grid, and an enable 2.5 ns before the window caught the LO before it started.
- **pytest spun on many threads.** OpenBLAS started a thread per core on the model's small matrices, so the tests took 254 s of CPU in 93 s of wall time. `tests/conftest.py` keeps them on one thread (53 s of CPU).
- **A timing run mixed two versions of the code.** A `signoff run signoff/core.toml` ran one corner on an edited `atrium/blocks.py`, because each command testbench imports the tree's code when it starts. That corner was run again, and no file was edited during a timed run after that.
- **CI over its CPU and time with the gain steps.** With the LO block run and pytest's threads giving back about 17.7 CPU-minutes, the step testbench, the larger sequencer and the step admittances still took CI to 196.0 CPU-minutes and 1821 s (`time bash .ci/run` on commit 41e212b), against 180 CPU-minutes and 30 minutes. The figure stands in `signoff/pending` with where the room is.
- **One main run over 3 CPU-minutes.** A main run at tt took 235.5 s of user CPU alone on the circuits of commit 41e212b. The circuits of commit c0e797f, before the gain steps, took 223.6 s in the same hour, and copies without the multiplexer or without the first stage's dummies took 243.0 and 242.2 s, so the steps cost about 5% and the machine ran slower than on the day of the 156.5 s figure. It stands in `signoff/pending`.
- **s2 high at ff_hot with the Gm-C stage on it.** At step 1 s2 runs 9.4 to 9.9 mV above vss at ff_hot (about 6 mV without the Gm-C load), and the gates end 5.03 mV from vmid there, while stage 2's and stage 3's dummies on s2 are already at the kit's smallest width (`make gainsteps` on commit e5c35f4). It stands in `signoff/pending` until pipe_stage's dummies for stage 2 are changed.
