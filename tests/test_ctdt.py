# ============================================================================
# test_ctdt.py  --  CT-to-DT mapping of the loop
# ============================================================================

import math

import numpy as np
import pytest

import ctdt


def test_expm_of_rotation():
    angle = 0.7
    result = ctdt.expm([[0.0, -angle], [angle, 0.0]])
    expected = [[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]]
    assert np.allclose(result, expected, atol=1e-14)


def test_forward_gives_the_ntf():
    for ck1, k2 in ((1.965, 3.485), (ctdt.CK1, ctdt.K2)):
        mapping = ctdt.forward(ck1=ck1, k2=k2)
        assert abs(mapping.a1 - 1.98716) < 1e-4
        assert abs(mapping.a2 - 1.0) < 1e-9
        # the loop cancels the filter poles, so the NTF is an FIR
        assert abs(mapping.ntf_denominator[1]) < 5e-4
        assert abs(mapping.ntf_denominator[2]) < 5e-4


def test_forward_catches_wrong_coefficients():
    mapping = ctdt.forward(ck1=1.965, k2=3.485 * 1.05)
    assert abs(mapping.ntf_denominator[1]) > 0.05


def test_inverse_reproduces_ct_coefficients():
    ck1, k2, cg = ctdt.inverse(1.98716, 1.0)
    assert abs(ck1 - 1.9652) < 1e-4
    assert abs(k2 - 3.4850) < 1e-4
    assert abs(cg - 0.1134 ** 2) < 2e-5

    mapping = ctdt.forward(cg=cg, ck1=ck1, k2=k2)
    assert abs(mapping.a1 - 1.98716) < 1e-9
    assert np.allclose(mapping.ntf_denominator, (1.0, 0.0, 0.0), atol=1e-9)


def test_inverse_rejects_a_lossy_target():
    with pytest.raises(ValueError):
        ctdt.inverse(1.98716, 0.98)
    with pytest.raises(ValueError):
        ctdt.inverse(2.1, 1.0)


def test_input_coefficient_for_unit_dc_gain():
    mapping = ctdt.forward()
    assert abs(mapping.cb1 - 1.00107) < 1e-4
    assert abs(mapping.b1_over_k1 - 0.50945) < 1e-4
    assert abs(mapping.dc_gain - 1.0) < 1e-9
    assert mapping.half_scale_error_pct < 1e-6


def test_uncorrected_input_coefficient_loses_gain():
    mapping = ctdt.forward(cb1=(ctdt.CK1 / 2) / 0.98716)
    assert abs(mapping.dc_gain - 0.9943) < 5e-4
    assert mapping.half_scale_error_pct > 0.25


def test_finite_gain_error_falls_as_one_over_gain():
    errors = {gain: ctdt.forward(gain=gain).half_scale_error_pct for gain in (30, 60, 110, 1000)}
    products = [gain * error for gain, error in errors.items()]
    reference = products[-1]
    for product in products:
        assert abs(product / reference - 1.0) < 0.10
    assert errors[30] > errors[60] > errors[110] > errors[1000] > 0.0
    assert ctdt.forward(gain=math.inf).half_scale_error_pct < 1e-6
    assert ctdt.forward(gain=None).half_scale_error_pct < 1e-6


def test_finite_gain_scales_with_time_constant():
    short = ctdt.forward(gain=110, tau=2.0).half_scale_error_pct
    long = ctdt.forward(gain=110, tau=4.0).half_scale_error_pct
    assert abs(short / long - 2.0) < 0.1


def test_bad_gain_raises():
    with pytest.raises(ValueError):
        ctdt.forward(gain=-5)
