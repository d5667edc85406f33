# ============================================================================
# test_model.py  --  behavioural model against known answers
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ctdt   # noqa: E402
import loop   # noqa: E402
import sndr   # noqa: E402
import model  # noqa: E402
from model import hodrin  # noqa: E402

T = hodrin.PERIOD
POINTS = 8192
SETTLE = 256


def exact_parameters(**values):
    """Physical values whose coefficients are exactly those of tools/ctdt.py."""
    scale = T * T * hodrin.GM2 / (hodrin.C1 * hodrin.C2)
    exact = {
        "gm3": ctdt.CG / scale,
        "dac1": ctdt.CK1 * hodrin.QUANTIZER_FS / scale,
        "dac2": ctdt.K2 * hodrin.QUANTIZER_FS * hodrin.C2 / T,
        "gm1": ctdt.Loop().cb1 * hodrin.QUANTIZER_FS / (hodrin.INPUT_FS * scale),
    }
    exact.update(values)
    return model.Parameters(**exact)


def record(parameters, amplitude_dbfs, bin_, points=POINTS):
    """Codes of a coherent record after SETTLE codes of the same sine."""
    frequency = bin_ / (points * T)
    u = model.sine(model.dbfs_to_volts(amplitude_dbfs), frequency, 0.0, SETTLE + points, first_cycle=-SETTLE)
    return model.Model(parameters).run(u).y[SETTLE:]


@pytest.fixture
def corner():
    """Block figures of a made-up corner, each a little off nominal."""
    x1 = np.linspace(-0.36, 0.36, 73)
    x3 = np.linspace(-0.3, 0.3, 61)
    return model.Corner(
        ugf1_hz=(9.0e6, 8.1e6, 7.2e6, 6.4e6), ugf2_hz=(44e6, 40e6, 36e6, 33e6), code1=1, code2=1,
        c1_code1=10.2e-12, c2_code1=1.2e-12,
        gm1_sweep=(x1, 0.05 * (x1 - 0.04 * x1 ** 3)), gm3_sweep=(x3, 13e-6 * (x3 - 0.05 * x3 ** 3)),
        leak1_points=((0.0, 0.1), (0.004, 0.006)), leak2_points=((0.0, 0.12, 0.24), (0.02, 0.03, 0.05)),
        tap_step=0.0427, dac1=296e-6, dac2=98.7e-6, dac1_width=3.13e-9, dac2_width=3.12e-9,
        decision_overdrive=2e-4, noise_hz=(1e4, 1e6, 1e8), noise_v2_hz=(4e-14, 2.5e-15, 2.5e-15))


def tone_amplitude(y, bin_):
    n = np.arange(len(y))
    return 2.0 * abs(np.sum(y * np.exp(-2j * np.pi * bin_ * n / len(y)))) / len(y)


# ----------------------------------------------------------------------------
# Mapping and ideal loop
# ----------------------------------------------------------------------------
def test_nominal_values_map_to_the_loop_coefficients():
    found = model.Parameters().coefficients()
    assert found["cg"] == pytest.approx(0.1134 ** 2, rel=0.02)
    assert found["ck1"] == pytest.approx(1.965, rel=0.02)
    assert found["k2"] == pytest.approx(3.485, rel=0.02)
    assert found["cb1"] == pytest.approx(1.00107, rel=0.02)


def test_exact_values_step_as_the_exact_loop():
    # same coefficients, so the same codes and v2 at every edge
    cycles = 300
    u = 0.37 * np.sin(2 * np.pi * np.arange(cycles) / 97.0)
    exact = loop.simulate(u, cycles=cycles)
    found = model.Model(exact_parameters()).run(u * hodrin.INPUT_FS, cycles=cycles)
    assert np.array_equal(found.codes, exact.codes)
    assert np.allclose(found.v2[::16][:cycles], exact.v2[::16][:cycles] * hodrin.QUANTIZER_FS, atol=1e-6)

    # v1 in volts is the exact loop's v1 times its scale, c 0.15 C2 / (T Gm2)
    scale = ctdt.C_NOMINAL * hodrin.QUANTIZER_FS * hodrin.C2 / (T * hodrin.GM2)
    assert np.allclose(found.v1, exact.v1 * scale, atol=1e-6)
    assert found.v1_rms() == pytest.approx(exact.v1_rms() * scale, rel=1e-4)


