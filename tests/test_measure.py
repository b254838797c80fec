import math

import numpy as np
import pytest

from mintrio import measure
from mintrio.measure import MeasureError

# Second-order band-pass, whose peak and -3 dB edges are known in closed form
F0 = 10.3e6             # off the sweep points, so the peak needs refining
Q = 3.0
GAIN = 4.0
FREQ = np.geomspace(1e6, 100e6, 201)

TONE = 1e6


def band_pass(freq):
    return GAIN / (1 + 1j * Q * (freq / F0 - F0 / freq))


def sampled(values, cycles=12, per_cycle=2000):
    time = np.arange(cycles * per_cycle + 1) / (per_cycle * TONE)
    return time, values(time)


# AC RESPONSE

def test_peak():
    freq, level = measure.peak(FREQ, band_pass(FREQ))
    assert freq == pytest.approx(F0, rel=2e-4)
    assert level == pytest.approx(20 * math.log10(GAIN), abs=1e-3)


def test_rejection_at_one_megahertz():
    expected = -20 * math.log10(abs(band_pass(1e6) / GAIN))
    assert measure.rejection_db(FREQ, band_pass(FREQ), 1e6) == pytest.approx(expected, abs=1e-3)
    assert expected > 25


def test_rejection_needs_a_sweep_point():
    with pytest.raises(MeasureError, match="not a point"):
        measure.rejection_db(FREQ, band_pass(FREQ), 1.01e6)


def test_peak_at_sweep_edge_raises():
    freq = np.geomspace(20e6, 100e6, 71)
    with pytest.raises(MeasureError, match="edge"):
        measure.peak(freq, band_pass(freq))


# TONES

def test_sine_phasor_delay_lags():
    phasor = measure.sine_phasor(2.0, TONE, delay=1 / (8 * TONE))
    assert abs(phasor) == pytest.approx(2.0)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-135.0)


def test_tone_phasor_of_cosine():
    time, signal = sampled(lambda t: 0.3 * np.cos(2 * np.pi * TONE * t + math.radians(30)))
    phasor = measure.tone_phasor(time, signal, TONE, cycles=4)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-5)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30.0, abs=1e-3)


def test_tone_phasor_of_delayed_sine():
    delay = 70e-9
    time, signal = sampled(
        lambda t: 1.5e-6 * np.sin(2 * np.pi * TONE * (t - delay)) + 4e-6 + 2e-3 * t)
    phasor = measure.tone_phasor(time, signal, TONE, cycles=5)
    expected = measure.sine_phasor(1.5e-6, TONE, delay)
    assert abs(phasor / expected - 1) < 1e-4
    assert math.degrees(np.angle(phasor)) == pytest.approx(-90 - 360 * TONE * delay, abs=1e-3)


def test_tone_phasor_needs_enough_cycles():
    time, signal = sampled(lambda t: np.sin(2 * np.pi * TONE * t), cycles=3)
    with pytest.raises(MeasureError, match="shorter"):
        measure.tone_phasor(time, signal, TONE, cycles=4)


@pytest.mark.parametrize("flaw", ["nan", "backwards", "shape"])
def test_tone_phasor_rejects_bad_waveforms(flaw):
    time, signal = sampled(lambda t: np.sin(2 * np.pi * TONE * t))
    if flaw == "nan":
        signal[-5] = math.nan
    elif flaw == "backwards":
        time[-5], time[-6] = time[-6], time[-5]
    else:
        signal = signal[:-1]
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, signal, TONE, cycles=4)


def test_gain_phase_error():
    reference = measure.sine_phasor(1.0, TONE)
    lead = reference * 10 ** (0.5 / 20) * np.exp(1j * math.radians(3.0))
    lag = reference * 10 ** (-0.2 / 20) * np.exp(-1j * math.radians(7.0))
    assert measure.gain_phase_error(lead, reference) == pytest.approx((0.5, 3.0))
    assert measure.gain_phase_error(lag, reference) == pytest.approx((0.2, 7.0))

    # Phase wraps the short way round
    turned = reference * np.exp(1j * math.radians(358.0))
    assert measure.gain_phase_error(turned, reference) == pytest.approx((0.0, 2.0), abs=1e-9)


def test_gain_phase_error_of_nothing_raises():
    with pytest.raises(MeasureError):
        measure.gain_phase_error(0, 1)


# DISTORTION

def distorted(t, second, third, fourth=0.0):
    phase = 2 * np.pi * TONE * t
    return (0.2 + np.sin(phase) + second * np.sin(2 * phase + 0.4) + third * np.cos(3 * phase)
            + fourth * np.sin(4 * phase))


