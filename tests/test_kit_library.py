"""pdboost in the kit's binned ngspice library at tt, as an integrator's first simulation loads it."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice"
DONE = "binned run complete"
MODEL_ERROR = re.compile(r"(?im)^\s*error|could not find a valid modelname")


def cells():
    listed = tomllib.loads((ROOT / "signoff/boost.toml").read_text())["library"]["cells"]
    return [ROOT / "cells" / f"{name}.spice" for name in [*listed, "pdboost"]]


def run(folder, title, includes, body):
    """One ngspice run on the kit's binned library at tt; returns the exit code and the log."""
    library = KIT / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"the kit's binned library is missing: {library}")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    # the kit's ngspice set-up, as an integrator copies it
    shutil.copy(KIT / "spinit", folder / ".spiceinit")
    lines = [title, f".lib {library} tt", *(f".include {path}" for path in includes), body,
             ".options num_threads=1", ".control", "tran 10n 1u uic", f"echo {DONE}", ".endc", ".end", ""]
    (folder / "run.spice").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    return done.returncode, done.stdout + done.stderr


def model_errors(returncode, log):
    """What keeps the run from being a clean one: model errors, a failed exit or an unfinished run."""
    errors = [line.strip() for line in log.splitlines() if MODEL_ERROR.search(line)]
    if returncode != 0:
        errors.append(f"ngspice exit {returncode}")
    if DONE not in log:
        errors.append("the transient did not finish")
    return errors


def test_pdboost_loads_in_binned_library(tmp_path):
    body = "\n".join([
        "vsource source 0 -0.4",
        "rsource source vpd 1k",
        "cinput vpd 0 200p",
        "xdut vpd 0 vout 0 0 pdboost",
        "rload vout 0 500k",
    ])
    errors = model_errors(*run(tmp_path, "pdboost at tt, binned library", cells(), body))
    assert not errors, "\n".join(errors)


def test_native_off_the_bins_is_caught(tmp_path):
    body = "\n".join([
        "vgate gate 0 0.3",
        "vdrain drain 0 0.1",
        "xnative drain gate 0 0 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42",
    ])
    errors = model_errors(*run(tmp_path, "native at w=0.42 l=8", [], body))
    assert any("could not find a valid modelname" in error for error in errors)


def test_missing_marker_and_exit_fail():
    assert model_errors(0, "") == ["the transient did not finish"]
    assert model_errors(1, f"{DONE}\n") == ["ngspice exit 1"]
    assert model_errors(0, f"Error on line 3\n{DONE}\n") == ["Error on line 3"]
