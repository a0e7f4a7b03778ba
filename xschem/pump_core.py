# --------------------------------------------------------------------------
# pump_core.py    writes the pump_core schematic and symbol
# --------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

STAGES  = 3
BLEEDER = 12.5e6  # ohm a half, the least that holds R14 in doc/records/pump_core_bleeders.rst

PORTS = ["VDD", "VSS", "PH1", "PH2", "VOUT", "VMID", "OUT1", "OUT2",
         "A1", "B1", "A2", "B2", "A3", "B3",
         "PW1", "PW2", "PW3", "NW1", "NW2", "NW3"]

# --------------------------------------------------------------------------
# Bleeder length from the kit model
# --------------------------------------------------------------------------

# sky130_fd_pr__res_xhigh_po in libs.tech/combined/continuous, nominal
# passives and tt poly CD. The body is leff / weff squares of 2000 ohm with
# a current-crowding loss on widths under 0.69 um, and each end adds a head
# of 188.2 / (weff + 1.41) ohm.
#
# The length is set for the nominal values, with no temperature term. The
# body's resistance is an expression of its terminal voltages, and ngspice
# applies no temperature coefficient of its model to it: one length gave
# the same 20.099 MOhm at 25 C, 27 C and 100 C. The voltage terms are left
# out too; 10 V to 11 V above the body, ngspice gives 0.6 % less.
RESISTOR_WIDTH = 0.35      # um, res_xhigh_po_0p35
SHEET          = 2000.0    # ohm/sq, sw_sky130_fd_pr__res_xhigh_po_rs
LENGTH_LOSS    = 0.0592    # um, leff = l - 0.0592
WIDTH_LOSS     = 0.056     # um, weff = w - 0.056
CROWDING       = 0.0672    # times (0.69 um - w)
HEAD           = 188.2     # ohm um, over (weff + 1.41 um)
HEAD_WIDTH     = 1.41      # um
LENGTH_GRID    = 0.01      # um


def _effective_width(width=RESISTOR_WIDTH):
    return width - WIDTH_LOSS - CROWDING * max(0.69 - width, 0.0)


def _heads():
    return 2 * HEAD / (_effective_width() + HEAD_WIDTH)


def bleeder_resistance(length):
    """Low-voltage resistance of a res_xhigh_po_0p35 of drawn length, ohm."""
    return SHEET * (length - LENGTH_LOSS) / _effective_width() + _heads()


def bleeder_length(resistance=BLEEDER):
    """Drawn length that gives `resistance`, on the length grid, um."""
    length = (resistance - _heads()) * _effective_width() / SHEET + LENGTH_LOSS
    return round(length / LENGTH_GRID) * LENGTH_GRID


# --------------------------------------------------------------------------
# Connections
# --------------------------------------------------------------------------

def stage_nets(k):
    """Core nets on the ports of stage k, counted from 1."""
    odd = k % 2 == 1
    return {
        "IN":  "VDD" if k == 1 else f"OUT{k - 1}",
        "OUT": "VOUT" if k == STAGES else f"OUT{k}",
        "CKA": "PH1" if odd else "PH2",
        "CKB": "PH2" if odd else "PH1",
        "A":   f"A{k}",
        "B":   f"B{k}",
        "MA":  f"MA{k}",
        "MB":  f"MB{k}",
        "PW":  f"PW{k}",
        "NW":  f"NW{k}",
        "VSS": "VSS",
    }


def bleeders(k):
    """(name, upper net, lower net) of the four bleeder halves of stage k."""
    nets = stage_nets(k)
    result = []
    for branch in "AB":
        result += [(f"RTOP{branch}{k}", nets[branch], nets["M" + branch]),
                   (f"RBOT{branch}{k}", nets["M" + branch], nets["CK" + branch])]
    return result


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

STAGE_PITCH   = 600
BLEEDER_PITCH = 120
BLEEDER_ROW   = 400
OUTPUT_X      = 1900
FILE_HEAD     = "v {xschem version=3.4.5 file_version=1.2\n}\n"

PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")


def symbol_pins(name, folder=HERE):
    """Pin centres of a symbol, the project's or the kit's, from its origin."""
    pins = {}
    for line in (Path(folder) / name).read_text().splitlines():
        match = PIN_BOX.match(line)
        if match:
            left, top, right, bottom = (float(value) for value in match.group(1, 2, 3, 4))
            pins[match.group(5)] = (round((left + right) / 2), round((top + bottom) / 2))
    if not pins:
        raise SystemExit(f"pump_core.py: error: no pins in {Path(folder) / name}")
    return pins


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, words, x, y, size):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def instance(self, symbol, x, y, attributes):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")

    def label(self, x, y, net, right):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} "
                          f"{{name=l{self.labels} lab={net}}}")

    def pins(self, x, y, offsets, nets):
        for port, (dx, dy) in offsets.items():
            self.label(x + dx, y + dy, nets[port], right=dx > 0)


