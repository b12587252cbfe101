* Gistral start-up

.subckt gistral_startup VDD VSS NG PG PC

* replica leg, a twentieth of a unit
* under its own cascode, so it conducts only once PG and PC are both defined
xprep rp PG VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.75 ad=6.96 as=6.96 pd=48.58 ps=48.58
xprc sense PC rp VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* replica current sensed by an NMOS diode, copied eightfold onto enable
xnsd sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns2 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns3 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns4 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns5 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns6 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns7 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns8 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable pull-up, eight long PMOS in series with gates on VSS
* about 70 nA at tt, so the core must reach near a third of its current to release
xpu1 VDD VSS u1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu2 u1 VSS u2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu3 u2 VSS u3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu4 u3 VSS u4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu5 u4 VSS u5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu6 u5 VSS u6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu7 u6 VSS u7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu8 u7 VSS enable VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PG pull-down while enable is high
* L 8 keeps it near 8 uA at tt and well over 2 uA at ss, 0 C, 1.6 V
xnpull PG enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NG injection, a follower from VDD that lifts NG so casbias pulls PC down
xninj VDD enable NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends gistral_startup
