.subckt charge_pump vdd vss up upb dn dnb en trim1 trim0 iref ib_amp vctrl

* reference and trim, 8 uA a unit
* l = 2 um units at about 0.15 V overdrive for matching, trim legs of 1 and 2 units on top of 3
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=2 m=5 mult=5
xnfix tsum iref vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=2 m=6 mult=6
xnt0 lt0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=2 m=2 mult=2
xnt1 lt1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=2 m=4 mult=4
* switches in the drains, so that they do not upset the mirror
xst0 tsum trim0 lt0 vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xst1 tsum trim1 lt1 vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
* kept on: en gates the steering, so the mirrors are biased before the loop closes
xsen pbias vdd tsum vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15

* up mirror, 10 to 1
* 8/1 um units near 0.15 V overdrive leave the source saturated with vctrl at 1.30 V and 1.71 V
* the diode sides carry more than the pump needs, to keep the up and down mirrors matched
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=1 m=4 mult=4
xpcs nu pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=1 m=40 mult=40

* down mirror, 2 up and 5 down
* the diode keeps the sink gates at low impedance, and the replica loop adds its trim current here
xpm nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=1 m=8 mult=8
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=1 m=8 mult=8
xncs nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=1 m=40 mult=40

* replica branch, always on, every device a fifth of its pump counterpart (8 of 40 units, 3.2 of 16 um), so
* that at rmid = vctrl it sees the pump's drain voltages
* a fifth because at a tenth the replica's mismatch against the pump set a third of the static error's
* variance; its units stay the pump's, since longer ones did not track the pump's current
xrpcs ru pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=1 m=8 mult=8
* the up switch is split, and its regulated part xrc, placed with its regulator below, holds ru at the
* pump's nu, because near 1.30 V at ss the up source sits at its knee and a plain copy lets it load rmid
* fixed part 0.85 of the 3.2 um copy, so that the regulated part always has current to add
xrsu ru vss rmid vdd sky130_fd_pr__pfet_01v8 w=2.72 ad=0.7888 as=0.7888 pd=6.02 ps=6.02 l=0.15
xrsd rmid vdd rd vss sky130_fd_pr__nfet_01v8 w=3.2 ad=0.928 as=0.928 pd=6.98 ps=6.98 l=0.15
xrncs rd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=1 m=8 mult=8
* 6 pF, in cells within the kit's 30 um limit, makes the dominant pole with 60 deg left where both pairs
* add their gain (ff, mid-window), and is small enough for the bounded trim to slew it back after an overdrive
xcr rmid vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 m=4 mult=4

* trim transconductor, rmid against vctrl, its output current summed into nbias
* the tails follow the pump trim through pbias, so the trim is bounded at every setting
* the nfet tail, 20% of the diode current, is the only one left above the window, so the pull-down keeps 80%
* when vctrl leaves the up source's compliance; the pfet tail is 27% for gain at the low end
xtp ttp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 ad=5.104 as=5.104 pd=35.78 ps=35.78 l=1
* a 10 uA copy of pbias into a diode of the sinks' 4/1 unit biases the nfet tail
xtnp tnb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=1
xtnd tnb tnb vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=1
xtn ttn tnb vss vss sky130_fd_pr__nfet_01v8 w=6.4 ad=1.856 as=1.856 pd=13.38 ps=13.38 l=1

* nfet pair for the upper part of the window, 4/0.5 um in weak inversion for the most gm per tail current
xtna ta vctrl ttn vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.5
xtnb tb rmid ttn vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.5
* 2/0.5 um diode loads, small so that their nodes' poles lie far above the loop's crossover, with
* cross-coupled pfets of 0.75 their width, which lift the gain 4 times and stay clear of latching with
* 3 sigma of load mismatch
xtla ta ta vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.5
xtlb tb tb vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.5
xtxa ta tb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 l=0.5
xtxb tb ta vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 l=0.5
* output mirrors at 1:1, the far side turned round by a 1/0.5 um nfet diode
xtob nbias tb vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.5
xtoa tz ta vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.5
xtzd tz tz vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.5
xtzo nbias tz vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.5

* pfet pair for the lower part of the window, 8/0.5 um for about the nfet pair's gm, with 1/0.5 um nfet
* diode loads and the same mirrors
xtpa sa vctrl ttp vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=0.5
xtpb sb rmid ttp vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=0.5
xtma sa sa vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.5
xtmb sb sb vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.5
* cross-coupled nfets of 0.85 here, since this pair alone sets the gain at the low end
xtya sa sb vss vss sky130_fd_pr__nfet_01v8 w=0.85 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 l=0.5
xtyb sb sa vss vss sky130_fd_pr__nfet_01v8 w=0.85 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 l=0.5
xtsb nbias sb vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.5
xtsa sz sa vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.5
xtsz sz sz vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.5
xtso nbias sz vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.5

* enable
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15

