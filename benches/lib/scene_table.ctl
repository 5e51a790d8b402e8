* scene_table.ctl: the table that benches/post/score.py reads, written by every whole-pair
* scene deck after its transient (ngspice `source` from the deck's .control). One time column
* and named vectors: the strobe, az, the readout's masked flag and events, the row selects, every
* pixel's PD and S, and each column's VGA output (outp - outn).
.control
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
.endc
