"""Lilkeep read access, read error rate and pair critical charge.

Read access is counted from CLK edge 0 to DOUT at VDD/2 on a 500 MHz clock:

    access = 2 T_clk + t_sae + t0 + tau ln(VDD / dV) + t_out

t_sae is the sequencer's delay from CLK edge 2 to SAE at VDD/2. t0 and tau describe the
StrongARM decision from SAE to its output at VDD/2, and t_out the set-reset latch and the
output inverter. dV is the latch's input difference as SAE starts: VREF - RBL for a stored
0 and RBL - VREF for a stored 1, with VREF = 0.65 VDD. Each stored value has its own t0,
tau and t_out, and access is the slower of the two reads.

RBL follows its node equation C(V) dV/dt = -I(V, RWL) from the DC current-versus-level
curves of the column and its AC capacitance at a few levels, integrated in time. The
precharge turns off t_pre after edge 0, and PRE_N rising lifts RBL by C_pre VDD / C. RWL0
rises as a straight ramp through its 10 and 90 % points around t_rwl after edge 1, and its
crossing of VDD/2 adds C_rwl VDD / C. The current is the idle ports' leakage I_off(V) plus
s(RWL) (I_on(V) - I_off(V)), where I_on is the current with RWL0 high and s the share of it
that the selected port passes at that wordline level with RBL at VDD. RBL is taken as SAE
starts (10 %). A stored 1 sees only the leakage of its own port and of the 15 idle ones.

A read fails when the latch's margin is negative. The margin means are

    low  = VREF + V_os - RBL
    high = RBL - VREF - V_os

with V_os the lone latch's trip point less VREF, found with 15 neighbours on the same
VREF reading the same value, and each read's error rate is the Gaussian tail
Q(mean / sigma) = erfc(mean / (sigma sqrt 2)) / 2. Each sigma adds the latch's offset sigma
and the spread of RBL at sense in quadrature. For a stored 0 the spread comes from the
selected read port's current, scaled up and down by its relative sigma. For a stored 1 it
comes from the leakage of the column's 16 ports, whose relative sigma is that of one port
over the square root of 16.

The critical charge of a sensitive pair (q1 and q2 struck together, or qn1 and qn2) comes
from the two node equations of the symmetric pair,

    C_q  dq/dt  - C_c dqn/dt = I_q(q, qn)  - I_strike(t)
    C_qn dqn/dt - C_c dq/dt  = I_qn(q, qn)

with the cell's DC currents into each node tabulated over both levels, the node and
coupling capacitances of the extracted cell, and the strike
I0 (exp(-t / 164 ps) - exp(-t / 50 ps)), whose charge is I0 x 114 ps. The least I0 that
leaves q under qn gives the charge. The first-order form C_q (VDD - V_trip) + I_restore x
164 ps, with V_trip the loop's trip level and I_restore the pull-up current into a struck
node at 0 V, is kept beside it for comparison.
"""

import math
from dataclasses import dataclass, field

import numpy as np

VREF_SHARE = 0.65
STRIKE_DECAY_PS = 164.0
STRIKE_RISE_PS = 50.0
STRIKE_SPAN_PS = 2500.0
STRIKE_STEP_PS = 2.0

PORTS_PER_COLUMN = 16


class ModelError(ValueError):
    """Parameters with which the model cannot read or cannot be evaluated."""


@dataclass
class Parameters:
    """Parameters of one supply, temperature and process, named as in the datasheet."""

    vdd_v: float
    temp_c: float
    tclk_ns: float = 2.0

    # Sequencer, each from its CLK edge at VDD/2
    pre_ns: float = 0.0
    rwl_ns: float = 0.0
    rwl_rise_ps: float = 0.0
    sae_ns: float = 0.0
    sae_start_ns: float = 0.0
    sae_rise_ps: float = 0.0

    # Bitline
    read_current_ua: float = 0.0
    rbl_cap_ff: float = 0.0
    pre_coupling_ff: float = 0.0
    rwl_coupling_ff: float = 0.0

    # Latch
    t0_low_ps: float = 0.0
    tau_low_ps: float = 0.0
    t0_high_ps: float = 0.0
    tau_high_ps: float = 0.0
    output_low_ps: float = 0.0
    output_high_ps: float = 0.0
    offset_low_mv: float = 0.0
    offset_high_mv: float = 0.0
    sigma_low_mv: float = 0.0
    sigma_high_mv: float = 0.0

    # Cell pair
    node_cap_ff: float = 0.0
    opposite_cap_ff: float = 0.0
    coupling_cap_ff: float = 0.0
    restore_ua: float = 0.0
    trip_v: float = 0.0

    @property
    def vref_v(self):
        return VREF_SHARE * self.vdd_v


