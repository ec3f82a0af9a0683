#!/usr/bin/env python3
# Switched-capacitor notch schematics

from schematic import Sheet, output_folder, write_symbol

GENERATOR = "notch.py"

# Capacitor unit side (0.5 pF) and switch sizes, in um
UNIT_SIDE = 18.2
SWITCH_N, SWITCH_P, SWITCH_L = 0.5, 1, 0.13
SUM_W, REFERENCE_W, SUM_L = 2, 1, 0.3
LOGIC_N, LOGIC_P, LOGIC_L = 0.5, 1, 0.13

AMPLIFIER_PORTS = [
    ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("ipin", "sensep"), ("ipin", "sensen"),
    ("ipin", "vcm"), ("ipin", "ib"), ("iopin", "vdd"), ("iopin", "vss")]

NOTCH_PORTS = [
    ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("ipin", "vcm"), ("ipin", "ib"),
    ("ipin", "sp"), ("ipin", "sp_b"), ("ipin", "sm"), ("ipin", "sm_b"),
    ("ipin", "up"), ("ipin", "up_b"), ("ipin", "um"), ("ipin", "um_b"),
    ("iopin", "vdd"), ("iopin", "vss"), ("iopin", "amp_outp"), ("iopin", "amp_outn"),
    ("iopin", "sump"), ("iopin", "sumn")]


def column(index):
    return index * 500


def row(index):
    return index * 250


class Notch:
    """Switch and gate helpers on one sheet."""

    def __init__(self, sheet):
        self.sheet = sheet

    def transmission_gate(self, x, y, name, a, b, on, on_b, width_n=SWITCH_N, width_p=SWITCH_P):
        self.sheet.mos(x, y, "n", f"M{name}N", a, on, b, "vss", width_n, SWITCH_L)
        self.sheet.mos(x + 200, y, "p", f"M{name}P", a, on_b, b, "vdd", width_p, SWITCH_L)

    def nmos_switch(self, x, y, name, a, b, on, width):
        self.sheet.mos(x, y, "n", f"M{name}N", a, on, b, "vss", width, SUM_L)

    def inverter(self, x, y, name, a, out):
        self.sheet.mos(x, y, "n", f"M{name}N", out, a, "vss", "vss", LOGIC_N, LOGIC_L)
        self.sheet.mos(x + 200, y, "p", f"M{name}P", out, a, "vdd", "vdd", LOGIC_P, LOGIC_L)

    def nor(self, x, y, name, a, b, out):
        middle = name.lower() + "_mid"
        self.sheet.mos(x, y, "n", f"M{name}NA", out, a, "vss", "vss", LOGIC_N, LOGIC_L)
        self.sheet.mos(x + 150, y, "n", f"M{name}NB", out, b, "vss", "vss", LOGIC_N, LOGIC_L)
        self.sheet.mos(x + 300, y, "p", f"M{name}PA", middle, a, "vdd", "vdd", 2 * LOGIC_P, LOGIC_L)
        self.sheet.mos(x + 450, y, "p", f"M{name}PB", out, b, middle, "vdd", 2 * LOGIC_P, LOGIC_L)

    def nor3(self, x, y, name, a, b, c, out):
        first, second = name.lower() + "_mid1", name.lower() + "_mid2"
        self.sheet.mos(x, y, "n", f"M{name}NA", out, a, "vss", "vss", LOGIC_N, LOGIC_L)
        self.sheet.mos(x + 150, y, "n", f"M{name}NB", out, b, "vss", "vss", LOGIC_N, LOGIC_L)
        self.sheet.mos(x + 300, y, "n", f"M{name}NC", out, c, "vss", "vss", LOGIC_N, LOGIC_L)
        self.sheet.mos(x + 450, y, "p", f"M{name}PA", first, a, "vdd", "vdd", 3 * LOGIC_P, LOGIC_L)
        self.sheet.mos(x + 600, y, "p", f"M{name}PB", second, b, first, "vdd", 3 * LOGIC_P, LOGIC_L)
        self.sheet.mos(x + 750, y, "p", f"M{name}PC", out, c, second, "vdd", 3 * LOGIC_P, LOGIC_L)


