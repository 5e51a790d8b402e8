* offset_column: one Bectra event column (column 0) in its bench, for the threshold and offset
* bench (benches/offset.py). Bench library, not IP. The deck that includes it first includes
* the corner header, the cells (bectra's leaf cells), photodiode.sp, neighbours.sp and
* rows124.sp, and writes the sources of every control as PWLs at vdd levels through 1 kOhm
* with 2 ns edges (nets X and X_b for a complementary pair, doc/interfaces.md), the row reset
* inputs rst0..rst3 and rst_ab at vddl levels (into the product's ls_rst drivers, which need
* vab), and the light of each photodiode as a voltage on its ctl node (l_pd00 ...: volts = nA).
*
* What is real: the column (ext + vga + comp, the product's `column`) and its comparator's
* ls_dn; rows 0..3 of pixels on its lines (rows 2 and 3 deselected), each with its photodiode;
* the left neighbours' S and MOD on pd<r>0 and the right neighbours (column 1's PD, its RST and
* gate load) on pd<r>1 (F8); the 124 undrawn rows (rows124); the shared bias (vbn, vbp, vab),
* thref and tsrc with their supplies through source impedances (vref 1 kOhm, vrst 100 Ohm, as
* benches/lib/pair_bench.sp); the ls_rst row drivers. Ideal: the supplies, the sources behind
* the 1 kOhm pin resistors, the photocurrents.
* Not here: column 1 (its VGA's share of the charge that thref's taps and tsrc's outputs give
* per slot, and its line-pair load on the shared bias lines), the readout logic.

* ---- supplies and references: ramp from 0 in 1 us (the trivial operating point at 0 V) ----
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vddl  vddl 0 pwl(0 0 1u {vddl})
Vss   vss  0 0
Vref0 vref0 0 pwl(0 0 1u 1.20)
Rref  vref0 vref 1k
Vrst0 vrst0 0 pwl(0 0 1u 1.60)
Rrst  vrst0 vrst 100

* ---- shared blocks (and tsrc, from the deck) ----------------------------------------------
Xbias vbn vbp vab vdd vss bias
Xthref vref thr0 thr0_b thr1 thr1_b thr2 thr2_b thr3 thr3_b ta0 ta0_b ta1 ta1_b ta2 ta2_b
+ ta3 ta3_b tb0 tb0_b tb1 tb1_b tb2 tb2_b tb3 tb3_b tena tena_b tenb tenb_b vthr vtlo vtrima vtrimb
+ vmid vdd vss thref
* tsrc (test source) is instantiated by the deck, after everything else and only where the test
* path is read: the instances before it keep their order, so a run without it draws the same
* mismatch sample (ngspice draws in instance order).

* ---- row drivers: the product's RST driver (rest at vab in T, C and test) -----------------
Xlsrst0 rst0 rst_ab rowrst0 vab vddl vdd vss ls_rst
Xlsrst1 rst1 rst_ab rowrst1 vab vddl vdd vss ls_rst
Xlsrst2 rst2 rst_ab rowrst2 vab vddl vdd vss ls_rst
Xlsrst3 rst3 rst_ab rowrst3 vab vddl vdd vss ls_rst

* ---- pixels of column 0: rows 0, 2 on b0/bb0, rows 1, 3 on b1/bb1; S joins pd<r>1 by MOD --
Xpx00 pd00 pd01 b0 bb0 vn vp rowrst0 sp0 mod seln0 selp0_b vrst vdd vss pixel
Xpx10 pd10 pd11 b1 bb1 vn vp rowrst1 sp1 mod seln1 selp1_b vrst vdd vss pixel
Xpx20 pd20 pd21 b0 bb0 vn vp rowrst2 sp2 mod seln2 selp2_b vrst vdd vss pixel
Xpx30 pd30 pd31 b1 bb1 vn vp rowrst3 sp3 mod seln3 selp3_b vrst vdd vss pixel
Xpd00 pd00 vss l_pd00 photodiode_ctl
Xpd10 pd10 vss l_pd10 photodiode_ctl
Xpd20 pd20 vss l_pd20 photodiode_ctl
Xpd30 pd30 vss l_pd30 photodiode_ctl
* column -1 as the left neighbours see it: its lines follow column 0's
Envx nvx 0 vn 0 1
Epvx pvx 0 vp 0 1
Ebx0 bbx0 0 bb0 0 1
Ebx1 bbx1 0 bb1 0 1
Xnl0 pd00 mod bbx0 nvx pvx seln0 selp0_b vdd vss left_nb
Xnl1 pd10 mod bbx1 nvx pvx seln1 selp1_b vdd vss left_nb
Xnl2 pd20 mod bbx0 nvx pvx seln2 selp2_b vdd vss left_nb
Xnl3 pd30 mod bbx1 nvx pvx seln3 selp3_b vdd vss left_nb
* column 1's pixels as seen from column 0: their PD (photodiode, RST, input gate load)
* its PD inputs read with their row on a stand-in of column 1 whose lines follow column 0's
Ebx20 bx20 0 b0 0 1
Ebx21 bx21 0 b1 0 1
Xnr0 pd01 rowrst0 vrst l_pd01 bx20 nvx pvx seln0 selp0_b vdd vss right_nb
Xnr1 pd11 rowrst1 vrst l_pd11 bx21 nvx pvx seln1 selp1_b vdd vss right_nb
Xnr2 pd21 rowrst2 vrst l_pd21 bx20 nvx pvx seln2 selp2_b vdd vss right_nb
Xnr3 pd31 rowrst3 vrst l_pd31 bx21 nvx pvx seln3 selp3_b vdd vss right_nb
Xrows b0 bb0 b1 bb1 vn vp vdd vss rows124

* ---- the column and its comparator's level shifter ---------------------------------------
Xcol b0 bb0 b1 bb1 vn vp phw phw_b phl phl_b wr wr_b tseln tselp_b tstep tbase
+ az az_b ca ca_b cb cb_b thp thp_b clk clk_b g0 g0_b g1 g1_b
+ vthr vtlo vtrima vmid vbn vbp pe0 pe0_b pe1 pe1_b q qb vdd vss column
Xlsdn q event vddl vdd vss ls_dn
