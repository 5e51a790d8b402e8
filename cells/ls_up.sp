* ls_up - level shifter 1.2 V (vddl) -> vdd, sg13_hv, no static current.
* a (vddl logic) -> y = a, yb = not a, at vdd levels.
* The complement of a is made by an hv inverter on vddl (no stdcell needed; it only drives
* one pull-down gate).  Core: hv NMOS pull-downs (gate swing = vddl only, so wide: 4u/0.45u,
* ~150 uA at ss/0 C/1.08 V) against cross-coupled hv PMOS kept weak (0.3u/1u, ~25 uA), so
* the NMOS always wins; then an hv inverter on each side drives the outputs.
.subckt ls_up a y yb vddl vdd vss
xin  ab  a   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xip  ab  a   vddl vddl sg13_hv_pmos w=2u   l=0.45u
xn1  cb  a   vss  vss  sg13_hv_nmos w=4u   l=0.45u
xn2  c   ab  vss  vss  sg13_hv_nmos w=4u   l=0.45u
xp1  cb  c   vdd  vdd  sg13_hv_pmos w=0.3u l=1u
xp2  c   cb  vdd  vdd  sg13_hv_pmos w=0.3u l=1u
* outputs: y = not cb = a, yb = not c
xoy  y   cb  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xoyp y   cb  vdd  vdd  sg13_hv_pmos w=2u   l=0.45u
xob  yb  c   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xobp yb  c   vdd  vdd  sg13_hv_pmos w=2u   l=0.45u
.ends ls_up
