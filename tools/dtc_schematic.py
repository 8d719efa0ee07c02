#!/usr/bin/env python3
"""Writes cells/dtc.sch, the DTC leaf, with its wires in signal flow.

The schematic is generated: change the sizes and the placement here and run
`python3 tools/dtc_schematic.py`, then `make netlists`.
"""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "cells" / "dtc.sch"

# delay cells in firing order, with the code bits whose loads each one carries
CELLS = [("c7a", [7]), ("c6a", [6]), ("c7b", [7]), ("fine", [0, 1, 2, 3, 4]), ("c5", [5]), ("c7c", [7]),
         ("c6b", [6]), ("c7d", [7]), ("dum", [])]
CODE_UNITS = {bit: 2**bit if bit < 5 else 32 for bit in range(8)}
# off switches that keep the junction load of the fine and dummy cells equal to a coded cell
DUMMY_SWITCH = {"fine": 1, "dum": 32}

# delay cell sizes in um: width, length and, for the source and fire switch, fingers
# the source keeps the 0.15 um length of the diode Mdio it mirrors, because a longer one loses most
# of its current (doc/failures/dtc-starving-source-length.md)
SOURCE = (1, 0.15, 40)
FIRE_SWITCH = (5, 0.15, 4)
# watching inverter (nMOS, pMOS), the nMOS about 2.4 times the pMOS for a low trip point. Larger
# devices match better but lower the trip point, which lengthens the clear and raises the power
# (doc/failures/dtc-inl-long-watching-inverter.md).
WATCH_N = (1, 0.15)
WATCH_P = (0.42, 0.15)
# second inverter, widths then lengths of nMOS and pMOS
SHARPEN = ((1, 1), (0.15, 0.15))
# fb driver fingers (width, count) of nMOS and pMOS. In the drawing fb runs across the block to the
# reset path, about 37 fF of wire, and a 1.5/3 um driver rose in 298 ps at ss, slow enough to move the
# sense flip-flop's decision point (doc/failures/dtc-layout-fb-edge.md).
FB_DRIVER = ((2, 3), (4, 3))

# second stage of the code buffers, sized by the number of switches each bit drives
CODE_DRIVER = {0: (0.42, 0.84), 1: (0.42, 0.84), 2: (0.42, 0.84), 3: (0.84, 1.68), 4: (1.68, 3.36),
               5: (3.36, 6.72), 6: (3.36, 6.72), 7: (3.36, 6.72)}

DAC_FIXED_UNITS = 230
DAC_UNIT = (6.72, 3)
DAC_SWITCH = (0.42, 0.15)
GAIN_BITS = 9
PORTS = ["div"] + [f"code{bit}" for bit in range(8)] + [f"gain{bit}" for bit in range(GAIN_BITS)] + ["ibias", "fb", "vdd", "vss"]


