* First pipeline stage
.subckt pipe_first prev_ip prev_in prev_qp prev_qn next_ip next_in next_qp next_qn rf_a rf_b lo_i lo_q vss

* switches from the N-path nodes
XMip prev_ip lo_i next_ip vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 0.8 kohm, slow enough to average over the phase
XMin prev_in lo_i next_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as XMip
XMqp prev_qp lo_q next_qp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as XMip
XMqn prev_qn lo_q next_qn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as XMip

* stacking capacitors, bottom plate on the RF node
* I and Q are separate units so that they mismatch independently.
XCip next_ip rf_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ C_m 59 fF, the largest of the taper
XCqp next_qp rf_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ as XCip
XCin next_in rf_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ as XCip
XCqn next_qn rf_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ as XCip

* dummies at the ends of the row
XMdummy_left vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as a switch
XMdummy_right vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as a switch
XCdummy_left vss vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ same as C_m
XCdummy_right vss vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ same as C_m

.ends pipe_first
