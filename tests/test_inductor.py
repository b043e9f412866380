# Inductor model known answers

import math
import warnings

import pytest

from hutloc import inductor

# Every answer is worked by hand from Easy Simulation and Design of On-Chip Inductors
# in Standard CMOS Processes (Christensen and Jorgensen), Sections 3 to 5. The stack
# figures come from the kit's stack description (sg13g2 typical): TopMetal2 11 mohm/sq
# and 3.0 um thick, 11.23 um of oxide (er 4.1) below it, TopMetal1 6.43 um above the
# silicon and 2.8 um below TopMetal2.
EPSILON_OX = 4.1 * 8.8541878128e-18  # F/um

# Spiral of the tank half: W 36 um, S 5 um, 1.5 turns, R_I 46 um,
# so R_O = 46 + 1.5 * 41 = 107.5 um
WIDTH, SPACING, TURNS, INNER = 36.0, 5.0, 1.5, 46.0


@pytest.fixture(scope="module")
def stack():
    return inductor.read_stack()


@pytest.fixture(scope="module")
def model(stack):
    print("building the lumped model of the tank spiral from the kit's stack")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        return inductor.lumped_model(inductor.Spiral.from_inner(WIDTH, SPACING, TURNS, INNER), stack)


# Formulas one at a time

def test_formula_1_inductance():
    # (1) with l = 1 mm and n = 2: L = 1 * (1.05 + 0.38) = 1.43 nH
    assert inductor.inductance_nh(1.0, 2.0) == pytest.approx(1.43, rel=1e-9)


def test_formula_2_length():
    # (2) with R_O 107.5, R_I 46, S + W = 41 um:
    # 107.5^2 - 46^2 = 11556.25 - 2116 = 9440.25
    # l = 1.027 * pi / 41 * 9440.25 = 0.078693 * 9440.25 = 742.88 um
    assert inductor.spiral_length_um(107.5, 46.0, 36.0, 5.0) == pytest.approx(742.88, rel=1e-4)


def test_formula_11_and_12_area_rule():
    # (11) with T_OX 11.23 um and a peak at 1.58 GHz: 18000 * 11.23 / 1.58 = 127937 um2
    area = inductor.area_for_peak_um2(1.58, 11.23)
    assert area == pytest.approx(127937, rel=1e-4)
    # (12) with R_I 46 um: sqrt((46 - 3.5)^2 + 127937 / pi) - 3.5
    #   = sqrt(1806.25 + 40724) - 3.5 = 206.23 - 3.5 = 202.73 um
    assert inductor.average_outer_radius(46.0, area) == pytest.approx(202.73, rel=1e-3)


def test_formula_8_winding_capacitance():
    # (8) with T 3, H 11.23, S 5, W 36 um:
    #   (T+2H)/(T+2H+0.5S) = 25.46/27.96 = 0.91059, W/(W+0.8S) = 0.9, 2H/(2H+0.5S) = 0.89984
    #   1.064 * 0.6 * 0.91059^0.695 = 0.59816
    #   0.9^1.4148 * 0.91059^0.804 = 0.86151 * 0.92746 = 0.79902
    #   0.831 * 0.9^0.055 * 0.89984^3.542 = 0.831 * 0.99422 * 0.68813 = 0.56853
    #   sum 1.96571 * 4.1 * 8.854e-18 F/um = 0.071359 fF/um
    c_winding = inductor.winding_capacitance(EPSILON_OX, 3.0, 11.23, 5.0, 36.0)
    assert c_winding * 1e15 == pytest.approx(0.071359, rel=1e-3)


# Lumped model of the tank spiral

def test_dc_resistance(model):
    # Section 3: R0 = 0.011 ohm/sq * 742.88 um / 36 um = 0.22699 ohm
    assert model.r_dc == pytest.approx(0.22699, rel=1e-3)


def test_inductance(model):
    # (1) and (2): L = 0.74288 mm * (1.05 + 0.19 * 1.5) = 0.74288 * 1.335 = 0.99175 nH
    assert model.inductance * 1e9 == pytest.approx(0.99175, rel=1e-3)


def test_resistance_at_design_frequency(model):
    # (3) at 2.44 GHz: 0.55 * 2.44^1.2 = 0.55 * exp(1.2 * 0.89200) = 0.55 * 2.91651 = 1.60408
    # R = 0.22699 + 1.60408 = 1.83107 ohm
    assert float(model.resistance(2.44e9)) == pytest.approx(1.83107, rel=1e-3)
    assert float(inductor.series_resistance(2.44, 0.0)) == pytest.approx(1.60408, rel=1e-4)


def test_port1_capacitance(model):
    # (4) and (5), edges at 107.5 + 18 = 125.5 and 46 - 18 = 28 um:
    #   A_IND = pi * (125.5^2 - 28^2) = pi * 14966.25 = 47018 um2
    #   A_FRI = 3.5 * 1.027 * 2 * pi * (125.5 + 28) = 3.5 * 990.47 = 3466.6 um2
    #   A_BRI = 36 * (107.5 - 46 + 36) = 3510 um2
    #   C_A = 4.1 * 8.854e-18 / 11.23 = 3.2326e-18 F/um2
    #   C_VA = 3.2326e-18 * (47018 + 3466.6 - 3510) = 151.85 fF, C1 = 75.92 fF
    assert model.c1 * 1e15 == pytest.approx(75.92, rel=0.01)


