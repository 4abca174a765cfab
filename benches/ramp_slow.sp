BURL ramp_slow: enabled macro, VDD from 0 in 10 ms
.param tramp=10m
.include benches/ramp.inc
.end
