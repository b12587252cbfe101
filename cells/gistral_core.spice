* Gistral drawn core

.subckt gistral_core VDD VSS NG NG2 PG PC NC RT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT1 IOUT2 IOUT3 IOUT4
xref VDD VSS NG NG2 PG PC NC RT gistral_refcore
xtrim RT VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 gistral_trim
xmirror VDD PG PC IOUT1 IOUT2 IOUT3 IOUT4 gistral_mirror
.ends gistral_core
