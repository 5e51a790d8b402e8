seq: the test sequencer's trip codes against the linearly read threshold, whole pair in test mode
* Row: seq_code (seq.code_err); project row seq_ramp_gap (seq.ramp_gap_mv, second review S2).
* The readout (rtl/readout.sv in d_cosim) ramps the test source from start_code, one comparison
* slot per code in C-mode phase order, first from the base tap and then from the half-LSB base,
* and reports each column's first trip code. benches/post/seqcheck.py reads the settled VGA output
* of every slot, fits the threshold linearly and compares the trip codes with it.
* No light, pixels deselected (test mode), gain 4, threshold code 5 (40 mV), trims off.
.param thr_code=5 trim_a=0 trim_b=0 trim_en=0 start_code=14 t_run=1.9u gap=24
vl_pd00 l_pd00 0 0
vl_pd01 l_pd01 0 0
vl_pd10 l_pd10 0 0
vl_pd11 l_pd11 0 0
vl_pd20 l_pd20 0 0
vl_pd21 l_pd21 0 0
vl_pd30 l_pd30 0 0
vl_pd31 l_pd31 0 0
vl_pdr0 l_pdr0 0 0
vl_pdr1 l_pdr1 0 0
vl_pdr2 l_pdr2 0 0
vl_pdr3 l_pdr3 0 0
* test mode (11) and gain 4 (10) from the start
vp_mode1 p_mode1 0 1
vp_mode0 p_mode0 0 1
vp_g1 p_g1 0 1
vp_g0 p_g0 0 0
.include $ROOT/benches/lib/pair_bench.sp
.save v(clk_cmp) v(az) v(cb) v(done) v(half) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.xcol0.outp) v(xdut.xcol0.outn) v(xdut.xcol1.outp) v(xdut.xcol1.outn)
+ v(trip0_0) v(trip0_1) v(trip0_2) v(trip0_3) v(trip0_4) v(trip1_0) v(trip1_1) v(trip1_2) v(trip1_3) v(trip1_4)
+ v(trip0h_0) v(trip0h_1) v(trip0h_2) v(trip0h_3) v(trip0h_4) v(trip1h_0) v(trip1h_1) v(trip1h_2) v(trip1h_3) v(trip1h_4)
* the auto-zero burst ends near 7 us; two ramps of at most five 4-us slots from code 14 (trips
* near code 16 at 40 mV): the run ends at 48 us, and seqcheck fails if the sequencer is not done
.tran 10n 48u 0 50n

* KLU at pivrel 0.5: its default pivot threshold makes a Newton storm on the rppd strings
.options klu pivrel=0.5
.control
set num_threads=1
run
rusage totiter
rusage time
let clk = v(clk_cmp)
let cb = v(cb)
let vo0 = v(xdut.xcol0.outp) - v(xdut.xcol0.outn)
let vo1 = v(xdut.xcol1.outp) - v(xdut.xcol1.outn)
set wr_singlescale
set wr_vecnames
wrdata seq.txt clk az cb done half code0 code1 code2 code3 code4 vo0 vo1 trip0_0 trip0_1 trip0_2 trip0_3 trip0_4 trip1_0 trip1_1 trip1_2 trip1_3 trip1_4 trip0h_0 trip0h_1 trip0h_2 trip0h_3 trip0h_4 trip1h_0 trip1h_1 trip1h_2 trip1h_3 trip1h_4
.endc
