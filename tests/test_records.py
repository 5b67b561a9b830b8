# ======================================================================================================
# test_records.py: average power error of the long records
# ======================================================================================================
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import records  # noqa: E402

K, FS = records.K, records.FS_OUT


def ripple(n=4000, period=2e-6, cycles=20):
    t = np.linspace(0.0, cycles * period, n)
    x = 0.05 + 0.02 * np.sin(2 * np.pi * t / period)
    y = 0.10 + 0.01 * np.cos(2 * np.pi * t / period)
    return t, x, y


def test_exact_product_has_no_error():
    t, x, y = ripple()
    assert abs(records.power_error_pct(t, K * x * y, x, y, 0.0)) < 1e-9


def test_offset_reads_its_share_of_full_scale():
    t, x, y = ripple()
    err = records.power_error_pct(t, K * x * y + 0.01 * FS, x, y, 0.0)
    assert err == pytest.approx(1.0, abs=1e-6)


def test_half_gain_is_caught_with_its_sign():
    t, x, y = ripple()
    err = records.power_error_pct(t, 0.5 * K * x * y, x, y, 0.0)
    mean_power = np.mean(K * x * y)
    assert err == pytest.approx(-100.0 * 0.5 * mean_power / FS, rel=1e-3)
    assert err < 0


def test_ripple_product_counts_in_the_mean():
    # x and y in phase: the mean of x*y carries half the product of the ripple amplitudes
    t = np.linspace(0.0, 40e-6, 8001)
    x = 0.05 + 0.02 * np.sin(2 * np.pi * t / 2e-6)
    y = 0.10 + 0.01 * np.sin(2 * np.pi * t / 2e-6)
    dc_only = K * 0.05 * 0.10 * np.ones_like(t)
    err = records.power_error_pct(t, dc_only, x, y, 0.0)
    assert err == pytest.approx(-100.0 * K * 0.5 * 0.02 * 0.01 / FS, rel=1e-2)


def test_settling_window_is_dropped():
    t, x, y = ripple()
    vo = K * x * y
    vo[t < 10e-6] += 0.5
    assert abs(records.power_error_pct(t, vo, x, y, 10e-6)) < 1e-3
    assert records.power_error_pct(t, vo, x, y, 0.0) > 10


def test_too_short_a_record_fails():
    t, x, y = ripple(n=50)
    with pytest.raises(records.RecordError):
        records.power_error_pct(t, K * x * y, x, y, 0.0)


def test_stimulus_reverses_the_current_only_when_asked():
    plain = records.stimulus(1e-3, False)
    reversed_ = records.stimulus(1e-3, True)
    assert any(line.startswith("Vsign sign 0 dc 1") for line in plain)
    sign = [line for line in reversed_ if line.startswith("Vsign")][0]
    assert "5.000000e-04 1" in sign and sign.rstrip(")").endswith("-1")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.records(str(tmp_path / "none"), str(tmp_path / "out"))
