#!/usr/bin/env python3
"""Writes the duty-cycle monitor's leaf schematics, cells/monitor_*.sch, with wires in signal flow.

The schematics are generated: change the sizes or the placement here, run
`python3 tools/monitor_schematic.py`, then `make netlists`.
"""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# width, length in um
SIZES = {
    # bias: diode and sources share one gate line, so the integrators' currents follow imon
    "pass": (2, 0.15),
    "diode": (4, 2),
    "source": (4, 2),
    "off": (0.42, 0.15),
    # input: weak pull-ups keep the slicing point where the corners move it least
    "first": (1.5, 1.5),
    "second": (1.5, 1.5),
    "gate": (1.5, 6),
    # swap crossbar, static during a search
    "cross": (2, 4),
    # integrator
    "steer_inv": (0.5, 1),
    "steer": (1, 0.15),
    "reset": (16, 0.15),
    # dac switch per unit
    "dac_switch": (0.42, 0.15),
    # latch
    "latch_tail": (0.5, 0.15),
    "latch_in": (2, 0.3),
    "latch_cross": (1, 1),
    "latch_pre": 0.5,
    # timing chain: width n, width p, length, long gates for delay
    "gate_pair": (0.84, 1.68),
    "release": (0.42, 0.84, 1),
    "open": (0.42, 0.84, 0.5),
    "window": (0.84, 1.5, 0.15),
    "fire": (0.42, 0.84, 0.5),
    "reset_after": (0.42, 0.84, 1),
    "reset_driver": (2, 4),
}
UNIT = 2
FIXED_UNITS = 74
TRIM_UNITS = 9
BITS = 6


