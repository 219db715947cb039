# ==============================================================================
# cdac_model.py : charge balance of one split CDAC side
# ==============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np

from model.cdac_measure import BITS, LSB_UNITS, MSB_UNIT, RESET_CODE, TRIM_CODES
from model.measure import MeasureError

MSB_LINES = BITS[:5]
LSB_LINES = BITS[5:]
UNITS = {"b9": 16, "b8": 8, "b7": 4, "b6": 2, "b5": 1, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "be": 1}
TRIM_UNITS = [1, 2, 4, 8, 16, 32]

# Kit matching of cap_cmim: sigma of C is 1 % over the square root of the
# area in um2.
MATCHING_PERCENT_UM = 1.0

INDEX = {line: index for index, line in enumerate(BITS)}
MSB = np.array([INDEX[line] for line in MSB_LINES])
LSB = np.array([INDEX[line] for line in LSB_LINES])
UNIT = INDEX[MSB_UNIT]


# ------------------------------------------------------------------------------
# One side
# ------------------------------------------------------------------------------

@dataclass
class Cdac:
    """Capacitances of one side in farads, with a leading axis of draws.

    line_x, line_y: (draws, 11) from each bottom-plate line to x and to y
    bridge:         (draws,) from x to y, the bridge device and all coupling
    ground_x:       (draws,) the rest of x to ac ground
    ground_y:       (draws, 64) the rest of y at each trim code, trim included
    """
    line_x: np.ndarray
    line_y: np.ndarray
    bridge: np.ndarray
    ground_x: np.ndarray
    ground_y: np.ndarray

    @property
    def draws(self):
        return len(self.bridge)

    def c_xx(self):
        return self.line_x.sum(-1) + self.bridge + self.ground_x

    def c_yy(self, codes):
        codes = np.broadcast_to(np.asarray(codes), (self.draws,))
        return self.line_y.sum(-1) + self.bridge + self.ground_y[np.arange(self.draws), codes]

    def gains(self, codes):
        """Step at x per volt on each line, with x and y floating: (draws, 11).

        From the charge balance C_xx dx - Cb dy = q_x and C_yy dy - Cb dx = q_y.
        """
        c_xx, c_yy, bridge = self.c_xx(), self.c_yy(codes), self.bridge
        determinant = c_xx * c_yy - bridge ** 2
        return (c_yy[:, None] * self.line_x + bridge[:, None] * self.line_y) / determinant[:, None]

    def c_x(self, codes):
        """Capacitance seen at x with y floating, which holds the sampled kT/C."""
        c_yy = self.c_yy(codes)
        return self.c_xx() - self.bridge ** 2 / c_yy


def repeat(cdac, draws):
    """A one-draw CDAC copied to a number of draws."""
    if cdac.draws != 1:
        raise ValueError("only a single nominal CDAC can be repeated")
    return Cdac(np.repeat(cdac.line_x, draws, 0), np.repeat(cdac.line_y, draws, 0), np.repeat(cdac.bridge, draws),
                np.repeat(cdac.ground_x, draws), np.repeat(cdac.ground_y, draws, 0))


def with_loads(cdac, load_x, load_y):
    """Capacitance added from x and from y to ac ground."""
    return replace(cdac, ground_x=cdac.ground_x + load_x, ground_y=cdac.ground_y + load_y)


# ------------------------------------------------------------------------------
# Boundary error
# ------------------------------------------------------------------------------

def lsb_ratio(positive, negative, codes):
    """LSB array plus e over the MSB unit, both sides together, at trim codes."""
    gains_p, gains_n = positive.gains(codes), negative.gains(codes)
    lsb = gains_p[:, LSB].sum(-1) + gains_n[:, LSB].sum(-1)
    return lsb / (gains_p[:, UNIT] + gains_n[:, UNIT])


def boundary_error(positive, negative, codes):
    """Boundary step error in LSB, as the test port reads it: 32 (1 - W_L / w_5)."""
    return LSB_UNITS * (1 - lsb_ratio(positive, negative, codes))


# ------------------------------------------------------------------------------
# Nominal side from the weight run and the capacitance run
# ------------------------------------------------------------------------------

