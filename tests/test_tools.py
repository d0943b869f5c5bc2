import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("python3", "ngspice", "xschem", "magic", "netgen", "klayout", "openvaf", "signoff")


def make_tools(env):
    make = shutil.which("make")
    assert make, "make is not on PATH"
    return subprocess.run([make, "-s", "tools"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_tool_check_passes_on_this_machine():
    result = make_tools(dict(os.environ))
    assert result.returncode == 0, result.stderr
    assert "sky130A kit are there" in result.stdout


def test_unset_pdk_root_stops_make_with_one_line():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = make_tools(env)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "PDK_ROOT is not set" in lines[0], result.stderr


def test_a_path_without_magic_stops_make_with_one_line(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in TOOLS:
        if tool != "magic":
            found = shutil.which(tool)
            assert found, f"{tool} is not on PATH"
            (tools / tool).symlink_to(found)
    path = os.pathsep.join([str(tools), "/usr/bin", "/bin"])
    assert not shutil.which("magic", path=path), "magic is still on the reduced PATH"
    result = make_tools({**os.environ, "PATH": path})
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "magic is not on PATH" in lines[0], result.stderr
