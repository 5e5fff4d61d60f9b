"""OpenSTA at the unseen points of the `ccs_sta` check: per-point netlist and SPEF, one `sta` run, the log parser."""
from __future__ import annotations

import math
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
POINT_TCL = ROOT / "sta" / "ccs_point.tcl"
CALCULATORS = ("ccs_ceff", "prima")
NLDM_CALCULATOR = "dmp_ceff_elmore"          # timed and reported beside the CCS ones, never judged
TIMEOUT_S = 300.0
INSTANCE = "u0"
EDGE_SYMBOL = {"rise": "^", "fall": "v"}
NS = 1e-9
PF = 1e-12

# report_checks -digits 6 prints ns and pF to 1e-6; a value read back may differ by half of that
PRINT_STEP = 0.5e-6


class StaError(RuntimeError):
    """OpenSTA did not time every point, or printed a line the parser does not expect."""


@dataclass
class Job:
    """One point as the Tcl proc is called for it."""
    point: object
    top: str
    verilog: Path
    spef: Path
    cell: str
    input: str
    output: str
    sense: str
    in_edge: str
    out_edge: str
    side: dict[str, int]


# --------------------------------------------------------------------------------------------------
# Netlist and parasitics
# --------------------------------------------------------------------------------------------------

def input_edge(sense: str, out_edge: str) -> str:
    if out_edge not in EDGE_SYMBOL:
        raise StaError(f"output edge {out_edge!r} is neither rise nor fall")
    if sense == "positive_unate":
        return out_edge
    if sense == "negative_unate":
        return "fall" if out_edge == "rise" else "rise"
    raise StaError(f"a {sense} arc has no input edge that follows from its sense")


def write_verilog(path: Path, top: str, cell: str, inputs: list[str], output: str, comment: str) -> None:
    ports = [*inputs, output]
    pins = ", ".join(f".{p}({p})" for p in ports)
    path.write_text(f"// {comment}\n"
                    f"module {top} ({', '.join(ports)});\n"
                    f"  input {', '.join(inputs)};\n"
                    f"  output {output};\n"
                    f"  {cell} {INSTANCE} ({pins});\n"
                    "endmodule\n")


def write_spef(path: Path, top: str, inputs: list[str], output: str, c2_pF: float, rpi_ohm: float,
               c1_pF: float) -> None:
    """The pi net as a `*D_NET`: c2 at the driver pin, rpi to the output port, c1 there."""
    for name, value in (("c2_pF", c2_pF), ("rpi_ohm", rpi_ohm), ("c1_pF", c1_pF)):
        if not (math.isfinite(value) and value > 0):
            raise StaError(f"{top}: {name} must be a positive number, not {value!r}")
    driver = f"{INSTANCE}:{output}"
    _write_net(path, top, inputs, output, [(driver, c2_pF), (output, c1_pF)], [(driver, output, rpi_ohm)])


def write_spef_lumped(path: Path, top: str, inputs: list[str], output: str, c_pF: float) -> None:
    """One capacitor at the driver pin as a `*D_NET`. Under `set_load` prima falls back to the tables, and on
    this net ccs_ceff does (it needs c1 > 0), so only prima reads its CCS vectors here."""
    if not (math.isfinite(c_pF) and c_pF > 0):
        raise StaError(f"{top}: the capacitance must be a positive number, not {c_pF!r}")
    _write_net(path, top, inputs, output, [(f"{INSTANCE}:{output}", c_pF)], [])


def _write_net(path: Path, top: str, inputs: list[str], output: str, caps: list[tuple[str, float]],
               resistors: list[tuple[str, str, float]]) -> None:
    driver = f"{INSTANCE}:{output}"
    ports = "\n".join([*(f"{p} I" for p in inputs), f"{output} O"])
    cap_lines = "".join(f"{n} {node} {c:.9g}\n" for n, (node, c) in enumerate(caps, 1))
    res_lines = "".join(f"{n} {a} {b} {r:.9g}\n" for n, (a, b, r) in enumerate(resistors, 1))
    path.write_text(f'*SPEF "IEEE 1481-1998"\n'
                    f'*DESIGN "{top}"\n'
                    '*DATE "none"\n'
                    '*VENDOR "overtime"\n'
                    '*PROGRAM "overtime"\n'
                    '*VERSION "1"\n'
                    '*DESIGN_FLOW "PIN_CAP NONE"\n'
                    "*DIVIDER /\n"
                    "*DELIMITER :\n"
                    "*BUS_DELIMITER [ ]\n"
                    "*T_UNIT 1 NS\n"
                    "*C_UNIT 1 PF\n"
                    "*R_UNIT 1 OHM\n"
                    "*L_UNIT 1 HENRY\n"
                    "\n"
                    "*PORTS\n"
                    f"{ports}\n"
                    "\n"
                    f"*D_NET {output} {sum(c for _, c in caps):.9g}\n"
                    "*CONN\n"
                    f"*I {driver} O\n"
                    f"*P {output} O\n"
                    "*CAP\n"
                    f"{cap_lines}"
                    + ("*RES\n" + res_lines if resistors else "")
                    + "*END\n")


