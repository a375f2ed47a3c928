import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import snm  # noqa: E402


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "snm.py"), str(folder)], capture_output=True, text=True)


def figure(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "read_snm_mv"
    return float(value)


def curves(folder):
    return [snm.read_curve(folder / name, swept) for name, swept in snm.FILES.items()]


def largest_square(lower_left, upper_right):
    """Side of the largest square with its lower-left corner on one curve and its upper-right corner under the other."""
    xs, ys = zip(*sorted(upper_right))

    def below(x):
        if x > xs[-1]:
            return float("-inf")
        for index in range(1, len(xs)):
            if xs[index] >= x:
                x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
                return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
        return ys[0]

    best = 0.0
    for x, y in lower_left:
        if y > below(x):
            continue
        low, high = 0.0, 2.0
        for _ in range(40):
            side = (low + high) / 2
            low, high = (side, high) if y + side <= below(x + side) else (low, side)
        best = max(best, low)
    return best


@pytest.mark.parametrize("case, expected", [
    ("snm_step", 600.0),
    ("snm_ramp", 480.0),
    ("snm_low_lobe_small", 360.0),
    ("snm_high_lobe_small", 360.0),
    ("snm_monostable", 0.0),
])
def test_known_squares(case, expected):
    assert figure(CASES / case) == pytest.approx(expected, abs=0.5)


def test_lobes_in_both_orders():
    assert snm.lobes(*curves(CASES / "snm_low_lobe_small")) == pytest.approx((0.36, 0.6), abs=1e-6)
    assert snm.lobes(*curves(CASES / "snm_high_lobe_small")) == pytest.approx((0.6, 0.36), abs=1e-6)


def test_simulated_cell_against_direct_search():
    forced_q, forced_qb = curves(CASES / "snm_cell_tt")
    mirrored = lambda points: [(y, x) for x, y in points]  # noqa: E731
    low = largest_square(forced_qb, forced_q)
    high = largest_square(mirrored(forced_q), mirrored(forced_qb))
    assert low == pytest.approx(high, abs=0.005)
    assert snm.lobes(forced_q, forced_qb) == pytest.approx((low, high), abs=0.001)
    assert 150 < figure(CASES / "snm_cell_tt") < 300


def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "snm_step" / "butterfly_q.data", tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "butterfly_qb.data: no such file" in result.stderr
    assert "read_snm_mv" not in result.stdout


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("v(xcell.qb)", "v(xcell.qx)"),
    lambda text: text.replace("1.2000000000e+00", "1.2000000000e+0O", 1),
    lambda text: text.replace("0.0000000000e+00", "nan", 1),
    lambda text: "\n".join(text.splitlines()[:5]),
    lambda text: text + " 1.0 2.0\n",
    lambda text: "",
])
def test_garbled_file_fails(tmp_path, damage):
    shutil.copy(CASES / "snm_step" / "butterfly_q.data", tmp_path)
    text = (CASES / "snm_step" / "butterfly_qb.data").read_text()
    (tmp_path / "butterfly_qb.data").write_text(damage(text))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_swapped_sweeps_fail(tmp_path):
    shutil.copy(CASES / "snm_ramp" / "butterfly_q.data", tmp_path / "butterfly_qb.data")
    shutil.copy(CASES / "snm_ramp" / "butterfly_qb.data", tmp_path / "butterfly_q.data")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not that node's sweep" in result.stderr


def test_run_folder_from_environment(monkeypatch):
    monkeypatch.chdir(ROOT)
    result = subprocess.run([sys.executable, "scripts/snm.py"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(CASES / "snm_ramp"), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert result.stdout == "read_snm_mv = 480.00\n"


def test_no_run_folder_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "snm.py")], capture_output=True, text=True,
                            cwd=CASES / "snm_step", env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout
