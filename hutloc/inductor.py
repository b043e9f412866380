# Spiral inductor model

import math
import os
import re
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

EPSILON_0 = 8.8541878128e-18  # F/um

# Empirical constants of the reference paper
K1_OHM = 0.55
K2 = 1.2
R_SUB_OHM = 50.0  # (9)
FRINGE_WIDTH_UM = 3.5
OCTAGON_PERIMETER = 1.027

# Design guide width range
GUIDE_WIDTH_MIN_UM = 7.0
GUIDE_WIDTH_MAX_UM = 20.0

# Kit wide-line rule on TopMetal2
WIDE_LINE_WIDTH_UM = 5.0
WIDE_LINE_SPACING_UM = 5.0

COIL_LAYER = "TopMetal2"
BRIDGE_LAYER = "TopMetal1"


# Paper formulas

def inductance_nh(length_mm, turns):
    # (1)
    return length_mm * (1.05 + 0.19 * turns)


def spiral_length_um(outer_radius, inner_radius, width, spacing):
    # (2)
    return OCTAGON_PERIMETER * math.pi / (spacing + width) * (outer_radius**2 - inner_radius**2)


def series_resistance(f_ghz, r_dc, k1=K1_OHM, k2=K2):
    # (3)
    return r_dc + k1 * np.power(f_ghz, k2)


def virtual_area_capacitance(c_area, area_coil, area_fringe, area_bridge):
    # (4)
    return c_area * (area_coil + area_fringe - area_bridge)


def port1_capacitance(c_virtual, c_lead1):
    # (5)
    return c_virtual / 2 + c_lead1


def port2_capacitance(c_virtual, c_bridge, c_lead2):
    # (6)
    return c_virtual / 2 + c_bridge + c_lead2


def coupling_capacitance(spacing_length, c_winding, turns, c_bridge_to_coil):
    # (7)
    return spacing_length * c_winding / (turns - 1) + c_bridge_to_coil / 2


def winding_capacitance(epsilon, thickness, height, spacing, width):
    # (8), per unit length
    t, h, s, w = thickness, height, spacing, width
    side = (t + 2 * h) / (t + 2 * h + 0.5 * s)
    cover = w / (w + 0.8 * s)
    bottom = 2 * h / (2 * h + 0.5 * s)
    return (1.064 * epsilon * (t / s) * side**0.695
            + epsilon * cover**1.4148 * side**0.804
            + 0.831 * epsilon * cover**0.055 * bottom**3.542)


def port1_admittance(f_hz, inductance, resistance, c1, c12, r_sub=R_SUB_OHM):
    # Y11 of the lumped model with port 2 grounded
    omega = 2 * math.pi * np.asarray(f_hz, dtype=float)
    coil = 1 / (resistance + 1j * omega * inductance)
    substrate = 1 / (r_sub + 1 / (1j * omega * c1))
    return coil + substrate + 1j * omega * c12


def quality_factor(y11):
    # (10)
    return -np.imag(y11) / np.real(y11)


def area_for_peak_um2(f_peak_ghz, t_ox_um):
    # (11)
    return 18000.0 * t_ox_um / f_peak_ghz


def average_outer_radius(inner_radius, area, fringe_width=FRINGE_WIDTH_UM):
    # (12)
    return math.sqrt((inner_radius - fringe_width) ** 2 + area / math.pi) - fringe_width


def peak_for_area_ghz(area, t_ox_um):
    # (11) solved for the frequency
    return 18000.0 * t_ox_um / area


# Layer stack

@dataclass(frozen=True)
class Layer:
    kind: str
    name: str
    thickness: float
    permittivity: float = 0.0
    sheet_resistance: float = 0.0
    min_width: float = 0.0
    min_spacing: float = 0.0
    layer_type: str = ""


