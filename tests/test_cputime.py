from lobar import cputime


def test_times_of_deck_and_command_runs(tmp_path, capsys):
    deck = tmp_path / "spec" / "startup" / "tt"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    command = tmp_path / "spec" / "sweep" / "tt"
    command.mkdir(parents=True)
    (command / "command.log").write_text("band 0 ...\ncpu time 300.0 s\n")
    failed = tmp_path / "spec" / "sweep" / "slow_cold"
    failed.mkdir(parents=True)
    (failed / "command.log").write_text("sweep: ngspice failed twice\n")
    assert cputime.main(["cputime", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "startup" in out and "12" in out
    assert "300" in out and "slow_cold" in out


def test_missing_folder_fails(tmp_path):
    assert cputime.main(["cputime", str(tmp_path / "none")]) == 1