class Sheet:
    def __init__(self):
        self.lines = []
        self.devices = {}
        self.pins = {}
        self.count = {}

    def _name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, *points):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.lines.append(f"N {x0} {y0} {x1} {y1} {{}}")

    def label(self, x, y, net, right=False):
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} {{name={self._name('l')} lab={net}}}")

    def net(self, x, y, net):
        self.lines.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 {{name={self._name('w')} lab={net}}}")

    def pin(self, kind, x, y, net):
        flip = 1 if kind == "opin" else 0
        self.pins[net] = (kind, x, y, flip)

    def text_of(self):
        # xschem takes the subcircuit's port order from the order of the pins in the file
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        for index, net in enumerate(PORTS, start=1):
            kind, x, y, flip = self.pins[net]
            head.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} {{name=p{index} lab={net}}}")
        if set(self.pins) != set(PORTS):
            raise SystemExit("pins drawn and ports listed differ")

        # the netlist lists the devices in the order of the file
        order = netlist_order()
        if sorted(order) != sorted(self.devices):
            raise SystemExit("devices drawn and devices listed differ")
        return "\n".join(head + [self.devices[name] for name in order] + self.lines) + "\n"

    def fet(self, kind, name, x, y, width, length, mult=1):
        """A MOSFET at (x, y); returns its pins. nMOS: drain above, pMOS: source above."""
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        w = f"{width:g}"
        self.devices[name] = (
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={length:g} nf=1 mult={mult} "
            f"ad=\"'{w}*0.29'\" as=\"'{w}*0.29'\" pd=\"'2*({w}+0.29)'\" ps=\"'2*({w}+0.29)'\" "
            f"nrd=\"'0.29 / {w}'\" nrs=\"'0.29 / {w}'\" sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")
        top, bottom = (x + 20, y - 30), (x + 20, y + 30)
        pins = {"g": (x - 20, y), "b": (x + 20, y)}
        pins.update({"d": top, "s": bottom} if kind == "n" else {"s": top, "d": bottom})
        self.label(*pins["b"], "vss" if kind == "n" else "vdd", right=True)
        return pins

    def cap(self, name, x, y, width, length, units):
        self.devices[name] = (f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={width:g} L={length:g} MF={units} spiceprefix=X}}")
        return {"top": (x, y - 30), "bottom": (x, y + 30)}

    def inverter(self, name, x, y, sizes, output, note=None, lengths=(0.15, 0.15), fingers=(1, 1)):
        """Inverter on signal row y: input at (x - 20, y), output at (x + 20, y), named output net."""
        (wn, wp), (ln, lp), (fn, fp) = sizes, lengths, fingers
        up = self.fet("p", f"{name}p", x, y - 50, wp, lp, fp)
        down = self.fet("n", f"{name}n", x, y + 50, wn, ln, fn)
        self.label(*up["s"], "vdd", right=True)
        self.label(*down["s"], "vss", right=True)
        self.wire(up["g"], (x - 20, y), down["g"])
        self.wire(up["d"], (x + 20, y), down["d"])
        self.net(x + 20, y, output)
        if note:
            self.text(x - 40, y + 100, note)
        return (x - 20, y), (x + 20, y)

    def nand(self, names, x, y, output, middle, note=None):
        """Two-input NAND: input a on row y at (x - 20, y), input b at (x - 60, y + 170), output at (x + 120, y).

        a drives the upper device of the nMOS stack.
        """
        pa, pb, na, nb = names
        up_a = self.fet("p", pa, x, y - 50, 1, 0.15)
        up_b = self.fet("p", pb, x + 100, y - 50, 1, 0.15)
        down_a = self.fet("n", na, x, y + 50, 1, 0.15)
        down_b = self.fet("n", nb, x, y + 170, 1, 0.15)
        for pins in (up_a, up_b):
            self.label(*pins["s"], "vdd", right=True)
        self.label(*down_b["s"], "vss", right=True)
        self.wire(up_a["g"], (x - 20, y), down_a["g"])
        self.wire(up_a["d"], (x + 20, y), down_a["d"])
        self.wire((x + 20, y), (x + 120, y))
        self.wire(up_b["d"], (x + 120, y))
        self.wire(down_a["s"], down_b["d"])
        self.net(*down_a["s"], middle)
        self.wire((x - 60, y + 170), down_b["g"])
        self.wire((x - 60, y + 170), (x - 60, y - 110), (x + 60, y - 110), up_b["g"])
        self.net(x + 120, y, output)
        if note:
            self.text(x - 40, y + 230, note)
        return (x - 20, y), (x - 60, y + 170), (x + 120, y)


def netlist_order():
    """Device names from div to fb, then the code and gain buffers and the DAC."""
    def pair(name):
        return [f"{name}n", f"{name}p"]

    order = pair("Min") + pair("Mbuf") + pair("Mdl1") + pair("Mdl2") + pair("Mdl3")
    order += ["Medgena", "Medgenb", "Medgepa", "Medgepb", "Mlqna", "Mlqnb", "Mlqpa", "Mlqpb"]
    order += ["Mlqbna", "Mlqbnb", "Mlqbpa", "Mlqbpb"] + pair("Mk") + pair("Md1") + pair("Md2") + pair("Mdrv")
    for cell, bits in CELLS:
        order += [f"Msrc_{cell}", f"Mpsw_{cell}", f"Mpdn_{cell}", f"Mclr_{cell}"]
        order += pair(f"Mo1_{cell}") + pair(f"Mo2_{cell}") + pair(f"Mo3_{cell}") + [f"Ccf_{cell}"]
        for bit in bits:
            order += [f"Msw_{cell}_{bit}", f"Cc_{cell}_{bit}"]
        if cell in DUMMY_SWITCH:
            order.append(f"Msd_{cell}")
    order += pair("Mfb") + pair("Mr1") + pair("Mr2") + pair("Mr3")
    for bit in range(8):
        order += pair(f"Mcb1_{bit}") + pair(f"Mcb2_{bit}")
    for bit in range(GAIN_BITS):
        order += pair(f"Mgb1_{bit}")
    order += ["Mdfix", "Mofix"]
    for bit in range(GAIN_BITS):
        order += [f"Mgo_{bit}", f"Mgd_{bit}", f"Mgrp_{bit}"]
    return order + ["Mdio", "Ccdec"]


