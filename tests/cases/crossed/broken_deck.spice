Test deck with an include that is not there
.include netlist/canceller.spice
.include tests/cases/crossed/absent.spice
.end
