"""OpenSTA at unseen points (overtime.sta, sta/ccs_point.tcl) on the hand-made CCS library in tests/cases/sta."""
import re
from pathlib import Path

import numpy as np
import pytest

from overtime import kit, sta
from overtime.unseen import Point

LIB = Path(__file__).resolve().parent / "cases" / "sta" / "ccs_cells.lib"
CORNER = "tt_025C_1v80"
INV = "A_Y_negative_unate"
POS = "A_Y_positive_unate"


def _arc(sense: str) -> kit.Arc:
    grid = kit.Table(np.array([0.05, 0.5]), np.array([0.005, 0.05]))
    return kit.Arc("A", "Y", sense, "combinational", None, grid, grid)


def _cell(name: str, inputs: list[str], function: str, senses: list[str]) -> kit.Cell:
    pins = {p: kit.Pin(p, "input") for p in inputs}
    pins["Y"] = kit.Pin("Y", "output", function, 0.05, 1.5)
    return kit.Cell(name, 1.0, pins, [], [_arc(s) for s in senses])


CELLS = {"case_inv": _cell("case_inv", ["A"], "(!A)", ["negative_unate"]),
         "case_xnor2": _cell("case_xnor2", ["A", "B"], "(!(A^B))", ["positive_unate", "negative_unate"])}


def point(index: int, cell="case_inv", arc=INV, edge="rise", state="none", slew=0.3, c2=0.008, rpi=300.0,
          c1=0.012) -> Point:
    return Point(CORNER, cell, arc, edge, state, index, slew, c2, rpi, c1)


def run(points, tmp_path, calculators=sta.CALCULATORS):
    return sta.run_corner(points, CELLS, LIB, tmp_path, calculators)


def test_input_edge_follows_the_sense():
    assert sta.input_edge("positive_unate", "rise") == "rise"
    assert sta.input_edge("positive_unate", "fall") == "fall"
    assert sta.input_edge("negative_unate", "rise") == "fall"
    assert sta.input_edge("negative_unate", "fall") == "rise"
    with pytest.raises(sta.StaError):
        sta.input_edge("non_unate", "rise")


# --------------------------------------------------------------------------------------------------
# Real runs of sta
# --------------------------------------------------------------------------------------------------

def test_spef_reads_back_without_warning(tmp_path):
    job = sta.make_job(point(0, "case_xnor2", POS, state="B=1"), CELLS, tmp_path, 0)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {LIB}\nread_verilog {job.verilog}\nlink_design {job.top}\n"
                      f"read_spef {job.spef}\nreport_parasitic_annotation\nreport_net -digits 6 Y\n")
    out = sta.run_sta(script)
    assert not re.search(r"^\s*(Warning|Error)", out, re.M), out
    assert "Found 0 partially unannotated drivers." in out
    assert re.search(r"^ Total capacitance: 0\.020000$", out, re.M), out


def _by_hand(job: sta.Job, calculator: str, tmp_path: Path) -> tuple[float, float, float]:
    """Cap, Slew and Delay at u0/Y from a plain report_checks on the same netlist and SPEF, without ccs_point."""
    script = tmp_path / f"hand_{calculator}_{job.top}.tcl"
    script.write_text(f"read_liberty {LIB}\nread_verilog {job.verilog}\nlink_design {job.top}\n"
                      f"read_spef {job.spef}\nset_delay_calculator {calculator}\n"
                      f"set_input_transition {job.point.slew_ns} [get_ports A]\n"
                      f"report_checks -unconstrained -{job.in_edge}_from [get_ports A] -{job.out_edge}_to "
                      "[get_ports Y] -fields {slew cap} -digits 6\n")
    m = re.search(r"^\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+ [v^] u0/Y \(case_inv\)$", sta.run_sta(script), re.M)
    return float(m.group(1)), float(m.group(2)), float(m.group(3))


def test_inverter_end_to_end_agrees_with_report_checks_by_hand(tmp_path):
    points = [point(0, edge="rise"), point(1, edge="fall")]
    got = run(points, tmp_path / "run")
    assert len(got) == 4
    for n, p in enumerate(points):
        job = sta.make_job(p, CELLS, tmp_path, n)
        for calculator in sta.CALCULATORS:
            r = got[(calculator, p.id)]
            assert r["ccs"] is True
            assert r["load_F"] == pytest.approx(0.02e-12, rel=1e-9)
            cap, slew, delay = _by_hand(job, calculator, tmp_path)
            assert (r["load_F"], r["slew_s"], r["delay_s"]) == pytest.approx((cap * 1e-12, slew * 1e-9,
                                                                               delay * 1e-9), rel=1e-12)
            assert 0 < r["delay_s"] < 1e-9 and 0 < r["slew_s"] < 1e-9


