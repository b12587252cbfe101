* Gistral cascode bias

.subckt gistral_casbias VDD VSS NG PG PC NC

* PC branch at a quarter of the core current
* MN1 copy at quarter width, so PC follows NG as soon as the core wakes
xnpc PC NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS stack, drop of the long device sets the unit VDS
* W/L 1/6 lifts its VSG near 0.2 V above the cascode copy, about 0.2 V across every PMOS unit at tt
xppt px PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* quarter of a leg cascode at a quarter of the current, same VSG as the leg cascodes
xppc PC PC px VDD sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* NC branch at a quarter of the core current
* half of one PMOS unit half, drain left uncascoded because only its order of magnitude matters
xpnc NC PG VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.75 ad=34.8 as=34.8 pd=240.58 ps=240.58

* NMOS stack, drop of the long device sets MN1 and MN2 drains
* W/L 1/32 holds MN1's drain near 0.2 V, which leaves MN2's drain at least 0.12 V above RT
xnnc NC NC nx VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnnb nx NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dummy fingers at the ends of xpnc and xppc and beside xnpc
* Every terminal sits on its rail, so LVS drops them as shorted devices.
xdpnc1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.75 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdpnc2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.75 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdppc1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdppc2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdnpc1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdnpc2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends gistral_casbias
