"""Assemble the ORFS platform for unro12t under build/.

flow/platform/unro12t/ holds only what we write (config.mk, tapcell/pdn/tracks/route Tcl, Yosys
map files). The rest of a platform is derived data: our LEF, Liberty and GDS change with every
cell build, and the tech LEF, KLayout tech and RCX rules belong to the flow install. So neither
is committed; :func:`assemble` copies the source folder to build/platform/unro12t and writes them
beside it at run time:

    lef/sky130_fd_sc_hd.tlef      copy of the sky130hd tech LEF (same metal stack)
    lef/unro12t_merged.lef        SITE unro12t, then every MACRO of views/lef (ORFS reads one SC_LEF)
    lib/*.lib                     views/lib
    gds/*.gds                     build/gds (every macro needs one, or the final merge stops)
    cdl/unro12t.cdl               cells/*.cdl, a renamed copy for each flared twin `<cell>_fl`
    sky130hd.lyt, sky130hd.lyp    KLayout tech (the .lyt names the .lyp relatively)
    rcx_patterns.rules            OpenRCX rules (a relative link in sky130hd: copied resolved)
    tap_distance.tcl              tapcell -distance, from unro.tech.row.TAP_SPACING and the tap width
    dont_use.mk                   DONT_USE_CELLS: every registry cell marked dont_use (unro.source.library),
                                  the same cells the Liberty marks `dont_use : true`
    dont_touch.tcl                set_dont_touch on every instance of a registry dont_touch cell (ORFS's
                                  PRE_FLOORPLAN_TCL): OpenROAD reads no Liberty dont_touch

Deterministic (sorted inputs, fixed text) and idempotent (``out`` is rebuilt from scratch).

    python -m unro.block.platform [OUT]
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from unro import BUILD, ROOT
from unro.source.library import cells

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
HD = FLOW_HOME / "platforms" / "sky130hd"
SOURCE = ROOT / "flow" / "platform" / "unro12t"
NAME = "unro12t"
SITE_LEF = "unro12t_site.lef"
LEF_HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'

_SITE = re.compile(r"^SITE (\S+)\n.*?^END \1\s*$", re.M | re.S)
_MACRO = re.compile(r"^MACRO (\S+)\n.*?^END \1\s*$", re.M | re.S)
_SUBCKT = re.compile(r"^\.SUBCKT (\S+)[^\n]*\n.*?^\.ENDS\b[^\n]*$", re.M | re.S | re.I)


def merged_lef(lef_dir: Path) -> str:
    """One LEF: the SITE of unro12t_site.lef, then every MACRO of the cell LEFs, by file name."""
    site = _SITE.search((lef_dir / SITE_LEF).read_text())
    if not site:
        raise ValueError(f"no SITE in {lef_dir / SITE_LEF}")
    parts = [LEF_HEADER, site.group(0)]
    for p in sorted(lef_dir.glob(f"{NAME}_*.lef")):
        if p.name == SITE_LEF:
            continue
        macros = [m.group(0) for m in _MACRO.finditer(p.read_text())]
        if len(macros) != 1:
            raise ValueError(f"{p}: expected one MACRO, found {len(macros)}")
        parts.append(macros[0])
    return "\n\n".join(parts) + "\n\nEND LIBRARY\n"


def lef_macros(lef_text: str) -> list[str]:
    return [m.group(1) for m in _MACRO.finditer(lef_text)]


def merged_cdl(macros: list[str]) -> str:
    """Every registry cell's .SUBCKT from cells/<schematic>.cdl, under the cell's own name.

    A flared twin shares its plain cell's schematic, so it gets a renamed copy. Devices stay as the
    hand-written X lines with full model names (netgen compares real devices). Every LEF macro
    must have a subckt, tap and fill included (empty, as the kit ships them)."""
    out = ["* unro12t merged CDL, written by unro.block.platform from cells/*.cdl; do not edit.\n"]
    reg = cells()
    for name in sorted(reg):
        c = reg[name]
        blocks = {m.group(1): m.group(0) for m in _SUBCKT.finditer(c.cdl.read_text())}
        if c.schematic not in blocks:
            raise ValueError(f"{c.cdl}: no .SUBCKT {c.schematic}")
        text = blocks[c.schematic]
        if c.name != c.schematic:
            text = re.sub(rf"^(\.SUBCKT\s+){re.escape(c.schematic)}\b", rf"\g<1>{c.name}", text,
                          count=1, flags=re.I)
        out.append(f"* {c.name}" + (f" (schematic of {c.schematic})" if c.flared else "") + "\n")
        out.append(text.rstrip() + "\n\n")
    missing = sorted(set(macros) - set(reg))
    if missing:
        raise ValueError(f"LEF macros without a CDL subckt: {missing}")
    return "".join(out)


def tap_distance(lef_dir: Path) -> float:
    """tapcell's -distance for tap-free stretches of at most TAP_SPACING in a row: tapcell puts
    one tap every 2 x distance in a row (odd rows offset by distance), so a stretch is
    2 x distance - tap width."""
    from unro.layout.lef import size
    from unro.tech.row import TAP_SPACING
    return round((TAP_SPACING + size(f"{NAME}_tap", lef_dir)[0]) / 2, 3)


def tap_distance_tcl(lef_dir: Path) -> str:
    return ("# written by unro.block.platform from unro.tech.row.TAP_SPACING and the tap's LEF width\n"
            f"set unro_tap_distance {tap_distance(lef_dir):g}\n")


def dont_use_cells() -> list[str]:
    """The cells synthesis, buffering and resizing must never pick, from the registry: the delay-line
    cells (vernier pair, delay units, DCO and starved stages), every flared twin, the decaps."""
    return [n for n, c in cells().items() if c.dont_use]


def dont_use_mk() -> str:
    names = dont_use_cells()
    return ("# written by unro.block.platform from the registry (cells/library.toml, unro.source.library):\n"
            "# every cell with dont_use, as in the Liberty's `dont_use : true`\n"
            "export DONT_USE_CELLS += \\\n" + " \\\n".join(f"    {n}" for n in names) + "\n")


def dont_touch_tcl() -> str:
    """Tcl for OpenROAD: every instance of a dont_touch cell keeps its master and its nets. OpenROAD
    does not read Liberty's `dont_touch`, and dont_use only keeps a cell from being chosen: seen
    here, `remove_buffers` (which ORFS runs in floorplan and global placement) took a hand-placed
    vdly_slow out of a line. ORFS sources this in floorplan, after loading the design; the flag
    is kept in the database for every later step."""
    names = " ".join(n for n, c in cells().items() if c.dont_touch)
    return ("# written by unro.block.platform from the registry's dont_touch (cells/library.toml)\n"
            f"set unro_dont_touch {{{names}}}\n"
            "foreach inst [get_cells -hierarchical *] {\n"
            "  if {[lsearch -exact $unro_dont_touch [get_property $inst ref_name]] >= 0} { set_dont_touch $inst }\n"
            "}\n")


def platform_files(platform: Path) -> dict:
    """The assembled platform's files that our own OpenROAD, KLayout and netgen steps read."""
    p = Path(platform)
    out = {"tech_lef": p / "lef" / "sky130_fd_sc_hd.tlef", "cell_lef": p / "lef" / f"{NAME}_merged.lef",
           "cdl": p / "cdl" / f"{NAME}.cdl", "lyt": p / "sky130hd.lyt", "lyp": p / "sky130hd.lyp",
           "rcx": p / "rcx_patterns.rules", "gds": sorted((p / "gds").glob("*.gds"))}
    missing = [str(v) for v in out.values() if isinstance(v, Path) and not v.is_file()]
    if missing or not out["gds"]:
        raise FileNotFoundError(f"platform {p} is not assembled (missing {missing or 'gds/'}): "
                                "run python -m unro.block.platform")
    return out


