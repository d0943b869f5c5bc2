from pathlib import Path

import pytest

from benchrun import kit_header, run_deck

ROOT = Path(__file__).resolve().parent.parent
FEEDBACK = {"XCf", "XM10a", "XM10b", "XM11a", "XM11b", "XM12", "XM13", "XM14", "XM15", "XM16"}


def gain_db(bench_text, cell_text, folder):
    folder.mkdir()
    (folder / "cell.spice").write_text(cell_text)
    title, _, body = bench_text.partition("\n")
    result, figures = run_deck(kit_header(title) + ".include cell.spice\n" + body, folder)
    assert "gain_db" in figures, f"no gain_db from {folder.name}: {result.stdout[-500:]}"
    return figures["gain_db"]


def test_loop_probe_agrees_with_the_broken_loop(tmp_path):
    cell = (ROOT / "designs/csa/csa.spice").read_text()
    core = "\n".join(line for line in cell.splitlines() if line.split()[:1] and line.split()[0] not in FEEDBACK)
    removed = [line.split()[0] for line in cell.splitlines() if line.split()[:1] and line.split()[0] in FEEDBACK]
    assert sorted(removed) == sorted(FEEDBACK)
    probe = gain_db((ROOT / "benches/csa/loop.sp").read_text(), cell, tmp_path / "probe")
    broken = gain_db((ROOT / "tests/cases/loop_broken.sp").read_text(), core, tmp_path / "broken")
    print(f"loop probe {probe:.2f} dB, broken loop {broken:.2f} dB")
    assert probe == pytest.approx(broken, abs=1.0)
