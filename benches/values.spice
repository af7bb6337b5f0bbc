* Bench values of the references and bias pins, the same at every corner
.param vref_v=0.9 vref_sh_v=0.5 vth_v=0.50755
.param ibias_pre_i=10u irst_i=1n ibias_sh_i=2u ibias_cmp_i=2u
