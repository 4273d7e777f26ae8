"""Rational functions of s in factored form"""

import numpy as np
from numpy.polynomial import Polynomial

# s is carried in units of OMEGA, so that the coefficients of every factor stay near one
OMEGA = 2 * np.pi * 1e6


class Rational:
    """A polynomial times a product of named factors, each raised to a whole power.

    The named factors are the first-order admittances of the circuit's nodes and the determinants
    that the equations divide by. Keeping them apart lets a sum find its common denominator by
    name, so a node's pole never appears twice and cancels exactly where the algebra cancels it.
    """

    def __init__(self, polynomial, factors=None):
        self.polynomial = polynomial if isinstance(polynomial, Polynomial) else Polynomial([float(polynomial)])
        self.factors = {name: (poly, power) for name, (poly, power) in (factors or {}).items() if power != 0}

    @classmethod
    def factor(cls, name, conductance, capacitance):
        """The admittance g + s C of one node, as a named factor."""
        return cls(Polynomial([1.0]), {name: (Polynomial([conductance, capacitance * OMEGA]).trim(), 1)})

    @classmethod
    def s(cls):
        return cls(Polynomial([0.0, OMEGA]))

    def __add__(self, other):
        other = _rational(other)
        names = set(self.factors) | set(other.factors)
        common = {}
        parts = [self.polynomial, other.polynomial]
        for name in names:
            poly, a = self.factors.get(name, (None, 0))
            poly_b, b = other.factors.get(name, (None, 0))
            poly = poly if poly is not None else poly_b
            low = min(a, b)
            common[name] = (poly, low)
            if a > low:
                parts[0] = parts[0] * poly ** (a - low)
            if b > low:
                parts[1] = parts[1] * poly ** (b - low)
        return Rational(parts[0] + parts[1], common)

    __radd__ = __add__

    def __neg__(self):
        return Rational(-self.polynomial, self.factors)

    def __sub__(self, other):
        return self + (-_rational(other))

    def __rsub__(self, other):
        return _rational(other) + (-self)

    def __mul__(self, other):
        other = _rational(other)
        factors = dict(self.factors)
        for name, (poly, power) in other.factors.items():
            factors[name] = (poly, factors.get(name, (poly, 0))[1] + power)
        return Rational(self.polynomial * other.polynomial, factors)

    __rmul__ = __mul__

    def __truediv__(self, other):
        other = _rational(other)
        if other.polynomial.degree() > 0:
            raise ValueError("name a divisor's polynomial (Rational.named) before dividing by it")
        inverse = Rational(Polynomial([1.0 / other.polynomial.coef[0]]),
                           {name: (poly, -power) for name, (poly, power) in other.factors.items()})
        return self * inverse

    def __rtruediv__(self, other):
        return _rational(other) / self

    def named(self, name):
        """The same function, with its polynomial kept apart under a name (a determinant, say)."""
        return Rational(Polynomial([1.0]), {**self.factors, name: (self.polynomial, 1)})

    def __call__(self, frequencies):
        x = 2j * np.pi * np.asarray(frequencies, dtype=float) / OMEGA
        value = self.polynomial(x).astype(complex)
        for poly, power in self.factors.values():
            value = value * poly(x) ** power
        return value

    def roots(self):
        """[(root in rad/s, name of the factor it came from, +1 for a zero or -1 for a pole)]."""
        found = [(root * OMEGA, "", 1) for root in self.polynomial.roots()]
        for name, (poly, power) in self.factors.items():
            for root in poly.roots():
                found += [(root * OMEGA, name, int(np.sign(power)))] * abs(power)
        return found


def _rational(value):
    return value if isinstance(value, Rational) else Rational(value)
