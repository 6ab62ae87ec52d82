* A load whose canceller outputs go straight into the tank, without sense sources.

ltank_p vdd outp 1.63069e-09
ltank_n vdd outn 1.63069e-09
rtank outp outn 400
ctank outp outn 1.10819e-12

rleak tap leak_a 413.254
cleak_block leak_a leak_b 1e-10
lleak leak_b outp 3.69831e-08
