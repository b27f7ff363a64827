* Five-stage pipeline
.subckt pipeline bb_ip bb_in bb_qp bb_qn vout_p vout_n lo1 lo2 lo3 lo4 sel0 sel1 sel2 sel3
+ pb_ip pb_in pb_qp pb_qn tap_ip tap_in tap_qp tap_qn vss vdd

* The capacitors taper from 118 fF to 8 fF. A small later stage follows its
* predecessor within a few LO cycles, which keeps the gain at a 10 MHz IF,
* and a small first stage keeps S11 below -12 dB at the balanced code.
* Every stage's dummy switches hold its output's running DC within a few mV of vss (s2 ends near +10 mV at ff_hot), so
* the Gm-C gates stay at vmid after the clamps release, and each stage output can serve as a gain-step tap.
* The last stage's wider switch leaves a negative offset at ff_hot that balances the positive one of the
* narrow stages there.
X1 bb_ip bb_in bb_qp bb_qn s1_ip s1_in s1_qp s1_qn vout_n vout_p lo3 lo2 vss vdd pipe_first $ C_m 118 fF, drawn with the core
X2 s1_ip s1_in s1_qp s1_qn s2_ip s2_in s2_qp s2_qn vout_p vout_n lo1 lo4 vss vdd pipe_stage cm_w=4.6 cm_l=4.6 $ C_m 45 fF
X3 s2_ip s2_in s2_qp s2_qn s3_ip s3_in s3_qp s3_qn vout_n vout_p lo3 lo2 vss vdd pipe_stage cm_w=3.4 cm_l=3.4 $ C_m 25 fF
X4 s3_ip s3_in s3_qp s3_qn s4_ip s4_in s4_qp s4_qn vout_p vout_n lo1 lo4 vss vdd pipe_stage cm_w=2.6 cm_l=2.6 $ C_m 15 fF
X5 s4_ip s4_in s4_qp s4_qn pb_ip pb_in pb_qp pb_qn vout_n vout_p lo3 lo2 vss vdd pipe_stage cm_w=1.9 cm_l=1.9 sw_w=1.1 sw_l=0.15 dp_w=0.55 $ C_m 8.4 fF, drives the Gm-C input through the tap switch; the narrowest pb dummies hold pb 0.4 to 4.6 mV below vss

* Gain steps: the Gm-C stage and the test buffers take pb, s2, s1 or the N-path node
Xtap pb_ip pb_in pb_qp pb_qn s2_ip s2_in s2_qp s2_qn s1_ip s1_in s1_qp s1_qn bb_ip bb_in bb_qp bb_qn
+ tap_ip tap_in tap_qp tap_qn sel0 sel1 sel2 sel3 vss tap_mux

.ends pipeline
