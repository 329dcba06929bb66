"""Class-E stage model: the periodic steady state of a switched stack and its output network.

The drain node holds the stack's capacitance C, the switch's conductance g(t) and the
network's admittance Y(f). Written for the drain voltage v(t) at N points of one period,

    C dv/dt + g(t) v(t) + i_net(t) = 0,    i_net(t) = sum_k Y(k f0) V_k exp(j k w t) - Vdd / Rfeed,

where the only DC path is the feed coil, so Y(0) = 1 / Rfeed. The derivative and the network
are applied harmonic by harmonic and g(t) sample by sample, so the steady state is one real
linear system of N equations.

The drawn stack adds mid, the node between the cascode and the switch, with the measured
charges q_d and q_m, cascode current I_c and switch current I_s:

    dq_d(v)/dt + I_c(v, m) + i_net(t) = 0,    dq_m(m)/dt - I_c(v, m) + I_s(m, v_gate(t)) = 0,

2N equations, solved by Newton from the linear stage's drain.
"""

import dataclasses
import math
import re

import numpy as np
import scipy.linalg

from . import F0_HZ, MeasureError

SAMPLES = 512
NEWTON_STEPS = 60
NEWTON_HALVINGS = 12
NEWTON_AMPERES = 1e-9       # largest current left at a node in the steady state
STIFF_CASCODE = 100         # conductance of the blend's cascode, over the switch's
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


def read_rows(text, source, columns):
    """The given columns of every line that is not blank, as finite numbers."""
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
    return np.array(rows) if rows else np.zeros((0, len(columns)))


def read_table(text, source, columns=(0, 1)):
    """Two columns of a file that ngspice's wrdata wrote, as x and y rows sorted by x.

    Rows whose x repeats the one before are dropped, so a flat start of a ramp is read once.
    """
    table = read_rows(text, source, columns)
    table = table[np.lexsort((table[:, 1], table[:, 0]))]
    if len(table):
        table = table[np.concatenate(([True], np.diff(table[:, 0]) > 0))]
    if len(table) < 3:
        raise ModelError("%s holds %d distinct rows, too few for a table" % (source, len(table)))
    return table


def read_grid(text, source):
    """Rows of x, value and y, as wrdata writes a DC sweep of two sources, as a Grid.

    Every pair of x and y must be there exactly once.
    """
    rows = read_rows(text, source, (0, 1, 2))
    xs = np.unique(np.round(rows[:, 0], 9))
    ys = np.unique(np.round(rows[:, 2], 9))
    if len(xs) < 2 or len(ys) < 2:
        raise ModelError("%s holds %d by %d points, too few for a grid" % (source, len(xs), len(ys)))
    values = np.full((len(ys), len(xs)), np.nan)
    column = np.searchsorted(xs, np.round(rows[:, 0], 9))
    row = np.searchsorted(ys, np.round(rows[:, 2], 9))
    values[row, column] = rows[:, 1]
    if len(rows) != values.size or np.isnan(values).any():
        raise ModelError("%s holds %d rows, not one for each of %d by %d points"
                         % (source, len(rows), len(xs), len(ys)))
    return Grid(xs, ys, values)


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
class Grid:
    """A current measured at every pair of x and y, one row of values for each y."""
    x: np.ndarray
    y: np.ndarray
    values: np.ndarray

    def at(self, x, y):
        """Bilinear value and its slopes in x and y, held at the edges of the grid."""
        column = np.clip(np.searchsorted(self.x, x) - 1, 0, len(self.x) - 2)
        row = np.clip(np.searchsorted(self.y, y) - 1, 0, len(self.y) - 2)
        x_step = self.x[column + 1] - self.x[column]
        y_step = self.y[row + 1] - self.y[row]
        across = np.clip((x - self.x[column]) / x_step, 0, 1)
        up = np.clip((y - self.y[row]) / y_step, 0, 1)
        low_left, low_right = self.values[row, column], self.values[row, column + 1]
        high_left, high_right = self.values[row + 1, column], self.values[row + 1, column + 1]
        low = low_left + across * (low_right - low_left)
        high = high_left + across * (high_right - high_left)
        value = low + up * (high - low)
        inside_x = (x >= self.x[0]) & (x <= self.x[-1])
        inside_y = (y >= self.y[0]) & (y <= self.y[-1])
        slope_x = np.where(inside_x, ((1 - up) * (low_right - low_left)
                                      + up * (high_right - high_left)) / x_step, 0.0)
        slope_y = np.where(inside_y, (high - low) / y_step, 0.0)
        return value, slope_x, slope_y


