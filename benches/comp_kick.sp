* comp_kick: the comparator's kick on the VGA outputs at the strobe (gain 4, threshold code 5)
* A C-mode slot as in vga_gain (16 ticks of 250 ns) with the strobe of revision 5: ca opens at
* the strobe tick's start, the comparator clock rises 125 ns later. The contrast leaves vo near
* 0 at each strobe: 4 C = 160 mV + 12.44 mV a trim level. Slots: warm-up, trim off, level -8,
* level 0 (after a trimmed slot), level +8 (column 0's pins of a real thref).
* kick_cm_mv: largest step of (outp + outn)/2 from 5 ns before the clock edge to the end of the
* decision (o1 and o2 apart by vdd/2); kick_dm_*_uv: largest move of outp - outn in the same
* window, divided by the gain.

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
* bias: 0.5 uA units into diode-connected units (the bias block's diode set), line estimate 0.5 pF
Ibn vdd vbn 0.5u
XMbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
Cbn vbn 0 0.5p
Ibp vbp 0 0.5u
XMbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
Cbp vbp vdd 0.5p
* vref: the chip's buffered 1.20 V reference, Thevenin 1.20 V; its DC output impedance 10 ohm (a buffer with feedback), and 5 pF of decoupling at the pin
Vref vrefs 0 1.2
Rref vrefs vref 10
Cref vref 0 5p
Vaz az_s 0 PWL(0.0000u {vdd} 0.2500u {vdd} 0.2520u 0 0.5000u 0 0.5020u {vdd} 0.7500u {vdd} 0.7520u 0 1.0000u 0 1.0020u {vdd} 1.2500u {vdd} 1.2520u 0 1.5000u 0 1.5020u {vdd} 1.7500u {vdd} 1.7520u 0 2.0000u 0 2.0020u {vdd} 2.2500u {vdd} 2.2520u 0 2.5000u 0 2.5020u {vdd} 2.7500u {vdd} 2.7520u 0 3.2500u 0 3.2520u {vdd} 5.0000u {vdd} 5.0020u 0 7.2500u 0 7.2520u {vdd} 9.0000u {vdd} 9.0020u 0 11.2500u 0 11.2520u {vdd} 13.0000u {vdd} 13.0020u 0 15.2500u 0 15.2520u {vdd} 17.0000u {vdd} 17.0020u 0 19.2500u 0 19.2520u {vdd} 21.0000u {vdd} 21.0020u 0)
Raz az_s az 2k
Vazb azb_s 0 PWL(0.0000u 0 0.2500u 0 0.2520u {vdd} 0.5000u {vdd} 0.5020u 0 0.7500u 0 0.7520u {vdd} 1.0000u {vdd} 1.0020u 0 1.2500u 0 1.2520u {vdd} 1.5000u {vdd} 1.5020u 0 1.7500u 0 1.7520u {vdd} 2.0000u {vdd} 2.0020u 0 2.2500u 0 2.2520u {vdd} 2.5000u {vdd} 2.5020u 0 2.7500u 0 2.7520u {vdd} 3.2500u {vdd} 3.2520u 0 5.0000u 0 5.0020u {vdd} 7.2500u {vdd} 7.2520u 0 9.0000u 0 9.0020u {vdd} 11.2500u {vdd} 11.2520u 0 13.0000u 0 13.0020u {vdd} 15.2500u {vdd} 15.2520u 0 17.0000u 0 17.0020u {vdd} 19.2500u {vdd} 19.2520u 0 21.0000u 0 21.0020u {vdd})
Razb azb_s azb 2k
Vca ca_s 0 PWL(0.0000u 0 3.2500u 0 3.2520u {vdd} 4.0000u {vdd} 4.0020u 0 6.0000u 0 6.0020u {vdd} 6.7500u {vdd} 6.7520u 0 7.2500u 0 7.2520u {vdd} 8.0000u {vdd} 8.0020u 0 10.0000u 0 10.0020u {vdd} 10.7500u {vdd} 10.7520u 0 11.2500u 0 11.2520u {vdd} 12.0000u {vdd} 12.0020u 0 14.0000u 0 14.0020u {vdd} 14.7500u {vdd} 14.7520u 0 15.2500u 0 15.2520u {vdd} 16.0000u {vdd} 16.0020u 0 18.0000u 0 18.0020u {vdd} 18.7500u {vdd} 18.7520u 0 19.2500u 0 19.2520u {vdd} 20.0000u {vdd} 20.0020u 0 22.0000u 0 22.0020u {vdd} 22.7500u {vdd} 22.7520u 0)
Rca ca_s ca 2k
Vcab cab_s 0 PWL(0.0000u {vdd} 3.2500u {vdd} 3.2520u 0 4.0000u 0 4.0020u {vdd} 6.0000u {vdd} 6.0020u 0 6.7500u 0 6.7520u {vdd} 7.2500u {vdd} 7.2520u 0 8.0000u 0 8.0020u {vdd} 10.0000u {vdd} 10.0020u 0 10.7500u 0 10.7520u {vdd} 11.2500u {vdd} 11.2520u 0 12.0000u 0 12.0020u {vdd} 14.0000u {vdd} 14.0020u 0 14.7500u 0 14.7520u {vdd} 15.2500u {vdd} 15.2520u 0 16.0000u 0 16.0020u {vdd} 18.0000u {vdd} 18.0020u 0 18.7500u 0 18.7520u {vdd} 19.2500u {vdd} 19.2520u 0 20.0000u 0 20.0020u {vdd} 22.0000u {vdd} 22.0020u 0 22.7500u 0 22.7520u {vdd})
Rcab cab_s cab 2k
Vcb cb_s 0 PWL(0.0000u 0 4.0000u 0 4.0020u {vdd} 4.7500u {vdd} 4.7520u 0 5.2500u 0 5.2520u {vdd} 6.0000u {vdd} 6.0020u 0 8.0000u 0 8.0020u {vdd} 8.7500u {vdd} 8.7520u 0 9.2500u 0 9.2520u {vdd} 10.0000u {vdd} 10.0020u 0 12.0000u 0 12.0020u {vdd} 12.7500u {vdd} 12.7520u 0 13.2500u 0 13.2520u {vdd} 14.0000u {vdd} 14.0020u 0 16.0000u 0 16.0020u {vdd} 16.7500u {vdd} 16.7520u 0 17.2500u 0 17.2520u {vdd} 18.0000u {vdd} 18.0020u 0 20.0000u 0 20.0020u {vdd} 20.7500u {vdd} 20.7520u 0 21.2500u 0 21.2520u {vdd} 22.0000u {vdd} 22.0020u 0)
Rcb cb_s cb 2k
Vcbb cbb_s 0 PWL(0.0000u {vdd} 4.0000u {vdd} 4.0020u 0 4.7500u 0 4.7520u {vdd} 5.2500u {vdd} 5.2520u 0 6.0000u 0 6.0020u {vdd} 8.0000u {vdd} 8.0020u 0 8.7500u 0 8.7520u {vdd} 9.2500u {vdd} 9.2520u 0 10.0000u 0 10.0020u {vdd} 12.0000u {vdd} 12.0020u 0 12.7500u 0 12.7520u {vdd} 13.2500u {vdd} 13.2520u 0 14.0000u 0 14.0020u {vdd} 16.0000u {vdd} 16.0020u 0 16.7500u 0 16.7520u {vdd} 17.2500u {vdd} 17.2520u 0 18.0000u 0 18.0020u {vdd} 20.0000u {vdd} 20.0020u 0 20.7500u 0 20.7520u {vdd} 21.2500u {vdd} 21.2520u 0 22.0000u 0 22.0020u {vdd})
Rcbb cbb_s cbb 2k
Vthp thp_s 0 PWL(0.0000u 0 6.0000u 0 6.0020u {vdd} 7.0000u {vdd} 7.0020u 0 10.0000u 0 10.0020u {vdd} 11.0000u {vdd} 11.0020u 0 14.0000u 0 14.0020u {vdd} 15.0000u {vdd} 15.0020u 0 18.0000u 0 18.0020u {vdd} 19.0000u {vdd} 19.0020u 0 22.0000u 0 22.0020u {vdd} 23.0000u {vdd} 23.0020u 0)
Rthp thp_s thp 2k
Vthpb thpb_s 0 PWL(0.0000u {vdd} 6.0000u {vdd} 6.0020u 0 7.0000u 0 7.0020u {vdd} 10.0000u {vdd} 10.0020u 0 11.0000u 0 11.0020u {vdd} 14.0000u {vdd} 14.0020u 0 15.0000u 0 15.0020u {vdd} 18.0000u {vdd} 18.0020u 0 19.0000u 0 19.0020u {vdd} 22.0000u {vdd} 22.0020u 0 23.0000u 0 23.0020u {vdd})
Rthpb thpb_s thpb 2k
Vclk clk_s 0 PWL(0.0000u 0 6.8750u 0 6.8770u {vdd} 7.0000u {vdd} 7.0020u 0 10.8750u 0 10.8770u {vdd} 11.0000u {vdd} 11.0020u 0 14.8750u 0 14.8770u {vdd} 15.0000u {vdd} 15.0020u 0 18.8750u 0 18.8770u {vdd} 19.0000u {vdd} 19.0020u 0 22.8750u 0 22.8770u {vdd} 23.0000u {vdd} 23.0020u 0)
Rclk clk_s clk 2k
Vclkb clkb_s 0 PWL(0.0000u {vdd} 6.8750u {vdd} 6.8770u 0 7.0000u 0 7.0020u {vdd} 10.8750u {vdd} 10.8770u 0 11.0000u 0 11.0020u {vdd} 14.8750u {vdd} 14.8770u 0 15.0000u 0 15.0020u {vdd} 18.8750u {vdd} 18.8770u 0 19.0000u 0 19.0020u {vdd} 22.8750u {vdd} 22.8770u 0 23.0000u 0 23.0020u {vdd})
Rclkb clkb_s clkb 2k
Vg0 g0 0 0
Vg0b g0b 0 {vdd}
Vg1 g1 0 {vdd}
Vg1b g1b 0 0
Vvx vx_s 0 PWL(0.0000u 1.4520 3.0000u 1.4520 3.0020u 1.4720 4.7500u 1.4720 4.7520u 1.4520 7.0000u 1.4520 7.0020u 1.4720 8.7500u 1.4720 8.7520u 1.4520 11.0000u 1.4520 11.0020u 1.4596 12.7500u 1.4596 12.7520u 1.4520 15.0000u 1.4520 15.0020u 1.4720 16.7500u 1.4720 16.7520u 1.4520 19.0000u 1.4520 19.0020u 1.4844 20.7500u 1.4844 20.7520u 1.4520)
Rvx vx_s vmax 50k
Vvn vn_s 0 PWL(0.0000u 1.4480 3.0000u 1.4480 3.0020u 1.4280 4.7500u 1.4280 4.7520u 1.4480 7.0000u 1.4480 7.0020u 1.4280 8.7500u 1.4280 8.7520u 1.4480 11.0000u 1.4480 11.0020u 1.4404 12.7500u 1.4404 12.7520u 1.4480 15.0000u 1.4480 15.0020u 1.4280 16.7500u 1.4280 16.7520u 1.4480 19.0000u 1.4480 19.0020u 1.4156 20.7500u 1.4156 20.7520u 1.4480)
Rvn vn_s vmin 50k
Vten ten_s 0 PWL(0.0000u 0 11.0000u 0 11.0020u {vdd} 15.0000u {vdd} 15.0020u 0 19.0000u 0 19.0020u {vdd})
Rten ten_s ten 2k
Vtenb tenb_s 0 PWL(0.0000u {vdd} 11.0000u {vdd} 11.0020u 0 15.0000u 0 15.0020u {vdd} 19.0000u {vdd} 19.0020u 0)
Rtenb tenb_s tenb 2k
Vta0 ta0_s 0 PWL(0.0000u 0 19.0000u 0 19.0020u {vdd})
Rta0 ta0_s ta0 2k
Vta0b ta0b_s 0 PWL(0.0000u {vdd} 19.0000u {vdd} 19.0020u 0)
Rta0b ta0b_s ta0b 2k
Vta1 ta1_s 0 PWL(0.0000u 0 19.0000u 0 19.0020u {vdd})
Rta1 ta1_s ta1 2k
Vta1b ta1b_s 0 PWL(0.0000u {vdd} 19.0000u {vdd} 19.0020u 0)
Rta1b ta1b_s ta1b 2k
Vta2 ta2_s 0 PWL(0.0000u 0 19.0000u 0 19.0020u {vdd})
Rta2 ta2_s ta2 2k
Vta2b ta2b_s 0 PWL(0.0000u {vdd} 19.0000u {vdd} 19.0020u 0)
Rta2b ta2b_s ta2b 2k
Vta3 ta3_s 0 PWL(0.0000u 0 19.0000u 0 19.0020u {vdd})
Rta3 ta3_s ta3 2k
Vta3b ta3b_s 0 PWL(0.0000u {vdd} 19.0000u {vdd} 19.0020u 0)
Rta3b ta3b_s ta3b 2k
* ext's output node capacitance estimate (replica drain + wire)
Cvx vmax 0 100f
Cvn vmin 0 100f
Rlo0 vlo 0 2k
Rhi0 vhi vdd 2k
* threshold code 5 (0101); column B's trim off
xth vref vhi vlo vlo vhi vhi vlo vlo vhi ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b
+ vlo vhi vlo vhi vlo vhi vlo vhi ten tenb vlo vhi vthr vtlo vtrima vtrimb vmid vdd 0 thref
xdut vmax vmin outp outn az azb ca cab cb cbb thp thpb g0 g0b g1 g1b vthr vtlo vtrima vmid vbn vbp vdd 0 vga
xcmp outp outn clk clkb q qb vbp vdd 0 comp
* ls_dn stand-in: hv inverter on vddl
XMli y q vddl vddl sg13_hv_pmos w=1u l=0.4u
XMln y q 0 0 sg13_hv_nmos w=0.5u l=0.45u
* summing-node/CMFB start: CMFB control near vbn
.ic v(xdut.xota.vcm)=0.7
.save v(outp) v(outn) v(xcmp.o1) v(xcmp.o2) v(vthr) v(vtrima) v(vdd)
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18
.tran 5n 23.01u
.control
set num_threads=1
run
let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
let od = abs(v(xcmp.o1) - v(xcmp.o2))
let half = v(vdd)[0]/2
let cmw = 0
let dmw = 0
let tdw = 0
let nslot = 0
foreach name off m8 z0 p8
  let tclk = 10.8760e-6 + 4e-6*nslot
  let t0 = tclk - 5e-9
  let t1 = tclk + 100e-9
  meas tran vo0 find vd at=$&t0
  meas tran cm0 find cm at=$&t0
  meas tran vt0 find v(vthr) at=$&t0
  meas tran tdec when od=$&half rise=1 from=$&t0 to=$&t1
  meas tran cmhi max cm from=$&t0 to=$&tdec
  meas tran cmlo min cm from=$&t0 to=$&tdec
  meas tran dmhi max vd from=$&t0 to=$&tdec
  meas tran dmlo min vd from=$&t0 to=$&tdec
  meas tran vthi max v(vthr) from=$&t0 to=$&tdec
  meas tran vtlo min v(vthr) from=$&t0 to=$&tdec
  let cmk = 1000*max(abs(cmhi - cm0), abs(cmlo - cm0))
  let dmk = 1e6*max(abs(dmhi - vo0), abs(dmlo - vo0))/4
  let vtk = 1000*max(abs(vthi - vt0), abs(vtlo - vt0))
  let tdn = (tdec - tclk)*1e9
  let vomv = 1000*vo0
  echo "kick_cm_{$name}_mv = $&cmk"
  echo "kick_dm_{$name}_uv = $&dmk"
  echo "vthr_kick_{$name}_mv = $&vtk"
  echo "vo_{$name}_mv = $&vomv"
  echo "tdec_{$name}_ns = $&tdn"
  let cmw = max(cmw, cmk)
  let dmw = max(dmw, dmk)
  let nslot = nslot + 1
end
echo "kick_cm_mv = $&cmw"
echo "kick_dm_uv = $&dmw"
rusage totcputime
.endc
.end
