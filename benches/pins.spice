* Static pin drive
* RANGE, the four gain trim codes and the pedestal trim code as CMOS levels from the supply.
.func bit(code, place) {floor(code / pow(2, place)) - 2 * floor(code / pow(2, place + 1))}

.subckt kc_pins RANGE TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 PTRIM3 PTRIM2 PTRIM1 PTRIM0 VDD VSS
+ range=0 code16=8 code5=8 code2=8 code1=8 ptrim=8
Brange RANGE VSS V = {range} * V(VDD, VSS)
B16_3 TRIM16_3 VSS V = {bit(code16, 3)} * V(VDD, VSS)
B16_2 TRIM16_2 VSS V = {bit(code16, 2)} * V(VDD, VSS)
B16_1 TRIM16_1 VSS V = {bit(code16, 1)} * V(VDD, VSS)
B16_0 TRIM16_0 VSS V = {bit(code16, 0)} * V(VDD, VSS)
B5_3 TRIM5_3 VSS V = {bit(code5, 3)} * V(VDD, VSS)
B5_2 TRIM5_2 VSS V = {bit(code5, 2)} * V(VDD, VSS)
B5_1 TRIM5_1 VSS V = {bit(code5, 1)} * V(VDD, VSS)
B5_0 TRIM5_0 VSS V = {bit(code5, 0)} * V(VDD, VSS)
B2_3 TRIM2_3 VSS V = {bit(code2, 3)} * V(VDD, VSS)
B2_2 TRIM2_2 VSS V = {bit(code2, 2)} * V(VDD, VSS)
B2_1 TRIM2_1 VSS V = {bit(code2, 1)} * V(VDD, VSS)
B2_0 TRIM2_0 VSS V = {bit(code2, 0)} * V(VDD, VSS)
B1_3 TRIM1_3 VSS V = {bit(code1, 3)} * V(VDD, VSS)
B1_2 TRIM1_2 VSS V = {bit(code1, 2)} * V(VDD, VSS)
B1_1 TRIM1_1 VSS V = {bit(code1, 1)} * V(VDD, VSS)
B1_0 TRIM1_0 VSS V = {bit(code1, 0)} * V(VDD, VSS)
BP_3 PTRIM3 VSS V = {bit(ptrim, 3)} * V(VDD, VSS)
BP_2 PTRIM2 VSS V = {bit(ptrim, 2)} * V(VDD, VSS)
BP_1 PTRIM1 VSS V = {bit(ptrim, 1)} * V(VDD, VSS)
BP_0 PTRIM0 VSS V = {bit(ptrim, 0)} * V(VDD, VSS)
.ends kc_pins
