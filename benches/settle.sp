* settle - extractor reads in the column with the VGA, 4-tick phases against 12-tick phases
* Two copies of one C-mode bench (xa: 4-tick phases, xb: 12-tick phases) run side by side from
* one state: power-up, an auto-zero burst and a priming slot of 4-tick phases, then the measured
* slot. Each copy: the column's ext, vga and comp (ext's supply metered), rows 0 and 1 of pixels,
* rows124, the product's bias, gain 4, threshold taps from fixed sources, controls at vdd levels
* through 1 kohm with 2 ns edges as rtl/readout.sv drives them in a C slot (ca and cb move with phw
* and phl here, half a tick before the readout closes them), PD and S levels
* through 10 kohm, stepped to the reference levels when the reset phase starts.
*   slot              pd0   s0    pd1   s1
*   priming  sig      1.432 1.428 1.430 1.431
*            ref      1.580 1.578 1.581 1.579
*   measured sig      1.430 1.390 1.428 1.392   (max - min 40 mV)
*            ref      1.580 1.581 1.580 1.579   (2 mV)
* Figures: read_w_mv / read_l_mv = worst |4-tick read - 12-tick read| of vmax over W_sig and
* W_ref / of vmin over L_sig and L_ref, each at the end of its phase; vo_err_mv = VGA output at
* the end of W_ref, 4-tick minus 12-tick; vo_reads_mv = the part of it that the four reads
* explain at gain 4; iext_ua = ext's mean supply current over the 4-tick slot; iext_w_ua /
* iext_l_ua = its mean over the W / L phases of that slot.
.include benches/lib/rows124.sp
.include benches/lib/photodiode.sp
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
.param tick=250n
* the bias settles from power-up in about 14 us at ss_hot: entry burst from tz
.param tz=16u tp=18u tm=23u

.subckt cslot vdd vss n=4
.param edge=2n
* priming slot from tp, measured slot from tm
.param aw={tp+tick} al={tp+5*tick} ar={tp+9*tick} alr={tp+11*tick} awr={tp+15*tick}
+ ast={tp+19*tick} aend={tp+20*tick}
.param bw={tm+tick} bl={tm+(1+n)*tick} br={tm+(1+2*n)*tick} blr={tm+(3+2*n)*tick}
+ bwr={tm+(3+3*n)*tick} bst={tm+(3+4*n)*tick} bend={tm+(4+4*n)*tick}
xbias vbn vbp vab vdd vss bias
vrs vrs0 0 1.6
rrs vrs0 vrst 1k

