# ============================================================================
# test_decision.py  --  overdrive that misses the flash clock
# ============================================================================

import math

import pytest

import modulator


def decision(overdrive, t0=0.5, tau=0.1):
    return t0 + tau * math.log(1.0 / overdrive)


def test_known_tau_and_limit():
    # tau 0.1 ns, and ckf at the 0.1 mV decision
    flash = decision(1e-4)
    limit, tau = modulator.miss_overdrive(decision(1e-3), decision(1e-4), flash)
    assert tau == pytest.approx(0.1, rel=1e-9)
    assert limit == pytest.approx(1e-4, rel=1e-9)


def test_later_clock_gives_smaller_limit():
    early, _ = modulator.miss_overdrive(decision(1e-3), decision(1e-4), decision(1e-3) + 0.1)
    late, _ = modulator.miss_overdrive(decision(1e-3), decision(1e-4), decision(1e-3) + 0.3)
    assert late < early < 1e-3
    assert early / late == pytest.approx(math.exp(2.0), rel=1e-9)


def test_clock_before_decision_gives_limit_above_overdrive():
    limit, _ = modulator.miss_overdrive(decision(1e-3), decision(1e-4), decision(1e-3) - 0.1)
    assert limit == pytest.approx(1e-3 * math.exp(1.0), rel=1e-9)


def test_swapped_times_fail():
    with pytest.raises(ValueError):
        modulator.miss_overdrive(decision(1e-4), decision(1e-3), 1.0)


def test_swapped_overdrives_fail():
    with pytest.raises(ValueError):
        modulator.miss_overdrive(decision(1e-3), decision(1e-4), 1.0, overdrive=1e-4, small=1e-3)


def test_logic_delays_add_up_to_the_path():
    for corner in ("tt", "ss_hot", "ff_cold"):
        adc, cosim, edge = modulator.logic_delays(corner)
        total = modulator.LOGIC_DELAY_NS[modulator.logic_corner(corner)]
        assert adc + cosim + edge / 2 == pytest.approx(total)
    assert modulator.logic_corner("ff_cold") == "fast"
    assert modulator.logic_corner("ss_cold") == "slow"
    assert modulator.logic_corner("tt") == "slow"
