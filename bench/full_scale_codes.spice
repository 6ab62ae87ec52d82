* Code pins at I +63 and Q +63, en high and fine low, each driven through 1 kohm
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
rc_en c_mag en 1k
vc_fine c_fine 0 0
rc_fine c_fine fine 1k
