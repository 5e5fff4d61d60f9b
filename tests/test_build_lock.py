"""Two commands that run ngspice on one build folder."""
from overtime import cli


def test_a_second_command_on_a_locked_build_stops_before_any_work(tmp_path, capsys):
    held = cli.build_lock(tmp_path)
    assert held is not None
    assert cli.build_lock(tmp_path) is None
    assert cli.main(["characterise", "--build", str(tmp_path), "--corner", "nokit_025C_1v80"]) == 1
    assert "another overtime command is running" in capsys.readouterr().err
    assert sorted(p.name for p in tmp_path.iterdir()) == ["run.lock"]
    held.close()
    again = cli.build_lock(tmp_path)
    assert again is not None
    again.close()


def test_which_commands_take_the_lock():
    parse = lambda *argv: type("A", (), dict(zip(("cmd", "what"), argv + (None,))))()
    assert cli.runs_ngspice(parse("check", "all")) and cli.runs_ngspice(parse("check", "receiver"))
    assert not cli.runs_ngspice(parse("check", "pending"))
    assert cli.runs_ngspice(parse("report", "screening")) and not cli.runs_ngspice(parse("report", "methods"))
    assert cli.runs_ngspice(parse("characterise")) and not cli.runs_ngspice(parse("unseen"))
