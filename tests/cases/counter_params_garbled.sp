* counter bench levels with one value garbled, for the characterisation tests
.param v_tx=1.1
.param v_cas=1.1x
.param swing=1
