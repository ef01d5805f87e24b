import pytest

from scripts import plot_samples
from scripts.plot_samples import SampleError


def write_run(root, bench, samples):
    """samples: {folder name: run.log text}"""
    for name, text in samples.items():
        folder = root / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return str(root)


def test_values_by_corner_in_sample_order(tmp_path):
    run = write_run(tmp_path, "model", {
        "tt_sample_1": "cal_gain_db = 12.0\n",
        "tt_sample_2": "cal_gain_db = 12.5\n",
        "tt_sample_10": "cal_gain_db = 11.5\n",
        "ss_cold_lowrc_sample_1": "cal_gain_db = 11.0\ncal_gain_db = 11.25\n",
        "ss_cold_lowrc_sample_2": "noise\ncal_gain_db = 12.75\n",
        "ss_cold_lowrc": "cal_gain_db = 99\n",
    })
    values = plot_samples.sample_values(run, "model.cal_gain_db")
    assert values == {"tt": [12.0, 12.5, 11.5], "ss_cold_lowrc": [11.25, 12.75]}


def test_post_log_figure_is_read(tmp_path):
    run = write_run(tmp_path, "trip", {"tt_sample_1": "", "tt_sample_2": ""})
    for index, value in ((1, "0.25"), (2, "-0.5")):
        (tmp_path / "spec" / "trip" / f"tt_sample_{index}" / "post.log").write_text(f"trip1_dbm = {value}\n")
    assert plot_samples.sample_values(run, "trip.trip1_dbm") == {"tt": [0.25, -0.5]}


def test_spread_known_answer_either_order():
    for values in ([10.0, 12.0, 14.0], [14.0, 10.0, 12.0]):
        mean, low, high = plot_samples.spread(values)
        assert mean == pytest.approx(12.0)
        assert low == pytest.approx(6.0)
        assert high == pytest.approx(18.0)


def test_spread_needs_two_samples():
    with pytest.raises(SampleError):
        plot_samples.spread([12.0])


def test_corner_order_follows_the_specification_then_names():
    assert plot_samples.corner_order(["ff_cold", "zz", "tt", "ss_hot"]) == ["tt", "ss_hot", "ff_cold", "zz"]


def test_missing_figure_fails(tmp_path):
    run = write_run(tmp_path, "model", {"tt_sample_1": "cal_gain_db = 12\n", "tt_sample_2": "gain_error_db = 0.1\n"})
    with pytest.raises(SampleError, match="tt_sample_2: no cal_gain_db"):
        plot_samples.sample_values(run, "model.cal_gain_db")


def test_garbled_figure_fails(tmp_path):
    run = write_run(tmp_path, "model", {"tt_sample_1": "cal_gain_db = 12\n", "tt_sample_2": "cal_gain_db = 12..5\n"})
    with pytest.raises(SampleError):
        plot_samples.sample_values(run, "model.cal_gain_db")


def test_non_finite_figure_fails(tmp_path):
    run = write_run(tmp_path, "model", {"tt_sample_1": "cal_gain_db = 12\n", "tt_sample_2": "cal_gain_db = nan\n"})
    with pytest.raises(SampleError, match="not finite"):
        plot_samples.sample_values(run, "model.cal_gain_db")


def test_empty_set_fails(tmp_path):
    run = write_run(tmp_path, "model", {"tt": "cal_gain_db = 12\n"})
    with pytest.raises(SampleError, match="no sample folders"):
        plot_samples.sample_values(run, "model.cal_gain_db")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(SampleError):
        plot_samples.sample_values(str(tmp_path), "model.cal_gain_db")


def test_figure_name_needs_a_bench():
    with pytest.raises(SampleError):
        plot_samples.split_figure("cal_gain_db")


def test_main_writes_a_plot_or_fails(tmp_path):
    run = write_run(tmp_path / "run", "model", {
        f"{corner}_sample_{index}": f"cal_gain_db = {12 + 0.1 * index * (1 if corner == 'tt' else -1)}\n"
        for corner in ("tt", "ff_cold") for index in (1, 2, 3)
    })
    png = tmp_path / "cal.png"
    assert plot_samples.main([run, "model.cal_gain_db", str(png), "--min", "11", "--max", "13"]) == 0
    assert png.stat().st_size > 0
    assert plot_samples.main([run, "model.cal_expansion_db", str(tmp_path / "x.png"), "--max", "1"]) == 1
