"""Shared frame of the channel checks"""

from pathlib import Path

import pytest

from gazlet.checks import channel

# Small channel netlist
SMALL = Path(__file__).resolve().parent / "check_channel_small.spice"


@pytest.fixture
def small():
    return channel.read_netlist(SMALL)


def test_fingers_are_found_below_a_block_with_plain_names(small):
    fingers = small.input_fingers()
    print(f"fingers: {[finger.path for finger in fingers]}", flush=True)
    assert [finger.path for finger in fingers] == [("xpreamp", "xinput_1_"), ("xpreamp", "xinput_2_")]
    assert fingers[0].nodes == ("xpreamp.d1", "in", "vss", "vss")
    assert fingers[0].probe("gm") == "@m.x1.xpreamp.xinput_1_.msky130_fd_pr__nfet_01v8[gm]"
    assert fingers[0].value("w") == 10
    assert "Xinput_1_ d1 in vss vss" in small.text and "Xinput[1]" not in small.text


def test_resistor_chains_get_their_roles_from_their_end_ports(small):
    chains = small.resistors()
    counts = {role: len(segments) for role, (_, _, segments) in chains.items()}
    print(f"chains: {counts}", flush=True)
    assert counts == {"rf": 2, "rpz": 1, "rc": 2, "rs": 1, "rb": 1, "rlp": 1}
    assert set(chains["rf"][:2]) == {"in", "pre"}


def test_chain_through_a_net_that_a_device_uses_is_refused(tmp_path):
    path = tmp_path / "tapped.spice"
    path.write_text(SMALL.read_text().replace("XCF[1] in pre", "XCF[1] rc[1] pre"))
    with pytest.raises(channel.InputError, match="inner net rc\\[1\\]"):
        channel.read_netlist(path).resistors()


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(channel.InputError, match="no channel netlist"):
        channel.read_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("change, message", [
    (("in out vref", "out in vref"), "has ports"),
    ((".subckt gazlet_channel ", ".subckt gazlet_other "), "no .subckt gazlet_channel"),
    (("Xinput[2] d1", "Xinput_1_ d1"), "share the plain name"),
    (("Xpreamp in pre vdd vss gazlet_small_preamp", "Xpreamp in pre vdd gazlet_small_preamp"), "gives 3 nodes"),
])
def test_garbled_netlist_is_refused(tmp_path, change, message):
    path = tmp_path / "garbled.spice"
    path.write_text(SMALL.read_text().replace(*change))
    with pytest.raises(channel.InputError, match=message):
        channel.read_netlist(path)


def test_relative_comparison_on_both_sides_of_both_limits():
    expected, tolerance = 5.0, 0.10
    for factor, passed in ((1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)):
        verdict = channel.relative("gain", expected * factor, expected, tolerance, "mV/fC")
        print(verdict.line, flush=True)
        assert verdict.passed is passed
    assert "0.0 points past" not in channel.relative("gain", 5.6, 5.0, 0.1, "mV/fC").line
    assert "2.0 points past the 10 % tolerance" in channel.relative("gain", 5.6, 5.0, 0.1, "mV/fC").line


def test_relative_comparison_fails_a_negative_measurement_and_refuses_garbled_values():
    assert not channel.relative("gain", -5.0, 5.0, 0.1, "mV/fC").passed
    for measured, expected in ((float("nan"), 5.0), ("five", 5.0), (5.0, 0.0), (5.0, None)):
        with pytest.raises(channel.InputError):
            channel.relative("gain", measured, expected, 0.1, "mV/fC")