* ---- CONTROLS
vphw phws 0 pwl(0 0 {aw} 0 {aw+edge} {vdd} {al} {vdd} {al+edge} 0 {awr} 0 {awr+edge} {vdd} {ast} {vdd}
+ {ast+edge} 0 {bw} 0 {bw+edge} {vdd} {bl} {vdd} {bl+edge} 0 {bwr} 0 {bwr+edge} {vdd} {bst} {vdd} {bst+edge} 0)
vphwb phwbs 0 pwl(0 {vdd} {aw} {vdd} {aw+edge} 0 {al} 0 {al+edge} {vdd} {awr} {vdd} {awr+edge} 0 {ast} 0
+ {ast+edge} {vdd} {bw} {vdd} {bw+edge} 0 {bl} 0 {bl+edge} {vdd} {bwr} {vdd} {bwr+edge} 0 {bst} 0 {bst+edge} {vdd})
vphl phls 0 pwl(0 0 {al} 0 {al+edge} {vdd} {ar} {vdd} {ar+edge} 0 {alr} 0 {alr+edge} {vdd} {awr} {vdd}
+ {awr+edge} 0 {bl} 0 {bl+edge} {vdd} {br} {vdd} {br+edge} 0 {blr} 0 {blr+edge} {vdd} {bwr} {vdd} {bwr+edge} 0)
vphlb phlbs 0 pwl(0 {vdd} {al} {vdd} {al+edge} 0 {ar} 0 {ar+edge} {vdd} {alr} {vdd} {alr+edge} 0 {awr} 0
+ {awr+edge} {vdd} {bl} {vdd} {bl+edge} 0 {br} 0 {br+edge} {vdd} {blr} {vdd} {blr+edge} 0 {bwr} 0 {bwr+edge} {vdd})
* az: the entry burst, then W_sig, L_sig and the first reset tick
vaz azs 0 pwl(0 0 {tz} 0 {tz+edge} {vdd} {tz+tick} {vdd} {tz+tick+edge} 0 {tz+2*tick} 0
+ {tz+2*tick+edge} {vdd} {tz+3*tick} {vdd} {tz+3*tick+edge} 0 {tz+4*tick} 0 {tz+4*tick+edge} {vdd}
+ {tz+5*tick} {vdd} {tz+5*tick+edge} 0 {tz+6*tick} 0 {tz+6*tick+edge} {vdd} {tz+7*tick} {vdd}
+ {tz+7*tick+edge} 0 {aw} 0 {aw+edge} {vdd} {ar+tick} {vdd} {ar+tick+edge} 0 {bw} 0 {bw+edge} {vdd} {br+tick} {vdd}
+ {br+tick+edge} 0)
vazb azbs 0 pwl(0 0 0.5u {vdd} {tz} {vdd} {tz+edge} 0 {tz+tick} 0 {tz+tick+edge} {vdd} {tz+2*tick} {vdd}
+ {tz+2*tick+edge} 0 {tz+3*tick} 0 {tz+3*tick+edge} {vdd} {tz+4*tick} {vdd} {tz+4*tick+edge} 0
+ {tz+5*tick} 0 {tz+5*tick+edge} {vdd} {tz+6*tick} {vdd} {tz+6*tick+edge} 0 {tz+7*tick} 0
+ {tz+7*tick+edge} {vdd} {aw} {vdd} {aw+edge} 0 {ar+tick} 0 {ar+tick+edge} {vdd} {bw} {vdd} {bw+edge} 0 {br+tick} 0
+ {br+tick+edge} {vdd})
* thp: W_ref and the strobe; clk: the strobe
vthp thps 0 pwl(0 0 {awr} 0 {awr+edge} {vdd} {aend} {vdd} {aend+edge} 0 {bwr} 0 {bwr+edge} {vdd} {bend} {vdd}
+ {bend+edge} 0)
vthpb thpbs 0 pwl(0 {vdd} {awr} {vdd} {awr+edge} 0 {aend} 0 {aend+edge} {vdd} {bwr} {vdd} {bwr+edge} 0 {bend} 0
+ {bend+edge} {vdd})
vclk clks 0 pwl(0 0 {ast+tick/2} 0 {ast+tick/2+edge} {vdd} {aend} {vdd} {aend+edge} 0 {bst+tick/2} 0 {bst+tick/2+edge} {vdd} {bend} {vdd}
+ {bend+edge} 0)
vclkb clkbs 0 pwl(0 {vdd} {ast+tick/2} {vdd} {ast+tick/2+edge} 0 {aend} 0 {aend+edge} {vdd} {bst+tick/2} {vdd} {bst+tick/2+edge} 0 {bend} 0
+ {bend+edge} {vdd})
* pe from the first slot, MOD from the burst
vpe pes 0 pwl(0 0 {tp} 0 {tp+edge} {vdd})
vpeb pebs 0 pwl(0 0 0.5u {vdd} {tp} {vdd} {tp+edge} 0)
vmod mods 0 pwl(0 0 {tz} 0 {tz+edge} {vdd})
* ca with the W phases, cb with the L phases; NMOS selects in W, PMOS selects in L
rphw phws phw 1k
rphwb phwbs phwb 1k
rphl phls phl 1k
rphlb phlbs phlb 1k
rca phws ca 1k
rcab phwbs cab 1k
rcb phls cb 1k
rcbb phlbs cbb 1k
rsn0 phws seln0 1k
rsn1 phws seln1 1k
rsp0 phlbs selpb0 1k
rsp1 phlbs selpb1 1k
raz azs az 1k
razb azbs azb 1k
rthp thps thp 1k
rthpb thpbs thpb 1k
rclk clks clk 1k
rclkb clkbs clkb 1k
rpe0 pes pe0 1k
rpe1 pes pe1 1k
rpe0b pebs pe0b 1k
rpe1b pebs pe1b 1k
rmod mods mod 1k
* static: gain 4, no write, test row off, RST at vab, SP off
rg1 vdd g1 1k
rg1b vss g1b 1k
rg0 vss g0 1k
rg0b vdd g0b 1k
rwr vss wr 1k
rwrb vdd wrb 1k
rtsn vss tseln 1k
rtsp vdd tselpb 1k
rrst0 vab rst0 1k
rrst1 vab rst1 1k
rsp vss sp 1k
vtap tap 0 1.4
rtap1 tap tstep 1k
rtap2 tap tbase 1k
* threshold code 5 at gain 4 (160 mV at vo), trim off
vthr vthr0 0 0.36
vtlo vtlo0 0 0.2
vmid vmid0 0 0.4
rthr vthr0 vthr 1k
rtlo vtlo0 vtlo 1k
rmid vmid0 vmid 1k
rtrim vmid0 vtrim 1k

