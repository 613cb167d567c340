.subckt otp_vblgood clk swb good vdd vbl vwell vss
* dividers, on only while swb is low
xswbl vbltop swb vbl vwell sg13_hv_pmos w=4u l=0.45u
xrbl1 vbltop vbldiv vss rhigh w=0.5u l=36u
xrbl2 vbldiv vss vss rhigh w=0.5u l=44u
xswdd vddtop swb vdd vdd sg13_hv_pmos w=4u l=0.45u
xrdd1 vddtop vdddiv vss rhigh w=0.5u l=28u
xrdd2 vdddiv vss vss rhigh w=0.5u l=52u

* divider taps
* the comparator's clock edges kick the 100 kOhm taps through the input gates, and
* the taps rose to 1.7 V without these capacitors
xfbl vbldiv vss cap_cmim w=8u l=8u
xfdd vdddiv vss cap_cmim w=8u l=8u

* clocked comparator
xtail common clk vss vss sg13_lv_nmos w=2u l=0.13u
xinp sidep vbldiv common vss sg13_lv_nmos w=2u l=0.5u   ; 1 um2 for a few mV of offset
xinn siden vdddiv common vss sg13_lv_nmos w=2u l=0.5u
xlatp outn outp sidep vss sg13_lv_nmos w=1u l=0.13u
xlatn outp outn siden vss sg13_lv_nmos w=1u l=0.13u
xldp outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xldn outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xrsp1 outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrsn1 outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrsp2 sidep clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrsn2 siden clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* outputs, equal loads
xgood good outn vdd vss sg13g2_inv_1
xbad bad outp vdd vss sg13g2_inv_1
.ends
