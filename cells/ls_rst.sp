* ls_rst - RST row driver: 1.2 V control -> vdd / vab / vss (F13), sg13_hv.
* a high: y = vdd (reset).  a low: y = vab when ab_sel is high (T and C modes: the RST gate
* rests at the anti-blooming level), y = vss when ab_sel is low (I mode).
* Both inputs are level-shifted by ls_up.  Output stage: PMOS pull-up to vdd, PMOS
* pull-down to vab (its source is vab: Vsg ~ vab ~ 1.9 V with its gate at 0, so it reaches
* vab exactly, where an NMOS from vddl levels could not, F13), NMOS pull-down to vss.
* Break-before-make between the pull-up and the vab pull-down (cross-coupled NAND gates), so
* no current flows from vdd into vab at an edge; the only charge vab takes per edge is
* the row's RST gate charge (vdd -> vab).  No static current.
.subckt ls_rst a ab_sel y vab vddl vdd vss
xla a      ya yab vddl vdd vss ls_up
xls ab_sel s  sb  vddl vdd vss ls_up
* pug = NAND(ya, gp): pull-up on (low) only once the vab pull-down is off (gp high)
xa1 pug ya  vdd vdd sg13_hv_pmos w=1u l=0.45u
xa2 pug gp  vdd vdd sg13_hv_pmos w=1u l=0.45u
xa3 pug ya  na  vss sg13_hv_nmos w=1u l=0.45u
xa4 na  gp  vss vss sg13_hv_nmos w=1u l=0.45u
* gp = NAND(yab, s, pug): vab pull-down on (low) only once the pull-up is off (pug high)
xb1 gp  yab vdd vdd sg13_hv_pmos w=1u l=0.45u
xb2 gp  s   vdd vdd sg13_hv_pmos w=1u l=0.45u
xb3 gp  pug vdd vdd sg13_hv_pmos w=1u l=0.45u
xb4 gp  yab nb1 vss sg13_hv_nmos w=1.5u l=0.45u
xb5 nb1 s   nb2 vss sg13_hv_nmos w=1.5u l=0.45u
xb6 nb2 pug vss vss sg13_hv_nmos w=1.5u l=0.45u
* gn = NOR(ya, s): vss pull-down on (high) when a low and ab_sel low
xc1 gn  ya  vss vss sg13_hv_nmos w=1u l=0.45u
xc2 gn  s   vss vss sg13_hv_nmos w=1u l=0.45u
xc3 nc1 ya  vdd vdd sg13_hv_pmos w=2u l=0.45u
xc4 gn  s   nc1 vdd sg13_hv_pmos w=2u l=0.45u
* output stage (load: a row of RST gates + wire, ~50 fF)
xpu y   pug vdd vdd sg13_hv_pmos w=2u l=0.45u
xpd y   gp  vab vdd sg13_hv_pmos w=2u l=0.45u
xnd y   gn  vss vss sg13_hv_nmos w=1u l=0.45u
.ends ls_rst
