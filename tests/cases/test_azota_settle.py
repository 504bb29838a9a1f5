"""Nulling time constant against Chold/gm_null"""

import re
import tomllib
from pathlib import Path

import pytest

from gazlet import schematics
from gazlet.benches import models

# Tolerance of the comparison. The bench's time constant also carries the capacitance of
# half_out and the hold switch, a few percent of Chold.
ROOT = Path(__file__).resolve().parents[2]
TOLERANCE = 0.15

# Operating point of half a while it nulls, and one MiM unit driven at 1 MHz
HAND = """Xdut inp out out clk ibias vdd 0 {phases} hold_a hold_b gazlet_azota
Vdd vdd 0 {{vdd}}
Vinp inp 0 0.9
Ibias vdd ibias 5u
Vclk clk 0 0
Cload out 0 10p
Vunit unit 0 dc 0 ac 1
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} MF=1
.control
set num_threads=1
op
let gm_null = @m.xdut.xhalf_a.xnull_hold.msky130_fd_pr__nfet_01v8[gm]
print gm_null
ac lin 1 1meg 1meg
let unit_capacitance = -imag(i(vunit)) / (2 * pi * 1e6)
print unit_capacitance
.endc
.end
"""
PHASES = ("amplify_a amplify_a_bar amplify_b amplify_b_bar zero_a zero_a_bar zero_b zero_b_bar "
          "select_a select_a_bar select_b select_b_bar")


def corner_table(name):
    limits = tomllib.loads((ROOT / "signoff/azota.limits.toml").read_text())
    return next(entry for entry in limits["corner"] if entry["name"] == name)


def figures(output, names):
    """Return the named figures printed as name = value; fail on a missing one."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no value for {missing}"
    return found


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot", "ff_cold"])
def test_time_constant_matches_hold_over_gm(azota_build, tmp_path, corner_name):
    """Hold the settle bench's time constants at a corner to Chold/gm_null within 15 %."""
    corner = corner_table(corner_name)
    netlist = azota_build / "spice/gazlet_azota.spice"
    parameters = schematics.read_parameters(schematics.BLOCKS / "azota.toml")

    # Run the settle bench as signoff would, with the models and the cell in front
    print(f"running the settle bench at {corner_name}")
    bench = (azota_build / "bench/azota_settle.sp").read_text()
    text = "\n".join([*models.header(corner, "settle bench"), f".include {netlist}", bench])
    folder = tmp_path / "bench"
    folder.mkdir()
    measured = figures(models.run(folder, "settle", text), ["tau_a_us", "tau_b_us", "time_constants"])

    # Work out Chold/gm_null from the operating point and one MiM unit
    print(f"running the operating point and one MiM unit at {corner_name}")
    text = "\n".join([*models.header(corner, "nulling time constant"), f".include {netlist}",
                      HAND.format(phases=PHASES, unit=parameters["mim_unit"])])
    hand = figures(models.run(tmp_path, "hand", text), ["gm_null", "unit_capacitance"])
    hold = parameters["hold_units"] * hand["unit_capacitance"]
    expected_us = 1e6 * hold / hand["gm_null"]
    print(f"{corner_name}: Chold {hold * 1e12:.3f} pF, gm_null {hand['gm_null'] * 1e6:.3f} uS, Chold/gm_null "
          f"{expected_us:.3f} us; bench {measured['tau_a_us']:.3f} and {measured['tau_b_us']:.3f} us, "
          f"{measured['time_constants']:.1f} time constants")

    # Compare both halves
    for half in ("tau_a_us", "tau_b_us"):
        assert measured[half] == pytest.approx(expected_us, rel=TOLERANCE), half
    assert hold >= 1e-12