# slew and c2 just past and just inside the CCS axes (slew 0.05 to 0.5 ns, load 0.005 to 0.05 pF); prima checks
# only the slew and the total load, so a c2 below the axis falls back under ccs_ceff alone
FALLBACK = [(0.049, 0.008, False, False), (0.051, 0.008, True, True), (0.49, 0.008, True, True),
            (0.51, 0.008, False, False), (0.3, 0.0049, False, True), (0.3, 0.0051, True, True)]


def test_fallback_to_the_tables_comes_back_without_ccs(tmp_path):
    points = [point(n, edge=edge, slew=s, c2=c2) for n, (s, c2, _, _) in enumerate(FALLBACK)
              for edge in ("rise", "fall")]
    got = run(points, tmp_path)
    for p in points:
        _, _, ceff, prima = FALLBACK[p.index]
        assert got[("ccs_ceff", p.id)]["ccs"] is ceff, p.id
        assert got[("prima", p.id)]["ccs"] is prima, p.id


def test_slew_is_the_tested_arcs_own(tmp_path):
    # Y rise: the negative arc is the slower one; Y fall: the positive arc is. Each point reads the faster arc,
    # so the slew that OpenSTA keeps for the pin (the worst over both arcs) would give the other arc's value.
    points = [point(0, "case_xnor2", POS, "rise", "B=1"), point(1, "case_xnor2", INV, "rise", "B=0"),
              point(2, "case_xnor2", POS, "fall", "B=1"), point(3, "case_xnor2", INV, "fall", "B=0")]
    got = run(points, tmp_path)
    for calculator in sta.CALCULATORS:
        slew = [got[(calculator, p.id)]["slew_s"] for p in points]
        assert all(got[(calculator, p.id)]["ccs"] for p in points)
        assert slew[0] < 0.7 * slew[1], (calculator, slew)
        assert slew[3] < 0.7 * slew[2], (calculator, slew)


def test_a_warning_of_opensta_fails_the_corner(tmp_path, monkeypatch):
    write = sta.write_spef

    def wrong_instance(path, *args):
        write(path, *args)
        path.write_text(path.read_text().replace("u0:", "u9:"))

    monkeypatch.setattr(sta, "write_spef", wrong_instance)
    with pytest.raises(sta.StaError, match=r"OpenSTA line \d+: Warning"):
        run([point(0)], tmp_path)


