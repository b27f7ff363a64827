* First pipeline stage
.subckt pipe_first prev_ip prev_in prev_qp prev_qn next_ip next_in next_qp next_qn rf_a rf_b lo_i lo_q vss vdd

* switches from the N-path nodes
XMip prev_ip lo_i next_ip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.4 kohm, so the stage follows its moving RF plate and the first-stage image balance stays under 1 dB at ss
XMin prev_in lo_i next_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XMip
XMqp prev_qp lo_q next_qp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XMip
XMqn prev_qn lo_q next_qn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XMip

* invert the LO lines for the dummies
XMlo_i_b_p lo_i_b lo_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ twice pipe_stage's for 15 fF of line and gates, because 0.84 um turned the dummies on 500 ps after the switch opened at ss_cold, into stage 2's window on s1
XMlo_i_b_n lo_i_b lo_i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice pipe_stage's, because 0.42 um turned the dummies off so late at ss_hot that part of their charge stayed on s1, and L=0.35 keeps the leakage low at ff_hot
XMlo_q_b_p lo_q_b lo_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ as XMlo_i_b_p
XMlo_q_b_n lo_q_b lo_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as XMlo_i_b_n

* take back the switches' channel charge on s1
* Each dummy turns on as its switch turns off and draws back the charge that the switch leaves on s1.
* None sits on the N-path side: bb is held by the 76 ohm N-path switch and 2.5 pF, and dummies there
* moved bb 0.2 mV further from vss.
XMdummy_next_ip next_ip lo_i_b next_ip vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nf=1 $ half the switch's channel with its overlap would be 1 um, and 1.15 um centres s1 between the corners
XMdummy_next_in next_in lo_i_b next_in vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nf=1 $ as XMdummy_next_ip
XMdummy_next_qp next_qp lo_q_b next_qp vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nf=1 $ as XMdummy_next_ip
XMdummy_next_qn next_qn lo_q_b next_qn vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nf=1 $ as XMdummy_next_ip

* stacking capacitors, bottom plate on the RF node
* I and Q are separate units so that they mismatch independently.
XCip next_ip rf_a sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ C_m 118 fF, the largest of the taper; twice 59 fF took about 0.2 dB off the first-stage balance
XCqp next_qp rf_a sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ as XCip
XCin next_in rf_b sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ as XCip
XCqn next_qn rf_b sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ as XCip

* dummies at the ends of the rows
XMdummy_left vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as a switch
XMdummy_right vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as a switch
XMdummy_next_left vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nf=1 $ same as a charge dummy
XMdummy_next_right vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nf=1 $ same as a charge dummy
XCdummy_left vss vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ same as C_m
XCdummy_right vss vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ same as C_m

.ends pipe_first
