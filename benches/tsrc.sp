tsrc: test source LSB, INL, settling and off current
* cells/tsrc at vrst = 1.60 V through 100 Ohm (the pin's source impedance, as
* in benches/lib/pair_bench.sp; 4.9 uA drops 0.5 mV, in the figures).
* Controls at vdd levels, as ls_up gives them, through 2 kOhm with 2 ns edges.
* Loads: base and step each drive the test row's gates, ~100 fF, stood in by
* a cap_cmim of 8 x 8 um (~100 fF).
*
* Sequence, 1 us per window: codes 0..31 (half 0, en 1); window 32: code 0 (a
* 31-LSB fall, the signal-to-reference step of a test slot at code 31); 33:
* code 31 (31-LSB rise, reference to signal); 34: half 1; 35-36: en 0.
* Figures:
*   lsb_mv    (V(code 31) - V(code 0)) / 31, each at the end of its window
*   inl_lsb   largest |V(code k) - endpoint line| in LSB
*   settle_us the later of the two 31-LSB steps to within 0.1 LSB of its final
*             value (code edge to the last exit from the band)
*   ioff_ua   |current from vrst| with en low (mean over 36.2-37 us)
*   base_v    base output at half 0; half_mv: base(half 1) - base(half 0)

vvdd vdd 0 {vdd}
vss vss 0 0
vrsts vrst_s 0 1.6
rrst vrst_s vrst 100

