* N-path switch network
.subckt npath vin_p vin_n vout_p vout_n lo1 lo2 lo3 lo4 bb_ip bb_in bb_qp bb_qn vss

* Filter B's LO1 node holds the same baseband as filter A's LO3 node with
* I inverted, so both I pipelines run on one phase. The Q outputs follow
* the same rule with LO4.

* filter A, C0 from vin_p, switched to vout_n
XCa1a bb_ip vin_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ half of the 2.5 pF C0 in a 30 um unit the kit can draw, narrows the N-path band so S11 is even at the centred code
XCa1b bb_ip vin_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ other half of C0
XCa2a na2 vin_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1a
XCa2b na2 vin_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1b
XCa3a na3 vin_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1a
XCa3b na3 vin_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1b
XCa4a bb_qp vin_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1a
XCa4b bb_qp vin_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1b
XMa1 bb_ip lo1 vout_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 76 ohm at tt, 107 ohm at ss_hot
XMa2 na2 lo2 vout_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1
XMa3 na3 lo3 vout_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1
XMa4 bb_qp lo4 vout_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1

* filter B, C0 from vin_n, switched to vout_p
XCb1a bb_in vin_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1a
XCb1b bb_in vin_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1b
XCb2a nb2 vin_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1a
XCb2b nb2 vin_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1b
XCb3a nb3 vin_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1a
XCb3b nb3 vin_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1b
XCb4a bb_qn vin_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1a
XCb4b bb_qn vin_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ as XCa1b
XMb1 bb_in lo1 vout_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1
XMb2 nb2 lo2 vout_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1
XMb3 nb3 lo3 vout_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1
XMb4 bb_qn lo4 vout_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1

* Load the four unread branches with a copy of the first pipeline stage.
* Each switch runs on the phase opposite its branch, so every branch sees
* the same load and every LO phase drives the same gate width.
XDa2 na2 lo4 da2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as a pipeline switch
XDa3 na3 lo1 da3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as a pipeline switch
XDb2 nb2 lo4 db2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as a pipeline switch
XDb3 nb3 lo1 db3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as a pipeline switch
XCda2 da2 vout_n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 59 fF, equal to the first stage
XCda3 da3 vout_n sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 59 fF, equal to the first stage
XCdb2 db2 vout_p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 59 fF, equal to the first stage
XCdb3 db3 vout_p sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 59 fF, equal to the first stage

* MIM bottom plates, 12.4 aF/um2 and 41 aF/um of metal3 over substrate
Cbp_vin_p vin_p vss 95.6f
Cbp_vin_n vin_n vss 95.6f
Cbp_vout_n vout_n vss 2.6f
Cbp_vout_p vout_p vss 2.6f

* wire loads
Cw_vin_p vin_p vss 20f
Cw_vin_n vin_n vss 20f
Cw_vout_p vout_p vss 20f
Cw_vout_n vout_n vss 20f
Cw_lo1 lo1 vss 10f
Cw_lo2 lo2 vss 10f
Cw_lo3 lo3 vss 10f
Cw_lo4 lo4 vss 10f
Cw_bb_ip bb_ip vss 3f
Cw_bb_in bb_in vss 3f
Cw_bb_qp bb_qp vss 3f
Cw_bb_qn bb_qn vss 3f
Cw_na2 na2 vss 3f
Cw_na3 na3 vss 3f
Cw_nb2 nb2 vss 3f
Cw_nb3 nb3 vss 3f

.ends npath
