* Balun model
.subckt balun rf vin_p vin_n vout_p vout_n gnd

* This is a board and package model outside the core, so ideal coils and
* couplings are used. L2 and L3 are each split into two halves coupled at
* 0.999 to give the centre taps. A half is then L/(2*1.999), and its
* coupling to another coil is scaled to keep 0.89 between whole coils.
* Dots are on the first node, so vin_p and vout_p are in phase with rf.

* primary, 5 nH, Q = 10 at 400 MHz
L1 rf n1 5n
R1 n1 gnd 1.257

* secondary, 5 nH, Q = 10
L2a vin_p n2a 1.2506n
R2a n2a gnd 0.628
L2b n2b vin_n 1.2506n
R2b gnd n2b 0.628

* tertiary, 35 nH, Q = 10
L3a vout_p n3a 8.7544n
R3a n3a gnd 4.398
L3b n3b vout_n 8.7544n
R3b gnd n3b 4.398

* halves of one coil
K2 L2a L2b 0.999
K3 L3a L3b 0.999

* primary to the halves, 0.89*sqrt(1.999/2)
K12a L1 L2a 0.88978
K12b L1 L2b 0.88978
K13a L1 L3a 0.88978
K13b L1 L3b 0.88978

* secondary halves to tertiary halves, 0.89*1.999/2
K23aa L2a L3a 0.88956
K23ab L2a L3b 0.88956
K23ba L2b L3a 0.88956
K23bb L2b L3b 0.88956

.ends balun