def test_ideal_peak_sqnr_matches_exact_stepping():
    exact = loop.sqnr(-2.0, points=POINTS, signal_cycles=37, settle=SETTLE)
    found = model.record_sndr(model.Parameters(), -2.0, POINTS, 37, SETTLE)
    assert abs(found - exact) < 1.0


def test_pulse_fills_the_end_of_the_cycle():
    # code 7 from v2 above the top threshold, Gm3 all but off: v1 holds for
    # half a cycle and then falls by I1 (T/2) / C1
    parameters = model.Parameters(gm3=1e-15)
    result = model.Model(parameters).run(0.0, cycles=1, state=model.State(v2=0.2))
    assert result.codes[0] == 7
    assert np.allclose(result.v1[:9], 0.0, atol=1e-12)
    assert result.v1[-1] == pytest.approx(-hodrin.DAC1 * T / 2 / hodrin.C1, rel=1e-9)
    assert result.v1[12] == pytest.approx(result.v1[-1] / 2, rel=1e-9)


def test_narrow_dac1_pulse_raises_the_dc_reading():
    # the loop balances Gm1 u against I1 W / T, so y rises as 1 / W
    base = np.mean(model.Model(model.Parameters()).run(0.075, cycles=4000).y)
    narrow = np.mean(model.Model(model.Parameters(dac1_width=0.95 * T / 2)).run(0.075, cycles=4000).y)
    assert narrow / base == pytest.approx(1 / 0.95, rel=0.005)


# ----------------------------------------------------------------------------
# Impairments
# ----------------------------------------------------------------------------
def test_jitter_matches_its_closed_form():
    # Each HRZ pulse of DAC1 carries I1 y over its width W = T/2. Independent
    # edge errors ds and de change its charge by I1 y (de - ds), so the
    # feedback reads y + y (de - ds) / W. The error is white with variance
    # 2 sigma^2 <y^2> / W^2 over 0 to fs/2, the loop passes it to the output
    # in band like the input, and 1/OSR of it falls in band. Against a tone
    # of amplitude A the in-band noise is 2 sigma^2 <y^2> / (W^2 OSR) / (A^2/2).
    # 20 ps puts it well above the loop's own quantization noise, which is
    # taken off by a run without jitter.
    sigma = 20e-12
    clean = record(model.Parameters(), -6.0, 73)
    jittered = record(model.Parameters(jitter=sigma), -6.0, 73)
    measured = (10 ** (-sndr.sndr(jittered, 73, 16).sndr_db / 10)
                - 10 ** (-sndr.sndr(clean, 73, 16).sndr_db / 10))
    amplitude = tone_amplitude(jittered, 73)
    closed = 2 * sigma ** 2 * np.mean(jittered ** 2) / ((T / 2) ** 2 * model.OSR) / (amplitude ** 2 / 2)
    assert abs(10 * math.log10(measured / closed)) < 1.0


def test_second_integrator_leak_costs_several_db():
    ideal = model.record_sndr(model.Parameters(), -2.0, POINTS, 37, SETTLE)
    leaky = model.record_sndr(model.Parameters(leak2=model.constant(0.28)), -2.0, POINTS, 37, SETTLE)
    assert leaky < ideal - 3.0


def test_late_decisions_keep_the_old_bits():
    parameters = model.Parameters(decision_overdrive=10.0)
    state = model.State(flash=0b0001111)
    result = model.Model(parameters).run(0.1, cycles=50, state=state)
    assert np.all(result.codes == 4)
    assert np.all(result.flash == 0b0001111)


def test_comparator_offset_moves_its_threshold():
    # v2 at +10 mV sits above threshold 3 alone; an offset of +20 mV there lifts it above v2
    state = model.State(v2=0.010)
    plain = model.Model(model.Parameters(gm3=1e-15)).run(0.0, cycles=1, state=state)
    offsets = (0.0, 0.0, 0.0, 0.020, 0.0, 0.0, 0.0)
    moved = model.Model(model.Parameters(gm3=1e-15, comparator_offsets=offsets)).run(0.0, cycles=1, state=state)
    assert plain.flash[0] == 0b0001111
    assert moved.flash[0] == 0b0000111


