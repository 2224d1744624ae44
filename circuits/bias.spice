.param ctle_bias = 50u
.param dqs_bias = 50u
