* BENCH SURROUNDINGS
.param rng=0          ; 1 selects the 10 kOhm range
.param light_delay=0  ; start of the PRBS light sources
cpd pd 0 500f
cload out 0 500f
iref iref 0 dc 10u
rrefsrc iref 0 10meg
vrange range_drive 0 dc {rng*vdd}
rrange range_drive range 1k
