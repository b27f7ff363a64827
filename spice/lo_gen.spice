* LO generator, four phases at 400 MHz
.subckt lo_gen clk en lo1 lo2 lo3 lo4 clk_seq vdd vss

* gate the clock input
XIN_na r0 clk IN_x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ clock pull-down, trip point near vdd/2
XIN_nb IN_x en vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ enable foot, same width as the clock device
XIN_pa r0 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.838 l=0.35 ad=0.243 as=0.243 pd=2.256 ps=2.256 nf=1 $ clock pull-up, trip point near vdd/2
XIN_pb r0 en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds r0 high in power-down, minimum
XR1_n r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ first buffer
XR1_p r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.014 l=0.15 ad=0.2941 as=0.2941 pd=2.608 ps=2.608 nf=1 $ first buffer
XR2_n c0 r1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives the clock split
XR2_p c0 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ drives the clock split
XENB_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
XENB_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum

* split the clock
XA_n a c0 vss vss sky130_fd_pr__nfet_01v8 w=1.594 l=0.15 ad=0.4623 as=0.4623 pd=3.768 ps=3.768 nf=1 $ fall matched to the pass gate
XA_p a c0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.181 l=0.15 ad=0.9225 as=0.9225 pd=6.942 ps=6.942 nf=1 $ rise matched to the pass gate
XTG_n b en c0 vss sky130_fd_pr__nfet_01v8 w=1.156 l=0.15 ad=0.3352 as=0.3352 pd=2.892 ps=2.892 nf=1 $ delay matched to the inverter
XTG_p b enb c0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1 $ delay matched to the inverter
XBL b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ holds b low in power-down, minimum

* make non-overlapping phases
XX1_na x1 x2 X1_x vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1 $ cross-coupled pull-down sets the gap
XX1_nb X1_x a vss vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1 $ clock pull-down
XX1_pa x1 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ pull-up ends the phase
XX1_pb x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 nf=1 $ pull-up ends the phase
XX2_na x2 x1 X2_x vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1 $ cross-coupled pull-down sets the gap
XX2_nb X2_x b vss vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 nf=1 $ clock pull-down
XX2_pa x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ pull-up ends the phase
XX2_pb x2 b vdd vdd sky130_fd_pr__pfet_01v8 w=3.898 l=0.15 ad=1.1304 as=1.1304 pd=8.376 ps=8.376 nf=1 $ pull-up ends the phase
XP1_n p1 x1 vss vss sky130_fd_pr__nfet_01v8 w=6.218 l=0.15 ad=1.8032 as=1.8032 pd=13.016 ps=13.016 nf=1 $ phase line driver
XP1_p p1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=17.721 l=0.16 ad=5.1391 as=5.1391 pd=36.022 ps=36.022 nf=1 $ phase line driver, L=0.16 leaks a seventh of L=0.15 at ff_hot, its larger gate keeps the load on x
XP2_n p2 x2 vss vss sky130_fd_pr__nfet_01v8 w=6.218 l=0.15 ad=1.8032 as=1.8032 pd=13.016 ps=13.016 nf=1 $ phase line driver
XP2_p p2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=17.721 l=0.16 ad=5.1391 as=5.1391 pd=36.022 ps=36.022 nf=1 $ phase line driver, L=0.16 leaks a seventh of L=0.15 at ff_hot, its larger gate keeps the load on x

