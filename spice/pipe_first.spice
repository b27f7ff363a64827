* First pipeline stage
.subckt pipe_first prev_ip prev_in prev_qp prev_qn next_ip next_in next_qp next_qn rf_a rf_b lo_i lo_q vss

* switches from the N-path nodes
XMip prev_ip lo_i next_ip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.4 kohm, so the stage follows its moving RF plate and the first-stage image balance stays under 1 dB at ss
XMin prev_in lo_i next_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XMip
XMqp prev_qp lo_q next_qp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XMip
XMqn prev_qn lo_q next_qn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XMip

* stacking capacitors, bottom plate on the RF node
* I and Q are separate units so that they mismatch independently.
XCip next_ip rf_a sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ C_m 118 fF, the largest of the taper; twice 59 fF took about 0.2 dB off the first-stage balance
XCqp next_qp rf_a sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ as XCip
XCin next_in rf_b sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ as XCip
XCqn next_qn rf_b sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ as XCip

* dummies at the ends of the row
XMdummy_left vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as a switch
XMdummy_right vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as a switch
XCdummy_left vss vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ same as C_m
XCdummy_right vss vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ same as C_m

.ends pipe_first
