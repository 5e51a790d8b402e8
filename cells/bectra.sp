.subckt bectra vdd vss vddl vref vrst
+ pd00 pd01 pd10 pd11 pd20 pd21 pd30 pd31 pdr0 pdr1 pdr2 pdr3
+ c0b0 c0bb0 c0b1 c0bb1 c0vn c0vp c1b0 c1bb0 c1b1 c1bb1 c1vn c1vp rowrst0 rowrst1 rowrst2 rowrst3 modh
+ rst0 rst1 rst2 rst3 rst_ab sp0 sp1 sp2 sp3 seln0 seln1 seln2 seln3 selp0 selp1 selp2 selp3 mod
+ phw phl wr tseln tselp ca cb az thp clk_cmp code0 code1 code2 code3 code4 half tsrc_en
+ pe0 pe1 g0 g1 thr0 thr1 thr2 thr3 ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 tena tenb event0 event1

* ---- BIAS
* unit gates and anti-blooming level, shared
Xbias vbn vbp vab vdd vss bias

* ---- ROW DRIVERS
* RST to vdd, vab or vss
Xlsrst0 rst0 rst_ab rowrst0 vab vddl vdd vss ls_rst
Xlsrst1 rst1 rst_ab rowrst1 vab vddl vdd vss ls_rst
Xlsrst2 rst2 rst_ab rowrst2 vab vddl vdd vss ls_rst
Xlsrst3 rst3 rst_ab rowrst3 vab vddl vdd vss ls_rst
* SP, selects, global MOD
Xlssp0 sp0 sph0 sphb0 vddl vdd vss ls_up
Xlssp1 sp1 sph1 sphb1 vddl vdd vss ls_up
Xlssp2 sp2 sph2 sphb2 vddl vdd vss ls_up
Xlssp3 sp3 sph3 sphb3 vddl vdd vss ls_up
Xlssn0 seln0 selnh0 selnhb0 vddl vdd vss ls_up
Xlssn1 seln1 selnh1 selnhb1 vddl vdd vss ls_up
Xlssn2 seln2 selnh2 selnhb2 vddl vdd vss ls_up
Xlssn3 seln3 selnh3 selnhb3 vddl vdd vss ls_up
Xlssp_0 selp0 selph0 selpb0 vddl vdd vss ls_up
Xlssp_1 selp1 selph1 selpb1 vddl vdd vss ls_up
Xlssp_2 selp2 selph2 selpb2 vddl vdd vss ls_up
Xlssp_3 selp3 selph3 selpb3 vddl vdd vss ls_up
Xlsmod mod modh modhb vddl vdd vss ls_up

* ---- COLUMN PHASES
* shared by both columns
Xlsphw phw phwh phwhb vddl vdd vss ls_up
Xlsphl phl phlh phlhb vddl vdd vss ls_up
Xlswr wr wrh wrhb vddl vdd vss ls_up
Xlstseln tseln tselnh tselnhb vddl vdd vss ls_up
Xlstselp tselp tselph tselphb vddl vdd vss ls_up
Xlsca ca cah cahb vddl vdd vss ls_up
Xlscb cb cbh cbhb vddl vdd vss ls_up
Xlsaz az azh azhb vddl vdd vss ls_up
Xlsthp thp thph thphb vddl vdd vss ls_up
Xlspe0 pe0 pe0h pe0hb vddl vdd vss ls_up
Xlspe1 pe1 pe1h pe1hb vddl vdd vss ls_up
Xlsclk clk_cmp clkh clkhb vddl vdd vss ls_up

* ---- TEST SOURCE CONTROLS
Xlscode0 code0 ch0 chb0 vddl vdd vss ls_up
Xlscode1 code1 ch1 chb1 vddl vdd vss ls_up
Xlscode2 code2 ch2 chb2 vddl vdd vss ls_up
Xlscode3 code3 ch3 chb3 vddl vdd vss ls_up
Xlscode4 code4 ch4 chb4 vddl vdd vss ls_up
Xlshalf half halfh halfhb vddl vdd vss ls_up
Xlstsen tsrc_en tsenh tsenhb vddl vdd vss ls_up

