import pytest

from sanquil import netlist, noise
from sanquil.measure import MeasureError

HIERARCHY = """* two levels
.subckt amp INP OUTP OUTN VBPC VBNC VDD VSS
XM1 FOLD INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=9.84 nf=2
XM6 OUTP VBPC FOLD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=25
XM8 OUTN VBNC
+ SINK VSS sky130_fd_pr__nfet_01v8 l=0.5 w=12.5
CwOUTP OUTP VSS 5f    ; wire estimate
.ends amp

.subckt core INP OUTP OUTN CMC VBPC VBNC CM CMB VDD VSS
XOTA INP OUTP OUTN VBPC VBNC VDD VSS amp
XCSP OUTP CMC sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCSN OUTN CMC sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XS3 BOTP CM CMC VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84
XS7 BOTN CMB CMC VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.84
XCRP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCRN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCH INP VSS sky130_fd_pr__cap_mim_m3_1 W=49.3 L=49.3
XRST OUTP CM VMID_SW VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84
.ends core
"""

FLAT = """.subckt core INP OUTP OUTN CMC VBPC VBNC CM CMB VDD VSS
X0 xota_fold INP xota_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4.92 l=0.15
X1 xota_fold VBPC OUTP VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=6.25 l=0.5
X2 OUTP VBPC xota_fold VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=6.25 l=0.5
X3 OUTN VBNC xota_sink VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6.25 l=0.5
X4 OUTP CMC sky130_fd_pr__cap_mim_m3_1 l=28 w=28
Cw0 OUTP VSS 4.2e-15
Cw1 OUTN INP 1.1e-16
.ends core
"""


def test_flattening_names_inner_nets_as_an_extraction_does():
    ports, devices = netlist.flat_devices(HIERARCHY, "core")
    assert ports[0] == "INP"
    by_name = {device.name: device for device in devices}
    assert by_name["xota.xm1"].nodes == ("xota_fold", "INP", "xota_tail", "VSS")
    assert by_name["xota.xm8"].nodes == ("OUTN", "VBNC", "xota_sink", "VSS")
    assert by_name["xota.cwoutp"].model == "c"
    assert by_name["xota.cwoutp"].values == "5f"
    assert by_name["xcsp"].is_mim


def test_unknown_cell_fails():
    with pytest.raises(MeasureError, match="no subckt"):
        netlist.flat_devices(HIERARCHY, "missing")


def test_wrong_node_count_fails():
    broken = HIERARCHY.replace("XOTA INP OUTP OUTN VBPC", "XOTA INP OUTP VBPC")
    with pytest.raises(MeasureError, match="gives amp"):
        netlist.flat_devices(broken, "core")


@pytest.mark.parametrize("text", [HIERARCHY, FLAT])
def test_cascodes_move_to_their_own_output_nets(text):
    _, devices = netlist.flat_devices(text, "core")
    split, extra = netlist.split_outputs(devices)
    assert extra == ("OUTP_OTA", "OUTN_OTA")
    for before, after in zip(devices, split):
        cascode = before.is_mos and before.gate in ("VBPC", "VBNC")
        for old, new in zip(before.nodes, after.nodes):
            if old in ("OUTP", "OUTN") and cascode and before.gate != old:
                assert new == old + "_OTA"
            else:
                assert new == old


def test_split_keeps_a_gate_on_an_output():
    devices = [netlist.Device("x1", ("OUTP", "VBPC", "a", "VDD"), "sky130_fd_pr__pfet_01v8"),
               netlist.Device("x2", ("OUTN", "VBNC", "b", "VSS"), "sky130_fd_pr__nfet_01v8"),
               netlist.Device("x3", ("c", "OUTP", "d", "VSS"), "sky130_fd_pr__nfet_01v8"),
               netlist.Device("c1", ("OUTN", "VSS"), "c", "1f")]
    split, _ = netlist.split_outputs(devices)
    assert split[0].nodes[0] == "OUTP_OTA"
    assert split[2].nodes[1] == "OUTP"


def test_split_without_cascodes_fails():
    _, devices = netlist.flat_devices(FLAT, "core")
    plain = [device for device in devices if device.gate != "VBNC"]
    with pytest.raises(MeasureError, match="cannot split OUTN"):
        netlist.split_outputs(plain)


def test_probed_core_adds_two_ports_and_reads_back():
    text = netlist.probed_core(HIERARCHY, cell="core")
    ports, devices = netlist.flat_devices(text, "ca_core_probed")
    assert ports[-2:] == ("OUTP_OTA", "OUTN_OTA")
    assert len(devices) == len(netlist.flat_devices(HIERARCHY, "core")[1])
    assert "cxota_cwoutp OUTP VSS 5f" in text


def test_roles_follow_connections():
    _, devices = netlist.flat_devices(HIERARCHY, "core")
    roles = {device.name: noise.core_role(device) for device in devices}
    assert roles["xota.xm1"] == "pair_inp"
    assert roles["xs3"] == roles["xs7"] == "cmfb"
    assert roles["xota.xm6"] == "other"
    assert roles["xcsp"] == "other"


def test_tail_needs_a_channel_off_the_rail():
    tail = netlist.Device("x1", ("tail", "VBN", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8")
    decoupling = netlist.Device("x2", ("VSS", "VBN", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8")
    assert noise.core_role(tail) == "tail"
    assert noise.core_role(decoupling) == "other"


def test_noise_names_of_the_core_are_renamed_by_role():
    _, devices = netlist.flat_devices(HIERARCHY, "core")
    densities = {"m.xca.xota.xm1.msky130_fd_pr__nfet_01v8_lvt": 1, "m.xbias.xm1.msky130_fd_pr__nfet_01v8": 2}
    renamed = noise.core_noise_names(densities, devices)
    assert renamed == {"ca.pair_inp.xota.xm1": 1, "m.xbias.xm1.msky130_fd_pr__nfet_01v8": 2}


def test_noise_name_outside_the_flat_core_fails():
    _, devices = netlist.flat_devices(HIERARCHY, "core")
    with pytest.raises(MeasureError, match="no device of the flat"):
        noise.core_noise_names({"m.xca.x99.msky130_fd_pr__nfet_01v8": 1}, devices)


def test_cmfb_caps_found_by_connection():
    _, devices = netlist.flat_devices(HIERARCHY, "core")
    sense, refresh = noise.cmfb_caps(devices, "nom")
    assert sense == [pytest.approx(2.0e-15 * 28.15 ** 2)] * 2
    assert refresh == pytest.approx(2.0e-15 * 14.15 ** 2)


def test_missing_inner_net_fails():
    _, devices = netlist.flat_devices(HIERARCHY, "core")
    netlist.require_nets(devices, "CMC", "xota_fold")
    with pytest.raises(MeasureError, match="no net cmc_sense"):
        netlist.require_nets(devices, "cmc_sense")