@dataclasses.dataclass
class Capacitance:
    """A node's small-signal capacitance against its voltage, rows of volts and farads."""
    table: np.ndarray

    def charge(self, v):
        """Charge from the capacitance's integral, and the capacitance, carried on at the ends."""
        volts, farads = self.table[:, 0], self.table[:, 1]
        steps = np.diff(volts)
        coulombs = np.concatenate(([0.0], np.cumsum(steps * (farads[1:] + farads[:-1]) / 2)))
        segment = np.clip(np.searchsorted(volts, v) - 1, 0, len(steps) - 1)
        offset = np.clip(v - volts[segment], 0, steps[segment])
        slope = (farads[segment + 1] - farads[segment]) / steps[segment]
        charge = coulombs[segment] + farads[segment] * offset + slope * offset**2 / 2
        charge += np.where(v < volts[0], (v - volts[0]) * farads[0], 0.0)
        charge += np.where(v > volts[-1], (v - volts[-1]) * farads[-1], 0.0)
        capacitance = np.interp(v, volts, farads)
        return charge, capacitance


@dataclasses.dataclass
class Stack:
    """The drawn stack as two nodes, the drain and mid, between the cascode and the switch.

    cascode holds the current from the drain into mid against drain (x) and mid (y) voltage
    with the switch off, switch the current from mid to ground against mid (x) and gate (y)
    voltage.
    """
    cascode: Grid
    switch: Grid
    drain: Capacitance
    mid: Capacitance


@dataclasses.dataclass
class Stage:
    """The switch stack, its gate drive and its supply.

    The linear stack conducts conductance(v_gate) / conductance(vdd) / ron, with the shape
    of the conductance taken from a sweep of the gate, across c_stack. A Stack in place
    replaces both by the measured two-node stack. The gate is a trapezoid whose 10-90% edges
    are t_rise and t_fall, crossing vdd / 2 at t = 0 and at duty / f0.
    """
    vdd: float
    ron: float
    c_stack: float
    t_rise: float
    t_fall: float
    duty: float = 0.5
    gate_table: np.ndarray = None
    stack: Stack = None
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

    def gate(self, t):
        """Gate voltage at times t within one period."""
        period = 1 / self.f0
        t = np.mod(t, period)
        rise = max(self.t_rise / 0.8, 1e-18)
        fall = max(self.t_fall / 0.8, 1e-18)
        t_off = self.duty * period

        # the first half of the rising edge lies at the end of the period
        def pulse(time):
            up = np.clip((time + rise / 2) / rise, 0, 1)
            down = np.clip((t_off + fall / 2 - time) / fall, 0, 1)
            return np.minimum(up, down)

        return self.vdd * np.maximum(pulse(t), pulse(t - period))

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


# PERIODIC STEADY STATE

