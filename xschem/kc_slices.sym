v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 560 120 560 {}
L 4 -120 -20 -120 560 {}
L 4 120 -20 120 560 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=INP dir=in}
L 4 -140 0 -120 0 {}
T {INP} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=INN dir=in}
L 4 -140 20 -120 20 {}
T {INN} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=SUMP dir=out}
L 4 120 0 140 0 {}
T {SUMP} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=SUMN dir=out}
L 4 120 20 140 20 {}
T {SUMN} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ITAIL16 dir=in}
L 4 -140 40 -120 40 {}
T {ITAIL16} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ITAIL5 dir=in}
L 4 -140 60 -120 60 {}
T {ITAIL5} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=ITAIL2 dir=in}
L 4 -140 80 -120 80 {}
T {ITAIL2} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=ITAIL1 dir=in}
L 4 -140 100 -120 100 {}
T {ITAIL1} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=IC16 dir=in}
L 4 -140 120 -120 120 {}
T {IC16} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=IC5 dir=in}
L 4 -140 140 -120 140 {}
T {IC5} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=IC2 dir=in}
L 4 -140 160 -120 160 {}
T {IC2} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=IC1 dir=in}
L 4 -140 180 -120 180 {}
T {IC1} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=NCASC dir=in}
L 4 -140 200 -120 200 {}
T {NCASC} -115 194 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=TRIM16_3 dir=in}
L 4 -140 220 -120 220 {}
T {TRIM16_3} -115 214 0 0 0.2 0.2 {}
B 5 -142.5 237.5 -137.5 242.5 {name=TRIM16_2 dir=in}
L 4 -140 240 -120 240 {}
T {TRIM16_2} -115 234 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=TRIM16_1 dir=in}
L 4 -140 260 -120 260 {}
T {TRIM16_1} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 277.5 -137.5 282.5 {name=TRIM16_0 dir=in}
L 4 -140 280 -120 280 {}
T {TRIM16_0} -115 274 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=TRIM5_3 dir=in}
L 4 -140 300 -120 300 {}
T {TRIM5_3} -115 294 0 0 0.2 0.2 {}
B 5 -142.5 317.5 -137.5 322.5 {name=TRIM5_2 dir=in}
L 4 -140 320 -120 320 {}
T {TRIM5_2} -115 314 0 0 0.2 0.2 {}
B 5 -142.5 337.5 -137.5 342.5 {name=TRIM5_1 dir=in}
L 4 -140 340 -120 340 {}
T {TRIM5_1} -115 334 0 0 0.2 0.2 {}
B 5 -142.5 357.5 -137.5 362.5 {name=TRIM5_0 dir=in}
L 4 -140 360 -120 360 {}
T {TRIM5_0} -115 354 0 0 0.2 0.2 {}
B 5 -142.5 377.5 -137.5 382.5 {name=TRIM2_3 dir=in}
L 4 -140 380 -120 380 {}
T {TRIM2_3} -115 374 0 0 0.2 0.2 {}
B 5 -142.5 397.5 -137.5 402.5 {name=TRIM2_2 dir=in}
L 4 -140 400 -120 400 {}
T {TRIM2_2} -115 394 0 0 0.2 0.2 {}
B 5 -142.5 417.5 -137.5 422.5 {name=TRIM2_1 dir=in}
L 4 -140 420 -120 420 {}
T {TRIM2_1} -115 414 0 0 0.2 0.2 {}
B 5 -142.5 437.5 -137.5 442.5 {name=TRIM2_0 dir=in}
L 4 -140 440 -120 440 {}
T {TRIM2_0} -115 434 0 0 0.2 0.2 {}
B 5 -142.5 457.5 -137.5 462.5 {name=TRIM1_3 dir=in}
L 4 -140 460 -120 460 {}
T {TRIM1_3} -115 454 0 0 0.2 0.2 {}
B 5 -142.5 477.5 -137.5 482.5 {name=TRIM1_2 dir=in}
L 4 -140 480 -120 480 {}
T {TRIM1_2} -115 474 0 0 0.2 0.2 {}
B 5 -142.5 497.5 -137.5 502.5 {name=TRIM1_1 dir=in}
L 4 -140 500 -120 500 {}
T {TRIM1_1} -115 494 0 0 0.2 0.2 {}
B 5 -142.5 517.5 -137.5 522.5 {name=TRIM1_0 dir=in}
L 4 -140 520 -120 520 {}
T {TRIM1_0} -115 514 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 4 0 -40 0 -20 {}
T {VDD} 5 -35 0 0 0.2 0.2 {}
B 5 -2.5 577.5 2.5 582.5 {name=VSS dir=inout}
L 4 0 560 0 580 {}
T {VSS} 5 562 0 0 0.2 0.2 {}
T {@symname} -40 530 0 0 0.25 0.25 {}
T {@name} 125 -35 0 0 0.2 0.2 {}