def test_columns_are_read_and_garbled_ones_refused(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(out)\n 0 1.1\n 1e-6 1.2\n")
    assert channel.read_columns(path, ["v(out)"]) == [[0.0, 1e-6], [1.1, 1.2]]
    for text, message in ((" time v(blr)\n 0 1\n 1 2\n", "columns"),
                          (" time v(out)\n 0 1.1\n 1e-6\n", "has 1 values"),
                          (" time v(out)\n 0 1.1\n 1e-6 x\n", "garbled"),
                          (" time v(out)\n 0 1.1\n", "fewer than two rows")):
        path.write_text(text)
        with pytest.raises(channel.SimulationError, match=message):
            channel.read_columns(path, ["v(out)"])
    with pytest.raises(channel.SimulationError, match="wrote no"):
        channel.read_columns(tmp_path / "none.txt", ["v(out)"])


def test_missing_figure_is_a_failed_simulation():
    with pytest.raises(channel.SimulationError):
        channel.figure("gain_mv_fc = 4.9\ngain_mv_fc = 5.0\n", "gain_mv_fc")
    with pytest.raises(channel.SimulationError):
        channel.figure("gain_mv_fc = nan\n", "gain_mv_fc")


def test_corners_and_sizes_refuse_missing_and_garbled_files(tmp_path):
    with pytest.raises(channel.InputError, match="no corner nokit"):
        channel.read_corners(names=["nokit"])
    with pytest.raises(channel.InputError, match="no limits file"):
        channel.read_corners(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text("kind = 'analog'\n")
    with pytest.raises(channel.InputError, match="no \\[\\[corner\\]\\]"):
        channel.read_corners(tmp_path / "empty.toml")
    (tmp_path / "sizes.toml").write_text("input_width = 'wide'\n")
    with pytest.raises(channel.InputError, match="not a number"):
        channel.read_sizes(tmp_path / "sizes.toml")
    (tmp_path / "broken.toml").write_text("input_width = \n")
    with pytest.raises(channel.InputError, match="unreadable"):
        channel.read_sizes(tmp_path / "broken.toml")


def test_mismatch_header_switches_mismatch_on_with_its_seed():
    (corner,) = channel.read_corners(names=["tt"])
    plain, sampled = channel.header(corner, "plain"), channel.header(corner, "sampled", seed=7)
    assert any("MC_MM_SWITCH=0" in line for line in plain)
    assert any("MC_MM_SWITCH=1" in line for line in sampled) and ".option seed=7" in sampled
    assert len(plain) == len(sampled)


# Small channel with both amplifiers, and its MiM unit
AMPLIFIERS = Path(__file__).resolve().parent / "check_channel_amplifiers.spice"
UNIT, SIDE = 50e-15, 4.85


@pytest.fixture
def amplified():
    return channel.read_netlist(AMPLIFIERS)


def operating_output(blocks, gm=1e-4):
    """Return ngspice-like lines of every group's operating point, gm as given and 1e-15 F on each diagonal."""
    lines = []
    for block in blocks:
        for group in block.groups:
            for name in channel.OPERATING:
                value = {"gm": gm, "gds": gm / 20, "id": 5e-6, "vgs": 0.7, "vds": 0.5}.get(name, 0.0)
                if name in ("cgg", "cdd", "css", "cbb"):
                    value = 1e-15
                lines.append(f"{group.first.probe(name)} = {value:e}")
    return "\n".join(lines) + "\n"


def test_blocks_are_found_from_the_ports_and_grouped_by_instance(amplified):
    preamplifier, shaper = channel.blocks(amplified)
    print({block.role: [(group.name, group.count) for group in block.groups] for block in (preamplifier, shaper)},
          flush=True)
    assert [(group.name, group.count) for group in preamplifier.groups] == [("input", 2), ("cascode", 1), ("load", 3)]
    assert preamplifier.input_group().name == "input"
    assert preamplifier.nodes == {"pre", "xpreamp.d1"}
    assert [group.name for group in shaper.groups] == ["pair", "pair_output", "mirror", "mirror_output", "tail",
                                                       "driver", "sink"]
    assert shaper.input_group() is None
    assert [(group.name, group.count) for group in shaper.capacitors] == [("miller", 2)]

    # Keep chain and inner nodes, ground rails, vref and bias lines
    assert [shaper.net(net) for net in ("sum", "out", "xshaper.s4", "vref", "nbl", "vss")] == \
        ["sum", "out", "xshaper.s4", None, None, None]


def test_amplifier_models_place_each_group_and_the_miller_units(amplified):
    blocks = channel.blocks(amplified)
    points = channel.operating_points(operating_output(blocks), blocks)
    noise = {name: {"white": 1e-24, "flicker": 1e-22, "slope": 0.9} for name in points if name != "input"}
    amplifiers = channel.amplifiers(blocks, points, UNIT, SIDE, noise)
    preamplifier, shaper = amplifiers["preamplifier"], amplifiers["shaper"]
    terms = {placement.term: placement for placement in preamplifier.devices}
    assert set(terms) == {"input", "cascode", "load"}
    assert terms["input"].device.gm == pytest.approx(2e-4) and terms["input"].device.white == 0.0
    assert channel.input_gm(amplifiers) == pytest.approx(2e-4)
    assert terms["load"].device.gm == pytest.approx(3e-4) and terms["load"].device.white == pytest.approx(3e-24)
    assert terms["cascode"].nodes == ("pre", None, "xpreamp.d1", None)
    assert shaper.capacitors == (("out", "xshaper.s4", pytest.approx(2 * UNIT)),)
    assert [placement.nodes for placement in shaper.devices if placement.term == "pair"] == \
        [("xshaper.s3", "sum", "xshaper.st", None)]


def test_noise_devices_leave_out_the_input_and_carry_each_bias(amplified):
    blocks = channel.blocks(amplified)
    points = channel.operating_points(operating_output(blocks), blocks)
    devices = channel.noise_devices(blocks, points)
    print(devices["load"], flush=True)
    assert "input" not in devices and len(devices) == 9
    assert devices["load"][0] == channel.PFET and devices["load"][2:] == (0.7, 0.5, 0.0)
    assert "l=3" in devices["load"][1] and "w=2" in devices["load"][1]


def test_missing_operating_point_is_a_failed_simulation(amplified):
    blocks = channel.blocks(amplified)
    output = operating_output(blocks)
    lost = "\n".join(line for line in output.splitlines() if "xdriver" not in line or "[cgd]" not in line)
    with pytest.raises(channel.SimulationError, match="xdriver"):
        channel.operating_points(lost, blocks)


def test_miller_units_of_another_size_are_refused(amplified, tmp_path):
    path = tmp_path / "amplifiers.spice"
    path.write_text(AMPLIFIERS.read_text().replace("W=4.85 L=4.85", "W=6 L=6"))
    blocks = channel.blocks(channel.read_netlist(path))
    points = channel.operating_points(operating_output(blocks), blocks)
    with pytest.raises(channel.InputError, match="miller"):
        channel.amplifiers(blocks, points, UNIT, SIDE)


@pytest.mark.parametrize("change, message", [
    (("Xload[3] pre pbl vdd vdd", "Xload[3] d1 pbl vdd vdd"), "named load"),
    (("Xshaper sum vref out nbl vdd vss gazlet_small_shaper\n", ""), "shaper"),
    (("Xmiller[1] out s4 sky130_fd_pr__cap_mim_m3_1", "Xmiller[1] out s4 sky130_fd_pr__res_xhigh_po"), "cannot take"),
])
def test_unreadable_amplifier_blocks_are_refused(change, message, tmp_path):
    path = tmp_path / "amplifiers.spice"
    path.write_text(AMPLIFIERS.read_text().replace(*change))
    with pytest.raises(channel.InputError, match=message):
        channel.blocks(channel.read_netlist(path))


def test_small_netlist_without_a_shaper_has_no_amplifier_models(small):
    with pytest.raises(channel.InputError, match="shaper"):
        channel.blocks(small)
