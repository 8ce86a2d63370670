"""unro.tech.rules must reproduce the kit's known DRC numbers and track edits to the tech file."""
import re

import pytest

from unro.tech.rules import RuleError, RuleTable, default_tech_path, load_rules

TECH = default_tech_path()

KNOWN = {  # id -> um, from the SKY130 periphery rules
    "poly.1a": 0.15, "poly.2": 0.21, "poly.4": 0.075, "poly.7": 0.25,
    "diff/tap.3": 0.27, "diff/tap.8": 0.18, "diff/tap.9": 0.34,
    "licon.1": 0.17, "licon.2": 0.17, "licon.5a": 0.04, "licon.5c": 0.06, "licon.7": 0.12,
    "licon.8": 0.05, "licon.8a": 0.08, "licon.14": 0.19,
    "li.1": 0.17, "li.3": 0.17, "li.5": 0.08,
    "mcon.1": 0.17, "mcon.2": 0.19, "met1.1": 0.14, "met1.2": 0.14, "met1.4": 0.03, "met1.5": 0.06,
    "nwell.1": 0.84, "nwell.2a": 1.27,
}


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.mark.parametrize("rid,um", sorted(KNOWN.items()))
def test_known_values(rules, rid, um):
    assert rules[rid] == um


def test_kinds_layers_and_filters(rules):
    assert rules.value("poly.8", layer="nfet") == 0.13          # SRAM core rows say 0.11
    assert rules.value("licon.11", layer="nfet") == 0.055
    assert rules.value("licon.11", layer="scnfet") == 0.05
    assert rules.value("diff/tap.2", layer="pfet") == 0.42
    assert rules.value("diff/tap.9", kind="spacing", layer="ndiff") == 0.34
    assert rules.value("li.6", kind="area") == pytest.approx(0.0561)
    assert rules.value("nsd.10b") == pytest.approx(0.07011)
    (w,) = rules.entries("poly.1a")
    assert w.kind == "width" and {"poly", "polycont"} <= w.layers1 and w.layers2 is None
    (s,) = rules.entries("poly.4")
    assert s.kind == "spacing" and "ndiff" in s.layers2 and "ndiffc" in s.layers2
    assert all(r.kind == "surround" for r in rules.entries("licon.5a"))
    assert "poly.4" in rules and "poly.99" not in rules and "poly.4" in rules.ids()
    assert rules["ct.1"] == rules["mcon.1"] and rules["m1.1"] == rules["met1.1"]  # doc names


def test_ambiguous_and_missing(rules):
    with pytest.raises(RuleError, match=r"poly\.8.*ambiguous.*0\.13.*0\.11"):
        rules["poly.8"]
    with pytest.raises(RuleError, match=r"poly\.99.*sky130A\.tech"):
        rules["poly.99"]


def test_variants_respected(rules):
    # "(rpm.3 + rpm.6 + nsd.5a)" is a spacing only in the (fast) variant
    assert "rpm.3 + rpm.6 + nsd.5a" not in rules
    assert any(u.keyword == "cifmaxwidth" and u.id == "licon.16" for u in rules.unparsed)


def test_row_count(rules):
    print(f"{len(rules)} numeric rows, {len(rules.unparsed)} unparsed, {len(rules.ids())} ids")
    assert 180 <= len(rules) <= 320


def _copy(tmp_path, edit):
    text = TECH.read_text()
    new = edit(text)
    assert new != text
    p = tmp_path / "sky130A.tech"
    p.write_text(new)
    return p


POLY4 = re.compile(r"^(\s*\*ndiff,\*mvndiff,.*\n\s*)75( corner_ok allfets)", re.M)


def test_edited_copy_changes_table(tmp_path):
    p = _copy(tmp_path, lambda t: POLY4.sub(r"\g<1>80\2", t, count=1))
    assert RuleTable.from_tech(p)["poly.4"] == 0.08


def test_removed_rule(tmp_path):
    p = _copy(tmp_path, lambda t: t.replace("(nwell.2a)", "(removed)"))
    with pytest.raises(RuleError, match=rf"nwell\.2a.*{re.escape(str(p))}"):
        RuleTable.from_tech(p)["nwell.2a"]


def test_garbage_number(tmp_path):
    p = _copy(tmp_path, lambda t: t.replace('width allnwell 840 "', 'width allnwell 8x0 "'))
    line = next(i for i, l in enumerate(p.read_text().splitlines(), 1) if "8x0" in l)
    with pytest.raises(RuleError, match=rf"{re.escape(str(p))}:{line}:.*8x0"):
        RuleTable.from_tech(p)


def test_tap_spacing_within_latchup_reach():
    from unro.tech.row import TAP_SPACING, rules as row_rules, tap_spacing_ok
    assert row_rules().lu_reach == 15.0
    assert tap_spacing_ok() and TAP_SPACING == 14.0
