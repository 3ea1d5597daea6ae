"""Tests of the loop-stability bench's netlist cut and margins"""

import pytest

import stability
from spice_run import RunError

# A small extracted cell: an input pair on gatep and gaten, two folding sinks on
# cmfb, the network's capacitors and switches on the same nets, and wires.
CELL = """* small cell, extracted
.subckt front vdd vss y1p y1n az1 vbcm
X1 tail gatep foldn tail sg13_lv_pmos w=4u l=1u
X2 tail gaten foldp tail sg13_lv_pmos w=4u l=1u
X3 foldp cmfb vss vss sg13_lv_nmos w=2u l=8u
X4 vss cmfb foldn vss sg13_lv_nmos w=2u l=8u
X5 vg1n gatep cap_cmim l=6.4u w=6.4u
X6 vg1p gaten cap_cmim l=6.4u w=6.4u
X7 y1p az1 gaten vss sg13_lv_nmos w=0.5u l=0.13u
X8 y1n az1 gatep vss sg13_lv_nmos w=0.5u l=0.13u
X9 y1p cmfb cap_cmim l=6.4u w=6.4u
X10 cmfb az1 vbcm vss sg13_lv_nmos w=0.3u l=0.13u
Cw1 gatep vss 1e-13
Cw2 cmfb foldp 1e-14
.ends front
"""
PROBED = {"gatep": "sg13_lv_pmos", "gaten": "sg13_lv_pmos", "cmfb": "sg13_lv_nmos"}


def copy_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if not line.startswith(".")}


def test_probed_copy_moves_only_the_ota_gates():
    text, ports, sides = stability.probed_copy(CELL, "front", "front_probed", PROBED, ["vbcm"])
    lines = copy_lines(text)
    assert lines["X1"][1:5] == ["tail", "gatep_ota", "foldn", "tail"]
    assert lines["X2"][1:5] == ["tail", "gaten_ota", "foldp", "tail"]
    assert lines["X3"][1:5] == ["foldp", "cmfb_ota", "vss", "vss"]
    assert lines["X4"][1:5] == ["vss", "cmfb_ota", "foldn", "vss"]
    # capacitors, switches and wires stay on the network side
    assert lines["X5"][1:3] == ["vg1n", "gatep"]
    assert lines["X7"][1:5] == ["y1p", "az1", "gaten", "vss"]
    assert lines["X10"][1:5] == ["cmfb", "az1", "vbcm", "vss"]
    assert lines["Cw1"][1:3] == ["gatep", "vss"]
    assert lines["Cw2"][1:3] == ["cmfb", "foldp"]
    assert sides["gatep"] == {"ota": ["X1"], "network": ["X5", "X8", "Cw1"]}
    assert sides["gaten"] == {"ota": ["X2"], "network": ["X6", "X7"]}
    assert sides["cmfb"] == {"ota": ["X3", "X4"], "network": ["X9", "X10", "Cw2"]}
    assert ports == ["vdd", "vss", "y1p", "y1n", "az1", "vbcm", "gatep", "gatep_ota", "gaten", "gaten_ota",
                     "cmfb", "cmfb_ota", "vbcm"]
    assert text.splitlines()[0] == ".subckt front_probed " + " ".join(ports)
    assert text.splitlines()[-1] == ".ends front_probed"


def test_probed_copy_leaves_the_original_alone():
    text, _, _ = stability.probed_copy(CELL, "front", "front_probed", PROBED)
    combined = stability.subcircuits(CELL + text)
    assert "gatep_ota" not in stability.nets_of(combined["front"][1])
    assert "gatep_ota" in stability.nets_of(combined["front_probed"][1])


def test_a_net_that_no_gate_sits_on_fails():
    cell = CELL.replace("X3 foldp cmfb", "X3 foldp vbcm").replace("X4 vss cmfb", "X4 vss vbcm")
    with pytest.raises(RunError, match="cut nothing"):
        stability.probed_copy(cell, "front", "front_probed", PROBED)


