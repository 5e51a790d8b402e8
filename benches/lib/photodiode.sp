* photodiode - bench model of the pixel photodiode (not product IP).
* Junction: the kit's n+/p-substrate diffusion junction of an sg13_hv_nmos (PSP juncap:
* 40 fingers of w=1u, drain = source = gate = pd, bulk = vss, so no channel current):
* ~28 fF at 1.4 V reverse, dark current ~10 fA at 27 C and ~0.25 pA at 85 C.
* (diodes.lib's dantenna, the other n+/p-sub junction in the kit, has a soft-breakdown
* tail of ~110 pA at 27 C and ~410 pA at 85 C at 1.4 V for 42 um^2 -- more than the 30 pA
* photocurrents that matter here -- so it is not used.)
* Photocurrent out of pd:
*   constant light:       xpd pd vss photodiode iph=30p
*   light that changes:   xpd pd vss ctl photodiode_ctl   with v(ctl) in volts = photocurrent
*                         in nA (e.g. a PWL voltage source on ctl per pixel).
.subckt photodiode pd vss iph=30p
xj  pd pd pd vss sg13_hv_nmos w=40u l=0.45u ng=40
iph pd vss dc {iph}
.ends photodiode

.subckt photodiode_ctl pd vss ctl
xj  pd pd pd vss sg13_hv_nmos w=40u l=0.45u ng=40
bph pd vss i={1n*v(ctl)}
.ends photodiode_ctl