class Sheet:
    def __init__(self, ports):
        self.ports = ports
        self.lines = []
        self.devices = []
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

    def label(self, point, net, right=False):
        x, y = point
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} {{name={self._name('l')} lab={net}}}")

    def net(self, point, net):
        x, y = point
        self.lines.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 {{name={self._name('w')} lab={net}}}")

    def pin(self, kind, point, net):
        self.pins[net] = (kind, point)

    def fet(self, kind, name, x, y, width, length, mult=1):
        """A MOSFET at (x, y); returns its pins. nMOS: drain above, pMOS: source above."""
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        w = f"{width:g}"
        self.devices.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={length:g} nf=1 mult={mult} "
            f"ad=\"'{w}*0.29'\" as=\"'{w}*0.29'\" pd=\"'2*({w}+0.29)'\" ps=\"'2*({w}+0.29)'\" "
            f"nrd=\"'0.29 / {w}'\" nrs=\"'0.29 / {w}'\" sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")
        top, bottom = (x + 20, y - 30), (x + 20, y + 30)
        pins = {"g": (x - 20, y), "b": (x + 20, y)}
        pins.update({"d": top, "s": bottom} if kind == "n" else {"s": top, "d": bottom})
        self.label(pins["b"], "vss" if kind == "n" else "vdd", right=True)
        return pins

    def cap(self, name, x, y, units, width=UNIT):
        self.devices.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                            f"{{name={name} model=cap_mim_m3_1 W={width:g} L={width:g} MF={units} spiceprefix=X}}")
        return {"top": (x, y - 30), "bottom": (x, y + 30)}

    def inverter(self, name, x, y, size, output, lengths=(0.15, 0.15)):
        """Inverter on signal row y: input at (x - 20, y), output at (x + 20, y)."""
        wn, wp = size
        up = self.fet("p", f"{name}p", x, y - 50, wp, lengths[1])
        down = self.fet("n", f"{name}n", x, y + 50, wn, lengths[0])
        self.label(up["s"], "vdd", right=True)
        self.label(down["s"], "vss", right=True)
        self.wire(up["g"], (x - 20, y), down["g"])
        self.wire(up["d"], (x + 20, y), down["d"])
        self.net((x + 20, y), output)
        return (x - 20, y), (x + 20, y)

    def nand(self, name, x, y, size, output, middle):
        """Two-input NAND: input a at (x - 20, y) on the upper nMOS, input b at (x - 60, y + 170), output at (x + 120, y)."""
        wn, wp = size
        up_a = self.fet("p", f"{name}pa", x, y - 50, wp, 0.15)
        up_b = self.fet("p", f"{name}pb", x + 100, y - 50, wp, 0.15)
        down_a = self.fet("n", f"{name}na", x, y + 50, wn, 0.15)
        down_b = self.fet("n", f"{name}nb", x, y + 170, wn, 0.15)
        for pins in (up_a, up_b):
            self.label(pins["s"], "vdd", right=True)
        self.label(down_b["s"], "vss", right=True)
        self.wire(up_a["g"], (x - 20, y), down_a["g"])
        self.wire(up_a["d"], (x + 20, y), down_a["d"])
        self.wire((x + 20, y), (x + 120, y))
        self.wire(up_b["d"], (x + 120, y))
        self.wire(down_a["s"], down_b["d"])
        self.net(down_a["s"], middle)
        self.wire((x - 60, y + 170), down_b["g"])
        self.wire((x - 60, y + 170), (x - 60, y - 110), (x + 60, y - 110), up_b["g"])
        self.net((x + 120, y), output)
        return (x - 20, y), (x - 60, y + 170), (x + 120, y)

    def nor(self, name, x, y, size, output, middle):
        """Two-input NOR: input a at (x - 20, y) on the lower pMOS, input b at (x - 60, y - 170), output at (x + 120, y)."""
        wn, wp = size
        up_b = self.fet("p", f"{name}pb", x, y - 170, wp, 0.15)
        up_a = self.fet("p", f"{name}pa", x, y - 50, wp, 0.15)
        down_a = self.fet("n", f"{name}na", x, y + 50, wn, 0.15)
        down_b = self.fet("n", f"{name}nb", x + 100, y + 50, wn, 0.15)
        self.label(up_b["s"], "vdd", right=True)
        for pins in (down_a, down_b):
            self.label(pins["s"], "vss", right=True)
        self.wire(up_a["g"], (x - 20, y), down_a["g"])
        self.wire(up_a["d"], (x + 20, y), down_a["d"])
        self.wire((x + 20, y), (x + 120, y))
        self.wire(down_b["d"], (x + 120, y))
        self.wire(up_b["d"], up_a["s"])
        self.net(up_a["s"], middle)
        self.wire((x - 60, y - 170), up_b["g"])
        self.wire((x - 60, y - 170), (x - 60, y + 110), (x + 60, y + 110), down_b["g"])
        self.net((x + 120, y), output)
        return (x - 20, y), (x - 60, y - 170), (x + 120, y)

    def gate_pass(self, name, x, y, size, a, b, n_gate, p_gate):
        """Transmission gate from a at (x - 40, y) to b at (x + 60, y); nMOS below, pMOS above."""
        wn, wp = size
        up = self.fet("p", f"{name}p", x, y - 60, wp, 0.15)
        down = self.fet("n", f"{name}n", x, y + 60, wn, 0.15)
        self.wire((x - 40, y), (x - 40, y - 90), up["s"])
        self.wire((x - 40, y), (x - 40, y + 90), (x + 20, y + 90), down["s"])
        self.wire(up["d"], (x + 20, y), down["d"])
        self.wire((x + 20, y), (x + 60, y))
        self.label(up["g"], p_gate)
        self.label(down["g"], n_gate)
        return (x - 40, y), (x + 60, y)

    def text_of(self):
        # xschem takes the subcircuit's port order from the order of the pins in the file
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        if set(self.pins) != set(self.ports):
            raise SystemExit(f"pins drawn and ports listed differ: {sorted(set(self.pins) ^ set(self.ports))}")
        for index, net in enumerate(self.ports, start=1):
            kind, (x, y) = self.pins[net]
            flip = 1 if kind == "opin" else 0
            head.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} {{name=p{index} lab={net}}}")
        return "\n".join(head + self.devices + self.lines) + "\n"


def supplies(sheet, x, y):
    sheet.pin("iopin", (x, y), "vdd")
    sheet.pin("iopin", (x + 200, y), "vss")


def generated(sheet, x, y):
    sheet.text(x, y, "generated by tools/monitor_schematic.py, edit the generator and run it again", 0.4)


