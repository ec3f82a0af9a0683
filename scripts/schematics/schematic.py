# Schematic writer for the leaf cells

import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
XSCHEM = REPOSITORY / "xschem"
HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# Diffusion extensions of the sg13_lv devices, in um
END_DIFFUSION = 0.34
SHARED_DIFFUSION = 0.38
MIN_FINGER = 0.15

# Symbol pin spacing
PIN_PITCH = 20
PIN_REACH = 120


def junctions(width, fingers):
    """Source and drain areas (um2) and perimeters (um) as the kit model computes them for as=0."""
    finger = max(width / fingers, MIN_FINGER)
    if fingers % 2:
        area = finger * (END_DIFFUSION + (fingers - 1) / 2 * SHARED_DIFFUSION)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END_DIFFUSION + (fingers - 1) / 2 * SHARED_DIFFUSION)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    source_area = finger * (2 * END_DIFFUSION + inner * SHARED_DIFFUSION)
    drain_area = finger * SHARED_DIFFUSION / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * END_DIFFUSION + inner * SHARED_DIFFUSION)
    drain_perimeter = (finger + SHARED_DIFFUSION) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def number(value, unit=""):
    return f"{value:.6g}{unit}"


def symbol_pins(ports):
    """Pin offsets of an amplifier symbol, inputs on the left and the rest on the right."""
    left = [net for kind, net in ports if kind == "ipin"]
    right = [net for kind, net in ports if kind != "ipin"]
    offsets = {}
    for column, x in ((left, -PIN_REACH), (right, PIN_REACH)):
        for index, net in enumerate(column):
            offsets[net] = (x, (index - (len(column) - 1) / 2) * PIN_PITCH)
    return offsets


class Sheet:
    def __init__(self, title, generator):
        self.lines = list(HEADER)
        self.labels = 0
        self.ports = 0
        self.generator = generator
        self.text(-400, -560, title, 0.5)
        self.text(-400, -500, f"Written by scripts/schematics/{generator}. Edit the script and run it again, not this file.")

    def text(self, x, y, words, size=0.2):
        words = words.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{words}}} {number(x)} {number(y)} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {number(x)} {number(y)} 0 0 {{name=l{self.labels} lab={net}}}")

    def port(self, kind, x, y, net):
        self.ports += 1
        self.lines.append(f"C {{{kind}.sym}} {number(x)} {number(y)} 0 0 {{name=p{self.ports} lab={net}}}")

    def mos(self, x, y, kind, name, drain, gate, source, body, width, length, fingers=1, note=None):
        source_area, drain_area, source_perimeter, drain_perimeter = junctions(width, fingers)
        self.lines.append(
            f"C {{{kind}mos_lv.sym}} {number(x)} {number(y)} 0 0 {{name={name} w={number(width, 'u')} "
            f"l={number(length, 'u')} ng={fingers} m=1 as={number(source_area, 'p')} ad={number(drain_area, 'p')} "
            f"ps={number(source_perimeter, 'u')} pd={number(drain_perimeter, 'u')} model=sg13_lv_{kind}mos spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, body)
        self.note(x, y, note)

    def resistor(self, x, y, name, plus, minus, width, length, bends=0, model="rppd", note=None):
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {number(x)} {number(y)} 0 0 {{name={name} w={number(width, 'u')} "
            f"l={number(length, 'u')} b={bends} m=1 model={model} body=vss spiceprefix=X}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.note(x, y, note)

    def capacitor(self, x, y, name, top, bottom, width, length, multiple=1, note=None):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {number(x)} {number(y)} 0 0 {{name={name} model=cap_cmim "
            f"w={number(width, 'u')} l={number(length, 'u')} m={multiple} spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(x, y, note)

    def wire_load(self, x, y, name, net, capacitance="5f", note=None):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cpara.sym}} {number(x)} {number(y)} 0 0 {{name={name} model=cparasitic "
            f"C={capacitance} spiceprefix=X}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.note(x, y, note)

    def block(self, x, y, cell, ports, name, nets):
        """Place a cell symbol and label each pin with its net, in port order."""
        offsets = symbol_pins(ports)
        self.lines.append(f"C {{{cell}.sym}} {number(x)} {number(y)} 0 0 {{name={name}}}")
        for (kind, pin), net in zip(ports, nets):
            dx, dy = offsets[pin]
            self.label(x + dx, y + dy, net)

    def note(self, x, y, words):
        if words:
            self.text(x + 60, y - 20, words)

    def write(self, cell, folder):
        path = Path(folder) / f"{cell}.sch"
        path.write_text("\n".join(self.lines) + "\n")
        print(f"{self.generator}: wrote {path}")


def write_symbol(cell, ports, generator, folder):
    """Write a box symbol whose pins follow the subcircuit port order."""
    offsets = symbol_pins(ports)
    height = max(abs(dy) for dx, dy in offsets.values()) + PIN_PITCH
    lines = [HEADER[0], "G {}",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\nspice_primitive=true\n}}',
             "V {}", "S {}", "E {}"]
    for x in (-80, 80):
        lines.append(f"L 4 {x} {number(-height)} {x} {number(height)} {{}}")
    for y in (-height, height):
        lines.append(f"L 4 -80 {number(y)} 80 {number(y)} {{}}")
    for kind, pin in ports:
        dx, dy = offsets[pin]
        inner = -80 if dx < 0 else 80
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
        lines.append(f"L 4 {dx} {number(dy)} {inner} {number(dy)} {{}}")
        lines.append(f"B 5 {dx - 2.5} {number(dy - 2.5)} {dx + 2.5} {number(dy + 2.5)} {{name={pin} dir={direction}}}")
        anchor = inner + 5 if dx < 0 else inner - 5
        flip = 0 if dx < 0 else 1
        lines.append(f"T {{{pin}}} {anchor} {number(dy - 6)} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -40 {number(-height - 30)} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} -40 {number(height + 10)} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{Written by scripts/schematics/{generator}}} -80 {number(height + 40)} 0 0 0.15 0.15 {{}}")
    path = Path(folder) / f"{cell}.sym"
    path.write_text("\n".join(lines) + "\n")
    print(f"{generator}: wrote {path}")


def output_folder():
    return Path(sys.argv[1]) if len(sys.argv) > 1 else XSCHEM


class Grid:
    """Hand out placement points row by row, starting a new row at each heading."""

    def __init__(self, sheet, columns=5, pitch_x=420, pitch_y=220):
        self.sheet, self.columns, self.pitch_x, self.pitch_y = sheet, columns, pitch_x, pitch_y
        self.column = 0
        self.y = 0
        self.started = False

    def heading(self, words):
        if self.started:
            self.y += self.pitch_y if self.column else 0
            self.y += 200
        self.column = 0
        self.started = True
        self.sheet.text(-200, self.y - 120, words, 0.35)

    def next(self):
        x, y = self.column * self.pitch_x, self.y
        self.column += 1
        if self.column == self.columns:
            self.column = 0
            self.y += self.pitch_y
        return x, y
