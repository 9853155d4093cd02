import pytest

from sukfe import ecg


def test_record_is_seeded():
    assert ecg.record(3)[1] == ecg.record(3)[1]
    assert ecg.record(3)[1] != ecg.record(4)[1]


def test_beats_are_one_period_apart():
    peaks = ecg.r_peaks(1)
    assert len(peaks) == 2
    assert peaks[1] - peaks[0] == pytest.approx(0.4, abs=0.01)


def test_r_wave_is_positive_and_half_a_millivolt():
    times, values, peaks = ecg.record(1, noise=0.0)
    at_peak = max(values)
    assert at_peak == pytest.approx(0.5e-3, rel=0.05)
    assert times[values.index(at_peak)] == pytest.approx(peaks[0], abs=1e-3)


def test_t_wave_stays_below_a_quarter_of_r():
    times, values, peaks = ecg.record(1, noise=0.0)
    after = [v for t, v in zip(times, values) if peaks[0] + 0.1 < t < peaks[0] + 0.25]
    assert 0.1e-3 < max(after) < 0.13e-3


def test_written_peaks_read_back(tmp_path):
    path = tmp_path / "ecg.inc"
    peaks = ecg.write(path, 1)
    assert ecg.read_peaks(path) == pytest.approx(peaks, abs=1e-6)
    assert path.read_text().splitlines()[2].startswith("vecg ecgp ecgn pwl(")


def test_file_without_peaks_fails(tmp_path):
    path = tmp_path / "other.inc"
    path.write_text("vecg ecgp ecgn 0\n")
    with pytest.raises(ValueError):
        ecg.read_peaks(path)


def test_waveform_matches_the_sampled_beats():
    times, values, peaks = ecg.record(2, noise=0.0)
    assert ecg.waveform(times, peaks, 0.5e-3) == pytest.approx(values, abs=1e-10)


def test_wandering_record_holds_the_beats_and_the_wander():
    times, values, peaks = ecg.wandering_record(1, r_amplitude=0.0)
    assert len(times) == 120001 and times[1] == pytest.approx(0.5e-3)
    assert len(peaks) == 150
    assert max(values) == pytest.approx(300e-6, rel=1e-3)
    again = ecg.wandering_record(1, r_amplitude=0.0)[1]
    assert (values == again).all()
