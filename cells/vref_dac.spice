* Vref DAC, 174-unit res_high_po ladder with an 8 x 8 decoded NMOS mux

.subckt vref_dac VDD VDDQ VSS c0 c1 c2 c3 c4 c5 vref

* ladder
* Every unit has the same body, so the poly heads and the temperature drift
* cancel in the ratio. 2.85 x 0.6 is about 212 ohm a unit and 37 kohm in all,
* 33 uA at tt and 40 uA at ff -40 C. The ladder's own RC sets the settling after
* a full-scale code change, so we keep it this low and this narrow. Head and body
* mismatch together come to about 2 % of a step.
XR1 t1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR2 t2 t1 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR3 t3 t2 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR4 t4 t3 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR5 t5 t4 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR6 t6 t5 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR7 t7 t6 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR8 t8 t7 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR9 t9 t8 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR10 t10 t9 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR11 t11 t10 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR12 t12 t11 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR13 t13 t12 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR14 t14 t13 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR15 t15 t14 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR16 t16 t15 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR17 t17 t16 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR18 t18 t17 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR19 t19 t18 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR20 t20 t19 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR21 t21 t20 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR22 t22 t21 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR23 t23 t22 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR24 t24 t23 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR25 t25 t24 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR26 t26 t25 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR27 t27 t26 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR28 t28 t27 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR29 t29 t28 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR30 t30 t29 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR31 t31 t30 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR32 t32 t31 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR33 t33 t32 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR34 t34 t33 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR35 t35 t34 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR36 t36 t35 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR37 t37 t36 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR38 t38 t37 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR39 t39 t38 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR40 t40 t39 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR41 t41 t40 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR42 t42 t41 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR43 t43 t42 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR44 t44 t43 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR45 t45 t44 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR46 t46 t45 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR47 t47 t46 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR48 t48 t47 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR49 t49 t48 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR50 t50 t49 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR51 t51 t50 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR52 t52 t51 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR53 t53 t52 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR54 t54 t53 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR55 t55 t54 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR56 t56 t55 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR57 t57 t56 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR58 t58 t57 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR59 t59 t58 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR60 t60 t59 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR61 t61 t60 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR62 t62 t61 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR63 t63 t62 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR64 t64 t63 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR65 t65 t64 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR66 t66 t65 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR67 t67 t66 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR68 t68 t67 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR69 t69 t68 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR70 t70 t69 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR71 t71 t70 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR72 t72 t71 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR73 t73 t72 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR74 t74 t73 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR75 t75 t74 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR76 t76 t75 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR77 t77 t76 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR78 t78 t77 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR79 t79 t78 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR80 t80 t79 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR81 t81 t80 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR82 t82 t81 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR83 t83 t82 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR84 t84 t83 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR85 t85 t84 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR86 t86 t85 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR87 t87 t86 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR88 t88 t87 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR89 t89 t88 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR90 t90 t89 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR91 t91 t90 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR92 t92 t91 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR93 t93 t92 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR94 t94 t93 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR95 t95 t94 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR96 t96 t95 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR97 t97 t96 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR98 t98 t97 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR99 t99 t98 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR100 t100 t99 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR101 t101 t100 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR102 t102 t101 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR103 t103 t102 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR104 t104 t103 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR105 t105 t104 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR106 t106 t105 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR107 t107 t106 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR108 t108 t107 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR109 t109 t108 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR110 t110 t109 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR111 t111 t110 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR112 t112 t111 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR113 t113 t112 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR114 t114 t113 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR115 t115 t114 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR116 t116 t115 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR117 t117 t116 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR118 t118 t117 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR119 t119 t118 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR120 t120 t119 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR121 t121 t120 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR122 t122 t121 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR123 t123 t122 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR124 t124 t123 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR125 t125 t124 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR126 t126 t125 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR127 t127 t126 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR128 t128 t127 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR129 t129 t128 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR130 t130 t129 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR131 t131 t130 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR132 t132 t131 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR133 t133 t132 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR134 t134 t133 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR135 t135 t134 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR136 t136 t135 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR137 t137 t136 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR138 t138 t137 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR139 t139 t138 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR140 t140 t139 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR141 t141 t140 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR142 t142 t141 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR143 t143 t142 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR144 t144 t143 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR145 t145 t144 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR146 t146 t145 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR147 t147 t146 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR148 t148 t147 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR149 t149 t148 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR150 t150 t149 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR151 t151 t150 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR152 t152 t151 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR153 t153 t152 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR154 t154 t153 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR155 t155 t154 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR156 t156 t155 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR157 t157 t156 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR158 t158 t157 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR159 t159 t158 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR160 t160 t159 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR161 t161 t160 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR162 t162 t161 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR163 t163 t162 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR164 t164 t163 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR165 t165 t164 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR166 t166 t165 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR167 t167 t166 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR168 t168 t167 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR169 t169 t168 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR170 t170 t169 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR171 t171 t170 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR172 t172 t171 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR173 t173 t172 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6
XR174 VDDQ t173 VSS sky130_fd_pr__res_high_po w=2.85 l=0.6

