Design review
=============

The plan of atrium-pipe was reviewed before design by reviewers who had only the specification and the plan, and again later from the plan and the specification alone. Each finding below was shown with a failing case. The table gives the fix taken in this design and the test or run that covers it. A run named here is a bench of ``signoff/atrium.toml`` unless it says otherwise, and a finding whose cover is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - DR1
     - Q+ sampled a quarter period after I+ makes I + jQ rotate towards -10 MHz for the wanted tone, so the complex pole at +10 MHz rejects it by about 14 dB. Real DFTs of I and Q alone cannot see this.
     - serious
     - Q+ is the node sampled by LO4 and the Q pipeline runs on LO2 and LO4 (``spice/npath.spice``, ``spice/pipeline.spice``).
     - main prints ``sideband_db`` at every corner. ``tests/test_measure.py`` checks that a swapped Q flips its sign.
   * - DR2
     - Eqs. 9 and 10 of the reference take one end of the centre-tapped secondary as input, which carries 0.445 of the pin voltage. The front end then gives 8.6 dB from the pin, and the first budget totalled 28.6 dB.
     - serious
     - Every gain is referred to the RF pin. The gain split between the pipeline and the Gm-C stage is set from the charge-sharing recursion at 10 MHz (DR13).
     - main prints ``gain_db`` and ``gain_bb_db``. The gain row runs at every corner.
   * - DR3
     - Capacitance at a pipeline output enters C0 + 4 C_eq multiplied by about 14.5. A 100 fF C_m or a large coupling capacitor drops the baseband pole to 3 to 9 MHz.
     - serious
     - C_m stays near 20 fF, and each pipeline output carries at most 30 fF, counted with the coupling capacitor, its bottom plate, the clamp and the wiring.
     - main (``gain_bb_db``) with the real gmc attached, at every corner.
   * - DR4
     - S11 at 10 MHz offset is x/sqrt(4 + x^2) with x = 20 MHz / f_BB, so a 15 MHz baseband pole gives -5 dB, which trim cannot recover.
     - serious
     - C0 is 2.5 pF, so eq. 12 puts f_BB near 20 MHz rather than 35 MHz. With the tapered pipeline the match still meets S11 at the code that centres it, so S11 is measured directly instead of bounding f_BB, and the trim bank is centred on the match (DR14).
     - trim prints ``s11_db`` at every corner, and ``make trimwindow`` records S11 against code on the model at every locked and crossed corner and in five mismatch samples (``doc/trim_window.md``).
   * - DR5
     - About 40 whole-circuit transients per CI run at 5 CPU-minutes each take 25 to 45 minutes on 8 cores.
     - serious
     - KLU, a truncation tolerance of 20 and saving only the vectors a figure uses. The sequencer is co-simulated as its gate netlist (DR16).
     - ``make cputime`` at tt and ss_cold. The README keeps the figures.
   * - DR6
     - While fast holds the gmc plate at vmid, the pipeline plate follows vmid up, because its only DC path is the 25% switch chain. After fast falls the gmc inputs sit 0.1 to 0.5 V low, and when en falls the pipeline nodes are kicked negative.
     - serious
     - While fast is high, and in power-down, the pipeline outputs are clamped to vss as well as the gmc inputs to vmid, and both clamps release together.
     - main prints ``offset_mv`` at every corner. startup restarts after a 20 ns en-low pulse.
   * - DR7
     - A complex-pole input impedance loads -10 MHz more than +10 MHz and skews the image balance read at the same node by about 2 dB.
     - serious
     - The gmc input is a plain capacitive load, equal at both sidebands. The blocker is met by the transconductor's linear range.
     - trim prints ``balance_db`` with the gmc attached. blocker runs at every corner.
   * - DR8
     - A Tian probe in the I/Q cross-coupling sees a resonator, and 45 degrees of margin there would force sigma above 3.8 MHz.
     - moderate
     - The stability row covers the bias regulator and the common-mode loops. The complex pole is placed by sigma.
     - stab.
   * - DR9
     - A 7-bit counter at 400 MHz misses setup by 0.05 ns at ss_n40C_1v60.
     - moderate
     - rx_seq runs at 200 MHz from a second divide-by-two, with a 6-bit counter and set/clear flops for fast and ready.
     - seq_flow places and routes rx_seq with the stock OpenROAD flow and times it at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 with a 5% derate (rows logic_setup, logic_hold and logic_route).
   * - DR10
     - numpy's argmin returns a NaN's index, a dropped capture reads 0/0, clipped readings tie at 0 dB and swapped I and Q invert the objective.
     - moderate
     - Readings are validated before scoring and any invalid one fails the part.
     - ``tests/test_trim.py`` runs the trim procedure (``atrium/trim.py``) on synthetic parts, and a truncated, NaN, all-zero, clipped, swapped or uneven reading at a single code fails the part. The trim testbench runs the same procedure on the model's readings at every corner and mismatch sample, and a part that fails trim stops the run.
   * - DR11
     - The production tester reads the pipeline outputs for trim through the chip's analog test bus. A 1 pF bus on a 30 fF output behind the last 8 fF stage drops the reading at 10 MHz by well over 10 dB and loads the network being trimmed, while no testbench includes the bus.
     - serious
     - A PMOS source follower on each pipeline output (``spice/test_buf.spice``), on while test_en and en are high, with macro ports tb_ip, tb_in, tb_qp and tb_qn. Its input adds 1.3 to 1.4 fF to the pipeline output at every corner, and it carries the 10 MHz IF into 1 pF at -2.0 to -2.6 dB, equal for the four paths.
     - trim runs with the buffers on and each tb port loaded by 1 pF, and prints ``balance_tb_db`` and ``balance_tb_diff_db`` beside ``balance_db``. ``benches/blocks/testbuf.spice`` measures input capacitance, gain and off current at every locked and crossed corner.
   * - DR12
     - Image balance and the model's error_db were signed, against rows with only a maximum. A code that leaves 21 dB at +10 MHz and 24 dB at -10 MHz gives -3 dB and passes.
     - serious
     - ``balance_db`` is the magnitude of the difference, taken for each run before any worst is chosen, and ``balance_signed_db`` is printed beside it. ``error_db`` of the model testbench is the magnitude of model minus transistor gain at each corner.
     - ``tests/test_figures.py`` checks both signs of the balance, and ``tests/test_model.py`` checks error_db with the model above and below the transistors. The model testbench prints ``error_db`` at every corner (row model_agreement).
   * - DR13
     - Charge sharing between equal capacitors is slow against a 10 MHz IF with a 400 MHz LO: the slowest mode of five equal stages keeps 0.904 of its value per LO cycle (6.4 MHz), so five stages give about 12 dB at 10 MHz instead of 17.6 dB, and a 30 fF load takes it to about 8.5 dB.
     - serious
     - C_m tapers from 59 fF to 8 fF along the pipeline, so each later stage follows its predecessor within a few LO cycles, and the Gm-C stage carries about 18 dB. C0 rose to 2.5 pF to keep S11 below -10 dB at the balanced code.
     - main prints ``gain_bb_db`` at every corner, held by the project's own row ``pipeline_gain``.
   * - DR14
     - The trim bank was centred on the image balance, which moves about 0.01 dB per LSB, rather than on the match. At code 8 S11 was -23.1 dB at ff_hot, -11.3 dB at tt and -6.3 dB at ss, and the best-match code lay near 1 at tt and below 0 at the high capacitance corner.
     - serious
     - The fixed centring capacitance is 12 units of 1.81 pF across the coil ends, and the four bits are 1, 2, 4 and 8 units on each end, so the LSB is 2.8% of the 64.6 pF that centres the match. The MIM corners then move the best code by about 4 codes down and 5 up from 7 at tt. The trim procedure (``atrium/trim.py``) maximises the summed reading among the codes whose tester balance lies within a guard band (DR20), and the trim testbench runs it on the model at every corner and sample.
     - ``make trimwindow`` writes ``doc/trim_window.md``, the 16 codes on the model at every locked and crossed corner and in five mismatch samples, with the window, the pick and its margins. trim prints ``code`` and ``s11_db`` at the chosen code at every corner and sample, and ``tests/test_trim.py`` has cases with flat balance and with a tilt of 0.3 dB per code.
   * - DR15
     - Each 0.6 Mohm poly gate bias resistor of the gmc gives about 26 nV/rtHz at its gate at 10 MHz, an NF above 20 dB from the four alone.
     - serious
     - Each gate is biased from vmid through two back-to-back diode-connected LVT PMOS (27 Gohm at tt, 70 Mohm at ff_hot). The tie switches still set the gates while fast is high.
     - ``benches/blocks/gmc_input.spice`` (run by ``signoff sim benches/corners.toml gmc_input``): the bias noise at 10 MHz falls by 55.9 dB at tt against the resistor, whose own noise reads within 0.5% of 4kT/R, and a .op with fast low at ff_hot puts every gate within 0.21 mV of vmid. main prints ``offset_mv`` at every corner. The noise testbench prints the estimate at every corner (24.4 dB at tt, the pipeline's kT/C 98% of it) with the gate bias term at 0.011 nV/rtHz at the pin.
   * - DR16
     - One main run took 4.9 CPU-minutes, and CI 25 minutes, before the drawn core and the faults were added.
     - serious
     - The whole-circuit benches run rx_seq's gate netlist in Icarus through d_cosim, on the kit's functional cell models, behind kit cells on clk_seq, en, fast and ready. ngspice drops the truncation tolerance to 1 when an XSPICE device is present, so ``set xtrtol=20`` keeps it at 20. The cell netlist runs beside the co-simulation in ``seqcycle``. The trim bank's switches are 30 um fingers, so its extracted layout holds 60 transistors instead of 180, and the whole-circuit decks run with a 1e-13 C charge tolerance and a 150 ps step cap, whose main figures lie within 0.17 dB and 1.5 ns of main runs at reltol=1e-4, trtol=1 and a 50 ps cap at tt and ss_cold (``signoff/atrium.toml``).
     - ``make cputime`` at tt and ss_cold. The rows ``sequencer_timing`` and ``sequencer_reset`` hold the co-simulation to the cell netlist within one clk_seq period, from two starts of en.
   * - DR17
     - ready rose 180 ns after en while settle_ns was 199 ns at ss_cold, so the output was still more than 1 dB off for about 19 ns after ready.
     - moderate
     - rx_seq releases fast after 10 clk_seq cycles (about 48 ns), once the bias is up, so the gmc envelope settles by 165 ns at the worst corner. ready stays at 36 cycles.
     - main prints ``ready_ns`` and ``ready_margin_ns``, held at 0 or more by the project's own row ``ready_margin``.
   * - DR18
     - The pipeline-output load was 28.9 fF at tt and 30.8 fF at cap high before any test buffer, and the power-down margin was 0.93 uA at ff_hot.
     - moderate
     - The pseudo-resistor gate bias removed the poly resistor's own capacitance, so the gmc load is 24.5 fF at tt and 25.7 fF at ss_hot, and the test buffer adds at most 1.4 fF. The buffers' off paths use L = 0.5 um, and lo_gen's large PMOS drivers L = 0.16 um, which cut lo_gen's power-down current at ff_hot from 3.99 to 0.84 uA on its block testbench.
     - ``gain_bb_db`` at every corner with the buffers attached, and pd at ff_hot.
   * - DR19
     - The kit's cap_mim_m3_1 mismatch term is sized by a multiplicity parameter, so a capacitor written as copies with ``m`` mismatches as one unit and its copies move together.
     - moderate
     - Every MIM unit is its own instance, with no ``m``, ``mult`` or ``mf``. Note that the continuous models that signoff loads read ``mult`` while the kit's libs.ref model reads ``mf``, so separate instances are the form that is right for both.
     - image_balance_mismatch and image_rejection in five mismatch samples, and the trim sweep's samples.

Review of the signed-off receiver
---------------------------------

The signed-off receiver was reviewed again by reading its netlists, measurements, trim procedure, model and waveforms, with a periodic noise analysis of the model's switched network, and the revised plan was reviewed by a reviewer who had only the specification and the plan. DR32 to DR34 concern the gain steps, which are now built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - DR20
     - The trim row read the image balance over the pin voltage at each tone, which moves about 0.01 dB per code, while a tester drives both tones at equal available power and so reads the input match's tilt as well (0.2 to 0.4 dB per code). The search picked the code with the largest summed reading among the codes within 1 dB, which lands on the edge of the tester's window. At ff_hot it signed off code 10, where the tester's balance read 1.12 dB on transistors.
     - serious
     - The trim and core testbenches print ``balance_pin_db`` and ``balance_tester_db`` (over the source's open-circuit voltage) and judge ``balance_db``, the larger magnitude. The procedure picks the largest summed reading among the codes whose tester balance lies within a 0.68 dB guard band, takes the code nearest balance where none does, and fails a part with no code within 1 dB.
     - trim at every corner and mismatch sample and core at every corner print both readings. ``tests/test_trim.py`` has a part with a tilt of 0.3 dB per code whose known code the old rule missed. ``make trimwindow`` (``doc/trim_window.md``).
   * - DR21
     - A coherent capture of N samples whose length N T_s is a whole number of IF periods (400 samples at 1 ns, 4096 samples at 409.6 MS/s) was rejected as truncated, because the procedure wanted the last sample on a whole period.
     - serious
     - Both forms are accepted: N samples over whole periods with equal weights, and the form with a repeated end point with the trapezoid rule. Any other length fails as a truncated capture.
     - ``tests/test_trim.py`` reads both captures exactly and still fails a truncated one.
   * - DR22
     - After the clamps released, the pipeline outputs settled about 34 mV below vss, the switches' charge injection accumulated along the chain, so the Gm-C gates ended 10 to 14 mV below vmid and the gain grew 0.6 to 0.7 dB after the run.
     - serious
     - Each later pipeline stage has half-size dummy switches on both sides of each switch, driven by a local inverter of its LO line, so the pipeline outputs run within a few mV of vss. The middle switches are 0.42/0.3 um and the last 1.1/0.15 um, which balances the injection's trend over the corners. The Gm-C tie dummies carry half the tie's channel with the same overlap. main prints ``gate_offset_mv`` with the IF tone taken out, held at 3 mV by the project's row ``gate_offset``.
     - main at every corner (``gate_offset_mv``, ``settle_ns``, ``ready_margin_ns``), and model_agreement, which fell from 0.57 to 0.11 dB at tt.
   * - DR23
     - The noise estimate took each node's kT/C on C_m alone, spread it white to f_LO/2, referred it through the gain to its own node, gave no sideband credit and left out the N-path node, which samples. Its sizing conclusion held the trim code fixed.
     - serious
     - ``atrium/periodic_noise.py`` analyses the model's switched network with every switch's noise over the LO period, the source, the coils, the bank and the ports, with the exact covariance of each step and folding from every LO harmonic. The .noise estimate takes each sampled node on its whole capacitance and holding time, the N-path node among them, and credits the sideband selection. ``doc/noise_sizing.md`` is withdrawn.
     - noise at every corner prints ``nf_db``, ``nf_periodic_db`` and ``nf_difference_db``. ``tests/test_periodic_noise.py``: an RC alone, a switched RC against its closed form, and a seeded time-domain run.
   * - DR24
     - main, blocker and pd ran at code 8 while the datasheet said its figures were at the trimmed code.
     - moderate
     - Every figure in the README and the datasheet states its code, and trim prints ``gain_db``, the transistor gain at the chosen code.
     - README and datasheet tables.
   * - DR25
     - With the start-up kick open, vreg ended at 25 uV and vmid at -6.4 mV, and startup read the window length because a final value near zero has no 1% band to enter.
     - moderate
     - startup also holds vreg above 1.0 V and vmid above 0.55 V at the end of each start and prints ``level_margin_mv``, held at 0 or more by the project's row ``bias_level``.
     - The planted kick fault fails ``bias_level``.
   * - DR26
     - The gain window of +/-6 dB around one expected gain rejected valid low readings at far codes, which read up to 4.4 dB low on the model.
     - moderate
     - A reading fails when it lies more than 12 dB under the part's own largest reading or under a 10 dB floor.
     - ``tests/test_trim.py`` with a far code 5 dB low, and the window and floor in both orders.
   * - DR27
     - The planted pipeline fault, meant to move a figure of the model, was judged only by a transistor row, and the configuration called its capacitor ten times too large where the patch makes it a hundred times.
     - moderate
     - The project's row ``model_pipeline_gain`` holds the model's gain to the pipeline outputs at 20 dB, the fault is aimed at it, and the comments say what the patch does.
     - The fault check on ``model_pipeline_gain``.
   * - DR28
     - The model's closed form for the N-path's parallel capacitance (2 pi^2 C0) and the noise equivalent's (pi^2 C0 / 4) differed by a factor of 8.
     - moderate
     - One closed form, pi^2 C0 / (2 N sin^2(pi/N)), in ``model.npath_rlc``, used by both.
     - ``tests/test_model.py`` against the bandwidth of a switched four-path filter.
   * - DR29
     - A guard band can push the pick out of the S11 window: at ss_cold only codes 4 and 5 meet both limits.
     - serious
     - The guard band is 0.68 dB. ff_cold_highv keeps 2 dB of S11 margin only at a code whose tester balance reads 0.66 dB on the model, and 0.3 dB of balance margin needs 0.7 dB or less. The procedure is run again with the source tilted by 0.2 dB both ways.
     - ``make trimwindow`` (``doc/trim_window.md``) records window, pick, margins and the tilted picks at every locked and crossed corner and sample.
   * - DR30
     - Releasing the gate ties after the clamps could not reach 3 mV within the settling limit, because the pipeline output's DC drifts with a time constant near 25 ns.
     - serious
     - One release. The pipeline outputs' running DC equals the clamp level (DR22), and rx_seq releases on its 12th clk_seq edge, once vmid has settled within about 2 mV, with ready on the 38th.
     - main at every corner (``gate_offset_mv``, ``settle_ns``, ``ready_margin_ns``), seq_sim and seqcycle.
   * - DR31
     - Every C_m four or eight times larger leaves no code that meets both S11 and the tester's balance, so a sizing study held at one code finds nothing.
     - serious
     - ``scripts/noise_study.py`` judges each candidate at the code the procedure picks at tt, ss_cold, ss_hot and ff_hot, and widens the match with C0, the bank and the balun ratio. Its outcome is the proposal in ``doc/noise.md``. No circuit changes for noise before that proposal is reviewed.
     - ``make noisestudy`` (``doc/noise_study.md``).
   * - DR32
     - A gain change while en is high gets no clamp, because rx_seq cannot re-arm.
     - serious
     - rx_seq synchronises the gain pins with two flops and re-arms on the edge where the synchronised code differs from the applied one: the selects move, fast rises and ready falls together, and the release and ready follow 12 and 38 edges later. A change during a re-arm restarts the count.
     - seq_sim (a change once settled, a change during a re-arm, a change back, en falling during a re-arm, random changes, on the RTL and the gate netlist), seqcycle with a gain change, and ``make gainchange`` (``doc/gain_steps.md``).
   * - DR33
     - The gain steps' runs would add about 40 CPU-minutes to CI.
     - serious
     - The step testbench runs at tt at code 8 in CI, five runs side by side, and ``make gainsteps`` runs the other corners. Room was made in the block runs first (DR43).
     - ``doc/runs.md`` (CPU bench by bench) and every closing note.
   * - DR34
     - The node gains give steps of 4.3, 3.6 and 8.0 dB, and a three-stage pipeline leaves no four taps that meet 3 to 8 dB.
     - moderate
     - Five stages stay, with taps at pb, s2, s1 and the N-path node. The step basis is corrected by DR44.
     - gain_step1 to gain_step3 and gain_span (step at tt), model_gain_step1 to model_gain_step3 and model_gain_span (pipeline at every corner).

Review of the production-true receiver, the noise proposal and the plan
------------------------------------------------------------------------

The landing with the tester's balance, the gate offset repair, the periodic noise analysis and the noise architecture study was reviewed by reading its netlists, waveforms and generated tables, with runs outside the project. The noise proposal and then the plan of the gain steps, the core balance and the drawn signal path were reviewed by a reviewer with the specification, the plan, the circuits and CI's waveforms. DR39 to DR41 and DR45 belong to later steps of the plan and stand in ``signoff/pending`` until they are built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - DR35
     - The noise proposal fails S11 under the 0.2 dB source tilt: its pick at ss_cold moves to code 5, about -10 dB on the model and -9 dB on transistors.
     - serious
     - The proposal is not built (``doc/noise.md``). Any change of the front end is judged by the whole trim-window set with S11 held 1 dB inside its margin. This work changes no part of the match.
     - ``make trimwindow`` on every front-end change.
   * - DR36
     - The 8 dB stretch noise figure is out of reach: the terms that no sizing moves give a 6.1 dB floor, and the Gm-C input term alone is over the rest of the budget.
     - serious
     - The noise row carries its three recorded attempts as out of reach in the lock, and the front end, balun and five stages stay. ``doc/noise.md`` gives the floor.
     - noise at every corner prints every term, and the periodic estimate at each gain step.
   * - DR37
     - The proposal would not close the core row, because trim still places the pick where the match's tilt is 0.66 to 0.70 dB.
     - serious
     - The proposal is not built. The core row is closed later by a change of the first stage's sideband preference or of the match's tilt.
     - core at every corner; ``signoff/pending`` (core_image_balance).
   * - DR38
     - Three stages leave no four taps for the gain steps.
     - moderate
     - Five stages stay, with taps at pb, s2, s1 and the N-path node.
     - gain_step1 to gain_step3 and gain_span; the model's step rows.
   * - DR39
     - No single change of the match closes the core row: the first stage reads 0.82 to 1.27 dB at the picks.
     - serious
     - Not built yet. The core row is closed by the first stage's own sideband preference or the match's tilt, judged by the trim window's first-stage column.
     - Not built: ``signoff/pending`` (DR39 and core_image_balance).
   * - DR40
     - At fs the gates are released with vmid 13 mV above its final value at 1.8 V and end 5.6 to 7.2 mV above it. At 1.62 V vmid settles only after the release, and the gain fails 30 dB.
     - moderate
     - Not built yet. The bias will settle within 1 mV before the release by a faster start-up, and ``make crossed`` will run main at every crossed corner.
     - Not built: ``signoff/pending`` (DR40).
   * - DR41
     - The core row and S11 trade code by code, so the procedure only chooses where on the trade the pick lands.
     - serious
     - Not built yet. The core-balance work judges the best S11 among the codes where the first stage reads 0.9 dB or less both ways under the source tilt.
     - Not built: ``signoff/pending`` (DR41 and core_image_balance).
   * - DR42
     - The s1 tap ran at -14.7, -10.9, -11.3 and -16.7 mV, so the gates would end 3 to 8.5 mV off vmid at the s1 step.
     - serious
     - pipe_first has charge dummies on a local inverse of its LO lines, drawn beside each switch in the core, which brings s1 to -1.8 to +1.5 mV at the four corners. Stage 2's dummies went back to their default, and the last stage's pb dummies to the narrowest width, so pb runs 0.4 to 4.6 mV below vss behind the tap switch. s2 and the N-path node were measured too (``doc/failures.md``).
     - step at tt (gate_offset_stepN_mv and step_gate_offset), main at every corner (gate_offset), ``make gainsteps`` and ``make gainchange``.
   * - DR43
     - CI took 179 CPU-minutes and had no room for the step runs.
     - serious
     - The CPU was measured bench by bench, the LO block run and pytest gave back about 17.7 CPU-minutes, and the step testbench runs its five runs side by side at tt. CI still took 196 CPU-minutes and 1821 s with the gain steps, which stands in ``signoff/pending`` (ci_cpu_budget).
     - ``doc/runs.md`` and CI's total CPU in every closing note.
   * - DR44
     - The step basis of DR34 was wrong: with the Gm-C load on the selected tap the span is 12.2 to 13.1 dB, close to 12 dB, and ss_hot was not run.
     - serious
     - A model row on each step size and the span at every corner from block runs alone, with the multiplexer and its bus in the block runs, the transistor rows at tt, and ss_hot in ``make gainsteps``. The capacitance on every tap is printed by the pipeline testbench.
     - model_gain_step1 to model_gain_step3 and model_gain_span (pipeline at every corner); ``make gainsteps``.
   * - DR45
     - The drawn bias's own row would pass the bias of DR40, because 1% of vmid is 7 mV.
     - serious
     - Not built yet: gmc_bias is drawn later, with a row on vmid within 1 mV of its final value by the release at the locked corners and at fs.
     - Not built: ``signoff/pending`` (DR45).