def _sync(out: Path, files: dict[str, bytes]) -> None:
    """Make ``out`` hold exactly ``files``; a file whose bytes are unchanged keeps its mtime, so
    ORFS's make does not rerun the flow after an assembly that changed nothing."""
    for rel, data in files.items():
        dst = out / rel
        if dst.is_file() and dst.read_bytes() == data:
            continue
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_bytes(data)
    for p in sorted(out.rglob("*"), reverse=True):
        rel = p.relative_to(out).as_posix()
        if p.is_file() and rel not in files:
            p.unlink()
        elif p.is_dir() and not any(p.iterdir()):
            p.rmdir()


def assemble(out: Path = BUILD / "platform" / NAME, lef_dir: Path = ROOT / "views" / "lef",
             lib_dir: Path = ROOT / "views" / "lib", gds_dir: Path = BUILD / "gds") -> Path:
    """Write the complete platform to ``out`` (stale files removed) and return ``out``."""
    out, lef_dir, lib_dir, gds_dir = (Path(p).resolve() for p in (out, lef_dir, lib_dir, gds_dir))
    if ROOT.resolve() in out.parents and BUILD.resolve() not in out.parents:
        raise ValueError(f"platform output {out} must be under {BUILD}")   # outputs live in build/
    files: dict[str, bytes] = {p.relative_to(SOURCE).as_posix(): p.read_bytes()
                               for p in sorted(SOURCE.rglob("*")) if p.is_file()}

    # resolve(): rcx_patterns.rules is a relative link in sky130hd
    files["lef/sky130_fd_sc_hd.tlef"] = (HD / "lef" / "sky130_fd_sc_hd.tlef").resolve().read_bytes()
    lef = merged_lef(lef_dir)
    files[f"lef/{NAME}_merged.lef"] = lef.encode()
    macros = lef_macros(lef)

    libs = sorted(lib_dir.glob(f"{NAME}_*.lib"))
    if not libs:
        raise FileNotFoundError(f"no Liberty in {lib_dir}")
    for p in libs:
        files[f"lib/{p.name}"] = p.read_bytes()

    missing = [m for m in macros if not (gds_dir / f"{m}.gds").is_file()]
    if missing:
        raise FileNotFoundError(f"no GDS in {gds_dir} for LEF macros {missing}")
    for m in macros:
        files[f"gds/{m}.gds"] = (gds_dir / f"{m}.gds").read_bytes()

    files[f"cdl/{NAME}.cdl"] = merged_cdl(macros).encode()
    files["tap_distance.tcl"] = tap_distance_tcl(lef_dir).encode()
    files["dont_use.mk"] = dont_use_mk().encode()
    files["dont_touch.tcl"] = dont_touch_tcl().encode()
    for f in ("sky130hd.lyt", "sky130hd.lyp", "rcx_patterns.rules"):
        files[f] = (HD / f).resolve().read_bytes()
    _sync(out, files)
    return out


if __name__ == "__main__":
    print(assemble(*(Path(a) for a in sys.argv[1:2])))
