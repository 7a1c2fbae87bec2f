XSPICE bridge round trip
Vin in 0 pulse(0 1.2 1n 1n 1n 5n 20n)
Aadc [in] [digital] adc
.model adc adc_bridge(in_low=0.3 in_high=0.9)
Adac [digital] [out] dac
.model dac dac_bridge(out_low=0 out_high=1.2)
Rload out 0 1k
.end
