* Canceller at full scale for .noise: TX source with AC 1, outputs held at vdd

xdut tap outp outn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en fine vdd 0 canceller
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
.include bench/full_scale_codes.spice
