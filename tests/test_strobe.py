import pytest

from sukfe import strobe


def crossings(points, rising):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < 0.5 <= v1) if rising else (v0 >= 0.5 > v1):
            found.append(t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0))
    return found


def test_rises_at_512_hz_from_the_start_time():
    rises = crossings(strobe.points(0.01), rising=True)
    assert rises[0] == pytest.approx(0.2e-3 + 10e-9, abs=1e-12)
    assert rises[1] - rises[0] == pytest.approx(1 / 512, rel=1e-9)
    assert len(rises) == 6


def test_high_for_half_a_period_with_20_ns_edges():
    points = strobe.points(0.003)
    rise, fall = crossings(points, True)[0], crossings(points, False)[0]
    assert fall - rise == pytest.approx(0.976e-3 + 20e-9, rel=1e-9)
    edge = [t for t, v in points if 0 < v < 1 and t < 0.3e-3]
    assert max(edge) - min(edge) == pytest.approx(18e-9, abs=1e-12)


def test_times_only_increase():
    times = [t for t, _ in strobe.points(0.02)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_enable_edge_is_20_ns_and_ends_high():
    points = strobe.enable_points()
    assert points[0] == (0.0, 0.0)
    full = min(t for t, level in points if level == 1.0)
    assert full == pytest.approx(20e-9, abs=1e-15)
    assert points[-1][1] == 1.0
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


def test_clock_periods_and_half_high():
    points = strobe.clock_points(3)
    rises, falls = crossings(points, True), crossings(points, False)
    assert len(rises) == 3 and len(falls) == 3
    assert rises[0] == pytest.approx(5e-6 + 10e-9, abs=1e-12)
    assert rises[2] - rises[1] == pytest.approx(30.518e-6, rel=1e-9)
    assert falls[0] - rises[0] == pytest.approx(15.24e-6 + 20e-9, rel=1e-9)
    assert points[-1][1] == 0.0
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


def test_late_clock_starts_at_its_start_time():
    rises = crossings(strobe.clock_points(2, start=1e-3), rising=True)
    assert rises[0] == pytest.approx(1e-3 + 10e-9, abs=1e-12)
    assert rises[1] - rises[0] == pytest.approx(30.518e-6, rel=1e-9)


def test_ramp_points_follow_the_slope_with_fine_spacing_in_the_window():
    ramp = 1e-3
    points = strobe.ramp_points(ramp, start=0.3, window=(0.35, 1.0), step=0.2e-6, top=1.32)
    vdd = 1.32
    times = [t / vdd for t, _ in points]
    assert points[0] == (0.0, 0.3)
    assert points[1][1] == pytest.approx(0.35)
    assert points[-1][1] == pytest.approx(1.0)
    # every point lies on the line from 0.3 V rising at vdd / ramp
    for (t, volts) in zip(times, [v for _, v in points]):
        assert 0.3 + t * vdd / ramp == pytest.approx(volts, abs=1e-12)
    # the window's points are no further apart than the step at the steepest slope
    gaps = [later - earlier for earlier, later in zip(times[1:], times[2:])]
    assert max(gaps) <= 0.2e-6 * (1 + 1e-9)
    assert max(gaps) > 0.19e-6
    assert all(gap > 0 for gap in gaps)


def test_ramp_file_ends_at_vdd(tmp_path):
    path = tmp_path / "ramp.inc"
    strobe.write_ramp(path, 10e-6)
    lines = path.read_text().splitlines()
    assert lines[1] == "vsupply vdd 0 pwl("
    assert lines[-2] == "+ {1e-05*(1-0.3/vdd)} {vdd}"
    assert lines[-1] == "+ )"