@dataclass
class Column:
    """DC current out of RBL against its level, with RWL0 high and low, and its capacitance.

    wordline_share is s(RWL), the share of the selected port's current at each level of
    wordline_v with RBL at VDD.
    """

    level_v: np.ndarray
    on_ua: np.ndarray
    off_ua: np.ndarray
    cap_level_v: np.ndarray
    cap_ff: np.ndarray
    wordline_v: np.ndarray
    wordline_share: np.ndarray

    def current_ua(self, level, share, on_scale=1.0, off_scale=1.0):
        """Current out of RBL, the selected port's part scaled by on_scale and the leakage by off_scale."""
        off = np.interp(level, self.level_v, self.off_ua)
        return off_scale * off + share * on_scale * (np.interp(level, self.level_v, self.on_ua) - off)

    def capacitance_ff(self, level):
        return np.interp(level, self.cap_level_v, self.cap_ff)

    def share(self, wordline):
        return np.interp(wordline, self.wordline_v, self.wordline_share)


@dataclass
class CellCurrents:
    """DC current into q and into qn of a symmetric pair over an evenly spaced grid of both levels."""

    level_v: np.ndarray
    into_q_ua: np.ndarray = field(repr=False)
    into_qn_ua: np.ndarray = field(repr=False)

    def at(self, q, qn):
        """Both currents by bilinear interpolation, held at the grid's edges."""
        grid = self.level_v
        spacing = grid[1] - grid[0]
        last = len(grid) - 2
        where_q = np.clip((q - grid[0]) / spacing, 0, last + 1)
        where_qn = np.clip((qn - grid[0]) / spacing, 0, last + 1)
        row = np.minimum(np.asarray(where_q).astype(int), last)
        col = np.minimum(np.asarray(where_qn).astype(int), last)
        fq = where_q - row
        fqn = where_qn - col
        currents = []
        for table in (self.into_q_ua, self.into_qn_ua):
            currents.append(table[row, col] * (1 - fq) * (1 - fqn) + table[row + 1, col] * fq * (1 - fqn)
                            + table[row, col + 1] * (1 - fq) * fqn + table[row + 1, col + 1] * fq * fqn)
        return currents

    def restore_ua(self):
        """Pull-up current into a high node held at 0 V while the opposite pair is still low."""
        return float(self.at(0.0, 0.0)[0])

    def trip_v(self):
        """Level at which the pair's own transfer qn = g(q) crosses q = qn."""
        grid = self.level_v
        response = np.full(len(grid), np.nan)
        for row in range(len(grid)):
            current = self.into_qn_ua[row]
            falling = np.flatnonzero((current[:-1] > 0) & (current[1:] <= 0))
            if len(falling) == 1:
                index = falling[0]
                share = current[index] / (current[index] - current[index + 1])
                response[row] = grid[index] + share * (grid[index + 1] - grid[index])
        valid = np.isfinite(response)
        levels = grid[valid]
        difference = response[valid] - levels
        falling = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
        if len(falling) != 1:
            raise ModelError("the pair's transfer does not cross q = qn exactly once")
        index = falling[0]
        first, second = difference[index], difference[index + 1]
        return float(levels[index] + first / (first - second) * (levels[index + 1] - levels[index]))


# Read bitline development
def wordline_v(params, time_ns):
    """RWL0 as a straight ramp through its 10 and 90 % points, time from CLK edge 0."""
    middle = params.tclk_ns + params.rwl_ns
    share = 0.5 + 0.8 * (time_ns - middle) / (params.rwl_rise_ps * 1e-3)
    return params.vdd_v * min(max(share, 0.0), 1.0)


def develop(level, start_ns, stop_ns, column, share=lambda time: 0.0, steps=400, on_scale=1.0, off_scale=1.0):
    """RBL level at stop_ns from C(V) dV/dt = -I(V, s), in V, ns, uA and fF (1 uA/fF = 1 V/ns)."""
    if stop_ns < start_ns:
        raise ModelError(f"development ends at {stop_ns:g} ns, before it starts at {start_ns:g} ns")
    if stop_ns == start_ns:
        return float(level)

    def slope(time, value):
        return -column.current_ua(value, share(time), on_scale, off_scale) / column.capacitance_ff(value)

    step = (stop_ns - start_ns) / steps
    time = start_ns
    for _ in range(steps):
        k1 = slope(time, level)
        k2 = slope(time + step / 2, level + step / 2 * k1)
        k3 = slope(time + step / 2, level + step / 2 * k2)
        k4 = slope(time + step, level + step * k3)
        level = level + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time += step
    return float(level)


