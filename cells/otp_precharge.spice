.subckt otp_precharge sbl sblb preb vdd
* precharge and equaliser
xpbl sbl preb vdd vdd sg13_lv_pmos w=1u l=0.13u   ; restores bl through the isolation gates within the precharge
xpblb sblb preb vdd vdd sg13_lv_pmos w=1u l=0.13u
xeq sbl preb sblb vdd sg13_lv_pmos w=0.5u l=0.13u
.ends
