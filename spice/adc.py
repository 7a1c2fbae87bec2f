#!/usr/bin/env python3
"""Type out spice/adc.sp, whose 35 trim pins and seven slices are too regular to type by hand."""
from pathlib import Path

trim = " ".join(f"TRIM{i}" for i in range(35))
outputs = " ".join(f"D{i}" for i in range(7))
lines = [
    "* adc: track-and-hold, ladder, bias, trimref, clkgen and seven slices",
    "* typed out by spice/adc.py",
    f".subckt adc VDDA VSSA VINP VINN VREFP VREFN CLK TEST {trim} {outputs}",
    "",
    "* front end",
    "xthp VDDA VSSA VINP HP CKS CKSB th_switch",
    "xthn VDDA VSSA VINN HN CKS CKSB th_switch",
    "xclk VDDA VSSA CLK CKS CKSB EQ LCK clkgen",
    "",
    "* references",
    "xlad VREFP VREFN VSSA T1 T2 T3 T4 T5 T6 T7 ladder",
    "xbias VDDA VSSA " + " ".join(f"IBN{i}" for i in range(8)) + " bias",
    "xtref VDDA VSSA T4 T3 IBN7 " + " ".join(f"IUN{i}" for i in range(7)) + " trimref",
    "",
    "* hold-node routes across the slice column",
    "cw_hp HP VSSA 15f",
    "cw_hn HN VSSA 15f",
    "",
    "* slice k compares with T(k) and T(8-k)",
]
for k in range(1, 8):
    bits = " ".join(f"TRIM{5 * k - 5 + b}" for b in range(5))
    lines.append(f"xs{k} VDDA VSSA HP HN T{k} T{8 - k} TEST EQ LCK IBN{k - 1} IUN{k - 1} {bits} D{k - 1} slice")
lines += [".ends adc", ""]
Path(__file__).with_name("adc.sp").write_text("\n".join(lines))
