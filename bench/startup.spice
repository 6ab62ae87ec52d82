Canceller reference start-up from a supply ramp and from the zero-current state
.include netlist/canceller.spice
.include bench/fixture.spice

* TX source, idle
vtx txsrc 0 dc 0
rtx txsrc tap 50

* Supply
* The ramp run uses this waveform. The zero-current run replaces it with a flat line.
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})

* Codes at full scale, en high, fine low
* The code level follows the supply, so no pin is driven above vdd during the ramp.
ecode one 0 vdd 0 1
vcode zero 0 0
ri_sign zero i_sign 1k
ri_mag5 one i_mag5 1k
ri_mag4 one i_mag4 1k
ri_mag3 one i_mag3 1k
ri_mag2 one i_mag2 1k
ri_mag1 one i_mag1 1k
ri_mag0 one i_mag0 1k
rq_sign zero q_sign 1k
rq_mag5 one q_mag5 1k
rq_mag4 one q_mag4 1k
rq_mag3 one q_mag3 1k
rq_mag2 one q_mag2 1k
rq_mag1 one q_mag1 1k
rq_mag0 one q_mag0 1k
r_en one en 1k
r_fine zero fine 1k

xdut tap outp outn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en fine vdd 0 canceller

* Zero-current state
* kick is held low as well, or the start-up device would already draw current
* in the operating point. The filter timer is held discharged, as kick keeps it
* while the reference is off. All four nets sit at 0 V at the start of the ramp
* anyway, so one .ic serves both runs. Without uic they are released at t = 0.
.ic v(xdut.xbias.ngate)=0 v(xdut.xbias.rref)=0 v(xdut.xbias.kick)=0 v(xdut.xbias.timer)=0

* Every finger of the extracted core is its own device. KLU and a 10 ns step limit keep
* the 30 us records to about a minute there, and the solver still shortens its steps
* through the start-up itself.
.options klu

.control
set wr_singlescale
set wr_vecnames
save vdd xdut.xbias.rref xdut.vcm xdut.vcasc xdut.vbn_i xdut.vbn_q

* The record runs well past the filter timer, so the bias lines reach their
* settled values after the filter resistors are released.
let ramp = @vsupply[pwl]
let flat = ramp[3]
let tstop = ramp[2] + 30u
set flat = "$&flat"
set tstop = "$&tstop"

* Ramp run
tran 10n $tstop 0 10n
* rref is the reference resistor, 5752 ohm at tt_27C_1v80
let iref = v(xdut.xbias.rref)/5752
wrdata startup_ramp.txt v(vdd) iref v(xdut.vcm) v(xdut.vcasc) v(xdut.vbn_i) v(xdut.vbn_q)

* Zero-current run
alter @vsupply[pwl] = [ 0 $flat 1 $flat ]
tran 10n 30u 0 10n
let iref = v(xdut.xbias.rref)/5752
wrdata startup_zero.txt v(vdd) iref v(xdut.vcm) v(xdut.vcasc) v(xdut.vbn_i) v(xdut.vbn_q)
.endc
.end
