* comp: comparator decision time for 1 mV (comp_ns), input offset (offset_mv) and the
* preamplifier's static current (preamp_ua).
* Inputs at the VGA's output common mode (1.30 V) through 10 kohm each (a stand-in for the
* VGA's closed-loop output impedance), the clock pair through 2 kohm with 2 ns edges.
* Load: the ls_dn stand-in (an hv inverter on vddl) on q.
* Run 1, offset: from 0.4 us the differential input ramps from -15 mV to +15 mV over 120
* strobes (0.25 mV per strobe, 100 ns period); the offset is the input at the first strobe
* that sets q (the trip point lies within 0.25 mV below it). On the nominal devices it is the systematic offset only; mismatch
* samples give its spread.
* Run 2, decision: about that offset, strobe 1 at -5 mV (q low), then +1 mV from 100 ns and
* strobe 2 at 550 ns (an overdrive of 1 to 1.25 mV, the preamplifier settled as after the VGA's
* 125 ns hold); comp_ns = q rising through vdd/2 minus clk rising through vdd/2, strobe 2.
* preamp_ua: the comparator's supply current between strobes (its latch is off then).
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vcm cm 0 1.3
* preamplifier bias: a 0.5 uA unit into a diode-connected unit (the bias block's vbp)
Ibp vbp 0 0.5u
XMbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
Cbp vbp vdd 0.5p
* differential input: +-vd/2 about cm; vd = the ramp (run 1) or offset + the +-1 mV steps (run 2)
Vd1 vd1 0 PWL(0 -15m 400n -15m 12.4u 15m)
Vd2 vd2 0 PWL(0 -5m 99n -5m 100n 1m)
Vsel sel 0 dc 0
Vofs ofs 0 dc 0
Bd vd 0 v = (1 - v(sel))*v(vd1) + v(sel)*(v(vd2) + v(ofs))
Bp inp_s 0 v = v(cm) + 0.5*v(vd)
Bn inn_s 0 v = v(cm) - 0.5*v(vd)
Rp inp_s inp 10k
Rn inn_s inn 10k
Vck1 ck1 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
Vck2 ck2 0 PULSE(0 {vdd} 50n 2n 2n 48n 500n)
Bck ck_s 0 v = (1 - v(sel))*v(ck1) + v(sel)*v(ck2)
Bckb ckb_s 0 v = v(vdd) - v(ck_s)
Rck ck_s clk 2k
Rckb ckb_s clkb 2k
* the comparator on its own supply, for its current
Vddc vddc 0 {vdd}
xdut inp inn clk clkb q qb vbp vddc 0 comp
* ls_dn stand-in: hv inverter on vddl
XMli y q vddl vddl sg13_hv_pmos w=1u l=0.4u
XMln y q 0 0 sg13_hv_nmos w=0.5u l=0.45u
* the SR latch has no state at the operating point; q low from t = 0 (both runs)
.ic v(q)=0
.save v(q) v(clk) v(vd) v(vdd) i(vddc)
.control
set num_threads=1
tran 0.2n 12.45u
linearize v(q) v(clk) v(vd) v(vdd)
let half = v(vdd)[0]/2
let dt = 0.2e-9
let n = length(v(q))
* offset: first strobe from 0.4 us whose decision sets q
let k = 2000
while v(q)[k] > half
  let k = k + 1
  if k >= n - 1
    break
  end
end
while v(q)[k] < half
  let k = k + 1
  if k >= n - 1
    break
  end
end
* the strobe that set q: the last clk rise (50 ns + n x 100 ns) before the crossing
let ts = 50e-9 + 100e-9*floor((k*dt - 50e-9)/100e-9)
let ks = floor(ts/dt + 0.5)
let off = v(vd)[ks]
let offmv = 1000*off
set offv = "$&off"
set offmv = "$&offmv"
* run 2: decision for 1 mV about the offset
alter vsel dc = 1
alter vofs dc = $offv
tran 0.2n 0.65u
meas tran iq avg i(vddc) from=300n to=500n
let preamp = -1e6*iq
set preampua = "$&preamp"
linearize v(q) v(clk) v(vdd)
let half = v(vdd)[0]/2
let dt = 0.2e-9
let k = 2740
while v(clk)[k] < half
  let k = k + 1
end
let tclk = k*dt
while v(q)[k] < half
  let k = k + 1
end
let comp = (k*dt - tclk)*1e9
echo "comp_ns = $&comp"
echo "offset_mv = $offmv"
echo "preamp_ua = $preampua"
.endc
.end
