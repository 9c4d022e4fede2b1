import pytest

import decisions

VDD = 1.2
STEP = 0.1e-9


def square(edges, t):
    """Level at t of a signal that toggles at each listed time, starting low."""
    return sum(1 for edge in edges if edge <= t) % 2


def write_wave(path, pairs, dout_flips, ready_edges, cmp_rises, vc_of, t_end, header=None, drop_rows=False,
               extra=None):
    extra = extra or {}
    names = (header or ["time", "v(vdd)", "v(phi)", "v(cmp)", "v(pd)", "v(vc)", "v(dout)", "v(ready)"]) + list(extra)
    phi_edges = []
    for pair in pairs:
        phi_edges += [pair["t_fall"] - 500e-9, pair["t_fall"]]
    phi_edges.append(pairs[-1]["t_rise"])
    cmp_edges = []
    for rise in cmp_rises:
        cmp_edges += [rise, rise + 5e-9]
    rows = [" ".join(names)]
    t = 0.0
    while t <= t_end:
        if not (drop_rows and len(rows) == 10):
            values = [t, VDD, VDD * square(phi_edges, t), VDD * square(cmp_edges, t), 0.0,
                      vc_of(t), VDD * square(dout_flips, t), VDD * square(ready_edges, t)]
            values += [column(t) for column in extra.values()]
            rows.append(" ".join(f"{v:.6e}" for v in values[:len(names)]))
        t += STEP
    path.write_text("\n".join(rows) + "\n")


def pattern(pairs):
    return {"pairs": pairs}


def make_pairs():
    # three pairs: +1 mV, -1 mV, +1 mV; sensor phase 500 ns, reference phase 500 ns
    pairs = []
    for n, nominal in enumerate((1.0, -1.0, 1.0)):
        t_fall = 1.0e-6 + n * 1.0e-6
        pairs.append({"t_fall": t_fall, "t_rise": t_fall + 0.5e-6, "t_next": t_fall + 1.5e-6,
                      "t_due": t_fall + 0.5e-6 + 220e-9, "decides": True, "by": "cmp", "nominal_mv": nominal})
    return pairs


def vc_for(pairs):
    def vc(t):
        for pair in pairs:
            if pair["t_fall"] - 500e-9 <= t < pair["t_fall"] + 1e-9:
                return 0.5 + pair["nominal_mv"] * 1e-3
            if pair["t_fall"] + 1e-9 <= t < pair["t_rise"] + 1e-9:
                return 0.5
        return 0.5
    return vc


def run(tmp_path, pairs, dout_flips, ready_edges, cmp_rises, **options):
    path = tmp_path / "wave.dat"
    write_wave(path, pairs, dout_flips, ready_edges, cmp_rises, vc_for(pairs), 4.0e-6, **options)
    return decisions.judge(decisions.Waveform(path), pattern(pairs))


def good_timeline(pairs, delays=(1.5e-9, 1.5e-9, 1.5e-9)):
    cmp_rises = [p["t_rise"] + 20e-9 for p in pairs]
    # dout: 1, 0, 1 after each cmp; ready low from power-on, then low at each pair end
    # and high again 1 ns after dout
    dout_flips = [c + d for c, d in zip(cmp_rises, delays)]
    ready_edges = []
    for pair, flip in zip(pairs, dout_flips):
        if ready_edges:
            ready_edges.append(pair["t_rise"] + 0.5e-9)
        ready_edges.append(flip + 1e-9)
    return cmp_rises, dout_flips, ready_edges


def test_known_answer(tmp_path):
    pairs = make_pairs()
    cmp_rises, dout_flips, ready_edges = good_timeline(pairs)
    result = run(tmp_path, pairs, dout_flips, ready_edges, cmp_rises)
    assert result["errors"] == 0
    assert result["decisions"] == 3
    assert max(result["decision_times"]) == pytest.approx(1.5e-9, abs=0.06e-9)


def test_wrong_sign_is_counted(tmp_path):
    pairs = make_pairs()
    pairs[1]["nominal_mv"] = 1.0     # the stimulus now holds +1 mV where dout goes to 0
    cmp_rises, dout_flips, ready_edges = good_timeline(pairs)
    result = run(tmp_path, pairs, dout_flips, ready_edges, cmp_rises)
    assert result["wrong"] == 1
    assert result["errors"] == 1


def test_falling_ready_is_no_decision(tmp_path):
    pairs = make_pairs()
    cmp_rises, dout_flips, ready_edges = good_timeline(pairs)
    # ready inverted: its rises come at the pair ends, before dout has the new bit
    result = run(tmp_path, pairs, dout_flips, [1e-12] + ready_edges, cmp_rises)
    assert result["missing"] == 1
    assert result["wrong"] == 2
    assert result["extra"] == 1
    assert result["errors"] == 4


