* slice, extracted by Magic
.subckt cell A B G S VSSA
X0 A G S VSSA sg13_lv_nmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1u l=4u pre_layout=0
X1 S G A VSSA sg13_lv_nmos ad=0.1p pd=1u as=0.4p ps=3u w=1u l=4u pre_layout=0
X2 A G S VSSA sg13_lv_nmos ad=0.2p pd=1.5u as=0.3p ps=2u w=2u l=4u pre_layout=0
X3 A G S VSSA sg13_lv_nmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1u l=2u pre_layout=0
X4 B G S VSSA sg13_lv_nmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1u l=4u pre_layout=0
X5 A B VSSA rppd l=11.9u w=1u b=0
Cw0 A B 1.5e-15
.ends cell
