* klocompander top level

* Leaf and array netlists from xschem
.include ../build/xschem/kc_slices.spice
.include ../build/xschem/kc_sumamp.spice
.include ../build/xschem/kc_cmfb.spice
.include ../build/xschem/kc_bias.spice
.include ../build/xschem/kc_bandgap.spice

* Chain with each loop brought out as a pair of nets
.subckt klocompander_loops INP INN OUTP OUTN RANGE
+ TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 PTRIM3 PTRIM2 PTRIM1 PTRIM0
+ VDD VSS SUMP FBP SUMN FBN CMCI CMCO BGI BGO GMI GMO

* Slices
xslices INP INN SUMP SUMN ITAIL16 ITAIL5 ITAIL2 ITAIL1 IC16 IC5 IC2 IC1 NCASC
+ TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ VDD VSS kc_slices

* Summing amplifier and its common-mode loop
xsumamp SUMP SUMN FBP FBN OUTP OUTN CMCI IAMP VDD VSS kc_sumamp
xcmfb OUTP OUTN VCMREF CMCO ICMFB VDD VSS kc_cmfb

* References
xbias IBG RANGE PTRIM3 PTRIM2 PTRIM1 PTRIM0 ITAIL16 ITAIL5 ITAIL2 ITAIL1 IC16 IC5 IC2 IC1 SUMP SUMN NCASC
+ IAMP ICMFB VCMREF GMO GMI VDD VSS kc_bias
xbandgap IBG BGO BGI VDD VSS kc_bandgap

* Estimated wire loads between blocks
* Summing nodes: 300 um of metal 2 from the slice array to the amplifier, about 0.1 fF/um
Cwire_sump SUMP VSS 30f
Cwire_sumn SUMN VSS 30f
* Inputs: 200 um along the slice array
Cwire_inp INP VSS 20f
Cwire_inn INN VSS 20f
.ends klocompander_loops

* The product: every loop closed
.subckt klocompander INP INN OUTP OUTN RANGE
+ TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 PTRIM3 PTRIM2 PTRIM1 PTRIM0
+ VDD VSS
xcore INP INN OUTP OUTN RANGE
+ TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 PTRIM3 PTRIM2 PTRIM1 PTRIM0
+ VDD VSS SUMP SUMP SUMN SUMN CMC CMC BG BG GM GM klocompander_loops
.ends klocompander
