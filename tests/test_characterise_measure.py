"""Characteriser measurement and picker tests"""

import pytest

from ahv.characterise import tables
from ahv.characterise.function import FunctionError, read_model, sense, transitions
from ahv.characterise.measure import MeasureError, crossing, delay, integral, slew
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3


def ramp(start, stop, low, high, end=10.0, step=0.01):
    """Return a sampled straight ramp from low to high between start and stop."""
    times = [round(index * step, 6) for index in range(int(end / step) + 1)]
    values = []
    for time in times:
        share = min(1.0, max(0.0, (time - start) / (stop - start)))
        values.append(low + (high - low) * share)
    return times, values


# Crossings and slews of known ramps

def test_crossing_of_a_rising_ramp():
    times, values = ramp(1.0, 2.0, 0.0, VDD)
    print("checking a 1 ns ramp from 1 ns: 50% at 1.5 ns")
    assert crossing(times, values, 0.5 * VDD, "rise") == pytest.approx(1.5, abs=1e-9)


def test_delay_and_slew_of_known_edges():
    times, stimulus = ramp(1.0, 2.0, 0.0, VDD)
    _, response = ramp(3.0, 4.0, VDD, 0.0)
    print("checking an output falling 2 ns after the input, 0.6 ns from 80% to 20%")
    assert delay(times, stimulus, response, VDD, "rise", "fall") == pytest.approx(2.0, abs=1e-9)
    assert slew(times, response, VDD, "fall") == pytest.approx(0.6, abs=1e-9)


def test_negative_delay_is_kept():
    times, stimulus = ramp(1.0, 5.0, 0.0, VDD)
    _, response = ramp(2.0, 2.5, VDD, 0.0)
    print("checking an output that falls before a slow input reaches half VDD")
    assert delay(times, stimulus, response, VDD, "rise", "fall") == pytest.approx(2.25 - 3.0, abs=1e-9)


def test_level_just_past_and_short_of_the_threshold():
    times = [0.0, 1.0, 2.0]
    print("checking a wave that reaches 50.1% and one that stops at 49.9%")
    assert crossing(times, [0.0, 0.501 * VDD, 0.501 * VDD], 0.5 * VDD, "rise") > 0
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(times, [0.0, 0.499 * VDD, 0.499 * VDD], 0.5 * VDD, "rise")


def test_edge_that_never_crosses_fails():
    times, stimulus = ramp(1.0, 2.0, 0.0, VDD)
    flat = [VDD] * len(times)
    print("checking an output that never moves")
    with pytest.raises(MeasureError):
        delay(times, stimulus, flat, VDD, "rise", "fall")
    with pytest.raises(MeasureError):
        slew(times, flat, VDD, "fall")


def test_output_short_of_its_rail_fails():
    times, stimulus = ramp(1.0, 2.0, 0.0, VDD)
    _, response = ramp(3.0, 4.0, VDD, 0.15 * VDD)
    print("checking an output that stops at 15% of VDD")
    with pytest.raises(MeasureError, match="short of its rail"):
        delay(times, stimulus, response, VDD, "rise", "fall")


def test_output_just_inside_and_just_past_the_settled_limit():
    times, rising_input = ramp(1.0, 2.0, 0.0, VDD)
    _, falling_input = ramp(1.0, 2.0, VDD, 0.0)
    print("checking a rising output that settles at 91% of VDD and one that stops at 89%")
    _, inside = ramp(3.0, 4.0, 0.0, 0.91 * VDD)
    assert delay(times, falling_input, inside, VDD, "fall", "rise") > 0
    _, past = ramp(3.0, 4.0, 0.0, 0.89 * VDD)
    with pytest.raises(MeasureError, match="short of its rail"):
        delay(times, falling_input, past, VDD, "fall", "rise")
    print("checking a falling output that settles at 9% of VDD and one that stops at 11%")
    _, inside = ramp(3.0, 4.0, VDD, 0.09 * VDD)
    assert delay(times, rising_input, inside, VDD, "rise", "fall") > 0
    _, past = ramp(3.0, 4.0, VDD, 0.11 * VDD)
    with pytest.raises(MeasureError, match="short of its rail"):
        delay(times, rising_input, past, VDD, "rise", "fall")


