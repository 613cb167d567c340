* nodes saved of the program bench, written by benches/savelist.py
.save v(a0) v(a1) v(a2) v(a3) v(d0) v(d1)
.save v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(mpol) v(mrg) v(pgm) v(pstb) v(q0) v(q1)
.save v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(rdy) v(re) v(vbl) v(vdd) v(vpp) v(xdut.a0_i)
.save v(xdut.a0_l) v(xdut.a1_i) v(xdut.a1_l) v(xdut.a2_i) v(xdut.a2_l) v(xdut.a3_i)
.save v(xdut.a3_l) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4)
.save v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2)
.save v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.d0_i)
.save v(xdut.d0_l) v(xdut.d1_i) v(xdut.d1_l) v(xdut.d2_i) v(xdut.d2_l) v(xdut.d3_i)
.save v(xdut.d3_l) v(xdut.d4_i) v(xdut.d4_l) v(xdut.d5_i) v(xdut.d5_l) v(xdut.d6_i)
.save v(xdut.d6_l) v(xdut.d7_i) v(xdut.d7_l) v(xdut.fg0) v(xdut.fg1) v(xdut.fg10)
.save v(xdut.fg11) v(xdut.fg12) v(xdut.fg13) v(xdut.fg14) v(xdut.fg15) v(xdut.fg2)
.save v(xdut.fg3) v(xdut.fg4) v(xdut.fg5) v(xdut.fg6) v(xdut.fg7) v(xdut.fg8)
.save v(xdut.fg9) v(xdut.fgen) v(xdut.hold) v(xdut.inen) v(xdut.iso) v(xdut.isob)
.save v(xdut.kick0) v(xdut.kick1) v(xdut.mpol_i) v(xdut.mrg_i) v(xdut.pgm_i) v(xdut.pgmh)
.save v(xdut.preb) v(xdut.pstb_i) v(xdut.q0_i) v(xdut.q1_i) v(xdut.q2_i) v(xdut.q3_i)
.save v(xdut.q4_i) v(xdut.q5_i) v(xdut.q6_i) v(xdut.q7_i) v(xdut.rdy_i) v(xdut.re_i)
.save v(xdut.rowen) v(xdut.rstdnb) v(xdut.se) v(xdut.sel0) v(xdut.sel1) v(xdut.sel10)
.save v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15) v(xdut.sel2)
.save v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.sel8)
.save v(xdut.sel9) v(xdut.sl0) v(xdut.sl1) v(xdut.sl10) v(xdut.sl11) v(xdut.sl12)
.save v(xdut.sl13) v(xdut.sl14) v(xdut.sl15) v(xdut.sl2) v(xdut.sl3) v(xdut.sl4)
.save v(xdut.sl5) v(xdut.sl6) v(xdut.sl7) v(xdut.sl8) v(xdut.sl9) v(xdut.strdn)
.save v(xdut.stroff) v(xdut.tiep) v(xdut.tier) v(xdut.upok) v(xdut.vwell) v(xdut.xcol0.sbl)
.save v(xdut.xcol0.sblb) v(xdut.xcol0.xr0_fbl) v(xdut.xcol0.xr0_fblb) v(xdut.xcol0.xr10_fbl) v(xdut.xcol0.xr10_fblb) v(xdut.xcol0.xr11_fbl)
.save v(xdut.xcol0.xr11_fblb) v(xdut.xcol0.xr12_fbl) v(xdut.xcol0.xr12_fblb) v(xdut.xcol0.xr13_fbl) v(xdut.xcol0.xr13_fblb) v(xdut.xcol0.xr14_fbl)
.save v(xdut.xcol0.xr14_fblb) v(xdut.xcol0.xr15_fbl) v(xdut.xcol0.xr15_fblb) v(xdut.xcol0.xr1_fbl) v(xdut.xcol0.xr1_fblb) v(xdut.xcol0.xr2_fbl)
.save v(xdut.xcol0.xr2_fblb) v(xdut.xcol0.xr3_fbl) v(xdut.xcol0.xr3_fblb) v(xdut.xcol0.xr4_fbl) v(xdut.xcol0.xr4_fblb) v(xdut.xcol0.xr5_fbl)
.save v(xdut.xcol0.xr5_fblb) v(xdut.xcol0.xr6_fbl) v(xdut.xcol0.xr6_fblb) v(xdut.xcol0.xr7_fbl) v(xdut.xcol0.xr7_fblb) v(xdut.xcol0.xr8_fbl)
.save v(xdut.xcol0.xr8_fblb) v(xdut.xcol0.xr9_fbl) v(xdut.xcol0.xr9_fblb) v(xdut.xcol0.xsa_clr) v(xdut.xcol0.xsa_dbl) v(xdut.xcol0.xsa_dblb)
.save v(xdut.xcol0.xsa_held) v(xdut.xcol0.xsa_heldb) v(xdut.xcol0.xsa_outbl) v(xdut.xcol0.xsa_outblb) v(xdut.xcol0.xsa_set) v(xdut.xcol0.xsa_tail)
.save v(xdut.xcol0.xsa_xclr_net1) v(xdut.xcol0.xsa_xset_net1) v(xdut.xcol1.sbl) v(xdut.xcol1.sblb) v(xdut.xcol1.xr0_fbl) v(xdut.xcol1.xr0_fblb)
.save v(xdut.xcol1.xr10_fbl) v(xdut.xcol1.xr10_fblb) v(xdut.xcol1.xr11_fbl) v(xdut.xcol1.xr11_fblb) v(xdut.xcol1.xr12_fbl) v(xdut.xcol1.xr12_fblb)
.save v(xdut.xcol1.xr13_fbl) v(xdut.xcol1.xr13_fblb) v(xdut.xcol1.xr14_fbl) v(xdut.xcol1.xr14_fblb) v(xdut.xcol1.xr15_fbl) v(xdut.xcol1.xr15_fblb)
.save v(xdut.xcol1.xr1_fbl) v(xdut.xcol1.xr1_fblb) v(xdut.xcol1.xr2_fbl) v(xdut.xcol1.xr2_fblb) v(xdut.xcol1.xr3_fbl) v(xdut.xcol1.xr3_fblb)
.save v(xdut.xcol1.xr4_fbl) v(xdut.xcol1.xr4_fblb) v(xdut.xcol1.xr5_fbl) v(xdut.xcol1.xr5_fblb) v(xdut.xcol1.xr6_fbl) v(xdut.xcol1.xr6_fblb)
.save v(xdut.xcol1.xr7_fbl) v(xdut.xcol1.xr7_fblb) v(xdut.xcol1.xr8_fbl) v(xdut.xcol1.xr8_fblb) v(xdut.xcol1.xr9_fbl) v(xdut.xcol1.xr9_fblb)
.save v(xdut.xcol1.xsa_clr) v(xdut.xcol1.xsa_dbl) v(xdut.xcol1.xsa_dblb) v(xdut.xcol1.xsa_held) v(xdut.xcol1.xsa_heldb) v(xdut.xcol1.xsa_outbl)
.save v(xdut.xcol1.xsa_outblb) v(xdut.xcol1.xsa_set) v(xdut.xcol1.xsa_tail) v(xdut.xcol1.xsa_xclr_net1) v(xdut.xcol1.xsa_xset_net1) v(xdut.xcol2.sbl)
.save v(xdut.xcol2.sblb) v(xdut.xcol2.xr0_fbl) v(xdut.xcol2.xr0_fblb) v(xdut.xcol2.xr10_fbl) v(xdut.xcol2.xr10_fblb) v(xdut.xcol2.xr11_fbl)
.save v(xdut.xcol2.xr11_fblb) v(xdut.xcol2.xr12_fbl) v(xdut.xcol2.xr12_fblb) v(xdut.xcol2.xr13_fbl) v(xdut.xcol2.xr13_fblb) v(xdut.xcol2.xr14_fbl)
.save v(xdut.xcol2.xr14_fblb) v(xdut.xcol2.xr15_fbl) v(xdut.xcol2.xr15_fblb) v(xdut.xcol2.xr1_fbl) v(xdut.xcol2.xr1_fblb) v(xdut.xcol2.xr2_fbl)
.save v(xdut.xcol2.xr2_fblb) v(xdut.xcol2.xr3_fbl) v(xdut.xcol2.xr3_fblb) v(xdut.xcol2.xr4_fbl) v(xdut.xcol2.xr4_fblb) v(xdut.xcol2.xr5_fbl)
.save v(xdut.xcol2.xr5_fblb) v(xdut.xcol2.xr6_fbl) v(xdut.xcol2.xr6_fblb) v(xdut.xcol2.xr7_fbl) v(xdut.xcol2.xr7_fblb) v(xdut.xcol2.xr8_fbl)
.save v(xdut.xcol2.xr8_fblb) v(xdut.xcol2.xr9_fbl) v(xdut.xcol2.xr9_fblb) v(xdut.xcol2.xsa_clr) v(xdut.xcol2.xsa_dbl) v(xdut.xcol2.xsa_dblb)
.save v(xdut.xcol2.xsa_held) v(xdut.xcol2.xsa_heldb) v(xdut.xcol2.xsa_outbl) v(xdut.xcol2.xsa_outblb) v(xdut.xcol2.xsa_set) v(xdut.xcol2.xsa_tail)
.save v(xdut.xcol2.xsa_xclr_net1) v(xdut.xcol2.xsa_xset_net1) v(xdut.xcol3.sbl) v(xdut.xcol3.sblb) v(xdut.xcol3.xr0_fbl) v(xdut.xcol3.xr0_fblb)
.save v(xdut.xcol3.xr10_fbl) v(xdut.xcol3.xr10_fblb) v(xdut.xcol3.xr11_fbl) v(xdut.xcol3.xr11_fblb) v(xdut.xcol3.xr12_fbl) v(xdut.xcol3.xr12_fblb)
.save v(xdut.xcol3.xr13_fbl) v(xdut.xcol3.xr13_fblb) v(xdut.xcol3.xr14_fbl) v(xdut.xcol3.xr14_fblb) v(xdut.xcol3.xr15_fbl) v(xdut.xcol3.xr15_fblb)
.save v(xdut.xcol3.xr1_fbl) v(xdut.xcol3.xr1_fblb) v(xdut.xcol3.xr2_fbl) v(xdut.xcol3.xr2_fblb) v(xdut.xcol3.xr3_fbl) v(xdut.xcol3.xr3_fblb)
.save v(xdut.xcol3.xr4_fbl) v(xdut.xcol3.xr4_fblb) v(xdut.xcol3.xr5_fbl) v(xdut.xcol3.xr5_fblb) v(xdut.xcol3.xr6_fbl) v(xdut.xcol3.xr6_fblb)
.save v(xdut.xcol3.xr7_fbl) v(xdut.xcol3.xr7_fblb) v(xdut.xcol3.xr8_fbl) v(xdut.xcol3.xr8_fblb) v(xdut.xcol3.xr9_fbl) v(xdut.xcol3.xr9_fblb)
.save v(xdut.xcol3.xsa_clr) v(xdut.xcol3.xsa_dbl) v(xdut.xcol3.xsa_dblb) v(xdut.xcol3.xsa_held) v(xdut.xcol3.xsa_heldb) v(xdut.xcol3.xsa_outbl)
.save v(xdut.xcol3.xsa_outblb) v(xdut.xcol3.xsa_set) v(xdut.xcol3.xsa_tail) v(xdut.xcol3.xsa_xclr_net1) v(xdut.xcol3.xsa_xset_net1) v(xdut.xcol4.sbl)
.save v(xdut.xcol4.sblb) v(xdut.xcol4.xr0_fbl) v(xdut.xcol4.xr0_fblb) v(xdut.xcol4.xr10_fbl) v(xdut.xcol4.xr10_fblb) v(xdut.xcol4.xr11_fbl)
.save v(xdut.xcol4.xr11_fblb) v(xdut.xcol4.xr12_fbl) v(xdut.xcol4.xr12_fblb) v(xdut.xcol4.xr13_fbl) v(xdut.xcol4.xr13_fblb) v(xdut.xcol4.xr14_fbl)
.save v(xdut.xcol4.xr14_fblb) v(xdut.xcol4.xr15_fbl) v(xdut.xcol4.xr15_fblb) v(xdut.xcol4.xr1_fbl) v(xdut.xcol4.xr1_fblb) v(xdut.xcol4.xr2_fbl)
.save v(xdut.xcol4.xr2_fblb) v(xdut.xcol4.xr3_fbl) v(xdut.xcol4.xr3_fblb) v(xdut.xcol4.xr4_fbl) v(xdut.xcol4.xr4_fblb) v(xdut.xcol4.xr5_fbl)
.save v(xdut.xcol4.xr5_fblb) v(xdut.xcol4.xr6_fbl) v(xdut.xcol4.xr6_fblb) v(xdut.xcol4.xr7_fbl) v(xdut.xcol4.xr7_fblb) v(xdut.xcol4.xr8_fbl)
.save v(xdut.xcol4.xr8_fblb) v(xdut.xcol4.xr9_fbl) v(xdut.xcol4.xr9_fblb) v(xdut.xcol4.xsa_clr) v(xdut.xcol4.xsa_dbl) v(xdut.xcol4.xsa_dblb)
.save v(xdut.xcol4.xsa_held) v(xdut.xcol4.xsa_heldb) v(xdut.xcol4.xsa_outbl) v(xdut.xcol4.xsa_outblb) v(xdut.xcol4.xsa_set) v(xdut.xcol4.xsa_tail)
.save v(xdut.xcol4.xsa_xclr_net1) v(xdut.xcol4.xsa_xset_net1) v(xdut.xcol5.sbl) v(xdut.xcol5.sblb) v(xdut.xcol5.xr0_fbl) v(xdut.xcol5.xr0_fblb)
.save v(xdut.xcol5.xr10_fbl) v(xdut.xcol5.xr10_fblb) v(xdut.xcol5.xr11_fbl) v(xdut.xcol5.xr11_fblb) v(xdut.xcol5.xr12_fbl) v(xdut.xcol5.xr12_fblb)
.save v(xdut.xcol5.xr13_fbl) v(xdut.xcol5.xr13_fblb) v(xdut.xcol5.xr14_fbl) v(xdut.xcol5.xr14_fblb) v(xdut.xcol5.xr15_fbl) v(xdut.xcol5.xr15_fblb)
.save v(xdut.xcol5.xr1_fbl) v(xdut.xcol5.xr1_fblb) v(xdut.xcol5.xr2_fbl) v(xdut.xcol5.xr2_fblb) v(xdut.xcol5.xr3_fbl) v(xdut.xcol5.xr3_fblb)
.save v(xdut.xcol5.xr4_fbl) v(xdut.xcol5.xr4_fblb) v(xdut.xcol5.xr5_fbl) v(xdut.xcol5.xr5_fblb) v(xdut.xcol5.xr6_fbl) v(xdut.xcol5.xr6_fblb)
.save v(xdut.xcol5.xr7_fbl) v(xdut.xcol5.xr7_fblb) v(xdut.xcol5.xr8_fbl) v(xdut.xcol5.xr8_fblb) v(xdut.xcol5.xr9_fbl) v(xdut.xcol5.xr9_fblb)
.save v(xdut.xcol5.xsa_clr) v(xdut.xcol5.xsa_dbl) v(xdut.xcol5.xsa_dblb) v(xdut.xcol5.xsa_held) v(xdut.xcol5.xsa_heldb) v(xdut.xcol5.xsa_outbl)
.save v(xdut.xcol5.xsa_outblb) v(xdut.xcol5.xsa_set) v(xdut.xcol5.xsa_tail) v(xdut.xcol5.xsa_xclr_net1) v(xdut.xcol5.xsa_xset_net1) v(xdut.xcol6.sbl)
.save v(xdut.xcol6.sblb) v(xdut.xcol6.xr0_fbl) v(xdut.xcol6.xr0_fblb) v(xdut.xcol6.xr10_fbl) v(xdut.xcol6.xr10_fblb) v(xdut.xcol6.xr11_fbl)
.save v(xdut.xcol6.xr11_fblb) v(xdut.xcol6.xr12_fbl) v(xdut.xcol6.xr12_fblb) v(xdut.xcol6.xr13_fbl) v(xdut.xcol6.xr13_fblb) v(xdut.xcol6.xr14_fbl)
.save v(xdut.xcol6.xr14_fblb) v(xdut.xcol6.xr15_fbl) v(xdut.xcol6.xr15_fblb) v(xdut.xcol6.xr1_fbl) v(xdut.xcol6.xr1_fblb) v(xdut.xcol6.xr2_fbl)
.save v(xdut.xcol6.xr2_fblb) v(xdut.xcol6.xr3_fbl) v(xdut.xcol6.xr3_fblb) v(xdut.xcol6.xr4_fbl) v(xdut.xcol6.xr4_fblb) v(xdut.xcol6.xr5_fbl)
.save v(xdut.xcol6.xr5_fblb) v(xdut.xcol6.xr6_fbl) v(xdut.xcol6.xr6_fblb) v(xdut.xcol6.xr7_fbl) v(xdut.xcol6.xr7_fblb) v(xdut.xcol6.xr8_fbl)
.save v(xdut.xcol6.xr8_fblb) v(xdut.xcol6.xr9_fbl) v(xdut.xcol6.xr9_fblb) v(xdut.xcol6.xsa_clr) v(xdut.xcol6.xsa_dbl) v(xdut.xcol6.xsa_dblb)
.save v(xdut.xcol6.xsa_held) v(xdut.xcol6.xsa_heldb) v(xdut.xcol6.xsa_outbl) v(xdut.xcol6.xsa_outblb) v(xdut.xcol6.xsa_set) v(xdut.xcol6.xsa_tail)
.save v(xdut.xcol6.xsa_xclr_net1) v(xdut.xcol6.xsa_xset_net1) v(xdut.xcol7.sbl) v(xdut.xcol7.sblb) v(xdut.xcol7.xr0_fbl) v(xdut.xcol7.xr0_fblb)
.save v(xdut.xcol7.xr10_fbl) v(xdut.xcol7.xr10_fblb) v(xdut.xcol7.xr11_fbl) v(xdut.xcol7.xr11_fblb) v(xdut.xcol7.xr12_fbl) v(xdut.xcol7.xr12_fblb)
.save v(xdut.xcol7.xr13_fbl) v(xdut.xcol7.xr13_fblb) v(xdut.xcol7.xr14_fbl) v(xdut.xcol7.xr14_fblb) v(xdut.xcol7.xr15_fbl) v(xdut.xcol7.xr15_fblb)
.save v(xdut.xcol7.xr1_fbl) v(xdut.xcol7.xr1_fblb) v(xdut.xcol7.xr2_fbl) v(xdut.xcol7.xr2_fblb) v(xdut.xcol7.xr3_fbl) v(xdut.xcol7.xr3_fblb)
.save v(xdut.xcol7.xr4_fbl) v(xdut.xcol7.xr4_fblb) v(xdut.xcol7.xr5_fbl) v(xdut.xcol7.xr5_fblb) v(xdut.xcol7.xr6_fbl) v(xdut.xcol7.xr6_fblb)
.save v(xdut.xcol7.xr7_fbl) v(xdut.xcol7.xr7_fblb) v(xdut.xcol7.xr8_fbl) v(xdut.xcol7.xr8_fblb) v(xdut.xcol7.xr9_fbl) v(xdut.xcol7.xr9_fblb)
.save v(xdut.xcol7.xsa_clr) v(xdut.xcol7.xsa_dbl) v(xdut.xcol7.xsa_dblb) v(xdut.xcol7.xsa_held) v(xdut.xcol7.xsa_heldb) v(xdut.xcol7.xsa_outbl)
.save v(xdut.xcol7.xsa_outblb) v(xdut.xcol7.xsa_set) v(xdut.xcol7.xsa_tail) v(xdut.xcol7.xsa_xclr_net1) v(xdut.xcol7.xsa_xset_net1) v(xdut.xdec.a0b)
.save v(xdut.xdec.a1b) v(xdut.xdec.a2b) v(xdut.xdec.a3b) v(xdut.xdec.high0) v(xdut.xdec.high0b) v(xdut.xdec.high1)
.save v(xdut.xdec.high1b) v(xdut.xdec.high2) v(xdut.xdec.high2b) v(xdut.xdec.high3) v(xdut.xdec.high3b) v(xdut.xdec.low0)
.save v(xdut.xdec.low0b) v(xdut.xdec.low1) v(xdut.xdec.low1b) v(xdut.xdec.low2) v(xdut.xdec.low2b) v(xdut.xdec.low3)
.save v(xdut.xdec.low3b) v(xdut.xdec.sel0b) v(xdut.xdec.sel10b) v(xdut.xdec.sel11b) v(xdut.xdec.sel12b) v(xdut.xdec.sel13b)
.save v(xdut.xdec.sel14b) v(xdut.xdec.sel15b) v(xdut.xdec.sel1b) v(xdut.xdec.sel2b) v(xdut.xdec.sel3b) v(xdut.xdec.sel4b)
.save v(xdut.xdec.sel5b) v(xdut.xdec.sel6b) v(xdut.xdec.sel7b) v(xdut.xdec.sel8b) v(xdut.xdec.sel9b) v(xdut.xdec.xprehigh0.mid)
.save v(xdut.xdec.xprehigh1.mid) v(xdut.xdec.xprehigh2.mid) v(xdut.xdec.xprehigh3.mid) v(xdut.xdec.xprelow0.mid) v(xdut.xdec.xprelow1.mid) v(xdut.xdec.xprelow2.mid)
.save v(xdut.xdec.xprelow3.mid) v(xdut.xdec.xsel0b.mid) v(xdut.xdec.xsel10b.mid) v(xdut.xdec.xsel11b.mid) v(xdut.xdec.xsel12b.mid) v(xdut.xdec.xsel13b.mid)
.save v(xdut.xdec.xsel14b.mid) v(xdut.xdec.xsel15b.mid) v(xdut.xdec.xsel1b.mid) v(xdut.xdec.xsel2b.mid) v(xdut.xdec.xsel3b.mid) v(xdut.xdec.xsel4b.mid)
.save v(xdut.xdec.xsel5b.mid) v(xdut.xdec.xsel6b.mid) v(xdut.xdec.xsel7b.mid) v(xdut.xdec.xsel8b.mid) v(xdut.xdec.xsel9b.mid) v(xdut.xin_a0.net1)
.save v(xdut.xin_a1.net1) v(xdut.xin_a2.net1) v(xdut.xin_a3.net1) v(xdut.xin_d0.net1) v(xdut.xin_d1.net1) v(xdut.xin_d2.net1)
.save v(xdut.xin_d3.net1) v(xdut.xin_d4.net1) v(xdut.xin_d5.net1) v(xdut.xin_d6.net1) v(xdut.xin_d7.net1) v(xdut.xin_mpol.net1)
.save v(xdut.xin_mrg.net1) v(xdut.xin_pgm.net1) v(xdut.xin_pstb.net1) v(xdut.xin_re.net1) v(xdut.xlat_a0.db) v(xdut.xlat_a0.gate_b)
.save v(xdut.xlat_a0.gate_bb) v(xdut.xlat_a0.net4) v(xdut.xlat_a0.net7) v(xdut.xlat_a0.net8) v(xdut.xlat_a0.net9) v(xdut.xlat_a0.qint)
.save v(xdut.xlat_a0.qint_b) v(xdut.xlat_a1.db) v(xdut.xlat_a1.gate_b) v(xdut.xlat_a1.gate_bb) v(xdut.xlat_a1.net4) v(xdut.xlat_a1.net7)
.save v(xdut.xlat_a1.net8) v(xdut.xlat_a1.net9) v(xdut.xlat_a1.qint) v(xdut.xlat_a1.qint_b) v(xdut.xlat_a2.db) v(xdut.xlat_a2.gate_b)
.save v(xdut.xlat_a2.gate_bb) v(xdut.xlat_a2.net4) v(xdut.xlat_a2.net7) v(xdut.xlat_a2.net8) v(xdut.xlat_a2.net9) v(xdut.xlat_a2.qint)
.save v(xdut.xlat_a2.qint_b) v(xdut.xlat_a3.db) v(xdut.xlat_a3.gate_b) v(xdut.xlat_a3.gate_bb) v(xdut.xlat_a3.net4) v(xdut.xlat_a3.net7)
.save v(xdut.xlat_a3.net8) v(xdut.xlat_a3.net9) v(xdut.xlat_a3.qint) v(xdut.xlat_a3.qint_b) v(xdut.xlat_d0.db) v(xdut.xlat_d0.gate_b)
.save v(xdut.xlat_d0.gate_bb) v(xdut.xlat_d0.net4) v(xdut.xlat_d0.net7) v(xdut.xlat_d0.net8) v(xdut.xlat_d0.net9) v(xdut.xlat_d0.qint)
.save v(xdut.xlat_d0.qint_b) v(xdut.xlat_d1.db) v(xdut.xlat_d1.gate_b) v(xdut.xlat_d1.gate_bb) v(xdut.xlat_d1.net4) v(xdut.xlat_d1.net7)
.save v(xdut.xlat_d1.net8) v(xdut.xlat_d1.net9) v(xdut.xlat_d1.qint) v(xdut.xlat_d1.qint_b) v(xdut.xlat_d2.db) v(xdut.xlat_d2.gate_b)
.save v(xdut.xlat_d2.gate_bb) v(xdut.xlat_d2.net4) v(xdut.xlat_d2.net7) v(xdut.xlat_d2.net8) v(xdut.xlat_d2.net9) v(xdut.xlat_d2.qint)
.save v(xdut.xlat_d2.qint_b) v(xdut.xlat_d3.db) v(xdut.xlat_d3.gate_b) v(xdut.xlat_d3.gate_bb) v(xdut.xlat_d3.net4) v(xdut.xlat_d3.net7)
.save v(xdut.xlat_d3.net8) v(xdut.xlat_d3.net9) v(xdut.xlat_d3.qint) v(xdut.xlat_d3.qint_b) v(xdut.xlat_d4.db) v(xdut.xlat_d4.gate_b)
.save v(xdut.xlat_d4.gate_bb) v(xdut.xlat_d4.net4) v(xdut.xlat_d4.net7) v(xdut.xlat_d4.net8) v(xdut.xlat_d4.net9) v(xdut.xlat_d4.qint)
.save v(xdut.xlat_d4.qint_b) v(xdut.xlat_d5.db) v(xdut.xlat_d5.gate_b) v(xdut.xlat_d5.gate_bb) v(xdut.xlat_d5.net4) v(xdut.xlat_d5.net7)
.save v(xdut.xlat_d5.net8) v(xdut.xlat_d5.net9) v(xdut.xlat_d5.qint) v(xdut.xlat_d5.qint_b) v(xdut.xlat_d6.db) v(xdut.xlat_d6.gate_b)
.save v(xdut.xlat_d6.gate_bb) v(xdut.xlat_d6.net4) v(xdut.xlat_d6.net7) v(xdut.xlat_d6.net8) v(xdut.xlat_d6.net9) v(xdut.xlat_d6.qint)
.save v(xdut.xlat_d6.qint_b) v(xdut.xlat_d7.db) v(xdut.xlat_d7.gate_b) v(xdut.xlat_d7.gate_bb) v(xdut.xlat_d7.net4) v(xdut.xlat_d7.net7)
.save v(xdut.xlat_d7.net8) v(xdut.xlat_d7.net9) v(xdut.xlat_d7.qint) v(xdut.xlat_d7.qint_b) v(xdut.xout0.net1) v(xdut.xout1.net1)
.save v(xdut.xout2.net1) v(xdut.xout3.net1) v(xdut.xout4.net1) v(xdut.xout5.net1) v(xdut.xout6.net1) v(xdut.xout7.net1)
.save v(xdut.xout_rdy.net1) v(xdut.xpgm0.busybl) v(xdut.xpgm0.busyblb) v(xdut.xpgm0.db) v(xdut.xpgm0.gpdbl) v(xdut.xpgm0.gpdblb)
.save v(xdut.xpgm0.gpubl) v(xdut.xpgm0.gpublb) v(xdut.xpgm0.pdbl) v(xdut.xpgm0.pdblb) v(xdut.xpgm0.puoffbl) v(xdut.xpgm0.puoffblb)
.save v(xdut.xpgm0.wrbl) v(xdut.xpgm0.wrblb) v(xdut.xpgm0.xbusybl_mid) v(xdut.xpgm0.xbusyblb_mid) v(xdut.xpgm0.xlspdbl_inb) v(xdut.xpgm0.xlspdbl_q)
.save v(xdut.xpgm0.xlspdbl_qb) v(xdut.xpgm0.xlspdblb_inb) v(xdut.xpgm0.xlspdblb_q) v(xdut.xpgm0.xlspdblb_qb) v(xdut.xpgm0.xlspubl_inb) v(xdut.xpgm0.xlspubl_q)
.save v(xdut.xpgm0.xlspubl_qb) v(xdut.xpgm0.xlspublb_inb) v(xdut.xpgm0.xlspublb_q) v(xdut.xpgm0.xlspublb_qb) v(xdut.xpgm0.xoffbl_mid) v(xdut.xpgm0.xoffblb_mid)
.save v(xdut.xpgm0.xpdbl_mid) v(xdut.xpgm0.xpdblb_mid) v(xdut.xpgm0.xwrbl_mid) v(xdut.xpgm0.xwrblb_mid) v(xdut.xpgm1.busybl) v(xdut.xpgm1.busyblb)
.save v(xdut.xpgm1.db) v(xdut.xpgm1.gpdbl) v(xdut.xpgm1.gpdblb) v(xdut.xpgm1.gpubl) v(xdut.xpgm1.gpublb) v(xdut.xpgm1.pdbl)
.save v(xdut.xpgm1.pdblb) v(xdut.xpgm1.puoffbl) v(xdut.xpgm1.puoffblb) v(xdut.xpgm1.wrbl) v(xdut.xpgm1.wrblb) v(xdut.xpgm1.xbusybl_mid)
.save v(xdut.xpgm1.xbusyblb_mid) v(xdut.xpgm1.xlspdbl_inb) v(xdut.xpgm1.xlspdbl_q) v(xdut.xpgm1.xlspdbl_qb) v(xdut.xpgm1.xlspdblb_inb) v(xdut.xpgm1.xlspdblb_q)
.save v(xdut.xpgm1.xlspdblb_qb) v(xdut.xpgm1.xlspubl_inb) v(xdut.xpgm1.xlspubl_q) v(xdut.xpgm1.xlspubl_qb) v(xdut.xpgm1.xlspublb_inb) v(xdut.xpgm1.xlspublb_q)
.save v(xdut.xpgm1.xlspublb_qb) v(xdut.xpgm1.xoffbl_mid) v(xdut.xpgm1.xoffblb_mid) v(xdut.xpgm1.xpdbl_mid) v(xdut.xpgm1.xpdblb_mid) v(xdut.xpgm1.xwrbl_mid)
.save v(xdut.xpgm1.xwrblb_mid) v(xdut.xpgm2.busybl) v(xdut.xpgm2.busyblb) v(xdut.xpgm2.db) v(xdut.xpgm2.gpdbl) v(xdut.xpgm2.gpdblb)
.save v(xdut.xpgm2.gpubl) v(xdut.xpgm2.gpublb) v(xdut.xpgm2.pdbl) v(xdut.xpgm2.pdblb) v(xdut.xpgm2.puoffbl) v(xdut.xpgm2.puoffblb)
.save v(xdut.xpgm2.wrbl) v(xdut.xpgm2.wrblb) v(xdut.xpgm2.xbusybl_mid) v(xdut.xpgm2.xbusyblb_mid) v(xdut.xpgm2.xlspdbl_inb) v(xdut.xpgm2.xlspdbl_q)
.save v(xdut.xpgm2.xlspdbl_qb) v(xdut.xpgm2.xlspdblb_inb) v(xdut.xpgm2.xlspdblb_q) v(xdut.xpgm2.xlspdblb_qb) v(xdut.xpgm2.xlspubl_inb) v(xdut.xpgm2.xlspubl_q)
.save v(xdut.xpgm2.xlspubl_qb) v(xdut.xpgm2.xlspublb_inb) v(xdut.xpgm2.xlspublb_q) v(xdut.xpgm2.xlspublb_qb) v(xdut.xpgm2.xoffbl_mid) v(xdut.xpgm2.xoffblb_mid)
.save v(xdut.xpgm2.xpdbl_mid) v(xdut.xpgm2.xpdblb_mid) v(xdut.xpgm2.xwrbl_mid) v(xdut.xpgm2.xwrblb_mid) v(xdut.xpgm3.busybl) v(xdut.xpgm3.busyblb)
.save v(xdut.xpgm3.db) v(xdut.xpgm3.gpdbl) v(xdut.xpgm3.gpdblb) v(xdut.xpgm3.gpubl) v(xdut.xpgm3.gpublb) v(xdut.xpgm3.pdbl)
.save v(xdut.xpgm3.pdblb) v(xdut.xpgm3.puoffbl) v(xdut.xpgm3.puoffblb) v(xdut.xpgm3.wrbl) v(xdut.xpgm3.wrblb) v(xdut.xpgm3.xbusybl_mid)
.save v(xdut.xpgm3.xbusyblb_mid) v(xdut.xpgm3.xlspdbl_inb) v(xdut.xpgm3.xlspdbl_q) v(xdut.xpgm3.xlspdbl_qb) v(xdut.xpgm3.xlspdblb_inb) v(xdut.xpgm3.xlspdblb_q)
.save v(xdut.xpgm3.xlspdblb_qb) v(xdut.xpgm3.xlspubl_inb) v(xdut.xpgm3.xlspubl_q) v(xdut.xpgm3.xlspubl_qb) v(xdut.xpgm3.xlspublb_inb) v(xdut.xpgm3.xlspublb_q)
.save v(xdut.xpgm3.xlspublb_qb) v(xdut.xpgm3.xoffbl_mid) v(xdut.xpgm3.xoffblb_mid) v(xdut.xpgm3.xpdbl_mid) v(xdut.xpgm3.xpdblb_mid) v(xdut.xpgm3.xwrbl_mid)
.save v(xdut.xpgm3.xwrblb_mid) v(xdut.xpgm4.busybl) v(xdut.xpgm4.busyblb) v(xdut.xpgm4.db) v(xdut.xpgm4.gpdbl) v(xdut.xpgm4.gpdblb)
.save v(xdut.xpgm4.gpubl) v(xdut.xpgm4.gpublb) v(xdut.xpgm4.pdbl) v(xdut.xpgm4.pdblb) v(xdut.xpgm4.puoffbl) v(xdut.xpgm4.puoffblb)
.save v(xdut.xpgm4.wrbl) v(xdut.xpgm4.wrblb) v(xdut.xpgm4.xbusybl_mid) v(xdut.xpgm4.xbusyblb_mid) v(xdut.xpgm4.xlspdbl_inb) v(xdut.xpgm4.xlspdbl_q)
.save v(xdut.xpgm4.xlspdbl_qb) v(xdut.xpgm4.xlspdblb_inb) v(xdut.xpgm4.xlspdblb_q) v(xdut.xpgm4.xlspdblb_qb) v(xdut.xpgm4.xlspubl_inb) v(xdut.xpgm4.xlspubl_q)
.save v(xdut.xpgm4.xlspubl_qb) v(xdut.xpgm4.xlspublb_inb) v(xdut.xpgm4.xlspublb_q) v(xdut.xpgm4.xlspublb_qb) v(xdut.xpgm4.xoffbl_mid) v(xdut.xpgm4.xoffblb_mid)
.save v(xdut.xpgm4.xpdbl_mid) v(xdut.xpgm4.xpdblb_mid) v(xdut.xpgm4.xwrbl_mid) v(xdut.xpgm4.xwrblb_mid) v(xdut.xpgm5.busybl) v(xdut.xpgm5.busyblb)
.save v(xdut.xpgm5.db) v(xdut.xpgm5.gpdbl) v(xdut.xpgm5.gpdblb) v(xdut.xpgm5.gpubl) v(xdut.xpgm5.gpublb) v(xdut.xpgm5.pdbl)
.save v(xdut.xpgm5.pdblb) v(xdut.xpgm5.puoffbl) v(xdut.xpgm5.puoffblb) v(xdut.xpgm5.wrbl) v(xdut.xpgm5.wrblb) v(xdut.xpgm5.xbusybl_mid)
.save v(xdut.xpgm5.xbusyblb_mid) v(xdut.xpgm5.xlspdbl_inb) v(xdut.xpgm5.xlspdbl_q) v(xdut.xpgm5.xlspdbl_qb) v(xdut.xpgm5.xlspdblb_inb) v(xdut.xpgm5.xlspdblb_q)
.save v(xdut.xpgm5.xlspdblb_qb) v(xdut.xpgm5.xlspubl_inb) v(xdut.xpgm5.xlspubl_q) v(xdut.xpgm5.xlspubl_qb) v(xdut.xpgm5.xlspublb_inb) v(xdut.xpgm5.xlspublb_q)
.save v(xdut.xpgm5.xlspublb_qb) v(xdut.xpgm5.xoffbl_mid) v(xdut.xpgm5.xoffblb_mid) v(xdut.xpgm5.xpdbl_mid) v(xdut.xpgm5.xpdblb_mid) v(xdut.xpgm5.xwrbl_mid)
.save v(xdut.xpgm5.xwrblb_mid) v(xdut.xpgm6.busybl) v(xdut.xpgm6.busyblb) v(xdut.xpgm6.db) v(xdut.xpgm6.gpdbl) v(xdut.xpgm6.gpdblb)
.save v(xdut.xpgm6.gpubl) v(xdut.xpgm6.gpublb) v(xdut.xpgm6.pdbl) v(xdut.xpgm6.pdblb) v(xdut.xpgm6.puoffbl) v(xdut.xpgm6.puoffblb)
.save v(xdut.xpgm6.wrbl) v(xdut.xpgm6.wrblb) v(xdut.xpgm6.xbusybl_mid) v(xdut.xpgm6.xbusyblb_mid) v(xdut.xpgm6.xlspdbl_inb) v(xdut.xpgm6.xlspdbl_q)
.save v(xdut.xpgm6.xlspdbl_qb) v(xdut.xpgm6.xlspdblb_inb) v(xdut.xpgm6.xlspdblb_q) v(xdut.xpgm6.xlspdblb_qb) v(xdut.xpgm6.xlspubl_inb) v(xdut.xpgm6.xlspubl_q)
.save v(xdut.xpgm6.xlspubl_qb) v(xdut.xpgm6.xlspublb_inb) v(xdut.xpgm6.xlspublb_q) v(xdut.xpgm6.xlspublb_qb) v(xdut.xpgm6.xoffbl_mid) v(xdut.xpgm6.xoffblb_mid)
.save v(xdut.xpgm6.xpdbl_mid) v(xdut.xpgm6.xpdblb_mid) v(xdut.xpgm6.xwrbl_mid) v(xdut.xpgm6.xwrblb_mid) v(xdut.xpgm7.busybl) v(xdut.xpgm7.busyblb)
.save v(xdut.xpgm7.db) v(xdut.xpgm7.gpdbl) v(xdut.xpgm7.gpdblb) v(xdut.xpgm7.gpubl) v(xdut.xpgm7.gpublb) v(xdut.xpgm7.pdbl)
.save v(xdut.xpgm7.pdblb) v(xdut.xpgm7.puoffbl) v(xdut.xpgm7.puoffblb) v(xdut.xpgm7.wrbl) v(xdut.xpgm7.wrblb) v(xdut.xpgm7.xbusybl_mid)
.save v(xdut.xpgm7.xbusyblb_mid) v(xdut.xpgm7.xlspdbl_inb) v(xdut.xpgm7.xlspdbl_q) v(xdut.xpgm7.xlspdbl_qb) v(xdut.xpgm7.xlspdblb_inb) v(xdut.xpgm7.xlspdblb_q)
.save v(xdut.xpgm7.xlspdblb_qb) v(xdut.xpgm7.xlspubl_inb) v(xdut.xpgm7.xlspubl_q) v(xdut.xpgm7.xlspubl_qb) v(xdut.xpgm7.xlspublb_inb) v(xdut.xpgm7.xlspublb_q)
.save v(xdut.xpgm7.xlspublb_qb) v(xdut.xpgm7.xoffbl_mid) v(xdut.xpgm7.xoffblb_mid) v(xdut.xpgm7.xpdbl_mid) v(xdut.xpgm7.xpdblb_mid) v(xdut.xpgm7.xwrbl_mid)
.save v(xdut.xpgm7.xwrblb_mid) v(xdut.xrow0.active) v(xdut.xrow0.fgb) v(xdut.xrow0.fgup) v(xdut.xrow0.pgmb) v(xdut.xrow0.pgmhi)
.save v(xdut.xrow0.psel) v(xdut.xrow0.pseln) v(xdut.xrow0.rdb) v(xdut.xrow0.rdmid) v(xdut.xrow0.slrst) v(xdut.xrow0.slup)
.save v(xdut.xrow0.spb) v(xdut.xrow0.xfgb_mid) v(xdut.xrow0.xlsfg_inb) v(xdut.xrow0.xlsfg_q) v(xdut.xrow0.xlsfg_qb) v(xdut.xrow0.xlspg_inb)
.save v(xdut.xrow0.xlspg_q) v(xdut.xrow0.xlspg_qb) v(xdut.xrow0.xlssl_inb) v(xdut.xrow0.xlssl_q) v(xdut.xrow0.xlssl_qb) v(xdut.xrow0.xpseln_mid)
.save v(xdut.xrow0.xrdb_mid) v(xdut.xrow0.xslrst_mid) v(xdut.xrow0.xspb_mid) v(xdut.xrow1.active) v(xdut.xrow1.fgb) v(xdut.xrow1.fgup)
.save v(xdut.xrow1.pgmb) v(xdut.xrow1.pgmhi) v(xdut.xrow1.psel) v(xdut.xrow1.pseln) v(xdut.xrow1.rdb) v(xdut.xrow1.rdmid)
.save v(xdut.xrow1.slrst) v(xdut.xrow1.slup) v(xdut.xrow1.spb) v(xdut.xrow1.xfgb_mid) v(xdut.xrow1.xlsfg_inb) v(xdut.xrow1.xlsfg_q)
.save v(xdut.xrow1.xlsfg_qb) v(xdut.xrow1.xlspg_inb) v(xdut.xrow1.xlspg_q) v(xdut.xrow1.xlspg_qb) v(xdut.xrow1.xlssl_inb) v(xdut.xrow1.xlssl_q)
.save v(xdut.xrow1.xlssl_qb) v(xdut.xrow1.xpseln_mid) v(xdut.xrow1.xrdb_mid) v(xdut.xrow1.xslrst_mid) v(xdut.xrow1.xspb_mid) v(xdut.xrow10.active)
.save v(xdut.xrow10.fgb) v(xdut.xrow10.fgup) v(xdut.xrow10.pgmb) v(xdut.xrow10.pgmhi) v(xdut.xrow10.psel) v(xdut.xrow10.pseln)
.save v(xdut.xrow10.rdb) v(xdut.xrow10.rdmid) v(xdut.xrow10.slrst) v(xdut.xrow10.slup) v(xdut.xrow10.spb) v(xdut.xrow10.xfgb_mid)
.save v(xdut.xrow10.xlsfg_inb) v(xdut.xrow10.xlsfg_q) v(xdut.xrow10.xlsfg_qb) v(xdut.xrow10.xlspg_inb) v(xdut.xrow10.xlspg_q) v(xdut.xrow10.xlspg_qb)
.save v(xdut.xrow10.xlssl_inb) v(xdut.xrow10.xlssl_q) v(xdut.xrow10.xlssl_qb) v(xdut.xrow10.xpseln_mid) v(xdut.xrow10.xrdb_mid) v(xdut.xrow10.xslrst_mid)
.save v(xdut.xrow10.xspb_mid) v(xdut.xrow11.active) v(xdut.xrow11.fgb) v(xdut.xrow11.fgup) v(xdut.xrow11.pgmb) v(xdut.xrow11.pgmhi)
.save v(xdut.xrow11.psel) v(xdut.xrow11.pseln) v(xdut.xrow11.rdb) v(xdut.xrow11.rdmid) v(xdut.xrow11.slrst) v(xdut.xrow11.slup)
.save v(xdut.xrow11.spb) v(xdut.xrow11.xfgb_mid) v(xdut.xrow11.xlsfg_inb) v(xdut.xrow11.xlsfg_q) v(xdut.xrow11.xlsfg_qb) v(xdut.xrow11.xlspg_inb)
.save v(xdut.xrow11.xlspg_q) v(xdut.xrow11.xlspg_qb) v(xdut.xrow11.xlssl_inb) v(xdut.xrow11.xlssl_q) v(xdut.xrow11.xlssl_qb) v(xdut.xrow11.xpseln_mid)
.save v(xdut.xrow11.xrdb_mid) v(xdut.xrow11.xslrst_mid) v(xdut.xrow11.xspb_mid) v(xdut.xrow12.active) v(xdut.xrow12.fgb) v(xdut.xrow12.fgup)
.save v(xdut.xrow12.pgmb) v(xdut.xrow12.pgmhi) v(xdut.xrow12.psel) v(xdut.xrow12.pseln) v(xdut.xrow12.rdb) v(xdut.xrow12.rdmid)
.save v(xdut.xrow12.slrst) v(xdut.xrow12.slup) v(xdut.xrow12.spb) v(xdut.xrow12.xfgb_mid) v(xdut.xrow12.xlsfg_inb) v(xdut.xrow12.xlsfg_q)
.save v(xdut.xrow12.xlsfg_qb) v(xdut.xrow12.xlspg_inb) v(xdut.xrow12.xlspg_q) v(xdut.xrow12.xlspg_qb) v(xdut.xrow12.xlssl_inb) v(xdut.xrow12.xlssl_q)
.save v(xdut.xrow12.xlssl_qb) v(xdut.xrow12.xpseln_mid) v(xdut.xrow12.xrdb_mid) v(xdut.xrow12.xslrst_mid) v(xdut.xrow12.xspb_mid) v(xdut.xrow13.active)
.save v(xdut.xrow13.fgb) v(xdut.xrow13.fgup) v(xdut.xrow13.pgmb) v(xdut.xrow13.pgmhi) v(xdut.xrow13.psel) v(xdut.xrow13.pseln)
.save v(xdut.xrow13.rdb) v(xdut.xrow13.rdmid) v(xdut.xrow13.slrst) v(xdut.xrow13.slup) v(xdut.xrow13.spb) v(xdut.xrow13.xfgb_mid)
.save v(xdut.xrow13.xlsfg_inb) v(xdut.xrow13.xlsfg_q) v(xdut.xrow13.xlsfg_qb) v(xdut.xrow13.xlspg_inb) v(xdut.xrow13.xlspg_q) v(xdut.xrow13.xlspg_qb)
.save v(xdut.xrow13.xlssl_inb) v(xdut.xrow13.xlssl_q) v(xdut.xrow13.xlssl_qb) v(xdut.xrow13.xpseln_mid) v(xdut.xrow13.xrdb_mid) v(xdut.xrow13.xslrst_mid)
.save v(xdut.xrow13.xspb_mid) v(xdut.xrow14.active) v(xdut.xrow14.fgb) v(xdut.xrow14.fgup) v(xdut.xrow14.pgmb) v(xdut.xrow14.pgmhi)
.save v(xdut.xrow14.psel) v(xdut.xrow14.pseln) v(xdut.xrow14.rdb) v(xdut.xrow14.rdmid) v(xdut.xrow14.slrst) v(xdut.xrow14.slup)
.save v(xdut.xrow14.spb) v(xdut.xrow14.xfgb_mid) v(xdut.xrow14.xlsfg_inb) v(xdut.xrow14.xlsfg_q) v(xdut.xrow14.xlsfg_qb) v(xdut.xrow14.xlspg_inb)
.save v(xdut.xrow14.xlspg_q) v(xdut.xrow14.xlspg_qb) v(xdut.xrow14.xlssl_inb) v(xdut.xrow14.xlssl_q) v(xdut.xrow14.xlssl_qb) v(xdut.xrow14.xpseln_mid)
.save v(xdut.xrow14.xrdb_mid) v(xdut.xrow14.xslrst_mid) v(xdut.xrow14.xspb_mid) v(xdut.xrow15.active) v(xdut.xrow15.fgb) v(xdut.xrow15.fgup)
.save v(xdut.xrow15.pgmb) v(xdut.xrow15.pgmhi) v(xdut.xrow15.psel) v(xdut.xrow15.pseln) v(xdut.xrow15.rdb) v(xdut.xrow15.rdmid)
.save v(xdut.xrow15.slrst) v(xdut.xrow15.slup) v(xdut.xrow15.spb) v(xdut.xrow15.xfgb_mid) v(xdut.xrow15.xlsfg_inb) v(xdut.xrow15.xlsfg_q)
.save v(xdut.xrow15.xlsfg_qb) v(xdut.xrow15.xlspg_inb) v(xdut.xrow15.xlspg_q) v(xdut.xrow15.xlspg_qb) v(xdut.xrow15.xlssl_inb) v(xdut.xrow15.xlssl_q)
.save v(xdut.xrow15.xlssl_qb) v(xdut.xrow15.xpseln_mid) v(xdut.xrow15.xrdb_mid) v(xdut.xrow15.xslrst_mid) v(xdut.xrow15.xspb_mid) v(xdut.xrow2.active)
.save v(xdut.xrow2.fgb) v(xdut.xrow2.fgup) v(xdut.xrow2.pgmb) v(xdut.xrow2.pgmhi) v(xdut.xrow2.psel) v(xdut.xrow2.pseln)
.save v(xdut.xrow2.rdb) v(xdut.xrow2.rdmid) v(xdut.xrow2.slrst) v(xdut.xrow2.slup) v(xdut.xrow2.spb) v(xdut.xrow2.xfgb_mid)
.save v(xdut.xrow2.xlsfg_inb) v(xdut.xrow2.xlsfg_q) v(xdut.xrow2.xlsfg_qb) v(xdut.xrow2.xlspg_inb) v(xdut.xrow2.xlspg_q) v(xdut.xrow2.xlspg_qb)
.save v(xdut.xrow2.xlssl_inb) v(xdut.xrow2.xlssl_q) v(xdut.xrow2.xlssl_qb) v(xdut.xrow2.xpseln_mid) v(xdut.xrow2.xrdb_mid) v(xdut.xrow2.xslrst_mid)
.save v(xdut.xrow2.xspb_mid) v(xdut.xrow3.active) v(xdut.xrow3.fgb) v(xdut.xrow3.fgup) v(xdut.xrow3.pgmb) v(xdut.xrow3.pgmhi)
.save v(xdut.xrow3.psel) v(xdut.xrow3.pseln) v(xdut.xrow3.rdb) v(xdut.xrow3.rdmid) v(xdut.xrow3.slrst) v(xdut.xrow3.slup)
.save v(xdut.xrow3.spb) v(xdut.xrow3.xfgb_mid) v(xdut.xrow3.xlsfg_inb) v(xdut.xrow3.xlsfg_q) v(xdut.xrow3.xlsfg_qb) v(xdut.xrow3.xlspg_inb)
.save v(xdut.xrow3.xlspg_q) v(xdut.xrow3.xlspg_qb) v(xdut.xrow3.xlssl_inb) v(xdut.xrow3.xlssl_q) v(xdut.xrow3.xlssl_qb) v(xdut.xrow3.xpseln_mid)
.save v(xdut.xrow3.xrdb_mid) v(xdut.xrow3.xslrst_mid) v(xdut.xrow3.xspb_mid) v(xdut.xrow4.active) v(xdut.xrow4.fgb) v(xdut.xrow4.fgup)
.save v(xdut.xrow4.pgmb) v(xdut.xrow4.pgmhi) v(xdut.xrow4.psel) v(xdut.xrow4.pseln) v(xdut.xrow4.rdb) v(xdut.xrow4.rdmid)
.save v(xdut.xrow4.slrst) v(xdut.xrow4.slup) v(xdut.xrow4.spb) v(xdut.xrow4.xfgb_mid) v(xdut.xrow4.xlsfg_inb) v(xdut.xrow4.xlsfg_q)
.save v(xdut.xrow4.xlsfg_qb) v(xdut.xrow4.xlspg_inb) v(xdut.xrow4.xlspg_q) v(xdut.xrow4.xlspg_qb) v(xdut.xrow4.xlssl_inb) v(xdut.xrow4.xlssl_q)
.save v(xdut.xrow4.xlssl_qb) v(xdut.xrow4.xpseln_mid) v(xdut.xrow4.xrdb_mid) v(xdut.xrow4.xslrst_mid) v(xdut.xrow4.xspb_mid) v(xdut.xrow5.active)
.save v(xdut.xrow5.fgb) v(xdut.xrow5.fgup) v(xdut.xrow5.pgmb) v(xdut.xrow5.pgmhi) v(xdut.xrow5.psel) v(xdut.xrow5.pseln)
.save v(xdut.xrow5.rdb) v(xdut.xrow5.rdmid) v(xdut.xrow5.slrst) v(xdut.xrow5.slup) v(xdut.xrow5.spb) v(xdut.xrow5.xfgb_mid)
.save v(xdut.xrow5.xlsfg_inb) v(xdut.xrow5.xlsfg_q) v(xdut.xrow5.xlsfg_qb) v(xdut.xrow5.xlspg_inb) v(xdut.xrow5.xlspg_q) v(xdut.xrow5.xlspg_qb)
.save v(xdut.xrow5.xlssl_inb) v(xdut.xrow5.xlssl_q) v(xdut.xrow5.xlssl_qb) v(xdut.xrow5.xpseln_mid) v(xdut.xrow5.xrdb_mid) v(xdut.xrow5.xslrst_mid)
.save v(xdut.xrow5.xspb_mid) v(xdut.xrow6.active) v(xdut.xrow6.fgb) v(xdut.xrow6.fgup) v(xdut.xrow6.pgmb) v(xdut.xrow6.pgmhi)
.save v(xdut.xrow6.psel) v(xdut.xrow6.pseln) v(xdut.xrow6.rdb) v(xdut.xrow6.rdmid) v(xdut.xrow6.slrst) v(xdut.xrow6.slup)
.save v(xdut.xrow6.spb) v(xdut.xrow6.xfgb_mid) v(xdut.xrow6.xlsfg_inb) v(xdut.xrow6.xlsfg_q) v(xdut.xrow6.xlsfg_qb) v(xdut.xrow6.xlspg_inb)
.save v(xdut.xrow6.xlspg_q) v(xdut.xrow6.xlspg_qb) v(xdut.xrow6.xlssl_inb) v(xdut.xrow6.xlssl_q) v(xdut.xrow6.xlssl_qb) v(xdut.xrow6.xpseln_mid)
.save v(xdut.xrow6.xrdb_mid) v(xdut.xrow6.xslrst_mid) v(xdut.xrow6.xspb_mid) v(xdut.xrow7.active) v(xdut.xrow7.fgb) v(xdut.xrow7.fgup)
.save v(xdut.xrow7.pgmb) v(xdut.xrow7.pgmhi) v(xdut.xrow7.psel) v(xdut.xrow7.pseln) v(xdut.xrow7.rdb) v(xdut.xrow7.rdmid)
.save v(xdut.xrow7.slrst) v(xdut.xrow7.slup) v(xdut.xrow7.spb) v(xdut.xrow7.xfgb_mid) v(xdut.xrow7.xlsfg_inb) v(xdut.xrow7.xlsfg_q)
.save v(xdut.xrow7.xlsfg_qb) v(xdut.xrow7.xlspg_inb) v(xdut.xrow7.xlspg_q) v(xdut.xrow7.xlspg_qb) v(xdut.xrow7.xlssl_inb) v(xdut.xrow7.xlssl_q)
.save v(xdut.xrow7.xlssl_qb) v(xdut.xrow7.xpseln_mid) v(xdut.xrow7.xrdb_mid) v(xdut.xrow7.xslrst_mid) v(xdut.xrow7.xspb_mid) v(xdut.xrow8.active)
.save v(xdut.xrow8.fgb) v(xdut.xrow8.fgup) v(xdut.xrow8.pgmb) v(xdut.xrow8.pgmhi) v(xdut.xrow8.psel) v(xdut.xrow8.pseln)
.save v(xdut.xrow8.rdb) v(xdut.xrow8.rdmid) v(xdut.xrow8.slrst) v(xdut.xrow8.slup) v(xdut.xrow8.spb) v(xdut.xrow8.xfgb_mid)
.save v(xdut.xrow8.xlsfg_inb) v(xdut.xrow8.xlsfg_q) v(xdut.xrow8.xlsfg_qb) v(xdut.xrow8.xlspg_inb) v(xdut.xrow8.xlspg_q) v(xdut.xrow8.xlspg_qb)
.save v(xdut.xrow8.xlssl_inb) v(xdut.xrow8.xlssl_q) v(xdut.xrow8.xlssl_qb) v(xdut.xrow8.xpseln_mid) v(xdut.xrow8.xrdb_mid) v(xdut.xrow8.xslrst_mid)
.save v(xdut.xrow8.xspb_mid) v(xdut.xrow9.active) v(xdut.xrow9.fgb) v(xdut.xrow9.fgup) v(xdut.xrow9.pgmb) v(xdut.xrow9.pgmhi)
.save v(xdut.xrow9.psel) v(xdut.xrow9.pseln) v(xdut.xrow9.rdb) v(xdut.xrow9.rdmid) v(xdut.xrow9.slrst) v(xdut.xrow9.slup)
.save v(xdut.xrow9.spb) v(xdut.xrow9.xfgb_mid) v(xdut.xrow9.xlsfg_inb) v(xdut.xrow9.xlsfg_q) v(xdut.xrow9.xlsfg_qb) v(xdut.xrow9.xlspg_inb)
.save v(xdut.xrow9.xlspg_q) v(xdut.xrow9.xlspg_qb) v(xdut.xrow9.xlssl_inb) v(xdut.xrow9.xlssl_q) v(xdut.xrow9.xlssl_qb) v(xdut.xrow9.xpseln_mid)
.save v(xdut.xrow9.xrdb_mid) v(xdut.xrow9.xslrst_mid) v(xdut.xrow9.xspb_mid) v(xdut.xtiming.armed) v(xdut.xtiming.armedb) v(xdut.xtiming.armedn)
.save v(xdut.xtiming.armedor) v(xdut.xtiming.armrc) v(xdut.xtiming.blrall) v(xdut.xtiming.blrallb) v(xdut.xtiming.blrpre) v(xdut.xtiming.done)
.save v(xdut.xtiming.done1) v(xdut.xtiming.done2) v(xdut.xtiming.done3) v(xdut.xtiming.done4) v(xdut.xtiming.done5) v(xdut.xtiming.doneb)
.save v(xdut.xtiming.early) v(xdut.xtiming.fgpre) v(xdut.xtiming.good) v(xdut.xtiming.held) v(xdut.xtiming.holdb) v(xdut.xtiming.holdd)
.save v(xdut.xtiming.holddb) v(xdut.xtiming.isoon) v(xdut.xtiming.isoonhi) v(xdut.xtiming.keep) v(xdut.xtiming.keepn) v(xdut.xtiming.keepok)
.save v(xdut.xtiming.kick0a) v(xdut.xtiming.kick0n) v(xdut.xtiming.kick1a) v(xdut.xtiming.kick1n) v(xdut.xtiming.late) v(xdut.xtiming.lateb)
.save v(xdut.xtiming.mpolb) v(xdut.xtiming.pgmd) v(xdut.xtiming.pgmd2) v(xdut.xtiming.pgmdrc) v(xdut.xtiming.pgmhb) v(xdut.xtiming.pgmin)
.save v(xdut.xtiming.pgmn) v(xdut.xtiming.pgmrc) v(xdut.xtiming.pidle) v(xdut.xtiming.porok) v(xdut.xtiming.porrc) v(xdut.xtiming.preend)
.save v(xdut.xtiming.preendd) v(xdut.xtiming.preendn) v(xdut.xtiming.preerc) v(xdut.xtiming.prelc) v(xdut.xtiming.preld) v(xdut.xtiming.prelow)
.save v(xdut.xtiming.prerst) v(xdut.xtiming.prog) v(xdut.xtiming.progb) v(xdut.xtiming.progd) v(xdut.xtiming.progdb) v(xdut.xtiming.progn)
.save v(xdut.xtiming.progrc) v(xdut.xtiming.progrcn) v(xdut.xtiming.pstbh) v(xdut.xtiming.pstbheld) v(xdut.xtiming.pstbkeep) v(xdut.xtiming.pstbmode)
.save v(xdut.xtiming.pstbmodeb) v(xdut.xtiming.pstbn) v(xdut.xtiming.pstbset) v(xdut.xtiming.read) v(xdut.xtiming.readd) v(xdut.xtiming.readd1)
.save v(xdut.xtiming.readn) v(xdut.xtiming.readyn) v(xdut.xtiming.repfg) v(xdut.xtiming.repsl) v(xdut.xtiming.rowpre) v(xdut.xtiming.rowprog)
.save v(xdut.xtiming.rowprogn) v(xdut.xtiming.rowread) v(xdut.xtiming.rstd) v(xdut.xtiming.rstdb) v(xdut.xtiming.rstdnn) v(xdut.xtiming.rstdnpre)
.save v(xdut.xtiming.rstoffn) v(xdut.xtiming.rstoffpre) v(xdut.xtiming.rstrc) v(xdut.xtiming.sepre) v(xdut.xtiming.seq) v(xdut.xtiming.seqok)
.save v(xdut.xtiming.strd) v(xdut.xtiming.strdb) v(xdut.xtiming.strdnpre) v(xdut.xtiming.stroffn) v(xdut.xtiming.stroffpre) v(xdut.xtiming.strrc)
.save v(xdut.xtiming.tiepb) v(xdut.xtiming.tieppre) v(xdut.xtiming.tierb) v(xdut.xtiming.tierpre) v(xdut.xtiming.trip) v(xdut.xtiming.tripd)
.save v(xdut.xtiming.tripd1) v(xdut.xtiming.tripd2) v(xdut.xtiming.upokb) v(xdut.xtiming.vblhigh) v(xdut.xtiming.vpphigh) v(xdut.xtiming.vpplow)
.save v(xdut.xtiming.welrc) v(xdut.xtiming.xarmd.net1) v(xdut.xtiming.xarmedb.mid) v(xdut.xtiming.xarmedor.mid) v(xdut.xtiming.xblrand.net2) v(xdut.xtiming.xblrand.net4)
.save v(xdut.xtiming.xblror.net2) v(xdut.xtiming.xblror.net3) v(xdut.xtiming.xddly1.net1) v(xdut.xtiming.xddly1.net2) v(xdut.xtiming.xddly1.net3) v(xdut.xtiming.xddly2.net1)
.save v(xdut.xtiming.xddly2.net2) v(xdut.xtiming.xddly2.net3) v(xdut.xtiming.xddly3.net1) v(xdut.xtiming.xddly3.net2) v(xdut.xtiming.xddly3.net3) v(xdut.xtiming.xddly4.net1)
.save v(xdut.xtiming.xddly4.net2) v(xdut.xtiming.xddly4.net3) v(xdut.xtiming.xddly5.net1) v(xdut.xtiming.xddly5.net2) v(xdut.xtiming.xddly5.net3) v(xdut.xtiming.xddly6.net1)
.save v(xdut.xtiming.xddly6.net2) v(xdut.xtiming.xddly6.net3) v(xdut.xtiming.xfgand.net1) v(xdut.xtiming.xfgand.net2) v(xdut.xtiming.xfgand.net3) v(xdut.xtiming.xfgen.net1)
.save v(xdut.xtiming.xgood.bad) v(xdut.xtiming.xgood.common) v(xdut.xtiming.xgood.hen) v(xdut.xtiming.xgood.hmirror) v(xdut.xtiming.xgood.hout) v(xdut.xtiming.xgood.hsquare)
.save v(xdut.xtiming.xgood.htail) v(xdut.xtiming.xgood.outn) v(xdut.xtiming.xgood.outp) v(xdut.xtiming.xgood.siden) v(xdut.xtiming.xgood.sidep) v(xdut.xtiming.xgood.vbldiv)
.save v(xdut.xtiming.xgood.vbltop) v(xdut.xtiming.xgood.vdddiv) v(xdut.xtiming.xgood.vddtop) v(xdut.xtiming.xgood.xhigh.net1) v(xdut.xtiming.xheld.mid) v(xdut.xtiming.xhold.net2)
.save v(xdut.xtiming.xhold.net3) v(xdut.xtiming.xidly.net1) v(xdut.xtiming.xinen.mid) v(xdut.xtiming.xiso.net1) v(xdut.xtiming.xisols.inb) v(xdut.xtiming.xisols.q)
.save v(xdut.xtiming.xisols.qb) v(xdut.xtiming.xisonor.net1) v(xdut.xtiming.xk0.net2) v(xdut.xtiming.xk0.net3) v(xdut.xtiming.xk0.net5) v(xdut.xtiming.xk1.net2)
.save v(xdut.xtiming.xk1.net3) v(xdut.xtiming.xk1.net5) v(xdut.xtiming.xkeep.mid) v(xdut.xtiming.xkeepn.mid) v(xdut.xtiming.xlstiep.inb) v(xdut.xtiming.xlstiep.q)
.save v(xdut.xtiming.xlstiep.qb) v(xdut.xtiming.xlstier.inb) v(xdut.xtiming.xlstier.q) v(xdut.xtiming.xlstier.qb) v(xdut.xtiming.xpgmh.mid) v(xdut.xtiming.xpgmin.mid)
.save v(xdut.xtiming.xpgrowb.mid) v(xdut.xtiming.xpor.net1) v(xdut.xtiming.xppdb.mid) v(xdut.xtiming.xppn.mid) v(xdut.xtiming.xpreb.net1) v(xdut.xtiming.xpreend.net1)
.save v(xdut.xtiming.xpreendn.mid) v(xdut.xtiming.xprelow.mid) v(xdut.xtiming.xprerst.net1) v(xdut.xtiming.xpstbh.mid) v(xdut.xtiming.xpstbheld.mid) v(xdut.xtiming.xpstbkeep.mid)
.save v(xdut.xtiming.xpstbmode.mid) v(xdut.xtiming.xpstbset.mid) v(xdut.xtiming.xrdl.net1) v(xdut.xtiming.xrdly1.net1) v(xdut.xtiming.xrdly1.net2) v(xdut.xtiming.xrdly1.net3)
.save v(xdut.xtiming.xrdly2.net1) v(xdut.xtiming.xrdly2.net2) v(xdut.xtiming.xrdly2.net3) v(xdut.xtiming.xreadn.mid) v(xdut.xtiming.xreadyn.mid) v(xdut.xtiming.xrep.dbl)
.save v(xdut.xtiming.xrep.fuse) v(xdut.xtiming.xrep.low) v(xdut.xtiming.xrep.lowb) v(xdut.xtiming.xrep.xbit0.fbl) v(xdut.xtiming.xrep.xbit0.fblb) v(xdut.xtiming.xrep.xbit1.fbl)
.save v(xdut.xtiming.xrep.xbit1.fblb) v(xdut.xtiming.xrep.xbit2.fbl) v(xdut.xtiming.xrep.xbit2.fblb) v(xdut.xtiming.xrep.xbit3.fbl) v(xdut.xtiming.xrep.xbit3.fblb) v(xdut.xtiming.xrep.xbit4.fbl)
.save v(xdut.xtiming.xrep.xbit4.fblb) v(xdut.xtiming.xrep.xbit5.fbl) v(xdut.xtiming.xrep.xbit5.fblb) v(xdut.xtiming.xrep.xrow0.fbl) v(xdut.xtiming.xrep.xrow0.fblb) v(xdut.xtiming.xrep.xrow1.fbl)
.save v(xdut.xtiming.xrep.xrow1.fblb) v(xdut.xtiming.xrep.xrow2.fbl) v(xdut.xtiming.xrep.xrow2.fblb) v(xdut.xtiming.xrep.xrow3.fbl) v(xdut.xtiming.xrep.xrow3.fblb) v(xdut.xtiming.xrepdrv.active)
.save v(xdut.xtiming.xrepdrv.fgb) v(xdut.xtiming.xrepdrv.fgup) v(xdut.xtiming.xrepdrv.pgmb) v(xdut.xtiming.xrepdrv.pgmhi) v(xdut.xtiming.xrepdrv.psel) v(xdut.xtiming.xrepdrv.pseln)
.save v(xdut.xtiming.xrepdrv.rdb) v(xdut.xtiming.xrepdrv.rdmid) v(xdut.xtiming.xrepdrv.slrst) v(xdut.xtiming.xrepdrv.slup) v(xdut.xtiming.xrepdrv.spb) v(xdut.xtiming.xrepdrv.xfgb_mid)
.save v(xdut.xtiming.xrepdrv.xlsfg_inb) v(xdut.xtiming.xrepdrv.xlsfg_q) v(xdut.xtiming.xrepdrv.xlsfg_qb) v(xdut.xtiming.xrepdrv.xlspg_inb) v(xdut.xtiming.xrepdrv.xlspg_q) v(xdut.xtiming.xrepdrv.xlspg_qb)
.save v(xdut.xtiming.xrepdrv.xlssl_inb) v(xdut.xtiming.xrepdrv.xlssl_q) v(xdut.xtiming.xrepdrv.xlssl_qb) v(xdut.xtiming.xrepdrv.xpseln_mid) v(xdut.xtiming.xrepdrv.xrdb_mid) v(xdut.xtiming.xrepdrv.xslrst_mid)
.save v(xdut.xtiming.xrepdrv.xspb_mid) v(xdut.xtiming.xrowen.net1) v(xdut.xtiming.xrowor.net2) v(xdut.xtiming.xrowor.net3) v(xdut.xtiming.xrowrd.net1) v(xdut.xtiming.xrowrd.net2)
.save v(xdut.xtiming.xrowrd.net3) v(xdut.xtiming.xrstdnpre.mid) v(xdut.xtiming.xrstoffpre.mid) v(xdut.xtiming.xsdl.net1) v(xdut.xtiming.xsdly1.net1) v(xdut.xtiming.xsdly1.net2)
.save v(xdut.xtiming.xsdly1.net3) v(xdut.xtiming.xsdly2.net1) v(xdut.xtiming.xsdly2.net2) v(xdut.xtiming.xsdly2.net3) v(xdut.xtiming.xsdly3.net1) v(xdut.xtiming.xsdly3.net2)
.save v(xdut.xtiming.xsdly3.net3) v(xdut.xtiming.xse.net1) v(xdut.xtiming.xseand.net2) v(xdut.xtiming.xseand.net4) v(xdut.xtiming.xseqb.mid) v(xdut.xtiming.xseqok.mid)
.save v(xdut.xtiming.xstrdnpre.mid) v(xdut.xtiming.xstroffpre.mid) v(xdut.xtiming.xupokb.mid) v(xdut.xtiming.xvpp.enb) v(xdut.xtiming.xvpp.enhi) v(xdut.xtiming.xvpp.mirror)
.save v(xdut.xtiming.xvpp.near) v(xdut.xtiming.xvpp.settled) v(xdut.xtiming.xvpp.settlerc) v(xdut.xtiming.xvpp.side) v(xdut.xtiming.xvpp.tail) v(xdut.xtiming.xvpp.vddtap)
.save v(xdut.xtiming.xvpp.vddtop) v(xdut.xtiming.xvpp.vpptap) v(xdut.xtiming.xvpp.vpptop) v(xdut.xtiming.xvpp.xenhi.inb) v(xdut.xtiming.xvpp.xenhi.q) v(xdut.xtiming.xvpp.xenhi.qb)
.save v(xdut.xtiming.xvpp.xlow.net2) v(xdut.xtiming.xvpp.xlow.net4) v(xdut.xtiming.xvpp.xset.net1) v(xdut.xtiming.xwdl.net1) v(xdut.xtiming.xwearly.mid) v(xdut.xtiming.xwlateb.mid)
.save i(vdd) i(vpp) i(vbl)
