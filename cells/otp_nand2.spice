.subckt otp_nand2 y a b vdd vss
* pull-ups
xpa y a vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xpb y b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2

* pull-down stack, a next to the output
xna y a mid vss sg13_lv_nmos w=1.44u l=0.13u ng=2
xnb mid b vss vss sg13_lv_nmos w=1.44u l=0.13u ng=2

* stack keeper
* mid goes to VDD whenever the device below it is off, so it never floats at VSS,
* where a falling gate would kick it below VSS under a top device with VDD on its drain
xkeep mid b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
