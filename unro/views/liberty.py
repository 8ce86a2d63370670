"""Liberty writer (views/lib/unro12t_<corner>.lib) and reports/char.md, from unro.char results.

Why the kit's header conventions: OpenSTA, Yosys and OpenROAD read the kit's files as they are,
so the same units (ns, pF, V, mA, nW, kohm), the same 20-80 % slew and 50 % delay thresholds
and the same pg_pin layout (VPWR/VGND primary, VPB/VNB wells) mean our cells mix with its cells.
Tables carry their own index_1/index_2; the templates only name the variables, as in the kit.
Areas come from the LEF SIZE, so they are those of the drawn cell, not of the registry.
"""
from __future__ import annotations

import re
from pathlib import Path

from unro import BUILD, ROOT
from unro.char.grid import MID, CornerResult, lookup
from unro.signoff.balance import BALANCE, BALANCE_MAX_SLEW
from unro.source.library import cells
from unro.source.logic import when_of
from unro.char.seqchar import CON_SLEWS
from unro.tech.corners import CORNERS, LOADS_X1, SLEWS, drive

LIB = "unro12t"
LEF_DIR = ROOT / "views" / "lef"
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def area(name: str, lef_dir: Path = LEF_DIR) -> float:
    from unro.layout.lef import size
    w, h = size(name, lef_dir)
    return w * h


def _n(x: float) -> str:
    return f"{x:.7g}"


def _table(kind: str, template: str, t, ind: str) -> list[str]:
    rows = ", \\\n".join(f'{ind}    "{", ".join(_n(v) for v in row)}"' for row in t.tables[kind])
    return [f"{ind}{kind} ({template}) {{",
            f'{ind}  index_1 ("{", ".join(_n(s) for s in t.slews)}");',
            f'{ind}  index_2 ("{", ".join(_n(c) for c in t.loads)}");',
            f"{ind}  values ( \\\n{rows});", f"{ind}}}"]


def _constraint(kind: str, z: list[list[float]], ind: str) -> list[str]:
    """A 3 x 3 constraint table (vio_3_3_1): index_1 the related pin's slew, index_2 the constrained
    pin's, both CON_SLEWS, as the kit's setup and hold tables."""
    idx = ", ".join(_n(s) for s in CON_SLEWS)
    rows = ", \\\n".join(f'{ind}    "{", ".join(_n(v) for v in row)}"' for row in z)
    return [f"{ind}{kind} (vio_3_3_1) {{", f'{ind}  index_1 ("{idx}");', f'{ind}  index_2 ("{idx}");',
            f"{ind}  values ( \\\n{rows});", f"{ind}}}"]


def _table1(kind: str, t, ind: str) -> list[str]:
    """A table over input slew only (a tri-state disable arc: the output node plays no part)."""
    return [f"{ind}{kind} (del_1_7) {{", f'{ind}  index_1 ("{", ".join(_n(s) for s in t.slews)}");',
            f'{ind}  values ("{", ".join(_n(v) for v in t.tables[kind][0])}");', f"{ind}}}"]