def test_noise_sequence_follows_its_density():
    rng = np.random.default_rng(3)
    cycles = 1 << 16
    white = model.noise_sequence(rng, cycles, (1e3, 1e9), (1e-15, 1e-15))
    assert np.var(white) == pytest.approx(1e-15 * model.hodrin.FS_HZ / 2, rel=0.03)

    # ten times the density below 1 MHz
    shaped = model.noise_sequence(rng, cycles, (1e5, 0.99e6, 1.01e6, 1e9), (1e-14, 1e-14, 1e-15, 1e-15))
    power = np.abs(np.fft.rfft(shaped)) ** 2
    frequencies = np.fft.rfftfreq(cycles, T)
    low = power[(frequencies > 2e5) & (frequencies < 0.9e6)].mean()
    high = power[(frequencies > 2e6) & (frequencies < 9e6)].mean()
    assert low / high == pytest.approx(10.0, rel=0.1)


def test_same_seed_same_sndr(corner):
    parameters = corner.parameters()
    first = model.record_sndr(parameters, -4.0, 2048, 19, 128)
    again = model.record_sndr(corner.parameters(), -4.0, 2048, 19, 128)
    assert first == again
    corner.seed = 2
    assert model.record_sndr(corner.parameters(), -4.0, 2048, 19, 128) != first


def test_every_impairment_alone_changes_the_loop(corner):
    base = model.Model(corner.parameters(())).run(0.1, cycles=400)
    for name in model.IMPAIRMENTS:
        if name == "decision":
            continue
        found = model.Model(corner.parameters((name,))).run(0.1, cycles=400)
        assert not np.array_equal(found.v1, base.v1), name


def test_bad_parameters_and_inputs_raise():
    with pytest.raises(model.ModelError):
        model.Parameters(gm1=-1.0)
    with pytest.raises(model.ModelError):
        model.Parameters(dac1_width=T)
    with pytest.raises(model.ModelError):
        model.Parameters(comparator_offsets=(0.0,) * 6)
    with pytest.raises(model.ModelError):
        model.Parameters(noise_hz=(1e3, 1e6))
    with pytest.raises(model.ModelError):
        model.Model().run([0.1, np.nan, 0.0], cycles=3)
    with pytest.raises(model.ModelError):
        model.Model().run(np.zeros(10), cycles=7)
    with pytest.raises(model.ModelError):
        model.Table([0.0, 0.0], [1.0, 2.0])
    with pytest.raises(model.ModelError):
        model.signal_bin(1.5e6, 512)


def test_run_continues_from_its_state():
    u = model.sine(0.1, 1.5625e6, 0.3, 200)
    whole = model.Model().run(u)
    first = model.Model().run(u[:100 * 16])
    second = model.Model().run(u[100 * 16:], state=first.state)
    assert np.array_equal(np.concatenate([first.codes, second.codes]), whole.codes)
    assert np.allclose(second.v1, whole.v1[100 * 16:], atol=1e-12)


def test_spread_over_start_phases():
    spread = model.sndr_spread(model.Parameters(), -6.0, 1.5625e6, 512, phases=20, settle=64)
    assert len(spread["values"]) == 20
    assert spread["min"] < spread["mean"] < spread["max"]
    assert spread["max"] - spread["min"] > 1.0


def test_leak_table_integrates_the_local_conductance():
    # a local leak of a + b|v| carries a v + b v|v|/2, so g(v) = a + b|v|/2
    swing = [-0.2, -0.1, 0.0, 0.1, 0.2]
    table = model.leak_table(swing, [0.03, 0.02, 0.01, 0.02, 0.03])
    assert table(0.0) == pytest.approx(0.01)
    assert table(0.2) == pytest.approx(0.02, rel=1e-3)
    assert table(-0.1) == pytest.approx(0.015, rel=1e-3)
    mirrored = model.leak_table([0.0, 0.1, 0.2], [0.01, 0.02, 0.03])
    assert mirrored(-0.2) == pytest.approx(0.02, rel=1e-3)
    assert model.leak_table([0.1], [0.02])(0.3) == pytest.approx(0.02)
    with pytest.raises(model.ModelError):
        model.leak_table([0.0, 0.1], [0.01, -0.01])
