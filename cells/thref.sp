* thref: threshold and trim levels for the Bectra event generator (both columns).
* 375 equal rppd units from vref (1.20 V) to vss: 3.200 mV per unit, ~1.2 uA (unit ~2.7 kohm,
* w = 0.5 um, l = 5 um: ~9.7 squares at 260 ohm/sq plus the heads).
* vthr  = tap 10*thr (thr<3:0>, 16 codes, 32 mV per code at the VGA's threshold cap, 8 mV
*         input-referred at gain 4)
* vtlo  = tap 0 (the ground end)
* vtrimX = tap 4*trimX (12.8 mV per code, 3.200 mV input-referred at gain 4) when ten is high,
*         the mid tap (30 units = 7.5 codes) when ten is low; X = a (column 0), b (column 1)
* vmid  = the mid tap, the trim cap's rest level: trim reach -30..+30 units = +-24 mV at gain 4.
* Taps and every mux node stay below 0.5 V: single NMOS switches (Vgs >= 2.5 V), 16:1 binary trees.
* Tap impedance <= 250 kohm: a 25 fF cap settles in ~10 ns through the tree.
*
* Ports (doc/interfaces.md):
.subckt thref vref thr0 thr0b thr1 thr1b thr2 thr2b thr3 thr3b ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b
+ tb0 tb0b tb1 tb1b tb2 tb2b tb3 tb3b ten tenb vthr vtlo vtrima vtrimb vmid vdd vss
* vtlo: the string's ground end, through one always-on minimum NMOS (a real path, a few kohm)
XMlo vtlo vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
* the string: unit i runs from tap i to tap i+1 (tap 0 = vss, tap 375 = vref); one instance
* per unit so that each has its own mismatch draw; tap 30 is the port vmid
Xr0 vss t1 vss rppd w=0.5u l=5u
Xr1 t1 t2 vss rppd w=0.5u l=5u
Xr2 t2 t3 vss rppd w=0.5u l=5u
Xr3 t3 t4 vss rppd w=0.5u l=5u
Xr4 t4 t5 vss rppd w=0.5u l=5u
Xr5 t5 t6 vss rppd w=0.5u l=5u
Xr6 t6 t7 vss rppd w=0.5u l=5u
Xr7 t7 t8 vss rppd w=0.5u l=5u
Xr8 t8 t9 vss rppd w=0.5u l=5u
Xr9 t9 t10 vss rppd w=0.5u l=5u
Xr10 t10 t11 vss rppd w=0.5u l=5u
Xr11 t11 t12 vss rppd w=0.5u l=5u
Xr12 t12 t13 vss rppd w=0.5u l=5u
Xr13 t13 t14 vss rppd w=0.5u l=5u
Xr14 t14 t15 vss rppd w=0.5u l=5u
Xr15 t15 t16 vss rppd w=0.5u l=5u
Xr16 t16 t17 vss rppd w=0.5u l=5u
Xr17 t17 t18 vss rppd w=0.5u l=5u
Xr18 t18 t19 vss rppd w=0.5u l=5u
Xr19 t19 t20 vss rppd w=0.5u l=5u
Xr20 t20 t21 vss rppd w=0.5u l=5u
Xr21 t21 t22 vss rppd w=0.5u l=5u
Xr22 t22 t23 vss rppd w=0.5u l=5u
Xr23 t23 t24 vss rppd w=0.5u l=5u
Xr24 t24 t25 vss rppd w=0.5u l=5u
Xr25 t25 t26 vss rppd w=0.5u l=5u
Xr26 t26 t27 vss rppd w=0.5u l=5u
Xr27 t27 t28 vss rppd w=0.5u l=5u
Xr28 t28 t29 vss rppd w=0.5u l=5u
Xr29 t29 vmid vss rppd w=0.5u l=5u
Xr30 vmid t31 vss rppd w=0.5u l=5u
Xr31 t31 t32 vss rppd w=0.5u l=5u
Xr32 t32 t33 vss rppd w=0.5u l=5u
Xr33 t33 t34 vss rppd w=0.5u l=5u
Xr34 t34 t35 vss rppd w=0.5u l=5u
Xr35 t35 t36 vss rppd w=0.5u l=5u
Xr36 t36 t37 vss rppd w=0.5u l=5u
Xr37 t37 t38 vss rppd w=0.5u l=5u
Xr38 t38 t39 vss rppd w=0.5u l=5u
Xr39 t39 t40 vss rppd w=0.5u l=5u
Xr40 t40 t41 vss rppd w=0.5u l=5u
Xr41 t41 t42 vss rppd w=0.5u l=5u
Xr42 t42 t43 vss rppd w=0.5u l=5u
Xr43 t43 t44 vss rppd w=0.5u l=5u
Xr44 t44 t45 vss rppd w=0.5u l=5u
Xr45 t45 t46 vss rppd w=0.5u l=5u
Xr46 t46 t47 vss rppd w=0.5u l=5u
Xr47 t47 t48 vss rppd w=0.5u l=5u
Xr48 t48 t49 vss rppd w=0.5u l=5u
Xr49 t49 t50 vss rppd w=0.5u l=5u
Xr50 t50 t51 vss rppd w=0.5u l=5u
Xr51 t51 t52 vss rppd w=0.5u l=5u
Xr52 t52 t53 vss rppd w=0.5u l=5u
Xr53 t53 t54 vss rppd w=0.5u l=5u
Xr54 t54 t55 vss rppd w=0.5u l=5u
Xr55 t55 t56 vss rppd w=0.5u l=5u
Xr56 t56 t57 vss rppd w=0.5u l=5u
Xr57 t57 t58 vss rppd w=0.5u l=5u
Xr58 t58 t59 vss rppd w=0.5u l=5u
Xr59 t59 t60 vss rppd w=0.5u l=5u
Xr60 t60 t61 vss rppd w=0.5u l=5u
Xr61 t61 t62 vss rppd w=0.5u l=5u
Xr62 t62 t63 vss rppd w=0.5u l=5u
Xr63 t63 t64 vss rppd w=0.5u l=5u
Xr64 t64 t65 vss rppd w=0.5u l=5u
Xr65 t65 t66 vss rppd w=0.5u l=5u
Xr66 t66 t67 vss rppd w=0.5u l=5u
Xr67 t67 t68 vss rppd w=0.5u l=5u
Xr68 t68 t69 vss rppd w=0.5u l=5u
Xr69 t69 t70 vss rppd w=0.5u l=5u
Xr70 t70 t71 vss rppd w=0.5u l=5u
Xr71 t71 t72 vss rppd w=0.5u l=5u
Xr72 t72 t73 vss rppd w=0.5u l=5u
Xr73 t73 t74 vss rppd w=0.5u l=5u
Xr74 t74 t75 vss rppd w=0.5u l=5u
Xr75 t75 t76 vss rppd w=0.5u l=5u
Xr76 t76 t77 vss rppd w=0.5u l=5u
Xr77 t77 t78 vss rppd w=0.5u l=5u
Xr78 t78 t79 vss rppd w=0.5u l=5u
Xr79 t79 t80 vss rppd w=0.5u l=5u
Xr80 t80 t81 vss rppd w=0.5u l=5u
Xr81 t81 t82 vss rppd w=0.5u l=5u
Xr82 t82 t83 vss rppd w=0.5u l=5u
Xr83 t83 t84 vss rppd w=0.5u l=5u
Xr84 t84 t85 vss rppd w=0.5u l=5u
Xr85 t85 t86 vss rppd w=0.5u l=5u
Xr86 t86 t87 vss rppd w=0.5u l=5u
Xr87 t87 t88 vss rppd w=0.5u l=5u
Xr88 t88 t89 vss rppd w=0.5u l=5u
Xr89 t89 t90 vss rppd w=0.5u l=5u
Xr90 t90 t91 vss rppd w=0.5u l=5u
Xr91 t91 t92 vss rppd w=0.5u l=5u
Xr92 t92 t93 vss rppd w=0.5u l=5u
Xr93 t93 t94 vss rppd w=0.5u l=5u
Xr94 t94 t95 vss rppd w=0.5u l=5u
Xr95 t95 t96 vss rppd w=0.5u l=5u
Xr96 t96 t97 vss rppd w=0.5u l=5u
Xr97 t97 t98 vss rppd w=0.5u l=5u
Xr98 t98 t99 vss rppd w=0.5u l=5u
Xr99 t99 t100 vss rppd w=0.5u l=5u
Xr100 t100 t101 vss rppd w=0.5u l=5u
Xr101 t101 t102 vss rppd w=0.5u l=5u
Xr102 t102 t103 vss rppd w=0.5u l=5u
Xr103 t103 t104 vss rppd w=0.5u l=5u
Xr104 t104 t105 vss rppd w=0.5u l=5u
Xr105 t105 t106 vss rppd w=0.5u l=5u
Xr106 t106 t107 vss rppd w=0.5u l=5u
Xr107 t107 t108 vss rppd w=0.5u l=5u
Xr108 t108 t109 vss rppd w=0.5u l=5u
Xr109 t109 t110 vss rppd w=0.5u l=5u
Xr110 t110 t111 vss rppd w=0.5u l=5u
Xr111 t111 t112 vss rppd w=0.5u l=5u
Xr112 t112 t113 vss rppd w=0.5u l=5u
Xr113 t113 t114 vss rppd w=0.5u l=5u
Xr114 t114 t115 vss rppd w=0.5u l=5u
Xr115 t115 t116 vss rppd w=0.5u l=5u
Xr116 t116 t117 vss rppd w=0.5u l=5u
Xr117 t117 t118 vss rppd w=0.5u l=5u
Xr118 t118 t119 vss rppd w=0.5u l=5u
Xr119 t119 t120 vss rppd w=0.5u l=5u
Xr120 t120 t121 vss rppd w=0.5u l=5u
Xr121 t121 t122 vss rppd w=0.5u l=5u
Xr122 t122 t123 vss rppd w=0.5u l=5u
Xr123 t123 t124 vss rppd w=0.5u l=5u
Xr124 t124 t125 vss rppd w=0.5u l=5u
Xr125 t125 t126 vss rppd w=0.5u l=5u
Xr126 t126 t127 vss rppd w=0.5u l=5u
Xr127 t127 t128 vss rppd w=0.5u l=5u
Xr128 t128 t129 vss rppd w=0.5u l=5u
Xr129 t129 t130 vss rppd w=0.5u l=5u
Xr130 t130 t131 vss rppd w=0.5u l=5u
Xr131 t131 t132 vss rppd w=0.5u l=5u
Xr132 t132 t133 vss rppd w=0.5u l=5u
Xr133 t133 t134 vss rppd w=0.5u l=5u
Xr134 t134 t135 vss rppd w=0.5u l=5u
Xr135 t135 t136 vss rppd w=0.5u l=5u
Xr136 t136 t137 vss rppd w=0.5u l=5u
Xr137 t137 t138 vss rppd w=0.5u l=5u
Xr138 t138 t139 vss rppd w=0.5u l=5u
Xr139 t139 t140 vss rppd w=0.5u l=5u
Xr140 t140 t141 vss rppd w=0.5u l=5u
Xr141 t141 t142 vss rppd w=0.5u l=5u
Xr142 t142 t143 vss rppd w=0.5u l=5u
Xr143 t143 t144 vss rppd w=0.5u l=5u
Xr144 t144 t145 vss rppd w=0.5u l=5u
Xr145 t145 t146 vss rppd w=0.5u l=5u
Xr146 t146 t147 vss rppd w=0.5u l=5u
Xr147 t147 t148 vss rppd w=0.5u l=5u
Xr148 t148 t149 vss rppd w=0.5u l=5u
Xr149 t149 t150 vss rppd w=0.5u l=5u
Xr150 t150 t151 vss rppd w=0.5u l=5u
Xr151 t151 t152 vss rppd w=0.5u l=5u
Xr152 t152 t153 vss rppd w=0.5u l=5u
Xr153 t153 t154 vss rppd w=0.5u l=5u
Xr154 t154 t155 vss rppd w=0.5u l=5u
Xr155 t155 t156 vss rppd w=0.5u l=5u
Xr156 t156 t157 vss rppd w=0.5u l=5u
Xr157 t157 t158 vss rppd w=0.5u l=5u
Xr158 t158 t159 vss rppd w=0.5u l=5u
Xr159 t159 t160 vss rppd w=0.5u l=5u
Xr160 t160 t161 vss rppd w=0.5u l=5u
Xr161 t161 t162 vss rppd w=0.5u l=5u
Xr162 t162 t163 vss rppd w=0.5u l=5u
Xr163 t163 t164 vss rppd w=0.5u l=5u
Xr164 t164 t165 vss rppd w=0.5u l=5u
Xr165 t165 t166 vss rppd w=0.5u l=5u
Xr166 t166 t167 vss rppd w=0.5u l=5u
Xr167 t167 t168 vss rppd w=0.5u l=5u
Xr168 t168 t169 vss rppd w=0.5u l=5u
Xr169 t169 t170 vss rppd w=0.5u l=5u
Xr170 t170 t171 vss rppd w=0.5u l=5u
Xr171 t171 t172 vss rppd w=0.5u l=5u
Xr172 t172 t173 vss rppd w=0.5u l=5u
Xr173 t173 t174 vss rppd w=0.5u l=5u
Xr174 t174 t175 vss rppd w=0.5u l=5u
Xr175 t175 t176 vss rppd w=0.5u l=5u
Xr176 t176 t177 vss rppd w=0.5u l=5u
Xr177 t177 t178 vss rppd w=0.5u l=5u
Xr178 t178 t179 vss rppd w=0.5u l=5u
Xr179 t179 t180 vss rppd w=0.5u l=5u
Xr180 t180 t181 vss rppd w=0.5u l=5u
Xr181 t181 t182 vss rppd w=0.5u l=5u
Xr182 t182 t183 vss rppd w=0.5u l=5u
Xr183 t183 t184 vss rppd w=0.5u l=5u
Xr184 t184 t185 vss rppd w=0.5u l=5u
Xr185 t185 t186 vss rppd w=0.5u l=5u
Xr186 t186 t187 vss rppd w=0.5u l=5u
Xr187 t187 t188 vss rppd w=0.5u l=5u
Xr188 t188 t189 vss rppd w=0.5u l=5u
Xr189 t189 t190 vss rppd w=0.5u l=5u
Xr190 t190 t191 vss rppd w=0.5u l=5u
Xr191 t191 t192 vss rppd w=0.5u l=5u
Xr192 t192 t193 vss rppd w=0.5u l=5u
Xr193 t193 t194 vss rppd w=0.5u l=5u
Xr194 t194 t195 vss rppd w=0.5u l=5u
Xr195 t195 t196 vss rppd w=0.5u l=5u
Xr196 t196 t197 vss rppd w=0.5u l=5u
Xr197 t197 t198 vss rppd w=0.5u l=5u
Xr198 t198 t199 vss rppd w=0.5u l=5u
Xr199 t199 t200 vss rppd w=0.5u l=5u
Xr200 t200 t201 vss rppd w=0.5u l=5u
Xr201 t201 t202 vss rppd w=0.5u l=5u
Xr202 t202 t203 vss rppd w=0.5u l=5u
Xr203 t203 t204 vss rppd w=0.5u l=5u
Xr204 t204 t205 vss rppd w=0.5u l=5u
Xr205 t205 t206 vss rppd w=0.5u l=5u
Xr206 t206 t207 vss rppd w=0.5u l=5u
Xr207 t207 t208 vss rppd w=0.5u l=5u
Xr208 t208 t209 vss rppd w=0.5u l=5u
Xr209 t209 t210 vss rppd w=0.5u l=5u
Xr210 t210 t211 vss rppd w=0.5u l=5u
Xr211 t211 t212 vss rppd w=0.5u l=5u
Xr212 t212 t213 vss rppd w=0.5u l=5u
Xr213 t213 t214 vss rppd w=0.5u l=5u
Xr214 t214 t215 vss rppd w=0.5u l=5u
Xr215 t215 t216 vss rppd w=0.5u l=5u
Xr216 t216 t217 vss rppd w=0.5u l=5u
Xr217 t217 t218 vss rppd w=0.5u l=5u
Xr218 t218 t219 vss rppd w=0.5u l=5u
Xr219 t219 t220 vss rppd w=0.5u l=5u
Xr220 t220 t221 vss rppd w=0.5u l=5u
Xr221 t221 t222 vss rppd w=0.5u l=5u
Xr222 t222 t223 vss rppd w=0.5u l=5u
Xr223 t223 t224 vss rppd w=0.5u l=5u
Xr224 t224 t225 vss rppd w=0.5u l=5u
Xr225 t225 t226 vss rppd w=0.5u l=5u
Xr226 t226 t227 vss rppd w=0.5u l=5u
Xr227 t227 t228 vss rppd w=0.5u l=5u
Xr228 t228 t229 vss rppd w=0.5u l=5u
Xr229 t229 t230 vss rppd w=0.5u l=5u
Xr230 t230 t231 vss rppd w=0.5u l=5u
Xr231 t231 t232 vss rppd w=0.5u l=5u
Xr232 t232 t233 vss rppd w=0.5u l=5u
Xr233 t233 t234 vss rppd w=0.5u l=5u
Xr234 t234 t235 vss rppd w=0.5u l=5u
Xr235 t235 t236 vss rppd w=0.5u l=5u
Xr236 t236 t237 vss rppd w=0.5u l=5u
Xr237 t237 t238 vss rppd w=0.5u l=5u
Xr238 t238 t239 vss rppd w=0.5u l=5u
Xr239 t239 t240 vss rppd w=0.5u l=5u
Xr240 t240 t241 vss rppd w=0.5u l=5u
Xr241 t241 t242 vss rppd w=0.5u l=5u
Xr242 t242 t243 vss rppd w=0.5u l=5u
Xr243 t243 t244 vss rppd w=0.5u l=5u
Xr244 t244 t245 vss rppd w=0.5u l=5u
Xr245 t245 t246 vss rppd w=0.5u l=5u
Xr246 t246 t247 vss rppd w=0.5u l=5u
Xr247 t247 t248 vss rppd w=0.5u l=5u
Xr248 t248 t249 vss rppd w=0.5u l=5u
Xr249 t249 t250 vss rppd w=0.5u l=5u
Xr250 t250 t251 vss rppd w=0.5u l=5u
Xr251 t251 t252 vss rppd w=0.5u l=5u
Xr252 t252 t253 vss rppd w=0.5u l=5u
Xr253 t253 t254 vss rppd w=0.5u l=5u
Xr254 t254 t255 vss rppd w=0.5u l=5u
Xr255 t255 t256 vss rppd w=0.5u l=5u
Xr256 t256 t257 vss rppd w=0.5u l=5u
Xr257 t257 t258 vss rppd w=0.5u l=5u
Xr258 t258 t259 vss rppd w=0.5u l=5u
Xr259 t259 t260 vss rppd w=0.5u l=5u
Xr260 t260 t261 vss rppd w=0.5u l=5u
Xr261 t261 t262 vss rppd w=0.5u l=5u
Xr262 t262 t263 vss rppd w=0.5u l=5u
Xr263 t263 t264 vss rppd w=0.5u l=5u
Xr264 t264 t265 vss rppd w=0.5u l=5u
Xr265 t265 t266 vss rppd w=0.5u l=5u
Xr266 t266 t267 vss rppd w=0.5u l=5u
Xr267 t267 t268 vss rppd w=0.5u l=5u
Xr268 t268 t269 vss rppd w=0.5u l=5u
Xr269 t269 t270 vss rppd w=0.5u l=5u
Xr270 t270 t271 vss rppd w=0.5u l=5u
Xr271 t271 t272 vss rppd w=0.5u l=5u
Xr272 t272 t273 vss rppd w=0.5u l=5u
Xr273 t273 t274 vss rppd w=0.5u l=5u
Xr274 t274 t275 vss rppd w=0.5u l=5u
Xr275 t275 t276 vss rppd w=0.5u l=5u
Xr276 t276 t277 vss rppd w=0.5u l=5u
Xr277 t277 t278 vss rppd w=0.5u l=5u
Xr278 t278 t279 vss rppd w=0.5u l=5u
Xr279 t279 t280 vss rppd w=0.5u l=5u
Xr280 t280 t281 vss rppd w=0.5u l=5u
Xr281 t281 t282 vss rppd w=0.5u l=5u
Xr282 t282 t283 vss rppd w=0.5u l=5u
Xr283 t283 t284 vss rppd w=0.5u l=5u
Xr284 t284 t285 vss rppd w=0.5u l=5u
Xr285 t285 t286 vss rppd w=0.5u l=5u
Xr286 t286 t287 vss rppd w=0.5u l=5u
Xr287 t287 t288 vss rppd w=0.5u l=5u
Xr288 t288 t289 vss rppd w=0.5u l=5u
Xr289 t289 t290 vss rppd w=0.5u l=5u
Xr290 t290 t291 vss rppd w=0.5u l=5u
Xr291 t291 t292 vss rppd w=0.5u l=5u
Xr292 t292 t293 vss rppd w=0.5u l=5u
Xr293 t293 t294 vss rppd w=0.5u l=5u
Xr294 t294 t295 vss rppd w=0.5u l=5u
Xr295 t295 t296 vss rppd w=0.5u l=5u
Xr296 t296 t297 vss rppd w=0.5u l=5u
Xr297 t297 t298 vss rppd w=0.5u l=5u
Xr298 t298 t299 vss rppd w=0.5u l=5u
Xr299 t299 t300 vss rppd w=0.5u l=5u
Xr300 t300 t301 vss rppd w=0.5u l=5u
Xr301 t301 t302 vss rppd w=0.5u l=5u
Xr302 t302 t303 vss rppd w=0.5u l=5u
Xr303 t303 t304 vss rppd w=0.5u l=5u
Xr304 t304 t305 vss rppd w=0.5u l=5u
Xr305 t305 t306 vss rppd w=0.5u l=5u
Xr306 t306 t307 vss rppd w=0.5u l=5u
Xr307 t307 t308 vss rppd w=0.5u l=5u
Xr308 t308 t309 vss rppd w=0.5u l=5u
Xr309 t309 t310 vss rppd w=0.5u l=5u
Xr310 t310 t311 vss rppd w=0.5u l=5u
Xr311 t311 t312 vss rppd w=0.5u l=5u
Xr312 t312 t313 vss rppd w=0.5u l=5u
Xr313 t313 t314 vss rppd w=0.5u l=5u
Xr314 t314 t315 vss rppd w=0.5u l=5u
Xr315 t315 t316 vss rppd w=0.5u l=5u
Xr316 t316 t317 vss rppd w=0.5u l=5u
Xr317 t317 t318 vss rppd w=0.5u l=5u
Xr318 t318 t319 vss rppd w=0.5u l=5u
Xr319 t319 t320 vss rppd w=0.5u l=5u
Xr320 t320 t321 vss rppd w=0.5u l=5u
Xr321 t321 t322 vss rppd w=0.5u l=5u
Xr322 t322 t323 vss rppd w=0.5u l=5u
Xr323 t323 t324 vss rppd w=0.5u l=5u
Xr324 t324 t325 vss rppd w=0.5u l=5u
Xr325 t325 t326 vss rppd w=0.5u l=5u
Xr326 t326 t327 vss rppd w=0.5u l=5u
Xr327 t327 t328 vss rppd w=0.5u l=5u
Xr328 t328 t329 vss rppd w=0.5u l=5u
Xr329 t329 t330 vss rppd w=0.5u l=5u
Xr330 t330 t331 vss rppd w=0.5u l=5u
Xr331 t331 t332 vss rppd w=0.5u l=5u
Xr332 t332 t333 vss rppd w=0.5u l=5u
Xr333 t333 t334 vss rppd w=0.5u l=5u
Xr334 t334 t335 vss rppd w=0.5u l=5u
Xr335 t335 t336 vss rppd w=0.5u l=5u
Xr336 t336 t337 vss rppd w=0.5u l=5u
Xr337 t337 t338 vss rppd w=0.5u l=5u
Xr338 t338 t339 vss rppd w=0.5u l=5u
Xr339 t339 t340 vss rppd w=0.5u l=5u
Xr340 t340 t341 vss rppd w=0.5u l=5u
Xr341 t341 t342 vss rppd w=0.5u l=5u
Xr342 t342 t343 vss rppd w=0.5u l=5u
Xr343 t343 t344 vss rppd w=0.5u l=5u
Xr344 t344 t345 vss rppd w=0.5u l=5u
Xr345 t345 t346 vss rppd w=0.5u l=5u
Xr346 t346 t347 vss rppd w=0.5u l=5u
Xr347 t347 t348 vss rppd w=0.5u l=5u
Xr348 t348 t349 vss rppd w=0.5u l=5u
Xr349 t349 t350 vss rppd w=0.5u l=5u
Xr350 t350 t351 vss rppd w=0.5u l=5u
Xr351 t351 t352 vss rppd w=0.5u l=5u
Xr352 t352 t353 vss rppd w=0.5u l=5u
Xr353 t353 t354 vss rppd w=0.5u l=5u
Xr354 t354 t355 vss rppd w=0.5u l=5u
Xr355 t355 t356 vss rppd w=0.5u l=5u
Xr356 t356 t357 vss rppd w=0.5u l=5u
Xr357 t357 t358 vss rppd w=0.5u l=5u
Xr358 t358 t359 vss rppd w=0.5u l=5u
Xr359 t359 t360 vss rppd w=0.5u l=5u
Xr360 t360 t361 vss rppd w=0.5u l=5u
Xr361 t361 t362 vss rppd w=0.5u l=5u
Xr362 t362 t363 vss rppd w=0.5u l=5u
Xr363 t363 t364 vss rppd w=0.5u l=5u
Xr364 t364 t365 vss rppd w=0.5u l=5u
Xr365 t365 t366 vss rppd w=0.5u l=5u
Xr366 t366 t367 vss rppd w=0.5u l=5u
Xr367 t367 t368 vss rppd w=0.5u l=5u
Xr368 t368 t369 vss rppd w=0.5u l=5u
Xr369 t369 t370 vss rppd w=0.5u l=5u
Xr370 t370 t371 vss rppd w=0.5u l=5u
Xr371 t371 t372 vss rppd w=0.5u l=5u
Xr372 t372 t373 vss rppd w=0.5u l=5u
Xr373 t373 t374 vss rppd w=0.5u l=5u
Xr374 t374 vref vss rppd w=0.5u l=5u
* threshold mux: taps 0, 10, ..., 150
xmt vss t10 t20 vmid t40 t50 t60 t70 t80 t90 t100 t110 t120 t130 t140 t150 thr0 thr0b thr1 thr1b thr2 thr2b thr3 thr3b vthr vss thref_mux16
* trim muxes: taps 0, 4, ..., 60, then the ten select (mid tap when ten is low)
xma vss t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b ma vss thref_mux16
XMtea vtrima ten ma vss sg13_hv_nmos w=0.3u l=0.45u
XMtma vtrima tenb vmid vss sg13_hv_nmos w=0.3u l=0.45u
xmb vss t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 tb0 tb0b tb1 tb1b tb2 tb2b tb3 tb3b mb vss thref_mux16
XMteb vtrimb ten mb vss sg13_hv_nmos w=0.3u l=0.45u
XMtmb vtrimb tenb vmid vss sg13_hv_nmos w=0.3u l=0.45u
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