* enable the LO lines on clean edges
* Each latch can set only while its phase is high, so the start moves one stage every half period.
* en1 rises during a full p2 pulse and en2 during the next p1 pulse, so no LO line starts in mid-pulse.
XS1G_na s1g en S1G_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS1G_nb S1G_x p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS1G_pa s1g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS1G_pb s1g p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS1Q_na q1 s1g S1Q_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS1Q_nb S1Q_x q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS1Q_pa q1 s1g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L=0.18 cuts the leakage of a low output in power-down
XS1Q_pb q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L=0.18 cuts the leakage of a low output in power-down
XS1B_na q1b q1 S1B_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS1B_nb S1B_x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS1B_pa q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS1B_pb q1b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS2G_na s2g q1 S2G_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS2G_nb S2G_x p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS2G_pa s2g q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS2G_pb s2g p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS2Q_na q2 s2g S2Q_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS2Q_nb S2Q_x q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS2Q_pa q2 s2g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L=0.18 cuts the leakage of a low output in power-down
XS2Q_pb q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L=0.18 cuts the leakage of a low output in power-down
XS2B_na q2b q2 S2B_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS2B_nb S2B_x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS2B_pa q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS2B_pb q2b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS3G_na s3g q2 S3G_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS3G_nb S3G_x p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS3G_pa s3g q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS3G_pb s3g p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS3Q_na q3 s3g S3Q_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS3Q_nb S3Q_x q3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS3Q_pa q3 s3g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L=0.18 cuts the leakage of a low output in power-down
XS3Q_pb q3 q3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L=0.18 cuts the leakage of a low output in power-down
XS3B_na q3b q3 S3B_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS3B_nb S3B_x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS3B_pa q3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS3B_pb q3b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS4G_na s4g q3 S4G_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS4G_nb S4G_x p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS4G_pa s4g q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS4G_pb s4g p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS4Q_na run1 s4g S4Q_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS4Q_nb S4Q_x run1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS4Q_pa run1 s4g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ sets the enable early in its phase pulse, L=0.18 for power-down leakage
XS4Q_pb run1 run1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L=0.18 cuts the leakage of a low output in power-down
XS4B_na run1b run1 S4B_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS4B_nb S4B_x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS4B_pa run1b run1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS4B_pb run1b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS5G_na s5g run1 S5G_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS5G_nb S5G_x p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS5G_pa s5g run1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS5G_pb s5g p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up gate, minimum load on the phase line
XS5Q_na run2 s5g S5Q_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS5Q_nb S5Q_x run2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS5Q_pa run2 s5g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ sets the enable early in its phase pulse, L=0.18 for power-down leakage
XS5Q_pb run2 run2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L=0.18 cuts the leakage of a low output in power-down
XS5B_na run2b run2 S5B_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS5B_nb S5B_x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS5B_pa run2b run2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS5B_pb run2b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up latch, minimum
XS6G_na s6g run2 S6G_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ balances the load on p2
XS6G_nb S6G_x p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ balances the load on p2
XS6G_pa s6g run2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ balances the load on p2
XS6G_pb s6g p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ balances the load on p2
XE1A_na en1b run1 E1A_x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ sets the enable 360 ps into its phase pulse at ss_cold, 270 ps before the next
XE1A_nb E1A_x en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ sets the enable 360 ps into its phase pulse at ss_cold, 270 ps before the next
XE1A_pa en1b run1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ pull-up, en acts first
XE1A_pb en1b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ en stops the enable within about 100 ps
XE1B_n en1 en1b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ stops the LO gates and resets the dividers within about 100 ps
XE1B_p en1 en1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ drives 40 fF of LO gates, L=0.18 for power-down leakage
XE2A_na en2b run2 E2A_x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ sets the enable 360 ps into its phase pulse at ss_cold, 270 ps before the next
XE2A_nb E2A_x en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ sets the enable 360 ps into its phase pulse at ss_cold, 270 ps before the next
XE2A_pa en2b run2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ pull-up, en acts first
XE2A_pb en2b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ en stops the enable within about 100 ps
XE2B_n en2 en2b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ stops the LO gates within about 100 ps
XE2B_p en2 en2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ drives 40 fF of LO gates, L=0.18 for power-down leakage

