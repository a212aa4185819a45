"""tools/centre_contours.py: the readings refuse what they can't read (the contours' arithmetic
is model.centre's, tested in tests/test_model_centre.py)."""

import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "centre_contours.py"
PARAMS = ROOT / "model" / "params" / "tt.json"


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def test_results_without_a_judged_training_are_refused(tmp_path):
    for body in ({"lanes": []}, {"lanes": [{"lane": 0, "msb": 2}]}, {}):
        f = tmp_path / "train.json"
        f.write_text(json.dumps(body))
        done = run(PARAMS, f)
        assert done.returncode != 0 and "reference_pi" in done.stderr


def test_garbled_results_and_no_contour_fail(tmp_path):
    f = tmp_path / "train.json"
    f.write_text("{not json")
    assert run(PARAMS, f).returncode != 0
    f.write_text(json.dumps({"lanes": [{"lane": 0, "reference_pi": 3}]}))
    done = run(PARAMS, f, "--ks", ",")
    assert done.returncode != 0 and "no contour" in done.stderr
