* flat - C-mode contrast read of the drawn group, extracted, under a flat field
.include benches/lib/rows124.sp
.include benches/lib/neighbours.sp
.include benches/lib/photodiode.sp
.param tick=250n
* flat field: every PD and S at vlo for the signal read
.param vlo=1.45 vhi=1.6
* vab of bias at tt (1.81 to 1.95 V over the corners); PD stays 0.23 V or more under it
.param vab=1.86

vdd vdd 0 {vdd}
vss vss 0 0
vab vab 0 {vab}
* bench bias: 0.5 uA into a diode-connected unit each
ibn vdd vbn 0.5u
xbn vbn vbn vss vss sg13_hv_nmos w=1u l=4u
ibp vbp vss 0.5u
xbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u

* ---- FLAT FIELD
* The signal level is set by an exposure reset to vlo, so that the four PD (and the S they join
* through MOD) sit at one level whatever their node capacitance: equal photocurrents would drop
* pd00 (12.7 fF of wiring) and pd01 (21.9 fF) by different amounts.
vrs vrs0 0 pwl(0 {vhi} {6*tick} {vhi} {6*tick+2n} {vlo} {9*tick} {vlo} {9*tick+2n} {vhi}
+ {18*tick} {vhi} {18*tick+2n} {vlo} {21*tick} {vlo} {21*tick+2n} {vhi}
+ {42*tick} {vhi} {42*tick+2n} {vlo} {45*tick} {vlo} {45*tick+2n} {vhi})
rrs vrs0 vrst 100
xph00 pd00 vss photodiode iph=0
xph01 pd01 vss photodiode iph=0
xph10 pd10 vss photodiode iph=0
xph11 pd11 vss photodiode iph=0

