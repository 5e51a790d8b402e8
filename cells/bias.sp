.subckt bias vbn vbp vab vdd vss
* ---- CORE
* xm1 and xp2 are the NMOS and PMOS units, so a unit repeated in any block carries the core
* current, 0.5 uA at tt.
xm1  vbn vbn vss vss  sg13_hv_nmos w=1u l=4u
* 4 units over R
xm2  vbp vbn rs  vss  sg13_hv_nmos w=1u l=4u m=4
* R = 420 um x 0.5 um of rppd (~218 kohm at 260 ohm/sq): 0.5 uA per unit at tt, set by
* simulation because the units sit in moderate inversion
xr   rs  vss vss rppd w=0.5u l=420u
xp1  vbn vbp vdd vdd  sg13_hv_pmos w=4u l=4u
xp2  vbp vbp vdd vdd  sg13_hv_pmos w=4u l=4u
* ---- START-UP
* While the core is off, x follows vdd through the 0.2 pF cap and xs3 pulls vbp down. Once
* running, the unit xs2 (0.5 uA) overpowers the quarter unit xs1 (0.125 uA, the only cost).
xs1  x   vbp vdd vdd  sg13_hv_pmos w=1u l=4u
xs2  x   vbn vss vss  sg13_hv_nmos w=1u l=4u
xcs  vdd x   cap_cmim w=11.5u l=11.5u
xs3  vbp x   vss vss  sg13_hv_nmos w=0.5u l=1u
* ---- CLAMP LEVEL VCL
* The clamp is set for 30 pA a pixel, the dimmest light that must reach the bottom of the T/C
* window in a 1.25 ms frame (100 fF x 0.35 V / 1.25 ms).
xpc  vcl vbp vdd vdd  sg13_hv_pmos w=4u l=4u
* long narrow diode at one unit: strong inversion near its zero-TC point, ~1.17 V, flat 0-85 C
xnc  vcl vcl vss vss  sg13_hv_nmos w=0.3u l=9u
* ---- RST REPLICA
* 30 nA (0.5 uA / 17, whole units) into 100 RST devices (w=1u l=1.5u as RST), 300 pA each,
* so vab = VCL + Vgs_RST(300 pA).
* At the pixel's 30 pA the replica gate would charge at ~0.1 ms per volt; at 10x it settles in
* ~10 us, and a pixel at 30 pA stops at PD = VCL + n*Ut*ln(10), 75-90 mV above VCL over 0-85 C.
* Brighter pixels stop lower by n*Ut*ln(Iph/30 pA), ~90 mV per decade at 85 C.
xq1  q1   vbp vdd vdd sg13_hv_pmos w=4u l=4u
xq1d q1   q1  vss vss sg13_hv_nmos w=1u l=4u m=17
xq2  q2   q1  vss vss sg13_hv_nmos w=1u l=4u
xq2d q2   q2  vdd vdd sg13_hv_pmos w=4u l=4u
xpr  vabr q2  vdd vdd sg13_hv_pmos w=4u l=4u
xrr  vabr vabr vcl vss sg13_hv_nmos w=1u l=1.5u m=100
* power-up boost: k is high while vabr < ~0.7 V and lets one unit (0.5 uA) into vabr
xk1  k    vabr vss vss sg13_hv_nmos w=1u l=4u
xk2  k    vbp  vdd vdd sg13_hv_pmos w=1u l=4u
xk3  kb   vbp  vdd vdd sg13_hv_pmos w=4u l=4u
xk4  vabr k    kb  vss sg13_hv_nmos w=1u l=0.45u
* ---- BUFFER
* unity gain for the ~1 Mohm replica node
* NMOS pair (input CM ~1.7 V), PMOS mirror, tail 1 unit
xot  ot  vbn vss vss  sg13_hv_nmos w=1u l=4u
xoa  oa  vabr ot vss  sg13_hv_nmos w=2u l=2u
xob  vab vab  ot vss  sg13_hv_nmos w=2u l=2u
xoc  oa  oa  vdd vdd  sg13_hv_pmos w=2u l=4u
xod  vab oa  vdd vdd  sg13_hv_pmos w=2u l=4u
* vab decoupling, 4.5 pF (54.8 x 54.8 um): a row edge dumps ~50-70 fC (ff: 22 mV on 3 pF)
xcab vab vss cap_cmim w=54.8u l=54.8u
.ends bias
