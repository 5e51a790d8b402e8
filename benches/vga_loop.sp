* vga_loop: loop gain of the OTA in the VGA's gain-1 transfer configuration (pm_deg) and of its
* CMFB loop (cmfb_pm_deg), by Tian's method (voltage and current injection at one break point,
* two AC runs): T = (Tv*Ti - 1) / (Tv + Ti + 2), Tv = -v(x)/v(y) with the series source on,
* Ti = i(driver)/i(load) with the shunt source on; PM = 180 + arg T at |T| = 1.
* Operating point: the transfer phase (W_ref: az low, azb high, so the CMFB's Cr sits across Cc;
* ca and thp on). The ota cell is built here from its two parts (ota_core, ota_cmfb, both in
* cells/ota.sp) so that the CMFB loop can be broken at the control gate; the differential loop
* is broken at the core's outputs, with every load (Cf, CMFB caps, comparator) after the break.
* The summing nodes and the CMFB node are DC-floating in the circuit (charge set at az): here
* 1 MH inductors (open over the sweep, 10 kHz up) close the DC paths of az (outputs to summing nodes) and a
* servo on the CMFB node puts the output common mode at cmref, as the SC CMFB does. These are
* bench fixtures for the operating point only; no ideal element sits in the AC loop.
* Loading per summing node (gain 1): Cf, 1 unit driven through the input T switch's two gates
* (~10 kohm each) and 50 kohm,
* 7 idle units on vss (through their NMOS), the twin bank (8 units) on a floating bottom node
* (8 fF of junctions), threshold and trim units driven from the divider taps (~100 kohm),
* the az switch (off), 10 fF wire; comparator cell on the outputs (reset state).
Vdd vdd 0 {vdd}
Ibn vdd vbn 0.5u
XMbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
Cbn vbn 0 0.5p
Ibp vbp 0 0.5u
XMbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
Cbp vbp vdd 0.5p
* cmref as in the VGA
XMcmp1 cmref vbp vdd vdd sg13_hv_pmos w=4u l=4u
XMcmp2 cmref vbp vdd vdd sg13_hv_pmos w=4u l=4u
XMcmn1 cmref cmref cmm 0 sg13_hv_nmos w=4u l=1u
XMcmn2 cmm cmm 0 0 sg13_hv_nmos w=4u l=1u
XCcm1 cmref 0 cap_cmim w=4.03u l=4.03u
XCcm2 cmref 0 cap_cmim w=4.03u l=4.03u
XCcm3 cmref 0 cap_cmim w=4.03u l=4.03u
XCcm4 cmref 0 cap_cmim w=4.03u l=4.03u
* phases: transfer (az low)
Raz az 0 2k
Razb azb vdd 2k
* an unpowered ota instance: it pulls cells/ota.sp (with ota_core and ota_cmfb) into the run
xpull 0 0 0 0 0 0 0 0 0 0 0 ota
* OTA core; inp = xb, inn = xa as in the VGA
xcore xb xa opi oni vcmg vbn vbp vdd 0 ota_core
* differential break at the core outputs (x = opi/oni driver side, y = outp/outn loads)
Vip opi outp dc 0 ac 0.5
Vin oni outn dc 0 ac 0.5 180
Iip 0 opi dc 0 ac 0
Iin 0 oni dc 0 ac 0
* CMFB network on the loads' side, its output broken before the core's gate
xcm outp outn vcmx cmref vbn az azb 0 ota_cmfb
Vic vcmx vcmg dc 0 ac 0
Iic 0 vcmx dc 0 ac 0
* DC fixtures
Lfa outp xa 1Meg
Lfb outn xb 1Meg
Bsrv nsrv 0 v = v(vbn) + 5*(0.5*(v(outp)+v(outn)) - v(cmref))
Lsrv nsrv vcmx 1Meg
* summing node A
XCfa xa outp cap_cmim w=4.03u l=4.03u
XCsa xa nsa cap_cmim w=4.03u l=4.03u
Rsa nsa 0 70k
XCia1 xa 0 cap_cmim w=4.03u l=4.03u
XCia2 xa 0 cap_cmim w=4.03u l=4.03u
XCia3 xa 0 cap_cmim w=4.03u l=4.03u
XCia4 xa 0 cap_cmim w=4.03u l=4.03u
XCia5 xa 0 cap_cmim w=4.03u l=4.03u
XCia6 xa 0 cap_cmim w=4.03u l=4.03u
XCia7 xa 0 cap_cmim w=4.03u l=4.03u
XCta xa nta cap_cmim w=4.03u l=4.03u
Rta nta 0 100k
XCra xa nra cap_cmim w=4.03u l=4.03u
Rra nra 0 100k
XCwa1 xa nwa cap_cmim w=4.03u l=4.03u
XCwa2 xa nwa cap_cmim w=4.03u l=4.03u
XCwa3 xa nwa cap_cmim w=4.03u l=4.03u
XCwa4 xa nwa cap_cmim w=4.03u l=4.03u
XCwa5 xa nwa cap_cmim w=4.03u l=4.03u
XCwa6 xa nwa cap_cmim w=4.03u l=4.03u
XCwa7 xa nwa cap_cmim w=4.03u l=4.03u
XCwa8 xa nwa cap_cmim w=4.03u l=4.03u
Cpwa nwa 0 8f
Rpwa nwa 0 1G
XMaza xa az outp 0 sg13_hv_nmos w=0.3u l=0.45u
Cxa xa 0 10f
* summing node B
XCfb xb outn cap_cmim w=4.03u l=4.03u
XCsb xb nsb cap_cmim w=4.03u l=4.03u
Rsb nsb 0 70k
XCib1 xb 0 cap_cmim w=4.03u l=4.03u
XCib2 xb 0 cap_cmim w=4.03u l=4.03u
XCib3 xb 0 cap_cmim w=4.03u l=4.03u
XCib4 xb 0 cap_cmim w=4.03u l=4.03u
XCib5 xb 0 cap_cmim w=4.03u l=4.03u
XCib6 xb 0 cap_cmim w=4.03u l=4.03u
XCib7 xb 0 cap_cmim w=4.03u l=4.03u
XCtb xb ntb cap_cmim w=4.03u l=4.03u
Rtb ntb 0 100k
XCrb xb nrb cap_cmim w=4.03u l=4.03u
Rrb nrb 0 100k
XCwb1 xb nwb cap_cmim w=4.03u l=4.03u
XCwb2 xb nwb cap_cmim w=4.03u l=4.03u
XCwb3 xb nwb cap_cmim w=4.03u l=4.03u
XCwb4 xb nwb cap_cmim w=4.03u l=4.03u
XCwb5 xb nwb cap_cmim w=4.03u l=4.03u
XCwb6 xb nwb cap_cmim w=4.03u l=4.03u
XCwb7 xb nwb cap_cmim w=4.03u l=4.03u
XCwb8 xb nwb cap_cmim w=4.03u l=4.03u
Cpwb nwb 0 8f
Rpwb nwb 0 1G
XMazb xb az outn 0 sg13_hv_nmos w=0.3u l=0.45u
Cxb xb 0 10f
* comparator load (reset state)
Rclk clk 0 2k
Rclkb clkb vdd 2k
xcmp outp outn clk clkb q qb vbp vdd 0 comp
.save all
.control
set num_threads=1
* run 1: differential voltage injection
ac dec 20 10k 1g
let tv = -(v(opi)-v(oni))/(v(outp)-v(outn))
* run 2: differential current injection
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
alter @iin[acphase] = 180
ac dec 20 10k 1g
let idm = (i(vip) - i(vin))/2
let ti = (0.5 - idm)/idm
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
* phase unwrapped from DC, where T is real and positive (0 or a multiple of 360 deg)
let ph0 = 360*floor(tdm_ph[0]/360 + 0.5)
* unity crossing, linear between points (no meas: its lines would print as figures)
let k = 0
while tdm_db[k] > 0
  let k = k + 1