def test_extra_ready_rise(tmp_path):
    pairs = make_pairs()
    cmp_rises, dout_flips, ready_edges = good_timeline(pairs)
    ready_edges += [3.3e-6, 3.31e-6]
    result = run(tmp_path, pairs, dout_flips, sorted(ready_edges), cmp_rises)
    assert result["extra"] == 1
    assert result["errors"] == 1


def test_late_decision_is_missing(tmp_path):
    pairs = make_pairs()
    cmp_rises, dout_flips, ready_edges = good_timeline(pairs)
    pairs[1]["t_due"] = pairs[1]["t_rise"] + 10e-9
    result = run(tmp_path, pairs, dout_flips, ready_edges, cmp_rises)
    assert result["missing"] == 1
    assert result["errors"] == 1


def test_planned_silence_with_ready_is_extra(tmp_path):
    pairs = make_pairs()
    pairs[2]["decides"] = False
    cmp_rises, dout_flips, ready_edges = good_timeline(pairs)
    result = run(tmp_path, pairs, dout_flips, ready_edges, cmp_rises)
    assert result["extra"] == 1


@pytest.mark.parametrize("delays", [(1.2e-9, 1.7e-9, 1.2e-9), (1.7e-9, 1.2e-9, 1.7e-9)])
def test_worst_decision_time_in_both_orders(tmp_path, delays):
    pairs = make_pairs()
    cmp_rises, dout_flips, ready_edges = good_timeline(pairs, delays)
    result = run(tmp_path, pairs, dout_flips, ready_edges, cmp_rises)
    assert result["errors"] == 0
    assert max(result["decision_times"]) == pytest.approx(1.7e-9, abs=0.06e-9)


def test_missing_column_fails(tmp_path):
    pairs = make_pairs()
    cmp_rises, dout_flips, ready_edges = good_timeline(pairs)
    path = tmp_path / "wave.dat"
    header = ["time", "v(vdd)", "v(phi)", "v(cmp)", "v(pd)", "v(vc)", "v(dout)"]
    write_wave(path, pairs, dout_flips, ready_edges, cmp_rises, vc_for(pairs), 1e-6, header=header)
    with pytest.raises(decisions.WaveformError):
        decisions.Waveform(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)\n0 1.2 0 0 0 0.5 0 0\n1e-9 1.2 0 x 0 0.5 0 0\n")
    with pytest.raises(decisions.WaveformError):
        decisions.Waveform(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)\n0 1.2 0 0 0 0.5 0 0\n1e-9 1.2 0 0 0\n")
    with pytest.raises(decisions.WaveformError):
        decisions.Waveform(path)


