import subprocess

import pytest

from sanquil.junctions import (Junction, block_of, channel_junctions, control_lines, read_forward, saved_nodes,
                               worst)
from sanquil.measure import MeasureError

# Stand-ins for the kit devices, so that ngspice runs without the PDK. The flattening sees only their names.
STAND_INS = """
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b l=1 w=1 as=0 ad=0 ps=0 pd=0
R1 d s 1g
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1
R1 d s 1g
.ends
.subckt sky130_fd_pr__res_high_po_0p35 p n b l=1
R1 p n 10k
.ends
"""

CELL = """
* one switch with its own body nodes
.subckt cell A B G GB PB
XN A G B PW sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 as=0.29 ad=0.29
+ ps=2.58 pd=2.58
XP A GB B NW sky130_fd_pr__pfet_01v8 L=0.35 W=1   $ n-well on an inner node
XR A B VSS sky130_fd_pr__res_high_po_0p35 L=10
.ends cell
"""

TOP = "Xdut a b g gb 0 cell\n"


def found():
    return channel_junctions(CELL + TOP)


def by_terminal(junctions):
    return {terminal: junction for junction in junctions for terminal in junction.terminals}


def test_nmos_body_is_the_p_side_and_pmos_body_the_n_side():
    junctions = by_terminal(found())
    assert junctions[("xdut.xn", "drain")] == Junction("xdut.pw", "a", (("xdut.xn", "drain"),))
    assert junctions[("xdut.xn", "source")].anode == "xdut.pw"
    assert junctions[("xdut.xn", "source")].cathode == "b"
    assert junctions[("xdut.xp", "drain")] == Junction("a", "xdut.nw", (("xdut.xp", "drain"),))
    assert junctions[("xdut.xp", "source")].anode == "b"
    assert len(found()) == 4


def test_a_body_tied_to_its_source_has_no_junction_there():
    junctions = channel_junctions(".subckt c D S\nXN D 0 S S sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\nX1 d s c\n")
    assert junctions == [Junction("s", "d", (("x1.xn", "drain"),))]


def test_junctions_on_one_node_pair_are_merged():
    text = (".subckt two D B\nXN1 D 0 0 B sky130_fd_pr__nfet_01v8 L=1 W=1\n"
            "XN2 D 0 0 B sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\nX1 d 0 two\n")
    junctions = channel_junctions(text)
    assert junctions == [Junction("0", "d", (("x1.xn1", "drain"), ("x1.xn2", "drain")))]
    assert saved_nodes(junctions) == ["d"]


def test_known_answer_from_ngspice(tmp_path):
    # NMOS body 0.3 V, drain 0.1 V, source 0.5 V: forward 0.2 V at the drain, reversed at the source.
    # PMOS n-well 0.3 V: forward 0.25 V at the drain, after 1 us only, and reversed at the source.
    junctions = found()
    windows = (("early", 0.0, 0.9e-6), ("late", 1.1e-6, 2e-6))
    deck = "\n".join(["junction known answer", STAND_INS, CELL, TOP,
                      "Va a 0 0.1", "Vb b 0 0.5", "Vg g 0 0", "Vgb gb 0 1.8", "Vpw xdut.pw 0 0.3",
                      "Vnw xdut.nw 0 pwl(0 0.3 1u 0.3 1.01u -0.15)",
                      ".tran 10n 2u", ".save " + " ".join(f"v({node})" for node in saved_nodes(junctions)),
                      ".control", "set num_threads=1", "run", *control_lines(junctions, windows), ".endc", ".end"])
    (tmp_path / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    forward = read_forward(result.stdout, junctions, windows)
    values = {terminal: forward[junctions.index(junction)]
              for terminal, junction in by_terminal(junctions).items()}
    assert values[("xdut.xn", "drain")] == pytest.approx([0.2, 0.2], abs=1e-6)
    assert values[("xdut.xn", "source")] == pytest.approx([-0.2, -0.2], abs=1e-6)
    assert values[("xdut.xp", "drain")] == pytest.approx([-0.2, 0.25], abs=1e-6)
    assert values[("xdut.xp", "source")] == pytest.approx([0.2, 0.65], abs=1e-6)
    value, junction = worst(junctions, forward)
    assert value == pytest.approx(0.65, abs=1e-6)
    assert junction.terminals == (("xdut.xp", "source"),)
    value, junction = worst(junctions, forward, window=0)
    assert value == pytest.approx(0.2, abs=1e-6)


def test_worst_is_the_largest_in_either_order():
    first = Junction("x.pw", "a", (("x.xn", "drain"),))
    second = Junction("b", "x.nw", (("x.xp", "source"),))
    assert worst([first, second], [[0.05, 0.12], [0.31, -0.4]]) == (0.31, second)
    assert worst([second, first], [[0.31, -0.4], [0.05, 0.12]]) == (0.31, second)
    assert worst([first, second], [[0.05, 0.12], [0.31, -0.4]], window=1) == (0.12, first)
    assert worst([second, first], [[0.31, -0.4], [0.05, 0.12]], window=1) == (0.12, first)


def test_a_missing_figure_fails():
    junctions = found()
    output = "\n".join(f"junction{index} = 0.1" for index in range(len(junctions)) if index != 2)
    with pytest.raises(MeasureError, match="missing, the first junction2"):
        read_forward(output, junctions, (("all", 0, 1),))


@pytest.mark.parametrize("value", ["nan", "0.1.2", "inf"])
def test_a_garbled_figure_fails(value):
    junctions = found()
    output = "\n".join(f"junction{index} = {value if index == 1 else 0.1}" for index in range(len(junctions)))
    with pytest.raises(MeasureError, match="junction1"):
        read_forward(output, junctions, (("all", 0, 1),))


def test_an_empty_log_fails():
    with pytest.raises(MeasureError, match="missing"):
        read_forward("", found(), (("all", 0, 1),))


@pytest.mark.parametrize("text, message", [
    (CELL + "Xdut a b g gb cell\n", "5 ports, not 4"),
    (CELL + "Xdut a b g gb 0 missing_cell\n", "no subcircuit missing_cell"),
    (".subckt c A\nXN A 0 A sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\nX1 a c\n", "needs d g s b"),
    (".subckt c A\nXN A 0 A 0 sky130_fd_pr__nfet_01v8 L=1 W=1\n", "no .ends"),
    (".subckt c A\nM1 A 0 A 0 nmos\n.ends\nX1 a c\n", "MOS element m1"),
    (CELL, "no top-level instance"),
    (".subckt c A\nR1 A 0 1k\n.ends\nX1 a c\n", "no kit MOS"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        channel_junctions(text)


def test_extracted_devices_keep_their_flat_names():
    # the extraction's ca_core: devices X0, X1, ... with d g s b
    text = (".subckt ca_core INP OUTP VDD VSS\nX0 OUTP INP a_1# VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
            "X1 OUTP INP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n"
            ".subckt sanquil VDD VSS INP OUTP\nXca INP OUTP VDD VSS ca_core\n.ends\nXdut vdd 0 sense outp sanquil\n")
    junctions = by_terminal(channel_junctions(text))
    assert junctions[("xdut.xca.x0", "source")] == Junction("0", "xdut.xca.a_1#", (("xdut.xca.x0", "source"),))
    assert junctions[("xdut.xca.x1", "drain")].cathode == "vdd"
    assert block_of("xdut.xca.x0") == "xca"
