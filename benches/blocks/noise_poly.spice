noise_poly: kit poly resistor against an ideal resistor in .noise

* KLU breaks .noise, so these runs keep the sparse solver.
.option sparse

* kit resistor, as in the gmc common-mode sense
XRkit kit 0 0 sky130_fd_pr__res_high_po w=0.35 l=1.5
Ikit 0 kit dc 1u ac 1

* ideal resistor, set to the kit value once the operating point is known
Rideal ideal 0 2.5k
Iideal 0 ideal dc 1u ac 1

* absolute temperature
Bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1
set strict_errorhandling

* read the kit value and copy it to the ideal resistor
op
let r_kit = v(kit)/1u
let kelvin = v(kelvin)
alter rideal = r_kit

* take each resistor's open-circuit noise at 10 MHz
noise v(kit) ikit lin 3 9e6 11e6 1
setplot previous
let kit_nv = 1e9*onoise_spectrum[1]
let frequency_mhz = frequency[1]/1e6
noise v(ideal) iideal lin 3 9e6 11e6 1
setplot previous
let ideal_nv = 1e9*onoise_spectrum[1]

* compare with each other and with 4kTR
let expected_nv = 1e9*sqrt(4*1.380649e-23*op1.kelvin*op1.r_kit)
let ratio = noise1.kit_nv/ideal_nv
let ideal_ratio = ideal_nv/expected_nv
let r_kit_kohm = op1.r_kit/1e3

echo "noise_mhz = $&noise1.frequency_mhz"
echo "poly_kohm = $&r_kit_kohm"
echo "poly_noise_nv = $&noise1.kit_nv"
echo "ideal_noise_nv = $&ideal_nv"
echo "expected_noise_nv = $&expected_nv"
echo "ideal_noise_ratio = $&ideal_ratio"
echo "poly_noise_ratio = $&ratio"
.endc
.end
