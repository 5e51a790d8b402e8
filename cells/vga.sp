* Unit cap: one drawn cap_cmim w = l = 4.03 um: 1.5 fF/um^2 * 16.24 um^2 + 0.04 fF/um * 16.12 um
* = 25.0 fF. Every cap is a whole number of units, each unit its own instance.
*   Cf = 1 unit per side. Cs = 1/2/4/8 units per side for g<1:0> = 00/01/10/11, built from
*   sections of 1 (always), 1 (g0|g1), 2 (g1), 4 (g0&g1); a section that is off has its bottom
*   plate on vss. Each bank has a twin on the other summing node (see "sampling banks"), so
*   every summing node always carries 8 + 8 + 3 units (475 fF) and the feedback factor (~1/20)
*   is the same at every gain (PM and settling do not depend on the gain).
*   Threshold cap 1 unit and trim cap 1 unit on summing node A; side B carries the same two
*   units as twins switched alike between equal levels (vtlo, vmid), for symmetry.
*
* Summing node A (xa = ota inn) takes side A (vmax through ca); summing node B (xb = ota inp)
* takes side B (vmin through cb). Cf_A runs xa -> outp, Cf_B
* xb -> outn. With az (OTA offset stored on the caps, Cf reset) over the first samples:
*   outp - outn = (Cs/Cf) * [(vmax_sig - vmin_sig) - (vmax_ref - vmin_ref)]
*                 - (Cth/Cf) * (vthr - vtlo) - (Ctr/Cf) * (vtrim - vmid)
* so a contrast above the threshold gives outp - outn > 0.
* I mode: side B alone, vmin_sig (L_sig) and vmin_ref (L_ref); side A idle:
*   outp - outn = (Cs/Cf) * (vmin_ref - vmin_sig) - threshold - trim  (intensity, same sign).
* Phase order the VGA needs (doc/interfaces.md, with two additions):
*  - ca/cb open at the end of their signal sample while az is still high (az falls >= 10 ns
*    after cb at the end of L_sig), and again at the end of their reference phase: the two
*    injections then cancel (same switch, same level to within the contrast);
*  - thp stays high through the strobe tick: the threshold and trim bottom plates are still
*    driven when the comparator decides (when thp fell first, its injection on the floating
*    plates moved the threshold by ~7 mV input-referred and made the trim steps level-dependent).
* Output common mode: cmref (~1.3 V) in the transfer, ~1.43 V during az (the SC CMFB's own
* injection); summing nodes at the az level + up to ~0.15 V of common-mode charge in C mode.
* Summing-node parasitic: OTA input ~15 fF, az switch ~1 fF, wire 10 fF (estimated, below):
* ~30 fF, inside the 50 fF budget.

.subckt vga vmax vmin outp outn az azb ca cab cb cbb thp thpb g0 g0b g1 g1b
+ vthr vtlo vtrim vmid vbn vbp vdd vss
xota xb xa outp outn cmref vbn vbp vdd vss az azb ota

* output common-mode reference, also the twin banks' drive level (below): two PMOS units (1 uA)
* into two stacked NMOS diodes in weak inversion, ~1.3 V (inside the PMOS input range at 3.0 V
* and the comparator's); 1/gm ~ 70 kohm with 4 units of decoupling recovers from a twin
* bank's charge (up to ~10 fC) in < 50 ns at ss_hot. (A single long diode at 0.5 uA, 400 kohm,
* left a 150-200 ns tail and -2.8 % gain error at gain 8, ss_hot.)
XMcmp1 cmref vbp vdd vdd sg13_hv_pmos w=4u l=4u
XMcmp2 cmref vbp vdd vdd sg13_hv_pmos w=4u l=4u
XMcmn1 cmref cmref cmm vss sg13_hv_nmos w=4u l=1u
XMcmn2 cmm cmm vss vss sg13_hv_nmos w=4u l=1u
XCcm1 cmref vss cap_cmim w=4.03u l=4.03u
XCcm2 cmref vss cap_cmim w=4.03u l=4.03u
XCcm3 cmref vss cap_cmim w=4.03u l=4.03u
XCcm4 cmref vss cap_cmim w=4.03u l=4.03u