* ---- CONTROLS
* levels 0/1 with 2 ns edges, driven at vdd levels through 1 kOhm; ticks of 250 ns
* A prime stands for the column's previous slot (masked in the product): exposure reset at tick
* 6, L 10-13, W 14-17; a run with a whole C slot in its place read within 0.4 mV of this one at
* tt. Frame A (pairing A) starts at tick 18 and frame B (pairing B) at 42, each with an exposure
* reset in its ticks 0-1 and the C slot of rtl/readout.sv from its tick 4: sel, W_sig 5-8,
* L_sig 9-12, reset 13-14, L_ref 15-18, W_ref 19-22, strobe 23. Both columns read in both.
vphw lphw 0 pwl(0 0 {14*tick} 0 {14*tick+2n} 1 {18*tick} 1 {18*tick+2n} 0 {23*tick} 0 {23*tick+2n}
+ 1 {27*tick} 1 {27*tick+2n} 0 {37*tick} 0 {37*tick+2n} 1 {41*tick} 1 {41*tick+2n} 0 {47*tick} 0
+ {47*tick+2n} 1 {51*tick} 1 {51*tick+2n} 0 {61*tick} 0 {61*tick+2n} 1 {65*tick} 1 {65*tick+2n} 0)
vphl lphl 0 pwl(0 0 {10*tick} 0 {10*tick+2n} 1 {14*tick} 1 {14*tick+2n} 0 {27*tick} 0 {27*tick+2n}
+ 1 {31*tick} 1 {31*tick+2n} 0 {33*tick} 0 {33*tick+2n} 1 {37*tick} 1 {37*tick+2n} 0 {51*tick} 0
+ {51*tick+2n} 1 {55*tick} 1 {55*tick+2n} 0 {57*tick} 0 {57*tick+2n} 1 {61*tick} 1 {61*tick+2n} 0)
vpe lpe 0 pwl(0 0 {10*tick} 0 {10*tick+2n} 1 {18*tick} 1 {18*tick+2n} 0 {22*tick} 0 {22*tick+2n} 1
+ {42*tick} 1 {42*tick+2n} 0 {46*tick} 0 {46*tick+2n} 1 {66*tick} 1 {66*tick+2n} 0)
* RST: exposure resets of both rows; read reset of pairing A: both rows in the first reset tick.
* Pairing B reads rows (1, 2): row 1 (group row 1) falls with the first reset group after one
* tick, row 2 (group row 0, on b0/bb0 as every even row) with the second after two.
vrst0 lrst0 0 pwl(0 0 {6*tick} 0 {6*tick+2n} 1 {8*tick} 1 {8*tick+2n} 0 {18*tick} 0 {18*tick+2n} 1
+ {20*tick} 1 {20*tick+2n} 0 {31*tick} 0 {31*tick+2n} 1 {32*tick} 1 {32*tick+2n} 0 {42*tick} 0
+ {42*tick+2n} 1 {44*tick} 1 {44*tick+2n} 0 {55*tick} 0 {55*tick+2n} 1 {57*tick} 1 {57*tick+2n} 0)
vrst1 lrst1 0 pwl(0 0 {6*tick} 0 {6*tick+2n} 1 {8*tick} 1 {8*tick+2n} 0 {18*tick} 0 {18*tick+2n} 1
+ {20*tick} 1 {20*tick+2n} 0 {31*tick} 0 {31*tick+2n} 1 {32*tick} 1 {32*tick+2n} 0 {42*tick} 0
+ {42*tick+2n} 1 {44*tick} 1 {44*tick+2n} 0 {55*tick} 0 {55*tick+2n} 1 {56*tick} 1 {56*tick+2n} 0)
bphw phwd 0 v=v(vdd)*v(lphw)
bphwb phwbd 0 v=v(vdd)*(1 - v(lphw))
bphl phld 0 v=v(vdd)*v(lphl)
bphlb phlbd 0 v=v(vdd)*(1 - v(lphl))
bpe ped 0 v=v(vdd)*v(lpe)
bpeb pebd 0 v=v(vdd)*(1 - v(lpe))
* RST rests at vab, as ls_rst drives it in T and C
brst0 rst0d 0 v=v(vab) + v(lrst0)*(v(vdd) - v(vab))
brst1 rst1d 0 v=v(vab) + v(lrst1)*(v(vdd) - v(vab))
rphw phwd phw 1k
rphwb phwbd phwb 1k
rphl phld phl 1k
rphlb phlbd phlb 1k
* both rows of the pair: NMOS selects with phw, PMOS selects with phl, both line-pair enables
rseln0 phwd seln0 1k
rseln1 phwd seln1 1k
rselp0 phlbd selpb0 1k
rselp1 phlbd selpb1 1k
rpe0 ped pe0 1k
rpe1 ped pe1 1k
rpe0b pebd pe0b 1k
rpe1b pebd pe1b 1k
rrst0 rst0d rst0 1k
rrst1 rst1d rst1 1k
* MOD on (C mode); write, SP and test row off
rmod vdd mod 1k
rsp0 vss sp0 1k
rsp1 vss sp1 1k
rwr vss wr 1k
rwrb vdd wrb 1k
rtsn vss tseln 1k
rtsp vdd tselpb 1k
vtap tap 0 1.4
rtstep tap tstep 1k
rtbase tap tbase 1k

