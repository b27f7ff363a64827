blocker: wanted gain alone and under a -25 dBm tone at 370 MHz
.include spice/pipeline.spice
* d_cosim cannot restart its co-simulation for a second analysis, so this testbench
* runs the macro with the sequencer as kit transistors
.include build/rtl/atrium_rx_cells.spice
.param prf_dbm=-50 ftone=410e6 pblk_dbm=-25 fblk=370e6 blk_on=0 code=8 en_at=10n
.include benches/receiver.spice
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf) v(src) v(out_ip) v(out_in) v(out_qp) v(out_qn)

* Wanted tone alone
tran 20p 410n 0 150p
wrdata alone.dat v(rf) v(src) v(out_ip) v(out_in) v(out_qp) v(out_qn)

* Wanted tone with the blocker
alterparam blk_on=1
reset
tran 20p 410n 0 150p
wrdata blocked.dat v(rf) v(src) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
