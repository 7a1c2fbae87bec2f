RC step with a 1 ns time constant
Vin in 0 pulse(0 1 1n 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p
.end
