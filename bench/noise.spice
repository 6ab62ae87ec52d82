* noise: differential output noise current at 2.44 GHz, full-scale weights
.include netlist/canceller.spice

xdut tap outp outn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 vdd 0 canceller
vsupply vdd 0 {vdd}

* TX source
vtx txsrc 0 dc 0 ac 1
rtx txsrc tap 50

* outputs held at vdd, CCVS pair forms the canceller current
vsense_p vdd outp 0
vsense_n vdd outn 0
hsense_p current mid vsense_p 1
hsense_n mid 0 vsense_n -1

* codes, I and Q at +63
vc_i_sign c_i_sign 0 0
rc_i_sign c_i_sign i_sign 1k
vc_q_sign c_q_sign 0 0
rc_q_sign c_q_sign q_sign 1k
vc_mag c_mag 0 {vdd}
rc_i_mag5 c_mag i_mag5 1k
rc_i_mag4 c_mag i_mag4 1k
rc_i_mag3 c_mag i_mag3 1k
rc_i_mag2 c_mag i_mag2 1k
rc_i_mag1 c_mag i_mag1 1k
rc_i_mag0 c_mag i_mag0 1k
rc_q_mag5 c_mag q_mag5 1k
rc_q_mag4 c_mag q_mag4 1k
rc_q_mag3 c_mag q_mag3 1k
rc_q_mag2 c_mag q_mag2 1k
rc_q_mag1 c_mag q_mag1 1k
rc_q_mag0 c_mag q_mag0 1k

.control
noise v(current) vtx lin 1 2.44e9 2.44e9
setplot noise1
let noise_pa = onoise_spectrum * 1e12
echo "noise_pa = $&noise_pa"
.endc
.end
