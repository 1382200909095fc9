import pytest

from elkvco import bench
from elkvco.measure import MeasureError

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

def test_runs_start_from_the_previous_held_value():
    rise = bench.step("rise", 0.75, 1.35)
    assert float(bench.start_state(rise, "tt")["xcore.hold"]) == pytest.approx(bench.held_voltage(0.75))
    middle = bench.midpoint(16)
    assert float(bench.start_state(middle, "tt")["xcore.hold"]) == pytest.approx(bench.held_voltage(middle.vin))
    assert bench.held_voltage(1.35) > bench.held_voltage(0.75)


def test_tap_runs_start_with_the_boost_of_the_tap_held_before():
    state = bench.start_state(bench.tap(16), "tt")
    assert float(state["xcore.xref.x17.gate"]) == pytest.approx(1.05 + 1.494)
    assert float(state["xcore.hold"]) == pytest.approx(bench.held_voltage(1.05))
    state = bench.start_state(bench.tap_change(32), "ss")
    assert float(state["xcore.xref.x32.top"]) == pytest.approx(bench.tap_voltage(31) + bench.tap_boost(31, "ss"))
    assert "xcore.xref.x33.top" not in state
    assert not any(".xref." in node for node in bench.start_state(bench.midpoint(3), "ff"))


def test_unknown_corner_has_no_boost():
    with pytest.raises(MeasureError):
        bench.start_state(bench.tap(3), "nokit")


def test_every_locked_corner_has_a_step():
    assert bench.corner_step_ps("ff") <= bench.corner_step_ps("tt")
    with pytest.raises(MeasureError):
        bench.corner_step_ps("nokit")
