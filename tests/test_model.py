import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "readout_cell.sv", ROOT / "model" / "readout_cell_tb.sv"]
PASS_LINE = "readout_cell_tb: pass"


def simulator(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the path, so the model testbench cannot run")
    return path


def test_testbench_passes(tmp_path):
    compiled = tmp_path / "readout_cell_tb.vvp"
    compile_run = subprocess.run(
        [simulator("iverilog"), "-g2012", "-Wall", "-o", str(compiled), "-s", "readout_cell_tb",
         *map(str, SOURCES)],
        capture_output=True, text=True,
    )
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr
    assert "error" not in compile_run.stderr.lower(), compile_run.stderr

    result = subprocess.run([simulator("vvp"), "-n", str(compiled)], capture_output=True, text=True)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert "FATAL" not in text and "ERROR" not in text.upper(), text
    assert any(line.startswith(PASS_LINE) for line in result.stdout.splitlines()), text