def test_missing_library_and_missing_sta_fail(tmp_path, monkeypatch):
    with pytest.raises(sta.StaError, match="library missing"):
        sta.run_corner([point(0)], CELLS, tmp_path / "none.lib", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        run([point(0)], tmp_path)


def test_unknown_arc_and_mixed_corners_fail(tmp_path):
    with pytest.raises(sta.StaError, match="no arc"):
        run([point(0, arc=POS)], tmp_path)
    other = Point("tt_125C_1v80", "case_inv", INV, "rise", "none", 1, 0.3, 0.008, 300.0, 0.012)
    with pytest.raises(sta.StaError, match="one corner"):
        run([point(0), other], tmp_path)
    with pytest.raises(sta.StaError, match="side state"):
        run([point(0, "case_xnor2", POS, state="C=1")], tmp_path)
    conditional = _cell("case_xnor2", ["A", "B"], "(!(A^B))", ["positive_unate"])
    conditional.arcs[0].when = "B"
    with pytest.raises(sta.StaError, match="when condition"):
        sta.run_corner([point(0, "case_xnor2", conditional.arcs[0].key, state="B=1")], {"case_xnor2": conditional},
                       LIB, tmp_path)


def test_an_arc_that_the_library_lacks_fails(tmp_path):
    # the cell as the kit describes it has a positive arc, the library read by OpenSTA only a negative one
    cells = {"case_inv": _cell("case_inv", ["A"], "(A)", ["positive_unate"])}
    with pytest.raises(sta.StaError, match="0 positive_unate edges from u0/A to u0/Y"):
        sta.run_corner([point(0, arc=POS)], cells, LIB, tmp_path)


@pytest.mark.parametrize("tcl, message", [("exit 3", "exited with 3"),
                                          ("exec kill -SEGV [pid]", "died on signal 11"),
                                          ("error {no such point}", "exited with 1")])
def test_exit_crash_and_tcl_error_fail(tmp_path, tcl, message):
    script = tmp_path / "t.tcl"
    script.write_text(f'puts "started"\n{tcl}\n')
    with pytest.raises(sta.StaError, match=message):
        sta.run_sta(script)


def test_time_out_fails(tmp_path):
    script = tmp_path / "t.tcl"
    script.write_text("after 20000\n")
    with pytest.raises(sta.StaError, match="ran past"):
        sta.run_sta(script, timeout_s=1.0)


# --------------------------------------------------------------------------------------------------
# The parser on a real log, then edited
# --------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def log(tmp_path_factory):
    directory = tmp_path_factory.mktemp("log")
    points = [point(0, edge="rise"), point(1, edge="fall")]
    jobs = [sta.make_job(p, CELLS, directory, n) for n, p in enumerate(points)]
    script = directory / "run.tcl"
    script.write_text(sta.driver_script(LIB, jobs, sta.CALCULATORS))
    return jobs, sta.run_sta(script)


def edit(text: str, calculator: str, job: sta.Job, change) -> str:
    """The log with one point's section replaced by change(lines of the section)."""
    lines = text.splitlines()
    start = lines.index(f"ccs_point {calculator} {job.point.id}") + 1
    end = next((i for i in range(start, len(lines)) if lines[i].startswith("ccs_point ")), len(lines))
    return "\n".join(lines[:start] + change(lines[start:end]) + lines[end:]) + "\n"


def test_the_real_log_parses(log):
    jobs, text = log
    got = sta.parse_output(text, jobs)
    assert len(got) == 4 and all(r["ccs"] for r in got.values())


def _driver(lines, fn):
    return [fn(s) if re.search(r" u0/Y \(", s) else s for s in lines]


GARBLED = [
    ("a garbled report line", lambda ls: ls[:8] + ["   0.020000    0.1x3    0.05 ^ u0/Y"] + ls[8:],
     "line not understood"),
    ("a Warning line", lambda ls: ls[:3] + ["Warning 1648: p.spef line 23, instance u0:Y not found."] + ls[3:],
     r"OpenSTA line \d+: Warning"),
    ("an Error line", lambda ls: ["Error: cannot read file p.spef."] + ls, r"OpenSTA line \d+: Error"),
    ("the driver line's edge swapped", lambda ls: _driver(ls, lambda s: s.replace(" ^ ", " v ")),
     r"edge v where \^ was asked"),
    ("the input line's edge swapped", lambda ls: [s.replace(" v A (in)", " ^ A (in)") for s in ls],
     r"edge \^ where v was asked"),
    ("the driver line left out", lambda ls: _driver(ls, lambda s: ""), r"prima \S+/0: no driver line"),
    ("two driver lines", lambda ls: ls + [s for s in ls if " u0/Y (" in s], "second driver line"),
    ("a load that is not c2 + c1", lambda ls: _driver(ls, lambda s: s.replace("0.020000", "0.010000", 1)),
     r"load 0\.010000 pF"),
    ("no path", lambda ls: ["No paths found."], "line not understood"),
    ("another input slew", lambda ls: [s.replace("0.300000", "0.290000") if "A (in)" in s else s for s in ls],
     "input slew 0.29 ns"),
]


@pytest.mark.parametrize("name, change, message", GARBLED, ids=[g[0] for g in GARBLED])
def test_a_bad_section_raises(log, name, change, message):
    jobs, text = log
    with pytest.raises(sta.StaError, match=message):
        sta.parse_output(edit(text, "prima", jobs[0], change), jobs)


def test_a_missing_or_doubled_section_raises(log):
    jobs, text = log
    lines = text.splitlines()
    cut = lines.index(f"ccs_point prima {jobs[1].point.id}")
    with pytest.raises(sta.StaError, match=f"no OpenSTA result for prima {re.escape(jobs[1].point.id)}"):
        sta.parse_output("\n".join(lines[:cut]), jobs)
    with pytest.raises(sta.StaError, match="given twice"):
        sta.parse_output(text + text, jobs)
    with pytest.raises(sta.StaError, match="before any point"):
        sta.parse_output("Found 1 unannotated drivers.\n" + text, jobs)


def test_a_log_cut_inside_a_section_raises(log):
    jobs, text = log
    lines = text.splitlines()
    last = max(i for i, s in enumerate(lines) if " u0/Y (" in s)
    with pytest.raises(sta.StaError, match=r"prima \S+/1: no driver, output, \(Path is unconstrained\) line"):
        sta.parse_output("\n".join(lines[:last]), jobs)


def test_ccs_needs_the_output_edges_debug_line(log):
    jobs, text = log
    rise = jobs[0]
    # ccs_ceff: only the fall calculation took the CCS branch
    only_fall = edit(text, "ccs_ceff", rise, lambda ls: [s for s in ls if s != "ccs_dcalc: case_inv ^"])
    got = sta.parse_output(only_fall, jobs)
    assert got[("ccs_ceff", rise.point.id)]["ccs"] is False
    assert got[("prima", rise.point.id)]["ccs"] is True
    # prima: the cell line without the node lines that its own simulation prints
    no_nodes = edit(text, "prima", rise, lambda ls: [s for s in ls if " node " not in s])
    got = sta.parse_output(no_nodes, jobs)
    assert got[("prima", rise.point.id)]["ccs"] is False
    assert got[("ccs_ceff", rise.point.id)]["ccs"] is True


def test_ccs_ceff_s_failed_far_end_search_marks_its_own_edge_and_nothing_else_passes(log):
    jobs, text = log
    rise, fall = jobs
    line = "delay_calc: CCS failed - load delay threshold crossing"

    def after(symbol, what=line):
        return lambda ls: [y for s in ls for y in ([s, what] if s == f"ccs_dcalc: case_inv {symbol}" else [s])]

    # on the rising output's own calculation: that point is marked, its figures stand
    got = sta.parse_output(edit(text, "ccs_ceff", rise, after("^")), jobs)
    clean = sta.parse_output(text, jobs)
    assert got[("ccs_ceff", rise.point.id)]["load_failed"] is True
    assert got[("ccs_ceff", rise.point.id)]["delay_s"] == clean[("ccs_ceff", rise.point.id)]["delay_s"]
    assert not any(v["load_failed"] for k, v in got.items() if k != ("ccs_ceff", rise.point.id))
    # on the other edge's calculation, printed inside the falling point's section: not the fall's own
    got = sta.parse_output(edit(text, "ccs_ceff", fall, after("^")), jobs)
    assert got[("ccs_ceff", fall.point.id)]["load_failed"] is False
    assert not any(v["load_failed"] for v in clean.values())
    # under prima, before any cell line, or with another reason: an error
    with pytest.raises(sta.StaError, match="under another calculator than ccs_ceff"):
        sta.parse_output(edit(text, "prima", rise, after("^")), jobs)
    with pytest.raises(sta.StaError, match="before any cell line"):
        sta.parse_output(edit(text, "ccs_ceff", rise, lambda ls: [line] + ls), jobs)
    with pytest.raises(sta.StaError, match="line not understood"):
        sta.parse_output(edit(text, "ccs_ceff", rise, after("^", "delay_calc: CCS failed - no waveform")), jobs)


def test_a_missing_output_current_group_falls_back_for_its_own_edge_only(tmp_path):
    # prima computes both edges of the arc, so the other edge's debug lines are there and must not count
    text = LIB.read_text()
    start = text.index('cell ("case_inv")')
    fall = text.index("output_current_fall", start)
    end = text.index("\n        }", text.rindex("vector", fall, text.index("}\n      }", fall)))
    lib = tmp_path / "no_fall.lib"
    lib.write_text(text[:fall] + "/* output_current_fall left out */" + text[end + len("\n        }"):])
    points = [point(0, edge="rise"), point(1, edge="fall")]
    got = sta.run_corner(points, CELLS, lib, tmp_path / "run")
    for calc in sta.CALCULATORS:
        assert got[(calc, points[0].id)]["ccs"] is True, calc
        assert got[(calc, points[1].id)]["ccs"] is False, calc


def test_a_relative_work_folder_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    got = run([point(0)], Path("work"))
    assert got[("ccs_ceff", point(0).id)]["ccs"] is True


def test_a_lumped_load_takes_ccs_under_prima_alone_and_reads_as_one_capacitor(tmp_path):
    points = [point(0, edge="rise", c2=0.02, rpi=0.0, c1=0.0), point(1, edge="fall", c2=0.02, rpi=0.0, c1=0.0)]
    got = sta.run_corner(points, CELLS, LIB, tmp_path, lumped=True)
    for p in points:
        assert got[("prima", p.id)]["ccs"] is True and got[("ccs_ceff", p.id)]["ccs"] is False
        assert got[("prima", p.id)]["load_F"] == pytest.approx(0.02e-12, rel=1e-9)
    text = (tmp_path / CORNER / "000.spef").read_text()
    assert "*RES" not in text and "*CAP\n1 u0:Y 0.02\n*END\n" in text
    for bad in (0.0, -0.01, float("nan")):
        with pytest.raises(sta.StaError, match="positive"):
            sta.write_spef_lumped(tmp_path / "bad.spef", "top", ["A"], "Y", bad)