* ---- THE GROUP AND ITS LOADS
xg pd00 pd01 pd10 pd11 pdr0 pdr1 c0b0 c0bb0 c0b1 c0bb1 c0vn c0vp c1b0 c1bb0 c1b1 c1bb1 c1vn c1vp
+ rst0 rst1 sp0 sp1 seln0 seln1 selpb0 selpb1 mod vrst phw phwb phl phlb wr wrb pe0 pe0b pe1 pe1b
+ tseln tselpb tstep tbase vbn vbp vmax0 vmin0 vmax1 vmin1 vdd vss group
* the 124 undrawn rows of each column (rows 2 and 3 of the four, not drawn, are left out: two
* rows of select drains in 128)
xrows0 c0b0 c0bb0 c0b1 c0bb1 c0vn c0vp vdd vss rows124
xrows1 c1b0 c1bb0 c1b1 c1bb1 c1vn c1vp vdd vss rows124
* VGA sampling banks on vmax and vmin
xcx0 vmax0 vss cap_cmim w=11.5u l=11.5u
xcn0 vmin0 vss cap_cmim w=11.5u l=11.5u
xcx1 vmax1 vss cap_cmim w=11.5u l=11.5u
xcn1 vmin1 vss cap_cmim w=11.5u l=11.5u
* column -1: its S joins pd00 and pd10 through MOD; its lines follow column 0's
Envx nvx 0 c0vn 0 1
Epvx pvx 0 c0vp 0 1
Ebbx0 bbx0 0 c0bb0 0 1
Ebbx1 bbx1 0 c0bb1 0 1
xnl0 pd00 mod bbx0 nvx pvx seln0 selpb0 vdd vss left_nb
xnl1 pd10 mod bbx1 nvx pvx seln1 selpb1 vdd vss left_nb
* column 2: its PD is pdr0 and pdr1, dark; its lines follow column 1's
Envy nvy 0 c1vn 0 1
Epvy pvy 0 c1vp 0 1
Eby0 by0 0 c1b0 0 1
Eby1 by1 0 c1b1 0 1
xnr0 pdr0 rst0 vrst vss by0 nvy pvy seln0 selpb0 vdd vss right_nb
xnr1 pdr1 rst1 vrst vss by1 nvy pvy seln1 selpb1 vdd vss right_nb

.save v(vmax0) v(vmin0) v(vmax1) v(vmin1) v(pd00) v(pd01) v(pd10) v(pd11) v(pdr0) v(pdr1)
.tran 2n {66*tick}
.control
set num_threads=1
run
rusage cputime
* contrast read of column J in pairing p, cJp_mv = (vmax - vmin)(sig) - (vmax - vmin)(ref),
* each level 5 ns before the end of its phase; the slots start at ticks 22 and 46
let tick = 250n
let rd = vector(6)
let k = 0
while k < 2
  let s = 22 + 24*k
  let tws = (s + 5)*tick - 5n
  let tls = (s + 9)*tick - 5n
  let tlr = (s + 15)*tick - 5n
  let twr = (s + 19)*tick - 5n
  meas tran x0s find v(vmax0) at=$&tws
  meas tran n0s find v(vmin0) at=$&tls
  meas tran n0r find v(vmin0) at=$&tlr
  meas tran x0r find v(vmax0) at=$&twr
  meas tran x1s find v(vmax1) at=$&tws
  meas tran n1s find v(vmin1) at=$&tls
  meas tran n1r find v(vmin1) at=$&tlr
  meas tran x1r find v(vmax1) at=$&twr
  meas tran pds find v(pd00) at=$&tws
  meas tran pdr find v(pd00) at=$&twr
  let rd[3*k] = ((x0s - n0s) - (x0r - n0r))*1000
  let rd[3*k+1] = ((x1s - n1s) - (x1r - n1r))*1000
  let rd[3*k+2] = (pdr - pds)*1000
  let k = k + 1
end
let c0a_mv = rd[0]
let c1a_mv = rd[1]
let c0b_mv = rd[3]
let c1b_mv = rd[4]
let swing_mv = rd[2]
* One figure a sample, since the row's 3-sigma statistic takes one: the largest magnitude of
* the four reads, the read that a flat field would trip first. It is a magnitude because the row
* bounds only its top: the signed reads sit about 3.5 mV below zero at tt, and their
* mean - 3 sigma would go unjudged. Its 3 sigma can read up to 1.5 mV under the signed 3 sigma
* of the widest single read (ss_hot, ss_cold, ff_cold), since the largest magnitude mostly
* picks the read with the largest mean; the datasheet gives both.
let offset_mv = abs(c0a_mv)
if abs(c1a_mv) gt offset_mv
  let offset_mv = abs(c1a_mv)
end
if abs(c0b_mv) gt offset_mv
  let offset_mv = abs(c0b_mv)
end
if abs(c1b_mv) gt offset_mv
  let offset_mv = abs(c1b_mv)
end
echo "c0a_mv = $&c0a_mv"
echo "c1a_mv = $&c1a_mv"
echo "c0b_mv = $&c0b_mv"
echo "c1b_mv = $&c1b_mv"
echo "swing_mv = $&swing_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
