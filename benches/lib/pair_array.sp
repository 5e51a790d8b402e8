* pair_array: the whole column pair with its supplies and the array around it, shared by the
* PWL-driven and the d_cosim-driven whole-pair decks (benches/lib/pair_bench.sp, benches/cds.py).
* Bench library, not IP. The deck drives bectra's 1.2 V pins and defines the light sources
* l_<pixel> (volts = nA).
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/neighbours.sp
.include $ROOT/benches/lib/rows124.sp

* ---- supplies and references ----------------------------------------------------------
* Power-up: every supply and reference ramps from 0 in 1 us (the operating point of the whole
* pair with its latches and start-up circuits is then the trivial one at 0 V).
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vddl  vddl 0 pwl(0 0 1u {vddl})
Vss   vss  0 0
Vref0 vref0 0 pwl(0 0 1u 1.20)
Rref  vref0 vref 1k
Vrst0 vrst0 0 pwl(0 0 1u 1.60)
Rrst  vrst0 vrst 100

* ---- the IP ------------------------------------------------------------------------
Xdut vdd vss vddl vref vrst
+ pd00 pd01 pd10 pd11 pd20 pd21 pd30 pd31 pdr0 pdr1 pdr2 pdr3
+ c0b0 c0bb0 c0b1 c0bb1 c0vn c0vp c1b0 c1bb0 c1b1 c1bb1 c1vn c1vp rowrst0 rowrst1 rowrst2 rowrst3 modh
+ rst0 rst1 rst2 rst3 rst_ab sp0 sp1 sp2 sp3 seln0 seln1 seln2 seln3 selp0 selp1 selp2 selp3 mod
+ phw phl wr tseln tselp ca cb az thp clk_cmp code0 code1 code2 code3 code4 half tsrc_en
+ pe0 pe1 g0 g1 thr0 thr1 thr2 thr3 ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 tena tenb event0 event1 bectra

* ---- the array around it -------------------------------------------------------------
Xpd00 pd00 vss l_pd00 photodiode_ctl
Xpd01 pd01 vss l_pd01 photodiode_ctl
Xpd10 pd10 vss l_pd10 photodiode_ctl
Xpd11 pd11 vss l_pd11 photodiode_ctl
Xpd20 pd20 vss l_pd20 photodiode_ctl
Xpd21 pd21 vss l_pd21 photodiode_ctl
Xpd30 pd30 vss l_pd30 photodiode_ctl
Xpd31 pd31 vss l_pd31 photodiode_ctl
* column -1 as the left neighbours see it: its lines follow column 0's, its row selects at vdd
* levels follow the readout's select pins
Envx nvx 0 c0vn 0 1
Epvx pvx 0 c0vp 0 1
Ebx0 bbx0 0 c0bb0 0 1
Ebx1 bbx1 0 c0bb1 0 1
Bsn0 nsn0 0 v={vdd}*v(seln0)/{vddl}
Bsn1 nsn1 0 v={vdd}*v(seln1)/{vddl}
Bsn2 nsn2 0 v={vdd}*v(seln2)/{vddl}
Bsn3 nsn3 0 v={vdd}*v(seln3)/{vddl}
Bsp0 nsp0 0 v={vdd}*(1-v(selp0)/{vddl})
Bsp1 nsp1 0 v={vdd}*(1-v(selp1)/{vddl})
Bsp2 nsp2 0 v={vdd}*(1-v(selp2)/{vddl})
Bsp3 nsp3 0 v={vdd}*(1-v(selp3)/{vddl})
Xnb0 pd00 modh bbx0 nvx pvx nsn0 nsp0 vdd vss left_nb
Xnb1 pd10 modh bbx1 nvx pvx nsn1 nsp1 vdd vss left_nb
Xnb2 pd20 modh bbx0 nvx pvx nsn2 nsp2 vdd vss left_nb
Xnb3 pd30 modh bbx1 nvx pvx nsn3 nsp3 vdd vss left_nb
* column 2 as the right neighbours see it: its lines follow column 1's
Envx2 nvx2 0 c1vn 0 1
Epvx2 pvx2 0 c1vp 0 1
Ebx20 bx20 0 c1b0 0 1
Ebx21 bx21 0 c1b1 0 1
Xrn0 pdr0 rowrst0 vrst l_pdr0 bx20 nvx2 pvx2 nsn0 nsp0 vdd vss right_nb
Xrn1 pdr1 rowrst1 vrst l_pdr1 bx21 nvx2 pvx2 nsn1 nsp1 vdd vss right_nb
Xrn2 pdr2 rowrst2 vrst l_pdr2 bx20 nvx2 pvx2 nsn2 nsp2 vdd vss right_nb
Xrn3 pdr3 rowrst3 vrst l_pdr3 bx21 nvx2 pvx2 nsn3 nsp3 vdd vss right_nb
Xrows0 c0b0 c0bb0 c0b1 c0bb1 c0vn c0vp vdd vss rows124
Xrows1 c1b0 c1bb0 c1b1 c1bb1 c1vn c1vp vdd vss rows124
