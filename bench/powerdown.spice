Canceller supply current with en low, and its wake-up from en
.include netlist/canceller.spice
.include bench/fixture.spice

* TX source, idle
vtx txsrc 0 dc 0
rtx txsrc tap 50

* Supply, a 10 us ramp from 0 V
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* en sequence
* en rises at mid-ramp and then follows the supply, so no pin is driven above vdd. Every
* on interval outlasts the filter-bypass timer by more than the 2 us in which the ready time
* holds the lines flat. The timer runs up to 9.3 us after en rises in the ramp and 6.5 us
* after a wake-up (ss_n40C_1v62, schematic). After 6 us off the DAC lines are at most 15 mV
* (ss_85C_1v62), and 10 us off moves the wake-up there by under 1 ns.
.param t_on=5u t_off=18u t_wake=24u t_pulse=34u t_pulse_end={t_pulse+200n}
ven_state en_state 0 pwl(0 0 {t_on} 0 {t_on+1n} 1 {t_off} 1 {t_off+1n} 0 {t_wake} 0 {t_wake+1n} 1
+ {t_pulse} 1 {t_pulse+1n} 0 {t_pulse_end} 0 {t_pulse_end+1n} 1)
ben en_level 0 v = v(vdd) * v(en_state)
r_en en_level en 1k

* Codes at full scale, fine low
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
r_fine zero fine 1k

xdut tap outp outn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en fine vdd 0 canceller

* KLU and the 10 ns step limit as in bench/startup.spice
.options klu

.control
set wr_singlescale
set wr_vecnames
save vdd en vsupply#branch xdut.vcm xdut.vcasc xdut.vbn_i xdut.vbn_q

* the record ends 10 us after the last edge
let edges = @ven_state[pwl]
let tstop = edges[length(edges) - 2] + 10u
set tstop = "$&tstop"
tran 10n $tstop 0 10n

* supply current, tank feed included
let isupply = -i(vsupply)
wrdata powerdown.txt v(vdd) isupply v(en) v(xdut.vcm) v(xdut.vcasc) v(xdut.vbn_i) v(xdut.vbn_q)
.endc
.end