def test_port2_capacitance(model):
    # (6): C_BRI = 4.1 * 8.854e-18 / 6.43 * 3510 = 5.6457e-18 * 3510 = 19.82 fF
    # C2 = 75.92 + 19.82 = 95.74 fF
    assert model.c2 * 1e15 == pytest.approx(95.74, rel=0.01)


def test_coupling_capacitance(model):
    # (7): spacing length by (2) between 46 + 20.5 and 107.5 - 20.5 um
    #   = 1.027 * pi * (107.5 + 46) * 0.5 = 247.63 um
    #   247.63 um * 0.071359 fF/um / (1.5 - 1) = 35.34 fF
    #   bridge under one turn: 4.1 * 8.854e-18 * 36 * 36 / 2.8 = 16.80 fF, half is 8.40 fF
    # C12 = 35.34 + 8.40 = 43.74 fF
    assert model.c12 * 1e15 == pytest.approx(43.74, rel=0.01)


def test_quality_factor_sign():
    # (10) on a coil of 1 ohm and 10 ohm reactance with a 1 aF C1:
    # Y = 1/(1 + 10j) = 0.0099 - 0.099j, so Q = 10 and not -10
    y11 = inductor.port1_admittance(1e9, 10 / (2 * math.pi * 1e9), 1.0, 1e-18, 0.0)
    assert float(inductor.quality_factor(y11)) == pytest.approx(10.0, rel=1e-6)


def test_peak_q_frequency(model):
    # (10) with port 2 grounded, Y11 = 1/(R + jwL) + jwC12 + 1/(R_SUB + 1/(jwC1)):
    #   1.50 GHz: R 1.1217, wL 9.3470, Y11 = 0.012682 - 0.104340j, Q 8.2274
    #   1.58 GHz: R 1.1792, wL 9.8455, Y11 = 0.012022 - 0.098946j, Q 8.2306
    #   1.66 GHz: R 1.2374, wL 10.3440, Y11 = 0.011433 - 0.094064j, Q 8.2276
    # The coil alone would peak where R0 = 0.2 * k1 * f^1.2, at (0.22699 / 0.11)^(1 / 1.2) = 1.83 GHz,
    # and the substrate branch and C12 pull the peak down to about 1.58 GHz.
    f_peak, q_peak = model.peak_q()
    print(f"peak Q {q_peak:.4f} at {f_peak / 1e9:.4f} GHz")
    assert f_peak / 1e9 == pytest.approx(1.58, rel=0.02)
    assert q_peak == pytest.approx(8.2306, rel=1e-3)
    assert float(model.q(1.50e9)) == pytest.approx(8.2274, rel=1e-3)


# Stack

def test_stack_figures(stack):
    # T_OX is the oxide from TopMetal2 down to the silicon, 11.23 um in the kit
    coil = stack.conductor("TopMetal2")
    assert coil.sheet_resistance == pytest.approx(0.011)
    assert stack.height("TopMetal2") == pytest.approx(11.23, rel=1e-3)
    assert stack.area_capacitance("TopMetal2") == pytest.approx(3.2326e-18, rel=0.01)
    assert stack.gap_between("TopMetal1", "TopMetal2")[0] == pytest.approx(2.8, rel=1e-3)


# Bad inputs

def test_negative_width(stack):
    with pytest.raises(ValueError, match="width must be positive"):
        inductor.lumped_model(inductor.Spiral.from_inner(-36.0, 5.0, 1.5, 46.0), stack)


def test_zero_turns():
    with pytest.raises(ValueError, match="turns must be positive"):
        inductor.check_spiral(inductor.Spiral(36.0, 5.0, 0.0, 46.0, 107.5))


def test_turns_that_do_not_fit(stack):
    # 3 turns at 41 um pitch need 123 um, and 107.5 - 46 = 61.5 um is all there is
    with pytest.raises(ValueError, match="only 61.50 um lie between inner and outer radius"):
        inductor.lumped_model(inductor.Spiral(36.0, 5.0, 3.0, 46.0, 107.5), stack)


def test_wide_line_spacing(stack):
    with pytest.raises(ValueError, match="wide-line rule"):
        inductor.lumped_model(inductor.Spiral.from_inner(36.0, 2.0, 1.5, 46.0), stack)


def test_missing_layer(tmp_path):
    itf = tmp_path / "no_top_metal2.itf"
    itf.write_text(
        "DIELECTRIC ox {THICKNESS=4.8 ER=4.1}\n"
        "CONDUCTOR TopMetal1 {THICKNESS=2.0 WMIN=1.5 SMIN=1.5 RPSQ=0.018}\n"
        "DIELECTRIC fox {THICKNESS=6.4 ER=4.1}\n"
        "CONDUCTOR Activ {THICKNESS=0.4 RPSQ=1 LAYER_TYPE=DIFFUSION}\n")
    stack = inductor.read_stack(itf)
    with pytest.raises(ValueError, match="layer TopMetal2 is missing"):
        inductor.lumped_model(inductor.Spiral.from_inner(36.0, 5.0, 1.5, 46.0), stack)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        inductor.read_stack(tmp_path / "absent.itf")


def test_width_outside_design_guide(stack):
    with pytest.warns(UserWarning, match="outside the design guide"):
        inductor.lumped_model(inductor.Spiral.from_inner(36.0, 5.0, 1.5, 46.0), stack)
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        inductor.lumped_model(inductor.Spiral.from_inner(15.0, 5.0, 2.5, 60.0), stack)
