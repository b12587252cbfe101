* Gistral reference core

.subckt gistral_refcore VDD VSS NG NG2 PG PC NC RT

* MN1, one NMOS unit
* W/L 20 at 250 nA puts the pair near inversion coefficient 0.02, L 2 um for matching and low DIBL
xmn1 n1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* MN1 cascode, diode closed at its drain
* same W as the unit, L 1 um keeps its drop small
xmc1 NG NC n1 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* MN2, eight NMOS units on RT
* gate on its own port NG2 so the loop can be opened at MN2 alone
xmn2a n2 NG2 RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2b n2 NG2 RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2c n2 NG2 RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2d n2 NG2 RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2e n2 NG2 RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2f n2 NG2 RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2g n2 NG2 RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2h n2 NG2 RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* MN2 cascode
* holds MN2's drain at MN1's, so PG's supply swing never reaches MN2
xmc2 PG NC n2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* leg A, feeds MN1
* each PMOS unit is two half-width instances, W/L 640 keeps gm/ID near 83% of its weak-inversion value
xpa1 pa PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xpa2 pa PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xca1 NG PC pa VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xca2 NG PC pa VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* leg B, fed by MN2, PMOS diode closed below its cascode
xpb1 pb PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xpb2 pb PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xcb1 PG PC pb VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xcb2 PG PC pb VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

.ends gistral_refcore
