"""Body noise sources of res_xhigh_po"""

import math

import pytest

from gazlet.benches import models, noise

# Boltzmann constant, J/K
BOLTZMANN = 1.380649e-23

# Bench capacitor and resistor, about 300 kOhm into 1 pF
CAPACITANCE = 1e-12
WIDTH, LENGTH = 0.35, 40.0

# Bench voltage for the DC resistance
PROBE = 0.1


def kelvin(celsius):
    return celsius + 273.15


def ktc_deck(temp, remedy):
    """Return a deck of one res_xhigh_po into 1 pF, with .noise at the capacitor and a DC resistance run."""
    lines = [*models.header({"process": "tt", "temp": temp}, "kT/C through one res_xhigh_po"),
             "Vin in 0 dc 0 ac 1",
             f"X1 in out 0 {noise.MODEL} w={WIDTH} l={LENGTH}",
             f"C1 out 0 {CAPACITANCE:g}",
             f"Vprobe probe 0 {PROBE}",
             f"X2 probe 0 0 {noise.MODEL} w={WIDTH} l={LENGTH}",
             ".control",
             "set num_threads=1",
             "op",
             f"let resistance = {PROBE} / abs(i(vprobe))",
             "print resistance",
             "noise v(out) vin dec 50 1 1e9",
             "setplot noise1",
             "print onoise_spectrum[0]",
             "setplot noise2",
             "print onoise_total",
             ".endc",
             ".end"]
    text = "\n".join(lines) + "\n"
    return noise.add_body_noise(text) if remedy else text


@pytest.fixture(scope="module", params=[27, 85])
def runs(request, tmp_path_factory):
    """Run the kT/C deck at one temperature with and without the sources; return both outputs."""
    temp = request.param
    outputs = {}
    for remedy in (False, True):
        folder = tmp_path_factory.mktemp(f"ktc_{temp}_{'with' if remedy else 'without'}")
        print(f"running kT/C at {temp} C {'with' if remedy else 'without'} body noise", flush=True)
        outputs[remedy] = models.run(folder, "ktc", ktc_deck(temp, remedy))
    return temp, outputs


def test_body_without_sources_misses_ktc(runs):
    temp, outputs = runs
    expected = math.sqrt(BOLTZMANN * kelvin(temp) / CAPACITANCE)
    measured = models.figure(outputs[False], "onoise_total")
    print(f"{temp} C without sources: {measured * 1e6:.2f} uV rms against kT/C {expected * 1e6:.2f} uV", flush=True)
    assert measured < 0.1 * expected


def test_sources_give_ktc_within_5_percent(runs):
    temp, outputs = runs
    expected = math.sqrt(BOLTZMANN * kelvin(temp) / CAPACITANCE)
    measured = models.figure(outputs[True], "onoise_total")
    print(f"{temp} C with sources: {measured * 1e6:.2f} uV rms against kT/C {expected * 1e6:.2f} uV", flush=True)
    assert measured == pytest.approx(expected, rel=0.05)


def test_low_frequency_density_is_4ktr_of_the_dc_resistance(runs):
    """Compare the source with a second simulation, the DC resistance, tightly enough to catch 2x."""
    temp, outputs = runs
    resistance = models.figure(outputs[True], "resistance")
    expected = math.sqrt(4 * BOLTZMANN * kelvin(temp) * resistance)
    measured = models.figure(outputs[True], "onoise_spectrum[0]")
    print(f"{temp} C: {measured * 1e9:.2f} nV/rtHz at 1 Hz against 4kTR of {resistance / 1e3:.1f} kOhm", flush=True)
    assert measured == pytest.approx(expected, rel=0.02)


def test_body_resistance_has_no_temperature_coefficient(tmp_path):
    """Pin the ngspice behaviour that the noise model card relies on.

    The kit's resbody card asks for about -0.25 %/K, which would lower the body by 15 % from
    27 to 85 C. ngspice keeps it within 0.1 %, so the noise resistors take no coefficient either.
    """
    resistances = {}
    for temp in (27, 85):
        print(f"running the DC resistance at {temp} C", flush=True)
        folder = tmp_path / str(temp)
        folder.mkdir()
        output = models.run(folder, "dc", ktc_deck(temp, remedy=False))
        resistances[temp] = models.figure(output, "resistance")
    print(f"R(85 C) / R(27 C) = {resistances[85] / resistances[27]:.5f}", flush=True)
    assert resistances[85] / resistances[27] == pytest.approx(1.0, abs=0.001)


# Netlist cases for the source writer
SUBCIRCUIT = """* two bodies in a subcircuit
.subckt divider top bottom sub
XR1 top middle sub sky130_fd_pr__res_xhigh_po w=0.35
+ l=10
XR2 middle bottom sub sky130_fd_pr__res_xhigh_po w = 0.69 l = 5 mult=1
.ends
"""


def test_each_body_gets_its_source_inside_its_subcircuit():
    text = noise.add_body_noise(SUBCIRCUIT)
    lines = text.splitlines()
    assert lines[1] == noise.MODEL_LINE
    assert lines.index(".ends") > max(index for index, line in enumerate(lines) if line.startswith("F"))
    assert "Fnoise_1_R1 top middle Vnoise_1_R1 1" in lines
    assert "Fnoise_2_R2 middle bottom Vnoise_2_R2 1" in lines
    assert "(10-0.0592)" in text and "(5-0.0592)" in text
    assert "max(0.69-0.35,0)" in text and "max(0.69-0.69,0)" in text


def test_body_resistance_matches_the_kit_at_nominal_values():
    # Put the nominal sheet resistance and polysilicon bias in, as parameters_res_nom.spice has them
    expression = noise.body_resistance(0.35, 40)[1:-1]
    value = eval(expression, {"sw_sky130_fd_pr__res_xhigh_po_rs": 2000.0, "sw_polycd": 0.0, "max": max})
    assert value == pytest.approx(2000 * 39.9408 / (0.294 - 0.0672 * 0.34))


@pytest.mark.parametrize("text, message", [
    ("* title\nR1 a b 1k\n", "no sky130_fd_pr__res_xhigh_po"),
    ("", "empty"),
    ("* title\nXR1 a b sky130_fd_pr__res_xhigh_po w=0.35 l=10\n", "2 nodes"),
    ("* title\nXR1 a b s sky130_fd_pr__res_xhigh_po w=0.3x5 l=10\n", "plain number for w"),
    ("* title\nXR1 a b s sky130_fd_pr__res_xhigh_po w=0.35\n", "plain number for l"),
    ("* title\nXR1 a b s sky130_fd_pr__res_xhigh_po w=0.35 l=10 mult=2\n", "mult"),
    ("* title\nXR1 a b s sky130_fd_pr__res_xhigh_po w=0.35 l=10 junk\n", "unreadable"),
])
def test_unreadable_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        noise.add_body_noise(text)


def test_sources_are_not_added_twice():
    with pytest.raises(ValueError, match="already"):
        noise.add_body_noise(noise.add_body_noise(SUBCIRCUIT))
