* tt, mismatch sample
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=6
.temp 27
