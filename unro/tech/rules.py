"""Design-rule values read from the kit's Magic tech file, not typed in by hand.

Cell generators need numbers such as poly spacing or licon enclosure.  Copying
them into code lets them drift from the kit that signs off the layout, so this
module parses the ``drc`` section of ``sky130A.tech`` (the deck Magic itself
checks against) and looks values up by the kit rule id that ends each rule's
message, e.g. ``"poly spacing to Diffusion < %d (poly.4)"``.

Only statements active in the ``full`` variant are kept, because that is the
variant sign-off DRC runs.  ``width``/``spacing``/``surround``/``overhang``/
``extend``/``area`` (plus ``widespacing``, ``edge4way``, ``cifwidth`` and
``cifspacing``, which carry one meaningful distance) become :class:`Rule`
rows; every other statement is kept in :attr:`RuleTable.unparsed` so nothing is
silently dropped and nothing crashes the parser.

Units: DRC distances are in (lambda / drc scalefactor), with lambda taken from
the ``cifoutput`` scalefactor (10 nm for sky130A), i.e. 1 nm here.  Values are
returned in um rounded to 1e-4 (areas in um^2 rounded to 1e-6, so
0.07011 um^2 survives).
"""
from __future__ import annotations

import functools
import os
import re
from pathlib import Path
from typing import NamedTuple

__all__ = ["Rule", "RuleError", "RuleTable", "load_rules", "default_tech_path", "KINDS"]

#: kinds that carry a single distance (or area) and are turned into rows
KINDS = ("width", "spacing", "surround", "overhang", "extend", "area",
         "widespacing", "edge4way", "cifwidth", "cifspacing")

#: The kit's periphery-rules document names some rules differently from the
#: Magic deck (``ct.*`` is ``mcon.*`` there, ``m1.*`` is ``met1.*``); a lookup of
#: a doc name that the deck lacks falls back to the deck's name so callers can
#: use either.  Only used when the literal id is absent.
DOC_SYNONYMS = (("ct.", "mcon."), ("m1.", "met1."), ("m2.", "met2."), ("m3.", "met3."),
                ("m4.", "met4."), ("m5.", "met5."))


class RuleError(LookupError):
    """Missing, ambiguous or malformed rule; the message names id, file and line."""


class Rule(NamedTuple):
    id: str | None          # text inside the message's last (...) e.g. "poly.4"
    kind: str               # one of KINDS
    layers1: frozenset      # resolved Magic types of the first layer group
    layers2: frozenset | None
    value: float            # um (um^2 for area)
    message: str
    line: int               # 1-based line in the tech file where the statement starts
    raw: str                # statement text, continuations joined


class Unparsed(NamedTuple):
    id: str | None
    keyword: str
    line: int
    raw: str


def default_tech_path() -> Path:
    """``$PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech`` (defaults /opt/pdk, sky130A)."""
    pdk = os.environ.get("PDK", "sky130A")
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / pdk / "libs.tech" / "magic" / f"{pdk}.tech"


def _sections(lines):
    """Yield (name, [(lineno, text)]) for each top-level ``name ... end`` block."""
    name, body = None, []
    for no, text in enumerate(lines, 1):
        s = text.split("#", 1)[0].strip() if not text.lstrip().startswith("#") else ""
        if name is None:
            if s and " " not in s:
                name, body = s, []
        elif s == "end":
            yield name, body
            name = None
        else:
            body.append((no, text.rstrip("\n")))


def _tokens(s):
    """Split on whitespace; a ``"`` string runs to its closing quote or end of
    statement (the kit has messages with a missing closing quote)."""
    out, i = [], 0
    while i < len(s):
        if s[i].isspace():
            i += 1
        elif s[i] == '"':
            j = s.find('"', i + 1)
            j = len(s) if j < 0 else j
            out.append(('"', s[i + 1:j]))
            i = j + 1
        else:
            j = i
            while j < len(s) and not s[j].isspace():
                j += 1
            out.append(("", s[i:j]))
            i = j
    return out


