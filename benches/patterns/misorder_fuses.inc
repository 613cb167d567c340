* programmed fuses of the misorder bench, written by benches/savelist.py
* row 4 programmed earlier to 0x3C and strobed again with the same data
rbreak0 xdut.xcol0.xr4_fblb xdut.fg4 100k
rbreak1 xdut.xcol1.xr4_fblb xdut.fg4 100k
rbreak2 xdut.xcol2.xr4_fbl xdut.fg4 100k
rbreak3 xdut.xcol3.xr4_fbl xdut.fg4 100k
rbreak4 xdut.xcol4.xr4_fbl xdut.fg4 100k
rbreak5 xdut.xcol5.xr4_fbl xdut.fg4 100k
rbreak6 xdut.xcol6.xr4_fblb xdut.fg4 100k
rbreak7 xdut.xcol7.xr4_fblb xdut.fg4 100k
