Behavioural comparator with a 12.3 mV threshold
Vin in 0 dc 0
Bcmp raw 0 v = 0.6 + 0.6*tanh((v(in) - 12.3m)/0.1m)
Rout raw out 1k
Cout out 0 100f
.end
