import pytest

from benches.nodesets import (
    CODE_MOVED_VOLTS,
    TEMPERATURE_MOVED_VOLTS,
    NodesetError,
    code_parameters,
    nodeset_lines,
    other_codes,
    overrides,
    read_values,
    steady_nodes,
)

CHANNEL_CODES = ".param gcode=24 fcode=7 ocode=0 spread=1\n"
DUAL_CODES = ".param gcode_x=24 fcode_x=7 gcode_y=20 fcode_y=9 ocode_x=0 ocode_y=-5 spread_x=1 spread_y=1\n"


# code fixtures

def test_channel_codes_are_read():
    assert code_parameters(CHANNEL_CODES, ("",)) == {"gcode": 24, "fcode": 7, "ocode": 0}


def test_two_axis_codes_are_read_per_channel():
    codes = code_parameters(DUAL_CODES, ("_x", "_y"))
    assert codes == {"gcode_x": 24, "fcode_x": 7, "ocode_x": 0, "gcode_y": 20, "fcode_y": 9, "ocode_y": -5}


@pytest.mark.parametrize("text", ["", ".param gcode=24 fcode=7\n", "* gcode=24 fcode=7 ocode=0\n"])
def test_missing_code_fails(text):
    with pytest.raises(NodesetError):
        code_parameters(text, ("",))


def test_other_codes_flip_every_bit_and_take_both_offset_ends():
    first, second = other_codes({"gcode": 24, "fcode": 7, "ocode": 0})
    assert first == {"gcode": 39, "fcode": 8, "ocode": -127}
    assert second == {"gcode": 39, "fcode": 8, "ocode": 127}
    assert 24 ^ first["gcode"] == 63 and 7 ^ first["fcode"] == 15


def test_other_codes_of_each_channel_differ_from_its_own():
    for flipped in other_codes(code_parameters(DUAL_CODES, ("_x", "_y"))):
        assert flipped["gcode_x"] == 39 and flipped["gcode_y"] == 43
        assert flipped["fcode_x"] == 8 and flipped["fcode_y"] == 6


def test_unknown_code_name_fails():
    with pytest.raises(NodesetError):
        other_codes({"gcode": 24, "spread": 1})


# operating point log

def test_values_inside_the_macro_are_read():
    log = "Circuit: x\nxdut.vcm = 1.0006843e+00\nvdd = 1.8\nxdut.xbias.vpb = 1.0157e+00\nnoise = here\n"
    assert read_values(log) == {"xdut.vcm": pytest.approx(1.0006843), "xdut.xbias.vpb": pytest.approx(1.0157)}


def test_garbled_value_fails():
    with pytest.raises(NodesetError):
        read_values("xdut.vcm = 1.00.68\n")


def test_overrides_give_both_code_sets_and_each_temperature():
    lines = overrides({"gcode": 24, "fcode": 7, "ocode": 0}, (-40, 125))
    assert lines == [(".param gcode=39 fcode=8 ocode=-127", CODE_MOVED_VOLTS),
                     (".param gcode=39 fcode=8 ocode=127", CODE_MOVED_VOLTS),
                     (".temp -40", TEMPERATURE_MOVED_VOLTS), (".temp 125", TEMPERATURE_MOVED_VOLTS)]
    assert overrides({"gcode": 24, "fcode": 7, "ocode": 0}, ()) == lines[:2]


# node selection

def codes(*points):
    return [(point, CODE_MOVED_VOLTS) for point in points]


def test_nodes_the_codes_drive_are_left_out():
    nominal = {"xdut.vcm": 1.0, "xdut.xout.gb0": 1.8, "xdut.xout.xoffset.g0": 1.8, "xdut.outp": 0.99}
    negative = {"xdut.vcm": 1.0, "xdut.xout.gb0": 0.0, "xdut.xout.xoffset.g0": 0.9, "xdut.outp": 1.03}
    positive = {"xdut.vcm": 1.0, "xdut.xout.gb0": 0.0, "xdut.xout.xoffset.g0": 1.8, "xdut.outp": 0.95}
    print("nodesets: codes moving gb0 and g0 by 1.8 and 0.9 V")
    assert steady_nodes(nominal, codes(negative, positive)) == {"xdut.outp": 0.99, "xdut.vcm": 1.0}


@pytest.mark.parametrize("order", ["first", "second"])
def test_a_move_in_either_code_set_leaves_the_node_out(order):
    nominal = {"xdut.a": 0.5, "xdut.b": 0.7}
    still = {"xdut.a": 0.5, "xdut.b": 0.7}
    moved = {"xdut.a": 0.5 + 2 * CODE_MOVED_VOLTS, "xdut.b": 0.7}
    others = codes(moved, still) if order == "first" else codes(still, moved)
    assert steady_nodes(nominal, others) == {"xdut.b": 0.7}


def test_a_move_within_the_limit_keeps_the_node_in_either_sign():
    nominal = {"xdut.a": 0.5, "xdut.b": 0.7}
    others = codes({"xdut.a": 0.5 + 0.9 * CODE_MOVED_VOLTS, "xdut.b": 0.7 - 0.9 * CODE_MOVED_VOLTS})
    assert steady_nodes(nominal, others) == nominal


def test_each_move_is_held_to_its_own_limit():
    nominal = {"xdut.xout.xoffset.vg": 0.9048, "xdut.ib_cin": 0.9616}
    hot = {"xdut.xout.xoffset.vg": 0.9048 + 0.196, "xdut.ib_cin": 0.9616 - 0.139}
    print("nodesets: 125 C moving vg by 0.196 V and ib_cin by 0.139 V")
    assert steady_nodes(nominal, [(hot, TEMPERATURE_MOVED_VOLTS)]) == {"xdut.ib_cin": 0.9616}
    assert steady_nodes(nominal, codes(hot)) == nominal


def test_resistor_head_nodes_and_extracted_nets_are_left_out():
    nominal = {"xdut.xbias.xrv.rb": 0.99769, "xdut.xbias.vcasn": 1.1843, "xdut.xcore_x.net_102_02_172_425": 1.739,
               "xdut.xcore.xcin_rb": 0.41472, "xdut.xcore.xhall_nbias": 0.79707}
    kept = steady_nodes(nominal, codes(dict(nominal)))
    assert kept == {"xdut.xbias.vcasn": 1.1843, "xdut.xcore.xcin_rb": 0.41472, "xdut.xcore.xhall_nbias": 0.79707}


def test_node_missing_at_other_codes_fails():
    with pytest.raises(NodesetError):
        steady_nodes({"xdut.a": 0.5, "xdut.b": 0.7}, codes({"xdut.a": 0.5}))


def test_lines_hold_every_node_once():
    values = {f"xdut.n{index}": 0.1 * index for index in range(1, 14)}
    lines = nodeset_lines("channel", "idd", values)
    body = [line for line in lines if not line.startswith("*")]
    assert body[0].startswith(".nodeset ") and all(line.startswith("+ ") for line in body[1:])
    assert len(body) == 3
    text = " ".join(body)
    assert text.count("v(") == 13 and "v(xdut.n13)=1.3" in text and "v(xdut.n1)=0.1" in text
