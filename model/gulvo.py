"""Behavioural model of the Gulvo regulator: DC output, regulation, mismatch spread and the loop's poles."""
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import loopgain  # noqa: E402


class ModelError(Exception):
    pass


def _inside(value, grid, name):
    """Tables are read inside their range only: a clamped edge value would pass for a measured one."""
    value = np.asarray(value, dtype=float)
    tolerance = 1e-9 * max(1.0, abs(grid[-1]))
    if np.any(value < grid[0] - tolerance) or np.any(value > grid[-1] + tolerance):
        raise ModelError(f"{name} {value} V is outside the bench's range {grid[0]:.4g} to {grid[-1]:.4g} V")


def _rising(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ModelError(f"{name} must be finite and rise")
    return values


@dataclass
class Ota:
    """Error amplifier: input voltage needed against output level and supply, small-signal terms against output level."""

    output_levels: np.ndarray      # V, the grid of input_needed
    supplies: np.ndarray           # V
    input_needed: np.ndarray       # V(INP) - V(INN), rows by supply, columns by output level
    ac_levels: np.ndarray          # V, output levels of the small-signal runs
    g_ma: np.ndarray               # S, short-circuit transconductance at low frequency
    g_oa: np.ndarray               # S, output conductance
    c_oa: float                    # F, output capacitance
    mirror_pole_hz: float          # effective pole of g_ma(s), fitted to its phase near the crossover

    def __post_init__(self):
        self.output_levels = _rising(self.output_levels, "OTA output levels")
        self.supplies = _rising(self.supplies, "OTA supplies") if len(self.supplies) > 1 else np.asarray(self.supplies, float)
        self.ac_levels = _rising(self.ac_levels, "OTA small-signal levels")
        if np.shape(self.input_needed) != (len(self.supplies), len(self.output_levels)):
            raise ModelError("OTA input table does not match its grid")

    def offset(self, v_out, v_in):
        """Input-referred offset at an output level: systematic offset plus the finite gain's share."""
        _inside(v_out, self.output_levels, "amplifier output")
        rows = [np.interp(v_out, self.output_levels, row) for row in self.input_needed]
        if len(self.supplies) == 1:
            return rows[0]
        _inside(v_in, self.supplies, "supply")
        return np.interp(v_in, self.supplies, rows)

    def gain(self, v_out, v_in, step=2e-3):
        slope = (self.offset(v_out + step, v_in) - self.offset(v_out - step, v_in)) / (2 * step)
        return 1.0 / slope

    def transconductance(self, v_out):
        _inside(v_out, self.ac_levels, "amplifier output")
        return np.interp(v_out, self.ac_levels, self.g_ma)

    def output_conductance(self, v_out):
        _inside(v_out, self.ac_levels, "amplifier output")
        return np.interp(v_out, self.ac_levels, self.g_oa)


@dataclass
class PassDevice:
    """Pass PMOS: drain current against V_SG and V_SD, capacitances against V_SG."""

    v_sg: np.ndarray               # V, grid
    v_sd: np.ndarray               # V, levels
    current: np.ndarray            # A, rows by V_SD, columns by V_SG
    cap_v_sg: np.ndarray           # V, levels of the capacitance runs
    c_gp: np.ndarray               # F, gate to source and bulk (VIN)
    c_gd: np.ndarray               # F, gate to drain, less the Miller capacitor

    def __post_init__(self):
        self.v_sg = _rising(self.v_sg, "pass V_SG grid")
        self.v_sd = _rising(self.v_sd, "pass V_SD levels")
        self.cap_v_sg = _rising(self.cap_v_sg, "pass capacitance levels")
        if np.shape(self.current) != (len(self.v_sd), len(self.v_sg)):
            raise ModelError("pass current table does not match its grid")

    def drain_current(self, v_sg, v_sd):
        _inside(v_sg, self.v_sg, "pass V_SG")
        _inside(v_sd, self.v_sd, "pass V_SD")
        rows = [np.interp(v_sg, self.v_sg, row) for row in self.current]
        return np.interp(v_sd, self.v_sd, rows)

    def gate_drive(self, i_d, v_sd):
        """V_SG that carries i_d at v_sd."""
        _inside(v_sd, self.v_sd, "pass V_SD")
        rows = np.array([row for row in self.current])
        currents = np.array([np.interp(v_sd, self.v_sd, rows[:, k]) for k in range(len(self.v_sg))])
        if np.any(np.diff(currents) <= 0):
            raise ModelError("pass current does not rise with V_SG")
        if not currents[0] <= i_d <= currents[-1]:
            raise ModelError(f"pass current {i_d:.3g} A is outside the bench's range")
        return float(np.interp(math.log(i_d), np.log(currents), self.v_sg))

    def g_mp(self, v_sg, v_sd, step=2e-3):
        return (self.drain_current(v_sg + step, v_sd) - self.drain_current(v_sg - step, v_sd)) / (2 * step)

    def g_ds(self, v_sg, v_sd, step=5e-3):
        return (self.drain_current(v_sg, v_sd + step) - self.drain_current(v_sg, v_sd - step)) / (2 * step)

    def gate_capacitance(self, v_sg):
        _inside(v_sg, self.cap_v_sg, "pass V_SG")
        return float(np.interp(v_sg, self.cap_v_sg, self.c_gp)), float(np.interp(v_sg, self.cap_v_sg, self.c_gd))


@dataclass
class Divider:
    """The resistive divider and FB's filter: a compensated divider from VOUT to FB.

    At DC the trim tap sets FB / VOUT = beta; the filter's resistance R_th (the tap's Thevenin resistance, the on
    switch and the series units) and FB's capacitance C_FB (C_top to VOUT, C_bot to VSS, the gates on FB) give

        beta(s) = (beta + s tau beta_hf) / (1 + s tau),  tau = R_th C_FB,  beta_hf = C_top / C_FB

    so FB follows VOUT through the resistive ratio below 1 / (2 pi tau) and through the capacitive one above it.
    """

    beta: float                    # FB / VOUT at DC
    resistance: float              # Ohm, VOUT to VSS
    beta_hf: float                 # FB / VOUT at high frequency, C_top / C_FB
    tau: float                     # s, R_th C_FB
    sigma_beta: float = 0.0        # one sigma of beta from mismatch

    def __post_init__(self):
        for name in ("beta", "beta_hf"):
            value = getattr(self, name)
            if not (math.isfinite(value) and 0 < value < 1):
                raise ModelError(f"divider {name} {value} is not between 0 and 1")
        if not (math.isfinite(self.tau) and self.tau > 0):
            raise ModelError(f"FB filter time constant {self.tau} is not positive")
        if not (self.resistance > 0):
            raise ModelError(f"divider resistance {self.resistance} is not positive")

    def transfer(self, s):
        """beta(s) = (beta + s tau beta_hf) / (1 + s tau), s in rad/s, real or complex."""
        s = np.asarray(s)
        return (self.beta + s * self.tau * self.beta_hf) / (1 + s * self.tau)


@dataclass
class TrimString:
    """The divider's main string of equal units r_u and the shunt of equal fine units r_f across two of its nodes.

    Places on the main string are counted in units from VSS; the shunt runs from shunt_from to shunt_to, and places
    on it are counted in fine units from shunt_from, n units in parallel counting 1 / n, so that N_f, the shunt's
    length, is N_f r_f of resistance. No current leaves a tap (it drives only gates), so the drop across the shunt
    divides in proportion to the places.
    """

    units: float                   # main units from VSS to VOUT (36)
    shunt_from: float              # place on the main string where the shunt starts (THI, 17)
    shunt_to: float                # where it ends (TLO, 19)
    fine_units: float              # N_f, the shunt's length in fine units
    tap_nodes: tuple               # place on the shunt of each trim tap, lowest code first
    code_zero: int                 # index in tap_nodes of trim code 0
    ratio: float                   # r_f / r_u

    def __post_init__(self):
        self.tap_nodes = tuple(float(node) for node in self.tap_nodes)
        if not 0 <= self.shunt_from < self.shunt_to <= self.units:
            raise ModelError(f"shunt from main node {self.shunt_from} to {self.shunt_to} is not inside "
                             f"{self.units} units")
        if not all(0 < node < self.fine_units for node in self.tap_nodes):
            raise ModelError(f"trim taps {self.tap_nodes} are not inner nodes of {self.fine_units} fine units")
        if len(self.tap_nodes) < 2 or not 0 <= self.code_zero < len(self.tap_nodes):
            raise ModelError(f"code 0 at tap {self.code_zero} of {len(self.tap_nodes)}")
        if not (math.isfinite(self.ratio) and self.ratio > 0):
            raise ModelError(f"fine-to-main unit ratio {self.ratio} is not positive")

    def codes(self):
        return range(-self.code_zero, len(self.tap_nodes) - self.code_zero)

    def shunt(self):
        """R_p / r_u = (shunt_to - shunt_from) r_u || N_f r_f, in units of r_u."""
        spanned = self.shunt_to - self.shunt_from
        string = self.fine_units * self.ratio
        return spanned * string / (spanned + string)

    def total(self):
        """R_total / r_u: the main units outside the shunt's span, and R_p."""
        return self.units - (self.shunt_to - self.shunt_from) + self.shunt()

    def below(self, code):
        """R_below(c) / r_u = shunt_from + k(c) R_p / N_f, k(c) the place of code c's tap on the shunt."""
        if code not in self.codes():
            raise ModelError(f"trim code {code} is outside {self.codes().start} to {self.codes().stop - 1}")
        return self.shunt_from + self.tap_nodes[code + self.code_zero] * self.shunt() / self.fine_units

    def vout(self, code, v_ref):
        """VOUT(c) = V_REF R_total / R_below(c)."""
        return v_ref * self.total() / self.below(code)

    def steps(self, v_ref):
        """VOUT(c + 1) - VOUT(c) from the lowest code up."""
        levels = [self.vout(code, v_ref) for code in self.codes()]
        return [high - low for low, high in zip(levels, levels[1:])]


@dataclass
class Core:
    ota: Ota
    device: PassDevice
    divider: Divider
    c_c: float                     # F, Miller capacitor as extracted, its wiring between GATE and VOUT included
    c_gate_wire: float             # F, GATE to everything but VOUT, extracted wiring
    c_out_wire: float              # F, VOUT to everything but GATE, extracted wiring
    v_ref: float = 0.45
    sigma_offset: float = 0.0      # V, one sigma of the amplifier's input offset from mismatch


@dataclass
class OperatingPoint:
    v_out: float
    v_gate: float
    v_sg: float
    v_sd: float
    i_pass: float


def operating_point(core, i_load, v_in):
    """VOUT = (VREF + V_OS(V_GATE)) / beta, V_GATE from the pass device carrying I_LOAD and the divider."""
    v_out = core.v_ref / core.divider.beta
    for _ in range(50):
        i_pass = i_load + v_out / core.divider.resistance
        v_sd = v_in - v_out
        v_sg = core.device.gate_drive(i_pass, v_sd)
        v_gate = v_in - v_sg
        v_new = (core.v_ref + core.ota.offset(v_gate, v_in)) / core.divider.beta
        if abs(v_new - v_out) < 1e-9:
            v_out = v_new
            break
        v_out = v_new
    else:
        raise ModelError(f"DC output did not settle at {i_load:.3g} A")
    return OperatingPoint(float(v_out), float(v_gate), float(v_sg), float(v_sd), float(i_pass))


def vout(core, i_load, v_in):
    return operating_point(core, i_load, v_in).v_out


def output_resistance(core, i_load, v_in, step=0.05e-3):
    """Load regulation: dVOUT / dI_LOAD, about 1 / (beta A g_mp)."""
    low = max(i_load - step, 1e-6)
    return -(vout(core, i_load + step, v_in) - vout(core, low, v_in)) / (i_load + step - low)


def line_regulation(core, i_load, v_in, step=0.02):
    return (vout(core, i_load, v_in + step) - vout(core, i_load, v_in - step)) / (2 * step)


def sigma_vout(core, v_out):
    """dVOUT = dV_OS / beta - VOUT dbeta / beta, the two draws independent."""
    beta = core.divider.beta
    return math.hypot(core.sigma_offset / beta, v_out * core.divider.sigma_beta / beta)


@dataclass
class SmallSignal:
    g_ma: float
    g_oa: float
    g_mp: float
    g_o: float
    c_1: float
    c_2: float
    c_c: float


def small_signal(core, point, c_par):
    c_gp, c_gd = core.device.gate_capacitance(point.v_sg)
    return SmallSignal(
        g_ma=float(core.ota.transconductance(point.v_gate)),
        g_oa=float(core.ota.output_conductance(point.v_gate)),
        g_mp=float(core.device.g_mp(point.v_sg, point.v_sd)),
        g_o=float(core.device.g_ds(point.v_sg, point.v_sd)) + 1.0 / core.divider.resistance,
        c_1=core.ota.c_oa + c_gp + core.c_gate_wire,
        c_2=c_par + core.c_out_wire,
        c_c=core.c_c + c_gd,
    )


def loop_gain(core, terms, frequency):
    """T(s) = beta(s) g_ma(s) (g_mp - s C_C) / D(s), D = (g_oa + s(C1+C_C))(g_o + s(C2+C_C)) + s C_C (g_mp - s C_C),
    beta(s) the compensated divider from VOUT to FB (Divider.transfer)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    beta = core.divider.transfer(s)
    g_ma = terms.g_ma / (1 + s / (2 * np.pi * core.ota.mirror_pole_hz))
    denominator = (terms.g_oa + s * (terms.c_1 + terms.c_c)) * (terms.g_o + s * (terms.c_2 + terms.c_c)) \
        + s * terms.c_c * (terms.g_mp - s * terms.c_c)
    return beta * g_ma * (terms.g_mp - s * terms.c_c) / denominator


def poles_and_zero(terms):
    """Miller pole splitting: roots of D(s) in Hz (negative real parts for stable poles), and the right-half-plane zero."""
    a2 = terms.c_1 * terms.c_2 + terms.c_c * (terms.c_1 + terms.c_2)
    a1 = terms.g_oa * (terms.c_2 + terms.c_c) + terms.g_o * (terms.c_1 + terms.c_c) + terms.g_mp * terms.c_c
    a0 = terms.g_oa * terms.g_o
    roots = np.roots([a2, a1, a0])
    dominant, output = sorted(roots, key=abs)
    return abs(dominant) / (2 * np.pi), abs(output) / (2 * np.pi), terms.g_mp / terms.c_c / (2 * np.pi)


FREQUENCY = np.logspace(1, 9, 1601)


def phase_margin(core, terms):
    """Phase margin in degrees and crossover in Hz of the loop with these small-signal terms."""
    try:
        pm, ugf, _, _ = loopgain.margins(FREQUENCY, loop_gain(core, terms, FREQUENCY))
    except SystemExit as error:
        raise ModelError(str(error))
    return pm, ugf


def margins(core, i_load, c_par, v_in):
    return phase_margin(core, small_signal(core, operating_point(core, i_load, v_in), c_par))


def crossover_beta(core, g_ma):
    """|beta(j w_u)| at the crossover w_u = beta g_ma / C_C: the divider's ratio where the Miller rule applies."""
    return float(abs(core.divider.transfer(1j * core.divider.beta * g_ma / core.c_c)))


def minimum_load(core, c_par, v_in, low=15e-6, high=5e-3):
    """Least I_LOAD for which C_C >= 2 beta_u g_ma C_PAR / g_mp holds, beta_u the divider's ratio at the crossover:
    the crossover beta_u g_ma / C_C at most half the output pole g_mp / C_PAR."""
    def slack(i_load):
        point = operating_point(core, i_load, v_in)
        terms = small_signal(core, point, c_par)
        return core.c_c - 2 * crossover_beta(core, terms.g_ma) * terms.g_ma * c_par / terms.g_mp

    if slack(high) < 0:
        raise ModelError("the Miller rule fails at the highest load")
    if slack(low) >= 0:
        raise ModelError(f"the Miller rule already holds at {low * 1e6:g} uA, the lowest load searched")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if slack(middle) >= 0:
            high = middle
        else:
            low = middle
    return high


def core_from_parameters(parameters):
    """A Core from the fitted parameters that the model bench writes beside its runs."""
    def arrays(fields):
        return {key: np.asarray(value, dtype=float) if isinstance(value, list) else value
                for key, value in fields.items()}

    try:
        return Core(Ota(**arrays(parameters["ota"])), PassDevice(**arrays(parameters["device"])),
                    Divider(**parameters["divider"]), **parameters["core"])
    except (KeyError, TypeError) as error:
        raise ModelError(f"incomplete parameters: {error}")
