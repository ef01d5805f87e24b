import os

from scripts import crossings


def test_figures_reads_named_numbers_and_keeps_the_last():
    text = "gain_db = 12.5\nnoise here\nok = 1\ngain_db = 13.25\n"
    assert crossings.figures(text) == {"gain_db": 13.25, "ok": 1.0}


def test_figures_skips_a_garbled_value():
    assert crossings.figures("gain_db = nan-ish\ntrip1_dbm = -0.2\n") == {"trip1_dbm": -0.2}


def test_run_figures_joins_run_and_post_logs(tmp_path):
    (tmp_path / "run.log").write_text("compression_db = 0.4\n")
    (tmp_path / "post.log").write_text("compression_db = 0.9\nok = 0\n")
    assert crossings.run_figures(str(tmp_path)) == {"compression_db": 0.9, "ok": 0.0}


def test_table_marks_a_missing_figure():
    results = {("gain", "tt"): {"gain_db": 13.0}}
    text = crossings.table(results, ["tt", "fs"])
    rows = text.splitlines()
    assert rows[3].startswith("| tt | 13 |")
    assert rows[4].startswith("| fs | no figure |")


def test_missing_runs_fail(tmp_path):
    status = crossings.main(["--read-only", "--out", str(tmp_path), "--benches", "gain", "--corners", "tt"])
    assert status == 1
