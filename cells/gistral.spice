* Gistral bias macro

.include gistral_refcore.spice
.include gistral_trim.spice
.include gistral_mirror.spice
.include gistral_core.spice
.include gistral_casbias.spice
.include gistral_startup.spice

.subckt gistral VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS NG NG PG PC NC RT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT1 IOUT2 IOUT3 IOUT4 gistral_core
xcasbias VDD VSS NG PG PC NC gistral_casbias
xstartup VDD VSS NG PG PC gistral_startup

* estimated top-level wires, since casbias and start-up are not drawn
* The core's own wiring comes from its extracted netlist.
* PG, PC, NG and NC leave the core's right edge for casbias and start-up placed beside it, about 100 um
* of metal 2 and 3 each at 0.1 fF/um
cpg PG VSS 10f
cpc PC VSS 10f
cng NG VSS 10f
cnc NC VSS 10f
* each output runs from the core's edge to the macro's pin, about 100 um
cio1 IOUT1 VSS 10f
cio2 IOUT2 VSS 10f
cio3 IOUT3 VSS 10f
cio4 IOUT4 VSS 10f
.ends gistral
