* rows124 - load of the 124 undrawn rows of a 128-row column on its four branch lines and
* its common-source lines vn and vp.
* Each line sees one NMOS and one PMOS select drain per row of its parity: 62 rows per line.
* The select devices are the pixel's (sg13_hv w=0.5u l=0.45u), kit m=62, gates held off
* (NMOS gate at vss, PMOS gate at vdd); their far sides meet on one floating node per line,
* the stand-in for the deselected input devices' drains.  Wire: 128 rows x 24 um = 3.1 mm
* of Metal2/3 per line at ~0.16 fF/um, ~0.5 pF, drawn as a kit cap_cmim (18.2 x 18.2 um) to
* vss, since the wire estimate is what it stands for.
.subckt rows124 b0 bb0 b1 bb1 vn vp vdd vss
xn0  b0  vss b0x  vss sg13_hv_nmos w=0.5u l=0.45u m=62
xp0  b0  vdd b0x  vdd sg13_hv_pmos w=0.5u l=0.45u m=62
xn1  bb0 vss bb0x vss sg13_hv_nmos w=0.5u l=0.45u m=62
xp1  bb0 vdd bb0x vdd sg13_hv_pmos w=0.5u l=0.45u m=62
xn2  b1  vss b1x  vss sg13_hv_nmos w=0.5u l=0.45u m=62
xp2  b1  vdd b1x  vdd sg13_hv_pmos w=0.5u l=0.45u m=62
xn3  bb1 vss bb1x vss sg13_hv_nmos w=0.5u l=0.45u m=62
xp3  bb1 vdd bb1x vdd sg13_hv_pmos w=0.5u l=0.45u m=62
* wire estimate, 0.5 pF per line
xw0  b0  vss cap_cmim w=18.2u l=18.2u
xw1  bb0 vss cap_cmim w=18.2u l=18.2u
xw2  b1  vss cap_cmim w=18.2u l=18.2u
xw3  bb1 vss cap_cmim w=18.2u l=18.2u
* vn and vp of the 124 rows: 248 input sources each (devices off, drains floating) and the
* line wire, as in benches/tie.sp
xvnl vnx vss vn vss sg13_hv_nmos w=1u l=1.5u m=248
xvpl vpx vdd vp vdd sg13_hv_pmos w=1.5u l=1u m=248
xvnw vn vss cap_cmim w=18.2u l=18.2u
xvpw vp vss cap_cmim w=18.2u l=18.2u
.ends rows124
