import pytest

from benches import alignment, alignment_deck

VDD = 1.8


def levels(code, prefix="bit", valid="valid"):
    values = {f"{prefix}{i}": VDD * ((code >> i) & 1) for i in range(11)}
    values[valid] = VDD
    return values


# RAW CODE

def test_raw_code_reads_bits_low_first():
    assert alignment.raw_code(levels(1234), VDD) == 1234
    assert alignment.raw_code(levels(5), VDD) == 5


def test_raw_code_reads_first_conversion():
    assert alignment.raw_code(levels(321, "first", "first_valid"), VDD, "first", "first_valid") == 321


def test_raw_code_rejects_midrail_missing_and_invalid():
    values = levels(100)
    values["bit3"] = 0.9
    with pytest.raises(alignment.AlignmentError):
        alignment.raw_code(values, VDD)
    values = levels(100)
    del values["bit10"]
    with pytest.raises(alignment.AlignmentError):
        alignment.raw_code(values, VDD)
    values = levels(100)
    values["valid"] = 0.0
    with pytest.raises(alignment.AlignmentError):
        alignment.raw_code(values, VDD)


# PERIOD

def test_period_over_three_rises():
    assert alignment.period_ns([110e-9, 110.8e-9, 111.6e-9, 112.4e-9]) == pytest.approx(0.8)


def test_period_of_a_slow_ring_from_the_rises_found():
    # 29 ns period: two rises in the count, the later two not found
    assert alignment.period_ns([40e-9, 69e-9, -1, -1]) == pytest.approx(29.0)
    assert alignment.period_ns([40e-9, 69e-9, 98e-9, None]) == pytest.approx(29.0)


def test_period_rejects_untimed_or_reversed():
    with pytest.raises(alignment.AlignmentError):
        alignment.period_ns([None, 118e-9, 119e-9, 120e-9])
    with pytest.raises(alignment.AlignmentError):
        alignment.period_ns([-1, 118e-9, 119e-9, 120e-9])
    with pytest.raises(alignment.AlignmentError):
        alignment.period_ns([110e-9, -1, -1, -1])
    with pytest.raises(alignment.AlignmentError):
        alignment.period_ns([118e-9, 110e-9, 120e-9, 121e-9])
    with pytest.raises(alignment.AlignmentError):
        alignment.period_ns([])


# GATE SKEW

def test_skew_against_median_decision():
    # 0.8 ns period gives 50 ps steps; the gate closes 25 ps after the median decision
    decisions = [184.100e-9, 184.110e-9, 184.120e-9, 184.125e-9, 184.130e-9, 184.140e-9, 184.150e-9, 185.0e-9]
    assert alignment.gate_skew_steps(184.1525e-9, decisions, 0.8) == pytest.approx(0.5)


def test_skew_sign_is_negative_for_an_early_gate():
    decisions = [184.2e-9] * 8
    assert alignment.gate_skew_steps(184.1e-9, decisions, 0.8) == pytest.approx(-2.0)


def test_skew_ignores_undecided_latches_but_needs_most():
    decisions = [184.2e-9] * 6 + [-1, None]
    assert alignment.gate_skew_steps(184.25e-9, decisions, 0.8) == pytest.approx(1.0)
    with pytest.raises(alignment.AlignmentError):
        alignment.gate_skew_steps(184.25e-9, [184.2e-9] * 4 + [-1] * 4, 0.8)
    with pytest.raises(alignment.AlignmentError):
        alignment.gate_skew_steps(-1, [184.2e-9] * 8, 0.8)


# DECKS

def test_clock_stretches_only_the_last_count():
    plain = alignment_deck.Conversion("top00", 1.07)
    stretched = alignment_deck.Conversion("top02", 1.07, stretch_ns=0.4)
    assert stretched.sample_ns - plain.sample_ns == pytest.approx(0.4)
    assert alignment_deck.clock_edges(stretched)[:-8] == alignment_deck.clock_edges(plain)[:-8]
    assert plain.sample_ns == pytest.approx(alignment_deck.RELEASE_NS + 5 * alignment_deck.FIRST_CLOCK_NS + 80)


def test_decks_name_their_blocks():
    conversion = alignment_deck.Conversion("bottom00", 0.65)
    operating = alignment_deck.operating_point_deck(conversion, "header.spice", "cells.spice")
    assert "vgate gate_source 0 0.6500" in operating
    transient = alignment_deck.transient_deck(conversion, "header.spice", "cells.spice", {"vdd": 1.8, "xring.vt": 0.4})
    for cell in ("clock_driver", "ring_core", "fine_quantizer", "ripple_counter", "d_cosim"):
        assert cell in transient
    assert ".ic v(xring.vt)=0.4" in transient
