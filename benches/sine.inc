* -1 dBFS differential tone of 31/64 of the clock (121.1 MHz at 250 MS/s) through 50 ohm
.param fin={31/64*fclk} amp={0.2*10**(-1/20)}
vinps vinps 0 sin(0.7 {amp/2} {fin} {tclk0})
vinns vinns 0 sin(0.7 {-amp/2} {fin} {tclk0})
rinp vinps vinp 50
rinn vinns vinn 50

* mission mode
vtest test 0 0
