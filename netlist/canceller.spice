* canceller: the transmit-leakage canceller, wired from its five leaf cells
.subckt canceller tap outp outn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en fine vdd vss
xatt tap att vcm vss tap_attenuator
xiq att i q vcm iq_split
xvm i q vcm i_sign q_sign i_dac q_dac vcasc outp outn vdd vss vm_core
xidac i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0 fine i_dac vbn_i vcasc vcm vdd vss weight_dac
xqdac q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 fine q_dac vbn_q vcasc vcm vdd vss weight_dac
xbias en vbn_i vbn_q vcasc vcm vdd vss bias
.ends canceller
