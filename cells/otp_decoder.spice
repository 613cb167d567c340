.subckt otp_decoder a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss
* address complements
xinv0 a0b a0 vdd vss sg13g2_inv_1
xinv1 a1b a1 vdd vss sg13g2_inv_1
xinv2 a2b a2 vdd vss sg13g2_inv_1
xinv3 a3b a3 vdd vss sg13g2_inv_1

* predecode
* Every gate is an otp_nand2 and an inverter. The stack node of a kit nor2 floated above
* VDD between address changes and was kicked to 1.32 V at ss_cold, where VDD is 1.08 V.
xprelow0 low0b a0b a1b vdd vss otp_nand2
xlow0 low0 low0b vdd vss sg13g2_inv_2
xprelow1 low1b a0 a1b vdd vss otp_nand2
xlow1 low1 low1b vdd vss sg13g2_inv_2
xprelow2 low2b a0b a1 vdd vss otp_nand2
xlow2 low2 low2b vdd vss sg13g2_inv_2
xprelow3 low3b a0 a1 vdd vss otp_nand2
xlow3 low3 low3b vdd vss sg13g2_inv_2
xprehigh0 high0b a2b a3b vdd vss otp_nand2
xhigh0 high0 high0b vdd vss sg13g2_inv_2
xprehigh1 high1b a2 a3b vdd vss otp_nand2
xhigh1 high1 high1b vdd vss sg13g2_inv_2
xprehigh2 high2b a2b a3 vdd vss otp_nand2
xhigh2 high2 high2b vdd vss sg13g2_inv_2
xprehigh3 high3b a2 a3 vdd vss otp_nand2
xhigh3 high3 high3b vdd vss sg13g2_inv_2

* row selects
xsel0b sel0b low0 high0 vdd vss otp_nand2
xsel0 sel0 sel0b vdd vss sg13g2_inv_1
xsel1b sel1b low1 high0 vdd vss otp_nand2
xsel1 sel1 sel1b vdd vss sg13g2_inv_1
xsel2b sel2b low2 high0 vdd vss otp_nand2
xsel2 sel2 sel2b vdd vss sg13g2_inv_1
xsel3b sel3b low3 high0 vdd vss otp_nand2
xsel3 sel3 sel3b vdd vss sg13g2_inv_1
xsel4b sel4b low0 high1 vdd vss otp_nand2
xsel4 sel4 sel4b vdd vss sg13g2_inv_1
xsel5b sel5b low1 high1 vdd vss otp_nand2
xsel5 sel5 sel5b vdd vss sg13g2_inv_1
xsel6b sel6b low2 high1 vdd vss otp_nand2
xsel6 sel6 sel6b vdd vss sg13g2_inv_1
xsel7b sel7b low3 high1 vdd vss otp_nand2
xsel7 sel7 sel7b vdd vss sg13g2_inv_1
xsel8b sel8b low0 high2 vdd vss otp_nand2
xsel8 sel8 sel8b vdd vss sg13g2_inv_1
xsel9b sel9b low1 high2 vdd vss otp_nand2
xsel9 sel9 sel9b vdd vss sg13g2_inv_1
xsel10b sel10b low2 high2 vdd vss otp_nand2
xsel10 sel10 sel10b vdd vss sg13g2_inv_1
xsel11b sel11b low3 high2 vdd vss otp_nand2
xsel11 sel11 sel11b vdd vss sg13g2_inv_1
xsel12b sel12b low0 high3 vdd vss otp_nand2
xsel12 sel12 sel12b vdd vss sg13g2_inv_1
xsel13b sel13b low1 high3 vdd vss otp_nand2
xsel13 sel13 sel13b vdd vss sg13g2_inv_1
xsel14b sel14b low2 high3 vdd vss otp_nand2
xsel14 sel14 sel14b vdd vss sg13g2_inv_1
xsel15b sel15b low3 high3 vdd vss otp_nand2
xsel15 sel15 sel15b vdd vss sg13g2_inv_1
.ends
