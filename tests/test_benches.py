import importlib.util

import numpy as np
import pytest

from measure import MeasureError, input_range, modulator, phase_loads, post, power_split
from test_measure import ideal_loop, settle_record, two_pole_loop


def write_columns(path, columns):
    names = list(columns)
    data = []
    header = []
    for name in names:
        values = np.asarray(columns[name])
        if np.iscomplexobj(values):
            data += [values.real, values.imag]
            header += [name, name]
        else:
            data.append(values)
            header.append(name)
    rows = np.column_stack(data)
    text = " " + " ".join(header) + "\n"
    text += "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


# sampler

def write_sampler(folder):
    vdd, rate, tone = 1.8, 12.288e6, 20e3
    period = 1 / rate
    cycles = 800
    times = []
    held = []
    strobe = []
    for k in range(cycles):
        start = k * period
        fall = start + 0.4 * period
        phase = 2 * np.pi * tone * fall
        value = np.sin(phase) + 0.002 * np.sin(2 * phase) + 0.001 * np.sin(3 * phase)
        for time, level, on in ((start, value + 0.3, vdd), (fall, value, vdd), (fall + 0.2e-9, value, 0.0),
                                (start + 0.9 * period, value, 0.0)):
            times.append(time)
            held.append(level)
            strobe.append(on)
    write_columns(folder / "sampler.txt", {"time": times, "vs": held, "strobe": strobe})

    # peaks inside the first microsecond must be left out
    times = np.linspace(0, 3e-6, 3001)
    forward = np.where(times < 1e-6, 0.7, -0.2) + np.where(np.abs(times - 2e-6) < 1e-9, 0.45, 0.0)
    stress = np.where(times < 1e-6, 2.5, 1.8) + np.where(np.abs(times - 1.5e-6) < 1e-9, 0.15, 0.0)
    write_columns(folder / "junctions.txt", {"time": times, "forward": forward, "stress": stress})


def test_sampler_post_fits_the_held_samples(tmp_path):
    write_sampler(tmp_path)
    figures = post.sampler(tmp_path, 1.8)
    assert figures["thd_dbc"] == pytest.approx(20 * np.log10(np.hypot(0.002, 0.001)), abs=0.05)


def test_sampler_post_takes_junction_peaks_after_the_start(tmp_path):
    write_sampler(tmp_path)
    figures = post.sampler(tmp_path, 1.8)
    assert figures["well_forward_v"] == pytest.approx(0.25)
    assert figures["device_stress_v"] == pytest.approx(1.95)


def test_sampler_post_without_junctions_fails(tmp_path):
    write_sampler(tmp_path)
    (tmp_path / "junctions.txt").unlink()
    with pytest.raises(MeasureError, match="junctions.txt"):
        post.sampler(tmp_path, 1.8)


def test_sampler_post_without_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        post.sampler(tmp_path, 1.8)


# settle

def test_settle_post_starts_at_the_last_rise_of_phi2(tmp_path):
    times, values, start = settle_record(3e-9, 0.3, start=50e-9, stop=400e-9)
    phi2 = np.where((times > 10e-9) & (times < 20e-9), 1.8, 0.0) + np.where(times >= start, 1.8, 0.0)
    write_columns(tmp_path / "settle.txt", {"time": times[::10], "v1": values[::10], "phi2": phi2[::10]})
    assert post.settle(tmp_path, 1.8)["settle_ns"] == pytest.approx(3 * np.log(2000), rel=5e-3)


# loops

def test_loops_post_takes_the_lowest_margin_of_each_integrator(tmp_path):
    frequencies = np.logspace(0, 10, 1001)
    poles = {"int1_dm_phi1": 20e6, "int1_dm_phi2": 5e6, "int1_cm_phi1": 40e6, "int1_cm_phi2": 30e6,
             "int2_dm_phi1": 50e6, "int2_dm_phi2": 60e6, "int2_cm_phi1": 8e6, "int2_cm_phi2": 70e6}
    for name, pole in poles.items():
        write_columns(tmp_path / f"loop_{name}.txt",
                      {"frequency": frequencies, "L": two_pole_loop(1000, 10e3, pole, frequencies)})
    figures = post.loops(tmp_path, 1.8)
    assert figures["int1_pm_deg"] == pytest.approx(figures["int1_dm_phi2_pm_deg"])
    assert figures["int2_pm_deg"] == pytest.approx(figures["int2_cm_phi1_pm_deg"])
    assert figures["int1_pm_deg"] < figures["int1_dm_phi1_pm_deg"] - 5


