* Complex Gm-C stage
.subckt gmc pb_ip pb_in pb_qp pb_qn out_ip out_in out_qp out_qn vreg vmid fast vdd vss

* invert fast for the dummy switches
XMfast_b_p fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ logic inverter, L=0.35 keeps its leakage low at ff_hot
XMfast_b_n fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ logic inverter, L=0.35 keeps its leakage low at ff_hot

* couple and bias the four inputs
* The bottom plate sits on pb, where it counts in the 28 fF that the gmc may load pb with.
XCcouple_ip g_ip pb_ip sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 42 fF: 0.48 to 0.60 of pb reaches the gate with pb loaded by 24 to 26 fF
XCcouple_in g_in pb_in sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 42 fF: 0.48 to 0.60 of pb reaches the gate with pb loaded by 24 to 26 fF
XCcouple_qp g_qp pb_qp sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 42 fF: 0.48 to 0.60 of pb reaches the gate with pb loaded by 24 to 26 fF
XCcouple_qn g_qn pb_qn sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 42 fF: 0.48 to 0.60 of pb reaches the gate with pb loaded by 24 to 26 fF
Cbp_pb_ip pb_ip vss 1.1f $ M3 bottom plate, 4.9 um square, to substrate
Cbp_pb_in pb_in vss 1.1f $ M3 bottom plate, 4.9 um square, to substrate
Cbp_pb_qp pb_qp vss 1.1f $ M3 bottom plate, 4.9 um square, to substrate
Cbp_pb_qn pb_qn vss 1.1f $ M3 bottom plate, 4.9 um square, to substrate
* bias each gate through back-to-back PMOS diodes
* The pair has a few Gohm at tt, so its noise current at the gate is small. Its wells sit on vmid, so no
* well junction leaks into the gate, and the tie switches set the gate at start-up because the pair is far too slow to.
XMbias_ip_a bias_ip bias_ip vmid vmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ diode at zero bias, 27 Gohm for the pair at tt and 70 Mohm at ff_hot
XMbias_ip_b bias_ip bias_ip g_ip vmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ second diode, back to back, so the pair is symmetric in the gate swing
XMbias_in_a bias_in bias_in vmid vmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ diode at zero bias, 27 Gohm for the pair at tt and 70 Mohm at ff_hot
XMbias_in_b bias_in bias_in g_in vmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ second diode, back to back, so the pair is symmetric in the gate swing
XMbias_qp_a bias_qp bias_qp vmid vmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ diode at zero bias, 27 Gohm for the pair at tt and 70 Mohm at ff_hot
XMbias_qp_b bias_qp bias_qp g_qp vmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ second diode, back to back, so the pair is symmetric in the gate swing
XMbias_qn_a bias_qn bias_qn vmid vmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ diode at zero bias, 27 Gohm for the pair at tt and 70 Mohm at ff_hot
XMbias_qn_b bias_qn bias_qn g_qn vmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ second diode, back to back, so the pair is symmetric in the gate swing
Cw_g_ip g_ip vss 2f $ estimated wiring, gate net
Cw_g_in g_in vss 2f $ estimated wiring, gate net
Cw_g_qp g_qp vss 2f $ estimated wiring, gate net
Cw_g_qn g_qn vss 2f $ estimated wiring, gate net
Cw_pb_ip pb_ip vss 2f $ estimated wiring, pb net inside the block
Cw_pb_in pb_in vss 2f $ estimated wiring, pb net inside the block
Cw_pb_qp pb_qp vss 2f $ estimated wiring, pb net inside the block
Cw_pb_qn pb_qn vss 2f $ estimated wiring, pb net inside the block

* tie the gates to vmid while fast is high
* Each dummy has half the channel of its tie switch and the same overlap, so it takes back the half that is injected into the gate.
XMtie_ip g_ip fast vmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the narrowest width, so a dummy of half its channel can match its overlap; about 5 kohm sets the gate in 1 ns
XMtie_in g_in fast vmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the narrowest width, so a dummy of half its channel can match its overlap; about 5 kohm sets the gate in 1 ns
XMtie_qp g_qp fast vmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the narrowest width, so a dummy of half its channel can match its overlap; about 5 kohm sets the gate in 1 ns
XMtie_qn g_qn fast vmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the narrowest width, so a dummy of half its channel can match its overlap; about 5 kohm sets the gate in 1 ns
XMdummy_ip g_ip fast_b g_ip vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half the tie switch's width at its length: half its channel charge and, with both ends on the gate, the same overlap
XMdummy_in g_in fast_b g_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half the tie switch's width at its length: half its channel charge and, with both ends on the gate, the same overlap
XMdummy_qp g_qp fast_b g_qp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half the tie switch's width at its length: half its channel charge and, with both ends on the gate, the same overlap
XMdummy_qn g_qn fast_b g_qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half the tie switch's width at its length: half its channel charge and, with both ends on the gate, the same overlap