* steering switches
* 16 um on both sides gives the four drives one gate load and keeps the sources saturated over the window
xsuo nu upb_g vctrl vdd sky130_fd_pr__pfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=0.15
xsud nu up_g dummy vdd sky130_fd_pr__pfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=0.15
xsdo vctrl dn_g nd vss sky130_fd_pr__nfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=0.15
xsdd dummy dnb_g nd vss sky130_fd_pr__nfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=0.15

* enable gating, one gate on each of the four drives so that they stay aligned
* upb_g = nand(up, en), sized like the nor gates for about 30 ps into a 16 um switch
xgup1 upb_g up vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xgup2 upb_g en vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xgun1 upb_g up gux vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xgun2 gux en vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
* up_g = nor(upb, enb), series pfets of 13 um so that both currents switch together (static error near 0 ps)
xgvp1 gvx upb vdd vdd sky130_fd_pr__pfet_01v8 w=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 l=0.15
xgvp2 up_g enb gvx vdd sky130_fd_pr__pfet_01v8 w=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 l=0.15
xgvn1 up_g upb vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xgvn2 up_g enb vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
* dn_g = nor(dnb, enb)
xgwp1 gwx dnb vdd vdd sky130_fd_pr__pfet_01v8 w=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 l=0.15
xgwp2 dn_g enb gwx vdd sky130_fd_pr__pfet_01v8 w=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 l=0.15
xgwn1 dn_g dnb vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xgwn2 dn_g enb vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
* dnb_g = nand(dn, en)
xgxp1 dnb_g dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xgxp2 dnb_g en vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xgxn1 dnb_g dn gxx vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xgxn2 gxx en vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15

* replica amplifier
* complementary input pairs, each summed into out1 by mirrors, so that one pair keeps the gain at either end of the window
* the second stage sinks or sources the up and down mismatch of the dummy branch without moving the input
xna ib_amp ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=1
xnleg pdiode ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=1
xpd pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=1

* nfet pair, 20 uA tail
* input pairs near weak inversion at l = 0.5 um, for headroom at the window ends and a small offset
xnt ntail ib_amp vss vss sky130_fd_pr__nfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=1
xn1a d1a vctrl ntail vss sky130_fd_pr__nfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=0.5
xn1b d1b dummy ntail vss sky130_fd_pr__nfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=0.5
xp1a d1a d1a vdd vdd sky130_fd_pr__pfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=0.5
xp1b d1b d1b vdd vdd sky130_fd_pr__pfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=0.5
xp1bo out1 d1b vdd vdd sky130_fd_pr__pfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=0.5
xp1ao z1 d1a vdd vdd sky130_fd_pr__pfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=0.5
xnz1 z1 z1 vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=1
xnz1o out1 z1 vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=1

* pfet pair, 20 uA tail
* at the low end of the window this half alone sets the offset of dummy against vctrl, so its pair and
* mirrors have twice the w and l that their gm needs, for half the vth mismatch
xpt ptail pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=1
xp2a d2a vctrl ptail vdd sky130_fd_pr__pfet_01v8 w=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 l=1
xp2b d2b dummy ptail vdd sky130_fd_pr__pfet_01v8 w=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 l=1
xn2a d2a d2a vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=2
xn2b d2b d2b vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=2
xn2bo out1 d2b vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=2
xn2ao z2 d2a vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=2
xpz2 z2 z2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=2
xpz2o out1 z2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=2

* output stage, 60 uA
* the sink is six of the first stage's nfet diodes wide, so at 60 uA out1 rests at their level
xno dummy out1 vss vss sky130_fd_pr__nfet_01v8 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 l=1
xps dummy pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=1 m=3 mult=3

* miller compensation with a zero-nulling resistor near 1/gm of the sink
xcc out1 ncc sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xrz ncc dummy vss sky130_fd_pr__res_high_po w=0.69 l=2.8

* dummy node reservoir, it carries the full pump current while one switch pair alone is on
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* up switch regulator, ru against nu
* placed after every other device, so that the pump's earlier devices keep their mismatch draws
* regulated part at most 0.3 of the copy, so that a disturbance of nu can move ru only so far
xrc ru rg rmid vdd sky130_fd_pr__pfet_01v8 w=0.96 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 l=0.15
* 1/1 um nfet pair at 1.6 uA a side, its tail and drains saturated with nu between 1.1 and 1.6 V
xrgt rgt ib_amp vss vss sky130_fd_pr__nfet_01v8 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 l=1
xrga rgd ru rgt vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=1
xrgb ra nu rgt vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=1
xrgd rgd rgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.5
xrgm ra rgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.5
* second stage at 2 uA, its pfet at the mirror's current density so that ra rests at the mirror diode and
* the first stage's systematic offset stays near 1 mV
xrgp rg ra vdd vdd sky130_fd_pr__pfet_01v8 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 l=0.5
xrgn rg ib_amp vss vss sky130_fd_pr__nfet_01v8 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 l=1
* about 0.1 pF, for regulation far faster than rmid's pole and the replica loop's margin unchanged
xrgc ra rg sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wire load, 50 um to the loop filter
cvctrl vctrl vss 5f

.ends charge_pump
