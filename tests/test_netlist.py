import pytest

from lerhold import netlist

HEADER = "* extracted\n.subckt core A B G VSS VDD\n"
FOOTER = ".ends core\n"


def merged(body):
    text, count, dropped = netlist.merge(HEADER + body + FOOTER)
    devices = [line.split() for line in text.splitlines() if line.startswith("xm")]
    return devices, count, dropped, text


def sizes(device):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in device[6:]}


def test_fingers_of_either_orientation_are_one_device():
    devices, count, dropped, _ = merged(
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15\n"
        "X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=5 l=0.15\n"
        "X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15\n")
    assert (count, dropped) == (1, 0)
    assert devices[0][1:6] == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = sizes(devices[0])
    assert values["w"] == pytest.approx(15)
    assert values["nf"] == 3
    assert values["ad"] == pytest.approx(1 + 1 + 1)
    assert values["as"] == pytest.approx(2 + 3 + 2)
    assert values["pd"] == pytest.approx(4 + 4 + 4)
    assert values["ps"] == pytest.approx(6 + 8 + 6)


def test_other_gate_length_or_width_stays_apart():
    devices, count, _, _ = merged(
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
        "X1 A B B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
        "X2 A G B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5\n"
        "X3 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
        "X4 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n")
    assert count == 5


def test_dummies_are_dropped_and_capacitors_kept():
    devices, count, dropped, text = merged(
        "X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5\n"
        "X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n"
        "X2 A B sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n"
        "X3 A G A VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
        "Cw0 A B 1.5e-15\n")
    assert (count, dropped) == (1, 2)
    assert "X2 A B sky130_fd_pr__cap_mim_m3_1 l=7 w=7" in text
    assert "Cw0 A B 1.5e-15" in text


def test_suffixed_values():
    devices, _, _, _ = merged("X0 A G B VSS sky130_fd_pr__nfet_01v8 ps=1.5k pd=2m w=5 l=0.15\n")
    assert sizes(devices[0])["ps"] == pytest.approx(1500)
    assert sizes(devices[0])["pd"] == pytest.approx(0.002)


@pytest.mark.parametrize("body", [
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=five l=0.15\n",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 l=0.15\n",
    "R0 A B 100\n",
    "Cw0 A 1e-15\n",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=5\n+ l=0.15\n",
])
def test_garbled_lines_fail(body):
    with pytest.raises(netlist.NetlistError):
        netlist.merge(HEADER + body + FOOTER)


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge("X0 A G B VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n")


def test_missing_file_fails(tmp_path):
    assert netlist.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
