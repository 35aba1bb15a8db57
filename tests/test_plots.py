"""The datasheet plots refuse a missing or partial sign-off run and then write nothing."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def plots(tmp_path, spec):
    output = tmp_path / "out"
    output.mkdir()
    done = subprocess.run([sys.executable, "doc/plots.py", "--spec", str(spec), "--output", str(output)],
                          cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT), MPLCONFIGDIR=str(tmp_path / "mpl")))
    return done, output


def test_no_signoff_run(tmp_path):
    done, output = plots(tmp_path, tmp_path / "spec")
    assert done.returncode == 1
    assert "no sign-off run" in done.stderr
    assert "Traceback" not in done.stderr
    assert not any(output.iterdir())


def test_missing_raw_file_writes_nothing(tmp_path):
    # a run folder with the tt sweep folder but no raw file in it
    spec = tmp_path / "spec"
    (spec / "sweep" / "tt").mkdir(parents=True)
    done, output = plots(tmp_path, spec)
    assert done.returncode == 1
    assert "sweep.raw: no such file" in done.stderr
    assert "Traceback" not in done.stderr
    assert not any(output.iterdir())
