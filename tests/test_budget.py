import sys

import pytest

from ovmargin import budget


def test_command_within_budget_passes(tmp_path, capsys):
    budget.main(["--seconds", "60", "--build", str(tmp_path), "--", sys.executable, "-c", "pass"])
    assert "0 ngspice runs" in capsys.readouterr().out


def test_command_past_budget_fails(tmp_path):
    with pytest.raises(SystemExit, match="over the budget"):
        budget.main(["--seconds", "0.05", "--build", str(tmp_path), "--",
                     sys.executable, "-c", "import time; time.sleep(0.3)"])


def test_failing_command_fails(tmp_path):
    with pytest.raises(SystemExit, match="exit code 3"):
        budget.main(["--seconds", "60", "--build", str(tmp_path), "--", sys.executable, "-c", "raise SystemExit(3)"])


def test_runs_are_counted(tmp_path, capsys):
    script = f"import os; [os.makedirs(r'{tmp_path}/run/' + name) for name in 'abc']"
    budget.main(["--seconds", "60", "--build", str(tmp_path), "--", sys.executable, "-c", script])
    assert "3 ngspice runs" in capsys.readouterr().out


def test_runs_of_every_kit_are_counted(tmp_path, capsys):
    script = (f"import os; os.makedirs(r'{tmp_path}/one/run/a'); "
              f"os.makedirs(r'{tmp_path}/two/run/b'); os.makedirs(r'{tmp_path}/two/run/c')")
    budget.main(["--seconds", "60", "--build", str(tmp_path / "one"), "--build", str(tmp_path / "two"),
                 "--", sys.executable, "-c", script])
    assert "3 ngspice runs" in capsys.readouterr().out
