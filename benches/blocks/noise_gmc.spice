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

* gain from the pb difference to the output difference, for each sense of rotation
* The larger is the wanted sideband, which the noise at the I output is referred through.
ac lin 1 $&fif $&fif
let gain = mag((v(out_ip) - v(out_in))/(v(pb_ip) - v(pb_in)))
alter @vquad[acphase] = -90
ac lin 1 $&fif $&fif
let gain = mag((v(out_ip) - v(out_in))/(v(pb_ip) - v(pb_in)))
let wanted = max(ac1.gain, ac2.gain)
let image = min(ac1.gain, ac2.gain)
let gain_db = 20*log10(wanted)
let sideband_db = 20*log10(wanted/image)

* take the noise at the I output, every device listed
noise v(out_ip, out_in) vdrive lin 1 $&fif $&fif 1
print all
let total_pb_nv = 1e9*onoise_spectrum/ac2.wanted

echo "gmc_gate_offset_mv = $&op1.gate_offset_mv"
echo "gmc_vreg_v = $&op1.vreg_v"
echo "gmc_vmid_v = $&op1.vmid_v"
echo "gmc_gain = $&ac2.wanted"
echo "gmc_gain_db = $&ac2.gain_db"
echo "gmc_sideband_db = $&ac2.sideband_db"
echo "gmc_total_pb_nv = $&total_pb_nv"
.endc
.end