* code complements
* Minimum inverters, each drives four NAND3 inputs.
Xbar0 VDD VSS c0 c0b vref_dac_inv
Xbar1 VDD VSS c1 c1b vref_dac_inv
Xbar2 VDD VSS c2 c2b vref_dac_inv
Xbar3 VDD VSS c3 c3b vref_dac_inv
Xbar4 VDD VSS c4 c4b vref_dac_inv
Xbar5 VDD VSS c5 c5b vref_dac_inv

* column decoder, c2 c1 c0
* Code k selects tap 16 + k through column k mod 8 and row k / 8. Each column
* line drives eight tap-switch gates spread along the ladder.
Xcoln0 VDD VSS c0b c1b c2b col0b vref_dac_nand3
Xcol0 VDD VSS col0b col0 vref_dac_inv
Xcoln1 VDD VSS c0 c1b c2b col1b vref_dac_nand3
Xcol1 VDD VSS col1b col1 vref_dac_inv
Xcoln2 VDD VSS c0b c1 c2b col2b vref_dac_nand3
Xcol2 VDD VSS col2b col2 vref_dac_inv
Xcoln3 VDD VSS c0 c1 c2b col3b vref_dac_nand3
Xcol3 VDD VSS col3b col3 vref_dac_inv
Xcoln4 VDD VSS c0b c1b c2 col4b vref_dac_nand3
Xcol4 VDD VSS col4b col4 vref_dac_inv
Xcoln5 VDD VSS c0 c1b c2 col5b vref_dac_nand3
Xcol5 VDD VSS col5b col5 vref_dac_inv
Xcoln6 VDD VSS c0b c1 c2 col6b vref_dac_nand3
Xcol6 VDD VSS col6b col6 vref_dac_inv
Xcoln7 VDD VSS c0 c1 c2 col7b vref_dac_nand3
Xcol7 VDD VSS col7b col7 vref_dac_inv

* row decoder, c5 c4 c3
Xrown0 VDD VSS c3b c4b c5b row0b vref_dac_nand3
Xrow0 VDD VSS row0b row0 vref_dac_inv
Xrown1 VDD VSS c3 c4b c5b row1b vref_dac_nand3
Xrow1 VDD VSS row1b row1 vref_dac_inv
Xrown2 VDD VSS c3b c4 c5b row2b vref_dac_nand3
Xrow2 VDD VSS row2b row2 vref_dac_inv
Xrown3 VDD VSS c3 c4 c5b row3b vref_dac_nand3
Xrow3 VDD VSS row3b row3 vref_dac_inv
Xrown4 VDD VSS c3b c4b c5 row4b vref_dac_nand3
Xrow4 VDD VSS row4b row4 vref_dac_inv
Xrown5 VDD VSS c3 c4b c5 row5b vref_dac_nand3
Xrow5 VDD VSS row5b row5 vref_dac_inv
Xrown6 VDD VSS c3b c4 c5 row6b vref_dac_nand3
Xrow6 VDD VSS row6b row6 vref_dac_inv
Xrown7 VDD VSS c3 c4 c5 row7b vref_dac_nand3
Xrow7 VDD VSS row7b row7 vref_dac_inv