@dataclass(frozen=True)
class Stack:
    layers: tuple
    source: str

    def conductor(self, name):
        for layer in self.layers:
            if layer.kind == "CONDUCTOR" and layer.name == name:
                return layer
        raise ValueError(f"layer {name} is missing from the stack description {self.source}")

    def _below(self, name):
        # Dielectrics from the conductor's base down to the silicon surface
        conductor = self.conductor(name)
        start = self.layers.index(conductor) + 1
        dielectrics = []
        for layer in self.layers[start:]:
            if layer.kind == "CONDUCTOR" and layer.layer_type == "DIFFUSION":
                return dielectrics
            if layer.kind == "DIELECTRIC":
                dielectrics.append(layer)
        raise ValueError(f"no diffusion layer below {name} in {self.source}")

    def height(self, name):
        return sum(layer.thickness for layer in self._below(name))

    def area_capacitance(self, name):
        # Series plates through every dielectric below the layer, F/um2
        return EPSILON_0 / sum(layer.thickness / layer.permittivity for layer in self._below(name))

    def gap_between(self, lower, upper):
        # The lower conductor sits on the dielectric below it and is embedded in the ones above
        upper_index = self.layers.index(self.conductor(upper))
        lower_index = self.layers.index(self.conductor(lower))
        between = [layer for layer in self.layers[upper_index + 1:lower_index] if layer.kind == "DIELECTRIC"]
        gap = sum(layer.thickness for layer in between) - self.conductor(lower).thickness
        if gap <= 0:
            raise ValueError(f"{lower} reaches {upper} in {self.source}")
        permittivity = sum(layer.thickness for layer in between) / sum(
            layer.thickness / layer.permittivity for layer in between)
        return gap, permittivity

    def permittivity_around(self, name):
        # The dielectric directly above the conductor encloses it
        index = self.layers.index(self.conductor(name))
        for layer in reversed(self.layers[:index]):
            if layer.kind == "DIELECTRIC":
                return layer.permittivity
        raise ValueError(f"no dielectric above {name} in {self.source}")


def default_itf_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


_ENTRY = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}")
_FIELD = re.compile(r"(\w+)\s*=\s*([^\s}]+)")


def read_stack(path=None):
    path = Path(path) if path is not None else default_itf_path()
    if not path.is_file():
        raise ValueError(f"stack description {path} not found (check PDK_ROOT)")

    layers = []
    for line in path.read_text().splitlines():
        match = _ENTRY.match(line)
        if not match:
            continue
        kind, name, body = match.groups()
        fields = dict(_FIELD.findall(body))
        layers.append(Layer(
            kind=kind,
            name=name,
            thickness=float(fields["THICKNESS"]),
            permittivity=float(fields.get("ER", 0.0)),
            sheet_resistance=float(fields.get("RPSQ", 0.0)),
            min_width=float(fields.get("WMIN", 0.0)),
            min_spacing=float(fields.get("SMIN", 0.0)),
            layer_type=fields.get("LAYER_TYPE", ""),
        ))
    if not layers:
        raise ValueError(f"no layers found in {path}")
    return Stack(tuple(layers), str(path))


# Spiral geometry

@dataclass(frozen=True)
class Spiral:
    """Octagonal spiral on the coil layer, radii to the middle of the segments in um."""

    width: float
    spacing: float
    turns: float
    inner_radius: float
    outer_radius: float

    @classmethod
    def from_inner(cls, width, spacing, turns, inner_radius):
        # Formula (2) treats the spiral as Archimedean, so every turn adds one pitch
        return cls(width, spacing, turns, inner_radius, inner_radius + turns * (width + spacing))

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def outer_diameter(self):
        return 2 * (self.outer_radius + self.width / 2)


def check_spiral(spiral, stack=None, warn=True):
    for name in ("width", "spacing", "turns"):
        value = getattr(spiral, name)
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    if spiral.turns <= 1:
        raise ValueError(f"turns must exceed 1 for the coupling capacitance, got {spiral.turns}")
    if spiral.inner_radius - spiral.width / 2 <= 0:
        raise ValueError(
            f"inner radius {spiral.inner_radius} um leaves no hole for a {spiral.width} um wide turn")

    # Turns must fill the radii, or formula (2) counts a length that is not there
    room = spiral.outer_radius - spiral.inner_radius
    needed = spiral.turns * spiral.pitch
    if needed > room * (1 + 1e-6):
        raise ValueError(
            f"{spiral.turns} turns at {spiral.pitch} um pitch need {needed:.2f} um, "
            f"but only {room:.2f} um lie between inner and outer radius")
    if needed < room * (1 - 1e-6):
        raise ValueError(
            f"{spiral.turns} turns at {spiral.pitch} um pitch fill {needed:.2f} um "
            f"of the {room:.2f} um between inner and outer radius")

    if spiral.width > WIDE_LINE_WIDTH_UM and spiral.spacing < WIDE_LINE_SPACING_UM:
        raise ValueError(
            f"spacing {spiral.spacing} um is below the {WIDE_LINE_SPACING_UM} um that the kit's "
            f"wide-line rule asks for {COIL_LAYER} lines wider than {WIDE_LINE_WIDTH_UM} um")

    if stack is not None:
        coil = stack.conductor(COIL_LAYER)
        if spiral.width < coil.min_width:
            raise ValueError(f"width {spiral.width} um is below the {COIL_LAYER} minimum {coil.min_width} um")
        if spiral.spacing < coil.min_spacing:
            raise ValueError(
                f"spacing {spiral.spacing} um is below the {COIL_LAYER} minimum {coil.min_spacing} um")

    if warn and not GUIDE_WIDTH_MIN_UM <= spiral.width <= GUIDE_WIDTH_MAX_UM:
        warnings.warn(
            f"width {spiral.width:.2f} um is outside the design guide's "
            f"{GUIDE_WIDTH_MIN_UM:g} to {GUIDE_WIDTH_MAX_UM:g} um, so formula (1) is extrapolated",
            stacklevel=3)


