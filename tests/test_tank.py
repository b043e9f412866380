# Tank half generator

import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hutloc import inductor, tank

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "cells" / "hutloc_tank_half.spice"
OPERATING_BAND_HZ = np.linspace(2.2e9, 2.7e9, 101)


@pytest.fixture(scope="module")
def design():
    print("solving the tank spiral and fitting its ladder")
    stack = inductor.read_stack()
    spiral, model = tank.design(stack)
    ladder = tank.tank_ladder(model)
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
# does, so 1% from 1 to 8 GHz is out of reach (7.62% worst). The tuning band holds to 1%.
@pytest.mark.xfail(strict=True, reason="listed miss: passive ladder L drifts 7.62% from 1 to 8 GHz")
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


def test_ladder_holds_lmain(design):
    _, _, model, ladder = design
    print(f"L_main {ladder.l_main * 1e9:.4f} nH of {model.inductance * 1e9:.4f} nH")
    assert ladder.l_main >= tank.L_MAIN_FLOOR * model.inductance * (1 - 1e-4)
    assert all(resistance > 0 and inductance > 0 for resistance, inductance in ladder.sections)


# Temperature

def test_heated_model_known_answers():
    # R0 0.2 ohm and 1 GHz, so k1*f^k2 = 0.55 ohm
    #   -40 C: 0.2 * (1 - 0.00353 * 67) + 0.55 * (1 - 0.001765 * 67) = 0.152698 + 0.48495975 = 0.63765775
    #    27 C: 0.2 + 0.55 = 0.75
    #    85 C: 0.2 * (1 + 0.00353 * 58) + 0.55 * (1 + 0.001765 * 58) = 0.240948 + 0.6063035 = 0.8472515
    model = inductor.LumpedModel(inductance=1e-9, r_dc=0.2, c1=0.0, c2=0.0, c12=0.0, length_um=0.0)
    for temperature, expected in ((-40.0, 0.63765775), (27.0, 0.75), (85.0, 0.8472515)):
        resistance = float(tank.heated_resistance(model, 1e9, temperature))
        print(f"{temperature:g} C: R {resistance:.8f} ohm, by hand {expected:.8f} ohm")
        assert resistance == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_ladder_follows_heated_model(design, temperature):
    _, _, model, ladder = design
    r_error, _ = tank.ladder_errors(ladder, model, OPERATING_BAND_HZ, temperature)
    drift = tank.inductance_drift(ladder, OPERATING_BAND_HZ, temperature)
    print(f"{temperature:g} C from 2.2 to 2.7 GHz: R {np.max(np.abs(r_error)) * 100:.2f}% from the heated "
          f"model, L {np.max(np.abs(drift)) * 100:.3f}% from 27 C")
    assert np.max(np.abs(r_error)) <= 0.02
    assert np.max(np.abs(drift)) <= 0.005


def test_half_q_over_temperature(design):
    _, _, model, ladder = design
    q = {t: float(inductor.quality_factor(tank.half_y11(ladder, model, 2.44e9, t))) for t in (-40.0, 27.0, 85.0)}
    print("half Q at 2.44 GHz: " + ", ".join(f"{value:.4f} at {t:g} C" for t, value in q.items()))
    assert q[27.0] == pytest.approx(8.0, rel=1e-3)
    assert q[-40.0] > q[27.0] > q[85.0]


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


def test_ladder_holds_only_printed_digits(design):
    _, _, _, ladder = design
    values = [ladder.l_main, ladder.r_dc, *np.ravel(ladder.sections), *ladder.tc1]
    assert all(value == float(f"{value:.4e}") for value in values)


def test_rounding_boundary_stops_the_generator():
    with pytest.raises(ValueError, match="rounding boundary"):
        tank.stable(1.234550000000001, ".4e")
    assert tank.stable(1.23456, ".4e") == "1.2346e+00"


def test_netlist_ignores_last_digit_noise(design, netlist, monkeypatch):
    # Give every model value and corner an error a thousand times a SIMD library's
    stack, spiral, model, _ = design
    noisy = dataclasses.replace(model, **{name: getattr(model, name) * (1 + 1e-12)
                                          for name in ("inductance", "r_dc", "c1", "c2", "c12", "k1")})
    monkeypatch.setattr(tank, "CORNERS_HZ", tank.CORNERS_HZ * (1 - 1e-12))
    text = tank.netlist_text(spiral, noisy, tank.tank_ladder(noisy), stack)
    assert text == netlist.read_text()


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


