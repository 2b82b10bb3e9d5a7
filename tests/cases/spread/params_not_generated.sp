.param v_gain_100=0.28266
.param v_gain_1000=0.380414
