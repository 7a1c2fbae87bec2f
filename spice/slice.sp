* slice: one comparator, tgmux to preamp and trim DAC to StrongARM to SR latch
.subckt slice VDDA VSSA INP INN REFP REFN TEST EQ LCK IBN IUN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 D
xmux VDDA VSSA INP INN REFP REFN TEST GP GN tgmux
xpre VDDA VSSA GP GN REFP REFN EQ OUTP OUTN IBN preamp
xdac VDDA VSSA OUTP OUTN TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IUN trimdac
xarm VDDA VSSA OUTP OUTN LCK QP QN strongarm
xsr VDDA VSSA QN QP D srlatch
.ends slice
