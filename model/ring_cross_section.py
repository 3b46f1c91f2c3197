# ------------------------------------------------------------------------------
# ring_cross_section.py      Filament solver for per-unit R and L
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

MU0 = 4e-7 * math.pi

# Pairs of filaments further apart than this many filament sizes use the
# centre distance with its second-order correction, because the exact
# rectangle formula loses its digits to cancellation there.
NEAR = 8.0


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Bar:
    """Rectangular conductor of the cross-section, lengths in metres."""
    name:        str
    x:           float
    y:           float
    width:       float
    thickness:   float
    resistivity: float


def skin_depth(resistivity, freq):
    return math.sqrt(resistivity / (math.pi * freq * MU0))


# ==============================================================================
# Geometry checks
# ==============================================================================

def check(bars):
    if not bars:
        raise GeometryError("cross-section holds no conductor")
    names = set()
    for bar in bars:
        if not isinstance(bar, Bar):
            raise GeometryError(f"{bar!r} is not a Bar")
        values = (bar.x, bar.y, bar.width, bar.thickness, bar.resistivity)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise GeometryError(f"{bar.name}: position, size and resistivity must be finite numbers")
        if bar.width <= 0 or bar.thickness <= 0:
            raise GeometryError(f"{bar.name}: width and thickness must be positive")
        if bar.resistivity <= 0:
            raise GeometryError(f"{bar.name}: resistivity must be positive")
        if bar.name in names:
            raise GeometryError(f"{bar.name}: name used twice")
        names.add(bar.name)
    for i, first in enumerate(bars):
        for second in bars[i + 1:]:
            apart_x = first.x + first.width <= second.x or second.x + second.width <= first.x
            apart_y = first.y + first.thickness <= second.y or second.y + second.thickness <= first.y
            if not (apart_x or apart_y):
                raise GeometryError(f"{first.name} and {second.name} overlap")


# ==============================================================================
# Mesh
# ==============================================================================

def divisions(length, skin, density):
    """Cell edges across one side, fine at both faces (Chebyshev spacing).

    The middle cell is about a third of a skin depth at density 1.
    """
    count = int(np.clip(math.ceil(density * 3 * math.pi / 2 * length / skin), 6 * density, 400))
    return 0.5 * length * (1 - np.cos(np.pi * np.arange(count + 1) / count))


def mesh(bars, freq, density=1):
    """Filament rectangles (x0, x1, y0, y1), their bar index and area."""
    cells, owner = [], []
    for index, bar in enumerate(bars):
        skin = skin_depth(bar.resistivity, freq) if freq > 0 else max(bar.width, bar.thickness)
        xs = bar.x + divisions(bar.width, skin, density)
        ys = bar.y + divisions(bar.thickness, skin, density)
        x0, y0 = np.meshgrid(xs[:-1], ys[:-1], indexing="ij")
        x1, y1 = np.meshgrid(xs[1:], ys[1:], indexing="ij")
        cells.append(np.stack([x0.ravel(), x1.ravel(), y0.ravel(), y1.ravel()], axis=1))
        owner.append(np.full(x0.size, index))
    cells = np.concatenate(cells)
    area = (cells[:, 1] - cells[:, 0]) * (cells[:, 3] - cells[:, 2])
    return cells, np.concatenate(owner), area


# ==============================================================================
# Log mean distance of rectangles
# ==============================================================================