class _Layers:
    """Magic type names, aliases, planes and contact residues -> type-set resolver.

    Canonical type name is the first name on its ``types`` line (e.g. ``nmos``
    for nfet, ``viali`` for mcon); query names go through the same resolver, so
    callers may use any synonym.
    """

    def __init__(self, secs):
        self.canon, self.plane, self.residues, self.alias = {}, {}, {}, {}
        planes = {}
        for _, t in secs.get("planes", []):
            names = t.split("#")[0].split()
            if names:
                ns = names[0].split(",")
                for n in ns:
                    planes[n] = ns[0]
        self.planes = planes
        for _, t in secs.get("types", []):
            f = t.split("#")[0].split()
            if len(f) >= 2:
                ns = f[1].split(",")
                for n in ns:
                    self.canon[n] = ns[0]
                self.plane[ns[0]] = planes.get(f[0].lstrip("-"), f[0].lstrip("-"))
        for _, t in secs.get("contact", []):
            f = t.split("#")[0].split()
            if len(f) >= 3 and f[0] in self.canon:
                self.residues[self.canon[f[0]]] = {self.canon.get(r, r) for r in f[1:]}
        for _, t in secs.get("aliases", []):
            f = t.split("#")[0].split()
            if len(f) >= 2:
                self.alias[f[0]] = f[1]

    def _split(self, expr):
        """Split a comma list at top level (parentheses may hold commas)."""
        parts, depth, cur = [], 0, ""
        for c in expr:
            depth += (c == "(") - (c == ")")
            if c == "," and depth == 0:
                parts.append(cur)
                cur = ""
            else:
                cur += c
        return [p for p in parts + [cur] if p]

    @functools.lru_cache(maxsize=None)
    def resolve(self, expr: str) -> frozenset:
        """Resolve ``a,*b,alias,(x,y)/a,~(z)/a,t/li`` to canonical Magic types.

        ``*t`` adds every contact with residue t.  A ``/plane`` suffix only
        matters for ``~(...)`` (complement within that plane); on a positive
        set it names which image of a contact is checked, not which types.
        Unknown names are kept verbatim rather than raising.
        """
        out = set()
        for item in self._split(expr):
            neg = item.startswith("~")
            item = item.lstrip("~")
            group = item.startswith("(")
            if group:
                close = item.rfind(")")
                body, pl = item[1:close], item[close + 1:].lstrip("/")
            else:
                body, _, pl = item.partition("/")
            if group or neg:
                s = self.resolve(body)
                if neg:
                    p = self.planes.get(pl, pl)
                    s = {t for t, tp in self.plane.items() if tp == p or not p} - s
                out |= s
            elif body.startswith("*"):
                base = self.resolve(body[1:])
                out |= base | {c for c, r in self.residues.items() if r & base}
            elif body in self.alias:
                out |= self.resolve(self.alias[body])
            else:
                out.add(self.canon.get(body, body))
        return frozenset(out)


