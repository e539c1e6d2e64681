import math
from dataclasses import dataclass, field

import numpy as np

BITS = 6
SLICES = 6
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


def finite_vector(name, values, length):
    try:
        vector = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number") from None
    if vector.shape != (length,):
        raise ModelError(f"{name} needs {length} values, got shape {vector.shape}")
    if not np.all(np.isfinite(vector)):
        raise ModelError(f"{name} holds a value that is not finite")
    return vector


# switching table: halves moved by decision k for BIT = 1 and BIT = 0, each with the
# direction of its bottom plate (+1 from 0 to VREF, -1 from VREF to 0); p1 and n1 are the two
# 16 Cu halves of bit 1 together, since they always move together outside test mode
SWITCHING = {
    1: {1: (("n1", +1),), 0: (("p1", +1),)},
    **{k: {1: ((f"p{k}h", -1), (f"n{k}l", +1)), 0: ((f"n{k}h", -1), (f"p{k}l", +1))} for k in range(2, 6)},
}
HALVES = ("p1", "n1") + tuple(f"{side}{k}{half}" for k in range(2, 6) for side in "pn" for half in "hl")
UNITS = {"p1": 32, "n1": 32, **{f"{side}{k}{half}": 2 ** (5 - k) for k in range(2, 6) for side in "pn"
                                  for half in "hl"}}


@dataclass(frozen=True)
class Cdac:
    """Two top plates, each with its halves and its parasitic, and a cross capacitance.

    The top plates float during the conversion, so a bottom-plate move q = C vref on the halves
    moves them by C_node^-1 q, where C_node is the nodal capacitance matrix of the two plates."""
    vref: float
    halves: dict
    parasitic_p: float
    parasitic_n: float
    cross: float = 0.0

    def __post_init__(self):
        finite("vref", self.vref)
        if not isinstance(self.halves, dict):
            raise ModelError("halves must map a half's name to its capacitance")
        missing = [name for name in HALVES if name not in self.halves]
        if missing:
            raise ModelError(f"cdac half {missing[0]} is missing")
        extra = [name for name in self.halves if name not in HALVES]
        if extra:
            raise ModelError(f"unknown cdac half {extra[0]}")
        for name in HALVES:
            finite(f"half {name}", self.halves[name])
        for name in ("parasitic_p", "parasitic_n", "cross"):
            finite(name, getattr(self, name))
        if self.total("p") <= 0 or self.total("n") <= 0:
            raise ModelError("a top plate has no capacitance")

    @classmethod
    def ideal(cls, unit=33e-15, parasitic_units=2.0, vref=0.8):
        return cls(vref, {name: UNITS[name] * unit for name in HALVES}, parasitic_units * unit,
                   parasitic_units * unit)

    def total(self, side):
        parasitic = self.parasitic_p if side == "p" else self.parasitic_n
        return sum(self.halves[name] for name in HALVES if name[0] == side) + parasitic

    def node_matrix(self):
        return np.array([[self.total("p"), -self.cross], [-self.cross, self.total("n")]])

    def step(self, decision, bit):
        """Change of VTP - VTN when decision k switches its halves for BIT = bit."""
        charge = np.zeros(2)
        for name, direction in SWITCHING[decision][bit]:
            charge[0 if name[0] == "p" else 1] += direction * self.halves[name] * self.vref
        moved = np.linalg.solve(self.node_matrix(), charge)
        return float(moved[0] - moved[1])

    def gain(self):
        """Codes per ideal code: the ideal full scale 2 vref over the span that bit 1 splits in half."""
        span = 2 * (self.step(1, 0) - self.step(1, 1))
        return 2 * self.vref / span

    def unit_spread(self):
        """Relative deviation of every half from its share of the mean unit."""
        unit = sum(self.halves.values()) / sum(UNITS.values())
        return {name: self.halves[name] / (UNITS[name] * unit) - 1 for name in HALVES}


@dataclass(frozen=True)
class Sampler:
    """Held VTP - VTN for a source s read one lag before the sampling instant:

        held = offset + gain s + square s^2 + cube s^3 + coupling r + mixing gain s r

    where r is the supply ripple at the board at the sampling instant."""
    gain: float = 1.0
    lag: float = 0.0
    offset: float = 0.0
    square: float = 0.0
    cube: float = 0.0
    coupling: float = 0.0
    mixing: float = 0.0

    def __post_init__(self):
        for name in ("gain", "lag", "offset", "square", "cube", "coupling", "mixing"):
            finite(name, getattr(self, name))

    def hold(self, source, ripple=0.0):
        source = np.asarray(source, dtype=float)
        ripple = np.broadcast_to(np.asarray(ripple, dtype=float), source.shape)
        if not np.all(np.isfinite(source)) or not np.all(np.isfinite(ripple)):
            raise ModelError("source or ripple is not finite")
        return (self.offset + self.gain * source + self.square * source ** 2 + self.cube * source ** 3
                + self.coupling * ripple + self.mixing * self.gain * source * ripple)


@dataclass(frozen=True)
class Slices:
    """Threshold of VTP - VTN for BIT = 1 of each decision, and the rms noise of each."""
    thresholds: tuple
    noise: tuple = (0.0,) * SLICES

    def __post_init__(self):
        finite_vector("thresholds", self.thresholds, SLICES)
        finite_vector("comparator noise", self.noise, SLICES)
        if np.any(np.asarray(self.noise, dtype=float) < 0):
            raise ModelError("comparator noise is negative")


@dataclass(frozen=True)
class Converter:
    cdac: Cdac
    slices: Slices
    sampler: Sampler = field(default_factory=Sampler)
    temperature: float = 300.15

    def __post_init__(self):
        if finite("temperature", self.temperature) <= 0:
            raise ModelError("temperature must be in kelvin")

    def ktc_rms(self):
        """Differential kT/C noise, each top plate sampling on its own node."""
        kt = BOLTZMANN * self.temperature
        return math.sqrt(kt / self.cdac.total("p") + kt / self.cdac.total("n"))

    def convert(self, held, rng=None):
        """Codes for held VTP - VTN values; rng adds each slice's noise, None leaves it out."""
        residue = np.array(held, dtype=float, ndmin=1)
        if not np.all(np.isfinite(residue)):
            raise ModelError("held input is not finite")
        thresholds = np.asarray(self.slices.thresholds, dtype=float)
        noise = np.asarray(self.slices.noise, dtype=float)
        codes = np.zeros(residue.shape, dtype=int)
        for k in range(1, SLICES + 1):
            seen = residue if rng is None else residue + noise[k - 1] * rng.standard_normal(residue.shape)
            bit = seen > thresholds[k - 1]
            codes = 2 * codes + bit
            if k in SWITCHING:
                residue = residue + np.where(bit, self.cdac.step(k, 1), self.cdac.step(k, 0))
        return codes

    def sample(self, source, ripple=0.0, rng=None):
        """Held input for source values read one lag before each sampling instant; rng adds kT/C."""
        held = self.sampler.hold(source, ripple)
        if rng is not None:
            held = held + self.ktc_rms() * rng.standard_normal(held.shape)
        return held
