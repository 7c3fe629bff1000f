"""Band DAC schematic writer."""

import argparse
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
COMMAND = "make schematics"

UNIT_W = 6.2
BASE_W = 2.8
BASE_UNITS = 5
BITS = 4

MOS_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

# kit MOS pin offsets at rotation 0
MOS_PINS = {
    "n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "p": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}


def symbol_pins(cell):
    """Pin name -> (x, y) of a project symbol, in the order of its B lines."""
    text = (HERE / f"{cell}.sym").read_text()
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M):
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        pins[match.group(5)] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    return pins


class Sheet:
    def __init__(self, cell, title, left, top):
        self.cell = cell
        self.texts = [f"T {{{title}}} {left} {top - 140} 0 0 0.5 0.5 {{}}",
                      f"T {{Written by xschem/band_dac_cells.py ({COMMAND}); edit the writer, not this file}} "
                      f"{left} {top - 70} 0 0 0.3 0.3 {{}}"]
        self.wires = []
        self.parts = []
        self.ports = []
        self.labels = 0

    def text(self, words, x, y, size=0.3):
        self.texts.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wires.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def label(self, point, net, side):
        self.labels += 1
        flip = 1 if side == "right" else 0
        self.parts.append(f"C {{lab_pin.sym}} {point[0]} {point[1]} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def tag(self, point, net):
        self.labels += 1
        self.parts.append(f"C {{lab_wire.sym}} {point[0]} {point[1]} 0 1 {{name=l{self.labels} lab={net}}}")

    def port(self, kind, point, net, flip=0):
        self.ports.append(f"C {{{kind}.sym}} {point[0]} {point[1]} 0 {flip} {{name=p_{net} lab={net}}}")

    def mos(self, kind, name, x, y, width, length, nf=1, model=None):
        """Place a MOS and return its pin positions."""
        model = model or ("nfet_01v8" if kind == "n" else "pfet_01v8")
        self.parts.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} "
                          f"nf={nf} mult=1 model={model} spiceprefix=X\n{MOS_EXTRA}}}")
        return {pin: (x + dx, y + dy) for pin, (dx, dy) in MOS_PINS[kind].items()}

    def block(self, cell, name, x, y, nets):
        """Place an array instance of a project cell with a label on every pin."""
        self.parts.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for pin, (dx, dy) in symbol_pins(cell).items():
            self.label((x + dx, y + dy), nets[pin], "left" if dx < 0 else "right")

    def code(self, name, x, y, value):
        self.parts.append(f"C {{devices/code_shown.sym}} {x} {y} 0 0 {{name={name} only_toplevel=false "
                          f"value=\"{value}\"}}")

    def write(self, folder):
        head = ["v {xschem version=3.4.5 file_version=1.2",
                f"* Written by xschem/band_dac_cells.py; run {COMMAND} after editing the writer.",
                "}", "G {}", "K {}", "V {}", "S {}", "E {}"]

        # order the pins as the symbol does, which sets the PININFO line
        order = list(symbol_pins(self.cell))
        ports = sorted(self.ports, key=lambda line: order.index(re.search(r"lab=(\w+)", line).group(1)))
        path = Path(folder) / f"{self.cell}.sch"
        path.write_text("\n".join(head + self.texts + self.wires + self.parts + ports) + "\n")
        return path


def tie(sheet, device, net, length):
    """Tie body to source and take the source to a supply label."""
    sheet.wire(device["S"], device["B"])
    end = (device["S"][0], device["S"][1] + length)
    sheet.wire(device["S"], end)
    sheet.label(end, net, "right")


def body(sheet, device, net):
    """Take a body that is not on the source to a supply label beside the device texts."""
    end = (device["B"][0] + 100, device["B"][1])
    sheet.wire(device["B"], end)
    sheet.label(end, net, "right")


def current_source(sheet, width, left, rail):
    """Draw the cascoded PMOS source shared by the unit and the base; return the cascode drain."""
    sheet.port("iopin", (left, rail), "vdd", flip=1)
    source = sheet.mos("p", "mu", 0, -360, width, 1)
    cascode = sheet.mos("p", "mc", 0, -240, width, 0.5, model="pfet_01v8_lvt")
    sheet.wire((left, rail), (source["S"][0], rail), source["S"])
    sheet.wire(source["S"], source["B"])
    sheet.port("ipin", (left, -360), "vbp")
    sheet.wire((left, -360), source["G"])
    sheet.wire(source["D"], cascode["S"])
    sheet.port("ipin", (left, -240), "vbpc")
    sheet.wire((left, -240), cascode["G"])
    body(sheet, cascode, "vdd")
    return cascode["D"]


