import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(deck, folder, init=()):
    """Run one ngspice deck in its own folder with the kit's initialisation; return the result and the printed figures."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set ngbehavior=hsa", "set num_threads=1", *init]) + "\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def control_block(bench):
    text = (ROOT / bench).read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run_case(case, bench, folder):
    """Run a case circuit under the control block of a bench."""
    deck = (ROOT / case).read_text() + "\n" + control_block(bench) + "\n.end\n"
    return run_deck(deck, folder)


def run_bench_on_cell(bench, cell, folder, vdd=1.8):
    """Run a whole bench with a cell of tests/cases in place of the CSA."""
    title, _, body = (ROOT / bench).read_text().partition("\n")
    deck = f"{title}\n.param vdd={vdd}\n{(ROOT / cell).read_text()}\n{body}"
    return run_deck(deck, folder)


def kit_header(title, corner="tt", temp=27, vdd=1.8):
    """Title line, the kit's combined models at a process corner, temperature and supply."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    return (f"{title}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def without_home():
    return {key: value for key, value in os.environ.items() if key != "HOME"}


def patched_package(tmp_path, fault):
    """Environment that imports a copy of the package with a planted fault applied."""
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path / "package"
    shutil.copytree(ROOT / "cobsizer", copy / "cobsizer", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests/faults" / fault)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    env = {**without_home(), "PYTHONPATH": str(copy)}
    origin = subprocess.run([sys.executable, "-c", "import cobsizer; print(cobsizer.__file__)"],
                            capture_output=True, text=True, env=env, cwd=tmp_path)
    assert origin.stdout.strip() == str(copy / "cobsizer/__init__.py")
    return env