def _find_arc(cell: kit.Cell, key: str) -> kit.Arc:
    for arc in cell.arcs:
        if arc.key == key:
            return arc
    raise StaError(f"{cell.name} has no arc {key}")


def make_job(point, cells: dict[str, kit.Cell], directory: Path, number: int, lumped: bool = False) -> Job:
    """The netlist and SPEF of one point: a pi net, or with lumped one capacitor of c2 + c1 at the driver pin."""
    if point.cell not in cells:
        raise StaError(f"{point.id}: cell {point.cell} is not among the cells given")
    cell = cells[point.cell]
    arc = _find_arc(cell, point.arc)
    if arc.when:
        # An arc with `when` shares its pins and sense with its siblings, so disabling by sense cannot single it out.
        raise StaError(f"{point.id}: arcs with a when condition are not handled")
    side = dict(point.side)
    others = set(cell.inputs) - {arc.related_pin}
    if not set(side) <= others or any(v not in (0, 1) for v in side.values()):
        raise StaError(f"{point.id}: side state {side} does not fit the inputs {sorted(others)}")
    if re.search(r"[\s{}\[\]\\$\"]", point.id):
        raise StaError(f"point id {point.id!r} holds a character that Tcl would read")

    top = f"point{number:03d}"
    job = Job(point, top, directory / f"{number:03d}.v", directory / f"{number:03d}.spef", cell.name,
              arc.related_pin, arc.pin, arc.sense, input_edge(arc.sense, point.edge), point.edge, side)
    write_verilog(job.verilog, top, cell.name, cell.inputs, arc.pin, point.id)
    if lumped:
        write_spef_lumped(job.spef, top, cell.inputs, arc.pin, point.c2_pF + point.c1_pF)
    else:
        write_spef(job.spef, top, cell.inputs, arc.pin, point.c2_pF, point.rpi_ohm, point.c1_pF)
    return job


# --------------------------------------------------------------------------------------------------
# Driver script and run
# --------------------------------------------------------------------------------------------------

def driver_script(library: Path, jobs: list[Job], calculators) -> str:
    lines = [f"read_liberty {{{library.resolve()}}}",
             f"source {{{POINT_TCL}}}",
             "sta::set_debug ccs_dcalc 1"]
    for calculator in calculators:
        for j in jobs:
            side = " ".join(f"{pin} {value}" for pin, value in sorted(j.side.items()))
            lines.append(f"ccs_point {calculator} {{{j.point.id}}} {j.top} {{{j.verilog.resolve()}}} "
                         f"{{{j.spef.resolve()}}} {j.input} {j.output} {j.sense} {j.in_edge} {j.out_edge} "
                         f"{float(j.point.slew_ns)!r} {{{side}}}")
    return "\n".join(lines) + "\n"


