.subckt comp inp inn clk clkb q qb vdd vss
* ---- STRONGARM LATCH
* tail: ~0.3 V pair overdrive at evaluation
XMt  tl clkb vdd vdd sg13_hv_pmos w=6u l=0.4u
* input pair: PMOS for the VGA's ~1.15 V common mode, ~40 fF Cgs on each VGA output
* 24 um^2 each: 12 um^2 with minimum latch devices gave an offset sigma of ~5.6 mV over
* 9 mismatch samples, too close to the 6 mV budget.
XM1  d1 inp tl tl sg13_hv_pmos w=12u l=2u
XM2  d2 inn tl tl sg13_hv_pmos w=12u l=2u
* cross-coupled pair, o1 rises when inp is lower
* 4 and 2 um^2: their mismatch reaches the input divided by the pair's gain at the start of
* regeneration, which is not much.
XM3  o1 o2 d1 tl sg13_hv_pmos w=4u l=1u
XM4  o2 o1 d2 tl sg13_hv_pmos w=4u l=1u
XM5  o1 o2 vss vss sg13_hv_nmos w=2u l=1u
XM6  o2 o1 vss vss sg13_hv_nmos w=2u l=1u
* resets on clk low
* Pair drains are reset too, so nothing is remembered between strobes.
XM7  o1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u
XM8  o2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u
XM9  d1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u
XM10 d2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u

* ---- SR LATCH
* o2 sets q, o1 resets it, both low hold
* Equal loads on o1 and o2 keep the latch balanced.
xn1 o1 qb q vdd vss comp_nor2
xn2 o2 q qb vdd vss comp_nor2
.ends comp

* hv NOR2, series PMOS 2x wider
.subckt comp_nor2 a b y vdd vss
XMpa m a vdd vdd sg13_hv_pmos w=2u l=0.4u
XMpb y b m vdd sg13_hv_pmos w=2u l=0.4u
XMna y a vss vss sg13_hv_nmos w=0.5u l=0.45u
XMnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends comp_nor2