def bias():
    sheet = Sheet(["imon", "en", "ng", "vdd", "vss"])
    generated(sheet, -200, -500)
    supplies(sheet, -200, -400)
    sheet.pin("ipin", (-200, 300), "en")
    sheet.wire((-200, 300), (-20, 300))
    sheet.inverter("Men", 0, 300, (0.42, 0.84), "en_b")

    # imon through the enable switch into the diode
    sheet.pin("ipin", (-200, 0), "imon")
    sheet.wire((-200, 0), (200, 0))
    w, l = SIZES["pass"]
    switch = sheet.fet("n", "Mpass", 180, 60, w, l)
    sheet.wire((200, 0), switch["d"])
    sheet.label(switch["g"], "en")
    sheet.wire(switch["s"], (200, 160), (400, 160))
    w, l = SIZES["diode"]
    diode = sheet.fet("n", "Mdio", 380, 220, w, l)
    sheet.wire((400, 160), diode["d"])
    sheet.wire(diode["g"], (360, 160), (400, 160))
    sheet.label(diode["s"], "vss", right=True)
    sheet.text(250, 300, f"diode {w:g}/{l:g}, the size of each integrator source")
    sheet.text(120, -60, f"switch {SIZES['pass'][0]:g}/{SIZES['pass'][1]:g}: off with en low, so no current flows")

    # pull-down holds the sources off while disabled
    w, l = SIZES["off"]
    hold = sheet.fet("n", "Moff", 580, 220, w, l)
    sheet.wire((400, 160), (600, 160), hold["d"])
    sheet.label(hold["g"], "en_b")
    sheet.label(hold["s"], "vss", right=True)
    sheet.text(560, 300, "holds ng low while disabled")
    sheet.wire((600, 160), (800, 160))
    sheet.net((400, 160), "ng")
    sheet.pin("opin", (800, 160), "ng")
    return sheet


def clock_input():
    sheet = Sheet(["clk", "window_b", "clk_t", "clk_b", "vdd", "vss"])
    generated(sheet, -200, -700)
    supplies(sheet, -200, -600)
    sheet.text(-200, -520, "clk is sliced once, then split into the two phases; both phases stay low while the window is closed", 0.3)
    sheet.pin("ipin", (-200, 0), "clk")
    sheet.wire((-200, 0), (-20, 0))
    sheet.inverter("Mf", 0, 0, SIZES["first"], "n1")
    sheet.text(-60, 120, f"first {SIZES['first'][0]:g}/{SIZES['first'][1]:g}: weak pull-up, its slicing")
    sheet.text(-60, 145, "point moves least over the corners")

    # true phase: one more inversion
    sheet.wire((20, 0), (300, 0))
    sheet.nor("Mt", 320, 0, SIZES["gate"], "clk_t", "tmid")
    sheet.wire((440, 0), (600, 0))
    sheet.pin("opin", (600, 0), "clk_t")

    # complement: a copy of the first inverter, then the same gate
    sheet.wire((120, 0), (120, 500), (180, 500))
    sheet.inverter("Mg", 200, 500, SIZES["second"], "nb")
    sheet.text(140, 620, "copy of the first inverter")
    sheet.wire((220, 500), (300, 500))
    sheet.nor("Mb", 320, 500, SIZES["gate"], "clk_b", "bmid")
    sheet.wire((440, 500), (600, 500))
    sheet.pin("opin", (600, 500), "clk_b")
    sheet.text(300, 720, f"gates {SIZES['gate'][0]:g}/{SIZES['gate'][1]:g}: sharp rising edges into the crossbar")

    # window_b closes both gates
    sheet.pin("ipin", (-200, -300), "window_b")
    sheet.wire((-200, -300), (260, -300), (260, -170))
    sheet.wire((260, -300), (260, -400), (240, -400))
    sheet.label((240, -400), "window_b")
    sheet.label((260, 330), "window_b")
    return sheet


