# --------------------------------------------------------------------------
# well_bias.py    writes the well_bias schematic and symbol
# --------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import pump_core  # noqa: E402

from cacboost import resistors  # noqa: E402

# One chosen attempt is committed as xschem/well_bias.sch; each attempt is
# written into a build folder by benches/pump_core_sequence.py --wells.
CHOSEN   = 3
ATTEMPTS = (1, 2, 3)

PORTS = ["VDD", "VSS", "EN", "VREF", "VDRV", "OUT1", "OUT2", "VOUT", "VMID",
         "A2", "B2", "A3", "B3", "PW2", "PW3", "NW1", "NW2", "NW3", "WELLS_OK"]
OUTPUTS = ("WELLS_OK",)

# --------------------------------------------------------------------------
# Sizes
# --------------------------------------------------------------------------

LENGTH        = 0.5      # um, every switch and selector
SMALL_WIDTH   = 1.0      # um, bypasses, selectors, tap switches, logic
SENSE_LENGTH  = 2.0      # um, comparator pair and mirror, for matching
SENSE_WIDTH   = 2.0      # um

# Resistor segments of res_xhigh_po_0p35, length from the kit model at
# nominal passives (cacboost.resistors). Each attempt names its own. The
# comparator bias takes tap segments in attempt 1 and divider segments
# where it is off after the wells phase.
SEGMENTS_A_RESISTOR = 3
BIAS_SEGMENTS       = 3

# Rail and precharge thresholds, set from VREF by resistor ratios
#   VDRV good:  VDRV * 4/9 > VREF,  2.70 V at VREF = 1.2 V
#   precharged: VMID > VREF * 5/8,  VOUT above 1.50 V
RAIL_TAP      = (5, 4)   # segments above and below the rail tap
REFERENCE_TAP = (3, 5)   # segments above and below the reference tap

# P-well taps, (segments above, segments below) the tap, a ratio of
# below/(above+below) of the stage input. The bottom end is switched off
# with EN so that the taps do not drain the stage outputs in off (R14).
TAPS = {"PW2": (5, 1), "PW3": (5, 2)}

# One string from OUT2 with both taps, PW3 at 3/9 and PW2 at 1/9 of OUT2.
# PW2 then follows the stage-2 output rather than its own input, which
# keeps it within 5.5 V of OUT1; 1/9 keeps it below the stage-2 nodes at
# the start of the boost, where the sizing's window for it ends at 0.114.
SHARED_TAPS = {"PW3": 3, "PW2": 1, "segments": 9}

# Attempts
#   tap              ohm a tap segment
#   divider          ohm a segment of the rail and reference dividers
#   gate_from_mid    GUP also held at or above VMID
#   latched          sense bias and dividers off once WELLS_OK is latched
#   stacked_switch   tap switches as two NMOS in series
#   well_precharge   bypasses from VDD onto the n-wells too
#   shared_taps      both p-wells on one string from OUT2
ATTEMPT = {
    1: {"tap": 2.0e6, "divider": 2.0e6, "gate_from_mid": False, "latched": False,
        "stacked_switch": False, "well_precharge": False, "shared_taps": False},
    2: {"tap": 2.0e6, "divider": 0.5e6, "gate_from_mid": True,  "latched": True,
        "stacked_switch": True,  "well_precharge": True,  "shared_taps": False},
    3: {"tap": 21e6 / 9, "divider": 0.5e6, "gate_from_mid": True,  "latched": True,
        "stacked_switch": True,  "well_precharge": True,  "shared_taps": True},
}

NMOS = "sky130_fd_pr/nfet_g5v0d10v5.sym"
PMOS = "sky130_fd_pr/pfet_g5v0d10v5.sym"
RES  = "sky130_fd_pr/res_xhigh_po_0p35.sym"


def segment_length(resistance):
    """Drawn length of a res_xhigh_po_0p35 segment, um."""
    return resistors.drawn_length(resistance)


# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

