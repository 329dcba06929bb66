"""Class-E stage model: the periodic steady state of a switched stack and its output network.

The drain node holds the stack's capacitance C, the switch's conductance g(t) and the
network's admittance Y(f). Written for the drain voltage v(t) at N points of one period,

    C dv/dt + g(t) v(t) + i_net(t) = 0,    i_net(t) = sum_k Y(k f0) V_k exp(j k w t) - Vdd / Rfeed,

where the only DC path is the feed coil, so Y(0) = 1 / Rfeed. The derivative and the network
are applied harmonic by harmonic and g(t) sample by sample, so the steady state is one real
linear system of N equations.
"""

import dataclasses
import math
import re

import numpy as np
import scipy.linalg
import scipy.optimize

from . import F0_HZ, MeasureError

SAMPLES = 512
CLASS_E_POWER = 0.5768      # P R / Vdd^2 of the ideal class-E stage at 50% duty
CLASS_E_SHUNT = 0.1836      # w C R of the same stage
CLASS_E_EXCESS = 1.1525     # excess series reactance over R
BOLTZMANN = 1.380649e-23


class ModelError(MeasureError):
    """A parameter of the model is missing, not a number, or out of its range."""


# PARAMETERS FROM BENCH OUTPUT

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_figures(text, names, source):
    """The figures printed as 'name = number' in a bench's output, for every name asked.

    A name that is missing, or whose last value is not a finite number, raises ModelError.
    """
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match[1]] = match[2]
    figures = {}
    for name in names:
        if name not in found:
            raise ModelError("%s printed no line '%s = number'" % (source, name))
        try:
            value = float(found[name])
        except ValueError:
            raise ModelError("%s printed %s = %r, not a number" % (source, name, found[name]))
        if not math.isfinite(value):
            raise ModelError("%s printed %s = %r" % (source, name, found[name]))
        figures[name] = value
    return figures