* divide by two
XLAS_na LA_s p2 LAS_x vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate, timing has 500 ps slack
XLAS_nb LAS_x qbb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate, timing has 500 ps slack
XLAS_pa LA_s p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate pull-up, minimum
XLAS_pb LA_s qbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate pull-up, minimum
XLAR_na LA_r p2 LAR_x vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate, timing has 500 ps slack
XLAR_nb LAR_x qb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate, timing has 500 ps slack
XLAR_pa LA_r p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate pull-up, minimum
XLAR_pb LA_r qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate pull-up, minimum
XLAQ_na qa LA_s LAQ_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper stack, minimum
XLAQ_nb LAQ_x qab LAQ_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper stack, minimum
XLAQ_nc LAQ_y en1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper stack, minimum
XLAQ_pa qa LA_s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLAQ_pb qa qab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLAQ_pc qa en1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLAB_na qab LA_r LAB_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper stack, minimum
XLAB_nb LAB_x qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, minimum
XLAB_pa qab LA_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLAB_pb qab qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLBS_na LB_s p1 LBS_x vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate, timing has 500 ps slack
XLBS_nb LBS_x qa vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate, timing has 500 ps slack
XLBS_pa LB_s p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate pull-up, minimum
XLBS_pb LB_s qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate pull-up, minimum
XLBR_na LB_r p1 LBR_x vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate, timing has 500 ps slack
XLBR_nb LBR_x qab vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate, timing has 500 ps slack
XLBR_pa LB_r p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate pull-up, minimum
XLBR_pb LB_r qab vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ set gate pull-up, minimum
XLBQ_na qb LB_s LBQ_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper stack, minimum
XLBQ_nb LBQ_x qbb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, minimum
XLBQ_pa qb LB_s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLBQ_pb qb qbb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLBB_na qbb LB_r LBB_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper stack, minimum
XLBB_nb LBB_x qb LBB_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper stack, minimum
XLBB_nc LBB_y en1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper stack, minimum
XLBB_pa qbb LB_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLBB_pb qbb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLBB_pc qbb en1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ keeper pull-up, L=0.18 for power-down leakage

* gate and drive the LO lines
XG1_na g1 p1 G1_x vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG1_nb G1_x qa G1_y vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG1_nc G1_y en1 vss vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG1_pa g1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.659 l=0.15 ad=1.0611 as=1.0611 pd=7.898 ps=7.898 nf=1 $ pull-up ends the pulse
XG1_pb g1 qa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ pull-up ends the pulse
XG1_pc g1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ pull-up ends the pulse
XD1_n lo1 g1 vss vss sky130_fd_pr__nfet_01v8 w=7.379 l=0.15 ad=2.1399 as=2.1399 pd=15.338 ps=15.338 nf=1 $ line driver, 60 fF with edges near 50 ps
XD1_p lo1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.16 ad=2.378 as=2.378 pd=16.98 ps=16.98 nf=1 $ line driver, L=0.16 for power-down leakage, widened 8% to keep the rise
XG2_na g2 p2 G2_x vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG2_nb G2_x qb G2_y vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG2_nc G2_y en2 vss vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG2_pa g2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.659 l=0.15 ad=1.0611 as=1.0611 pd=7.898 ps=7.898 nf=1 $ pull-up ends the pulse
XG2_pb g2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ pull-up ends the pulse
XG2_pc g2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ pull-up ends the pulse
XD2_n lo2 g2 vss vss sky130_fd_pr__nfet_01v8 w=7.379 l=0.15 ad=2.1399 as=2.1399 pd=15.338 ps=15.338 nf=1 $ line driver, 60 fF with edges near 50 ps
XD2_p lo2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.16 ad=2.378 as=2.378 pd=16.98 ps=16.98 nf=1 $ line driver, L=0.16 for power-down leakage, widened 8% to keep the rise
XG3_na g3 p1 G3_x vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG3_nb G3_x qab G3_y vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG3_nc G3_y en1 vss vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG3_pa g3 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.659 l=0.15 ad=1.0611 as=1.0611 pd=7.898 ps=7.898 nf=1 $ pull-up ends the pulse
XG3_pb g3 qab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ pull-up ends the pulse
XG3_pc g3 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ pull-up ends the pulse
XD3_n lo3 g3 vss vss sky130_fd_pr__nfet_01v8 w=7.379 l=0.15 ad=2.1399 as=2.1399 pd=15.338 ps=15.338 nf=1 $ line driver, 60 fF with edges near 50 ps
XD3_p lo3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.16 ad=2.378 as=2.378 pd=16.98 ps=16.98 nf=1 $ line driver, L=0.16 for power-down leakage, widened 8% to keep the rise
XG4_na g4 p2 G4_x vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG4_nb G4_x qbb G4_y vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG4_nc G4_y en2 vss vss sky130_fd_pr__nfet_01v8 w=6.061 l=0.15 ad=1.7577 as=1.7577 pd=12.702 ps=12.702 nf=1 $ three-stack pull-down starts the pulse
XG4_pa g4 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.659 l=0.15 ad=1.0611 as=1.0611 pd=7.898 ps=7.898 nf=1 $ pull-up ends the pulse
XG4_pb g4 qbb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ pull-up ends the pulse
XG4_pc g4 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ pull-up ends the pulse
XD4_n lo4 g4 vss vss sky130_fd_pr__nfet_01v8 w=7.379 l=0.15 ad=2.1399 as=2.1399 pd=15.338 ps=15.338 nf=1 $ line driver, 60 fF with edges near 50 ps
XD4_p lo4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.16 ad=2.378 as=2.378 pd=16.98 ps=16.98 nf=1 $ line driver, L=0.16 for power-down leakage, widened 8% to keep the rise

