core: drawn core driven through the balun, clocked by lo_gen, loaded by the rest of the pipeline
.include spice/lo_gen.spice
.include spice/balun.spice
.include spice/pipe_stage.spice
.include spice/pipeline.spice
.include spice/tap_mux.spice
.include spice/gmc.spice
.include spice/gmc_bias.spice
.param prf_dbm=-50 ftone=410e6 code=8
.csparam code={code}

* 50 ohm source with levels in available power
.param arf={2*sqrt(2*50*pwr(10, prf_dbm/10)/1000)}
Vrf src 0 sin(0 {arf} {ftone})
Rsrc src rf 50
Xbalun rf vin_p vin_n vout_p vout_n 0 balun

* 800 MHz clock behind 50 ohm, enable at 10 ns, clamps released at 90 ns as rx_seq does
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 525p 1250p)
Rclk clk_src clk 50
Ven en 0 pwl(0 0 10n 0 10.1n {vdd})
Vfast fast 0 pwl(0 {vdd} 90n {vdd} 90.1n 0)

* static trim code
Vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}

Vdd vdd 0 {vdd}
Xlo clk en lo1 lo2 lo3 lo4 clk_seq vdd 0 lo_gen
Cpin_clk_seq clk_seq 0 32.2f

* drawn core
Xnpath vin_p vin_n vout_p vout_n lo1 lo2 lo3 lo4 bb_ip bb_in bb_qp bb_qn 0 npath
Xtrim vin_p vin_n trim3 trim2 trim1 trim0 0 trim_bank
Xpipe bb_ip bb_in bb_qp bb_qn vout_p vout_n lo1 lo2 lo3 lo4 vdd 0 0 0
+ pb_ip pb_in pb_qp pb_qn tap_ip tap_in tap_qp tap_qn 0 vdd pipeline

* load: the gmc and its bias, on the pipeline output as at step 0
Xbias en vreg vmid vdd 0 gmc_bias
Xgmc tap_ip tap_in tap_qp tap_qn out_ip out_in out_qp out_qn vreg vmid fast vdd 0 gmc
Cload_ip out_ip 0 1p
Cload_in out_in 0 1p
Cload_qp out_qp 0 1p
Cload_qn out_qn 0 1p

* macro routing estimates, as in atrium_rx
Cw_lo1 lo1 0 15f
Cw_lo2 lo2 0 15f
Cw_lo3 lo3 0 15f
Cw_lo4 lo4 0 15f
Cw_vin_p vin_p 0 10f
Cw_vin_n vin_n 0 10f
Cw_vout_p vout_p 0 20f
Cw_vout_n vout_n 0 20f

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf) v(src) v(xpipe.s1_ip) v(xpipe.s1_in) v(xpipe.s1_qp) v(xpipe.s1_qn)

* tone at LO + 10 MHz
* The first-stage nodes follow the RF plate through each window, and a 150 ps step cap read
* their balance 0.5 to 0.6 dB high at ff_hot against a 50 ps cap, which costs about 12% more.
tran 10p 410n 0 50p
wrdata upper.dat v(rf) v(src) v(xpipe.s1_ip) v(xpipe.s1_in) v(xpipe.s1_qp) v(xpipe.s1_qn)

* tone at LO - 10 MHz
alterparam ftone=390e6
reset
tran 10p 410n 0 50p
wrdata lower.dat v(rf) v(src) v(xpipe.s1_ip) v(xpipe.s1_in) v(xpipe.s1_qp) v(xpipe.s1_qn)
echo "code = $&code"
.endc
.end
