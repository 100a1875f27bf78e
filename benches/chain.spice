* Bench wiring of the whole chain
* Each deck adds its supply source Vdd, its signal source Vsig on node SIG, and its analyses.
.include ../spice/klocompander.spice
.include shaper.spice
.include pins.spice
.include trim.spice
.param vcm=0.9 range=0 code16={trim16} code5={trim5} code2={trim2} code1={trim1} codep={trimp}

* Source, pins and the product
xshaper SIG INP INN 0 kc_shaper vcm={vcm}
xpins RANGE TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 PTRIM3 PTRIM2 PTRIM1 PTRIM0 VDD 0
+ kc_pins range={range} code16={code16} code5={code5} code2={code2} code1={code1} ptrim={codep}
xdut INP INN OUTP OUTN RANGE TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 PTRIM3 PTRIM2 PTRIM1 PTRIM0 VDD 0
+ klocompander

* ADC sampling load
Cloadp OUTP 0 2p
Cloadn OUTN 0 2p
