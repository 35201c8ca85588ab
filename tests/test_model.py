import math

import numpy
import pytest

from lerhold import blocks, model

KT300 = model.BOLTZMANN * 300.0
GB = 2 * math.pi * 100e6


def half_stage(theta, capacitance=1e-12):
    # beta = 1/2 with R4 C1 = R5 C2, as in Table 3 of the thesis
    beta = 0.5
    resistance = theta / (capacitance * beta * GB)
    return model.Stage(cs=capacitance, c1=capacitance, r_flip=resistance, r_plate=resistance, gb=GB,
                       c_ext=1e-12, temperature=300.0)


def test_rc_sampler_gives_kt_over_c():
    for resistance in (10.0, 1e3, 1e5):
        assert model.rc_sampler_noise(resistance, 1e-12, 300.0) == pytest.approx(KT300 / 1e-12, rel=2e-3)


def test_optimum_flip_resistance_of_the_paper():
    assert model.optimum_flip_resistance(1, 200.0, 10e-3) == pytest.approx(400.0)
    assert model.optimum_flip_resistance(2, 200.0, 10e-3) == pytest.approx(700.0)


# Gai, Noise analysis for switched-capacitor circuitry, section 4.3, Table 3, beta = 1/2:
# theta, V_4-5 and V_IN as factors of sqrt(kT/C)
TABLE_3 = [(1.0, 1.414, 1.0), (0.5, 1.0, 0.87), (0.25, 0.707, 0.79), (0.0, 0.0, 0.707)]


@pytest.mark.parametrize("theta, switches, sampled", TABLE_3)
def test_table_3_at_half_beta(theta, switches, sampled):
    stage = half_stage(theta)
    assert stage.beta == pytest.approx(0.5)
    assert stage.theta == pytest.approx(theta)
    unit = KT300 / stage.cs
    side = stage.switch_noise() / 2
    assert math.sqrt(side / unit) == pytest.approx(switches, abs=0.01)
    # eq. 4.28, the output sampled and referred to the input through (C1 + C2)/C2
    held = stage.beta * math.sqrt(KT300 * (stage.c1 + stage.cs) / stage.cs ** 2 + side)
    assert held / math.sqrt(unit) == pytest.approx(sampled, abs=0.01)


def test_track_noise_is_differential_kt_over_beta_cs():
    stage = model.Stage(cs=1e-12, c1=1e-12, r_flip=0, r_plate=0, gb=GB, c_ext=1e-12, temperature=300.0)
    assert stage.track_noise() == pytest.approx(2 * KT300 / (0.5 * 1e-12))


def test_white_ota_noise_through_a_one_pole_loop():
    # with no switch resistance the loop is one pole at beta GB, so the output power is S GB/(4 beta)
    density = 10e-9
    spectrum = model.Spectrum([1e3, 1e10], [density, density])
    stage = model.Stage(cs=1.5e-12, c1=0.5e-12, r_flip=0, r_plate=0, gb=GB, c_ext=1e-12,
                        temperature=300.0, ota=spectrum)
    assert stage.ota_noise() == pytest.approx(density ** 2 * GB / (4 * stage.beta), rel=0.01)


def test_spectrum_is_held_above_its_ceiling():
    spectrum = model.Spectrum([1e3, 1e6, 1e9], [1e-6, 1e-8, 1e-7])
    assert spectrum.power(numpy.array([1e6]))[0] == pytest.approx(1e-16)
    assert spectrum.power(numpy.array([1e9]), ceiling=1e6)[0] == pytest.approx(1e-16)
    assert spectrum.power(numpy.array([1e9]))[0] == pytest.approx(1e-14)


def test_flip_switch_above_the_band():
    stage = model.Stage(cs=2e-12, c1=2e-12, r_flip=100, r_plate=0, gb=GB, c_ext=1e-12, temperature=300.0)
    # Cs (1 - beta) = 1 pF in series with 1 pF of external load, seen on the 1 pF
    assert stage.flip_above_band() == pytest.approx(2 * KT300 * 1e-12 / (1e-12 * 2e-12))


def test_linear_settling_of_one_pole():
    stage = model.Stage(cs=1e-12, c1=1e-12, r_flip=0, r_plate=0, gb=GB, c_ext=1e-12, temperature=300.0)
    window = 20e-9
    expected = 0.8 * math.exp(-0.5 * GB * window)
    assert stage.settling_error(0.8, window) == pytest.approx(expected, rel=1e-3)
    assert stage.settling_error(0.8, 2 * window) < stage.settling_error(0.8, window)