def _header(res: CornerResult) -> list[str]:
    lib, temp, vdd = CORNERS[res.corner]
    c = res.corner
    return [f"/* {LIB}, corner {c} (kit models '{lib}', {temp:g} C, {vdd:g} V).",
            "   Written by unro.views.liberty from ngspice runs on Magic-extracted netlists (parasitic C);",
            "   regenerate with `make lib` (python -m unro lib), do not edit.",
            "   internal_power: energy per output edge in pJ = supply energy of the edge minus",
            "   C_load * VDD^2 on a rising output (STA adds 1/2 C V^2 per edge as switching power). */",
            f"library ({LIB}_{c}) {{", "  technology (cmos);", "  delay_model : table_lookup;",
            '  bus_naming_style : "%s[%d]";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
            '  current_unit : "1mA";', '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
            "  capacitive_load_unit (1, pf);", "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
            "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
            f"  default_max_transition : {_n(SLEWS[-1])};",
            "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
            "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
            "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 1;",
            "  nom_process : 1;", f"  nom_temperature : {_n(temp)};", f"  nom_voltage : {_n(vdd)};",
            f"  operating_conditions ({c}) {{", "    process : 1;", f"    temperature : {_n(temp)};",
            f"    voltage : {_n(vdd)};", "    tree_type : balanced_tree;", "  }",
            f"  default_operating_conditions : {c};",
            f"  voltage_map (VPWR, {_n(vdd)});", "  voltage_map (VGND, 0);",
            f"  voltage_map (VPB, {_n(vdd)});", "  voltage_map (VNB, 0);",
            "  lu_table_template (del_1_7_7) {", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            '    index_1 ("1, 2, 3, 4, 5, 6, 7");', '    index_2 ("1, 2, 3, 4, 5, 6, 7");', "  }",
            "  lu_table_template (del_1_7) {", "    variable_1 : input_net_transition;",
            '    index_1 ("1, 2, 3, 4, 5, 6, 7");', "  }",
            "  power_lut_template (power_outputs_1) {", "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            '    index_1 ("1, 2, 3, 4, 5, 6, 7");', '    index_2 ("1, 2, 3, 4, 5, 6, 7");', "  }",
            "  power_lut_template (power_inputs_1) {", "    variable_1 : input_transition_time;",
            '    index_1 ("1, 2, 3, 4, 5, 6, 7");', "  }",
            # the kit's constraint templates: related (clock) pin slew first, constrained pin second
            "  lu_table_template (vio_3_3_1) {", "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            '    index_1 ("1, 2, 3");', '    index_2 ("1, 2, 3");', "  }",
            "  lu_table_template (constraint_3_0_1) {", "    variable_1 : related_pin_transition;",
            '    index_1 ("1, 2, 3");', "  }"]