def test_thd_of_second_and_third():
    time, signal = sampled(lambda t: distorted(t, 0.02, 0.005))
    assert measure.thd(time, signal, TONE, cycles=8) == pytest.approx(math.hypot(0.02, 0.005), rel=1e-3)


def test_thd_counts_harmonics_up_to_the_limit():
    time, signal = sampled(lambda t: distorted(t, 0.0, 0.01, fourth=0.03))
    assert measure.thd(time, signal, TONE, cycles=8, harmonics=3) == pytest.approx(0.01, rel=1e-3)
    assert measure.thd(time, signal, TONE, cycles=8) == pytest.approx(math.hypot(0.01, 0.03), rel=1e-3)


def test_thd_of_pure_sine_is_small():
    time, signal = sampled(lambda t: distorted(t, 0.0, 0.0))
    assert measure.thd(time, signal, TONE, cycles=8) < 1e-5


def test_thd_needs_samples_for_harmonics():
    time, signal = sampled(lambda t: distorted(t, 0.02, 0.0))
    with pytest.raises(MeasureError, match="samples"):
        measure.thd(time, signal, TONE, cycles=8, harmonics=9, samples_per_cycle=18)


def test_thd_without_tone_raises():
    time, signal = sampled(lambda t: np.zeros_like(t))
    with pytest.raises(MeasureError, match="fundamental"):
        measure.thd(time, signal, TONE, cycles=8)


# OPERATING POINT

DEVICES = {
    "n.xdut.xota1.xm1.nsg13_hv_nmos": (0.50, 0.20, 40e-6),       # 300 mV
    "n.xdut.xota1.xm3.nsg13_hv_pmos": (-0.45, -0.33, -40e-6),    # 120 mV, the worst
    "n.xdut.xota2.xm5.nsg13_hv_nmos": (0.60, 0.35, 80e-6),       # 250 mV
    "n.xdut.xbias.xmoff.nsg13_hv_nmos": (0.05, 0.30, 1e-9),      # off, so not counted
}


@pytest.mark.parametrize("order", [1, -1])
def test_saturation_margin_picks_least(order):
    devices = dict(list(DEVICES.items())[::order])
    margin, device = measure.saturation_margin(devices)
    assert margin == pytest.approx(0.12)
    assert device == "n.xdut.xota1.xm3.nsg13_hv_pmos"


@pytest.mark.parametrize("order", [1, -1])
def test_saturation_margin_negative(order):
    devices = dict(list({"a": (0.2, 0.25, 1e-5), "b": (0.2, 0.21, 1e-5)}.items())[::order])
    assert measure.saturation_margin(devices) == pytest.approx((-0.05, "a"))


def test_saturation_margin_without_current_raises():
    with pytest.raises(MeasureError, match="carries"):
        measure.saturation_margin({"a": (0.5, 0.2, 1e-9)})


# NOISE

NOISE = {
    "spectrum": math.sqrt(9e-18 + 16e-18 + 11e-18),
    "n.xdut.xota1.xm1.nsg13_hv_nmos": 3e-9,
    "n.xdut.xota1.xm1.nsg13_hv_nmos_id": 2.9e-9,
    "n.xdut.xota1.xm1.nsg13_hv_nmos_flicker": 0.7e-9,
    "n.xdut.xbias.xm2.nsg13_hv_pmos": 4e-9,
    "xmcg": math.sqrt(11e-18),
}


def groups():
    return {
        "ota": lambda name: ".xota" in name,
        "bias": lambda name: ".xbias" in name,
        "load": lambda name: name.startswith("xm"),
    }


def test_device_totals_drop_generators():
    assert sorted(measure.device_totals(NOISE)) == sorted(
        ["n.xdut.xota1.xm1.nsg13_hv_nmos", "n.xdut.xbias.xm2.nsg13_hv_pmos", "xmcg"])


def test_noise_shares():
    shares = measure.noise_shares(NOISE, groups())
    assert shares["ota"] == pytest.approx(25.0)
    assert shares["bias"] == pytest.approx(100 * 16 / 36)
    assert shares["load"] == pytest.approx(100 * 11 / 36)
    assert sum(shares.values()) == pytest.approx(100.0)


def test_noise_shares_that_do_not_add_up_raise():
    short = dict(NOISE)
    del short["xmcg"]
    with pytest.raises(MeasureError, match="adds up"):
        measure.noise_shares(short, groups())


def test_noise_without_total_raises():
    partial = dict(NOISE)
    del partial["spectrum"]
    with pytest.raises(MeasureError, match="total"):
        measure.noise_shares(partial, groups())


