.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.subckt ls_dn a y vddl vdd vss
* hv inverter on vddl
* Its PMOS gate may sit at vdd, above its vddl source; the PMOS is then simply off.
xn  m  a  vss  vss  sg13_hv_nmos w=1u l=0.45u
xp  m  a  vddl vddl sg13_hv_pmos w=2u l=0.45u
* stdcell inverter restores edge and polarity
xi  y  m  vddl vss  sg13g2_inv_1
.ends ls_dn
