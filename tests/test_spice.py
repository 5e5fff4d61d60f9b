"""Runner: raw reader, measures, cache (corrupt entry removed and rerun), failed runs never cached."""
import re
import subprocess

import numpy as np
import pytest

from overtime import spice

DECK = """* RC step, for the runner's tests
.option reltol=1e-4
V1 in 0 PWL(0 0 10p 0 11p 1)
R1 in out 1k
C1 out 0 1p
.control
tran 1p 5n
meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.632 rise=1
write p0.raw v(in) v(out) i(v1)
quit
.endc
.end
"""


def reduce_rc(spec, meas, run_dir):
    raw = spice.read_raw(run_dir / "p0.raw")
    return {"tau": meas["tau"], "v_end": float(raw["v(out)"][-1]), "t": raw["time"]}


def job(deck=DECK):
    return spice.Job("rc", deck, "tests.test_spice:reduce_rc", {}, ["p0.raw"])


def test_run_and_raw_reader(tmp_path):
    r = spice.run_job(job(), tmp_path / "run", tmp_path / "cache")
    # tau = R C = 1 ns (the 0.5 ns ramp-to-threshold offset of the input is 0.5 ps here)
    assert r["tau"] == pytest.approx(1e-9, rel=5e-3)
    assert r["v_end"] == pytest.approx(1 - np.exp(-4.989), rel=1e-3)
    assert r["_cache"] == "miss"
    assert not (tmp_path / "run" / "p0.raw").exists()          # the raw file is deleted after reading
    again = spice.run_job(job(), tmp_path / "run", tmp_path / "cache")
    assert again["_cache"] == "hit" and again["tau"] == r["tau"]
    np.testing.assert_array_equal(again["t"], r["t"])


def test_corrupt_cache_entry_is_removed_and_rerun(tmp_path):
    spice.run_job(job(), tmp_path / "run", tmp_path / "cache")
    entry = next((tmp_path / "cache").iterdir())
    (entry / "arrays.npz").write_bytes(b"garbage")
    r = spice.run_job(job(), tmp_path / "run", tmp_path / "cache")
    assert r["_cache"] == "miss" and r["tau"] == pytest.approx(1e-9, rel=5e-3)
    (entry / "DONE").unlink()
    assert spice.run_job(job(), tmp_path / "run", tmp_path / "cache")["_cache"] == "miss"


def test_failed_run_is_an_error_and_never_cached(tmp_path):
    bad = DECK.replace("targ v(out) val=0.632", "targ v(out) val=1.5")     # never reached: measure fails
    with pytest.raises(spice.SpiceError):
        spice.run_job(job(bad), tmp_path / "run", tmp_path / "cache")
    assert not any((tmp_path / "cache").glob("*/DONE"))


def test_broken_deck_is_retried_then_fails(tmp_path):
    bad = DECK.replace("R1 in out 1k", "X1 in out nosuch_subckt")
    with pytest.raises(spice.SpiceError, match="every try failed") as e:
        spice.run_job(job(bad), tmp_path / "run", None)
    assert len(re.findall(r"try \d", str(e.value))) == 1 + len(spice.RETRY_OPTIONS)


def test_key_follows_included_content_and_reducer(tmp_path):
    inc = tmp_path / "m.sp"
    inc.write_text("* a\n")
    deck = f".include {inc}\n" + DECK
    k1 = spice.cache_key(deck)
    inc.write_text("* b\n")
    assert spice.cache_key(deck) != k1
    assert spice.cache_key(deck, "x") != spice.cache_key(deck, "y")
    assert all(s in ("overtime/spice.py", "overtime/measure.py") for s in spice.REDUCER_SOURCES)


def test_missing_include_is_an_error(tmp_path):
    with pytest.raises(spice.SpiceError, match="included file missing"):
        spice.cache_key(f".include {tmp_path}/absent.sp\n" + DECK)


def test_truncated_raw_is_an_error(tmp_path):
    raw = tmp_path / "t.raw"
    raw.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                    b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 20)
    with pytest.raises(spice.SpiceError, match="truncated"):
        spice.read_raw(raw)


def test_pool_keeps_order_and_reports_failures(tmp_path):
    decks = [DECK.replace("R1 in out 1k", f"R1 in out {r}k") for r in (1, 2)]
    res = spice.run_jobs([job(d) for d in decks], tmp_path, workers=2, progress=False)
    assert res[0]["tau"] < res[1]["tau"]
    bad = DECK.replace("targ v(out) val=0.632", "targ v(out) val=1.5")
    with pytest.raises(spice.SpiceError, match="1 of 2 runs failed"):
        spice.run_jobs([job(decks[0]), job(bad)], tmp_path, workers=2, progress=False)


