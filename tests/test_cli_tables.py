from pathlib import Path

from nil_settle.cli import main

DESIGN = Path(__file__).parents[1] / "designs" / "fdda.toml"


def test_tables_with_no_jobs_fails_before_running(tmp_path, capsys):
    assert main(["tables", "--jobs", "0", "--output", str(tmp_path / "tables")]) == 2
    assert "--jobs" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_tables_of_an_unknown_corner_fails_before_running(tmp_path, capsys):
    assert main(["tables", "--corner", "nokit", "--output", str(tmp_path / "tables")]) == 2
    assert "--corner nokit" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_pair_without_tables_fails_and_writes_no_report(tmp_path, capsys):
    status = main(["pair", str(DESIGN), "--tables", str(tmp_path / "none"), "--output", str(tmp_path)])
    assert status == 4
    assert "no tables" in capsys.readouterr().err
    assert not (tmp_path / "pair" / "report.json").exists()


def test_pair_with_a_missing_design_fails(tmp_path, capsys):
    status = main(["pair", str(tmp_path / "none.toml"), "--output", str(tmp_path)])
    assert status == 2
    assert "none.toml" in capsys.readouterr().err