def test_loops_post_with_a_missing_loop_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["loops"]) == 1
    assert "loop_int1_dm_phi1.txt" in capsys.readouterr().err


def test_post_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["settle"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# modulator

def modulator_record(x, vdd=1.8, settle_at=2e-6, stuck=None):
    period = modulator.PERIOD
    cycles = int((modulator.WINDOW_START + 300 * period) / period)
    if callable(x):
        x = x(np.arange(cycles + 1))
    v1, v2, bits = ideal_loop(x, cycles)
    if stuck is not None:
        bits[stuck] = 1.0
    times = np.arange(0, cycles * period, 0.5e-9)
    cycle = np.floor((times - 0.25 * period) / period).astype(int)
    offset = times - 0.25 * period - cycle * period
    cycle = np.clip(cycle, 0, cycles - 1)
    clock = np.where((offset >= 0) & (offset < period / 2), vdd, 0.0)
    # the integrators move in phi2 and the bit a few ns into phi1
    moved = offset >= period / 2 + 5e-9
    state1 = np.where(moved, v1[np.minimum(cycle + 1, cycles)], v1[cycle])
    state2 = np.where(moved, v2[np.minimum(cycle + 1, cycles)], v2[cycle])
    decided = offset >= 3e-9
    level = np.where(np.where(decided, bits[cycle], bits[np.maximum(cycle - 1, 0)]) > 0, vdd, 0.0)
    common = np.where(times < settle_at, 0.5, 0.8)
    reference = np.where((times > 0.4e-6) & (times < 0.41e-6), 3e-3, 1e-5)
    return {
        "time": times, "v1p": common + state1 / 2, "v1n": common - state1 / 2,
        "v2p": common + state2 / 2, "v2n": common - state2 / 2, "clock": clock, "level": level,
        "supply": np.full_like(times, vdd), "i_vrefp": reference, "i_vrefn": -reference / 2,
        "p_pins": np.full_like(times, 1.5e-3), "p_bias": np.zeros_like(times),
    }


def test_modulator_figures_on_the_ideal_loop(tmp_path):
    path = tmp_path / "modulator.txt"
    result = modulator.figures(modulator_record(0.5), 1.8, path, 0.5)
    assert result["error_fs"] < 1e-9
    assert result["estimate"] == pytest.approx(0.5, abs=1e-9)
    assert result["startup_us"] == pytest.approx(2.0, abs=0.05)
    assert result["power_mw"] == pytest.approx(1.5, rel=1e-6)
    assert result["ref_peak_ma"] == pytest.approx(3.0, rel=1e-6)
    assert result["int2_a2"] == pytest.approx(0.5, abs=1e-6)
    assert result["int2_a4"] == pytest.approx(0.2, abs=1e-6)
    assert abs(result["int2_leak"]) < 1e-6


def test_modulator_figures_follow_a_negative_input(tmp_path):
    result = modulator.figures(modulator_record(-0.25), 1.8, tmp_path / "modulator.txt", 0.5)
    assert result["estimate"] == pytest.approx(-0.25, abs=1e-9)
    assert result["error_fs"] == pytest.approx(0.75, abs=1e-9)


def test_modulator_figures_need_the_whole_window(tmp_path):
    record = modulator_record(0.5)
    short = {name: values[: len(values) // 2] for name, values in record.items()}
    with pytest.raises(MeasureError, match="cycles"):
        modulator.figures(short, 1.8, tmp_path / "modulator.txt")


def test_default_input_is_off_a_short_limit_cycle(tmp_path):
    result = modulator.figures(modulator_record(modulator.INPUT_FS), 1.8, tmp_path / "modulator.txt")
    assert result["limit_cycle"] == 0
    assert result["error_fs"] < 1e-9
    # V1 moves by at least 0.19 over the window
    assert abs(result["mean"] - modulator.INPUT_FS) * modulator.A1 * modulator.WINDOW_CYCLES > 0.19
    assert result["int1_a3"] == pytest.approx(0.2, abs=1e-9)
    assert abs(result["int1_leak"]) < 1e-9 and result["int1_residual"] < 1e-9


def test_half_scale_sits_on_a_limit_cycle(tmp_path):
    result = modulator.figures(modulator_record(0.5), 1.8, tmp_path / "modulator.txt", 0.5)
    assert 0 < result["limit_cycle"] <= 8
    assert result["mean"] == 0.5


def test_modulator_figures_refuse_a_late_startup(tmp_path):
    record = modulator_record(modulator.INPUT_FS, settle_at=modulator.WINDOW_START - 0.2e-6)
    with pytest.raises(MeasureError, match="start-up"):
        modulator.figures(record, 1.8, tmp_path / "modulator.txt")


def test_startup_waits_for_a_stuck_bit(tmp_path):
    result = modulator.figures(modulator_record(modulator.INPUT_FS, stuck=slice(20, 31)), 1.8,
                               tmp_path / "modulator.txt")
    fall_31 = 0.75 * modulator.PERIOD + 31 * modulator.PERIOD
    assert result["startup_bits_us"] == pytest.approx(fall_31 * 1e6, abs=0.01)
    assert result["startup_us"] == pytest.approx(fall_31 * 1e6, abs=0.01)
    assert result["startup_common_modes_us"] == pytest.approx(2.0, abs=0.05)


def test_startup_allows_the_runs_of_the_ideal_loop(tmp_path):
    result = modulator.figures(modulator_record(0.9), 1.8, tmp_path / "modulator.txt", 0.9)
    assert result["startup_bits_us"] < 1.1
    assert result["error_fs"] < 1e-9


def test_startup_waits_for_an_output_off_its_range(tmp_path):
    record = modulator_record(modulator.INPUT_FS)
    record["v2p"] = np.where(record["time"] < 2.6e-6, 1.75, record["v2p"])
    result = modulator.figures(record, 1.8, tmp_path / "modulator.txt")
    assert result["startup_states_us"] == pytest.approx(2.6, abs=0.1)
    assert result["startup_us"] == result["startup_states_us"]


# range

def stepped(level):
    step, _ = input_range.schedule()
    period = modulator.PERIOD

    def inputs(cycles):
        falls = 0.75 * period + cycles * period
        return np.where(falls < step, level, -level)
    return inputs


def test_range_step_falls_in_a_phi2_between_the_halves():
    step, stop = input_range.schedule()
    phase = (step - 0.75 * modulator.PERIOD) % modulator.PERIOD
    assert phase == pytest.approx(modulator.PERIOD / 4, rel=0.05)
    assert stop > step + input_range.HALF_CYCLES * modulator.PERIOD


def test_range_figures_judge_each_half_on_its_own(tmp_path):
    step, _ = input_range.schedule()
    record = modulator_record(stepped(0.9))
    result = input_range.figures(record, 1.8, tmp_path / "modulator.txt", 0.9, step)
    assert result["estimate_positive"] == pytest.approx(0.9, abs=1e-9)
    assert result["estimate_negative"] == pytest.approx(-0.9, abs=1e-9)
    assert result["error_positive_fs"] < 1e-9 and result["error_negative_fs"] < 1e-9
    assert result["startup_us"] == pytest.approx(2.0, abs=0.05)


def test_range_figures_see_a_step_a_cycle_late(tmp_path):
    step, _ = input_range.schedule()
    late = stepped(0.9)
    record = modulator_record(lambda cycles: late(cycles - 1))
    result = input_range.figures(record, 1.8, tmp_path / "modulator.txt", 0.9, step)
    assert result["error_positive_fs"] < 1e-9
    assert result["error_negative_fs"] == pytest.approx(1.8 / 128, rel=1e-6)


def test_range_figures_refuse_a_step_inside_a_half(tmp_path):
    step, _ = input_range.schedule()
    with pytest.raises(MeasureError, match="between the halves"):
        input_range.figures(modulator_record(stepped(0.9)), 1.8, tmp_path / "modulator.txt", 0.9,
                            step + 3 * modulator.PERIOD)


def test_input_level_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_INPUT_FS", raising=False)
    assert modulator.input_level() == modulator.INPUT_FS
    monkeypatch.setenv("SIGNOFF_INPUT_FS", "0.5")
    assert modulator.input_level() == 0.5
    monkeypatch.setenv("SIGNOFF_INPUT_FS", "-0.25")
    assert modulator.input_level() == -0.25


@pytest.mark.parametrize("text", ["", "half", "1.5", "-1", "nan"])
def test_input_level_rejects_a_bad_value(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_INPUT_FS", text)
    with pytest.raises(MeasureError, match="SIGNOFF_INPUT_FS"):
        modulator.input_level()


def test_range_level_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_INPUT_FS", raising=False)
    assert modulator.input_level(input_range.LEVEL, lowest=0) == 0.9
    monkeypatch.setenv("SIGNOFF_INPUT_FS", "0.95")
    assert modulator.input_level(input_range.LEVEL, lowest=0) == 0.95


@pytest.mark.parametrize("text", ["", "0.9x", "1", "0", "-0.5"])
def test_range_level_rejects_a_bad_value(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_INPUT_FS", text)
    with pytest.raises(MeasureError, match="SIGNOFF_INPUT_FS"):
        modulator.input_level(input_range.LEVEL, lowest=0)


def test_range_bench_fails_on_a_bad_level(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.6"),
                        ("SIGNOFF_INPUT_FS", "-0.9")):
        monkeypatch.setenv(name, value)
    assert input_range.main() == 1
    assert "SIGNOFF_INPUT_FS=-0.9" in capsys.readouterr().err
    assert not (tmp_path / "modulator.sp").exists()


def test_deck_carries_the_input_level(tmp_path):
    deck = modulator.write_deck(tmp_path, "header.spice", "cells.spice", 1.8, 1e-6, 0.25)
    text = deck.read_text()
    assert "vvinp vinp_source 0 pwl(0 0 1e-06 0.925)" in text
    assert "vvinn vinn_source 0 pwl(0 0 1e-06 0.675)" in text


def test_control_preamble_keeps_the_saved_order():
    lines = modulator.control(["b", "a"], 1e-6)
    assert lines[:6] == [".control", "set num_threads=1", "option klu", "set wr_singlescale",
                         "set wr_vecnames", "save b a"]
    assert lines[-1] == "tran 1.000e-09 1.000000e-06 0 2.000e-09 uic"
    assert modulator.control(["a", "b"], 1e-6)[5] == "save a b"
    with pytest.raises(MeasureError, match="save"):
        modulator.control([], 1e-6)


def control_block(deck):
    lines = deck.read_text().splitlines()
    assert lines.count(".control") == 1
    start = lines.index(".control")
    end = next(number for number in range(start, len(lines)) if lines[number].startswith("tran "))
    return lines[start:end + 1], lines[end + 1]


def test_command_decks_share_one_control_preamble(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cell_stubs())
    stop = modulator.WINDOW_START + (modulator.WINDOW_CYCLES + 2) * modulator.PERIOD
    for name in ("modulator", "phase_loads", "power_split"):
        (tmp_path / name).mkdir()

    deck = modulator.write_deck(tmp_path / "modulator", "header.spice", str(netlist), 1.8, stop, 0.25)
    block, after = control_block(deck)
    assert block == modulator.control(modulator.SAVED, stop)
    assert after == "rusage all"

    deck = phase_loads.write_deck(tmp_path / "phase_loads", "header.spice", str(netlist), 1.8)
    block, after = control_block(deck)
    saved = block[5].split()[1:]
    assert block == modulator.control(saved, phase_loads.STOP)
    assert after == "wrdata phase_loads.txt " + " ".join(saved)
    assert len(saved) == 2 * len(phase_loads.LINES)

    deck = power_split.write_deck(tmp_path / "power_split", "header.spice", str(netlist), 1.8, stop)
    block, after = control_block(deck)
    saved = block[5].split()[1:]
    assert block == modulator.control(saved, stop)
    assert after == "wrdata power_split.txt " + " ".join(saved)
    assert "v.xdut.xint1.vsupply_ota1#branch" in saved


# phase loads

MODULATOR_LEVEL = """.subckt ovedsm_modulator clk bit bitb vdd vss
xclock clk bit bitb phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb fb1 fb1b fb0 fb0b vdd vss
+ ovedsm_clockgen
xquant v2p v2n phi1 bit bitb vdd vss ovedsm_comparator
cw_phi1 phi1 vss 30f
.ends ovedsm_modulator
"""

CLOCK_PORTS = ["clk", "q", "qb"] + phase_loads.LINES + ["vdd", "vss"]


def test_sensed_level_puts_a_source_in_every_phase_line():
    text = phase_loads.sensed_level(MODULATOR_LEVEL, CLOCK_PORTS)
    assert "xclock clk bit bitb phi1_drive phi1b_drive" in text
    assert "fb0b_drive vdd vss ovedsm_clockgen" in text
    assert "vsense_phi1 phi1_drive phi1 0" in text
    assert "vsense_fb0b fb0b_drive fb0b 0" in text
    assert text.count("vsense_") == 12
    assert "xquant v2p v2n phi1 bit" in text


def test_sensed_level_needs_the_clock_generator():
    with pytest.raises(MeasureError, match="ovedsm_clockgen"):
        phase_loads.sensed_level(MODULATOR_LEVEL.replace("+ ovedsm_clockgen", "+ other"), CLOCK_PORTS)
    with pytest.raises(MeasureError, match="ports"):
        phase_loads.sensed_level(MODULATOR_LEVEL, CLOCK_PORTS[:-1])


def test_ports_of_a_subcircuit():
    text = ".subckt ovedsm_clockgen_inv a y vdd vss wn=1 wp=2\n.ends\n"
    assert phase_loads.ports(text, "ovedsm_clockgen_inv") == ["a", "y", "vdd", "vss"]
    with pytest.raises(MeasureError):
        phase_loads.ports(text, "ovedsm_clockgen")


def edge_record(rise_farads, fall_farads, vdd=1.8):
    """A line driven high and low through 20 kohm every 40 ns into unequal loads."""
    times = np.arange(0, 400e-9, 10e-12)
    volts = np.zeros_like(times)
    amperes = np.zeros_like(times)
    for k, start in enumerate(np.arange(20e-9, 380e-9, 40e-9)):
        rising = k % 2 == 0
        load = rise_farads if rising else fall_farads
        after = times - start
        on = after >= 0
        tau = 20e3 * load
        if rising:
            volts[on] = vdd * (1 - np.exp(-after[on] / tau))
            amperes[on] = vdd / 20e3 * np.exp(-after[on] / tau)
        else:
            volts[on] = vdd * np.exp(-after[on] / tau)
            amperes[on] = -vdd / 20e3 * np.exp(-after[on] / tau)
    return times, volts, amperes


def test_edge_loads_take_the_heavier_edge_in_either_order():
    times, volts, amperes = edge_record(100e-15, 40e-15)
    assert phase_loads.edge_loads(times, volts, amperes, 0) == pytest.approx(100e-15, rel=0.01)
    times, volts, amperes = edge_record(40e-15, 100e-15)
    assert phase_loads.edge_loads(times, volts, amperes, 0) == pytest.approx(100e-15, rel=0.01)


def test_edge_loads_need_edges_after_the_start():
    times, volts, amperes = edge_record(100e-15, 100e-15)
    with pytest.raises(MeasureError, match="edges"):
        phase_loads.edge_loads(times, volts, amperes, 390e-9)
    with pytest.raises(MeasureError, match="length"):
        phase_loads.edge_loads(times, volts, amperes[:-1], 0)


def test_phase_load_figures_need_every_line(tmp_path, monkeypatch):
    monkeypatch.setattr(phase_loads, "SETTLED", 0.0)
    times, volts, amperes = edge_record(100e-15, 100e-15)
    table = {"time": times, "xdut.phi1": volts, "v.xdut.vsense_phi1#branch": amperes}
    with pytest.raises(MeasureError, match="phi1b"):
        phase_loads.figures(table, tmp_path / "phase_loads.txt")


def test_phase_load_figures_in_femtofarads(tmp_path, monkeypatch):
    monkeypatch.setattr(phase_loads, "SETTLED", 0.0)
    table = {}
    for k, line in enumerate(phase_loads.LINES):
        times, volts, amperes = edge_record(20e-15 * (k + 1), 10e-15)
        table.update({"time": times, f"xdut.{line}": volts, f"v.xdut.vsense_{line}#branch": amperes})
    result = phase_loads.figures(table, tmp_path / "phase_loads.txt")
    assert result["phi1_ff"] == pytest.approx(20, rel=0.02)
    assert result["fb0b_ff"] == pytest.approx(240, rel=0.02)


# power by block

SWITCH_CELL = ".subckt ovedsm_bootswitch in out phi phib vdd vss\n.ends\n"
RAMP = modulator.ramp(1.8)


def test_power_split_moves_each_listed_vdd_pin():
    text = ("* level\n.subckt ovedsm_int2 a b vdd vss\nxs2p a c phi1 phi1b vdd vss ovedsm_bootswitch\n"
            "xs2n b d phi1 phi1b vdd vss ovedsm_bootswitch\nxother a vdd vss other\n.ends\n")
    split = power_split.split_supplies(text, "ovedsm_int2", {"second_switches": ["xs2p", "xs2n"]}, SWITCH_CELL,
                                       RAMP)
    lines = split.splitlines()
    assert "xs2p a c phi1 phi1b vdd_second_switches vss ovedsm_bootswitch" in lines
    assert "xs2n b d phi1 phi1b vdd_second_switches vss ovedsm_bootswitch" in lines
    source = f"vsupply_second_switches vdd_second_switches 0 {RAMP}"
    assert lines.index(source) == lines.index("xother a vdd vss other") - 1
    assert "xother a vdd vss other" in lines


def test_power_split_refuses_a_missing_instance_or_wrong_ports():
    text = ".subckt ovedsm_int2 a vdd vss\nxs2p a c phi1 vdd vss ovedsm_bootswitch\n.ends\n"
    with pytest.raises(MeasureError, match="ports"):
        power_split.split_supplies(text, "ovedsm_int2", {"second_switches": ["xs2p"]}, SWITCH_CELL, RAMP)
    with pytest.raises(MeasureError, match="found 0"):
        power_split.split_supplies(text, "ovedsm_int2", {"second_switches": ["xs9"]}, SWITCH_CELL, RAMP)


def cell_stubs():
    """Empty subcircuits with the ports of every leaf cell, as a netlist would give them."""
    names = ["ovedsm_bootswitch", "ovedsm_bootswitch_s2", "ovedsm_ota1", "ovedsm_ota2", "ovedsm_comparator",
             "ovedsm_clockgen"]
    return "".join(f".subckt {name} "
                   + " ".join(power_split.cell_ports(name, (power_split.ROOT / f"spice/{name}.sp").read_text()))
                   + "\n.ends\n" for name in names)


def test_power_split_levels_hold_every_block():
    cells = cell_stubs()
    for level, path in power_split.CELLS.items():
        blocks = {block: instances for block, (where, instances) in power_split.BLOCKS.items() if where == level}
        split = power_split.split_supplies((power_split.ROOT / path).read_text(), level, blocks, cells, RAMP)
        for block in blocks:
            assert f"vsupply_{block} vdd_{block} 0 {RAMP}" in split


def test_power_split_deck_hangs_no_block_off_vdd(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cell_stubs())
    power_split.write_deck(tmp_path, "header.spice", str(netlist), 1.6, 5e-6)
    sources = []
    for level in power_split.CELLS.values():
        for line in (tmp_path / level.split("/")[-1]).read_text().splitlines():
            if line.startswith("vsupply_"):
                sources.append(line.split())
    assert len(sources) == len(power_split.BLOCKS)
    for name, positive, negative, *value in sources:
        assert positive == name.replace("vsupply_", "vdd_")
        assert negative == "0"
        assert " ".join(value) == modulator.ramp(1.6)


def power_record(block_amperes, rest_amperes, vdd=1.8):
    """A bench record with constant currents, the clock running from the start."""
    times = np.arange(0, modulator.WINDOW_START + (modulator.WINDOW_CYCLES + 3) * modulator.PERIOD,
                      modulator.PERIOD / 8)
    phase = (times / modulator.PERIOD) % 1
    table = {"time": times, "clk": np.where(phase < 0.5, vdd, 0.0), "vdd": np.full_like(times, vdd),
             "vvdd#branch": np.full_like(times, -rest_amperes),
             "ibias1": np.full_like(times, 0.5), "ibias2": np.full_like(times, 0.3)}
    for pin in ("vrefp", "vrefn", "vcm", "vcmi"):
        table[pin] = np.full_like(times, 1.0)
        table[f"v{pin}#branch"] = np.zeros_like(times)
    table["vclk#branch"] = np.zeros_like(times)
    for block, (where, _) in power_split.BLOCKS.items():
        table[f"v.{power_split.PATHS[where]}vsupply_{block}#branch"] = np.full_like(times,
                                                                              -block_amperes[block])
    return table


def test_power_split_figures_add_up():
    amperes = {block: (k + 1) * 1e-4 for k, block in enumerate(power_split.BLOCKS)}
    result = power_split.figures(power_record(amperes, 2e-5), 1.8, "power_split.txt")
    for block, current in amperes.items():
        assert result[f"{block}_mw"] == pytest.approx(1.8 * current * 1e3)
    assert result["vdd_rest_mw"] == pytest.approx(1.8 * 2e-5 * 1e3)
    assert result["vdd_mw"] == pytest.approx(1.8 * (sum(amperes.values()) + 2e-5) * 1e3)
    bias = 0.8 * modulator.BIAS * 1e3
    assert result["total_mw"] == pytest.approx(result["vdd_mw"] + bias)


def test_power_split_figures_need_every_block():
    amperes = {block: 1e-4 for block in power_split.BLOCKS}
    table = power_record(amperes, 0.0)
    del table["v.xdut.xint1.vsupply_ota1#branch"]
    with pytest.raises(MeasureError, match="vsupply_ota1"):
        power_split.figures(table, 1.8, "power_split.txt")


@pytest.mark.parametrize("bench", [input_range, power_split, phase_loads])
def test_command_benches_fail_without_their_environment(bench, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert bench.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# bench decks against the cells they place

PLACED = {"ovedsm_ota1": "spice/ovedsm_ota1.sp", "ovedsm_int1": "spice/ovedsm_int1.sp"}
DECKS = sorted((power_split.ROOT / "benches").glob("*.sp"))


def placements(text, cell):
    """Nodes of every instance of cell in a deck, continuations folded in."""
    found = []
    for line in phase_loads.joined(text):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower().startswith("x") and fields[-1] == cell:
            found.append(fields[1:-1])
    return found


def test_placements_of_a_cell():
    text = "* deck\nxa a b\n+ c cell\nxb d cell\nxc e other\n* xd f cell\n"
    assert placements(text, "cell") == [["a", "b", "c"], ["d"]]
    assert placements(text, "missing") == []


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_bench_decks_connect_every_port_of_the_first_integrator(deck):
    text = deck.read_text()
    placed = 0
    for cell, path in PLACED.items():
        names = phase_loads.ports((power_split.ROOT / path).read_text(), cell)
        for nodes in placements(text, cell):
            assert len(nodes) == len(names), f"{deck.name}: {cell} takes {len(names)} nodes"
            assert nodes[names.index("rst_n")] == "rst_n"
            assert nodes[names.index("vdd")] == "vdd"
            placed += 1
    if placed:
        # every held or operating-point bench runs with the start-up boost off
        assert "\nrrst vdd rst_n " in text


def test_bench_decks_place_the_first_integrator():
    placed = {deck.stem for deck in DECKS if any(placements(deck.read_text(), cell) for cell in PLACED)}
    assert placed == {"ota1", "noise", "offset", "loops", "settle", "settle_drawn"}


def test_a_deck_without_rst_n_is_caught():
    names = phase_loads.ports((power_split.ROOT / "spice/ovedsm_ota1.sp").read_text(), "ovedsm_ota1")
    old = "xota sump sumn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss ovedsm_ota1\n"
    (nodes,) = placements(old, "ovedsm_ota1")
    assert len(nodes) == len(names) - 1


def test_noise_bench_takes_the_drawn_pair_gate_resistance():
    script = power_split.ROOT / "layout" / "ovedsm_int1.py"
    spec = importlib.util.spec_from_file_location("layout_script", script)
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    drawn = layout.gate_ohms(layout.PAIR_WIDTH, layout.PAIR_LENGTH, layout.PAIR_FINGERS)
    deck = (power_split.ROOT / "benches" / "noise.sp").read_text()
    values = [float(line.split()[3]) for line in deck.splitlines() if line.startswith("rgate")]
    assert len(values) == 2
    assert values == [pytest.approx(drawn, abs=0.01)] * 2
