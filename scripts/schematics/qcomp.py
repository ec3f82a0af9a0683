#!/usr/bin/env python3
# Quadrature compensation schematic

from schematic import Sheet, output_folder

GENERATOR = "qcomp.py"

UNIT_SIDE = 3.175    # 1.5 fF/um2 area and 40 aF/um fringe give 15.63 fF
SWITCH_W = 0.5
LOGIC_W = {"n": 0.5, "p": 1.0}
LENGTH = 0.13


class Compensation:
    """Numbered devices on one sheet."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.transistors = 0
        self.capacitors = 0

    def mos(self, kind, x, y, drain, gate, source, width, note=None):
        self.transistors += 1
        body = "vss" if kind == "n" else "vdd"
        self.sheet.mos(x, y, kind, f"M{self.transistors}", drain, gate, source, body, width, LENGTH, 1, note)

    def capacitor(self, x, y, top, bottom, multiple, note=None):
        self.capacitors += 1
        self.sheet.capacitor(x, y, f"C{self.capacitors}", top, bottom, UNIT_SIDE, UNIT_SIDE, multiple, note)

    def wire_load(self, x, y, net, femtofarads, note):
        self.capacitors += 1
        self.sheet.wire_load(x, y, f"C{self.capacitors}", net, f"{femtofarads}f", note)

    def inverter(self, x, y, source, output, note=None):
        self.mos("p", x, y, output, source, "vdd", LOGIC_W["p"], note)
        self.mos("n", x, y + 100, output, source, "vss", LOGIC_W["n"])

    def nand(self, x, y, first, second, output, middle):
        self.mos("p", x, y, output, first, "vdd", LOGIC_W["p"])
        self.mos("p", x + 120, y, output, second, "vdd", LOGIC_W["p"])
        self.mos("n", x, y + 100, output, first, middle, LOGIC_W["n"])
        self.mos("n", x, y + 180, middle, second, "vss", LOGIC_W["n"])

    def gate_pair(self, x, y, one, other, on, on_b, note=None):
        self.mos("n", x, y, one, on, other, SWITCH_W, note)
        self.mos("p", x + 120, y, one, on_b, other, SWITCH_W)


def qcomp(folder):
    sheet = Sheet("Quadrature compensation", GENERATOR)
    sheet.text(-400, -460, "(code + 1) x 15.625 fF from the primary pins to the CSA inputs")
    cell = Compensation(sheet)

    # Ports
    for index, (kind, net) in enumerate([
            ("iopin", "primp"), ("iopin", "primn"), ("iopin", "inp"), ("iopin", "inn"),
            ("ipin", "qc_en"), ("ipin", "qc_sign"), ("ipin", "qc4"), ("ipin", "qc3"), ("ipin", "qc2"),
            ("ipin", "qc1"), ("ipin", "qc0"), ("iopin", "vdd"), ("iopin", "vss")]):
        sheet.port(kind, -400, -400 + 30 * index, net)

    # Control decode
    sheet.text(0, -520, "Control decode")
    cell.inverter(0, -400, "qc_en", "en_b", "minimum logic: static pins")
    cell.inverter(200, -400, "qc_sign", "sign_b")
    for bit in range(5):
        x = 400 + 400 * bit
        cell.nand(x, -400, "qc_en", f"qc{bit}", f"bit{bit}_b", f"stack{bit}")
        cell.inverter(x + 260, -400, f"bit{bit}_b", f"bit{bit}")

    # Sign selection and bit switches on the bottom plates, away from the CSA inputs
    for position, (side, same, other) in enumerate([("p", "primp", "primn"), ("n", "primn", "primp")]):
        y = 200 + 900 * position
        sheet.text(0, y - 120, f"Side {side}")
        cell.gate_pair(0, y, same, f"select_{side}", "sign_b", "qc_sign", "0.5/0.13: 500 fF at 5.7 kHz needs no more")
        cell.gate_pair(300, y, other, f"select_{side}", "qc_sign", "sign_b")
        cell.wire_load(600, y, f"select_{side}", 10, "estimated wire load")
        for index, (on, on_b, multiple) in enumerate(
                [("qc_en", "en_b", 1)] + [(f"bit{bit}", f"bit{bit}_b", 2 ** bit) for bit in range(5)]):
            x = 800 + 420 * index
            plate = f"plate_{side}{index}"
            cell.gate_pair(x, y, f"select_{side}", plate, on, on_b)
            cell.mos("n", x, y + 150, plate, on_b, "vss", SWITCH_W)
            note = "unit 15.63 fF; top plate on the CSA input" if index == 0 else None
            cell.capacitor(x + 260, y + 150, f"in{side}", plate, multiple, note)
        cell.wire_load(3400, y, f"in{side}", 20, "estimated wire load to the CSA input")
    sheet.write("qcomp", folder)


if __name__ == "__main__":
    qcomp(output_folder())