def test_parse_measures():
    m = spice.parse_measures("tau                 =  1.000e-09 targ=  1.01e-09 trig=  1.0e-11\nx = -2.5\n")
    assert m == {"tau": 1e-9, "x": -2.5}


def test_key_changes_when_the_reducing_code_changes(tmp_path, monkeypatch):
    """A fix in the code that reads and reduces raw files invalidates the cache."""
    before = spice.cache_key(DECK)
    for src in spice.REDUCER_SOURCES:
        (tmp_path / src).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / src).write_bytes((spice.ROOT / src).read_bytes())
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert spice.cache_key(DECK) == before
    p = tmp_path / "overtime" / "measure.py"
    p.write_text(p.read_text() + "\n# changed extraction\n")
    assert spice.cache_key(DECK) != before


def test_key_follows_the_spiceinit(monkeypatch):
    before = spice.cache_key(DECK)
    monkeypatch.setattr(spice, "SPICEINIT", spice.SPICEINIT + "set ngbehavior=ps\n")
    assert spice.cache_key(DECK) != before


# --------------------------------------------------------------------------------------------------
# ngspice's abort on the very last step: the run again with that stop time half a largest step later
# --------------------------------------------------------------------------------------------------

FINAL = "doAnalyses: TRAN:  Timestep too small; time = {t}, timestep = 1.20335e-25: trouble with node \"e.x#branch\""
TWO_TRAN = "tran 1e-13 4.35669e-10 0 9.62677e-14\nmeas tran d0\ntran 1e-13 8e-10 0 2e-13\n"


def test_nudge_moves_only_the_tran_line_that_stopped_there():
    new = spice._nudge_final_step(TWO_TRAN, FINAL.format(t="4.35669e-10"))
    # 4.35669e-10 + 0.5 x 9.62677e-14 = 4.357171339e-10
    assert new == "tran 1e-13 4.35717134e-10 0 9.62677e-14\nmeas tran d0\ntran 1e-13 8e-10 0 2e-13\n"
    assert spice._nudge_final_step(TWO_TRAN, FINAL.format(t="8e-10")).endswith("tran 1e-13 8.001e-10 0 2e-13\n")
    # a step too small anywhere else, or another failure, is not this case
    assert spice._nudge_final_step(TWO_TRAN, FINAL.format(t="3e-10")) is None
    assert spice._nudge_final_step(TWO_TRAN, "singular matrix") is None


def _fake_final_step(monkeypatch, fail_while):
    """ngspice as it is, but reporting the last-step abort whenever the deck's tran stop time satisfies
    fail_while(tstop)."""
    real = spice.subprocess.run

    def run(cmd, cwd, **kw):
        p = real(cmd, cwd=cwd, **kw)
        tstop = float(re.search(r"^tran \S+ (\S+) 0 \S+$", (cwd / "deck.sp").read_text(), re.M).group(1))
        if fail_while(tstop):
            p.stderr += "\n" + FINAL.format(t=f"{tstop:g}") + "\n"
        return p
    monkeypatch.setattr(spice.subprocess, "run", run)


def test_a_run_that_stops_on_its_last_step_is_run_again_a_little_longer(tmp_path, monkeypatch):
    deck = DECK.replace("tran 1p 5n", "tran 1e-12 5e-09 0 1e-12")
    _fake_final_step(monkeypatch, lambda tstop: tstop == 5e-09)
    r = spice.run_job(job(deck), tmp_path / "run", tmp_path / "cache")
    assert r["_final_step_nudges"] == 1 and r["_retries"] == 0
    assert r["tau"] == pytest.approx(1e-9, rel=5e-3)
    assert "tran 1e-12 5.0005e-09 0 1e-12" in (tmp_path / "run" / "deck.sp").read_text()
    # cached under the deck as asked
    assert spice.run_job(job(deck), tmp_path / "run", tmp_path / "cache")["_cache"] == "hit"


