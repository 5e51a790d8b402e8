* placeholder
.subckt pixel pd pdr b bb vn vp rst sp mod seln selpb vrst vdd vss
.ends
