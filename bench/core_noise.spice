* core_noise: differential output noise current at 2.44 GHz, full-scale weights, drawn core
* Only vm_core comes from the configuration here, so the other leaves are included.
.include netlist/tap_attenuator.spice
.include netlist/iq_split.spice
.include netlist/weight_dac.spice
.include netlist/bias.spice
.include netlist/canceller.spice
.include bench/noise_setup.spice

.control
noise v(current) vtx lin 1 2.44e9 2.44e9
setplot noise1
let noise_pa = onoise_spectrum * 1e12
echo "noise_pa = $&noise_pa"
.endc
.end
