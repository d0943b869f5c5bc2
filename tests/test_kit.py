import shutil
from pathlib import Path

import pytest

from cobsizer import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
DECK = """runner check
{include}V1 a 0 1
R1 a 0 1k
.control
op
print v(a)
shell printenv HOME
.endc
.end
"""


class CallerError(Exception):
    pass


# NGSPICE RUNS
def test_a_run_takes_the_kits_initialisation_and_a_home_of_its_own(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set ngbehavior=ps\n")
    monkeypatch.setenv("HOME", str(home))

    output = kit.run_ngspice(tmp_path / "run", DECK.format(include=""), "on the check", CallerError)

    assert (tmp_path / "run/.spiceinit").read_text() == kit.SPICE_INIT
    assert kit.INITIALISED in output and "v(a) = 1.000000e+00" in output
    assert str((tmp_path / "run").resolve()) in output.splitlines()
    assert (tmp_path / "run/ngspice.out").read_text() == output


def test_a_failed_run_raises_the_callers_error_with_one_line(tmp_path):
    with pytest.raises(CallerError) as caught:
        kit.run_ngspice(tmp_path / "run", DECK.format(include=".include nokit.spice\n"), "at tt", CallerError)

    message = str(caught.value)
    assert message.startswith("ngspice exited with 1 at tt after 'Error: Could not find include file nokit.spice'")
    assert message.endswith(f"see {tmp_path / 'run/ngspice.err'}") and "\n" not in message


def test_a_run_without_the_kits_initialisation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "SPICE_INIT", "set num_threads=1\n")

    with pytest.raises(CallerError, match="ngspice did not take the kit's initialisation"):
        kit.run_ngspice(tmp_path / "run", DECK.format(include=""), "on the check", CallerError)


def test_a_missing_ngspice_fails_with_the_kits_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(kit.KitError, match="ngspice is not on PATH"):
        kit.run_ngspice(tmp_path / "run", DECK.format(include=""), "on the check", CallerError)
