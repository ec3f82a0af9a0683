#!/usr/bin/env python3
# Front-end schematics: CSA, CMFB and bias

import math

from schematic import Grid, Sheet, output_folder

GENERATOR = "frontend.py"

# Mirror units, per 5 uA
UNIT_N = (54, 8)
UNIT_P = (40, 2)


def cmim_side(picofarads):
    """Side in um of a square cap_cmim with 1.5 fF/um2 area and 0.04 fF/um fringe."""
    side = (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * picofarads * 1000)) / (2 * 1.5)
    return round(side, 2)


def place_ports(sheet, ports):
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, -400, -300 + 30 * index, net)


def csa(folder):
    sheet = Sheet("Charge-sensitive amplifier", GENERATOR)
    place_ports(sheet, [
        ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("ipin", "fbp"), ("ipin", "fbn"),
        ("ipin", "phir1"), ("ipin", "phir1_b"), ("ipin", "cmfb"), ("ipin", "ib"), ("opin", "vbp"),
        ("iopin", "vdd"), ("iopin", "vss")])
    grid = Grid(sheet)
    unit_n_w, unit_n_l = UNIT_N
    unit_p_w, unit_p_l = UNIT_P

    # Bias
    grid.heading("Bias")
    sheet.mos(*grid.next(), "n", "MNB2", "ib", "ib", "vbn", "vss", 2 * unit_n_w, unit_n_l, 2,
              "cascode gate for the bias mirrors, 10 uA")
    sheet.mos(*grid.next(), "n", "MNB", "vbn", "vbn", "vss", "vss", 2 * unit_n_w, unit_n_l, 2,
              f"10 uA diode, unit {unit_n_w}/{unit_n_l} per 5 uA")
    sheet.mos(*grid.next(), "n", "MNPBC", "vbp", "ib", "pb_low", "vss", 2 * unit_n_w, unit_n_l, 2,
              "cascode so that MNPB copies MNB exactly")
    sheet.mos(*grid.next(), "n", "MNPB", "pb_low", "vbn", "vss", "vss", 2 * unit_n_w, unit_n_l, 2,
              "10 uA into the PMOS diode")
    sheet.mos(*grid.next(), "p", "MPB", "vbp", "vbp", "vdd", "vdd", 2 * unit_p_w, unit_p_l, 2,
              f"PMOS diode, unit {unit_p_w}/{unit_p_l} per 5 uA")
    sheet.mos(*grid.next(), "p", "MPNC", "ncas", "vbp", "vdd", "vdd", unit_p_w, unit_p_l, 1,
              "5 uA for the NMOS cascode bias")
    sheet.mos(*grid.next(), "n", "MNNC", "ncas", "ncas", "ncas_src", "vss", 15, 1.5, 1,
              "replica of MNCN at 8 times its current density, so the sink margin grows with temperature")
    sheet.resistor(*grid.next(), "RNC", "ncas_src", "vss", 1, 68.2, note="17.7 k, sink drain near 0.16 V")
    sheet.mos(*grid.next(), "n", "MNPCC", "pcas", "ib", "pcas_low", "vss", unit_n_w, unit_n_l, 1,
              "cascode so that MNPC copies MNB exactly")
    sheet.mos(*grid.next(), "n", "MNPC", "pcas_low", "vbn", "vss", "vss", unit_n_w, unit_n_l, 1,
              "5 uA for the PMOS cascode bias")
    sheet.mos(*grid.next(), "p", "MPPC", "pcas", "pcas", "pcas_src", "vdd", 40, 1.5, 2,
              "replica of MPCN at 6 times its current density, so the top margin grows with temperature")
    sheet.resistor(*grid.next(), "RPC", "vdd", "pcas_src", 1, 82.5, note="21.4 k, top source drain near 0.17 V")

    # Input pair and tail
    grid.heading("Input pair and tail")
    sheet.mos(*grid.next(), "n", "MIP", "fold_n", "inp", "tail", "vss", 64, 1, 8,
              "30 uA in weak inversion for headroom at vcm 0.54 V, gate area for flicker")
    sheet.mos(*grid.next(), "n", "MIN", "fold_p", "inn", "tail", "vss", 64, 1, 8, "matches MIP")
    sheet.mos(*grid.next(), "n", "MT", "tail", "vbn", "vss", "vss", 12 * unit_n_w, unit_n_l, 12, "60 uA tail, 12 units")

    # Folded cascode
    grid.heading("Folded cascode")
    for side, fold, out, sink in [("N", "fold_n", "outn", "sink_n"), ("P", "fold_p", "outp", "sink_p")]:
        sheet.mos(*grid.next(), "p", "MPF" + side, fold, "cmfb", "vdd", "vdd", 8 * unit_p_w, unit_p_l, 8,
                  "8 units, about 37 uA set by the common-mode loop")
        sheet.mos(*grid.next(), "p", "MPC" + side, out, "pcas", fold, "vdd", 240, 1.5, 12,
                  "5 uA, long for output resistance")
        sheet.mos(*grid.next(), "n", "MNC" + side, out, "ncas", sink, "vss", 120, 1.5, 8,
                  "5 uA, long for output resistance")
        sheet.mos(*grid.next(), "n", "MNS" + side, sink, "vbn", "vss", "vss", 54, unit_n_l, 1, "5 uA sink")

    # Feedback network
    grid.heading("Feedback network")
    feedback_side = cmim_side(1.0)
    gate_side = cmim_side(0.5)
    for side, inp, feedback in [("P", "inp", "fbn"), ("N", "inn", "fbp")]:
        gate = "bias_gate_" + side.lower()
        sheet.capacitor(*grid.next(), "CF" + side, feedback, inp, feedback_side, feedback_side, note="Cf 1 pF")
        sheet.mos(*grid.next(), "n", "MRN" + side, inp, "phir1", feedback, "vss", 16, 0.13, 2,
                  "reset switch, Ron x Cin below 20 ns at ss")
        sheet.mos(*grid.next(), "p", "MRP" + side, inp, "phir1_b", feedback, "vdd", 32, 0.13, 2, "reset, PMOS half")
        sheet.mos(*grid.next(), "n", "MB" + side, feedback, gate, inp, "vss", 0.3, 10, 1,
                  "bias device held below threshold, 1 T or more at every corner")
        sheet.capacitor(*grid.next(), "CL" + side, feedback, gate, feedback_side, feedback_side,
                        note="levelling capacitor 1 pF")
        sheet.capacitor(*grid.next(), "CG" + side, gate, "vss", gate_side, gate_side,
                        note="gate follows about 0.65 of the output swing")
        sheet.mos(*grid.next(), "n", "MG" + side, gate, "vbn", "vbn", "vss", 0.15, 10, 1,
                  "gate DC from vbn through a very high resistance")

    # Output compensation and wire loads
    grid.heading("Output compensation and wire loads")
    compensation_side = cmim_side(10)
    sheet.capacitor(*grid.next(), "CCP", "outp", "vss", compensation_side, compensation_side,
                    note="10 pF keeps 55 deg with phir1 closed and the window load")
    sheet.capacitor(*grid.next(), "CCN", "outn", "vss", compensation_side, compensation_side,
                    note="10 pF, matches CCP")
    for index, net in enumerate(["inp", "inn", "outp", "outn", "fbp", "fbn"]):
        sheet.wire_load(*grid.next(), f"CW{index + 1}", net, "10f")
    for index, net in enumerate(["ib", "cmfb", "vbp"]):
        sheet.wire_load(*grid.next(), f"CW{index + 7}", net, "5f")
    sheet.write("csa", folder)


