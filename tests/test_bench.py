import math
from pathlib import Path

import pytest

from elkvco import bench
from elkvco.measure import MeasureError
from elkvco.terminals import read_subckts

VDD = 1.8


def log_of(raw, valid=1.8, held=0.9, extra=""):
    lines = [f"result_valid = {valid}"]
    lines += [f"result_bit{i} = {VDD if raw >> i & 1 else 0.0}" for i in range(bench.RAW_BITS)]
    lines += [f"result_held = {held}", "Total analysis time (seconds) = 42.5", extra]
    return "Circuit: conversion mid05\n" + "\n".join(lines) + "\n"


# TRANSIENT LOG

def test_raw_code_and_cpu_time_from_a_log():
    values = bench.read_results(log_of(0b10011000101), VDD)
    assert values["raw"] == 0b10011000101
    assert values["held"] == pytest.approx(0.9)
    assert values["cpu_s"] == pytest.approx(42.5)


def test_bit_order_is_least_significant_first():
    assert bench.read_results(log_of(1), VDD)["raw"] == 1
    assert bench.read_results(log_of(1024), VDD)["raw"] == 1024


def test_power_is_supply_current_times_vdd():
    values = bench.read_results(log_of(5, extra="result_supply = -5e-4"), VDD, power=True)
    assert values["power_mw"] == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        bench.read_results(log_of(5), VDD, power=True)


