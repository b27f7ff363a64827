gmc input: gate bias, pipeline-output load and bias noise
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0

* drive the I+ input alone, the others at the clamp level
Vpb_ip pb_ip 0 dc 0 ac 1
Vpb_in pb_in 0 0
Vpb_qp pb_qp 0 0
Vpb_qn pb_qn 0 0

Xb en vreg vmid vdd 0 gmc_bias
Xg pb_ip pb_in pb_qp pb_qn out_ip out_in out_qp out_qn vreg vmid fast vdd 0 gmc
Cl_ip out_ip 0 1p
Cl_in out_in 0 1p
Cl_qp out_qp 0 1p
Cl_qn out_qn 0 1p

* reference stage with the former 0.6 Mohm poly bias on its I+ gate
* It has its own bias, so that nothing it adds reaches the stage under test.
Vpb_ref pb_ref 0 0
Xb_ref en vreg_ref vmid_ref vdd 0 gmc_bias
Xg_ref pb_ref pb_ref pb_ref pb_ref ref_ip ref_in ref_qp ref_qn vreg_ref vmid_ref fast vdd 0 gmc
Cl_ref_ip ref_ip 0 1p
Cl_ref_in ref_in 0 1p
Cl_ref_qp ref_qp 0 1p
Cl_ref_qn ref_qn 0 1p
XRpoly xg_ref.g_ip vmid_ref 0 sky130_fd_pr__res_high_po w=0.35 l=600
Iprobe 0 xg_ref.g_ip dc 0 ac 0

* gate holders, open for the leakage check and 1 Gohm for the load measurement
* The load is read with the gates at vmid, where the tie switches leave them in operation.
* A DC solution alone puts them where gmin and leakage balance, far off at the cold corners.
Rhold_ip xg.g_ip vmid 1e15
Rhold_in xg.g_in vmid 1e15
Rhold_qp xg.g_qp vmid 1e15
Rhold_qn xg.g_qn vmid 1e15

* copy of the poly resistor, read at this corner
XRcopy copy 0 0 sky130_fd_pr__res_high_po w=0.35 l=600
Icopy 0 copy 0.1u

* absolute temperature for the thermal noise check
Bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1

* stop on a failed operating point and never fall back to a transient one
* A transient fallback would end long before the gates settle through their Gohm bias.
set strict_errorhandling
optran 1 1 1 0 1u 0
op
let op_converged = 1
let vmid_v = v(vmid)
let offset_ip = abs(v(xg.g_ip) - v(vmid))
let offset_in = abs(v(xg.g_in) - v(vmid))
let offset_qp = abs(v(xg.g_qp) - v(vmid))
let offset_qn = abs(v(xg.g_qn) - v(vmid))
let gate_offset_mv = 1e3*max(max(offset_ip, offset_in), max(offset_qp, offset_qn))
let r_poly = v(copy)/0.1u

* find the high-pass corner of the coupling capacitor and the pseudo-resistors
ac dec 10 1 10e6
let top = length(frequency) - 1
let share = mag(v(xg.g_ip))/mag(v(xg.g_ip)[top])
meas ac hp_hz when share=0.7071 rise=1

* read the pipeline-output load and the share that reaches the gate, gates held at vmid
alter rhold_ip = 1g
alter rhold_in = 1g
alter rhold_qp = 1g
alter rhold_qn = 1g
ac lin 1 10e6 10e6
let pb_load_ff = 1e15*imag(-i(vpb_ip))/(2*pi*10e6)
let gate_share = mag(v(xg.g_ip))
alter rhold_ip = 1e15
alter rhold_in = 1e15
alter rhold_qp = 1e15
alter rhold_qn = 1e15

* read the reference gate impedance
alter @vpb_ip[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 10e6 10e6
let z_ref = mag(v(xg_ref.g_ip))
alter @iprobe[acmag] = 0
alter @vpb_ip[acmag] = 1

* take both gates in one noise run
noise v(xg.g_ip, xg_ref.g_ip) vpb_ip lin 3 9e6 11e6 1
setplot previous
let poly_nv = 1e9*sqrt(onoise_r.xrpoly.rbody[1]^2 + onoise_r.xrpoly.rhead[1]^2)
let bias_a = onoise.m.xg.xmbias_ip_a.msky130_fd_pr__pfet_01v8_lvt[1]
let bias_b = onoise.m.xg.xmbias_ip_b.msky130_fd_pr__pfet_01v8_lvt[1]
let tie = onoise.m.xg.xmtie_ip.msky130_fd_pr__nfet_01v8[1]
let dummy = onoise.m.xg.xmdummy_ip.msky130_fd_pr__nfet_01v8[1]
let bias_nv = 1e9*sqrt(bias_a^2 + bias_b^2 + tie^2 + dummy^2)
let frequency_mhz = frequency[1]/1e6

* check the poly resistor against 4kT/R through the gate impedance
* A model that is silent in .noise would make the comparison below meaningless.
let expected_nv = 1e9*sqrt(4*1.380649e-23*op1.v(kelvin)/op1.r_poly)*ac3.z_ref
let poly_ratio = poly_nv/expected_nv
let drop_db = 20*log10(poly_nv/bias_nv)
let r_poly_mohm = op1.r_poly/1e6

echo "op_converged = $&op1.op_converged"
echo "vmid_v = $&op1.vmid_v"
echo "gate_offset_mv = $&op1.gate_offset_mv"
echo "pb_load_ff = $&ac2.pb_load_ff"
echo "gate_share = $&ac2.gate_share"
echo "high_pass_hz = $&ac1.hp_hz"
echo "noise_mhz = $&frequency_mhz"
echo "poly_mohm = $&r_poly_mohm"
echo "poly_noise_nv = $&poly_nv"
echo "poly_expected_nv = $&expected_nv"
echo "poly_noise_ratio = $&poly_ratio"
echo "bias_noise_nv = $&bias_nv"
echo "bias_noise_drop_db = $&drop_db"
.endc
.end
