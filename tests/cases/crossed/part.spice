* part of the test deck
rpart vdd 0 1k
.include tests/cases/crossed/leaf.spice