def notch(folder):
    sheet = Sheet("Switched-capacitor notch", GENERATOR)
    for index, (kind, net) in enumerate(NOTCH_PORTS):
        sheet.port(kind, -400, index * 40, net)
    cell = Notch(sheet)

    # Update toggle, select generator and transfer enables
    for index, line in enumerate([
            "Every update (up or um) toggles the flip-flop, so the retiring feedback capacitor is always",
            "the one in the loop, even when the same kind of update repeats after a reset. sel_a and sel_b",
            "never overlap, and a transfer waits for done_a or done_b, so the outgoing capacitor has left",
            "before the sample charge arrives. The idle top plate is cleared during the update that retires it",
            "and joins the summing node during the next sample, so it stores the amplifier offset and the",
            "output carries that offset once, not twice."]):
        sheet.text(column(0), row(0) - 230 + 30 * index, line)
    cell.nor(column(0), row(0), "UN", "up", "um", "update_b")
    cell.inverter(column(2), row(0), "IUN", "update_b", "update")
    sheet.text(column(4), row(0) + 40, "minimum logic, the loads are a few switch gates")
    cell.transmission_gate(column(0), row(1), "TMI", "q_b", "master_in", "update_b", "update", LOGIC_N, LOGIC_P)
    cell.inverter(column(1), row(1), "IM1", "master_in", "master_b")
    cell.inverter(column(2), row(1), "IM2", "master_b", "master")
    cell.transmission_gate(column(3), row(1), "TMK", "master", "master_in", "update", "update_b", LOGIC_N, LOGIC_P)
    cell.transmission_gate(column(0), row(2), "TSI", "master", "slave_in", "update", "update_b", LOGIC_N, LOGIC_P)
    cell.inverter(column(1), row(2), "IS1", "slave_in", "q_b")
    cell.inverter(column(2), row(2), "IS2", "q_b", "q")
    cell.transmission_gate(column(3), row(2), "TSK", "q", "slave_in", "update_b", "update", LOGIC_N, LOGIC_P)
    cell.nor(column(0), row(3), "SA", "q_b", "sel_b_d", "sel_a")
    cell.nor(column(2), row(3), "SB", "q", "sel_a_d", "sel_b")
    cell.inverter(column(0), row(4), "IA1", "sel_a", "sel_a_b")
    cell.inverter(column(1), row(4), "IA2", "sel_a_b", "sel_a_d")
    cell.inverter(column(2), row(4), "IB1", "sel_b", "sel_b_b")
    cell.inverter(column(3), row(4), "IB2", "sel_b_b", "sel_b_d")
    cell.nor3(column(0), row(5), "DA", "q_b", "master_b", "sel_a_b", "done_a")
    cell.nor3(column(2), row(5), "DB", "q", "master", "sel_b_b", "done_b")
    cell.nor(column(0), row(6), "RD", "done_a", "done_b", "ready_b")
    cell.nor(column(0), row(7), "XU", "up_b", "ready_b", "xfer_up")
    cell.nor(column(2), row(7), "XM", "um_b", "ready_b", "xfer_um")
    cell.inverter(column(0), row(8), "IXU", "xfer_up", "xfer_up_b")
    cell.inverter(column(1), row(8), "IXM", "xfer_um", "xfer_um_b")
    cell.nor(column(0), row(9), "SN", "sp", "sm", "sample_b")
    cell.inverter(column(2), row(9), "ISN", "sample_b", "sample")
    cell.nor(column(0), row(10), "TA", "sel_a", "sample", "top_a_b")
    cell.nor(column(2), row(10), "TB", "sel_b", "sample", "top_b_b")
    cell.inverter(column(0), row(11), "ITA", "top_a_b", "top_a")
    cell.inverter(column(1), row(11), "ITB", "top_b_b", "top_b")

    # Sample capacitors, two copies of each polarity and side
    line = 12
    for index, words in enumerate([
            "0.5 pF each: four per side keep the input load at 2 pF",
            "Input and bottom-plate gates 0.5u/1u: settle 0.5 pF well within a clock at ss",
            "Top plates and summing nodes use NMOS switches only, because PMOS junctions leak into held",
            "charge at 90 C. L = 0.3u keeps them near 16 kohm (1u) and 8 kohm (2u) at ss."]):
        sheet.text(column(0), row(line) - 140 + 30 * index, words)
    samples = [("P1", "sp", "sp_b", "xfer_up", "xfer_up_b", False),
               ("P2", "sp", "sp_b", "xfer_um", "xfer_um_b", False),
               ("M1", "sm", "sm_b", "xfer_um", "xfer_um_b", True),
               ("M2", "sm", "sm_b", "xfer_up", "xfer_up_b", True)]
    for side, other in (("p", "n"), ("n", "p")):
        for name, phase, phase_b, transfer, transfer_b, cross in samples:
            line += 1
            y = row(line)
            top, bottom = f"{name.lower()}_top_{side}", f"{name.lower()}_bot_{side}"
            source = f"in{other}" if cross else f"in{side}"
            label = f"{name}{side.upper()}"
            sheet.capacitor(column(0), y, f"C{label}", top, bottom, UNIT_SIDE, UNIT_SIDE)
            cell.transmission_gate(column(1), y, f"S{label}I", bottom, source, phase, phase_b)
            cell.nmos_switch(column(2), y, f"S{label}R", top, "vcm", phase, REFERENCE_W)
            cell.nmos_switch(column(3), y, f"S{label}T", top, f"sum{side}", transfer, SUM_W)
            cell.transmission_gate(column(4), y, f"S{label}V", bottom, "vcm", transfer, transfer_b)

    # Feedback capacitors, one in the loop while the other is cleared
    line += 1
    sheet.text(column(0), row(line) + 40, "Feedback 2 x 0.5 pF units, so Cs/Cf = 1/2 from matched units")
    for side in ("p", "n"):
        for name, on, on_b, off, off_b, top_on, top_clear in (
                ("A", "sel_a", "sel_a_b", "sel_b", "sel_b_b", "top_a", "done_b"),
                ("B", "sel_b", "sel_b_b", "sel_a", "sel_a_b", "top_b", "done_a")):
            line += 1
            y = row(line)
            top, bottom = f"f{name.lower()}_top_{side}", f"f{name.lower()}_bot_{side}"
            label = f"{name}{side.upper()}"
            sheet.capacitor(column(0), y, f"CF{label}", top, bottom, UNIT_SIDE, UNIT_SIDE, 2)
            cell.nmos_switch(column(1), y, f"SF{label}S", top, f"sum{side}", top_on, SUM_W)
            cell.transmission_gate(column(2), y, f"SF{label}O", bottom, f"out{side}", on, on_b)
            cell.nmos_switch(column(3), y, f"SF{label}T", top, "vcm", top_clear, REFERENCE_W)
            cell.transmission_gate(column(4), y, f"SF{label}B", bottom, "vcm", off, off_b)

    # Wire loads
    line += 1
    for index, net in enumerate(["inp", "inn", "vcm"]):
        sheet.wire_load(column(index), row(line), f"CW{index + 1}", net)

    # Amplifier
    sheet.text(2600, -460, "amp_outp and amp_outn are joined to outp and outn outside the cell, "
                        "so the loop testbench can break them.")
    sheet.text(2600, -430, "sump and sumn are brought out only for the loop testbench, which holds them at vcm for DC.")
    sheet.block(2800, -250, "notch_amp", AMPLIFIER_PORTS, "Xamp",
                ["sumn", "sump", "amp_outp", "amp_outn", "outp", "outn", "vcm", "ib", "vdd", "vss"])
    sheet.write("notch", folder)


