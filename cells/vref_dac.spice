* Vref DAC, 174-unit res_high_po ladder with a 64:1 NMOS tree mux

.subckt vref_dac VDD VDDQ VSS c0 c1 c2 c3 c4 c5 vref

* ladder
* Every unit is the same 5.73 x 3.0 um body, so head resistance and
* temperature drift cancel in the ratio. About 243 ohm a unit at tt gives
* 42 kohm and 28 uA, which stays under 50 uA at ff -40 C with resistors
* low. 17 um2 a unit puts the body mismatch near 0.5 % of a step.
XR1 t1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR2 t2 t1 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR3 t3 t2 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR4 t4 t3 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR5 t5 t4 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR6 t6 t5 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR7 t7 t6 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR8 t8 t7 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR9 t9 t8 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR10 t10 t9 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR11 t11 t10 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR12 t12 t11 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR13 t13 t12 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR14 t14 t13 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR15 t15 t14 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR16 t16 t15 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR17 t17 t16 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR18 t18 t17 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR19 t19 t18 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR20 t20 t19 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR21 t21 t20 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR22 t22 t21 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR23 t23 t22 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR24 t24 t23 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR25 t25 t24 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR26 t26 t25 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR27 t27 t26 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR28 t28 t27 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR29 t29 t28 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR30 t30 t29 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR31 t31 t30 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR32 t32 t31 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR33 t33 t32 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR34 t34 t33 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR35 t35 t34 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR36 t36 t35 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR37 t37 t36 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR38 t38 t37 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR39 t39 t38 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR40 t40 t39 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR41 t41 t40 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR42 t42 t41 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR43 t43 t42 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR44 t44 t43 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR45 t45 t44 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR46 t46 t45 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR47 t47 t46 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR48 t48 t47 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR49 t49 t48 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR50 t50 t49 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR51 t51 t50 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR52 t52 t51 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR53 t53 t52 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR54 t54 t53 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR55 t55 t54 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR56 t56 t55 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR57 t57 t56 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR58 t58 t57 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR59 t59 t58 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR60 t60 t59 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR61 t61 t60 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR62 t62 t61 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR63 t63 t62 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR64 t64 t63 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR65 t65 t64 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR66 t66 t65 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR67 t67 t66 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR68 t68 t67 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR69 t69 t68 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR70 t70 t69 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR71 t71 t70 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR72 t72 t71 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR73 t73 t72 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR74 t74 t73 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR75 t75 t74 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR76 t76 t75 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR77 t77 t76 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR78 t78 t77 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR79 t79 t78 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR80 t80 t79 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR81 t81 t80 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR82 t82 t81 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR83 t83 t82 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR84 t84 t83 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR85 t85 t84 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR86 t86 t85 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR87 t87 t86 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR88 t88 t87 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR89 t89 t88 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR90 t90 t89 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR91 t91 t90 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR92 t92 t91 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR93 t93 t92 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR94 t94 t93 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR95 t95 t94 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR96 t96 t95 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR97 t97 t96 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR98 t98 t97 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR99 t99 t98 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR100 t100 t99 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR101 t101 t100 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR102 t102 t101 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR103 t103 t102 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR104 t104 t103 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR105 t105 t104 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR106 t106 t105 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR107 t107 t106 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR108 t108 t107 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR109 t109 t108 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR110 t110 t109 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR111 t111 t110 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR112 t112 t111 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR113 t113 t112 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR114 t114 t113 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR115 t115 t114 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR116 t116 t115 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR117 t117 t116 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR118 t118 t117 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR119 t119 t118 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR120 t120 t119 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR121 t121 t120 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR122 t122 t121 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR123 t123 t122 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR124 t124 t123 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR125 t125 t124 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR126 t126 t125 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR127 t127 t126 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR128 t128 t127 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR129 t129 t128 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR130 t130 t129 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR131 t131 t130 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR132 t132 t131 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR133 t133 t132 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR134 t134 t133 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR135 t135 t134 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR136 t136 t135 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR137 t137 t136 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR138 t138 t137 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR139 t139 t138 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR140 t140 t139 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR141 t141 t140 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR142 t142 t141 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR143 t143 t142 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR144 t144 t143 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR145 t145 t144 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR146 t146 t145 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR147 t147 t146 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR148 t148 t147 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR149 t149 t148 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR150 t150 t149 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR151 t151 t150 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR152 t152 t151 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR153 t153 t152 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR154 t154 t153 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR155 t155 t154 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR156 t156 t155 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR157 t157 t156 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR158 t158 t157 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR159 t159 t158 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR160 t160 t159 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR161 t161 t160 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR162 t162 t161 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR163 t163 t162 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR164 t164 t163 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR165 t165 t164 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR166 t166 t165 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR167 t167 t166 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR168 t168 t167 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR169 t169 t168 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR170 t170 t169 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR171 t171 t170 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR172 t172 t171 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR173 t173 t172 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0
XR174 VDDQ t173 VSS sky130_fd_pr__res_high_po w=5.73 l=3.0

