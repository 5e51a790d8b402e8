* bias_start - start-up of the bias generator on a slow supply ramp (0 -> vdd in 100 us)
* The supply ramps linearly from 0 at 10 us to vdd at 110 us and holds to 170 us.
* Loads: one NMOS unit on vbn and one PMOS unit on vbp (the distributed branches, drains
* through bench ammeters at mid supply), and vab driving a row's RST load stand-in
* (4 RST gates: w=1u l=1.5u, source at 1.4 V).
* Also vab_us = time from the supply at 90% to vab within 10 mV of its final value.
* Figures: start_us = time from the supply at 90% to the unit NMOS current at 90% of its
* final value (0 if it is there first); bias_ua = total bias supply current at the end;
* iunit_n_ua / iunit_p_ua = unit currents; vab_v = vab at the end.
vsup vdd 0 pwl(0 0 10u 0 110u {vdd} 170u {vdd})
vmb vdd vddb 0
xb vbn vbp vab vddb 0 bias
* distributed unit loads
vmn vdd dn 0
xun dn vbn 0 0 sg13_hv_nmos w=1u l=4u
vmp up 0 0
xup up vbp vdd vdd sg13_hv_pmos w=4u l=4u
* RST gate load on vab: 4 RST devices with source at 1.4 V
vpd pdl 0 1.4
xr1 vdd vab pdl 0 sg13_hv_nmos w=1u l=1.5u
xr2 vdd vab pdl 0 sg13_hv_nmos w=1u l=1.5u
xr3 vdd vab pdl 0 sg13_hv_nmos w=1u l=1.5u
xr4 vdd vab pdl 0 sg13_hv_nmos w=1u l=1.5u
.save v(vdd) i(vmb) i(vmn) i(vmp) v(vab) v(vbn) v(vbp) v(xb.vcl)
.tran 50n 170u
.control
set num_threads=1
run
rusage cputime
linearize v(vdd) i(vmb) i(vmn) i(vmp) v(vab) v(xb.vcl)
let n = length(time)
let ifin = i(vmn)[n-1]
let t90 = 10u + 0.9*100u
* last time the unit current is below 90% of final
let lo = (i(vmn) lt 0.9*ifin) * time
let tc = vecmax(lo)
let start_us = (tc - t90)*1e6
if start_us lt 0
  let start_us = 0
end
if ifin lt 0.05u
  let start_us = 1000
end
let bias_ua = (i(vmb)[n-1])*1e6
let iunit_n_ua = ifin*1e6
let iunit_p_ua = i(vmp)[n-1]*1e6
let vab_v = v(vab)[n-1]
echo "start_us = $&start_us"
echo "bias_ua = $&bias_ua"
echo "iunit_n_ua = $&iunit_n_ua"
echo "iunit_p_ua = $&iunit_p_ua"
echo "vab_v = $&vab_v"
let vfin = v(vab)[n-1]
let lv = (abs(v(vab) - vfin) gt 10m) * time
let vab_us = (vecmax(lv) - t90)*1e6
if vab_us lt 0
  let vab_us = 0
end
echo "vab_us = $&vab_us"
let vcl_v = v(xb.vcl)[n-1]
echo "vcl_v = $&vcl_v"
.endc
.end