* divide by two again for clk_seq
XLCS_na LC_s qa LCS_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLCS_nb LCS_x qdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLCS_pa LC_s qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLCS_pb LC_s qdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLCR_na LC_r qa LCR_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLCR_nb LCR_x qd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLCR_pa LC_r qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLCR_pb LC_r qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLCQ_na qc LC_s LCQ_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLCQ_nb LCQ_x qcb LCQ_y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLCQ_nc LCQ_y en1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLCQ_pa qc LC_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLCQ_pb qc qcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLCQ_pc qc en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLCB_na qcb LC_r LCB_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLCB_nb LCB_x qc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper pull-up, minimum
XLCB_pa qcb LC_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLCB_pb qcb qc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLDS_na LD_s qab LDS_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLDS_nb LDS_x qc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLDS_pa LD_s qab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLDS_pb LD_s qc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLDR_na LD_r qab LDR_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLDR_nb LDR_x qcb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLDR_pa LD_r qab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLDR_pb LD_r qcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLDQ_na qd LD_s LDQ_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLDQ_nb LDQ_x qdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper pull-up, minimum
XLDQ_pa qd LD_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLDQ_pb qd qdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLDB_na qdb LD_r LDB_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLDB_nb LDB_x qd LDB_y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLDB_nc LDB_y en1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLDB_pa qdb LD_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLDB_pb qdb qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLDB_pc qdb en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XDS_n clk_seq qdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives the 32 fF of rx_seq's flop clock pins and 5 fF of wiring
XDS_p clk_seq qdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos, L=0.18 for power-down leakage

* dummy divider on the quadrature phase
XLES_na LE_s qb LES_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLES_nb LES_x qfb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLES_pa LE_s qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLES_pb LE_s qfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLER_na LE_r qb LER_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLER_nb LER_x qf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLER_pa LE_r qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLER_pb LE_r qf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLEQ_na qe LE_s LEQ_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLEQ_nb LEQ_x qeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper pull-up, minimum
XLEQ_pa qe LE_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLEQ_pb qe qeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLEB_na qeb LE_r LEB_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLEB_nb LEB_x qe LEB_y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLEB_nc LEB_y en1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLEB_pa qeb LE_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLEB_pb qeb qe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLEB_pc qeb en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLFS_na LF_s qbb LFS_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLFS_nb LFS_x qe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLFS_pa LF_s qbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLFS_pb LF_s qe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLFR_na LF_r qbb LFR_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLFR_nb LFR_x qeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ set gate, timing has 500 ps slack
XLFR_pa LF_r qbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLFR_pb LF_r qeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ set gate pull-up, minimum
XLFQ_na qf LF_s LFQ_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLFQ_nb LFQ_x qfb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper pull-up, minimum
XLFQ_pa qf LF_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLFQ_pb qf qfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLFB_na qfb LF_r LFB_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLFB_nb LFB_x qf LFB_y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLFB_nc LFB_y en1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ keeper stack, minimum
XLFB_pa qfb LF_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLFB_pb qfb qf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XLFB_pc qfb en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ keeper pull-up, L=0.18 for power-down leakage
XDT_n seq_dummy qfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same load as the clk_seq driver
XDT_p seq_dummy qfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ twice the nmos, L=0.18 for power-down leakage

* wire loads
Cw_c0 c0 vss 3f
Cw_a a vss 2f
Cw_b b vss 2f
Cw_p1 p1 vss 5f
Cw_p2 p2 vss 5f
Cw_qa qa vss 2f
Cw_qab qab vss 2f
Cw_qb qb vss 2f
Cw_qbb qbb vss 2f
.ends
