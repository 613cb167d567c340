* programmed fuses of the program bench, written by benches/savelist.py
* row 4 programmed earlier to 0x3C
rold0 xdut.xcol0.xr4_fblb xdut.fg4 100k
rold1 xdut.xcol1.xr4_fblb xdut.fg4 100k
rold2 xdut.xcol2.xr4_fbl xdut.fg4 100k
rold3 xdut.xcol3.xr4_fbl xdut.fg4 100k
rold4 xdut.xcol4.xr4_fbl xdut.fg4 100k
rold5 xdut.xcol5.xr4_fbl xdut.fg4 100k
rold6 xdut.xcol6.xr4_fblb xdut.fg4 100k
rold7 xdut.xcol7.xr4_fblb xdut.fg4 100k
* row 5 broken to 0xA5 between the two pulses, while PSTB is low and VPP is at VDD
rbreak0 xdut.xcol0.xr5_fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak1 xdut.xcol1.xr5_fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak2 xdut.xcol2.xr5_fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak3 xdut.xcol3.xr5_fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak4 xdut.xcol4.xr5_fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak5 xdut.xcol5.xr5_fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak6 xdut.xcol6.xr5_fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak7 xdut.xcol7.xr5_fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}
