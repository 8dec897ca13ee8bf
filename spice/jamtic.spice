* Jamtic top level: the DTC macro with estimated wire loads

* hand-written blocks above the leaf cells
.include bias.spice
.include code_reg.spice
.include dac_string.spice
.include dac_select.spice
.include dac_buffer.spice
.include ramp_core.spice
.include phase_gen.spice

.subckt jamtic VDD VSS VREF IBIAS CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OUT
+ OUT_DIV2 CLK_SEQ

* bias and timing supply
Xbias VSS IBIAS enb_core ib_ramp ib_buf ib_cmp ib_reg bias
Xreg VDD VSS VREF en_core enb_core ib_reg VDDT vddt_reg

* code path
Xcode VDD VSS clk_code enb_core CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 g0 g1 g2 g3 g4 g5 g6 g7
+ code_reg
Xstring VREF VSS en_core vth t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68
+ t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92
+ t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113
+ t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129 t130 t131 t132
+ t133 t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148 t149 t150 t151
+ t152 t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167 t168 t169 t170
+ t171 t172 t173 t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186 t187 t188 t189
+ t190 t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205 t206 t207 t208
+ t209 t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224 t225 t226 t227
+ t228 t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243 t244 t245 t246
+ t247 t248 t249 t250 t251 t252 t253 t254 t255 dac_string
Xselect VDD VSS g0 g1 g2 g3 g4 g5 g6 g7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41
+ t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65
+ t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89
+ t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110
+ t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129
+ t130 t131 t132 t133 t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148
+ t149 t150 t151 t152 t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167
+ t168 t169 t170 t171 t172 t173 t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186
+ t187 t188 t189 t190 t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205
+ t206 t207 t208 t209 t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224
+ t225 t226 t227 t228 t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243
+ t244 t245 t246 t247 t248 t249 t250 t251 t252 t253 t254 t255 vdac dac_select
Xbuffer VDD VSS en_core enb_core ib_buf vdac vres dac_buffer

* ramp, comparator and phases
Xramp VDD VDDT VSS en_core enb_core ib_ramp ib_cmp vres vth ramp_on share share_b eq cmp ramp_core
Xphase VDD VDDT VSS CLK EN cmp ramp_on share share_b eq en_core enb_core clk_code OUT OUT_DIV2 CLK_SEQ phase_gen

* estimated wire loads
* About 0.1 fF/um of routing on metal 2 and 3 over the planned floorplan: the code bus and
* enables cross the macro (100 to 300 um), the analog nets stay short beside their blocks.
Cw_vdac vdac VSS 8f
Cw_vres vres VSS 10f
Cw_vth vth VSS 12f
Cw_cmp cmp VSS 3f
Cw_ramp_on ramp_on VSS 4f
Cw_share share VSS 4f
Cw_share_b share_b VSS 4f
Cw_eq eq VSS 3f
Cw_en en_core VSS 30f
Cw_enb enb_core VSS 30f
Cw_clk_code clk_code VSS 15f
Cw_ib_ramp ib_ramp VSS 10f
Cw_ib_buf ib_buf VSS 10f
Cw_ib_cmp ib_cmp VSS 10f
Cw_ib_reg ib_reg VSS 10f
Cw_g0 g0 VSS 15f
Cw_g1 g1 VSS 15f
Cw_g2 g2 VSS 15f
Cw_g3 g3 VSS 15f
Cw_g4 g4 VSS 15f
Cw_g5 g5 VSS 15f
Cw_g6 g6 VSS 15f
Cw_g7 g7 VSS 15f
.ends jamtic
