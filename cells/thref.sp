.subckt thref vref thr0 thr0b thr1 thr1b thr2 thr2b thr3 thr3b ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b
+ tb0 tb0b tb1 tb1b tb2 tb2b tb3 tb3b tena tenab tenb tenbb vthr vtlo vtrima vtrimb vmid vdd vss
* One string of 675 equal rppd units from vss to vref, 1.778 mV a unit: threshold tap k at
* 18 k units (32.0 mV a code, code 5 = 160 mV, 40.0 mV at gain 4), trim tap j at 7 j units
* (12.444 mV, 3.111 mV at gain 4; vmid = tap 8, taps 0-16 the levels -8..+8). Every ratio is a
* ratio of unit counts. Two unit branches under a common top (77 units) gave the same ratios but
* cost the whole pair 1.65x the Newton iterations of the 375-unit single string before them.
* Unit 0.5 x 5 um, ~2.7 kohm: 0.66 uA from vref, taps <= 440 kohm (a 25 fF cap settles in
* ~11 ns) and below 0.5 V (single NMOS switches); one instance a unit, each its own draw.
* vtlo: the threshold's ground end through one always-on minimum NMOS
XMlo vtlo vdd vss vss sg13_hv_nmos w=0.3u l=0.45u

* ---- string
Xr0 vss s1 vss rppd w=0.5u l=5u
Xr1 s1 s2 vss rppd w=0.5u l=5u
Xr2 s2 s3 vss rppd w=0.5u l=5u
Xr3 s3 s4 vss rppd w=0.5u l=5u
Xr4 s4 s5 vss rppd w=0.5u l=5u
Xr5 s5 s6 vss rppd w=0.5u l=5u
Xr6 s6 t1 vss rppd w=0.5u l=5u
Xr7 t1 s8 vss rppd w=0.5u l=5u
Xr8 s8 s9 vss rppd w=0.5u l=5u
Xr9 s9 s10 vss rppd w=0.5u l=5u
Xr10 s10 s11 vss rppd w=0.5u l=5u
Xr11 s11 s12 vss rppd w=0.5u l=5u
Xr12 s12 s13 vss rppd w=0.5u l=5u
Xr13 s13 t2 vss rppd w=0.5u l=5u
Xr14 t2 s15 vss rppd w=0.5u l=5u
Xr15 s15 s16 vss rppd w=0.5u l=5u
Xr16 s16 s17 vss rppd w=0.5u l=5u
Xr17 s17 h1 vss rppd w=0.5u l=5u
Xr18 h1 s19 vss rppd w=0.5u l=5u
Xr19 s19 s20 vss rppd w=0.5u l=5u
Xr20 s20 t3 vss rppd w=0.5u l=5u
Xr21 t3 s22 vss rppd w=0.5u l=5u
Xr22 s22 s23 vss rppd w=0.5u l=5u
Xr23 s23 s24 vss rppd w=0.5u l=5u
Xr24 s24 s25 vss rppd w=0.5u l=5u
Xr25 s25 s26 vss rppd w=0.5u l=5u
Xr26 s26 s27 vss rppd w=0.5u l=5u
Xr27 s27 t4 vss rppd w=0.5u l=5u
Xr28 t4 s29 vss rppd w=0.5u l=5u
Xr29 s29 s30 vss rppd w=0.5u l=5u
Xr30 s30 s31 vss rppd w=0.5u l=5u
Xr31 s31 s32 vss rppd w=0.5u l=5u
Xr32 s32 s33 vss rppd w=0.5u l=5u
Xr33 s33 s34 vss rppd w=0.5u l=5u
Xr34 s34 t5 vss rppd w=0.5u l=5u
Xr35 t5 h2 vss rppd w=0.5u l=5u
Xr36 h2 s37 vss rppd w=0.5u l=5u
Xr37 s37 s38 vss rppd w=0.5u l=5u
Xr38 s38 s39 vss rppd w=0.5u l=5u
Xr39 s39 s40 vss rppd w=0.5u l=5u
Xr40 s40 s41 vss rppd w=0.5u l=5u
Xr41 s41 t6 vss rppd w=0.5u l=5u
Xr42 t6 s43 vss rppd w=0.5u l=5u
Xr43 s43 s44 vss rppd w=0.5u l=5u
Xr44 s44 s45 vss rppd w=0.5u l=5u
Xr45 s45 s46 vss rppd w=0.5u l=5u
Xr46 s46 s47 vss rppd w=0.5u l=5u
Xr47 s47 s48 vss rppd w=0.5u l=5u
Xr48 s48 t7 vss rppd w=0.5u l=5u
Xr49 t7 s50 vss rppd w=0.5u l=5u
Xr50 s50 s51 vss rppd w=0.5u l=5u
Xr51 s51 s52 vss rppd w=0.5u l=5u
Xr52 s52 s53 vss rppd w=0.5u l=5u
Xr53 s53 h3 vss rppd w=0.5u l=5u
Xr54 h3 s55 vss rppd w=0.5u l=5u
Xr55 s55 vmid vss rppd w=0.5u l=5u
Xr56 vmid s57 vss rppd w=0.5u l=5u
Xr57 s57 s58 vss rppd w=0.5u l=5u
Xr58 s58 s59 vss rppd w=0.5u l=5u
Xr59 s59 s60 vss rppd w=0.5u l=5u
Xr60 s60 s61 vss rppd w=0.5u l=5u
Xr61 s61 s62 vss rppd w=0.5u l=5u
Xr62 s62 t9 vss rppd w=0.5u l=5u
Xr63 t9 s64 vss rppd w=0.5u l=5u
Xr64 s64 s65 vss rppd w=0.5u l=5u
Xr65 s65 s66 vss rppd w=0.5u l=5u
Xr66 s66 s67 vss rppd w=0.5u l=5u
Xr67 s67 s68 vss rppd w=0.5u l=5u
Xr68 s68 s69 vss rppd w=0.5u l=5u
Xr69 s69 t10 vss rppd w=0.5u l=5u
Xr70 t10 s71 vss rppd w=0.5u l=5u
Xr71 s71 h4 vss rppd w=0.5u l=5u
Xr72 h4 s73 vss rppd w=0.5u l=5u
Xr73 s73 s74 vss rppd w=0.5u l=5u
Xr74 s74 s75 vss rppd w=0.5u l=5u
Xr75 s75 s76 vss rppd w=0.5u l=5u
Xr76 s76 t11 vss rppd w=0.5u l=5u
Xr77 t11 s78 vss rppd w=0.5u l=5u
Xr78 s78 s79 vss rppd w=0.5u l=5u
Xr79 s79 s80 vss rppd w=0.5u l=5u
Xr80 s80 s81 vss rppd w=0.5u l=5u
Xr81 s81 s82 vss rppd w=0.5u l=5u
Xr82 s82 s83 vss rppd w=0.5u l=5u
Xr83 s83 t12 vss rppd w=0.5u l=5u
Xr84 t12 s85 vss rppd w=0.5u l=5u
Xr85 s85 s86 vss rppd w=0.5u l=5u
Xr86 s86 s87 vss rppd w=0.5u l=5u
Xr87 s87 s88 vss rppd w=0.5u l=5u
Xr88 s88 s89 vss rppd w=0.5u l=5u
Xr89 s89 h5 vss rppd w=0.5u l=5u
Xr90 h5 t13 vss rppd w=0.5u l=5u
Xr91 t13 s92 vss rppd w=0.5u l=5u
Xr92 s92 s93 vss rppd w=0.5u l=5u
Xr93 s93 s94 vss rppd w=0.5u l=5u
Xr94 s94 s95 vss rppd w=0.5u l=5u
Xr95 s95 s96 vss rppd w=0.5u l=5u
Xr96 s96 s97 vss rppd w=0.5u l=5u
Xr97 s97 t14 vss rppd w=0.5u l=5u
Xr98 t14 s99 vss rppd w=0.5u l=5u
Xr99 s99 s100 vss rppd w=0.5u l=5u
Xr100 s100 s101 vss rppd w=0.5u l=5u
Xr101 s101 s102 vss rppd w=0.5u l=5u
Xr102 s102 s103 vss rppd w=0.5u l=5u
Xr103 s103 s104 vss rppd w=0.5u l=5u
Xr104 s104 t15 vss rppd w=0.5u l=5u
Xr105 t15 s106 vss rppd w=0.5u l=5u
Xr106 s106 s107 vss rppd w=0.5u l=5u
Xr107 s107 h6 vss rppd w=0.5u l=5u
Xr108 h6 s109 vss rppd w=0.5u l=5u
Xr109 s109 s110 vss rppd w=0.5u l=5u
Xr110 s110 s111 vss rppd w=0.5u l=5u
Xr111 s111 t16 vss rppd w=0.5u l=5u
Xr112 t16 s113 vss rppd w=0.5u l=5u
Xr113 s113 s114 vss rppd w=0.5u l=5u
Xr114 s114 s115 vss rppd w=0.5u l=5u
Xr115 s115 s116 vss rppd w=0.5u l=5u
Xr116 s116 s117 vss rppd w=0.5u l=5u
Xr117 s117 s118 vss rppd w=0.5u l=5u
Xr118 s118 s119 vss rppd w=0.5u l=5u
Xr119 s119 s120 vss rppd w=0.5u l=5u
Xr120 s120 s121 vss rppd w=0.5u l=5u
Xr121 s121 s122 vss rppd w=0.5u l=5u
Xr122 s122 s123 vss rppd w=0.5u l=5u
Xr123 s123 s124 vss rppd w=0.5u l=5u
Xr124 s124 s125 vss rppd w=0.5u l=5u
Xr125 s125 h7 vss rppd w=0.5u l=5u
Xr126 h7 s127 vss rppd w=0.5u l=5u
Xr127 s127 s128 vss rppd w=0.5u l=5u
Xr128 s128 s129 vss rppd w=0.5u l=5u
Xr129 s129 s130 vss rppd w=0.5u l=5u
Xr130 s130 s131 vss rppd w=0.5u l=5u
Xr131 s131 s132 vss rppd w=0.5u l=5u
Xr132 s132 s133 vss rppd w=0.5u l=5u
Xr133 s133 s134 vss rppd w=0.5u l=5u
Xr134 s134 s135 vss rppd w=0.5u l=5u
Xr135 s135 s136 vss rppd w=0.5u l=5u
Xr136 s136 s137 vss rppd w=0.5u l=5u
Xr137 s137 s138 vss rppd w=0.5u l=5u
Xr138 s138 s139 vss rppd w=0.5u l=5u
Xr139 s139 s140 vss rppd w=0.5u l=5u
Xr140 s140 s141 vss rppd w=0.5u l=5u
Xr141 s141 s142 vss rppd w=0.5u l=5u
Xr142 s142 s143 vss rppd w=0.5u l=5u
Xr143 s143 h8 vss rppd w=0.5u l=5u
Xr144 h8 s145 vss rppd w=0.5u l=5u
Xr145 s145 s146 vss rppd w=0.5u l=5u
Xr146 s146 s147 vss rppd w=0.5u l=5u
Xr147 s147 s148 vss rppd w=0.5u l=5u
Xr148 s148 s149 vss rppd w=0.5u l=5u
Xr149 s149 s150 vss rppd w=0.5u l=5u
Xr150 s150 s151 vss rppd w=0.5u l=5u
Xr151 s151 s152 vss rppd w=0.5u l=5u
Xr152 s152 s153 vss rppd w=0.5u l=5u
Xr153 s153 s154 vss rppd w=0.5u l=5u
Xr154 s154 s155 vss rppd w=0.5u l=5u
Xr155 s155 s156 vss rppd w=0.5u l=5u
Xr156 s156 s157 vss rppd w=0.5u l=5u
Xr157 s157 s158 vss rppd w=0.5u l=5u
Xr158 s158 s159 vss rppd w=0.5u l=5u
Xr159 s159 s160 vss rppd w=0.5u l=5u
Xr160 s160 s161 vss rppd w=0.5u l=5u
Xr161 s161 h9 vss rppd w=0.5u l=5u
Xr162 h9 s163 vss rppd w=0.5u l=5u
Xr163 s163 s164 vss rppd w=0.5u l=5u
Xr164 s164 s165 vss rppd w=0.5u l=5u
Xr165 s165 s166 vss rppd w=0.5u l=5u
Xr166 s166 s167 vss rppd w=0.5u l=5u
Xr167 s167 s168 vss rppd w=0.5u l=5u
Xr168 s168 s169 vss rppd w=0.5u l=5u
Xr169 s169 s170 vss rppd w=0.5u l=5u
Xr170 s170 s171 vss rppd w=0.5u l=5u
Xr171 s171 s172 vss rppd w=0.5u l=5u
Xr172 s172 s173 vss rppd w=0.5u l=5u
Xr173 s173 s174 vss rppd w=0.5u l=5u
Xr174 s174 s175 vss rppd w=0.5u l=5u
Xr175 s175 s176 vss rppd w=0.5u l=5u
Xr176 s176 s177 vss rppd w=0.5u l=5u
Xr177 s177 s178 vss rppd w=0.5u l=5u
Xr178 s178 s179 vss rppd w=0.5u l=5u
Xr179 s179 h10 vss rppd w=0.5u l=5u
Xr180 h10 s181 vss rppd w=0.5u l=5u
Xr181 s181 s182 vss rppd w=0.5u l=5u
Xr182 s182 s183 vss rppd w=0.5u l=5u
Xr183 s183 s184 vss rppd w=0.5u l=5u
Xr184 s184 s185 vss rppd w=0.5u l=5u
Xr185 s185 s186 vss rppd w=0.5u l=5u
Xr186 s186 s187 vss rppd w=0.5u l=5u
Xr187 s187 s188 vss rppd w=0.5u l=5u
Xr188 s188 s189 vss rppd w=0.5u l=5u
Xr189 s189 s190 vss rppd w=0.5u l=5u
Xr190 s190 s191 vss rppd w=0.5u l=5u
Xr191 s191 s192 vss rppd w=0.5u l=5u
Xr192 s192 s193 vss rppd w=0.5u l=5u
Xr193 s193 s194 vss rppd w=0.5u l=5u
Xr194 s194 s195 vss rppd w=0.5u l=5u
Xr195 s195 s196 vss rppd w=0.5u l=5u
Xr196 s196 s197 vss rppd w=0.5u l=5u
Xr197 s197 h11 vss rppd w=0.5u l=5u
Xr198 h11 s199 vss rppd w=0.5u l=5u
Xr199 s199 s200 vss rppd w=0.5u l=5u
Xr200 s200 s201 vss rppd w=0.5u l=5u
Xr201 s201 s202 vss rppd w=0.5u l=5u
Xr202 s202 s203 vss rppd w=0.5u l=5u
Xr203 s203 s204 vss rppd w=0.5u l=5u
Xr204 s204 s205 vss rppd w=0.5u l=5u
Xr205 s205 s206 vss rppd w=0.5u l=5u
Xr206 s206 s207 vss rppd w=0.5u l=5u
Xr207 s207 s208 vss rppd w=0.5u l=5u
Xr208 s208 s209 vss rppd w=0.5u l=5u
Xr209 s209 s210 vss rppd w=0.5u l=5u
Xr210 s210 s211 vss rppd w=0.5u l=5u
Xr211 s211 s212 vss rppd w=0.5u l=5u
Xr212 s212 s213 vss rppd w=0.5u l=5u
Xr213 s213 s214 vss rppd w=0.5u l=5u
Xr214 s214 s215 vss rppd w=0.5u l=5u
Xr215 s215 h12 vss rppd w=0.5u l=5u
Xr216 h12 s217 vss rppd w=0.5u l=5u
Xr217 s217 s218 vss rppd w=0.5u l=5u
Xr218 s218 s219 vss rppd w=0.5u l=5u
Xr219 s219 s220 vss rppd w=0.5u l=5u
Xr220 s220 s221 vss rppd w=0.5u l=5u
Xr221 s221 s222 vss rppd w=0.5u l=5u
Xr222 s222 s223 vss rppd w=0.5u l=5u
Xr223 s223 s224 vss rppd w=0.5u l=5u
Xr224 s224 s225 vss rppd w=0.5u l=5u
Xr225 s225 s226 vss rppd w=0.5u l=5u
Xr226 s226 s227 vss rppd w=0.5u l=5u
Xr227 s227 s228 vss rppd w=0.5u l=5u
Xr228 s228 s229 vss rppd w=0.5u l=5u
Xr229 s229 s230 vss rppd w=0.5u l=5u
Xr230 s230 s231 vss rppd w=0.5u l=5u
Xr231 s231 s232 vss rppd w=0.5u l=5u
Xr232 s232 s233 vss rppd w=0.5u l=5u
Xr233 s233 h13 vss rppd w=0.5u l=5u
Xr234 h13 s235 vss rppd w=0.5u l=5u
Xr235 s235 s236 vss rppd w=0.5u l=5u
Xr236 s236 s237 vss rppd w=0.5u l=5u
Xr237 s237 s238 vss rppd w=0.5u l=5u
Xr238 s238 s239 vss rppd w=0.5u l=5u
Xr239 s239 s240 vss rppd w=0.5u l=5u
Xr240 s240 s241 vss rppd w=0.5u l=5u
Xr241 s241 s242 vss rppd w=0.5u l=5u
Xr242 s242 s243 vss rppd w=0.5u l=5u
Xr243 s243 s244 vss rppd w=0.5u l=5u
Xr244 s244 s245 vss rppd w=0.5u l=5u
Xr245 s245 s246 vss rppd w=0.5u l=5u
Xr246 s246 s247 vss rppd w=0.5u l=5u
Xr247 s247 s248 vss rppd w=0.5u l=5u
Xr248 s248 s249 vss rppd w=0.5u l=5u
Xr249 s249 s250 vss rppd w=0.5u l=5u
Xr250 s250 s251 vss rppd w=0.5u l=5u
Xr251 s251 h14 vss rppd w=0.5u l=5u
Xr252 h14 s253 vss rppd w=0.5u l=5u
Xr253 s253 s254 vss rppd w=0.5u l=5u
Xr254 s254 s255 vss rppd w=0.5u l=5u
Xr255 s255 s256 vss rppd w=0.5u l=5u
Xr256 s256 s257 vss rppd w=0.5u l=5u
Xr257 s257 s258 vss rppd w=0.5u l=5u
Xr258 s258 s259 vss rppd w=0.5u l=5u
Xr259 s259 s260 vss rppd w=0.5u l=5u
Xr260 s260 s261 vss rppd w=0.5u l=5u
Xr261 s261 s262 vss rppd w=0.5u l=5u
Xr262 s262 s263 vss rppd w=0.5u l=5u
Xr263 s263 s264 vss rppd w=0.5u l=5u
Xr264 s264 s265 vss rppd w=0.5u l=5u
Xr265 s265 s266 vss rppd w=0.5u l=5u
Xr266 s266 s267 vss rppd w=0.5u l=5u
Xr267 s267 s268 vss rppd w=0.5u l=5u
Xr268 s268 s269 vss rppd w=0.5u l=5u
Xr269 s269 h15 vss rppd w=0.5u l=5u
Xr270 h15 s271 vss rppd w=0.5u l=5u
Xr271 s271 s272 vss rppd w=0.5u l=5u
Xr272 s272 s273 vss rppd w=0.5u l=5u
Xr273 s273 s274 vss rppd w=0.5u l=5u
Xr274 s274 s275 vss rppd w=0.5u l=5u
Xr275 s275 s276 vss rppd w=0.5u l=5u
Xr276 s276 s277 vss rppd w=0.5u l=5u
Xr277 s277 s278 vss rppd w=0.5u l=5u
Xr278 s278 s279 vss rppd w=0.5u l=5u
Xr279 s279 s280 vss rppd w=0.5u l=5u
Xr280 s280 s281 vss rppd w=0.5u l=5u
Xr281 s281 s282 vss rppd w=0.5u l=5u
Xr282 s282 s283 vss rppd w=0.5u l=5u
Xr283 s283 s284 vss rppd w=0.5u l=5u
Xr284 s284 s285 vss rppd w=0.5u l=5u
Xr285 s285 s286 vss rppd w=0.5u l=5u
Xr286 s286 s287 vss rppd w=0.5u l=5u
Xr287 s287 s288 vss rppd w=0.5u l=5u
Xr288 s288 s289 vss rppd w=0.5u l=5u
Xr289 s289 s290 vss rppd w=0.5u l=5u
Xr290 s290 s291 vss rppd w=0.5u l=5u
Xr291 s291 s292 vss rppd w=0.5u l=5u
Xr292 s292 s293 vss rppd w=0.5u l=5u
Xr293 s293 s294 vss rppd w=0.5u l=5u
Xr294 s294 s295 vss rppd w=0.5u l=5u
Xr295 s295 s296 vss rppd w=0.5u l=5u
Xr296 s296 s297 vss rppd w=0.5u l=5u
Xr297 s297 s298 vss rppd w=0.5u l=5u
Xr298 s298 s299 vss rppd w=0.5u l=5u
Xr299 s299 s300 vss rppd w=0.5u l=5u
Xr300 s300 s301 vss rppd w=0.5u l=5u
Xr301 s301 s302 vss rppd w=0.5u l=5u
Xr302 s302 s303 vss rppd w=0.5u l=5u
Xr303 s303 s304 vss rppd w=0.5u l=5u
Xr304 s304 s305 vss rppd w=0.5u l=5u
Xr305 s305 s306 vss rppd w=0.5u l=5u
Xr306 s306 s307 vss rppd w=0.5u l=5u
Xr307 s307 s308 vss rppd w=0.5u l=5u
Xr308 s308 s309 vss rppd w=0.5u l=5u
Xr309 s309 s310 vss rppd w=0.5u l=5u
Xr310 s310 s311 vss rppd w=0.5u l=5u
Xr311 s311 s312 vss rppd w=0.5u l=5u
Xr312 s312 s313 vss rppd w=0.5u l=5u
Xr313 s313 s314 vss rppd w=0.5u l=5u
Xr314 s314 s315 vss rppd w=0.5u l=5u
Xr315 s315 s316 vss rppd w=0.5u l=5u
Xr316 s316 s317 vss rppd w=0.5u l=5u
Xr317 s317 s318 vss rppd w=0.5u l=5u
Xr318 s318 s319 vss rppd w=0.5u l=5u
Xr319 s319 s320 vss rppd w=0.5u l=5u
Xr320 s320 s321 vss rppd w=0.5u l=5u
Xr321 s321 s322 vss rppd w=0.5u l=5u
Xr322 s322 s323 vss rppd w=0.5u l=5u
Xr323 s323 s324 vss rppd w=0.5u l=5u
Xr324 s324 s325 vss rppd w=0.5u l=5u
Xr325 s325 s326 vss rppd w=0.5u l=5u
Xr326 s326 s327 vss rppd w=0.5u l=5u
Xr327 s327 s328 vss rppd w=0.5u l=5u
Xr328 s328 s329 vss rppd w=0.5u l=5u
Xr329 s329 s330 vss rppd w=0.5u l=5u
Xr330 s330 s331 vss rppd w=0.5u l=5u
Xr331 s331 s332 vss rppd w=0.5u l=5u
Xr332 s332 s333 vss rppd w=0.5u l=5u
Xr333 s333 s334 vss rppd w=0.5u l=5u
Xr334 s334 s335 vss rppd w=0.5u l=5u
Xr335 s335 s336 vss rppd w=0.5u l=5u
Xr336 s336 s337 vss rppd w=0.5u l=5u
Xr337 s337 s338 vss rppd w=0.5u l=5u
Xr338 s338 s339 vss rppd w=0.5u l=5u
Xr339 s339 s340 vss rppd w=0.5u l=5u
Xr340 s340 s341 vss rppd w=0.5u l=5u
Xr341 s341 s342 vss rppd w=0.5u l=5u
Xr342 s342 s343 vss rppd w=0.5u l=5u
Xr343 s343 s344 vss rppd w=0.5u l=5u
Xr344 s344 s345 vss rppd w=0.5u l=5u
Xr345 s345 s346 vss rppd w=0.5u l=5u
Xr346 s346 s347 vss rppd w=0.5u l=5u
Xr347 s347 s348 vss rppd w=0.5u l=5u
Xr348 s348 s349 vss rppd w=0.5u l=5u
Xr349 s349 s350 vss rppd w=0.5u l=5u
Xr350 s350 s351 vss rppd w=0.5u l=5u
Xr351 s351 s352 vss rppd w=0.5u l=5u
Xr352 s352 s353 vss rppd w=0.5u l=5u
Xr353 s353 s354 vss rppd w=0.5u l=5u
Xr354 s354 s355 vss rppd w=0.5u l=5u
Xr355 s355 s356 vss rppd w=0.5u l=5u
Xr356 s356 s357 vss rppd w=0.5u l=5u
Xr357 s357 s358 vss rppd w=0.5u l=5u
Xr358 s358 s359 vss rppd w=0.5u l=5u
Xr359 s359 s360 vss rppd w=0.5u l=5u
Xr360 s360 s361 vss rppd w=0.5u l=5u
Xr361 s361 s362 vss rppd w=0.5u l=5u
Xr362 s362 s363 vss rppd w=0.5u l=5u
Xr363 s363 s364 vss rppd w=0.5u l=5u
Xr364 s364 s365 vss rppd w=0.5u l=5u
Xr365 s365 s366 vss rppd w=0.5u l=5u
Xr366 s366 s367 vss rppd w=0.5u l=5u
Xr367 s367 s368 vss rppd w=0.5u l=5u
Xr368 s368 s369 vss rppd w=0.5u l=5u
Xr369 s369 s370 vss rppd w=0.5u l=5u
Xr370 s370 s371 vss rppd w=0.5u l=5u
Xr371 s371 s372 vss rppd w=0.5u l=5u
Xr372 s372 s373 vss rppd w=0.5u l=5u
Xr373 s373 s374 vss rppd w=0.5u l=5u
Xr374 s374 s375 vss rppd w=0.5u l=5u
Xr375 s375 s376 vss rppd w=0.5u l=5u
Xr376 s376 s377 vss rppd w=0.5u l=5u
Xr377 s377 s378 vss rppd w=0.5u l=5u
Xr378 s378 s379 vss rppd w=0.5u l=5u
Xr379 s379 s380 vss rppd w=0.5u l=5u
Xr380 s380 s381 vss rppd w=0.5u l=5u
Xr381 s381 s382 vss rppd w=0.5u l=5u
Xr382 s382 s383 vss rppd w=0.5u l=5u
Xr383 s383 s384 vss rppd w=0.5u l=5u
Xr384 s384 s385 vss rppd w=0.5u l=5u
Xr385 s385 s386 vss rppd w=0.5u l=5u
Xr386 s386 s387 vss rppd w=0.5u l=5u
Xr387 s387 s388 vss rppd w=0.5u l=5u
Xr388 s388 s389 vss rppd w=0.5u l=5u
Xr389 s389 s390 vss rppd w=0.5u l=5u
Xr390 s390 s391 vss rppd w=0.5u l=5u
Xr391 s391 s392 vss rppd w=0.5u l=5u
Xr392 s392 s393 vss rppd w=0.5u l=5u
Xr393 s393 s394 vss rppd w=0.5u l=5u
Xr394 s394 s395 vss rppd w=0.5u l=5u
Xr395 s395 s396 vss rppd w=0.5u l=5u
Xr396 s396 s397 vss rppd w=0.5u l=5u
Xr397 s397 s398 vss rppd w=0.5u l=5u
Xr398 s398 s399 vss rppd w=0.5u l=5u
Xr399 s399 s400 vss rppd w=0.5u l=5u
Xr400 s400 s401 vss rppd w=0.5u l=5u
Xr401 s401 s402 vss rppd w=0.5u l=5u
Xr402 s402 s403 vss rppd w=0.5u l=5u
Xr403 s403 s404 vss rppd w=0.5u l=5u
Xr404 s404 s405 vss rppd w=0.5u l=5u
Xr405 s405 s406 vss rppd w=0.5u l=5u
Xr406 s406 s407 vss rppd w=0.5u l=5u
Xr407 s407 s408 vss rppd w=0.5u l=5u
Xr408 s408 s409 vss rppd w=0.5u l=5u
Xr409 s409 s410 vss rppd w=0.5u l=5u
Xr410 s410 s411 vss rppd w=0.5u l=5u
Xr411 s411 s412 vss rppd w=0.5u l=5u
Xr412 s412 s413 vss rppd w=0.5u l=5u
Xr413 s413 s414 vss rppd w=0.5u l=5u
Xr414 s414 s415 vss rppd w=0.5u l=5u
Xr415 s415 s416 vss rppd w=0.5u l=5u
Xr416 s416 s417 vss rppd w=0.5u l=5u
Xr417 s417 s418 vss rppd w=0.5u l=5u
Xr418 s418 s419 vss rppd w=0.5u l=5u
Xr419 s419 s420 vss rppd w=0.5u l=5u
Xr420 s420 s421 vss rppd w=0.5u l=5u
Xr421 s421 s422 vss rppd w=0.5u l=5u
Xr422 s422 s423 vss rppd w=0.5u l=5u
Xr423 s423 s424 vss rppd w=0.5u l=5u
Xr424 s424 s425 vss rppd w=0.5u l=5u
Xr425 s425 s426 vss rppd w=0.5u l=5u
Xr426 s426 s427 vss rppd w=0.5u l=5u
Xr427 s427 s428 vss rppd w=0.5u l=5u
Xr428 s428 s429 vss rppd w=0.5u l=5u
Xr429 s429 s430 vss rppd w=0.5u l=5u
Xr430 s430 s431 vss rppd w=0.5u l=5u
Xr431 s431 s432 vss rppd w=0.5u l=5u
Xr432 s432 s433 vss rppd w=0.5u l=5u
Xr433 s433 s434 vss rppd w=0.5u l=5u
Xr434 s434 s435 vss rppd w=0.5u l=5u
Xr435 s435 s436 vss rppd w=0.5u l=5u
Xr436 s436 s437 vss rppd w=0.5u l=5u
Xr437 s437 s438 vss rppd w=0.5u l=5u
Xr438 s438 s439 vss rppd w=0.5u l=5u
Xr439 s439 s440 vss rppd w=0.5u l=5u
Xr440 s440 s441 vss rppd w=0.5u l=5u
Xr441 s441 s442 vss rppd w=0.5u l=5u
Xr442 s442 s443 vss rppd w=0.5u l=5u
Xr443 s443 s444 vss rppd w=0.5u l=5u
Xr444 s444 s445 vss rppd w=0.5u l=5u
Xr445 s445 s446 vss rppd w=0.5u l=5u
Xr446 s446 s447 vss rppd w=0.5u l=5u
Xr447 s447 s448 vss rppd w=0.5u l=5u
Xr448 s448 s449 vss rppd w=0.5u l=5u
Xr449 s449 s450 vss rppd w=0.5u l=5u
Xr450 s450 s451 vss rppd w=0.5u l=5u
Xr451 s451 s452 vss rppd w=0.5u l=5u
Xr452 s452 s453 vss rppd w=0.5u l=5u
Xr453 s453 s454 vss rppd w=0.5u l=5u
Xr454 s454 s455 vss rppd w=0.5u l=5u
Xr455 s455 s456 vss rppd w=0.5u l=5u
Xr456 s456 s457 vss rppd w=0.5u l=5u
Xr457 s457 s458 vss rppd w=0.5u l=5u
Xr458 s458 s459 vss rppd w=0.5u l=5u
Xr459 s459 s460 vss rppd w=0.5u l=5u
Xr460 s460 s461 vss rppd w=0.5u l=5u
Xr461 s461 s462 vss rppd w=0.5u l=5u
Xr462 s462 s463 vss rppd w=0.5u l=5u
Xr463 s463 s464 vss rppd w=0.5u l=5u
Xr464 s464 s465 vss rppd w=0.5u l=5u
Xr465 s465 s466 vss rppd w=0.5u l=5u
Xr466 s466 s467 vss rppd w=0.5u l=5u
Xr467 s467 s468 vss rppd w=0.5u l=5u
Xr468 s468 s469 vss rppd w=0.5u l=5u
Xr469 s469 s470 vss rppd w=0.5u l=5u
Xr470 s470 s471 vss rppd w=0.5u l=5u
Xr471 s471 s472 vss rppd w=0.5u l=5u
Xr472 s472 s473 vss rppd w=0.5u l=5u
Xr473 s473 s474 vss rppd w=0.5u l=5u
Xr474 s474 s475 vss rppd w=0.5u l=5u
Xr475 s475 s476 vss rppd w=0.5u l=5u
Xr476 s476 s477 vss rppd w=0.5u l=5u
Xr477 s477 s478 vss rppd w=0.5u l=5u
Xr478 s478 s479 vss rppd w=0.5u l=5u
Xr479 s479 s480 vss rppd w=0.5u l=5u
Xr480 s480 s481 vss rppd w=0.5u l=5u
Xr481 s481 s482 vss rppd w=0.5u l=5u
Xr482 s482 s483 vss rppd w=0.5u l=5u
Xr483 s483 s484 vss rppd w=0.5u l=5u
Xr484 s484 s485 vss rppd w=0.5u l=5u
Xr485 s485 s486 vss rppd w=0.5u l=5u
Xr486 s486 s487 vss rppd w=0.5u l=5u
Xr487 s487 s488 vss rppd w=0.5u l=5u
Xr488 s488 s489 vss rppd w=0.5u l=5u
Xr489 s489 s490 vss rppd w=0.5u l=5u
Xr490 s490 s491 vss rppd w=0.5u l=5u
Xr491 s491 s492 vss rppd w=0.5u l=5u
Xr492 s492 s493 vss rppd w=0.5u l=5u
Xr493 s493 s494 vss rppd w=0.5u l=5u
Xr494 s494 s495 vss rppd w=0.5u l=5u
Xr495 s495 s496 vss rppd w=0.5u l=5u
Xr496 s496 s497 vss rppd w=0.5u l=5u
Xr497 s497 s498 vss rppd w=0.5u l=5u
Xr498 s498 s499 vss rppd w=0.5u l=5u
Xr499 s499 s500 vss rppd w=0.5u l=5u
Xr500 s500 s501 vss rppd w=0.5u l=5u
Xr501 s501 s502 vss rppd w=0.5u l=5u
Xr502 s502 s503 vss rppd w=0.5u l=5u
Xr503 s503 s504 vss rppd w=0.5u l=5u
Xr504 s504 s505 vss rppd w=0.5u l=5u
Xr505 s505 s506 vss rppd w=0.5u l=5u
Xr506 s506 s507 vss rppd w=0.5u l=5u
Xr507 s507 s508 vss rppd w=0.5u l=5u
Xr508 s508 s509 vss rppd w=0.5u l=5u
Xr509 s509 s510 vss rppd w=0.5u l=5u
Xr510 s510 s511 vss rppd w=0.5u l=5u
Xr511 s511 s512 vss rppd w=0.5u l=5u
Xr512 s512 s513 vss rppd w=0.5u l=5u
Xr513 s513 s514 vss rppd w=0.5u l=5u
Xr514 s514 s515 vss rppd w=0.5u l=5u
Xr515 s515 s516 vss rppd w=0.5u l=5u
Xr516 s516 s517 vss rppd w=0.5u l=5u
Xr517 s517 s518 vss rppd w=0.5u l=5u
Xr518 s518 s519 vss rppd w=0.5u l=5u
Xr519 s519 s520 vss rppd w=0.5u l=5u
Xr520 s520 s521 vss rppd w=0.5u l=5u
Xr521 s521 s522 vss rppd w=0.5u l=5u
Xr522 s522 s523 vss rppd w=0.5u l=5u
Xr523 s523 s524 vss rppd w=0.5u l=5u
Xr524 s524 s525 vss rppd w=0.5u l=5u
Xr525 s525 s526 vss rppd w=0.5u l=5u
Xr526 s526 s527 vss rppd w=0.5u l=5u
Xr527 s527 s528 vss rppd w=0.5u l=5u
Xr528 s528 s529 vss rppd w=0.5u l=5u
Xr529 s529 s530 vss rppd w=0.5u l=5u
Xr530 s530 s531 vss rppd w=0.5u l=5u
Xr531 s531 s532 vss rppd w=0.5u l=5u
Xr532 s532 s533 vss rppd w=0.5u l=5u
Xr533 s533 s534 vss rppd w=0.5u l=5u
Xr534 s534 s535 vss rppd w=0.5u l=5u
Xr535 s535 s536 vss rppd w=0.5u l=5u
Xr536 s536 s537 vss rppd w=0.5u l=5u
Xr537 s537 s538 vss rppd w=0.5u l=5u
Xr538 s538 s539 vss rppd w=0.5u l=5u
Xr539 s539 s540 vss rppd w=0.5u l=5u
Xr540 s540 s541 vss rppd w=0.5u l=5u
Xr541 s541 s542 vss rppd w=0.5u l=5u
Xr542 s542 s543 vss rppd w=0.5u l=5u
Xr543 s543 s544 vss rppd w=0.5u l=5u
Xr544 s544 s545 vss rppd w=0.5u l=5u
Xr545 s545 s546 vss rppd w=0.5u l=5u
Xr546 s546 s547 vss rppd w=0.5u l=5u
Xr547 s547 s548 vss rppd w=0.5u l=5u
Xr548 s548 s549 vss rppd w=0.5u l=5u
Xr549 s549 s550 vss rppd w=0.5u l=5u
Xr550 s550 s551 vss rppd w=0.5u l=5u
Xr551 s551 s552 vss rppd w=0.5u l=5u
Xr552 s552 s553 vss rppd w=0.5u l=5u
Xr553 s553 s554 vss rppd w=0.5u l=5u
Xr554 s554 s555 vss rppd w=0.5u l=5u
Xr555 s555 s556 vss rppd w=0.5u l=5u
Xr556 s556 s557 vss rppd w=0.5u l=5u
Xr557 s557 s558 vss rppd w=0.5u l=5u
Xr558 s558 s559 vss rppd w=0.5u l=5u
Xr559 s559 s560 vss rppd w=0.5u l=5u
Xr560 s560 s561 vss rppd w=0.5u l=5u
Xr561 s561 s562 vss rppd w=0.5u l=5u
Xr562 s562 s563 vss rppd w=0.5u l=5u
Xr563 s563 s564 vss rppd w=0.5u l=5u
Xr564 s564 s565 vss rppd w=0.5u l=5u
Xr565 s565 s566 vss rppd w=0.5u l=5u
Xr566 s566 s567 vss rppd w=0.5u l=5u
Xr567 s567 s568 vss rppd w=0.5u l=5u
Xr568 s568 s569 vss rppd w=0.5u l=5u
Xr569 s569 s570 vss rppd w=0.5u l=5u
Xr570 s570 s571 vss rppd w=0.5u l=5u
Xr571 s571 s572 vss rppd w=0.5u l=5u
Xr572 s572 s573 vss rppd w=0.5u l=5u
Xr573 s573 s574 vss rppd w=0.5u l=5u
Xr574 s574 s575 vss rppd w=0.5u l=5u
Xr575 s575 s576 vss rppd w=0.5u l=5u
Xr576 s576 s577 vss rppd w=0.5u l=5u
Xr577 s577 s578 vss rppd w=0.5u l=5u
Xr578 s578 s579 vss rppd w=0.5u l=5u
Xr579 s579 s580 vss rppd w=0.5u l=5u
Xr580 s580 s581 vss rppd w=0.5u l=5u
Xr581 s581 s582 vss rppd w=0.5u l=5u
Xr582 s582 s583 vss rppd w=0.5u l=5u
Xr583 s583 s584 vss rppd w=0.5u l=5u
Xr584 s584 s585 vss rppd w=0.5u l=5u
Xr585 s585 s586 vss rppd w=0.5u l=5u
Xr586 s586 s587 vss rppd w=0.5u l=5u
Xr587 s587 s588 vss rppd w=0.5u l=5u
Xr588 s588 s589 vss rppd w=0.5u l=5u
Xr589 s589 s590 vss rppd w=0.5u l=5u
Xr590 s590 s591 vss rppd w=0.5u l=5u
Xr591 s591 s592 vss rppd w=0.5u l=5u
Xr592 s592 s593 vss rppd w=0.5u l=5u
Xr593 s593 s594 vss rppd w=0.5u l=5u
Xr594 s594 s595 vss rppd w=0.5u l=5u
Xr595 s595 s596 vss rppd w=0.5u l=5u
Xr596 s596 s597 vss rppd w=0.5u l=5u
Xr597 s597 s598 vss rppd w=0.5u l=5u
Xr598 s598 s599 vss rppd w=0.5u l=5u
Xr599 s599 s600 vss rppd w=0.5u l=5u
Xr600 s600 s601 vss rppd w=0.5u l=5u
Xr601 s601 s602 vss rppd w=0.5u l=5u
Xr602 s602 s603 vss rppd w=0.5u l=5u
Xr603 s603 s604 vss rppd w=0.5u l=5u
Xr604 s604 s605 vss rppd w=0.5u l=5u
Xr605 s605 s606 vss rppd w=0.5u l=5u
Xr606 s606 s607 vss rppd w=0.5u l=5u
Xr607 s607 s608 vss rppd w=0.5u l=5u
Xr608 s608 s609 vss rppd w=0.5u l=5u
Xr609 s609 s610 vss rppd w=0.5u l=5u
Xr610 s610 s611 vss rppd w=0.5u l=5u
Xr611 s611 s612 vss rppd w=0.5u l=5u
Xr612 s612 s613 vss rppd w=0.5u l=5u
Xr613 s613 s614 vss rppd w=0.5u l=5u
Xr614 s614 s615 vss rppd w=0.5u l=5u
Xr615 s615 s616 vss rppd w=0.5u l=5u
Xr616 s616 s617 vss rppd w=0.5u l=5u
Xr617 s617 s618 vss rppd w=0.5u l=5u
Xr618 s618 s619 vss rppd w=0.5u l=5u
Xr619 s619 s620 vss rppd w=0.5u l=5u
Xr620 s620 s621 vss rppd w=0.5u l=5u
Xr621 s621 s622 vss rppd w=0.5u l=5u
Xr622 s622 s623 vss rppd w=0.5u l=5u
Xr623 s623 s624 vss rppd w=0.5u l=5u
Xr624 s624 s625 vss rppd w=0.5u l=5u
Xr625 s625 s626 vss rppd w=0.5u l=5u
Xr626 s626 s627 vss rppd w=0.5u l=5u
Xr627 s627 s628 vss rppd w=0.5u l=5u
Xr628 s628 s629 vss rppd w=0.5u l=5u
Xr629 s629 s630 vss rppd w=0.5u l=5u
Xr630 s630 s631 vss rppd w=0.5u l=5u
Xr631 s631 s632 vss rppd w=0.5u l=5u
Xr632 s632 s633 vss rppd w=0.5u l=5u
Xr633 s633 s634 vss rppd w=0.5u l=5u
Xr634 s634 s635 vss rppd w=0.5u l=5u
Xr635 s635 s636 vss rppd w=0.5u l=5u
Xr636 s636 s637 vss rppd w=0.5u l=5u
Xr637 s637 s638 vss rppd w=0.5u l=5u
Xr638 s638 s639 vss rppd w=0.5u l=5u
Xr639 s639 s640 vss rppd w=0.5u l=5u
Xr640 s640 s641 vss rppd w=0.5u l=5u
Xr641 s641 s642 vss rppd w=0.5u l=5u
Xr642 s642 s643 vss rppd w=0.5u l=5u
Xr643 s643 s644 vss rppd w=0.5u l=5u
Xr644 s644 s645 vss rppd w=0.5u l=5u
Xr645 s645 s646 vss rppd w=0.5u l=5u
Xr646 s646 s647 vss rppd w=0.5u l=5u
Xr647 s647 s648 vss rppd w=0.5u l=5u
Xr648 s648 s649 vss rppd w=0.5u l=5u
Xr649 s649 s650 vss rppd w=0.5u l=5u
Xr650 s650 s651 vss rppd w=0.5u l=5u
Xr651 s651 s652 vss rppd w=0.5u l=5u
Xr652 s652 s653 vss rppd w=0.5u l=5u
Xr653 s653 s654 vss rppd w=0.5u l=5u
Xr654 s654 s655 vss rppd w=0.5u l=5u
Xr655 s655 s656 vss rppd w=0.5u l=5u
Xr656 s656 s657 vss rppd w=0.5u l=5u
Xr657 s657 s658 vss rppd w=0.5u l=5u
Xr658 s658 s659 vss rppd w=0.5u l=5u
Xr659 s659 s660 vss rppd w=0.5u l=5u
Xr660 s660 s661 vss rppd w=0.5u l=5u
Xr661 s661 s662 vss rppd w=0.5u l=5u
Xr662 s662 s663 vss rppd w=0.5u l=5u
Xr663 s663 s664 vss rppd w=0.5u l=5u
Xr664 s664 s665 vss rppd w=0.5u l=5u
Xr665 s665 s666 vss rppd w=0.5u l=5u
Xr666 s666 s667 vss rppd w=0.5u l=5u
Xr667 s667 s668 vss rppd w=0.5u l=5u
Xr668 s668 s669 vss rppd w=0.5u l=5u
Xr669 s669 s670 vss rppd w=0.5u l=5u
Xr670 s670 s671 vss rppd w=0.5u l=5u
Xr671 s671 s672 vss rppd w=0.5u l=5u
Xr672 s672 s673 vss rppd w=0.5u l=5u
Xr673 s673 s674 vss rppd w=0.5u l=5u
Xr674 s674 vref vss rppd w=0.5u l=5u

