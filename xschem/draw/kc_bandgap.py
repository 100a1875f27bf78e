"""Current-mode bandgap schematic"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet, output_folder, symbol  # noqa: E402

PORTS = [("IBG", "out"), ("LOOPO", "inout"), ("LOOPI", "inout"), ("VDD", "inout"), ("VSS", "inout")]

# Sizes in um
UNIT_RESISTOR = 9.5
MIRROR = dict(W=56, L=16)
OUTPUT_W = 47.86
R1_UNITS = 22
PAIR = dict(W=20, L=8, mult=16)
LOAD = dict(W=4, L=8)
# The LOOPO sink is wider than its twin by this ratio, which sets the start-up offset
PULL_DOWN = 1.14
FOLD = dict(W=3.3, L=8)
TAIL = dict(W=4, L=8)
TAIL_SOURCE = dict(W=0.42, L=10)
KICK = dict(W=1, L=4)


def column(c):
    return 520 * c


def row(r):
    return 300 * r


def draw(sheet):
    for k, (name, direction) in enumerate(PORTS):
        sheet.port(-400, 40 * k, name, direction)

    # Mirror
    sheet.heading(column(0), row(-1) + 60, "Mirror")
    sheet.device("pfet_01v8_lvt", "MPA", column(0), row(0), dict(S="VDD", G="LOOPI", D="A", B="VDD"),
                 "LVT, W/L 3.5: large area for matching, V_SG 0.7 to 0.95 V", **MIRROR)
    sheet.device("pfet_01v8_lvt", "MPB", column(1), row(0), dict(S="VDD", G="LOOPI", D="B", B="VDD"),
                 "matched to MPA", **MIRROR)
    sheet.device("pfet_01v8_lvt", "MPO", column(2), row(0), dict(S="VDD", G="LOOPI", D="IBG", B="VDD"),
                 "W sets IBG = 10 uA at tt", W=OUTPUT_W, L=MIRROR["L"])

    # Bipolar core
    sheet.heading(column(0), row(1) + 60, "Bipolar core")
    sheet.device("pnp", "Q1", column(0), row(2), dict(E="A", B="VSS", C="VSS"), "unit PNP")
    for k in range(8):
        sheet.device("pnp", f"Q2{chr(97 + k)}", column(1) + 150 * k, row(2), dict(E="C", B="VSS", C="VSS"),
                     "one of eight, N = 8")
    sheet.device("res", "R0A", column(0), row(3), dict(P="B", M="R0M", B="VSS"),
                 "R0 = 2.5 units sets the PTAT share", L=UNIT_RESISTOR)
    sheet.device("res", "R0B", column(1), row(3), dict(P="R0M", M="R0N", B="VSS"), "unit", L=UNIT_RESISTOR)
    sheet.device("res", "R0C", column(2), row(3), dict(P="R0N", M="C", B="VSS"),
                 "two in parallel: half a unit", L=UNIT_RESISTOR)
    sheet.device("res", "R0D", column(3), row(3), dict(P="R0N", M="C", B="VSS"), "unit", L=UNIT_RESISTOR)
    for side, r in (("A", 4), ("B", 5)):
        sheet.chain(f"R1{side}", side, "VSS", R1_UNITS, column(0), row(r),
                    f"R1 = {R1_UNITS} units from {side}: V_EB / R1 share, flat IBG R with the pull-down offset",
                    UNIT_RESISTOR)

    # Amplifier input pair and loads
    sheet.heading(column(5), row(-1) + 60, "Amplifier: PMOS pair, folded to one output")
    sheet.device("pfet_01v8_lvt", "MPIA", column(5), row(1), dict(S="S", G="A", D="DA", B="VDD"),
                 "LVT, 16 x 20/8: conducts with A and B at 0 V; 0.3 mV sigma each", **PAIR)
    sheet.device("pfet_01v8_lvt", "MPIB", column(6), row(1), dict(S="S", G="B", D="DB", B="VDD"),
                 "matched to MPIA", **PAIR)
    sheet.device("nfet_01v8", "MNDA", column(5), row(2), dict(D="DA", G="DA", S="VSS", B="VSS"),
                 "diode load, L 8: area for matching, its pole far above the 0.2 to 0.5 MHz crossover", **LOAD)
    sheet.device("nfet_01v8", "MNDB", column(6), row(2), dict(D="DB", G="DB", S="VSS", B="VSS"),
                 "matched to MNDA", **LOAD)

    # Output branches
    sheet.device("nfet_01v8", "MNOA", column(7), row(2), dict(D="X", G="DA", S="VSS", B="VSS"),
                 "copy of the A side", **LOAD)
    sheet.device("nfet_01v8", "MNOB", column(8), row(2), dict(D="LOOPO", G="DB", S="VSS", B="VSS"),
                 f"{PULL_DOWN} x MNOA: LOOPO falls when A = B, so the core starts from any low state",
                 W=round(LOAD["W"] * PULL_DOWN, 3), L=LOAD["L"])
    sheet.device("pfet_01v8_lvt", "MPX", column(7), row(0), dict(S="VDD", G="X", D="X", B="VDD"),
                 "L 8, about twice the mirror density: X sits near LOOPI, so both output branches see one V_DS",
                 **FOLD)
    sheet.device("pfet_01v8_lvt", "MPY", column(8), row(0), dict(S="VDD", G="X", D="LOOPO", B="VDD"),
                 "matched to MPX", **FOLD)

    # Amplifier bias
    sheet.heading(column(9), row(-1) + 60, "Amplifier bias, independent of the core")
    sheet.device("pfet_01v8_lvt", "MPTD", column(9), row(0), dict(S="VDD", G="VBP", D="VBP", B="VDD"),
                 "tail reference diode", **TAIL)
    sheet.device("pfet_01v8_lvt", "MPT", column(10), row(0), dict(S="VDD", G="VBP", D="S", B="VDD"),
                 "tail, about 5 uA at tt", **TAIL)
    sheet.device("nfet_01v8", "MNK", column(9), row(1), dict(D="VBP", G="VDD", S="VSS", B="VSS"),
                 "long NMOS on the supply, about 5 uA: the amplifier runs before the core does", **TAIL_SOURCE)

    # Start-up
    sheet.heading(column(11), row(-1) + 60, "Start-up")
    sheet.device("nfet_01v8", "MNST", column(11), row(1), dict(D="VDD", G="LOOPI", S="A", B="VSS"),
                 "lifts A while the mirror gates sit near VDD; L 4 keeps it near 7 nA at ff 85 C, "
                 "where LOOPI - A is largest, and under 0.1 nA elsewhere", **KICK)
    sheet.device("nfet_01v8", "MNSU", column(12), row(1), dict(D="LOOPI", G="LOOPI", S="A", B="VSS"),
                 "as MNST, three times wider: pulls the mirror gates through the 0.6 V before they conduct; "
                 "20 nA at ff 85 C",
                 W=3 * KICK["W"], L=KICK["L"])


def main():
    folder = output_folder()
    sheet = Sheet("xschem/draw/kc_bandgap.py")
    draw(sheet)
    sheet.write(os.path.join(folder, "kc_bandgap.sch"), "Current-mode bandgap")
    symbol(os.path.join(folder, "kc_bandgap.sym"), PORTS)
    print(f"kc_bandgap: schematic and symbol written to {folder}")


if __name__ == "__main__":
    main()
