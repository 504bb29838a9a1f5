"""gm/ID tables, ENC hand formula and input-device sizing"""

import json
import math
import re

import pytest

from gazlet.benches import models
from gazlet.sizing import chain, device, tables

# Chain of the plan's ideal-element check: Cf, Rf*Cf, Cc, Rs/Rc, tau, at 85 C
CHECK_CF, CHECK_DECAY, CHECK_CC, CHECK_RS_RC, CHECK_TAU = 200e-15, 2e-6, 0.55e-12, 2.72, 30e-9
CHECK_TEMPERATURE = 358.15

# Chain of the sizing table: Cc 0.6 pF, Rs/Rc 3.2, Rs/Rb 0.3
CF, DECAY, CC, RS_RC, RS_RB, TAU = 0.2e-12, 2e-6, 0.6e-12, 3.2, 0.3, 30e-9

# Bare input device of the .noise comparison
CDET, CURRENT = 5e-12, 100e-6

# Noiseless feedback resistor of the .noise bench, and its test charge
BENCH_RF = 1e9
CHARGE = 1e-15

# Table point of the gm check: nfet at tt, L = 0.15 um, |VGS| = 0.6 V, and the gate step either side
GM_LENGTH, GM_GATE, GM_STEP = 0.15, 0.6, 0.005

# Segments of the 10 MOhm Rf, 0.35 um wide, as the review counted them
SEGMENTS, SEGMENT_WIDTH, SEGMENT_LENGTH = 20, 0.35, 68.0


def kelvin(corner_name):
    return tables.kelvin(tables.corners()[corner_name])


@pytest.fixture(scope="session")
def nfet():
    """Return the nfet tables of every corner, building them under build/sizing if missing."""
    print("loading the nfet tables, building any that are missing", flush=True)
    return {name: tables.table("nfet", name) for name in tables.corners()}


@pytest.fixture(scope="session")
def resistors():
    return chain.Resistors.from_ratios(CF, DECAY, CC, TAU, RS_RC, RS_RB)


def test_gm_matches_an_operating_point_run(nfet, tmp_path):
    """Compare the table's gm with the slope of the drain current of one device, from operating points either side."""
    table = nfet["tt"]
    position = tables.GATES.index(GM_GATE)
    curve = table.curves[GM_LENGTH]
    expected = curve["gm_id"][position] * curve["density"][position] * tables.WIDTH

    # Run one device at the gate voltage either side of the table point
    model = tables.DEVICES["nfet"]
    lines = [*models.header(table.corner, "gm of one nfet from a sweep of three operating points"),
             "Vgate gate 0 0",
             f"Vdrain drain 0 {tables.DRAIN:g}",
             f"X1 drain gate 0 0 {model} w={tables.WIDTH:g} l={GM_LENGTH:g}",
             ".control", "set num_threads=1",
             f"dc vgate {GM_GATE - GM_STEP:g} {GM_GATE + GM_STEP:g} {GM_STEP:g}",
             "let current = -i(vdrain)",
             f"let gm_slope = (current[2] - current[0]) / {2 * GM_STEP:g}",
             "print gm_slope",
             ".endc", ".end"]
    print(f"running one nfet at {GM_GATE} V +- {GM_STEP * 1e3:g} mV, L = {GM_LENGTH} um, tt", flush=True)
    measured = models.figure(models.run(tmp_path, "gm", "\n".join(lines) + "\n"), "gm_slope")
    print(f"gm: table {expected * 1e3:.4f} mS, operating points {measured * 1e3:.4f} mS", flush=True)
    assert measured == pytest.approx(expected, rel=0.02)


