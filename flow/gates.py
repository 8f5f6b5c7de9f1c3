"""Every pass/fail limit of the project in one place, so that the real check and the
test that feeds it a case just past its limit call the same function.

    python3 flow/gates.py GATE NUMBER ...    prints true or false (for the Tcl flow)"""
import sys


def within_tolerance(measured: float, target: float, tol: float) -> bool:
    """A kit-check figure: |measured - target| <= tol."""
    return abs(measured - target) <= tol


def kit_tolerance(t: dict) -> float:
    """The tolerance of a flow/kitcheck/targets.json entry: tol_abs, or tol_rel x |target|."""
    return t["tol_abs"] if "tol_abs" in t else t["tol_rel"] * abs(t["target"])


def kit_figure_ok(t: dict, measured: float) -> bool:
    return within_tolerance(measured, t["target"], kit_tolerance(t))


def ratio_ok(ours: float, kit: float, max_ratio: float) -> bool:
    """A figure against the kit cell's: ours / kit <= max_ratio."""
    return ours / kit <= max_ratio


def ratio_at_least(ours: float, kit: float, min_ratio: float) -> bool:
    """A figure that must not fall short of the kit cell's (a decap's capacitance per um2):
    ours / kit >= min_ratio."""
    return ours / kit >= min_ratio


def mismatch_ok(tplh: float, tphl: float, max_mismatch: float) -> bool:
    """Rise against fall delay of one arc: |tplh - tphl| / their mean <= max_mismatch."""
    return abs(tplh - tphl) / ((tplh + tphl) / 2) <= max_mismatch


def never_worse(seed_cost: float, chosen_cost: float) -> bool:
    """The sizing loop's result against its seed: the chosen cost is not above the seed's."""
    return chosen_cost <= seed_cost


def same_bytes(a: bytes, b: bytes) -> bool:
    """The same seed writes the same table, byte for byte."""
    return a == b


def density_ok(kind: str, measured: float, required: float) -> bool:
    """A density rule: kind "min" needs measured >= required, "max" measured <= required."""
    if kind not in ("min", "max"):
        raise ValueError(f"density rule kind '{kind}': must be min or max")
    return measured >= required if kind == "min" else measured <= required


def in_range(value: float, lo: float, hi: float) -> bool:
    """A figure bounded on both sides, lo <= value <= hi."""
    return lo <= value <= hi


def no_violations(count: int) -> bool:
    """Detailed-route violations, DRC markers: none."""
    return count == 0


def same_value(applied: float, spec: float, resolution: float) -> bool:
    """A value a tool reports back against the value it was given: equal to within half of
    the last digit the tool prints (resolution)."""
    return abs(applied - spec) <= resolution / 2


def rel_error_ok(measured: float, reference: float, tol: float) -> bool:
    """A figure against an independent reference: |measured / reference - 1| <= tol."""
    return abs(measured / reference - 1) <= tol


def settled(v_end: float, rail: float, vdd: float, frac: float) -> bool:
    """A characterization run's output at the end of a half period: within frac x VDD of
    the rail it is heading for."""
    return abs(v_end - rail) <= frac * vdd


# ---- the phase-frequency detector (flow/pfd/): its transfer curve, UP - DN against phase
def pfd_sign_ok(phases: list, nets: list) -> bool:
    """The right sign at every nonzero phase: UP - DN > 0 where REF leads (phase > 0),
    < 0 where FB leads."""
    return all((n > 0) if p > 0 else (n < 0) for p, n in zip(phases, nets) if p != 0)


def pfd_monotonic(phases: list, nets: list) -> bool:
    """UP - DN never falls as the phase grows."""
    order = sorted(range(len(phases)), key=lambda i: phases[i])
    return all(nets[b] >= nets[a] for a, b in zip(order, order[1:]))


def pfd_point_ok(phase: float, net: float) -> bool:
    """One point outside the dead zone: the right sign and at least half the ideal
    magnitude (|UP - DN| >= |phase| / 2)."""
    return phase != 0 and (net > 0) == (phase > 0) and abs(net) >= abs(phase) / 2


def at_most(value, limit: float) -> bool:
    """A figure with an absolute upper limit; a figure that could not be found (None) fails."""
    return value is not None and value <= limit


def output_stuck(level_v: float, vdd: float, width_ps, period_ps: float) -> bool:
    """A PFD output whose reset does not clear it: high (above VDD/2) where a cycle ends,
    or a pulse as long as a period. width_ps None: no pulse measured (it never fell)."""
    return level_v > vdd / 2 or (width_ps is not None and width_ps >= period_ps)


# ---- a regenerated cell against its committed figures (a template change loses nothing)
LOSE_NOTHING = 0.01


def no_worse_than_before(before, now, sense: str, vdd: float = 1.2, tol: float = LOSE_NOTHING) -> bool:
    """One figure of a cell's report before and after its layout was regenerated, at most
    tol worse. sense "max": larger is worse (delay, energy, current, capacitance, leakage,
    resistance, dead zone): now <= before x (1 + tol); "one": a gain, worse away from 1:
    |now - 1| <= |before - 1| + tol; "level": a tie's output level, worse towards the other
    rail by more than tol x VDD; "same": a yes/no verdict, unchanged."""
    if sense == "max":
        return now <= before * (1 + tol)
    if sense == "one":
        return abs(now - 1) <= abs(before - 1) + tol
    if sense == "level":
        return now >= before - tol * vdd if before > vdd / 2 else now <= before + tol * vdd
    if sense == "same":
        return now == before
    raise ValueError(f"sense '{sense}': must be max, one, level or same")


# ---- cells without signal pins (specification, section 5.2)
# A filler has no device, so no DC path from VDD to VSS: its leakage run (flow/liberty/leak.sp
# on its extracted layout, every node shunted to ground by 1e15 Ohm) draws 1.2 V over the shunt
# at VDD alone, 1.44 fW. One off device leaks at least 3.5 pW at 1.2 V (thr_inv_x1, A high, at
# mos_ss, the least leakage of any state of any cell of the library). 0.1 pW lies a factor 35
# below that and 70 above the floor: a device, or a path of less than 14 TOhm, fails it.
FILLER_LEAK_MAX_PW = 0.1


def filler_no_dc_path(leak_pw: float) -> bool:
    """A filler's leakage at DC: at most FILLER_LEAK_MAX_PW."""
    return at_most(leak_pw, FILLER_LEAK_MAX_PW)


GATES = {"ratio_ok": ratio_ok, "ratio_at_least": ratio_at_least, "at_most": at_most}


def main(argv):
    """GATE NUMBER ...: the verdict of one gate of GATES, printed true or false."""
    if not argv or argv[0] not in GATES:
        sys.exit(f"gates.py: name a gate ({', '.join(GATES)}) and its numbers")
    try:
        args = [float(a) for a in argv[1:]]
    except ValueError:
        sys.exit(f"gates.py {argv[0]}: the arguments must be numbers: {' '.join(argv[1:])}")
    print("true" if GATES[argv[0]](*args) else "false")


if __name__ == "__main__":
    main(sys.argv[1:])