# STEP UNDER A TONE

STEP_FREQ = 10e6
STEP_START = 20 / STEP_FREQ
TAU = 0.3e-6


def stepped(time, kick=0.5e-6, tau=TAU):
    """A 3.65 uA tone that becomes 3.5 uA at the step, and a baseline that jumps by KICK there and
    decays with TAU."""
    after = time >= STEP_START
    tone = np.where(after, 3.5e-6, 3.65e-6) * np.sin(2 * np.pi * STEP_FREQ * time)
    since = np.clip(time - STEP_START, 0, None)
    return tone + np.where(after, kick * np.exp(-since / tau), 0.0) + 1e-9


def step_time(cycles=120, per_cycle=400):
    return np.arange(cycles * per_cycle + 1) / (per_cycle * STEP_FREQ)


def test_moving_average_removes_the_tone_and_keeps_the_level():
    time = step_time(30)
    centres, means = measure.moving_average(time, 2e-6 + 5e-6 * np.sin(2 * np.pi * STEP_FREQ * time)
                                            + 1e-6 * np.sin(6 * np.pi * STEP_FREQ * time), STEP_FREQ)
    assert np.max(np.abs(means - 2e-6)) < 1e-10
    assert centres[0] == pytest.approx(1 / STEP_FREQ, rel=1e-2)


def test_step_response_of_a_known_decay():
    time = step_time()
    response = measure.step_response(time, stepped(time), STEP_FREQ, STEP_START, 10, 0.01)
    assert response.tone_before == pytest.approx(3.65e-6, rel=1e-3)
    assert response.tone_after == pytest.approx(3.5e-6, rel=1e-3)
    assert response.baseline_before == pytest.approx(1e-9, abs=1e-11)
    assert response.baseline_after == pytest.approx(1e-9, abs=1e-11)

    # The one-period mean of the decay peaks one period after the step, a little below the kick
    assert 0.4e-6 < response.peak < 0.5e-6
    assert response.peak_time == pytest.approx(1 / STEP_FREQ, rel=0.02)
    assert response.settled

    # The mean of 0.5 uA e^(-t / tau) falls to 1% of the tone, 36.5 nA, about tau ln(13.7) after
    # the step, and its window ends half a period later
    assert response.settle_time == pytest.approx(TAU * math.log(0.5e-6 / 36.5e-9) + 0.5 / STEP_FREQ,
                                                 rel=0.02)
    assert response.excursion == pytest.approx(0.5e-6 + 3.5e-6, rel=0.1)


def test_step_response_halved_tau_and_swapped_sign():
    time = step_time()
    slow = measure.step_response(time, stepped(time), STEP_FREQ, STEP_START, 10, 0.01)
    fast = measure.step_response(time, stepped(time, tau=TAU / 2), STEP_FREQ, STEP_START, 10, 0.01)
    half_period = 0.5 / STEP_FREQ
    assert fast.settle_time - half_period == pytest.approx((slow.settle_time - half_period) / 2,
                                                           rel=0.05)
    falling = measure.step_response(time, stepped(time, kick=-0.5e-6), STEP_FREQ, STEP_START, 10, 0.01)
    assert falling.peak == pytest.approx(-slow.peak, rel=1e-3)
    assert falling.settle_time == pytest.approx(slow.settle_time, rel=1e-3)


def test_baseline_that_is_still_moving_is_not_settled():
    # 20 uA decaying with 2 us still moves by 88 nA over the last 10 cycles, beyond the 36.5 nA band
    time = step_time()
    drifting = measure.step_response(time, stepped(time, kick=20e-6, tau=2e-6), STEP_FREQ,
                                     STEP_START, 10, 0.01)
    assert not drifting.settled
    assert drifting.settle_time > 9e-6


def test_step_without_room_or_with_a_garbled_waveform_fails():
    time = step_time()
    signal = stepped(time)
    with pytest.raises(MeasureError):
        measure.step_response(time, signal, STEP_FREQ, 5 / STEP_FREQ, 10, 0.01)
    with pytest.raises(MeasureError):
        measure.step_response(time, signal, STEP_FREQ, 110 / STEP_FREQ, 10, 0.01)
    broken = signal.copy()
    broken[9000] = np.nan
    with pytest.raises(MeasureError):
        measure.step_response(time, broken, STEP_FREQ, STEP_START, 10, 0.01)
    with pytest.raises(MeasureError):
        measure.moving_average(time[:100], signal[:100], STEP_FREQ)
