whole_c: Bectra column pair in contrast and motion scenes, every corner
* Rows: main_all (whole_c.errors), settle_c (whole_c.settle_us), power (whole_c.power_uw).
* The scene (benches/scenes.py, generated into benches/gen/whole_c.inc and
* tests/cases/whole_c.expect): reset -> T with two priming frames, a still frame, a step frame
* (+100 mV, +46 mV and -46 mV steps that must fire, +34 mV and -34 mV that must not), two still
* frames; T -> C with a priming frame, uniform 2x2 patches at 0.35, 0.6, 0.9 and 1.4 V of exposure
* (the clamp holds PD, no event may fire), one edge in each column, a flat field; C -> T with two
* priming frames and a still frame. benches/post/score.py counts the wrong outcomes.
* power: mean power of every supply (vdd, vddl, vref, vrst) over the flat-field C frame, test
* source off. settle_us: from the row-pair select of the edge frame to the comparator's decision.
.param thr_code=5 trim_a=0 trim_b=0 trim_en=0 start_code=0
.csparam vddv={vdd} vddlv={vddl}
.include $ROOT/benches/gen/whole_c.inc
.include $ROOT/benches/lib/pair_bench.sp

.control
set num_threads=1
option method=gear
save v(clk_cmp) v(az) v(ev_masked) v(ev0) v(ev1) v(seln0) v(seln1) v(seln2) v(seln3)
+ v(pd00) v(pd01) v(pd10) v(pd11) v(pd20) v(pd21) v(pd30) v(pd31)
+ v(xdut.xpx00.s) v(xdut.xpx01.s) v(xdut.xpx10.s) v(xdut.xpx11.s)
+ v(xdut.xpx20.s) v(xdut.xpx21.s) v(xdut.xpx30.s) v(xdut.xpx31.s)
+ v(xdut.xcol0.outp) v(xdut.xcol0.outn) v(xdut.xcol1.outp) v(xdut.xcol1.outn)
+ v(event0) v(event1) i(vdd) i(vddl) i(vref0) i(vrst0) v(vref) v(vrst)
run
rusage totiter
* the scorer's table: one time column and named vectors
let clk = v(clk_cmp)
let az = v(az)
let masked = v(ev_masked)
let ev0 = v(ev0)
let ev1 = v(ev1)
let sel0 = v(seln0)
let sel1 = v(seln1)
let sel2 = v(seln2)
let sel3 = v(seln3)
let s00 = v(xdut.xpx00.s)
let s01 = v(xdut.xpx01.s)
let s10 = v(xdut.xpx10.s)
let s11 = v(xdut.xpx11.s)
let s20 = v(xdut.xpx20.s)
let s21 = v(xdut.xpx21.s)
let s30 = v(xdut.xpx30.s)
let s31 = v(xdut.xpx31.s)
let vo0 = v(xdut.xcol0.outp) - v(xdut.xcol0.outn)
let vo1 = v(xdut.xcol1.outp) - v(xdut.xcol1.outn)
set wr_singlescale
set wr_vecnames
wrdata scene.txt clk az masked ev0 ev1 vo0 vo1 sel0 sel1 sel2 sel3 pd00 pd01 pd10 pd11 pd20 pd21 pd30 pd31 s00 s01 s10 s11 s20 s21 s30 s31
* power over the flat-field C frame (frame 11), every supply
meas tran ivdd avg i(vdd) from=$&tf11 to=$&tf12
meas tran ivddl avg i(vddl) from=$&tf11 to=$&tf12
meas tran ivref avg i(vref0) from=$&tf11 to=$&tf12
meas tran ivrst avg i(vrst0) from=$&tf11 to=$&tf12
let p_vdd = -ivdd * $&vddv * 1e6
let p_vddl = -ivddl * $&vddlv * 1e6
let p_vref = -ivref * 1.2 * 1e6
let p_vrst = -ivrst * 1.6 * 1e6
let power = p_vdd + p_vddl + p_vref + p_vrst
echo "# power per supply (uW): vdd $&p_vdd vddl $&p_vddl vref $&p_vref vrst $&p_vrst"
echo "power_uw = $&power"
* settle: select of pair (0,1) in the edge frame (frame 10) to column 0's decision
meas tran tsel when v(seln0)=0.6 rise=1 from=$&tf10
meas tran tdec when v(event0)=0.6 rise=1 from=$&tf10
let settle = (tdec - tsel) * 1e6
echo "settle_us = $&settle"
.endc
