"""Tests of the bench-time report read from run folders."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
import bench_times  # noqa: E402


def _run(folder, start, end):
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("deck\n")
    log.write_text("log\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_times_add_up_by_corner_and_samples(tmp_path):
    _run(tmp_path / "array" / "tt", 1000, 1600)
    _run(tmp_path / "array" / "ss_cold", 1000, 2800)
    _run(tmp_path / "wm" / "ss_cold_sample_1", 1000, 1004)
    _run(tmp_path / "wm" / "ss_cold_sample_2", 1000, 1010)
    times = bench_times.collect(tmp_path)
    assert times["array"]["tt"] == pytest.approx(600)
    assert times["array"]["ss_cold"] == pytest.approx(1800)
    assert times["wm"]["ss_cold"] == pytest.approx(14)


def test_an_unfinished_run_is_refused(tmp_path):
    (tmp_path / "read" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.collect(tmp_path)


def test_a_missing_folder_fails(tmp_path):
    assert bench_times.main(["bench_times", str(tmp_path / "none")]) == 1


def test_a_command_bench_counts_its_subfolders(tmp_path):
    run = tmp_path / "screen" / "tt"
    (run / "checkerboard").mkdir(parents=True)
    cmd, log = run / "command.log.cmd", run / "checkerboard" / "screen.log"
    cmd.write_text("command\n")
    log.write_text("log\n")
    os.utime(cmd, (1000, 1000))
    os.utime(log, (2465, 2465))
    assert bench_times.collect(tmp_path)["screen"]["tt"] == pytest.approx(1465)
