import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_scan  # noqa: E402

NOMINAL = ROOT / "model" / "nominal.parameters"


def corner(**changes):
    parameters = model.read_parameters(NOMINAL)
    parameters.update(changes)
    return parameters


def full_scale(parameters):
    first, second = model_scan.packets(parameters)
    return (parameters["source_resistance"] + parameters["rin"]) * (first + second)


def test_restored_ratio_follows_dac1_at_a_corner():
    typical = corner()
    slow = corner(dac1_cd=227e-15, dac1_vl=0.325, dac2_cd=12.2e-15, dac2_vl=0.14)
    restored = model_scan.restore_ratio(slow, typical)
    assert model_scan.packet_ratio(restored) == pytest.approx(model_scan.packet_ratio(typical), rel=1e-12)
    assert restored["dac2_cd"] == pytest.approx(10e-15 * 227 / 200)
    assert restored["dac1_cd"] == slow["dac1_cd"] and restored["dac1_vl"] == slow["dac1_vl"]
    # the ratio at ss moves up from typical's without the restore, and back with it
    assert model_scan.packet_ratio(slow) > 1.2 * model_scan.packet_ratio(typical)


def test_halved_impedance_keeps_the_time_constants_and_leaves_the_source():
    base = corner()
    halved = model_scan.scale_impedance(base, 2.0)
    assert halved["rin"] == pytest.approx(25e3) and halved["r2"] == pytest.approx(12.5e3)
    assert halved["c1"] == pytest.approx(80e-12) and halved["dac2_cd"] == pytest.approx(20e-15)
    assert halved["source_resistance"] == base["source_resistance"]
    assert model_scan.loop_figures(halved)["tau2_us"] == pytest.approx(model_scan.loop_figures(base)["tau2_us"])
    assert model_scan.packet_ratio(halved) == pytest.approx(model_scan.packet_ratio(base))


def test_retune_moves_one_coefficient_and_holds_full_scale():
    base = corner()
    for tau1 in (0.8, 1.25):
        changed = model_scan.retune(base, tau1=tau1)
        figures, before = model_scan.loop_figures(changed), model_scan.loop_figures(base)
        assert figures["tau1_us"] == pytest.approx(tau1 * before["tau1_us"])
        assert figures["tau2_us"] == pytest.approx(before["tau2_us"])
        assert figures["packet_ratio"] == pytest.approx(before["packet_ratio"])
        assert full_scale(changed) == pytest.approx(full_scale(base))
    changed = model_scan.retune(base, tau2=0.7, ratio=1.1)
    assert model_scan.loop_figures(changed)["tau2_us"] == pytest.approx(0.7 * model_scan.loop_figures(base)["tau2_us"])
    assert model_scan.packet_ratio(changed) == pytest.approx(1.1 * model_scan.packet_ratio(base))
    assert changed["rin"] == base["rin"]


def test_worst_mean_picks_the_lowest_corner_in_any_order():
    noisy = {("tt", 45): [61.0, 62.0], ("ss", 45): [60.0, 60.4], ("ff", 45): [61.0, 61.2]}
    assert model_scan.worst_mean(noisy, 45) == pytest.approx(60.2)
    noisy[("ff", 45)] = [59.0, 59.2]
    assert model_scan.worst_mean(noisy, 45) == pytest.approx(59.1)


def test_a_missing_parameter_set_fails(tmp_path):
    with pytest.raises(model.ModelError, match="sndr bench"):
        model_scan.read_set(tmp_path / "tt" / "model.parameters", tmp_path)


def test_capacitance_retune_gives_the_same_time_constants_with_rin_kept():
    base = corner()
    through_c = model_scan.retune_capacitance(base, 0.5)
    assert through_c["rin"] == base["rin"] and through_c["dac1_cd"] == base["dac1_cd"]
    assert base["rin"] * through_c["c1"] == pytest.approx(0.5 * base["rin"] * base["c1"])
    assert model_scan.loop_figures(through_c)["tau2_us"] == pytest.approx(model_scan.loop_figures(base)["tau2_us"])
    assert through_c["c2"] / through_c["c1"] == pytest.approx(base["c2"] / base["c1"])
