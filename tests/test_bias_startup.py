import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "bias_no_startup.patch"
LOG = "build/signoff/goringtripler.sim.bias_startup/spec/bias_startup/tt/run.log"


def startup_current(project):
    subprocess.run(
        ["signoff", "sim", "signoff/goringtripler.toml", "bias_startup", "--corner", "tt"],
        cwd=project, capture_output=True, text=True, timeout=600,
    )
    match = re.search(r"^i0_ua = (\S+)$", (project / LOG).read_text(), re.MULTILINE)
    assert match, "the start-up deck printed no i0_ua"
    return float(match.group(1))


def test_loop_without_startup_path_stays_dead(tmp_path):
    for folder in ("signoff", "spice", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True)

    cell = (tmp_path / "spice" / "gt_bias.spice").read_text().splitlines()
    assert not any(line.startswith("XRB ") for line in cell)
    assert startup_current(tmp_path) < 1.0
