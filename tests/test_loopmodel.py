import numpy as np
import pytest

from nukphase import loopmodel
from nukphase.loopmodel import Loop

# a plant that is flat to well above the crossover: 1 V per unit of duty
FLAT = dict(vin=1.0, l_uh=1e-6, c_uf=1e-6, r_series=0.0, r_esr=0.0)


def test_integral_path_alone_crosses_where_its_gain_is_one():
    # 1/2 K_VCO / s with K_VCO = 0.4 pi MHz/V crosses at 0.1 MHz
    loop = Loop(**FLAT, k_vco=0.4 * np.pi, k_vcdl1=0.0, k_vcdl2=0.0, tau1=0.0, tau2=0.0)
    (f, margin), = loopmodel.crossovers(loop)
    assert f == pytest.approx(0.1, rel=1e-3)
    # 90 degrees less the lag of t_I = 50 ns + 10 ns at 0.1 MHz
    assert margin == pytest.approx(90 - 360 * 0.1 * 0.06, abs=0.05)


def test_the_proportional_gain_is_half_the_vcdl1_gain_times_the_frequency():
    loop = Loop(**FLAT, k_vco=0.0, k_vcdl1=30.0, k_vcdl2=0.0)
    num, den = loopmodel.compensator(loop)
    low = 2j * np.pi * 1e-3
    assert abs(np.polyval(num, low) / np.polyval(den, low)) == pytest.approx(0.5 * 0.030 * 10, rel=1e-3)


def test_plant_gain_at_dc_is_the_divided_input():
    loop = Loop(vin=3.0, r_series=1.0, r_load=8.0)
    num, den = loopmodel.plant(loop)
    assert np.polyval(num, 0.0) / np.polyval(den, 0.0) == pytest.approx(3.0 * 8 / 9)


def test_load_step_starts_on_the_capacitor_and_ends_at_zero():
    loop = Loop()
    time, dv = loopmodel.load_step(loop, step_a=0.15, stop_us=40.0, points=40001)
    # the ESR step at once, then the capacitor alone for the first 50 ns, before the loop acts
    assert dv[0] == pytest.approx(-0.15 * 0.01, rel=0.05)
    assert np.interp(0.05, time, dv) == pytest.approx(-0.15 * 0.01 - 0.15 * 0.05 / 1.0, rel=0.1)
    # the integral path takes the error away
    assert abs(dv[-1]) < 1e-5


def test_closed_loop_with_integral_alone_has_one_slow_real_pole():
    loop = Loop(**FLAT, k_vco=0.4 * np.pi, k_vcdl1=0.0, k_vcdl2=0.0, tau1=0.0, tau2=0.0)
    slow = loopmodel.closed_loop_poles(loop)[0]
    # s + a exp(-s T) = 0 with a = 0.2 pi per us and T = 60 ns puts the pole near a (1 + a T)
    assert slow[0] == pytest.approx(0.1 * (1 + 0.2 * np.pi * 0.06), rel=3e-3)
    assert slow[1] == pytest.approx(1.0)


def test_an_unknown_name_is_refused(capsys):
    assert loopmodel.main(["loopmodel", "k_vcdl3=1"]) == 2
    assert "k_vcdl3" in capsys.readouterr().err
    with pytest.raises(ValueError):
        loopmodel.parse(["k_vco"])
