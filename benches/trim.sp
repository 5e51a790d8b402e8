* trim: trim span and steps of column 0, input-referred at gain 4 (transistors, schematic)
* One transient of 18 slots after one warm-up slot (code 0, not read), each one C-mode CDS cycle of doc/interfaces.md (16 ticks of 250 ns):
* slots 0..15: trim code 0..15 (ten high); slot 16: ten low (untrimmed, the mid tap);
* slot 17: ten low again with a 40 mV contrast, which gives the gain alpha of this very run.
* The VGA input is a zero contrast (the sig and ref reads are the same 4 mV tie) in slots 0..16,
* so the settled output is minus the threshold charge: the threshold input-referred is
* T(k) = -out(k)/alpha, read from the settled (linear) VGA output 200 ns after the transfer,
* never by bisection. Threshold code 5 (40 mV at gain 4). The thref selects ta<3:0> and ten
* come from PWL sources per slot through 2 kohm with 2 ns edges (static pins in the product).
* vmax/vmin through 50 kohm; comparator load clocked after each read; 12 az edges priming.
* Printed: span_lo_mv = T(0) - T(ten low), span_hi_mv = T(15) - T(ten low), step_max_mv =
* the largest T(k+1) - T(k); every step is echoed to 1 uV (not as a figure).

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
Vaz az_s 0 PWL(0.0000u {vdd} 0.2500u {vdd} 0.2520u 0 0.5000u 0 0.5020u {vdd} 0.7500u {vdd} 0.7520u 0 1.0000u 0 1.0020u {vdd} 1.2500u {vdd} 1.2520u 0 1.5000u 0 1.5020u {vdd} 1.7500u {vdd} 1.7520u 0 2.0000u 0 2.0020u {vdd} 2.2500u {vdd} 2.2520u 0 2.5000u 0 2.5020u {vdd} 2.7500u {vdd} 2.7520u 0 6.2500u 0 6.2520u {vdd} 7.7600u {vdd} 7.7620u 0 10.2500u 0 10.2520u {vdd} 11.7600u {vdd} 11.7620u 0 14.2500u 0 14.2520u {vdd} 15.7600u {vdd} 15.7620u 0 18.2500u 0 18.2520u {vdd} 19.7600u {vdd} 19.7620u 0 22.2500u 0 22.2520u {vdd} 23.7600u {vdd} 23.7620u 0 26.2500u 0 26.2520u {vdd} 27.7600u {vdd} 27.7620u 0 30.2500u 0 30.2520u {vdd} 31.7600u {vdd} 31.7620u 0 34.2500u 0 34.2520u {vdd} 35.7600u {vdd} 35.7620u 0 38.2500u 0 38.2520u {vdd} 39.7600u {vdd} 39.7620u 0 42.2500u 0 42.2520u {vdd} 43.7600u {vdd} 43.7620u 0 46.2500u 0 46.2520u {vdd} 47.7600u {vdd} 47.7620u 0 50.2500u 0 50.2520u {vdd} 51.7600u {vdd} 51.7620u 0 54.2500u 0 54.2520u {vdd} 55.7600u {vdd} 55.7620u 0 58.2500u 0 58.2520u {vdd} 59.7600u {vdd} 59.7620u 0 62.2500u 0 62.2520u {vdd} 63.7600u {vdd} 63.7620u 0 66.2500u 0 66.2520u {vdd} 67.7600u {vdd} 67.7620u 0 70.2500u 0 70.2520u {vdd} 71.7600u {vdd} 71.7620u 0 74.2500u 0 74.2520u {vdd} 75.7600u {vdd} 75.7620u 0 78.2500u 0 78.2520u {vdd} 79.7600u {vdd} 79.7620u 0)
Raz az_s az 2k
Vazb azb_s 0 PWL(0.0000u 0 0.2500u 0 0.2520u {vdd} 0.5000u {vdd} 0.5020u 0 0.7500u 0 0.7520u {vdd} 1.0000u {vdd} 1.0020u 0 1.2500u 0 1.2520u {vdd} 1.5000u {vdd} 1.5020u 0 1.7500u 0 1.7520u {vdd} 2.0000u {vdd} 2.0020u 0 2.2500u 0 2.2520u {vdd} 2.5000u {vdd} 2.5020u 0 2.7500u 0 2.7520u {vdd} 6.2500u {vdd} 6.2520u 0 7.7600u 0 7.7620u {vdd} 10.2500u {vdd} 10.2520u 0 11.7600u 0 11.7620u {vdd} 14.2500u {vdd} 14.2520u 0 15.7600u 0 15.7620u {vdd} 18.2500u {vdd} 18.2520u 0 19.7600u 0 19.7620u {vdd} 22.2500u {vdd} 22.2520u 0 23.7600u 0 23.7620u {vdd} 26.2500u {vdd} 26.2520u 0 27.7600u 0 27.7620u {vdd} 30.2500u {vdd} 30.2520u 0 31.7600u 0 31.7620u {vdd} 34.2500u {vdd} 34.2520u 0 35.7600u 0 35.7620u {vdd} 38.2500u {vdd} 38.2520u 0 39.7600u 0 39.7620u {vdd} 42.2500u {vdd} 42.2520u 0 43.7600u 0 43.7620u {vdd} 46.2500u {vdd} 46.2520u 0 47.7600u 0 47.7620u {vdd} 50.2500u {vdd} 50.2520u 0 51.7600u 0 51.7620u {vdd} 54.2500u {vdd} 54.2520u 0 55.7600u 0 55.7620u {vdd} 58.2500u {vdd} 58.2520u 0 59.7600u 0 59.7620u {vdd} 62.2500u {vdd} 62.2520u 0 63.7600u 0 63.7620u {vdd} 66.2500u {vdd} 66.2520u 0 67.7600u 0 67.7620u {vdd} 70.2500u {vdd} 70.2520u 0 71.7600u 0 71.7620u {vdd} 74.2500u {vdd} 74.2520u 0 75.7600u 0 75.7620u {vdd} 78.2500u {vdd} 78.2520u 0 79.7600u 0 79.7620u {vdd})
Razb azb_s azb 2k
Vca ca_s 0 PWL(0.0000u 0 6.2500u 0 6.2520u {vdd} 7.0000u {vdd} 7.0020u 0 9.0000u 0 9.0020u {vdd} 9.7500u {vdd} 9.7520u 0 10.2500u 0 10.2520u {vdd} 11.0000u {vdd} 11.0020u 0 13.0000u 0 13.0020u {vdd} 13.7500u {vdd} 13.7520u 0 14.2500u 0 14.2520u {vdd} 15.0000u {vdd} 15.0020u 0 17.0000u 0 17.0020u {vdd} 17.7500u {vdd} 17.7520u 0 18.2500u 0 18.2520u {vdd} 19.0000u {vdd} 19.0020u 0 21.0000u 0 21.0020u {vdd} 21.7500u {vdd} 21.7520u 0 22.2500u 0 22.2520u {vdd} 23.0000u {vdd} 23.0020u 0 25.0000u 0 25.0020u {vdd} 25.7500u {vdd} 25.7520u 0 26.2500u 0 26.2520u {vdd} 27.0000u {vdd} 27.0020u 0 29.0000u 0 29.0020u {vdd} 29.7500u {vdd} 29.7520u 0 30.2500u 0 30.2520u {vdd} 31.0000u {vdd} 31.0020u 0 33.0000u 0 33.0020u {vdd} 33.7500u {vdd} 33.7520u 0 34.2500u 0 34.2520u {vdd} 35.0000u {vdd} 35.0020u 0 37.0000u 0 37.0020u {vdd} 37.7500u {vdd} 37.7520u 0 38.2500u 0 38.2520u {vdd} 39.0000u {vdd} 39.0020u 0 41.0000u 0 41.0020u {vdd} 41.7500u {vdd} 41.7520u 0 42.2500u 0 42.2520u {vdd} 43.0000u {vdd} 43.0020u 0 45.0000u 0 45.0020u {vdd} 45.7500u {vdd} 45.7520u 0 46.2500u 0 46.2520u {vdd} 47.0000u {vdd} 47.0020u 0 49.0000u 0 49.0020u {vdd} 49.7500u {vdd} 49.7520u 0 50.2500u 0 50.2520u {vdd} 51.0000u {vdd} 51.0020u 0 53.0000u 0 53.0020u {vdd} 53.7500u {vdd} 53.7520u 0 54.2500u 0 54.2520u {vdd} 55.0000u {vdd} 55.0020u 0 57.0000u 0 57.0020u {vdd} 57.7500u {vdd} 57.7520u 0 58.2500u 0 58.2520u {vdd} 59.0000u {vdd} 59.0020u 0 61.0000u 0 61.0020u {vdd} 61.7500u {vdd} 61.7520u 0 62.2500u 0 62.2520u {vdd} 63.0000u {vdd} 63.0020u 0 65.0000u 0 65.0020u {vdd} 65.7500u {vdd} 65.7520u 0 66.2500u 0 66.2520u {vdd} 67.0000u {vdd} 67.0020u 0 69.0000u 0 69.0020u {vdd} 69.7500u {vdd} 69.7520u 0 70.2500u 0 70.2520u {vdd} 71.0000u {vdd} 71.0020u 0 73.0000u 0 73.0020u {vdd} 73.7500u {vdd} 73.7520u 0 74.2500u 0 74.2520u {vdd} 75.0000u {vdd} 75.0020u 0 77.0000u 0 77.0020u {vdd} 77.7500u {vdd} 77.7520u 0 78.2500u 0 78.2520u {vdd} 79.0000u {vdd} 79.0020u 0 81.0000u 0 81.0020u {vdd} 81.7500u {vdd} 81.7520u 0)
Rca ca_s ca 2k
Vcab cab_s 0 PWL(0.0000u {vdd} 6.2500u {vdd} 6.2520u 0 7.0000u 0 7.0020u {vdd} 9.0000u {vdd} 9.0020u 0 9.7500u 0 9.7520u {vdd} 10.2500u {vdd} 10.2520u 0 11.0000u 0 11.0020u {vdd} 13.0000u {vdd} 13.0020u 0 13.7500u 0 13.7520u {vdd} 14.2500u {vdd} 14.2520u 0 15.0000u 0 15.0020u {vdd} 17.0000u {vdd} 17.0020u 0 17.7500u 0 17.7520u {vdd} 18.2500u {vdd} 18.2520u 0 19.0000u 0 19.0020u {vdd} 21.0000u {vdd} 21.0020u 0 21.7500u 0 21.7520u {vdd} 22.2500u {vdd} 22.2520u 0 23.0000u 0 23.0020u {vdd} 25.0000u {vdd} 25.0020u 0 25.7500u 0 25.7520u {vdd} 26.2500u {vdd} 26.2520u 0 27.0000u 0 27.0020u {vdd} 29.0000u {vdd} 29.0020u 0 29.7500u 0 29.7520u {vdd} 30.2500u {vdd} 30.2520u 0 31.0000u 0 31.0020u {vdd} 33.0000u {vdd} 33.0020u 0 33.7500u 0 33.7520u {vdd} 34.2500u {vdd} 34.2520u 0 35.0000u 0 35.0020u {vdd} 37.0000u {vdd} 37.0020u 0 37.7500u 0 37.7520u {vdd} 38.2500u {vdd} 38.2520u 0 39.0000u 0 39.0020u {vdd} 41.0000u {vdd} 41.0020u 0 41.7500u 0 41.7520u {vdd} 42.2500u {vdd} 42.2520u 0 43.0000u 0 43.0020u {vdd} 45.0000u {vdd} 45.0020u 0 45.7500u 0 45.7520u {vdd} 46.2500u {vdd} 46.2520u 0 47.0000u 0 47.0020u {vdd} 49.0000u {vdd} 49.0020u 0 49.7500u 0 49.7520u {vdd} 50.2500u {vdd} 50.2520u 0 51.0000u 0 51.0020u {vdd} 53.0000u {vdd} 53.0020u 0 53.7500u 0 53.7520u {vdd} 54.2500u {vdd} 54.2520u 0 55.0000u 0 55.0020u {vdd} 57.0000u {vdd} 57.0020u 0 57.7500u 0 57.7520u {vdd} 58.2500u {vdd} 58.2520u 0 59.0000u 0 59.0020u {vdd} 61.0000u {vdd} 61.0020u 0 61.7500u 0 61.7520u {vdd} 62.2500u {vdd} 62.2520u 0 63.0000u 0 63.0020u {vdd} 65.0000u {vdd} 65.0020u 0 65.7500u 0 65.7520u {vdd} 66.2500u {vdd} 66.2520u 0 67.0000u 0 67.0020u {vdd} 69.0000u {vdd} 69.0020u 0 69.7500u 0 69.7520u {vdd} 70.2500u {vdd} 70.2520u 0 71.0000u 0 71.0020u {vdd} 73.0000u {vdd} 73.0020u 0 73.7500u 0 73.7520u {vdd} 74.2500u {vdd} 74.2520u 0 75.0000u 0 75.0020u {vdd} 77.0000u {vdd} 77.0020u 0 77.7500u 0 77.7520u {vdd} 78.2500u {vdd} 78.2520u 0 79.0000u 0 79.0020u {vdd} 81.0000u {vdd} 81.0020u 0 81.7500u 0 81.7520u {vdd})
Rcab cab_s cab 2k
Vcb cb_s 0 PWL(0.0000u 0 7.0000u 0 7.0020u {vdd} 7.7500u {vdd} 7.7520u 0 8.2500u 0 8.2520u {vdd} 9.0000u {vdd} 9.0020u 0 11.0000u 0 11.0020u {vdd} 11.7500u {vdd} 11.7520u 0 12.2500u 0 12.2520u {vdd} 13.0000u {vdd} 13.0020u 0 15.0000u 0 15.0020u {vdd} 15.7500u {vdd} 15.7520u 0 16.2500u 0 16.2520u {vdd} 17.0000u {vdd} 17.0020u 0 19.0000u 0 19.0020u {vdd} 19.7500u {vdd} 19.7520u 0 20.2500u 0 20.2520u {vdd} 21.0000u {vdd} 21.0020u 0 23.0000u 0 23.0020u {vdd} 23.7500u {vdd} 23.7520u 0 24.2500u 0 24.2520u {vdd} 25.0000u {vdd} 25.0020u 0 27.0000u 0 27.0020u {vdd} 27.7500u {vdd} 27.7520u 0 28.2500u 0 28.2520u {vdd} 29.0000u {vdd} 29.0020u 0 31.0000u 0 31.0020u {vdd} 31.7500u {vdd} 31.7520u 0 32.2500u 0 32.2520u {vdd} 33.0000u {vdd} 33.0020u 0 35.0000u 0 35.0020u {vdd} 35.7500u {vdd} 35.7520u 0 36.2500u 0 36.2520u {vdd} 37.0000u {vdd} 37.0020u 0 39.0000u 0 39.0020u {vdd} 39.7500u {vdd} 39.7520u 0 40.2500u 0 40.2520u {vdd} 41.0000u {vdd} 41.0020u 0 43.0000u 0 43.0020u {vdd} 43.7500u {vdd} 43.7520u 0 44.2500u 0 44.2520u {vdd} 45.0000u {vdd} 45.0020u 0 47.0000u 0 47.0020u {vdd} 47.7500u {vdd} 47.7520u 0 48.2500u 0 48.2520u {vdd} 49.0000u {vdd} 49.0020u 0 51.0000u 0 51.0020u {vdd} 51.7500u {vdd} 51.7520u 0 52.2500u 0 52.2520u {vdd} 53.0000u {vdd} 53.0020u 0 55.0000u 0 55.0020u {vdd} 55.7500u {vdd} 55.7520u 0 56.2500u 0 56.2520u {vdd} 57.0000u {vdd} 57.0020u 0 59.0000u 0 59.0020u {vdd} 59.7500u {vdd} 59.7520u 0 60.2500u 0 60.2520u {vdd} 61.0000u {vdd} 61.0020u 0 63.0000u 0 63.0020u {vdd} 63.7500u {vdd} 63.7520u 0 64.2500u 0 64.2520u {vdd} 65.0000u {vdd} 65.0020u 0 67.0000u 0 67.0020u {vdd} 67.7500u {vdd} 67.7520u 0 68.2500u 0 68.2520u {vdd} 69.0000u {vdd} 69.0020u 0 71.0000u 0 71.0020u {vdd} 71.7500u {vdd} 71.7520u 0 72.2500u 0 72.2520u {vdd} 73.0000u {vdd} 73.0020u 0 75.0000u 0 75.0020u {vdd} 75.7500u {vdd} 75.7520u 0 76.2500u 0 76.2520u {vdd} 77.0000u {vdd} 77.0020u 0 79.0000u 0 79.0020u {vdd} 79.7500u {vdd} 79.7520u 0 80.2500u 0 80.2520u {vdd} 81.0000u {vdd} 81.0020u 0)
Rcb cb_s cb 2k
Vcbb cbb_s 0 PWL(0.0000u {vdd} 7.0000u {vdd} 7.0020u 0 7.7500u 0 7.7520u {vdd} 8.2500u {vdd} 8.2520u 0 9.0000u 0 9.0020u {vdd} 11.0000u {vdd} 11.0020u 0 11.7500u 0 11.7520u {vdd} 12.2500u {vdd} 12.2520u 0 13.0000u 0 13.0020u {vdd} 15.0000u {vdd} 15.0020u 0 15.7500u 0 15.7520u {vdd} 16.2500u {vdd} 16.2520u 0 17.0000u 0 17.0020u {vdd} 19.0000u {vdd} 19.0020u 0 19.7500u 0 19.7520u {vdd} 20.2500u {vdd} 20.2520u 0 21.0000u 0 21.0020u {vdd} 23.0000u {vdd} 23.0020u 0 23.7500u 0 23.7520u {vdd} 24.2500u {vdd} 24.2520u 0 25.0000u 0 25.0020u {vdd} 27.0000u {vdd} 27.0020u 0 27.7500u 0 27.7520u {vdd} 28.2500u {vdd} 28.2520u 0 29.0000u 0 29.0020u {vdd} 31.0000u {vdd} 31.0020u 0 31.7500u 0 31.7520u {vdd} 32.2500u {vdd} 32.2520u 0 33.0000u 0 33.0020u {vdd} 35.0000u {vdd} 35.0020u 0 35.7500u 0 35.7520u {vdd} 36.2500u {vdd} 36.2520u 0 37.0000u 0 37.0020u {vdd} 39.0000u {vdd} 39.0020u 0 39.7500u 0 39.7520u {vdd} 40.2500u {vdd} 40.2520u 0 41.0000u 0 41.0020u {vdd} 43.0000u {vdd} 43.0020u 0 43.7500u 0 43.7520u {vdd} 44.2500u {vdd} 44.2520u 0 45.0000u 0 45.0020u {vdd} 47.0000u {vdd} 47.0020u 0 47.7500u 0 47.7520u {vdd} 48.2500u {vdd} 48.2520u 0 49.0000u 0 49.0020u {vdd} 51.0000u {vdd} 51.0020u 0 51.7500u 0 51.7520u {vdd} 52.2500u {vdd} 52.2520u 0 53.0000u 0 53.0020u {vdd} 55.0000u {vdd} 55.0020u 0 55.7500u 0 55.7520u {vdd} 56.2500u {vdd} 56.2520u 0 57.0000u 0 57.0020u {vdd} 59.0000u {vdd} 59.0020u 0 59.7500u 0 59.7520u {vdd} 60.2500u {vdd} 60.2520u 0 61.0000u 0 61.0020u {vdd} 63.0000u {vdd} 63.0020u 0 63.7500u 0 63.7520u {vdd} 64.2500u {vdd} 64.2520u 0 65.0000u 0 65.0020u {vdd} 67.0000u {vdd} 67.0020u 0 67.7500u 0 67.7520u {vdd} 68.2500u {vdd} 68.2520u 0 69.0000u 0 69.0020u {vdd} 71.0000u {vdd} 71.0020u 0 71.7500u 0 71.7520u {vdd} 72.2500u {vdd} 72.2520u 0 73.0000u 0 73.0020u {vdd} 75.0000u {vdd} 75.0020u 0 75.7500u 0 75.7520u {vdd} 76.2500u {vdd} 76.2520u 0 77.0000u 0 77.0020u {vdd} 79.0000u {vdd} 79.0020u 0 79.7500u 0 79.7520u {vdd} 80.2500u {vdd} 80.2520u 0 81.0000u 0 81.0020u {vdd})
Rcbb cbb_s cbb 2k
Vthp thp_s 0 PWL(0.0000u 0 9.0000u 0 9.0020u {vdd} 10.0000u {vdd} 10.0020u 0 13.0000u 0 13.0020u {vdd} 14.0000u {vdd} 14.0020u 0 17.0000u 0 17.0020u {vdd} 18.0000u {vdd} 18.0020u 0 21.0000u 0 21.0020u {vdd} 22.0000u {vdd} 22.0020u 0 25.0000u 0 25.0020u {vdd} 26.0000u {vdd} 26.0020u 0 29.0000u 0 29.0020u {vdd} 30.0000u {vdd} 30.0020u 0 33.0000u 0 33.0020u {vdd} 34.0000u {vdd} 34.0020u 0 37.0000u 0 37.0020u {vdd} 38.0000u {vdd} 38.0020u 0 41.0000u 0 41.0020u {vdd} 42.0000u {vdd} 42.0020u 0 45.0000u 0 45.0020u {vdd} 46.0000u {vdd} 46.0020u 0 49.0000u 0 49.0020u {vdd} 50.0000u {vdd} 50.0020u 0 53.0000u 0 53.0020u {vdd} 54.0000u {vdd} 54.0020u 0 57.0000u 0 57.0020u {vdd} 58.0000u {vdd} 58.0020u 0 61.0000u 0 61.0020u {vdd} 62.0000u {vdd} 62.0020u 0 65.0000u 0 65.0020u {vdd} 66.0000u {vdd} 66.0020u 0 69.0000u 0 69.0020u {vdd} 70.0000u {vdd} 70.0020u 0 73.0000u 0 73.0020u {vdd} 74.0000u {vdd} 74.0020u 0 77.0000u 0 77.0020u {vdd} 78.0000u {vdd} 78.0020u 0 81.0000u 0 81.0020u {vdd} 82.0000u {vdd} 82.0020u 0)
Rthp thp_s thp 2k
Vthpb thpb_s 0 PWL(0.0000u {vdd} 9.0000u {vdd} 9.0020u 0 10.0000u 0 10.0020u {vdd} 13.0000u {vdd} 13.0020u 0 14.0000u 0 14.0020u {vdd} 17.0000u {vdd} 17.0020u 0 18.0000u 0 18.0020u {vdd} 21.0000u {vdd} 21.0020u 0 22.0000u 0 22.0020u {vdd} 25.0000u {vdd} 25.0020u 0 26.0000u 0 26.0020u {vdd} 29.0000u {vdd} 29.0020u 0 30.0000u 0 30.0020u {vdd} 33.0000u {vdd} 33.0020u 0 34.0000u 0 34.0020u {vdd} 37.0000u {vdd} 37.0020u 0 38.0000u 0 38.0020u {vdd} 41.0000u {vdd} 41.0020u 0 42.0000u 0 42.0020u {vdd} 45.0000u {vdd} 45.0020u 0 46.0000u 0 46.0020u {vdd} 49.0000u {vdd} 49.0020u 0 50.0000u 0 50.0020u {vdd} 53.0000u {vdd} 53.0020u 0 54.0000u 0 54.0020u {vdd} 57.0000u {vdd} 57.0020u 0 58.0000u 0 58.0020u {vdd} 61.0000u {vdd} 61.0020u 0 62.0000u 0 62.0020u {vdd} 65.0000u {vdd} 65.0020u 0 66.0000u 0 66.0020u {vdd} 69.0000u {vdd} 69.0020u 0 70.0000u 0 70.0020u {vdd} 73.0000u {vdd} 73.0020u 0 74.0000u 0 74.0020u {vdd} 77.0000u {vdd} 77.0020u 0 78.0000u 0 78.0020u {vdd} 81.0000u {vdd} 81.0020u 0 82.0000u 0 82.0020u {vdd})
Rthpb thpb_s thpb 2k
Vclk clk_s 0 PWL(0.0000u 0 9.9600u 0 9.9620u {vdd} 10.1000u {vdd} 10.1020u 0 13.9600u 0 13.9620u {vdd} 14.1000u {vdd} 14.1020u 0 17.9600u 0 17.9620u {vdd} 18.1000u {vdd} 18.1020u 0 21.9600u 0 21.9620u {vdd} 22.1000u {vdd} 22.1020u 0 25.9600u 0 25.9620u {vdd} 26.1000u {vdd} 26.1020u 0 29.9600u 0 29.9620u {vdd} 30.1000u {vdd} 30.1020u 0 33.9600u 0 33.9620u {vdd} 34.1000u {vdd} 34.1020u 0 37.9600u 0 37.9620u {vdd} 38.1000u {vdd} 38.1020u 0 41.9600u 0 41.9620u {vdd} 42.1000u {vdd} 42.1020u 0 45.9600u 0 45.9620u {vdd} 46.1000u {vdd} 46.1020u 0 49.9600u 0 49.9620u {vdd} 50.1000u {vdd} 50.1020u 0 53.9600u 0 53.9620u {vdd} 54.1000u {vdd} 54.1020u 0 57.9600u 0 57.9620u {vdd} 58.1000u {vdd} 58.1020u 0 61.9600u 0 61.9620u {vdd} 62.1000u {vdd} 62.1020u 0 65.9600u 0 65.9620u {vdd} 66.1000u {vdd} 66.1020u 0 69.9600u 0 69.9620u {vdd} 70.1000u {vdd} 70.1020u 0 73.9600u 0 73.9620u {vdd} 74.1000u {vdd} 74.1020u 0 77.9600u 0 77.9620u {vdd} 78.1000u {vdd} 78.1020u 0 81.9600u 0 81.9620u {vdd} 82.1000u {vdd} 82.1020u 0)
Rclk clk_s clk 2k
Vclkb clkb_s 0 PWL(0.0000u {vdd} 9.9600u {vdd} 9.9620u 0 10.1000u 0 10.1020u {vdd} 13.9600u {vdd} 13.9620u 0 14.1000u 0 14.1020u {vdd} 17.9600u {vdd} 17.9620u 0 18.1000u 0 18.1020u {vdd} 21.9600u {vdd} 21.9620u 0 22.1000u 0 22.1020u {vdd} 25.9600u {vdd} 25.9620u 0 26.1000u 0 26.1020u {vdd} 29.9600u {vdd} 29.9620u 0 30.1000u 0 30.1020u {vdd} 33.9600u {vdd} 33.9620u 0 34.1000u 0 34.1020u {vdd} 37.9600u {vdd} 37.9620u 0 38.1000u 0 38.1020u {vdd} 41.9600u {vdd} 41.9620u 0 42.1000u 0 42.1020u {vdd} 45.9600u {vdd} 45.9620u 0 46.1000u 0 46.1020u {vdd} 49.9600u {vdd} 49.9620u 0 50.1000u 0 50.1020u {vdd} 53.9600u {vdd} 53.9620u 0 54.1000u 0 54.1020u {vdd} 57.9600u {vdd} 57.9620u 0 58.1000u 0 58.1020u {vdd} 61.9600u {vdd} 61.9620u 0 62.1000u 0 62.1020u {vdd} 65.9600u {vdd} 65.9620u 0 66.1000u 0 66.1020u {vdd} 69.9600u {vdd} 69.9620u 0 70.1000u 0 70.1020u {vdd} 73.9600u {vdd} 73.9620u 0 74.1000u 0 74.1020u {vdd} 77.9600u {vdd} 77.9620u 0 78.1000u 0 78.1020u {vdd} 81.9600u {vdd} 81.9620u 0 82.1000u 0 82.1020u {vdd})
Rclkb clkb_s clkb 2k
Vg0 g0_s 0 PWL(0.0000u 0)
Rg0 g0_s g0 2k
Vg0b g0b_s 0 PWL(0.0000u {vdd})
Rg0b g0b_s g0b 2k
Vg1 g1_s 0 PWL(0.0000u 0 6.1000u 0 6.1020u {vdd})
Rg1 g1_s g1 2k
Vg1b g1b_s 0 PWL(0.0000u {vdd} 6.1000u {vdd} 6.1020u 0)
Rg1b g1b_s g1b 2k
Vta0 ta0_s 0 PWL(0.0000u 0 14.1000u 0 14.1020u {vdd} 18.1000u {vdd} 18.1020u 0 22.1000u 0 22.1020u {vdd} 26.1000u {vdd} 26.1020u 0 30.1000u 0 30.1020u {vdd} 34.1000u {vdd} 34.1020u 0 38.1000u 0 38.1020u {vdd} 42.1000u {vdd} 42.1020u 0 46.1000u 0 46.1020u {vdd} 50.1000u {vdd} 50.1020u 0 54.1000u 0 54.1020u {vdd} 58.1000u {vdd} 58.1020u 0 62.1000u 0 62.1020u {vdd} 66.1000u {vdd} 66.1020u 0 70.1000u 0 70.1020u {vdd})
Rta0 ta0_s ta0 2k
Vta0b ta0b_s 0 PWL(0.0000u {vdd} 14.1000u {vdd} 14.1020u 0 18.1000u 0 18.1020u {vdd} 22.1000u {vdd} 22.1020u 0 26.1000u 0 26.1020u {vdd} 30.1000u {vdd} 30.1020u 0 34.1000u 0 34.1020u {vdd} 38.1000u {vdd} 38.1020u 0 42.1000u 0 42.1020u {vdd} 46.1000u {vdd} 46.1020u 0 50.1000u 0 50.1020u {vdd} 54.1000u {vdd} 54.1020u 0 58.1000u 0 58.1020u {vdd} 62.1000u {vdd} 62.1020u 0 66.1000u 0 66.1020u {vdd} 70.1000u {vdd} 70.1020u 0)
Rta0b ta0b_s ta0b 2k
Vta1 ta1_s 0 PWL(0.0000u 0 18.1000u 0 18.1020u {vdd} 26.1000u {vdd} 26.1020u 0 34.1000u 0 34.1020u {vdd} 42.1000u {vdd} 42.1020u 0 50.1000u 0 50.1020u {vdd} 58.1000u {vdd} 58.1020u 0 66.1000u 0 66.1020u {vdd})
Rta1 ta1_s ta1 2k
Vta1b ta1b_s 0 PWL(0.0000u {vdd} 18.1000u {vdd} 18.1020u 0 26.1000u 0 26.1020u {vdd} 34.1000u {vdd} 34.1020u 0 42.1000u 0 42.1020u {vdd} 50.1000u {vdd} 50.1020u 0 58.1000u 0 58.1020u {vdd} 66.1000u {vdd} 66.1020u 0)
Rta1b ta1b_s ta1b 2k
Vta2 ta2_s 0 PWL(0.0000u 0 26.1000u 0 26.1020u {vdd} 42.1000u {vdd} 42.1020u 0 58.1000u 0 58.1020u {vdd})
Rta2 ta2_s ta2 2k
Vta2b ta2b_s 0 PWL(0.0000u {vdd} 26.1000u {vdd} 26.1020u 0 42.1000u 0 42.1020u {vdd} 58.1000u {vdd} 58.1020u 0)
Rta2b ta2b_s ta2b 2k
Vta3 ta3_s 0 PWL(0.0000u 0 42.1000u 0 42.1020u {vdd} 74.1000u {vdd} 74.1020u 0)
Rta3 ta3_s ta3 2k
Vta3b ta3b_s 0 PWL(0.0000u {vdd} 42.1000u {vdd} 42.1020u 0 74.1000u 0 74.1020u {vdd})
Rta3b ta3b_s ta3b 2k
Vten ten_s 0 PWL(0.0000u 0 6.1000u 0 6.1020u {vdd} 74.1000u {vdd} 74.1020u 0)
Rten ten_s ten 2k
Vtenb tenb_s 0 PWL(0.0000u {vdd} 6.1000u {vdd} 6.1020u 0 74.1000u 0 74.1020u {vdd})
Rtenb tenb_s tenb 2k
* cx static off (C mode)
Rcx cx 0 2k
Rcxb cxb vdd 2k
Vvx vx_s 0 PWL(0.0000u 1.4520 78.0000u 1.4520 78.0020u 1.4720 80.0000u 1.4720 80.0020u 1.4520)
Rvx vx_s vmax 50k
Vvn vn_s 0 PWL(0.0000u 1.4480 78.0000u 1.4480 78.0020u 1.4280 80.0000u 1.4280 80.0020u 1.4480)
Rvn vn_s vmin 50k
* ext's output node capacitance estimate (replica drain + wire)
Cvx vmax 0 100f
Cvn vmin 0 100f
* static threshold code 5 (thr = 0101); column 1 trim tb = 0; level-shifted pins through 2 kohm
Rlo0 vlo 0 2k
Rhi0 vhi vdd 2k
xth vref vhi vlo vlo vhi vhi vlo vlo vhi ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b vlo vhi vlo vhi vlo vhi vlo vhi ten tenb vthr vtlo vtrima vtrimb vmid vdd 0 thref
xdut vmax vmin outp outn az azb ca cab cb cbb cx cxb thp thpb g0 g0b g1 g1b vthr vtlo vtrima vmid vbn vbp vdd 0 vga
xcmp outp outn clk clkb q qb vdd 0 comp
* ls_dn stand-in: hv inverter on vddl
XMli y q vddl vddl sg13_hv_pmos w=1u l=0.4u
XMln y q 0 0 sg13_hv_nmos w=0.5u l=0.45u
* summing-node/CMFB start: CMFB control near vbn
.ic v(xdut.xota.vcm)=0.7
.save v(outp) v(outn) v(xdut.xota.vcm) v(xdut.cmref)
.tran 5n 82.000u
.control
set num_threads=1
run
let vd = v(outp)-v(outn)
linearize vd
let o0 = vd[2790]
let o1 = vd[3590]
let o2 = vd[4390]
let o3 = vd[5190]
let o4 = vd[5990]
let o5 = vd[6790]
let o6 = vd[7590]
let o7 = vd[8390]
let o8 = vd[9190]
let o9 = vd[9990]
let o10 = vd[10790]
let o11 = vd[11590]
let o12 = vd[12390]
let o13 = vd[13190]
let o14 = vd[13990]
let o15 = vd[14790]
let o16 = vd[15590]
let o17 = vd[16390]
let alpha = (o17 - o16)/0.040
let t0 = -1000*o0/alpha
let t1 = -1000*o1/alpha
let t2 = -1000*o2/alpha
let t3 = -1000*o3/alpha
let t4 = -1000*o4/alpha
let t5 = -1000*o5/alpha
let t6 = -1000*o6/alpha
let t7 = -1000*o7/alpha
let t8 = -1000*o8/alpha
let t9 = -1000*o9/alpha
let t10 = -1000*o10/alpha
let t11 = -1000*o11/alpha
let t12 = -1000*o12/alpha
let t13 = -1000*o13/alpha
let t14 = -1000*o14/alpha
let t15 = -1000*o15/alpha
let t16 = -1000*o16/alpha
let span_lo = t0 - t16
let span_hi = t15 - t16
let smax = t1 - t0
let s0 = t1 - t0
if s0 > smax
  let smax = s0
