* Gain-step tap multiplexer
.subckt tap_mux pb_ip pb_in pb_qp pb_qn s2_ip s2_in s2_qp s2_qn s1_ip s1_in s1_qp s1_qn bb_ip bb_in bb_qp bb_qn
+ tap_ip tap_in tap_qp tap_qn sel0 sel1 sel2 sel3 vss

* The switches sit in one row at the pipeline's tail, beside the Gm-C stage, so the short bus
* to the Gm-C stage and the test buffers loads pb least, and the earlier taps carry a stub each.
* The switches are static while the clamps are released, so their channel charge is never injected
* into a running tap.

* step 0, pipeline output
XMpb_ip pb_ip sel0 tap_ip vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ 0.6 kohm: with 2 kohm the Gm-C load lagged pb's LO-rate edges, which moved the last stage's charge split and left pb 10 mV high at ff_hot
XMpb_in pb_in sel0 tap_in vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as XMpb_ip
XMpb_qp pb_qp sel0 tap_qp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as XMpb_ip
XMpb_qn pb_qn sel0 tap_qn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as XMpb_ip

* step 1, second stage
XMs2_ip s2_ip sel1 tap_ip vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ narrowest switch, 0.4 fF of drain on s2 and on the bus
XMs2_in s2_in sel1 tap_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip
XMs2_qp s2_qp sel1 tap_qp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip
XMs2_qn s2_qn sel1 tap_qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip

* step 2, first stage
XMs1_ip s1_ip sel2 tap_ip vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip
XMs1_in s1_in sel2 tap_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip
XMs1_qp s1_qp sel2 tap_qp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip
XMs1_qn s1_qn sel2 tap_qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip

* step 3, N-path node
XMbb_ip bb_ip sel3 tap_ip vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip
XMbb_in bb_in sel3 tap_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip
XMbb_qp bb_qp sel3 tap_qp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip
XMbb_qn bb_qn sel3 tap_qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as XMs2_ip

* wire loads
Cw_tap_ip tap_ip vss 2f $ bus to the Gm-C stage and the test buffers, about 25 um of met2
Cw_tap_in tap_in vss 2f
Cw_tap_qp tap_qp vss 2f
Cw_tap_qn tap_qn vss 2f
Cw_s2_ip s2_ip vss 1.5f $ stub from the second stage, about 20 um
Cw_s2_in s2_in vss 1.5f
Cw_s2_qp s2_qp vss 1.5f
Cw_s2_qn s2_qn vss 1.5f
Cw_s1_ip s1_ip vss 2.5f $ stub from the first stage, about 35 um
Cw_s1_in s1_in vss 2.5f
Cw_s1_qp s1_qp vss 2.5f
Cw_s1_qn s1_qn vss 2.5f
Cw_bb_ip bb_ip vss 4f $ stub from the N-path node, about 55 um
Cw_bb_in bb_in vss 4f
Cw_bb_qp bb_qp vss 4f
Cw_bb_qn bb_qn vss 4f
Cw_sel0 sel0 vss 3f $ select lines from rx_seq, about 60 um each
Cw_sel1 sel1 vss 3f
Cw_sel2 sel2 vss 3f
Cw_sel3 sel3 vss 3f

.ends tap_mux
