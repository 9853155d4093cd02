import math
import re

import numpy
import pytest

from sukfe import model


def bandpass(gain, f_low, f_high):
    frequency = [10 ** (exponent / 20) for exponent in range(-120, 101)]
    response = [gain / ((1 - 1j * f_low / f) * (1 + 1j * f / f_high)) for f in frequency]
    return frequency, response


@pytest.mark.parametrize("gain", [25.0, -4.0])
def test_stage_recovers_a_known_pole_pair(gain):
    found = model.stage(*bandpass(gain, 0.3, 300.0))
    assert found["gain"] == pytest.approx(gain, rel=2e-3)
    assert found["f_low"] == pytest.approx(0.3, rel=0.02)
    assert found["f_high"] == pytest.approx(300.0, rel=0.02)


def test_gain_at_10_hz_keeps_the_roll_off():
    frequency, response = bandpass(2.0, 5.0, 20.0)
    expected = 2.0 * model.pole_pair(10.0, 5.0, 20.0)
    assert model.gain_at(frequency, response) == pytest.approx(expected, rel=1e-3)
    assert model.decibels(expected) < model.decibels(2.0) - 1


def test_gain_between_points_is_interpolated_on_a_log_axis():
    assert model.gain_at([1.0, 100.0], [1 + 0j, 100 + 0j]) == pytest.approx(10.0)


def test_response_that_does_not_fall_on_both_sides_fails():
    frequency, response = bandpass(10.0, 1e-9, 300.0)
    with pytest.raises(model.ModelError):
        model.corners(frequency, response)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.gain_at([100.0, 1000.0], [1 + 0j, 1 + 0j])


@pytest.mark.parametrize("output", [[0.6, 1.1, 0.35, 1.1], [0.6, 0.85, 0.1, 0.85]])
def test_output_limit_takes_the_nearer_side_in_either_order(output):
    assert model.output_limit(output, 0.6) == pytest.approx(0.25)