def test_missing_file_exits_nonzero(tmp_path, capsys):
    assert decisions.main(["function", str(tmp_path / "absent.dat")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_no_signoff_dir_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decisions.main(["function"]) == 2


SWITCH_HEADER = ["time", "v(vdd)"] + [f"v(xdut.{name})" for name in decisions.SWITCHES]


def write_switches(path, edges, t_end=200e-9, header=SWITCH_HEADER):
    """Switch controls toggling at the listed times, starting from the given levels."""
    rows = [" ".join(header)]
    t = 0.0
    while t <= t_end:
        values = [t, VDD]
        for name in decisions.SWITCHES:
            start, toggles = edges.get(name, (0, []))
            level = (start + sum(1 for edge in toggles if edge <= t)) % 2
            values.append(VDD * level)
        rows.append(" ".join(f"{v:.6e}" for v in values[:len(header)]))
        t += 0.01e-9
    path.write_text("\n".join(rows) + "\n")


def switches_wave(tmp_path, edges, **options):
    path = tmp_path / "switches.dat"
    write_switches(path, edges, **options)
    return decisions.Waveform(path, ("v(vdd)",) + tuple(f"v(xdut.{name})" for name in decisions.SWITCHES))


def test_nonoverlap_known_answer(tmp_path):
    # C_R sampled at 50 ns (RT then RB 0.4 ns later), C_S tracks 0.7 ns after RB opens
    edges = {"rt": (1, [50e-9]), "rb": (1, [50.4e-9]), "st": (0, [51.1e-9]), "sb": (0, [51.1e-9]),
             "p": (1, [])}
    delays = decisions.nonoverlaps(switches_wave(tmp_path, edges))
    assert min(delays) == pytest.approx(0.4e-9, abs=0.02e-9)
    assert max(delays) == pytest.approx(0.7e-9, abs=0.02e-9)


@pytest.mark.parametrize("gaps", [(0.3e-9, 1.2e-9), (1.2e-9, 0.3e-9)])
def test_nonoverlap_extremes_in_both_orders(tmp_path, gaps):
    # a window: X closes after RB opens, then J closes after P opens
    edges = {"rb": (1, [40e-9]), "x": (0, [40e-9 + gaps[0]]), "p": (1, [60e-9]), "j": (0, [60e-9 + gaps[1]])}
    delays = decisions.nonoverlaps(switches_wave(tmp_path, edges))
    assert min(delays) == pytest.approx(0.3e-9, abs=0.02e-9)
    assert max(delays) == pytest.approx(1.2e-9, abs=0.02e-9)


def test_unrelated_edges_are_not_counted(tmp_path):
    # ST closes 100 ns after RB opened, far outside any interlock, plus one real pair
    edges = {"rb": (1, [20e-9, 149e-9, 150.5e-9]), "st": (0, [120e-9]), "rt": (1, [150e-9]),
             "sb": (0, []), "p": (1, [])}
    delays = decisions.nonoverlaps(switches_wave(tmp_path, edges))
    assert delays == [pytest.approx(0.5e-9, abs=0.02e-9)]


def test_nonoverlap_without_edges_fails(tmp_path):
    with pytest.raises(decisions.WaveformError):
        decisions.nonoverlaps(switches_wave(tmp_path, {"p": (1, [])}))


def test_nonoverlap_missing_switch_fails(tmp_path):
    with pytest.raises(decisions.WaveformError):
        switches_wave(tmp_path, {}, header=SWITCH_HEADER[:-1])


# alternating order

def order_wave(tmp_path, orders, joined=None, crossing=None, ready_after=(0.3e-9, 0.7e-9, 0.5e-9)):
    """Three pairs decided in the given orders, READY rising ready_after past each DOUT flip."""
    pairs = make_pairs()
    joined = orders if joined is None else joined
    crossing = orders if crossing is None else crossing
    for pair, order in zip(pairs, orders):
        pair["order"] = order
    cmp_rises, dout_flips, _ready = good_timeline(pairs)
    ready_edges = []
    for pair, flip, delay in zip(pairs, dout_flips, ready_after):
        if ready_edges:
            ready_edges.append(pair["t_rise"] + 0.5e-9)
        ready_edges.append(flip + delay)

    def switch(which):
        edges = []
        for pair, flip, used in zip(pairs, dout_flips, joined):
            if used == which:
                edges += [pair["t_rise"] + 2e-9, flip - 0.2e-9]
        return lambda t: VDD * square(edges, t)

    def swap(t):
        level = 0
        for pair, used in zip(pairs, crossing):
            if t >= pair["t_rise"] - 100e-9:
                level = used
        return VDD * level

    extra = {"v(order)": lambda t: 0.0, "v(xdut.j)": switch(0), "v(xdut.k)": switch(1), "v(xdut.swap)": swap}
    path = tmp_path / "wave.dat"
    write_wave(path, pairs, dout_flips, ready_edges, cmp_rises, vc_for(pairs), 4.0e-6, extra=extra)
    wave = decisions.Waveform(path, decisions.COLUMNS + decisions.ORDER_COLUMNS)
    return decisions.judge(wave, {"pairs": pairs, "orders": True})


def test_orders_known_answer(tmp_path):
    result = order_wave(tmp_path, [0, 1, 0])
    assert result["errors"] == 0 and result["order_errors"] == 0
    assert min(result["ready_margins"]) == pytest.approx(0.3e-9, abs=0.1e-9)


@pytest.mark.parametrize("ready_after", [(0.9e-9, 0.2e-9, 0.9e-9), (0.2e-9, 0.9e-9, 0.9e-9)])
def test_least_ready_margin_in_both_orders(tmp_path, ready_after):
    result = order_wave(tmp_path, [0, 1, 0], ready_after=ready_after)
    assert min(result["ready_margins"]) == pytest.approx(0.2e-9, abs=0.1e-9)


def test_wrong_join_is_counted(tmp_path):
    result = order_wave(tmp_path, [0, 1, 0], joined=[0, 0, 0])
    assert result["order_errors"] == 1 and result["errors"] == 1


def test_wrong_crossing_is_counted(tmp_path):
    result = order_wave(tmp_path, [0, 1, 0], crossing=[0, 1, 1])
    assert result["order_errors"] == 1 and result["errors"] == 1


def test_one_order_alone_fails(tmp_path):
    with pytest.raises(decisions.WaveformError):
        order_wave(tmp_path, [0, 0, 0])


def test_missing_order_column_fails(tmp_path):
    pairs = make_pairs()
    cmp_rises, dout_flips, ready_edges = good_timeline(pairs)
    path = tmp_path / "wave.dat"
    write_wave(path, pairs, dout_flips, ready_edges, cmp_rises, vc_for(pairs), 1e-6,
               extra={"v(order)": lambda t: 0.0, "v(xdut.j)": lambda t: 0.0})
    with pytest.raises(decisions.WaveformError):
        decisions.Waveform(path, decisions.COLUMNS + decisions.ORDER_COLUMNS)


def test_crossing_share_known_answer(tmp_path):
    # dout ramps up over 10 ns from 100 ns and from 300 ns
    path = tmp_path / "wave.dat"
    rows = ["time v(vdd) v(phi) v(cmp) v(pd) v(vc) v(dout) v(ready)"]
    for n in range(4001):
        t = n * 0.1e-9
        ramp = max(0.0, min(1.0, (t - 100e-9) / 10e-9)) if t < 200e-9 else max(0.0, min(1.0, (t - 300e-9) / 10e-9))
        rows.append(" ".join(f"{v:.6e}" for v in (t, VDD, 0, 0, 0, 0.5, VDD * ramp, 0)))
    path.write_text("\n".join(rows) + "\n")
    wave = decisions.Waveform(path)
    assert wave.crossings("v(dout)", True, 0.9) == pytest.approx([109e-9, 309e-9], abs=0.05e-9)
    assert wave.crossings("v(dout)", True) == pytest.approx([105e-9, 305e-9], abs=0.05e-9)


# judging on the samples that ST and RT took

def sample_wave(tmp_path, vc_of, st_delay=0.3e-9, rt_delay=0.5e-9, st_column=True):
    """Three pairs decided right on their PHI edges, with ST and RT opening the given delays after them."""
    pairs = make_pairs()
    cmp_rises, dout_flips, ready_edges = good_timeline(pairs)
    st_edges, rt_edges = [], []
    for pair in pairs:
        st_edges += [pair["t_fall"] - 498e-9, pair["t_fall"] + st_delay]
        rt_edges += [pair["t_fall"] + 2e-9, pair["t_rise"] + rt_delay]
    extra = {"v(xdut.st)": (lambda t: VDD * square(st_edges, t)) if st_column else (lambda t: 0.0),
             "v(xdut.rt)": lambda t: VDD * square(rt_edges, t)}
    path = tmp_path / "wave.dat"
    write_wave(path, pairs, dout_flips, ready_edges, cmp_rises, vc_of(pairs), 4.0e-6, extra=extra)
    wave = decisions.Waveform(path, decisions.COLUMNS + decisions.SAMPLE_COLUMNS)
    return decisions.judge(wave, {"pairs": pairs, "samples": True})


def test_samples_known_answer(tmp_path):
    result = sample_wave(tmp_path, vc_for)
    assert result["errors"] == 0 and result["sample_errors"] == 0
    assert "sampled +1.000 mV" in result["report"][0]
    assert "sampled -1.000 mV" in result["report"][1]


def test_samples_that_flip_the_sign_are_caught(tmp_path):
    # VC mirrors the pair's difference from 1 to 5 ns after each PHI fall, and ST opens at 3 ns,
    # so the PHI edges hold the nominal sign and C_S holds the other one
    def vc_late(pairs):
        base = vc_for(pairs)

        def vc(t):
            late = next((pair for pair in pairs if pair["t_fall"] + 1e-9 <= t < pair["t_fall"] + 5e-9), None)
            return base(t) - late["nominal_mv"] * 1e-3 if late else base(t)
        return vc

    result = sample_wave(tmp_path, vc_late, st_delay=3e-9)
    assert result["wrong"] == 0 and result["missing"] == 0 and result["extra"] == 0
    assert result["sample_errors"] == 3 and result["errors"] == 3
    assert "sampled -1.000 mV" in result["report"][0] and "WRONG ON SAMPLES" in result["report"][0]


def test_samples_without_an_st_opening_are_errors(tmp_path):
    result = sample_wave(tmp_path, vc_for, st_column=False)
    assert result["sample_errors"] == 3 and result["errors"] == 3


def random_header():
    pattern = decisions.load_pattern("random")
    assert pattern.get("samples") and pattern.get("orders")
    return ["time"] + list(decisions.COLUMNS + decisions.ORDER_COLUMNS + decisions.SAMPLE_COLUMNS)


def test_random_without_rt_column_exits_nonzero(tmp_path, capsys):
    header = [name for name in random_header() if name != "v(xdut.rt)"]
    path = tmp_path / "random.dat"
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(["1e-9"] + ["1.2"] * (len(header) - 1)) for _ in range(3)) + "\n")
    assert decisions.main(["random", str(path)]) == 2
    captured = capsys.readouterr()
    assert "v(xdut.rt)" in captured.err and "errors =" not in captured.out


@pytest.mark.parametrize("garble", ["1.2x", "nan", "inf"])
def test_random_garbled_exits_nonzero(tmp_path, capsys, garble):
    header = random_header()
    rows = [" ".join(["0"] + ["1.2"] * (len(header) - 1)), " ".join(["1e-9"] + ["1.2"] * (len(header) - 2) + [garble])]
    path = tmp_path / "random.dat"
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    assert decisions.main(["random", str(path)]) == 2
    assert "errors =" not in capsys.readouterr().out
