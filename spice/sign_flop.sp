* sense-amplifier flop that tells whether fb rose before ref

.subckt sign_flop vdd vss ref fb trim6 trim5 trim4 trim3 trim2 trim1 trim0 early

* fb delay with the offset trim
* the 5 um nfet sets about 1 ps a unit, and the 8 um pfet restores the node within
* the low half of fb
xfan fbl fb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfap fbl fb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* a trim bit that is set takes its units off the node, so fb arrives earlier. The pfet
* switches hold the plates at vdd, so that a switched-off plate dips toward vss with
* the falling node and never below it.
xc0 fbl fplate0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs0 fplate0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 fbl fplate1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xs1 fplate1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xc2 fbl fplate2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xs2 fplate2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xc3 fbl fplate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xs3 fplate3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xc4 fbl fplate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xs4 fplate4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xc5 fbl fplate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xs5 fplate5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xc6 fbl fplate6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 mult=64
xs6 fplate6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
* fixed load keeps the slope range narrow over the trim codes
xfbase fbl vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xfbn fbd fbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp fbd fbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ref delay
* 31 units are on, against 63 in the fb path at trim 64, because the sense amplifier
* resolves some 35 ps into its clock edge. The off units match the fb path's parasitics.
xran refl ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrap refl ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcron refl rplateon sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=31 mult=31
xsron rplateon vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=31 mult=31
xcroff refl rplateoff sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 mult=64
xsroff rplateoff vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
xrbase refl vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrbn clock refl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp clock refl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fb and its complement to the sense amplifier
xfcn fbdb fbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfcp fbdb fbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strongarm sense amplifier, precharged while clock is low
* minimum-size pair and latch, since only the order of two sharp edges is resolved
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp sp fbd tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinm sm fbdb tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxnp outm outp sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxnm outp outm sm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxpp outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxpm outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprom outm clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprop outp clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprsp sp clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprsm sm clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sr latch, set when fb was high at the clock edge
xlqn1 q outm lqx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlqn2 lqx qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlqp1 q outm vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlqp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbn1 qb outp lbx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbn2 lbx q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbp1 qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xobn early qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xobp early qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
* early to the logic, 100 um
cwearly early vss 10f
* trim bus from the logic, 100 um a bit
cwtrim6 trim6 vss 10f
cwtrim5 trim5 vss 10f
cwtrim4 trim4 vss 10f
cwtrim3 trim3 vss 10f
cwtrim2 trim2 vss 10f
cwtrim1 trim1 vss 10f
cwtrim0 trim0 vss 10f

.ends sign_flop
