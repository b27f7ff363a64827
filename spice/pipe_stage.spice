* Pipeline stage
.subckt pipe_stage prev_ip prev_in prev_qp prev_qn next_ip next_in next_qp next_qn rf_a rf_b lo_i lo_q vss vdd
+ cm_w=5.3 cm_l=5.3 sw_w=0.42 sw_l=0.3 dp_w=0.42 dn_w=0.42

* switches from the previous stage
XMip prev_ip lo_i next_ip vss sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58} nf=1 $ 0.42/0.3, about 3.6 kohm at tt: a narrow switch's charge split moves less between corners, and a share still lasts over four time constants
XMin prev_in lo_i next_in vss sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58} nf=1 $ as XMip
XMqp prev_qp lo_q next_qp vss sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58} nf=1 $ as XMip
XMqn prev_qn lo_q next_qn vss sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l} ad={0.29*sw_w} as={0.29*sw_w} pd={2*sw_w+0.58} ps={2*sw_w+0.58} nf=1 $ as XMip

* invert the LO lines for the dummies
XMlo_i_b_p lo_i_b lo_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ logic inverter, L=0.35 keeps its leakage low at ff_hot
XMlo_i_b_n lo_i_b lo_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ logic inverter, L=0.35 keeps its leakage low at ff_hot
XMlo_q_b_p lo_q_b lo_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ logic inverter, L=0.35 keeps its leakage low at ff_hot
XMlo_q_b_n lo_q_b lo_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ logic inverter, L=0.35 keeps its leakage low at ff_hot

* take back the switches' channel charge
* Each dummy has source and drain on one side of a switch and turns on as the switch turns off, so it draws back
* the charge the switch leaves on that side. The inverter's delay turns it on after the switch opens and off
* after the switch closes, while the two sides are joined.
XMdummy_prev_ip prev_ip lo_i_b prev_ip vss sky130_fd_pr__nfet_01v8 w={dp_w} l=0.15 ad={0.29*dp_w} as={0.29*dp_w} pd={2*dp_w+0.58} ps={2*dp_w+0.58} nf=1 $ 0.42/0.15 has half the channel of a 0.42/0.3 switch and the same overlap
XMdummy_prev_in prev_in lo_i_b prev_in vss sky130_fd_pr__nfet_01v8 w={dp_w} l=0.15 ad={0.29*dp_w} as={0.29*dp_w} pd={2*dp_w+0.58} ps={2*dp_w+0.58} nf=1 $ as XMdummy_prev_ip
XMdummy_prev_qp prev_qp lo_q_b prev_qp vss sky130_fd_pr__nfet_01v8 w={dp_w} l=0.15 ad={0.29*dp_w} as={0.29*dp_w} pd={2*dp_w+0.58} ps={2*dp_w+0.58} nf=1 $ as XMdummy_prev_ip
XMdummy_prev_qn prev_qn lo_q_b prev_qn vss sky130_fd_pr__nfet_01v8 w={dp_w} l=0.15 ad={0.29*dp_w} as={0.29*dp_w} pd={2*dp_w+0.58} ps={2*dp_w+0.58} nf=1 $ as XMdummy_prev_ip
XMdummy_next_ip next_ip lo_i_b next_ip vss sky130_fd_pr__nfet_01v8 w={dn_w} l=0.15 ad={0.29*dn_w} as={0.29*dn_w} pd={2*dn_w+0.58} ps={2*dn_w+0.58} nf=1 $ as XMdummy_prev_ip, unless the pipeline sets it
XMdummy_next_in next_in lo_i_b next_in vss sky130_fd_pr__nfet_01v8 w={dn_w} l=0.15 ad={0.29*dn_w} as={0.29*dn_w} pd={2*dn_w+0.58} ps={2*dn_w+0.58} nf=1 $ as XMdummy_next_ip
XMdummy_next_qp next_qp lo_q_b next_qp vss sky130_fd_pr__nfet_01v8 w={dn_w} l=0.15 ad={0.29*dn_w} as={0.29*dn_w} pd={2*dn_w+0.58} ps={2*dn_w+0.58} nf=1 $ as XMdummy_next_ip
XMdummy_next_qn next_qn lo_q_b next_qn vss sky130_fd_pr__nfet_01v8 w={dn_w} l=0.15 ad={0.29*dn_w} as={0.29*dn_w} pd={2*dn_w+0.58} ps={2*dn_w+0.58} nf=1 $ as XMdummy_next_ip

* stacking capacitors, bottom plate on the RF node
XCip next_ip rf_a sky130_fd_pr__cap_mim_m3_1 w={cm_w} l={cm_l} $ C_m, set per stage by the pipeline
XCqp next_qp rf_a sky130_fd_pr__cap_mim_m3_1 w={cm_w} l={cm_l} $ C_m
XCin next_in rf_b sky130_fd_pr__cap_mim_m3_1 w={cm_w} l={cm_l} $ C_m
XCqn next_qn rf_b sky130_fd_pr__cap_mim_m3_1 w={cm_w} l={cm_l} $ C_m

* MIM bottom plates, 12.4 aF/um2 and 41 aF/um of metal3 over substrate
Cbp_rf_a rf_a vss {2*(12.37e-18*(cm_w+0.3)*(cm_l+0.3)+41e-18*2*(cm_w+cm_l+0.6))}
Cbp_rf_b rf_b vss {2*(12.37e-18*(cm_w+0.3)*(cm_l+0.3)+41e-18*2*(cm_w+cm_l+0.6))}

* wire loads
Cw_next_ip next_ip vss 1f
Cw_next_in next_in vss 1f
Cw_next_qp next_qp vss 1f
Cw_next_qn next_qn vss 1f
Cw_lo_i_b lo_i_b vss 1f
Cw_lo_q_b lo_q_b vss 1f

.ends pipe_stage
