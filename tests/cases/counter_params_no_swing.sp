* counter bench levels without the swing, for the characterisation tests
.param v_tx=1.1
.param v_cas=1.1
