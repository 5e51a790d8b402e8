* trim: trim span and steps of column 0, input-referred at gain 4 (transistors, schematic)
* Written by benches/gen_vga_benches.py. One transient of 18 C-mode slots (28 ticks of 250 ns,
* doc/interfaces.md) after 3 us of auto-zero toggling and one warm-up slot (code 0, not read):
* slots 0..15: trim code 0..15 (ten high); slot 16: ten low (untrimmed, the mid tap);
* slot 17: ten low again with a 40 mV contrast, which gives the gain alpha of this very run.
* The VGA input is a zero contrast (the sig and ref reads are the same 4 mV tie) in slots 0..16,
* so the settled output is minus the threshold charge: the threshold input-referred is
* T(k) = -out(k)/alpha, read from the settled (linear) VGA output at the end of W_ref, 10 ns
* before the strobe edge (ca and thp still closed), what the comparator decides on (never by
* bisection; inside the strobe tick the comparator's kick-back leaves no linear read).
* Threshold code 5 (40 mV at gain 4). The trim pins ta<3:0> and ten change at the start of
* each slot (static pins in the product), through 2 kohm with 2 ns edges.
* vmax/vmin through 50 kohm; comparator load clocked in every strobe tick.
* Printed: span_lo_mv = T(0) - T(ten low), span_hi_mv = T(15) - T(ten low), step_max_mv =
* the largest T(k+1) - T(k); the steps, the output step per code against the taps, alpha and
* the pin level of vref are echoed (not as figures).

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
Vaz az_s 0 PWL(0.0000u {vdd} 0.2500u {vdd} 0.2520u 0 0.5000u 0 0.5020u {vdd} 0.7500u {vdd} 0.7520u 0 1.0000u 0 1.0020u {vdd} 1.2500u {vdd} 1.2520u 0 1.5000u 0 1.5020u {vdd} 1.7500u {vdd} 1.7520u 0 2.0000u 0 2.0020u {vdd} 2.2500u {vdd} 2.2520u 0 2.5000u 0 2.5020u {vdd} 2.7500u {vdd} 2.7520u 0 3.2500u 0 3.2520u {vdd} 6.2500u {vdd} 6.2520u 0 10.2500u 0 10.2520u {vdd} 13.2500u {vdd} 13.2520u 0 17.2500u 0 17.2520u {vdd} 20.2500u {vdd} 20.2520u 0 24.2500u 0 24.2520u {vdd} 27.2500u {vdd} 27.2520u 0 31.2500u 0 31.2520u {vdd} 34.2500u {vdd} 34.2520u 0 38.2500u 0 38.2520u {vdd} 41.2500u {vdd} 41.2520u 0 45.2500u 0 45.2520u {vdd} 48.2500u {vdd} 48.2520u 0 52.2500u 0 52.2520u {vdd} 55.2500u {vdd} 55.2520u 0 59.2500u 0 59.2520u {vdd} 62.2500u {vdd} 62.2520u 0 66.2500u 0 66.2520u {vdd} 69.2500u {vdd} 69.2520u 0 73.2500u 0 73.2520u {vdd} 76.2500u {vdd} 76.2520u 0 80.2500u 0 80.2520u {vdd} 83.2500u {vdd} 83.2520u 0 87.2500u 0 87.2520u {vdd} 90.2500u {vdd} 90.2520u 0 94.2500u 0 94.2520u {vdd} 97.2500u {vdd} 97.2520u 0 101.2500u 0 101.2520u {vdd} 104.2500u {vdd} 104.2520u 0 108.2500u 0 108.2520u {vdd} 111.2500u {vdd} 111.2520u 0 115.2500u 0 115.2520u {vdd} 118.2500u {vdd} 118.2520u 0 122.2500u 0 122.2520u {vdd} 125.2500u {vdd} 125.2520u 0 129.2500u 0 129.2520u {vdd} 132.2500u {vdd} 132.2520u 0)
Raz az_s az 2k
Vazb azb_s 0 PWL(0.0000u 0 0.2500u 0 0.2520u {vdd} 0.5000u {vdd} 0.5020u 0 0.7500u 0 0.7520u {vdd} 1.0000u {vdd} 1.0020u 0 1.2500u 0 1.2520u {vdd} 1.5000u {vdd} 1.5020u 0 1.7500u 0 1.7520u {vdd} 2.0000u {vdd} 2.0020u 0 2.2500u 0 2.2520u {vdd} 2.5000u {vdd} 2.5020u 0 2.7500u 0 2.7520u {vdd} 3.2500u {vdd} 3.2520u 0 6.2500u 0 6.2520u {vdd} 10.2500u {vdd} 10.2520u 0 13.2500u 0 13.2520u {vdd} 17.2500u {vdd} 17.2520u 0 20.2500u 0 20.2520u {vdd} 24.2500u {vdd} 24.2520u 0 27.2500u 0 27.2520u {vdd} 31.2500u {vdd} 31.2520u 0 34.2500u 0 34.2520u {vdd} 38.2500u {vdd} 38.2520u 0 41.2500u 0 41.2520u {vdd} 45.2500u {vdd} 45.2520u 0 48.2500u 0 48.2520u {vdd} 52.2500u {vdd} 52.2520u 0 55.2500u 0 55.2520u {vdd} 59.2500u {vdd} 59.2520u 0 62.2500u 0 62.2520u {vdd} 66.2500u {vdd} 66.2520u 0 69.2500u 0 69.2520u {vdd} 73.2500u {vdd} 73.2520u 0 76.2500u 0 76.2520u {vdd} 80.2500u {vdd} 80.2520u 0 83.2500u 0 83.2520u {vdd} 87.2500u {vdd} 87.2520u 0 90.2500u 0 90.2520u {vdd} 94.2500u {vdd} 94.2520u 0 97.2500u 0 97.2520u {vdd} 101.2500u {vdd} 101.2520u 0 104.2500u 0 104.2520u {vdd} 108.2500u {vdd} 108.2520u 0 111.2500u 0 111.2520u {vdd} 115.2500u {vdd} 115.2520u 0 118.2500u 0 118.2520u {vdd} 122.2500u {vdd} 122.2520u 0 125.2500u 0 125.2520u {vdd} 129.2500u {vdd} 129.2520u 0 132.2500u 0 132.2520u {vdd})
Razb azb_s azb 2k
Vca ca_s 0 PWL(0.0000u 0 3.2500u 0 3.2520u {vdd} 4.7500u {vdd} 4.7520u 0 8.2500u 0 8.2520u {vdd} 9.7500u {vdd} 9.7520u 0 10.2500u 0 10.2520u {vdd} 11.7500u {vdd} 11.7520u 0 15.2500u 0 15.2520u {vdd} 16.7500u {vdd} 16.7520u 0 17.2500u 0 17.2520u {vdd} 18.7500u {vdd} 18.7520u 0 22.2500u 0 22.2520u {vdd} 23.7500u {vdd} 23.7520u 0 24.2500u 0 24.2520u {vdd} 25.7500u {vdd} 25.7520u 0 29.2500u 0 29.2520u {vdd} 30.7500u {vdd} 30.7520u 0 31.2500u 0 31.2520u {vdd} 32.7500u {vdd} 32.7520u 0 36.2500u 0 36.2520u {vdd} 37.7500u {vdd} 37.7520u 0 38.2500u 0 38.2520u {vdd} 39.7500u {vdd} 39.7520u 0 43.2500u 0 43.2520u {vdd} 44.7500u {vdd} 44.7520u 0 45.2500u 0 45.2520u {vdd} 46.7500u {vdd} 46.7520u 0 50.2500u 0 50.2520u {vdd} 51.7500u {vdd} 51.7520u 0 52.2500u 0 52.2520u {vdd} 53.7500u {vdd} 53.7520u 0 57.2500u 0 57.2520u {vdd} 58.7500u {vdd} 58.7520u 0 59.2500u 0 59.2520u {vdd} 60.7500u {vdd} 60.7520u 0 64.2500u 0 64.2520u {vdd} 65.7500u {vdd} 65.7520u 0 66.2500u 0 66.2520u {vdd} 67.7500u {vdd} 67.7520u 0 71.2500u 0 71.2520u {vdd} 72.7500u {vdd} 72.7520u 0 73.2500u 0 73.2520u {vdd} 74.7500u {vdd} 74.7520u 0 78.2500u 0 78.2520u {vdd} 79.7500u {vdd} 79.7520u 0 80.2500u 0 80.2520u {vdd} 81.7500u {vdd} 81.7520u 0 85.2500u 0 85.2520u {vdd} 86.7500u {vdd} 86.7520u 0 87.2500u 0 87.2520u {vdd} 88.7500u {vdd} 88.7520u 0 92.2500u 0 92.2520u {vdd} 93.7500u {vdd} 93.7520u 0 94.2500u 0 94.2520u {vdd} 95.7500u {vdd} 95.7520u 0 99.2500u 0 99.2520u {vdd} 100.7500u {vdd} 100.7520u 0 101.2500u 0 101.2520u {vdd} 102.7500u {vdd} 102.7520u 0 106.2500u 0 106.2520u {vdd} 107.7500u {vdd} 107.7520u 0 108.2500u 0 108.2520u {vdd} 109.7500u {vdd} 109.7520u 0 113.2500u 0 113.2520u {vdd} 114.7500u {vdd} 114.7520u 0 115.2500u 0 115.2520u {vdd} 116.7500u {vdd} 116.7520u 0 120.2500u 0 120.2520u {vdd} 121.7500u {vdd} 121.7520u 0 122.2500u 0 122.2520u {vdd} 123.7500u {vdd} 123.7520u 0 127.2500u 0 127.2520u {vdd} 128.7500u {vdd} 128.7520u 0 129.2500u 0 129.2520u {vdd} 130.7500u {vdd} 130.7520u 0 134.2500u 0 134.2520u {vdd} 135.7500u {vdd} 135.7520u 0)
Rca ca_s ca 2k
Vcab cab_s 0 PWL(0.0000u {vdd} 3.2500u {vdd} 3.2520u 0 4.7500u 0 4.7520u {vdd} 8.2500u {vdd} 8.2520u 0 9.7500u 0 9.7520u {vdd} 10.2500u {vdd} 10.2520u 0 11.7500u 0 11.7520u {vdd} 15.2500u {vdd} 15.2520u 0 16.7500u 0 16.7520u {vdd} 17.2500u {vdd} 17.2520u 0 18.7500u 0 18.7520u {vdd} 22.2500u {vdd} 22.2520u 0 23.7500u 0 23.7520u {vdd} 24.2500u {vdd} 24.2520u 0 25.7500u 0 25.7520u {vdd} 29.2500u {vdd} 29.2520u 0 30.7500u 0 30.7520u {vdd} 31.2500u {vdd} 31.2520u 0 32.7500u 0 32.7520u {vdd} 36.2500u {vdd} 36.2520u 0 37.7500u 0 37.7520u {vdd} 38.2500u {vdd} 38.2520u 0 39.7500u 0 39.7520u {vdd} 43.2500u {vdd} 43.2520u 0 44.7500u 0 44.7520u {vdd} 45.2500u {vdd} 45.2520u 0 46.7500u 0 46.7520u {vdd} 50.2500u {vdd} 50.2520u 0 51.7500u 0 51.7520u {vdd} 52.2500u {vdd} 52.2520u 0 53.7500u 0 53.7520u {vdd} 57.2500u {vdd} 57.2520u 0 58.7500u 0 58.7520u {vdd} 59.2500u {vdd} 59.2520u 0 60.7500u 0 60.7520u {vdd} 64.2500u {vdd} 64.2520u 0 65.7500u 0 65.7520u {vdd} 66.2500u {vdd} 66.2520u 0 67.7500u 0 67.7520u {vdd} 71.2500u {vdd} 71.2520u 0 72.7500u 0 72.7520u {vdd} 73.2500u {vdd} 73.2520u 0 74.7500u 0 74.7520u {vdd} 78.2500u {vdd} 78.2520u 0 79.7500u 0 79.7520u {vdd} 80.2500u {vdd} 80.2520u 0 81.7500u 0 81.7520u {vdd} 85.2500u {vdd} 85.2520u 0 86.7500u 0 86.7520u {vdd} 87.2500u {vdd} 87.2520u 0 88.7500u 0 88.7520u {vdd} 92.2500u {vdd} 92.2520u 0 93.7500u 0 93.7520u {vdd} 94.2500u {vdd} 94.2520u 0 95.7500u 0 95.7520u {vdd} 99.2500u {vdd} 99.2520u 0 100.7500u 0 100.7520u {vdd} 101.2500u {vdd} 101.2520u 0 102.7500u 0 102.7520u {vdd} 106.2500u {vdd} 106.2520u 0 107.7500u 0 107.7520u {vdd} 108.2500u {vdd} 108.2520u 0 109.7500u 0 109.7520u {vdd} 113.2500u {vdd} 113.2520u 0 114.7500u 0 114.7520u {vdd} 115.2500u {vdd} 115.2520u 0 116.7500u 0 116.7520u {vdd} 120.2500u {vdd} 120.2520u 0 121.7500u 0 121.7520u {vdd} 122.2500u {vdd} 122.2520u 0 123.7500u 0 123.7520u {vdd} 127.2500u {vdd} 127.2520u 0 128.7500u 0 128.7520u {vdd} 129.2500u {vdd} 129.2520u 0 130.7500u 0 130.7520u {vdd} 134.2500u {vdd} 134.2520u 0 135.7500u 0 135.7520u {vdd})
Rcab cab_s cab 2k
Vcb cb_s 0 PWL(0.0000u 0 4.7500u 0 4.7520u {vdd} 6.0000u {vdd} 6.0020u 0 6.7500u 0 6.7520u {vdd} 8.2500u {vdd} 8.2520u 0 11.7500u 0 11.7520u {vdd} 13.0000u {vdd} 13.0020u 0 13.7500u 0 13.7520u {vdd} 15.2500u {vdd} 15.2520u 0 18.7500u 0 18.7520u {vdd} 20.0000u {vdd} 20.0020u 0 20.7500u 0 20.7520u {vdd} 22.2500u {vdd} 22.2520u 0 25.7500u 0 25.7520u {vdd} 27.0000u {vdd} 27.0020u 0 27.7500u 0 27.7520u {vdd} 29.2500u {vdd} 29.2520u 0 32.7500u 0 32.7520u {vdd} 34.0000u {vdd} 34.0020u 0 34.7500u 0 34.7520u {vdd} 36.2500u {vdd} 36.2520u 0 39.7500u 0 39.7520u {vdd} 41.0000u {vdd} 41.0020u 0 41.7500u 0 41.7520u {vdd} 43.2500u {vdd} 43.2520u 0 46.7500u 0 46.7520u {vdd} 48.0000u {vdd} 48.0020u 0 48.7500u 0 48.7520u {vdd} 50.2500u {vdd} 50.2520u 0 53.7500u 0 53.7520u {vdd} 55.0000u {vdd} 55.0020u 0 55.7500u 0 55.7520u {vdd} 57.2500u {vdd} 57.2520u 0 60.7500u 0 60.7520u {vdd} 62.0000u {vdd} 62.0020u 0 62.7500u 0 62.7520u {vdd} 64.2500u {vdd} 64.2520u 0 67.7500u 0 67.7520u {vdd} 69.0000u {vdd} 69.0020u 0 69.7500u 0 69.7520u {vdd} 71.2500u {vdd} 71.2520u 0 74.7500u 0 74.7520u {vdd} 76.0000u {vdd} 76.0020u 0 76.7500u 0 76.7520u {vdd} 78.2500u {vdd} 78.2520u 0 81.7500u 0 81.7520u {vdd} 83.0000u {vdd} 83.0020u 0 83.7500u 0 83.7520u {vdd} 85.2500u {vdd} 85.2520u 0 88.7500u 0 88.7520u {vdd} 90.0000u {vdd} 90.0020u 0 90.7500u 0 90.7520u {vdd} 92.2500u {vdd} 92.2520u 0 95.7500u 0 95.7520u {vdd} 97.0000u {vdd} 97.0020u 0 97.7500u 0 97.7520u {vdd} 99.2500u {vdd} 99.2520u 0 102.7500u 0 102.7520u {vdd} 104.0000u {vdd} 104.0020u 0 104.7500u 0 104.7520u {vdd} 106.2500u {vdd} 106.2520u 0 109.7500u 0 109.7520u {vdd} 111.0000u {vdd} 111.0020u 0 111.7500u 0 111.7520u {vdd} 113.2500u {vdd} 113.2520u 0 116.7500u 0 116.7520u {vdd} 118.0000u {vdd} 118.0020u 0 118.7500u 0 118.7520u {vdd} 120.2500u {vdd} 120.2520u 0 123.7500u 0 123.7520u {vdd} 125.0000u {vdd} 125.0020u 0 125.7500u 0 125.7520u {vdd} 127.2500u {vdd} 127.2520u 0 130.7500u 0 130.7520u {vdd} 132.0000u {vdd} 132.0020u 0 132.7500u 0 132.7520u {vdd} 134.2500u {vdd} 134.2520u 0)
Rcb cb_s cb 2k
Vcbb cbb_s 0 PWL(0.0000u {vdd} 4.7500u {vdd} 4.7520u 0 6.0000u 0 6.0020u {vdd} 6.7500u {vdd} 6.7520u 0 8.2500u 0 8.2520u {vdd} 11.7500u {vdd} 11.7520u 0 13.0000u 0 13.0020u {vdd} 13.7500u {vdd} 13.7520u 0 15.2500u 0 15.2520u {vdd} 18.7500u {vdd} 18.7520u 0 20.0000u 0 20.0020u {vdd} 20.7500u {vdd} 20.7520u 0 22.2500u 0 22.2520u {vdd} 25.7500u {vdd} 25.7520u 0 27.0000u 0 27.0020u {vdd} 27.7500u {vdd} 27.7520u 0 29.2500u 0 29.2520u {vdd} 32.7500u {vdd} 32.7520u 0 34.0000u 0 34.0020u {vdd} 34.7500u {vdd} 34.7520u 0 36.2500u 0 36.2520u {vdd} 39.7500u {vdd} 39.7520u 0 41.0000u 0 41.0020u {vdd} 41.7500u {vdd} 41.7520u 0 43.2500u 0 43.2520u {vdd} 46.7500u {vdd} 46.7520u 0 48.0000u 0 48.0020u {vdd} 48.7500u {vdd} 48.7520u 0 50.2500u 0 50.2520u {vdd} 53.7500u {vdd} 53.7520u 0 55.0000u 0 55.0020u {vdd} 55.7500u {vdd} 55.7520u 0 57.2500u 0 57.2520u {vdd} 60.7500u {vdd} 60.7520u 0 62.0000u 0 62.0020u {vdd} 62.7500u {vdd} 62.7520u 0 64.2500u 0 64.2520u {vdd} 67.7500u {vdd} 67.7520u 0 69.0000u 0 69.0020u {vdd} 69.7500u {vdd} 69.7520u 0 71.2500u 0 71.2520u {vdd} 74.7500u {vdd} 74.7520u 0 76.0000u 0 76.0020u {vdd} 76.7500u {vdd} 76.7520u 0 78.2500u 0 78.2520u {vdd} 81.7500u {vdd} 81.7520u 0 83.0000u 0 83.0020u {vdd} 83.7500u {vdd} 83.7520u 0 85.2500u 0 85.2520u {vdd} 88.7500u {vdd} 88.7520u 0 90.0000u 0 90.0020u {vdd} 90.7500u {vdd} 90.7520u 0 92.2500u 0 92.2520u {vdd} 95.7500u {vdd} 95.7520u 0 97.0000u 0 97.0020u {vdd} 97.7500u {vdd} 97.7520u 0 99.2500u 0 99.2520u {vdd} 102.7500u {vdd} 102.7520u 0 104.0000u 0 104.0020u {vdd} 104.7500u {vdd} 104.7520u 0 106.2500u 0 106.2520u {vdd} 109.7500u {vdd} 109.7520u 0 111.0000u 0 111.0020u {vdd} 111.7500u {vdd} 111.7520u 0 113.2500u 0 113.2520u {vdd} 116.7500u {vdd} 116.7520u 0 118.0000u 0 118.0020u {vdd} 118.7500u {vdd} 118.7520u 0 120.2500u 0 120.2520u {vdd} 123.7500u {vdd} 123.7520u 0 125.0000u 0 125.0020u {vdd} 125.7500u {vdd} 125.7520u 0 127.2500u 0 127.2520u {vdd} 130.7500u {vdd} 130.7520u 0 132.0000u 0 132.0020u {vdd} 132.7500u {vdd} 132.7520u 0 134.2500u 0 134.2520u {vdd})
Rcbb cbb_s cbb 2k
Vthp thp_s 0 PWL(0.0000u 0 8.2500u 0 8.2520u {vdd} 10.0000u {vdd} 10.0020u 0 15.2500u 0 15.2520u {vdd} 17.0000u {vdd} 17.0020u 0 22.2500u 0 22.2520u {vdd} 24.0000u {vdd} 24.0020u 0 29.2500u 0 29.2520u {vdd} 31.0000u {vdd} 31.0020u 0 36.2500u 0 36.2520u {vdd} 38.0000u {vdd} 38.0020u 0 43.2500u 0 43.2520u {vdd} 45.0000u {vdd} 45.0020u 0 50.2500u 0 50.2520u {vdd} 52.0000u {vdd} 52.0020u 0 57.2500u 0 57.2520u {vdd} 59.0000u {vdd} 59.0020u 0 64.2500u 0 64.2520u {vdd} 66.0000u {vdd} 66.0020u 0 71.2500u 0 71.2520u {vdd} 73.0000u {vdd} 73.0020u 0 78.2500u 0 78.2520u {vdd} 80.0000u {vdd} 80.0020u 0 85.2500u 0 85.2520u {vdd} 87.0000u {vdd} 87.0020u 0 92.2500u 0 92.2520u {vdd} 94.0000u {vdd} 94.0020u 0 99.2500u 0 99.2520u {vdd} 101.0000u {vdd} 101.0020u 0 106.2500u 0 106.2520u {vdd} 108.0000u {vdd} 108.0020u 0 113.2500u 0 113.2520u {vdd} 115.0000u {vdd} 115.0020u 0 120.2500u 0 120.2520u {vdd} 122.0000u {vdd} 122.0020u 0 127.2500u 0 127.2520u {vdd} 129.0000u {vdd} 129.0020u 0 134.2500u 0 134.2520u {vdd} 136.0000u {vdd} 136.0020u 0)
Rthp thp_s thp 2k
Vthpb thpb_s 0 PWL(0.0000u {vdd} 8.2500u {vdd} 8.2520u 0 10.0000u 0 10.0020u {vdd} 15.2500u {vdd} 15.2520u 0 17.0000u 0 17.0020u {vdd} 22.2500u {vdd} 22.2520u 0 24.0000u 0 24.0020u {vdd} 29.2500u {vdd} 29.2520u 0 31.0000u 0 31.0020u {vdd} 36.2500u {vdd} 36.2520u 0 38.0000u 0 38.0020u {vdd} 43.2500u {vdd} 43.2520u 0 45.0000u 0 45.0020u {vdd} 50.2500u {vdd} 50.2520u 0 52.0000u 0 52.0020u {vdd} 57.2500u {vdd} 57.2520u 0 59.0000u 0 59.0020u {vdd} 64.2500u {vdd} 64.2520u 0 66.0000u 0 66.0020u {vdd} 71.2500u {vdd} 71.2520u 0 73.0000u 0 73.0020u {vdd} 78.2500u {vdd} 78.2520u 0 80.0000u 0 80.0020u {vdd} 85.2500u {vdd} 85.2520u 0 87.0000u 0 87.0020u {vdd} 92.2500u {vdd} 92.2520u 0 94.0000u 0 94.0020u {vdd} 99.2500u {vdd} 99.2520u 0 101.0000u 0 101.0020u {vdd} 106.2500u {vdd} 106.2520u 0 108.0000u 0 108.0020u {vdd} 113.2500u {vdd} 113.2520u 0 115.0000u 0 115.0020u {vdd} 120.2500u {vdd} 120.2520u 0 122.0000u 0 122.0020u {vdd} 127.2500u {vdd} 127.2520u 0 129.0000u 0 129.0020u {vdd} 134.2500u {vdd} 134.2520u 0 136.0000u 0 136.0020u {vdd})
Rthpb thpb_s thpb 2k
Vclk clk_s 0 PWL(0.0000u 0 9.7500u 0 9.7520u {vdd} 10.0000u {vdd} 10.0020u 0 16.7500u 0 16.7520u {vdd} 17.0000u {vdd} 17.0020u 0 23.7500u 0 23.7520u {vdd} 24.0000u {vdd} 24.0020u 0 30.7500u 0 30.7520u {vdd} 31.0000u {vdd} 31.0020u 0 37.7500u 0 37.7520u {vdd} 38.0000u {vdd} 38.0020u 0 44.7500u 0 44.7520u {vdd} 45.0000u {vdd} 45.0020u 0 51.7500u 0 51.7520u {vdd} 52.0000u {vdd} 52.0020u 0 58.7500u 0 58.7520u {vdd} 59.0000u {vdd} 59.0020u 0 65.7500u 0 65.7520u {vdd} 66.0000u {vdd} 66.0020u 0 72.7500u 0 72.7520u {vdd} 73.0000u {vdd} 73.0020u 0 79.7500u 0 79.7520u {vdd} 80.0000u {vdd} 80.0020u 0 86.7500u 0 86.7520u {vdd} 87.0000u {vdd} 87.0020u 0 93.7500u 0 93.7520u {vdd} 94.0000u {vdd} 94.0020u 0 100.7500u 0 100.7520u {vdd} 101.0000u {vdd} 101.0020u 0 107.7500u 0 107.7520u {vdd} 108.0000u {vdd} 108.0020u 0 114.7500u 0 114.7520u {vdd} 115.0000u {vdd} 115.0020u 0 121.7500u 0 121.7520u {vdd} 122.0000u {vdd} 122.0020u 0 128.7500u 0 128.7520u {vdd} 129.0000u {vdd} 129.0020u 0 135.7500u 0 135.7520u {vdd} 136.0000u {vdd} 136.0020u 0)
Rclk clk_s clk 2k
Vclkb clkb_s 0 PWL(0.0000u {vdd} 9.7500u {vdd} 9.7520u 0 10.0000u 0 10.0020u {vdd} 16.7500u {vdd} 16.7520u 0 17.0000u 0 17.0020u {vdd} 23.7500u {vdd} 23.7520u 0 24.0000u 0 24.0020u {vdd} 30.7500u {vdd} 30.7520u 0 31.0000u 0 31.0020u {vdd} 37.7500u {vdd} 37.7520u 0 38.0000u 0 38.0020u {vdd} 44.7500u {vdd} 44.7520u 0 45.0000u 0 45.0020u {vdd} 51.7500u {vdd} 51.7520u 0 52.0000u 0 52.0020u {vdd} 58.7500u {vdd} 58.7520u 0 59.0000u 0 59.0020u {vdd} 65.7500u {vdd} 65.7520u 0 66.0000u 0 66.0020u {vdd} 72.7500u {vdd} 72.7520u 0 73.0000u 0 73.0020u {vdd} 79.7500u {vdd} 79.7520u 0 80.0000u 0 80.0020u {vdd} 86.7500u {vdd} 86.7520u 0 87.0000u 0 87.0020u {vdd} 93.7500u {vdd} 93.7520u 0 94.0000u 0 94.0020u {vdd} 100.7500u {vdd} 100.7520u 0 101.0000u 0 101.0020u {vdd} 107.7500u {vdd} 107.7520u 0 108.0000u 0 108.0020u {vdd} 114.7500u {vdd} 114.7520u 0 115.0000u 0 115.0020u {vdd} 121.7500u {vdd} 121.7520u 0 122.0000u 0 122.0020u {vdd} 128.7500u {vdd} 128.7520u 0 129.0000u 0 129.0020u {vdd} 135.7500u {vdd} 135.7520u 0 136.0000u 0 136.0020u {vdd})
Rclkb clkb_s clkb 2k
Vg0 g0_s 0 PWL(0.0000u 0)
Rg0 g0_s g0 2k
Vg0b g0b_s 0 PWL(0.0000u {vdd})
Rg0b g0b_s g0b 2k
Vg1 g1_s 0 PWL(0.0000u 0 2.5000u 0 2.5020u {vdd})
Rg1 g1_s g1 2k
Vg1b g1b_s 0 PWL(0.0000u {vdd} 2.5000u {vdd} 2.5020u 0)
Rg1b g1b_s g1b 2k
Vta0 ta0_s 0 PWL(0.0000u 0 17.0000u 0 17.0020u {vdd} 24.0000u {vdd} 24.0020u 0 31.0000u 0 31.0020u {vdd} 38.0000u {vdd} 38.0020u 0 45.0000u 0 45.0020u {vdd} 52.0000u {vdd} 52.0020u 0 59.0000u 0 59.0020u {vdd} 66.0000u {vdd} 66.0020u 0 73.0000u 0 73.0020u {vdd} 80.0000u {vdd} 80.0020u 0 87.0000u 0 87.0020u {vdd} 94.0000u {vdd} 94.0020u 0 101.0000u 0 101.0020u {vdd} 108.0000u {vdd} 108.0020u 0 115.0000u 0 115.0020u {vdd} 122.0000u {vdd} 122.0020u 0)
Rta0 ta0_s ta0 2k
Vta0b ta0b_s 0 PWL(0.0000u {vdd} 17.0000u {vdd} 17.0020u 0 24.0000u 0 24.0020u {vdd} 31.0000u {vdd} 31.0020u 0 38.0000u 0 38.0020u {vdd} 45.0000u {vdd} 45.0020u 0 52.0000u 0 52.0020u {vdd} 59.0000u {vdd} 59.0020u 0 66.0000u 0 66.0020u {vdd} 73.0000u {vdd} 73.0020u 0 80.0000u 0 80.0020u {vdd} 87.0000u {vdd} 87.0020u 0 94.0000u 0 94.0020u {vdd} 101.0000u {vdd} 101.0020u 0 108.0000u 0 108.0020u {vdd} 115.0000u {vdd} 115.0020u 0 122.0000u 0 122.0020u {vdd})
Rta0b ta0b_s ta0b 2k
Vta1 ta1_s 0 PWL(0.0000u 0 24.0000u 0 24.0020u {vdd} 38.0000u {vdd} 38.0020u 0 52.0000u 0 52.0020u {vdd} 66.0000u {vdd} 66.0020u 0 80.0000u 0 80.0020u {vdd} 94.0000u {vdd} 94.0020u 0 108.0000u 0 108.0020u {vdd} 122.0000u {vdd} 122.0020u 0)
Rta1 ta1_s ta1 2k
Vta1b ta1b_s 0 PWL(0.0000u {vdd} 24.0000u {vdd} 24.0020u 0 38.0000u 0 38.0020u {vdd} 52.0000u {vdd} 52.0020u 0 66.0000u 0 66.0020u {vdd} 80.0000u {vdd} 80.0020u 0 94.0000u 0 94.0020u {vdd} 108.0000u {vdd} 108.0020u 0 122.0000u 0 122.0020u {vdd})
Rta1b ta1b_s ta1b 2k
Vta2 ta2_s 0 PWL(0.0000u 0 38.0000u 0 38.0020u {vdd} 66.0000u {vdd} 66.0020u 0 94.0000u 0 94.0020u {vdd} 122.0000u {vdd} 122.0020u 0)
Rta2 ta2_s ta2 2k
Vta2b ta2b_s 0 PWL(0.0000u {vdd} 38.0000u {vdd} 38.0020u 0 66.0000u 0 66.0020u {vdd} 94.0000u {vdd} 94.0020u 0 122.0000u 0 122.0020u {vdd})
Rta2b ta2b_s ta2b 2k
Vta3 ta3_s 0 PWL(0.0000u 0 66.0000u 0 66.0020u {vdd} 122.0000u {vdd} 122.0020u 0)
Rta3 ta3_s ta3 2k
Vta3b ta3b_s 0 PWL(0.0000u {vdd} 66.0000u {vdd} 66.0020u 0 122.0000u 0 122.0020u {vdd})
Rta3b ta3b_s ta3b 2k
Vten ten_s 0 PWL(0.0000u 0 3.0000u 0 3.0020u {vdd} 122.0000u {vdd} 122.0020u 0)
Rten ten_s ten 2k
Vtenb tenb_s 0 PWL(0.0000u {vdd} 3.0000u {vdd} 3.0020u 0 122.0000u 0 122.0020u {vdd})
Rtenb tenb_s tenb 2k
Vvx vx_s 0 PWL(0.0000u 1.4520 129.0000u 1.4520 129.0020u 1.4720 132.2500u 1.4720 132.2520u 1.4520)
Rvx vx_s vmax 50k
Vvn vn_s 0 PWL(0.0000u 1.4480 129.0000u 1.4480 129.0020u 1.4280 132.2500u 1.4280 132.2520u 1.4480)
Rvn vn_s vmin 50k
* cx static off (C mode)
Rcx cx 0 2k
Rcxb cxb vdd 2k
* ext's output node capacitance estimate (replica drain + wire)
Cvx vmax 0 100f
Cvn vmin 0 100f
Rlo0 vlo 0 2k
Rhi0 vhi vdd 2k
* static threshold code 5 (thr = 0101); column 1 trim tb = 0; level-shifted pins through 2 kohm
xth vref vhi vlo vlo vhi vhi vlo vlo vhi ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b vlo vhi vlo vhi vlo vhi vlo vhi ten tenb vthr vtlo vtrima vtrimb vmid vdd 0 thref
xdut vmax vmin outp outn az azb ca cab cb cbb cx cxb thp thpb g0 g0b g1 g1b vthr vtlo vtrima vmid vbn vbp vdd 0 vga
xcmp outp outn clk clkb q qb vdd 0 comp
* ls_dn stand-in: hv inverter on vddl
XMli y q vddl vddl sg13_hv_pmos w=1u l=0.4u
XMln y q 0 0 sg13_hv_nmos w=0.5u l=0.45u
* summing-node/CMFB start: CMFB control near vbn
.ic v(xdut.xota.vcm)=0.7
.save v(outp) v(outn)
.save v(vref) v(vtrima) v(vmid)
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18
.tran 5n 136.050u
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
meas tran o8 find vd at=72.7400u
meas tran o9 find vd at=79.7400u
meas tran o10 find vd at=86.7400u
meas tran o11 find vd at=93.7400u
meas tran o12 find vd at=100.7400u
meas tran o13 find vd at=107.7400u
meas tran o14 find vd at=114.7400u
meas tran o15 find vd at=121.7400u
meas tran o16 find vd at=128.7400u
meas tran o17 find vd at=135.7400u
meas tran tap0 find v(vtrima) at=16.7400u
meas tran tap15 find v(vtrima) at=121.7400u
meas tran vpin find v(vref) at=128.7400u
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
let outstep = (o0 - o15)/(tap15 - tap0)
echo "not judged: alpha $&alpha, untrimmed threshold (mV) $&t16, vref pin $&vpin V"
echo "not judged: output per trim volt $&outstep (Ctr/Cf and the OTA's finite gain)"
echo "not judged: steps (mV) $&s0 $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8 $&s9 $&s10 $&s11 $&s12 $&s13 $&s14"
echo "span_lo_mv = $&span_lo"
echo "span_hi_mv = $&span_hi"
echo "step_max_mv = $&smax"
rusage totcputime
.endc
.end