def athring_dac_unit(folder):
    left, right = -560, 600
    sheet = Sheet("athring_dac_unit", "Band DAC unit", left, -480)

    # place the code block first, since the netlist keeps the file's order
    sheet.code("width", left, 200, f".param unit_w={UNIT_W}")
    drain = current_source(sheet, "unit_w", left, -480)

    # steer the unit current to out or to the dump diode
    to_out = sheet.mos("p", "mso", -100, -100, 2, 0.35, model="pfet_01v8_lvt")
    to_dump = sheet.mos("p", "msd", 200, -100, 2, 0.35, model="pfet_01v8_lvt")
    sheet.wire(drain, (drain[0], -160))
    sheet.wire(to_out["S"], (to_out["S"][0], -160), (to_dump["S"][0], -160), to_dump["S"])
    body(sheet, to_out, "vdd")
    body(sheet, to_dump, "vdd")
    sheet.port("ipin", (left, -100), "seln")
    sheet.wire((left, -100), to_out["G"])
    sheet.port("ipin", (left, -20), "sel")
    sheet.wire((left, -20), (160, -20), (160, -100), to_dump["G"])
    sheet.wire(to_out["D"], (to_out["D"][0], 40), (right, 40))
    sheet.port("opin", (right, 40), "out")
    sheet.wire(to_dump["D"], (to_dump["D"][0], -40), (right, -40))
    sheet.port("opin", (right, -40), "dump")

    # name the internal nodes
    sheet.tag((20, -300), "a")
    sheet.tag((60, -160), "d")

    # write the reasons
    sheet.text("0.78 of the vbp unit", 140, -370)
    sheet.text("0.78 of the vbpc unit, low Vt as\nthe mirror cascode", 200, -250)
    sheet.text("lvt, conducts with out at 0.55 V", -540, -180)
    sheet.text("same as mso", 330, -170)
    sheet.text(f"unit_w sets the LSB current, {UNIT_W} um for 16 uA", left, 140)
    return sheet.write(folder)


def athring_dac_base(folder):
    left, right = -560, 500
    sheet = Sheet("athring_dac_base", "Band DAC base unit", left, -480)

    sheet.code("width", left, 200, f".param base_w={BASE_W}")
    drain = current_source(sheet, "base_w", left, -480)

    # add the always-on switch, for the same drop as a unit
    switch = sheet.mos("p", "mso", 0, -100, 2, 0.35, model="pfet_01v8_lvt")
    sheet.wire(drain, switch["S"])
    sheet.label(switch["G"], "vss", "left")
    body(sheet, switch, "vdd")
    sheet.wire(switch["D"], (switch["D"][0], 0), (right, 0))
    sheet.port("opin", (right, 0), "out")
    sheet.port("iopin", (left, 80), "vss", flip=1)

    # name the internal nodes
    sheet.tag((20, -300), "a")
    sheet.tag((20, -170), "d")

    # write the reasons
    sheet.text("0.35 of the vbp unit", 140, -370)
    sheet.text("0.35 of the vbpc unit, low Vt as\nthe mirror cascode", 200, -250)
    sheet.text("always on, same drop as the unit switch", 200, -110)
    sheet.text(f"base_w sets the base unit current, {BASE_W} um for 8.1 uA", left, 140)
    return sheet.write(folder)


def athring_band_dac(folder):
    left = -560
    sheet = Sheet("athring_band_dac", "Band DAC", left, -1100)

    # draw one minimum inverter for each bit, input wired from its pin
    sheet.text("Bit inverters", left, -1100)
    for bit in range(BITS):
        y = -960 + 300 * bit
        pull_up = sheet.mos("p", f"mip{bit}", -300, y, 1, 0.15)
        pull_down = sheet.mos("n", f"min{bit}", -300, y + 140, 0.5, 0.15)
        sheet.wire(pull_up["G"], (-340, y), (-340, y + 140), pull_down["G"])
        sheet.wire(pull_up["D"], pull_down["D"])
        sheet.wire((-280, y + 70), (-200, y + 70))
        sheet.label((-200, y + 70), f"b{bit}n", "right")
        tie(sheet, pull_up, "vdd", -20)
        tie(sheet, pull_down, "vss", 20)
        sheet.port("ipin", (left, y + 70), f"b{bit}")
        sheet.wire((left, y + 70), (-340, y + 70))
    sheet.text("Minimum inverters, at most\n8 switch gates each", -140, -900)

    # place the base and the binary-weighted units as labelled arrays
    sheet.text(f"Base, {BASE_UNITS} x about 8.1 uA", 300, -1100)
    sheet.block("athring_dac_base", f"xbase[{BASE_UNITS - 1}:0]", 500, -900,
                {"vbp": "vbp", "vbpc": "vbpc", "out": "out", "vdd": "vdd", "vss": "vss"})
    sheet.text("Switched units, 1 2 4 8 instances of 16 uA", 300, -640)
    for bit in range(BITS):
        count = 1 << bit
        name = f"xu{bit}" if count == 1 else f"xu{bit}[{count - 1}:0]"
        sheet.block("athring_dac_unit", name, 500 + 500 * bit, -400,
                    {"vbp": "vbp", "vbpc": "vbpc", "sel": f"b{bit}", "seln": f"b{bit}n", "out": "out",
                     "dump": "dump", "vdd": "vdd"})

    # add the dump diode
    sheet.text("Dump diode, like the tref diode", 2500, -640)
    dump = sheet.mos("n", "mdump", 2600, -400, 32, 1, nf=4)
    sheet.wire(dump["G"], (2560, -400), (2560, -460), (2620, -460))
    sheet.wire(dump["D"], (2620, -480))
    sheet.label((2620, -480), "dump", "right")
    tie(sheet, dump, "vss", 20)
    sheet.text("4 x W=8 L=1, holds the\nunit drain near tref", 2740, -410)

    # add the pins that connect by name
    sheet.port("ipin", (left, 280), "vbp")
    sheet.port("ipin", (left, 320), "vbpc")
    sheet.port("opin", (3000, -900), "out")
    sheet.port("iopin", (left, -1060), "vdd", flip=1)
    sheet.port("iopin", (left, 400), "vss", flip=1)
    return sheet.write(folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=HERE, help="folder to write into (default: beside this script)")
    args = parser.parse_args()
    for writer in (athring_dac_unit, athring_dac_base, athring_band_dac):
        print(f"write {writer(args.out)}")


if __name__ == "__main__":
    main()
