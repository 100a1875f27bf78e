"""Schematic writer for the bias cells"""

import os
import textwrap

# Pin offsets of each kit symbol from its origin
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "pnp": {"E": (20, -30), "B": (-20, 0), "C": (20, 30)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
KINDS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nmos"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nmos"),
    "nfet_03v3_nvt": ("sky130_fd_pr/nfet_03v3_nvt.sym", "nmos"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pmos"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pmos"),
    "pnp": ("sky130_fd_pr/pnp_05v5.sym", "pnp"),
    "res": ("sky130_fd_pr/res_high_po_0p69.sym", "res"),
    "mim": ("sky130_fd_pr/cap_mim_m3_1.sym", "mim"),
    "capa": ("devices/capa.sym", "capa"),
}
# Junction areas and perimeters from the kit's own expressions
JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
HEADER = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]


class Sheet:
    """Devices placed on a grid and joined by net labels on their pins."""

    def __init__(self, script):
        self.script = script
        self.lines = []
        self.count = 0
        self.nets = {}

    def text(self, x, y, words, size=0.25, layer=None):
        style = f"layer={layer}" if layer is not None else ""
        words = words.replace("{", "").replace("}", "")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{{style}}}")

    def heading(self, x, y, words):
        self.text(x, y, words, 0.4)

    def label(self, x, y, net, left):
        if self.nets.get((x, y), net) != net:
            raise ValueError(f"two nets meet at {x}, {y}: {self.nets[(x, y)]} and {net}")
        self.nets[(x, y)] = net
        self.count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {0 if left else 1} "
                          f"{{name=l{self.count} sig_type=std_logic lab={net}}}")

    def port(self, x, y, net, direction):
        symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        self.count += 1
        self.lines.append(f"C {{devices/{symbol}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def device(self, kind, name, x, y, pins, note, **size):
        symbol, shape = KINDS[kind]
        if shape in ("nmos", "pmos"):
            attributes = (f"name={name} L={size['L']} W={size['W']} nf={size.get('nf', 1)} "
                          f"mult={size.get('mult', 1)} {JUNCTIONS} model={kind} spiceprefix=X")
        elif shape == "pnp":
            attributes = f"name={name} model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X"
        elif shape == "res":
            attributes = f"name={name} L={size['L']} model=res_high_po_0p69 spiceprefix=X mult=1"
        elif shape == "mim":
            attributes = f"name={name} model=cap_mim_m3_1 W={size['W']} L={size['L']} MF=1 spiceprefix=X"
        else:
            attributes = f"name={name} m=1 value={size['value']}"
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, (dx, dy) in PINS[shape].items():
            if pin not in pins:
                raise ValueError(f"{name}: pin {pin} is not connected")
            self.label(x + dx, y + dy, pins[pin], left=dx < 0)
        self.text(x - 30, y + 50, "\n".join(textwrap.wrap(note, 34)), 0.18, layer=4)

    def chain(self, prefix, top, bottom, count, x, y, note, length):
        """Unit resistors in series from top to bottom."""
        for k in range(count):
            upper = top if k == 0 else f"{prefix}{k}"
            lower = bottom if k == count - 1 else f"{prefix}{k + 1}"
            self.device("res", f"{prefix}{k}", x + 100 * k, y, dict(P=upper, M=lower, B="VSS"),
                        note if k == 0 else "unit", L=length)

    def write(self, path, title):
        notice = f"Drawn by {self.script}; edit that script, not this file"
        body = [f"T {{{notice}}} -500 -800 0 0 0.4 0.4 {{}}",
                f"T {{{title}}} -500 -700 0 0 0.8 0.8 {{}}"] + self.lines
        with open(path, "w") as stream:
            stream.write("\n".join(HEADER + body) + "\n")


def symbol(path, pins, width=260):
    """Write a box symbol whose pin order is the subcircuit's port order."""
    left = [pin for pin in pins if pin[1] == "in"]
    right = [pin for pin in pins if pin[1] != "in"]
    height = 20 * max(len(left), len(right)) + 20
    half, top = width // 2, height // 2
    lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}",
             f"L 4 -{half} -{top} {half} -{top} {{}}", f"L 4 -{half} {top} {half} {top} {{}}",
             f"L 4 -{half} -{top} -{half} {top} {{}}", f"L 4 {half} -{top} {half} {top} {{}}",
             f"T {{@symname}} -{half - 10} -{top + 30} 0 0 0.3 0.3 {{}}",
             f"T {{@name}} {half - 10} -{top + 20} 0 1 0.2 0.2 {{}}"]
    place = {}
    for k, (name, direction) in enumerate(left):
        place[name] = (-half - 20, -top + 20 + 20 * k, True)
    for k, (name, direction) in enumerate(right):
        place[name] = (half + 20, -top + 20 + 20 * k, False)
    for name, direction in pins:
        x, y, on_left = place[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        if on_left:
            lines += [f"L 4 {x} {y} {x + 20} {y} {{}}", f"T {{{name}}} {x + 25} {y - 4} 0 0 0.2 0.2 {{}}"]
        else:
            lines += [f"L 4 {x - 20} {y} {x} {y} {{}}", f"T {{{name}}} {x - 25} {y - 4} 0 1 0.2 0.2 {{}}"]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def output_folder():
    """Return the xschem folder of the repository that holds this script."""
    return os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