* ---- threshold mux
xmt vss h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 thr0 thr0b thr1 thr1b thr2 thr2b thr3 thr3b vthr vss thref_mux16

* ---- trim muxes: code c < 8 is tap c (level c-8), c >= 8 tap c+1 (level c-7); enable low is vmid
xma vss t1 t2 t3 t4 t5 t6 t7 t9 t10 t11 t12 t13 t14 t15 t16 ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b ma vss thref_mux16
XMtea vtrima tena ma vss sg13_hv_nmos w=0.3u l=0.45u
XMtma vtrima tenab vmid vss sg13_hv_nmos w=0.3u l=0.45u
xmb vss t1 t2 t3 t4 t5 t6 t7 t9 t10 t11 t12 t13 t14 t15 t16 tb0 tb0b tb1 tb1b tb2 tb2b tb3 tb3b mb vss thref_mux16
XMteb vtrimb tenb mb vss sg13_hv_nmos w=0.3u l=0.45u
XMtmb vtrimb tenbb vmid vss sg13_hv_nmos w=0.3u l=0.45u
.ends thref

* 16:1 binary tree of minimum NMOS switches: s0 (LSB) picks within pairs, s3 last.
.subckt thref_mux16 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 s0 s0b s1 s1b s2 s2b s3 s3b y vss
XM0_0a l1_0 s0b i0 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_0b l1_0 s0 i1 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_1a l1_1 s0b i2 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_1b l1_1 s0 i3 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_2a l1_2 s0b i4 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_2b l1_2 s0 i5 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_3a l1_3 s0b i6 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_3b l1_3 s0 i7 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_4a l1_4 s0b i8 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_4b l1_4 s0 i9 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_5a l1_5 s0b i10 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_5b l1_5 s0 i11 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_6a l1_6 s0b i12 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_6b l1_6 s0 i13 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_7a l1_7 s0b i14 vss sg13_hv_nmos w=0.3u l=0.45u
XM0_7b l1_7 s0 i15 vss sg13_hv_nmos w=0.3u l=0.45u
XM1_0a l2_0 s1b l1_0 vss sg13_hv_nmos w=0.3u l=0.45u
XM1_0b l2_0 s1 l1_1 vss sg13_hv_nmos w=0.3u l=0.45u
XM1_1a l2_1 s1b l1_2 vss sg13_hv_nmos w=0.3u l=0.45u
XM1_1b l2_1 s1 l1_3 vss sg13_hv_nmos w=0.3u l=0.45u
XM1_2a l2_2 s1b l1_4 vss sg13_hv_nmos w=0.3u l=0.45u
XM1_2b l2_2 s1 l1_5 vss sg13_hv_nmos w=0.3u l=0.45u
XM1_3a l2_3 s1b l1_6 vss sg13_hv_nmos w=0.3u l=0.45u
XM1_3b l2_3 s1 l1_7 vss sg13_hv_nmos w=0.3u l=0.45u
XM2_0a l3_0 s2b l2_0 vss sg13_hv_nmos w=0.3u l=0.45u
XM2_0b l3_0 s2 l2_1 vss sg13_hv_nmos w=0.3u l=0.45u
XM2_1a l3_1 s2b l2_2 vss sg13_hv_nmos w=0.3u l=0.45u
XM2_1b l3_1 s2 l2_3 vss sg13_hv_nmos w=0.3u l=0.45u
XM3_0a y s3b l3_0 vss sg13_hv_nmos w=0.3u l=0.45u
XM3_0b y s3 l3_1 vss sg13_hv_nmos w=0.3u l=0.45u
.ends thref_mux16
