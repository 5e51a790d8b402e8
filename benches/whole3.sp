whole3: Bectra column pair in intensity, motion and contrast modes at typical
* Row: main_tt (whole3.errors). The scene (benches/scenes.py, generated into benches/gen/whole3.inc
* and tests/cases/whole3.expect): I mode at gain 1 with a priming frame and a frame whose rows
* hold exposures of 0.3, 0.7, 1.0 and 1.3 V (column 0) and 0.1 to 1.0 V (column 1), each vout
* checked against VRST - PD (F16); T mode at gain 4 with two priming frames, a still frame and a
* frame with 80 mV steps of both signs; C mode with a priming frame and a frame with one edge in
* each row pair. The readout runs in d_cosim. benches/post/score.py counts the wrong outcomes.
.param thr_code=5 trim_a=0 trim_b=0 trim_en=0 start_code=0
.include $ROOT/benches/gen/whole3.inc
.include $ROOT/benches/lib/pair_bench.sp
.include $ROOT/benches/lib/scene_save.inc

.control
set num_threads=1
run
rusage totiter
source $ROOT/benches/lib/scene_table.ctl
.endc