def read_table(text, source, columns=(0, 1)):
    """Two columns of a file that ngspice's wrdata wrote, as x and y rows sorted by x.

    Rows whose x repeats the one before are dropped, so a flat start of a ramp is read once.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(fields[column]) for column in columns]
        except (ValueError, IndexError):
            raise ModelError("%s line %d lacks columns %s: %r" % (source, number, columns, line))
        if not all(math.isfinite(value) for value in values):
            raise ModelError("%s line %d is not finite: %r" % (source, number, line))
        rows.append(values)
    table = np.array(sorted(rows)) if rows else np.zeros((0, 2))
    if len(table):
        table = table[np.concatenate(([True], np.diff(table[:, 0]) > 0))]
    if len(table) < 3:
        raise ModelError("%s holds %d distinct rows, too few for a table" % (source, len(table)))
    return table


# OUTPUT NETWORK

@dataclasses.dataclass
class Network:
    """Feed coil, series resonator and L-match with its trap arm, each coil with its loss.

    Values in henry, ohm and farad. l_trap of None leaves the shunt arm out, and l_ser of
    zero joins the resonator straight to the load.
    """
    l_feed: float
    r_feed: float
    l_res: float
    r_res: float
    c_res: float
    l_ser: float
    r_ser: float
    l_trap: float = None
    r_trap: float = 0.0
    c_trap: float = None
    r_load: float = 50.0

    @classmethod
    def from_figures(cls, figures):
        return cls(l_feed=figures["lfeed_nh"] * 1e-9, r_feed=figures["rfeed_ohm"],
                   l_res=figures["lres_nh"] * 1e-9, r_res=figures["rres_ohm"],
                   c_res=figures["cres_pf"] * 1e-12,
                   l_ser=figures["lser_nh"] * 1e-9, r_ser=figures["rser_ohm"],
                   l_trap=figures["ltrap_nh"] * 1e-9, r_trap=figures["rtrap_ohm"],
                   c_trap=figures["ctrap_pf"] * 1e-12, r_load=figures["rload_ohm"])

    FIGURES = ("lfeed_nh", "rfeed_ohm", "lres_nh", "rres_ohm", "cres_pf", "lser_nh",
               "rser_ohm", "ltrap_nh", "rtrap_ohm", "ctrap_pf", "rload_ohm")

    def check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if value is None and field.name in ("l_trap", "c_trap"):
                continue
            if not (math.isfinite(value) and value >= 0):
                raise ModelError("network %s = %r is not a value of zero or more"
                                 % (field.name, value))
        if self.r_feed <= 0:
            raise ModelError("the feed coil needs a DC resistance above zero")
        if self.c_res <= 0 or self.l_res <= 0 or self.r_load <= 0:
            raise ModelError("the resonator and the load need positive values")
        if (self.l_trap is None) != (self.c_trap is None):
            raise ModelError("the trap needs both its coil and its capacitor, or neither")

    def branches(self, f):
        """Impedances of the resonator, the output arm with its load, and the trap arm."""
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        z_res = self.r_res + jw * self.l_res + 1 / (jw * self.c_res)
        z_out = self.r_ser + jw * self.l_ser + self.r_load
        if self.l_trap is None:
            z_shunt = z_out
        else:
            z_trap = self.r_trap + jw * self.l_trap + 1 / (jw * self.c_trap)
            z_shunt = z_out * z_trap / (z_out + z_trap)
        return z_res, z_out, z_shunt

    def admittance(self, f):
        """Admittance at the drain with vdd grounded, at frequencies above zero."""
        jw = 2j * np.pi * np.asarray(f, dtype=float)
        z_res, _, z_shunt = self.branches(f)
        return 1 / (self.r_feed + jw * self.l_feed) + 1 / (z_res + z_shunt)

    def transfer(self, f):
        """Output voltage over drain voltage, at frequencies above zero."""
        z_res, z_out, z_shunt = self.branches(f)
        return z_shunt / (z_res + z_shunt) * self.r_load / z_out


# SWITCH STACK AND ITS GATE

@dataclasses.dataclass
class Stage:
    """The switch stack, its gate drive and its supply.

    The stack conducts conductance(v_gate) / conductance(vdd) / ron, with the shape of the
    conductance taken from a sweep of the gate. The gate is a trapezoid whose 10-90% edges
    are t_rise and t_fall, crossing vdd / 2 at t = 0 and at duty / f0.
    """
    vdd: float
    ron: float
    c_stack: float
    t_rise: float
    t_fall: float
    duty: float = 0.5
    gate_table: np.ndarray = None
    charge_table: np.ndarray = None
    stack_table: np.ndarray = None
    f0: float = F0_HZ

    def check(self):
        for name in ("vdd", "ron", "c_stack", "f0"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError("stage %s = %r is not positive" % (name, value))
        for name in ("t_rise", "t_fall"):
            value = getattr(self, name)
            if not (math.isfinite(value) and 0 <= value < 0.4 / self.f0):
                raise ModelError("stage %s = %r is outside 0 to 40%% of a period" % (name, value))
        if not 0.2 < self.duty < 0.8:
            raise ModelError("stage duty = %r is outside 0.2 to 0.8" % self.duty)

    def charge(self, v):
        """Charge on the drain and its slope, from the table, else c_stack times v.

        The ramp's last 5% is dropped, because mid still charges after the drain has
        stopped. Above the rest, the slope is the mean over its top fifth.
        """
        if self.charge_table is None:
            return self.c_stack * v, np.full_like(v, self.c_stack)
        volts, coulombs = self.charge_table[:, 0], self.charge_table[:, 1]
        kept = volts <= volts[0] + 0.95 * (volts[-1] - volts[0])
        volts, coulombs = volts[kept], np.maximum.accumulate(coulombs[kept])
        top = volts >= volts[0] + 0.8 * (volts[-1] - volts[0])
        slopes = np.diff(coulombs) / np.diff(volts)
        slopes = np.append(slopes, (coulombs[-1] - coulombs[top][0]) / (volts[-1] - volts[top][0]))
        segment = np.clip(np.searchsorted(volts, v) - 1, 0, len(slopes) - 1)
        segment = np.where(v > volts[-1], len(slopes) - 1, segment)
        base = np.where(v > volts[-1], len(volts) - 1, segment)
        slope = slopes[segment]
        return coulombs[base] + slope * (v - volts[base]), slope

    def gate(self, t):
        """Gate voltage at times t within one period."""
        period = 1 / self.f0
        t = np.mod(t, period)
        rise = max(self.t_rise / 0.8, 1e-18)
        fall = max(self.t_fall / 0.8, 1e-18)
        t_off = self.duty * period
        up = np.clip(np.minimum(t + rise / 2, period - t + rise / 2) / rise, 0, 1)
        down = np.clip((t_off + fall / 2 - t) / fall, 0, 1)
        return self.vdd * np.minimum(up, down)

    def share(self, t):
        """How far the switch is on at times t, from 0 to 1, following its gate."""
        v_gate = self.gate(t)
        if self.gate_table is None:
            return v_gate / self.vdd
        volts, siemens = self.gate_table[:, 0], self.gate_table[:, 1]
        full = np.interp(self.vdd, volts, siemens)
        if full <= 0:
            raise ModelError("the gate table gives no conductance at vdd")
        return np.interp(v_gate, volts, siemens) / full

    def conductance(self, t):
        return self.share(t) / self.ron

    def stack_current(self, v):
        """Current of the fully-on stack at drain voltage v, and its slope.

        From the table where there is one, with its first slope below it and its last value
        above it, where the stack is saturated. Otherwise v / ron.
        """
        if self.stack_table is None:
            return v / self.ron, np.full_like(v, 1 / self.ron)
        volts, amperes = self.stack_table[:, 0], self.stack_table[:, 1]
        slopes = np.diff(amperes) / np.diff(volts)
        segment = np.clip(np.searchsorted(volts, v) - 1, 0, len(slopes) - 1)
        slope = np.where(v > volts[-1], 0.0, slopes[segment])
        current = np.where(v > volts[-1], amperes[-1],
                           amperes[segment] + slopes[segment] * (v - volts[segment]))
        return current, slope


# PERIODIC STEADY STATE

@dataclasses.dataclass
class Solution:
    time: np.ndarray
    drain: np.ndarray
    out_phasors: np.ndarray     # peak output voltage of harmonics 0 to N/2
    p_stage: float
    p_out: float
    p_switch: float
    r_load: float

    def harmonic_dbc(self, k):
        return 20 * math.log10(abs(self.out_phasors[k]) / abs(self.out_phasors[1]))

    @property
    def phase_deg(self):
        return math.degrees(np.angle(self.out_phasors[1]))


def solve(stage, network, samples=SAMPLES):
    stage.check()
    network.check()
    period = 1 / stage.f0
    time = np.arange(samples) * period / samples
    k = np.fft.fftfreq(samples, 1 / samples)
    f = np.abs(k) * stage.f0

    # drain operator, harmonic by harmonic
    operator = np.empty(samples, dtype=complex)
    above = k != 0
    admittance = network.admittance(f[above])
    operator[above] = np.where(k[above] > 0, admittance, np.conj(admittance))
    operator[above] += 2j * np.pi * k[above] * stage.f0 * stage.c_stack
    operator[~above] = 1 / network.r_feed
    if samples % 2 == 0:
        operator[samples // 2] = operator[samples // 2].real

    # one real system: operator in time, plus the switch
    transform = np.fft.fft(np.eye(samples), axis=0)
    matrix = np.real(np.fft.ifft(operator[:, None] * transform, axis=0))
    g = stage.conductance(time)
    matrix[np.diag_indices(samples)] += g
    source = np.full(samples, stage.vdd / network.r_feed)
    drain = scipy.linalg.solve(matrix, source)

    # nonlinear charge and stack: Newton from the linear solution
    if stage.charge_table is not None or stage.stack_table is not None:
        derivative = np.real(np.fft.ifft((2j * np.pi * k * stage.f0)[:, None] * transform, axis=0))
        linear = matrix - derivative * stage.c_stack
        linear[np.diag_indices(samples)] -= g
        share = stage.share(time)

        def residual(v, blend):
            charge, capacitance = stage.charge(v)
            current, conductance = stage.stack_current(v)
            charge = blend * charge + (1 - blend) * stage.c_stack * v
            capacitance = blend * capacitance + (1 - blend) * stage.c_stack
            current = blend * current + (1 - blend) * v / stage.ron
            conductance = blend * conductance + (1 - blend) / stage.ron
            value = linear @ v + derivative @ charge + share * current - source
            jacobian = linear + derivative * capacitance
            jacobian[np.diag_indices(samples)] += share * conductance
            return value, jacobian

        # where Newton stalls, the tables are blended in from the linear stage in steps
        for steps in (1, 4, 16):
            start = drain
            for blend in np.arange(1, steps + 1) / steps:
                result = scipy.optimize.root(residual, start, args=(blend,), jac=True,
                                             method="hybr", options={"xtol": 1e-10})
                if not result.success:
                    break
                start = result.x
            if result.success:
                break
        if not result.success:
            raise ModelError("the periodic steady state did not converge: %s" % result.message)
        drain = result.x
        current, _ = stage.stack_current(drain)
        p_switch = float(np.mean(stage.share(time) * current * drain))
    else:
        p_switch = float(np.mean(g * drain**2))

    # output and power
    spectrum = np.fft.rfft(drain) / samples
    spectrum[1:] *= 2
    harmonics = np.arange(len(spectrum))
    out_phasors = np.zeros_like(spectrum)
    out_phasors[1:] = spectrum[1:] * network.transfer(harmonics[1:] * stage.f0)
    i_supply = (stage.vdd - spectrum[0].real) / network.r_feed
    p_out = abs(out_phasors[1]) ** 2 / (2 * network.r_load)
    return Solution(time, drain, out_phasors, stage.vdd * i_supply, p_out, p_switch,
                    network.r_load)


def figures(solution, p_driver, p_bias, p_in):
    """Output power, PAE and harmonics, with the driver's and bias's power added."""
    p_dc = solution.p_stage + p_driver + p_bias
    if solution.p_out <= 0 or p_dc <= 0:
        raise ModelError("the stage delivers %.4g W from %.4g W" % (solution.p_out, p_dc))
    return {
        "pout_dbm": 10 * math.log10(solution.p_out / 1e-3),
        "pae_pct": 100 * (solution.p_out - p_in) / p_dc,
        "drain_eff_pct": 100 * solution.p_out / solution.p_stage,
        "pdc_mw": p_dc * 1e3,
        "h2_dbc": solution.harmonic_dbc(2),
        "h3_dbc": solution.harmonic_dbc(3),
    }


def class_e_power(vdd, r_load):
    """Output power of the ideal class-E stage: infinite feed coil, lossless, 50% duty."""
    return CLASS_E_POWER * vdd**2 / r_load


def am_pm_deg_per_v(points):
    """Slope of output phase against supply, from (vdd, phase_deg) pairs, by least squares."""
    points = sorted(points)
    if len(points) < 2:
        raise ModelError("AM-PM needs at least two supplies")
    volts = np.array([point[0] for point in points])
    phases = np.unwrap(np.radians([point[1] for point in points]))
    if np.ptp(volts) <= 0:
        raise ModelError("AM-PM needs two different supplies")
    return math.degrees(np.polyfit(volts, phases, 1)[0])


# ADDITIVE PHASE NOISE

def phase_noise_dbc_hz(noise_v2_hz, slope_v_s, f0=F0_HZ):
    """Single-sideband phase noise from voltage noise at a switching threshold.

    Noise of density S_v at the crossing moves the edge by S_v / slope^2 in time, and the
    carrier's phase by (2 pi f0)^2 times that. Half of it falls in each sideband.
    """
    if not (noise_v2_hz > 0 and math.isfinite(noise_v2_hz)):
        raise ModelError("noise density %r is not positive" % noise_v2_hz)
    if not (slope_v_s > 0 and math.isfinite(slope_v_s)):
        raise ModelError("edge slope %r is not positive" % slope_v_s)
    s_phi = (2 * math.pi * f0) ** 2 * noise_v2_hz / slope_v_s**2
    return 10 * math.log10(s_phi / 2)


def thermal_noise_v2_hz(resistance, temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15) * resistance
