"""Kit models for the project's own ngspice runs"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from gazlet import tech

# Model folder below PDK_ROOT
MODELS = f"{tech.PROCESS}/libs.tech/combined"

# Model files of the continuous set, after the corner's parameter files
KINDS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")

# Kit's ngspice start-up file, inside the model folder
SPINIT = "spinit"

# Parameters that switch Monte Carlo off, as signoff sets them
PARAMETERS = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"


def kit_models():
    """Return the kit's combined model folder under PDK_ROOT, which must be set."""
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("set PDK_ROOT to the folder that holds sky130A")
    return Path(os.environ["PDK_ROOT"]) / MODELS


def header(corner, title):
    """Return the model lines of a corner, as signoff includes them, under a title line.

    corner takes the keys of a [[corner]] table in a limits file: process and temp, and res, cap
    and vdd where the corner names them. A corner without res and cap takes the nominal resistors
    and capacitors, as signoff does at tt. With vdd, the lines set the {vdd} parameter of a bench.
    """
    models = kit_models()
    continuous = models / "continuous"
    process, temp = corner["process"], corner["temp"]
    res, cap = corner.get("res"), corner.get("cap")
    if (res is None) != (cap is None):
        raise ValueError(f"corner {corner!r} names one of res and cap but not the other")
    rescap = f"res_{res}__cap_{cap}" if res else "res_typical__cap_typical"

    # Corner parameters, then the models, then the corner's model cards
    lines = [f"* {title} at {process}, {temp} C",
             PARAMETERS,
             f".include {continuous}/parameters_fet_{process}.spice",
             f".include {continuous}/parameters_res_{res or 'nom'}.spice",
             f".include {continuous}/parameters_cap_{cap or 'nom'}.spice"]
    lines += [f".include {continuous}/models_{kind}.spice" for kind in KINDS]
    lines += [f".include {models}/corners/{process}.spice",
              f".include {models}/corners/{process}/specialized_cells.spice",
              f".include {models}/rescap/{rescap}.spice",
              f".include {models}/rescap/{rescap}__lin.spice",
              ".option seed=1",
              f".temp {temp}"]
    if "vdd" in corner:
        lines.append(f".param vdd={corner['vdd']}")
    return lines


def spiceinit(folder):
    """Copy the kit's ngspice start-up file into a run folder as .spiceinit; return its path.

    The file selects the hsa compatibility mode, which signoff's run logs report too. Without it
    the held step of the 2 um switch at ss, 85 C read 3.6 uV less than in signoff's run of the
    same deck.
    """
    path = Path(folder) / ".spiceinit"
    shutil.copyfile(kit_models() / SPINIT, path)
    return path


def run(folder, name, text):
    """Write a deck as NAME.sp in a run folder, run ngspice on it there, and return its output.

    The folder gets the kit's start-up file first. A non-zero exit raises RuntimeError with the
    end of the output.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def figure(output, name):
    """Return the value that ngspice printed once as 'name = value'; refuse a missing or garbled one."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise RuntimeError(f"ngspice printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise RuntimeError(f"ngspice printed {name} = {found[0]!r}, not a number") from error
    if not math.isfinite(value):
        raise RuntimeError(f"ngspice printed {name} = {found[0]}")
    return value
