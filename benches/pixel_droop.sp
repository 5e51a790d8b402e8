* pixel_droop - S droop over a 1.25 ms frame with the neighbours under the clamp (F12)
* One pixel holds S = 1.55 V through a whole frame with its row deselected and SP and MOD off
* from their level shifters (gates at vss).  Its own PD, its left neighbour's PD and the right
* neighbour's PD (pdr, which S reaches through MOD) are lit at 3 nA, 100x the stated 30 pA,
* so they sit at the clamp below VAB within ~10 us: the saturated neighbour of F12.
* The column stand-in holds vn and vp at their W and L levels for the whole frame (a winner at
* the clamp on 2 uA), the lowest vn and so the largest SP leak of a frame.
* No reset pulse: the operating point starts every PD at its clamp, and a reset would kick S
* through the stand-in's vn (a coupling that returns, not a droop).
* Figures: droop_mv = |S(20 us) - S(1270 us)|; s_end_v; pd_v, pdr_v, vn_v and vab_v at the
* frame end.
.include benches/lib/photodiode.sp
vsup vdd 0 {vdd}
vsl vddl 0 {vddl}
xbias vbn vbp vab vdd 0 bias

* ---- ROW CONTROLS
vlo lo0 0 0
rlo lo0 lo 1k
* RST at vab (T/C modes)
vab1 abs 0 {vddl}
rab abs absel 1k
xd lo absel rst vab vddl vdd 0 ls_rst
* SP, MOD and the row select off through their shifters
xlsp lo sp spb vddl vdd 0 ls_up
xlmod lo mod modb vddl vdd 0 ls_up
xlsel lo seln selpb vddl vdd 0 ls_up
vrs vrs0 0 1.6
rrs vrs0 vrst 1k

* ---- PIXELS: left neighbour, the pixel, right neighbour (one row)
xl pdl pd bl bbl vn vp rst sp mod seln selpb vrst vdd 0 pixel
xdut pd pdr b bb vn vp rst sp mod seln selpb vrst vdd 0 pixel
xr pdr pdrr br bbr vn vp rst sp mod seln selpb vrst vdd 0 pixel
* the pixel beyond the right neighbour, at its clamp
vpr pdrr0 0 1.25
rpr pdrr0 pdrr 1k
xpl pdl 0 photodiode iph=3n
xpd pd 0 photodiode iph=3n
xpr pdr 0 photodiode iph=3n

* ---- COLUMN STAND-IN (shared by the three columns; their selects are off)
* vn: a pixel-sized NMOS input on the pixel's PD with the ext tail of 4 units (2 uA)
xfn vdd pd vn 0 sg13_hv_nmos w=1u l=1.5u
xtn1 vn vbn 0 0 sg13_hv_nmos w=1u l=4u
xtn2 vn vbn 0 0 sg13_hv_nmos w=1u l=4u
xtn3 vn vbn 0 0 sg13_hv_nmos w=1u l=4u
xtn4 vn vbn 0 0 sg13_hv_nmos w=1u l=4u
* vp: the PMOS input alike, tail of 4 PMOS units
xfp 0 pd vp vdd sg13_hv_pmos w=1.5u l=1u
xtp1 vp vbp vdd vdd sg13_hv_pmos w=4u l=4u
xtp2 vp vbp vdd vdd sg13_hv_pmos w=4u l=4u
xtp3 vp vbp vdd vdd sg13_hv_pmos w=4u l=4u
xtp4 vp vbp vdd vdd sg13_hv_pmos w=4u l=4u
* idle lines pulled up by one load unit each
xlb b vbp vdd vdd sg13_hv_pmos w=4u l=4u
xlbb bb vbp vdd vdd sg13_hv_pmos w=4u l=4u
xlbl bl vbp vdd vdd sg13_hv_pmos w=4u l=4u
xlbbl bbl vbp vdd vdd sg13_hv_pmos w=4u l=4u
xlbr br vbp vdd vdd sg13_hv_pmos w=4u l=4u
xlbbr bbr vbp vdd vdd sg13_hv_pmos w=4u l=4u

* S written to 1.55 V before the frame (released at time 0)
.ic v(xdut.s)=1.55 v(xl.s)=1.55 v(xr.s)=1.55
.save v(xdut.s) v(pd) v(pdr) v(vn) v(vab)
.tran 1u 1270u 0 2u
.control
set num_threads=1
run
rusage cputime
linearize v(xdut.s) v(pd) v(pdr) v(vn) v(vab)
let n = length(time)
let i0 = floor(20u/1u + 0.5)
let droop_mv = abs(v(xdut.s)[i0] - v(xdut.s)[n-1])*1000
let s_end_v = v(xdut.s)[n-1]
let pd_v = v(pd)[n-1]
let pdr_v = v(pdr)[n-1]
let vn_v = v(vn)[n-1]
let vab_v = v(vab)[n-1]
echo "droop_mv = $&droop_mv"
echo "s_end_v = $&s_end_v"
echo "pd_v = $&pd_v"
echo "pdr_v = $&pdr_v"
echo "vn_v = $&vn_v"
echo "vab_v = $&vab_v"
.endc
.end
