# ---------------------------------------------------------------------------
# test_wires.py  Estimated wire loads of the core level
# ---------------------------------------------------------------------------
import pytest

from pelta.stepbench import CORE, WIRES, subcircuit_nets, wire_loads

CORE_TEXT = """\
.subckt tiny a b
+ avss
x1 a mid avss blk w=1u  $ a comment
x2 mid b avss blk
.ends tiny
"""


def test_every_load_of_the_core_sits_on_one_of_its_nets():
    lines = [line for line in wire_loads().splitlines() if line.startswith("xwire")]
    assert len(lines) == 68
    assert sum(" xcore." in line for line in lines) == 67


def test_the_core_holds_no_wire_load():
    assert "cparasitic" not in CORE.read_text()


def test_loads_follow_the_instance_of_the_core():
    text = wire_loads("xmacro.xcore")
    assert " xcore." not in text.replace("xmacro.xcore.", "")
    assert "xwire_m0    xmacro.xcore.m0 " in text
    assert "xwire_vout  vout " in text


def test_ports_and_inner_nets_of_a_subcircuit():
    ports, inner = subcircuit_nets(CORE_TEXT)
    assert ports == {"a", "b", "avss"}
    assert inner == {"mid"}


@pytest.mark.parametrize("line", ["xw1 xcore.nowhere 0 cparasitic c=1f",
                                  "xw1 mid 0 cparasitic c=1f",
                                  "xw1 xcore.a 0 cparasitic c=1f"])
def test_a_load_off_the_core_fails(tmp_path, line):
    core, wires = tmp_path / "core.spice", tmp_path / "wires.spice"
    core.write_text(CORE_TEXT)
    wires.write_text(f"* loads\n{line}\n")
    with pytest.raises(ValueError, match="no net of the core"):
        wire_loads(core=core, wires=wires)


def test_loads_on_an_inner_net_and_a_port_pass(tmp_path):
    core, wires = tmp_path / "core.spice", tmp_path / "wires.spice"
    core.write_text(CORE_TEXT)
    wires.write_text("xw1 xcore.mid 0 cparasitic c=1f\nxw2 b 0 cparasitic c=1f\n")
    assert wire_loads("xtop.xcore", core, wires).split("\n")[0] == "xw1 xtop.xcore.mid 0 cparasitic c=1f"


def test_a_core_file_with_two_subcircuits_fails():
    with pytest.raises(ValueError, match="2 subcircuits"):
        subcircuit_nets(CORE_TEXT + CORE_TEXT)
