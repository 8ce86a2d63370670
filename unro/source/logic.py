"""The cells' logic, read from the registry: Liberty Boolean functions and the timing arcs, side
states and leakage states they imply. Every stage that needs to know what a cell computes asks here."""
from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import product

from unro.source.library import CellDef


# --- Boolean functions in Liberty syntax: ! ' & * | + ^ ( ) 0 1 and juxtaposition as AND ---------
def evaluate(func: str, values: dict[str, bool]) -> bool:
    """Evaluate a Liberty `function` string (precedence: ! and ' > & > ^ > |)."""
    toks = re.findall(r"[A-Za-z_][\w\[\]]*|[01!'&*|+^()]", func)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            return not atom()
        if t == "(":
            v = expr_or()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {func!r}")
        elif t in ("0", "1"):
            v = t == "1"
        elif t is not None and re.match(r"[A-Za-z_]", t):
            v = values[t]
        else:
            raise ValueError(f"bad token {t!r} in {func!r}")
        while peek() == "'":
            take()
            v = not v
        return v

    def term():
        v = atom()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            v = atom() and v
        return v

    def expr_xor():
        v = term()
        while peek() == "^":
            take()
            v = term() != v
        return v

    def expr_or():
        v = expr_xor()
        while peek() in ("|", "+"):
            take()
            v = expr_xor() or v
        return v

    v = expr_or()
    if pos != len(toks):
        raise ValueError(f"trailing tokens in {func!r}")
    return v


@dataclass(frozen=True)
class Arc:
    """One timing arc: `pin` -> `out`, other inputs held at `side`; `sense` as Liberty's."""
    cell: str
    pin: str
    out: str
    side: tuple[tuple[str, bool], ...]
    sense: str                      # positive_unate | negative_unate | non_unate
    when: str | None                # Liberty condition when the pin is binate, else None
    timing_type: str = "combinational"   # or rising_edge, clear (unro.char.seqchar), three_state_* (unro.char.tristate)


def support(func: str) -> list[str]:
    """The pins a Liberty function names."""
    return list(dict.fromkeys(t for t in re.findall(r"[A-Za-z_][\w\[\]]*", func)))


def code_pins(c: CellDef) -> list[str]:
    """Inputs of a combinational cell that its function does not name and its enable does not
    use: a code (csdly S0..S2, dco CE/FE), which sets the delay but not the value."""
    if c.kind != "logic" or not c.function:
        return []
    used = set(support(c.function)) | set(support(c.enable or ""))
    return [p for p in c.inputs if p not in used]


def arcs(c: CellDef) -> list[Arc]:
    """Arcs of a combinational cell: for each input, the side values that let it through.

    A unate input gets one arc (the first sensitising side state in binary order, i.e. side inputs
    at non-controlling values); a binate one (mux select, xor) one conditional arc per sense.
    A cell with a code (`code_pins`) gets, per arc, the default arc (code 0, no `when`: the
    slowest code of the cells we have) and one conditional arc per code, code 0 first."""
    if c.kind == "seq" and not c.clock:      # a latch while open: data to output, like a buffer
        side = ((c.enable, True),) + (((c.clear, False),) if c.clear else ())
        return [Arc(c.name, c.next_state, o, side, "positive_unate", None) for o in c.outputs]
    if c.kind != "logic" or not c.function:
        return []
    code = code_pins(c)
    out = []
    for p in c.inputs:
        if p in code:
            continue
        others = [q for q in c.inputs if q != p and q not in code]
        found: dict[str, tuple] = {}
        for vals in product((False, True), repeat=len(others)):
            side = dict(zip(others, vals))
            if c.enable and not evaluate(c.enable, {**side, p: False}):
                continue           # a tri-state output that does not drive in this state
            lo, hi = (evaluate(c.function, {**side, p: b}) for b in (False, True))
            if lo != hi:
                found.setdefault("positive_unate" if hi else "negative_unate", tuple(side.items()))
        binate = len(found) > 1
        for sense, side in found.items():
            when = "&".join(q if v else f"!{q}" for q, v in side) if binate and side else None
            zero = tuple((q, False) for q in code)
            out += [Arc(c.name, p, o, side + zero, sense, when) for o in c.outputs]
            for k in range(2 ** len(code)) if code else ():
                cs = tuple((q, bool(k >> i & 1)) for i, q in enumerate(code))
                w = "&".join(([when] if when else []) + [q if v else f"!{q}" for q, v in cs])
                out += [Arc(c.name, p, o, side + cs, sense, w) for o in c.outputs]
    return out


def sim_arcs(arc_list: list[Arc]) -> list[Arc]:
    """The arcs a bench must simulate: one per (cell, pin, output, side state, sense); a default
    arc is its code 0 arc under another name."""
    return list({(a.cell, a.pin, a.out, a.side, a.sense): a for a in reversed(arc_list)}.values())[::-1]


def leak_states(c: CellDef) -> list[tuple[tuple[str, bool], ...]]:
    return [tuple(zip(c.inputs, v)) for v in product((False, True), repeat=len(c.inputs))]


def when_of(state) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state)
