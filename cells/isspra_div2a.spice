* Isspra first divide-by-2

.subckt isspra_div2a vdd vss vbn clkp clkn outp outn

* Shared load head
xrh1 vdd top vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; four units in parallel, 0.18 V at 1.3 mA keeps the clock pair out of triode
xrh2 vdd top vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrh3 vdd top vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xrh4 vdd top vss sky130_fd_pr__res_high_po w=1.41 l=1.25

* Master latch, tracks while clkp is high
xmrp top mp vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; one unit, 0.4 V swing at 0.7 mA
xmrn top mn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmsp mn outn mst vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; steers the tail on a 0.4 V input, shared drain keeps the output small
xmsn mp outp mst vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmxp mn mp mht vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; loop gain 1.4 with the clock at its common mode, so the stage free-runs
xmxn mp mn mht vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmct mst clkp mtail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16   ; track side, 3 of 8 parts of the clock pair
xmch mht clkn mtail vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74   ; hold side wider, so both latches never track at once on a slow edge
xmtail mtail vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   ; 12 unit fingers, 0.7 mA

* Slave latch, tracks while clkn is high
xsrp top outp vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; one unit, 0.4 V swing at 0.7 mA
xsrn top outn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xssp outn mp sst vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; as the master sense pair
xssn outp mn sst vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsxp outn outp sht vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; as the master cross pair
xsxn outp outn sht vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsct sst clkn stail vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16   ; track side, as the master
xsch sht clkp stail vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74   ; hold side, as the master
xstail stail vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   ; 12 unit fingers, 0.7 mA

.ends isspra_div2a
