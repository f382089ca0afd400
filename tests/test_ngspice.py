#==============================================================================
# test_ngspice.py -- library sessions read the kit as batch decks do
#==============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_INIT = PDK_ROOT / "sky130A/libs.tech/ngspice/spinit"

SESSION = """
import sys
sys.path.insert(0, {root!r})
from seclift import ngspice
if {bare}:
    ngspice.KIT_SETTINGS = ("set num_threads=1",)
session = ngspice.Session({log!r})
session.command("source {deck}")
print("vsg =", session.vector("vdd")[0] - session.vector("d")[0])
"""


def deck(tmp_path):
    text = (ROOT / "tests/cases/finger_diode.sp").read_text()
    path = tmp_path / "finger_diode.sp"
    path.write_text(text.replace("@KIT_LIB@", str(KIT_LIB)))
    return path


def read_vsg(text):
    found = re.findall(r"=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise AssertionError(f"no voltage in output:\n{text[-2000:]}")
    return float(found[-1])


def batch(tmp_path):
    folder = tmp_path / "batch"
    folder.mkdir()
    shutil.copy(KIT_INIT, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", str(deck(tmp_path))], cwd=folder,
                            capture_output=True, text=True, timeout=300,
                            env={**os.environ, "HOME": str(folder)})
    assert result.returncode == 0, result.stderr
    return read_vsg(result.stdout)


def library(tmp_path, bare):
    folder = tmp_path / ("bare" if bare else "session")
    folder.mkdir()
    script = SESSION.format(root=str(ROOT), bare=bare, log=str(folder / "ngspice.log"),
                            deck=deck(tmp_path))
    result = subprocess.run([sys.executable, "-c", script], cwd=folder,
                            capture_output=True, text=True, timeout=300,
                            env={**os.environ, "HOME": str(folder)})
    assert result.returncode == 0, result.stderr
    return read_vsg(result.stdout)


def test_kit_files_present():
    assert KIT_LIB.is_file() and KIT_INIT.is_file()
    assert "ngbehavior=hsa" in KIT_INIT.read_text()


def test_session_matches_batch(tmp_path):
    reference = batch(tmp_path)
    assert 0.5 < reference < 1.5
    assert library(tmp_path, bare=False) == pytest.approx(reference, abs=1e-4)


def test_session_without_kit_settings_differs(tmp_path):
    # Without ngbehavior=hsa the four fingers are read wrongly by about 25 mV
    assert abs(library(tmp_path, bare=True) - batch(tmp_path)) > 5e-3


def test_garbled_output_fails():
    with pytest.raises(AssertionError):
        read_vsg("no figure here")
