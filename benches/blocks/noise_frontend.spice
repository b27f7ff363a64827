noise_frontend: front end at RF with the N-path network as its RLC equivalent (noise estimate)

* KLU breaks .noise, so these runs keep the sparse solver.
.option sparse

* N-path equivalent, written over by atrium/noise.py from the switch resistance and C0
* The defaults are for 76 ohm, 2.5 pF, 50 ohm at the harmonics, N = 4 and a 400 MHz LO.
.param ron=76 rp=539.2 cp=6.169p lp=25.66n
.param code=8 frf=410e6
.csparam frf={frf}

* 50 ohm source and the balun
Vrf src 0 dc 0 ac 1
Rsrc src rf 50
Xbalun rf vin_p vin_n vout_p vout_n 0 balun

* trim bank at a static code
Vdd vdd 0 {vdd}
Vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
Xtrim vin_p vin_n trim3 trim2 trim1 trim0 0 trim_bank

* N-path networks, Z_NP = R_on + R_p || L_p || C_p from each secondary end to the opposite tertiary end
* R_p stands for the power lost to harmonic folding, so its thermal noise stands for the folded noise.
Rp_a vin_p tank_a {rp}
Lp_a vin_p tank_a {lp}
Cp_a vin_p tank_a {cp}
Ron_a tank_a vout_n {ron}
Rp_b vin_n tank_b {rp}
Lp_b vin_n tank_b {lp}
Cp_b vin_n tank_b {cp}
Ron_b tank_b vout_p {ron}

* macro routing, as in atrium_rx
Cw_vin_p vin_p 0 10f
Cw_vin_n vin_n 0 10f
Cw_vout_p vout_p 0 20f
Cw_vout_n vout_n 0 20f

* read the difference of the two tank voltages, the RF image of the N-path node
Eread_a read_a 0 vin_p tank_a 1
Eread_b read_a rf_equiv vin_n tank_b 1

.control
set num_threads=1
set strict_errorhandling
op

* gain from the pin and S11 at the tone
ac lin 1 $&frf $&frf
let gain = mag(v(rf_equiv)/v(rf))
let gain_db = 20*log10(gain)
let z_in = v(rf)/((v(src) - v(rf))/50)
let s11_db = 20*log10(mag((z_in - 50)/(z_in + 50)))

* take the noise at the tank difference, every device listed
noise v(rf_equiv) vrf lin 1 $&frf $&frf 1
print all
let source_pin_nv = 1e9*onoise_rsrc/ac1.gain
let total_pin_nv = 1e9*onoise_spectrum/ac1.gain

echo "frontend_gain = $&ac1.gain"
echo "frontend_gain_db = $&ac1.gain_db"
echo "frontend_s11_db = $&ac1.s11_db"
echo "frontend_source_pin_nv = $&source_pin_nv"
echo "frontend_total_pin_nv = $&total_pin_nv"
.endc
.end
