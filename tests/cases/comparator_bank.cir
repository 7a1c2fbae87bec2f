Three behavioural comparators with thresholds of -47, 3 and 58 mV
Vin1 in1 0 dc 0
Vin2 in2 0 dc 0
Vin3 in3 0 dc 0
B1 out1 0 v = 0.6 + 0.6*tanh((v(in1) + 47m)/0.1m)
B2 out2 0 v = 0.6 + 0.6*tanh((v(in2) - 3m)/0.1m)
B3 out3 0 v = 0.6 + 0.6*tanh((v(in3) - 58m)/0.1m)
R1 out1 0 1k
R2 out2 0 1k
R3 out3 0 1k
.end
