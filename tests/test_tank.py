# Tank half generator

import math

import numpy as np
import pytest

from hutloc import inductor, tank


@pytest.fixture(scope="module")
def design():
    print("solving the tank spiral and fitting its ladder")
    stack = inductor.read_stack()
    spiral, model = tank.design(stack)
    ladder = tank.fit_ladder(model)
    return stack, spiral, model, ladder


@pytest.fixture(scope="module")
def netlist(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("tank") / "hutloc_tank_half.spice"
    assert tank.main(["--out", str(path)]) == 0
    return path


# Design point

def test_design_point(design):
    _, spiral, model, _ = design
    f_peak, _ = model.peak_q()
    print(f"width {spiral.width:.3f} um, L {model.inductance * 1e9:.4f} nH, peak at {f_peak / 1e9:.4f} GHz")
    assert float(model.q(2.44e9)) == pytest.approx(8.0, abs=1e-4)
    assert 1.46e9 <= f_peak <= 1.71e9
    assert spiral.spacing >= 5.0
    assert spiral.width == pytest.approx(36.0, abs=0.05)
    assert spiral.outer_diameter == pytest.approx(251.0, abs=0.5)


# Ladder

def test_ladder_resistance(design):
    _, _, model, ladder = design
    f = np.linspace(1e9, 8e9, 701)
    r_error, _ = tank.ladder_errors(ladder, model, f)
    print(f"worst R error {np.max(np.abs(r_error)) * 100:.2f}% from 1 to 8 GHz")
    assert np.max(np.abs(r_error)) <= 0.02


def test_ladder_inductance_operating_band(design):
    _, _, model, ladder = design
    f = np.linspace(2.2e9, 2.7e9, 101)
    _, l_error = tank.ladder_errors(ladder, model, f)
    print(f"worst L error {np.max(np.abs(l_error)) * 100:.2f}% from 2.2 to 2.7 GHz")
    assert np.max(np.abs(l_error)) <= 0.01


# Listed miss: a passive R-L ladder whose resistance rises as f^1.2 must lose inductance as it
# does, so 1% from 1 to 8 GHz is out of reach (7.95% worst). The tuning band holds to 1%.
@pytest.mark.xfail(strict=True, reason="listed miss: passive ladder L drifts 7.95% from 1 to 8 GHz")
def test_ladder_inductance_full_band(design):
    _, _, model, ladder = design
    f = np.linspace(1e9, 8e9, 701)
    _, l_error = tank.ladder_errors(ladder, model, f)
    print(f"worst L error {np.max(np.abs(l_error)) * 100:.2f}% from 1 to 8 GHz")
    assert np.max(np.abs(l_error)) <= 0.01


@pytest.mark.parametrize("frequency", [1e9, 2.44e9, 8e9])
def test_ladder_transient_matches_ac(design, frequency):
    _, _, _, ladder = design
    ac = complex(ladder.impedance(frequency))
    transient = tank.transient_impedance(ladder, frequency)
    print(f"{frequency / 1e9:g} GHz: AC {ac:.5f}, transient {transient:.5f}")
    assert transient.real == pytest.approx(ac.real, rel=2e-3)
    assert transient.imag == pytest.approx(ac.imag, rel=1e-3)


# Netlist

def test_netlist_header_and_ports(netlist):
    lines = netlist.read_text().splitlines()
    assert lines[0] == "* Hutloc tank half"
    assert "python3 -m hutloc.tank" in lines[1] and "Do not edit" in lines[1]
    assert ".subckt hutloc_tank_half p1 p2 vss" in lines
    assert lines[-1] == ".ends hutloc_tank_half"


def test_netlist_is_deterministic(netlist, tmp_path):
    again = tmp_path / "again.spice"
    assert tank.main(["--out", str(again)]) == 0
    assert again.read_text() == netlist.read_text()


def test_bad_geometry_stops_the_generator(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(tank, "SPACING_UM", 2.0)
    assert tank.main(["--out", str(tmp_path / "bad.spice")]) == 1
    assert "wide-line rule" in capsys.readouterr().err
    assert not (tmp_path / "bad.spice").exists()


# ngspice

def test_ngspice_matches_model(netlist, design):
    # Fails rather than skips when ngspice is missing
    _, _, model, _ = design
    f, q_spice, l_spice, q_model, l_model = tank.check_in_ngspice(netlist, model)
    inside = (f >= 2.2e9) & (f <= 2.7e9)
    q_error = np.max(np.abs(q_spice[inside] / q_model[inside] - 1))
    l_error = np.max(np.abs(l_spice[inside] / l_model[inside] - 1))
    design_point = int(np.argmin(np.abs(f - 2.44e9)))
    print(f"ngspice against formula (10) from 2.2 to 2.7 GHz: Q {q_error * 100:.2f}%, L {l_error * 100:.2f}%")
    print(f"ngspice Q {q_spice[design_point]:.4f} at {f[design_point] / 1e9:.2f} GHz")
    assert q_error <= 0.01
    assert l_error <= 0.01
    assert q_spice[design_point] == pytest.approx(8.0, rel=0.005)
    assert math.isclose(f[design_point], 2.44e9, rel_tol=1e-6)
