* kick - read kicks on a still pixel's PD and S through T-mode row slots, one column
* Row 0's PD floats on the bench photodiode in the dark, so its light does not change between
* frames; row 1 (PD and S held at 1.30 V) is read between two slots of row 0, as the row above.
* Figures of the second row-0 slot: pd_X_mv / s_X_mv = jump of PD / S over phase X (sel, W_sig,
* L_sig, write, L_ref, W_ref; each at the phase end, the write's after SP has opened);
* ds_X_mv = PD - S at the end of read phase X; eps_mv = S - PD in the write after SP opened;
* still_err_mv = T-mode output of the still pixel, (vmax - vmin)(sig) - (vmax - vmin)(ref).
.include benches/lib/rows124.sp
.include benches/lib/photodiode.sp
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
ibn vdd vbn 0.5u
xbn vbn vbn vss vss sg13_hv_nmos w=1u l=4u
ibp vbp vss 0.5u
xbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
.param tick=250n vab=1.9
* row 0: PD floating on the bench photodiode (dark), reset to 1.50 V; S written by the slot
vrs vrs0 0 1.5
rrs vrs0 vrst 1k
xph0 pd0 vss photodiode iph=1f
* row 1: PD and S held at 1.30 V through 10 kohm (a darker row read in between)
vpd1 pd1s 0 1.3
vs1  s1s  0 1.3
rpd1 pd1s pd1 10k
rs1  s1s  pdr1 10k
xph1 pd1 vss photodiode iph=1p
* row 0's right neighbour PD (MOD off in T mode)
vpr0 pdr0s 0 1.4
rpr0 pdr0s pdr0 10k
* ----- T-mode slots of 30 ticks from tick 8: row 0, row 1, row 0 (measured)
*   sel 0 | W_sig 1-4 | L_sig 5-9 | write 10-17 (sp 10-16) | L_ref 18-22 | W_ref 23-26 | strobe 27 | reset 28-29
* controls at vdd levels through 1 kohm, 2 ns edges
vphw phws 0 pwl(0 0 {9*tick} 0 {9*tick+2n} {vdd} {13*tick} {vdd} {13*tick+2n} 0 {18*tick} 0
+ {18*tick+2n} {vdd} {26*tick} {vdd} {26*tick+2n} 0 {31*tick} 0 {31*tick+2n} {vdd} {35*tick} {vdd}
+ {35*tick+2n} 0 {39*tick} 0 {39*tick+2n} {vdd} {43*tick} {vdd} {43*tick+2n} 0 {48*tick} 0
+ {48*tick+2n} {vdd} {56*tick} {vdd} {56*tick+2n} 0 {61*tick} 0 {61*tick+2n} {vdd} {65*tick} {vdd}
+ {65*tick+2n} 0 {69*tick} 0 {69*tick+2n} {vdd} {73*tick} {vdd} {73*tick+2n} 0 {78*tick} 0
+ {78*tick+2n} {vdd} {86*tick} {vdd} {86*tick+2n} 0 {91*tick} 0 {91*tick+2n} {vdd} {95*tick} {vdd}
+ {95*tick+2n} 0)
vphwb phwbs 0 pwl(0 {vdd} {9*tick} {vdd} {9*tick+2n} 0 {13*tick} 0 {13*tick+2n} {vdd} {18*tick}
+ {vdd} {18*tick+2n} 0 {26*tick} 0 {26*tick+2n} {vdd} {31*tick} {vdd} {31*tick+2n} 0 {35*tick} 0
+ {35*tick+2n} {vdd} {39*tick} {vdd} {39*tick+2n} 0 {43*tick} 0 {43*tick+2n} {vdd} {48*tick} {vdd}
+ {48*tick+2n} 0 {56*tick} 0 {56*tick+2n} {vdd} {61*tick} {vdd} {61*tick+2n} 0 {65*tick} 0
+ {65*tick+2n} {vdd} {69*tick} {vdd} {69*tick+2n} 0 {73*tick} 0 {73*tick+2n} {vdd} {78*tick} {vdd}
+ {78*tick+2n} 0 {86*tick} 0 {86*tick+2n} {vdd} {91*tick} {vdd} {91*tick+2n} 0 {95*tick} 0
+ {95*tick+2n} {vdd})
vphl phls 0 pwl(0 0 {13*tick} 0 {13*tick+2n} {vdd} {18*tick} {vdd} {18*tick+2n} 0 {26*tick} 0
+ {26*tick+2n} {vdd} {31*tick} {vdd} {31*tick+2n} 0 {43*tick} 0 {43*tick+2n} {vdd} {48*tick} {vdd}
+ {48*tick+2n} 0 {56*tick} 0 {56*tick+2n} {vdd} {61*tick} {vdd} {61*tick+2n} 0 {73*tick} 0
+ {73*tick+2n} {vdd} {78*tick} {vdd} {78*tick+2n} 0 {86*tick} 0 {86*tick+2n} {vdd} {91*tick} {vdd}
+ {91*tick+2n} 0)
vphlb phlbs 0 pwl(0 {vdd} {13*tick} {vdd} {13*tick+2n} 0 {18*tick} 0 {18*tick+2n} {vdd}
+ {26*tick} {vdd} {26*tick+2n} 0 {31*tick} 0 {31*tick+2n} {vdd} {43*tick} {vdd} {43*tick+2n} 0
+ {48*tick} 0 {48*tick+2n} {vdd} {56*tick} {vdd} {56*tick+2n} 0 {61*tick} 0 {61*tick+2n} {vdd}
+ {73*tick} {vdd} {73*tick+2n} 0 {78*tick} 0 {78*tick+2n} {vdd} {86*tick} {vdd} {86*tick+2n} 0
+ {91*tick} 0 {91*tick+2n} {vdd})
vwr wrs 0 pwl(0 0 {18*tick} 0 {18*tick+2n} {vdd} {26*tick} {vdd} {26*tick+2n} 0 {48*tick} 0
+ {48*tick+2n} {vdd} {56*tick} {vdd} {56*tick+2n} 0 {78*tick} 0 {78*tick+2n} {vdd} {86*tick} {vdd}
+ {86*tick+2n} 0)
vwrb wrbs 0 pwl(0 {vdd} {18*tick} {vdd} {18*tick+2n} 0 {26*tick} 0 {26*tick+2n} {vdd} {48*tick}
+ {vdd} {48*tick+2n} 0 {56*tick} 0 {56*tick+2n} {vdd} {78*tick} {vdd} {78*tick+2n} 0 {86*tick} 0
+ {86*tick+2n} {vdd})
vsn0 sn0s 0 pwl(0 0 {9*tick} 0 {9*tick+2n} {vdd} {13*tick} {vdd} {13*tick+2n} 0 {18*tick} 0
+ {18*tick+2n} {vdd} {26*tick} {vdd} {26*tick+2n} 0 {31*tick} 0 {31*tick+2n} {vdd} {35*tick} {vdd}
+ {35*tick+2n} 0 {69*tick} 0 {69*tick+2n} {vdd} {73*tick} {vdd} {73*tick+2n} 0 {78*tick} 0
+ {78*tick+2n} {vdd} {86*tick} {vdd} {86*tick+2n} 0 {91*tick} 0 {91*tick+2n} {vdd} {95*tick} {vdd}
+ {95*tick+2n} 0)
vspb0 spb0s 0 pwl(0 {vdd} {13*tick} {vdd} {13*tick+2n} 0 {18*tick} 0 {18*tick+2n} {vdd}
+ {26*tick} {vdd} {26*tick+2n} 0 {31*tick} 0 {31*tick+2n} {vdd} {73*tick} {vdd} {73*tick+2n} 0
+ {78*tick} 0 {78*tick+2n} {vdd} {86*tick} {vdd} {86*tick+2n} 0 {91*tick} 0 {91*tick+2n} {vdd})
vpe0 pe0s 0 pwl(0 0 {8*tick} 0 {8*tick+2n} {vdd} {36*tick} {vdd} {36*tick+2n} 0 {68*tick} 0
+ {68*tick+2n} {vdd} {96*tick} {vdd} {96*tick+2n} 0)
vpe0b pe0bs 0 pwl(0 {vdd} {8*tick} {vdd} {8*tick+2n} 0 {36*tick} 0 {36*tick+2n} {vdd} {68*tick}
+ {vdd} {68*tick+2n} 0 {96*tick} 0 {96*tick+2n} {vdd})
vsn1 sn1s 0 pwl(0 0 {39*tick} 0 {39*tick+2n} {vdd} {43*tick} {vdd} {43*tick+2n} 0 {48*tick} 0
+ {48*tick+2n} {vdd} {56*tick} {vdd} {56*tick+2n} 0 {61*tick} 0 {61*tick+2n} {vdd} {65*tick} {vdd}
+ {65*tick+2n} 0)
vspb1 spb1s 0 pwl(0 {vdd} {43*tick} {vdd} {43*tick+2n} 0 {48*tick} 0 {48*tick+2n} {vdd}
+ {56*tick} {vdd} {56*tick+2n} 0 {61*tick} 0 {61*tick+2n} {vdd})
vpe1 pe1s 0 pwl(0 0 {38*tick} 0 {38*tick+2n} {vdd} {66*tick} {vdd} {66*tick+2n} 0)
vpe1b pe1bs 0 pwl(0 {vdd} {38*tick} {vdd} {38*tick+2n} 0 {66*tick} 0 {66*tick+2n} {vdd})
vsw sw0s 0 pwl(0 0 {18*tick} 0 {18*tick+2n} {vdd} {25*tick} {vdd} {25*tick+2n} 0 {78*tick} 0
+ {78*tick+2n} {vdd} {85*tick} {vdd} {85*tick+2n} 0)
vrst rst0s 0 pwl(0 {vab} {4*tick} {vab} {4*tick+2n} {vdd} {6*tick} {vdd} {6*tick+2n} {vab}
+ {36*tick} {vab} {36*tick+2n} {vdd} {38*tick} {vdd} {38*tick+2n} {vab} {96*tick} {vab}
+ {96*tick+2n} {vdd} {98*tick} {vdd} {98*tick+2n} {vab})
rphw phws phw 1k
rphwb phwbs phwb 1k
rphl phls phl 1k
rphlb phlbs phlb 1k
rwr wrs wr 1k
rwrb wrbs wrb 1k
rsn0 sn0s seln0 1k
rspb0 spb0s selpb0 1k
rsn1 sn1s seln1 1k
rspb1 spb1s selpb1 1k
rpe0 pe0s pe0 1k
rpe0b pe0bs pe0b 1k
rpe1 pe1s pe1 1k
rpe1b pe1bs pe1b 1k
rsw sw0s sp0 1k
rrst rst0s rst0 1k
* ----- the column
xp0 pd0 pdr0 b0 bb0 vn vp rst0 sp0 vss seln0 selpb0 vrst vdd vss pixel
xp1 pd1 pdr1 b1 bb1 vn vp vss vss vdd seln1 selpb1 vrst vdd vss pixel
xrows b0 bb0 b1 bb1 vn vp vdd vss rows124
vtap tap 0 1.4
rtap1 tap tstep 1k
rtap2 tap tbase 1k
xext b0 bb0 b1 bb1 vn vp vmax vmin phw phwb phl phlb wr wrb vss vdd tstep tbase vbn vbp pe0 pe0b pe1 pe1b vdd vss ext
xcmax vmax vss cap_cmim w=11.5u l=11.5u
xcmin vmin vss cap_cmim w=11.5u l=11.5u
.save v(pd0) v(xp0.s) v(vmax) v(vmin)
.tran 2n {98*tick}
.control
set num_threads=1
run
rusage cputime
linearize v(pd0) v(xp0.s) v(vmax) v(vmin)
let tick = 250n
let b = 68
* phase ends of the measured slot: before sel, sel, W_sig, L_sig, write (SP open), write,
* L_ref, W_ref
let te = vector(8)
let te[0] = b
let te[1] = b + 1
let te[2] = b + 5
let te[3] = b + 10
let te[4] = b + 17.5
let te[5] = b + 18
let te[6] = b + 23
let te[7] = b + 27
let pdv = vector(8)
let sv = vector(8)
let k = 0
while k < 8
  let i = floor((te[k]*tick - 5n)/2n + 0.5)
  let pdv[k] = v(pd0)[i]
  let sv[k] = v(xp0.s)[i]
  let k = k + 1
end
let iw = floor(((b+5)*tick - 5n)/2n + 0.5)
let il = floor(((b+10)*tick - 5n)/2n + 0.5)
let iwr = floor(((b+27)*tick - 5n)/2n + 0.5)
let ilr = floor(((b+23)*tick - 5n)/2n + 0.5)
let still_err_mv = ((v(vmax)[iw] - v(vmin)[il]) - (v(vmax)[iwr] - v(vmin)[ilr]))*1000
let pd_sel_mv = (pdv[1] - pdv[0])*1000
let s_sel_mv = (sv[1] - sv[0])*1000
let pd_wsig_mv = (pdv[2] - pdv[1])*1000
let s_wsig_mv = (sv[2] - sv[1])*1000
let pd_lsig_mv = (pdv[3] - pdv[2])*1000
let s_lsig_mv = (sv[3] - sv[2])*1000
let pd_write_mv = (pdv[5] - pdv[3])*1000
let s_write_mv = (sv[5] - sv[3])*1000
let pd_lref_mv = (pdv[6] - pdv[5])*1000
let s_lref_mv = (sv[6] - sv[5])*1000
let pd_wref_mv = (pdv[7] - pdv[6])*1000
let s_wref_mv = (sv[7] - sv[6])*1000
let ds_wsig_mv = (pdv[2] - sv[2])*1000
let ds_lsig_mv = (pdv[3] - sv[3])*1000
let ds_lref_mv = (pdv[6] - sv[6])*1000
let ds_wref_mv = (pdv[7] - sv[7])*1000
let eps_mv = (sv[4] - pdv[4])*1000
echo "still_err_mv = $&still_err_mv"
echo "pd_sel_mv = $&pd_sel_mv"
echo "s_sel_mv = $&s_sel_mv"
echo "pd_wsig_mv = $&pd_wsig_mv"
echo "s_wsig_mv = $&s_wsig_mv"
echo "pd_lsig_mv = $&pd_lsig_mv"
echo "s_lsig_mv = $&s_lsig_mv"
echo "pd_write_mv = $&pd_write_mv"
echo "s_write_mv = $&s_write_mv"
echo "pd_lref_mv = $&pd_lref_mv"
echo "s_lref_mv = $&s_lref_mv"
echo "pd_wref_mv = $&pd_wref_mv"
echo "s_wref_mv = $&s_wref_mv"
echo "ds_wsig_mv = $&ds_wsig_mv"
echo "ds_lsig_mv = $&ds_lsig_mv"
echo "ds_lref_mv = $&ds_lref_mv"
echo "ds_wref_mv = $&ds_wref_mv"
echo "eps_mv = $&eps_mv"
echo "info: pd = $&pdv"
echo "info: s = $&sv"
.endc
.end
