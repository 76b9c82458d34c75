"""Bench stimuli and the read-back check."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pattern  # noqa: E402

VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases" / "qcrit"


def perfect_samples(cycles):
    """Q at the end of every cycle, as a working macro gives it."""
    samples, q = {}, [None] * pattern.BITS
    memory = {}
    for number, cycle in enumerate(cycles):
        if cycle.kind == "write":
            memory[cycle.address] = cycle.data
        elif cycle.kind == "read":
            q = [memory[cycle.address] >> bit & 1 for bit in range(pattern.BITS)]
        samples[number] = list(q)
    return samples


def write_samples(path, samples):
    lines = ["time " + " ".join(f"v(q{bit})" for bit in range(pattern.BITS))]
    for number, bits in samples.items():
        time = pattern.edge(number + 1) - 1e-9
        lines.append(f"{time:.6e} " + " ".join(f"{(VDD if bit else 0.0) if bit is not None else 0.6:.4e}" for bit in bits))
    path.write_text("\n".join(lines) + "\n")


def test_pattern_has_every_word_both_ways():
    cycles = pattern.pattern_cycles()
    reads = pattern.expected_reads(cycles)
    print(f"{len(cycles)} cycles, {len(reads)} reads")
    assert len(reads) == 32
    assert {(number, data) for number, data in reads[:16]} != {(number, data) for number, data in reads[16:]}
    for (_, first), (_, second) in zip(reads[:16], reads[16:]):
        assert first ^ second == 0xFFFF
    assert pattern.checkerboard(0) ^ pattern.checkerboard(1) == 0xFFFF


def test_perfect_run_counts_512_bits(tmp_path):
    cycles = pattern.pattern_cycles()
    write_samples(tmp_path / "q.txt", perfect_samples(cycles))
    figures = pattern.check(cycles, pattern.read_samples(tmp_path / "q.txt", VDD))
    assert figures == {"bits_correct": 512, "read_errors": 0, "q_hold_errors": 0, "reads": 32}


def test_one_wrong_bit_and_one_lost_hold(tmp_path):
    cycles = pattern.pattern_cycles()
    samples = perfect_samples(cycles)
    first_read = pattern.expected_reads(cycles)[0][0]
    samples[first_read][3] ^= 1
    last_read = pattern.expected_reads(cycles)[15][0]
    samples[last_read + 5][0] ^= 1
    write_samples(tmp_path / "q.txt", samples)
    figures = pattern.check(cycles, pattern.read_samples(tmp_path / "q.txt", VDD))
    print(figures)
    assert figures["bits_correct"] == 510
    assert figures["read_errors"] == 1 and figures["q_hold_errors"] == 1


def test_undecided_level_is_wrong(tmp_path):
    cycles = pattern.pattern_cycles()
    samples = perfect_samples(cycles)
    samples[pattern.expected_reads(cycles)[4][0]][7] = None
    write_samples(tmp_path / "q.txt", samples)
    assert pattern.check(cycles, pattern.read_samples(tmp_path / "q.txt", VDD))["bits_correct"] == 511


def test_missing_cycle_and_garbled_file_fail(tmp_path):
    cycles = pattern.pattern_cycles()
    samples = perfect_samples(cycles)
    del samples[pattern.expected_reads(cycles)[2][0]]
    write_samples(tmp_path / "q.txt", samples)
    with pytest.raises(ValueError):
        pattern.check(cycles, pattern.read_samples(tmp_path / "q.txt", VDD))
    (tmp_path / "bad.txt").write_text("time v(q0)\n1e-9 1.2\n")
    with pytest.raises(ValueError):
        pattern.read_samples(tmp_path / "bad.txt", VDD)


def test_stimulus_edges_follow_the_clock():
    text = pattern.stimulus(pattern.access_cycles())
    clock = next(line for line in text.split("\n") if line.startswith("VCLK"))
    assert "2.1000e-08 0 2.1100e-08 {vdd}" in clock
    assert text.strip().endswith(f".param tstop={pattern.edge(6):.4e}")


def test_analysis_time_is_read_in_minutes():
    assert pattern.analysis_minutes("x\nTotal analysis time (seconds) = 90.0\n") == 1.5
    with pytest.raises(ValueError):
        pattern.analysis_minutes("Total elapsed time (seconds) = 90.0\n")


def test_data_bus_holds_through_reads():
    cycles = [pattern.Cycle(1, 1, 0, 0x1234), pattern.Cycle(1, 0, 0), pattern.Cycle(), pattern.Cycle(1, 1, 1, 0xFFFF)]
    assert pattern.held_data(cycles) == [0x1234, 0x1234, 0x1234, 0xFFFF]


def test_every_cell_and_latch_starts_written():
    cards = pattern.initial_state(["xdut.xcol3"])
    low, high, control_low, control_high = cards
    assert low.count("=0") == 2 * pattern.WORDS + 4 and high.count("={vdd}") == 2 * pattern.WORDS + 4
    assert "v(xdut.xcol3.xcell15.q)=0" in low and "v(xdut.xcol3.xcell15.qg)={vdd}" in high
    assert control_low.count("=0") == 12 and "v(xdut.xlwe.lq)=0" in control_low and "v(xdut.xla3.lqg)={vdd}" in control_high
    assert len(pattern.initial_state([f"xdut.xcol{column}" for column in range(pattern.BITS)])) == 2 * pattern.BITS + 2
    assert "v(xlce.lqb)={vdd}" in pattern.initial_state(["xcol"], top="")[3]


def test_cycle_inside_a_reset_does_nothing():
    cycles = pattern.reset_cycles()
    reads = pattern.expected_reads(cycles)
    print(reads)
    assert [kind for kind in (cycle.kind for cycle in cycles)] == ["write", "write", "idle", "read", "idle", "read", "idle"]
    assert reads == [(3, 0xA5A5), (5, 0xA5A5)]


def test_reset_pulses_straddle_the_right_edges():
    (first_start, first_end), (second_start, second_end) = pattern.reset_pulses()
    assert pattern.edge(1) < first_start < pattern.edge(1) + pattern.PERIOD / 2 < first_end < pattern.edge(2)
    assert pattern.edge(3) < second_start < pattern.edge(4) < second_end < pattern.edge(4) + 1e-9
    assert min(first_end - first_start, second_end - second_start) >= 12e-9
    text = pattern.stimulus(pattern.reset_cycles(), pulses=pattern.reset_pulses())
    reset = next(line for line in text.split("\n") if line.startswith("VRST"))
    assert reset.count(" 0 ") >= 3 and f"{second_end:.4e}" in reset


def test_edge_launched_inputs_change_with_the_clock_edge():
    cycles = pattern.pattern_cycles()
    text = pattern.stimulus(cycles, at_edge=True)
    clock = next(line for line in text.split("\n") if line.startswith("VCLK "))
    we = next(line for line in text.split("\n") if line.startswith("VWE "))
    print(we)
    assert we.startswith("VWE we_src 0 PWL(0 0 ")
    assert f"{pattern.edge(0):.4e} 0 " in we and f"{pattern.edge(0):.4e} 0 " in clock
    assert "sg13g2_dfrbp_1" not in text


def test_delayed_inputs_change_after_the_clock_edge():
    text = pattern.stimulus([pattern.Cycle(), pattern.Cycle(1, 1, 3, 0x0001)])
    we = next(line for line in text.split("\n") if line.startswith("VWE "))
    assert f"{pattern.edge(0) + pattern.INPUT_DELAY:.4e} 0 " in we


def test_halves_make_the_whole_pattern_and_the_inverse_starts_written():
    assert pattern.pattern_half(False) + pattern.pattern_half(True) == pattern.pattern_cycles()
    cards = pattern.initial_state(["xdut.xcol0", "xdut.xcol1"], words=pattern.HALVES["inverse"][1])
    print(cards[0][:120])
    # word 0 of the checkerboard is 0x5555: bit 0 holds 1, bit 1 holds 0
    assert "v(xdut.xcol0.xcell0.qb)=0" in cards[0] and "v(xdut.xcol0.xcell0.q)={vdd}" in cards[1]
    assert "v(xdut.xcol1.xcell0.q)=0" in cards[2] and "v(xdut.xcol1.xcell1.qb)=0" in cards[2]


def test_half_deck_includes_the_upper_levels_and_the_committed_stimulus():
    deck = pattern.half_deck("inverse", "/h.spice", "/n.spice")
    assert deck.startswith("DAWRA pattern, inverse half")
    assert ".include /h.spice" in deck and "cells/dawra.sp" in deck and "pattern_inverse_stimulus.sp" in deck
    assert (pattern.ROOT / "benches" / "stimuli" / "pattern_inverse_stimulus.sp").is_file()
    assert "wrdata pattern_inverse_q.txt v(q0)" in deck


def test_a_simulator_that_writes_nothing_fails(tmp_path):
    with pytest.raises(ValueError):
        pattern.run_halves("/h.spice", "/n.spice", tmp_path, VDD, ngspice=str(CASES / "silent_ngspice.sh"))
    with pytest.raises(ValueError):
        pattern.run_halves("/h.spice", "/n.spice", tmp_path, VDD, ngspice=str(tmp_path / "no_such_simulator"))