* clamp the pipeline outputs while fast is high
XMclamp_ip pb_ip fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum drain on pb, a few kohm still clamps in under 1 ns
XMclamp_in pb_in fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum drain on pb, a few kohm still clamps in under 1 ns
XMclamp_qp pb_qp fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum drain on pb, a few kohm still clamps in under 1 ns
XMclamp_qn pb_qn fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum drain on pb, a few kohm still clamps in under 1 ns

* drive the outputs from the gates
XMinput_ip_p out_ip g_ip vreg vreg sky130_fd_pr__pfet_01v8_lvt w=9.66 l=0.5 ad=2.801 as=2.801 pd=19.9 ps=19.9 nf=1 $ about 470 uS with the NMOS for 18 dB, L=0.5 trades gate capacitance against output conductance
XMinput_ip_n out_ip g_ip vss vss sky130_fd_pr__nfet_01v8_lvt w=3.22 l=0.5 ad=0.9338 as=0.9338 pd=7.02 ps=7.02 nf=1 $ one third of the PMOS width puts the switching point at vmid
XMinput_in_p out_in g_in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=9.66 l=0.5 ad=2.801 as=2.801 pd=19.9 ps=19.9 nf=1 $ about 470 uS with the NMOS for 18 dB, L=0.5 trades gate capacitance against output conductance
XMinput_in_n out_in g_in vss vss sky130_fd_pr__nfet_01v8_lvt w=3.22 l=0.5 ad=0.9338 as=0.9338 pd=7.02 ps=7.02 nf=1 $ one third of the PMOS width puts the switching point at vmid
XMinput_qp_p out_qp g_qp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=9.66 l=0.5 ad=2.801 as=2.801 pd=19.9 ps=19.9 nf=1 $ about 470 uS with the NMOS for 18 dB, L=0.5 trades gate capacitance against output conductance
XMinput_qp_n out_qp g_qp vss vss sky130_fd_pr__nfet_01v8_lvt w=3.22 l=0.5 ad=0.9338 as=0.9338 pd=7.02 ps=7.02 nf=1 $ one third of the PMOS width puts the switching point at vmid
XMinput_qn_p out_qn g_qn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=9.66 l=0.5 ad=2.801 as=2.801 pd=19.9 ps=19.9 nf=1 $ about 470 uS with the NMOS for 18 dB, L=0.5 trades gate capacitance against output conductance
XMinput_qn_n out_qn g_qn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.22 l=0.5 ad=0.9338 as=0.9338 pd=7.02 ps=7.02 nf=1 $ one third of the PMOS width puts the switching point at vmid

* neutralize the input Miller capacitance
* Each gate sees the opposite output through a PMOS whose body, source and drain are that output.
* Without it the gate capacitance grows with the output swing, which is larger at +10 MHz than at -10 MHz.
XMneutral_ip out_in g_ip out_in out_in sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 $ equal pb load at +10 and -10 MHz within 0.3 fF at tt
XMneutral_in out_ip g_in out_ip out_ip sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 $ equal pb load at +10 and -10 MHz within 0.3 fF at tt
XMneutral_qp out_qn g_qp out_qn out_qn sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 $ equal pb load at +10 and -10 MHz within 0.3 fF at tt
XMneutral_qn out_qp g_qn out_qp out_qp sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 $ equal pb load at +10 and -10 MHz within 0.3 fF at tt