def cmfb(folder):
    sheet = Sheet("Switched-capacitor common-mode feedback", GENERATOR)
    place_ports(sheet, [
        ("ipin", "outp"), ("ipin", "outn"), ("opin", "cmfb"), ("ipin", "vcm"), ("ipin", "vbp"),
        ("ipin", "cm1"), ("ipin", "cm1_b"), ("ipin", "cm2"), ("ipin", "cm2_b"), ("iopin", "vdd"), ("iopin", "vss")])
    grid = Grid(sheet)
    sense_side = cmim_side(2.0)
    refresh_side = cmim_side(8.0)

    # Sensing capacitors
    grid.heading("Sensing capacitors")
    sheet.capacitor(*grid.next(), "CSP", "outp", "cmfb", sense_side, sense_side,
                    note="2 pF, a quarter of each refresh capacitor")
    sheet.capacitor(*grid.next(), "CSN", "outn", "cmfb", sense_side, sense_side, note="matches CSP")

    # Refresh banks
    # Each bank charges whenever it is not sharing, so vcm has three half clocks to recover from
    # the kick of a large power-up error. The charge and share switches of a bank then overlap for
    # about an edge time, which loses a negligible charge against the 66 pF on each output.
    for bank, share in [("A", "cm2"), ("B", "cm1")]:
        grid.heading(f"Refresh bank {bank}, sharing on {share}")
        for side, out in [("P", "outp"), ("N", "outn")]:
            top, bottom = f"top_{bank.lower()}{side.lower()}", f"bottom_{bank.lower()}{side.lower()}"
            sheet.capacitor(*grid.next(), f"CR{bank}{side}", top, bottom, refresh_side, refresh_side,
                            note="8 pF, leaves a fifth of the error per refresh, holds off MPF gate leakage at 90 C")
            for role, kind, a, gate, b, width, note in [
                    ("TC", "n", top, share + "_b", "vcm", 1, "minimum-size transmission gate, on while not sharing"),
                    ("TCP", "p", "vcm", share, top, 2, "PMOS half"),
                    ("BC", "n", bottom, share + "_b", "vbp", 1, "minimum-size transmission gate, on while not sharing"),
                    ("BCP", "p", "vbp", share, bottom, 2, "PMOS half"),
                    ("TS", "n", top, share, out, 8, "8 um keeps the pole with CR above the common-mode unity gain"),
                    ("TSP", "p", out, share + "_b", top, 16, "PMOS half"),
                    ("BS", "n", bottom, share, "cmfb", 8, "8 um, matches the top switch"),
                    ("BSP", "p", "cmfb", share + "_b", bottom, 16, "PMOS half")]:
                body = "vdd" if kind == "p" else "vss"
                sheet.mos(*grid.next(), kind, f"M{bank}{role}{side}", a, gate, b, body, width, 0.13, 1, note)

    # Wire loads
    grid.heading("Wire loads")
    for index, net in enumerate(["vcm", "vbp", "cmfb"]):
        sheet.wire_load(*grid.next(), f"CW{index + 1}", net, "5f")
    sheet.write("cmfb", folder)