vc0 c0_s 0 pwl(0u 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0 5u
+ 0 5.002u {vdd} 6u {vdd} 6.002u 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0 9u 0 9.002u {vdd} 10u
+ {vdd} 10.002u 0 11u 0 11.002u {vdd} 12u {vdd} 12.002u 0 13u 0 13.002u {vdd} 14u {vdd} 14.002u 0
+ 15u 0 15.002u {vdd} 16u {vdd} 16.002u 0 17u 0 17.002u {vdd} 18u {vdd} 18.002u 0 19u 0 19.002u
+ {vdd} 20u {vdd} 20.002u 0 21u 0 21.002u {vdd} 22u {vdd} 22.002u 0 23u 0 23.002u {vdd} 24u {vdd}
+ 24.002u 0 25u 0 25.002u {vdd} 26u {vdd} 26.002u 0 27u 0 27.002u {vdd} 28u {vdd} 28.002u 0 29u 0
+ 29.002u {vdd} 30u {vdd} 30.002u 0 31u 0 31.002u {vdd} 32u {vdd} 32.002u 0 33u 0 33.002u {vdd})
rc0 c0_s c0 2k
vc0b c0b_s 0 pwl(0u {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0 4u 0 4.002u
+ {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0
+ 10u 0 10.002u {vdd} 11u {vdd} 11.002u 0 12u 0 12.002u {vdd} 13u {vdd} 13.002u 0 14u 0 14.002u
+ {vdd} 15u {vdd} 15.002u 0 16u 0 16.002u {vdd} 17u {vdd} 17.002u 0 18u 0 18.002u {vdd} 19u {vdd}
+ 19.002u 0 20u 0 20.002u {vdd} 21u {vdd} 21.002u 0 22u 0 22.002u {vdd} 23u {vdd} 23.002u 0 24u 0
+ 24.002u {vdd} 25u {vdd} 25.002u 0 26u 0 26.002u {vdd} 27u {vdd} 27.002u 0 28u 0 28.002u {vdd}
+ 29u {vdd} 29.002u 0 30u 0 30.002u {vdd} 31u {vdd} 31.002u 0 32u 0 32.002u {vdd} 33u {vdd}
+ 33.002u 0)
rc0b c0b_s c0b 2k
vc1 c1_s 0 pwl(0u 0 2u 0 2.002u {vdd} 4u {vdd} 4.002u 0 6u 0 6.002u {vdd} 8u {vdd} 8.002u 0 10u
+ 0 10.002u {vdd} 12u {vdd} 12.002u 0 14u 0 14.002u {vdd} 16u {vdd} 16.002u 0 18u 0 18.002u {vdd}
+ 20u {vdd} 20.002u 0 22u 0 22.002u {vdd} 24u {vdd} 24.002u 0 26u 0 26.002u {vdd} 28u {vdd}
+ 28.002u 0 30u 0 30.002u {vdd} 32u {vdd} 32.002u 0 33u 0 33.002u {vdd})
rc1 c1_s c1 2k
vc1b c1b_s 0 pwl(0u {vdd} 2u {vdd} 2.002u 0 4u 0 4.002u {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u
+ {vdd} 10u {vdd} 10.002u 0 12u 0 12.002u {vdd} 14u {vdd} 14.002u 0 16u 0 16.002u {vdd} 18u {vdd}
+ 18.002u 0 20u 0 20.002u {vdd} 22u {vdd} 22.002u 0 24u 0 24.002u {vdd} 26u {vdd} 26.002u 0 28u 0
+ 28.002u {vdd} 30u {vdd} 30.002u 0 32u 0 32.002u {vdd} 33u {vdd} 33.002u 0)
rc1b c1b_s c1b 2k
vc2 c2_s 0 pwl(0u 0 4u 0 4.002u {vdd} 8u {vdd} 8.002u 0 12u 0 12.002u {vdd} 16u {vdd} 16.002u 0
+ 20u 0 20.002u {vdd} 24u {vdd} 24.002u 0 28u 0 28.002u {vdd} 32u {vdd} 32.002u 0 33u 0 33.002u
+ {vdd})
rc2 c2_s c2 2k
vc2b c2b_s 0 pwl(0u {vdd} 4u {vdd} 4.002u 0 8u 0 8.002u {vdd} 12u {vdd} 12.002u 0 16u 0 16.002u
+ {vdd} 20u {vdd} 20.002u 0 24u 0 24.002u {vdd} 28u {vdd} 28.002u 0 32u 0 32.002u {vdd} 33u {vdd}
+ 33.002u 0)
rc2b c2b_s c2b 2k
vc3 c3_s 0 pwl(0u 0 8u 0 8.002u {vdd} 16u {vdd} 16.002u 0 24u 0 24.002u {vdd} 32u {vdd} 32.002u
+ 0 33u 0 33.002u {vdd})
rc3 c3_s c3 2k
vc3b c3b_s 0 pwl(0u {vdd} 8u {vdd} 8.002u 0 16u 0 16.002u {vdd} 24u {vdd} 24.002u 0 32u 0
+ 32.002u {vdd} 33u {vdd} 33.002u 0)
rc3b c3b_s c3b 2k
vc4 c4_s 0 pwl(0u 0 16u 0 16.002u {vdd} 32u {vdd} 32.002u 0 33u 0 33.002u {vdd})
rc4 c4_s c4 2k
vc4b c4b_s 0 pwl(0u {vdd} 16u {vdd} 16.002u 0 32u 0 32.002u {vdd} 33u {vdd} 33.002u 0)
rc4b c4b_s c4b 2k
vhalf half_s 0 pwl(0u 0 34u 0 34.002u {vdd})
rhalf half_s half 2k
vhalfb halfb_s 0 pwl(0u {vdd} 34u {vdd} 34.002u 0)
rhalfb halfb_s halfb 2k
ven en_s 0 pwl(0u {vdd} 35u {vdd} 35.002u 0)
ren en_s en 2k
venb enb_s 0 pwl(0u 0 35u 0 35.002u {vdd})
renb enb_s enb 2k

xdut vrst c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b half halfb en enb base step vdd vss tsrc
xcb base vss cap_cmim w=8u l=8u
xcs step vss cap_cmim w=8u l=8u

.save v(step) v(base) i(vrsts)
.tran 5n 37u

.control
set num_threads=1
run
rusage cputime
* Settled levels: the mean of the samples in the last 40 ns of a window (vector
* arithmetic, so that no .meas line prints a value of its own).
let k = 0
let vk = vector(32)
while k < 32
  let w = (time ge (k + 1) * 1u - 45n) * (time le (k + 1) * 1u - 5n)
  let vk[k] = mean(v(step) * w) / mean(w)
  let k = k + 1
end
let lsb = (vk[31] - vk[0]) / 31
let inl = vecmax(abs(vk - vk[0] - lsb * vector(32))) / lsb
let w = (time ge 32.955u) * (time le 32.995u)
let vz = mean(v(step) * w) / mean(w)
let w = (time ge 33.955u) * (time le 33.995u)
let v31b = mean(v(step) * w) / mean(w)
let vb0 = mean(v(base) * w) / mean(w)
let w = (time ge 34.955u) * (time le 34.995u)
let vb1 = mean(v(base) * w) / mean(w)
let w = (time ge 36.2u) * (time le 37u)
let ioff = mean(i(vrsts) * w) / mean(w)
* settling: last sample outside the 0.1 LSB band in each step's window
let tol = 0.1 * lsb
let out_f = (abs(v(step) - vz) gt tol) * (time ge 32u) * (time le 33u)
let out_r = (abs(v(step) - v31b) gt tol) * (time ge 33u) * (time le 34u)
let settle_f = vecmax(out_f * time) - 32u
let settle_r = vecmax(out_r * time) - 33u
let settle_us = 1e6 * settle_f
if settle_r > settle_f
  let settle_us = 1e6 * settle_r
end
let lsb_mv = 1e3 * lsb
let inl_lsb = inl
let ioff_ua = 1e6 * abs(ioff)
let base_v = vb0
let half_mv = 1e3 * (vb1 - vb0)
echo "lsb_mv = $&lsb_mv"
echo "inl_lsb = $&inl_lsb"
echo "settle_us = $&settle_us"
echo "ioff_ua = $&ioff_ua"
echo "base_v = $&base_v"
echo "half_mv = $&half_mv"
.endc
.end
