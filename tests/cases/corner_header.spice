* ss speed=0.0
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.option seed=1 reltol=1e-4
.temp -40
.param vdd=1.62
.param speed=0.0
