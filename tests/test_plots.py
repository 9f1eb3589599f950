import os
import re

import pytest

import plots


def test_run_stamp_names_the_commit_and_the_newest_file_date(tmp_path):
    older, newer = tmp_path / "a.txt", tmp_path / "b.txt"
    older.write_text("a")
    newer.write_text("b")
    os.utime(older, (1766966400, 1766966400))   # 2025-12-29 00:00 UTC
    os.utime(newer, (1798502399, 1798502399))   # 2026-12-28 23:59:59 UTC
    stamp = plots.run_stamp([str(tmp_path)])
    assert re.fullmatch(r"commit [0-9a-f]{7,}(-dirty)?, run of 2026-12-28", stamp), stamp
    assert plots.run_stamp([str(older)]).endswith("run of 2025-12-29")


def test_run_stamp_refuses_a_missing_or_empty_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.run_stamp([str(tmp_path / "nothing")])
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError):
        plots.run_stamp([str(tmp_path / "empty")])
