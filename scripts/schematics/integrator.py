#!/usr/bin/env python3
# Gated integrator schematics

from schematic import Grid, Sheet, output_folder, write_symbol

GENERATOR = "integrator.py"

# Input resistor line, R = Rmid (0.68 + 0.02 code)
R_MID = 11.0e6
SHEET_RESISTANCE = 507.8    # w=0.5u segment, ohm per um
CONTACT_RESISTANCE = 141.0
BEND_LENGTH = 0.727
MAX_LEG = 200

# Cint unit side in um
CINT_UNIT = 23.545

AMPLIFIER_PORTS = [
    ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("ipin", "vcm"), ("ipin", "ib"),
    ("opin", "cmsense"), ("ipin", "cmin"), ("iopin", "vdd"), ("iopin", "vss")]

INTEGRATOR_PORTS = [
    ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("ipin", "vcm"), ("ipin", "ib"),
    ("ipin", "phir2"), ("ipin", "phir2_b"), ("ipin", "phii"), ("ipin", "phii_b"), ("ipin", "range75"),
    ("ipin", "trim4"), ("ipin", "trim3"), ("ipin", "trim2"), ("ipin", "trim1"), ("ipin", "trim0"),
    ("iopin", "vdd"), ("iopin", "vss"),
    ("iopin", "sump"), ("iopin", "sumn"), ("iopin", "amp_inp"), ("iopin", "amp_inn"),
    ("iopin", "cmsense"), ("iopin", "cmin")]


def segment(resistance):
    """Leg length (um) and bend count of a w=0.5u rppd segment."""
    length = (resistance - CONTACT_RESISTANCE) / SHEET_RESISTANCE
    bends = max(0, round(length / MAX_LEG) - 1)
    leg = (length - BEND_LENGTH * bends) / (bends + 1)
    return round(leg * 100) / 100, bends


def transmission_gate(sheet, name, x, y, a, b, on, on_b, width_n=2, width_p=4, note=None):
    sheet.mos(x, y, "n", name + "N", a, on, b, "vss", width_n, 0.13, 1, note)
    sheet.mos(x + 200, y, "p", name + "P", a, on_b, b, "vdd", width_p, 0.13, 1)


def inverter(sheet, name, x, y, a, out):
    sheet.mos(x, y, "n", name + "N", out, a, "vss", "vss", 0.5, 0.13, 1)
    sheet.mos(x + 200, y, "p", name + "P", out, a, "vdd", "vdd", 1, 0.13, 1)


