"""A cell's logic from its spec's `function`: the inputs, outputs and timing arcs that the
bench, the sizing loop and the characterizer measure.

Grammar of a function (one `OUT = EXPR` per output, `;` between outputs): pins, 0, 1, `!`,
`&`, `^`, `|` (binding in that order, `!` tightest) and parentheses. A tie cell's function
is a constant (`L_HI = 1`): it has outputs but no inputs, hence no arcs.

An arc is one input to one output with every other input held at the first state (inputs
counted 0 then 1, in pin order) in which the input moves the output; its sense is
positive_unate when the output follows the input (a buffer), negative_unate when it
inverts it (an inverter, a NAND2)."""
import itertools
import re


def evaluate(func: str, state: dict) -> int:
    """The value of a spec function's right-hand side (! & ^ | over pins, 0, 1) in state."""
    toks = re.findall(r"\w+|[!&|^()]", func)
    pos = 0

    def atom():
        nonlocal pos
        t = toks[pos]
        pos += 1
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = level(0)
            pos += 1  # ")"
            return v
        return int(t) if t in ("0", "1") else state[t]

    ops = [("|", lambda a, b: a | b), ("^", lambda a, b: a ^ b), ("&", lambda a, b: a & b)]

    def level(i):
        nonlocal pos
        if i == len(ops):
            return atom()
        v = level(i + 1)
        while pos < len(toks) and toks[pos] == ops[i][0]:
            pos += 1
            v = ops[i][1](v, level(i + 1))
        return v

    return level(0)


def cell_logic(spec: dict) -> dict:
    """Inputs, outputs, each output's function, and the timing arcs: for each input and
    output, the first state of the other inputs that lets the input through, and the sense.
    A function that cannot be evaluated raises ValueError naming the spec file and field."""
    sig = [p for p in spec["pins"] if p["use"] == "signal"]
    ins = [p["name"] for p in sig if p["direction"] == "input"]
    outs = [p["name"] for p in sig if p["direction"] == "output"]
    funcs = {}
    for part in filter(str.strip, spec["function"].split(";")):
        o, rhs = (s.strip() for s in part.split("=", 1))
        funcs[o] = rhs

    def value(o, state):
        try:
            return evaluate(funcs[o], state)
        except (KeyError, IndexError) as e:
            raise ValueError(f"cells/{spec['cell']}/{spec['cell']}.spec.tcl: field function = '{spec['function']}': "
                             f"cannot evaluate {o} ({type(e).__name__} {e}: an unknown pin or a missing operand)") \
                from None
    arcs = []
    for o in outs:
        for i in ins:
            others = [x for x in ins if x != i]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo, hi = value(o, {**side, i: 0}), value(o, {**side, i: 1})
                if lo != hi:
                    arcs.append({"input": i, "output": o, "side": side,
                                 "sense": "positive_unate" if hi else "negative_unate"})
                    break
    # A cell without inputs (a tie): each output's constant level.
    levels = {o: value(o, {}) for o in outs} if not ins else {}
    return {"inputs": ins, "outputs": outs, "functions": funcs, "arcs": arcs, "levels": levels}


def arc_name(arc: dict) -> str:
    """How reports, tables and JSON name an arc: A->Y."""
    return f"{arc['input']}->{arc['output']}"
