* group - the drawn block: the 2x2 pixel group (rows 0 and 1, both columns) and both columns' ext
* The photodiode stays a bench model hung on pd00..pd11 and pdr0, pdr1, as in every other bench;
* no kit junction is drawn for it, so the group holds no diode.
.subckt group pd00 pd01 pd10 pd11 pdr0 pdr1
+ c0b0 c0bb0 c0b1 c0bb1 c0vn c0vp c1b0 c1bb0 c1b1 c1bb1 c1vn c1vp
+ rst0 rst1 sp0 sp1 seln0 seln1 selpb0 selpb1 mod vrst
+ phw phwb phl phlb wr wrb pe0 pe0b pe1 pe1b tseln tselpb tstep tbase vbn vbp
+ vmax0 vmin0 vmax1 vmin1 vdd vss

* ---- PIXELS
* row 0 on b0/bb0, row 1 on b1/bb1; column 0's pdr is column 1's pd
Xpx00 pd00 pd01 c0b0 c0bb0 c0vn c0vp rst0 sp0 mod seln0 selpb0 vrst vdd vss pixel
Xpx01 pd01 pdr0 c1b0 c1bb0 c1vn c1vp rst0 sp0 mod seln0 selpb0 vrst vdd vss pixel
Xpx10 pd10 pd11 c0b1 c0bb1 c0vn c0vp rst1 sp1 mod seln1 selpb1 vrst vdd vss pixel
Xpx11 pd11 pdr1 c1b1 c1bb1 c1vn c1vp rst1 sp1 mod seln1 selpb1 vrst vdd vss pixel

* ---- EXTRACTORS
Xext0 c0b0 c0bb0 c0b1 c0bb1 c0vn c0vp vmax0 vmin0 phw phwb phl phlb wr wrb tseln tselpb tstep tbase
+ vbn vbp pe0 pe0b pe1 pe1b vdd vss ext
Xext1 c1b0 c1bb0 c1b1 c1bb1 c1vn c1vp vmax1 vmin1 phw phwb phl phlb wr wrb tseln tselpb tstep tbase
+ vbn vbp pe0 pe0b pe1 pe1b vdd vss ext
.ends group