def start_path(sheet):
    """div buffer, edge pulse, start latch, clear driver, start delay and the latch reset from fb."""
    sheet.pin("ipin", -100, 0, "div")
    sheet.text(-120, -300, "start: a rising edge of div sets the latch, which releases the clear and fires the chain", 0.3)
    a, _ = sheet.inverter("Min", 0, 0, (1, 2), "div_b", "light load on div")
    sheet.wire((-100, 0), a)
    a, _ = sheet.inverter("Mbuf", 160, 0, (1, 2), "div_d", "buffer")
    sheet.wire((20, 0), a)

    # long-L inverters set the width of the set pulse
    sheet.wire((180, 0), (220, 0))
    sheet.wire((220, 0), (220, 300), (300, 300))
    for index, x in enumerate((320, 480, 640), start=1):
        sheet.inverter(f"Mdl{index}", x, 300, (0.42, 0.84), f"dl{index}", "long L, pulse width", lengths=(0.5, 0.5))
        if index > 1:
            sheet.wire((x - 140, 300), (x - 20, 300))
    sheet.wire((660, 300), (720, 300), (720, 170), (740, 170))

    # set pulse: div_d and not dl3
    sheet.wire((220, 0), (780, 0))
    sheet.nand(("Medgepa", "Medgepb", "Medgena", "Medgenb"), 800, 0, "set_b", "xedge_mid", "rising-edge pulse")
    sheet.wire((920, 0), (1040, 0))

    # start latch: q set by set_b, reset by rst_b
    sheet.nand(("Mlqpa", "Mlqpb", "Mlqna", "Mlqnb"), 1060, 0, "q", "xlq_mid", "start latch")
    sheet.nand(("Mlqbpa", "Mlqbpb", "Mlqbna", "Mlqbnb"), 1060, 420, "qb", "xlqb_mid", "start latch, reset side")
    sheet.wire((1180, 0), (1260, 0))
    sheet.wire((1260, 0), (1260, 260))
    sheet.wire((1260, 260), (940, 260), (940, 420), (1040, 420))
    sheet.wire((1180, 420), (1220, 420), (1220, 230), (960, 230), (960, 170), (1000, 170))

    # clear while the latch is reset
    sheet.wire((1260, 260), (1260, 560), (1340, 560))
    sheet.inverter("Mk", 1360, 560, (6, 6), "clear", "clear driver, lets go of nine 8 um clear devices before in0 falls")
    sheet.wire((1380, 560), (1460, 560))
    sheet.label(1460, 560, "clear", right=True)

    # latch reset from fb. r2p and r3n are long so that the reset reaches the latch at least 2 ns
    # after fb rises at ff, where the sense flip-flop samples the level of fb. r2n and r3p are short
    # so the reset lets go soon after fb falls.
    sheet.label(380, 760, "fb")
    sheet.wire((380, 760), (460, 760))
    sheet.inverter("Mr1", 480, 760, (0.42, 0.84), "r1", "reset delay", lengths=(0.5, 0.5))
    sheet.wire((500, 760), (660, 760))
    sheet.inverter("Mr2", 680, 760, (0.42, 0.42), "r2", "long r2p, slow rise", lengths=(0.15, 2))
    sheet.wire((700, 760), (860, 760))
    sheet.inverter("Mr3", 880, 760, (0.42, 0.84), "rst_b", "long r3n, slow fall", lengths=(3, 0.15))
    sheet.text(440, 900, "r2p and r3n hold fb high for 2 ns or more at ff, where the sense flip-flop samples its level")
    sheet.text(440, 930, "short r2n and r3p release the reset soon after fb falls")
    sheet.wire((900, 760), (960, 760), (960, 590), (1000, 590))

    # start delay: the clear lets go one gate after the latch, the first cell three gates after it
    sheet.wire((1260, 0), (1380, 0))
    sheet.inverter("Md1", 1400, 0, (0.42, 0.84), "d1", "clear lets go first")
    sheet.wire((1420, 0), (1540, 0))
    sheet.inverter("Md2", 1560, 0, (1, 2), "d2", "start delay")
    sheet.wire((1580, 0), (1700, 0))
    sheet.inverter("Mdrv", 1720, 0, (3, 3), "in0", "drives the first cell like a cell output")
    return (1740, 0)