def rbl_at_sense(params, column, on_scale=1.0, off_scale=1.0):
    """RBL level as SAE starts, for the column of one stored value."""
    vdd = params.vdd_v
    tclk = params.tclk_ns
    scales = {"on_scale": on_scale, "off_scale": off_scale}

    def share(time):
        return column.share(wordline_v(params, time))

    # Precharge off, then droop on the idle ports as RWL0 starts to rise
    level = vdd + params.pre_coupling_ff * vdd / column.capacitance_ff(vdd)
    level = develop(level, params.pre_ns, tclk + params.rwl_ns, column, share, **scales)

    # RWL0 at VDD/2, then the selected port until SAE starts
    level += params.rwl_coupling_ff * vdd / column.capacitance_ff(level)
    return develop(level, tclk + params.rwl_ns, 2 * tclk + params.sae_start_ns, column, share, **scales)


# Sense latch decision
def latch_delay_ps(difference_v, vdd_v, t0_ps, tau_ps):
    """StrongARM decision from SAE at VDD/2 to its output at VDD/2."""
    if difference_v <= 0:
        raise ModelError(f"latch input difference {difference_v * 1e3:.1f} mV reads the wrong value")
    return t0_ps + tau_ps * math.log(vdd_v / difference_v)


def fit_latch(difference_v, delay_ps, vdd_v):
    """Least-squares t0 and tau of delay = t0 + tau ln(VDD / dV)."""
    difference_v = np.asarray(difference_v, dtype=float)
    delay_ps = np.asarray(delay_ps, dtype=float)
    if len(difference_v) < 2 or len(difference_v) != len(delay_ps) or np.any(difference_v <= 0):
        raise ModelError("a latch fit needs two or more positive differences, each with its delay")
    spread = np.log(vdd_v / difference_v)
    matrix = np.column_stack([np.ones_like(spread), spread])
    (t0, tau), *_ = np.linalg.lstsq(matrix, delay_ps, rcond=None)
    return float(t0), float(tau)


# Read access
@dataclass
class Read:
    """One stored value's read through the model."""

    stored: int
    rbl_v: float
    difference_v: float
    decision_ps: float
    output_ps: float
    access_ns: float
    margin_mean_v: float
    margin_sigma_v: float
    error_rate: float
    error_rate_log10: float


def read(params, column, stored):
    vref = params.vref_v
    level = rbl_at_sense(params, column)
    if stored == 0:
        difference = vref - level
        t0, tau, output = params.t0_low_ps, params.tau_low_ps, params.output_low_ps
        mean, sigma = vref + params.offset_low_mv * 1e-3 - level, params.sigma_low_mv * 1e-3
    else:
        difference = level - vref
        t0, tau, output = params.t0_high_ps, params.tau_high_ps, params.output_high_ps
        mean, sigma = level - vref - params.offset_high_mv * 1e-3, params.sigma_high_mv * 1e-3
    decision = latch_delay_ps(difference, params.vdd_v, t0, tau)
    access = 2 * params.tclk_ns + params.sae_ns + (decision + output) * 1e-3
    return Read(stored, level, difference, decision, output, access, mean, sigma,
                error_rate(mean, sigma), error_rate_log10(mean, sigma))


def access(params, columns):
    """Both reads and the slower one's access in ns. columns maps a stored value to its column."""
    reads = {stored: read(params, columns[stored], stored) for stored in (0, 1)}
    return max(item.access_ns for item in reads.values()), reads


# Read margin error rate
def error_rate(mean_v, sigma_v):
    """Gaussian tail Q(mean / sigma)."""
    if sigma_v <= 0:
        raise ModelError("the margin sigma must be positive")
    return 0.5 * math.erfc(mean_v / (sigma_v * math.sqrt(2)))


def error_rate_log10(mean_v, sigma_v):
    """log10 of Q(mean / sigma), by its asymptotic series where erfc underflows."""
    rate = error_rate(mean_v, sigma_v)
    if rate > 1e-300:
        return math.log10(rate)
    ratio = mean_v / sigma_v
    return (-ratio * ratio / 2) / math.log(10) - math.log10(ratio * math.sqrt(2 * math.pi)) \
        + math.log10(1 - 1 / ratio**2)


