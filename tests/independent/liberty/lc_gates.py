"""Every pass/fail limit of the independent Liberty checker, in one place, so that the real
check and the tests that feed each gate a case just past its limit call the same function.
(Its own module: the checker shares no code with flow/.)"""

# The checker's tolerances (never widened): Liberty value against the independent simulation.
DELAY_TOL = 0.05         # cell_rise, cell_fall, rise_transition, fall_transition
POWER_TOL = 0.10         # rise_power, fall_power, leakage_power, cell_leakage_power
CAP_TOL = 0.10           # capacitance, rise_/fall_capacitance, max_capacitance
TOL = {"cell_rise": DELAY_TOL, "cell_fall": DELAY_TOL, "rise_transition": DELAY_TOL,
       "fall_transition": DELAY_TOL, "rise_power": POWER_TOL, "fall_power": POWER_TOL,
       "leakage_power": POWER_TOL, "cell_leakage_power": POWER_TOL, "capacitance": CAP_TOL,
       "rise_capacitance": CAP_TOL, "fall_capacitance": CAP_TOL, "max_capacitance": CAP_TOL,
       "pin_fall_power": POWER_TOL}
# Rise/fall order: where the simulated rise and fall values differ by more than this (of the
# larger magnitude), the Liberty's rise-minus-fall must have the same sign. 2 % is 20x the
# checker's own numerical noise (step halving moves results by < 0.1 %), and it catches a
# swap of two tables that the 5 %/10 % tolerance alone misses where they differ by < 5 %/10 %.
ORDER_MIN_GAP = 0.02
# Halving the fine time step moves no simulated result by more than this.
STEP_TOL = 0.01
# A half of a transient run has settled when the output is this close to a rail (V).
SETTLED_V = 1e-3
# A DC output is a clean logic level within this fraction of VDD from a rail.
LOGIC_MARGIN = 0.1
# The max_capacitance search stops when the worse output transition is this close to the
# target (relative); a search that never gets there fails the max_capacitance entry.
MAXCAP_REL = 1e-3
# Values that must be equal (max_transition = the kit's default_max_transition), relative.
SAME_REL = 1e-9
# min_pulse_width: the Liberty's width against the narrowest width this checker found to
# work, within DELAY_TOL of it plus an allowance: the interval its bisection left (the
# widest width that failed to the narrowest that worked), and MPW_RAMP_FRAC of the ramp.
# A pulse narrower than its ramp turns back before the rail, its extreme moving by
# VDD / (2 x ramp) per unit of width: 2 % of the ramp is the width over which that extreme
# moves by 1 % of VDD, a difference two simulations of such a pulse may show (at the largest
# slew the narrowest working high pulse is a few ps, its extreme a hair above 50 %).
MPW_RAMP_FRAC = 0.02
# A PFD's pulse trial: its output must be within this fraction of VDD of the rail it must
# reach (set, or cleared again) for the flip-flop to count as working.
PULSE_MARGIN = 0.1


def within(lib: float, sim: float, tol: float) -> bool:
    """|lib - sim| <= tol x |sim|: the Liberty value against the simulated one."""
    return abs(lib - sim) <= tol * abs(sim)


def same_value(a: float, b: float) -> bool:
    return abs(a - b) <= SAME_REL * max(abs(a), abs(b))


def order_judged(sim_rise: float, sim_fall: float, min_gap: float = ORDER_MIN_GAP) -> bool:
    """The simulated rise and fall differ clearly (by more than min_gap of the larger)."""
    return abs(sim_rise - sim_fall) > min_gap * max(abs(sim_rise), abs(sim_fall))


def order_agrees(lib_rise: float, lib_fall: float, sim_rise: float, sim_fall: float,
                 min_gap: float = ORDER_MIN_GAP) -> bool:
    """Where the simulation's rise and fall differ clearly, the Liberty orders them the same way."""
    if not order_judged(sim_rise, sim_fall, min_gap):
        return True
    return (lib_rise - lib_fall) * (sim_rise - sim_fall) > 0


def step_stable(base: float, halved: float, tol: float = STEP_TOL) -> bool:
    """A result with the time step halved is within tol of the result at the normal step."""
    return abs(halved - base) <= tol * abs(base)


def settled(volts: float, vdd: float, tol: float = SETTLED_V) -> bool:
    return min(abs(volts), abs(volts - vdd)) <= tol


def logic_level(volts: float, vdd: float, margin: float = LOGIC_MARGIN):
    """True/False for a clean high/low, None in between."""
    if volts >= (1 - margin) * vdd:
        return True
    if volts <= margin * vdd:
        return False
    return None


def converged(transition: float, target: float, rel: float = MAXCAP_REL) -> bool:
    """The max_capacitance search has reached the target transition."""
    return abs(transition - target) <= rel * target


def mpw_allowance(slew: float, resolution: float, frac: float = MPW_RAMP_FRAC) -> float:
    """The absolute allowance (ns) of a min_pulse_width at input slew (20-80 %, ns): frac of
    its 0-100 % ramp, plus the bisection's resolution."""
    return frac * slew / 0.6 + resolution


def mpw_within(lib: float, sim: float, allowance: float, tol: float = DELAY_TOL) -> bool:
    """|lib - sim| <= tol x sim + allowance."""
    return abs(lib - sim) <= tol * abs(sim) + allowance


def pulse_level(volts: float, rail: float, vdd: float, margin: float = PULSE_MARGIN) -> bool:
    """A pulse trial's output at the rail it must reach: |volts - rail| <= margin x VDD."""
    return abs(volts - rail) <= margin * vdd


def stays_clear(volts: float, vdd: float) -> bool:
    """A PFD output on a falling clock edge: never reaching half of VDD (it was not set)."""
    return volts < vdd / 2
