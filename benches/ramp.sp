* ramp: whole converter at 250 MS/s, 64-clock ramp through 50 ohm, trim at mid-code
.param fclk=250e6 tclk0=2n nwarm=4 nramp=64 span=0.44
.include $ROOT/benches/ramp.inc