def delay_cell(sheet, cell, bits, x, first):
    """One starved cell with input at (x - 20, 0); returns its output point and vbp tap."""
    names = {"a": f"a_{cell}", "x": f"x_{cell}", "y1": f"y1_{cell}", "y2": f"y2_{cell}", "o": f"o_{cell}"}
    note = (lambda words: words) if first else (lambda words: None)

    # starving source, fire switch and idle pull-down
    source = sheet.fet("p", f"Msrc_{cell}", x, -150, *SOURCE)
    fire = sheet.fet("p", f"Mpsw_{cell}", x, -60, *FIRE_SWITCH)
    hold = sheet.fet("n", f"Mpdn_{cell}", x, 60, 2, 0.15)
    sheet.label(*source["s"], "vdd", right=True)
    sheet.label(*hold["s"], "vss", right=True)
    sheet.wire(source["d"], fire["s"])
    sheet.net(*source["d"], names["a"])
    sheet.wire(fire["g"], (x - 20, 0), hold["g"])
    sheet.wire(fire["d"], (x + 20, 0), hold["d"])
    sheet.wire(source["g"], (x - 20, -220))
    if first:
        width, length, fingers = SOURCE
        sheet.text(x - 220, -270, f"starving source {fingers} x {width:g}/{length:g}, one per cell so every unit cap "
                   "adds the same delay")
        width, length, fingers = FIRE_SWITCH
        sheet.text(x + 40, -110, f"fire switch {fingers} x {width:g} um, node a sits low")
        sheet.text(x + 40, 110, "holds x low while idle")

    # loads on x, one tap each
    taps = [("clear", None)] + [("fixed", None)] + [("switch", bit) for bit in bits]
    if cell in DUMMY_SWITCH:
        taps.append(("dummy", None))
    tap = x + 20
    for kind, bit in taps:
        column = tap + 160
        sheet.wire((tap, 0), (column, 0))
        sheet.wire((column, 0), (column, 120))
        if kind == "fixed":
            load = sheet.cap(f"Ccf_{cell}", column, 150, 1, 1, 8)
            sheet.label(*load["bottom"], "vss", right=True)
            if first:
                sheet.text(column + 20, 190, "fixed 8 units")
        else:
            name = {"clear": f"Mclr_{cell}", "switch": f"Msw_{cell}_{bit}", "dummy": f"Msd_{cell}"}[kind]
            width, mult = {"clear": (8, 1), "switch": (0.84, CODE_UNITS.get(bit)), "dummy": (0.84, DUMMY_SWITCH.get(cell))}[kind]
            device = sheet.fet("n", name, column - 20, 150, width, 0.15, mult)
            gate = {"clear": "clear", "switch": f"cb{bit}", "dummy": "vss"}[kind]
            sheet.label(*device["g"], gate)
            if kind == "switch":
                sheet.wire(device["s"], (column, 220))
                sheet.net(*device["s"], f"m_{cell}_{bit}")
                unit = sheet.cap(f"Cc_{cell}_{bit}", column, 250, 1, 1, CODE_UNITS[bit])
                sheet.label(*unit["bottom"], "vss", right=True)
            else:
                sheet.label(*device["s"], "vss", right=True)
            if first and kind == "clear":
                sheet.text(column - 60, 230, "clear 8 um, beats the source")
                sheet.text(column - 60, 255, "and holds x low until the next start")
            if first and kind == "switch":
                sheet.text(column - 60, 320, "one 0.84 um finger")
                sheet.text(column - 60, 345, "per 1x1 um unit")
            if kind == "dummy" and cell == "fine":
                sheet.text(column, 210, "off switch, junctions as a coded cell")
        tap = column
    sheet.net(x + 20, 0, names["x"])

    # watching inverter, then two that sharpen the edge and drive the next fire switch
    start = tap + 180
    sheet.wire((tap, 0), (start - 20, 0))
    sheet.inverter(f"Mo1_{cell}", start, 0, (WATCH_N[0], WATCH_P[0]), names["y1"], note("low threshold"),
                   lengths=(WATCH_N[1], WATCH_P[1]))
    sheet.wire((start + 20, 0), (start + 180, 0))
    sheet.inverter(f"Mo2_{cell}", start + 200, 0, SHARPEN[0], names["y2"], note("sharpens"), lengths=SHARPEN[1])
    sheet.wire((start + 220, 0), (start + 380, 0))
    sheet.inverter(f"Mo3_{cell}", start + 400, 0, (3, 3), names["o"], note("drives the next cell"))
    sheet.text(x - 20, -330, f"cell {cell}" + (f", code bits {', '.join(map(str, bits))}" if bits else ", dummy"), 0.3)
    return (start + 420, 0), (x - 20, -220)


