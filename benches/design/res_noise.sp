Stivra res_high_po thermal noise in .noise against 4kT/R

* The default sparse solver is named because ngspice refuses .noise under KLU.
.options sparse

* No device here takes the supply, which the deck still names for the corner's vdd.
VDD vdd 0 {vdd}

* one segment of the filter resistor, body at ground
IKIT 0 kit DC 1u AC 1
XKIT kit 0 0 sky130_fd_pr__res_high_po w=1 l=786.6

* ideal resistor, set to the kit's value after the operating point
IIDEAL 0 ideal DC 1u AC 1
RIDEAL ideal 0 250k

* run temperature, for kT
BTEMP temperature 0 V=temper

.control
op
let r_kit = v(kit) / 1u
let kelvin = v(temperature) + 273.15
set r_kit = "$&r_kit"
set kelvin = "$&kelvin"
alter RIDEAL = $r_kit

* current noise density at 50 kHz, referred to each source
noise v(kit) IKIT lin 1 50k 50k
let density = inoise_spectrum
set kit_density = "$&density"
noise v(ideal) IIDEAL lin 1 50k 50k
let density = inoise_spectrum
set ideal_density = "$&density"

op
let r_ideal = v(ideal) / 1u
let thermal = 4 * 1.380649e-23 * $kelvin / $r_kit
let kit_ratio = $kit_density^2 / thermal
let ideal_ratio = $ideal_density^2 / thermal
let r_kit_kohm = $r_kit / 1e3
let r_ideal_kohm = r_ideal / 1e3
let kit_density_pa = $kit_density * 1e12
let thermal_density_pa = sqrt(thermal) * 1e12
let temp_c = v(temperature)
echo "temp_c = $&temp_c"
echo "r_kit_kohm = $&r_kit_kohm"
echo "r_ideal_kohm = $&r_ideal_kohm"
echo "kit_density_pa = $&kit_density_pa"
echo "thermal_density_pa = $&thermal_density_pa"
echo "kit_noise_ratio = $&kit_ratio"
echo "ideal_noise_ratio = $&ideal_ratio"
.endc
.end