# Lumped model

@dataclass(frozen=True)
class LumpedModel:
    inductance: float  # H
    r_dc: float  # ohm
    c1: float  # F
    c2: float
    c12: float
    length_um: float
    k1: float = K1_OHM
    k2: float = K2
    r_sub: float = R_SUB_OHM

    def resistance(self, f_hz):
        return series_resistance(np.asarray(f_hz) / 1e9, self.r_dc, self.k1, self.k2)

    def y11(self, f_hz):
        return port1_admittance(f_hz, self.inductance, self.resistance(f_hz), self.c1, self.c12, self.r_sub)

    def q(self, f_hz):
        return quality_factor(self.y11(f_hz))

    def peak_q(self, low_hz=0.2e9, high_hz=6e9):
        # Grid, then golden section on the bracket
        grid = np.linspace(low_hz, high_hz, 2901)
        index = int(np.argmax(self.q(grid)))
        low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(80):
            a = high - ratio * (high - low)
            b = low + ratio * (high - low)
            if self.q(a) > self.q(b):
                high = b
            else:
                low = a
        f_peak = (low + high) / 2
        return f_peak, float(self.q(f_peak))


def bridge_crossings(turns):
    # The underpass runs out from the inner end under every full turn but the last
    return math.ceil(turns) - 1


def lumped_model(spiral, stack, bridge_width=None, warn=True):
    check_spiral(spiral, stack, warn)
    coil = stack.conductor(COIL_LAYER)
    bridge_width = spiral.width if bridge_width is None else bridge_width
    w, r_in, r_out = spiral.width, spiral.inner_radius, spiral.outer_radius

    # Inductance and DC resistance
    length = spiral_length_um(r_out, r_in, w, spiral.spacing)
    inductance = inductance_nh(length / 1000, spiral.turns) * 1e-9
    r_dc = coil.sheet_resistance * length / w

    # Substrate capacitances
    # The bridge is a TopMetal1 underpass as wide as the turns. The leads are left out
    # (C_CON1 = C_CON2 = 0) because the top level carries the tank wire loads.
    outer_edge = r_out + w / 2
    inner_edge = r_in - w / 2
    area_coil = math.pi * (outer_edge**2 - inner_edge**2)
    perimeter = OCTAGON_PERIMETER * 2 * math.pi * (outer_edge + inner_edge)
    area_fringe = FRINGE_WIDTH_UM * perimeter
    area_bridge = bridge_width * (r_out - r_in + w)
    c_virtual = virtual_area_capacitance(stack.area_capacitance(COIL_LAYER), area_coil, area_fringe, area_bridge)
    c_bridge = stack.area_capacitance(BRIDGE_LAYER) * area_bridge
    c1 = port1_capacitance(c_virtual, 0.0)
    c2 = port2_capacitance(c_virtual, c_bridge, 0.0)

    # Coupling across the coil
    spacing_length = spiral_length_um(r_out - spiral.pitch / 2, r_in + spiral.pitch / 2, w, spiral.spacing)
    c_winding = winding_capacitance(
        EPSILON_0 * stack.permittivity_around(COIL_LAYER), coil.thickness,
        stack.height(COIL_LAYER), spiral.spacing, w)
    gap, permittivity = stack.gap_between(BRIDGE_LAYER, COIL_LAYER)
    c_bridge_to_coil = EPSILON_0 * permittivity * bridge_crossings(spiral.turns) * w * bridge_width / gap
    c12 = coupling_capacitance(spacing_length, c_winding, spiral.turns, c_bridge_to_coil)

    return LumpedModel(inductance, r_dc, c1, c2, c12, length)
