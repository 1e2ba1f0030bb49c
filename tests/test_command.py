# ------------------------------------------------------------------------------
# test_command.py : write and post command of the sign-off benches
# ------------------------------------------------------------------------------
from merac.studies.command import bench_main
from merac.tech import MeracError


def deck():
    return "bench title\n.end\n"


def failing_post(folder):
    raise MeracError(f"nothing in {folder}")


def test_write_puts_the_deck_at_its_path(tmp_path):
    path = tmp_path / "benches" / "bench.sp"
    assert bench_main("bench", path, deck, failing_post, ["write"]) == 0
    assert path.read_text() == deck()


def test_post_reads_the_signoff_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_main("bench", tmp_path / "x.sp", deck, lambda folder: print("seen = 1"),
                      ["post"]) == 0
    assert capsys.readouterr().out == "seen = 1\n"


def test_post_without_signoff_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench_main("bench", "x.sp", deck, failing_post, ["post"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_post_error_stops_with_its_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_main("bench", "x.sp", deck, failing_post, ["post"]) == 2
    assert f"bench: error: nothing in {tmp_path}" in capsys.readouterr().err
