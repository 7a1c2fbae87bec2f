* stress: device voltages of the whole converter at 250 MS/s, each input 0.55 to 0.85 V through 50 ohm
.param fclk=250e6 tclk0=2n nwarm=2 nramp=10 nhold=2
.param vlow=0.55 vhigh=0.85
.param tup={tclk0+nwarm/fclk}
.param ttop={tup+nramp/fclk}
.param tdown={ttop+nhold/fclk}
.param tbottom={tdown+nramp/fclk}
.csparam tstop={tbottom+nhold/fclk}
.include $ROOT/benches/macro.inc

* P ramps up and back while N mirrors it, so both inputs sit at both ends for whole periods
vinps vinps 0 pwl(0 {vlow} {tup} {vlow} {ttop} {vhigh} {tdown} {vhigh} {tbottom} {vlow})
vinns vinns 0 pwl(0 {vhigh} {tup} {vhigh} {ttop} {vlow} {tdown} {vlow} {tbottom} {vhigh})
rinp vinps vinp 50
rinn vinns vinn 50

* mission mode
vtest test 0 0

* Every node is kept, on a 10 ps grid to bound the raw file (PSP adds three inner nodes per device).
.control
set num_threads=1
option interp
tran 10p $&tstop
listing expand > stress_listing.txt
set filetype=binary
write stress.raw
.endc
.end
