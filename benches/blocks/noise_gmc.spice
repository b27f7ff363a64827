noise_gmc: Gm-C stage and its bias from the pipeline output impedance (noise estimate)

* KLU breaks .noise, so these runs keep the sparse solver.
.option sparse

* pipeline output impedance, the last stage's C_m with its RF plate at AC ground
* The gmc brings its own input load, so only the stage capacitance is placed here.
.param csource=8.4f
.param fif=10e6
.csparam fif={fif}

* bias and stage at their operating point
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Xb en vreg vmid vdd 0 gmc_bias
Xg pb_ip pb_in pb_qp pb_qn out_ip out_in out_qp out_qn vreg vmid fast vdd 0 gmc

* output pads
Cl_ip out_ip 0 1p
Cl_in out_in 0 1p
Cl_qp out_qp 0 1p
Cl_qn out_qn 0 1p

* drive I and Q differentially in quadrature, each pb through the source capacitance
* The pipeline holds pb at 0 V through its switches. The noiseless 1 Tohm resistors stand in
* for that DC path and are far above the source capacitance at 10 MHz.
Vdrive drive 0 dc 0 ac 1
Vquad quad 0 dc 0 ac 1 90
Edrive_p src_ip 0 drive 0 0.5
Edrive_n src_in 0 drive 0 -0.5
Equad_p src_qp 0 quad 0 0.5
Equad_n src_qn 0 quad 0 -0.5
Csource_ip src_ip pb_ip {csource}
Csource_in src_in pb_in {csource}
Csource_qp src_qp pb_qp {csource}
Csource_qn src_qn pb_qn {csource}
Rdc_ip pb_ip 0 1e12 noisy=0
Rdc_in pb_in 0 1e12 noisy=0
Rdc_qp pb_qp 0 1e12 noisy=0
Rdc_qn pb_qn 0 1e12 noisy=0

* complex output I + jQ, and input likewise, at fif
* A transconductance into an inductor turns Q by +90 degrees at fif. All of it is noiseless.
.param lturn=1u
Ezi_out zi_out 0 out_ip out_in 1
Gzq_out 0 zq_out out_qp out_qn {1/(2*3.14159265358979*fif*lturn)}
Lzq_out zq_out 0 {lturn}
Ez_out z_out zi_out zq_out 0 1
Ezi_in zi_in 0 pb_ip pb_in 1
Gzq_in 0 zq_in pb_qp pb_qn {1/(2*3.14159265358979*fif*lturn)}
Lzq_in zq_in 0 {lturn}
Ez_in z_in zi_in zq_in 0 1

* hold each gate at vmid, where the tie switches leave it
* A DC solution alone puts the gates where gmin and leakage balance, tens of mV off vmid at tt.
* The holders are noiseless and far above the gate's impedance at 10 MHz, so they change no noise.
Rhold_ip xg.g_ip vmid 1g noisy=0
Rhold_in xg.g_in vmid 1g noisy=0
Rhold_qp xg.g_qp vmid 1g noisy=0
Rhold_qn xg.g_qn vmid 1g noisy=0

.control
set num_threads=1

* stop on a failed operating point and never fall back to a transient one
* The gates settle through Gohm pseudo-resistors, far slower than any transient fallback.
set strict_errorhandling
optran 1 1 1 0 1u 0
op
let offset_ip = abs(v(xg.g_ip) - v(vmid))
let offset_in = abs(v(xg.g_in) - v(vmid))
let offset_qp = abs(v(xg.g_qp) - v(vmid))
let offset_qn = abs(v(xg.g_qn) - v(vmid))
let gate_offset_mv = 1e3*max(max(offset_ip, offset_in), max(offset_qp, offset_qn))
let vreg_v = v(vreg)
let vmid_v = v(vmid)

* gain of the I output with the input turning down (Q leading I), then up
* I + jQ at the input is zero at +fif while it turns down, so its gain is read turning up alone.
* The noise at z_out is referred through that gain.
ac lin 1 $&fif $&fif
let gain_i = mag((v(out_ip) - v(out_in))/(v(pb_ip) - v(pb_in)))
alter @vquad[acphase] = -90
ac lin 1 $&fif $&fif
let gain_i = mag((v(out_ip) - v(out_in))/(v(pb_ip) - v(pb_in)))
let gain_z = mag(v(z_out)/v(z_in))
let gain_db = 20*log10(gain_z)
let sideband_db = 20*log10(gain_i/ac1.gain_i)

* take the noise at I + jQ, every device listed
noise v(z_out) vdrive lin 1 $&fif $&fif 1
print all
let total_pb_nv = 1e9*onoise_spectrum/ac2.gain_z

echo "gmc_gate_offset_mv = $&op1.gate_offset_mv"
echo "gmc_vreg_v = $&op1.vreg_v"
echo "gmc_vmid_v = $&op1.vmid_v"
echo "gmc_gain = $&ac2.gain_z"
echo "gmc_gain_db = $&ac2.gain_db"
echo "gmc_gain_i = $&ac2.gain_i"
echo "gmc_sideband_db = $&ac2.sideband_db"
echo "gmc_total_pb_nv = $&total_pb_nv"
.endc
.end
