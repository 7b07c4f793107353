# ----------------------------------------------------------------------------
# test_run_table.py      Table of each run's figures from signoff sim folders
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "run_table.py"


def run(*argv):
    return subprocess.run([sys.executable, "-B", str(SCRIPT), *map(str, argv)], capture_output=True, text=True)


def write_run(bench, name, deck, post=None):
    folder = bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(deck)
    if post is not None:
        (folder / "post.log").write_text(post)


def test_rows_in_corner_and_sample_order(tmp_path):
    bench = tmp_path / "spec" / "system"
    write_run(bench, "tt_sample_10", "code_final = 34\n", "ft_dbc = -30.5\n")
    write_run(bench, "tt_sample_2", "code_final = 31\nnoise line\n", "ft_dbc = -40.25\n")
    write_run(bench, "tt", "Circuit: system\ncode_final = 32\n", "ft_dbc = -52.7\ncode_gap = 0.1\n")
    result = run(bench, "code_final", "ft_dbc")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "| Run | code_final | ft_dbc |",
        "|---|---|---|",
        "| tt nominal | 32 | -52.7 |",
        "| tt sample 2 | 31 | -40.25 |",
        "| tt sample 10 | 34 | -30.5 |",
    ]


def test_missing_figure_is_shown(tmp_path):
    bench = tmp_path / "spec" / "system"
    write_run(bench, "ss_hot", "code_final = 33\n")
    result = run(bench, "code_final", "ft_dbc")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "| ss_hot nominal | 33 | missing |"


def test_no_runs_fails(tmp_path):
    result = run(tmp_path / "spec" / "system", "code_final")
    assert result.returncode == 1
    assert result.stdout == ""