def test_a_missing_net_fails():
    with pytest.raises(RunError, match="no net gatex"):
        stability.probed_copy(CELL, "front", "front_probed", {"gatex": "sg13_lv_pmos"})
    with pytest.raises(RunError, match="no net vbcmx"):
        stability.probed_copy(CELL, "front", "front_probed", PROBED, ["vbcmx"])


def test_a_missing_cell_fails():
    with pytest.raises(RunError, match="no subcircuit back"):
        stability.probed_copy(CELL, "back", "back_probed", PROBED)


def test_a_gate_of_the_wrong_kind_fails():
    with pytest.raises(RunError, match="X1 .* sg13_lv_pmos with its gate on gatep"):
        stability.probed_copy(CELL, "front", "front_probed", {"gatep": "sg13_lv_nmos"})


def test_a_net_without_network_devices_fails():
    cell = "\n".join(line for line in CELL.splitlines() if not line.startswith(("X9 ", "X10 ")))
    with pytest.raises(RunError, match="network side of cmfb"):
        stability.probed_copy(cell, "front", "front_probed", PROBED)


def test_subcircuits_join_continuations_and_stop_ports_at_parameters():
    text = ".subckt amp a b\n+ c d branch=2\n* note\nx1 a b\n+ c d core ; comment\n.ends\n"
    ports, body = stability.subcircuits(text)["amp"]
    assert ports == ["a", "b", "c", "d"]
    assert body == ["x1 a b c d core"]


def test_instance_wraps_ports_and_refuses_an_unknown_port():
    line = stability.instance("xa", "amp", ["vdd", "vss", "gatep"], {"vss": "0", "gatep": "x1p"}, {"vdd"})
    assert line == "xa vdd 0 x1p amp"
    with pytest.raises(RunError, match="port init of amp"):
        stability.instance("xa", "amp", ["vdd", "init"], {}, {"vdd"})


def echo(config, loop, low_gain=300.0, low_phase=-5.0, peak=300.0, crossing=2e6, margin=70.0):
    return (f"loop {config} {loop} low_gain {low_gain:e} low_phase {low_phase:e} peak {peak:e} "
            f"crossing {crossing:e} margin {margin:e}")


def point(config, y1=0.6, y2=0.6, vcm=0.6, ib1=0.5e-6, ib2=0.5e-6):
    return f"point {config} y1 {y1:e} y2 {y2:e} vcm {vcm:e} ib1 {ib1:e} ib2 {ib2:e}"


CONFIGS = [("a", [], ["int1_dm", "int2_cm"]), ("b", ["reset"], ["int1_dm", "int2_cm"])]


def test_margins_and_worst_of_known_output():
    output = "\n".join([point("a"), echo("a", "int1_dm", margin=71.0), echo("a", "int2_cm", margin=55.0),
                        point("b", y2=0.9), echo("b", "int1_dm", margin=64.5),
                        echo("b", "int2_cm", low_gain=0.01, peak=0.2, crossing=-1, margin=999)])
    values = stability.margins(output, CONFIGS, {("b", "int2_cm")})
    assert values == {("a", "int1_dm"): 71.0, ("a", "int2_cm"): 55.0, ("b", "int1_dm"): 64.5,
                      ("b", "int2_cm"): 180.0}
    assert stability.worst(values, ["int1_dm"]) == (64.5, "b")
    assert stability.worst(values, ["int2_cm"]) == (55.0, "a")
    # the worst is found in either order
    reordered = dict(reversed(list(values.items())))
    assert stability.worst(reordered, ["int1_dm"]) == (64.5, "b")


def test_an_unread_margin_fails():
    output = "\n".join([point("a"), echo("a", "int1_dm"), point("b"), echo("b", "int1_dm"), echo("b", "int2_cm")])
    with pytest.raises(RunError, match="no margin of a int2_cm"):
        stability.margins(output, CONFIGS, set())
    garbled = output.replace(echo("a", "int1_dm"), echo("a", "int1_dm").replace("margin 7.0", "margin nan"))
    with pytest.raises(RunError, match="no margin of a int1_dm"):
        stability.margins(garbled, CONFIGS, set())


