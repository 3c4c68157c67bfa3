"""Geometric programs in log variables, solved with scipy."""

import math

import numpy as np
from scipy.optimize import minimize
from scipy.special import logsumexp


class GeometricProgramError(RuntimeError):
    pass


class Posynomial:
    """Sum of terms c * prod(x_i ** a_i) with c > 0."""

    def __init__(self, terms):
        self.terms = [(float(coefficient), dict(exponents)) for coefficient, exponents in terms]
        for coefficient, _ in self.terms:
            if not coefficient > 0 or not math.isfinite(coefficient):
                raise GeometricProgramError(f"posynomial coefficient must be positive, got {coefficient}")

    @property
    def is_monomial(self):
        return len(self.terms) == 1

    def __add__(self, other):
        other = as_posynomial(other)
        return Posynomial(self.terms + other.terms)

    __radd__ = __add__

    def __mul__(self, other):
        other = as_posynomial(other)
        terms = []
        for first, first_exponents in self.terms:
            for second, second_exponents in other.terms:
                exponents = dict(first_exponents)
                for name, power in second_exponents.items():
                    exponents[name] = exponents.get(name, 0.0) + power
                terms.append((first * second, exponents))
        return Posynomial(terms)

    __rmul__ = __mul__

    def __pow__(self, power):
        if not self.is_monomial:
            raise GeometricProgramError("only a monomial can be raised to a real power")
        coefficient, exponents = self.terms[0]
        return Posynomial([(coefficient ** power, {name: value * power for name, value in exponents.items()})])

    def __truediv__(self, other):
        other = as_posynomial(other)
        if not other.is_monomial:
            raise GeometricProgramError("a posynomial can only be divided by a monomial")
        return self * other ** -1

    def __rtruediv__(self, other):
        return as_posynomial(other) / self

    def value(self, values):
        return sum(coefficient * math.prod(values[name] ** power for name, power in exponents.items())
                   for coefficient, exponents in self.terms)


def as_posynomial(value):
    if isinstance(value, Posynomial):
        return value
    return Posynomial([(value, {})])


def variable(name):
    return Posynomial([(1.0, {name: 1.0})])


class GeometricProgram:
    """Minimise a posynomial subject to posynomial <= 1 and monomial == 1."""

    def __init__(self):
        self.variables = []
        self.objective = None
        self.inequalities = {}
        self.equalities = {}

    def variable(self, name):
        if name in self.variables:
            raise GeometricProgramError(f"variable {name} declared twice")
        self.variables.append(name)
        return variable(name)

    def minimise(self, objective):
        self.objective = as_posynomial(objective)

    def at_most_one(self, name, posynomial):
        self.inequalities[name] = as_posynomial(posynomial)

    def equal_one(self, name, monomial):
        monomial = as_posynomial(monomial)
        if not monomial.is_monomial:
            raise GeometricProgramError(f"equality {name} must be a monomial")
        self.equalities[name] = monomial

    def _matrices(self, posynomial):
        index = {name: i for i, name in enumerate(self.variables)}
        exponents = np.zeros((len(posynomial.terms), len(self.variables)))
        offsets = np.zeros(len(posynomial.terms))
        for row, (coefficient, powers) in enumerate(posynomial.terms):
            offsets[row] = math.log(coefficient)
            for name, power in powers.items():
                if name not in index:
                    raise GeometricProgramError(f"unknown variable {name}")
                exponents[row, index[name]] = power
        return exponents, offsets

    def _feasible_start(self, start, tolerance, iterations):
        """Phase one: shrink a common slack on every inequality until it reaches 1."""
        phase = GeometricProgram()
        phase.variables = self.variables + ["_slack"]
        slack = variable("_slack")
        phase.minimise(slack)
        for name, posynomial in self.inequalities.items():
            phase.inequalities[name] = posynomial / slack
        phase.inequalities["_slack floor"] = 0.5 / slack
        phase.equalities = dict(self.equalities)
        values = dict(start or {})
        values["_slack"] = 1e3
        result = phase._run(values, tolerance, iterations)
        values = {name: math.exp(y) for name, y in zip(phase.variables, result.x)}
        if values["_slack"] > 1 + 1e-6:
            worst = sorted(self.inequalities, key=lambda name: -self.inequalities[name].value(values))[:5]
            raise GeometricProgramError("infeasible: least slack " f"{values['_slack']:.4g} in " + ", ".join(worst))
        del values["_slack"]
        return values

    def solve(self, start=None, tolerance=1e-12, iterations=2000):
        if self.objective is None:
            raise GeometricProgramError("no objective")
        start = self._feasible_start(start, tolerance, iterations)
        result = self._run(start, tolerance, iterations)
        values = {name: math.exp(y) for name, y in zip(self.variables, result.x)}
        worst = max([posynomial.value(values) - 1.0 for posynomial in self.inequalities.values()] +
                    [abs(monomial.value(values) - 1.0) for monomial in self.equalities.values()] + [0.0])
        if not result.success or worst > 1e-6:
            raise GeometricProgramError(f"no optimum found ({result.message}, worst violation {worst:.3g})")
        return values

    def _run(self, start, tolerance, iterations):
        objective = self._matrices(self.objective)
        constraints = []
        for posynomial in self.inequalities.values():
            exponents, offsets = self._matrices(posynomial)
            constraints.append({"type": "ineq",
                                "fun": lambda y, a=exponents, b=offsets: -logsumexp(a @ y + b),
                                "jac": lambda y, a=exponents, b=offsets: -_softmax_jacobian(a, b, y)})
        for monomial in self.equalities.values():
            exponents, offsets = self._matrices(monomial)
            constraints.append({"type": "eq",
                                "fun": lambda y, a=exponents, b=offsets: a @ y + b,
                                "jac": lambda y, a=exponents: a})

        start = np.array([math.log(start.get(name, 1.0)) for name in self.variables])
        return minimize(lambda y: logsumexp(objective[0] @ y + objective[1]), start,
                        jac=lambda y: _softmax_jacobian(*objective, y),
                        constraints=constraints, method="SLSQP",
                        options={"ftol": tolerance, "maxiter": iterations})