def bare_device_deck(corner, sized):
    """Return a .noise and pulse bench of the sized device as a charge amplifier with CR-RC weighting.

    Ideal sources stand in for the cascode and load: a current-controlled current source copies
    the device's drain current, less the bias, into a 10 pF node. Rf is noiseless, so the device
    is the only noise source. Its transconductance sets the loop's crossover near 150 MHz, well
    below the right-half-plane zero of its own Cgd, which a memoryless current sense put inside
    the loop. ngspice's default current tolerance is a thousandth of the 100 uA drain current,
    which left the preamplifier's step 16 % off, so the bench tightens it.
    """
    unit = 1e-12
    return [*models.header(corner, "bare input device with CR-RC weighting"),
            f"Iin 0 in dc 0 ac 1 pulse(0 {CHARGE / 1e-9:g} 1n 10p 10p 990p 1)",
            f"Cdet in 0 {CDET:g}",
            f"X1 drain in 0 0 {tables.DEVICES['nfet']} w={sized.width:.4f} l={sized.length:g}",
            f"Vdrain drain 0 {tables.DRAIN:g}",
            f"Ibias 0 drain {sized.current:g}",
            "Fsense 0 pre Vdrain 100",
            "Rload pre 0 10meg noisy=0",
            "Cload pre 0 10p",
            f"Cf in pre {CF:g}",
            f"Rf in pre {BENCH_RF:g} noisy=0",
            f"Cd pre differentiated {unit:g}",
            f"Rd differentiated 0 {TAU / unit:g} noisy=0",
            "Ebuffer buffered 0 differentiated 0 1",
            f"Ri buffered integrated {TAU / unit:g} noisy=0",
            f"Ci integrated 0 {unit:g}",
            "Eout out 0 integrated 0 1",
            ".nodeset v(in)=0.5 v(pre)=0.5",
            ".control", "set num_threads=1", "option reltol=1e-6",
            "op", f"let drain_current = @m.x1.m{tables.DEVICES['nfet']}[id]", "print drain_current",
            "noise v(out) Iin dec 20 10 10g", "setplot noise2", "let noise_volts = onoise_total", "print noise_volts",
            "tran 20p 300n 0 20p", "let peak_volts = vecmax(abs(v(out)))", "print peak_volts",
            ".endc", ".end"]


def test_bare_device_enc_matches_noise_within_30_percent(nfet, resistors, tmp_path):
    corner = "tt"
    sized = device.size(CDET, TAU, CURRENT, CF, resistors, corner)
    print(f"sized at {corner}: W = {sized.width:.1f} um, L = {sized.length} um, gm = {sized.gm * 1e3:.3f} mS, "
          f"Cgg = {sized.cgg * 1e15:.0f} fF", flush=True)

    # Simulate the bare device
    print("running .noise and a 1 fC pulse of the bare device", flush=True)
    output = models.run(tmp_path, "bare", "\n".join(bare_device_deck(nfet[corner].corner, sized)) + "\n")
    assert models.figure(output, "drain_current") == pytest.approx(CURRENT, rel=0.01)
    gain = models.figure(output, "peak_volts") / CHARGE * chain.ELECTRON
    simulated = models.figure(output, "noise_volts") / gain

    # Predict the same device with the bench's Rf
    bench = chain.Resistors(rf=BENCH_RF, rc=resistors.rc, rs=resistors.rs, rpz=BENCH_RF * CF / CC)
    _, terms = chain.enc(sized.gm, sized.cgg, sized.gamma, sized.flicker, kelvin(corner), CDET, CF, TAU, bench,
                         slope=sized.slope)
    predicted = math.hypot(terms["device_white"], terms["device_flicker"])
    print(f"bare device ENC: predicted {predicted:.0f} e- (white {terms['device_white']:.0f}, "
          f"1/f {terms['device_flicker']:.0f}), .noise {simulated:.0f} e-, "
          f"gain {gain / chain.ELECTRON * 1e-15 * 1e3:.3f} mV/fC", flush=True)
    assert predicted == pytest.approx(simulated, rel=0.30)


@pytest.mark.parametrize("name, value", [("cdet", -0.1e-12), ("cdet", 20.1e-12),
                                         ("current", 9.9e-6), ("current", 301e-6),
                                         ("length", 0.14), ("length", 1.01),
                                         ("tau", 9.9e-9), ("tau", 101e-9)])
