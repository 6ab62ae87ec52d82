* User load for the calibration tests: a 300 ohm tank with a capacitive leakage path.

* sense sources
vsense_p tank_p outp 0
vsense_n tank_n outn 0

* LNA-output tank, split inductor from vdd
ltank_p vdd tank_p 1.2n
ltank_n vdd tank_n 1.2n
rtank tank_p tank_n 300
ctank tank_p tank_n
+ 1.5p

* leakage through a coupler model
.subckt coupler a b
rc a mid 200
cc mid b 0.3p
.ends coupler
xleak tap leak_a coupler
lleak leak_a tank_n 20n ; series inductance of the trace