def from_measurements(weights, lsb_table, unit_gain, c_xx, c_yy, c_bridge):
    """Nominal side whose gains reproduce a cdac_trim run.

    weights:   step of every line over the MSB unit's step, at the reset code
    lsb_table: step of the LSB array plus e over the MSB unit's, at every code
    unit_gain: step at x over the step on the MSB unit's line, at the reset code
    c_xx, c_yy, c_bridge: x and y to ac ground with the other held, and x to y,
               at the reset code

    With y floating, x sees C_x = C_xx - Cb^2 / C_yy, so an MSB line holds
    gain * C_x and an LSB line gain * C_x * C_yy / Cb. The LSB table then gives
    C_yy(code) = Cb * sum(C_LSB) / (ratio(code) * C_MSB unit), which carries the
    trim's nonlinearity without a model of the floating plates.
    """
    table = np.asarray(lsb_table, float)
    values = [weights.get(line, float("nan")) for line in BITS]
    numbers = [*values, *table, unit_gain, c_xx, c_yy, c_bridge]
    if len(table) != TRIM_CODES:
        raise MeasureError(f"the LSB table has {len(table)} codes, {TRIM_CODES} needed")
    if not all(math.isfinite(number) and number > 0 for number in numbers):
        raise MeasureError("a weight, ratio, gain or capacitance is missing, not a number or not positive")

    c_x = c_xx - c_bridge ** 2 / c_yy
    gains = unit_gain * np.array(values)
    line_x = np.where(np.isin(np.arange(len(BITS)), MSB), gains * c_x, 0.0)
    line_y = np.where(np.isin(np.arange(len(BITS)), LSB), gains * c_x * c_yy / c_bridge, 0.0)
    c_yy_codes = c_bridge * line_y.sum() / (table * line_x[UNIT])

    ground_x = c_xx - line_x.sum() - c_bridge
    ground_y = c_yy_codes - line_y.sum() - c_bridge
    if ground_x < 0 or np.any(ground_y < 0):
        raise MeasureError("the weights and capacitances leave a negative capacitance to ground")
    return Cdac(line_x[None], line_y[None], np.array([c_bridge]), np.array([ground_x]), ground_y[None])


def ideal(unit=38.3e-15, trim_unit=14.9e-15, parasitic_y=75e-15, ground_x=0.0, bridge_extra=0.0):
    """A side whose LSB unit weighs 1/32 at the reset code, with a linear trim array.

    Cb = (32 Cu + C_p + 32 Ct) / 31 puts E = 0 at code 32.
    """
    units = np.array([UNITS[line] for line in BITS], float) * unit
    line_x = np.where(np.isin(np.arange(len(BITS)), MSB), units, 0.0)
    line_y = np.where(np.isin(np.arange(len(BITS)), LSB), units, 0.0)
    bridge = (LSB_UNITS * unit + parasitic_y + RESET_CODE * trim_unit) / (LSB_UNITS - 1) + bridge_extra
    ground_y = parasitic_y + trim_unit * np.arange(TRIM_CODES)
    return Cdac(line_x[None], line_y[None], np.array([bridge]), np.array([ground_x]), ground_y[None])


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

@dataclass
class Areas:
    """Drawn MIM area in um2 of every unit of each line, of the bridge and of every unit of each trim bit."""
    line: dict
    bridge: float
    trim: dict


def sigma(area_um2):
    return MATCHING_PERCENT_UM / 100 / math.sqrt(area_um2)


def unit_errors(capacitance, areas, draws, rng):
    """Sum of independent errors of units that share a capacitance in proportion to their areas."""
    areas = np.asarray(areas, float)
    if not len(areas) or np.any(areas <= 0):
        raise MeasureError("a line or trim bit has no drawn unit")
    units = capacitance * areas / areas.sum()
    errors = units * np.array([sigma(area) for area in areas]) * rng.standard_normal((draws, len(areas)))
    return errors.sum(-1)


def draw(nominal, areas, draws, rng):
    """Independent draws of every unit, of the bridge and of every trim unit.

    A unit takes its share of its line's capacitance by area, so the routing
    share of a line moves with it. A trim unit is scaled by area from the MSB
    unit. A selected trim unit adds its error to C_Y at every code that
    selects it, and a deselected one, in series with its plate parasitic, is
    left without error.
    """
    side = repeat(nominal, draws)
    line_x, line_y = side.line_x.copy(), side.line_y.copy()
    for line in BITS:
        index = INDEX[line]
        lines = line_x if index in MSB else line_y
        lines[:, index] += unit_errors(lines[0, index], areas.line[line], draws, rng)

    bridge = side.bridge * (1 + sigma(areas.bridge) * rng.standard_normal(draws))

    per_area = nominal.line_x[0, UNIT] / sum(areas.line[MSB_UNIT])
    ground_y = side.ground_y.copy()
    codes = np.arange(TRIM_CODES)
    for bit in range(len(TRIM_UNITS)):
        trim_areas = np.asarray(areas.trim[bit], float)
        error = unit_errors(per_area * trim_areas.sum(), trim_areas, draws, rng)
        ground_y += error[:, None] * (codes >> bit & 1)[None, :]
    return Cdac(line_x, line_y, bridge, side.ground_x.copy(), ground_y)
