"""Magic VLSI wrapper: GDS -> .mag, full-style DRC, LVS and parasitic-C extraction.

Every call writes a Tcl script and a log into the caller's ``workdir`` and runs

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc script.tcl

with ``cwd=workdir`` and stdin closed. Magic exits 0 even when a script command fails (it stops
sourcing the script and, with stdin at EOF, quits), so each script wraps its body in ``catch``
and prints ``UNRO_OK`` or ``UNRO_ERROR: ...``; anything else raises :class:`ToolError`.

Labels and ports (checked on the kit's sky130_fd_sc_hd__inv_2 from the combined GDS): the
``sky130()`` cifinput style reads text on ``NN/5`` (and VNB on ``64/59``) as plain labels and
turns a label into a *port* only if it sits on a pin-purpose shape of the same layer:
li1 67/5 on 67/16, met1 68/5 on 68/16, nwell 64/5 on 64/16 (VPB) and pwell/substrate
64/59 on 122/16 (VNB). A label placed on the pin texttype itself (67/16, 68/16, 64/16, 122/16)
also becomes a port, even without a pin shape. The 64/59 label also creates the pwell that the
nfet bodies connect to, so the substrate net is named VNB; without that label it is VSUBS, and
without the 122/16 pin VNB is a named net but not a subckt port. With the pins present nothing
special is needed (no ``gds flatglob``/``readonly``, no ``port makeall``): ``ext2spice lvs``
writes ``.subckt CELL A Y VPB VNB VPWR VGND`` (port order = Magic's port index order; netgen
matches ports by name).
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MAGICRC = PDK_ROOT / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc"

#: seconds taken by the last run of each tool entry point (filled in by _run)
TIMINGS: dict[str, float] = {}


class ToolError(RuntimeError):
    """An external tool failed; ``log`` is the path of its log file."""

    def __init__(self, msg: str, log: Path | None = None):
        super().__init__(f"{msg} (log: {log})" if log else msg)
        self.log = log


def tool_env() -> dict[str, str]:
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(PDK_ROOT))
    env.setdefault("PDK", PDK)
    return env


def run_logged(cmd: list[str], workdir: Path, log: Path, name: str,
               env: dict[str, str] | None = None) -> int:
    """Run ``cmd`` in ``workdir`` with stdout+stderr to ``log``; return exit code. ``env`` adds
    variables to the tool environment. No time limit: on a loaded machine a limit in seconds
    decides by the machine, not the tool; a run ends with the tool's own status (a hung tool is
    CI's job limit's to end)."""
    workdir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    try:
        with open(log, "w") as fh:
            p = subprocess.run(cmd, cwd=workdir, stdin=subprocess.DEVNULL, stdout=fh,
                               stderr=subprocess.STDOUT, env={**tool_env(), **(env or {})})
    except OSError as e:
        raise ToolError(f"{name}: cannot start {cmd[0]}: {e}", log) from e
    finally:
        TIMINGS[name] = time.monotonic() - t0
    return p.returncode


def _q(s: str | Path) -> str:
    """Tcl-brace-quote a string (paths, cell names)."""
    s = str(s)
    if any(c in s for c in "{}\\"):
        raise ValueError(f"cannot quote {s!r} for Tcl")
    return "{" + s + "}"


def _script(gds: Path, top: str, body: str) -> str:
    return f"""# written by unro.tools.magic
