* tt
.param MC_PR_SWITCH=0
.temp 27
