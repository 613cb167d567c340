* fuses of row 0 and of the idle rows, set for each case by alterparam
* A resistor cannot be taken out between runs, so an unbroken side gets 1 POhm,
* a thousandth of the conductance that the 1 TOhm shunt puts on every node.
.param rbl=500k rblb=1e15 rowsbl=1e15 rowsblb=100k
rfuse0 xcol.xr0_fbl fg0 {rbl}
rfuseb0 xcol.xr0_fblb fg0 {rblb}
rfuse1 xcol.xr1_fbl fg1 {rowsbl}
rfuseb1 xcol.xr1_fblb fg1 {rowsblb}
rfuse2 xcol.xr2_fbl fg2 {rowsbl}
rfuseb2 xcol.xr2_fblb fg2 {rowsblb}
rfuse3 xcol.xr3_fbl fg3 {rowsbl}
rfuseb3 xcol.xr3_fblb fg3 {rowsblb}
rfuse4 xcol.xr4_fbl fg4 {rowsbl}
rfuseb4 xcol.xr4_fblb fg4 {rowsblb}
rfuse5 xcol.xr5_fbl fg5 {rowsbl}
rfuseb5 xcol.xr5_fblb fg5 {rowsblb}
rfuse6 xcol.xr6_fbl fg6 {rowsbl}
rfuseb6 xcol.xr6_fblb fg6 {rowsblb}
rfuse7 xcol.xr7_fbl fg7 {rowsbl}
rfuseb7 xcol.xr7_fblb fg7 {rowsblb}
rfuse8 xcol.xr8_fbl fg8 {rowsbl}
rfuseb8 xcol.xr8_fblb fg8 {rowsblb}
rfuse9 xcol.xr9_fbl fg9 {rowsbl}
rfuseb9 xcol.xr9_fblb fg9 {rowsblb}
rfuse10 xcol.xr10_fbl fg10 {rowsbl}
rfuseb10 xcol.xr10_fblb fg10 {rowsblb}
rfuse11 xcol.xr11_fbl fg11 {rowsbl}
rfuseb11 xcol.xr11_fblb fg11 {rowsblb}
rfuse12 xcol.xr12_fbl fg12 {rowsbl}
rfuseb12 xcol.xr12_fblb fg12 {rowsblb}
rfuse13 xcol.xr13_fbl fg13 {rowsbl}
rfuseb13 xcol.xr13_fblb fg13 {rowsblb}
rfuse14 xcol.xr14_fbl fg14 {rowsbl}
rfuseb14 xcol.xr14_fblb fg14 {rowsblb}
rfuse15 xcol.xr15_fbl fg15 {rowsbl}
rfuseb15 xcol.xr15_fblb fg15 {rowsblb}
