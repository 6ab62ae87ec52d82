Weight DAC DNL and INL, I and Q DACs through the output cascodes

.include netlist/canceller.spice
.include bench/fixture.spice

vsupply vdd 0 {vdd}

* TX source, idle
vtx txsrc 0 dc 0
rtx txsrc tap 50

* code drivers, one swept code per DAC, each pin at its bit of the rounded code
vcode_i code_i 0 0
vcode_q code_q 0 0
bi5 i_mag5_drive 0 v = {vdd}*(floor(nint(v(code_i))/32) - 2*floor(nint(v(code_i))/64))
bi4 i_mag4_drive 0 v = {vdd}*(floor(nint(v(code_i))/16) - 2*floor(nint(v(code_i))/32))
bi3 i_mag3_drive 0 v = {vdd}*(floor(nint(v(code_i))/8) - 2*floor(nint(v(code_i))/16))
bi2 i_mag2_drive 0 v = {vdd}*(floor(nint(v(code_i))/4) - 2*floor(nint(v(code_i))/8))
bi1 i_mag1_drive 0 v = {vdd}*(floor(nint(v(code_i))/2) - 2*floor(nint(v(code_i))/4))
bi0 i_mag0_drive 0 v = {vdd}*(nint(v(code_i)) - 2*floor(nint(v(code_i))/2))
ri5 i_mag5_drive i_mag5 1k
ri4 i_mag4_drive i_mag4 1k
ri3 i_mag3_drive i_mag3 1k
ri2 i_mag2_drive i_mag2 1k
ri1 i_mag1_drive i_mag1 1k
ri0 i_mag0_drive i_mag0 1k
bq5 q_mag5_drive 0 v = {vdd}*(floor(nint(v(code_q))/32) - 2*floor(nint(v(code_q))/64))
bq4 q_mag4_drive 0 v = {vdd}*(floor(nint(v(code_q))/16) - 2*floor(nint(v(code_q))/32))
bq3 q_mag3_drive 0 v = {vdd}*(floor(nint(v(code_q))/8) - 2*floor(nint(v(code_q))/16))
bq2 q_mag2_drive 0 v = {vdd}*(floor(nint(v(code_q))/4) - 2*floor(nint(v(code_q))/8))
bq1 q_mag1_drive 0 v = {vdd}*(floor(nint(v(code_q))/2) - 2*floor(nint(v(code_q))/4))
bq0 q_mag0_drive 0 v = {vdd}*(nint(v(code_q)) - 2*floor(nint(v(code_q))/2))
rq5 q_mag5_drive q_mag5 1k
rq4 q_mag4_drive q_mag4 1k
rq3 q_mag3_drive q_mag3 1k
rq2 q_mag2_drive q_mag2 1k
rq1 q_mag1_drive q_mag1 1k
rq0 q_mag0_drive q_mag0 1k

* signs low, en high, fine low
vis i_sign_drive 0 0
vqs q_sign_drive 0 0
ris i_sign_drive i_sign 1k
rqs q_sign_drive q_sign 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
vfine fine_drive 0 0
rfine fine_drive fine 1k

xdut tap outp outn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en fine vdd 0 canceller

* The cold first point of each sweep needs about 150 iterations with the behavioural drivers,
* more than the default 100, and the gmin stepping that follows a miss takes over 340.
.options klu itl1=200

.control
set num_threads=1

* signoff runs ngspice in HSPICE mode, in which every point of a dc sweep starts from a cold
* operating point. Reading a one-line circuit without that mode lets the sweeps below start
* each code from the last one, and the canceller keeps the models and the mismatch draw of its
* own reading. The new circuit takes number 1, so the canceller is number 2.
set ngbehavior=a
circbyline warm dc sweeps
circbyline vwarm warm 0 0
circbyline .end
setcirc 2
save vsense_p#branch vsense_n#branch vdd i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0 q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0

* I DAC with Q at zero, one "code current" pair a line, the code read back from the pins
dc vcode_i 0 63 1
let code = (32*v(i_mag5) + 16*v(i_mag4) + 8*v(i_mag3) + 4*v(i_mag2) + 2*v(i_mag1) + v(i_mag0))/v(vdd)
let current = i(vsense_p) + i(vsense_n)
setscale code
wrdata dnl_i.txt current

* Q DAC with I at zero
dc vcode_q 0 63 1
let code = (32*v(q_mag5) + 16*v(q_mag4) + 8*v(q_mag3) + 4*v(q_mag2) + 2*v(q_mag1) + v(q_mag0))/v(vdd)
let current = i(vsense_p) + i(vsense_n)
setscale code
wrdata dnl_q.txt current
.endc
.end
