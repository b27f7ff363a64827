* N-path switch network
.subckt npath vin_p vin_n vout_p vout_n lo1 lo2 lo3 lo4 bb_ip bb_in bb_qp bb_qn vss

* Filter B's LO1 node holds the same baseband as filter A's LO3 node with
* I inverted, so both I pipelines run on one phase. The Q outputs follow
* the same rule with LO4.

* filter A, C0 from vin_p, switched to vout_n
XCa1a bb_ip vin_p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ C0 is two units of 1.25 pF, 2.5 pF narrows the N-path band so S11 is even at the balanced code
XCa1b bb_ip vin_p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ second unit of the same C0
XCa2a na2 vin_p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ as XCa1a
XCa2b na2 vin_p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ second unit of the same C0
XCa3a na3 vin_p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ as XCa1a
XCa3b na3 vin_p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ second unit of the same C0
XCa4a bb_qp vin_p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ as XCa1a
XCa4b bb_qp vin_p sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ second unit of the same C0
XMa1 bb_ip lo1 vout_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ 76 ohm at tt, 107 ohm at ss_hot
XMa2 na2 lo2 vout_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1
XMa3 na3 lo3 vout_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1
XMa4 bb_qp lo4 vout_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1

* filter B, C0 from vin_n, switched to vout_p
XCb1a bb_in vin_n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ as XCa1a
XCb1b bb_in vin_n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ second unit of the same C0
XCb2a nb2 vin_n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ as XCa1a
XCb2b nb2 vin_n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ second unit of the same C0
XCb3a nb3 vin_n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ as XCa1a
XCb3b nb3 vin_n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ second unit of the same C0
XCb4a bb_qn vin_n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ as XCa1a
XCb4b bb_qn vin_n sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ second unit of the same C0
XMb1 bb_in lo1 vout_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1
XMb2 nb2 lo2 vout_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1
XMb3 nb3 lo3 vout_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1
XMb4 bb_qn lo4 vout_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ as XMa1

* Load the four unread branches with a copy of the first pipeline stage.
* Each switch runs on the phase opposite its branch, so every branch sees
* the same load and every LO phase drives the same gate width.
XDa2 na2 lo4 da2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as a first-stage switch
XDa3 na3 lo1 da3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as a first-stage switch
XDb2 nb2 lo4 db2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as a first-stage switch
XDb3 nb3 lo1 db3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as a first-stage switch
XCda2 da2 vout_n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 118 fF, equal to the first stage
XCda3 da3 vout_n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 118 fF, equal to the first stage
XCdb2 db2 vout_p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 118 fF, equal to the first stage
XCdb3 db3 vout_p sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 118 fF, equal to the first stage

* dummy columns at the ends of the array
XCdummy_left_a vss vss sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ same as a C0 unit
XCdummy_left_b vss vss sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ same as a C0 unit
XCdummy_right_a vss vss sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ same as a C0 unit
XCdummy_right_b vss vss sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84 $ same as a C0 unit
XMdummy_left vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ same as a switch
XMdummy_right vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ same as a switch

.ends npath
