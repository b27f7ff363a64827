* Input trim bank
.subckt trim_bank vin_p vin_n trim3 trim2 trim1 trim0 vss

* Most of the centring capacitance is fixed and sits between the coil ends,
* where it counts twice, in two opposed halves so each end gets the same
* bottom-plate load. It equals 54.8 pF to vss on each end.
XCf1 vin_p vin_n sky130_fd_pr__cap_mim_m3_1 w=29.1 l=29.1 mult=8 m=8 $ 13.7 pF, puts the balanced code at 8 at tt
XCf2 vin_n vin_p sky130_fd_pr__cap_mim_m3_1 w=29.1 l=29.1 mult=8 m=8 $ 13.7 pF, as XCf1

* vin_p bits, 1.16 pF LSB
XCp0 tp0 vin_p sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9 mult=1 m=1 $ LSB, 1.79% of the 64.6 pF that centres the band at tt
XCp1 tp1 vin_p sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9 mult=2 m=2 $ 2 LSB
XCp2 tp2 vin_p sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9 mult=4 m=4 $ 4 LSB
XCp3 tp3 vin_p sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9 mult=8 m=8 $ 8 LSB
XMp0 tp0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=4 $ 19 ohm against 340 ohm of the LSB, Q near 18
XMp1 tp1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=8 $ scaled with the bit
XMp2 tp2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=16 $ scaled with the bit
XMp3 tp3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=32 $ scaled with the bit

* vin_n bits
XCn0 tn0 vin_n sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9 mult=1 m=1 $ LSB
XCn1 tn1 vin_n sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9 mult=2 m=2 $ 2 LSB
XCn2 tn2 vin_n sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9 mult=4 m=4 $ 4 LSB
XCn3 tn3 vin_n sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9 mult=8 m=8 $ 8 LSB
XMn0 tn0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=4 $ as XMp0
XMn1 tn1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=8 $ scaled with the bit
XMn2 tn2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=16 $ scaled with the bit
XMn3 tn3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 m=32 $ scaled with the bit

* MIM bottom plates, 12.4 aF/um2 and 41 aF/um of metal3 over substrate
Cbp_vin_p vin_p vss 293f
Cbp_vin_n vin_n vss 293f

* wire loads
Cw_vin_p vin_p vss 30f
Cw_vin_n vin_n vss 30f

.ends trim_bank
