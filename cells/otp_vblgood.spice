.subckt otp_vblgood clk swb iso good high vdd vbl vwell vss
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

* vbl-high detector
* A continuous comparator on the same taps, on while the isolation is off, since
* after PGM falls no pstb edge clocks the latch above. high is low with iso high.
xhen hen iso vdd vss sg13g2_inv_1
xhtail htail hen vss vss sg13_lv_nmos w=0.15u l=4u   ; about 1 uA, so the pair stays in saturation
* Both inner nodes are held low while the detector is off. The tail's channel charge
* kicked htail to -0.23 V when it turned off, and hout must read low when the dividers
* come on late at power-up, or VBL at 0 V was taken for VBL high.
xhclear htail iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xhreset hout iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xhinp hmirror vbldiv htail vss sg13_lv_nmos w=2u l=0.5u
xhinn hout vdddiv htail vss sg13_lv_nmos w=2u l=0.5u
xhmirror hmirror hmirror vdd vdd sg13_lv_pmos w=2u l=0.5u
xhload hout hmirror vdd vdd sg13_lv_pmos w=2u l=0.5u
xhsquare hsquare hout vdd vss sg13g2_inv_1
xhigh high hsquare iso vdd vss sg13g2_nor2_1
.ends
