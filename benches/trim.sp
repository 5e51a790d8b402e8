* trim: the 17 trim levels of column 0, input-referred at gain 4

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
* bias: 0.5 uA units into the bias block's diode units, line estimate 0.5 pF
Ibn vdd vbn 0.5u
XMbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
Cbn vbn 0 0.5p
Ibp vbp 0 0.5u
XMbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
Cbp vbp vdd 0.5p
* vref: the chip's buffered 1.20 V, 10 ohm at DC (a buffer with feedback) and 5 pF at the pin
Vref vrefs 0 1.2
Rref vrefs vref 10
Cref vref 0 5p

* ---- C-mode slot of 16 ticks in the readout's phase order, repeated: sel, W_sig 3 (az ca), L_sig
* 3 (az cb), reset 2 (az held through its first tick), L_ref 3 (cb), W_ref 3 (ca thp), strobe (thp;
* ca opened on its rising edge, clk on its falling edge, half a tick later, as rtl/readout.sv);
* ca, cb and thp close on tick edges here, half a tick before the readout closes them (the pair
* in the readout's own sequence is benches/pairseq.py). 3 us of az pulses first for the SC CMFB.
* Controls through 2 kohm, 2 ns edges.
Vaz az_s 0 pwl(0u {vdd} 0.25u {vdd} 0.252u 0 0.5u 0 0.502u {vdd} 0.75u {vdd} 0.752u 0 1u 0 1.002u {vdd} 1.25u {vdd} 1.252u 0 1.5u 0 1.502u {vdd} 1.75u {vdd} 1.752u 0 2u 0 2.002u {vdd} 2.25u {vdd} 2.252u 0 2.5u 0 2.502u {vdd} 2.75u {vdd} 2.752u 0 3.1u 0 3.25u 0 3.252u {vdd} 5u {vdd} 5.002u 0 7.1u 0) r=3.1u
Raz az_s az 2k
Vazb azb_s 0 pwl(0u 0 0.25u 0 0.252u {vdd} 0.5u {vdd} 0.502u 0 0.75u 0 0.752u {vdd} 1u {vdd} 1.002u 0 1.25u 0 1.252u {vdd} 1.5u {vdd} 1.502u 0 1.75u 0 1.752u {vdd} 2u {vdd} 2.002u 0 2.25u 0 2.252u {vdd} 2.5u {vdd} 2.502u 0 2.75u 0 2.752u {vdd} 3.1u {vdd} 3.25u {vdd} 3.252u 0 5u 0 5.002u {vdd} 7.1u {vdd}) r=3.1u
Razb azb_s azb 2k
Vca ca_s 0 pwl(0u 0 3.1u 0 3.25u 0 3.252u {vdd} 4u {vdd} 4.002u 0 6u 0 6.002u {vdd} 6.75u {vdd} 6.752u 0 7.1u 0) r=3.1u
Rca ca_s ca 2k
Vcab cab_s 0 pwl(0u {vdd} 3.1u {vdd} 3.25u {vdd} 3.252u 0 4u 0 4.002u {vdd} 6u {vdd} 6.002u 0 6.75u 0 6.752u {vdd} 7.1u {vdd}) r=3.1u
Rcab cab_s cab 2k
Vcb cb_s 0 pwl(0u 0 3.1u 0 4u 0 4.002u {vdd} 4.75u {vdd} 4.752u 0 5.25u 0 5.252u {vdd} 6u {vdd} 6.002u 0 7.1u 0) r=3.1u
Rcb cb_s cb 2k
Vcbb cbb_s 0 pwl(0u {vdd} 3.1u {vdd} 4u {vdd} 4.002u 0 4.75u 0 4.752u {vdd} 5.25u {vdd} 5.252u 0 6u 0 6.002u {vdd} 7.1u {vdd}) r=3.1u
Rcbb cbb_s cbb 2k
Vthp thp_s 0 pwl(0u 0 3.1u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 7.1u 0) r=3.1u
Rthp thp_s thp 2k
Vthpb thpb_s 0 pwl(0u {vdd} 3.1u {vdd} 6u {vdd} 6.002u 0 7u 0 7.002u {vdd} 7.1u {vdd}) r=3.1u
Rthpb thpb_s thpb 2k
Vclk clk_s 0 pwl(0u 0 3.1u 0 6.875u 0 6.877u {vdd} 7u {vdd} 7.002u 0 7.1u 0) r=3.1u
Rclk clk_s clk 2k
Vclkb clkb_s 0 pwl(0u {vdd} 3.1u {vdd} 6.875u {vdd} 6.877u 0 7u 0 7.002u {vdd} 7.1u {vdd}) r=3.1u
Rclkb clkb_s clkb 2k
* gain 4
Rg0 g0 0 2k
Rg0b g0b vdd 2k
Rg1 g1 vdd 2k
Rg1b g1b 0 2k

* ---- trim words, changed at each slot start: slot 0 warm-up (column 0 at -8, not read),
* slots 1-17 column 0 at levels -8..+8 with column 1 at level 0, except slot 9 (column 0 at
* level 0, column 1 at -8); slots 18-19 column 0 at level 0, column 1 at +8
Vtena tena_s 0 pwl(0u {vdd} 39u {vdd} 39.002u 0 43u 0 43.002u {vdd} 75u {vdd} 75.002u 0)
Rtena tena_s tena 2k
Vtenab tenab_s 0 pwl(0u 0 39u 0 39.002u {vdd} 43u {vdd} 43.002u 0 75u 0 75.002u {vdd})
Rtenab tenab_s tenab 2k
Vta0 ta0_s 0 pwl(0u 0 11u 0 11.002u {vdd} 15u {vdd} 15.002u 0 19u 0 19.002u {vdd} 23u {vdd} 23.002u 0 27u 0 27.002u {vdd} 31u {vdd} 31.002u 0 35u 0 35.002u {vdd} 39u {vdd} 39.002u 0 47u 0 47.002u {vdd} 51u {vdd} 51.002u 0 55u 0 55.002u {vdd} 59u {vdd} 59.002u 0 63u 0 63.002u {vdd} 67u {vdd} 67.002u 0 71u 0 71.002u {vdd} 75u {vdd} 75.002u 0)
Rta0 ta0_s ta0 2k
Vta0b ta0b_s 0 pwl(0u {vdd} 11u {vdd} 11.002u 0 15u 0 15.002u {vdd} 19u {vdd} 19.002u 0 23u 0 23.002u {vdd} 27u {vdd} 27.002u 0 31u 0 31.002u {vdd} 35u {vdd} 35.002u 0 39u 0 39.002u {vdd} 47u {vdd} 47.002u 0 51u 0 51.002u {vdd} 55u {vdd} 55.002u 0 59u 0 59.002u {vdd} 63u {vdd} 63.002u 0 67u 0 67.002u {vdd} 71u {vdd} 71.002u 0 75u 0 75.002u {vdd})
Rta0b ta0b_s ta0b 2k
Vta1 ta1_s 0 pwl(0u 0 15u 0 15.002u {vdd} 23u {vdd} 23.002u 0 31u 0 31.002u {vdd} 39u {vdd} 39.002u 0 51u 0 51.002u {vdd} 59u {vdd} 59.002u 0 67u 0 67.002u {vdd} 75u {vdd} 75.002u 0)
Rta1 ta1_s ta1 2k
Vta1b ta1b_s 0 pwl(0u {vdd} 15u {vdd} 15.002u 0 23u 0 23.002u {vdd} 31u {vdd} 31.002u 0 39u 0 39.002u {vdd} 51u {vdd} 51.002u 0 59u 0 59.002u {vdd} 67u {vdd} 67.002u 0 75u 0 75.002u {vdd})
Rta1b ta1b_s ta1b 2k
Vta2 ta2_s 0 pwl(0u 0 23u 0 23.002u {vdd} 39u {vdd} 39.002u 0 59u 0 59.002u {vdd} 75u {vdd} 75.002u 0)
Rta2 ta2_s ta2 2k
Vta2b ta2b_s 0 pwl(0u {vdd} 23u {vdd} 23.002u 0 39u 0 39.002u {vdd} 59u {vdd} 59.002u 0 75u 0 75.002u {vdd})
Rta2b ta2b_s ta2b 2k
Vta3 ta3_s 0 pwl(0u 0 43u 0 43.002u {vdd} 75u {vdd} 75.002u 0)
Rta3 ta3_s ta3 2k
Vta3b ta3b_s 0 pwl(0u {vdd} 43u {vdd} 43.002u 0 75u 0 75.002u {vdd})
Rta3b ta3b_s ta3b 2k
Vtenb tenb_s 0 pwl(0u 0 39u 0 39.002u {vdd} 43u {vdd} 43.002u 0 75u 0 75.002u {vdd})
Rtenb tenb_s tenb 2k
Vtenbb tenbb_s 0 pwl(0u {vdd} 39u {vdd} 39.002u 0 43u 0 43.002u {vdd} 75u {vdd} 75.002u 0)
Rtenbb tenbb_s tenbb 2k
Vtb0 tb0_s 0 pwl(0u 0 75u 0 75.002u {vdd})
Rtb0 tb0_s tb0 2k
Vtb0b tb0b_s 0 pwl(0u {vdd} 75u {vdd} 75.002u 0)
Rtb0b tb0b_s tb0b 2k
Vtb1 tb1_s 0 pwl(0u 0 75u 0 75.002u {vdd})
Rtb1 tb1_s tb1 2k
Vtb1b tb1b_s 0 pwl(0u {vdd} 75u {vdd} 75.002u 0)
Rtb1b tb1b_s tb1b 2k
Vtb2 tb2_s 0 pwl(0u 0 75u 0 75.002u {vdd})
Rtb2 tb2_s tb2 2k
Vtb2b tb2b_s 0 pwl(0u {vdd} 75u {vdd} 75.002u 0)
Rtb2b tb2b_s tb2b 2k
Vtb3 tb3_s 0 pwl(0u 0 75u 0 75.002u {vdd})
Rtb3 tb3_s tb3 2k
Vtb3b tb3b_s 0 pwl(0u {vdd} 75u {vdd} 75.002u 0)
Rtb3b tb3b_s tb3b 2k

* ---- vmax/vmin: a 4 mV tie (zero contrast) through 50 kohm; slot 19 reads a 40 mV contrast
Vvx vx_s 0 pwl(0 1.452 79u 1.452 79.002u 1.472 80.75u 1.472 80.752u 1.452)
Rvx vx_s vmax 50k
Vvn vn_s 0 pwl(0 1.448 79u 1.448 79.002u 1.428 80.75u 1.428 80.752u 1.448)
Rvn vn_s vmin 50k
* ext's output node estimate (replica drain + wire)
Cvx vmax 0 100f
Cvn vmin 0 100f
Rlo0 vlo 0 2k
Rhi0 vhi vdd 2k

* ---- the divider (threshold code 5), column 0's VGA and comparator
xth vref vhi vlo vlo vhi vhi vlo vlo vhi ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b tb0 tb0b tb1 tb1b tb2 tb2b tb3 tb3b
+ tena tenab tenb tenbb vthr vtlo vtrima vtrimb vmid vdd 0 thref
xdut vmax vmin outp outn az azb ca cab cb cbb thp thpb g0 g0b g1 g1b vthr vtlo vtrima vmid vbn vbp vdd 0 vga
xcmp outp outn clk clkb q qb vbp vdd 0 comp
* ls_dn stand-in: hv inverter on vddl
XMli y q vddl vddl sg13_hv_pmos w=1u l=0.4u
XMln y q 0 0 sg13_hv_nmos w=0.5u l=0.45u
* column 1's threshold and trim units with their switches, as in its VGA; its summing node is
* held near 1.3 V by its OTA
Vxb1 xa1 0 1.3
XCth1 xa1 th1 cap_cmim w=4.03u l=4.03u
XMth10 th1 az vtlo 0 sg13_hv_nmos w=0.3u l=0.45u
XMth11 th1 thp vthr 0 sg13_hv_nmos w=0.6u l=0.45u
XMth1d th1 thpb th1 0 sg13_hv_nmos w=0.3u l=0.45u
XCtr1 xa1 tr1 cap_cmim w=4.03u l=4.03u
XMtr10 tr1 az vmid 0 sg13_hv_nmos w=0.3u l=0.45u
XMtr11 tr1 thp vtrimb 0 sg13_hv_nmos w=0.6u l=0.45u
XMtr1d tr1 thpb tr1 0 sg13_hv_nmos w=0.3u l=0.45u
XCthb1 xa1 thb1 cap_cmim w=4.03u l=4.03u
XMthb10 thb1 az vtlo 0 sg13_hv_nmos w=0.3u l=0.45u
XMthb11 thb1 thp vtlo 0 sg13_hv_nmos w=0.6u l=0.45u
XMthb1d thb1 thpb thb1 0 sg13_hv_nmos w=0.3u l=0.45u
XCtrb1 xa1 trb1 cap_cmim w=4.03u l=4.03u
XMtrb10 trb1 az vmid 0 sg13_hv_nmos w=0.3u l=0.45u
XMtrb11 trb1 thp vmid 0 sg13_hv_nmos w=0.6u l=0.45u
XMtrb1d trb1 thpb trb1 0 sg13_hv_nmos w=0.3u l=0.45u
* CMFB control near vbn at the start
.ic v(xdut.xota.vcm)=0.7
.save v(outp) v(outn) v(vref) v(vtrima) v(vmid)
* The steps are read to 1 uV at the input: at the default reltol (1e-4, ~130 uV on the 1.3 V
* summing nodes) they scattered by 30-80 uV; at 2e-5 they agree with 1e-5 within 0.2 uV.
.options reltol=2e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.tran 5n 83.05u
.control
set num_threads=1
run
let vd = v(outp)-v(outn)
* the output 10 ns before the comparator's clock edge (ca open since the strobe tick began, thp
* still closed), what the comparator decides on
meas tran o1 find vd at=10.865u
meas tran o2 find vd at=14.865u
meas tran o3 find vd at=18.865u
meas tran o4 find vd at=22.865u
meas tran o5 find vd at=26.865u
meas tran o6 find vd at=30.865u
meas tran o7 find vd at=34.865u
meas tran o8 find vd at=38.865u
meas tran o9 find vd at=42.865u
meas tran o10 find vd at=46.865u
meas tran o11 find vd at=50.865u
meas tran o12 find vd at=54.865u
meas tran o13 find vd at=58.865u
meas tran o14 find vd at=62.865u
meas tran o15 find vd at=66.865u
meas tran o16 find vd at=70.865u
meas tran o17 find vd at=74.865u
meas tran o18 find vd at=78.865u
meas tran o19 find vd at=82.865u
meas tran m0 find v(vmid) at=42.74u
meas tran m8 find v(vmid) at=78.74u
meas tran vpin find v(vref) at=42.74u
* gain from the 40 mV contrast, then T = -out/alpha for each level (column 0 at level l in slot l+9)
let alpha = (o19 - o18)/0.040
let tm8 = -1000*o1/alpha
let tm7 = -1000*o2/alpha
let tm6 = -1000*o3/alpha
let tm5 = -1000*o4/alpha
let tm4 = -1000*o5/alpha
let tm3 = -1000*o6/alpha
let tm2 = -1000*o7/alpha
let tm1 = -1000*o8/alpha
let tza = -1000*o9/alpha
let tp1 = -1000*o10/alpha
let tp2 = -1000*o11/alpha
let tp3 = -1000*o12/alpha
let tp4 = -1000*o13/alpha
let tp5 = -1000*o14/alpha
let tp6 = -1000*o15/alpha
let tp7 = -1000*o16/alpha
let tp8 = -1000*o17/alpha
let tzb = -1000*o18/alpha
let zlo = tza
let zhi = tza
if tzb < zlo
  let zlo = tzb