def test_sweep_with_nan_fails(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(" 0.0e+00 6.0e-01\n 1.0e-03 nan\n")
    with pytest.raises(model.ModelError):
        model.read_sweep(path)


def test_output_on_one_side_only_fails():
    with pytest.raises(model.ModelError):
        model.output_limit([0.7, 0.9], 0.6)


def test_sine_keeps_each_source_dc_level():
    body = "vinp srcp 0 dc {vcm-0.1} ac 0.5\nvinn srcn 0 dc {vcm-0.1} ac -0.5\n"
    driven = model.with_sine(body, {"vinp": 0.2, "vinn": -0.2})
    assert "vinp srcp 0 dc {vcm-0.1} ac 0.5 sin({vcm-0.1} 0.2 10)" in driven
    assert "vinn srcn 0 dc {vcm-0.1} ac -0.5 sin({vcm-0.1} -0.2 10)" in driven


def test_missing_source_fails():
    with pytest.raises(model.ModelError):
        model.with_sine("vin src 0 ac 1\n", {"vin": 0.1})


def test_response_file_is_read(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" 1.0e+01  3.0e+00 -4.0e+00\n 2.0e+01  1.0e+00  0.0e+00\n")
    frequency, response = model.read_response(path)
    assert frequency == [10.0, 20.0]
    assert abs(response[0]) == pytest.approx(5.0)
    assert response[0].imag == pytest.approx(-4.0)


@pytest.mark.parametrize("text", ["", " 1.0e+01  3.0e+00\n 2.0e+01  1.0e+00\n", " 1.0e+01 x 0\n 2.0e+01 1 0\n",
                                  " 1.0e+01 nan 0\n 2.0e+01 1 0\n"])
def test_missing_or_garbled_response_fails(tmp_path, text):
    path = tmp_path / "ac.dat"
    path.write_text(text)
    with pytest.raises((model.ModelError, ValueError)):
        model.read_response(path)


def test_levels_hold_every_stage_and_the_chain():
    text = model.levels()
    for name in ("lna", "bpf", "pga", "chain"):
        assert f".subckt {name} " in text
    assert ".include" not in text


def test_circuit_drops_the_project_cells_and_reads_in_the_bench_files():
    text = model.circuit(model.ROOT / "benches/ac.sp")
    assert "sukfe.spice" not in text
    assert "rramp ramp_source ramp" in text
    assert ".control" not in text and "optran" not in text


def test_failed_arguments_exit_non_zero(tmp_path):
    code = model.main(["--header", str(tmp_path / "none"), "--netlist", str(tmp_path / "none"),
                       "--folder", str(tmp_path), "--vdd", "1.2", "--vcm", "0.6"])
    assert code != 0


def test_model_deck_names_every_parameter():
    parameters = {f"{stage}_{key}": 1.0 for stage in model.STAGES for key in ("gain", "f_low", "f_high", "v_sat")}
    text = model.model_deck("sukfe.osdi", parameters, 0.6)
    assert len(re.findall(r"(?:lna|bpf|pga)_\w+=1\b", text)) == 12
    assert "pre_osdi sukfe.osdi" in text


def test_decibels_of_a_negative_gain_is_its_magnitude():
    assert model.decibels(-10.0) == pytest.approx(20.0)
    assert math.isclose(model.decibels(0.5), -6.0206, rel_tol=1e-4)


def flicker_density(frequency):
    frequency = numpy.asarray(frequency, dtype=float)
    return 20e-6 / numpy.sqrt(frequency) + 1e-6


def averaged_psd(values, rate, segment):
    window = numpy.hanning(segment)
    powers = [numpy.abs(numpy.fft.rfft(values[start:start + segment] * window)) ** 2
              for start in range(0, len(values) - segment + 1, segment)]
    return numpy.fft.rfftfreq(segment, 1 / rate), 2 * numpy.mean(powers, axis=0) / (rate * numpy.sum(window ** 2))


def band_ratios(values, rate, density):
    """Amplitude ratio of measured to target density in octaves from 0.05 Hz to the top of the band."""
    frequency, psd = averaged_psd(values, rate, 2 ** 17)
    ratios, low = [], 0.05
    while 2 * low <= rate / 2:
        inside = (frequency >= low) & (frequency < 2 * low)
        ratios.append(math.sqrt(numpy.mean(psd[inside]) / numpy.mean(density(frequency[inside]) ** 2)))
        low *= 2
    return ratios


@pytest.fixture(scope="module")
def shaped():
    frequency = numpy.logspace(-2, 3, 51)
    return model.shaped_noise(frequency, flicker_density(frequency), 20 * 2 ** 17, 2000.0, 5)


def test_shaped_noise_follows_its_density_over_the_band(shaped):
    ratios = band_ratios(shaped, 2000.0, flicker_density)
    assert len(ratios) == 14
    assert all(0.85 < ratio < 1.18 for ratio in ratios)


def test_band_check_catches_a_factor_of_two_in_amplitude(shaped):
    assert all(ratio > 1.7 for ratio in band_ratios(2 * shaped, 2000.0, flicker_density))
    assert all(ratio < 0.6 for ratio in band_ratios(shaped / 2, 2000.0, flicker_density))


def test_shaped_noise_is_seeded():
    frequency = numpy.logspace(-2, 3, 11)
    density = flicker_density(frequency)
    first = model.shaped_noise(frequency, density, 4000, 2000.0, 3)
    assert numpy.array_equal(first, model.shaped_noise(frequency, density, 4000, 2000.0, 3))
    assert not numpy.array_equal(first, model.shaped_noise(frequency, density, 4000, 2000.0, 4))


@pytest.mark.parametrize("frequency, density", [
    ([0.1, 1.0, 1e3], [1e-6, 1e-6, 1e-6]),
    ([0.01, 1.0, 500.0], [1e-6, 1e-6, 1e-6]),
    ([0.01, 1.0, 1e3], [1e-6, float("nan"), 1e-6]),
    ([0.01, 1.0, 1e3], [1e-6, 0.0, 1e-6]),
    ([0.01, 1e3, 1.0], [1e-6, 1e-6, 1e-6]),
    ([0.01], [1e-6]),
])
def test_density_short_of_the_band_or_garbled_fails(frequency, density):
    with pytest.raises(model.ModelError):
        model.shaped_noise(frequency, density, 4000, 2000.0, 1)


def test_thd_of_a_known_third_harmonic():
    time = numpy.arange(20000) / 20000.0
    signal = numpy.sin(2 * math.pi * 10 * time) + 0.01 * numpy.sin(2 * math.pi * 30 * time + 0.3)
    assert model.harmonic_distortion(time, signal, 10.0) == pytest.approx(1.0, rel=1e-6)


def test_thd_sums_harmonics_and_ignores_a_dc_level():
    time = numpy.arange(20000) / 20000.0
    signal = 0.6 + numpy.sin(2 * math.pi * 10 * time) + 0.005 * numpy.cos(2 * math.pi * 20 * time) \
        + 0.01 * numpy.sin(2 * math.pi * 30 * time)
    assert model.harmonic_distortion(time, signal, 10.0) == pytest.approx(100 * math.sqrt(0.01 ** 2 + 0.005 ** 2))


def test_thd_over_a_broken_period_fails():
    time = numpy.arange(19000) / 20000.0
    with pytest.raises(model.ModelError):
        model.harmonic_distortion(time, numpy.sin(2 * math.pi * 10 * time), 10.0)


def test_thd_of_non_finite_samples_fails():
    time = numpy.arange(20000) / 20000.0
    signal = numpy.sin(2 * math.pi * 10 * time)
    signal[100] = numpy.nan
    with pytest.raises(model.ModelError):
        model.harmonic_distortion(time, signal, 10.0)


def test_threshold_code_is_the_highest_below_half_the_peak():
    assert model.threshold_code(0.3e-3, 193.8, 1.2) == 1
    assert model.threshold_code(0.5e-3, -193.8, 1.2) == 2
    assert model.threshold_code(1e-3, 193.8, 1.2) == 5
    assert model.threshold_code(10e-3, 193.8, 1.2) == 51
    assert model.threshold_code(20e-3, 193.8, 1.2) == 63


def test_threshold_code_without_a_peak_fails():
    with pytest.raises(model.ModelError):
        model.threshold_code(0.0, 193.8, 1.2)


def test_decisions_are_taken_at_512_hz():
    time = numpy.linspace(0.0, 1.0, 10001)
    aout = 0.6 + 0.05 * ((time > 0.25) & (time < 0.3))
    samples, high = model.sampled_decisions(time, aout, 0.6, 0.01875)
    assert len(samples) == 513
    assert samples[1] == pytest.approx(1 / 512)
    assert numpy.count_nonzero(high) == 25
    assert samples[high][0] == pytest.approx(129 / 512)


@pytest.mark.parametrize("time, aout", [([0.0], [0.6]), ([0.0, 1.0, 0.5], [0.6, 0.6, 0.6]),
                                        ([0.0, 1.0], [0.6, numpy.inf])])
def test_missing_or_garbled_output_fails(time, aout):
    with pytest.raises(model.ModelError):
        model.sampled_decisions(time, aout, 0.6, 0.01875)


def test_score_counts_detections_and_false_runs():
    peaks = [1.0, 2.0, 3.0, 4.0]
    found = [(1.02, 1.05), (1.04, 1.08), (2.5, 2.6), (2.95, 3.0), (5.0, 5.5)]
    sensitivity, false_runs = model.record_score(peaks, found, 30.0)
    assert sensitivity == pytest.approx(50.0)
    assert false_runs == pytest.approx(4.0)


@pytest.mark.parametrize("peaks", [[1.0, 1.15], [1.15, 1.0]])
def test_run_between_two_peaks_belongs_to_the_nearer_in_either_order(peaks):
    sensitivity, false_runs = model.record_score(peaks, [(1.09, 1.1)], 60.0)
    assert sensitivity == pytest.approx(50.0)
    assert false_runs == 0


def test_score_without_peaks_fails():
    with pytest.raises(model.ModelError):
        model.record_score([], [(1.0, 1.1)], 60.0)


def test_record_deck_reads_its_file_and_uses_no_trnoise():
    parameters = {f"{stage}_{key}": 1.0 for stage in model.STAGES for key in ("gain", "f_low", "f_high", "v_sat")}
    text = model.record_deck("sukfe.osdi", parameters, 0.6, "record_03.txt", "record_03", 60.0)
    assert 'file="record_03.txt"' in text and "arecord %vd([inp inn]) record" in text
    assert "tran 0.0001 60 0 0.0001" in text
    assert "trnoise" not in text


def test_record_file_reads_back(tmp_path):
    times = numpy.arange(5) / 2000.0
    values = numpy.array([1e-6, -2e-6, 3.5e-4, 0.0, -1e-9])
    model.write_record(tmp_path / "record.txt", times, values)
    read_times, read_values = model.read_sweep(tmp_path / "record.txt")
    assert read_times == pytest.approx(list(times))
    assert read_values == pytest.approx(list(values), rel=1e-8)