def chain(sheet, start):
    """The nine cells in firing order, then the fb driver."""
    point, x, taps = start, start[0] + 140, []
    for index, (cell, bits) in enumerate(CELLS):
        sheet.wire(point, (x - 20, 0))
        point, tap = delay_cell(sheet, cell, bits, x, index == 0)
        taps.append(tap)
        x = point[0] + 140
    sheet.text(start[0] + 100, 420, "every other cell repeats c7a with its own code loads", 0.3)

    # vbp bus over the sources
    sheet.label(taps[0][0] - 100, -220, "vbp")
    sheet.wire((taps[0][0] - 100, -220), taps[0])
    for left, right in zip(taps, taps[1:]):
        sheet.wire(left, right)

    sheet.wire(point, (x - 20, 0))
    (wn, fn), (wp, fp) = FB_DRIVER
    sheet.inverter("Mfb", x, 0, (wn, wp), "fb", f"fb driver, pMOS {fp} x {wp:g} um, nMOS {fn} x {wn:g} um", fingers=(fn, fp))
    sheet.text(x - 40, 125, "drives fb across the block to the reset path")
    sheet.wire((x + 20, 0), (x + 140, 0))
    sheet.pin("opin", x + 140, 0, "fb")


def code_buffers(sheet):
    sheet.text(-120, 1000, "code bits: two inverters each,", 0.3)
    sheet.text(-120, 1050, "the second sized by the switches it drives", 0.3)
    for bit in range(8):
        y = 1200 + 200 * bit
        sheet.pin("ipin", -100, y, f"code{bit}")
        sheet.wire((-100, y), (-20, y))
        sheet.inverter(f"Mcb1_{bit}", 0, y, (0.42, 0.84), f"cbb{bit}")
        sheet.wire((20, y), (140, y))
        sheet.inverter(f"Mcb2_{bit}", 160, y, CODE_DRIVER[bit], f"cb{bit}")
        sheet.wire((180, y), (260, y))
        sheet.label(260, y, f"cb{bit}", right=True)


