* comp: StrongARM latch with PMOS input, then a NOR SR latch; q/qb at vdd levels.
* Bectra event generator. sg13_hv devices, 3.0-3.6 V, 0-85 C.
*
* Ports (doc/interfaces.md): inp inn clk clkb q qb vdd vss.
* clk high: evaluate (tail on, resets off); clk low: both latch outputs and the input pair's
* drains reset to vss, the SR latch holds. q goes high when inp > inn at the clk rising edge.
* Input common mode: the VGA's output (~1.15 V); PMOS inputs work down to 0 V.
* No static current: only the switching charge per strobe.

.subckt comp inp inn clk clkb q qb vdd vss
* tail switch: wide enough that the pair sees ~0.3 V of overdrive at evaluation
XMt  tl clkb vdd vdd sg13_hv_pmos w=6u l=0.4u
* input pair: W*L = 24 um^2 each (12 um^2 and minimum latch devices gave sigma ~5.6 mV over
* 9 mismatch samples, too close to the 6 mV budget); Cgs ~ 40 fF on each VGA output
XM1  d1 inp tl tl sg13_hv_pmos w=12u l=2u
XM2  d2 inn tl tl sg13_hv_pmos w=12u l=2u
* cross-coupled latch: PMOS from the pair's drains, NMOS to vss; o1 rises when inp is lower
* (4 and 2 um^2: their mismatch reaches the input divided by the pair's gain at the start of
* regeneration, but not by much)
XM3  o1 o2 d1 tl sg13_hv_pmos w=4u l=1u
XM4  o2 o1 d2 tl sg13_hv_pmos w=4u l=1u
XM5  o1 o2 vss vss sg13_hv_nmos w=2u l=1u
XM6  o2 o1 vss vss sg13_hv_nmos w=2u l=1u
* resets (clk low -> clkb high): outputs and pair drains to vss, so no memory between strobes
XM7  o1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u
XM8  o2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u
XM9  d1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u
XM10 d2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u
* NOR SR latch: o2 high (inp > inn) sets q, o1 high resets it; both low (reset) holds.
* Equal loads on o1 and o2 keep the latch balanced.
xn1 o1 qb q vdd vss comp_nor2
xn2 o2 q qb vdd vss comp_nor2
.ends comp

* hv NOR2: y = !(a | b); series PMOS 2x wider
.subckt comp_nor2 a b y vdd vss
XMpa m a vdd vdd sg13_hv_pmos w=2u l=0.4u
XMpb y b m vdd sg13_hv_pmos w=2u l=0.4u
XMna y a vss vss sg13_hv_nmos w=0.5u l=0.45u
XMnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends comp_nor2
