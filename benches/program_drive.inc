* tester logic of a program run, the macro and its loads
vhigh high_src 0 {vdd}
vlow low_src 0 0
xdrv_pgm pgm pgm_src vdrv 0 sg13g2_buf_2
xdrv_pstb pstb pstb_src vdrv 0 sg13g2_buf_2
xdrv_re re low_src vdrv 0 sg13g2_buf_2
xdrv_mrg mrg low_src vdrv 0 sg13g2_buf_2
xdrv_mpol mpol low_src vdrv 0 sg13g2_buf_2

* address 5 and data 0xA5
xdrv_a0 a0 high_src vdrv 0 sg13g2_buf_2
xdrv_a1 a1 low_src vdrv 0 sg13g2_buf_2
xdrv_a2 a2 high_src vdrv 0 sg13g2_buf_2
xdrv_a3 a3 low_src vdrv 0 sg13g2_buf_2
xdrv_d0 d0 high_src vdrv 0 sg13g2_buf_2
xdrv_d1 d1 low_src vdrv 0 sg13g2_buf_2
xdrv_d2 d2 high_src vdrv 0 sg13g2_buf_2
xdrv_d3 d3 low_src vdrv 0 sg13g2_buf_2
xdrv_d4 d4 low_src vdrv 0 sg13g2_buf_2
xdrv_d5 d5 high_src vdrv 0 sg13g2_buf_2
xdrv_d6 d6 low_src vdrv 0 sg13g2_buf_2
xdrv_d7 d7 high_src vdrv 0 sg13g2_buf_2

xdut a0 a1 a2 a3 re mrg mpol pgm pstb d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 vdd vpp vbl 0 otp128

.include outputs.inc

* row 4 programmed earlier to 0x3C
rold0 xdut.xcol0.xr4.fblb xdut.fg4 100k
rold1 xdut.xcol1.xr4.fblb xdut.fg4 100k
rold2 xdut.xcol2.xr4.fbl xdut.fg4 100k
rold3 xdut.xcol3.xr4.fbl xdut.fg4 100k
rold4 xdut.xcol4.xr4.fbl xdut.fg4 100k
rold5 xdut.xcol5.xr4.fbl xdut.fg4 100k
rold6 xdut.xcol6.xr4.fblb xdut.fg4 100k
rold7 xdut.xcol7.xr4.fblb xdut.fg4 100k