def test_slewing_then_linear_settling():
    stage = model.Stage(cs=1e-12, c1=1e-12, r_flip=0, r_plate=0, gb=GB, c_ext=1e-12, temperature=300.0,
                        slew=50e6)
    tau = 1 / (0.5 * GB)
    linear = 50e6 * tau
    slewing = (0.4 - linear) / 50e6
    window = 30e-9
    expected = 2 * linear * math.exp(-(window - slewing) / tau)
    assert stage.settling_error(0.8, window) == pytest.approx(expected, rel=1e-3)
    # still slewing at the end of a short window
    assert stage.settling_error(0.8, 2e-9) == pytest.approx(2 * (0.4 - 50e6 * 2e-9))


def test_second_order_step_against_a_time_step_solution():
    # H(s) = (n0 + n1 s)/(a s^2 + b s + c) stepped in controllable form, with RK4
    stage = model.Stage(cs=1e-12, c1=0.4e-12, r_flip=1000, r_plate=0, gb=GB, c_ext=1e-12, temperature=300.0)
    a = stage.r_flip * stage.cs / stage.gb
    b = (1 + stage.cs / stage.c1) / stage.gb
    c = stage.cs / stage.c1
    n0, n1 = 1 + stage.cs / stage.c1, stage.cs * stage.r_flip

    def slope(state):
        return numpy.array([state[1], (1 - c * state[0] - b * state[1]) / a])

    state = numpy.zeros(2)
    step = 1e-12
    for _ in range(5000):
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    response = (n0 * state[0] + n1 * state[1]) / (n0 / c)
    assert stage.step_error(5e-9) == pytest.approx(1 - response, rel=1e-3)
    assert stage.step_error(0.0) == pytest.approx(1.0, abs=1e-9)


def test_stage_from_blocks_moves_the_ota_to_the_hold_load():
    ota = {"gm_ms": 2.0, "fu_mhz": 2e-3 / (2 * math.pi * 2e-12) / 1e6, "sr_vus": 60.0}
    flip = {"flip_rmid_ohm": 40.0, "output_load_pf": 3.0, "island_load_pf": 1.6}
    noise = {"cs_pf": 1.6, "island_pf": 2.4, "vn_in_uv": 200.0}
    spectrum = model.Spectrum([1e3, 1e10], [1e-8, 1e-8])
    stage, gm = model.stage_from_blocks(ota, spectrum, flip, noise, 1e-12, 125.0)
    c_hold = 1.4e-12 + 1e-12 + 1.6e-12 / 3
    assert stage.beta == pytest.approx(2 / 3)
    assert stage.gb == pytest.approx(2e-3 / c_hold)
    assert stage.slew == pytest.approx(60e6 * 2e-12 / c_hold)
    assert stage.temperature == pytest.approx(398.15)
    with pytest.raises(model.ModelError):
        model.stage_from_blocks(ota, spectrum, flip, dict(noise, cs_pf=3.0), 1e-12, 125.0)


