* Gm-C replica bias
.subckt gmc_bias en vreg vmid vdd vss

* invert en
XMen_b_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ logic inverter, L=0.35 keeps its leakage low at ff_hot
XMen_b_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ logic inverter, L=0.35 keeps its leakage low at ff_hot

* set the reference current
* The 1:4 pair runs in moderate inversion, so the drop on Rref rises roughly in proportion to temperature.
XMref_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ about 10 uA at tt, small enough to settle in 20 ns
XMref_wide bias_p bias_n ref_src vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 m=4 $ four times the diode, 60 mV across Rref at tt
XRref ref_src vss vss sky130_fd_pr__res_high_po w=0.35 l=4.7 $ about 5.7 kohm sets 10 uA
XMref_top_n bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 1:1 mirror, L=2 for its output resistance
XMref_top_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 1:1 mirror, L=2 for its output resistance

* start the reference
* The pull-up wins until the reference current flows in the sense device, then the kick turns off.
XMstart_pullup kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ about 12 uA at tt raises kick within 2 ns of en
XMstart_sense kick bias_n vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ sinks more than the pull-up once the reference runs, so kick falls to 20 mV
XMstart_off kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds the kick off in power-down
XMstart_kick bias_p kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ strong kick, a weaker one leaves a slower tail

* hold everything off while en is low
XMoff_bias_p bias_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum switch
XMoff_bias_n bias_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum switch
XMoff_gate gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum switch
XMoff_target target en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum switch
XMoff_vmid vmid en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum switch
XMoff_vreg vreg en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum switch

* build the supply target
* The target is a low-density replica inverter plus a PTAT step on Rstep, so vreg follows the
* inverter thresholds and the temperature, and depends on the poly resistors mainly through their ratio.
XMtarget_src target bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ copy of the reference current
XRstep target low vss sky130_fd_pr__res_high_po w=0.35 l=12.4 $ about 13 kohm, a 135 mV step at tt
XMlow_p low_mid low_mid low low sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ 2.5 uA per um of NMOS, a third of the gmc density
XMlow_n low_mid low_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ one third of the PMOS width, as in the gmc

* derive vmid from a replica inverter on vreg
XMreplica_p vmid vmid vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ same shape as the gmc input inverters
XMreplica_n vmid vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same shape as the gmc input inverters
XCmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF keeps the dip under 1% when the tie switches open

* sense vreg
* The divider makes vreg 4% above the target, which adds a little of the threshold shift between corners.
* The upper resistor is where the stability testbench breaks the regulator loop.
XRsense vreg sense vss sky130_fd_pr__res_high_po w=0.35 l=5.5 $ about 6.4 kohm
XRdivider sense vss vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 150 kohm, 8 uA at tt

* shift both inputs down for the error amplifier
XMfollow_target vdd target target_ls vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched pair of source followers
XMfollow_sense vdd sense sense_ls vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched pair of source followers
XMsink_target target_ls bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ about 2.4 uA at tt
XMsink_sense sense_ls bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ about 2.4 uA at tt

* compare the sensed vreg with the target
XMtail tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6 nf=1 $ 10 uA in regulation, several times more while it slews the header gate at start-up
XMpair_sense mirror sense_ls tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ input pair
XMpair_target gate target_ls tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ input pair
XMmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ active load
XMmirror_out gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ active load

* drive vreg
* L=1 keeps the off current at ff_hot under 0.1 uA. Its gate capacitance is the dominant pole of the loop.
XMheader vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 nf=1 $ 270 uA at 1.1 V gate drive and 150 mV drop at ss_cold

* add the wiring
Cw_en_b en_b vss 1f $ estimated wiring, start-up and off switches
Cw_bias_n bias_n vss 3f $ estimated wiring, reference gate to the tail, sinks and start-up sense
Cw_bias_p bias_p vss 3f $ estimated wiring, reference gate to the target source
Cw_ref_src ref_src vss 0.5f $ estimated wiring, local
Cw_kick kick vss 1f $ estimated wiring, local
Cw_target target vss 2f $ estimated wiring, target source to Rstep and the follower
Cw_low low vss 1f $ estimated wiring, local
Cw_low_mid low_mid vss 1f $ estimated wiring, local
Cw_sense sense vss 2f $ estimated wiring, divider to the follower
Cw_target_ls target_ls vss 1f $ estimated wiring, local
Cw_sense_ls sense_ls vss 1f $ estimated wiring, local
Cw_tail tail vss 1f $ estimated wiring, local
Cw_mirror mirror vss 1f $ estimated wiring, local
Cw_gate gate vss 3f $ estimated wiring, amplifier output along the header gate
Cw_vreg vreg vss 10f $ estimated wiring, header to the replica and the gmc, about 200 um
Cw_vmid vmid vss 1f $ estimated wiring, replica to Cmid

.ends gmc_bias