* input hold caps: 4 units on each input define the node that the sampling switches open on, so
* that their channel charge splits alike whatever drives vmax and vmin, and damp the extractor's
* release of its outputs on the same clock edge (vmax falls ~170 mV within 5 ns with no cap).
* Gain error at gain 1 without them +3.0 % on a 50 kohm source and +3.8 % on ext, with them -0.5
* and -0.1 % (the readout's sequence through ls_up, tt); 8 units read -0.6 and -1.0 % at gain 1
* and 8 on ext.
XCix0 vmax vss cap_cmim w=4.03u l=4.03u
XCix1 vmax vss cap_cmim w=4.03u l=4.03u
XCix2 vmax vss cap_cmim w=4.03u l=4.03u
XCix3 vmax vss cap_cmim w=4.03u l=4.03u
XCin0 vmin vss cap_cmim w=4.03u l=4.03u
XCin1 vmin vss cap_cmim w=4.03u l=4.03u
XCin2 vmin vss cap_cmim w=4.03u l=4.03u
XCin3 vmin vss cap_cmim w=4.03u l=4.03u

* feedback caps (top plate on the summing node)
XCfa xa outp cap_cmim w=4.03u l=4.03u
XCfb xb outn cap_cmim w=4.03u l=4.03u
* auto-zero: summing node to its own output; minimum NMOS at ~1.3-1.45 V (Vgs >= 1.5 V), the
* pair matched so that its injection is common mode
XMaza xa az outp vss sg13_hv_nmos w=0.3u l=0.45u
XMazb xb az outn vss sg13_hv_nmos w=0.3u l=0.45u
* wire estimate on each summing node (10 fF, ~100 um of Metal2 over the cap array)
Cwa xa vss 10f
Cwb xb vss 10f

* ---- sampling banks ------------------------------------------------------------------------
* Each side's bank holds its sampled charge on a floating bottom plate between its two reads,
* while the summing nodes' common mode moves with the common-mode part of the other side's
* step (the OTA pins only the output common mode). A floating bank on one node only would turn
* that move into a differential error (a gain error of ~3-35 % at gain 2-8, found on the first
* bench). So each bank has a twin on the other summing node, switched by the same phase from
* a constant level (cmref, near the signal level so that its gate injects alike) through an
* identical gate: at every instant both nodes carry the same pattern of floating and driven
* caps, and the common-mode move cancels.
* Input switches series-shunt-series (T): a gate from the input to a middle node, a shunt that
* holds the middle node on cmref while the gates are open, a gate from the middle node to the
* bottom plate; the twins' T switches are the same, from cmref. A floating plate then sees
* cmref through an open gate whatever vmax and vmin do, as its twin does. (With one gate, side
* B's open input sat on vmin, which moves while the bank floats, its twin's on cmref: in the
* whole pair the two plates followed a 17.7 mV common-mode move by 8.8 and 13.7 mV, ~5 mV
* input-referred at gain 4.)
* Gates: minimum transmission gates (n 0.3/0.45, p 0.6/0.4; ~10-20 kohm each, two in series
* beside ext's 50 kohm), vmax/vmin span 1.25-1.75 V where a lone NMOS is weak at 3.0 V.
* Shunt: PMOS gated by the phase itself (on when ca is low; cmref ~1.46 V, Vsg ~1.46 V), the
* TG's PMOS size. On the 2 ns edges it turns on when ca is under cmref - |Vtp| (~0.75 V), after
* both plate gates are off, and off when ca passes ~0.75 V, before they conduct: break before
* make without another phase. An NMOS shunt on cab (on at cab > cmref + Vtn, ~2.2 V) overlapped
* the plate gates on the edges where the other side's bank moves the summing nodes: the
* untrimmed threshold read 38.76 mV (trim bench, tt, strobe half a tick after ca opens), 39.93
* with the PMOS shunt.
* The constant part of the plate gate's injection cancels in the CDS (the gate opens once with
* az on, once after the transfer, at nearly the same level); the level-dependent part (the
* first opening is at the sig level) is a gain error. A PMOS dummy on the bottom plate (gate
* on the opposite phase, source and drain on the plate) takes it back. With the T switch the
* middle node (a few fF) is cut off on the same edge, so more of the plate gate's channel lands
* on the plate than with one gate on ext's 100 fF: the one-gate dummy (0.3/0.55) left +0.67 %
* of sampling gain at gain 4 (trim bench, tt: alpha 4.016 against 3.989, step 3.092 mV).
* l = 1.1 um (trim bench, tt: alpha 3.992, step 3.111 mV) nulls it. (One gate: a half-channel
* dummy 0.3/0.4 left +0.19 % at gain 4 and put the trim step at 3.194 mV; NMOS dummies
* overcompensated, -2.2 % at ff_cold, and a half-width NMOS is below the minimum width.)
* Gain error with the T and l = 1.1 (vga_gain, tt): -0.25/-0.22/-0.23/-0.16 % at gain 1/2/4/8
* (one gate, l = 0.55: -0.93/-0.41/-0.29/-0.18 %).
* side A: vmax through ca onto xa; twin on xb from cmref through ca
XMcan ma ca vmax vss sg13_hv_nmos w=0.3u l=0.45u
XMcap ma cab vmax vdd sg13_hv_pmos w=0.6u l=0.4u
XMcas ma ca cmref vdd sg13_hv_pmos w=0.6u l=0.4u
XMcin ba ca ma vss sg13_hv_nmos w=0.3u l=0.45u
XMcip ba cab ma vdd sg13_hv_pmos w=0.6u l=0.4u
XMdap ba ca ba vdd sg13_hv_pmos w=0.3u l=1.1u
xsa xa ba g0 g0b g1 g1b vdd vss vga_cs
XMcdn mad ca cmref vss sg13_hv_nmos w=0.3u l=0.45u
XMcdp mad cab cmref vdd sg13_hv_pmos w=0.6u l=0.4u
XMcds mad ca cmref vdd sg13_hv_pmos w=0.6u l=0.4u
XMcdin bad ca mad vss sg13_hv_nmos w=0.3u l=0.45u
XMcdip bad cab mad vdd sg13_hv_pmos w=0.6u l=0.4u
XMdadp bad ca bad vdd sg13_hv_pmos w=0.3u l=1.1u
xsad xb bad g0 g0b g1 g1b vdd vss vga_cs
* side B: vmin through cb onto xb; twin on xa from cmref
XMcbn mb cb vmin vss sg13_hv_nmos w=0.3u l=0.45u
XMcbp mb cbb vmin vdd sg13_hv_pmos w=0.6u l=0.4u
XMcbs mb cb cmref vdd sg13_hv_pmos w=0.6u l=0.4u
XMcbin bb cb mb vss sg13_hv_nmos w=0.3u l=0.45u
XMcbip bb cbb mb vdd sg13_hv_pmos w=0.6u l=0.4u
XMdbp bb cb bb vdd sg13_hv_pmos w=0.3u l=1.1u
xsb xb bb g0 g0b g1 g1b vdd vss vga_cs
XMbdn mbd cb cmref vss sg13_hv_nmos w=0.3u l=0.45u
XMbdp mbd cbb cmref vdd sg13_hv_pmos w=0.6u l=0.4u
XMbds mbd cb cmref vdd sg13_hv_pmos w=0.6u l=0.4u
XMbdin bbd cb mbd vss sg13_hv_nmos w=0.3u l=0.45u
XMbdip bbd cbb mbd vdd sg13_hv_pmos w=0.6u l=0.4u
XMdbdp bbd cb bbd vdd sg13_hv_pmos w=0.3u l=1.1u
xsbd xa bbd g0 g0b g1 g1b vdd vss vga_cs

* ---- threshold and trim (summing node A) ---------------------------------------------------
* Open (trim bench): at 3.6 V these two paths deliver less charge per volt than the sampling
* path: output per trim volt 0.9984 (ff, 0 C, 3.0 V), 0.9963 (tt, 0 C, 3.6 V), 0.9896 (ff_cold),
* against 0.9982-0.9985 at tt, ss_hot, ss_cold; not common-mode charge (a differential twin
* trim gave 0.9904), not finite gain, hold leakage, tap level or settling.
* Levels <= 0.5 V: single NMOS switches. The low level (vtlo, vmid) is set while az is high,
* when the summing node stores its charge; thp drives vthr / vtrim from W_ref through the
* strobe, so the plates are driven when the comparator decides; a half-width dummy on thpb
* takes back the main switch's channel charge when thp falls after the decision. Twins on xb
* with both levels the same (vtlo, vmid).
XCth xa th cap_cmim w=4.03u l=4.03u
XMth0 th az vtlo vss sg13_hv_nmos w=0.3u l=0.45u
XMth1 th thp vthr vss sg13_hv_nmos w=0.6u l=0.45u
XMthd th thpb th vss sg13_hv_nmos w=0.3u l=0.45u
XCtr xa tr cap_cmim w=4.03u l=4.03u
XMtr0 tr az vmid vss sg13_hv_nmos w=0.3u l=0.45u
XMtr1 tr thp vtrim vss sg13_hv_nmos w=0.6u l=0.45u
XMtrd tr thpb tr vss sg13_hv_nmos w=0.3u l=0.45u
XCthb xb thb cap_cmim w=4.03u l=4.03u
XMthb0 thb az vtlo vss sg13_hv_nmos w=0.3u l=0.45u
XMthb1 thb thp vtlo vss sg13_hv_nmos w=0.6u l=0.45u
XMthbd thb thpb thb vss sg13_hv_nmos w=0.3u l=0.45u
XCtrb xb trb cap_cmim w=4.03u l=4.03u
XMtrb0 trb az vmid vss sg13_hv_nmos w=0.3u l=0.45u
XMtrb1 trb thp vmid vss sg13_hv_nmos w=0.6u l=0.45u
XMtrbd trb thpb trb vss sg13_hv_nmos w=0.3u l=0.45u
.ends vga

* Sampling caps of one side: 8 units in sections 1, 1, 2, 4 on bottom node b.
* Section enables: s1 = g0|g1 (two gates in parallel), s2 = g1, s3 = g0&g1 (two in series);
* an idle section's bottom plate is held on vss (series or parallel NMOS, the dual).
* The gain pins are static: their switches never toggle during a readout.
.subckt vga_cs x b g0 g0b g1 g1b vdd vss
XC0  x b  cap_cmim w=4.03u l=4.03u
* section 1 (1 unit)
XC1  x s1 cap_cmim w=4.03u l=4.03u
XMe1a s1 g0 b vss sg13_hv_nmos w=0.6u l=0.45u
XMp1a s1 g0b b vdd sg13_hv_pmos w=1.2u l=0.4u
XMe1b s1 g1 b vss sg13_hv_nmos w=0.6u l=0.45u
XMp1b s1 g1b b vdd sg13_hv_pmos w=1.2u l=0.4u
XMd1a s1 g0b d1 vss sg13_hv_nmos w=0.3u l=0.45u
XMd1b d1 g1b vss vss sg13_hv_nmos w=0.3u l=0.45u
* section 2 (2 units)
XC2a x s2 cap_cmim w=4.03u l=4.03u
XC2b x s2 cap_cmim w=4.03u l=4.03u
XMe2 s2 g1 b vss sg13_hv_nmos w=0.6u l=0.45u
XMp2 s2 g1b b vdd sg13_hv_pmos w=1.2u l=0.4u
XMd2 s2 g1b vss vss sg13_hv_nmos w=0.3u l=0.45u
* section 3 (4 units)
XC3a x s3 cap_cmim w=4.03u l=4.03u
XC3b x s3 cap_cmim w=4.03u l=4.03u
XC3c x s3 cap_cmim w=4.03u l=4.03u
XC3d x s3 cap_cmim w=4.03u l=4.03u
XMe3a s3m g0 b vss sg13_hv_nmos w=0.6u l=0.45u
XMp3a s3m g0b b vdd sg13_hv_pmos w=1.2u l=0.4u
XMe3b s3 g1 s3m vss sg13_hv_nmos w=0.6u l=0.45u
XMp3b s3 g1b s3m vdd sg13_hv_pmos w=1.2u l=0.4u
XMd3a s3 g0b vss vss sg13_hv_nmos w=0.3u l=0.45u
XMd3b s3 g1b vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends vga_cs