class Cell:
    def __init__(self):
        self.devices = []

    def nmos(self, name, drain, gate, source, body="VSS", width=SMALL_WIDTH, length=LENGTH):
        self.devices.append((name, NMOS, {"D": drain, "G": gate, "S": source, "B": body},
                             {"W": width, "L": length, "model": "nfet_g5v0d10v5"}))

    def pmos(self, name, drain, gate, source, body, width=SMALL_WIDTH, length=LENGTH):
        self.devices.append((name, PMOS, {"D": drain, "G": gate, "S": source, "B": body},
                             {"W": width, "L": length, "model": "pfet_g5v0d10v5"}))

    def resistor(self, name, upper, lower, length):
        self.devices.append((name, RES, {"P": upper, "M": lower, "B": "VSS"},
                             {"L": length, "model": "res_xhigh_po_0p35"}))

    def string(self, name, upper, lower, segments, length):
        """Segments in series from upper to lower, inner nodes name_1, name_2.

        Up to SEGMENTS_A_RESISTOR segments share one instance, which keeps a
        string of nine from OUT2 under the resistor's 5.0 V rating and the
        run time down.
        """
        sizes = [SEGMENTS_A_RESISTOR] * (segments // SEGMENTS_A_RESISTOR)
        if segments % SEGMENTS_A_RESISTOR:
            sizes.append(segments % SEGMENTS_A_RESISTOR)
        nodes = [upper] + [f"{name}_{index}" for index in range(1, len(sizes))] + [lower]
        for index, size in enumerate(sizes):
            self.resistor(f"R{name}{index + 1}", nodes[index], nodes[index + 1],
                          size * length)

    def inverter(self, name, input, output):
        self.pmos(f"MP{name}", output, input, "VDD", "VDD")
        self.nmos(f"MN{name}", output, input, "VSS")

    def nor(self, name, first, second, output):
        self.pmos(f"MPA{name}", f"{name}_P", first, "VDD", "VDD")
        self.pmos(f"MPB{name}", output, second, f"{name}_P", "VDD")
        self.nmos(f"MNA{name}", output, first, "VSS")
        self.nmos(f"MNB{name}", output, second, "VSS")

    def selector(self, name, output, first, second):
        """The higher of two nodes, from a self-bodied PMOS pair."""
        self.pmos(f"M{name}A", output, second, first, output)
        self.pmos(f"M{name}B", output, first, second, output)


def precharge(cell, gate_from_mid, well_precharge):
    """Bypasses from VDD, two NMOS in series beside nodes above 5.5 V (R13)."""
    # The upper gate GUP is the higher of VDD and OUT1. In off, OUT1 drains
    # ahead of the stage-3 nodes, so attempts 2 and 3 also hold GUP at or
    # above VMID, half of VOUT.
    if gate_from_mid:
        cell.selector("GUPL", "GUP_LOW", "VDD", "OUT1")
        cell.selector("GUP", "GUP", "GUP_LOW", "VMID")
    else:
        cell.selector("GUP", "GUP", "VDD", "OUT1")

    cell.nmos("MBYOUT1", "OUT1", "VDD", "VDD")
    high = ["OUT2", "VOUT", "A2", "B2", "A3", "B3"]

    # The n-wells otherwise come up a threshold behind the nodes they hold
    if well_precharge:
        cell.nmos("MBYNW1", "NW1", "VDD", "VDD")
        high += ["NW2", "NW3"]
    for node in high:
        middle = f"BY{node}"
        cell.nmos(f"MBYL{node}", middle, "VDD", "VDD")
        cell.nmos(f"MBYU{node}", node, "GUP", middle)


def p_well_taps(cell, taps, length, stacked):
    """P-wells 2 and 3 on switched taps of their stage inputs (R17)."""
    for well, stage_input in (("PW2", "OUT1"), ("PW3", "OUT2")):
        above, below = taps[well]
        bottom = f"{well}_OFF"
        cell.string(f"T{well}A", stage_input, well, above, length)
        cell.string(f"T{well}B", well, bottom, below, length)
        tap_switch(cell, well, bottom, stacked)


def tap_switch(cell, name, bottom, stacked):
    # With EN low the bottom rises to the stage input, past the gate
    # rating of one switch
    if stacked:
        cell.nmos(f"MSWU{name}", bottom, "VDD", f"{name}_SWITCH")
        cell.nmos(f"MSW{name}", f"{name}_SWITCH", "EN", "VSS")
    else:
        cell.nmos(f"MSW{name}", bottom, "EN", "VSS")


def shared_taps(cell, length):
    """P-wells 2 and 3 on one switched string from OUT2."""
    upper, lower, segments = SHARED_TAPS["PW3"], SHARED_TAPS["PW2"], SHARED_TAPS["segments"]
    cell.string("TPWA", "OUT2", "PW3", segments - upper, length)
    cell.string("TPWB", "PW3", "PW2_TAP", upper - lower, length)
    cell.string("TPWC", "PW2_TAP", "PW_OFF", lower, length)
    tap_switch(cell, "PW", "PW_OFF", True)

    # With the string open its taps rise to OUT2, above the stage-2
    # diffusions, so PW2 is let go by two NMOS in series rather than pulled
    # up into them
    cell.nmos("MSWUPW2", "PW2_TAP", "VDD", "PW2_SWITCH")
    cell.nmos("MSWLPW2", "PW2_SWITCH", "EN", "PW2")


def n_well_selectors(cell):
    """N-wells from the higher node of the next stage, in the well above."""
    cell.pmos("MNW1A", "NW1", "B2", "A2", "NW2")
    cell.pmos("MNW1B", "NW1", "A2", "B2", "NW2")
    cell.pmos("MNW2A", "NW2", "B3", "A3", "NW3")
    cell.pmos("MNW2B", "NW2", "A3", "B3", "NW3")
    cell.pmos("MNW3A", "NW3", "B3", "A3", "NW3")
    cell.pmos("MNW3B", "NW3", "A3", "B3", "NW3")


def comparator(cell, name, plus, minus, output):
    """PMOS pair on the shared bias, high when plus is above minus."""
    tail, mirror, raw = f"{name}_TAIL", f"{name}_MIRROR", f"{name}_RAW"
    cell.pmos(f"MT{name}", tail, "PBIAS", "VDD", "VDD", SENSE_WIDTH, SENSE_LENGTH)
    cell.pmos(f"MA{name}", mirror, plus, tail, "VDD", SENSE_WIDTH, SENSE_LENGTH)
    cell.pmos(f"MB{name}", raw, minus, tail, "VDD", SENSE_WIDTH, SENSE_LENGTH)
    cell.nmos(f"MC{name}", mirror, mirror, "VSS", "VSS", SENSE_WIDTH, SENSE_LENGTH)
    cell.nmos(f"MD{name}", raw, mirror, "VSS", "VSS", SENSE_WIDTH, SENSE_LENGTH)
    cell.inverter(f"{name}I1", raw, f"{name}_N")
    cell.inverter(f"{name}I2", f"{name}_N", output)


def wells_phase(cell, tap_length, divider_length, latched):
    """WELLS_OK once VDRV is good and the outputs are precharged (R16, R19)."""
    # Bias and dividers draw only while SENSE is high: with EN in attempt
    # 1, and from EN until WELLS_OK is latched in attempts 2 and 3
    sense = "SENSE" if latched else "EN"
    cell.pmos("MBIAS", "PBIAS", "PBIAS", "VDD", "VDD", SENSE_WIDTH, SENSE_LENGTH)
    cell.string("RBIAS", "PBIAS", "BIAS_OFF", BIAS_SEGMENTS,
                divider_length if latched else tap_length)
    cell.nmos("MSWBIAS", "BIAS_OFF", sense, "VSS")

    # A rail divider switched at its bottom floats its tap up to VDRV, and
    # the comparator, biased first, then reads the rail as good. Where the
    # sense is latched the switch is a PMOS at the top, so the tap rests at
    # VSS.
    above, below = RAIL_TAP
    if latched:
        cell.pmos("MSWRAIL", "RAIL_TOP", "SENSE_N", "VDRV", "VDD")
        cell.string("RRAILA", "RAIL_TOP", "RAIL_TAP", above, divider_length)
        cell.string("RRAILB", "RAIL_TAP", "VSS", below, divider_length)
    else:
        cell.string("RRAILA", "VDRV", "RAIL_TAP", above, divider_length)
        cell.string("RRAILB", "RAIL_TAP", "RAIL_OFF", below, divider_length)
        cell.nmos("MSWRAIL", "RAIL_OFF", sense, "VSS")

    above, below = REFERENCE_TAP
    cell.string("RREFA", "VREF", "REF_TAP", above, divider_length)
    cell.string("RREFB", "REF_TAP", "REF_OFF", below, divider_length)
    cell.nmos("MSWREF", "REF_OFF", sense, "VSS")

    comparator(cell, "RAIL", "RAIL_TAP", "VREF", "RAIL_GOOD")
    comparator(cell, "PRE", "VMID", "REF_TAP", "PRECHARGED")

    # Both found, with EN
    cell.pmos("MPNANDA", "OK_N", "EN", "VDD", "VDD")
    cell.pmos("MPNANDB", "OK_N", "RAIL_GOOD", "VDD", "VDD")
    cell.pmos("MPNANDC", "OK_N", "PRECHARGED", "VDD", "VDD")
    cell.nmos("MNNANDA", "OK_N", "EN", "NAND_1")
    cell.nmos("MNNANDB", "NAND_1", "RAIL_GOOD", "NAND_2")
    cell.nmos("MNNANDC", "NAND_2", "PRECHARGED", "VSS")
    if not latched:
        cell.inverter("OK", "OK_N", "WELLS_OK")
        return

    # Latch set by both found, reset while EN is low
    cell.inverter("FOUND", "OK_N", "FOUND")
    cell.inverter("ENB", "EN", "EN_N")
    cell.nor("LATCHQ", "EN_N", "LATCH_N", "WELLS_OK")
    cell.nor("LATCHN", "FOUND", "WELLS_OK", "LATCH_N")
    cell.nor("SENSE", "EN_N", "WELLS_OK", "SENSE")

    # Comparator outputs low while unbiased, so no inverter input floats
    cell.inverter("SENSEB", "SENSE", "SENSE_N")
    for name in ("RAIL", "PRE"):
        cell.nmos(f"MR{name}", f"{name}_RAW", "SENSE_N", "VSS")


def build(attempt):
    if attempt not in ATTEMPTS:
        raise ValueError(f"attempt {attempt!r} is not one of {ATTEMPTS}")
    options = ATTEMPT[attempt]
    tap_length = segment_length(options["tap"])
    divider_length = segment_length(options["divider"])
    cell = Cell()
    precharge(cell, options["gate_from_mid"], options["well_precharge"])
    if options["shared_taps"]:
        shared_taps(cell, tap_length)
    else:
        p_well_taps(cell, TAPS, tap_length, options["stacked_switch"])
    n_well_selectors(cell)
    wells_phase(cell, tap_length, divider_length, options["latched"])
    return cell, (tap_length, divider_length)


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

COLUMNS   = 8
PITCH_X   = 220
PITCH_Y   = 160


def kit_symbols():
    """Folder of the kit's xschem symbols under PDK_ROOT."""
    import os
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise SystemExit("well_bias.py: error: PDK_ROOT is not set")
    folder = Path(root) / pdk / "libs.tech" / "xschem"
    if not folder.is_dir():
        raise SystemExit(f"well_bias.py: error: no xschem symbols at {folder}")
    return folder


def attributes(name, parameters):
    model = parameters["model"]
    if model == "res_xhigh_po_0p35":
        return f"name={name}\nL={parameters['L']:.2f}\nmodel={model}\nspiceprefix=X\nmult=1"
    return (f"name={name}\nL={parameters['L']:g}\nW={parameters['W']:g}\nnf=1\nmult=1\n"
            f"ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            f"as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            f"pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            f"ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            f"sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X")


def schematic(cell, attempt, length):
    symbols = kit_symbols()
    pins = {}
    lines = []
    labels = 0
    lines.append(f"T {{well_bias    precharge, p-well taps, n-well selectors, wells phase}} "
                 f"0 -500 0 0 0.4 0.4 {{}}")
    lines.append(f"T {{generated by xschem/well_bias.py, attempt {attempt}; change the script "
                 f"and rerun it}} 0 -460 0 0 0.25 0.25 {{}}")
    options = ATTEMPT[attempt]
    lines.append(f"T {{taps and bias: res_xhigh_po_0p35 segments of L = {length[0]:.2f} um "
                 f"({options['tap'] / 1e6:g} MOhm); rail and reference dividers: "
                 f"L = {length[1]:.2f} um ({options['divider'] / 1e6:g} MOhm)}} "
                 f"0 -430 0 0 0.25 0.25 {{}}")

    for index, port in enumerate(PORTS):
        pin = "opin.sym" if port in OUTPUTS else "iopin.sym"
        lines.append(f"C {{{pin}}} -400 {-400 + 40 * index} 0 0 {{name=p{index + 1} "
                     f"lab={port}}}")

    for index, (name, symbol, nets, parameters) in enumerate(cell.devices):
        if symbol not in pins:
            pins[symbol] = pump_core.symbol_pins(symbol, symbols)
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(name, parameters)}}}")
        for pin, (dx, dy) in pins[symbol].items():
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx > 0 else 0} "
                         f"{{name=l{labels} lab={nets[pin]}}}")
    return pump_core.FILE_HEAD + "G {}\nK {}\nV {}\nS {}\nE {}\n" + "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Symbol
# --------------------------------------------------------------------------

WEST = ["VDD", "VSS", "EN", "VREF", "VDRV", "WELLS_OK", "PW2", "PW3", "NW1", "NW2"]


def symbol():
    return pump_core.symbol(PORTS, WEST, "xschem/well_bias.py", OUTPUTS)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the well_bias schematic and symbol.")
    parser.add_argument("--out", default=str(HERE), help="folder to write into")
    parser.add_argument("--attempt", type=int, default=CHOSEN,
                        help=f"well-bias attempt, one of {ATTEMPTS} (default {CHOSEN})")
    arguments = parser.parse_args(argv)
    if arguments.attempt not in ATTEMPTS:
        parser.error(f"--attempt {arguments.attempt} is not one of "
                     f"{', '.join(map(str, ATTEMPTS))}")

    cell, length = build(arguments.attempt)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "well_bias.sch").write_text(schematic(cell, arguments.attempt, length))
    (out / "well_bias.sym").write_text(symbol())
    print(f"well_bias.py: attempt {arguments.attempt}, {len(cell.devices)} devices, "
          f"segments L = {length[0]:.2f} um and {length[1]:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