def test_value_past_a_range_end_is_refused(resistors, name, value):
    values = {"cdet": CDET, "current": CURRENT, "length": 0.15, "tau": TAU}
    values[name] = value
    print(f"sizing with {name} = {value:g}", flush=True)
    with pytest.raises(ValueError, match=name):
        device.size(values["cdet"], values["tau"], values["current"], CF, resistors, length=values["length"])


def test_sizing_picks_the_same_length_in_either_order(nfet, resistors):
    forward = device.size(CDET, TAU, CURRENT, CF, resistors, "tt", lengths=(0.15, 0.5))
    backward = device.size(CDET, TAU, CURRENT, CF, resistors, "tt", lengths=(0.5, 0.15))
    longer = device.size(CDET, TAU, CURRENT, CF, resistors, "tt", length=0.5)
    print(f"L = {forward.length} um at {forward.enc:.0f} e- either way; "
          f"L = 0.5 um alone gives {longer.enc:.0f} e-", flush=True)
    assert (forward.length, forward.width) == (backward.length, backward.width)
    assert forward.enc <= longer.enc


def copy_table(folder):
    """Copy the tt nfet table into a folder and return the copy's path and text."""
    text = tables.path("nfet", "tt").read_text()
    target = tables.path("nfet", "tt", folder)
    target.write_text(text)
    return target, text


def test_missing_table_is_refused(tmp_path):
    file = tables.path("nfet", "tt", tmp_path)
    with pytest.raises(tables.TableError, match=re.escape(str(file))):
        tables.load(file, "nfet", tables.corners()["tt"])


