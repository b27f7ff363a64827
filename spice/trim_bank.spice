* Input trim bank
.subckt trim_bank vin_p vin_n trim3 trim2 trim1 trim0 vss

* Every capacitor is one 29.95 um unit of 1.81 pF, each its own instance so
* that the units mismatch independently and the kit's generator can draw them.

* fixed part, between the coil ends
* It counts twice there, 43.5 pF to vss on each end. The two halves are opposed
* so that each end carries six bottom plates.
XCfp1 vin_n vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ 6 units across the coil, centres the match near code 8 at tt
XCfp2 vin_n vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCfp1
XCfp3 vin_n vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCfp1
XCfp4 vin_n vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCfp1
XCfp5 vin_n vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCfp1
XCfp6 vin_n vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCfp1
XCfn1 vin_p vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ mirror of XCfp1, bottom plate on vin_n
XCfn2 vin_p vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCfn1
XCfn3 vin_p vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCfn1
XCfn4 vin_p vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCfn1
XCfn5 vin_p vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCfn1
XCfn6 vin_p vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCfn1

* vin_p bits, 1.81 pF LSB
* The LSB is 2.8% of the 64.6 pF that centres the match, so the MIM corners
* (-11.6% and +12.2%) move the best code by about 4 codes down and 5 up.
XCp0_1 tp0 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ LSB unit
XCp1_1 tp1 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 1, unit 1 of 2
XCp1_2 tp1 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 1, unit 2 of 2
XCp2_1 tp2 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 2, unit 1 of 4
XCp2_2 tp2 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 2, unit 2 of 4
XCp2_3 tp2 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 2, unit 3 of 4
XCp2_4 tp2 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 2, unit 4 of 4
XCp3_1 tp3 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 3, unit 1 of 8
XCp3_2 tp3 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 3, unit 2 of 8
XCp3_3 tp3 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 3, unit 3 of 8
XCp3_4 tp3 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 3, unit 4 of 8
XCp3_5 tp3 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 3, unit 5 of 8
XCp3_6 tp3 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 3, unit 6 of 8
XCp3_7 tp3 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 3, unit 7 of 8
XCp3_8 tp3 vin_p sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ bit 3, unit 8 of 8
XMp0 tp0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 m=2 $ 60 um, 13 ohm against 214 ohm of the LSB, Q near 17; 30 um fingers since the gate is static
XMp1 tp1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 m=4 $ scaled with the bit
XMp2 tp2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 m=8 $ scaled with the bit
XMp3 tp3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 m=16 $ scaled with the bit

* vin_n bits, mirror of the vin_p half
XCn0_1 tn0 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp0_1
XCn1_1 tn1 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp1_1
XCn1_2 tn1 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp1_2
XCn2_1 tn2 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp2_1
XCn2_2 tn2 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp2_2
XCn2_3 tn2 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp2_3
XCn2_4 tn2 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp2_4
XCn3_1 tn3 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp3_1
XCn3_2 tn3 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp3_2
XCn3_3 tn3 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp3_3
XCn3_4 tn3 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp3_4
XCn3_5 tn3 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp3_5
XCn3_6 tn3 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp3_6
XCn3_7 tn3 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp3_7
XCn3_8 tn3 vin_n sky130_fd_pr__cap_mim_m3_1 w=29.95 l=29.95 $ as XCp3_8
XMn0 tn0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 m=2 $ as XMp0
XMn1 tn1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 m=4 $ as XMp1
XMn2 tn2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 m=8 $ as XMp2
XMn3 tn3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 m=16 $ as XMp3

.ends trim_bank
