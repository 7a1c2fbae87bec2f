#!/usr/bin/env python3
"""Type out cells/trimdac.cell: one device per bit cell, 2**bit unit fingers of 1u/4u."""
from pathlib import Path

UNIT = "w=1u l=4u ng=1"


def cell(bit):
    """A bit cell as one multi-finger device: its mismatch then scales with its area like 2**bit units."""
    return f"w={2 ** bit}u l=4u ng={2 ** bit}"
lines = [
    "# trimdac: 5-bit steered current trim, offset binary, plus the test-mode half-code unit",
    "# typed out by cells/trimdac.py",
    "port VDDA inout", "port VSSA inout", "port OUTP inout", "port OUTN inout", "port TEST in",
    *[f"port TRIM{bit} in" for bit in range(5)],
    "port IUN inout",
    f"nmos MU d=IUN g=IUN s=VSSA b=VSSA {UNIT} ; unit diode, takes the 0.54 uA unit from trimref",
]
for bit in range(5):
    note = "unit sink, long L for matching at 0.54 uA" if bit == 0 else f"{2 ** bit} unit fingers"
    lines.append(f"nmos MC{bit} d=N{bit} g=IUN s=VSSA b=VSSA {cell(bit)} ; {note}")
    lines.append(f"nmos MSP{bit} d=OUTP g=TRIM{bit} s=N{bit} b=VSSA w=0.5u l=0.13u ng=1 ; "
                 f"bit {bit} to OUTP raises the threshold")
    lines.append(f"nmos MSN{bit} d=OUTN g=TRIMB{bit} s=N{bit} b=VSSA w=0.5u l=0.13u ng=1 ; bit {bit} to OUTN")
    lines.append(f"nmos MIN{bit} d=TRIMB{bit} g=TRIM{bit} s=VSSA b=VSSA w=0.5u l=0.13u ng=1 ; bit inverter")
    lines.append(f"pmos MIP{bit} d=TRIMB{bit} g=TRIM{bit} s=VDDA b=VDDA w=1u l=0.13u ng=1 ; bit inverter")
lines += [
    f"nmos MCT d=NT g=IUN s=VSSA b=VSSA {UNIT} ; test-mode unit, half a code",
    "nmos MST d=OUTN g=TEST s=NT b=VSSA w=0.5u l=0.13u ng=1 ; test mode: lowers the threshold by half a code so the search rounds",
    "pmos MSD d=NT g=TEST s=VDDA b=VDDA w=0.5u l=0.13u ng=1 ; mission mode: unit dumped to VDDA, no differential current",
]
Path(__file__).with_name("trimdac.cell").write_text("\n".join(lines) + "\n")
