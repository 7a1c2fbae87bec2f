# dervish_logic inside the macro, clocked by the converter's sampling clock

create_clock -name CLK -period 4.0 [get_ports CLK]
set period [get_property [get_clocks CLK] period]
set_input_transition 0.1 [get_ports CLK]

# drive and load
set data_inputs [get_ports {D[*] TEST RST_N TRIM_FUSE[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.02 [get_ports {TRIM[*]}]
set_load 0.05 [get_ports {DONE SDO}]

# D from the comparator slices
# D moves only after LCK rises, by the decision time. The figures are from
# run.log of the decision bench (extracted slice) in the CI run of commit
# 1d8a56c, where the sampling edge is at 9.0 ns.
#   ss_cold  LCK at 9.762 ns, so 0.76 ns after CLK; decision at 1 mV 1.16 ns
#   ff_cold  LCK at 9.415 ns, so 0.41 ns after CLK; decision at 1 mV 0.29 ns
# Late: 0.76 + 1.16 = 1.92 ns, plus 0.30 ns for the wire from the slice stack
# and overdrives just under 1 mV.
# Early: the ff_cold LCK delay alone, less 0.10 ns. A large overdrive decides
# much faster than 1 mV does, so we give no credit for the decision time.
set_input_delay -clock CLK -max 2.22 [get_ports {D[*]}]
set_input_delay -clock CLK -min 0.31 [get_ports {D[*]}]

# asynchronous and static inputs
# None of these has a timed relation to CLK. Each gets an input delay of zero
# on CLK only so that every endpoint is constrained, then one period of wire
# and logic as a bound, and no hold check.
set loose_inputs [get_ports {TEST RST_N TRIM_FUSE[*]}]
set_input_delay -clock CLK 0 $loose_inputs
set_false_path -hold -from $loose_inputs

# TEST only feeds the two-flop synchroniser.
set_max_delay -ignore_clock_latency $period -from [get_ports TEST]

# RST_N may be released at any edge. Until test_sync rises every register
# has its reset value on D, so a release near the edge changes nothing. The
# exception is the synchroniser's first flop, which is built for it.
set_max_delay -ignore_clock_latency $period -from [get_ports RST_N]

# TRIM_FUSE is static in mission mode and reaches TRIM only through the mux.
set_max_delay $period -from [get_ports {TRIM_FUSE[*]}] -to [get_ports {TRIM[*]}]

# outputs
# DONE and SDO are read by the tester at the next CLK rising edge. The pad
# path and the tester's setup take 1.0 ns of the period at the macro pin, and
# the pad path only adds delay, so no hold time is owed at the pin.
# TRIM sets the trim DAC, which has two settle cycles before the first counted
# decision, so the same budget is generous there.
set_output_delay -clock CLK -max 1.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
