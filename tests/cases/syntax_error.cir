Deck with a broken expression
Vin in 0 dc 1
R1 in out 1k
Bbad out 0 v = ((v(in) *
.end
