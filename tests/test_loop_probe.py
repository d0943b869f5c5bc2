import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FEEDBACK = {"XCf", "XM10", "XM11", "XM12", "XM13", "XM14", "XM15", "XM16"}


def gain_db(deck_body, cell_text, folder):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "cell.spice").write_text(cell_text)
    title, _, body = deck_body.partition("\n")
    header = f"{title}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n.include cell.spice\n"
    (folder / "deck.sp").write_text(header + body)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    match = re.search(r"^gain_db\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert match, f"no gain_db from {folder.name}: {result.stdout[-500:]}"
    return float(match.group(1))


def test_loop_probe_agrees_with_the_broken_loop(tmp_path):
    cell = (ROOT / "designs/csa/csa.spice").read_text()
    core = "\n".join(line for line in cell.splitlines() if line.split()[:1] and line.split()[0] not in FEEDBACK)
    removed = [line.split()[0] for line in cell.splitlines() if line.split()[:1] and line.split()[0] in FEEDBACK]
    assert sorted(removed) == sorted(FEEDBACK)
    probe = gain_db((ROOT / "benches/csa/loop.sp").read_text(), cell, tmp_path / "probe")
    broken = gain_db((ROOT / "tests/cases/loop_broken.sp").read_text(), core, tmp_path / "broken")
    print(f"loop probe {probe:.2f} dB, broken loop {broken:.2f} dB")
    assert probe == pytest.approx(broken, abs=1.0)
