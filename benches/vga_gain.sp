* vga_gain: VGA gain error at gains 1, 2, 4, 8 (transistors, schematic with estimated wires)
* One full CDS cycle per point in the C-mode phase order of doc/interfaces.md (tick 250 ns):
* sel, W_sig (az, ca), L_sig (az, cb), reset, L_ref (cb), W_ref (ca, thp), strobe.
* az falls 10 ns after cb at the end of L_sig (the order the VGA needs, see cells/vga.sp).
* vmax/vmin: ideal levels through 50 kohm (the ext output replicas' impedance) and 2 ns edges,
* 1.25-1.65 V; the reference read is a 4 mV tie. Two cycles per gain, contrast +C and -C:
* gain = (out(+C) - out(-C)) / (C(+) - C(-)), so the offset drops out; error against the
* nominal cap ratio 1/2/4/8 (whole cmim units). Threshold code 0, trim off (thref cell).
* thp stays high through the strobe tick (see cells/vga.sp). The output is read 200 ns after ca
* opened (just before the strobe), so the read includes
* the ca injection. Load: the comparator cell (clocked) with an hv-inverter stand-in of ls_dn.
* Priming: 12 az edges first, for the SC CMFB to converge from the operating point.

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
* bias: 0.5 uA units into diode-connected units (the bias block's diode set), line estimate 0.5 pF
Ibn vdd vbn 0.5u
XMbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
Cbn vbn 0 0.5p
Ibp vbp 0 0.5u
XMbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
Cbp vbp vdd 0.5p
Vref vrefs 0 1.2
Rref vrefs vref 1k
Vaz az_s 0 PWL(0.0000u {vdd} 0.2500u {vdd} 0.2520u 0 0.5000u 0 0.5020u {vdd} 0.7500u {vdd} 0.7520u 0 1.0000u 0 1.0020u {vdd} 1.2500u {vdd} 1.2520u 0 1.5000u 0 1.5020u {vdd} 1.7500u {vdd} 1.7520u 0 2.0000u 0 2.0020u {vdd} 2.2500u {vdd} 2.2520u 0 2.5000u 0 2.5020u {vdd} 2.7500u {vdd} 2.7520u 0 6.2500u 0 6.2520u {vdd} 7.7600u {vdd} 7.7620u 0 10.2500u 0 10.2520u {vdd} 11.7600u {vdd} 11.7620u 0 14.2500u 0 14.2520u {vdd} 15.7600u {vdd} 15.7620u 0 18.2500u 0 18.2520u {vdd} 19.7600u {vdd} 19.7620u 0 22.2500u 0 22.2520u {vdd} 23.7600u {vdd} 23.7620u 0 26.2500u 0 26.2520u {vdd} 27.7600u {vdd} 27.7620u 0 30.2500u 0 30.2520u {vdd} 31.7600u {vdd} 31.7620u 0 34.2500u 0 34.2520u {vdd} 35.7600u {vdd} 35.7620u 0)
Raz az_s az 2k
Vazb azb_s 0 PWL(0.0000u 0 0.2500u 0 0.2520u {vdd} 0.5000u {vdd} 0.5020u 0 0.7500u 0 0.7520u {vdd} 1.0000u {vdd} 1.0020u 0 1.2500u 0 1.2520u {vdd} 1.5000u {vdd} 1.5020u 0 1.7500u 0 1.7520u {vdd} 2.0000u {vdd} 2.0020u 0 2.2500u 0 2.2520u {vdd} 2.5000u {vdd} 2.5020u 0 2.7500u 0 2.7520u {vdd} 6.2500u {vdd} 6.2520u 0 7.7600u 0 7.7620u {vdd} 10.2500u {vdd} 10.2520u 0 11.7600u 0 11.7620u {vdd} 14.2500u {vdd} 14.2520u 0 15.7600u 0 15.7620u {vdd} 18.2500u {vdd} 18.2520u 0 19.7600u 0 19.7620u {vdd} 22.2500u {vdd} 22.2520u 0 23.7600u 0 23.7620u {vdd} 26.2500u {vdd} 26.2520u 0 27.7600u 0 27.7620u {vdd} 30.2500u {vdd} 30.2520u 0 31.7600u 0 31.7620u {vdd} 34.2500u {vdd} 34.2520u 0 35.7600u 0 35.7620u {vdd})
Razb azb_s azb 2k
Vca ca_s 0 PWL(0.0000u 0 6.2500u 0 6.2520u {vdd} 7.0000u {vdd} 7.0020u 0 9.0000u 0 9.0020u {vdd} 9.7500u {vdd} 9.7520u 0 10.2500u 0 10.2520u {vdd} 11.0000u {vdd} 11.0020u 0 13.0000u 0 13.0020u {vdd} 13.7500u {vdd} 13.7520u 0 14.2500u 0 14.2520u {vdd} 15.0000u {vdd} 15.0020u 0 17.0000u 0 17.0020u {vdd} 17.7500u {vdd} 17.7520u 0 18.2500u 0 18.2520u {vdd} 19.0000u {vdd} 19.0020u 0 21.0000u 0 21.0020u {vdd} 21.7500u {vdd} 21.7520u 0 22.2500u 0 22.2520u {vdd} 23.0000u {vdd} 23.0020u 0 25.0000u 0 25.0020u {vdd} 25.7500u {vdd} 25.7520u 0 26.2500u 0 26.2520u {vdd} 27.0000u {vdd} 27.0020u 0 29.0000u 0 29.0020u {vdd} 29.7500u {vdd} 29.7520u 0 30.2500u 0 30.2520u {vdd} 31.0000u {vdd} 31.0020u 0 33.0000u 0 33.0020u {vdd} 33.7500u {vdd} 33.7520u 0 34.2500u 0 34.2520u {vdd} 35.0000u {vdd} 35.0020u 0 37.0000u 0 37.0020u {vdd} 37.7500u {vdd} 37.7520u 0)
Rca ca_s ca 2k
Vcab cab_s 0 PWL(0.0000u {vdd} 6.2500u {vdd} 6.2520u 0 7.0000u 0 7.0020u {vdd} 9.0000u {vdd} 9.0020u 0 9.7500u 0 9.7520u {vdd} 10.2500u {vdd} 10.2520u 0 11.0000u 0 11.0020u {vdd} 13.0000u {vdd} 13.0020u 0 13.7500u 0 13.7520u {vdd} 14.2500u {vdd} 14.2520u 0 15.0000u 0 15.0020u {vdd} 17.0000u {vdd} 17.0020u 0 17.7500u 0 17.7520u {vdd} 18.2500u {vdd} 18.2520u 0 19.0000u 0 19.0020u {vdd} 21.0000u {vdd} 21.0020u 0 21.7500u 0 21.7520u {vdd} 22.2500u {vdd} 22.2520u 0 23.0000u 0 23.0020u {vdd} 25.0000u {vdd} 25.0020u 0 25.7500u 0 25.7520u {vdd} 26.2500u {vdd} 26.2520u 0 27.0000u 0 27.0020u {vdd} 29.0000u {vdd} 29.0020u 0 29.7500u 0 29.7520u {vdd} 30.2500u {vdd} 30.2520u 0 31.0000u 0 31.0020u {vdd} 33.0000u {vdd} 33.0020u 0 33.7500u 0 33.7520u {vdd} 34.2500u {vdd} 34.2520u 0 35.0000u 0 35.0020u {vdd} 37.0000u {vdd} 37.0020u 0 37.7500u 0 37.7520u {vdd})
Rcab cab_s cab 2k
Vcb cb_s 0 PWL(0.0000u 0 7.0000u 0 7.0020u {vdd} 7.7500u {vdd} 7.7520u 0 8.2500u 0 8.2520u {vdd} 9.0000u {vdd} 9.0020u 0 11.0000u 0 11.0020u {vdd} 11.7500u {vdd} 11.7520u 0 12.2500u 0 12.2520u {vdd} 13.0000u {vdd} 13.0020u 0 15.0000u 0 15.0020u {vdd} 15.7500u {vdd} 15.7520u 0 16.2500u 0 16.2520u {vdd} 17.0000u {vdd} 17.0020u 0 19.0000u 0 19.0020u {vdd} 19.7500u {vdd} 19.7520u 0 20.2500u 0 20.2520u {vdd} 21.0000u {vdd} 21.0020u 0 23.0000u 0 23.0020u {vdd} 23.7500u {vdd} 23.7520u 0 24.2500u 0 24.2520u {vdd} 25.0000u {vdd} 25.0020u 0 27.0000u 0 27.0020u {vdd} 27.7500u {vdd} 27.7520u 0 28.2500u 0 28.2520u {vdd} 29.0000u {vdd} 29.0020u 0 31.0000u 0 31.0020u {vdd} 31.7500u {vdd} 31.7520u 0 32.2500u 0 32.2520u {vdd} 33.0000u {vdd} 33.0020u 0 35.0000u 0 35.0020u {vdd} 35.7500u {vdd} 35.7520u 0 36.2500u 0 36.2520u {vdd} 37.0000u {vdd} 37.0020u 0)
Rcb cb_s cb 2k
Vcbb cbb_s 0 PWL(0.0000u {vdd} 7.0000u {vdd} 7.0020u 0 7.7500u 0 7.7520u {vdd} 8.2500u {vdd} 8.2520u 0 9.0000u 0 9.0020u {vdd} 11.0000u {vdd} 11.0020u 0 11.7500u 0 11.7520u {vdd} 12.2500u {vdd} 12.2520u 0 13.0000u 0 13.0020u {vdd} 15.0000u {vdd} 15.0020u 0 15.7500u 0 15.7520u {vdd} 16.2500u {vdd} 16.2520u 0 17.0000u 0 17.0020u {vdd} 19.0000u {vdd} 19.0020u 0 19.7500u 0 19.7520u {vdd} 20.2500u {vdd} 20.2520u 0 21.0000u 0 21.0020u {vdd} 23.0000u {vdd} 23.0020u 0 23.7500u 0 23.7520u {vdd} 24.2500u {vdd} 24.2520u 0 25.0000u 0 25.0020u {vdd} 27.0000u {vdd} 27.0020u 0 27.7500u 0 27.7520u {vdd} 28.2500u {vdd} 28.2520u 0 29.0000u 0 29.0020u {vdd} 31.0000u {vdd} 31.0020u 0 31.7500u 0 31.7520u {vdd} 32.2500u {vdd} 32.2520u 0 33.0000u 0 33.0020u {vdd} 35.0000u {vdd} 35.0020u 0 35.7500u 0 35.7520u {vdd} 36.2500u {vdd} 36.2520u 0 37.0000u 0 37.0020u {vdd})
Rcbb cbb_s cbb 2k
Vthp thp_s 0 PWL(0.0000u 0 9.0000u 0 9.0020u {vdd} 10.0000u {vdd} 10.0020u 0 13.0000u 0 13.0020u {vdd} 14.0000u {vdd} 14.0020u 0 17.0000u 0 17.0020u {vdd} 18.0000u {vdd} 18.0020u 0 21.0000u 0 21.0020u {vdd} 22.0000u {vdd} 22.0020u 0 25.0000u 0 25.0020u {vdd} 26.0000u {vdd} 26.0020u 0 29.0000u 0 29.0020u {vdd} 30.0000u {vdd} 30.0020u 0 33.0000u 0 33.0020u {vdd} 34.0000u {vdd} 34.0020u 0 37.0000u 0 37.0020u {vdd} 38.0000u {vdd} 38.0020u 0)
Rthp thp_s thp 2k
Vthpb thpb_s 0 PWL(0.0000u {vdd} 9.0000u {vdd} 9.0020u 0 10.0000u 0 10.0020u {vdd} 13.0000u {vdd} 13.0020u 0 14.0000u 0 14.0020u {vdd} 17.0000u {vdd} 17.0020u 0 18.0000u 0 18.0020u {vdd} 21.0000u {vdd} 21.0020u 0 22.0000u 0 22.0020u {vdd} 25.0000u {vdd} 25.0020u 0 26.0000u 0 26.0020u {vdd} 29.0000u {vdd} 29.0020u 0 30.0000u 0 30.0020u {vdd} 33.0000u {vdd} 33.0020u 0 34.0000u 0 34.0020u {vdd} 37.0000u {vdd} 37.0020u 0 38.0000u 0 38.0020u {vdd})
Rthpb thpb_s thpb 2k
Vclk clk_s 0 PWL(0.0000u 0 9.9600u 0 9.9620u {vdd} 10.1000u {vdd} 10.1020u 0 13.9600u 0 13.9620u {vdd} 14.1000u {vdd} 14.1020u 0 17.9600u 0 17.9620u {vdd} 18.1000u {vdd} 18.1020u 0 21.9600u 0 21.9620u {vdd} 22.1000u {vdd} 22.1020u 0 25.9600u 0 25.9620u {vdd} 26.1000u {vdd} 26.1020u 0 29.9600u 0 29.9620u {vdd} 30.1000u {vdd} 30.1020u 0 33.9600u 0 33.9620u {vdd} 34.1000u {vdd} 34.1020u 0 37.9600u 0 37.9620u {vdd} 38.1000u {vdd} 38.1020u 0)
Rclk clk_s clk 2k
Vclkb clkb_s 0 PWL(0.0000u {vdd} 9.9600u {vdd} 9.9620u 0 10.1000u 0 10.1020u {vdd} 13.9600u {vdd} 13.9620u 0 14.1000u 0 14.1020u {vdd} 17.9600u {vdd} 17.9620u 0 18.1000u 0 18.1020u {vdd} 21.9600u {vdd} 21.9620u 0 22.1000u 0 22.1020u {vdd} 25.9600u {vdd} 25.9620u 0 26.1000u 0 26.1020u {vdd} 29.9600u {vdd} 29.9620u 0 30.1000u 0 30.1020u {vdd} 33.9600u {vdd} 33.9620u 0 34.1000u 0 34.1020u {vdd} 37.9600u {vdd} 37.9620u 0 38.1000u 0 38.1020u {vdd})
Rclkb clkb_s clkb 2k
Vg0 g0_s 0 PWL(0.0000u 0 14.1000u 0 14.1020u {vdd} 22.1000u {vdd} 22.1020u 0 30.1000u 0 30.1020u {vdd})
Rg0 g0_s g0 2k
Vg0b g0b_s 0 PWL(0.0000u {vdd} 14.1000u {vdd} 14.1020u 0 22.1000u 0 22.1020u {vdd} 30.1000u {vdd} 30.1020u 0)
Rg0b g0b_s g0b 2k
Vg1 g1_s 0 PWL(0.0000u 0 22.1000u 0 22.1020u {vdd})
Rg1 g1_s g1 2k
Vg1b g1b_s 0 PWL(0.0000u {vdd} 22.1000u {vdd} 22.1020u 0)
Rg1b g1b_s g1b 2k
* cx static off (C mode)
Rcx cx 0 2k
Rcxb cxb vdd 2k
Vvx vx_s 0 PWL(0.0000u 1.6500 8.0000u 1.6500 8.0020u 1.4520 10.0000u 1.4520 10.0020u 1.2500 12.0000u 1.2500 12.0020u 1.4520 14.0000u 1.4520 14.0020u 1.5500 16.0000u 1.5500 16.0020u 1.4520 18.0000u 1.4520 18.0020u 1.3500 20.0000u 1.3500 20.0020u 1.4520 22.0000u 1.4520 22.0020u 1.5000 24.0000u 1.5000 24.0020u 1.4520 26.0000u 1.4520 26.0020u 1.4000 28.0000u 1.4000 28.0020u 1.4520 30.0000u 1.4520 30.0020u 1.4750 32.0000u 1.4750 32.0020u 1.4520 34.0000u 1.4520 34.0020u 1.4250 36.0000u 1.4250 36.0020u 1.4520)
Rvx vx_s vmax 50k
Vvn vn_s 0 PWL(0.0000u 1.2500 8.0000u 1.2500 8.0020u 1.4480 10.0000u 1.4480 10.0020u 1.6500 12.0000u 1.6500 12.0020u 1.4480 14.0000u 1.4480 14.0020u 1.3500 16.0000u 1.3500 16.0020u 1.4480 18.0000u 1.4480 18.0020u 1.5500 20.0000u 1.5500 20.0020u 1.4480 22.0000u 1.4480 22.0020u 1.4000 24.0000u 1.4000 24.0020u 1.4480 26.0000u 1.4480 26.0020u 1.5000 28.0000u 1.5000 28.0020u 1.4480 30.0000u 1.4480 30.0020u 1.4250 32.0000u 1.4250 32.0020u 1.4480 34.0000u 1.4480 34.0020u 1.4750 36.0000u 1.4750 36.0020u 1.4480)
Rvn vn_s vmin 50k
* ext's output node capacitance estimate (replica drain + wire)
Cvx vmax 0 100f
Cvn vmin 0 100f
* static codes: thr = 0, ten = 0 (trim off); level-shifted pins through 2 kohm
Rlo0 vlo 0 2k
Rhi0 vhi vdd 2k
xth vref vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vthr vtlo vtrima vtrimb vmid vdd 0 thref
xdut vmax vmin outp outn az azb ca cab cb cbb cx cxb thp thpb g0 g0b g1 g1b vthr vtlo vtrima vmid vbn vbp vdd 0 vga
xcmp outp outn clk clkb q qb vdd 0 comp
* ls_dn stand-in: hv inverter on vddl
XMli y q vddl vddl sg13_hv_pmos w=1u l=0.4u
XMln y q 0 0 sg13_hv_nmos w=0.5u l=0.45u
* summing-node/CMFB start: CMFB control near vbn
.ic v(xdut.xota.vcm)=0.7
.save v(outp) v(outn) v(xdut.xota.vcm) v(xdut.cmref)
.tran 5n 38.000u
.control
set num_threads=1
run
let vd = v(outp)-v(outn)
linearize vd
let o0 = vd[1990]
let o1 = vd[2790]
let o2 = vd[3590]
let o3 = vd[4390]
let o4 = vd[5190]
let o5 = vd[5990]
let o6 = vd[6790]
let o7 = vd[7590]
let err_g1 = 100*((o0-o1)/(0.800000)/1 - 1)
let err_g2 = 100*((o2-o3)/(0.400000)/2 - 1)
let err_g4 = 100*((o4-o5)/(0.200000)/4 - 1)
let err_g8 = 100*((o6-o7)/(0.100000)/8 - 1)
echo "err_g1_pct = $&err_g1"
echo "err_g2_pct = $&err_g2"
echo "err_g4_pct = $&err_g4"
echo "err_g8_pct = $&err_g8"
rusage totcputime
.endc
.end
