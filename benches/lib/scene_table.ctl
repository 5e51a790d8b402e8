* scene_table.ctl: the table that benches/post/score.py reads, written by every whole-pair
* scene deck after its transient (ngspice `source` from the deck's .control). One time column
* and named vectors: the strobe, az and cb, the readout's masked flag, events and event row,
* every pixel's PD and S, each column's vmin and VGA output (outp - outn).
.control
let clk = v(clk_cmp)
let az = v(az)
let cb = v(cb)
let masked = v(ev_masked)
let ev0 = v(ev0)
let ev1 = v(ev1)
let evr0 = v(ev_row0)
let evr1 = v(ev_row1)
let s00 = v(xdut.xpx00.s)
let s01 = v(xdut.xpx01.s)
let s10 = v(xdut.xpx10.s)
let s11 = v(xdut.xpx11.s)
let s20 = v(xdut.xpx20.s)
let s21 = v(xdut.xpx21.s)
let s30 = v(xdut.xpx30.s)
let s31 = v(xdut.xpx31.s)
let vmin0 = v(xdut.xcol0.vmin)
let vmin1 = v(xdut.xcol1.vmin)
let vo0 = v(xdut.xcol0.outp) - v(xdut.xcol0.outn)
let vo1 = v(xdut.xcol1.outp) - v(xdut.xcol1.outn)
set wr_singlescale
set wr_vecnames
wrdata scene.txt clk az cb masked ev0 ev1 evr0 evr1 vo0 vo1 vmin0 vmin1 pd00 pd01 pd10 pd11 pd20 pd21 pd30 pd31 s00 s01 s10 s11 s20 s21 s30 s31
.endc