end
if tzb > zhi
  let zhi = tzb
end
* level 0 is read twice, with column 1 at -8 and at +8; each figure takes the worse of the two
let span_lo = tm8 - zlo
let span_hi = tp8 - zhi
let s0 = tm7 - tm8
let s1 = tm6 - tm7
let s2 = tm5 - tm6
let s3 = tm4 - tm5
let s4 = tm3 - tm4
let s5 = tm2 - tm3
let s6 = tm1 - tm2
let s7 = zhi - tm1
let s8 = tp1 - zlo
let s9 = tp2 - tp1
let s10 = tp3 - tp2
let s11 = tp4 - tp3
let s12 = tp5 - tp4
let s13 = tp6 - tp5
let s14 = tp7 - tp6
let s15 = tp8 - tp7
let smax = s0
if s1 > smax
  let smax = s1
end
if s2 > smax
  let smax = s2
end
if s3 > smax
  let smax = s3
end
if s4 > smax
  let smax = s4
end
if s5 > smax
  let smax = s5
end
if s6 > smax
  let smax = s6
end
if s7 > smax
  let smax = s7
end
if s8 > smax
  let smax = s8
end
if s9 > smax
  let smax = s9
end
if s10 > smax
  let smax = s10
end
if s11 > smax
  let smax = s11
