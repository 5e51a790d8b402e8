* tie - pixels + ext + rows124: max/min of k = 1..4 tied inputs, and T-mode steps
* One column: row 0 (b0/bb0) and row 1 (b1/bb1) of pixels, the 124 other rows as loads,
* vmax/vmin loaded with a VGA sampling stand-in (200 fF cmim each = Cs at gain 8 + wire).
* Inputs: PD driven through 10 kohm from a bench level, S driven through MOD from pdr.
* Slots of 3.2 us: W phase 1.5 us, gap 0.1, L phase 1.5 us, gap 0.1; inputs change at slot start
* (the phase table's 0.75 us phases are too short for this ext at present: see settle_*).
*   slot (pd0 s0 pd1 s1)                 W reads               L reads
*   P1  1.45 1.30 1.30 1.30              max k=1 @1.45         min k=3 @1.30
*   P2  1.45 1.45 1.30 1.30              max k=2               min k=2 @1.30
*   P3  1.45 1.45 1.45 1.30              max k=3               min k=1 @1.30
*   P4  1.45 1.45 1.45 1.45              max k=4               min k=4 @1.45
*   P5  1.45 1.60 1.60 1.60              -                     min k=1 @1.45
*   S0..S3: row 0 only (row 1 deselected), pd0 = 1.40, s0 = 1.40 + 0/30/50/100 mV
* Figures: tie_w_kN_mv = vmax(k tied) - vmax(k=1); tie_l_kN_mv = vmin(k tied) - vmin(k=1)
* (the corner error of eq. (1)/(2) of the seed paper); step_dN_mv = error of the T-mode
* output (vmax - vmin)(step) - (vmax - vmin)(tie) - step; settle_w_us / settle_l_us =
* worst time to within 1 mV of the phase's final value; iavg_ua = mean vdd current of the
* whole bench (column + bench bias 1 uA).
.include benches/lib/rows124.sp
.include benches/lib/photodiode.sp
* supplies ramp up in the first 0.5 us (a DC operating point of this deck does not always
* converge at ff_cold); the phases start at 1 us with a priming slot (inputs as P1) so that
* vmax/vmin start from a previous phase's value, as in operation; the measured slots start
* at toff = 1 us + one slot
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
* bench bias: 0.5 uA into a diode-connected unit each
ibn vdd vbn 0.5u
xbn vbn vbn vss vss sg13_hv_nmos w=1u l=4u
ibp vbp vss 0.5u
xbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
* reset level (not used here: rst off)
vrs vrs0 0 1.6
rrs vrs0 vrst 1k
.param tph=1.5u
.param ts={2*tph+0.2u}
.param tfirst=1u
.param toff={tfirst+ts}
* ----- inputs, 10 kohm source impedance, 5 ns edges
vpd0 pd0s 0 pwl(0 1.45 {5*ts+toff} 1.45 {5*ts+toff+5n} 1.40)
vs0  s0s  0 pwl(0 1.30 {1*ts+toff} 1.30 {1*ts+toff+5n} 1.45 {4*ts+toff} 1.45 {4*ts+toff+5n} 1.60 {5*ts+toff} 1.60 {5*ts+toff+5n} 1.40 {6*ts+toff} 1.40 {6*ts+toff+5n} 1.43 {7*ts+toff} 1.43 {7*ts+toff+5n} 1.45 {8*ts+toff} 1.45 {8*ts+toff+5n} 1.50)
vpd1 pd1s 0 pwl(0 1.30 {2*ts+toff} 1.30 {2*ts+toff+5n} 1.45 {4*ts+toff} 1.45 {4*ts+toff+5n} 1.60)
vs1  s1s  0 pwl(0 1.30 {3*ts+toff} 1.30 {3*ts+toff+5n} 1.45 {4*ts+toff} 1.45 {4*ts+toff+5n} 1.60)
rpd0 pd0s pd0 10k
rs0  s0s  pdr0 10k
rpd1 pd1s pd1 10k
rs1  s1s  pdr1 10k
xph0 pd0 vss photodiode iph=1p
xph1 pd1 vss photodiode iph=1p
* ----- controls at vdd levels through 1 kohm, 2 ns edges
.param tw0={tfirst+0.05u} tw1={tw0+tph} tl0={tw1+0.1u} tl1={tl0+tph}
vphw phws 0 pulse(0 {vdd} {tw0} 2n 2n {tw1-tw0} {ts})
vphwb phwbs 0 pulse({vdd} 0 {tw0} 2n 2n {tw1-tw0} {ts})
vphl phls 0 pulse(0 {vdd} {tl0} 2n 2n {tl1-tl0} {ts})
vphlb phlbs 0 pulse({vdd} 0 {tl0} 2n 2n {tl1-tl0} {ts})
rphw phws phw 1k
rphwb phwbs phwb 1k
rphl phls phl 1k
rphlb phlbs phlb 1k
* row 0 always selected, MOD on (S follows pdr); row 1 deselected from slot S0 on, and
* with it the pair enable pe1 of ext (pe0 always on)
vsel1 sel1s 0 pwl(0 {vdd} {5*ts+toff-50n} {vdd} {5*ts+toff-48n} 0)
vsel1b sel1bs 0 pwl(0 0 {5*ts+toff-50n} 0 {5*ts+toff-48n} {vdd})
rsel1 sel1s sel1 1k
rsel1b sel1bs sel1b 1k
* ----- the column
xp0 pd0 pdr0 b0 bb0 vn vp vss vss vdd vdd vss vrst vdd vss pixel
xp1 pd1 pdr1 b1 bb1 vn vp vss vss vdd sel1 sel1b vrst vdd vss pixel
xrows b0 bb0 b1 bb1 vn vp vdd vss rows124
* (rows124 also loads vn and vp with the other rows' 248 input sources and wire)
* test row off: tseln low, tselpb high, taps at 1.40 V
vtap tap 0 1.4
rtap1 tap tstep 1k
rtap2 tap tbase 1k
xext b0 bb0 b1 bb1 vn vp vmax vmin phw phwb phl phlb vss vdd vss vdd tstep tbase vbn vbp vdd vss sel1 sel1b vdd vss ext
* VGA sampling stand-in (Cs at gain 8 = 8 x 25 fF), 200 fF each
xcmax vmax vss cap_cmim w=11.5u l=11.5u
xcmin vmin vss cap_cmim w=11.5u l=11.5u
.save v(vmax) v(vmin) v(b0) v(bb0) v(b1) v(bb1) v(vn) v(vp) i(vdd) v(xext.gcp) v(xext.gcn)
.tran 2n {9*ts+toff}
.control
set num_threads=1
run
rusage cputime
linearize v(vmax) v(vmin) i(vdd)
* uniform 2 ns grid from here on
let tph = 1.5u
let tsv = 2*tph + 0.2u
let toff = 1u + tsv
let wend = tph + 0.04u
let lend = 2*tph + 0.14u
* vmax at W end, vmin at L end, slot k (0-based)
let wm = vector(9)
let lm = vector(9)
let sw = vector(9)
let sl = vector(9)
let k = 0
while k < 9
  let t1 = toff + k*tsv + wend
  let t2 = toff + k*tsv + lend
  let i1 = floor(t1/2n + 0.5)
  let i2 = floor(t2/2n + 0.5)
  let wm[k] = v(vmax)[i1]
  let lm[k] = v(vmin)[i2]
  * settle: last time the output is more than 1 mV off its final value, from phase start
  let ta = toff + k*tsv + 0.05u
  let tb = toff + k*tsv + tph + 0.15u
  let ew = (abs(v(vmax) - wm[k]) gt 1m) * (time gt ta) * (time lt t1) * (time - ta)
  let el = (abs(v(vmin) - lm[k]) gt 1m) * (time gt tb) * (time lt t2) * (time - tb)
  let sw[k] = vecmax(ew)
  let sl[k] = vecmax(el)
  let k = k + 1
end
let tie_w_k2_mv = (wm[1] - wm[0])*1000
let tie_w_k3_mv = (wm[2] - wm[0])*1000
let tie_w_k4_mv = (wm[3] - wm[0])*1000
let tie_l_k2_mv = (lm[1] - lm[2])*1000
let tie_l_k3_mv = (lm[0] - lm[2])*1000
let tie_l_k4_mv = (lm[3] - lm[4])*1000
let d0 = wm[5] - lm[5]
let step_d30_mv = ((wm[6] - lm[6]) - d0 - 0.03)*1000
let step_d50_mv = ((wm[7] - lm[7]) - d0 - 0.05)*1000
let step_d100_mv = ((wm[8] - lm[8]) - d0 - 0.10)*1000
let settle_w_us = vecmax(sw)*1e6
let settle_l_us = vecmax(sl)*1e6
let iavg_ua = -mean(i(vdd))*1e6
echo "tie_w_k2_mv = $&tie_w_k2_mv"
echo "tie_w_k3_mv = $&tie_w_k3_mv"
echo "tie_w_k4_mv = $&tie_w_k4_mv"
echo "tie_l_k2_mv = $&tie_l_k2_mv"
echo "tie_l_k3_mv = $&tie_l_k3_mv"
echo "tie_l_k4_mv = $&tie_l_k4_mv"
echo "step_d30_mv = $&step_d30_mv"
echo "step_d50_mv = $&step_d50_mv"
echo "step_d100_mv = $&step_d100_mv"
echo "settle_w_us = $&settle_w_us"
echo "settle_l_us = $&settle_l_us"
echo "iavg_ua = $&iavg_ua"
echo "info: wm = $&wm"
echo "info: lm = $&lm"
.endc
.end