* ---- STATIC PINS
* gain, threshold code, trims; ta and tena column 0, tb and tenb column 1
Xlsg0 g0 g0h g0hb vddl vdd vss ls_up
Xlsg1 g1 g1h g1hb vddl vdd vss ls_up
Xlsthr0 thr0 thr0h thr0hb vddl vdd vss ls_up
Xlsthr1 thr1 thr1h thr1hb vddl vdd vss ls_up
Xlsthr2 thr2 thr2h thr2hb vddl vdd vss ls_up
Xlsthr3 thr3 thr3h thr3hb vddl vdd vss ls_up
Xlsta0 ta0 ta0h ta0hb vddl vdd vss ls_up
Xlsta1 ta1 ta1h ta1hb vddl vdd vss ls_up
Xlsta2 ta2 ta2h ta2hb vddl vdd vss ls_up
Xlsta3 ta3 ta3h ta3hb vddl vdd vss ls_up
Xlstb0 tb0 tb0h tb0hb vddl vdd vss ls_up
Xlstb1 tb1 tb1h tb1hb vddl vdd vss ls_up
Xlstb2 tb2 tb2h tb2hb vddl vdd vss ls_up
Xlstb3 tb3 tb3h tb3hb vddl vdd vss ls_up
Xlstena tena tenah tenahb vddl vdd vss ls_up
Xlstenb tenb tenbh tenbhb vddl vdd vss ls_up

* ---- PIXELS
* rows 0 and 2 on b0/bb0, rows 1 and 3 on b1/bb1
* Four of the 128 rows are drawn. The column lines, rowrst<r> and modh continue to the other
* 124 rows, and pdr<r> to the right neighbour's PD; the bench attaches both.
Xpx00 pd00 pd01 c0b0 c0bb0 c0vn c0vp rowrst0 sph0 modh selnh0 selpb0 vrst vdd vss pixel
Xpx01 pd01 pdr0 c1b0 c1bb0 c1vn c1vp rowrst0 sph0 modh selnh0 selpb0 vrst vdd vss pixel
Xpx10 pd10 pd11 c0b1 c0bb1 c0vn c0vp rowrst1 sph1 modh selnh1 selpb1 vrst vdd vss pixel
Xpx11 pd11 pdr1 c1b1 c1bb1 c1vn c1vp rowrst1 sph1 modh selnh1 selpb1 vrst vdd vss pixel
Xpx20 pd20 pd21 c0b0 c0bb0 c0vn c0vp rowrst2 sph2 modh selnh2 selpb2 vrst vdd vss pixel
Xpx21 pd21 pdr2 c1b0 c1bb0 c1vn c1vp rowrst2 sph2 modh selnh2 selpb2 vrst vdd vss pixel
Xpx30 pd30 pd31 c0b1 c0bb1 c0vn c0vp rowrst3 sph3 modh selnh3 selpb3 vrst vdd vss pixel
Xpx31 pd31 pdr3 c1b1 c1bb1 c1vn c1vp rowrst3 sph3 modh selnh3 selpb3 vrst vdd vss pixel

* ---- TEST SOURCE AND THRESHOLD DIVIDER
* test source shared by both test rows
Xtsrc vrst ch0 chb0 ch1 chb1 ch2 chb2 ch3 chb3 ch4 chb4 halfh halfhb tsenh tsenhb tbase tstep vdd vss tsrc
Xthref vref thr0h thr0hb thr1h thr1hb thr2h thr2hb thr3h thr3hb ta0h ta0hb ta1h ta1hb ta2h ta2hb ta3h ta3hb
+ tb0h tb0hb tb1h tb1hb tb2h tb2hb tb3h tb3hb tenah tenahb tenbh tenbhb vthr vtlo vtrima vtrimb vmid vdd vss thref

* ---- EVENT COLUMNS
Xcol0 c0b0 c0bb0 c0b1 c0bb1 c0vn c0vp
+ phwh phwhb phlh phlhb wrh wrhb tselnh tselphb tstep tbase
+ azh azhb cah cahb cbh cbhb thph thphb clkh clkhb g0h g0hb g1h g1hb
+ vthr vtlo vtrima vmid vbn vbp pe0h pe0hb pe1h pe1hb q0 qb0 vdd vss column
Xlsdn0 q0 event0 vddl vdd vss ls_dn
Xcol1 c1b0 c1bb0 c1b1 c1bb1 c1vn c1vp
+ phwh phwhb phlh phlhb wrh wrhb tselnh tselphb tstep tbase
+ azh azhb cah cahb cbh cbhb thph thphb clkh clkhb g0h g0hb g1h g1hb
+ vthr vtlo vtrimb vmid vbn vbp pe0h pe0hb pe1h pe1hb q1 qb1 vdd vss column
Xlsdn1 q1 event1 vddl vdd vss ls_dn
.ends bectra
