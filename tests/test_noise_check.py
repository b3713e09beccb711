import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise_check  # noqa: E402


def lay_out(folder, expected=0.14, quiet=0.05, noisy=None, scale=10.0, periods=63):
    noisy = math.hypot(quiet, scale * 0.14) if noisy is None else noisy
    estimate = folder / "estimate" / "spec" / "noise_device" / "tt"
    estimate.mkdir(parents=True)
    (estimate / "command.log").write_text(
        "dr_analytic_db = 48.89\n"
        "noise_device_density_pa_rthz = 0.3694\n"
        f"noise_device_duty_spread_pp = {expected}\n"
        "noise_device_share_pct = 21.14\n")
    for level, spread in ((0.0, quiet), (scale, noisy)):
        run = folder / "transient" / "spec" / "noise_check" / f"tt_noise_density_3.694e-13_noise_scale_{level}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"duty_spread_pp = {spread}\nduty_mean_pct = 49.9\n"
                                      f"spread_periods = {periods}\ncarrier_khz = 96.5\n")


def test_measured_spread_is_referred_back_to_the_scale(tmp_path):
    lay_out(tmp_path, expected=0.2)
    figures = noise_check.compare(str(tmp_path), 10.0)
    assert figures["measured_spread_pp"] == pytest.approx(0.14, rel=1e-6)
    assert figures["ratio"] == pytest.approx(0.7, rel=1e-6)
    assert figures["measured_low_pp"] < 0.14 < figures["measured_high_pp"]
    assert figures["measured_high_pp"] / figures["measured_low_pp"] < 1.5


def test_density_for_the_deck(tmp_path):
    lay_out(tmp_path)
    assert noise_check.density(str(tmp_path)) == pytest.approx(0.3694e-12, rel=1e-6)


def test_source_lost_in_the_run_fails(tmp_path):
    lay_out(tmp_path, quiet=0.3, noisy=0.31)
    with pytest.raises(noise_check.CheckError):
        noise_check.compare(str(tmp_path), 10.0)


def test_missing_run_or_garbled_log_fails(tmp_path):
    assert noise_check.main(["compare", str(tmp_path), "--scale", "10"]) == 1
    lay_out(tmp_path)
    assert noise_check.main(["compare", str(tmp_path), "--scale", "3"]) == 1
    log = tmp_path / "estimate" / "spec" / "noise_device" / "tt" / "command.log"
    log.write_text(log.read_text().replace("= 0.14", "= 0.1x4"))
    assert noise_check.main(["compare", str(tmp_path), "--scale", "10"]) == 1
    log.write_text("")
    assert noise_check.main(["density", str(tmp_path)]) == 1
