"""Inductance and resistance of drawn current paths from straight bars.

Partial self and mutual inductances follow F. W. Grover, Inductance Calculations, the chapter on
straight conductors. Lengths are in micrometres and inductances in picohenries. A path is a list of
straight pieces along x or y; its inductance is the sum of the pieces' partial selfs and of the
signed mutuals of every pair of parallel pieces. Resistance is the DC sheet figure, vias left out.
"""

import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError

# thickness (um), sheet resistance (ohm/sq) and height of the middle over the substrate (um),
# typical stack of the kit's parasitic technology file
LAYERS = {
    "metal1": (0.42, 0.110, 1.85),
    "metal2": (0.49, 0.088, 3.225),
    "metal3": (0.49, 0.088, 4.745),
    "metal4": (0.49, 0.088, 6.265),
    "metal5": (0.49, 0.088, 7.785),
    "topmetal1": (2.0, 0.018, 10.37),
    "topmetal2": (3.0, 0.011, 17.67),
}

# points across the width and through the thickness of a section, for the mean distance
SECTION_POINTS = (24, 3)
PLATE_THICKNESS = 0.1

# the kit's RF model of the MIM capacitor: series inductance of a plate that the current crosses
PLATE_PH_PER_UM = 0.353
PLATE_PH_ASPECT = 0.486


def bar_self_ph(length, width, thickness):
    """L = 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l]."""
    if length <= 0 or width <= 0 or thickness <= 0:
        raise MeasureError("a bar needs a positive length, width and thickness")
    girth = width + thickness
    return 0.2 * length * (math.log(2 * length / girth) + 0.5 + 0.2235 * girth / length)


def _g(x, distance):
    return x * math.asinh(x / distance) - math.sqrt(x * x + distance * distance)


def mutual_ph(first, second, offset, distance):
    """M = 0.1 [g(s + l2) - g(s + l2 - l1) - g(s) + g(s - l1)] of two parallel filaments.

    The first runs from 0 to l1 and the second from s to s + l2 along one axis, d apart."""
    if first <= 0 or second <= 0 or distance <= 0:
        raise MeasureError("filaments need positive lengths and distance")
    s = offset
    return 0.1 * (_g(s + second, distance) - _g(s + second - first, distance) - _g(s, distance)
                  + _g(s - first, distance))


def plate_ph(length, width):
    """Series inductance of a MIM plate crossed along its length, from the kit's RF model."""
    if length <= 0 or width <= 0:
        raise MeasureError("a plate needs a positive length and width")
    return PLATE_PH_PER_UM * length + PLATE_PH_ASPECT * length / width


@dataclass
class Piece:
    """A straight bar from (x1, y1) to (x2, y2), in the direction that the current flows.

    A piece that feeds devices along its length (tapped) carries a current that falls to zero at
    its far end: it counts a third of its self-inductance and resistance and half of its mutuals.
    A plate is a MIM capacitor crossed from one edge to the other, counted by the kit's RF model."""
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    width: float
    tapped: bool = False

    def __post_init__(self):
        if self.layer not in LAYERS and self.layer != "mim":
            raise MeasureError(f"unknown layer {self.layer}")
        if (self.x1 != self.x2) == (self.y1 != self.y2):
            raise MeasureError(f"a piece runs along x or along y: {self}")
        if self.width <= 0:
            raise MeasureError("a piece needs a positive width")

    @property
    def axis(self):
        return "x" if self.x1 != self.x2 else "y"

    @property
    def length(self):
        return abs(self.x2 - self.x1) + abs(self.y2 - self.y1)

    @property
    def sign(self):
        return 1 if (self.x2 - self.x1) + (self.y2 - self.y1) > 0 else -1

    @property
    def span(self):
        """Start and end along the axis, lowest first."""
        a, b = (self.x1, self.x2) if self.axis == "x" else (self.y1, self.y2)
        return min(a, b), max(a, b)

    @property
    def across(self):
        """Position across the axis and height of the middle."""
        height = LAYERS["metal5"][2] if self.layer == "mim" else LAYERS[self.layer][2]
        return (self.y1 if self.axis == "x" else self.x1), height

    def self_ph(self):
        if self.layer == "mim":
            value = plate_ph(self.length, self.width)
        else:
            value = bar_self_ph(self.length, self.width, LAYERS[self.layer][0])
        return value / 3 if self.tapped else value

    def resistance_ohm(self):
        sheet = LAYERS["topmetal1"][1] + LAYERS["metal5"][1] if self.layer == "mim" else LAYERS[self.layer][1]
        value = sheet * self.length / self.width
        return value / 3 if self.tapped else value


def section(piece):
    """Points of the piece's cross-section: position across its axis and height."""
    centre, height = piece.across
    thickness = PLATE_THICKNESS if piece.layer == "mim" else LAYERS[piece.layer][0]
    across = (np.arange(SECTION_POINTS[0]) + 0.5) / SECTION_POINTS[0] - 0.5
    up = (np.arange(SECTION_POINTS[1]) + 0.5) / SECTION_POINTS[1] - 0.5
    grid_across, grid_up = np.meshgrid(centre + piece.width * across, height + thickness * up)
    return grid_across.ravel(), grid_up.ravel()


def mean_distance(first, second):
    """Geometric mean distance of the two cross-sections, at which two filaments have the bars' mutual."""
    (x1, z1), (x2, z2) = section(first), section(second)
    distance = np.hypot(x1[:, None] - x2[None, :], z1[:, None] - z2[None, :])
    if np.any(distance <= 0):
        raise MeasureError("two parallel pieces overlap in section")
    return float(np.exp(np.mean(np.log(distance))))


def pair_mutual_ph(first, second):
    """Signed mutual of two pieces: zero unless parallel, negative for opposed currents.

    Wide pieces close together couple through the geometric mean distance of their sections, not
    through the distance of their middles, which would put the mutual above the selfs."""
    if first.layer == "mim" or second.layer == "mim" or first.axis != second.axis:
        return 0.0
    (a1, a2), (b1, b2) = first.span, second.span
    value = first.sign * second.sign * mutual_ph(a2 - a1, b2 - b1, b1 - a1, mean_distance(first, second))
    return value * (0.5 if first.tapped else 1.0) * (0.5 if second.tapped else 1.0)


def path_ph(pieces):
    """Partial selfs of every piece and twice the signed mutual of every pair."""
    if not pieces:
        raise MeasureError("a path needs at least one piece")
    total = sum(piece.self_ph() for piece in pieces)
    for index, first in enumerate(pieces):
        for second in pieces[index + 1:]:
            total += 2 * pair_mutual_ph(first, second)
    return total


def path_ohm(pieces):
    return sum(piece.resistance_ohm() for piece in pieces)


def describe(cell, name, pieces):
    """One line for the path: length, narrowest width, layers, inductance and resistance."""
    length = sum(piece.length for piece in pieces)
    width = min(piece.width for piece in pieces)
    layers = "+".join(sorted({piece.layer for piece in pieces}))
    return (f"path {cell} {name}: {length:.2f} um, {width:.2f} um narrowest, {layers}, "
            f"{path_ph(pieces):.3f} pH, {path_ohm(pieces):.4f} ohm")
