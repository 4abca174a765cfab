BURL ramp_fast: enabled macro, VDD from 0 in 10 us
.param tramp=10u
.include benches/ramp.inc
.end
