import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the model package sits at the project's root
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

KIT = "sky130"
LEAF_CELLS = ["bias", "cml_rx", "ilfd", "spd", "order", "cp", "lpf", "qtrim_dac", "qdet",
              "cml2cmos", "tspc_div32", "coil_pi"]
ILFD_FILES = ["pierce_core", "cap_bank", "inj_gm", "ilfd"]
TOP = ROOT / "cells" / "malquad_top.spice"
BEHAVIOURAL = ROOT / "benches" / "bringup" / "behavioural.spice"

# corners of the locked limits; the band end where each corner's bank is tightest
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "nom", "f_in": 4.0e9},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "high", "f_in": 4.1e9},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "low", "f_in": 3.9e9},
}

# the stimulus of every deck
AIN_VPPD = 0.2
INPUT_CM = 0.9
T_STEP = 5e-12

# at ff and -40 C the whole deck's operating point can fail both gmin and source stepping; ngspice
# then finds it by a transient from rest, 10 us long by default, which ran over 15 minutes with the
# cores running before it was stopped. 100 ns in 0.5 ns steps settles the bias and the preset in
# about a minute
CONTROL_SETUP = "set num_threads=1\noptran 1 1 1 0.5n 100n 0"
KICK = "10m"

# the transient decks factor with KLU. ngspice hands pivrel to KLU as its pivoting tolerance; at the
# default 1e-3 KLU stopped the decks that hold the extracted ilfd at their first time points, and at
# 1e-8 it starts them (doc/failures.md). Never in a deck with .noise, which KLU does not run
KLU = ".options klu pivrel=1e-8"


class BenchError(Exception):
    pass


class Setup:
    def __init__(self, args):
        self.under_signoff = "SIGNOFF_HEADER" in os.environ or "SIGNOFF_NETLIST" in os.environ
        self.bringup = bool(args.bringup)
        kit = args.kit or os.environ.get("SIGNOFF_KIT", KIT)
        if kit != KIT:
            raise BenchError(f"kit '{kit}' is not supported: Malquad's cells are drawn for {KIT} only")
        self.corner = os.environ.get("SIGNOFF_CORNER") or args.corner
        if self.corner not in CORNERS:
            raise BenchError(f"unknown corner '{self.corner}' (known: {', '.join(CORNERS)})")
        self.spec = dict(CORNERS[self.corner])
        if getattr(args, "temp", None) is not None and not self.under_signoff:
            self.spec["temp"] = args.temp
        if self.under_signoff:
            self.header = self._read_env_file("SIGNOFF_HEADER")
            self.netlist = self._read_env_file("SIGNOFF_NETLIST")
            self.spec["vdd"] = float(os.environ.get("SIGNOFF_VDD", self.spec["vdd"]))
            self.spec["temp"] = float(os.environ.get("SIGNOFF_TEMP", self.spec["temp"]))
            process = os.environ.get("SIGNOFF_PROCESS", self.spec["process"])
            if process != self.spec["process"]:
                raise BenchError(f"corner {self.corner} has process {process}, expected {self.spec['process']}")
            self.rundir = Path(os.environ.get("SIGNOFF_DIR", "."))
            if args.bringup:
                raise BenchError("--bringup is a standalone run; it cannot stand in for cells under signoff")
        else:
            self.header = self._kit_header()
            self.netlist = self._cell_netlist(args.bringup)
            self.rundir = Path(args.rundir or ROOT / "build" / "loop" / self.corner)
        if "sky130" not in self.header:
            raise BenchError("the header names no sky130 models")
        for cell in LEAF_CELLS:
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", self.netlist, re.M | re.I):
                raise BenchError(f"the netlist has no subcircuit {cell}")
        self.rundir.mkdir(parents=True, exist_ok=True)
        self.top = TOP.read_text()

    @staticmethod
    def _read_env_file(name):
        path = os.environ.get(name)
        if not path:
            raise BenchError(f"${name} is not set")
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise BenchError(f"${name} ({path}) cannot be read: {error.strerror}") from None
        if not text.strip():
            raise BenchError(f"${name} ({path}) is empty")
        return text

    def _kit_header(self):
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set: the kit is taken from $PDK_ROOT")
        pdk = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not pdk.is_file():
            raise BenchError(f"the kit's model library {pdk} is missing")
        s = self.spec
        # a standalone run takes the kit's plain section; res and cap follow the process there
        return (f"* {self.corner}\n.lib {pdk} {s['process']}\n.temp {s['temp']}\n.param vdd={s['vdd']}\n")

    @staticmethod
    def _cell_netlist(bringup):
        stand_ins = {}
        if bringup:
            text = BEHAVIOURAL.read_text()
            for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I):
                stand_ins[match.group(1).lower()] = match.group(0)
            helpers = [name for name in stand_ins if name not in LEAF_CELLS]
        parts = []
        for cell in LEAF_CELLS:
            if cell in (bringup or []):
                if cell not in stand_ins:
                    raise BenchError(f"no behavioural stand-in for {cell}")
                parts.append(stand_ins[cell])
                continue
            files = ILFD_FILES if cell == "ilfd" else [cell]
            for name in files:
                path = ROOT / "cells" / f"{name}.spice"
                if not path.is_file():
                    raise BenchError(f"cell file {path} is missing")
                parts.append(path.read_text())
        if bringup:
            parts.extend(stand_ins[name] for name in helpers)
        return "\n".join(parts)


def deck_head(setup, title):
    return "\n".join([
        title,
        setup.header,
        setup.netlist,
        setup.top,
        f".param vdd={setup.spec['vdd']}",
        f".temp {setup.spec['temp']}",
        # the behavioural stand-ins have ideal switches whose edges trap rings on
        f".options method={'gear' if setup.bringup else 'trap'}",
        "",
    ])


def schematic_devices(setup):
    """the schematic sub-circuits of ilfd that the netlist does not hold. The extraction is flat, so the
    model's fits, which drive one switch or one core's M1 from ideal sources, take these devices from
    the schematic that LVS matches to the drawn ones; the tanks' capacitance still comes from the
    extracted block's own runs"""
    parts = []
    for name in ILFD_FILES[:-1]:
        if re.search(rf"^\s*\.subckt\s+{name}\s", setup.netlist, re.M | re.I):
            continue
        path = ROOT / "cells" / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"cell file {path} is missing")
        parts.append(path.read_text())
    return "\n".join(parts)


def fit_head(setup, title):
    """deck_head with the schematic devices the fits instantiate"""
    return deck_head(setup, title) + schematic_devices(setup) + "\n"


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]

