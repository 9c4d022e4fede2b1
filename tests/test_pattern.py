import json
import math

import pytest

import pattern


def test_loop_filter_holds_charge_and_relaxes():
    loop = pattern.LoopFilter(0.0)
    charge = 1e-12
    loop.share(-charge)          # 1 pC into the shunt capacitor
    assert loop.v1 == pytest.approx(0.1)
    loop.step(0.0, 10e-6)
    total = pattern.C_SHUNT + pattern.C_SERIES
    assert loop.v1 == pytest.approx(charge / total, rel=1e-6)
    assert loop.v2 == pytest.approx(charge / total, rel=1e-6)


def test_loop_filter_time_constant():
    loop = pattern.LoopFilter(0.0)
    loop.v1 = 1.0
    c1, c2 = pattern.C_SHUNT, pattern.C_SERIES
    tau = pattern.R_SERIES * c1 * c2 / (c1 + c2)
    loop.step(0.0, tau)
    mean = c1 / (c1 + c2)
    assert loop.v1 - loop.v2 == pytest.approx(math.exp(-1.0), rel=1e-6)
    assert loop.v1 == pytest.approx(mean + math.exp(-1.0) * c2 / (c1 + c2), rel=1e-6)


def test_constant_current_ramps_total_capacitance():
    loop = pattern.LoopFilter(0.0)
    loop.step(1e-6, 1e-3)        # long enough for the mode to settle
    total = pattern.C_SHUNT + pattern.C_SERIES
    # the series branch carries C2/(C1+C2) of the current, and node 1 sits C2/(C1+C2) of the drop above the mean
    drop = 1e-6 * pattern.R_SERIES * (pattern.C_SERIES / total) ** 2
    assert loop.v1 == pytest.approx(1e-3 * 1e-6 / total + drop, rel=1e-6)
    assert loop.v1 > loop.v2


@pytest.mark.parametrize("target", [0.35, 0.8])
def test_current_to_reach_lands_on_target(target):
    loop = pattern.LoopFilter(0.55)
    loop.v2 = 0.6
    current = loop.current_to_reach(target, 5e-9)
    loop.step(current, 5e-9)
    assert loop.v1 == pytest.approx(target, abs=1e-12)


def test_hold_charge_sign():
    held = pattern.HoldCapacitor(0.5)
    assert held.charge_to_track(0.6) > 0
    assert held.charge_to_track(0.4) < 0
    held.top_offset = 0.1
    assert held.charge_to_track(0.5) == pytest.approx(pattern.C_HOLD * 0.1)


def plan_of(pairs, cmp_missed=(), pd=()):
    phases, t_last = pattern.pairs_to_phases(1.5e-6, pairs)
    cmp_times = [start + 20e-9 for index, (start, level, _t) in enumerate(phases)
                 if level == 1 and index > 0 and index // 2 not in cmp_missed]
    return pattern.build("test", phases, cmp_times, list(pd), v_start=0.5, t_end=t_last)


def test_every_complete_pair_decides():
    case = plan_of([(0.51, 0.5), (0.5, 0.51), (0.51, 0.5)])
    assert [p["decided_by"] for p in case["pairs"]] == ["cmp", "cmp", "cmp"]


def test_missed_compare_costs_the_next_pair():
    case = plan_of([(0.51, 0.5)] * 5, cmp_missed={2})
    assert [p["decided_by"] is not None for p in case["pairs"]] == [True, False, False, True, True]


def test_power_down_inside_a_phase_voids_that_pair():
    phases, _ = pattern.pairs_to_phases(1.5e-6, [(0.51, 0.5)] * 4)
    fall = phases[3][0]
    case = plan_of([(0.51, 0.5)] * 4, pd=[(fall + 100e-9, fall + 200e-9)])
    assert [p["decided_by"] is not None for p in case["pairs"]] == [True, False, True, True]


def test_armed_window_is_decided_at_wake_up():
    phases, _ = pattern.pairs_to_phases(1.5e-6, [(0.51, 0.5)] * 4)
    rise = phases[4][0]
    case = plan_of([(0.51, 0.5)] * 4, cmp_missed={2}, pd=[(rise + 5e-9, rise + 300e-9)])
    assert case["pairs"][1]["decided_by"] == "awake"


def test_committed_cases_match_the_generator(tmp_path):
    for case in pattern.all_cases():
        pattern.write_case(case, tmp_path)
        for suffix in (".inc", ".json"):
            name = case["name"] + suffix
            assert (tmp_path / name).read_text() == (pattern.CASES / name).read_text(), name


def test_function_pattern_has_both_signs_and_large_steps():
    expect = json.loads((pattern.CASES / "function.json").read_text())
    nominal = [p["nominal_mv"] for p in expect["pairs"] if p["decides"]]
    assert len(nominal) >= 8
    assert min(nominal) <= -100 and max(nominal) >= 100
    assert any(-1.001 <= n < 0 for n in nominal) and any(0 < n <= 1.001 for n in nominal)


def test_random_pattern_keeps_its_timing():
    case = pattern.random_case()
    grid_start = case["phases"][0][0] - pattern.CMP_HIGH
    edges = [start for start, _level, _target in case["phases"]]
    for start, end in zip(edges, edges[1:]):
        assert 450e-9 <= end - start <= 1e-6
    for edge in edges:
        assert (edge - grid_start) % pattern.CMP_PERIOD == pytest.approx(pattern.CMP_HIGH, abs=1e-12)
    assert len(case["pd"]) >= 2
    for rise, fall in case["pd"]:
        assert fall - rise >= 150e-9
        for instant in (rise, fall):
            offset = (instant - grid_start) % pattern.CMP_PERIOD
            assert min(abs(offset - mark) for mark in (0.0, pattern.CMP_HIGH, pattern.CMP_PERIOD)) > 1e-9
    for change, _level in case["order"]:
        assert all(abs(change - edge) >= 20e-9 for edge in edges)
        for rise, fall in case["pd"]:
            assert abs(change - rise) >= 20e-9
            assert not fall - 20e-9 <= change <= fall + 60e-9


def test_random_pattern_decides_both_signs_in_both_orders():
    case = pattern.random_case()
    held = [abs(pair["nominal"]) for pair in case["pairs"]]
    assert 1e-3 - 1e-9 <= min(held) and max(held) <= 200e-3 + 1e-9
    assert all(0.35 - 1e-9 <= target <= 0.8 + 1e-9 for _start, _level, target in case["phases"])
    decided = {(pair["order"], pair["nominal"] > 0) for pair in case["pairs"] if pair["decided_by"]}
    assert decided == {(0, False), (0, True), (1, False), (1, True)}
    expect = json.loads((pattern.CASES / "random.json").read_text())
    assert expect["seed"] == 1 and expect["samples"] and expect["orders"]