def bias(folder):
    sheet = Sheet("Bias and common-mode reference", GENERATOR)
    place_ports(sheet, [
        ("ipin", "ibias"), ("opin", "vcm"), ("opin", "ib_csa"), ("opin", "ib_int"), ("opin", "ib_rate"),
        ("opin", "ib_quad"), ("iopin", "vdd"), ("iopin", "vss")])
    grid = Grid(sheet)

    # Current mirrors
    grid.heading("Current mirrors")
    sheet.mos(*grid.next(), "n", "MNI2", "ibias", "ibias", "ibias_low", "vss", 54, 4, 2, "cascode gate, 10 uA")
    sheet.mos(*grid.next(), "n", "MNI", "ibias_low", "ibias_low", "vss", "vss", 54, 4, 2,
              "10 uA input diode, unit 27/4 per 5 uA")
    sheet.mos(*grid.next(), "n", "MNMC", "pb", "ibias", "mirror_low", "vss", 54, 4, 2,
              "cascode so that MNM copies MNI exactly")
    sheet.mos(*grid.next(), "n", "MNM", "mirror_low", "ibias_low", "vss", "vss", 54, 4, 2, "10 uA into the PMOS diode")
    sheet.mos(*grid.next(), "p", "MPD", "pb", "pb", "vdd", "vdd", 80, 2, 2, "PMOS diode, unit 40/2 per 5 uA")
    for output in ["ib_csa", "ib_int", "ib_rate", "ib_quad"]:
        name = "MP" + output.split("_")[1].upper()
        sheet.mos(*grid.next(), "p", name, output, "pb", "vdd", "vdd", 80, 2, 2, "10 uA out")

    # Common-mode reference
    grid.heading("Common-mode reference")
    sheet.resistor(*grid.next(), "RT", "vdd", "vcm", 1, 348,
                   note="90 k, 6.7 uA at 1.2 V, low enough to settle vcm within 20 us at power-up")
    sheet.resistor(*grid.next(), "RB", "vcm", "vss", 1, 348, note="matches RT")
    decoupling_side = cmim_side(10)
    sheet.capacitor(*grid.next(), "CD", "vcm", "vss", decoupling_side, decoupling_side,
                    note="10 pF holds vcm through every refresh")
    for index, net in enumerate(["vcm", "ib_csa", "ib_int", "ib_rate", "ib_quad", "ibias"]):
        sheet.wire_load(*grid.next(), f"CW{index + 1}", net, "10f")
    sheet.write("bias", folder)


if __name__ == "__main__":
    folder = output_folder()
    csa(folder)
    cmfb(folder)
    bias(folder)