def test_a_missing_operating_point_fails():
    output = "\n".join([echo("a", "int1_dm"), echo("a", "int2_cm")])
    with pytest.raises(RunError, match="no operating point of a"):
        stability.margins(output, CONFIGS[:1], set())


def test_a_free_loop_without_crossing_or_with_the_wrong_sign_fails():
    with pytest.raises(RunError, match="no unity-gain crossing"):
        stability.loop_margin("a", "int1_dm", {"low_gain": 300, "low_phase": 0, "peak": 300,
                                               "crossing": -1, "margin": 999}, held=False)
    with pytest.raises(RunError, match="wrong sign"):
        stability.loop_margin("a", "int1_dm", {"low_gain": 300, "low_phase": 178, "peak": 300,
                                               "crossing": 2e6, "margin": 60}, held=False)
    with pytest.raises(RunError, match="wrong sign"):
        stability.loop_margin("a", "int1_dm", {"low_gain": 5, "low_phase": 0, "peak": 5,
                                               "crossing": 2e6, "margin": 60}, held=False)


def test_a_held_loop_that_crosses_one_keeps_its_margin():
    figures = {"low_gain": 0.01, "low_phase": 90, "peak": 1.5, "crossing": 5e6, "margin": 40.0}
    assert stability.loop_margin("b", "int2_cm", figures, held=True) == 40.0
    figures.update(crossing=-1, peak=3.0)
    with pytest.raises(RunError, match="never falls to one"):
        stability.loop_margin("b", "int2_cm", figures, held=True)


def test_an_output_common_mode_off_vcm_or_a_dead_bias_fails():
    with pytest.raises(RunError, match="integrator 2's output common mode is 40.0 mV off"):
        stability.check_point("a", {"y1": 0.6, "y2": 0.64, "vcm": 0.6, "ib1": 5e-7, "ib2": 5e-7}, set())
    stability.check_point("a", {"y1": 0.6, "y2": 0.64, "vcm": 0.6, "ib1": 5e-7, "ib2": 5e-7}, {("a", "int2_cm")})
    with pytest.raises(RunError, match="integrator 1's output common mode is 40.0 mV off"):
        stability.check_point("a", {"y1": 0.56, "y2": 0.6, "vcm": 0.6, "ib1": 5e-7, "ib2": 5e-7}, set())
    with pytest.raises(RunError, match="bias has not started"):
        stability.check_point("a", {"y1": 0.6, "y2": 0.6, "vcm": 0.6, "ib1": 5e-7, "ib2": 1e-9}, set())


NETWORK = """.subckt net y2p y2n vcm cmfb vbcm reset reset_b init init_b
X1 y2p reset vcm vss sg13_lv_nmos w=0.5u l=0.13u
X2 y2p reset_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u
X3 vbcm init_b cmfb vdd sg13_lv_pmos w=0.3u l=0.13u
X4 cmfb reset cmsp vss sg13_lv_nmos w=0.3u l=0.13u
X5 y2p vcm cap_cmim l=6.4u w=6.4u
.ends net
"""


def test_tied_finds_a_switch_of_the_phase_in_either_orientation():
    body = stability.subcircuits(NETWORK)["net"][1]
    assert stability.tied(body, "y2p", "vcm", "reset")
    assert stability.tied(body, "cmfb", "vbcm", "init")
    assert not stability.tied(body, "cmfb", "vbcm", "reset")
    assert not stability.tied(body, "y2p", "vcm", "init")
    # a capacitor is no switch
    assert not stability.tied(body, "y2p", "vcm", "vcm")


def test_held_loops_follow_the_switches_of_the_high_phases():
    body = stability.subcircuits(NETWORK)["net"][1]
    configs = [("hold", [], ["int2_dm", "int2_cm"]), ("reset", ["reset"], ["int2_dm", "int2_cm"]),
               ("init", ["init"], ["int2_dm", "int2_cm"])]
    held = stability.held_loops(configs, {"2": (body, "y2p", "vcm", "cmfb", "vbcm")})
    assert held == {("reset", "int2_dm"), ("reset", "int2_cm"), ("init", "int2_cm")}
