* pixel - 11-transistor smart pixel, after "Tri-Mode Smart Vision Sensor With
* 11-Transistors/Pixel for Wireless Sensor Networks", section III, Fig. 4(a)
.subckt pixel pd pdr b bb vn vp rst sp mod seln selpb vrst vdd vss
* RST: W*L = 1.5 um^2 for the clamp spread of bright pixels (F15); L = 1.5u keeps its
* subthreshold leak low with the gate at vab
xrst  vrst rst pd vss   sg13_hv_nmos w=1u   l=1.5u
* SP, MOD: minimum switches for a small write pedestal; they pass 1.25-1.6 V with the gate
* at vdd. SP closes the S input's loop in the write configuration of ext.
xsp   s    sp  ns vss   sg13_hv_nmos w=0.3u l=0.45u
xmod  s    mod pdr vss  sg13_hv_nmos w=0.3u l=0.45u
* NMOS (WTA) inputs: 1.5 um^2 each for matching within the pitch, moderate inversion at 1 uA
xnpd  np   pd  vn vss   sg13_hv_nmos w=1u   l=1.5u
xns   ns   s   vn vss   sg13_hv_nmos w=1u   l=1.5u
* NMOS selects, on in W phases and the write only
xnsp  b    seln np vss  sg13_hv_nmos w=0.5u l=0.45u
xnss  bb   seln ns vss  sg13_hv_nmos w=0.5u l=0.45u
* PMOS (LTA) inputs: 1.5 um^2 each, W/L = 1.5/1 for a gm near the NMOS inputs'
xppd  pp   pd  vp vdd   sg13_hv_pmos w=1.5u l=1u
xps   ps   s   vp vdd   sg13_hv_pmos w=1.5u l=1u
* PMOS selects, active low, on in L phases only
xpsp  b    selpb pp vdd sg13_hv_pmos w=0.5u l=0.45u
xpss  bb   selpb ps vdd sg13_hv_pmos w=0.5u l=0.45u
* S and PD carry equal capacitance, so that the read kicks through the input devices move
* them alike (L11): S 59 fF (6.2 x 6.2 um cmim) against PD's 32 fF cmim plus the photodiode
* (about 28 fF at 1.4 V). With S at 100 fF the same charge moved PD three times as far.
xcs   s    vss  cap_cmim w=6.2u l=6.2u
xcpd  pd   vss  cap_cmim w=4.6u l=4.6u
.ends pixel
