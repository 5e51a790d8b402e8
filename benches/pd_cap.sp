* pd_cap - capacitance of the PD node and of S through MOD, as the scenes light them
* (benches/scenes.py C_PD, C_S): .ac at 1 MHz, light window conditions (RST, SP, selects off;
* vn at vss, vp at vdd), PD and pdr held by sources.
.include benches/lib/photodiode.sp
.param vpd=1.45
.param mod=0
vd vdd 0 {vdd}
vpd pd 0 dc {vpd} ac {1-mod}
vpdr pdr 0 dc {vpd} ac {mod}
vmod modg 0 {mod*vdd}
xph pd 0 ctl photodiode_ctl
vctl ctl 0 0
* rst sp mod seln selpb = off off modg off off
xp pd pdr b bb vn vp 0 0 modg 0 vdd vrst vdd 0 pixel
vvn vn 0 0
vvp vp 0 {vdd}
vb b 0 2
vbb bb 0 2
vrs vrst 0 1.6
.control
set num_threads=1
let cpd = vector(4)
let cs = vector(4)
let k = 0
foreach v 1.6 1.45 1.35 1.25
  alterparam vpd=$v
  alterparam mod=0
  reset
  ac lin 1 1meg 1meg
  let cpd[k] = -imag(i(vpd))/(2*pi*1e6)*1e15
  alterparam mod=1
  reset
  ac lin 1 1meg 1meg
  let cs[k] = -imag(i(vpdr))/(2*pi*1e6)*1e15
  let k = k + 1
end
let cpd_min_ff = vecmin(cpd)
let cpd_max_ff = vecmax(cpd)
let cs_min_ff = vecmin(cs)
let cs_max_ff = vecmax(cs)
echo "cpd_min_ff = $&cpd_min_ff"
echo "cpd_max_ff = $&cpd_max_ff"
echo "cs_min_ff = $&cs_min_ff"
echo "cs_max_ff = $&cs_max_ff"
.endc
.end
