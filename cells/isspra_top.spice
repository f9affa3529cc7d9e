* Isspra top level

.include isspra_inbuf.spice
.include isspra_div2a.spice
.include isspra_div2b.spice
.include isspra_select.spice
.include isspra_mux.spice
.include isspra_d2s.spice
.include isspra_bias.spice
.include isspra_rail.spice

.subckt isspra_top vdd vss inp inn iref div8 out

* Clock path
xinbuf vdd vss inp inn vbn ck1p ck1n isspra_inbuf
xdiv2a vdd vss vbn ck1p ck1n ck2p ck2n isspra_div2a
xdiv2b vdd vss vbn ck2p ck2n q2p q2n isspra_div2b
xmux vdd vss vbn q2p q2n q3p q3n selp seln qp qn isspra_mux
xd2s vdd vss vddq vbn qp qn out isspra_d2s

* Divide-by-8 path
* div2c is a second div2b. A div2c at half of div2b's current saves 0.18 mA but moved the select's
* crossing from 294 to 359 ps after q2's fall and the shortest pulse of out from 0.84 to 0.78 of
* 2/fin at ss_hot, 2.0 GHz (mode_change runs on the schematic, div2a extracted), too near the 0.75 row.
xdiv2c vdd vss vbn q2p q2n q3p q3n isspra_div2b
xselect vdd vss vbn div8 q3p q3n selp seln isspra_select

* Replica bias, loop closed at the top
xbias vdd vss iref rep rep vbn isspra_bias
xrail vdd vss vbn vddq isspra_rail

.ends isspra_top
