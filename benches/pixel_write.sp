* pixel_write - active write S := PD through the W path (write configuration of ext)
* Row 0 pixel on b0/bb0 (selected), row 1 pixel on b1/bb1 (deselected), rows124 load.
* 0-0.5 us: RST sets PD to 1.30 V (vrst source 1.30 V), MOD sets S_old = 1.60 V from pdr;
* then PD and S float.  0.6-1.85 us: an L phase of 5 ticks (L_sig before the write in T mode,
* selpb on), so the lines start from their L levels.  1.85-3.85 us: the write of 8 ticks (wr,
* phw, seln), SP on for the first 7; controls through 1 kohm with 2 ns edges.
* Figures: write_err_mv = S - PD just before SP opens (buffer offset incl. the intended
* pre-compensation, and settling); eps_mv = S - PD 45 ns after SP has opened, still in the
* write configuration (signed pedestal, F17); write_settle_us = time from the write start to S
* within 1 mV of its pre-SP value.
.include benches/lib/rows124.sp
.include benches/lib/photodiode.sp
* supply ramps up in the first 0.3 us (a DC operating point of this deck does not always
* converge at ff_cold)
vdd vdd 0 pwl(0 0 0.3u {vdd})
vss vss 0 0
ibn vdd vbn 0.5u
xbn vbn vbn vss vss sg13_hv_nmos w=1u l=4u
ibp vbp vss 0.5u
xbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
vrs vrs0 0 1.3
rrs vrs0 vrst 1k
vsold pdr0s 0 1.6
rsold pdr0s pdr0 10k
xph0 pd0 vss photodiode iph=1p
xph1 pd1 vss photodiode iph=1p
vpd1 pd1s 0 1.3
rpd1 pd1s pd1 10k
vpdr1 pdr1s 0 1.3
rpdr1 pdr1s pdr1 10k
* controls
vrst rsts 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vmod mods 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vsp  sps  0 pwl(0 0 1.85u 0 1.852u {vdd} 3.6u {vdd} 3.602u 0)
vwr  wrs  0 pwl(0 0 1.85u 0 1.852u {vdd} 3.85u {vdd} 3.852u 0)
vwrb wrbs 0 pwl(0 {vdd} 1.85u {vdd} 1.852u 0 3.85u 0 3.852u {vdd})
vphl phls 0 pwl(0 0 0.6u 0 0.602u {vdd} 1.85u {vdd} 1.852u 0)
vphlb phlbs 0 pwl(0 {vdd} 0.6u {vdd} 0.602u 0 1.85u 0 1.852u {vdd})
rphl phls phl 1k
rphlb phlbs phlb 1k
rrst rsts rst0 1k
rmod mods mod0 1k
rsp  sps  sp0 1k
rwr  wrs  wr 1k
rwrb wrbs wrb 1k
* phw and row 0's seln follow wr, its selpb follows phlb
rphw wrs phw 1k
rphwb wrbs phwb 1k
rsn0 wrs seln0 1k
rsp0 phlbs selpb0 1k
* the column
xp0 pd0 pdr0 b0 bb0 vn vp rst0 sp0 mod0 seln0 selpb0 vrst vdd vss pixel
xp1 pd1 pdr1 b1 bb1 vn vp vss vss vss vss vdd vrst vdd vss pixel
xrows b0 bb0 b1 bb1 vn vp vdd vss rows124
* (rows124 also loads vn and vp with the other rows' 248 input sources and wire)
vtap tap 0 1.4
rtap1 tap tstep 1k
rtap2 tap tbase 1k
xext b0 bb0 b1 bb1 vn vp vmax vmin phw phwb phl phlb wr wrb vss vdd tstep tbase vbn vbp vdd vss vss vdd vdd vss ext
xcmax vmax vss cap_cmim w=11.5u l=11.5u
xcmin vmin vss cap_cmim w=11.5u l=11.5u
.save v(xp0.s) v(pd0)
.tran 1n 4.2u
.control
set num_threads=1
run
rusage cputime
linearize v(xp0.s) v(pd0)
let i1 = floor(3.595u/1n + 0.5)
let i2 = floor(3.645u/1n + 0.5)
let spre = v(xp0.s)[i1]
let sfin = v(xp0.s)[i2]
let write_err_mv = (spre - v(pd0)[i1])*1000
let eps_mv = (sfin - v(pd0)[i2])*1000
let e = (abs(v(xp0.s) - spre) gt 1m) * (time gt 1.85u) * (time lt 3.595u) * (time - 1.85u)
let write_settle_us = vecmax(e)*1e6
echo "write_err_mv = $&write_err_mv"
echo "eps_mv = $&eps_mv"
echo "write_settle_us = $&write_settle_us"
.endc
.end
