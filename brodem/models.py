"""Model header and leaf netlist for runs made outside signoff (plots and sweeps at tt)."""

import glob
import os

from .deck import ROOT

CELLS = ["bias", "slicer", "steer", "trimdac", "ota", "intcap", "core", "pulsegen", "decide"]


def typical_header(vdd=1.2, temp=27):
    """The kit's typical models from libs.tech/combined, as signoff loads them."""
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined")
    if not os.path.isdir(kit):
        raise FileNotFoundError(f"no sky130A models under {kit}")
    parts = [f"continuous/{name}.spice" for name in (
        "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
        "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    parts += ["corners/tt.spice", "corners/tt/specialized_cells.spice",
              "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(kit, part)}" for part in parts]
    lines += [".option method=gear reltol=1e-4 klu", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def leaf_netlist(folder):
    """Every leaf block in one file, as signoff hands a command bench its netlist."""
    path = os.path.join(folder, "cells.spice")
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        for name in CELLS:
            with open(os.path.join(ROOT, "cells", f"brodem_{name}.spice")) as cell:
                handle.write(cell.read() + "\n")
    return path


def missing_cells():
    present = {os.path.basename(path) for path in glob.glob(os.path.join(ROOT, "cells", "brodem_*.spice"))}
    return [name for name in CELLS if f"brodem_{name}.spice" not in present]