def _antiderivative(x, y):
    """F with d4F/dx2dy2 = ln sqrt(x^2 + y^2)."""
    r2 = x * x + y * y
    safe = np.where(r2 > 0, r2, 1.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        atan_yx = np.where(x != 0, np.arctan(y / np.where(x != 0, x, 1.0)), 0.0)
        atan_xy = np.where(y != 0, np.arctan(x / np.where(y != 0, y, 1.0)), 0.0)
    return (-(x ** 4 - 6 * x * x * y * y + y ** 4) / 48 * np.where(r2 > 0, np.log(safe), 0.0)
            + (x ** 3 * y * atan_yx + x * y ** 3 * atan_xy) / 6
            - 25 / 48 * x * x * y * y)


def log_mean_distance(first, second):
    """Mean of ln|r1 - r2| over two sets of rectangles, broadcast row by column.

    Lengths are scaled to the first rectangle's size before the exact sum,
    which keeps the corner terms of like magnitude.
    """
    first = np.asarray(first, dtype=float)[:, None, :]
    second = np.asarray(second, dtype=float)[None, :, :]
    size = np.maximum(np.maximum(first[..., 1] - first[..., 0], first[..., 3] - first[..., 2]),
                      np.maximum(second[..., 1] - second[..., 0], second[..., 3] - second[..., 2]))
    cx = 0.5 * (first[..., 0] + first[..., 1]) - 0.5 * (second[..., 0] + second[..., 1])
    cy = 0.5 * (first[..., 2] + first[..., 3]) - 0.5 * (second[..., 2] + second[..., 3])
    distance = np.hypot(cx, cy)

    # far pairs
    var_x = ((first[..., 1] - first[..., 0]) ** 2 + (second[..., 1] - second[..., 0]) ** 2) / 12
    var_y = ((first[..., 3] - first[..., 2]) ** 2 + (second[..., 3] - second[..., 2]) ** 2) / 12
    with np.errstate(divide="ignore", invalid="ignore"):
        far = (np.log(np.where(distance > 0, distance, 1.0))
               + 0.5 * (var_x - var_y) * (cy ** 2 - cx ** 2) / np.where(distance > 0, distance, 1.0) ** 4)

    # near pairs, exact
    near = distance < NEAR * size
    result = np.where(near, 0.0, far)
    rows, cols = np.nonzero(near)
    if rows.size:
        a = np.broadcast_to(first, near.shape + (4,))[rows, cols] / size[rows, cols, None]
        b = np.broadcast_to(second, near.shape + (4,))[rows, cols] / size[rows, cols, None]
        total = np.zeros(rows.size)
        for xa, sa in ((a[:, 0], -1), (a[:, 1], 1)):
            for xb, sb in ((b[:, 0], 1), (b[:, 1], -1)):
                for ya, ta in ((a[:, 2], -1), (a[:, 3], 1)):
                    for yb, tb in ((b[:, 2], 1), (b[:, 3], -1)):
                        total += sa * sb * ta * tb * _antiderivative(xa - xb, ya - yb)
        areas = (a[:, 1] - a[:, 0]) * (a[:, 3] - a[:, 2]) * (b[:, 1] - b[:, 0]) * (b[:, 3] - b[:, 2])
        result[rows, cols] = total / areas + np.log(size[rows, cols])
    return result


def inductance_matrix(cells):
    """Partial inductance per unit length, referred to a return 1 m away."""
    count = len(cells)
    matrix = np.empty((count, count))
    for start in range(0, count, 256):
        matrix[start:start + 256] = -MU0 / (2 * math.pi) * log_mean_distance(cells[start:start + 256], cells)
    return 0.5 * (matrix + matrix.T)


# ==============================================================================
# Solution
# ==============================================================================

@dataclass
class Solution:
    names:     list
    freq:      float
    impedance: np.ndarray
    cells:     np.ndarray
    owner:     np.ndarray
    transfer:  np.ndarray

    def index(self, name):
        try:
            return self.names.index(name)
        except ValueError:
            raise GeometryError(f"no conductor named {name}") from None

    def loops(self, pairs):
        """Loop impedance matrix per unit length; each loop is (go, return)."""
        incidence = np.zeros((len(self.names), len(pairs)))
        for k, (go, back) in enumerate(pairs):
            if go == back:
                raise GeometryError(f"loop {k} goes out and back on {go}")
            incidence[self.index(go), k] += 1
            incidence[self.index(back), k] -= 1
        return incidence.T @ self.impedance @ incidence


class Section:
    """Meshed cross-section whose partial inductances are computed once.

    The mesh follows the skin depth at the lowest resistivity scale that
    will be solved, so the same filaments serve every temperature.
    """

    def __init__(self, bars, freq, density=1, lowest_scale=1.0):
        check(bars)
        if not (isinstance(freq, (int, float)) and math.isfinite(freq) and freq >= 0):
            raise GeometryError(f"frequency must be finite and not negative, not {freq!r}")
        if not lowest_scale > 0:
            raise GeometryError("resistivity scale must be positive")
        self.bars = list(bars)
        self.freq = freq
        meshed = [Bar(b.name, b.x, b.y, b.width, b.thickness, b.resistivity * lowest_scale) for b in bars]
        self.cells, self.owner, self.area = mesh(meshed, freq, density)
        self.inductance = inductance_matrix(self.cells) if freq > 0 else None

    def solve(self, names=None, scale=1.0):
        """Impedance matrix per unit length between the net currents of the named bars.

        Every bar carries its own net current and has one voltage drop per
        unit length; inside it the current divides over the filaments as the
        R + jwL system sets it. Bars left out are absent, not open.
        """
        names = [bar.name for bar in self.bars] if names is None else list(names)
        known = [bar.name for bar in self.bars]
        for name in names:
            if name not in known:
                raise GeometryError(f"no conductor named {name}")
        chosen = [known.index(name) for name in names]
        keep = np.isin(self.owner, chosen)
        position = np.full(len(self.bars), -1)
        position[chosen] = np.arange(len(chosen))
        owner = position[self.owner[keep]]
        resistivity = np.array([bar.resistivity for bar in self.bars])[self.owner[keep]] * scale
        system = np.diag(resistivity / self.area[keep]).astype(complex)
        if self.freq > 0:
            system += 2j * math.pi * self.freq * self.inductance[np.ix_(keep, keep)]
        incidence = np.zeros((int(keep.sum()), len(names)))
        incidence[np.arange(incidence.shape[0]), owner] = 1
        transfer = np.linalg.solve(system, incidence)
        impedance = np.linalg.inv(incidence.T @ transfer)
        return Solution(names, self.freq, impedance, self.cells[keep], owner, transfer)


def solve(bars, freq, density=1):
    return Section(bars, freq, density).solve()


def shorted(loop_impedance, kept, closed):
    """Impedance of the kept loops with the closed loops shorted."""
    kept, closed = list(kept), list(closed)
    z = loop_impedance
    if not closed:
        return z[np.ix_(kept, kept)]
    return (z[np.ix_(kept, kept)]
            - z[np.ix_(kept, closed)] @ np.linalg.solve(z[np.ix_(closed, closed)], z[np.ix_(closed, kept)]))
