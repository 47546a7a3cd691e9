* nested include test deck
.include $ROOT/tests/cases/agreement/nested_inner.inc
vsource a 0 1
.end