* code buffers
* Each bit is buffered on VDD into a true and a complement line that run the
* length of the mux. Wn 1 / Wp 2 drives the 32 gates and the wire in about 0.1 ns.
Xbufn0 VDD VSS c0 sel0n vref_dac_inv
Xbufp0 VDD VSS sel0n sel0 vref_dac_inv
Xbufn1 VDD VSS c1 sel1n vref_dac_inv
Xbufp1 VDD VSS sel1n sel1 vref_dac_inv
Xbufn2 VDD VSS c2 sel2n vref_dac_inv
Xbufp2 VDD VSS sel2n sel2 vref_dac_inv
Xbufn3 VDD VSS c3 sel3n vref_dac_inv
Xbufp3 VDD VSS sel3n sel3 vref_dac_inv
Xbufn4 VDD VSS c4 sel4n vref_dac_inv
Xbufp4 VDD VSS sel4n sel4 vref_dac_inv
Xbufn5 VDD VSS c5 sel5n vref_dac_inv
Xbufp5 VDD VSS sel5n sel5 vref_dac_inv

* estimated wire loads, select lines along the ladder
Cwire0p sel0 VSS 30f
Cwire0n sel0n VSS 30f
Cwire1p sel1 VSS 30f
Cwire1n sel1n VSS 30f
Cwire2p sel2 VSS 30f
Cwire2n sel2n VSS 30f
Cwire3p sel3 VSS 30f
Cwire3n sel3n VSS 30f
Cwire4p sel4 VSS 30f
Cwire4n sel4n VSS 30f
Cwire5p sel5 VSS 30f
Cwire5n sel5n VSS 30f

