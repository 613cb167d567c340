.subckt otp_vppdet en low vdd vpp vss
* enables
xenb enb en vdd vss sg13g2_inv_1
xenhi enb enhi vdd vpp vss otp_ls

* dividers, on only in program mode
* The taps sit at 0.23 VPP and 0.24 VDD, so the pmos pair's gates stay under
* 0.9 V with VPP at 3.6 V, and the comparator trips 0.15 to 0.35 V above VDD.
xswpp vpptop enhi vpp vpp sg13_hv_pmos w=2u l=0.6u
xrpp1 vpptop vpptap vss rhigh w=0.5u l=40u
xrpp2 vpptap vss vss rhigh w=0.5u l=12u
xswdd vddtop enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrdd1 vddtop vddtap vss rhigh w=0.5u l=38u
xrdd2 vddtap vss vss rhigh w=0.5u l=12u

* comparator, high at side when VPP is above the trip
* The pair's well is on its tail, because with it on VDD the mirror node, kicked 0.15 V
* below VSS as the detector turned on, put 1.47 V across the drain junction (ff_hot).
xtail tail enb vdd vdd sg13_lv_pmos w=1u l=0.5u
xinpp mirror vpptap tail tail sg13_lv_pmos w=1u l=0.5u
xindd side vddtap tail tail sg13_lv_pmos w=1u l=0.5u
xmirror mirror mirror vss vss sg13_lv_nmos w=1u l=0.5u
* a bleed keeps the mirror biased while VPP holds its side of the pair off, so it
* recovers within a few ns on the way down
xbleed mirror vss tail tail sg13_lv_pmos w=0.15u l=4u
xload side mirror vss vss sg13_lv_nmos w=1u l=0.5u
xclear side enb vss vss sg13_lv_nmos w=0.3u l=0.13u   ; held low while off
xnear near side vdd vss sg13g2_inv_1

* settling delay
* low waits about 5 ns after en, so the taps and the tail have settled first
xsetr en settlerc vss rhigh w=0.5u l=40u
xsetc settlerc vss cap_cmim w=6u l=6u
xset settled settlerc vdd vss sg13g2_buf_1
xlow low near settled vdd vss sg13g2_and2_1
.ends
