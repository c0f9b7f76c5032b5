* compose case: a divider with its part from an include
.param ratio=2
.include $ROOT/tests/cases/compose_part.inc
vdd vdd 0 {vdd}
.end