def swap():
    sheet = Sheet(["clk_t", "clk_b", "swap", "phase_a", "phase_b", "vdd", "vss"])
    generated(sheet, -200, -700)
    supplies(sheet, -200, -600)
    sheet.text(-200, -520, "swap exchanges the two phases at the integrators' switches", 0.3)
    sheet.pin("ipin", (-200, 700), "swap")
    sheet.wire((-200, 700), (-20, 700))
    sheet.inverter("Msw", 0, 700, (0.42, 0.84), "swap_b")

    sheet.pin("ipin", (-200, 0), "clk_t")
    sheet.pin("ipin", (-200, 300), "clk_b")
    size = SIZES["cross"]
    # phase_a: clk_t while swap is low, clk_b while it is high
    sheet.wire((-200, 0), (200, 0))
    sheet.gate_pass("Mxa1", 240, 0, size, "clk_t", "phase_a", "swap_b", "swap")
    sheet.wire((-200, 300), (100, 300), (100, -250), (200, -250))
    sheet.gate_pass("Mxa2", 240, -250, size, "clk_b", "phase_a", "swap", "swap_b")
    sheet.wire((300, -250), (400, -250), (400, 0))
    sheet.wire((300, 0), (600, 0))
    sheet.pin("opin", (600, 0), "phase_a")
    # phase_b: the other one
    sheet.wire((100, 300), (200, 300))
    sheet.gate_pass("Mxb1", 240, 300, size, "clk_b", "phase_b", "swap_b", "swap")
    sheet.wire((150, 0), (150, 550), (200, 550))
    sheet.gate_pass("Mxb2", 240, 550, size, "clk_t", "phase_b", "swap", "swap_b")
    sheet.wire((300, 550), (400, 550), (400, 300))
    sheet.wire((300, 300), (600, 300))
    sheet.pin("opin", (600, 300), "phase_b")
    sheet.text(320, 120, f"gates {size[0]:g}/{size[1]:g}, each drives one integrator's steering inverter")
    return sheet


def integrator():
    sheet = Sheet(["phase", "rst_b", "ng", "node", "vdd", "vss"])
    generated(sheet, -200, -700)
    supplies(sheet, -200, -600)
    sheet.text(-200, -520, "the source always conducts: into node while phase is high, else into vdd", 0.3)
    sheet.pin("ipin", (-200, 0), "phase")
    sheet.wire((-200, 0), (-20, 0))
    sheet.inverter("Mgi", 0, 0, SIZES["steer_inv"], "dump")
    sheet.wire((20, 0), (180, 0))
    sheet.inverter("Mgs", 200, 0, SIZES["steer_inv"], "steer")
    sheet.text(-60, 120, "two inverters give both steering gates sharp edges")

    # steering pair over the source
    w, l = SIZES["steer"]
    into = sheet.fet("n", "Mint", 480, 200, w, l)
    dump = sheet.fet("n", "Mdump", 680, 200, w, l)
    sheet.wire((220, 0), (400, 0), (400, 200), into["g"])
    sheet.wire((100, 0), (100, 300), (620, 300), (620, 200), dump["g"])
    sheet.wire(into["s"], (500, 280), (700, 280), dump["s"])
    sheet.net((600, 280), "tail")
    sheet.wire((600, 280), (600, 340))
    w, l = SIZES["source"]
    source = sheet.fet("n", "Msrc", 580, 370, w, l)
    sheet.wire((600, 340), source["d"])
    sheet.label(source["s"], "vss", right=True)
    sheet.pin("ipin", (-200, 370), "ng")
    sheet.wire((-200, 370), (560, 370))
    sheet.label(dump["d"], "vdd", right=True)
    sheet.text(720, 380, f"source {w:g}/{l:g}, 10 uA from ng")
    sheet.text(720, 160, f"steering {SIZES['steer'][0]:g}/{SIZES['steer'][1]:g}, saturated, so the node voltage")
    sheet.text(720, 185, "does not reach the source")

    # integrating node: fixed capacitance and reset
    sheet.wire(into["d"], (500, -200), (900, -200))
    cap = sheet.cap("Cf", 900, -170, FIXED_UNITS)
    sheet.label(cap["bottom"], "vss", right=True)
    sheet.text(930, -150, f"{FIXED_UNITS} units of {UNIT}x{UNIT} um: with the DAC and the parasitics a DAC unit is 1/219 of")
    sheet.text(930, -125, "both nodes, which the integrators' common charge per cycle stretches to a 0.5 % step")
    w, l = SIZES["reset"]
    reset = sheet.fet("p", "Mrst", 1180, -260, w, l)
    sheet.wire((900, -200), (1200, -200), reset["d"])
    sheet.label(reset["s"], "vdd", right=True)
    sheet.pin("ipin", (1000, -260), "rst_b")
    sheet.wire((1000, -260), reset["g"])
    sheet.text(1220, -300, f"reset {w:g}/{l:g} to vdd: takes up the kick of the DAC")
    sheet.text(1220, -275, "switches' gates within the reset")
    sheet.wire((900, -200), (900, -400), (1400, -400))
    sheet.pin("opin", (1400, -400), "node")
    return sheet