def integrator(folder):
    sheet = Sheet("Gated integrator", GENERATOR)
    for index, (kind, net) in enumerate(INTEGRATOR_PORTS):
        sheet.port(kind, -400, -300 + 40 * index, net)
    sheet.text(-400, -360, "sump to amp_inp, sumn to amp_inn and cmsense to cmin are joined outside the cell, "
                           "so the loop testbench can break them.")

    # CDS capacitors and clamp
    sheet.text(0, -250, "CDS capacitors and clamp", 0.35)
    sheet.capacitor(0, 0, "CCP", "ap", "inp", 68.3, 68.3, 8,
                    "56 pF keeps R Ccds above 5.7 Tp/2 at code 0 on wcs; top plate on the quiet side")
    sheet.capacitor(0, 200, "CCN", "an", "inn", 68.3, 68.3, 8)
    transmission_gate(sheet, "SC", 0, 400, "ap", "an", "phir2", "phir2_b", 16, 32,
                      "clamp, 0.3 kohm at tt and 1.7 kohm at ss; both devices are weak near mid-supply")
    transmission_gate(sheet, "SVP", 0, 560, "ap", "vcm", "phir2", "phir2_b", 1, 2,
                      "sets the CDS common mode to vcm in phir2, because R Ccds alone takes 0.5 ms")
    transmission_gate(sheet, "SVN", 0, 720, "an", "vcm", "phir2", "phir2_b", 1, 2)
    for index, (net, capacitance) in enumerate([("inp", "20f"), ("inn", "20f"), ("ap", "10f"), ("an", "10f")]):
        sheet.wire_load(400 + 150 * index, 700, f"CW{index + 1}", net, capacitance,
                        "wire from the CSA" if index == 0 else None)

    # Input resistors with trim
    sheet.text(900, -250, "Input resistors, R = Rmid (0.68 + 0.02 code)", 0.35)
    fixed = [0.17] * 4
    trim = [(4, 0.32), (3, 0.16), (2, 0.08), (1, 0.04), (0, 0.02)]
    for side, start, end, x in (("P", "ap", "sump", 900), ("N", "an", "sumn", 2100)):
        node = start
        y = 0
        for index, fraction in enumerate(fixed):
            following = f"{side.lower()}f{index + 1}"
            leg, bends = segment(fraction * R_MID)
            note = "fixed 0.17 Rmid; eight or more segments so the line is distributed"
            sheet.resistor(x, y, f"RF{side}{index + 1}", node, following, 0.5, leg, bends,
                           note=note if (side == "P" and index == 0) else None)
            node = following
            y += 160
        for bit, fraction in trim:
            following = end if bit == 0 else f"{side.lower()}t{bit}"
            leg, bends = segment(fraction * R_MID)
            sheet.resistor(x, y, f"RT{side}{bit}", node, following, 0.5, leg, bends,
                           note=f"trim {round(fraction * 100)}% of Rmid" if side == "P" else None)
            transmission_gate(sheet, f"ST{side}{bit}", x + 250, y, node, following, f"trim{bit}_b", f"trim{bit}", 8, 16,
                              "bypass, on-resistance far below a 2% step" if (side == "P" and bit == 4) else None)
            node = following
            y += 160

    # Static control inverters
    sheet.text(3400, -250, "Static controls", 0.35)
    for index, net in enumerate(["trim4", "trim3", "trim2", "trim1", "trim0", "range75"]):
        inverter(sheet, f"I{index}", 3400, 160 * index, net, net + "_b")

    # Integrating capacitors, range and reset switches
    sheet.text(4000, -250, "Integrating capacitors from equal units", 0.35)
    for side, summing, output, shared, x in (("P", "sump", "outn", "xp", 4000), ("N", "sumn", "outp", "xn", 4800)):
        first = side == "P"
        sheet.capacitor(x, 0, f"CI{side}0", summing, output, CINT_UNIT, CINT_UNIT, 1,
                        "unit 0.835 pF, separate instances for matching; 4 units give 3.34 pF because the droop "
                        "is counted" if first else None)
        for index in range(1, 4):
            sheet.capacitor(x, 160 * index, f"CI{side}{index}", shared, output, CINT_UNIT, CINT_UNIT)
        transmission_gate(sheet, f"SR{side}", x, 700, shared, summing, "range75_b", "range75", 2, 4,
                          "three units join on +-300 deg/s" if first else None)
        transmission_gate(sheet, f"SD{side}", x, 860, shared, "vcm", "range75", "range75_b", 1, 2,
                          "idle units held at vcm" if first else None)
        transmission_gate(sheet, f"SI{side}", x, 1020, summing, output, "phii", "phii_b", 8, 16,
                          "Cint reset" if first else None)
    for index, net in enumerate(["sump", "sumn", "outp", "outn"]):
        sheet.wire_load(4000 + 150 * index, 1300, f"CW{index + 5}", net, "5f" if index < 2 else "20f",
                        "wire to the notches" if index == 2 else None)

    # Common-mode sense equalizer
    sheet.text(5600, -250, "Common-mode sense equalizer", 0.35)
    for side, output, x in (("P", "outp", 5600), ("N", "outn", 6200)):
        first = side == "P"
        transmission_gate(sheet, f"SE{side}", x, 0, output, f"eq{side.lower()}", "phii", "phii_b", 1, 2,
                          "ties the sense node to both outputs in phii" if first else None)
        sheet.resistor(x, 200, f"RE{side}", f"eq{side.lower()}", "cmsense", 0.5, 170, 3, "rhigh",
                       "2 Mohm clears a start-up error from the sense capacitors in about 10 us "
                       "and keeps the common-mode phase margin in reset above 90 deg" if first else None)

    # Amplifier
    sheet.text(4000, 1500, "Amplifier", 0.35)
    sheet.block(4200, 1700, "int_amp", AMPLIFIER_PORTS, "xamp",
                ["amp_inp", "amp_inn", "outp", "outn", "vcm", "ib", "cmsense", "cmin", "vdd", "vss"])
    sheet.write("integrator", folder)