def test_ngspice_applies_tc1(netlist, design, tmp_path):
    _, _, _, ladder = design
    for temperature in (-40.0, 85.0):
        deck = "\n".join([
            "* Tank half DC resistance",
            f".include {netlist}",
            f".options temp={temperature:g}",
            "xhalf p1 0 0 hutloc_tank_half",
            "vdrive p1 0 dc 1",
            ".control",
            "set num_threads=1",
            "op",
            "let rdc = -1/i(vdrive)",
            "wrdata rdc.txt rdc",
            ".endc",
            ".end",
            "",
        ])
        resistance = float(tank.run_ngspice(deck, tmp_path, "rdc.txt")[0, 1])
        expected = ladder.r_dc * (1 + ladder.tc1[0] * (temperature - 27.0))
        print(f"{temperature:g} C: ngspice DC resistance {resistance:.6f} ohm, rdc with tc1 {expected:.6f} ohm")
        assert resistance == pytest.approx(expected, rel=1e-6)
        assert resistance != pytest.approx(ladder.r_dc, rel=0.1)


@pytest.mark.parametrize("temperature", [-40.0, 85.0])
def test_ngspice_matches_ladder_over_temperature(netlist, design, tmp_path, temperature):
    _, _, model, ladder = design
    f, y11 = tank.ngspice_y11(netlist, [2.43e9, 2.44e9, 2.45e9], tmp_path, temperature)
    y_ladder = tank.half_y11(ladder, model, f, temperature)
    q_spice, q_ladder = inductor.quality_factor(y11[1]), inductor.quality_factor(y_ladder[1])
    l_spice, l_ladder = (-1 / (2 * math.pi * f[1] * y.imag) for y in (y11[1], y_ladder[1]))
    print(f"{temperature:g} C, {f[1] / 1e9:g} GHz: Q ngspice {q_spice:.5f}, ladder {q_ladder:.5f}; "
          f"L ngspice {l_spice * 1e9:.5f} nH, ladder {l_ladder * 1e9:.5f} nH")
    assert f[1] == pytest.approx(2.44e9, rel=1e-9)
    assert q_spice == pytest.approx(q_ladder, rel=1e-5)
    assert l_spice == pytest.approx(l_ladder, rel=1e-5)


# Rebuild under each kernel

def cpu_flags():
    try:
        text = Path("/proc/cpuinfo").read_text()
    except OSError:
        return set()
    for line in text.splitlines():
        if line.startswith("flags"):
            return set(line.split(":", 1)[1].split())
    return set()


def numpy_dispatch_features():
    # numpy lists the features it may drop only here; its baseline cannot be disabled
    from numpy._core._multiarray_umath import __cpu_dispatch__
    return list(__cpu_dispatch__)


def rebuild_runs():
    # SkylakeX dies of an illegal instruction without AVX-512, so it runs only where the flags allow
    flags = cpu_flags()
    kernels = ["Sandybridge", "Nehalem"]
    if "avx2" in flags:
        kernels.append("Haswell")
    if "avx512f" in flags:
        kernels.append("SkylakeX")
    runs = [pytest.param({"OPENBLAS_CORETYPE": kernel}, id=kernel) for kernel in kernels]
    runs.append(pytest.param({"NPY_DISABLE_CPU_FEATURES": " ".join(numpy_dispatch_features())},
                             id="numpy-baseline"))
    return runs


def run_python(arguments, extra_env):
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1", **extra_env)
    run = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=env, capture_output=True, text=True)
    if run.returncode != 0:
        cause = f"signal {-run.returncode}" if run.returncode < 0 else f"exit code {run.returncode}"
        pytest.fail(f"{' '.join(arguments)} under {extra_env} ended with {cause}:\n{run.stdout}\n{run.stderr}")
    return run.stdout


@pytest.mark.parametrize("extra_env", rebuild_runs())
def test_rebuild_matches_committed_netlist(extra_env, tmp_path):
    setting = ", ".join(f"{name}={value}" for name, value in extra_env.items())
    if "NPY_DISABLE_CPU_FEATURES" in extra_env:
        # Check that numpy really dropped them
        enabled = run_python(["-c", "from numpy._core._multiarray_umath import __cpu_dispatch__, "
                              "__cpu_features__; print(' '.join(f for f in __cpu_dispatch__ "
                              "if __cpu_features__[f]))"], extra_env).split()
        print(f"{setting}: numpy dispatch features left on: {enabled or 'none'}")
        assert not enabled

    print(f"{setting}: building the tank half")
    out = tmp_path / "hutloc_tank_half.spice"
    run_python(["-m", "hutloc.tank", "--out", str(out)], extra_env)
    same = out.read_bytes() == COMMITTED.read_bytes()
    print(f"{setting}: {'identical to' if same else 'differs from'} {COMMITTED.relative_to(ROOT)}")
    assert same, "\n".join(
        f"built {built!r} committed {committed!r}"
        for built, committed in zip(out.read_text().splitlines(), COMMITTED.read_text().splitlines())
        if built != committed)