end
let s1 = t2 - t1
if s1 > smax
  let smax = s1
end
let s2 = t3 - t2
if s2 > smax
  let smax = s2
end
let s3 = t4 - t3
if s3 > smax
  let smax = s3
end
let s4 = t5 - t4
if s4 > smax
  let smax = s4
end
let s5 = t6 - t5
if s5 > smax
  let smax = s5
end
let s6 = t7 - t6
if s6 > smax
  let smax = s6
end
let s7 = t8 - t7
if s7 > smax
  let smax = s7
end
let s8 = t9 - t8
if s8 > smax
  let smax = s8
end
let s9 = t10 - t9
if s9 > smax
  let smax = s9
end
let s10 = t11 - t10
if s10 > smax
  let smax = s10
end
let s11 = t12 - t11
if s11 > smax
  let smax = s11
end
let s12 = t13 - t12
if s12 > smax
  let smax = s12
end
let s13 = t14 - t13
if s13 > smax
  let smax = s13
end
let s14 = t15 - t14
if s14 > smax
  let smax = s14
end
echo "not judged: alpha $&alpha, untrimmed threshold (mV) $&t16"
echo "not judged: steps (mV) $&s0 $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8 $&s9 $&s10 $&s11 $&s12 $&s13 $&s14"
echo "span_lo_mv = $&span_lo"
echo "span_hi_mv = $&span_hi"
echo "step_max_mv = $&smax"
rusage totcputime
.endc
.end