def amplifier(folder):
    sheet = Sheet("Notch output amplifier", GENERATOR)
    for index, (kind, net) in enumerate(AMPLIFIER_PORTS):
        sheet.port(kind, -400, index * 40, net)

    def note(x, y, words):
        sheet.text(x + 25, y + 40, words)

    # Bias and sinks
    sheet.mos(column(0), row(0), "n", "MB", "ib", "ib", "vss", "vss", 20, 4, 10)
    note(column(0), row(0), "10 uA diode in 2u fingers, as every NMOS mirror here")
    sheet.mos(column(1), row(0), "n", "M0", "tail", "ib", "vss", "vss", 8, 4, 4)
    note(column(1), row(0), "4 uA tail, saturated with the 0.2 V left at ss")
    sheet.mos(column(2), row(0), "n", "M7", "outp", "ib", "vss", "vss", 30, 4, 15)
    sheet.mos(column(3), row(0), "n", "M8", "outn", "ib", "vss", "vss", 30, 4, 15)
    note(column(2), row(0), "15 uA each, output pole well above crossover")
    sheet.mos(column(4), row(0), "n", "MC0", "ctail", "ib", "vss", "vss", 4, 4, 2)
    note(column(4), row(0), "2 uA tail of the CMFB pair")

    # Input pair
    sheet.mos(column(0), row(1), "n", "M1", "d1n", "inp", "tail", "vss", 32, 15, 4)
    sheet.mos(column(1), row(1), "n", "M2", "d1p", "inn", "tail", "vss", 32, 15, 4)
    note(column(0), row(1), "W*L 480 um2 each: 0.25 mV pair offset (1 sigma)")

    # First-stage loads
    sheet.mos(column(0), row(2), "p", "M3", "d1n", "pbias", "vdd", "vdd", 2, 10, 1)
    sheet.mos(column(1), row(2), "p", "M4", "d1p", "pbias", "vdd", "vdd", 2, 10, 1)
    note(column(0), row(2), "fixed 1 uA half of the load, long for low gm/Id")
    sheet.mos(column(0), row(4), "p", "M3C", "d1n", "cmfb", "vdd", "vdd", 2, 10, 1)
    sheet.mos(column(1), row(4), "p", "M4C", "d1p", "cmfb", "vdd", "vdd", 2, 10, 1)
    note(column(0), row(4), "CMFB half of the load, keeps the CM loop gain moderate")
    sheet.mos(column(2), row(4), "p", "MPB", "pbias", "pbias", "vdd", "vdd", 2, 10, 1)
    sheet.mos(column(3), row(4), "n", "MNB", "pbias", "ib", "vss", "vss", 2, 4, 1)
    note(column(2), row(4), "1 uA bias of the fixed loads")

    # Output stage
    sheet.mos(column(2), row(2), "p", "M5", "outp", "d1n", "vdd", "vdd", 30, 1, 4)
    sheet.mos(column(3), row(2), "p", "M6", "outn", "d1p", "vdd", "vdd", 30, 1, 4)
    note(column(2), row(2), "Vsg near 0.5 V sets the stage-1 output level")

    # Miller compensation
    sheet.resistor(column(2), row(3), "RZ1", "d1n", "zp", 0.5, 60)
    sheet.capacitor(column(2) + 150, row(3), "CC1", "outp", "zp", 41, 41)
    sheet.resistor(column(3), row(3), "RZ2", "d1p", "zn", 0.5, 60)
    sheet.capacitor(column(3) + 150, row(3), "CC2", "outn", "zn", 41, 41)
    sheet.text(column(2) + 25, row(3) + 60, "2.5 pF and 31 kohm: PM above 55 deg at every corner")

    # Common-mode sense
    sheet.resistor(column(4), row(1), "RS1", "sensep", "cms", 0.5, 1923)
    sheet.resistor(column(5), row(1), "RS2", "sensen", "cms", 0.5, 1923)
    sheet.capacitor(column(4) + 150, row(1), "CS1", "sensep", "cms", 16, 16)
    sheet.capacitor(column(5) + 150, row(1), "CS2", "sensen", "cms", 16, 16)
    sheet.text(column(4) + 25, row(1) + 60, "1 Mohm sense keeps the stage-2 gain, 0.4 pF bypass for CM phase")

    # Common-mode amplifier
    sheet.mos(column(4), row(2), "n", "MC1", "cmfb", "cms", "ctail", "vss", 4, 4, 1)
    sheet.mos(column(5), row(2), "n", "MC2", "cref", "vcm", "ctail", "vss", 4, 4, 1)
    note(column(4), row(2), "4u/4u, stays linear over the CM error")
    sheet.mos(column(4), row(3), "p", "MC3", "cmfb", "cmfb", "vdd", "vdd", 2, 10, 1)
    sheet.mos(column(5), row(3), "p", "MC4", "cref", "cref", "vdd", "vdd", 2, 10, 1)
    note(column(4), row(3), "diodes match M3C and M4C, 1 uA each at balance")

    # Start-up
    sheet.text(column(0), row(5) - 100, "The summing nodes float in hold, so a power-up can leave them low with the input pair "
                                        "starved and the output common mode below vcm.")
    sheet.text(column(0), row(5) - 70, "When the input common mode falls about 0.13 V below vcm, start goes high and MS15 and "
                                       "MS16 tie both inputs to vcm. In normal operation cm_trip sits near vss.")

    # Input common-mode sense
    sheet.mos(column(0), row(5), "n", "MS1", "vdd", "inp", "sense_tail", "vss", 1.5, 1)
    sheet.mos(column(1), row(5), "n", "MS2", "vdd", "inn", "sense_tail", "vss", 1.5, 1)
    note(column(0), row(5), "1.5 um2 gates, a few fF on the summing nodes")
    sheet.mos(column(2), row(5), "n", "MS3", "sense_ref", "vcm", "sense_tail", "vss", 0.5, 1)
    note(column(2), row(5), "1/6 of the sense width puts the trip 0.13 V below vcm")
    sheet.mos(column(3), row(5), "p", "MS4", "sense_ref", "sense_ref", "vdd", "vdd", 2, 10)
    note(column(3), row(5), "same size as MC4")
    sheet.mos(column(4), row(5), "n", "MS5", "sense_tail", "ib", "vss", "vss", 4, 4, 2)
    note(column(4), row(5), "2 uA tail")

    # Trip comparator with hysteresis
    sheet.mos(column(0), row(6), "p", "MS6", "cm_trip", "sense_ref", "vdd", "vdd", 4, 10, 2)
    note(column(0), row(6), "twice MS4")
    sheet.mos(column(1), row(6), "n", "MS7", "cm_trip", "ib", "vss", "vss", 4, 4, 2)
    note(column(1), row(6), "2 uA here and 1 uA in MS9 set the trip at 3/4 of the tail in MS3")
    sheet.mos(column(2), row(6), "n", "MS8", "cm_trip", "start_b", "trip_hold", "vss", 0.5, 0.13)
    sheet.mos(column(3), row(6), "n", "MS9", "trip_hold", "ib", "vss", "vss", 2, 4)
    note(column(2), row(6), "MS9 drops out while start is high, so release waits for 1/2")

    # Release delay
    sheet.mos(column(0), row(7), "n", "MS10", "start_b", "cm_trip", "vss", "vss", 0.5, 1)
    sheet.mos(column(1), row(7), "p", "MS11", "start_b", "cm_trip", "release", "vdd", 0.5, 1)
    note(column(0), row(7), "L = 1u limits the crossing current")
    sheet.mos(column(2), row(7), "p", "MS12", "release", "pbias", "vdd", "vdd", 0.5, 20)
    sheet.capacitor(column(3), row(7), "CR", "start_b", "vss", 26, 26)
    note(column(2), row(7), "0.13 uA into 1 pF holds start about 4 us after the trip clears, "
                            "while the output common mode settles")

    # Input clamp
    sheet.mos(column(0), row(8), "n", "MS13", "start", "start_b", "vss", "vss", LOGIC_N, LOGIC_L)
    sheet.mos(column(1), row(8), "p", "MS14", "start", "start_b", "vdd", "vdd", LOGIC_P, LOGIC_L)
    note(column(0), row(8), "minimum inverter, drives two switch gates")
    sheet.mos(column(2), row(8), "n", "MS15", "inp", "start", "vcm", "vss", 0.5, 0.3)
    sheet.mos(column(3), row(8), "n", "MS16", "inn", "start", "vcm", "vss", 0.5, 0.3)
    note(column(2), row(8), "NMOS only, like every switch on the summing nodes")

    # Wire loads
    note(column(6), row(0), "wire to the output pins")
    sheet.wire_load(column(6), row(0), "CW1", "outp")
    sheet.wire_load(column(6), row(1), "CW2", "outn")
    sheet.write("notch_amp", folder)
    write_symbol("notch_amp", AMPLIFIER_PORTS, GENERATOR, folder)


if __name__ == "__main__":
    folder = output_folder()
    notch(folder)
    amplifier(folder)
