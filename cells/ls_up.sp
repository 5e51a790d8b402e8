.subckt ls_up a y yb vddl vdd vss
* complement of a, drives one gate
xin  ab  a   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xip  ab  a   vddl vddl sg13_hv_pmos w=2u   l=0.45u
* pull-downs wide: gate swing is vddl only, ~150 uA at ss/0 C/1.08 V
xn1  cb  a   vss  vss  sg13_hv_nmos w=4u   l=0.45u
xn2  c   ab  vss  vss  sg13_hv_nmos w=4u   l=0.45u
* cross-coupled PMOS weak (~25 uA) so the NMOS always wins
xp1  cb  c   vdd  vdd  sg13_hv_pmos w=0.3u l=1u
xp2  c   cb  vdd  vdd  sg13_hv_pmos w=0.3u l=1u
* outputs: y = a, yb = not a
xoy  y   cb  vss  vss  sg13_hv_nmos w=1u   l=0.45u
xoyp y   cb  vdd  vdd  sg13_hv_pmos w=2u   l=0.45u
xob  yb  c   vss  vss  sg13_hv_nmos w=1u   l=0.45u
xobp yb  c   vdd  vdd  sg13_hv_pmos w=2u   l=0.45u
.ends ls_up
