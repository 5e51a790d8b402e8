* ls_dn - level shifter vdd -> vddl (1.2 V logic), no static current.
* a (vdd levels) -> y = a at vddl levels.
* An hv inverter on vddl takes the vdd-level input (the hv PMOS gate may sit at vdd above
* its vddl source: it is then simply off), then the sg13g2 stdcell inverter sg13g2_inv_1 on
* vddl restores the edge and the polarity (so y = a, like ls_up).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.subckt ls_dn a y vddl vdd vss
xn  m  a  vss  vss  sg13_hv_nmos w=1u l=0.45u
xp  m  a  vddl vddl sg13_hv_pmos w=2u l=0.45u
xi  y  m  vddl vss  sg13g2_inv_1
.ends ls_dn
