* Bench models of the array around the column pair (architecture F8): what the tiled array hangs
* on the pair's pins. Not IP; used by the whole-pair benches. Device sizes repeat cells/pixel.sp.

* Left neighbour of a column-0 pixel: its storage node S (100 fF cap_cmim) joins pd<r>0 through
* its MOD device in C mode, and its two S-input gates load S. In T and I mode MOD is off and
* S(left) keeps what it held; it loads pd<r>0 only by the MOD device's junction then.
.subckt left_nb pd modh vdd vss
XMOD sl modh pd vss sg13_hv_nmos w=0.3u l=0.45u
XCS  sl vss cap_cmim w=8.1u l=8.1u
* the neighbour's S inputs as gate load (MOS capacitors: their channels sit on column -1's own
* common-source lines, which are not modelled)
XNS  vss sl vss vss sg13_hv_nmos w=1u l=1.5u
XPS  vdd sl vdd vdd sg13_hv_pmos w=1.5u l=1u
.ends left_nb

* Right neighbour of a column-1 pixel (column 2 of the array): its photodiode (bench model, light
* on ctl in nA), its RST device from vrst on the row's RST line, and the gate load of its PD
* inputs (MOS capacitors; column 2's own lines are not modelled).
.subckt right_nb pdr rowrst vrst ctl vdd vss
XRST vrst rowrst pdr vss sg13_hv_nmos w=1u l=1.5u
XPD  pdr vss ctl photodiode_ctl
XNP  vss pdr vss vss sg13_hv_nmos w=1u l=1.5u
XPP  vdd pdr vdd vdd sg13_hv_pmos w=1.5u l=1u
.ends right_nb
