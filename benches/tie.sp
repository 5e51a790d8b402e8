* tie - pixels + ext + rows124: max/min of k = 1..4 tied inputs, T-mode steps, I-mode dark row
* One column: row 0 (b0/bb0) and row 1 (b1/bb1) of pixels, the 124 other rows as loads,
* vmax/vmin loaded with a VGA sampling stand-in (200 fF cmim each = Cs at gain 8 + wire).
* PD driven through 10 kohm from a bench level, S through MOD from pdr.
* Slots of 17 ticks (250 ns): sel 1, W 8, L 8; selects phase-gated as in the readout (seln
* with phw, selpb with phlb). vmax and vmin are read where the readout reads them (W after
* nrw ticks, L after nrl ticks); the phases run on to 8 ticks so that the settling time is
* measured against a settled value. Inputs change at slot start:
*   slot (pd0 s0 pd1 s1)                 W reads               L reads
*   P1  1.45 1.30 1.30 1.30              max k=1 @1.45         min k=3 @1.30
*   P2  1.45 1.45 1.30 1.30              max k=2               min k=2 @1.30
*   P3  1.45 1.45 1.45 1.30              max k=3               min k=1 @1.30
*   P4  1.45 1.45 1.45 1.45              max k=4               min k=4 @1.45
*   P5  1.45 1.60 1.60 1.60              -                     min k=1 @1.45
*   S0..S3: row 0 only (row 1 and pe1 off), pd0 = 1.40, s0 = 1.40 + 0/30/50/100 mV
*   I1: pd0 = 0.25 (bright row, vp low in its L phase); I2: pd0 = 1.45, s0 = 1.60 (dark row)
* Figures: tie_w_kN_mv = vmax(k tied) - vmax(k=1); tie_l_kN_mv = vmin(k tied) - vmin(k=1);
* step_dN_mv = error of (vmax - vmin)(step) - (vmax - vmin)(tie) - step; dark_mv = vmin of
* I2 - vmin of P5 (the I-mode dark row after a bright one, V1); settle_w_us / settle_l_us =
* worst time from phase start to within 0.5 mV of the settled value (I1's L read is below the
* extractor's range and left out); read_w_mv / read_l_mv = worst distance of the read from the
* settled value; iavg_ua = mean vdd current of the bench (column + bench bias 1 uA).
.include benches/lib/rows124.sp
.include benches/lib/photodiode.sp
* supplies ramp up in the first 0.5 us (a DC operating point of this deck does not always
* converge at ff_cold); a priming slot (inputs as P1) starts at 1 us
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
* bench bias: 0.5 uA into a diode-connected unit each
ibn vdd vbn 0.5u
xbn vbn vbn vss vss sg13_hv_nmos w=1u l=4u
ibp vbp vss 0.5u
xbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
vrs vrs0 0 1.6
rrs vrs0 vrst 1k
.param tick=250n
.param ts={17*tick}
.param tfirst=1u
.param toff={tfirst+ts}
* ----- inputs, 10 kohm source impedance, 5 ns edges
vpd0 pd0s 0 pwl(0 1.45 {5*ts+toff} 1.45 {5*ts+toff+5n} 1.40 {9*ts+toff} 1.40 {9*ts+toff+5n} 0.25
+ {10*ts+toff} 0.25 {10*ts+toff+5n} 1.45)
vs0  s0s  0 pwl(0 1.30 {1*ts+toff} 1.30 {1*ts+toff+5n} 1.45 {4*ts+toff} 1.45 {4*ts+toff+5n} 1.60
+ {5*ts+toff} 1.60 {5*ts+toff+5n} 1.40 {6*ts+toff} 1.40 {6*ts+toff+5n} 1.43 {7*ts+toff} 1.43
+ {7*ts+toff+5n} 1.45 {8*ts+toff} 1.45 {8*ts+toff+5n} 1.50 {9*ts+toff} 1.50 {9*ts+toff+5n} 1.60)
vpd1 pd1s 0 pwl(0 1.30 {2*ts+toff} 1.30 {2*ts+toff+5n} 1.45 {4*ts+toff} 1.45 {4*ts+toff+5n} 1.60)
vs1  s1s  0 pwl(0 1.30 {3*ts+toff} 1.30 {3*ts+toff+5n} 1.45 {4*ts+toff} 1.45 {4*ts+toff+5n} 1.60)
rpd0 pd0s pd0 10k
rs0  s0s  pdr0 10k
rpd1 pd1s pd1 10k
rs1  s1s  pdr1 10k
xph0 pd0 vss photodiode iph=1p
xph1 pd1 vss photodiode iph=1p
* ----- controls at vdd levels through 1 kohm, 2 ns edges
vphw phws 0 pulse(0 {vdd} {tfirst+tick} 2n 2n {8*tick-2n} {ts})
vphwb phwbs 0 pulse({vdd} 0 {tfirst+tick} 2n 2n {8*tick-2n} {ts})
vphl phls 0 pulse(0 {vdd} {tfirst+9*tick} 2n 2n {8*tick-2n} {ts})
vphlb phlbs 0 pulse({vdd} 0 {tfirst+9*tick} 2n 2n {8*tick-2n} {ts})
rphw phws phw 1k
rphwb phwbs phwb 1k
rphl phls phl 1k
rphlb phlbs phlb 1k
* row 0 selects follow the phases; row 1 and pe1 off from slot S0 on (its sel tick)
rsn0 phws seln0 1k
rsp0 phlbs selpb0 1k
bsn1 sn1s 0 v=v(phws)*(time < {5*ts+toff})
bsp1 sp1s 0 v=(time < {5*ts+toff}) ? v(phlbs) : {vdd}
bpe1 pe1s 0 v=(time < {5*ts+toff}) ? {vdd} : 0
bpe1b pe1bs 0 v={vdd}-v(pe1s)
rsn1 sn1s seln1 1k
rsp1 sp1s selpb1 1k
rpe1 pe1s pe1 1k
rpe1b pe1bs pe1b 1k
* ----- the column (MOD on: S follows pdr; RST and SP off; no write here)
xp0 pd0 pdr0 b0 bb0 vn vp vss vss vdd seln0 selpb0 vrst vdd vss pixel
xp1 pd1 pdr1 b1 bb1 vn vp vss vss vdd seln1 selpb1 vrst vdd vss pixel
xrows b0 bb0 b1 bb1 vn vp vdd vss rows124
* test row off: tseln low, tselpb high, taps at 1.40 V
vtap tap 0 1.4
rtap1 tap tstep 1k
rtap2 tap tbase 1k
xext b0 bb0 b1 bb1 vn vp vmax vmin phw phwb phl phlb vss vdd vss vdd tstep tbase vbn vbp vdd vss
+ pe1 pe1b vdd vss ext
* VGA sampling stand-in (Cs at gain 8 = 8 x 25 fF), 200 fF each
xcmax vmax vss cap_cmim w=11.5u l=11.5u
xcmin vmin vss cap_cmim w=11.5u l=11.5u
.save v(vmax) v(vmin) i(vdd)
.tran 2n {11*ts+toff}
.control
set num_threads=1
run
rusage cputime
linearize v(vmax) v(vmin) i(vdd)
* uniform 2 ns grid from here on
let tick = 250n
let nrw = 4
let nrl = 4
let tsv = 17*tick
let toff = 1u + tsv
let wm = vector(11)
let lm = vector(11)
let sw = vector(11)
let sl = vector(11)
let rw = vector(11)
let rl = vector(11)
let k = 0
while k < 11
  let ta = toff + k*tsv + tick
  let tb = ta + 8*tick
  let iw = floor((ta + nrw*tick - 5n)/2n + 0.5)
  let il = floor((tb + nrl*tick - 5n)/2n + 0.5)
  let iwe = floor((tb - 5n)/2n + 0.5)
  let ile = floor((tb + 8*tick - 5n)/2n + 0.5)
  let wm[k] = v(vmax)[iw]
  let lm[k] = v(vmin)[il]
  let rw[k] = abs(wm[k] - v(vmax)[iwe])*1000
  let rl[k] = abs(lm[k] - v(vmin)[ile])*1000
  let ew = (abs(v(vmax) - v(vmax)[iwe]) gt 0.5m) * (time gt ta) * (time lt tb - 5n) * (time - ta)
  let el = (abs(v(vmin) - v(vmin)[ile]) gt 0.5m) * (time gt tb) * (time lt tb + 8*tick - 5n) * (time - tb)
  let sw[k] = vecmax(ew)
  let sl[k] = vecmax(el)
  let k = k + 1
end
let sl[9] = 0
let rl[9] = 0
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
let dark_mv = (lm[10] - lm[4])*1000
let settle_w_us = vecmax(sw)*1e6
let settle_l_us = vecmax(sl)*1e6
let read_w_mv = vecmax(rw)
let read_l_mv = vecmax(rl)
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
echo "dark_mv = $&dark_mv"
echo "settle_w_us = $&settle_w_us"
echo "settle_l_us = $&settle_l_us"
echo "read_w_mv = $&read_w_mv"
echo "read_l_mv = $&read_l_mv"
echo "iavg_ua = $&iavg_ua"
echo "info: wm = $&wm"
echo "info: lm = $&lm"
.endc
.end