proc unro_main {{}} {{
    gds read {_q(Path(gds).resolve())}
    # 'cellname list exists' returns the cell name, or 0 if there is no such cell
    if {{[cellname list exists {_q(top)}] eq "0"}} {{ error "cell {top} not found in GDS" }}
    load {_q(top)}
    select top cell
{body}
}}
if {{[catch {{unro_main}} err]}} {{
    puts "UNRO_ERROR: $err"
}} else {{
    puts "UNRO_OK"
}}
quit -noprompt
"""


def _run_magic(name: str, gds: Path, top: str, body: str, workdir: Path) -> Path:
    gds = Path(gds)
    if not gds.is_file():
        raise ToolError(f"magic {name}: no such GDS {gds}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"magic_{name}.tcl"
    log = workdir / f"magic_{name}.log"
    script.write_text(_script(gds, top, body))
    rc = run_logged(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                    workdir, log, f"magic.{name}")
    text = log.read_text(errors="replace")
    m = re.search(r"^UNRO_ERROR: (.*)$", text, re.M)
    if m:
        raise ToolError(f"magic {name}: {m.group(1)}", log)
    if rc != 0 or not re.search(r"^UNRO_OK$", text, re.M):
        raise ToolError(f"magic {name}: did not finish (exit {rc})", log)
    return log


def gds_to_mag(gds: Path, top: str, mag_dir: Path, workdir: Path) -> Path:
    """Read ``gds`` (``gds read``), save ``top`` and every cell below it as .mag in ``mag_dir``.

    Children are saved before parents, all into ``mag_dir``. Returns ``mag_dir/top.mag``.
    """
    mag_dir = Path(mag_dir).resolve()
    mag_dir.mkdir(parents=True, exist_ok=True)
    body = f"""    global unro_order
    set unro_order {{}}
    proc unro_walk {{c}} {{
        global unro_order
        foreach ch [cellname list children $c] {{ unro_walk $ch }}
        if {{[lsearch -exact $unro_order $c] < 0}} {{ lappend unro_order $c }}
    }}
    unro_walk {_q(top)}
    # save from inside mag_dir so that 'use' lines carry no absolute paths
    cd {_q(mag_dir)}
    foreach c $unro_order {{
        load $c
        save $c
    }}
    load {_q(top)}"""
    _run_magic("gds_to_mag", gds, top, body, workdir)
    mag = mag_dir / f"{top}.mag"
    if not mag.is_file():
        raise ToolError(f"magic gds_to_mag: {mag} not written", Path(workdir) / "magic_gds_to_mag.log")
    return mag


def drc(gds: Path, top: str, workdir: Path) -> dict[str, int]:
    """Full-style Magic DRC of ``top`` in ``gds``.

    Runs ``select top cell; expand; drc style drc(full); drc check; drc catchup;
    drc listall why`` (the listall form covers the whole hierarchy) and returns
    ``{rule message: number of error boxes}``, e.g.
    ``{"All nwells must contain metal-connected N+ taps (nwell.4)": 1}``.
    An empty dict means clean. Results are also written to ``workdir/magic_drc.tsv``.
    """
    workdir = Path(workdir).resolve()
    tsv = workdir / "magic_drc.tsv"
    body = f"""    expand
    drc style drc(full)
    drc check
    drc catchup
    set fh [open {_q(tsv)} w]
    foreach {{msg boxes}} [drc listall why] {{
        puts $fh "[llength $boxes]\\t$msg"
    }}
    close $fh"""
    if tsv.exists():
        tsv.unlink()
    log = _run_magic("drc", gds, top, body, workdir)
    if not tsv.is_file():
        raise ToolError("magic drc: no result file", log)
    out: dict[str, int] = {}
    for line in tsv.read_text().splitlines():
        if not line.strip():
            continue
        n, msg = line.split("\t", 1)
        out[msg] = out.get(msg, 0) + int(n)
    return {k: v for k, v in out.items() if v}


def _extract_body(spice: Path, ext2spice_opts: str) -> str:
    return f"""    extract do local
    extract all
{ext2spice_opts}
    ext2spice -o {_q(spice)}"""


def extract_lvs(gds: Path, top: str, workdir: Path) -> Path:
    """LVS netlist of ``top``: ``extract do local; extract all; ext2spice lvs; ext2spice -o``.

    Writes ``workdir/<top>.spice`` (hierarchical, devices as ``X... sky130_fd_pr__*`` with
    w/l in microns, no parasitics) and returns its path.
    """
    workdir = Path(workdir).resolve()
    spice = workdir / f"{top}.spice"
    return _extract(gds, top, workdir, spice, "    ext2spice lvs", "extract_lvs")


def extract_pex(gds: Path, top: str, workdir: Path, *, flat: bool = False) -> Path:
    """Netlist of ``top`` with parasitic capacitances, for ngspice. Returns ``workdir/<top>_pex.spice``.

    Options: ``ext2spice lvs; ext2spice format ngspice; ext2spice cthresh 0;
    ext2spice subcircuit top on; ext2spice scale off`` (+ ``hierarchy off`` if ``flat``).

    Units: with ``scale off`` (also set by the kit's magicrc) Magic writes plain numbers in
    microns: ``w=0.65 l=0.15``, ``ad``/``as`` in um^2, ``pd``/``ps`` in um, capacitors in fF
    (``C3 VGND VPWR 0.04227f``). No ``.option scale`` line is written. That is what the kit's
    ngspice models expect: ``libs.tech/combined/sky130.lib.spice`` (and ``libs.tech/ngspice``)
    include ``models_global.spice`` with ``.option scale=1.0u``, so w=0.65 means 0.65 um (the
    kit's own netlists write the same value as ``w=650000u``). Do not add another scale.
    Coupling caps are kept as two-terminal C between nets; substrate caps go to VNB.
    """
    workdir = Path(workdir).resolve()
    spice = workdir / f"{top}_pex.spice"
    opts = ["ext2spice lvs", "ext2spice format ngspice", "ext2spice cthresh 0",
            "ext2spice subcircuit top on", "ext2spice scale off"]
    if flat:
        opts.append("ext2spice hierarchy off")
    spice = _extract(gds, top, workdir, spice, "\n".join("    " + o for o in opts), "extract_pex")
    spice.write_text(canonical_caps(spice.read_text()))
    return spice


def extract_rc(gds: Path, top: str, workdir: Path) -> Path:
    """Flat netlist of ``top`` with parasitic R and C (``extresist``), for ngspice:
    ``workdir/<top>_rc.spice``. Flat, because extresist crashes on a hierarchy whose cells hold
    no devices (the tap); the same units as :func:`extract_pex`."""
    workdir = Path(workdir).resolve()
    spice = workdir / f"{top}_rc.spice"
    flat = f"{top}_flat"
    body = f"""    flatten {flat}
    load {flat}
    select top cell
    extract do local
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice subcircuit top on
    ext2spice scale off
    ext2spice -o {_q(spice)}"""
    if spice.exists():
        spice.unlink()
    log = _run_magic("extract_rc", gds, top, body, workdir)
    if not spice.is_file():
        raise ToolError(f"magic extract_rc: no netlist {spice}", log)
    return spice


def canonical_caps(text: str) -> str:
    """Magic writes the parasitic capacitors in hash order, which changes from run to run; the
    simulator's sums then differ in the last digits. Sort them (terminals in name order) and
    number them afresh, so the same layout always gives the same netlist."""
    lines = text.splitlines()
    caps = [l for l in lines if re.match(r"^C\d+\s", l)]
    if not caps:
        return text
    norm = sorted((tuple(sorted(l.split()[1:3])), l.split()[3]) for l in caps)
    new = [f"C{i} {a} {b} {v}" for i, ((a, b), v) in enumerate(norm)]
    first = lines.index(caps[0])
    capset = set(caps)
    rest = [l for l in lines if l not in capset]
    return "\n".join(rest[:first] + new + rest[first:]) + "\n"


def _extract(gds, top, workdir, spice: Path, opts: str, name: str) -> Path:
    if spice.exists():
        spice.unlink()
    log = _run_magic(name, gds, top, _extract_body(spice, opts), workdir)
    if not spice.is_file() or ".subckt" not in spice.read_text():
        raise ToolError(f"magic {name}: no netlist {spice}", log)
    return spice
