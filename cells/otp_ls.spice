.subckt otp_ls in out vdd vhi vss
* input inverter
xinn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u
xinp inb in vdd vdd sg13_lv_pmos w=1u l=0.13u

* latch
* The latch is ratioed to flip with vhi at VDD or 1.8 V. It only holds its
* state at 3.6 V, so its input must not change while vhi is above VDD.
xn1 qb in vss vss sg13_hv_nmos w=2u l=0.6u
xn2 q inb vss vss sg13_hv_nmos w=2u l=0.6u
xp1 qb q vhi vhi sg13_hv_pmos w=0.4u l=0.6u   ; weak against 2 um from a 1.08 V gate
xp2 q qb vhi vhi sg13_hv_pmos w=0.4u l=0.6u

* output
xon out qb vss vss sg13_hv_nmos w=0.6u l=0.6u
xop out qb vhi vhi sg13_hv_pmos w=2u l=0.6u
.ends