* tree mux
* NMOS W 1 L 0.15: taps sit at 0.1 to 0.57 V, so a 1.71 V gate leaves at
* least 0.3 V of overdrive and six in series stay under about 20 kohm.
* level 0, c0
XS0_0 t16 sel0n m0_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_1 t17 sel0 m0_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_2 t18 sel0n m0_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_3 t19 sel0 m0_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_4 t20 sel0n m0_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_5 t21 sel0 m0_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_6 t22 sel0n m0_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_7 t23 sel0 m0_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_8 t24 sel0n m0_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_9 t25 sel0 m0_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_10 t26 sel0n m0_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_11 t27 sel0 m0_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_12 t28 sel0n m0_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_13 t29 sel0 m0_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_14 t30 sel0n m0_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_15 t31 sel0 m0_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_16 t32 sel0n m0_8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_17 t33 sel0 m0_8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_18 t34 sel0n m0_9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_19 t35 sel0 m0_9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_20 t36 sel0n m0_10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_21 t37 sel0 m0_10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_22 t38 sel0n m0_11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_23 t39 sel0 m0_11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_24 t40 sel0n m0_12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_25 t41 sel0 m0_12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_26 t42 sel0n m0_13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_27 t43 sel0 m0_13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_28 t44 sel0n m0_14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_29 t45 sel0 m0_14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_30 t46 sel0n m0_15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_31 t47 sel0 m0_15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_32 t48 sel0n m0_16 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_33 t49 sel0 m0_16 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_34 t50 sel0n m0_17 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_35 t51 sel0 m0_17 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_36 t52 sel0n m0_18 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_37 t53 sel0 m0_18 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_38 t54 sel0n m0_19 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_39 t55 sel0 m0_19 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_40 t56 sel0n m0_20 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_41 t57 sel0 m0_20 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_42 t58 sel0n m0_21 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_43 t59 sel0 m0_21 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_44 t60 sel0n m0_22 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_45 t61 sel0 m0_22 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_46 t62 sel0n m0_23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_47 t63 sel0 m0_23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_48 t64 sel0n m0_24 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_49 t65 sel0 m0_24 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_50 t66 sel0n m0_25 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_51 t67 sel0 m0_25 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_52 t68 sel0n m0_26 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_53 t69 sel0 m0_26 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_54 t70 sel0n m0_27 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_55 t71 sel0 m0_27 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_56 t72 sel0n m0_28 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_57 t73 sel0 m0_28 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_58 t74 sel0n m0_29 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_59 t75 sel0 m0_29 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_60 t76 sel0n m0_30 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_61 t77 sel0 m0_30 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_62 t78 sel0n m0_31 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_63 t79 sel0 m0_31 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 1, c1
XS1_0 m0_0 sel1n m1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_1 m0_1 sel1 m1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_2 m0_2 sel1n m1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_3 m0_3 sel1 m1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_4 m0_4 sel1n m1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_5 m0_5 sel1 m1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_6 m0_6 sel1n m1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_7 m0_7 sel1 m1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_8 m0_8 sel1n m1_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_9 m0_9 sel1 m1_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_10 m0_10 sel1n m1_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_11 m0_11 sel1 m1_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_12 m0_12 sel1n m1_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_13 m0_13 sel1 m1_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_14 m0_14 sel1n m1_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_15 m0_15 sel1 m1_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_16 m0_16 sel1n m1_8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_17 m0_17 sel1 m1_8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_18 m0_18 sel1n m1_9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_19 m0_19 sel1 m1_9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_20 m0_20 sel1n m1_10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_21 m0_21 sel1 m1_10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_22 m0_22 sel1n m1_11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_23 m0_23 sel1 m1_11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_24 m0_24 sel1n m1_12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_25 m0_25 sel1 m1_12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_26 m0_26 sel1n m1_13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_27 m0_27 sel1 m1_13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_28 m0_28 sel1n m1_14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_29 m0_29 sel1 m1_14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_30 m0_30 sel1n m1_15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_31 m0_31 sel1 m1_15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 2, c2
XS2_0 m1_0 sel2n m2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_1 m1_1 sel2 m2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_2 m1_2 sel2n m2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_3 m1_3 sel2 m2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_4 m1_4 sel2n m2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_5 m1_5 sel2 m2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_6 m1_6 sel2n m2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_7 m1_7 sel2 m2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_8 m1_8 sel2n m2_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_9 m1_9 sel2 m2_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_10 m1_10 sel2n m2_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_11 m1_11 sel2 m2_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_12 m1_12 sel2n m2_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_13 m1_13 sel2 m2_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_14 m1_14 sel2n m2_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_15 m1_15 sel2 m2_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 3, c3
XS3_0 m2_0 sel3n m3_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_1 m2_1 sel3 m3_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_2 m2_2 sel3n m3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_3 m2_3 sel3 m3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_4 m2_4 sel3n m3_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_5 m2_5 sel3 m3_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_6 m2_6 sel3n m3_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_7 m2_7 sel3 m3_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 4, c4
XS4_0 m3_0 sel4n m4_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_1 m3_1 sel4 m4_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_2 m3_2 sel4n m4_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_3 m3_3 sel4 m4_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 5, c5
XS5_0 m4_0 sel5n vref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_1 m4_1 sel5 vref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load, mux trunk
Cwirevref vref VSS 10f

.ends vref_dac

* select buffer, minimum L for speed, Wp twice Wn for balanced edges
.subckt vref_dac_inv VDD VSS a y
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vref_dac_inv