def run_sta(script: Path, timeout_s: float = TIMEOUT_S) -> str:
    """Stdout and stderr of `sta` on a script, merged in order; any failure to finish cleanly raises."""
    exe = shutil.which("sta")
    if exe is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    with subprocess.Popen([exe, "-no_init", "-no_splash", "-exit", str(script.resolve())], cwd=script.parent,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          start_new_session=True) as proc:
        try:
            out, _ = proc.communicate(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.communicate()
            raise StaError(f"sta on {script} ran past {timeout_s:g} s") from None
    if proc.returncode < 0:
        raise StaError(f"sta on {script} died on signal {-proc.returncode}; last lines:\n{_tail(out)}")
    if proc.returncode != 0:
        raise StaError(f"sta on {script} exited with {proc.returncode}; last lines:\n{_tail(out)}")
    return out


def _tail(text: str, n: int = 8) -> str:
    return "\n".join(text.splitlines()[-n:])


def run_corner(points, cells: dict[str, kit.Cell], library: Path, workdir: Path, calculators=CALCULATORS,
               timeout_s: float = TIMEOUT_S, lumped: bool = False) -> dict[tuple[str, str], dict]:
    """Delay, slew and load at the driver pin of every point under every calculator, and whether CCS was used.
    With lumped, each point's load is one capacitor at the driver pin."""
    library = Path(library)
    if not library.is_file():
        raise StaError(f"library missing: {library}")
    if not POINT_TCL.is_file():
        raise StaError(f"point script missing: {POINT_TCL}")
    known = CALCULATORS + (NLDM_CALCULATOR,)
    unknown = [c for c in calculators if c not in known]
    if unknown or not calculators:
        raise StaError(f"calculators {list(calculators)}: only {list(known)} are read")
    points = list(points)
    if not points:
        return {}
    corners = {p.corner for p in points}
    if len(corners) != 1:
        raise StaError(f"one corner per run, not {sorted(corners)}")
    corner = corners.pop()
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", corner):
        raise StaError(f"corner name {corner!r} is not a safe folder name")
    if len({p.id for p in points}) != len(points):
        raise StaError(f"{corner}: a point id is given twice")

    directory = Path(workdir) / corner
    directory.mkdir(parents=True, exist_ok=True)
    jobs = [make_job(p, cells, directory, n, lumped) for n, p in enumerate(points)]
    script = directory / "run.tcl"
    script.write_text(driver_script(library, jobs, calculators))
    (directory / "sta.log").write_text(out := run_sta(script, timeout_s))
    return parse_output(out, jobs, calculators)


# --------------------------------------------------------------------------------------------------
# Parser
# --------------------------------------------------------------------------------------------------

_NUM = r"(-?\d+\.\d+)"
_EDGE = r"([v^])"
_MARKER = re.compile(r"^ccs_point (\S+) (\S+)$")
_PROBLEM = re.compile(r"^\s*(Warning|Error)\b")
_DEBUG_CELL = re.compile(rf"^ccs_dcalc: (\S+) {_EDGE}$")
_DEBUG_NODE = re.compile(r"^ccs_dcalc: pin (\S+) node (\d+)$")
_DEBUG_STEP = re.compile(rf"^ccs_dcalc: time step {_NUM}$")
# ccs_ceff prints this line when its root search for the delay threshold at the far end of the net (the output port)
# fails, and then takes the Elmore delay as the wire delay. The cell delay at the driver pin, the one figure read
# here, is set before that search (CcsCeffDelayCalc::makeResult in OpenSTA's source), so the point stands.
_LOAD_FAILED = "delay_calc: CCS failed - load delay threshold crossing"
_START = re.compile(r"^Startpoint: (\S+) \(input port\)$")
_END = re.compile(r"^Endpoint: (\S+) \(output port\)$")
_FIXED = {"Path Group: unconstrained", "Path Type: max", "(Path is unconstrained)"}
_HEADER = re.compile(r"^Cap\s+Slew\s+Delay\s+Time\s+Description$")
_RULE = re.compile(r"^-+$")
_EXTERNAL = re.compile(rf"^{_NUM}\s+{_NUM} {_EDGE} input external delay$")
_INPUT = re.compile(rf"^{_NUM}\s+{_NUM}\s+{_NUM}\s+{_NUM} {_EDGE} (\S+) \(in\)$")
_DRIVER = re.compile(rf"^{_NUM}\s+{_NUM}\s+{_NUM}\s+{_NUM} {_EDGE} (\S+)/(\S+) \((\S+)\)$")
_OUTPUT = re.compile(rf"^{_NUM}\s+{_NUM}\s+{_NUM} {_EDGE} (\S+) \(out\)$")
_ARRIVAL = re.compile(rf"^{_NUM}\s+data arrival time$")


def sections(text: str) -> dict[tuple[str, str], list[str]]:
    """The log cut at the marker lines; a line before the first marker or a marker given twice is an error."""
    out: dict[tuple[str, str], list[str]] = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if _PROBLEM.match(line):
            raise StaError(f"OpenSTA line {number}: {line.strip()}")
        m = _MARKER.match(line)
        if m:
            current = (m.group(1), m.group(2))
            if current in out:
                raise StaError(f"OpenSTA line {number}: section {current} given twice")
            out[current] = []
        elif current is not None:
            out[current].append(line)
        elif line.strip():
            raise StaError(f"OpenSTA line {number}, before any point: {line.strip()!r}")
    return out


def parse_section(lines: list[str], job: Job, calculator: str) -> dict:
    """Cap, Slew and Delay at the driver pin, checked edges, whether the CCS branch ran for the output edge, and
    whether ccs_ceff's search for the far end's delay failed on that edge (load_failed)."""
    where = f"{calculator} {job.point.id}"
    in_sym, out_sym = EDGE_SYMBOL[job.in_edge], EDGE_SYMBOL[job.out_edge]
    found: dict[str, tuple] = {}
    blocks: list[dict] = []

    def once(kind: str, value: tuple, line: str) -> None:
        if kind in found:
            raise StaError(f"{where}: second {kind} line {line.strip()!r}")
        found[kind] = value

    def edge(symbol: str, want: str, line: str) -> None:
        if symbol != want:
            raise StaError(f"{where}: edge {symbol} where {want} was asked, in {line.strip()!r}")

    for line in lines:
        text = line.strip()
        if not text or text in _FIXED or _HEADER.match(text) or _RULE.match(text) or _ARRIVAL.match(text):
            if text in _FIXED:
                once(text, (), line)
            continue
        if m := _DEBUG_CELL.match(text):
            if m.group(1) != job.cell:
                raise StaError(f"{where}: debug line for another cell: {text!r}")
            blocks.append({"edge": m.group(2), "nodes": 0, "step": False, "load_failed": False})
        elif text == _LOAD_FAILED:
            if calculator != "ccs_ceff" or not blocks:
                raise StaError(f"{where}: {text!r} " + ("under another calculator than ccs_ceff"
                                                        if calculator != "ccs_ceff" else "before any cell line"))
            blocks[-1]["load_failed"] = True
        elif m := _DEBUG_NODE.match(text):
            if not blocks:
                raise StaError(f"{where}: node line before any cell line: {text!r}")
            blocks[-1]["nodes"] += 1
        elif m := _DEBUG_STEP.match(text):
            if not blocks:
                raise StaError(f"{where}: time step line before any cell line: {text!r}")
            blocks[-1]["step"] = True
        elif m := _START.match(text):
            if m.group(1) != job.input:
                raise StaError(f"{where}: start point {m.group(1)}, not {job.input}")
            once("start", (), line)
        elif m := _END.match(text):
            if m.group(1) != job.output:
                raise StaError(f"{where}: end point {m.group(1)}, not {job.output}")
            once("end", (), line)
        elif m := _EXTERNAL.match(text):
            edge(m.group(3), in_sym, line)
            once("external", (), line)
        elif m := _INPUT.match(text):
            edge(m.group(5), in_sym, line)
            if m.group(6) != job.input:
                raise StaError(f"{where}: input line for port {m.group(6)}, not {job.input}")
            once("input", (float(m.group(2)),), line)
        elif m := _DRIVER.match(text):
            edge(m.group(5), out_sym, line)
            if (m.group(6), m.group(7), m.group(8)) != (INSTANCE, job.output, job.cell):
                raise StaError(f"{where}: driver line for {m.group(6)}/{m.group(7)} ({m.group(8)})")
            once("driver", (float(m.group(1)), float(m.group(2)), float(m.group(3))), line)
        elif m := _OUTPUT.match(text):
            edge(m.group(4), out_sym, line)
            once("output", (), line)
        else:
            raise StaError(f"{where}: line not understood: {text!r}")

    needed = ["start", "end", "external", "input", "driver", "output", "(Path is unconstrained)"]
    missing = [k for k in needed if k not in found]
    if missing:
        raise StaError(f"{where}: no {', '.join(missing)} line (report cut short or no path)")
    slew_in = found["input"][0]
    if abs(slew_in - job.point.slew_ns) > PRINT_STEP + 1e-12:
        raise StaError(f"{where}: input slew {slew_in} ns, not the point's {job.point.slew_ns}")
    cap, slew, delay = found["driver"]

    if calculator == "prima":
        ccs = any(b["edge"] == out_sym and b["nodes"] > 0 and b["step"] for b in blocks)
    else:
        ccs = any(b["edge"] == out_sym for b in blocks)
    load_failed = any(b["edge"] == out_sym and b["load_failed"] for b in blocks)
    return {"delay_s": delay * NS, "slew_s": slew * NS, "load_F": cap * PF, "ccs": ccs, "load_failed": load_failed}


def parse_output(text: str, jobs: list[Job], calculators=CALCULATORS) -> dict[tuple[str, str], dict]:
    parts = sections(text)
    by_id = {j.point.id: j for j in jobs}
    extra = [k for k in parts if k[0] not in calculators or k[1] not in by_id]
    if extra:
        raise StaError(f"section for a point not asked for: {extra[0]}")
    results = {}
    for calculator in calculators:
        for j in jobs:
            key = (calculator, j.point.id)
            if key not in parts:
                raise StaError(f"no OpenSTA result for {calculator} {j.point.id}")
            r = parse_section(parts[key], j, calculator)
            load_pF = j.point.c2_pF + j.point.c1_pF
            if abs(r["load_F"] / PF - load_pF) > PRINT_STEP + 1e-9 * load_pF:
                raise StaError(f"{calculator} {j.point.id}: load {r['load_F'] / PF:.6f} pF at the driver, not "
                               f"c2 + c1 = {load_pF:.6f} pF (the SPEF was not read as written)")
            results[key] = r
    return results