def dac():
    ports = [f"dac{bit}" for bit in range(BITS)] + ["swap", "a", "b", "vdd", "vss"]
    sheet = Sheet(ports)
    generated(sheet, -200, -900)
    supplies(sheet, -200, -800)
    sheet.text(-200, -720, "bit b moves 2^b units to a while it is high, else to b; one unit stays on b, and the trim moves with swap", 0.3)
    sheet.text(-200, -680, f"units {UNIT}x{UNIT} um with a switch pair each; the trim of {TRIM_UNITS} units cancels the slicer's offset")
    w, l = SIZES["dac_switch"]
    sheet.pin("iopin", (-200, -500), "a")
    sheet.pin("iopin", (-200, -300), "b")
    rail_a, rail_b = -500, -300
    points_a, points_b = [(-200, rail_a)], [(-200, rail_b)]
    columns = [(f"dac{bit}", 2**bit, f"Ma_{bit}", f"Mb_{bit}", f"C_{bit}", f"Mi_{bit}") for bit in range(BITS)]
    columns.append(("vss", 1, "Ma_fix", "Mb_fix", "C_fix", None))
    columns.append(("swap", TRIM_UNITS, "Ma_trim", "Mb_trim", "C_trim", "Mi_trim"))
    for index, (control, units, to_a, to_b, cap_name, inverter) in enumerate(columns):
        x = 200 + 420 * index
        middle = f"u_{cap_name[2:]}"
        on_a = sheet.fet("p", to_a, x, -420, w, l, units)
        on_b = sheet.fet("p", to_b, x + 160, -220, w, l, units)
        sheet.wire(on_a["s"], (x + 20, rail_a))
        sheet.wire(on_b["s"], (x + 180, rail_b))
        points_a.append((x + 20, rail_a))
        points_b.append((x + 180, rail_b))
        sheet.wire(on_a["d"], (x + 20, -100), (x + 180, -100))
        sheet.wire(on_b["d"], (x + 180, -100))
        sheet.net((x + 100, -100), middle)
        cap = sheet.cap(cap_name, x + 100, -40, units)
        sheet.wire((x + 100, -100), cap["top"])
        sheet.label(cap["bottom"], "vss", right=True)
        if inverter:
            complement = f"{control}_b" if control == "swap" else f"db{control[3:]}"
            sheet.pin("ipin", (x - 100, 200), control)
            sheet.wire((x - 100, 200), (x - 20, 200))
            sheet.inverter(inverter, x, 200, (0.42, 0.84), complement)
            # the unit goes to a while the control is high (dac bits) or low (swap)
            gate_a, gate_b = (complement, control) if control != "swap" else (control, complement)
            sheet.label(on_a["g"], gate_a)
            sheet.label(on_b["g"], gate_b)
            if control != "swap":
                sheet.wire((x - 60, 200), (x - 60, 100), (x + 120, 100), (x + 120, -220), on_b["g"])
        else:
            sheet.label(on_a["g"], "vdd")
            sheet.label(on_b["g"], "vss")
        words = {"vss": "1 unit, always on b", "swap": f"trim {units} units: on a while swap is low"}.get(
            control, f"bit {control[3:]}, {units} unit{'s' if units > 1 else ''}")
        sheet.text(x - 40, 360, words)
    sheet.text(200, 420, f"switches {w:g}/{l:g} per unit, so every unit carries the same junctions")
    for points in (points_a, points_b):
        sheet.wire(*points)
    return sheet