end
if s12 > smax
  let smax = s12
end
if s13 > smax
  let smax = s13
end
if s14 > smax
  let smax = s14
end
if s15 > smax
  let smax = s15
end
let cross = tzb - tza
let dmid = 1e6*(m8 - m0)
echo "# step -8 -> -7: $&s0 mV"
echo "# step -7 -> -6: $&s1 mV"
echo "# step -6 -> -5: $&s2 mV"
echo "# step -5 -> -4: $&s3 mV"
echo "# step -4 -> -3: $&s4 mV"
echo "# step -3 -> -2: $&s5 mV"
echo "# step -2 -> -1: $&s6 mV"
echo "# step -1 -> 0: $&s7 mV"
echo "# step 0 -> +1: $&s8 mV"
echo "# step +1 -> +2: $&s9 mV"
echo "# step +2 -> +3: $&s10 mV"
echo "# step +3 -> +4: $&s11 mV"
echo "# step +4 -> +5: $&s12 mV"
echo "# step +5 -> +6: $&s13 mV"
echo "# step +6 -> +7: $&s14 mV"
echo "# step +7 -> +8: $&s15 mV"
echo "# level 0 with column 1 at +8 minus at -8: $&cross mV (vmid moved $&dmid uV)"
echo "# alpha $&alpha, level-0 threshold $&tza mV, vref pin $&vpin V"
echo "span_lo_mv = $&span_lo"
echo "span_hi_mv = $&span_hi"
echo "step_max_mv = $&smax"
rusage totcputime
.endc
.end
