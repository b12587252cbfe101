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

* estimated wire loads until the core is drawn
* PG and PC run along both PMOS rows, about 400 um of metal 1 and 2 at 0.1 fF/um with via and fringe
cpg PG VSS 50f
cpc PC VSS 50f
* NG and NC cross the NMOS array and reach casbias and start-up, about 250 um
cng NG VSS 30f
cnc NC VSS 30f
* RT spans the resistor array, about 150 um
crt RT VSS 20f
* each output leaves the macro edge, about 100 um to its pin
cio1 IOUT1 VSS 15f
cio2 IOUT2 VSS 15f
cio3 IOUT3 VSS 15f
cio4 IOUT4 VSS 15f
.ends gistral
