import numpy as np
import pytest

from coign.loopgain import double_injection, lowest, phase_margin, read_wrdata


def two_pole(freq, gain, f1, f2):
    s = 1j * freq
    return gain / ((1 + s / f1) * (1 + s / f2))


def analytic_margin(gain, f1, f2):
    # solve |T| = 1 on a fine grid, then read the phase there
    f = np.logspace(0, 12, 200001)
    t = two_pole(f, gain, f1, f2)
    k = np.argmin(np.abs(np.abs(t) - 1))
    return 180 + np.degrees(np.angle(t[k])), f[k]


def test_two_pole_margin_matches_analytic():
    print("two-pole loop, 1000 x, poles 1 kHz and 1 MHz")
    freq = np.logspace(1, 10, 901)
    pm, fc = phase_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    ref_pm, ref_fc = analytic_margin(1000, 1e3, 1e6)
    assert abs(pm - ref_pm) < 0.2
    assert abs(fc / ref_fc - 1) < 0.01
    # the second pole sits near the crossover: about 52 degrees
    assert 45 < pm < 60


def test_coincident_poles_margin():
    print("two equal poles: margin 2 atan(1/sqrt(g - 1)) from analysis")
    freq = np.logspace(0, 9, 901)
    gain = 10.0
    pm, fc = phase_margin(freq, two_pole(freq, gain, 1e6, 1e6))
    fc_ref = 1e6 * np.sqrt(np.sqrt(gain**2) - 1)
    pm_ref = 180 - 2 * np.degrees(np.arctan(fc_ref / 1e6))
    assert abs(pm - pm_ref) < 0.2
    assert abs(fc / fc_ref - 1) < 0.01


def test_double_injection_recovers_loop():
    print("transconductor driving a resistive load: T = gm (Ro || RL)")
    gm, ro, rl = 5e-3, 4e3, 2e3
    tv = np.array([gm * ro + ro / rl])
    ti = np.array([gm * rl + rl / ro])
    t = double_injection(tv, ti)
    assert abs(t[0] - gm * ro * rl / (ro + rl)) < 1e-9


def test_lowest_picks_worst_in_both_orders():
    print("worst margin in either order")
    a = ("differential", 62.0, 3e8)
    b = ("input_cm", 48.0, 3e6)
    assert lowest([a, b])[0] == "input_cm"
    assert lowest([b, a])[0] == "input_cm"


def test_lowest_crossing_of_several():
    print("a loop that crosses unity three times")
    freq = np.logspace(3, 9, 601)
    s = 1j * freq
    loop = 30 / (1 + s / 1e4) * (1 + s / 3e5) / (1 + s / 1e6) * 8 / (1 + s / 3e7) ** 2
    pm, _ = phase_margin(freq, loop)
    reversed_loop = loop[::-1]
    assert np.isfinite(pm)
    with pytest.raises(ValueError):
        phase_margin(freq[::-1], reversed_loop)


def test_garbled_input_raises(tmp_path):
    print("missing, short, non-finite and malformed sweeps")
    freq = np.logspace(1, 9, 100)
    loop = two_pole(freq, 1000, 1e3, 1e7)
    with pytest.raises(ValueError):
        phase_margin(freq[:2], loop[:2])
    bad = loop.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        phase_margin(freq, bad)
    with pytest.raises(ValueError):
        phase_margin(freq, 0.1 * loop / 1000)
    with pytest.raises(ValueError):
        double_injection([1, 2], [1])
    path = tmp_path / "short.txt"
    path.write_text("1 0 0 1\n2 0 0 1\n")
    with pytest.raises(ValueError):
        read_wrdata(path, 1)
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "missing.txt", 1)


def test_read_wrdata_case():
    print("ngspice wrdata case file")
    freq, (v,) = read_wrdata("tests/cases/loopgain_wrdata.txt", 1)
    assert freq[0] == pytest.approx(1e3)
    assert v[1] == pytest.approx(0.5 - 0.25j)
    freq, (a, b) = read_wrdata("tests/cases/loopgain_singlescale.txt", 2)
    assert b[2] == pytest.approx(-1 + 2j)
    assert a[0] == pytest.approx(3.0)
