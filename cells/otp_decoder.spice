.subckt otp_decoder a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss
* address complements
xinv0 a0b a0 vdd vss sg13g2_inv_1
xinv1 a1b a1 vdd vss sg13g2_inv_1
xinv2 a2b a2 vdd vss sg13g2_inv_1
xinv3 a3b a3 vdd vss sg13g2_inv_1

* predecode, active low
xprelow0 low0b a0b a1b vdd vss sg13g2_nand2_2
xprelow1 low1b a0 a1b vdd vss sg13g2_nand2_2
xprelow2 low2b a0b a1 vdd vss sg13g2_nand2_2
xprelow3 low3b a0 a1 vdd vss sg13g2_nand2_2
xprehigh0 high0b a2b a3b vdd vss sg13g2_nand2_2
xprehigh1 high1b a2 a3b vdd vss sg13g2_nand2_2
xprehigh2 high2b a2b a3 vdd vss sg13g2_nand2_2
xprehigh3 high3b a2 a3 vdd vss sg13g2_nand2_2

* row selects
xsel0 sel0 low0b high0b vdd vss sg13g2_nor2_1
xsel1 sel1 low1b high0b vdd vss sg13g2_nor2_1
xsel2 sel2 low2b high0b vdd vss sg13g2_nor2_1
xsel3 sel3 low3b high0b vdd vss sg13g2_nor2_1
xsel4 sel4 low0b high1b vdd vss sg13g2_nor2_1
xsel5 sel5 low1b high1b vdd vss sg13g2_nor2_1
xsel6 sel6 low2b high1b vdd vss sg13g2_nor2_1
xsel7 sel7 low3b high1b vdd vss sg13g2_nor2_1
xsel8 sel8 low0b high2b vdd vss sg13g2_nor2_1
xsel9 sel9 low1b high2b vdd vss sg13g2_nor2_1
xsel10 sel10 low2b high2b vdd vss sg13g2_nor2_1
xsel11 sel11 low3b high2b vdd vss sg13g2_nor2_1
xsel12 sel12 low0b high3b vdd vss sg13g2_nor2_1
xsel13 sel13 low1b high3b vdd vss sg13g2_nor2_1
xsel14 sel14 low2b high3b vdd vss sg13g2_nor2_1
xsel15 sel15 low3b high3b vdd vss sg13g2_nor2_1

* predecode wires
xwlow0 low0b vss cparasitic c=6f
xwlow1 low1b vss cparasitic c=6f
xwlow2 low2b vss cparasitic c=6f
xwlow3 low3b vss cparasitic c=6f
xwhigh0 high0b vss cparasitic c=6f
xwhigh1 high1b vss cparasitic c=6f
xwhigh2 high2b vss cparasitic c=6f
xwhigh3 high3b vss cparasitic c=6f
.ends