def _softmax_jacobian(exponents, offsets, y):
    weights = np.exp(exponents @ y + offsets - logsumexp(exponents @ y + offsets))
    return weights @ exponents


# ALL-INVERSION TRANSISTOR

def gm_over_id_law(slope, phi_t, inversion):
    """gm/ID from the inversion level, with the law taken as an equality."""
    return 2.0 / (slope * phi_t * (math.sqrt(1.0 + inversion) + 1.0))


def relaxed_law(slope, phi_t, gm_over_id, inversion):
    """Left side of the relaxed law, (n phiT/2)^2 (gm/ID)^2 if + n phiT gm/ID <= 1."""
    half = slope * phi_t / 2.0
    return half ** 2 * gm_over_id ** 2 * inversion + slope * phi_t * gm_over_id


def law_gap(slope, phi_t, gm_over_id, inversion):
    """How far a point lies inside the relaxed law: 0 on the equality."""
    return 1.0 - relaxed_law(slope, phi_t, gm_over_id, inversion)


# COMMON-SOURCE AMPLIFIER

def common_source(device, load, omega, width_min, length_min):
    """Least-current common-source stage of a given gain-bandwidth (amperes, metres, farads)."""
    program = GeometricProgram()
    current = program.variable("current") * 1e-6
    width = program.variable("width") * 1e-6
    length = program.variable("length") * 1e-6
    inversion = program.variable("inversion")
    gm_over_id = program.variable("gm_over_id")
    slope, phi_t = device["slope_factor"], device["thermal_voltage_v"]

    program.minimise(current / 1e-6)
    program.at_most_one("bandwidth", (load + device["drain_capacitance_pd_f"]) * omega / (gm_over_id * current)
                        + device["drain_capacitance_wd_f_per_m"] * width * omega / (gm_over_id * current))
    program.equal_one("inversion", current * length / (device["specific_current_per_square_a"] * width * inversion))
    program.at_most_one("gm_over_id", (slope * phi_t / 2) ** 2 * gm_over_id ** 2 * inversion
                        + slope * phi_t * gm_over_id)
    program.at_most_one("width_min", width_min / width)
    program.at_most_one("length_min", length_min / length)
    values = program.solve()
    return {"current_a": values["current"] * 1e-6, "width_m": values["width"] * 1e-6,
            "length_m": values["length"] * 1e-6, "inversion": values["inversion"],
            "gm_over_id": values["gm_over_id"]}
