import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import release_table as rt  # noqa: E402

POST = """lag_ns = 318.6
phase_ns = 86.4
release_meas_us = 6.7056
release_min_us = 6.6192
release_max_us = 6.7192
release_us = 6.7192
static_rising_v = 3.0135
emitter_lag_ns = 41.2
"""


def run(tmp_path, name, corner, tramp, post=POST):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "run.sp").write_text(f"* run at {corner}\n.param tramp={tramp}\n")
    (folder / "post.log").write_text(post)
    return folder


def test_known_answer_sorted_by_ramp_then_corner(tmp_path):
    run(tmp_path, "b", "tt, 3.3 V, 27 C", "3e-04")
    run(tmp_path, "a", "ss, 3.135 V, -40 C", "3e-05", POST.replace("6.7192", "7.0211"))
    out = rt.table([rt.read_run(str(tmp_path / d)) for d in ("b", "a")])
    lines = out.splitlines()
    assert lines[2].startswith("| 30 | ss, 3.135 V, -40 C | 7.021 |")
    assert lines[3].startswith("| 300 | tt, 3.3 V, 27 C | 6.719 | 6.619 to 6.719 | 319 | 41 | 3.0135 |")


def test_main_prints_every_run(tmp_path, capsys):
    run(tmp_path, "x", "ff, 3.465 V, 105 C", "3e-05")
    assert rt.main(["release_table.py", str(tmp_path)]) == 0
    assert "| 30 | ff, 3.465 V, 105 C |" in capsys.readouterr().out


def test_missing_figure_fails(tmp_path):
    folder = run(tmp_path, "x", "tt, 3.3 V, 27 C", "3e-05", POST.replace("lag_ns = 318.6\n", ""))
    with pytest.raises(rt.RecordError):
        rt.read_run(str(folder))


def test_garbled_line_fails(tmp_path):
    folder = run(tmp_path, "x", "tt, 3.3 V, 27 C", "3e-05", POST + "release_us: nan\n")
    with pytest.raises(rt.RecordError):
        rt.read_run(str(folder))


def test_deck_without_corner_fails(tmp_path):
    folder = run(tmp_path, "x", "tt", "3e-05")
    with pytest.raises(rt.RecordError):
        rt.read_run(str(folder))


def test_missing_post_and_empty_folder_fail(tmp_path):
    folder = run(tmp_path, "x", "tt, 3.3 V, 27 C", "3e-05")
    os.remove(folder / "post.log")
    assert rt.main(["release_table.py", str(tmp_path)]) == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    assert rt.main(["release_table.py", str(empty)]) == 1
