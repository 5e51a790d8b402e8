* clamp - anti-blooming clamp level at a stated photocurrent over a real frame
* (second review, case 1).  Run it at 85 C (corner ss_hot); tt shows 27 C.
* The bias block makes vab; ls_rst (ab_sel high, T/C modes) drives the RST gates of three
* pixels: a reset pulse 40-42 us, then one 1.25 ms frame at vab.
*   xa: PD loaded as in C mode (its left neighbour's S, 100 fF, joined through MOD), 30 pA
*   xb: PD alone, 30 pA (reaches the clamp inside the frame: the clamp level at 30 pA)
*   xc: PD alone, 3 nA (100x brighter: the clamp n*Ut*ln(100) lower)
* Figures: clamp30_v = PD of xb at the frame end; clamp3n_v = PD of xc at the frame end;
* swing30c_mv = fall of xa's PD over the frame (C-mode load, 30 pA: no clamp should stop
* it before 1.25 V); pd30c_v = xa's PD at the frame end.
.include benches/lib/photodiode.sp
vsup vdd 0 {vdd}
vsl vddl 0 {vddl}
xbias vbn vbp vab vdd 0 bias
vsa as 0 pwl(0 0 40u 0 40.001u {vddl} 42u {vddl} 42.001u 0)
ra as a 1k
vab1 abs 0 {vddl}
rab abs absel 1k
xd a absel rst vab vddl vdd 0 ls_rst
vrs vrs0 0 1.6
rrs vrs0 vrst 1k
* pixels: selects off (seln 0, selpb vdd), vn at vss and vp at vdd (column idle), SP off
xa pda pdra ba bba 0 vdd rst 0 0 0 vdd vrst vdd 0 pixel
xb pdb pdrb bb2 bbb 0 vdd rst 0 0 0 vdd vrst vdd 0 pixel
xc pdc pdrc bc bbc 0 vdd rst 0 0 0 vdd vrst vdd 0 pixel
* xa's left neighbour: its S joins pda through its MOD (gate at vdd in C mode)
xn pdn pda bn bbn 0 vdd 0 0 vdd 0 vdd vrst vdd 0 pixel
vpn pdn 0 1.4
xpa pda 0 photodiode iph=30p
xpb pdb 0 photodiode iph=30p
xpc pdc 0 photodiode iph=3n
xpr1 pdra 0 photodiode iph=30p
xpr2 pdrb 0 photodiode iph=30p
xpr3 pdrc 0 photodiode iph=30p
.save v(pda) v(pdb) v(pdc) v(rst) v(vab)
.tran 1u 1292u 0 2u
.control
set num_threads=1
run
rusage cputime
linearize v(pda) v(pdb) v(pdc)
let n = length(time)
let i0 = floor(43u/1u + 0.5)
let clamp30_v = v(pdb)[n-1]
let clamp3n_v = v(pdc)[n-1]
let pd30c_v = v(pda)[n-1]
let swing30c_mv = (v(pda)[i0] - v(pda)[n-1])*1000
echo "clamp30_v = $&clamp30_v"
echo "clamp3n_v = $&clamp3n_v"
echo "pd30c_v = $&pd30c_v"
echo "swing30c_mv = $&swing30c_mv"
.endc
.end