def amplifier(folder):
    sheet = Sheet("Integrator amplifier", GENERATOR)
    for index, (kind, net) in enumerate(AMPLIFIER_PORTS):
        sheet.port(kind, -400, -200 + 40 * index, net)
    grid = Grid(sheet, columns=6, pitch_x=450, pitch_y=200)

    # Bias
    grid.heading("Bias")
    sheet.mos(*grid.next(), "n", "MB0", "ib", "ib", "vss", "vss", 40, 2, 8, "diode for the 10 uA input")
    sheet.mos(*grid.next(), "n", "MB1", "pb", "ib", "vss", "vss", 40, 2, 8, "10 uA into the PMOS reference")
    sheet.mos(*grid.next(), "p", "MB2", "pb", "pb", "vdd", "vdd", 80, 4, 16, "PMOS reference, L 4u as in M3 and M4")
    sheet.mos(*grid.next(), "p", "MB3", "nc", "pb", "vdd", "vdd", 40, 4, 8, "5 uA into the NMOS cascode bias")
    sheet.resistor(*grid.next(), "RN", "nc", "ncd", 0.5, 35, note="18 kohm shift sets the sink Vds")
    sheet.mos(*grid.next(), "n", "MB4", "ncd", "ncd", "vss", "vss", 80, 4, 8, "same density as the NMOS cascodes")
    sheet.mos(*grid.next(), "n", "MB5", "pc", "ib", "vss", "vss", 20, 2, 4, "5 uA out of the PMOS cascode bias")
    sheet.resistor(*grid.next(), "RP", "pcd", "pc", 0.5, 50, note="26 kohm shift sets the Vsd of M3 and M4")
    sheet.mos(*grid.next(), "p", "MB6", "pcd", "pcd", "vdd", "vdd", 80, 1, 8, "same density as the PMOS cascodes")

    # Folded cascode
    grid.heading("Folded cascode")
    sheet.mos(*grid.next(), "n", "MT", "tail", "ib", "vss", "vss", 160, 2, 32,
              "tail 40 uA, Vds above 0.2 V at ss and 1.08 V")
    sheet.mos(*grid.next(), "n", "M1", "foldn", "inp", "tail", "vss", 96, 4, 16,
              "weak inversion keeps Vgs low at vcm 0.54 V, L 4u for output resistance")
    sheet.mos(*grid.next(), "n", "M2", "foldp", "inn", "tail", "vss", 96, 4, 16)
    sheet.mos(*grid.next(), "p", "M3", "foldn", "pb", "vdd", "vdd", 112, 4, 28, "fixed share, about 17 uA")
    sheet.mos(*grid.next(), "p", "M4", "foldp", "pb", "vdd", "vdd", 112, 4, 28)
    sheet.mos(*grid.next(), "p", "M5", "foldn", "cmc", "vdd", "vdd", 30, 2, 6,
              "share set by the common-mode loop, about 5 uA")
    sheet.mos(*grid.next(), "p", "M6", "foldp", "cmc", "vdd", "vdd", 30, 2, 6)
    sheet.mos(*grid.next(), "p", "M7", "outn", "pc", "foldn", "vdd", 80, 1, 8, "PMOS cascodes, 2.5 uA")
    sheet.mos(*grid.next(), "p", "M8", "outp", "pc", "foldp", "vdd", 80, 1, 8)
    sheet.mos(*grid.next(), "n", "M9", "outn", "nc", "sinkn", "vss", 80, 4, 8,
              "NMOS cascodes, L 4u for output resistance")
    sheet.mos(*grid.next(), "n", "M10", "outp", "nc", "sinkp", "vss", 80, 4, 8)
    sheet.mos(*grid.next(), "n", "M11", "sinkn", "ib", "vss", "vss", 16, 4, 4,
              "sinks, 2.5 uA; the low current raises the gain")
    sheet.mos(*grid.next(), "n", "M12", "sinkp", "ib", "vss", "vss", 16, 4, 4)

    # Common-mode loop
    grid.heading("Common-mode loop")
    sheet.resistor(*grid.next(), "RS1", "outp", "cmsense", 0.5, 1000, 19, "rhigh",
                   "60 Mohm rhigh sense keeps the gain above 70 dB")
    sheet.resistor(*grid.next(), "RS2", "outn", "cmsense", 0.5, 1000, 19, "rhigh")
    sheet.capacitor(*grid.next(), "CS1", "cmsense", "outp", 18, 18, note="0.5 pF bypass for a fast common-mode loop")
    sheet.capacitor(*grid.next(), "CS2", "cmsense", "outn", 18, 18)
    sheet.mos(*grid.next(), "n", "M13", "cmc", "vcm", "cmtail", "vss", 20, 1, 4, "error pair, 5 uA a side")
    sheet.mos(*grid.next(), "n", "M14", "vdd", "cmin", "cmtail", "vss", 20, 1, 4)
    sheet.mos(*grid.next(), "n", "M15", "cmtail", "ib", "vss", "vss", 40, 2, 8, "error pair tail, 10 uA")
    sheet.mos(*grid.next(), "p", "M16", "cmc", "cmc", "vdd", "vdd", 20, 2, 4,
              "controlled share mirrors 1.5 times this diode")
    sheet.wire_load(*grid.next(), "CW1", "outp", "10f", "output wiring")
    sheet.wire_load(*grid.next(), "CW2", "outn", "10f")
    sheet.write("int_amp", folder)
    write_symbol("int_amp", AMPLIFIER_PORTS, GENERATOR, folder)


if __name__ == "__main__":
    folder = output_folder()
    integrator(folder)
    amplifier(folder)
