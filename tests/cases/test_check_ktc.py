"""kT/C check of the OTA's hold capacitor"""

import math
import time

import pytest

from gazlet.checks import channel, ktc

# Tolerance case .noise rms, V
NOISE = 53e-6

# Small OTA netlist: the switch and a half with two hold units
SMALL = """* small OTA for the kT/C check
.subckt gazlet_azota_half in zero zero_bar hold vdd vss
Xhold_switch in zero zero_bar hold vdd vss gazlet_azota_switch
Xoutput_switch in zero zero_bar out vdd vss gazlet_azota_switch
Xhold[1] hold vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
Xhold[2] hold vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
.ends
.subckt gazlet_azota_switch in clk clkb out vdd vss
Xmain_nfet in clk out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ mult=1 m=1
Xmain_pfet in clkb out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
Xdummy_nfet_in in clkb in vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
Xdummy_pfet_out out clk out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
"""

# Sizes of the small netlist
SIZES = """switch_width = 0.84
switch_length = 0.15
switch_dummy_width = 0.42
mim_unit = 4.85
hold_units = 2
"""

# Small-signal run output as ngspice prints it
SMALL_SIGNAL = """level_hold = 8.999976e-01
hold_c = 1.202727e-12
hold_g = 7.716758e-05
onoise_total = 5.310179e-05
low_density = 1.325496e-08
"""

# Transient run output as ngspice prints it
TRANSIENT = """points = 9.205200e+04
samples = 4.000000e+03
mean_hold = 9.000012e-01
rms_transient = 5.810000e-05
rms_drawn = 5.816000e-05
"""


@pytest.fixture
def inputs(tmp_path):
    """Write the small netlist and its parameter file; return the options that point at them."""
    netlist, sizes = tmp_path / "small.spice", tmp_path / "small.toml"
    netlist.write_text(SMALL)
    sizes.write_text(SIZES)
    return ["--netlist", str(netlist), "--parameters", str(sizes), "--runs", str(tmp_path / "runs")]


# Comparison

