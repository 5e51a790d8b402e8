* noise: input-referred noise of the event generator at gain 4 (vn_in_mv).
* An ESTIMATE FROM .noise: ngspice has no periodic noise analysis, and its devices are silent
* in transient. Two small-signal pictures of the clocked VGA, each at its own operating point:
*  1. auto-zero (end of L_sig: az, cb on): the differential summing-node noise, frozen on the
*     caps when az opens, reaches the output as (C_node/Cf) times itself: input-referred
*     x C_node/Cs, with C_node = 19 units (475 fF) + ~30 fF (OTA gate, switches, wire) = 505 fF,
*     Cs = 4 units (100 fF): factor 5.05.
*  2. transfer (W_ref: ca, thp on): the output noise, sampled by the comparator, / alpha (4).
* Both are integrated from 100 kHz to 10 GHz: below ~100 kHz the noise held at auto-zero and
* the noise at the read (2 us later) are correlated and cancel (the CDS), so the 1/f part is
* left out; the two are added in power. The comparator's own noise (/alpha) is not included.
* Sources: the bench's vmax/vmin impedances (50 kohm, ext's stand-in) are noiseless
* (noisy=0) so that the figure is the VGA's own; the threshold and trim levels come from the
* thref cell (rppd noise included). Floating nodes (summing nodes, CMFB gate, floating bottom
* plates) get DC fixtures (1 MH inductors, 1 Gohm, a servo on the CMFB gate) through their
* hierarchical names; the fixtures are noiseless or open in the band.
* A check that rppd makes noise: one rppd unit alone (below), its noise is echoed.
Vdd vdd 0 {vdd}
Ibn vdd vbn 0.5u
XMbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
Cbn vbn 0 0.5p
Ibp vbp 0 0.5u
XMbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
Cbp vbp vdd 0.5p
Rhi hi vdd 2k noisy=0
Rlo lo 0 2k noisy=0
Vref vrefs 0 1.2
Rref vrefs vref 1k noisy=0
* thref: threshold code 5, trim off (mid tap)
xth vref hi lo lo hi hi lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi vthr vtlo vtrima vtrimb vmid vdd 0 thref
Vmx vmx 0 1.45 ac 1
Rmx vmx vmax 50k noisy=0
Vmn vmn 0 1.45
Rmn vmn vmin 50k noisy=0
Cvx vmax 0 100f
Cvn vmin 0 100f
* 1. transfer configuration, gain 4: az lo, ca hi, cb lo, thp hi, g0 lo, g1 hi
xt vmax vmin tp tn lo hi hi lo lo hi hi lo lo hi hi lo vthr vtlo vtrima vmid vbn vbp vdd 0 vga
Bst st 0 v = v(vbn) + 5*(0.5*(v(tp)+v(tn)) - v(xt.cmref))
Lst st xt.xota.vcm 1Meg
Ltfa tp xt.xa 1Meg
Ltfb tn xt.xb 1Meg
Rtf1 xt.bb 0 1G noisy=0
Rtf2 xt.bbd 0 1G noisy=0
xct tp tn lo hi ctq ctqb vbp vdd 0 comp
* 2. auto-zero configuration (end of L_sig): az hi, ca lo, cb hi, thp lo, gain 4
xa vmax vmin ap an hi lo lo hi hi lo lo hi lo hi hi lo vthr vtlo vtrima vmid vbn vbp vdd 0 vga
Bsa sa 0 v = v(vbn) + 5*(0.5*(v(ap)+v(an)) - v(xa.cmref))
Lsa sa xa.xota.vcm 1Meg
Raf1 xa.ba 0 1G noisy=0
Raf2 xa.bad 0 1G noisy=0
xca ap an lo hi caq caqb vbp vdd 0 comp
* rppd check: one unit alone (2.7 kohm: 4kTR = 6.7 nV/rtHz)
Xrc nrc 0 0 rppd w=0.5u l=5u
Irc 0 nrc dc 0 ac 0
.control
set num_threads=1
noise v(tp,tn) vmx dec 20 100k 10g
let vtr = sqrt(onoise_total^2)
set vtr = "$&vtr"
noise v(xa.xa,xa.xb) vmx dec 20 100k 10g
let vaz = sqrt(onoise_total^2)
set vaz = "$&vaz"
noise v(nrc) irc dec 5 1k 10k
setplot noise1
* input-referred, mV: transfer / 4, auto-zero x 5.05
let vtr_in = 1000*$vtr/4
let vaz_in = 1000*$vaz*5.05
let vn = sqrt(vtr_in^2 + vaz_in^2)
setplot noise5
let rppd_nv = 1e9*onoise_spectrum[0]
echo "not judged: rppd unit noise (nV/rtHz) $&rppd_nv; expected 6.7"
setplot noise1
echo "not judged: transfer $&vtr_in mV, auto-zero $&vaz_in mV (input-referred)"
echo "vn_in_mv = $&vn"
.endc
.end