def gain_dac(sheet):
    """Gain complements, then the ratio DAC from ibias on the left to vbp on the right."""
    sheet.text(680, 1050, "gain bit complements", 0.3)
    for bit in range(GAIN_BITS):
        y = 1200 + 200 * bit
        sheet.pin("ipin", 700, y, f"gain{bit}")
        sheet.wire((700, y), (780, y))
        sheet.inverter(f"Mgb1_{bit}", 800, y, (0.42, 0.84), f"gb{bit}")
        sheet.wire((820, y), (900, y))
        sheet.label(900, y, f"gb{bit}", right=True)

    top = 1300
    rail_ibias, rail_vbp, gate_bus = top, top + 60, top + 380
    left = 1400
    sheet.text(left - 100, top - 200, "gain DAC: 230 fixed units on each side, and group b of 2^b units steered to the "
               "diode side (ibias) while gain bit b is high, else to the output (vbp)", 0.3)
    sheet.text(left - 100, top - 150, "units 6.72/3 um in weak inversion, sized for a one-code step within 1 % under mismatch")
    sheet.pin("ipin", left - 100, rail_ibias, "ibias")
    sheet.wire((left - 100, rail_ibias), (left, rail_ibias))
    sheet.wire((left, rail_ibias), (left, gate_bus))

    # fixed diode and output units
    fixed = left + 100
    diode = sheet.fet("n", "Mdfix", fixed, top + 300, *DAC_UNIT, DAC_FIXED_UNITS)
    sheet.label(*diode["s"], "vss", right=True)
    sheet.wire(diode["d"], (fixed + 20, rail_ibias))
    output = sheet.fet("n", "Mofix", fixed + 160, top + 300, *DAC_UNIT, DAC_FIXED_UNITS)
    sheet.label(*output["s"], "vss", right=True)
    sheet.wire(output["d"], (fixed + 180, rail_vbp))
    sheet.text(fixed - 20, top + 420, "230 fixed units, diode and output")
    ibias_points = [(left, rail_ibias), (fixed + 20, rail_ibias)]
    vbp_points = [(fixed + 180, rail_vbp)]
    gate_points = [(left, gate_bus), (diode["g"][0], gate_bus), (output["g"][0], gate_bus)]
    sheet.wire(diode["g"], (diode["g"][0], gate_bus))
    sheet.wire(output["g"], (output["g"][0], gate_bus))

    # one column a gain bit
    for bit in range(GAIN_BITS):
        column = fixed + 480 + 360 * bit
        units = 2**bit
        steer = sheet.fet("n", f"Mgd_{bit}", column - 120, top + 150, *DAC_SWITCH, units)
        out = sheet.fet("n", f"Mgo_{bit}", column + 100, top + 150, *DAC_SWITCH, units)
        group = sheet.fet("n", f"Mgrp_{bit}", column, top + 300, *DAC_UNIT, units)
        sheet.label(*steer["g"], f"gain{bit}")
        sheet.label(*out["g"], f"gb{bit}")
        sheet.label(*group["s"], "vss", right=True)
        middle = (column + 20, top + 220)
        sheet.wire(steer["s"], (column - 100, top + 220), middle)
        sheet.wire(out["s"], (column + 120, top + 220), middle)
        sheet.wire(middle, group["d"])
        sheet.net(*middle, f"grp{bit}")
        sheet.wire(steer["d"], (column - 100, rail_ibias))
        sheet.wire(out["d"], (column + 120, rail_vbp))
        sheet.wire(group["g"], (column - 20, gate_bus))
        ibias_points.append((column - 100, rail_ibias))
        vbp_points.append((column + 120, rail_vbp))
        gate_points.append((column - 20, gate_bus))
        sheet.text(column - 60, top + 420, f"bit {bit}, {units} unit{'s' if units > 1 else ''}")
    sheet.text(fixed + 360, top + 470, "steering switches 0.42/0.15 per unit, so every group sees the same drop")

    # vbp: pMOS diode for the nine sources (1:71, for the drawn cells' wiring) and its decoupling
    end = vbp_points[-1][0] + 160
    mirror = sheet.fet("p", "Mdio", end, top - 60, 0.56, 0.15)
    sheet.label(*mirror["s"], "vdd", right=True)
    sheet.wire(mirror["g"], (end - 20, top - 10), (end + 20, top - 10))
    sheet.wire(mirror["d"], (end + 20, top - 10))
    sheet.wire((end + 20, top - 10), (end + 20, rail_vbp))
    vbp_points.append((end + 20, rail_vbp))
    decoupling = sheet.cap("Ccdec", end + 140, rail_vbp + 60, 10, 10, 8)
    sheet.wire((end + 20, rail_vbp), (end + 140, rail_vbp), decoupling["top"])
    sheet.label(*decoupling["bottom"], "vdd", right=True)
    sheet.wire((end + 140, rail_vbp), (end + 240, rail_vbp))
    sheet.label(end + 240, rail_vbp, "vbp", right=True)
    sheet.text(end - 40, top + 200, "diode 0.56/0.15, 1.6 pF to vdd against the kick of each firing cell")

    for points in (ibias_points, vbp_points, gate_points):
        for first, second in zip(points, points[1:]):
            sheet.wire(first, second)


def schematic():
    sheet = Sheet()
    sheet.text(-120, -600, "generated by tools/dtc_schematic.py, edit the generator and run it again", 0.4)
    sheet.pin("iopin", -100, -450, "vdd")
    sheet.pin("iopin", 100, -450, "vss")
    start = start_path(sheet)
    chain(sheet, start)
    code_buffers(sheet)
    gain_dac(sheet)
    return sheet.text_of()


def main():
    parser = argparse.ArgumentParser(description="write the DTC schematic")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    arguments.output.write_text(schematic())
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