* ---- INPUTS (10 kohm, 5 ns edges)
vpd0 pd0s 0 pwl(0 1.432 {ar} 1.432 {ar+5n} 1.580 {tm} 1.580 {tm+5n} 1.430 {br} 1.430 {br+5n} 1.580)
vs0  s0s  0 pwl(0 1.428 {ar} 1.428 {ar+5n} 1.578 {tm} 1.578 {tm+5n} 1.390 {br} 1.390 {br+5n} 1.581)
vpd1 pd1s 0 pwl(0 1.430 {ar} 1.430 {ar+5n} 1.581 {tm} 1.581 {tm+5n} 1.428 {br} 1.428 {br+5n} 1.580)
vs1  s1s  0 pwl(0 1.431 {ar} 1.431 {ar+5n} 1.579 {tm} 1.579 {tm+5n} 1.392 {br} 1.392 {br+5n} 1.579)
rpd0 pd0s pd0 10k
rs0  s0s  pdr0 10k
rpd1 pd1s pd1 10k
rs1  s1s  pdr1 10k
xph0 pd0 vss photodiode iph=1p
xph1 pd1 vss photodiode iph=1p

* ---- COLUMN
xp0 pd0 pdr0 b0 bb0 vn vp rst0 sp mod seln0 selpb0 vrst vdd vss pixel
xp1 pd1 pdr1 b1 bb1 vn vp rst1 sp mod seln1 selpb1 vrst vdd vss pixel
xrows b0 bb0 b1 bb1 vn vp vdd vss rows124
* the column's netlist, with ext's supply metered
vme vdd vdde 0
xext b0 bb0 b1 bb1 vn vp vmax vmin phw phwb phl phlb wr wrb tseln tselpb tstep tbase vbn vbp
+ pe0 pe0b pe1 pe1b vdde vss ext
xvga vmax vmin outp outn az azb ca cab cb cbb thp thpb g0 g0b g1 g1b vthr vtlo vtrim vmid vbn vbp
+ vdd vss vga
xcmp outp outn clk clkb q qb vbp vdd vss comp
.ends cslot

xa vdd vss cslot n=4
xb vdd vss cslot n=12

.save v(xa.vmax) v(xa.vmin) v(xa.outp) v(xa.outn) v(xb.vmax) v(xb.vmin) v(xb.outp) v(xb.outn)
+ i(v.xa.vme)
.tran 2n 36.05u 0 20n
.control
set num_threads=1
run
rusage cputime
let tk = 250n
let t0 = 23u - 3n
* phase ends: 4-tick slot (a) and 12-tick slot (b)
let ta1 = t0 + 5*tk
let tb1 = t0 + 13*tk
let ta2 = t0 + 9*tk
let tb2 = t0 + 25*tk
let ta3 = t0 + 15*tk
let tb3 = t0 + 39*tk
let ta4 = t0 + 19*tk
let tb4 = t0 + 51*tk
let tw0 = 23u + tk
let tw1 = 23u + 5*tk
let tl1 = 23u + 9*tk
meas tran wsa find v(xa.vmax) at=$&ta1
meas tran wsb find v(xb.vmax) at=$&tb1
meas tran lsa find v(xa.vmin) at=$&ta2
meas tran lsb find v(xb.vmin) at=$&tb2
meas tran lra find v(xa.vmin) at=$&ta3
meas tran lrb find v(xb.vmin) at=$&tb3
meas tran wra find v(xa.vmax) at=$&ta4
meas tran wrb find v(xb.vmax) at=$&tb4
meas tran opa find v(xa.outp) at=$&ta4
meas tran ona find v(xa.outn) at=$&ta4
meas tran opb find v(xb.outp) at=$&tb4
meas tran onb find v(xb.outn) at=$&tb4
meas tran ia avg i(v.xa.vme) from=23u to=28u
meas tran iwa avg i(v.xa.vme) from=$&tw0 to=$&tw1
meas tran ila avg i(v.xa.vme) from=$&tw1 to=$&tl1
let ews = abs(wsa - wsb)*1000
let ewr = abs(wra - wrb)*1000
let els = abs(lsa - lsb)*1000
let elr = abs(lra - lrb)*1000
let read_w_mv = 0.5*(ews + ewr + abs(ews - ewr))
let read_l_mv = 0.5*(els + elr + abs(els - elr))
let vo_err_mv = ((opa - ona) - (opb - onb))*1000
let vo_mv = (opb - onb)*1000
let vo_reads_mv = 4000*((wsa - wsb) - (lsa - lsb) - (wra - wrb) + (lra - lrb))
let iext_ua = ia*1e6
let iext_w_ua = iwa*1e6
let iext_l_ua = ila*1e6
echo "read_w_mv = $&read_w_mv"
echo "read_l_mv = $&read_l_mv"
echo "vo_err_mv = $&vo_err_mv"
echo "vo_reads_mv = $&vo_reads_mv"
echo "iext_ua = $&iext_ua"
echo "iext_w_ua = $&iext_w_ua"
echo "iext_l_ua = $&iext_l_ua"
echo "info: w_sig $&ews w_ref $&ewr l_sig $&els l_ref $&elr (mV); vo settled $&vo_mv mV"
.endc
.end
