.subckt column b0 bb0 b1 bb1 vn vp
+ phw phwb phl phlb wr wrb tseln tselpb tstep tbase
+ az azb ca cab cb cbb thp thpb clk clkb g0 g0b g1 g1b
+ vthr vtlo vtrim vmid vbn vbp pe0 pe0b pe1 pe1b q qb vdd vss
Xext b0 bb0 b1 bb1 vn vp vmax vmin phw phwb phl phlb wr wrb tseln tselpb tstep tbase vbn vbp pe0 pe0b pe1 pe1b vdd vss ext
Xvga vmax vmin outp outn az azb ca cab cb cbb thp thpb g0 g0b g1 g1b vthr vtlo vtrim vmid vbn vbp vdd vss vga
Xcmp outp outn clk clkb q qb vbp vdd vss comp
.ends column