def sdf_cond(when: str) -> str:
    """A Liberty `when` that is a product of pins and negated pins ("A0&!A1", as unro.source.logic
    writes them) in the form an SDF COND and a Verilog specify `if` take: "A0==1'b1&&A1==1'b0".

    Why: OpenSTA copies `sdf_cond` into the SDF verbatim, and Icarus's SDF reader knows only ports,
    constants, ==, !=, ===, !==, && and || there; `A0&!A1` is a syntax error after which it drops
    the rest of the file. The Verilog models put the same text in their `if` paths
    (unro.views.verilog), so COND and path read alike to any reader that matches them."""
    lits = [x.strip() for x in re.split(r"[&*]", when)]
    out = []
    for lit in lits:
        m = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)\s*(')?", lit)
        if not m:
            raise ValueError(f"when {when!r}: not a product of pins and negated pins")
        out.append(f"{m[2]}==1'b{0 if bool(m[1]) != bool(m[3]) else 1}")
    return "&&".join(out)


PG = [("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
      ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")]


def _cell(res: CornerResult, name: str, lef_dir: Path) -> list[str]:
    c = cells()[name]
    my = [t for t in res.arcs if t.arc.cell == name]
    leak = {s: v for (n, s), v in res.leakage.items() if n == name}
    ls = [f"  cell ({name}) {{", f"    area : {_n(area(name, lef_dir))};"]
    # protection and grouping from the registry (unro.source.library: footprint, dont_use, dont_touch)
    ls += [f'    cell_footprint : "{c.footprint}";'] if c.footprint else []
    ls += ["    dont_touch : true;"] if c.dont_touch else []
    ls += ["    dont_use : true;"] if c.dont_use else []
    if leak:
        ls += [f"    cell_leakage_power : {_n(sum(leak.values()) / len(leak))};"]
        for s, v in leak.items():
            ls += ["    leakage_power () {"] + ([f'      when : "{when_of(s)}";'] if s else []) + \
                  [f"      value : {_n(v)};", "    }"]
    if c.kind == "seq" and c.clock:
        ls += ['    ff ("IQ", "IQN") {', f'      clocked_on : "{c.clock}";', f'      next_state : "{c.next_state}";', "    }"]
    elif c.kind == "seq":
        ls += ['    latch ("IQ", "IQN") {', f'      enable : "{c.enable}";', f'      data_in : "{c.next_state}";']
        ls += [f'      clear : "{c.clear}";'] if c.clear else []
        ls += ["    }"]
    for pg, typ, bias in PG:
        ls += [f"    pg_pin ({pg}) {{", f"      pg_type : {typ};", f"      voltage_name : {pg};"]
        ls += [f"      related_bias_pin : {bias};"] if bias else ["      physical_connection : device_layer;"]
        ls += ["    }"]
    cons = res.constraints.get(name, {})
    for p in c.inputs:
        caps = [t.pin_cap for t in my if t.arc.pin == p and t.arc.timing_type in ("combinational",
                                                                                  "three_state_enable")]
        if not caps and p in cons.get("cap", {}):
            x = cons["cap"][p]          # one value, or (rise, fall)
            caps = [tuple(x) if isinstance(x, (list, tuple)) else (x, x)]
        rise = max((x[0] for x in caps), default=0.0)
        fall = max((x[1] for x in caps), default=0.0)
        ls += [f"    pin ({p}) {{", "      direction : input;"] + (["      clock : true;"] if p == c.clock else []) + [
               f"      capacitance : {_n((rise + fall) / 2)};",
               f"      rise_capacitance : {_n(rise)};", f"      fall_capacitance : {_n(fall)};",
               f"      max_transition : {_n(SLEWS[-1])};",
               "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        # the pin's own edges, the output not moving (unro.char.seqchar, unro.char.pinpower): one
        # group per state of the other inputs, with its when (none on the sequential cells' pins)
        for g in cons.get("pin_power", {}).get(p, []):
            ls += ["      internal_power () {"] + ([f'        when : "{g["when"]}";'] if g["when"] else [])
            for k in ("rise_power", "fall_power"):
                ls += [f"        {k} (power_inputs_1) {{", f'          index_1 ("{", ".join(_n(x) for x in SLEWS)}");',
                       f'          values ("{", ".join(_n(x) for x in g[k])}");', "        }"]
            ls += ["      }"]
        edge = "rising" if c.clock else "falling"
        tests = (("setup", "hold") if p == c.next_state else ("recovery", "removal") if p == c.clear else ())
        for test in (t for t in tests if c.kind == "seq" and t in cons):
            # 3 x 3: [related (clock) slew][constrained slew]; the clear's releasing edge is its fall
            ls += ["      timing () {", f'        related_pin : "{c.clock or c.enable}";',
                   f"        timing_type : {test}_{edge};"]
            for e in ("rise", "fall"):       # the data (clear) pin's own edge: Key.edge
                if e in cons[test]:
                    ls += _constraint(f"{e}_constraint", cons[test][e], "        ")
            ls += ["      }"]
        widths = cons.get("mpw", {}).get(p)
        if widths:         # min_pulse_width: the high (rise_constraint) and low pulse, per pin slew
            ls += ["      timing () {", f'        related_pin : "{p}";', "        timing_type : min_pulse_width;"]
            for k, side in (("rise_constraint", "high"), ("fall_constraint", "low")):
                if side in widths:
                    ls += [f"        {k} (constraint_3_0_1) {{", f'          index_1 ("{", ".join(_n(x) for x in CON_SLEWS)}");',
                           f'          values ("{", ".join(_n(x) for x in widths[side])}");', "        }"]
            ls += ["      }"]
        ls += ["    }"]
    for o in c.outputs:
        ls += [f"    pin ({o}) {{", "      direction : output;"]
        if c.function and len(c.outputs) == 1:
            ls += [f'      function : "{c.function}";']
            ls += [f'      three_state : "{c.three_state}";'] if c.three_state else []
        ls += ["      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        out_arcs = [t for t in my if t.arc.out == o]
        # the characterised range: the largest load of the tables, and (so that the next stage
        # stays inside its own tables) the largest input slew
        ls += [f"      max_capacitance : {_n(LOADS_X1[-1] * drive(name))};", f"      max_transition : {_n(SLEWS[-1])};"]
        conditional = {(t.arc.pin, t.arc.out) for t in out_arcs if t.arc.when}
        for t in out_arcs:
            cond = [f'        when : "{t.arc.when}";', f'        sdf_cond : "{sdf_cond(t.arc.when)}";'] if t.arc.when else []
            ls += ["      timing () {", f'        related_pin : "{t.arc.pin}";',
                   f"        timing_sense : {t.arc.sense};", f"        timing_type : {t.arc.timing_type};"] + cond
            for k in TIMING:
                if k in t.tables:
                    ls += _table(k, "del_1_7_7", t, "        ") if t.loads else _table1(k, t, "        ")
                elif t.arc.timing_type == "three_state_disable":
                    # an output going to Z makes no edge; OpenSTA wants a transition on every delay
                    # arc, and the kit writes these as scalar 0, as here
                    ls += [f'        {k} (scalar) {{ values ("0"); }}']
            ls += ["      }"]
            # internal energy of every arc that has it; a default arc whose pin also has
            # conditional arcs is left to them (OpenSTA weighs every group of a pin alike, so a
            # default group there would count its code twice)
            default_of_coded = not t.arc.when and (t.arc.pin, t.arc.out) in conditional
            if any(k in t.tables for k in ("rise_power", "fall_power")) and not default_of_coded:
                ls += ["      internal_power () {", f'        related_pin : "{t.arc.pin}";'] + cond[:1]
                for k in ("rise_power", "fall_power"):
                    if k in t.tables:
                        ls += _table(k, "power_outputs_1", t, "        ")
                ls += ["      }"]
        ls += ["    }"]
    return ls + ["  }"]


def liberty_text(res: CornerResult, lef_dir: Path = LEF_DIR) -> str:
    """Cells in registry order: logic cells with their arcs, ties with a constant function and no
    arcs, taps (and any other cell without pins) with pg_pins only, like the kit's decaps."""
    ls = _header(res)
    for name in res.cells:
        ls += [""] + _cell(res, name, lef_dir)
    return "\n".join(ls + ["}"]) + "\n"


def write_liberty(res: CornerResult, out_dir: Path, lef_dir: Path = LEF_DIR) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{LIB}_{res.corner}.lib"
    path.write_text(liberty_text(res, lef_dir))
    return path


# --- reports/char.md -----------------------------------------------------------------------------
def fo4(res: CornerResult, name: str) -> tuple[float, float, float]:
    """(load pF, input slew ns, mean delay ns) of `name` driving four copies of itself, with the
    input slew made self-consistent (the slew a same-size stage at FO4 produces)."""
    t = next(x for x in res.arcs if x.arc.cell == name)
    load = 4 * sum(t.pin_cap) / 2
    s = SLEWS[2]
    for _ in range(20):
        s = (lookup(t, "rise_transition", s, load) + lookup(t, "fall_transition", s, load)) / 2
    d = (lookup(t, "cell_rise", s, load) + lookup(t, "cell_fall", s, load)) / 2
    return load, s, d


ORDER = ("ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95")      # slowest first
#: why a constraint may come out of corner order; each applies only where its condition holds,
#: else the point reads NOT EXPLAINED (and tests/test_liberty_timing.py fails)
WHY_NEGATIVE = ("at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the "
                "edge) scales with the cell's internal delays like every other figure, so it is larger in "
                "magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner "
                "is at risk")
WHY_SLOW_RAMP = ("a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when "
                 "that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of "
                 "VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so "
                 "within the same ramp the ss cell samples (or releases) at another instant than the ff cell, "
                 "hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by "
                 "more than the cell's delays differ")


def why(test: str, ss: float, clock_slew: int, data_slew: int = 0) -> str:
    """The reason a point of ``test`` at slew indices (clock, data) is out of corner order."""
    if test in ("setup", "hold", "recovery", "removal") and len(CON_SLEWS) - 1 in (clock_slew, data_slew):
        return WHY_SLOW_RAMP
    if test in ("setup", "hold", "recovery", "removal") and ss <= 0:
        return WHY_NEGATIVE
    return "NOT EXPLAINED"


def order_exceptions(results: dict[str, CornerResult]) -> list[tuple[str, str, str, int, int, list[float]]]:
    """(cell, test, data edge, clock slew index, data slew index, [ss, tt, ff] ns) of every constraint
    table point (and every pulse width, edge '-' and data index -1) that is not ordered
    ss >= tt >= ff, to the bisection's resolution."""
    from unro.char.seqchar import RESOLUTION
    if not all(c in results for c in ORDER):
        return []
    out = []
    base = results[ORDER[0]]
    for n in base.cells:
        cons = [results[c].constraints.get(n, {}) for c in ORDER]
        for test, per_v in cons[0].items():
            if test in ("cap", "pin_power"):
                continue
            if test == "mpw":
                for pin, sides in per_v.items():
                    for side, row in sides.items():
                        for i in range(len(row)):
                            v = [x["mpw"][pin][side][i] for x in cons]
                            if not (v[0] >= v[1] - RESOLUTION and v[1] >= v[2] - RESOLUTION):
                                out.append((n, f"mpw_{side} {pin}", "-", i, -1, v))
                continue
            for e, z in per_v.items():
                for i, row in enumerate(z):
                    for j in range(len(row)):
                        v = [x[test][e][i][j] for x in cons]
                        if not (v[0] >= v[1] - RESOLUTION and v[1] >= v[2] - RESOLUTION):
                            out.append((n, test, e, i, j, v))
    return out


def ordering_section(results: dict[str, CornerResult]) -> list[str]:
    bad = order_exceptions(results)
    ls = ["", "## Constraint order across corners", "",
          f"Every point of every setup, hold, recovery, removal table and every minimum pulse width, checked "
          f"ss >= tt >= ff (to the bisection's resolution). Exceptions: {len(bad)}."]
    if not bad:
        return ls
    ls += ["", "| cell | constraint | data edge | clock slew (ns) | data slew (ns) | ss / tt / ff (ps) | why |",
           "|---|---|---|---|---|---|---|"]
    for n, test, e, i, j, v in bad:
        ls.append(f"| {n} | {test} | {e} | {_n(CON_SLEWS[i])} | "
                  f"{_n(CON_SLEWS[j]) if j >= 0 else '-'} | {' / '.join(f'{1e3 * x:.1f}' for x in v)} | "
                  f"{why(test, v[0], i, j)} |")
    return ls


def write_report(results: dict[str, CornerResult], path: Path, wall: float | None = None,
                 workdir: Path = BUILD / "char") -> Path:
    """Run times per corner and a per-cell table at tt. Corners not run now are read back from
    their last result JSON under build/char, if any."""
    for c in CORNERS:
        js = workdir / c / "result.json"
        if c not in results and js.is_file():
            results = {**results, c: CornerResult.from_json(js.read_text())}
    ls = ["# Characterisation (`python -m unro lib`)", "",
          "One ngspice process per corner measures every arc of every cell on its Magic-extracted netlist",
          "(parasitic C); the corners run in parallel. Slews 20-80 %, delays 50 %-50 %, as the kit's Liberty.",
          f"Input slews (ns): {', '.join(_n(s) for s in SLEWS)}.",
          f"Loads: {', '.join(_n(c * 1e3) for c in LOADS_X1)} fF, times the drive `_x<N>` of the cell.",
          "Internal power: supply energy per output edge minus C_load x VDD^2 on a rising output. A falling",
          "output of an inverter can show a small negative value: the rising input pushes gate charge of the",
          "pfet back into VPWR; the pair of edges is what counts.",
          "Input capacitance: charge from the input source over an edge and its settling, / VDD.", ""]
    if wall is not None:
        ls += [f"Wall time of this run (extraction + corners in parallel): {wall:.1f} s.", ""]
    ls += ["| corner | ngspice wall time (s) | arcs | grid points per arc | arcs per minute |", "|---|---|---|---|---|"]
    for c, r in results.items():
        n = len(r.arcs)
        ls += [f"| {c} | {r.seconds:.1f} | {n} | {len(SLEWS) * len(LOADS_X1)} | {60 * n / r.seconds:.1f} |"]
    tt = results.get("tt_025C_1v80")
    if tt:
        s, m = SLEWS[MID], LOADS_X1[MID]
        ls += ["", f"## tt_025C_1v80, at input slew {_n(s)} ns and load {_n(m * 1e3)} fF x drive", "",
               "| cell | area (um^2) | Cin (fF) | tpLH (ps) | tpHL (ps) | rise/fall tr (ps) | leakage (nW) |",
               "|---|---|---|---|---|---|---|"]
        for name in tt.cells:
            t = next((x for x in tt.arcs if x.arc.cell == name), None)
            leak = [v for (n, _), v in tt.leakage.items() if n == name]
            lk = f"{sum(leak) / len(leak):.3g}" if leak else "-"
            if t is None:
                ls += [f"| {name} | {area(name):.3f} | - | - | - | - | {lk} |"]
                continue
            tab = t.tables
            ls += [f"| {name} | {area(name):.3f} | {1e3 * sum(t.pin_cap) / 2:.2f} | "
                   f"{1e3 * tab['cell_rise'][MID][MID]:.1f} | {1e3 * tab['cell_fall'][MID][MID]:.1f} | "
                   f"{1e3 * tab['rise_transition'][MID][MID]:.1f}/{1e3 * tab['fall_transition'][MID][MID]:.1f} | {lk} |"]
        inv = "unro12t_inv_x1"
        if any(t.arc.cell == inv for t in tt.arcs):
            load, sl, d = fo4(tt, inv)
            ls += ["", f"FO4 of {inv} at tt: load {1e3 * load:.2f} fF, self-consistent input slew "
                       f"{1e3 * sl:.1f} ps, mean delay {1e3 * d:.1f} ps."]
    seq = [(c, n, r.constraints[n]) for c, r in results.items() for n in r.cells if "setup" in r.constraints.get(n, {})]
    if seq:
        from unro.char.seqchar import GLITCH, PUSHOUT, RESOLUTION, SETUP_LOAD
        m = 1                                 # the middle of the 3 x 3 tables
        ls += ["", "## Sequential cells: clock to output, setup, hold and the metastability window", "",
               f"Constraint tables: 3 x 3, clock (or enable) slew x data (or clear) slew, both "
               f"{', '.join(_n(x) for x in CON_SLEWS)} ns (the kit's `vio_3_3_1`); load {_n(SETUP_LOAD * 1e3)} fF. "
               "Setup and hold: the smallest data offset at which the cell stores the new value (setup) or keeps "
               f"the old one (hold), bisected to {RESOLUTION * 1e3:g} ps; flip-flop against the rising CLK, latch "
               f"against the falling G. The flip-flop: its clock-to-output delay at most {PUSHOUT:g} x the settled "
               "delay of that output edge at that clock slew. The latch's setup: its D-to-Q delay at most "
               f"{PUSHOUT:g} x the transparent one; its hold: the output, which already shows the kept value, moves "
               f"toward the other rail by less than {GLITCH:.0%} of VDD (this puts the latch's hold at its flip point). "
               "Rise and fall name the data pin's own edge (a hold's rise: D rises after the edge, leaving the 0 it "
               "stored), as the Liberty files them. The metastability window is the aperture around the edge inside which a data change "
               "is not stored cleanly: the larger setup plus the larger hold. A negative hold means the data may "
               "change that long before the edge. Recovery and removal: how long before the closing edge the "
               "latch's clear R must be released for the latch to store a 1, and how long after it R must stay high "
               "for the latch to keep its 0 (the latch's hold criteria, D high). Minimum pulse width: the "
               "narrowest pulse (mid to mid, at the pin's slew) after which the output is right on time and stays "
               "so; a pulse no narrower than its own ramp (the kit's floor at slow slews). The table below is at "
               f"the middle slews ({_n(CON_SLEWS[m])} ns).", "",
               "| corner | cell | to Q rise/fall (ps) | setup rise/fall (ps) | hold rise/fall (ps) | window (ps) "
               "| recovery/removal (ps) | min pulse width (ps) |",
               "|---|---|---|---|---|---|---|---|"]
        for c, n, k in seq:
            t = next(x for x in results[c].arcs if x.arc.cell == n and x.arc.timing_type == "rising_edge")
            mid = lambda test, v: k[test][v][m][m]     # noqa: E731
            w = max(mid("setup", v) for v in k["setup"]) + max(mid("hold", v) for v in k["hold"])
            mpw = "; ".join(f"{p} " + "/".join(f"{1e3 * x[m]:.1f}" for x in sides.values())
                            for p, sides in k.get("mpw", {}).items())
            ls += [f"| {c} | {n} | {1e3 * t.tables['cell_rise'][MID][MID]:.0f}/{1e3 * t.tables['cell_fall'][MID][MID]:.0f} | "
                   f"{1e3 * mid('setup', 'rise'):.1f}/{1e3 * mid('setup', 'fall'):.1f} | "
                   f"{1e3 * mid('hold', 'rise'):.1f}/{1e3 * mid('hold', 'fall'):.1f} | "
                   f"{1e3 * w:.1f} | " + (f"{1e3 * mid('recovery', 'fall'):.1f}/{1e3 * mid('removal', 'fall'):.1f} |"
                                          if "recovery" in k else "- |") + f" {mpw} |"]
        ls += ordering_section(results)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(ls) + "\n")
    return path


# --- reading back (tests, Verilog specify delays) ------------------------------------------------
class Group(dict):
    """A Liberty group: attributes in the dict, `.name`, `.args`, `.groups` (list of Group)."""

    def __init__(self, name: str, args: list[str]):
        super().__init__()
        self.name, self.args, self.groups = name, args, []

    def find(self, name: str) -> list["Group"]:
        return [g for g in self.groups if g.name == name]


def read_liberty(path: Path) -> Group:
    """Parse a Liberty file into nested Groups (simple attributes as strings, complex ones as
    lists of their arguments, e.g. values -> list of row strings)."""
    text = re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.S).replace("\\\n", " ")
    toks = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    root, stack, i = Group("", []), [], 0
    stack.append(root)
    while i < len(toks):
        t = toks[i]
        if t == "}":
            stack.pop()
            i += 1
            continue
        if toks[i + 1] == ":":                       # name : value ;
            stack[-1][t] = toks[i + 2].strip('"')
            i += 4 if toks[i + 3] == ";" else 3
            continue
        j = toks.index(")", i)                        # name ( args ) then { or ;
        args = [a.strip('"') for a in toks[i + 2:j] if a != ","]
        if j + 1 < len(toks) and toks[j + 1] == "{":
            g = Group(t, args)
            stack[-1].groups.append(g)
            stack.append(g)
            i = j + 2
        else:
            stack[-1][t] = args
            i = j + 2 if j + 1 < len(toks) and toks[j + 1] == ";" else j + 1
    return root.groups[0]


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values) of a table group; a missing index (a 1-D or scalar table) is []."""
    nums = lambda s: [float(x) for x in s.replace(",", " ").split()]
    vals = g["values"] if isinstance(g["values"], list) else [g["values"]]
    idx = [nums(g[k][0]) if k in g else [] for k in ("index_1", "index_2")]
    return idx[0], idx[1], [nums(r) for r in vals]


# --- balance over the tables (reports/char.md) --------------------------------------------------
def liberty_ratios(lib: Path, cell: str) -> list[tuple[float, float, float]]:
    """(slew ns, load pF, cell_rise / cell_fall) over every point of the cell's table."""
    c = next(g for g in read_liberty(lib).find("cell") if g.args[0] == cell)
    out = []
    for pin in c.find("pin"):
        for t in pin.find("timing"):
            if t.get("timing_type", "combinational") != "combinational":
                continue          # a tri-state cell's enable and disable arcs are not the stage
            slews, loads, rise = table(t.find("cell_rise")[0])
            _, _, fall = table(t.find("cell_fall")[0])
            out += [(s, l, r / f) for s, rr, ff in zip(slews, rise, fall) for l, r, f in zip(loads, rr, ff)]
    return out


def balance_section(lib: Path) -> str:
    """Markdown: worst tpLH/tpHL of every inverting cell over the whole tt table, within the bound's
    slew range and at the slower slews beyond it."""
    rows = ["", "## Balance over the whole tt table (extracted netlists)", "",
            f"Bound: tpLH/tpHL within {BALANCE[0]}..{BALANCE[1]} at every load, for input slews up to "
            f"{BALANCE_MAX_SLEW} ns. Beyond that (the 0.65 and 1.5 ns rows) the plain-Vt switching threshold below "
            "VDD/2 shows at light loads; reported, not bound.", "",
            "| cell | ratio min..max, slew <= bound | within | ratio min..max, slower slews |", "|---|---|---|---|"]
    for name, c in cells().items():
        if c.kind != "logic" or not (c.function or "").startswith("!"):
            continue
        pts = liberty_ratios(lib, name)
        a = [r for s, _, r in pts if s <= BALANCE_MAX_SLEW]
        b = [r for s, _, r in pts if s > BALANCE_MAX_SLEW]
        ok = all(BALANCE[0] <= r <= BALANCE[1] for r in a)
        rows.append(f"| {name} | {min(a):.3f}..{max(a):.3f} | {'yes' if ok else 'NO'} | "
                    f"{min(b):.3f}..{max(b):.3f} |" if b else f"| {name} | {min(a):.3f}..{max(a):.3f} | {ok} | - |")
    return "\n".join(rows) + "\n"