def margin_sigmas_mv(params, columns, stack_sigma, leak_sigma, offset_sigma_mv):
    """Low and high margin sigmas in mV, and the RBL spread of each, from relative current sigmas.

    stack_sigma is the relative sigma of one read port's current, leak_sigma that of one
    port's leakage. columns maps a stored value to its column.
    """
    if stack_sigma < 0 or leak_sigma < 0 or offset_sigma_mv < 0:
        raise ModelError("a sigma must not be negative")
    column_leak = leak_sigma / math.sqrt(PORTS_PER_COLUMN)
    spreads = {}
    for stored, scales in ((0, ({"on_scale": 1 - stack_sigma}, {"on_scale": 1 + stack_sigma})),
                           (1, ({"off_scale": 1 - column_leak}, {"off_scale": 1 + column_leak}))):
        slow, fast = (rbl_at_sense(params, columns[stored], **scale) for scale in scales)
        spreads[stored] = abs(slow - fast) / 2 * 1e3
    low = math.hypot(offset_sigma_mv, spreads[0])
    high = math.hypot(offset_sigma_mv, spreads[1])
    return low, high, spreads


# Pair critical charge
def strike_ua(peak_ua, time_ps):
    return peak_ua * (np.exp(-time_ps / STRIKE_DECAY_PS) - np.exp(-time_ps / STRIKE_RISE_PS))


def strike_charge_fc(peak_ua):
    """Charge of the double-exponential strike, I0 (164 ps - 50 ps)."""
    return peak_ua * (STRIKE_DECAY_PS - STRIKE_RISE_PS) * 1e-3


def pair_charge_first_order_fc(node_cap_ff, swing_v, restore_ua, decay_ps=STRIKE_DECAY_PS):
    """C V_switch + I_restore tau, in fC."""
    return node_cap_ff * swing_v + restore_ua * decay_ps * 1e-3


def pair_upsets(peak_ua, high_struck, params, cell):
    """Whether each strike of peak I0 flips the pair.

    The pair starts holding q = VDD and qn = 0. Where high_struck is true the strike pulls
    current out of q, elsewhere it pushes current into qn. Integrated by RK4 in ps, where
    1 uA/fF is 1e-3 V/ps.
    """
    peak_ua = np.asarray(peak_ua, dtype=float)
    on_q = np.where(high_struck, -1.0, 0.0)
    on_qn = np.where(high_struck, 0.0, 1.0)
    caps = np.array([[params.node_cap_ff, -params.coupling_cap_ff],
                     [-params.coupling_cap_ff, params.opposite_cap_ff]])
    inverse = np.linalg.inv(caps) * 1e-3

    def slope(time, q, qn):
        into_q, into_qn = cell.at(q, qn)
        strike = strike_ua(peak_ua, time)
        into_q = into_q + on_q * strike
        into_qn = into_qn + on_qn * strike
        return (inverse[0, 0] * into_q + inverse[0, 1] * into_qn,
                inverse[1, 0] * into_q + inverse[1, 1] * into_qn)

    q = np.full_like(peak_ua, params.vdd_v)
    qn = np.zeros_like(peak_ua)
    step = STRIKE_STEP_PS
    time = 0.0
    for _ in range(int(STRIKE_SPAN_PS / step)):
        a = slope(time, q, qn)
        b = slope(time + step / 2, q + step / 2 * a[0], qn + step / 2 * a[1])
        c = slope(time + step / 2, q + step / 2 * b[0], qn + step / 2 * b[1])
        d = slope(time + step, q + step * c[0], qn + step * c[1])
        q = q + step / 6 * (a[0] + 2 * b[0] + 2 * c[0] + d[0])
        qn = qn + step / 6 * (a[1] + 2 * b[1] + 2 * c[1] + d[1])
        time += step
    return q < qn


def pair_charge(params, cell, lowest_ua=1.0, highest_ua=3000.0, points=16, rounds=3):
    """Least strike charge that flips the pair, struck high (down) and low (up), in fC.

    Both cases run side by side. Each round tries points strikes in parallel and narrows to
    the step between the last that kept the pair and the first that flipped it, so three
    rounds resolve I0 to about 0.3 %. Returns the smaller charge and a dict of both.
    """
    cases = ("high", "low")
    ladders = {case: np.geomspace(lowest_ua, highest_ua, points) for case in cases}
    least = {}
    for _ in range(rounds):
        peaks = np.concatenate([ladders[case] for case in cases])
        high_struck = np.repeat([case == "high" for case in cases], points)
        upsets = pair_upsets(peaks, high_struck, params, cell).reshape(len(cases), points)
        for number, case in enumerate(cases):
            if not upsets[number, -1]:
                raise ModelError(f"no strike up to I0 = {ladders[case][-1]:g} uA flips the pair struck {case}")
            if upsets[number, 0]:
                raise ModelError(f"the weakest strike, I0 = {ladders[case][0]:g} uA, already flips the pair")
            first = int(np.argmax(upsets[number]))
            least[case] = strike_charge_fc(ladders[case][first])
            ladders[case] = np.linspace(ladders[case][first - 1], ladders[case][first], points)
    return min(least.values()), least
