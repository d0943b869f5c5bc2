import subprocess
import sys
import tomllib
from pathlib import Path

from cobsizer.crossings import corner_name, crossings, crossings_config

ROOT = Path(__file__).resolve().parent.parent


def test_every_crossing_once():
    points = list(crossings())
    assert len(points) == 135
    assert len({corner_name(*point) for point in points}) == 135


def test_locked_corners_are_not_repeated():
    text, count = crossings_config((ROOT / "signoff/csa.limits.toml").read_text())
    config = tomllib.loads(text)
    names = {corner["name"] for corner in config["corner"]}
    locked = {corner["name"] for corner in tomllib.loads((ROOT / "signoff/csa.limits.toml").read_text())["corner"]}
    assert count == 122 == len(names)
    assert not names & locked
    assert config["include"] == "signoff/csa.toml"


def test_passive_corner_is_part_of_the_crossing():
    limits = '[[corner]]\nname = "a"\nprocess = "ss"\nres = "low"\ncap = "low"\nvdd = 1.62\ntemp = -40\n'
    text, count = crossings_config(limits)
    assert count == 134
    assert 'name = "ss_1v62_m40"' in text and 'name = "ss_rchigh_1v62_m40"' in text
    assert 'name = "ss_rclow_1v62_m40"' not in text


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\nkit = "nokit"\n')
    result = subprocess.run([sys.executable, "-m", "cobsizer.cli", "crossings", str(limits)], capture_output=True, text=True)
    assert result.returncode != 0 and "no usable [[corner]]" in result.stderr
    limits.write_text("[[corner]\n")
    result = subprocess.run([sys.executable, "-m", "cobsizer.cli", "crossings", str(limits)], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
