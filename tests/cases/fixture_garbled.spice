* The bench load with a resistor whose value was lost in an edit.

vsense_p tank_p outp 0
vsense_n tank_n outn 0

ltank_p vdd tank_p 1.63069e-09
ltank_n vdd tank_n 1.63069e-09
rtank tank_p tank_n
ctank tank_p tank_n 1.10819e-12

rleak tap leak_a 413.254
cleak_block leak_a leak_b 1e-10
lleak leak_b tank_p 3.69831e-08
