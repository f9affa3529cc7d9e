* Isspra input buffer

.subckt isspra_inbuf vdd vss inp inn vbn outp outn

* Common-mode divider
xrcm1 vdd cm vss sky130_fd_pr__res_high_po w=0.35 l=39.2   ; 40 kohm segment, one over three puts cm at vdd - 0.45 V at 1.8 V for 11 uA
xrcm2 cm cm1 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrcm3 cm1 cm2 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xrcm4 cm2 vss vss sky130_fd_pr__res_high_po w=0.35 l=39.2

* Input coupling and gate bias
xcinp inp gp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7   ; 0.5 pF, with 40 kohm a high-pass corner near 8 MHz
xcinn inn gn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xrbp cm gp vss sky130_fd_pr__res_high_po w=0.35 l=39.2   ; one divider segment, 40 kohm
xrbn cm gn vss sky130_fd_pr__res_high_po w=0.35 l=39.2

* First gain stage
xr1p1 vdd r1p1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; five units, 0.9 V swing for a gain near 6.5
xr1p2 r1p1 r1p2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr1p3 r1p2 r1p3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr1p4 r1p3 r1p4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr1p5 r1p4 ap vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr1n1 vdd r1n1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr1n2 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr1n3 r1n2 r1n3 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr1n4 r1n3 r1n4 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr1n5 r1n4 an vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xi1p an gp t1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   ; near weak inversion for gm/Id of 16, long enough to keep ro above the load
xi1n ap gn t1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* Each tail is one unit finger with m copies, evaluated once. Its copies share one mismatch draw,
* which mult scales to the whole width. A tail's error moves both halves of its pair alike, so it
* sets no offset, and the small change of gain that it makes bears on no row.
xt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=12 m=12   ; 12 unit fingers, 0.35 mA

* Output stage
* Each resistor of this stage is one unit beside three in series (0.75 unit), so the stage runs at
* 4/3 of the 0.7 mA that a one-unit load would take and its output pole, which carries both div2a
* clock pairs, moves up by a third while the swing and the head drop stay one swing.
xrh vdd top vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; head, drops one swing, so the clock high sits half a swing under the div2a data high
xrh1 vdd rh1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrh2 rh1 rh2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrh3 rh2 top vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr2p top outp vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; load
xr2p1 top r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr2p3 r2p2 outp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr2n top outn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr2n1 top r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xr2n3 r2n2 outn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xi2p outn ap t2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74   ; gain near 2, no wider because its drain sits on the output pole
xi2n outp an t2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=32 m=32   ; 32 unit fingers, 0.93 mA

* Wire loads
cw_gp gp vss 3f
cw_gn gn vss 3f
cw_ap ap vss 3f
cw_an an vss 3f
cw_top top vss 3f
cw_outp outp vss 10f
cw_outn outn vss 10f

.ends isspra_inbuf
