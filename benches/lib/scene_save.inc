* scene_save.inc: the vectors a whole-pair scene deck keeps (.save), for the scorer's table
* (benches/lib/scene_table.ctl) and the deck's own measures. Included by the scene decks.
.save v(clk_cmp) v(az) v(cb) v(ev_masked) v(ev0) v(ev1) v(ev_row1) v(ev_row0) v(pe0)
+ v(seln0) v(seln1) v(seln2) v(seln3)
+ v(pd00) v(pd01) v(pd10) v(pd11) v(pd20) v(pd21) v(pd30) v(pd31)
+ v(xdut.xpx00.s) v(xdut.xpx01.s) v(xdut.xpx10.s) v(xdut.xpx11.s)
+ v(xdut.xpx20.s) v(xdut.xpx21.s) v(xdut.xpx30.s) v(xdut.xpx31.s)
+ v(xdut.xcol0.outp) v(xdut.xcol0.outn) v(xdut.xcol1.outp) v(xdut.xcol1.outn)
+ v(xdut.xcol0.vmin) v(xdut.xcol1.vmin)
+ v(event0) v(event1) i(vdd) i(vddl) i(vref0) i(vrst0) v(fstart)