def latch():
    sheet = Sheet(["in_a", "in_b", "lclk", "cmp", "vdd", "vss"])
    generated(sheet, -200, -900)
    supplies(sheet, -200, -800)
    sheet.text(-200, -720, "StrongARM latch: cmp is set high when in_b is above in_a; the output latch holds it while lclk is low", 0.3)
    sheet.pin("ipin", (-200, 400), "in_b")
    sheet.pin("ipin", (-200, 600), "in_a")
    sheet.pin("ipin", (-200, 800), "lclk")
    w, l = SIZES["latch_in"]
    in_b = sheet.fet("n", "Minb", 200, 400, w, l)
    in_a = sheet.fet("n", "Mina", 500, 400, w, l)
    sheet.wire((-200, 400), in_b["g"])
    sheet.wire((-200, 600), (460, 600), (460, 400), in_a["g"])
    sheet.text(-100, 460, f"input pair {w:g}/{l:g}")
    sheet.wire(in_b["s"], (220, 480), (520, 480), in_a["s"])
    sheet.net((370, 480), "tail")
    w, l = SIZES["latch_tail"]
    tail = sheet.fet("n", "Mtail", 350, 800, w, l)
    sheet.wire((370, 480), tail["d"])
    sheet.wire((-200, 800), tail["g"])
    sheet.label(tail["s"], "vss", right=True)
    sheet.text(400, 820, f"tail {w:g}/{l:g}: slow enough to integrate the inputs before it regenerates")

    # cross-coupled pairs
    wn, wp = SIZES["latch_cross"]
    nmos_p = sheet.fet("n", "Mcnp", 200, 200, wn, 0.15)
    nmos_n = sheet.fet("n", "Mcnn", 500, 200, wn, 0.15)
    pmos_p = sheet.fet("p", "Mcpp", 200, 0, wp, 0.15)
    pmos_n = sheet.fet("p", "Mcpn", 500, 0, wp, 0.15)
    sheet.wire(nmos_p["s"], in_b["d"])
    sheet.net(in_b["d"], "xp")
    sheet.wire(nmos_n["s"], in_a["d"])
    sheet.net(in_a["d"], "xn")
    sheet.wire(pmos_p["d"], nmos_p["d"])
    sheet.wire(pmos_n["d"], nmos_n["d"])
    for pins in (pmos_p, pmos_n):
        sheet.label(pins["s"], "vdd", right=True)
    sheet.wire(pmos_p["g"], (180, 100), nmos_p["g"])
    sheet.wire(pmos_n["g"], (480, 100), nmos_n["g"])
    sheet.label((180, 100), "outn")
    sheet.label((480, 100), "outp")
    sheet.net((220, 100), "outp")
    sheet.net((520, 100), "outn")

    # precharge while lclk is low
    w = SIZES["latch_pre"]
    for index, node in enumerate(("outp", "xp", "xn", "outn")):
        x = -100 + 250 * index if index < 2 else 650 + 200 * (index - 2)
        pre = sheet.fet("p", f"Mpre_{node}", x, -250, w, 0.15)
        sheet.label(pre["s"], "vdd", right=True)
        sheet.label(pre["d"], node)
        sheet.label(pre["g"], "lclk")
    sheet.text(-100, -330, f"precharge {w:g}/0.15 on the outputs and the pair's drains")

    # output latch: set by outp falling, reset by outn falling
    sheet.wire((520, 100), (700, 100), (700, 300), (880, 300))
    sheet.inverter("Mon", 900, 300, (0.42, 0.84), "setn")
    sheet.wire((220, 100), (260, 100), (260, -100), (880, -100))
    sheet.inverter("Mop", 900, -100, (0.42, 0.84), "setp")
    sheet.text(850, -230, "equal loads on outp and outn")
    sheet.wire((920, 300), (1080, 300))
    sheet.nor("Msr1", 1100, 300, (0.42, 0.84), "cmp", "s1mid")
    sheet.wire((920, -100), (1080, -100))
    sheet.nor("Msr2", 1100, -100, (0.42, 0.84), "qb", "s2mid")
    sheet.label((1040, 130), "qb")
    sheet.label((1040, -270), "cmp")
    sheet.wire((1220, 300), (1400, 300))
    sheet.pin("opin", (1400, 300), "cmp")
    sheet.wire((1220, -100), (1300, -100))
    sheet.label((1300, -100), "qb", right=True)
    return sheet


