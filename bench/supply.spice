* supply: mean supply current in a settled 0 dBm transient at full scale
.include netlist/canceller.spice
.include bench/fixture.spice

xdut tap outp outn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en fine vdd 0 canceller
vsupply vdd 0 {vdd}

* 0 dBm TX source, 632 mV peak open circuit, 1 ns ramp
btx txsrc 0 v = 0.632456*min(time/1n, 1)*sin(2*pi*2.44e9*time)
rtx txsrc tap 50

* codes, I and Q at +63
.include bench/full_scale_codes.spice

* 20 whole periods after a 7 ns settle, tank feed included through vsupply
.options klu
.tran 4.09836p 15.1967n 0 4.09836p
.control
run
meas tran supply_a avg i(vsupply) from=7n to=15.1967n
let supply_ma = -supply_a * 1e3
echo "supply_ma = $&supply_ma"
.endc
.end