class RuleTable:
    """Rule rows from one tech file, indexed by kit rule id."""

    def __init__(self, rows, unparsed, path):
        self.rows, self.unparsed, self.path = list(rows), list(unparsed), str(path)
        self._by_id = {}
        for r in self.rows:
            self._by_id.setdefault(r.id, []).append(r)
        self._layers = None

    # -- parsing -----------------------------------------------------------
    @classmethod
    def from_tech(cls, path, variant: str = "full") -> "RuleTable":
        path = Path(path)
        lines = path.read_text().splitlines()
        secs = {}
        for name, body in _sections(lines):
            secs.setdefault(name, body)
        if "drc" not in secs:
            raise RuleError(f"no drc section in {path}")
        lay = _Layers(secs)
        lam_nm = cls._lambda_nm(secs.get("cifoutput", []), path)
        rows, unparsed = [], []
        scale, active, styles = 1, True, 0
        for no, raw in cls._statements(secs["drc"]):
            toks = _tokens(raw)
            kw = toks[0][1]
            if kw == "style":
                styles += 1
                active = styles == 1   # Magic's default DRC style is the first
                continue
            if kw == "variants":
                vs = " ".join(t for _, t in toks[1:])
                active = styles <= 1 and (vs.strip() == "*" or f"({variant})" in vs.replace(" ", ""))
                continue
            if not active:
                continue
            if kw == "scalefactor":
                scale = cls._num(toks[1][1], path, no)
                continue
            if kw in ("cifstyle",):
                continue
            msgs = [t for q, t in toks if q]
            msg = msgs[-1] if msgs else ""
            m = re.search(r"\(([^()]*)\)\s*$", msg)
            rid = m.group(1).strip() if m else None
            words = [t for q, t in toks[1:] if not q]
            row = cls._row(kw, words, lay, path, no, lam_nm / scale / 1000.0)
            if row is None:
                unparsed.append(Unparsed(rid, kw, no, raw))
            else:
                k, l1, l2, v = row
                rows.append(Rule(rid, k, l1, l2, v, msg, no, raw))
        rows += cls._cif_rows(secs.get("cifoutput", []), path, lam_nm)
        rows += [r for u in unparsed if (r := cls._reach_row(u)) is not None]
        t = cls(rows, unparsed, path)
        t._layers = lay
        return t

    #: cifoutput amounts Magic itself uses to draw layers its DRC never checks (they are derived;
    #: the KLayout deck does check them): (id, the statement that opens the layer, operation).
    #: NPC grows around poly contacts, implants around diffusion, and NPC and implant gaps narrower
    #: than the bridge amount are filled (so that is the NPC and implant spacing Magic guarantees).
    CIF_AMOUNTS = (("cif.NPC", "layer NPC pc", "grow"),
                   ("cif.NPC.bridge", "layer NPC pc", "bridge"),
                   ("cif.NSDM", "templayer baseNSDM", "grow"),
                   ("cif.PSDM", "bloat-or allpactivetap", "bloat-or"),
                   ("cif.NSDM.bridge", "templayer extendNSDM", "bridge"),
                   ("cif.PSDM.bridge", "templayer extendPSDM", "bridge"))

    @classmethod
    def _cif_rows(cls, cif, path, lam_nm):
        """Rows of CIF_AMOUNTS from the ``gdsii`` output style."""
        found, in_gds, open_ = {}, False, {}
        for no, text in cif:
            t = text.split("#")[0].strip()
            if t.startswith("style"):
                in_gds = t.split()[1:2] == ["gdsii"]
                continue
            if not in_gds or not t:
                continue
            f = t.split()
            for rid, head, op in cls.CIF_AMOUNTS:
                if rid in found or rid in open_:
                    continue
                if t.startswith(head):
                    if op == "bloat-or":              # 'bloat-or types * N other 0': value on this line
                        found[rid] = (no, t, f[3])
                    else:
                        open_[rid] = op
            for rid, op in list(open_.items()):
                if f[0] == op:
                    found[rid] = (no, t, f[1])
                    del open_[rid]
        rows = []
        for rid, (no, raw, val) in found.items():
            v = round(cls._num(val, path, no) * lam_nm / 10 / 1000.0, 4)   # cif units: scalefactor 10 nm
            rows.append(Rule(rid, "cifgrow", frozenset(), None, v, raw, no, raw))
        return rows

    @staticmethod
    def _reach_row(u):
        """Latch-up reach (LU.2, LU.3) is stated only in the message of a
        cifmaxwidth rule: 'N-diff distance to P-tap must be < 15.0um (LU.2)'."""
        if u.keyword != "cifmaxwidth" or not u.id or not u.id.startswith("LU."):
            return None
        m = re.search(r"<\s*([0-9.]+)\s*um", u.raw)
        if not m:
            return None
        return Rule(u.id, "maxdistance", frozenset(), None, float(m.group(1)), u.raw, u.line, u.raw)

    @staticmethod
    def _statements(body):
        """Join ``\\``-continued lines; drop comments. Yields (first line no, text)."""
        buf, start = "", None
        for no, text in body:
            if not buf and text.lstrip().startswith("#"):
                continue
            s = text.rstrip()
            if start is None:
                start = no
            if s.endswith("\\"):
                buf += s[:-1] + " "
                continue
            buf += s
            if buf.strip():
                yield start, buf.strip()
            buf, start = "", None
        if buf.strip():
            yield start, buf.strip()

    @staticmethod
    def _num(tok, path, no):
        try:
            return float(tok)
        except ValueError:
            raise RuleError(f"{path}:{no}: malformed number {tok!r}") from None

    @classmethod
    def _lambda_nm(cls, cif, path):
        """Magic lambda in nm from the first cifoutput ``scalefactor N [unit]``
        (Magic's default unit is centimicrons = 10 nm)."""
        for no, t in cif:
            f = t.split("#")[0].split()
            if f and f[0] == "scalefactor":
                n = cls._num(f[1], path, no)
                unit = f[-1] if len(f) > 2 else ""
                return n * {"nanometers": 1.0, "angstroms": 0.1}.get(unit, 10.0)
        return 10.0

    @classmethod
    def _row(cls, kw, w, lay, path, no, um):
        """(kind, layers1, layers2, value) for one statement, or None if the
        statement has no single meaningful distance."""
        def num(tok, sq=False):
            v = cls._num(tok, path, no) * (um * um if sq else um)
            return round(v, 6 if sq else 4)   # 1e-4 um**2 would lose kit digits (0.07011)
        R = lay.resolve
        try:
            if kw == "width" and len(w) >= 2:
                return kw, R(w[0]), None, num(w[1])
            if kw in ("spacing", "surround", "overhang", "extend", "edge4way") and len(w) >= 3:
                return kw, R(w[0]), R(w[1]), num(w[2])
            if kw == "widespacing" and len(w) >= 4:      # types1 wwidth types2 dist
                return kw, R(w[0]), R(w[2]), num(w[3])
            if kw == "area" and len(w) >= 3:             # types minarea minwidth
                num(w[2])                                # validate the width too
                return kw, R(w[0]), None, num(w[1], sq=True)
            if kw == "cifwidth" and len(w) >= 2:
                return kw, frozenset([w[0]]), None, num(w[1])
            if kw == "cifspacing" and len(w) >= 3:
                return kw, frozenset([w[0]]), frozenset([w[1]]), num(w[2])
        except IndexError:
            pass
        return None

    # -- lookup ------------------------------------------------------------
    def _key(self, rid):
        if rid in self._by_id:
            return rid
        for doc, deck in DOC_SYNONYMS:
            if rid.startswith(doc) and deck + rid[len(doc):] in self._by_id:
                return deck + rid[len(doc):]
        raise RuleError(f"rule {rid!r} not found in {self.path}")

    def entries(self, rid: str, kind: str | None = None, layer: str | None = None) -> list[Rule]:
        """All rows for ``rid``, optionally filtered by kind and by a Magic type
        (any synonym/alias) contained in the first or second layer group."""
        rows = self._by_id[self._key(rid)]
        if kind:
            rows = [r for r in rows if r.kind == kind]
        if layer:
            q = self._layers.resolve(layer) if self._layers else frozenset([layer])
            rows = [r for r in rows if q <= r.layers1 or (r.layers2 is not None and q <= r.layers2)]
        return rows

    def value(self, rid: str, kind: str | None = None, layer: str | None = None) -> float:
        """The one value for ``rid`` after filtering; RuleError if none or if
        the matching statements disagree (the error lists them)."""
        rows = self.entries(rid, kind, layer)
        if not rows:
            raise RuleError(f"rule {rid!r} (kind={kind}, layer={layer}) not found in {self.path}")
        vals = {r.value for r in rows}
        if len(vals) > 1:
            det = "; ".join(f"{r.kind} {r.raw.split()[1]}"
                            f"{' ' + r.raw.split()[2] if r.layers2 is not None else ''}"
                            f" = {r.value} (line {r.line})" for r in rows)
            raise RuleError(f"rule {rid!r} is ambiguous in {self.path}: {det}; "
                            f"filter with kind=/layer=")
        return vals.pop()

    def __getitem__(self, rid: str) -> float:
        return self.value(rid)

    def __contains__(self, rid) -> bool:
        try:
            self._key(rid)
            return True
        except RuleError:
            return False

    def ids(self) -> list[str]:
        return sorted(k for k in self._by_id if k)

    def __len__(self) -> int:
        return len(self.rows)


@functools.lru_cache(maxsize=None)
def _load(path: str) -> RuleTable:
    return RuleTable.from_tech(path)


def load_rules(path=None) -> RuleTable:
    """Cached table for ``path`` (default: :func:`default_tech_path`)."""
    return _load(str(path or default_tech_path()))
