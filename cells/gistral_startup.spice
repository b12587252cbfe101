* Gistral start-up

.subckt gistral_startup VDD VSS NG PG PC

* replica leg
* a twentieth of a unit, 13 nA at tt, under its own cascode so it conducts only once PG and PC are both defined
xprep rp PG VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.75 ad=6.96 as=6.96 pd=48.58 ps=48.58
xprc sense PC rp VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* replica current sensed by an NMOS diode, copied twelvefold onto enable
* Keep the sense devices small (W/L 0.5/2), because the replica carries only a few nA when the legs start to
* conduct, and more gate area on sense delays the release until PG has run past its final level. Twelve copies
* hold enable under 20 mV once the core runs.
xnsd sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns1 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns2 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns3 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns4 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns5 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns6 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns7 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns8 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns9 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns10 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns11 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns12 enable sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dummies at both ends of the sense row, every terminal on VSS
xnsdl VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnsdr VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* enable pull-up, eighteen long PMOS in series with gates on VSS
* 40 nA at tt, so enable falls once the replica carries about a quarter of its final current. The stack
* grows with VDD and cold while the core falls with cold and high R, so the release is earliest at ss, 70 C,
* 1.6 V, res low and latest at ff, 0 C, 1.98 V, res high.
* L 15 at W 0.42, because the L 20 bin has a negative pclm at ss and stops the simulator.
xpu1 u1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 u2 VSS u1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu3 u3 VSS u2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu4 u4 VSS u3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu5 u5 VSS u4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu6 u6 VSS u5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu7 u7 VSS u6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu8 u8 VSS u7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu9 u9 VSS u8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu10 u10 VSS u9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu11 u11 VSS u10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu12 u12 VSS u11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu13 u13 VSS u12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu14 u14 VSS u13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu15 u15 VSS u14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu16 u16 VSS u15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu17 u17 VSS u16 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu18 enable VSS u17 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable kick on a fast supply ramp
* The pull-up stack is a distributed RC of several microseconds, so this PMOS capacitor to VDD lifts enable
* to about VDD minus one threshold while the supply rises. 64 um2 outweighs the gates that enable drives.
xcap VDD enable VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PG pull-down while enable is high
* W/L 0.42/9 keeps PG slightly ahead of PC. A stronger pull carries PG below its final level before enable
* falls, so every output overshoots at ff, 0 C, 1.98 V, res high. A weaker one lets PC lead, and the charge
* that PC's fall couples through the replica cascode releases the start-up too early at ss, 0 C.
xpgpull PG enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PC pull-down while enable is high
* W/L 0.7/8 sinks about 3 uA at the 1.6 V instant. PC carries about 3000 um2 of cascode gates, and the
* quarter-size sink in casbias slews it by only tens of mV per microsecond from an injected NG, so PC is
* pulled directly.
xpcpull PC enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=8 ad=0.203 as=0.203 pd=1.98 ps=1.98

* NG injection, a follower from VDD that wakes MN1, MN2 and the casbias sinks
* W/L 0.42/8 gives about 2 uA at tt with NG at 0.5 V, enough to lift NG to a threshold
xnginj VDD enable NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gistral_startup
