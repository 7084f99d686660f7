import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import save_parameters  # noqa: E402
from test_loop_model import reference  # noqa: E402

LOG = ("least fc at N 16\nbw_min_mhz = 6.757\nbw_max_mhz = 11.118\npm_min_deg = 57.51\nanalog_area_um2 = 644.2\n"
       "lock_us = 1.240\nrelock_us = 0.963\ncpu: 219 s at tt_0p70v_25c\n")


def run_folder(tmp_path, name="tt_0p70v_25c", corner="tt", log=LOG, parameters=None):
    folder = tmp_path / name
    folder.mkdir()
    text = parameters if parameters is not None else reference(corner).to_json()
    (folder / "loop_parameters.json").write_text(text)
    (folder / "command.log").write_text(log)
    return folder


def test_record_of_a_run(tmp_path):
    corner, data = save_parameters.record(run_folder(tmp_path))
    assert corner == "tt"
    assert data["command"] == "signoff sim signoff/pll.toml model --corner tt_0p70v_25c"
    assert "pm_min_deg = 57.51" in data["figures"] and "relock_us = 0.963" in data["figures"]
    assert data["parameters"] == json.loads(reference("tt").to_json())


def test_copied_folder_takes_the_corner_from_signoff_log(tmp_path):
    folder = run_folder(tmp_path, name="ss4", corner="ss")
    (folder / "signoff.log").write_text("model ss_0p665v_125c: bw_min_mhz=6.9\n")
    assert save_parameters.record(folder)[1]["command"].endswith("--corner ss_0p665v_125c")


@pytest.mark.parametrize("changes", [
    {"log": LOG.replace("pm_min_deg = 57.51\n", "")},
    {"log": LOG.replace("lock_us = 1.240", "lock_us = fast")},
    {"name": "ff_0p735v_m40c"},
    {"name": "tt4"},
    {"parameters": "{not json"},
])
def test_missing_or_mismatched_run_fails(tmp_path, changes):
    with pytest.raises(ValueError):
        save_parameters.record(run_folder(tmp_path, **changes))
