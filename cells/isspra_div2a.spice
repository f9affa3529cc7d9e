* Isspra first divide-by-2

.subckt isspra_div2a vdd vss vbn clkp clkn outp outn

* Shared load head
xrh1 vdd top vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; two units in parallel drop half a swing at 0.7 mA, the data high that div2b's clock sits under
xrh2 vdd top vss sky130_fd_pr__res_high_po w=1.41 l=1.25

* Master latch, tracks while clkp is high
xmrp1 top mp1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; two units, 0.4 V at 0.35 mA
xmrp2 mp1 mp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn1 top mn1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmrn2 mn1 mn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xmsp mn outn mst vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; 22 uA/um with the whole tail, 0.24 V overdrive at ss_hot
xmsn mp outp mst vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmxp mn mp mht vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; same density as the sense pair
xmxn mp mn mht vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmct mst clkp mtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; track side, same density
xmch mht clkn mtail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32   ; hold side wider, so both latches never track at once on a slow edge
xmtail mtail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06   ; 12 unit fingers, four replica tails, 0.35 mA

* Slave latch, tracks while clkn is high
xsrp1 top sp1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25   ; as the master loads
xsrp2 sp1 outp vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn1 top sn1 vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xsrn2 sn1 outn vss sky130_fd_pr__res_high_po w=1.41 l=1.25
xssp outn mp sst vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; as the master sense pair
xssn outp mn sst vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsxp outn outp sht vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; as the master cross pair
xsxn outp outn sht vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsct sst clkn stail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; track side, as the master
xsch sht clkp stail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32   ; hold side, as the master
xstail stail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06   ; as the master tail

* Wire loads
cw_top top vss 8f
cw_mp mp vss 6f
cw_mn mn vss 6f
cw_outp outp vss 12f
cw_outn outn vss 12f

.ends isspra_div2a
