import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchrun import kit_header, run_deck

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/va/csa.osdi"
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


def model_figures(folder):
    assert OSDI.is_file(), "build/va/csa.osdi is missing; make views compiles it"
    title, _, body = (ROOT / "benches/csa/step.sp").read_text().partition("\n")
    deck = kit_header(title) + f".include {ROOT / 'designs/csa/csa_va.spice'}\n" + body
    result, figures = run_deck(deck, folder, init=[f"osdi {OSDI}"])
    assert {"peak_pct", "rise_ns", "return_ns"} <= set(figures), result.stdout[-800:]
    return figures


def extracted_figures():
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "sim", "signoff/csa.toml", "step", "--corner", "tt_1v80_27", "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert "Extracted netlists" in result.stdout, result.stdout[-800:] + result.stderr[-800:]
    line = next(line for line in result.stdout.splitlines() if line.startswith("step tt_1v80_27:"))
    return {name: float(value) for name, value in FIGURE.findall(line)}


def test_model_follows_the_extracted_cell_at_tt(tmp_path):
    model = model_figures(tmp_path)
    cell = extracted_figures()
    print("model", {k: model[k] for k in ("peak_pct", "rise_ns", "return_ns")})
    print("extracted", {k: cell[k] for k in ("peak_pct", "rise_ns", "return_ns")})
    assert model["peak_pct"] == pytest.approx(cell["peak_pct"], rel=0.05)
    assert model["rise_ns"] == pytest.approx(cell["rise_ns"], rel=0.20)
    assert model["return_ns"] == pytest.approx(cell["return_ns"], rel=0.20)