* estimated wire loads, column lines along the ladder
Cwirecol0 col0 VSS 20f
Cwirecol1 col1 VSS 20f
Cwirecol2 col2 VSS 20f
Cwirecol3 col3 VSS 20f
Cwirecol4 col4 VSS 20f
Cwirecol5 col5 VSS 20f
Cwirecol6 col6 VSS 20f
Cwirecol7 col7 VSS 20f

* tap switches
* Taps sit at 0.1 to 0.57 V, so a 1.71 V gate leaves at least 0.3 V of
* overdrive. W 1 L 0.15 is enough, because the ladder and not the switches
* sets the settling, and wider switches only hang more junction on the taps.
XS0_0 t16 col0 bus0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_1 t17 col1 bus0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_2 t18 col2 bus0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_3 t19 col3 bus0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_4 t20 col4 bus0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_5 t21 col5 bus0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_6 t22 col6 bus0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_7 t23 col7 bus0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_0 t24 col0 bus1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_1 t25 col1 bus1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_2 t26 col2 bus1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_3 t27 col3 bus1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_4 t28 col4 bus1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_5 t29 col5 bus1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_6 t30 col6 bus1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_7 t31 col7 bus1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_0 t32 col0 bus2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_1 t33 col1 bus2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_2 t34 col2 bus2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_3 t35 col3 bus2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_4 t36 col4 bus2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_5 t37 col5 bus2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_6 t38 col6 bus2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_7 t39 col7 bus2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_0 t40 col0 bus3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_1 t41 col1 bus3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_2 t42 col2 bus3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_3 t43 col3 bus3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_4 t44 col4 bus3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_5 t45 col5 bus3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_6 t46 col6 bus3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_7 t47 col7 bus3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_0 t48 col0 bus4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_1 t49 col1 bus4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_2 t50 col2 bus4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_3 t51 col3 bus4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_4 t52 col4 bus4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_5 t53 col5 bus4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_6 t54 col6 bus4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_7 t55 col7 bus4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_0 t56 col0 bus5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_1 t57 col1 bus5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_2 t58 col2 bus5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_3 t59 col3 bus5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_4 t60 col4 bus5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_5 t61 col5 bus5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_6 t62 col6 bus5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_7 t63 col7 bus5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_0 t64 col0 bus6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_1 t65 col1 bus6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_2 t66 col2 bus6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_3 t67 col3 bus6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_4 t68 col4 bus6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_5 t69 col5 bus6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_6 t70 col6 bus6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6_7 t71 col7 bus6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7_0 t72 col0 bus7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7_1 t73 col1 bus7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7_2 t74 col2 bus7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7_3 t75 col3 bus7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7_4 t76 col4 bus7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7_5 t77 col5 bus7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7_6 t78 col6 bus7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7_7 t79 col7 bus7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* group switches
* Same size as the tap switches, two in series from tap to vref.
XG0 bus0 row0 vref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1 bus1 row1 vref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 bus2 row2 vref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 bus3 row3 vref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 bus4 row4 vref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 bus5 row5 vref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6 bus6 row6 vref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG7 bus7 row7 vref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, group buses and the output trunk
Cwirebus0 bus0 VSS 3f
Cwirebus1 bus1 VSS 3f
Cwirebus2 bus2 VSS 3f
Cwirebus3 bus3 VSS 3f
Cwirebus4 bus4 VSS 3f
Cwirebus5 bus5 VSS 3f
Cwirebus6 bus6 VSS 3f
Cwirebus7 bus7 VSS 3f
Cwirevref vref VSS 10f

.ends vref_dac

* inverter, minimum size, Wp twice Wn
.subckt vref_dac_inv VDD VSS a y
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vref_dac_inv

* NAND3, series NMOS three times the inverter's for similar edges
.subckt vref_dac_nand3 VDD VSS a b c y
XMNa y a na VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNb na b nb VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNc nb c VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPa y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPc y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vref_dac_nand3
