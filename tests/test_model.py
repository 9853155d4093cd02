import math
import re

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
