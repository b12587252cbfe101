* Gistral distribution mirror

.subckt gistral_mirror VDD PG PC IOUT1 IOUT2 IOUT3 IOUT4

* output legs
* every leg is a copy of core leg A, so the cascodes force the same unit VDS everywhere
xp11 p1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xp12 p1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xc11 IOUT1 PC p1 VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xc12 IOUT1 PC p1 VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

xp21 p2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xp22 p2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xc21 IOUT2 PC p2 VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xc22 IOUT2 PC p2 VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

xp31 p3 PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xp32 p3 PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xc31 IOUT3 PC p3 VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xc32 IOUT3 PC p3 VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

xp41 p4 PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xp42 p4 PG VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.75 ad=69.6 as=69.6 pd=480.58 ps=480.58
xc41 IOUT4 PC p4 VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xc42 IOUT4 PC p4 VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

.ends gistral_mirror