def reset():
    sheet = Sheet(["start", "en", "window_b", "lclk", "rst_b", "vdd", "vss"])
    generated(sheet, -200, -700)
    supplies(sheet, -200, -600)
    sheet.text(-200, -560, "start high, or en low, resets; the window closes before lclk fires the latch, and the reset follows the latch", 0.3)
    sheet.text(-200, -520, "both window edges take the same path, so the window lasts as long as start stays low, within 50 ps", 0.3)
    sheet.pin("ipin", (-200, 400), "en")
    sheet.wire((-200, 400), (-20, 400))
    sheet.inverter("Men", 0, 400, (0.42, 0.84), "en_b")
    sheet.pin("ipin", (-200, 0), "start")
    sheet.wire((-200, 0), (80, 0))
    size = SIZES["gate_pair"]
    sheet.nor("Mna", 100, 0, size, "y1", "namid")
    sheet.label((40, -170), "en_b")
    sheet.wire((220, 0), (360, 0))
    sheet.nor("Mnb", 380, 0, size, "a0", "nbmid")
    sheet.label((320, -170), "vss")
    sheet.text(60, 140, "a0: start, or high while en is low; the second NOR matches the first")

    stages = [("Mda", "a0d", SIZES["release"], 4), ("Mdb", "w1", SIZES["open"], 1), ("Mdw", "window_b", SIZES["window"], 1),
              ("Mdc", "a2", SIZES["fire"], 2), ("Mdd", "a3", SIZES["reset_after"], 2)]
    notes = {"Mda": "a0d: the reset lets go once it has taken up the kick of the DAC switches",
             "Mdb": "the window opens after the reset has let go",
             "Mdw": f"window driver {SIZES['window'][0]:g}/{SIZES['window'][1]:g}: weak pull-up sets equal opening and closing delays",
             "Mdc": "a2: lclk rises after the window has closed", "Mdd": "a3: the reset follows the latch's decision"}
    x, point, outputs = 640, (500, 0), {}
    for name, output, size, count in stages:
        wn, wp, length = size
        for index in range(count):
            node = output if index == count - 1 else f"{name.lower()}_{index}"
            sheet.wire(point, (x - 20, 0))
            _, point = sheet.inverter(f"{name}{index}", x, 0, (wn, wp), node, lengths=(length, length))
            x += 160
        outputs[output] = point
        sheet.text(x - 160 * count, 120, notes[name])
    sheet.wire(point, (x, 0))
    sheet.label((x, 0), "a3", right=True)
    tap = outputs["window_b"]
    sheet.pin("opin", (x + 200, -300), "window_b")
    sheet.wire((tap[0] + 40, 0), (tap[0] + 40, -300), (x + 200, -300))
    sheet.text(-200, 240, "delay inverters of one size follow each other, so their rise and fall delays cancel in pairs")

    # lclk = a0 and a2, rst_b = not (a0d and a3)
    sheet.label((460, 600), "a0")
    sheet.wire((460, 600), (580, 600))
    sheet.nand("Ml", 600, 600, (0.84, 0.84), "lclk_b", "lmid")
    sheet.label((540, 770), "a2")
    sheet.wire((720, 600), (840, 600))
    sheet.inverter("Mli", 860, 600, (0.84, 1.68), "lclk")
    sheet.wire((880, 600), (x + 200, 600))
    sheet.pin("opin", (x + 200, 600), "lclk")
    sheet.label((460, 1000), "a0d")
    sheet.wire((460, 1000), (580, 1000))
    sheet.nand("Mr", 600, 1000, SIZES["reset_driver"], "rst_b", "rmid")
    sheet.text(560, 1230, "drives both reset switches, so the reset lets go before the window opens")
    sheet.label((540, 1170), "a3")
    sheet.wire((720, 1000), (x + 200, 1000))
    sheet.pin("opin", (x + 200, 1000), "rst_b")
    return sheet


LEAVES = {"monitor_bias": bias, "monitor_input": clock_input, "monitor_swap": swap, "monitor_integrator": integrator,
          "monitor_dac": dac, "monitor_latch": latch, "monitor_reset": reset}


def main():
    parser = argparse.ArgumentParser(description="write the monitor's leaf schematics")
    parser.add_argument("--folder", type=Path, default=CELLS)
    arguments = parser.parse_args()
    for name, draw in LEAVES.items():
        path = arguments.folder / f"{name}.sch"
        path.write_text(draw().text_of())
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
