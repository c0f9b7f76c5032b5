* compose case: an include that is not there
.include $ROOT/tests/cases/compose_nosuch.inc
.end
