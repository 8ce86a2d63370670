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


def arcs(c: CellDef) -> list[Arc]:
    """Arcs of a combinational cell: for each input, the side values that let it through.

    A unate input gets one arc (the first sensitising side state in binary order, i.e. side inputs
    at non-controlling values); a binate one (mux select, xor) one conditional arc per sense.
    """
    if c.kind == "seq" and not c.clock:      # a latch while open: data to output, like a buffer
        side = ((c.enable, True),) + (((c.clear, False),) if c.clear else ())
        return [Arc(c.name, c.next_state, o, side, "positive_unate", None) for o in c.outputs]
    if c.kind != "logic" or not c.function:
        return []
    out = []
    for p in c.inputs:
        others = [q for q in c.inputs if q != p]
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
            out += [Arc(c.name, p, o, side, sense, when) for o in c.outputs]
    return out


def leak_states(c: CellDef) -> list[tuple[tuple[str, bool], ...]]:
    return [tuple(zip(c.inputs, v)) for v in product((False, True), repeat=len(c.inputs))]


def when_of(state) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state)
