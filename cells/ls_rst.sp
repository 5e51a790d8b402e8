.subckt ls_rst a ab_sel y vab vddl vdd vss
xla a      ya yab vddl vdd vss ls_up
xls ab_sel s  sb  vddl vdd vss ls_up

* ---- BREAK-BEFORE-MAKE
* The pull-up and the vab pull-down never overlap (cross-coupled NANDs), so no current flows
* from vdd into vab at an edge and vab takes only the row's RST gate charge.
* pug = NAND(ya, gp): pull-up only once gp is high
xa1 pug ya  vdd vdd sg13_hv_pmos w=1u l=0.45u
xa2 pug gp  vdd vdd sg13_hv_pmos w=1u l=0.45u
xa3 pug ya  na  vss sg13_hv_nmos w=1u l=0.45u
xa4 na  gp  vss vss sg13_hv_nmos w=1u l=0.45u
* gp = NAND(yab, s, pug): vab pull-down only once pug is high
xb1 gp  yab vdd vdd sg13_hv_pmos w=1u l=0.45u
xb2 gp  s   vdd vdd sg13_hv_pmos w=1u l=0.45u
xb3 gp  pug vdd vdd sg13_hv_pmos w=1u l=0.45u
xb4 gp  yab nb1 vss sg13_hv_nmos w=1.5u l=0.45u
xb5 nb1 s   nb2 vss sg13_hv_nmos w=1.5u l=0.45u
xb6 nb2 pug vss vss sg13_hv_nmos w=1.5u l=0.45u
* gn = NOR(ya, s): vss pull-down in I mode
xc1 gn  ya  vss vss sg13_hv_nmos w=1u l=0.45u
xc2 gn  s   vss vss sg13_hv_nmos w=1u l=0.45u
xc3 nc1 ya  vdd vdd sg13_hv_pmos w=2u l=0.45u
xc4 gn  s   nc1 vdd sg13_hv_pmos w=2u l=0.45u

* ---- OUTPUT STAGE
* y: vdd on a; else vab (T and C) or vss (I)
* load: a row of RST gates and wire, ~50 fF
xpu y   pug vdd vdd sg13_hv_pmos w=2u l=0.45u
* PMOS to vab: its source is vab, so Vsg ~ 1.9 V with the gate at 0 and it reaches vab exactly.
* An NMOS driven from vddl levels could not.
xpd y   gp  vab vdd sg13_hv_pmos w=2u l=0.45u
xnd y   gn  vss vss sg13_hv_nmos w=1u l=0.45u
.ends ls_rst