def test_error_is_a_magnitude():
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(90.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(model.ModelError):
        model.error_pct(90.0, 0.0)


def test_worst_picks_in_both_orders():
    assert model.worst({"tt": 201.0, "ff_cold": 214.0}) == ("ff_cold", 214.0)
    assert model.worst({"ff_cold": 214.0, "tt": 201.0}) == ("ff_cold", 214.0)
    assert model.worst({"tt": 201.0, "ff_cold": 214.0}, largest=False) == ("tt", 201.0)
    assert model.worst({"ff_cold": 214.0, "tt": 201.0}, largest=False) == ("tt", 201.0)
    with pytest.raises(model.ModelError):
        model.worst({})


def test_a_process_picks_the_nearest_temperature():
    corners = {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ss_cold": ("ss", -40)}
    assert model.resolve("ss", 125, corners) == ["ss_hot"]
    assert model.resolve("ss", -40, corners) == ["ss_cold"]
    assert model.resolve("ss_cold", 125, corners) == ["ss_cold"]
    with pytest.raises(model.ModelError):
        model.resolve("sf", 125, corners)


def test_figures_are_read_once_and_whole(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gm_ms = 1.95\nfu = 1.6e8 at= 0\nfu_mhz = 167.5\nsr_vus = 66.3\n")
    assert blocks.read_figures(log, ["gm_ms", "fu_mhz", "sr_vus"]) == {"gm_ms": 1.95, "fu_mhz": 167.5, "sr_vus": 66.3}
    with pytest.raises(blocks.DeckError, match="no sr_vus"):
        log.write_text("gm_ms = 1.95\nfu_mhz = 167.5\n")
        blocks.read_figures(log, ["gm_ms", "fu_mhz", "sr_vus"])
    with pytest.raises(blocks.DeckError, match="not a number"):
        log.write_text("gm_ms = 1.9.5\nfu_mhz = 167.5\nsr_vus = 66.3\n")
        blocks.read_figures(log, ["gm_ms", "fu_mhz", "sr_vus"])
    with pytest.raises(blocks.DeckError, match="twice"):
        log.write_text("gm_ms = 1.95\ngm_ms = 2.1\nfu_mhz = 167.5\nsr_vus = 66.3\n")
        blocks.read_figures(log, ["gm_ms", "fu_mhz", "sr_vus"])
    with pytest.raises(blocks.DeckError, match="no log"):
        blocks.read_figures(tmp_path / "absent.log", ["gm_ms"])


def test_spectrum_file_must_be_whole(tmp_path):
    path = tmp_path / "ota_noise.txt"
    path.write_text(" 1.0e3  2.0e-7\n 1.0e4  7.0e-8\n")
    frequency, density = blocks.read_spectrum(path)
    assert list(frequency) == [1e3, 1e4] and list(density) == [2e-7, 7e-8]
    for text in (" 1.0e3  2.0e-7\n 1.0e4\n", " 1.0e3  2.0e-7\n 1.0e4  x\n", " 1.0e4  2.0e-7\n 1.0e3  7.0e-8\n"):
        path.write_text(text)
        with pytest.raises(blocks.DeckError):
            blocks.read_spectrum(path)
    with pytest.raises(blocks.DeckError, match="no spectrum"):
        blocks.read_spectrum(tmp_path / "absent.txt")


def test_deck_takes_the_corner_and_drops_its_own_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lerhold_core A B\n.ends\n.subckt lerhold_bias A\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt r12=1.0\n.include models.spice\n.temp 125.0\n.param vdd=1.8\n.param r12=1.0\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/lerhold_core.spice\n.include cells/lerhold_ota.spice\n"
                    ".param r12=0\nv1 a 0 {r12}\n.end\n")
    lines = blocks.assemble(deck, header, netlist).splitlines()
    assert lines[:3] == ["title", f".include {header}", f".include {netlist}"]
    assert not any("lerhold_core.spice" in line for line in lines)
    assert f".include {blocks.ROOT / 'cells/lerhold_ota.spice'}" in lines
    # the corner's value comes after the deck's own, and before .end
    assert lines[-4:] == ["v1 a 0 {r12}", ".param vdd=1.8", ".param r12=1.0", ".end"]
    assert lines.index(".param r12=0") < lines.index(".param r12=1.0")
    deck.write_text("title\n.include cells/absent.spice\n")
    with pytest.raises(blocks.DeckError, match="missing"):
        blocks.assemble(deck, header, netlist)
    deck.write_text("title\nv1 a 0 1\n.end\n")
    with pytest.raises(blocks.DeckError, match="no corner header"):
        blocks.assemble(deck, tmp_path / "absent.spice", netlist)


def test_units_are_counted_between_two_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lerhold_core XP SP XN SN\n"
                       "X1 XP SP sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n"
                       "X2 SP XP sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n"
                       "X3 XN SN sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n"
                       "C1 XP SP 1f\n.ends\n")
    assert blocks.count_units(netlist, "lerhold_core", "XP", "SP") == 2
    with pytest.raises(blocks.DeckError):
        blocks.count_units(netlist, "lerhold_ota", "XP", "SP")


def test_configuration_follows_its_includes(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\ntemp = 125\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n')
    assert model.corners(config) == {"ss_hot": ("ss", 125)}
    config.write_text(f'include = "{tmp_path / "absent.toml"}"\n')
    with pytest.raises(blocks.DeckError, match="absent.toml: missing"):
        model.corners(config)
    config.write_text("include = \n")
    with pytest.raises(blocks.DeckError):
        model.corners(config)


def test_flip_switches_of_equal_slices():
    assert model.flip_resistance([(150.0, 16)]) == pytest.approx(150.0)
    assert model.flip_resistance([(150.0, 16), (150.0, 16)]) == pytest.approx(75.0)
    # two slices of equal Cs: (R_A + R_B)/4, in either order
    assert model.flip_resistance([(100.0, 16), (300.0, 16)]) == pytest.approx(100.0)
    assert model.flip_resistance([(300.0, 16), (100.0, 16)]) == pytest.approx(100.0)
    # a slice of twice the units weighs four times as much
    assert model.flip_resistance([(90.0, 32), (360.0, 16)]) == pytest.approx((1024 * 90 + 256 * 360) / 48 ** 2)


def test_flip_switches_against_the_parallel_branches():
    # first-order match of two series RC branches at a frequency far below both corners
    branches = [(120.0, 16), (250.0, 16)]
    unit = 0.1e-12
    s = 2j * math.pi * 1e6
    admittance = sum(s * n * unit / (1 + s * r * n * unit) for r, n in branches)
    total = 32 * unit
    resistance = model.flip_resistance(branches)
    assert (1 / admittance - 1 / (s * total)).real == pytest.approx(resistance, rel=1e-3)


@pytest.mark.parametrize("branches", [[], [(0.0, 16)], [(150.0, 0)], [(150.0, 16), (-1.0, 16)]])
def test_flip_switches_must_be_real(branches):
    with pytest.raises(model.ModelError):
        model.flip_resistance(branches)