end
let fr = (tdm_db[k-1])/(tdm_db[k-1] - tdm_db[k])
let ugf = frequency[k-1] + fr*(frequency[k] - frequency[k-1])
let phc = tdm_ph[k-1] + fr*(tdm_ph[k] - tdm_ph[k-1])
let pm = 180 + phc - ph0
set f_dm = "$&ugf"
let t0 = tdm_db[0]
set pm_dm = "$&pm"
set t0_dm = "$&t0"
* runs 3 and 4: common-mode loop, broken at the CMFB gate
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vic[acmag] = 1
ac dec 20 10k 1g
let tvc = -v(vcmx)/v(vcmg)
alter @vic[acmag] = 0
alter @iic[acmag] = 1
ac dec 20 10k 1g
let tic = (1 - i(vic))/i(vic)
let tcm = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let ph0 = 360*floor(tcm_ph[0]/360 + 0.5)
let k = 0
while tcm_db[k] > 0
  let k = k + 1
end
let fr = (tcm_db[k-1])/(tcm_db[k-1] - tcm_db[k])
let ugf = frequency[k-1] + fr*(frequency[k] - frequency[k-1])
let phc = tcm_ph[k-1] + fr*(tcm_ph[k] - tcm_ph[k-1])
let pm = 180 + phc - ph0
set f_cm = "$&ugf"
let t0 = tcm_db[0]
set pm_cm = "$&pm"
set t0_cm = "$&t0"
echo "not judged: loop gain at 10 kHz (dB) differential $t0_dm, common mode $t0_cm; unity at (Hz) $f_dm, $f_cm"
echo "pm_deg = $pm_dm"
echo "cmfb_pm_deg = $pm_cm"
.endc
.end
