pd: power-down current with the clock running
.include spice/pipeline.spice
.include spice/atrium_rx.spice
.param prf_dbm=-50 ftone=410e6 pblk_dbm=-25 fblk=370e6 blk_on=0 code=8 en_at=1
.include benches/receiver.spice
.option klu

.control
set num_threads=1
save v(vdd) i(vdd)
tran 20p 400n 0 150p
set wr_singlescale
set wr_vecnames
wrdata pd.dat v(vdd) i(vdd)
.endc
.end
