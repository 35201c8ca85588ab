import numpy
import pytest

from lerhold import stress

CELL = """
.subckt lerhold_boot VDD VSS CK CKB IN OUT
* a comment
xmain IN G OUT BOT sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdis MID CKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xcb1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends
"""

TIME = numpy.linspace(0, 2e-6, 201)


def flat(value):
    return numpy.full_like(TIME, value)


def nodes(**changes):
    base = {name: flat(0.0) for name in ["vdd", "vss", "ck", "ckb", "in", "out", "g", "bot", "mid"]}
    base.update(changes)
    return base


def test_devices_read_continuations_and_skip_capacitors():
    assert stress.devices(CELL) == [("xmain", "in", "g", "out"), ("xdis", "mid", "ckb", "vss")]


def test_largest_pair_found():
    mos = stress.devices(CELL)
    value, instance, pair = stress.worst(TIME, nodes(g=flat(1.9), **{"in": flat(0.4)}), mos)
    assert (instance, pair) == ("xmain", "gs") and value == pytest.approx(1.9)


@pytest.mark.parametrize("first, second", [(1.5, 2.1), (2.1, 1.5)])
def test_worst_of_two_devices_in_either_order(first, second):
    mos = stress.devices(CELL)
    value, instance, _ = stress.worst(TIME, nodes(out=flat(first), mid=flat(second)), mos)
    assert value == pytest.approx(max(first, second))
    assert instance == ("xmain" if first > second else "xdis")


def test_spike_after_settling_counts_and_before_does_not():
    mos = stress.devices(CELL)
    early = flat(1.0)
    early[10] = 2.5
    late = flat(1.0)
    late[150] = 2.05
    assert stress.worst(TIME, nodes(g=early), mos)[0] == pytest.approx(1.0)
    assert stress.worst(TIME, nodes(g=late), mos)[0] == pytest.approx(2.05)


def test_missing_node_fails():
    mos = stress.devices(CELL)
    partial = nodes()
    del partial["mid"]
    with pytest.raises(stress.StressError, match="mid"):
        stress.worst(TIME, partial, mos)


def write(path, names, columns):
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in numpy.column_stack([TIME, *columns])]
    path.write_text("\n".join(lines) + "\n")


def test_node_file_round_trip(tmp_path):
    path = tmp_path / "stress_a.txt"
    write(path, ["vdd_node", "g"], [flat(1.8), flat(0.5)])
    time, read = stress.read_nodes(path)
    assert set(read) == {"vdd", "g"}
    assert read["vdd"][0] == pytest.approx(1.8)


def test_garbled_node_file_fails(tmp_path):
    path = tmp_path / "stress_a.txt"
    write(path, ["vdd_node", "g"], [flat(1.8), flat(0.5)])
    path.write_text(path.read_text().replace("5.000000e-01", "garbage", 1))
    with pytest.raises(stress.StressError):
        stress.read_nodes(path)


def test_missing_file_fails(tmp_path, capsys):
    assert stress.main([str(tmp_path / "stress_a.txt")]) == 1
    assert "missing" in capsys.readouterr().err


def test_product_cell_is_read():
    mos = stress.devices(stress.CELL.read_text())
    assert any(instance == "xmain" for instance, *_ in mos)
