.subckt ota inp inn outp outn cmref vbn vbp vdd vss az azb
xcore inp inn outp outn vcm vbn vbp vdd vss ota_core
* The CMFB node is DC-floating and converges over az cycles, its error falling to
* Cr/(Cr+Cc+Cg) ~ 1/3 per cycle. Benches and the column's priming frame give it ~10 cycles.
xcm   outp outn vcm cmref vbn az azb vss ota_cmfb
.ends ota

* folded-cascode core, PMOS input
.subckt ota_core inp inn outp outn vcm vbn vbp vdd vss
* tail: 4 units, 2 uA
XMtail tail vbp vdd vdd sg13_hv_pmos w=4u l=4u m=4
* input pair: weak inversion for gm/I ~ 28/V
* 8 um^2 keeps Cgs ~ 15 fF on the VGA summing node (budget 50 fF). The bulk is on the common
* source (own n-well) for input headroom.
XM1 fa inp tail tail sg13_hv_pmos w=8u l=1u
XM2 fb inn tail tail sg13_hv_pmos w=8u l=1u
* fold sinks from the CMFB: 4 units, 2 uA (1 uA input + 1 uA cascode branch)
* l = 4 um for output resistance and low 1/f
XMsa fa vcm vss vss sg13_hv_nmos w=1u l=4u m=4
XMsb fb vcm vss vss sg13_hv_nmos w=1u l=4u m=4
* NMOS cascodes: wide and short (weak inversion, small Vgs, pole at the fold node > 100 MHz)
XMna outn vcn fa vss sg13_hv_nmos w=4u l=1u
XMnb outp vcn fb vss sg13_hv_nmos w=4u l=1u
* top sources: 2 units, 1 uA
XMpa ta vbp vdd vdd sg13_hv_pmos w=4u l=4u m=2
XMpb tb vbp vdd vdd sg13_hv_pmos w=4u l=4u m=2
* PMOS cascodes
XMqa outn vcp ta vdd sg13_hv_pmos w=8u l=1u
XMqb outp vcp tb vdd sg13_hv_pmos w=8u l=1u
* cascode levels, 0.5 uA each
* A long thin diode in strong inversion (Vgs ~ Vth + 0.4) against the weak-inversion cascode
* leaves ~0.3 V across each current source.
XMbcn vcn vbp vdd vdd sg13_hv_pmos w=4u l=4u
XMdcn vcn vcn vss vss sg13_hv_nmos w=0.5u l=20u
XMbcp vcp vbn vss vss sg13_hv_nmos w=1u l=4u
XMdcp vcp vcp vdd vdd sg13_hv_pmos w=1u l=16u
.ends ota_core

* switched-capacitor CMFB (Castello)
.subckt ota_cmfb outp outn vcm cmref vbn az azb vss
* sense caps Cc, refresh caps Cr, ~10 fF
* Small because they load the outputs; their ratio is not critical.
XCcp outp vcm cap_cmim w=2.5u l=2.5u
XCcn outn vcm cap_cmim w=2.5u l=2.5u
XCrp rpt rpb cap_cmim w=2.5u l=2.5u
XCrn rnt rnb cap_cmim w=2.5u l=2.5u
* single minimum NMOS switches: every node is <= 1.6 V, Vgs >= 1.4 V at 3.0 V
* Cr takes cmref - vbn on az and goes across Cc on azb, so the output common mode settles at
* cmref when the fold sinks sit at vbn.
XMs1 rpt az cmref vss sg13_hv_nmos w=0.3u l=0.45u
XMs2 rpb az vbn vss sg13_hv_nmos w=0.3u l=0.45u
XMs3 rnt az cmref vss sg13_hv_nmos w=0.3u l=0.45u
XMs4 rnb az vbn vss sg13_hv_nmos w=0.3u l=0.45u
XMs5 rpt azb outp vss sg13_hv_nmos w=0.3u l=0.45u
XMs6 rpb azb vcm vss sg13_hv_nmos w=0.3u l=0.45u
XMs7 rnt azb outn vss sg13_hv_nmos w=0.3u l=0.45u
XMs8 rnb azb vcm vss sg13_hv_nmos w=0.3u l=0.45u
.ends ota_cmfb
