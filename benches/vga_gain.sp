* vga_gain: VGA gain error at gains 1, 2, 4, 8 (transistors, schematic with estimated wires)
* Written by benches/gen_vga_benches.py. One full CDS cycle per point in the C-mode slot of
* doc/interfaces.md (28 ticks of 250 ns): sel, W_sig (az, ca), L_sig (az, cb for its first 5
* ticks), reset, L_ref (cb), W_ref (ca, thp), strobe (thp, comparator clock).
* vmax/vmin: ideal levels through 50 kohm (the ext output replicas' impedance) and 2 ns edges,
* 1.25-1.65 V; the reference read is a 4 mV tie. Two cycles per gain, contrast +C and -C:
* gain = (out(+C) - out(-C)) / (C(+) - C(-)), so the offset drops out; error against the
* nominal cap ratio 1/2/4/8 (whole cmim units). Threshold code 0, trim off (thref cell).
* The output is read at the end of W_ref, 10 ns before the strobe edge (ca still closed): what
* the comparator decides on; inside the strobe tick its kick-back leaves no linear read.
* Load: the comparator cell (clocked) with an hv-inverter stand-in of ls_dn.
* Priming: 12 az edges and one warm-up slot first, for the SC CMFB to converge from the
* operating point.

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
Vaz az_s 0 PWL(0.0000u {vdd} 0.2500u {vdd} 0.2520u 0 0.5000u 0 0.5020u {vdd} 0.7500u {vdd} 0.7520u 0 1.0000u 0 1.0020u {vdd} 1.2500u {vdd} 1.2520u 0 1.5000u 0 1.5020u {vdd} 1.7500u {vdd} 1.7520u 0 2.0000u 0 2.0020u {vdd} 2.2500u {vdd} 2.2520u 0 2.5000u 0 2.5020u {vdd} 2.7500u {vdd} 2.7520u 0 3.2500u 0 3.2520u {vdd} 6.2500u {vdd} 6.2520u 0 10.2500u 0 10.2520u {vdd} 13.2500u {vdd} 13.2520u 0 17.2500u 0 17.2520u {vdd} 20.2500u {vdd} 20.2520u 0 24.2500u 0 24.2520u {vdd} 27.2500u {vdd} 27.2520u 0 31.2500u 0 31.2520u {vdd} 34.2500u {vdd} 34.2520u 0 38.2500u 0 38.2520u {vdd} 41.2500u {vdd} 41.2520u 0 45.2500u 0 45.2520u {vdd} 48.2500u {vdd} 48.2520u 0 52.2500u 0 52.2520u {vdd} 55.2500u {vdd} 55.2520u 0 59.2500u 0 59.2520u {vdd} 62.2500u {vdd} 62.2520u 0)
Raz az_s az 2k
Vazb azb_s 0 PWL(0.0000u 0 0.2500u 0 0.2520u {vdd} 0.5000u {vdd} 0.5020u 0 0.7500u 0 0.7520u {vdd} 1.0000u {vdd} 1.0020u 0 1.2500u 0 1.2520u {vdd} 1.5000u {vdd} 1.5020u 0 1.7500u 0 1.7520u {vdd} 2.0000u {vdd} 2.0020u 0 2.2500u 0 2.2520u {vdd} 2.5000u {vdd} 2.5020u 0 2.7500u 0 2.7520u {vdd} 3.2500u {vdd} 3.2520u 0 6.2500u 0 6.2520u {vdd} 10.2500u {vdd} 10.2520u 0 13.2500u 0 13.2520u {vdd} 17.2500u {vdd} 17.2520u 0 20.2500u 0 20.2520u {vdd} 24.2500u {vdd} 24.2520u 0 27.2500u 0 27.2520u {vdd} 31.2500u {vdd} 31.2520u 0 34.2500u 0 34.2520u {vdd} 38.2500u {vdd} 38.2520u 0 41.2500u 0 41.2520u {vdd} 45.2500u {vdd} 45.2520u 0 48.2500u 0 48.2520u {vdd} 52.2500u {vdd} 52.2520u 0 55.2500u 0 55.2520u {vdd} 59.2500u {vdd} 59.2520u 0 62.2500u 0 62.2520u {vdd})
Razb azb_s azb 2k
Vca ca_s 0 PWL(0.0000u 0 3.2500u 0 3.2520u {vdd} 4.7500u {vdd} 4.7520u 0 8.2500u 0 8.2520u {vdd} 9.7500u {vdd} 9.7520u 0 10.2500u 0 10.2520u {vdd} 11.7500u {vdd} 11.7520u 0 15.2500u 0 15.2520u {vdd} 16.7500u {vdd} 16.7520u 0 17.2500u 0 17.2520u {vdd} 18.7500u {vdd} 18.7520u 0 22.2500u 0 22.2520u {vdd} 23.7500u {vdd} 23.7520u 0 24.2500u 0 24.2520u {vdd} 25.7500u {vdd} 25.7520u 0 29.2500u 0 29.2520u {vdd} 30.7500u {vdd} 30.7520u 0 31.2500u 0 31.2520u {vdd} 32.7500u {vdd} 32.7520u 0 36.2500u 0 36.2520u {vdd} 37.7500u {vdd} 37.7520u 0 38.2500u 0 38.2520u {vdd} 39.7500u {vdd} 39.7520u 0 43.2500u 0 43.2520u {vdd} 44.7500u {vdd} 44.7520u 0 45.2500u 0 45.2520u {vdd} 46.7500u {vdd} 46.7520u 0 50.2500u 0 50.2520u {vdd} 51.7500u {vdd} 51.7520u 0 52.2500u 0 52.2520u {vdd} 53.7500u {vdd} 53.7520u 0 57.2500u 0 57.2520u {vdd} 58.7500u {vdd} 58.7520u 0 59.2500u 0 59.2520u {vdd} 60.7500u {vdd} 60.7520u 0 64.2500u 0 64.2520u {vdd} 65.7500u {vdd} 65.7520u 0)
Rca ca_s ca 2k
Vcab cab_s 0 PWL(0.0000u {vdd} 3.2500u {vdd} 3.2520u 0 4.7500u 0 4.7520u {vdd} 8.2500u {vdd} 8.2520u 0 9.7500u 0 9.7520u {vdd} 10.2500u {vdd} 10.2520u 0 11.7500u 0 11.7520u {vdd} 15.2500u {vdd} 15.2520u 0 16.7500u 0 16.7520u {vdd} 17.2500u {vdd} 17.2520u 0 18.7500u 0 18.7520u {vdd} 22.2500u {vdd} 22.2520u 0 23.7500u 0 23.7520u {vdd} 24.2500u {vdd} 24.2520u 0 25.7500u 0 25.7520u {vdd} 29.2500u {vdd} 29.2520u 0 30.7500u 0 30.7520u {vdd} 31.2500u {vdd} 31.2520u 0 32.7500u 0 32.7520u {vdd} 36.2500u {vdd} 36.2520u 0 37.7500u 0 37.7520u {vdd} 38.2500u {vdd} 38.2520u 0 39.7500u 0 39.7520u {vdd} 43.2500u {vdd} 43.2520u 0 44.7500u 0 44.7520u {vdd} 45.2500u {vdd} 45.2520u 0 46.7500u 0 46.7520u {vdd} 50.2500u {vdd} 50.2520u 0 51.7500u 0 51.7520u {vdd} 52.2500u {vdd} 52.2520u 0 53.7500u 0 53.7520u {vdd} 57.2500u {vdd} 57.2520u 0 58.7500u 0 58.7520u {vdd} 59.2500u {vdd} 59.2520u 0 60.7500u 0 60.7520u {vdd} 64.2500u {vdd} 64.2520u 0 65.7500u 0 65.7520u {vdd})
Rcab cab_s cab 2k
Vcb cb_s 0 PWL(0.0000u 0 4.7500u 0 4.7520u {vdd} 6.0000u {vdd} 6.0020u 0 6.7500u 0 6.7520u {vdd} 8.2500u {vdd} 8.2520u 0 11.7500u 0 11.7520u {vdd} 13.0000u {vdd} 13.0020u 0 13.7500u 0 13.7520u {vdd} 15.2500u {vdd} 15.2520u 0 18.7500u 0 18.7520u {vdd} 20.0000u {vdd} 20.0020u 0 20.7500u 0 20.7520u {vdd} 22.2500u {vdd} 22.2520u 0 25.7500u 0 25.7520u {vdd} 27.0000u {vdd} 27.0020u 0 27.7500u 0 27.7520u {vdd} 29.2500u {vdd} 29.2520u 0 32.7500u 0 32.7520u {vdd} 34.0000u {vdd} 34.0020u 0 34.7500u 0 34.7520u {vdd} 36.2500u {vdd} 36.2520u 0 39.7500u 0 39.7520u {vdd} 41.0000u {vdd} 41.0020u 0 41.7500u 0 41.7520u {vdd} 43.2500u {vdd} 43.2520u 0 46.7500u 0 46.7520u {vdd} 48.0000u {vdd} 48.0020u 0 48.7500u 0 48.7520u {vdd} 50.2500u {vdd} 50.2520u 0 53.7500u 0 53.7520u {vdd} 55.0000u {vdd} 55.0020u 0 55.7500u 0 55.7520u {vdd} 57.2500u {vdd} 57.2520u 0 60.7500u 0 60.7520u {vdd} 62.0000u {vdd} 62.0020u 0 62.7500u 0 62.7520u {vdd} 64.2500u {vdd} 64.2520u 0)
Rcb cb_s cb 2k
Vcbb cbb_s 0 PWL(0.0000u {vdd} 4.7500u {vdd} 4.7520u 0 6.0000u 0 6.0020u {vdd} 6.7500u {vdd} 6.7520u 0 8.2500u 0 8.2520u {vdd} 11.7500u {vdd} 11.7520u 0 13.0000u 0 13.0020u {vdd} 13.7500u {vdd} 13.7520u 0 15.2500u 0 15.2520u {vdd} 18.7500u {vdd} 18.7520u 0 20.0000u 0 20.0020u {vdd} 20.7500u {vdd} 20.7520u 0 22.2500u 0 22.2520u {vdd} 25.7500u {vdd} 25.7520u 0 27.0000u 0 27.0020u {vdd} 27.7500u {vdd} 27.7520u 0 29.2500u 0 29.2520u {vdd} 32.7500u {vdd} 32.7520u 0 34.0000u 0 34.0020u {vdd} 34.7500u {vdd} 34.7520u 0 36.2500u 0 36.2520u {vdd} 39.7500u {vdd} 39.7520u 0 41.0000u 0 41.0020u {vdd} 41.7500u {vdd} 41.7520u 0 43.2500u 0 43.2520u {vdd} 46.7500u {vdd} 46.7520u 0 48.0000u 0 48.0020u {vdd} 48.7500u {vdd} 48.7520u 0 50.2500u 0 50.2520u {vdd} 53.7500u {vdd} 53.7520u 0 55.0000u 0 55.0020u {vdd} 55.7500u {vdd} 55.7520u 0 57.2500u 0 57.2520u {vdd} 60.7500u {vdd} 60.7520u 0 62.0000u 0 62.0020u {vdd} 62.7500u {vdd} 62.7520u 0 64.2500u 0 64.2520u {vdd})
Rcbb cbb_s cbb 2k
Vthp thp_s 0 PWL(0.0000u 0 8.2500u 0 8.2520u {vdd} 10.0000u {vdd} 10.0020u 0 15.2500u 0 15.2520u {vdd} 17.0000u {vdd} 17.0020u 0 22.2500u 0 22.2520u {vdd} 24.0000u {vdd} 24.0020u 0 29.2500u 0 29.2520u {vdd} 31.0000u {vdd} 31.0020u 0 36.2500u 0 36.2520u {vdd} 38.0000u {vdd} 38.0020u 0 43.2500u 0 43.2520u {vdd} 45.0000u {vdd} 45.0020u 0 50.2500u 0 50.2520u {vdd} 52.0000u {vdd} 52.0020u 0 57.2500u 0 57.2520u {vdd} 59.0000u {vdd} 59.0020u 0 64.2500u 0 64.2520u {vdd} 66.0000u {vdd} 66.0020u 0)
Rthp thp_s thp 2k
Vthpb thpb_s 0 PWL(0.0000u {vdd} 8.2500u {vdd} 8.2520u 0 10.0000u 0 10.0020u {vdd} 15.2500u {vdd} 15.2520u 0 17.0000u 0 17.0020u {vdd} 22.2500u {vdd} 22.2520u 0 24.0000u 0 24.0020u {vdd} 29.2500u {vdd} 29.2520u 0 31.0000u 0 31.0020u {vdd} 36.2500u {vdd} 36.2520u 0 38.0000u 0 38.0020u {vdd} 43.2500u {vdd} 43.2520u 0 45.0000u 0 45.0020u {vdd} 50.2500u {vdd} 50.2520u 0 52.0000u 0 52.0020u {vdd} 57.2500u {vdd} 57.2520u 0 59.0000u 0 59.0020u {vdd} 64.2500u {vdd} 64.2520u 0 66.0000u 0 66.0020u {vdd})
Rthpb thpb_s thpb 2k
Vclk clk_s 0 PWL(0.0000u 0 9.7500u 0 9.7520u {vdd} 10.0000u {vdd} 10.0020u 0 16.7500u 0 16.7520u {vdd} 17.0000u {vdd} 17.0020u 0 23.7500u 0 23.7520u {vdd} 24.0000u {vdd} 24.0020u 0 30.7500u 0 30.7520u {vdd} 31.0000u {vdd} 31.0020u 0 37.7500u 0 37.7520u {vdd} 38.0000u {vdd} 38.0020u 0 44.7500u 0 44.7520u {vdd} 45.0000u {vdd} 45.0020u 0 51.7500u 0 51.7520u {vdd} 52.0000u {vdd} 52.0020u 0 58.7500u 0 58.7520u {vdd} 59.0000u {vdd} 59.0020u 0 65.7500u 0 65.7520u {vdd} 66.0000u {vdd} 66.0020u 0)
Rclk clk_s clk 2k
Vclkb clkb_s 0 PWL(0.0000u {vdd} 9.7500u {vdd} 9.7520u 0 10.0000u 0 10.0020u {vdd} 16.7500u {vdd} 16.7520u 0 17.0000u 0 17.0020u {vdd} 23.7500u {vdd} 23.7520u 0 24.0000u 0 24.0020u {vdd} 30.7500u {vdd} 30.7520u 0 31.0000u 0 31.0020u {vdd} 37.7500u {vdd} 37.7520u 0 38.0000u 0 38.0020u {vdd} 44.7500u {vdd} 44.7520u 0 45.0000u 0 45.0020u {vdd} 51.7500u {vdd} 51.7520u 0 52.0000u 0 52.0020u {vdd} 58.7500u {vdd} 58.7520u 0 59.0000u 0 59.0020u {vdd} 65.7500u {vdd} 65.7520u 0 66.0000u 0 66.0020u {vdd})
Rclkb clkb_s clkb 2k
Vg0 g0_s 0 PWL(0.0000u 0 24.0000u 0 24.0020u {vdd} 38.0000u {vdd} 38.0020u 0 52.0000u 0 52.0020u {vdd})
Rg0 g0_s g0 2k
Vg0b g0b_s 0 PWL(0.0000u {vdd} 24.0000u {vdd} 24.0020u 0 38.0000u 0 38.0020u {vdd} 52.0000u {vdd} 52.0020u 0)
Rg0b g0b_s g0b 2k
Vg1 g1_s 0 PWL(0.0000u 0 38.0000u 0 38.0020u {vdd})
Rg1 g1_s g1 2k
Vg1b g1b_s 0 PWL(0.0000u {vdd} 38.0000u {vdd} 38.0020u 0)
Rg1b g1b_s g1b 2k
Vvx vx_s 0 PWL(0.0000u 1.4520 10.0000u 1.4520 10.0020u 1.6500 13.2500u 1.6500 13.2520u 1.4520 17.0000u 1.4520 17.0020u 1.2500 20.2500u 1.2500 20.2520u 1.4520 24.0000u 1.4520 24.0020u 1.5500 27.2500u 1.5500 27.2520u 1.4520 31.0000u 1.4520 31.0020u 1.3500 34.2500u 1.3500 34.2520u 1.4520 38.0000u 1.4520 38.0020u 1.5000 41.2500u 1.5000 41.2520u 1.4520 45.0000u 1.4520 45.0020u 1.4000 48.2500u 1.4000 48.2520u 1.4520 52.0000u 1.4520 52.0020u 1.4750 55.2500u 1.4750 55.2520u 1.4520 59.0000u 1.4520 59.0020u 1.4250 62.2500u 1.4250 62.2520u 1.4520)
Rvx vx_s vmax 50k
Vvn vn_s 0 PWL(0.0000u 1.4480 10.0000u 1.4480 10.0020u 1.2500 13.2500u 1.2500 13.2520u 1.4480 17.0000u 1.4480 17.0020u 1.6500 20.2500u 1.6500 20.2520u 1.4480 24.0000u 1.4480 24.0020u 1.3500 27.2500u 1.3500 27.2520u 1.4480 31.0000u 1.4480 31.0020u 1.5500 34.2500u 1.5500 34.2520u 1.4480 38.0000u 1.4480 38.0020u 1.4000 41.2500u 1.4000 41.2520u 1.4480 45.0000u 1.4480 45.0020u 1.5000 48.2500u 1.5000 48.2520u 1.4480 52.0000u 1.4480 52.0020u 1.4250 55.2500u 1.4250 55.2520u 1.4480 59.0000u 1.4480 59.0020u 1.4750 62.2500u 1.4750 62.2520u 1.4480)
Rvn vn_s vmin 50k
* cx static off (C mode)
Rcx cx 0 2k
Rcxb cxb vdd 2k
* ext's output node capacitance estimate (replica drain + wire)
Cvx vmax 0 100f
Cvn vmin 0 100f
Rlo0 vlo 0 2k
Rhi0 vhi vdd 2k
* static codes: thr = 0, ten = 0 (trim off); level-shifted pins through 2 kohm
xth vref vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vlo vhi vthr vtlo vtrima vtrimb vmid vdd 0 thref
xdut vmax vmin outp outn az azb ca cab cb cbb cx cxb thp thpb g0 g0b g1 g1b vthr vtlo vtrima vmid vbn vbp vdd 0 vga
xcmp outp outn clk clkb q qb vdd 0 comp
* ls_dn stand-in: hv inverter on vddl
XMli y q vddl vddl sg13_hv_pmos w=1u l=0.4u
XMln y q 0 0 sg13_hv_nmos w=0.5u l=0.45u
* summing-node/CMFB start: CMFB control near vbn
.ic v(xdut.xota.vcm)=0.7
.save v(outp) v(outn)
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18
.tran 5n 66.050u
.control
set num_threads=1
run
let vd = v(outp)-v(outn)
meas tran o0 find vd at=16.7400u
meas tran o1 find vd at=23.7400u
meas tran o2 find vd at=30.7400u
meas tran o3 find vd at=37.7400u
meas tran o4 find vd at=44.7400u
meas tran o5 find vd at=51.7400u
meas tran o6 find vd at=58.7400u
meas tran o7 find vd at=65.7400u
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
