* one column of otp128 with its row driver, program driver and timing block
.include ../cells/otp_column.spice
.include ../cells/otp_rowdrv.spice
.include ../cells/otp_pgmdrv.spice
.include ../cells/otp_replica.spice
.include ../cells/otp_timing.spice

* supplies of a read, powered up from 0 V as in the macro benches
vdd vdd 0 pwl(0 0 2n {vdd})
vpp vpp 0 pwl(0 0 2n {vdd})
vbl vbl 0 pwl(0 0 2n {vdd})
vdrv vdrv 0 pwl(0 0 2n {vdd})

* controls through kit buffers from 100 ps edges
vre re_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tstrobe} {tcycle})
vlow low_src 0 0
xdrv_re re re_src vdrv 0 sg13g2_buf_2
xdrv_mrg mrg mrg_src vdrv 0 sg13g2_buf_2
xdrv_mpol mpol mpol_src vdrv 0 sg13g2_buf_2
xdrv_pgm pgm low_src vdrv 0 sg13g2_buf_2
xdrv_pstb pstb low_src vdrv 0 sg13g2_buf_2
xdrv_d d low_src vdrv 0 sg13g2_buf_2

* row 0 is addressed with the first strobe, as the decoder does, because a row
* held selected through the power-up has its unbroken fuse nodes kicked below VSS
vsel sel_src 0 pwl(0 0 {tstart-tedge/2} 0 {tstart+tedge/2} {vdd})
xdrv_sel sel sel_src vdrv 0 sg13g2_buf_2

* timing, row 0 driver, column and program driver
xtiming re mrg mpol pgm pstb preb rowen fgen se kick0 kick1 iso isob hold pgmh inen strdn stroff rstdnb upok tier tiep rdy vdd vpp vbl vwell 0 otp_timing
xrow0 sel rowen fgen pgmh sl0 fg0 vdd vpp 0 otp_rowdrv
xcol bl blb sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ iso isob preb se kick0 kick1 qcol vdd vwell 0 otp_column
xpgm bl blb d strdn stroff rstdnb upok tier tiep vdd vbl vwell 0 otp_pgmdrv

* the row's seven other cells, which load sl0 and fg0 as in the macro
xrow0c1 vdd vdd sl0 fg0 0 otp_cell
xrow0c2 vdd vdd sl0 fg0 0 otp_cell
xrow0c3 vdd vdd sl0 fg0 0 otp_cell
xrow0c4 vdd vdd sl0 fg0 0 otp_cell
xrow0c5 vdd vdd sl0 fg0 0 otp_cell
xrow0c6 vdd vdd sl0 fg0 0 otp_cell
xrow0c7 vdd vdd sl0 fg0 0 otp_cell

* idle rows
* An idle row driver holds SL low through a 4 um hv nMOS and FG through two
* 30 um ones, with their gates at VDD. Those pull-downs stand in for the fifteen
* idle drivers, whose level shifters and gates do not switch in read, so the
* lines keep their impedance and leakage at a small part of the cost.
xhsl1 sl1 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl2 sl2 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl3 sl3 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl4 sl4 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl5 sl5 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl6 sl6 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl7 sl7 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl8 sl8 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl9 sl9 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl10 sl10 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl11 sl11 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl12 sl12 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl13 sl13 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl14 sl14 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhsl15 sl15 vdd 0 0 sg13_hv_nmos w=4u l=0.6u
xhfg1 fg1 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg2 fg2 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg3 fg3 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg4 fg4 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg5 fg5 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg6 fg6 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg7 fg7 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg8 fg8 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg9 fg9 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg10 fg10 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg11 fg11 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg12 fg12 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg13 fg13 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg14 fg14 vdd 0 0 sg13_hv_nmos w=60u l=0.6u
xhfg15 fg15 vdd 0 0 sg13_hv_nmos w=60u l=0.6u

* output buffer, flip-flop D pin and 10 fF of wire
xout q qcol vdd 0 sg13g2_buf_2
xload lq lqn 0 q vdrv vdrv 0 sg13g2_dfrbp_1
xwire q 0 cparasitic c=10f

* global wires of the macro
xw_preb preb 0 cparasitic c=10f
xw_se se 0 cparasitic c=10f
xw_kick0 kick0 0 cparasitic c=10f
xw_kick1 kick1 0 cparasitic c=10f
xw_iso iso 0 cparasitic c=10f
xw_isob isob 0 cparasitic c=10f
xw_strdn strdn 0 cparasitic c=10f
xw_stroff stroff 0 cparasitic c=10f
xw_rstdnb rstdnb 0 cparasitic c=10f
xw_upok upok 0 cparasitic c=10f
xw_tier tier 0 cparasitic c=10f
xw_tiep tiep 0 cparasitic c=10f
xw_hold hold 0 cparasitic c=10f
xw_vwell vwell 0 cparasitic c=10f
xw_rowen rowen 0 cparasitic c=15f
xw_fgen fgen 0 cparasitic c=15f
xw_pgmh pgmh 0 cparasitic c=15f
