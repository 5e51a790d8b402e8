* bias - Bectra bias generator: constant-gm beta-multiplier on rppd with start-up, the
* unit gate voltages vbn / vbp of doc/interfaces.md, and the anti-blooming level vab.
*
* Core: M1 is itself the NMOS unit (w=1u l=4u, diode -> vbn) and P2 the PMOS unit (w=4u
* l=4u, diode -> vbp), so a unit repeated in any block carries the core current,
* 0.5 uA at tt.  M2 = 4 units over R (rppd): I = 2/(k'(W/L)R^2)(1-1/sqrt 4)^2 in strong
* inversion, n*Ut*ln4/R in weak; the units sit in moderate inversion, R set by simulation.
* Start-up: x follows vdd through a 0.2 pF cmim while the core is off (vbn = 0, vbp = vdd)
* and turns on MS3, which pulls vbp down; once running, the unit MS2 (0.5 uA) overpowers
* the quarter unit MS1 (0.125 uA), x falls and MS3 is off (0.125 uA is the only cost).
*
* vab (F13, F3, second review case 1): the clamp level VCL is defined at a stated
* photocurrent of 30 pA per pixel (the dimmest light that must reach the bottom of the
* T/C window in a 1.25 ms frame: 100 fF+ x 0.35 V / 1.25 ms).
*   VCL = Vgs of a long narrow NMOS at 0.5 uA (w=0.3u l=9u: strong inversion near its
*   zero-temperature-coefficient point, ~1.17 V, flat from 0 to 85 C);
*   the RST replica is 100 RST devices in parallel (kit m=100, w=1u l=1.5u as RST) with
*   its source on VCL, carrying 300 pA each, so vab = VCL + Vgs_RST(300 pA) and a pixel
*   lit at 30 pA stops at PD = VCL + n*Ut*ln 10 (~1.25-1.3 V); brighter pixels stop lower
*   by n*Ut*ln(Iph/30 pA) (~90 mV per decade at 85 C).
*   The replica node (~1 Mohm at 30 nA) is buffered by a 5-transistor OTA at 0.5 uA in
*   unity gain, which drives vab and its 4.5 pF cmim (row edges dump 50-70 fC: < 20 mV).
* Total from vdd: core 1.0 + start-up 0.125 + VCL 0.5 + replica divider 0.56 + boost
* sense 0.125 + OTA 0.5 ~ 2.8 uA at tt.
.subckt bias vbn vbp vab vdd vss
* ---- core
xm1  vbn vbn vss vss  sg13_hv_nmos w=1u l=4u
xm2  vbp vbn rs  vss  sg13_hv_nmos w=1u l=4u m=4
* R = 420 um x 0.5 um of rppd (~218 kohm at 260 ohm/sq): 0.5 uA per unit at tt
xr   rs  vss vss rppd w=0.5u l=420u
xp1  vbn vbp vdd vdd  sg13_hv_pmos w=4u l=4u
xp2  vbp vbp vdd vdd  sg13_hv_pmos w=4u l=4u
* ---- start-up
xs1  x   vbp vdd vdd  sg13_hv_pmos w=1u l=4u
xs2  x   vbn vss vss  sg13_hv_nmos w=1u l=4u
xcs  vdd x   cap_cmim w=11.5u l=11.5u
xs3  vbp x   vss vss  sg13_hv_nmos w=0.5u l=1u
* ---- clamp level VCL (ZTC diode at one unit current)
xpc  vcl vbp vdd vdd  sg13_hv_pmos w=4u l=4u
xnc  vcl vcl vss vss  sg13_hv_nmos w=0.3u l=9u
* ---- RST replica at 300 pA per device: 30 nA (0.5 uA / 17, whole units) into
* 100 x (w=1u l=1.5u).  At the pixel's 30 pA density the replica's own gate would charge
* at the pixel's rate (~0.1 ms per volt); at 10x the density it settles in ~10 us, and
* the 10x is taken out of VCL: PD(30 pA) = VCL + n*Ut*ln(10) (~75-90 mV, 0-85 C).
* A boost (xk*) charges vabr from the supply until it passes ~0.7 V at power-up.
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
* ---- unity-gain buffer: NMOS pair (input CM ~1.7 V), PMOS mirror, tail = 1 unit
xot  ot  vbn vss vss  sg13_hv_nmos w=1u l=4u
xoa  oa  vabr ot vss  sg13_hv_nmos w=2u l=2u
xob  vab vab  ot vss  sg13_hv_nmos w=2u l=2u
xoc  oa  oa  vdd vdd  sg13_hv_pmos w=2u l=4u
xod  vab oa  vdd vdd  sg13_hv_pmos w=2u l=4u
* vab decoupling, 4.5 pF (54.8 x 54.8 um): a row edge dumps ~50-70 fC (ff: 22 mV on 3 pF)
xcab vab vss cap_cmim w=54.8u l=54.8u
.ends bias
