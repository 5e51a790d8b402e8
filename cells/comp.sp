.subckt comp inp inn clk clkb q qb vbp vdd vss
* ---- PREAMPLIFIER
* tail: three vbp units, 1.5 uA, always on
XMpt1 pt vbp vdd vdd sg13_hv_pmos w=4u l=4u
XMpt2 pt vbp vdd vdd sg13_hv_pmos w=4u l=4u
XMpt3 pt vbp vdd vdd sg13_hv_pmos w=4u l=4u
* input pair: ap follows inp; 48 um^2 each, the larger part of the offset (8u/1.5u: sigma
* ~5.9 mV over 4 samples at tt); w sets the Cgd that carries the kick back to the VGA
XMp1 an inp pt pt sg13_hv_pmos w=12u l=4u
XMp2 ap inn pt pt sg13_hv_pmos w=12u l=4u
* loads: diodes in strong inversion, with a cross-coupled pair of 0.6x their W/L that takes
* back part of their differential conductance: gain ~11, ~40 ns (a plain diode load gave 5.5,
* too little against the latch's offset); common-mode impedance ~1/(2 gm)
XMl1 an an vss vss sg13_hv_nmos w=0.3u l=8u
XMl2 ap ap vss vss sg13_hv_nmos w=0.3u l=8u
XMx1 an ap vss vss sg13_hv_nmos w=0.3u l=13u
XMx2 ap an vss vss sg13_hv_nmos w=0.3u l=13u

* ---- STRONGARM LATCH
* tail: ~0.3 V pair overdrive at evaluation
XMt  tl clkb vdd vdd sg13_hv_pmos w=6u l=0.4u
* input pair: small, its Cgs carries the tail's step onto the preamplifier's outputs
XM1  d1 ap tl tl sg13_hv_pmos w=1u l=0.5u
XM2  d2 an tl tl sg13_hv_pmos w=1u l=0.5u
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
