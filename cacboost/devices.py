# --------------------------------------------------------------------------
# devices.py    square-law figures of the kit switches per corner
# --------------------------------------------------------------------------

import dataclasses
import functools
import json
import math
import pathlib
import re

FIGURES = pathlib.Path(__file__).with_name("device_figures.json")

# Switch sizes of pump_stage at which the figures were fitted
NMOS_WIDTH = 8.0
PMOS_WIDTH = 16.0
LENGTH     = 0.5

# Diode-connected NMOS that a classic chain may use, with the least drawn
# width per finger and length, um. The 1.8 V devices keep the least of the
# kit model bins, except that the kit's KLayout deck holds every lvtn gate
# to 0.35 um (poly.1b) though the lvt bins reach 0.15 um.
DIODES = {
    "nfet_g5v0d10v5": (0.42, 0.5),
    "nfet_01v8":      (0.42, 0.15),
    "nfet_01v8_lvt":  (0.42, 0.35),
}

# The thick-oxide diode takes the NMOS switch figures of the stage
STAGE_DIODE = "nfet_g5v0d10v5"


class ModelError(ValueError):
    """An input that the cacboost model refuses, or figures it cannot read."""


# --------------------------------------------------------------------------
# Corner names
# --------------------------------------------------------------------------

# A corner is named process_temperature_supply, such as ff_cold_3v0; tt
# alone is the typical corner at room temperature and 3.3 V
PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 125.0}
TYPICAL      = ("tt", 27.0, 3.3)
CORNER_NAME  = re.compile(r"^(tt|ss|ff|sf|fs)_(cold|room|hot)_(\d)v(\d)$")


def parse_corner(name):
    """Process, temperature and supply that a corner name gives."""
    if name == "tt":
        return TYPICAL
    match = CORNER_NAME.match(name) if isinstance(name, str) else None
    if not match:
        raise ModelError(f"corner {name!r} is not tt or process_temperature_supply, such "
                         f"as ff_cold_3v0, with a process of {', '.join(PROCESSES)}, a "
                         f"temperature of {', '.join(TEMPERATURES)} and a supply such as 3v6")
    process, temperature, volts, tenths = match.groups()
    return process, TEMPERATURES[temperature], int(volts) + int(tenths) / 10


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Transistor:
    gain:      float   # A/V2 per square, saturation fit
    threshold: float   # V at zero body bias, magnitude
    body:      float   # body-effect coefficient, V^0.5
    potential: float   # surface potential 2 phi_F, V

    def threshold_at(self, reverse):
        """Threshold magnitude with the body `reverse` volts behind the source."""
        # A forward body is held at -0.4 V, where the junction would conduct
        reverse = max(reverse, -0.4)
        return self.threshold + self.body * (math.sqrt(self.potential + reverse)
                                             - math.sqrt(self.potential))

    def on_resistance(self, width, length, drive, reverse=0.0):
        """Triode resistance near zero drain-source voltage."""
        overdrive = drive - self.threshold_at(reverse)
        if overdrive <= 0:
            return math.inf
        return 1.0 / (self.gain * width / length * overdrive)


@dataclasses.dataclass(frozen=True)
class Process:
    name:          str
    temperature:   float
    vdd:           float
    nmos:          Transistor
    pmos:          Transistor
    top_per_width: float   # F per um of switch width on a stage top node
    capacitance_scale: float = 1.0   # MIM capacitance against tt
    diodes:        tuple = ()        # (device, Transistor) of the 1.8 V diodes
    driver_per_width: float = math.nan   # F per um of last-inverter width, driver chains
    resistor_scale: float = 1.0      # res_xhigh_po against its nominal sheet, before temperature

    def diode(self, device):
        """Figures of a classic chain's diode device."""
        if device == STAGE_DIODE:
            return self.nmos
        for name, figures in self.diodes:
            if name == device:
                return figures
        raise ModelError(f"corner {self.name} holds no figures for the diode {device!r}; "
                         f"it holds {', '.join([STAGE_DIODE] + [name for name, _ in self.diodes])}"
                         f"; python3 -m cacboost.device_fit fits them")


def _transistor(entry, where):
    try:
        figures = Transistor(float(entry["gain"]), float(entry["threshold"]),
                             float(entry["body"]), float(entry["potential"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{where}: unreadable transistor figures ({error})") from None
    if figures.gain <= 0 or figures.threshold <= 0 or figures.potential <= 0:
        raise ModelError(f"{where}: gain, threshold and potential must be positive")
    return figures


def process(corner="tt", path=FIGURES):
    """Device figures of one corner, as fitted by cacboost.device_fit.

    A corner that the file does not hold takes the figures of the fitted
    corner of the same process and temperature, at its own supply.
    """
    path = pathlib.Path(path)
    try:
        stamp = path.stat().st_mtime_ns
    except OSError as error:
        raise ModelError(f"cannot read device figures {path}: {error}") from None
    return _process(corner, path, stamp)


@functools.lru_cache(maxsize=64)
def _process(corner, path, stamp):
    try:
        table = json.loads(path.read_text())
        entry = table["corners"][corner]
    except OSError as error:
        raise ModelError(f"cannot read device figures {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not valid JSON ({error})") from None
    except KeyError:
        return _resolved(corner, table, path, stamp)
    except TypeError:
        raise ModelError(f"{path}: no corner table") from None
    where = f"{path}, corner {corner}"
    try:
        top = float(entry["top_per_width"])
        driver = float(entry["driver_per_width"])
        scale = float(entry["capacitance_scale"])
        sheet = float(entry["resistor_scale"])
        temperature = float(entry["temperature"])
        vdd = float(entry["vdd"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{where}: unreadable corner figures ({error})") from None
    for name, value in (("top_per_width", top), ("driver_per_width", driver),
                        ("capacitance_scale", scale), ("resistor_scale", sheet)):
        if not value > 0:
            raise ModelError(f"{where}: {name} must be positive, not {value!r}")
    return Process(corner, temperature, vdd, _transistor(entry.get("nmos"), f"{where}, nmos"),
                   _transistor(entry.get("pmos"), f"{where}, pmos"), top, scale,
                   _diodes(entry.get("diodes", {}), where), driver, sheet)


def _diodes(table, where):
    """The diodes table of a corner, in the order of DIODES."""
    if not isinstance(table, dict):
        raise ModelError(f"{where}: the diodes entry is not a table of devices")
    unknown = [name for name in table if name not in DIODES or name == STAGE_DIODE]
    if unknown:
        raise ModelError(f"{where}: diodes holds {', '.join(unknown)}; it may hold "
                         f"{', '.join(name for name in DIODES if name != STAGE_DIODE)}")
    return tuple((name, _transistor(table[name], f"{where}, diode {name}"))
                 for name in DIODES if name in table)


def corners(path=FIGURES):
    """Names of the corners that the figures file holds."""
    try:
        return tuple(json.loads(pathlib.Path(path).read_text())["corners"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"cannot read the corners of {path}: {error}") from None


def _resolved(corner, table, path, stamp):
    """Figures of a corner not fitted, from its process and temperature."""
    process_name, temperature, vdd = parse_corner(corner)
    fitted = table.get("corners", {}) if isinstance(table, dict) else {}
    for name in fitted:
        try:
            same = parse_corner(name)[:2] == (process_name, temperature)
        except ModelError:
            continue
        if same:
            return dataclasses.replace(_process(name, path, stamp), name=corner, vdd=vdd)
    raise ModelError(f"{path}: no figures for corner {corner!r}, nor for {process_name} at "
                     f"{temperature:g} C; it holds {', '.join(fitted) or 'none'}")
