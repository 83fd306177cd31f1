#!/usr/bin/env python3
"""Types out netlist/seine_trim.spice, whose five bit slices and 32 unit sources are regular."""
import sys
from pathlib import Path

TARGET = Path(__file__).resolve().parent.parent / "netlist/seine_trim.spice"

def bit_block(k):
    n = 1 << k
    first = k == 4
    def note(text, same):
        return f"   $ {text}" if first else (f"   $ same as {same}" if same else "")
    L = [f"* bit {k}, {n} unit{'s' if n > 1 else ''}"]
    L.append(f"xmpin{k}  t{k}  vlo   TRIM{k} VDD sg13_hv_pmos w=2u l=0.5u ng=1" + note("passes a high pin, stops a low one a threshold above vlo", "xmpin4"))
    L.append(f"xmkeep{k} t{k}  ga{k}  vlo   VSS sg13_hv_nmos w=0.5u l=20u ng=1" + note("weak, pulls a low t4 the rest of the way to vlo", "xmkeep4"))
    L.append(f"xmi1p{k}  ga{k} t{k}   VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1" + note("rated lengths, switches only on a code change", "xmi1p4"))
    L.append(f"xmi1n{k}  ga{k} t{k}   vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1" + note("trips about 0.5 V below VDD, inside the swing of t4", "xmi1n4"))
    L.append(f"xmi2p{k}  gb{k} ga{k}  VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1" + note("same as xmi1p4", "xmi1p4"))
    L.append(f"xmi2n{k}  gb{k} ga{k}  vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1" + note("same as xmi1n4", "xmi1n4"))
    sw = f"w={2*n}u l=1u ng={n}"
    L.append(f"xmsa{k}   sa    ga{k}  cs{k}  VDD sg13_hv_pmos {sw}" + note("one finger a unit, so every common source sits at the same level", "xmsa4"))
    L.append(f"xmsb{k}   sb    gb{k}  cs{k}  VDD sg13_hv_pmos {sw}" + ("   $ same as xmsa4"))
    if first:
        L.append("xmpu4   pu4   IB_TRIM VDD VDD sg13_hv_pmos w=2u l=2u ng=1"
                 "   $ open pin high, 1.1 uA at tt and 0.83 uA at ss_cold, over twice what it takes to flip a kept t4")
        L.append("xmpc4   TRIM4 vlo   pu4 VDD sg13_hv_pmos w=2u l=0.5u ng=1"
                 "   $ holds pu4 above vlo, so a low pin never puts the supply across xmpu4's gate and drain")
    else:
        L.append(f"xmpd{k}   TRIM{k} nref  VSS VSS sg13_hv_nmos w=1u l=10u ng=1"
                 + ("   $ open pin low, a copy of xmrd at 100 nA, and the keeper holds t3 once it is low"
                    if k == 3 else "   $ same as xmpd3"))
    for i in range(1, n + 1):
        tag = f"{i:02d}" if n > 9 else f"{i}"
        text = ""
        if first and i == 1:
            text = "   $ unit, 20 um2 for about 0.7 % current sigma, long L holds it within 0.3 %/V"
        elif i == 1:
            text = "   $ same as xmu4_01"
        L.append(f"xmu{k}_{tag} cs{k} IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1{text}")
    L.append("")
    return L

out = [
    "* seine_trim: 5-bit offset trim DAC, binary PMOS units steered between FOLD_A and FOLD_B",
    "* Typed out by tools/make_trim_netlist.py. Edit the script, not this file.",
    "",
    ".subckt seine_trim VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_TRIM FOLD_A FOLD_B",
    "",
    "* reference from IB_TRIM (2 uA in)",
    "xmref  IB_TRIM IB_TRIM VDD VDD sg13_hv_pmos w=39u l=20u ng=39   $ 39 fingers of the unit, so a unit is 2 uA / 39 = 51 nA",
    "",
    "* local rail vlo, two diodes below VDD",
    "xmrc   nref IB_TRIM VDD  VDD sg13_hv_pmos w=2u l=20u ng=2    $ two units, 100 nA",
    "xmrd   nref nref    VSS  VSS sg13_hv_nmos w=1u l=10u ng=1    $ long channel, nref also biases the output cascodes",
    "xmrs   vlo  nref    VSS  VSS sg13_hv_nmos w=3u l=10u ng=3    $ three fingers of xmrd, 300 nA through the diodes",
    "xmrp1  rmid rmid    VDD  VDD sg13_hv_pmos w=2u l=2u ng=1     $ low density, the pair sets vlo 1.5 to 2.2 V below VDD",
    "xmrp2  vlo  vlo     rmid VDD sg13_hv_pmos w=2u l=2u ng=1     $ same as xmrp1",
    "xcrail vlo  VSS cap_cmim w=20u l=20u                         $ on VSS, so a fast supply ramp cannot drag vlo up to VDD",
    "",
]
out += [
    "* A pin reaches the bit logic only through xmpin, and the inverters run between VDD and vlo.",
    "* No gate in the pin stage then sees more than VDD - vlo or vlo, 2.2 V at most.",
    "* Open pins read code 16, the untrimmed zero. TRIM4 is pulled up hard enough to beat xmkeep4",
    "* after the pin was driven low, and the other pins are pulled down.",
    "",
]
for k in (4, 3, 2, 1, 0):
    out += bit_block(k)
out += [
    "* fixed unit, always into FOLD_B",
    "xmuf   csf IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1      $ same as xmu4_01",
    "xmsf   sb  vlo     csf VDD sg13_hv_pmos w=2u l=1u ng=1       $ always on, gives the fixed unit the drain of the others",
    "",
    "* output cascodes, bulk on source",
    "xmca   FOLD_A nref sa sa sg13_hv_pmos w=4u l=1u ng=1         $ lifts the switch drains off FOLD_A, so an off switch sees 2.9 V at most gate to drain",
    "xmcb   FOLD_B nref sb sb sg13_hv_pmos w=4u l=1u ng=1         $ same as xmca",
    "",
    "* wire loads",
    "xwfa   FOLD_A  VSS cparasitic c=5f",
    "xwfb   FOLD_B  VSS cparasitic c=5f",
    "xwsa   sa      VSS cparasitic c=5f",
    "xwsb   sb      VSS cparasitic c=5f",
    "xwvlo  vlo     VSS cparasitic c=20f",
    "xwref  IB_TRIM VSS cparasitic c=10f",
    "",
    ".ends seine_trim",
]
Path(sys.argv[1] if len(sys.argv) > 1 else TARGET).write_text("\n".join(out) + "\n")