def schematic(length, resistance=BLEEDER):
    sheet = Sheet()
    ohms = f"{resistance / 1e6:g} MOhm"
    sheet.text("pump_core    three pump stages, output capacitor and bleeders", 0, -700, 0.4)
    sheet.text("generated by xschem/pump_core.py; change the script and rerun it",
               0, -660, 0.25)
    sheet.text("stages 1 and 3 have CKA on PH1, stage 2 on PH2", 0, -630, 0.25)
    sheet.text(f"bleeders: res_xhigh_po_0p35 of L = {length:.2f} um ({ohms}) "
               f"across each half of each stage pair", 0, -600, 0.25)
    sheet.text("wells and stage nodes on ports for the well-bias cell", 0, -570, 0.25)

    # Ports
    for index, port in enumerate(PORTS):
        sheet.instance("iopin.sym", -600, -500 + 40 * index, f"name=p{index + 1} lab={port}")

    # Stages
    stage_pins = symbol_pins("pump_stage.sym")
    for k in range(1, STAGES + 1):
        x = (k - 1) * STAGE_PITCH
        sheet.instance("pump_stage.sym", x, 0, f"name=x{k}")
        sheet.pins(x, 0, stage_pins, stage_nets(k))

    # Output capacitor
    sheet.instance("output_cap.sym", OUTPUT_X, 0, "name=xout")
    sheet.pins(OUTPUT_X, 0, symbol_pins("output_cap.sym"),
               {"TOP": "VOUT", "MID": "VMID", "BOT": "VSS"})

    # Bleeders
    for k in range(1, STAGES + 1):
        for index, (name, upper, lower) in enumerate(bleeders(k)):
            x = (k - 1) * STAGE_PITCH - 180 + index * BLEEDER_PITCH
            y = BLEEDER_ROW
            sheet.instance("sky130_fd_pr/res_xhigh_po_0p35.sym", x, y,
                           f"name={name}\nL={length:.2f}\nmodel=res_xhigh_po_0p35\n"
                           f"spiceprefix=X\nmult=1")
            sheet.label(x, y - 30, upper, right=True)
            sheet.label(x, y + 30, lower, right=True)
            sheet.label(x - 20, y, "VSS", right=False)

    return FILE_HEAD + "G {}\nK {}\nV {}\nS {}\nE {}\n" + "\n".join(sheet.lines) + "\n"


# --------------------------------------------------------------------------
# Symbol
# --------------------------------------------------------------------------

# Supplies, clocks and wells on the west side; output, middle node, stage
# outputs and stage nodes on the east
WEST = ["VDD", "VSS", "PH1", "PH2", "PW1", "PW2", "PW3", "NW1", "NW2", "NW3"]
PIN_PITCH = 40


def symbol(ports=PORTS, west=WEST, generator="xschem/pump_core.py", outputs=()):
    east = [port for port in ports if port not in west]
    half = PIN_PITCH * max(len(west), len(east)) // 2
    place = {}
    for column, x in ((west, -120), (east, 120)):
        for index, port in enumerate(column):
            place[port] = (x, -half + PIN_PITCH // 2 + index * PIN_PITCH)

    lines = ["v {xschem version=3.4.5 file_version=1.2",
             f"* generated by {generator}",
             "}",
             "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             "}",
             "V {}", "S {}", "E {}",
             f"L 4 -100 {-half} 100 {-half} {{}}",
             f"L 4 100 {-half} 100 {half} {{}}",
             f"L 4 100 {half} -100 {half} {{}}",
             f"L 4 -100 {half} -100 {-half} {{}}"]
    for port in ports:
        x, y = place[port]
        inner = -100 if x < 0 else 100
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
    for port in ports:
        x, y = place[port]
        direction = "out" if port in outputs else "inout"
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port} dir={direction}}}")
    lines += [f"T {{@symname}} -40 {-half - 25} 0 0 0.25 0.25 {{}}",
              f"T {{@name}} -40 {half + 5} 0 0 0.2 0.2 {{}}"]
    for port in ports:
        x, y = place[port]
        if x < 0:
            lines.append(f"T {{{port}}} -95 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            lines.append(f"T {{{port}}} 95 {y - 6} 0 1 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pump_core schematic and symbol.")
    parser.add_argument("--out", default=str(HERE), help="folder to write into")
    parser.add_argument("--bleeder", type=float, default=BLEEDER,
                        help="resistance of each bleeder half, ohm (off-state attempts)")
    arguments = parser.parse_args(argv)
    if not arguments.bleeder > 0:
        parser.error(f"--bleeder {arguments.bleeder:g} is not a positive resistance")

    length = bleeder_length(arguments.bleeder)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "pump_core.sch").write_text(schematic(length, arguments.bleeder))
    (out / "pump_core.sym").write_text(symbol())
    print(f"pump_core.py: bleeder L = {length:.2f} um, "
          f"{bleeder_resistance(length) / 1e6:.4f} MOhm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