@dataclasses.dataclass
class Solution:
    time: np.ndarray
    drain: np.ndarray
    out_phasors: np.ndarray     # peak output voltage of harmonics 0 to N/2
    p_stage: float
    p_out: float
    p_switch: float             # dissipated in the whole stack
    r_load: float
    mid: np.ndarray = None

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

    # network and derivative, harmonic by harmonic
    admittance = np.empty(samples, dtype=complex)
    above = k != 0
    admittance[above] = network.admittance(f[above])
    admittance[above] = np.where(k[above] > 0, admittance[above], np.conj(admittance[above]))
    admittance[~above] = 1 / network.r_feed
    if samples % 2 == 0:
        admittance[samples // 2] = admittance[samples // 2].real
    transform = np.fft.fft(np.eye(samples), axis=0)
    network_matrix = np.real(np.fft.ifft(admittance[:, None] * transform, axis=0))
    derivative = np.real(np.fft.ifft((2j * np.pi * k * stage.f0)[:, None] * transform, axis=0))

    # linear stage: one real system
    g = stage.conductance(time)
    matrix = network_matrix + derivative * stage.c_stack
    matrix[np.diag_indices(samples)] += g
    source = np.full(samples, stage.vdd / network.r_feed)
    drain = scipy.linalg.solve(matrix, source)
    mid = None
    p_switch = float(np.mean(g * drain**2))

    if stage.stack is not None:
        drain, mid, p_switch = solve_stack(stage, time, network_matrix, derivative, source, drain)

    # output and power
    spectrum = np.fft.rfft(drain) / samples
    spectrum[1:] *= 2
    harmonics = np.arange(len(spectrum))
    out_phasors = np.zeros_like(spectrum)
    out_phasors[1:] = spectrum[1:] * network.transfer(harmonics[1:] * stage.f0)
    i_supply = (stage.vdd - spectrum[0].real) / network.r_feed
    p_out = abs(out_phasors[1]) ** 2 / (2 * network.r_load)
    return Solution(time, drain, out_phasors, stage.vdd * i_supply, p_out, p_switch,
                    network.r_load, mid)


def solve_stack(stage, time, network_matrix, derivative, source, start):
    """Drain, mid and the stack's dissipation of the two-node stack, by Newton.

    The linear stage's drain is the start, with mid at the drain. Where Newton stalls, the
    measured stack is blended in from the linear switch behind a stiff cascode in 4 or 16
    steps.
    """
    stack = stage.stack
    samples = len(time)
    gate = stage.gate(time)
    share = stage.share(time)
    stiff = STIFF_CASCODE / stage.ron

    def currents(drain, mid, blend):
        cascode, cascode_drain, cascode_mid = stack.cascode.at(drain, mid)
        switch, switch_mid, _ = stack.switch.at(mid, gate)
        return (blend * cascode + (1 - blend) * stiff * (drain - mid),
                blend * cascode_drain + (1 - blend) * stiff,
                blend * cascode_mid - (1 - blend) * stiff,
                blend * switch + (1 - blend) * share * mid / stage.ron,
                blend * switch_mid + (1 - blend) * share / stage.ron)

    def residual(x, blend):
        drain, mid = x[:samples], x[samples:]
        drain_charge, drain_capacitance = stack.drain.charge(drain)
        mid_charge, mid_capacitance = stack.mid.charge(mid)
        drain_charge = blend * drain_charge + (1 - blend) * stage.c_stack * drain
        drain_capacitance = blend * drain_capacitance + (1 - blend) * stage.c_stack
        cascode, cascode_drain, cascode_mid, switch, switch_mid = currents(drain, mid, blend)
        value = np.concatenate([
            network_matrix @ drain + derivative @ drain_charge + cascode - source,
            blend * derivative @ mid_charge - cascode + switch])
        jacobian = np.block([
            [network_matrix + derivative * drain_capacitance, np.diag(cascode_mid)],
            [-np.diag(cascode_drain),
             blend * derivative * mid_capacitance + np.diag(switch_mid - cascode_mid)]])
        jacobian[np.diag_indices(samples)] += cascode_drain
        return value, jacobian

    def newton(x, blend):
        """Damped Newton: each step is halved until the largest residual falls."""
        value, jacobian = residual(x, blend)
        for _ in range(NEWTON_STEPS):
            if np.abs(value).max() < NEWTON_AMPERES:
                return x, value
            step = scipy.linalg.solve(jacobian, value)
            for halving in range(NEWTON_HALVINGS):
                trial = x - step / 2**halving
                trial_value, trial_jacobian = residual(trial, blend)
                if np.abs(trial_value).max() < np.abs(value).max():
                    break
            else:
                return x, value
            x, value, jacobian = trial, trial_value, trial_jacobian
        return x, value

    for steps in (1, 4, 16):
        x = np.concatenate([start, start])
        for blend in np.arange(1, steps + 1) / steps:
            x, value = newton(x, blend)
            if not np.abs(value).max() < NEWTON_AMPERES:
                break
        if np.abs(value).max() < NEWTON_AMPERES:
            break
    else:
        raise ModelError("the periodic steady state did not converge: %.3g A left at a node"
                         % np.abs(value).max())
    drain, mid = x[:samples], x[samples:]
    cascode, _, _, switch, _ = currents(drain, mid, 1.0)
    p_stack = float(np.mean(cascode * (drain - mid) + switch * mid))
    return drain, mid, p_stack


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