@pytest.mark.parametrize("ratio, passed", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_transient_rms_on_either_side_of_the_tolerance(ratio, passed):
    verdict = ktc.compare(NOISE * ratio, NOISE)
    print(verdict.line, flush=True)
    assert verdict.passed is passed
    assert verdict.line.startswith("PASS" if passed else "FAIL")


def test_missed_corner_is_named_with_its_excess():
    line = ktc.compare(NOISE * 1.15, NOISE, corner="ff_cold").line
    print(line, flush=True)
    assert "at ff_cold" in line and "+15.0 %" in line and "5.0 points past the 10 % tolerance" in line


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_worst_corner_low_is_picked_in_either_order(order):
    ratios = {"tt": 1.05, "ss_hot": 0.85, "ff_cold": 1.12}
    verdicts, line = ktc.judge({name: (NOISE * ratios[name], NOISE) for name in order})
    print("\n".join(verdict.line for verdict in verdicts), line, sep="\n", flush=True)
    assert [verdict.passed for verdict in verdicts] == [ratios[name] == 1.05 for name in order]
    assert ktc.worst({name: (NOISE * ratios[name], NOISE) for name in order})[0] == "ss_hot"
    assert line == "worst corner ss_hot: transient/.noise 0.8500"


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_worst_corner_high_is_picked_in_either_order(order):
    ratios = {"tt": 0.97, "ss_hot": 1.02, "ff_cold": 1.08}
    verdicts, line = ktc.judge({name: (NOISE * ratios[name], NOISE) for name in order})
    print(line, flush=True)
    assert all(verdict.passed for verdict in verdicts)
    assert line == "worst corner ff_cold: transient/.noise 1.0800"


@pytest.mark.parametrize("transient, noise", [(float("nan"), NOISE), ("garbled", NOISE), (NOISE, 0.0),
                                              (NOISE, float("inf"))])
def test_garbled_comparison_is_refused(transient, noise):
    with pytest.raises(channel.InputError):
        ktc.compare(transient, noise)
    with pytest.raises(channel.InputError):
        ktc.worst({"tt": (transient, noise)})


def test_no_corner_is_refused():
    with pytest.raises(channel.InputError):
        ktc.worst({})


def test_ktc_of_one_picofarad_at_27_c():
    sigma = ktc.ktc(1e-12, {"name": "tt", "temp": 27})
    print(f"kT/C of 1 pF at 27 C: {sigma * 1e6:.3f} uV", flush=True)
    assert sigma == pytest.approx(64.37e-6, rel=1e-3)


# Figures

def test_small_signal_figures_are_read():
    found = ktc.small_signal_figures(SMALL_SIGNAL)
    assert found["c"] == pytest.approx(1.202727e-12) and found["noise"] == pytest.approx(5.310179e-05)


@pytest.mark.parametrize("old, new", [("hold_c = 1.202727e-12\n", ""),
                                      ("onoise_total = 5.310179e-05", "onoise_total = nan"),
                                      ("hold_g = 7.716758e-05", "hold_g = 7.716758e-05 S"),
                                      ("low_density = 1.325496e-08", "low_density = garbled"),
                                      ("level_hold = 8.999976e-01", "level_hold = 1.8")])
def test_garbled_small_signal_output_is_a_failed_simulation(old, new):
    with pytest.raises(channel.SimulationError):
        ktc.small_signal_figures(SMALL_SIGNAL.replace(old, new))


def test_negative_capacitance_is_refused():
    with pytest.raises(channel.InputError):
        ktc.small_signal_figures(SMALL_SIGNAL.replace("hold_c = 1.202727e-12", "hold_c = -1.202727e-12"))


@pytest.mark.parametrize("old, new", [("samples = 4.000000e+03", "samples = 3.999000e+03"),
                                      ("rms_transient = 5.810000e-05\n", ""),
                                      ("rms_drawn = 5.816000e-05", "rms_drawn = nan")])
def test_garbled_transient_output_is_a_failed_simulation(old, new):
    assert ktc.transient_figures(TRANSIENT, 4000)["transient"] == pytest.approx(5.81e-5)
    with pytest.raises(channel.SimulationError):
        ktc.transient_figures(TRANSIENT.replace(old, new), 4000)


# Netlist

def test_small_netlist_gives_its_switch_and_hold_sizes(tmp_path):
    sizes = tmp_path / "small.toml"
    sizes.write_text(SIZES)
    values = ktc.circuit(SMALL, "small", ktc.read_sizes(sizes))
    print(values, flush=True)
    assert values["hold_units"] == 2 and values["mim_unit"] == 4.85


@pytest.mark.parametrize("old, new, message", [
    ("Xhold[2] hold vss", "Xhold[2] hold_x vss", "units"),
    ("Xhold[2] hold vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85",
     "Xhold[2] hold vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4", "more than one"),
    ("Xhold[1] hold vss", "Xhold[1] hold vdd", "not to vss"),
    ("MF=1 m=1\nXhold[2]", "MF=2 m=1\nXhold[2]", "mf=2"),
    ("switch in clk clkb out vdd vss", "switch in clk out clkb vdd vss", "ports"),
    ("W=0.84 nf=1\n+ mult=1", "W=1 nf=1\n+ mult=1", "by 0.15 um"),
    (".subckt gazlet_azota_switch", ".subckt nokit_switch", "no .subckt")])
def test_netlist_other_than_the_parameter_file_is_refused(tmp_path, old, new, message):
    sizes = tmp_path / "small.toml"
    sizes.write_text(SIZES)
    assert old in SMALL
    with pytest.raises(channel.InputError, match=message):
        ktc.circuit(SMALL.replace(old, new), "small", ktc.read_sizes(sizes))


def test_decks_repeat_the_units_and_set_the_source(tmp_path):
    sizes = tmp_path / "small.toml"
    sizes.write_text(SIZES)
    values = ktc.circuit(SMALL, "small", ktc.read_sizes(sizes))
    corner = channel.read_corners(ktc.LIMITS, names=["ss_hot"])[0]
    small_signal = ktc.small_signal_deck(corner, tmp_path / "small.spice", values)
    transient = ktc.transient_deck(corner, tmp_path / "small.spice", values, 60e-6, 20e-6, 4000)
    print("\n".join(transient), flush=True)
    assert sum(line.startswith("Xhold_") for line in small_signal) == values["hold_units"]
    assert "Xhold_1 hold 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85" in small_signal
    assert "Vsample in level dc 0 trrandom(2 2e-05 0 6e-05 0)" in transient
    assert "tran 2e-05 0.08004 0 1e-06" in transient and "set num_threads=1" in transient
    assert f".option seed={ktc.SEED}" in transient and ".temp 85" in transient
    assert any(line.startswith("noise v(hold) vlevel dec 20 1000 1e+12") for line in small_signal)


# Command line

def test_missing_netlist_exits_with_2(tmp_path, inputs):
    assert ktc.main([*inputs, "--netlist", str(tmp_path / "none.spice")]) == 2


def test_missing_parameter_file_exits_with_2(tmp_path, inputs):
    assert ktc.main([*inputs, "--parameters", str(tmp_path / "none.toml")]) == 2


def test_garbled_parameter_file_exits_with_2(tmp_path, inputs):
    sizes = tmp_path / "garbled.toml"
    sizes.write_text(SIZES.replace("hold_units = 2", "hold_units = 'two'"))
    assert ktc.main([*inputs, "--parameters", str(sizes)]) == 2


@pytest.mark.parametrize("extra", [["--corners", "nokit"], ["--samples", "many"], ["--samples", "10"]])
def test_unusable_option_exits_with_2(inputs, extra):
    assert ktc.main([*inputs, *extra]) == 2


@pytest.mark.parametrize("old, new", [("hold_c = 1.202727e-12\n", ""),
                                      ("onoise_total = 5.310179e-05", "onoise_total = nan"),
                                      ("hold_g = 7.716758e-05", "hold_g = 7.7e-05 garbled")])
def test_garbled_ngspice_output_exits_with_2(monkeypatch, inputs, old, new):
    monkeypatch.setattr(channel, "run", lambda *arguments: SMALL_SIGNAL.replace(old, new))
    assert ktc.main([*inputs, "--corners", "tt"]) == 2


@pytest.mark.parametrize("rms, status", [(5.81e-5, 0), (5.9e-5, 1)])
def test_check_exits_with_the_verdict_of_its_corners(monkeypatch, capsys, inputs, rms, status):
    """Feed both runs printed figures: 58.1 uV is 9.4 % above the .noise rms, 59 uV 11.1 %."""
    def printed_figures(folder, name, lines):
        return TRANSIENT.replace("5.810000e-05", f"{rms:e}") if name == "transient" else SMALL_SIGNAL

    monkeypatch.setattr(channel, "run", printed_figures)
    assert ktc.main([*inputs, "--corners", "ss_hot,tt"]) == status
    printed = capsys.readouterr().out
    print(printed, flush=True)
    assert ("FAIL kT/C source at tt" in printed) is bool(status)
    assert "worst corner ss_hot" in printed


def test_missing_ngspice_exits_with_2(monkeypatch, tmp_path, inputs):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert ktc.main([*inputs, "--corners", "tt"]) == 2


def test_ota_hold_capacitor_at_tt(azota_build, tmp_path):
    """Run the check on the OTA netlist at tt, with its 4000 samples."""
    start = time.monotonic()
    netlist = azota_build / "spice" / "gazlet_azota.spice"
    status = ktc.main(["--corners", "tt", "--runs", str(tmp_path), "--netlist", str(netlist)])
    print(f"kT/C check exited with {status} after {time.monotonic() - start:.0f} s", flush=True)
    assert status == 0


def test_noise_of_an_ideal_resistor_is_ktc(tmp_path):
    """Integrate .noise of a 13 kOhm resistor onto the 24 hold units over the check's sweep, against kT/C."""
    corner = channel.read_corners(ktc.LIMITS, names=["tt"])[0]
    per_decade, start, stop = ktc.SWEEP
    units = [f"Xhold_{index} hold 0 {channel.MIM} W=4.85 L=4.85" for index in range(1, 25)]
    lines = [*channel.header(corner, "ideal resistor onto the hold units"),
             "Vlevel level 0 dc 0.9 ac 1", "Rswitch level hold 13k", *units, "Iprobe 0 hold dc 0 ac 0"]
    commands = ["op", "alter iprobe acmag = 1", "alter vlevel acmag = 0",
                f"ac lin 1 {ktc.PROBE_FREQUENCY:g} {ktc.PROBE_FREQUENCY:g}",
                f"let hold_c = imag(1 / v(hold)) / {2 * math.pi * ktc.PROBE_FREQUENCY:.9g}", "print hold_c",
                "alter iprobe acmag = 0", "alter vlevel acmag = 1",
                f"noise v(hold) vlevel dec {per_decade} {start:g} {stop:g}", "print onoise_total"]
    print("running .noise of an ideal resistor onto the hold units at tt", flush=True)
    output = channel.run(tmp_path, "ideal", lines + channel.control(*commands))
    capacitance = channel.figure(output, "hold_c")
    noise = channel.figure(output, "onoise_total")
    expected = ktc.ktc(capacitance, corner)
    print(f"C {capacitance * 1e12:.4f} pF, .noise {noise * 1e6:.3f} uV, kT/C {expected * 1e6:.3f} uV", flush=True)
    assert noise == pytest.approx(expected, rel=0.01)