@pytest.mark.parametrize("text", [
    "",
    log_of(5).replace("result_bit3", "result_bitx"),
    log_of(5).replace("result_held = 0.9", ""),
    log_of(5, valid=0.0),
    log_of(5).replace(f"result_bit2 = {VDD}", "result_bit2 = 0.9"),
    log_of(5).replace(f"result_bit0 = {VDD}", "result_bit0 = nan(x)"),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        bench.read_results(text, VDD)


# OPERATING POINT

OP_TEXT = """v(vdd) = 1.800000e+00
v(xcore.hold) = 8.500000e-01
xcore.xring.vt = 6.100000e-01
vdd#branch = -1.200000e-04
"""


def test_operating_point_keeps_nodes_and_drops_branches():
    values = bench.read_operating_point(OP_TEXT)
    assert values == {"vdd": 1.8, "xcore.hold": 0.85, "xcore.xring.vt": 0.61}


@pytest.mark.parametrize("text", [
    "",
    "v(vdd) = 1.8\n",
    OP_TEXT.replace("8.500000e-01", "eight"),
])
def test_missing_or_garbled_operating_point_fails(text):
    with pytest.raises(MeasureError):
        bench.read_operating_point(text)


# START STATE

MIDDLE_FLOATING = ["xcore.cal_bus", "xcore.hold", "xcore.xring.x1_ef_p"]


def test_runs_start_from_the_previous_held_value():
    rise = bench.step("rise", 0.75, 1.35)
    assert float(bench.start_state(rise, "tt", MIDDLE_FLOATING)["xcore.hold"]) == pytest.approx(bench.held_voltage(0.75, "tt"))
    middle = bench.midpoint(16)
    state = bench.start_state(middle, "tt", MIDDLE_FLOATING)
    assert float(state["xcore.hold"]) == pytest.approx(bench.held_voltage(middle.vin, "tt"))
    assert bench.held_voltage(1.35, "tt") > bench.held_voltage(0.75, "tt")


def test_service_runs_start_the_bus_below_the_previous_input():
    rise = bench.step("rise", 0.75, 1.35)
    assert float(bench.start_state(rise, "tt", MIDDLE_FLOATING)["xcore.cal_bus"]) == pytest.approx(0.75 - 0.0268)
    fall = bench.step("fall", 1.35, 0.75)
    assert float(bench.start_state(fall, "tt", MIDDLE_FLOATING)["xcore.cal_bus"]) == pytest.approx(1.35 - 0.0324)


def test_tap_runs_start_the_bus_at_the_tap():
    state = bench.start_state(bench.tap(16), "tt", MIDDLE_FLOATING)
    assert float(state["xcore.cal_bus"]) == pytest.approx(1.05)


def test_select_step_between_and_beyond_the_measured_inputs():
    middle = bench.SELECT_STEP_AT[1]
    assert bench.select_step(middle, "tt") == pytest.approx(-0.0298)
    assert bench.select_step((bench.SELECT_STEP_AT[0] + middle) / 2, "tt") == pytest.approx(-0.0283)
    assert bench.select_step(1.4, "tt") == pytest.approx(-0.0324)
    with pytest.raises(MeasureError):
        bench.select_step(1.0, "nokit")


def test_floating_nodes_without_a_start_value_are_left_to_the_operating_point():
    state = bench.start_state(bench.midpoint(16), "tt", MIDDLE_FLOATING)
    assert "xcore.xring.x1_ef_p" not in state
    assert float(state["xcore.trk_vin"]) == 0.0


def test_a_hold_node_that_does_not_float_fails():
    with pytest.raises(MeasureError):
        bench.start_state(bench.midpoint(16), "tt", ["xcore.cal_bus"])


def test_tap_runs_start_with_the_boost_of_the_tap_held_before():
    floating = ["xcore.hold"] + [f"xcore.xref.x{k}.{node}" for k in (16, 17, 32, 33) for node in ("gate", "top")]
    state = bench.start_state(bench.tap(16), "tt", floating)
    assert float(state["xcore.xref.x17.gate"]) == pytest.approx(1.05 + 1.494)
    assert float(state["xcore.hold"]) == pytest.approx(bench.held_voltage(1.05, "tt"))
    assert "xcore.xref.x16.gate" not in state
    state = bench.start_state(bench.tap_change(32), "ss", floating)
    assert float(state["xcore.xref.x32.top"]) == pytest.approx(bench.tap_voltage(31) + bench.tap_boost(31, "ss"))
    assert "xcore.xref.x33.top" not in state
    assert not any(".xref." in node for node in bench.start_state(bench.midpoint(3), "ff", floating))


# FLOATING NODES

CASES = Path(__file__).parent / "cases"
DRIVEN = ["in", "trk", "vdd"]


def small_circuit():
    subckts = read_subckts([(CASES / "floating_hold.spice").read_text()])
    return bench.flatten(subckts, "track_hold", ["in", "hold_out", "trk", "vdd", "0"], "x1")


def hold_voltages(**changes):
    volts = bench.read_operating_point((CASES / "floating_hold_op.txt").read_text(), instance="x1")
    volts["hold_out"] = volts.pop("x1.hold")
    volts.update(changes)
    return volts


def test_hold_node_stack_and_boost_float_in_hold():
    found = bench.floating_nodes(small_circuit(), hold_voltages(), DRIVEN)
    assert found == ["hold_out", "x1.gate", "x1.stack", "x1.top"]


def test_track_drives_the_hold_node_and_the_stack():
    volts = hold_voltages(trk=1.8, **{"x1.trk_n": 0.0, "hold_out": 1.0, "x1.stack": 0.0, "x1.out": 0.0})
    assert bench.floating_nodes(small_circuit(), volts, DRIVEN) == ["x1.gate", "x1.top"]


def test_a_gate_below_the_threshold_leaves_the_node_floating():
    # 0.2 V on the switch's gate above the input: still off
    volts = hold_voltages(trk=1.2, hold_out=1.0, **{"x1.trk_n": 1.8})
    assert "hold_out" in bench.floating_nodes(small_circuit(), volts, DRIVEN)
    volts = hold_voltages(trk=1.4, hold_out=1.0, **{"x1.trk_n": 1.8})
    assert "hold_out" not in bench.floating_nodes(small_circuit(), volts, DRIVEN)


def test_a_floating_node_at_a_low_level_does_not_turn_its_switch_on():
    # gate 0.35 V above the hold node that gmin left at 0.05 V, but below the driven input
    volts = hold_voltages(trk=0.4, **{"x1.trk_n": 1.8})
    assert "hold_out" in bench.floating_nodes(small_circuit(), volts, DRIVEN)


def test_a_floating_gate_leaves_its_channel_off_at_any_level():
    # gmin leaves the boosted gate 0.8 V below the top plate, which would turn the weak PMOS on
    # if the floating gate's level counted
    volts = hold_voltages(**{"x1.gate": 1.0, "x1.top": 1.8})
    assert bench.floating_nodes(small_circuit(), volts, DRIVEN) == ["hold_out", "x1.gate", "x1.stack", "x1.top"]


def test_a_channel_turns_on_once_its_gate_is_reached_later():
    # the stack's lower device is gated by trk_n, which the search reaches only through the inverter
    volts = hold_voltages(trk=0.0, **{"x1.trk_n": 1.8})
    elements = small_circuit() + [("x1.xextra", "nfet", ["x1.stack", "x1.trk_n", "0", "0"])]
    assert "x1.stack" not in bench.floating_nodes(elements, volts, DRIVEN)
    assert "x1.stack" in bench.floating_nodes(small_circuit(), volts, DRIVEN)


def test_floating_search_refuses_missing_or_unknown_input():
    volts = hold_voltages()
    del volts["x1.stack"]
    with pytest.raises(MeasureError):
        bench.floating_nodes(small_circuit(), volts, DRIVEN)
    text = (CASES / "floating_hold.spice").read_text().replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__diode_pw2nd_05v5")
    with pytest.raises(MeasureError):
        bench.flatten(read_subckts([text]), "track_hold", ["in", "hold_out", "trk", "vdd", "0"], "x1")
    with pytest.raises(MeasureError):
        bench.flatten(read_subckts([(CASES / "floating_hold.spice").read_text()]), "track_hold", ["in", "0"], "x1")


def test_unknown_corner_has_no_boost():
    with pytest.raises(MeasureError):
        bench.start_state(bench.tap(3), "nokit", ["xcore.hold", "xcore.xref.x4.gate"])


def test_every_locked_corner_has_a_step():
    assert bench.corner_step_ps("ff") <= bench.corner_step_ps("tt")
    with pytest.raises(MeasureError):
        bench.corner_step_ps("nokit")


# PHASES AT THE SAMPLING INSTANT

def phase_text(period=2e-9, sample=20e-12, stop=100e-9, rows=None):
    """A phase file of an even ring launched at 20 ns, PHIBUF rising at 95.3 ns and reset at 96 ns."""
    names = ["time"] + [f"v({net})" for net in bench.PHASE_NETS]
    lines = [" ".join(names)]
    for i in range(int(stop / sample) + 1):
        t = i * sample
        row = [t]
        for k in range(8):
            angle = 2 * math.pi * (t - 20e-9) / period - k * math.pi / 8
            swing = -0.5 if t < 20e-9 else 0.5 * math.sin(angle)
            row += [0.9 + swing, 0.9 - swing]
        row += [VDD if t >= 95.3e-9 else 0.0, VDD if t >= 96e-9 or t < 19e-9 else 0.0]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines[:rows] if rows else lines) + "\n"


def test_count_at_the_phibuf_edge():
    count, spread = bench.count_at_sampling(bench.read_phases(phase_text()), VDD)
    assert count == pytest.approx(16 * 75.3 / 2, abs=0.1)
    assert spread == pytest.approx(0, abs=0.5)
    count, _ = bench.count_at_sampling(bench.read_phases(phase_text(period=1e-9)), VDD)
    assert count == pytest.approx(16 * 75.3, abs=0.2)


def test_missing_or_garbled_phase_file_fails():
    text = phase_text()
    with pytest.raises(MeasureError):
        bench.read_phases("")
    with pytest.raises(MeasureError):
        bench.read_phases(text.replace("v(xcore.ph3)", "v(xcore.ph4)", 1))
    lines = text.splitlines()
    lines[200] = lines[200].rsplit(" ", 1)[0]
    with pytest.raises(MeasureError):
        bench.read_phases("\n".join(lines))
    with pytest.raises(MeasureError):
        bench.read_phases(text.replace("e-", "x-", 40))
    with pytest.raises(MeasureError):
        bench.count_at_sampling(bench.read_phases(phase_text(rows=4000)), VDD)


def test_every_corner_with_a_step_has_its_start_values():
    for corner in bench.STEP_PS:
        assert bench.select_step(1.05, corner) < 0
        assert bench.tap_boost(16, corner) > 1.0


def test_watched_nodes_from_a_log():
    text = "watch0a = 1\nwatch xcore.cal_bus 1.0296 1.02958 0.9855\nwatch xcore.hold 0.8419 0.8419 1.0016E+00\n"
    values = bench.read_watch(text)
    assert values["xcore.cal_bus"] == pytest.approx((1.0296, 1.02958, 0.9855))
    assert values["xcore.hold"][2] == pytest.approx(1.0016)
    with pytest.raises(MeasureError):
        bench.read_watch("watch xcore.hold 0.8419 0.8419\n")
    with pytest.raises(MeasureError):
        bench.read_watch("watch xcore.hold 0.8419 nope 0.9\n")


def test_held_voltage_passes_through_the_measured_levels():
    for corner in ("tt", "ss", "ff"):
        for vin, level in zip(bench.HELD_AT, bench.HELD_LEVELS[corner]):
            assert bench.held_voltage(vin, corner) == pytest.approx(level, abs=1e-9)
    # between the points the parabola bows with the measured middle level
    assert bench.held_voltage(0.9, "tt") < 0.5 * (bench.held_voltage(0.75, "tt") + bench.held_voltage(1.05, "tt"))
    assert bench.hold_gain("tt") == pytest.approx((1.06234 - 0.64508) / 0.6)


def test_held_voltage_needs_a_known_corner():
    with pytest.raises(MeasureError):
        bench.held_voltage(1.0, "nocorner")
