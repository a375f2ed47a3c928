import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "output_caps"
SCRIPT = ROOT / "scripts" / "output_caps.py"

# known.spice by hand, in fF: the larger output has 3 of wire, an nmos source of 1 um2 and 4 um
# (0.97636 + 0.10112) and a pmos source of 2 um2 and 6 um (1.72612 + 0.19149); the smaller has
# 1.5 of wire and an nmos drain like the source
LARGER_FF = 5.9951
SMALLER_FF = 2.5775
MISMATCH_PCT = 79.73


def run(netlist=None, text=None, tmp_path=None):
    if text is not None:
        netlist = tmp_path / "column.spice"
        netlist.write_text(text)
    env = {key: item for key, item in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        figures[name] = float(number)
    return result, figures


def test_known_answer():
    result, figures = run(CASES / "known.spice")
    assert result.returncode == 0, result.stderr
    assert figures["sa_q_ff"] == pytest.approx(LARGER_FF, abs=2e-4)
    assert figures["sa_qb_ff"] == pytest.approx(SMALLER_FF, abs=2e-4)
    assert figures["sa_q_wire_ff"] == pytest.approx(3.0, abs=1e-4)
    assert figures["sa_qb_wire_ff"] == pytest.approx(1.5, abs=1e-4)
    assert figures["sa_cap_mismatch_pct"] == pytest.approx(MISMATCH_PCT, abs=0.01)


@pytest.mark.parametrize("case, q, qb", [("known.spice", LARGER_FF, SMALLER_FF),
                                         ("exchanged.spice", SMALLER_FF, LARGER_FF)])
def test_unequal_in_both_orders(case, q, qb):
    result, figures = run(CASES / case)
    assert result.returncode == 0, result.stderr
    assert figures["sa_q_ff"] == pytest.approx(q, abs=2e-4)
    assert figures["sa_qb_ff"] == pytest.approx(qb, abs=2e-4)
    assert figures["sa_cap_mismatch_pct"] == pytest.approx(MISMATCH_PCT, abs=0.01)


@pytest.mark.parametrize("case", ["garbled.spice", "absent.spice"])
def test_bad_file_fails(case):
    result, figures = run(CASES / case)
    assert result.returncode != 0
    assert "sa_cap_mismatch_pct" not in figures


def test_no_netlist_fails():
    result, figures = run()
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize("old, new", [
    ("sa_qb", "sa_qx"),
    ("Cw2 sa_qb vdd 0.5f", "Cw2 sa_qb vdd 0.5ff0"),
    ("ad=1p pd=4u as=0.5p", "pd=4u as=0.5p"),
    ("Cw3 bl common 0.7f", "R0 sa_q bl 10"),
    (".subckt column", "* .subckt column"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = (CASES / "known.spice").read_text()
    assert old in text
    result, figures = run(text=text.replace(old, new), tmp_path=tmp_path)
    assert result.returncode != 0
    assert "sa_cap_mismatch_pct" not in figures
