* ls_rst - RST row driver with the bias block's vab, driving one row's RST load
* Load: 4 pixel RST gates (w=1u l=1.5u, drain at vrst 1.6 V, source at a PD of 1.4 V,
* as in C mode where two rows reset together) + 40 um of row wire (~10 fF, drawn as a
* 2.6 x 2.6 um cmim).  Inputs at vddl levels through 1 kohm, 1 ns edges.
* ab_sel high (T/C).  a: high 40-41 us (reset), then low; bias settles from 0 to 40 us.
* Figures: ls_rst_ns = a falling (50% of vddl) to y within 10 mV of vab (final);
* ls_up_ns = a rising to y at 90% of vdd; vab_bump_mv = largest vab excursion after an
* edge, against vab just before; ls_static_na = ls_rst supply current at rest (a low);
* lsu_ns = a rising to ls_up's y at 50% of vdd; lsd_ns = ls_up's y rising (50%) to ls_dn's
* y at 50% of vddl (worst of both edges for each).
vsup vdd 0 {vdd}
vsl vddl 0 {vddl}
xb vbn vbp vab vdd 0 bias
vma vdd vddd 0
vsa as 0 pwl(0 0 40u 0 40.001u {vddl} 41u {vddl} 41.001u 0 50u 0 50.001u {vddl} 51u {vddl} 51.001u 0)
ra as a 1k
vss1 abs 0 {vddl}
rab abs absel 1k
xd a absel y vab vddl vddd 0 ls_rst
vrs vrst 0 1.6
vpd pdl 0 1.4
xr1 vrst y pdl 0 sg13_hv_nmos w=1u l=1.5u
xr2 vrst y pdl 0 sg13_hv_nmos w=1u l=1.5u
xr3 vrst y pdl 0 sg13_hv_nmos w=1u l=1.5u
xr4 vrst y pdl 0 sg13_hv_nmos w=1u l=1.5u
xw  y 0 cap_cmim w=2.6u l=2.6u
* ls_up and ls_dn in a chain from the same input: ls_up loaded by 20 fF (a row/column
* control wire stand-in), ls_dn by a stdcell inverter on vddl
xu a yu yub vddl vdd 0 ls_up
xwu yu 0 cap_cmim w=3.6u l=3.6u
xdn yu yl vddl vdd 0 ls_dn
xld yll yl vddl 0 sg13g2_inv_1
.save v(a) v(y) v(vab) i(vma) v(vddd) v(yu) v(yl) v(vddl)
.tran 0.1n 45u 39.9u 5n
.control
set num_threads=1
run
rusage cputime
linearize v(a) v(y) v(vab) i(vma) v(vddd) v(yu) v(yl) v(vddl)
* uniform 0.1 ns grid from 39.9 us; the input edges are known: a rises at 40.0005 us and falls
* at 41.0005 us (50% points of the 1 ns bench edges)
let i0 = floor((40.9u - 39.9u)/0.1n + 0.5)
let vab0 = v(vab)[i0]
let far = (abs(v(y) - v(vab)) gt 10m) * (time gt 41u) * (time lt 45u) * time
let ls_rst_ns = (vecmax(far) - 41.0005u)*1e9
let hi = (v(y) lt 0.9*v(vddd)) * (time gt 40u) * (time lt 40.9u) * time
let ls_up_ns = (vecmax(hi) - 40.0005u)*1e9
let win = (time gt 41u) * (time lt 45u)
let vab_bump_mv = vecmax(abs(v(vab) - vab0) * win)*1000
let rest = (time gt 44u) * (time lt 45u)
let ls_static_na = mean(i(vma) * rest) / mean(rest) * 1e9
echo "ls_rst_ns = $&ls_rst_ns"
echo "ls_up_ns = $&ls_up_ns"
echo "vab_bump_mv = $&vab_bump_mv"
echo "ls_static_na = $&ls_static_na"
* ls_up: y rising after 40.0005 us, falling after 41.0005 us
let ur = (v(yu) lt 0.5*v(vddd)) * (time gt 40u) * (time lt 40.9u) * time
let uf = (v(yu) gt 0.5*v(vddd)) * (time gt 41u) * (time lt 41.9u) * time
let tur = vecmax(ur)
let tuf = vecmax(uf)
let u1 = tur - 40.0005u
let u2 = tuf - 41.0005u
let lsu_ns = (u1 + u2 + abs(u1 - u2))/2*1e9
let dr = (v(yl) lt 0.5*v(vddl)) * (time gt 40u) * (time lt 40.9u) * time
let df = (v(yl) gt 0.5*v(vddl)) * (time gt 41u) * (time lt 41.9u) * time
let d1 = vecmax(dr) - tur
let d2 = vecmax(df) - tuf
let lsd_ns = (d1 + d2 + abs(d1 - d2))/2*1e9
echo "lsu_ns = $&lsu_ns"
echo "lsd_ns = $&lsd_ns"
.endc
.end
