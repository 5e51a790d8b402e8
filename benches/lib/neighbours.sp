* Bench models of the array around the column pair (architecture F8): what the tiled array hangs
* on the pair's pins. Not IP; used by the whole-pair benches. Device sizes repeat cells/pixel.sp.

* Left neighbour of a column-0 pixel: its storage node S (59 fF cap_cmim) joins pd<r>0 through
* its MOD device in C mode; in T and I mode MOD is off and S(left) keeps what it held. Its two
* S inputs are read with their row, as column -1 reads them: sources on that column's vn and vp,
* drains through the row's selects on its bb line. Column -1 is not simulated; its vn, vp and bb
* line follow column 0's (nvx, pvx, bbx: ideal followers in the bench, a flat field moves every
* column alike), so S(left) sees the same read kicks as the S of column 1's pixels. With static
* gate loads there, a flat field read 35 to 45 mV of contrast in column 0 (whole3 C segment, tt).
.subckt left_nb pd modh bbx nvx pvx seln selpb vdd vss
XMOD sl modh pd vss sg13_hv_nmos w=0.3u l=0.45u
XCS  sl vss cap_cmim w=6.2u l=6.2u
XNS  ns sl nvx vss sg13_hv_nmos w=1u l=1.5u
XNSS bbx seln ns vss sg13_hv_nmos w=0.5u l=0.45u
XPS  ps sl pvx vdd sg13_hv_pmos w=1.5u l=1u
XPSS bbx selpb ps vdd sg13_hv_pmos w=0.5u l=0.45u
.ends left_nb

* Right neighbour of a column-1 pixel (column 2 of the array): its photodiode (bench model, light
* on ctl in nA) with the pixel's 32 fF PD cmim and its RST device from vrst on the row's RST line.
* Its two PD inputs are read with their row, as column 2 reads them: on a stand-in of column 2
* whose vn, vp and b line follow column 1's (nvx, pvx, bx), so pdr sees the same read kicks as
* the PD of the column's own pixels.
.subckt right_nb pdr rowrst vrst ctl bx nvx pvx seln selpb vdd vss
XRST vrst rowrst pdr vss sg13_hv_nmos w=1u l=1.5u
XPD  pdr vss ctl photodiode_ctl
XCPD pdr vss cap_cmim w=4.6u l=4.6u
XNP  np pdr nvx vss sg13_hv_nmos w=1u l=1.5u
XNPS bx seln np vss sg13_hv_nmos w=0.5u l=0.45u
XPP  pp pdr pvx vdd sg13_hv_pmos w=1.5u l=1u
XPPS bx selpb pp vdd sg13_hv_pmos w=0.5u l=0.45u
.ends right_nb
