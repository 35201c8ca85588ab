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


def clock(first_edge=0.1e-6):
    return numpy.where(TIME >= first_edge, 1.8, 0.0)


def nodes(**changes):
    base = {name: flat(0.0) for name in ["vss", "ckb", "in", "out", "g", "bot", "mid"]}
    base.update(vdd=flat(1.8), ck=clock())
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


def test_spike_from_the_first_clock_edge_counts_and_before_it_does_not():
    mos = stress.devices(CELL)
    before = flat(1.0)
    before[5] = 2.5
    at_edge = flat(1.0)
    at_edge[10] = 2.05
    assert stress.worst(TIME, nodes(g=before), mos)[0] == pytest.approx(1.0)
    assert stress.worst(TIME, nodes(g=at_edge), mos)[0] == pytest.approx(2.05)


def test_first_edge_is_either_direction():
    assert stress.first_edge(TIME, nodes(ck=1.8 - clock(0.3e-6))) == pytest.approx(0.3e-6)
    assert stress.first_edge(TIME, nodes(ck=clock(0.5e-6))) == pytest.approx(0.5e-6)


def test_clock_that_never_switches_fails():
    mos = stress.devices(CELL)
    with pytest.raises(stress.StressError, match="never switches"):
        stress.worst(TIME, nodes(ck=flat(0.0)), mos)


def test_missing_node_fails():
    mos = stress.devices(CELL)
    partial = nodes()
    del partial["mid"]
    with pytest.raises(stress.StressError, match="mid"):
        stress.worst(TIME, partial, mos)
    partial = nodes()
    del partial["ck"]
    with pytest.raises(stress.StressError, match="ck"):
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
