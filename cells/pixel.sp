* pixel - Bectra 11-transistor smart pixel (sg13_hv), after "Tri-Mode Smart Vision
* Sensor With 11-Transistors/Pixel for Wireless Sensor Networks", sec. III, Fig. 4(a).
*
* Ports (doc/interfaces.md):
*   pd    photodiode node (the bench's photodiode model hangs here)
*   pdr   right neighbour's PD, joined to S through MOD in C mode
*   b bb  branch lines (even rows b0/bb0, odd rows b1/bb1): PD input -> b, S input -> bb
*   vn    common source line of the NMOS (WTA) inputs
*   vp    common source line of the PMOS (LTA) inputs
*   rst sp mod seln selpb   row controls at vdd levels (selpb active low)
*   vrst  reset level (1.60 V)
*
* Devices: RST, SP, MOD; NMOS inputs on pd and s with NMOS selects; PMOS inputs on pd and s
* with PMOS selects: 11 transistors. S is a 100 fF cap_cmim over the pixel (F2).
* SP joins S to the drain of the S NMOS input, so that in the write configuration of ext
* (line b diode, bb the output) the PD/S input pair closes a unity-gain loop on S (F2).
* Bodies: NMOS to vss (p-substrate), PMOS to vdd (one n-well per pixel); the signal window
* of the architecture assumes these body effects.
.subckt pixel pd pdr b bb vn vp rst sp mod seln selpb vrst vdd vss
* RST: W*L = 1.5 um^2 so that its Vth spread (the clamp spread of bright pixels, F15)
* is ~ 1/sqrt(1.5) of a 1 um^2 device; L = 1.5u also keeps its subthreshold leak low
* when the gate rests at vab.
xrst  vrst rst pd vss   sg13_hv_nmos w=1u   l=1.5u
* SP, MOD: minimum switches (small channel charge -> small write pedestal, F17); they
* pass 1.25-1.6 V with the gate at vdd.
xsp   s    sp  ns vss   sg13_hv_nmos w=0.3u l=0.45u
xmod  s    mod pdr vss  sg13_hv_nmos w=0.3u l=0.45u
* NMOS (WTA) inputs: 1.5 um^2 each for matching within the 20 x 24 um pitch; W/L = 1/1.5
* keeps them in moderate inversion at the 0.4-1 uA they carry (column tail 2 uA, shared
* by the winner(s) and the column replica).
xnpd  np   pd  vn vss   sg13_hv_nmos w=1u   l=1.5u
xns   ns   s   vn vss   sg13_hv_nmos w=1u   l=1.5u
* NMOS selects: short, 0.5u wide; their drain junctions are the line load of a row.
xnsp  b    seln np vss  sg13_hv_nmos w=0.5u l=0.45u
xnss  bb   seln ns vss  sg13_hv_nmos w=0.5u l=0.45u
* PMOS (LTA) inputs: 1.5 um^2 each, W/L = 1.5/1 (hole mobility ~1/3) for similar gm.
xppd  pp   pd  vp vdd   sg13_hv_pmos w=1.5u l=1u
xps   ps   s   vp vdd   sg13_hv_pmos w=1.5u l=1u
* PMOS selects, active low.
xpsp  b    selpb pp vdd sg13_hv_pmos w=0.5u l=0.45u
xpss  bb   selpb ps vdd sg13_hv_pmos w=0.5u l=0.45u
* S: 100 fF (8.1 x 8.1 um at 1.5 fF/um^2 + perimeter), drawn over the pixel.
xcs   s    vss  cap_cmim w=8.1u l=8.1u
.ends pixel
