"""Bias and references schematic"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet, output_folder, symbol  # noqa: E402

PORTS = [("IBG", "in"), ("RANGE", "in"), ("PTRIM3", "in"), ("PTRIM2", "in"), ("PTRIM1", "in"), ("PTRIM0", "in"),
         ("ITAIL16", "out"), ("ITAIL5", "out"), ("ITAIL2", "out"),
         ("ITAIL1", "out"), ("IC16", "out"), ("IC5", "out"), ("IC2", "out"), ("IC1", "out"),
         ("SUMP", "out"), ("SUMN", "out"), ("NCASC", "out"), ("IAMP", "out"), ("ICMFB", "out"),
         ("VCMREF", "out"), ("LOOPO", "inout"), ("LOOPI", "inout"), ("VDD", "inout"), ("VSS", "inout")]

# Sizes in um
UNIT_RESISTOR = 9.5
# IBG unit: nfet_01v8 W/L 0.42/16 at IBG / 180, about 56 nA
NMOS_UNIT = dict(W=0.42, L=16)
# PMOS unit: pfet_01v8_lvt W 0.42 at half of 125 nA
PMOS_W = 0.42
CORE_L = 2
COPY_L = 4
REFERENCE_L = 16
CASCODE_L = 2
# Cascode width per uA, at the density of the VCP diode
CASCODE_DENSITY = 6.667
# The 0.42/4 units sit higher on V_SG than the core's, so their cascodes run wider to give the units more V_SD
WIDE_CASCODE = 3
CORE_UA = 11.12
CORE = dict(W=22, L=0.9)
DECOUPLING = dict(W=22, L=22)
COMPENSATION = dict(W=28, L=28)
# Summing-node sinks: units per draw, 827 and 2182 units in all, with 36 and 31.5 more from the trim at code 8
SUMP_DRAWS = [76] * 5 + [75] * 6
SUMN_DRAWS = [273] * 6 + [272] * 2
# Pedestal trim: half units (two sink units in series) per bit, 9 to a step of 0.25 uA
PEDESTAL_TRIM = [9, 18, 36, 72]
# Reference units under the cascode; the rest are plain diodes
REFERENCE_CASCODED = 90
# Bus pre-charge
PRECHARGE_DIODE = dict(W=4, L=4)
PRECHARGE_FOLLOWER = dict(W=4, L=2)
SB_FOLLOWER_RATIO = 1.5
CORE_START = dict(W=4, L=4)
PULL_UPS = 3
# Diode bank of the sink bus at three times IBG; two units short of 540 for the V_DS of its plain diodes
SINK_BUS_DRAWS = [90] * 4 + [89] * 2


def column(c):
    return 520 * c


def row(r):
    return 300 * r


class Bias:
    def __init__(self, sheet):
        self.sheet = sheet

    def units(self, name, x, y, drain, count, note=None, source="VSS", gate="IBG"):
        """IBG mirror units in one draw."""
        self.sheet.device("nfet_01v8", name, x, y, dict(D=drain, G=gate, S=source, B="VSS"),
                          note or f"{count} units", mult=count, **NMOS_UNIT)

    def cascode(self, name, x, y, drain, source, width, note="cascode near 1 uA/sq", fingers=1):
        self.sheet.device("nfet_01v8", name, x, y, dict(D=drain, G="NCI", S=source, B="VSS"), note,
                          L=1, W=width, nf=fingers)

    def pmos(self, name, x, y, drain, units, note=None, gate="D2", length=None):
        """PMOS units; gate D2 copies the core, PDA and PDB copy IBG."""
        count = int(round(units * 2))
        if length is None:
            length = CORE_L if gate == "D2" else COPY_L
        self.sheet.device("pfet_01v8_lvt", name, x, y, dict(S="VDD", G=gate, D=drain, B="VDD"),
                          note or f"{count} units", L=length, W=PMOS_W, mult=count)

    def pcascode(self, name, x, y, source, drain, current, note="cascode at the VCP diode density", gate="VCP",
                 density=CASCODE_DENSITY):
        self.sheet.device("pfet_01v8_lvt", name, x, y, dict(S=source, G=gate, D=drain, B="VDD"), note,
                          L=CASCODE_L, W=round(density * current, 2))


def draw(sheet):
    bias = Bias(sheet)
    for k, (name, direction) in enumerate(PORTS):
        sheet.port(-500, 40 * k, name, direction)

    # RANGE inverter
    sheet.heading(column(-1), row(4) + 40, "RANGE inverter")
    sheet.device("pfet_01v8", "MPR", column(-1), row(5), dict(S="VDD", G="RANGE", D="RANGEB", B="VDD"),
                 "minimum inverter, static", L=0.15, W=0.84)
    sheet.device("nfet_01v8", "MNR", column(-1), row(6), dict(D="RANGEB", G="RANGE", S="VSS", B="VSS"),
                 "minimum", L=0.15, W=0.42)

    # IBG reference
    sheet.heading(column(0), row(-1) + 40, "IBG reference, cascoded diode")
    bias.units("MNREF", column(0), row(1), "NR", REFERENCE_CASCODED,
               "IBG / 180 per unit: W/L 0.42/16 near 2 uA/sq, sized for 0.25 % on the sinks")
    bias.units("MNREFB", column(0), row(2), "IBG", 180 - REFERENCE_CASCODED,
               "plain diode units: hold the bus near its final voltage while NCI is still low")
    bias.cascode("MNCREF", column(0), row(0), "IBG", "NR", 10, "cascode at 1 uA/sq: unit V_DS = 0.35 V")

    # Clamp currents
    sheet.heading(column(1), row(-1) + 40, "Clamp currents, unit counts give i_c / 8")
    clamps = [("16", 25, 2.3, "curve B 25 units; 34 more steered in for curve A"),
              ("5", 34, 2, "curve A 34 units; 5 more for curve B"),
              ("2", 32, 2.6, "curve A 32 units; 29 more for curve B"),
              ("1", 57, 3.2, "both curves 57 units")]
    for k, (tag, count, width, note) in enumerate(clamps):
        bias.units(f"MN{tag}", column(1 + k), row(1), f"S{tag}", count, note)
        bias.cascode(f"MNC{tag}", column(1 + k), row(0), f"IC{tag}", f"S{tag}", width)
    bias.units("MNG1", column(5), row(2), "XG1", 5, "steered: IC16 on curve A, IC5 on curve B")
    sheet.device("nfet_01v8", "MSW1A", column(5), row(1), dict(D="S16", G="RANGE", S="XG1", B="VSS"),
                 "switch at 0.35 V: full gate drive", L=0.15, W=1)
    sheet.device("nfet_01v8", "MSW1B", column(6), row(1), dict(D="S5", G="RANGEB", S="XG1", B="VSS"),
                 "as MSW1A", L=0.15, W=1)
    bias.units("MNG2", column(7), row(2), "XG2", 29, "steered: IC16 on curve A, IC2 on curve B")
    sheet.device("nfet_01v8", "MSW2A", column(7), row(1), dict(D="S16", G="RANGE", S="XG2", B="VSS"),
                 "as MSW1A", L=0.15, W=1)
    sheet.device("nfet_01v8", "MSW2B", column(8), row(1), dict(D="S2", G="RANGEB", S="XG2", B="VSS"),
                 "as MSW1A", L=0.15, W=1)

    # Summing-node sinks
    sheet.heading(column(0), row(3) + 40,
                  "Summing-node sinks on their own bus SB: 8 x 182 / 0.947 units of slice current, -+ 675 units of pedestal")
    for k, count in enumerate(SUMP_DRAWS):
        bias.units(f"MNSP{k}", column(k), row(5), "SP", count,
                   f"{sum(SUMP_DRAWS)} units in {len(SUMP_DRAWS)} draws: 47.9 uA" if k == 0 else None, gate="SB")
    for k, count in enumerate(SUMN_DRAWS):
        bias.units(f"MNSN{k}", column(k), row(7), "SN", count,
                   f"{sum(SUMN_DRAWS)} units in {len(SUMN_DRAWS)} draws: 122.9 uA" if k == 0 else None, gate="SB")
    bias.cascode("MNCSP", column(0), row(4), "SUMP", "SP", 48, "node 0.8 to 1.0 V keeps 0.45 V here", fingers=4)
    bias.cascode("MNCSN", column(0), row(6), "SUMN", "SN", 124, "as MNCSP, at 2.6 times the current", fingers=8)
    for k, count in enumerate(SINK_BUS_DRAWS):
        bias.units(f"MNSB{k}", column(k), row(8), "SB", count,
                   f"diode bank of {sum(SINK_BUS_DRAWS)} units at 3 IBG: the 3600 unit gates of SB settle in 0.3 us"
                   if k == 0 else None, gate="SB")
    bias.units("MNTS", column(7), row(9), "STS", 180, "10 uA for the sink bus copy")
    bias.cascode("MNCTS", column(7), row(8), "PDS", "STS", 10)
    bias.pmos("MPDS", column(8), row(8), "PDSX", 80, "as MPDB: a node of its own keeps PDB fast", gate="PDS",
              length=REFERENCE_L)
    bias.pcascode("MPCDS", column(8), row(9), "PDSX", "PDS", 10, "cascode on the deep line VCQ", gate="VCQ")
    bias.pmos("MPSC", column(9), row(8), "PSCX", 240, "3 x MPDS: 30 uA into the SB diode bank", gate="PDS",
              length=REFERENCE_L)
    bias.pcascode("MPCSC", column(9), row(9), "PSCX", "SB", 30, "as MPCDS", gate="VCQ")

    # Pedestal trim
    sheet.heading(column(22), row(4) + 40,
                  "Pedestal trim: bit k steers 2^k x 0.25 uA to SUMP when set, to SUMN when clear")
    for bit, count in enumerate(PEDESTAL_TRIM):
        x = column(22 + bit)
        sheet.device("pfet_01v8", f"MPPT{bit}", x, row(5), dict(S="VDD", G=f"PTRIM{bit}", D=f"PTRIMB{bit}", B="VDD"),
                     "minimum inverter, static" if bit == 0 else "as MPPT0", L=0.15, W=0.84)
        sheet.device("nfet_01v8", f"MNPT{bit}", x, row(6), dict(D=f"PTRIMB{bit}", G=f"PTRIM{bit}", S="VSS", B="VSS"),
                     "minimum" if bit == 0 else "as MNPT0", L=0.15, W=0.42)
        sheet.device("nfet_01v8", f"MSPT{bit}", x, row(7), dict(D="SP", G=f"PTRIM{bit}", S=f"TP{bit}", B="VSS"),
                     "switch at 0.45 V: full gate drive" if bit == 0 else "as MSPT0", L=0.15, W=1)
        sheet.device("nfet_01v8", f"MSNT{bit}", x + 260, row(7), dict(D="SN", G=f"PTRIMB{bit}", S=f"TP{bit}", B="VSS"),
                     "as MSPT0", L=0.15, W=1)
        sheet.device("nfet_01v8", f"MNPD{bit}", x, row(8), dict(D=f"TP{bit}", G="SB", S=f"TM{bit}", B="VSS"),
                     f"{count} half units of the sink bus, {count / 36:g} uA" if bit else
                     "half units: two sink units in series act as one of L 32 um at half the current, nine to 0.25 uA",
                     mult=count, **NMOS_UNIT)
        sheet.device("nfet_01v8", f"MNPE{bit}", x, row(9), dict(D=f"TM{bit}", G="SB", S="VSS", B="VSS"),
                     f"lower half of MNPD{bit}", mult=count, **NMOS_UNIT)

    # Turnarounds and plain sinks
    sheet.heading(column(12), row(-1) + 40, "IBG turnarounds")
    bias.units("MNTA", column(12), row(1), "PDA", 90, "uncascoded: up without NCI, 5 uA")
    bias.units("MNTB", column(13), row(1), "STB", 180, "cascoded: 10 uA for VCMREF and NCASC")
    bias.cascode("MNCTB", column(13), row(0), "PDB", "STB", 10)
    bias.units("MNOT", column(14), row(1), "OT", 90, "core amplifier tail, 5 uA")
    bias.units("MNVP", column(15), row(1), "VCP", 180, "PMOS cascode bias, 10 uA: settles 20 pF of cascode gates in 0.3 us")

    # PMOS copies of IBG
    sheet.heading(column(12), row(2) + 40, "IBG copies on the PMOS side")
    bias.pmos("MPDA", column(12), row(3), "PDAX", 40, "LVT unit W/L 0.42/4, 62.5 nA: long L for copy accuracy", gate="PDA")
    bias.pcascode("MPCDA", column(12), row(4), "PDAX", "PDA", 5,
                  f"{WIDE_CASCODE} times the VCP diode density: unit V_SD 0.27 V, not 0.2 V, at ff 85 C",
                  density=WIDE_CASCODE * CASCODE_DENSITY)
    bias.pmos("MPDB", column(13), row(3), "PDBX", 80,
              "160 units of 0.42/16, 10 uA: strong inversion and area for the VCMREF copy", gate="PDB", length=REFERENCE_L)
    bias.pcascode("MPCDB", column(13), row(4), "PDBX", "PDB", 10, "as MPCDS", gate="VCQ")
    copies = [("CM", "VCMREF", 80, 10, "PDB", "matched to MPDB: sets VCMREF"),
              ("NC", "NCASC", 80, 10, "PDB", "as MPCM"),
              ("NI", "NCI", 40, 5, "PDA", None), ("FL", "FLOOR", 40, 5, "PDA", None)]
    for k, (tag, node, units, current, gate, note) in enumerate(copies):
        length = REFERENCE_L if gate == "PDB" else None
        bias.pmos(f"MP{tag}", column(14 + k), row(3), f"P{tag}X", units, note, gate=gate, length=length)
        if gate == "PDB":
            bias.pcascode(f"MPC{tag}", column(14 + k), row(4), f"P{tag}X", node, current, "as MPCDS", gate="VCQ")
        else:
            bias.pcascode(f"MPC{tag}", column(14 + k), row(4), f"P{tag}X", node, current, "as MPCDA",
                          density=WIDE_CASCODE * CASCODE_DENSITY)
    sheet.chain("RCM", "VCMREF", "VSS", 18, column(12), row(5), "VCMREF = 10 uA x 18 units = 0.9 V", UNIT_RESISTOR)
    sheet.chain("RNC", "NCASC", "NCM", 5, column(12), row(6), "25 kOhm", UNIT_RESISTOR)
    sheet.device("nfet_01v8", "MNNC", column(18), row(6), dict(D="NCM", G="NCM", S="VSS", B="VSS"),
                 "W/L 10/1 at 10 uA", L=1, W=10)
    sheet.chain("RNI", "NCI", "NIM", 14, column(12), row(7), "70 kOhm x 5 uA: unit V_DS 0.35 V", UNIT_RESISTOR)
    sheet.device("nfet_01v8", "MNNI", column(16), row(7), dict(D="NIM", G="NIM", S="VSS", B="VSS"),
                 "W/L 5/1 at 5 uA, as the cascodes", L=1, W=5)
    sheet.chain("RFL", "FLOOR", "VS", 12, column(12), row(8), "FLOOR = VS + 0.3 V: least drain voltage of MN1",
                UNIT_RESISTOR)
    sheet.device("mim", "CDNI", column(19), row(7), dict(c0="NCI", c1="VSS"), "decoupling, 1 pF", **DECOUPLING)
    sheet.device("mim", "CDNC", column(19), row(6), dict(c0="NCASC", c1="VSS"), "decoupling, 1 pF", **DECOUPLING)
    sheet.device("mim", "CDCM", column(19), row(5), dict(c0="VCMREF", c1="VSS"), "decoupling, 1 pF", **DECOUPLING)

    # PMOS cascode bias
    sheet.heading(column(16), row(-1) + 40, "PMOS cascode bias")
    sheet.chain("RVP", "VDD", "VPM", 4, column(16), row(0), "20 kOhm x 10 uA: unit V_SD 0.2 V", UNIT_RESISTOR)
    sheet.device("pfet_01v8_lvt", "MPVP", column(16), row(2), dict(S="VPM", G="VCP", D="VCP", B="VDD"),
                 "at the cascode density", L=CASCODE_L, W=round(CASCODE_DENSITY * 10, 2))
    # The 0.42/16 units run at 0.3 to 0.4 V of V_DSAT, so their cascodes sit on a deeper line.
    sheet.chain("RVQ", "VDD", "VQM", 8, column(20), row(0), "40 kOhm x 10 uA: unit V_SD 0.4 V", UNIT_RESISTOR)
    sheet.device("pfet_01v8_lvt", "MPVQ", column(20), row(2), dict(S="VQM", G="VCQ", D="VCQ", B="VDD"),
                 "as MPVP", L=CASCODE_L, W=round(CASCODE_DENSITY * 10, 2))
    bias.units("MNVQ", column(20), row(3), "VCQ", 180, "deep cascode bias, 10 uA")

    # Constant-gm core
    sheet.heading(column(0), row(9) + 40, "Constant-gm core, native devices at the slices V_SB and density")
    sheet.device("nfet_03v3_nvt", "MN1", column(0), row(11), dict(D="D1M", G="LOOPI", S="VS", B="VSS"),
                 "0.5 uA/um at L 0.9 um, as the slice inputs", **CORE)
    for k in range(4):
        sheet.device("nfet_03v3_nvt", f"MN2{chr(97 + k)}", column(1 + k), row(11),
                     dict(D="D2", G="LOOPI", S="VX", B="VSS"), "K = 4 units of MN1" if k == 0 else "as MN2a", **CORE)
    sheet.chain("RC", "VX", "VS", 1, column(1), row(12), "gm R set by this unit resistor", UNIT_RESISTOR)
    sheet.chain("RD", "D1", "D1M", 1, column(0), row(12),
                "matches the drop on RC: MN1 and MN2 at one V_DS when D1 = D2", UNIT_RESISTOR)
    sheet.device("nfet_01v8_lvt", "MNVS", column(0), row(13), dict(D="VS", G="VS", S="VSS", B="VSS"),
                 "LVT: VS 0.57 to 0.63 V keeps 0.33 V of V_DS at ss -20 C", L=1, W=12)
    bias.pmos("MP1", column(6), row(10), "P1X", 80, "core mirror, 160 units")
    bias.pcascode("MPC1", column(6), row(11), "P1X", "D1", 10)
    bias.pmos("MP2", column(7), row(10), "P2X", 80, "mirror diode, low-voltage cascode")
    bias.pcascode("MPC2", column(7), row(11), "P2X", "D2", 10)
    outputs = [("T16", "ITAIL16", 11.25), ("T5", "ITAIL5", 5.625), ("T2", "ITAIL2", 8.75), ("T1", "ITAIL1", 8.0),
               ("AMP", "IAMP", 20), ("CMFB", "ICMFB", 10)]
    for k, (tag, node, current) in enumerate(outputs):
        units = round(current / (CORE_UA / 80 / 2)) / 2
        bias.pmos(f"MP{tag}", column(8 + k), row(10), f"P{tag}X", units, f"{int(units * 2)} units: {current} uA")
        bias.pcascode(f"MPC{tag}", column(8 + k), row(11), f"P{tag}X", node, current)
    sheet.device("mim", "CC", column(5), row(12), dict(c0="LOOPI", c1="CZ"), "Miller compensation", **COMPENSATION)
    sheet.chain("RZ", "CZ", "D1", 4, column(5), row(13), "nulling resistor: moves the zero of CC to the left half plane",
                UNIT_RESISTOR)

    # Core amplifier
    sheet.heading(column(0), row(14) + 40, "Drain amplifier: folded cascode, holds D1 = D2")
    sheet.device("nfet_01v8", "MNIA", column(0), row(16), dict(D="FA", G="D1", S="OT", B="VSS"),
                 "inputs 1.0 to 1.5 V", L=1, W=4)
    sheet.device("nfet_01v8", "MNIB", column(1), row(16), dict(D="FB", G="D2", S="OT", B="VSS"),
                 "matched to MNIA", L=1, W=4)
    sheet.device("nfet_01v8", "MNIF", column(4), row(16), dict(D="FB", G="FLOOR", S="OT", B="VSS"),
                 "in parallel with MNIB: the larger of D2 and FLOOR sets D1", L=1, W=4)
    sheet.device("nfet_01v8_lvt", "MNCL", column(5), row(16), dict(D="LOOPI", G="LOOPI", S="VS", B="VSS"),
                 "W/L 4: clamps the core gates 0.45 V above VS, so no state has MN1 in triode and the gates do not "
                 "overshoot at power-up", L=1, W=4)
    bias.pmos("MPFA", column(0), row(14), "FA", 40, "5 uA each", gate="PDA")
    bias.pmos("MPFB", column(1), row(14), "FB", 40, "as MPFA", gate="PDA")
    bias.pcascode("MPCFA", column(0), row(15), "FA", "OA", 5, "as MPCDA", density=WIDE_CASCODE * CASCODE_DENSITY)
    bias.pcascode("MPCFB", column(1), row(15), "FB", "LOOPO", 5, "as MPCDA", density=WIDE_CASCODE * CASCODE_DENSITY)
    bias.cascode("MNCFA", column(2), row(15), "OA", "NFA", 2.5, "output swings 0.45 to 1.3 V")
    bias.cascode("MNCFB", column(3), row(15), "LOOPO", "NFB", 2.5)
    sheet.device("nfet_01v8", "MNFA", column(2), row(16), dict(D="NFA", G="OA", S="VSS", B="VSS"),
                 "2.5 uA each", mult=45, **NMOS_UNIT)
    sheet.device("nfet_01v8", "MNFB", column(3), row(16), dict(D="NFB", G="OA", S="VSS", B="VSS"),
                 "as MNFA", mult=45, **NMOS_UNIT)

    # Core start-up
    sheet.heading(column(5), row(17) + 40, "Core start-up: conducts only while the core gates are below FLOOR")
    sheet.device("nfet_01v8", "MST", column(5), row(18), dict(D="D2", G="FLOOR", S="LOOPI", B="VSS"),
                 "W/L 1: holds LOOPI 0.35 V up and pulls D2 down while the core is off; once it runs, "
                 "FLOOR - LOOPI is under 0.3 V against a V_T near 0.6 V, so it is off", **CORE_START)

    # Bus pre-charge
    sheet.heading(column(7), row(14) + 40,
                  "Bus pre-charge on a supply step: followers lift IBG and SB to about their own diode voltage")
    for k in range(PULL_UPS):
        upper = "VDD" if k == 0 else f"KU{k}"
        lower = "K" if k == PULL_UPS - 1 else f"KU{k + 1}"
        sheet.device("pfet_01v8", f"MPKU{k}", column(8), row(15) + 100 * k,
                     dict(S=upper, G="VSS", D=lower, B="VDD"),
                     f"{PULL_UPS} in series: K reaches the supply 2 to 4 us after a fast step, and sits there"
                     if k == 0 else "as MPKU0", L=10, W=0.42)
    sheet.device("mim", "CK", column(7), row(16), dict(c0="K", c1="VSS"), "holds K low during a supply step",
                 **DECOUPLING)
    sheet.device("pfet_01v8", "MPKB", column(9), row(15), dict(S="VDD", G="K", D="VG", B="VDD"),
                 "feeds the reference stack while K is low; off, with K at VDD, once the step is over",
                 L=1, W=0.42)
    sheet.device("nfet_01v8", "MNKA", column(9), row(16), dict(D="VG", G="VG", S="VM", B="VSS"),
                 "as the followers: VG - V_GS lands them on VM", **PRECHARGE_DIODE)
    sheet.device("nfet_01v8", "MNKB", column(9), row(17), dict(D="VM", G="VM", S="VSS", B="VSS"),
                 "VM: a diode voltage near that of the bus", **PRECHARGE_DIODE)
    sheet.device("nfet_01v8", "MNKF", column(10), row(16), dict(D="VDD", G="VG", S="IBG", B="VSS"),
                 "IBG bus follower, twice the W/L of MNKA: strong from 0 V, lands the bus near VM", **PRECHARGE_FOLLOWER)
    sheet.device("nfet_01v8", "MNKS", column(11), row(16), dict(D="VDD", G="VG", S="SB", B="VSS"),
                 "SB follower, 1.5 times MNKF for its larger gate load", W=SB_FOLLOWER_RATIO * PRECHARGE_FOLLOWER["W"],
                 L=PRECHARGE_FOLLOWER["L"])

    # Wire loads
    sheet.device("capa", "Cwire_ibg", column(9), row(2), dict(p="IBG", m="VSS"),
                 "gate bus over the unit array, 150 um", value="15f")
    sheet.device("capa", "Cwire_d2", column(10), row(12), dict(p="D2", m="VSS"),
                 "gate bus over the PMOS units, 100 um", value="10f")
    sheet.device("capa", "Cwire_sb", column(10), row(2), dict(p="SB", m="VSS"),
                 "gate bus over the sink array, 300 um", value="30f")


def main():
    folder = output_folder()
    sheet = Sheet("xschem/draw/kc_bias.py")
    draw(sheet)
    sheet.write(os.path.join(folder, "kc_bias.sch"), "Bias and references")
    symbol(os.path.join(folder, "kc_bias.sym"), PORTS, width=300)
    print(f"kc_bias: schematic and symbol written to {folder}")


if __name__ == "__main__":
    main()
