# Design failures

Each entry gives what failed, why, and the fix. Figures come from the block testbench or receiver run named in the entry, on the schematic.

## Gm-C stage and bias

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

- **Whole-circuit run too slow.** The first main run at tt took 7.3 CPU-minutes, against 3 in the plan. Most of the time is device evaluation of the 353 transistors of rx_seq and the 235 of lo_gen at every Newton step. A truncation tolerance of 20 brings it to 4.7 CPU-minutes with gain_db within 0.1 dB; device bypass was faster still but moved gain_db by 1 dB and was dropped. The run is still over the 3-minute plan.