def test_a_run_that_keeps_stopping_on_its_last_step_fails(tmp_path, monkeypatch):
    deck = DECK.replace("tran 1p 5n", "tran 1e-12 5e-09 0 1e-12")
    _fake_final_step(monkeypatch, lambda tstop: True)
    with pytest.raises(spice.SpiceError, match="every try failed") as e:
        spice.run_job(job(deck), tmp_path / "run", tmp_path / "cache")
    # the first try and its three runs with the stop time moved (the cap), then each set of retry options once
    assert len(re.findall(r"try \d", str(e.value))) == 1 + spice.MAX_FINAL_STEP_NUDGES + len(spice.RETRY_OPTIONS)
    assert not any((tmp_path / "cache").glob("*/DONE"))


def test_nudge_reads_the_stop_time_as_ngspice_prints_it_and_only_at_the_stop():
    # after one nudge the stop time has 9 digits (4.35717134e-10); ngspice prints %g: "4.35717e-10"
    # (3.1e-7 relative). Moved again by 0.5 x 9.62677e-14: 4.357652679e-10
    deck = "tran 1e-13 4.35717134e-10 0 9.62677e-14\n"
    assert spice._nudge_final_step(deck, "Timestep too small; time = 4.35717e-10, timestep = 1e-25") == \
        "tran 1e-13 4.35765268e-10 0 9.62677e-14\n"
    # a step too small two largest steps before the stop: 4.35669e-10 - 2 x 9.62677e-14 = 4.35476e-10
    # (4.4e-4 relative) is a failure inside the window, not on its last step
    assert spice._nudge_final_step("tran 1e-13 4.35669e-10 0 9.62677e-14\n",
                                   "Timestep too small; time = 4.35476e-10, timestep = 1e-25") is None


def test_a_run_that_times_out_on_every_try_fails(tmp_path, monkeypatch):
    calls = []
    real = spice.subprocess.run

    def run(cmd, **kw):
        if cmd[1:] != ["-b", "deck.sp"]:                 # `ngspice --version` for the cache key
            return real(cmd, **kw)
        calls.append(cmd)
        if len(calls) > 10:
            raise RuntimeError("the same try again and again")
        raise subprocess.TimeoutExpired(cmd, kw["timeout"])
    monkeypatch.setattr(spice.subprocess, "run", run)
    job = spice.Job("rc", "tran 1e-12 5e-09 0 1e-12\n.option reltol=1e-4\n", "tests.test_spice:reduce_rc")
    with pytest.raises(spice.SpiceError, match="every try failed"):
        spice.run_job(job, tmp_path / "run", None, timeout_s=1.0)
    # the first try and each set of retry options once
    assert len(calls) == 1 + len(spice.RETRY_OPTIONS)


def test_the_pool_starts_the_costliest_job_first_and_returns_the_jobs_order(tmp_path, monkeypatch):
    started = []

    class Pool:
        def __init__(self, max_workers, initializer, initargs):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def map(self, fn, items):
            items = list(items)
            started.extend(j.name for j, _ in items)
            return [{"name": j.name} for j, _ in items]
    monkeypatch.setattr(spice, "ProcessPoolExecutor", Pool)
    jobs = [spice.Job(n, "", "x:y", cost=cost) for n, cost in (("a", 1.0), ("b", 3.0), ("c", 2.0))]
    res = spice.run_jobs(jobs, tmp_path, workers=1, progress=False)
    assert started == ["b", "c", "a"]
    assert [r["name"] for r in res] == ["a", "b", "c"]


def test_the_cache_key_does_not_depend_on_where_the_project_sits(tmp_path, monkeypatch):
    """Two copies of the project at different paths give one key for the same deck and included files, so a planted
    fault's copy finds the runs of the build it carries; other content gives another key."""
    keys, source = {}, spice.ROOT
    for name, model in (("a", "* model\n"), ("b", "* model\n"), ("c", "* another model\n")):
        root = tmp_path / name
        for src in spice.REDUCER_SOURCES:
            (root / src).parent.mkdir(parents=True, exist_ok=True)
            (root / src).write_bytes((source / src).read_bytes())
        (root / "build").mkdir()
        (root / "build" / "tt.spice").write_text(model)
        monkeypatch.setattr(spice, "ROOT", root)
        keys[name] = spice.cache_key(f".include {root / 'build' / 'tt.spice'}\nV1 a 0 1\n.end\n")
    assert keys["a"] == keys["b"]
    assert keys["c"] != keys["a"]
    monkeypatch.setattr(spice, "ROOT", tmp_path / "a")
    assert spice.cache_key(f".include {tmp_path / 'a' / 'build' / 'tt.spice'}\nV1 a 0 2\n.end\n") != keys["a"]
