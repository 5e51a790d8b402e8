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
.include $ROOT/benches/lib/scene_save.inc

.control
set num_threads=1
run
rusage totiter
source $ROOT/benches/lib/scene_table.ctl
* power over the flat-field C frame (frame 10), every supply
meas tran ivdd avg i(vdd) from=$&tf10 to=$&tf11
meas tran ivddl avg i(vddl) from=$&tf10 to=$&tf11
meas tran ivref avg i(vref0) from=$&tf10 to=$&tf11
meas tran ivrst avg i(vrst0) from=$&tf10 to=$&tf11
let p_vdd = -ivdd * $&vddv * 1e6
let p_vddl = -ivddl * $&vddlv * 1e6
let p_vref = -ivref * 1.2 * 1e6
let p_vrst = -ivrst * 1.6 * 1e6
let power = p_vdd + p_vddl + p_vref + p_vrst
echo "# power per supply in uW: vdd $&p_vdd vddl $&p_vddl vref $&p_vref vrst $&p_vrst"
echo "power_uw = $&power"
* settle: select of pair (0,1) in the edge frame (frame 9) to column 0's decision
meas tran tsel when v(seln0)=0.6 rise=1 from=$&tf9
meas tran tdec when v(event0)=0.6 rise=1 from=$&tf9
let settle = (tdec - tsel) * 1e6
echo "settle_us = $&settle"
.endc
