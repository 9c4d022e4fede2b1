import pytest

import offset_sweep


def write_run(folder, name, low, high, complete=True):
    run = folder / "spec" / "offset" / name
    run.mkdir(parents=True)
    lines = ["order 0 step 7: held 12 uV, dout 1", f"vos_mv = {low}", f"vos_high_mv = {high}"]
    if complete:
        lines.append(f"vos_mean_mv = {(low + high) / 2}")
    (run / "run.log").write_text("\n".join(lines) + "\n")


def drift_folder(tmp_path, slopes_low, slopes_high, temps=(-40.0, 27.0, 105.0)):
    # trip point = slope * temp in mV, slopes given in uV/K
    for sample, (low, high) in enumerate(zip(slopes_low, slopes_high), start=1):
        for temp in temps:
            write_run(tmp_path, f"typical_temp_{temp}_sample_{sample}", low * temp * 1e-3, high * temp * 1e-3)
    return offset_sweep.read_runs(tmp_path)


def test_drift_known_answer(tmp_path):
    temps, result, failed = offset_sweep.drifts(drift_folder(tmp_path, [2.0, -4.0], [-1.0, 3.0]))
    assert temps == [-40.0, 27.0, 105.0] and failed == []
    assert result["vos_mv"] == pytest.approx([2.0, -4.0])
    assert result["vos_high_mv"] == pytest.approx([-1.0, 3.0])
    assert result["vos_mean_mv"] == pytest.approx([0.5, -0.5])


@pytest.mark.parametrize("slopes", [([1.0, -6.0], "-6.00"), ([-6.0, 1.0], "-6.00")])
def test_worst_drift_in_both_orders(tmp_path, slopes):
    lines, _failed = offset_sweep.report(drift_folder(tmp_path, slopes[0], [0.0, 0.0]))
    line = next(line for line in lines if line.startswith("drift, ORDER low"))
    assert f"worst {slopes[1]} uV/K" in line


def test_failed_run_is_listed(tmp_path):
    write_run(tmp_path, "slow_sample_1", 1.0, -1.0)
    write_run(tmp_path, "slow_sample_2", 2.0, -2.0, complete=False)
    lines, failed = offset_sweep.report(offset_sweep.read_runs(tmp_path))
    assert failed == ["slow sample 2"]
    assert any(line.startswith("slow, ORDER low: sigma nan mV, mean +1.000 mV, 1 samples") for line in lines)


def test_garbled_figure_fails(tmp_path):
    run = tmp_path / "spec" / "offset" / "typical_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("vos_mv = nan mV\n")
    with pytest.raises(offset_sweep.SweepError):
        offset_sweep.read_runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(offset_sweep.SweepError):
        offset_sweep.read_runs(tmp_path)
    assert offset_sweep.main([str(tmp_path)]) == 2