* cross-couple I and Q
* I takes -gm Q and Q takes +gm I, which places the pole at +10 MHz on I + jQ.
XMcross_ip_p out_ip out_qp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.21 l=1 ad=0.9309 as=0.9309 pd=7 ps=7 nf=1 $ about 72 uS, 2 pi 10.7 MHz times the 1.07 pF node, L=1 for low output conductance
XMcross_ip_n out_ip out_qp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.07 l=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nf=1 $ one third of the PMOS width
XMcross_in_p out_in out_qn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.21 l=1 ad=0.9309 as=0.9309 pd=7 ps=7 nf=1 $ about 72 uS, 2 pi 10.7 MHz times the 1.07 pF node, L=1 for low output conductance
XMcross_in_n out_in out_qn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.07 l=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nf=1 $ one third of the PMOS width
XMcross_qp_p out_qp out_in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.21 l=1 ad=0.9309 as=0.9309 pd=7 ps=7 nf=1 $ about 72 uS, 2 pi 10.7 MHz times the 1.07 pF node, L=1 for low output conductance
XMcross_qp_n out_qp out_in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.07 l=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nf=1 $ one third of the PMOS width
XMcross_qn_p out_qn out_ip vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.21 l=1 ad=0.9309 as=0.9309 pd=7 ps=7 nf=1 $ about 72 uS, 2 pi 10.7 MHz times the 1.07 pF node, L=1 for low output conductance
XMcross_qn_n out_qn out_ip vss vss sky130_fd_pr__nfet_01v8_lvt w=1.07 l=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nf=1 $ one third of the PMOS width

* load the outputs
XMload_ip_p out_ip out_ip vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.26 l=2.36 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ with the output conductances sets sigma near 3.9 MHz at tt
XMload_ip_n out_ip out_ip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum width, long L for a small gm
XMload_in_p out_in out_in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.26 l=2.36 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ with the output conductances sets sigma near 3.9 MHz at tt
XMload_in_n out_in out_in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum width, long L for a small gm
XMload_qp_p out_qp out_qp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.26 l=2.36 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ with the output conductances sets sigma near 3.9 MHz at tt
XMload_qp_n out_qp out_qp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum width, long L for a small gm
XMload_qn_p out_qn out_qn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.26 l=2.36 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ with the output conductances sets sigma near 3.9 MHz at tt
XMload_qn_n out_qn out_qn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum width, long L for a small gm

* sense each output for its common-mode control
* The series resistors are where the stability testbench breaks the common-mode loops.
XRsense_ip out_ip cm_ip vss sky130_fd_pr__res_high_po w=0.35 l=1.5 $ 2.5 kohm, far below the gate impedance up to 1 GHz
XRsense_in out_in cm_in vss sky130_fd_pr__res_high_po w=0.35 l=1.5 $ 2.5 kohm, far below the gate impedance up to 1 GHz
XRsense_qp out_qp cm_qp vss sky130_fd_pr__res_high_po w=0.35 l=1.5 $ 2.5 kohm, far below the gate impedance up to 1 GHz
XRsense_qn out_qn cm_qn vss sky130_fd_pr__res_high_po w=0.35 l=1.5 $ 2.5 kohm, far below the gate impedance up to 1 GHz

* control the I common mode
* The self-fed and cross-fed inverters cancel for differential signals and load the common mode with 2 gm.
XMcm_ip_ip_p out_ip cm_ip vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ 2 gm per output well above the cross gm, so the I/Q common mode cannot latch
XMcm_ip_ip_n out_ip cm_ip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ one third of the PMOS width
XMcm_in_ip_p out_ip cm_in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ equal to the self-fed inverter, so no differential conductance
XMcm_in_ip_n out_ip cm_in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ one third of the PMOS width
XMcm_ip_in_p out_in cm_ip vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ equal to the self-fed inverter, so no differential conductance
XMcm_ip_in_n out_in cm_ip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ one third of the PMOS width
XMcm_in_in_p out_in cm_in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ 2 gm per output well above the cross gm, so the I/Q common mode cannot latch
XMcm_in_in_n out_in cm_in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ one third of the PMOS width

* control the Q common mode
XMcm_qp_qp_p out_qp cm_qp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ 2 gm per output well above the cross gm, so the I/Q common mode cannot latch
XMcm_qp_qp_n out_qp cm_qp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ one third of the PMOS width
XMcm_qn_qp_p out_qp cm_qn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ equal to the self-fed inverter, so no differential conductance
XMcm_qn_qp_n out_qp cm_qn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ one third of the PMOS width
XMcm_qp_qn_p out_qn cm_qp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ equal to the self-fed inverter, so no differential conductance
XMcm_qp_qn_n out_qn cm_qp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ one third of the PMOS width
XMcm_qn_qn_p out_qn cm_qn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 $ 2 gm per output well above the cross gm, so the I/Q common mode cannot latch
XMcm_qn_qn_n out_qn cm_qn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ one third of the PMOS width

* add the output wiring
Cw_out_ip out_ip vss 10f $ estimated wiring to the pad
Cw_out_in out_in vss 10f $ estimated wiring to the pad
Cw_out_qp out_qp vss 10f $ estimated wiring to the pad
Cw_out_qn out_qn vss 10f $ estimated wiring to the pad

.ends gmc
