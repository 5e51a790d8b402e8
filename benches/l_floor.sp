* l_floor - vmin against PD in a held L phase, PD ramped from 1.6 to 0.15 V (F16: I mode reads
* PD down to about 0.2 V through the PMOS inputs). Row 0: PD ramped, S (via MOD) at 1.6 V; row 1
* dark; rows124 loads; test row off.
.include benches/lib/rows124.sp
* supplies ramp up first and the L phase starts after them: an operating point with the L phase
* on did not converge at ff_cold
vdd vdd 0 pwl(0 0 2u {vdd})
vss vss 0 0
* bench bias: 0.5 uA into a diode-connected unit each
ibn vdd vbn 0.5u
xbn vbn vbn vss vss sg13_hv_nmos w=1u l=4u
ibp vbp vss 0.5u
xbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
vrs vrst 0 1.6
vpd0 pd0 0 pwl(0 1.6 20u 1.6 160u 0.15)
vs0 pdr0 0 1.6
vpd1 pd1 0 1.6
vs1 pdr1 0 1.6
* L phase held from 4 us; W off
vphw phw 0 0
vphwb phwb vdd 0
vphl phl 0 pwl(0 0 4u 0 4.01u {vdd})
vphlb phlb 0 pwl(0 {vdd} 4u {vdd} 4.01u 0)
xp0 pd0 pdr0 b0 bb0 vn vp vss vss vdd vss vss vrst vdd vss pixel
xp1 pd1 pdr1 b1 bb1 vn vp vss vss vdd vss vdd vrst vdd vss pixel
xrows b0 bb0 b1 bb1 vn vp vdd vss rows124
vtap tap 0 1.4
xext b0 bb0 b1 bb1 vn vp vmax vmin phw phwb phl phlb vss vdd vss vdd tap tap vbn vbp vdd vss
+ vss vdd vdd vss ext
.save v(pd0) v(vmin) v(b0) v(vp)
* 10 ns step ceiling: longer steps stopped at ss_cold with 'timestep too small'
.tran 0.5u 160u 0 10n
.control
set num_threads=1
run
meas tran t155 when v(pd0)=1.55 fall=1
meas tran t067 when v(pd0)=0.67 fall=1
meas tran t030 when v(pd0)=0.30 fall=1
meas tran t020 when v(pd0)=0.20 fall=1
meas tran vm155 find v(vmin) at=t155
meas tran vm067 find v(vmin) at=t067
meas tran vm030 find v(vmin) at=t030
meas tran vm020 find v(vmin) at=t020
meas tran line030 find v(b0) at=t030
meas tran vp030 find v(vp) at=t030
let err_1v55_mv = (vm155 - 1.55)*1000
let err_0v67_mv = (vm067 - 0.67)*1000
let err_0v30_mv = (vm030 - 0.30)*1000
let err_0v20_mv = (vm020 - 0.20)*1000
let line_0v30_v = line030
let vp_0v30_v = vp030
echo "err_1v55_mv = $&err_1v55_mv"
echo "err_0v67_mv = $&err_0v67_mv"
echo "err_0v30_mv = $&err_0v30_mv"
echo "err_0v20_mv = $&err_0v20_mv"
echo "line_0v30_v = $&line_0v30_v"
echo "vp_0v30_v = $&vp_0v30_v"
.endc
.end