def test_truncated_table_is_refused_and_kept(nfet, tmp_path):
    target, text = copy_table(tmp_path)
    target.write_text(text[:len(text) // 2])
    print(f"loading a table cut to {len(text) // 2} of {len(text)} characters", flush=True)
    with pytest.raises(tables.TableError, match=re.escape(str(target))):
        tables.table("nfet", "tt", folder=tmp_path)
    assert target.read_text() == text[:len(text) // 2]


@pytest.mark.parametrize("fault", ["number", "row", "width"])
def test_garbled_table_is_refused(nfet, tmp_path, fault):
    target, text = copy_table(tmp_path)
    data = json.loads(text)
    if fault == "number":
        data["rows"][7]["gm"] = "garbled"
    elif fault == "row":
        del data["rows"][7]
    else:
        data["width_um"] = 2 * tables.WIDTH
    target.write_text(json.dumps(data))
    print(f"loading a table with a garbled {fault}", flush=True)
    with pytest.raises(tables.TableError, match=re.escape(str(target))):
        tables.table("nfet", "tt", folder=tmp_path)


def check_chain():
    return chain.Resistors.from_ratios(CHECK_CF, CHECK_DECAY, CHECK_CC, CHECK_TAU, CHECK_RS_RC, 0.3)


def check_power():
    return chain.output_power(1e-3, 0.2e-12, 1.0, 1e-12, CHECK_TEMPERATURE, 5e-12, CHECK_CF, CHECK_TAU, check_chain())


def test_shaper_resistors_match_the_closed_form_within_2_percent():
    resistors = check_chain()
    thermal = chain.BOLTZMANN * CHECK_TEMPERATURE
    cs = CHECK_TAU / resistors.rs
    closed = thermal * CHECK_RS_RC ** 2 / (2 * CHECK_CC) + thermal / cs
    power = check_power()
    numeric = power["rc"] + power["rs"]
    print(f"Rc and Rs at out: {math.sqrt(numeric) * 1e6:.1f} uV numeric, "
          f"{math.sqrt(closed) * 1e6:.1f} uV closed form", flush=True)
    assert numeric == pytest.approx(closed, rel=0.02)
    assert power["rb"] == pytest.approx(thermal / cs * resistors.rs / resistors.rb, rel=0.02)


def test_rpz_refers_to_the_input_as_rf_times_cf_over_cc():
    """Rpz*Cc = Rf*Cf makes 4kT/Rpz*(Cf/Cc)^2 at the input equal to Rf's 4kT/Rf times Cf/Cc."""
    power = check_power()
    print(f"Rpz over Rf at out: {power['rpz'] / power['rf']:.4f}, Cf/Cc {CHECK_CF / CHECK_CC:.4f}", flush=True)
    assert power["rpz"] / power["rf"] == pytest.approx(CHECK_CF / CHECK_CC, rel=0.01)


def test_white_series_term_matches_the_cr_rc_closed_form():
    """Compare with (e^2/8) * 4kT*gamma/gm * Ctot^2 / tau, the CR-RC series term, within 2 %."""
    gm, cgg, gamma, cdet = 2e-3, 0.4e-12, 1.3, 5e-12
    _, terms = chain.enc(gm, cgg, gamma, 1e-30, CHECK_TEMPERATURE, cdet, CHECK_CF, CHECK_TAU, check_chain())
    total = cdet + cgg + CHECK_CF
    density = 4 * chain.BOLTZMANN * CHECK_TEMPERATURE * gamma / gm
    closed = math.sqrt(math.e ** 2 / 8 * density * total ** 2 / CHECK_TAU) / chain.ELECTRON
    print(f"white series ENC: {terms['device_white']:.1f} e- numeric, {closed:.1f} e- closed form", flush=True)
    assert terms["device_white"] == pytest.approx(closed, rel=0.02)


def test_pulse_peak_matches_the_two_pole_response():
    """With ideal amplifiers the chain is Rf*Rs/(Rc+Rpz)/((1+s*tau)(1+s*Cc*(Rc||Rpz)))."""
    resistors = check_chain()
    cc = CHECK_TAU / resistors.rc
    slow, fast = CHECK_TAU, cc * resistors.rc * resistors.rpz / (resistors.rc + resistors.rpz)
    scale = resistors.rf * resistors.rs / (resistors.rc + resistors.rpz) / (slow - fast)
    moment = math.log(slow / fast) * slow * fast / (slow - fast)
    exact = scale * (math.exp(-moment / slow) - math.exp(-moment / fast)) * chain.ELECTRON
    computed = chain.gain(1e-3, 0.2e-12, 5e-12, CHECK_CF, CHECK_TAU, resistors)
    millivolts = 1e-15 / chain.ELECTRON * 1e3
    print(f"peak per fC: {computed * millivolts:.4f} mV numeric, {exact * millivolts:.4f} mV exact", flush=True)
    assert computed == pytest.approx(exact, rel=0.002)


def test_measured_peak_scales_every_term(resistors):
    arguments = (2e-3, 0.4e-12, 1.3, 1e-12, 300.15, 5e-12, CF, TAU, resistors)
    ideal, terms = chain.enc(*arguments)
    lower, scaled = chain.enc(*arguments, peak=0.9 * chain.gain(2e-3, 0.4e-12, 5e-12, CF, TAU, resistors))
    assert lower == pytest.approx(ideal / 0.9, rel=1e-9)
    assert scaled["rc"] == pytest.approx(terms["rc"] / 0.9, rel=1e-9)


def body_capacitance(corner, tmp_path):
    """Return the resistance and body capacitance of the Rf segments from the kit, in ohm and F."""
    count = SEGMENTS
    resistor = f"sky130_fd_pr__res_xhigh_po w={SEGMENT_WIDTH:g} l={SEGMENT_LENGTH:g}"
    lines = [*models.header(corner, "resistance and body capacitance of the Rf segments"),
             "Vprobe probe 0 0.1",
             f"Xprobe probe 0 0 {resistor}",
             "Vbody body 0 dc 0 ac 1",
             *[f"Xbody{index} body body 0 {resistor}" for index in range(count)],
             ".control", "set num_threads=1",
             "op", f"let segments_ohm = {count} * 0.1 / abs(i(vprobe))", "print segments_ohm",
             "ac lin 1 1meg 1meg", "let body_farad = abs(imag(i(vbody))) / (2 * pi * 1e6)", "print body_farad",
             ".endc", ".end"]
    output = models.run(tmp_path, "segments", "\n".join(lines) + "\n")
    return models.figure(output, "segments_ohm"), models.figure(output, "body_farad")


def test_segmented_rf_adds_noise_over_the_lumped_rf(resistors, tmp_path):
    corner = tables.corners()["tt"]
    print(f"measuring {SEGMENTS} res_xhigh_po segments of {SEGMENT_WIDTH} by {SEGMENT_LENGTH} um at tt", flush=True)
    resistance, capacitance = body_capacitance(corner, tmp_path)
    print(f"segments: {resistance / 1e6:.2f} MOhm, {capacitance * 1e15:.1f} fF of body capacitance", flush=True)
    segmented = chain.Resistors(rf=resistance, rc=resistors.rc, rs=resistors.rs, rb=resistors.rb, rpz=resistors.rpz)
    arguments = (2e-3, 0.4e-12, 1.3, 1e-12, tables.kelvin(corner), CDET, CF, TAU, segmented)
    _, lumped = chain.enc(*arguments)
    _, bare = chain.enc(*arguments, rf_segments=chain.ladder(resistance, 1e-20, SEGMENTS))
    _, ladder = chain.enc(*arguments, rf_segments=chain.ladder(resistance, capacitance, SEGMENTS))
    print(f"Rf term: lumped {lumped['rf']:.1f} e-, segmented {ladder['rf']:.1f} e-", flush=True)
    assert bare["rf"] == pytest.approx(lumped["rf"], rel=0.01)
    assert ladder["rf"] > 1.2 * lumped["rf"]


def test_limits_file_without_corners_is_refused(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('kind = "analog"\nkit = "nokit"\n')
    with pytest.raises(ValueError, match="corner"):
        tables.corners(limits)


def test_segments_that_miss_rf_are_refused(resistors):
    with pytest.raises(ValueError, match="Rf"):
        chain.enc(2e-3, 0.4e-12, 1.3, 1e-12, 300.15, CDET, CF, TAU, resistors,
                  rf_segments=chain.ladder(0.9 * resistors.rf, 40e-15, SEGMENTS))


# Amplifier models: an empty capacitance matrix, the input device's gm and a load current noise
EMPTY = tuple((0.0,) * 4 for _ in range(4))
MODEL_GM, LOAD_NOISE = 2e-3, 4e-24


def bare(gm, gds=0.0, white=0.0, capacitance=EMPTY, overlap=(0.0, 0.0, 0.0)):
    return chain.Transistor(gm, 0.0, gds, capacitance, overlap, white=white)


def single_device(gm=MODEL_GM):
    return chain.Placement(chain.INPUT, bare(gm), ("pre", "in", None, None))


def model_arguments(resistors, gm=MODEL_GM):
    return (gm, 0.4e-12, 1.3, 1e-12, 300.15, CDET, CF, TAU, resistors)


def pulse_arguments(resistors):
    return (MODEL_GM, 0.4e-12, CDET, CF, TAU, resistors)


def test_input_device_alone_is_the_single_stage_preamplifier(resistors):
    """An input device on pre without gds or capacitance is the single-stage preamplifier."""
    preamplifier = chain.Amplifier((single_device(),))
    single_total, single = chain.enc(*model_arguments(resistors), single_stage=True)
    model_total, modeled = chain.enc(*model_arguments(resistors), preamplifier=preamplifier)
    print(f"single stage {single_total:.2f} e-, model {model_total:.2f} e-", flush=True)
    assert model_total == pytest.approx(single_total, rel=1e-9)
    assert modeled["device_white"] == pytest.approx(single["device_white"], rel=1e-9)


def test_load_noise_at_pre_refers_to_the_input_through_the_input_gm(resistors):
    """A drain current noise at pre is a series noise of S/gm^2 at the input device's gate."""
    load = chain.Placement("load", bare(0.0, white=LOAD_NOISE), ("pre", None, None, None))
    preamplifier = chain.Amplifier((single_device(), load))
    power = chain.output_power(*model_arguments(resistors), preamplifier=preamplifier)
    series = 4 * chain.BOLTZMANN * 300.15 * 1.3 / MODEL_GM
    print(f"load over white series power: {power['load'] / power['device_white']:.5f}", flush=True)
    assert power["load"] / power["device_white"] == pytest.approx(LOAD_NOISE / MODEL_GM ** 2 / series, rel=1e-9)


def test_shaper_of_large_gm_is_the_ideal_shaper_with_its_input_noise(resistors):
    """A 10 S transconductor from sum to out holds sum as the ideal shaper does, with noise S/gm^2 at sum."""
    gm = 10.0
    device = bare(gm, white=LOAD_NOISE)
    shaper = chain.Amplifier((chain.Placement("shaper_device", device, ("out", "sum", None, None)),))
    ideal = chain.gain(*pulse_arguments(resistors))
    modeled = chain.gain(*pulse_arguments(resistors), shaper=shaper)
    assert modeled == pytest.approx(ideal, rel=1e-4)
    _, ideal_terms = chain.enc(*model_arguments(resistors), shaper_density=math.sqrt(LOAD_NOISE) / gm)
    _, model_terms = chain.enc(*model_arguments(resistors), shaper=shaper)
    print(f"shaper noise: ideal amplifier {ideal_terms['shaper']:.3f} e-, model {model_terms['shaper_device']:.3f} e-",
          flush=True)
    assert model_terms["shaper_device"] == pytest.approx(ideal_terms["shaper"], rel=1e-3)


def test_finite_bandwidth_of_the_shaper_lowers_and_delays_the_pulse(resistors):
    """A transconductor into a load capacitor is an integrator of gm/C; a slower one peaks lower and later."""
    pulses = []
    for bandwidth in (1e11, 1e9, 3e8):
        load = 1e-12
        placement = chain.Placement("shaper_device", bare(bandwidth * load), ("out", "sum", None, None))
        shaper = chain.Amplifier((placement,), ((None, "out", load),))
        pulses.append(chain.pulse(*pulse_arguments(resistors), shaper=shaper))
        print(f"gm/C {bandwidth:.0e} rad/s: {pulses[-1][0] * 1e-15 / chain.ELECTRON * 1e3:.3f} mV/fC "
              f"at {pulses[-1][1] * 1e9:.1f} ns", flush=True)
    ideal = chain.pulse(*pulse_arguments(resistors))
    assert pulses[0][0] == pytest.approx(ideal[0], rel=0.01)
    assert pulses[0][0] > pulses[1][0] > pulses[2][0]
    assert pulses[0][1] < pulses[1][1] < pulses[2][1]


def test_intrinsic_matrix_of_a_capacitor_equals_the_overlap_capacitor(resistors):
    """A gate-drain matrix of c and -c stamps the same as an overlap capacitance c from gate to drain."""
    capacitance = 1e-12
    matrix = ((capacitance, -capacitance, 0.0, 0.0), (-capacitance, capacitance, 0.0, 0.0),
              (0.0,) * 4, (0.0,) * 4)
    pulses = []
    for device in (bare(MODEL_GM, capacitance=matrix), bare(MODEL_GM, overlap=(0.0, capacitance, 0.0))):
        preamplifier = chain.Amplifier((chain.Placement(chain.INPUT, device, ("pre", "in", None, None)),))
        pulses.append(chain.gain(*pulse_arguments(resistors), preamplifier=preamplifier))
    plain = chain.gain(*pulse_arguments(resistors), single_stage=True)
    millivolts = 1e-15 / chain.ELECTRON * 1e3
    print(f"matrix {pulses[0] * millivolts:.4f}, overlap {pulses[1] * millivolts:.4f}, "
          f"none {plain * millivolts:.4f} mV/fC", flush=True)
    assert pulses[0] == pytest.approx(pulses[1], rel=1e-9)
    assert pulses[0] < plain


def test_node_capacitance_sums_what_ends_on_the_node():
    matrix = ((1e-15, 0.0, 0.0, 0.0), (0.0, 2e-15, 0.0, 0.0), (0.0,) * 4, (0.0,) * 4)
    device = chain.Transistor(1e-3, 0.0, 0.0, matrix, (4e-15, 8e-15, 16e-15), (32e-15, 64e-15))
    amplifier = chain.Amplifier((chain.Placement("cascode", device, ("pre", "gate", "inner", None)),),
                                (("pre", None, 128e-15), ("gate", "inner", 256e-15)))
    assert amplifier.capacitance("pre") == pytest.approx((2 + 8 + 32 + 128) * 1e-15)
    assert amplifier.capacitance("gate") == pytest.approx((1 + 4 + 8 + 256) * 1e-15)
    assert amplifier.names() == ["pre", "gate", "inner"]


def test_transistor_scales_and_gives_its_noise_density():
    device = chain.Transistor(1e-3, 2e-4, 1e-5, EMPTY, (1e-15, 2e-15, 0.0), (3e-15, 4e-15), 1e-24, 1e-21, 0.9)
    scaled = device.scaled(4)
    assert (scaled.gm, scaled.gds, scaled.overlap[1], scaled.junction[1]) == pytest.approx((4e-3, 4e-5, 8e-15, 16e-15))
    assert scaled.slope == 0.9
    assert scaled.noise([1e3, 1e5]) == pytest.approx([4e-24 + 4e-21, 4e-24 + 4e-21 * 100 ** -0.9])


@pytest.mark.parametrize("fields, message", [
    ((1e-3, 0.0, 0.0, EMPTY[:3]), "4 by 4"),
    ((float("nan"), 0.0, 0.0, EMPTY), "not finite"),
    ((-1e-3, 0.0, 0.0, EMPTY), "negative"),
    ((1e-3, 0.0, 0.0, EMPTY, (0.0, 0.0)), "overlap"),
])
def test_garbled_transistor_is_refused(fields, message):
    with pytest.raises(ValueError, match=message):
        chain.Transistor(*fields)


def test_misplaced_amplifier_models_are_refused(resistors):
    arguments = model_arguments(resistors)
    with pytest.raises(ValueError, match="four nodes"):
        chain.Placement("load", bare(0.0), ("pre", None, None))
    with pytest.raises(ValueError, match="either"):
        chain.enc(*arguments, single_stage=True, preamplifier=chain.Amplifier((single_device(),)))
    with pytest.raises(ValueError, match="does not reach pre"):
        chain.enc(*arguments, preamplifier=chain.Amplifier((chain.Placement(chain.INPUT, bare(MODEL_GM),
                                                                            ("d1", "in", None, None)),)))
    with pytest.raises(ValueError, match="no input device"):
        chain.enc(*arguments, preamplifier=chain.Amplifier((chain.Placement("load", bare(MODEL_GM),
                                                                            ("pre", "in", None, None)),)))
    with pytest.raises(ValueError, match="once"):
        chain.enc(*arguments, preamplifier=chain.Amplifier((single_device(), single_device())))
    with pytest.raises(ValueError, match="not the gm"):
        chain.enc(*arguments, preamplifier=chain.Amplifier((single_device(1.5 * MODEL_GM),)))
    with pytest.raises(ValueError, match="own term rf"):
        chain.enc(*arguments, preamplifier=chain.Amplifier((single_device(), chain.Placement(
            "rf", bare(0.0), ("pre", None, None, None)))))
    shaper = chain.Amplifier((chain.Placement("shaper_device", bare(1.0), ("out", "sum", None, None)),))
    with pytest.raises(ValueError, match="shaper_density"):
        chain.enc(*arguments, shaper=shaper, shaper_density=1e-9)


# Lone-device point of the tables: nfet at tt, L = 0.5 um, |VGS| = 0.6 V, |VDS| the sweep's
LONE_LENGTH, LONE_GATE = 0.5, 0.6


def test_bias_deck_negates_the_reported_voltages_of_a_pfet():
    devices = {"load": (tables.DEVICES["pfet"], "w=2 l=3", 1.3, 0.5, 0.001),
               "sink": (tables.DEVICES["nfet"], "w=2 l=2", 0.7, 1.1, 0.0)}
    text = tables.bias_deck(tables.corners()["tt"], devices)
    print(text.split(".control")[0].split("Hsense")[1], flush=True)
    assert "Vsource1 source1 0 0.5" in text and "Vgate1 gate1 0 dc -0.8 ac 1" in text
    assert "Vbody1 body1 0 0.499" in text
    assert "Vsource2 source2 0 -1.1" in text and "Vgate2 gate2 0 dc -0.4\n" in text
    assert "X1 drain gate1 source1 body1 sky130_fd_pr__pfet_01v8 w=2 l=3" in text


def bias_output(model, values):
    names = [f"{tables.instance(model, 1)}[id]", f"{tables.instance(model, 1)}[gm]",
             *(tables.contribution(model, 1, part, at) for part, at in tables.SPECTRA)]
    return "\n".join(f"{name} = {value}" for name, value in zip(names, values)) + "\n"


def test_bias_figures_split_white_and_flicker_as_the_tables_do():
    model = tables.DEVICES["nfet"]
    devices = {"sink": (model, "w=2 l=2", 0.7, 1.1, 0.0)}
    noise_high, flicker_low, flicker_high = 3e-12, 2e-11, 1e-13
    output = bias_output(model, (-5e-6, 6e-5, 2.1e-11, noise_high, flicker_low, flicker_high))
    figures = tables.bias_figures(output, devices, 300.0)["sink"]
    print(figures, flush=True)
    assert figures["current"] == pytest.approx(5e-6)
    assert figures["white"] == pytest.approx(noise_high ** 2 - flicker_high ** 2)
    assert figures["flicker"] == pytest.approx(flicker_low ** 2)
    assert figures["slope"] == pytest.approx(math.log(flicker_low ** 2 / flicker_high ** 2) / math.log(1e4))
    assert figures["gamma"] == pytest.approx(figures["white"] / (4 * tables.BOLTZMANN * 300.0 * 6e-5))
    with pytest.raises(tables.TableError, match="sink"):
        tables.bias_figures(bias_output(model, (5e-6, 0.0, 1e-11, 1e-12, 1e-11, 1e-13)), devices, 300.0)
    with pytest.raises(RuntimeError, match="gm"):
        tables.bias_figures(output.replace("[gm] =", "[gm] = garbled"), devices, 300.0)


def test_lone_device_agrees_with_the_table_at_a_table_point(nfet, tmp_path):
    """The bias-point run of the table's own device gives the table's gamma and 1/f."""
    corner = tables.corners()["tt"]
    model = tables.DEVICES["nfet"]
    devices = {"table": (model, f"w={tables.WIDTH:g} l={LONE_LENGTH:g}", LONE_GATE, tables.DRAIN, 0.0)}
    print(f"running one nfet of {tables.WIDTH:g}/{LONE_LENGTH:g} um at |VGS| = {LONE_GATE} V", flush=True)
    output = models.run(tmp_path, "lone", tables.bias_deck(corner, devices))
    figures = tables.bias_figures(output, devices, tables.kelvin(corner))["table"]
    curve = nfet["tt"].curves[LONE_LENGTH]
    index = list(curve["gate"]).index(LONE_GATE)
    table = nfet["tt"].point(LONE_LENGTH, curve["density"][index])
    flicker = figures["flicker"] / figures["gm"] ** 2 * tables.LOW * tables.WIDTH
    print(f"gamma {figures['gamma']:.4f} alone, {table['gamma']:.4f} in the table; "
          f"1/f {flicker:.4g} alone, {table['flicker_w']:.4g} in the table", flush=True)
    assert figures["gamma"] == pytest.approx(table["gamma"], rel=0.01)
    assert flicker == pytest.approx(table["flicker_w"], rel=0.01)
    assert figures["slope"] == pytest.approx(table["slope"], rel=0.01)
