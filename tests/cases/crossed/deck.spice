Test deck for the crossing runner
.include netlist/canceller.spice
.include tests/cases/crossed/part.spice
vsupply vdd 0 {vdd}
.end
