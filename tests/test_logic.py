import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCH = ROOT / "tests/logic/loopback_tb.sv"
NETLIST = ROOT / "build/logic/biax_logic.v"


def compile_bench(folder, sources, defines=()):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = folder / "bench.vvp"
    command = ["iverilog", "-g2012", *defines, "-o", str(image), "-s", "loopback_tb", *map(str, sources)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return image


def run(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    if set(found) != {"errors", "unknown"}:
        pytest.fail(f"the bench printed no result:\n{result.stdout}{result.stderr}")
    return int(found["errors"]), int(found["unknown"])


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("rtl"), [BENCH, ROOT / "rtl/biax_logic.sv"])


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run make logic")
    folder = tmp_path_factory.mktemp("gates")
    timescale = folder / "timescale.v"
    timescale.write_text("`timescale 1ns / 1ps\n")
    sources = [BENCH, CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", timescale, NETLIST]
    return compile_bench(folder, sources, ("-DFUNCTIONAL", "-DUNIT_DELAY="))


@pytest.mark.parametrize("view", ["rtl", "gates"])
@pytest.mark.parametrize("plusargs, errors", [
    ((), 0),
    (("+idle=0",), 0),
    (("+idle=1",), 0),
    (("+stuck=0",), 127),
    (("+stuck=1",), 127),
    (("+checks=300",), 0),
    (("+stuck=0", "+checks=300"), 255),
])
def test_loopback(request, view, plusargs, errors):
    image = request.getfixturevalue(view)
    assert run(image, *plusargs) == (errors, 0)