def test_glitch_takes_the_last_crossing():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    stimulus = [0.0, VDD, VDD, VDD, VDD, VDD]
    response = [0.0, VDD, 0.0, 0.0, VDD, VDD]
    print("checking an output that pulses high, falls back and then settles high")
    assert delay(times, stimulus, response, VDD, "rise", "rise") == pytest.approx(3.5 - 0.5)


def test_nan_and_backward_times_fail():
    print("checking a NaN and times that run backwards")
    with pytest.raises(MeasureError, match="NaN"):
        crossing([0.0, 1.0], [0.0, float("nan")], 1.0, "rise")
    with pytest.raises(MeasureError, match="backwards"):
        crossing([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5, "rise")


def test_integral_of_a_triangle():
    print("checking the charge of a 1 mA triangle 2 ns wide")
    assert integral([0.0, 1e-9, 2e-9], [0.0, 1e-3, 0.0]) == pytest.approx(1e-12)
    assert integral([0.0, 1e-9, 2e-9], [0.0, 1e-3, 0.0], 1e-9, 2e-9) == pytest.approx(0.5e-12)


# Side-state picker

def test_slowest_in_both_orders():
    slow = ("rise", (("X2", 1),))
    fast = ("rise", (("X2", 0),))
    for order in ([slow, fast], [fast, slow]):
        delays = {slow: [3.0, 5.0], fast: [2.9, 4.0]}
        candidates = {key: delays[key] for key in order}
        print("checking the pick with states in the order", [dict(key[1]) for key in order])
        assert tables.slowest(candidates) == slow


def test_contenders_keep_a_state_that_is_slowest_somewhere():
    first = ("fall", (("X3", 0),))
    second = ("fall", (("X3", 1),))
    third = ("rise", (("X3", 0),))
    delays = {first: [1.0, 10.0], second: [2.0, 5.0], third: [0.5, 5.0]}
    for order in ([first, second, third], [third, second, first]):
        print("checking the contenders with states in the order", order)
        kept = tables.contenders({key: delays[key] for key in order}, margin=0.25)
        assert kept == sorted([first, second])


def test_contender_just_inside_and_just_outside_the_margin():
    slowest = ("rise", (("A", 0),))
    inside = ("rise", (("A", 1),))
    print("checking a state 24.9% and one 25.1% below the slowest")
    assert inside in tables.contenders({slowest: [1.0], inside: [0.751]}, margin=0.25)
    assert inside not in tables.contenders({slowest: [1.0], inside: [0.749]}, margin=0.25)


def test_picker_refuses_uneven_or_empty_screens():
    print("checking an empty screen and states screened at different points")
    with pytest.raises(tables.TableError):
        tables.slowest({})
    with pytest.raises(tables.TableError):
        tables.contenders({"a": [1.0], "b": [1.0, 2.0]})


def test_indices_end_at_max_capacitance():
    for cell, largest in tables.MAX_CAPACITANCE.items():
        print(f"checking that the load index of {cell} ends at {largest} pF")
        assert tables.loads(cell)[-1] == pytest.approx(largest)
    with pytest.raises(tables.TableError):
        tables.loads("nokit_inv_1")
    with pytest.raises(tables.TableError):
        tables.slews("nokit_corner")


def test_buffers_take_their_output_stages_limits():
    # ahv_buf_1 ends in ahv_inv_1's devices and ahv_buf_4 in ahv_inv_4's four fingers
    for cell, like, largest in (("ahv_buf_1", "ahv_inv_1", 0.05), ("ahv_buf_4", "ahv_inv_4", 0.15)):
        print(f"checking that {cell} takes the {largest * 1000:g} fF of {like}")
        assert tables.loads(cell)[-1] == pytest.approx(largest)
        assert tables.loads(cell) == tables.loads(like)


# Senses and side states from the models

def test_compressor_senses_and_side_states():
    model = read_model(ROOT / "verilog" / "ahv_cmp32_1.v", "ahv_cmp32_1")
    print("checking the compressor's senses and the side states that move CARRY")
    assert sense(model, "X1", "SUM") == "non_unate"
    assert sense(model, "X2", "CARRY") == "positive_unate"
    assert transitions(model, "X1", "CARRY", "fall") == [({"X2": 0, "X3": 1}, "fall"), ({"X2": 1, "X3": 0}, "fall")]
    assert model.liberty["CARRY"] == "(X1&X2)|(X1&X3)|(X2&X3)"


def test_liberty_function_keeps_verilog_precedence(tmp_path):
    path = tmp_path / "case_gate.v"
    path.write_text("module case_gate (A, B, C, Y, VPWR, VGND);\n    input A;\n    input B;\n    input C;\n"
                    "    output Y;\n    inout VPWR;\n    inout VGND;\n    assign Y = A ^ B & !C;\nendmodule\n")
    print("checking that A ^ B & !C keeps & inside ^ in Liberty, where ^ binds tighter")
    assert read_model(path, "case_gate").liberty["Y"] == "A^(B&!C)"


def test_missing_model_fails(tmp_path):
    print("checking a missing model")
    with pytest.raises(FunctionError):
        read_model(tmp_path / "ahv_inv_1.v", "ahv_inv_1")


def test_screen_is_a_three_by_three_grid():
    print("checking the screened points of a 7 x 7 table and the cell around a point")
    assert tables.screen(7) == [(i, j) for i in (0, 3, 6) for j in (0, 3, 6)]
    assert tables.enclosing((1, 4), 7) == [(0, 3), (0, 6), (3, 3), (3, 6)]
    assert tables.enclosing((3, 5), 7) == [(3, 3), (3, 6)]
    assert tables.enclosing((6, 6), 7) == [(6, 6)]
    print("checking a point outside the table and a table too small to screen")
    with pytest.raises(tables.TableError, match="outside"):
        tables.enclosing((7, 0), 7)
    with pytest.raises(tables.TableError, match="no centre"):
        tables.screen(2)


def test_twins_within_the_tolerance_in_both_orders():
    sig = ("rise", (("SUM", "rise"),))
    for gap, joined in ((0.0049, True), (0.0051, False)):
        for order in (0, 1):
            slow = ("rise", (("X1", 1),))
            near = ("rise", (("X1", 0),))
            figures = {slow: (sig, [1.0, 2.0]), near: (sig, [1.0 - gap, 2.0])}
            if order:
                figures = dict(reversed(list(figures.items())))
            print(f"checking a state {gap} short of the slowest at one point, order {order}")
            standing = tables.twins(figures, tolerance=0.005)
            assert standing[slow] == slow
            assert standing[near] == (slow if joined else near)


def test_twins_need_the_same_signature():
    slow, near = ("rise", (("X1", 1),)), ("rise", (("X1", 0),))
    print("checking equal figures with different moved outputs stay apart")
    standing = tables.twins({slow: (("rise", (("SUM", "rise"),)), [1.0]),
                             near: (("rise", (("SUM", "rise"), ("CARRY", "rise"))), [1.0])})
    assert standing == {slow: slow, near: near}
    print("checking an empty set and uneven figures of one signature")
    with pytest.raises(tables.TableError, match="no side state"):
        tables.twins({})
    with pytest.raises(tables.TableError, match="different numbers"):
        tables.twins({slow: (("rise", ()), [1.0]), near: (("rise", ()), [1.0, 2.0])})


def test_four_to_two_takes_five_points():
    print("checking the five slews and loads of ahv_cmp42_1 and the seven of ahv_cmp32_1 at tt_025C_3v30")
    assert tables.slews("tt_025C_3v30", "ahv_cmp42_1") == pytest.approx([0.02, 0.05, 0.1, 0.4, 1.5])
    assert tables.loads("ahv_cmp42_1") == pytest.approx([0.0003, 0.0009, 0.003, 0.012, 0.03])
    assert tables.slews("tt_025C_3v30", "ahv_cmp32_1") == pytest.approx([0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5])
    assert len(tables.loads("ahv_cmp32_1")) == 7
    print("checking the screen of a five-point table: rows and columns 0, 2 and 4")
    assert tables.screen(5) == [(i, j) for i in (0, 2, 4) for j in (0, 2, 4)]
