"""The march bench's own checks (bit_errors, bits_read, write_overlap_ps), run on ideal sources.

The control block is taken from benches/march.sp unchanged and run by ngspice on a small deck
whose sources have the names and timing of the macro's nodes, so each answer is known.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
READ_CYCLES = list(range(16, 32)) + list(range(48, 64))


def control_block():
    text = (ROOT / "benches" / "march.sp").read_text()
    return text[text.index(".control"):]


def expected_bit(cycle, column):
    row = cycle % 16
    half = 1 if cycle >= 32 else 0
    return (row + column + half) % 2


def dout_sources(flip=(), stuck_low=False):
    lines = []
    for column in range(16):
        if stuck_low:
            lines.append(f"vd{column} dout{column} 0 0")
            continue
        points = ["0 0"]
        for cycle in READ_CYCLES:
            bit = expected_bit(cycle, column)
            if (cycle, column) in flip:
                bit = 1 - bit
            start = 200 + cycle * 50 + 5
            points += [f"{start}n {VDD * bit}", f"{start + 40}n {VDD * bit}"]
        lines.append(f"vd{column} dout{column} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(douts, overlap_ns=0.0, skip_dout=None):
    """A deck with the march's node names: wordlines low, the replica wordline high for 10 ns
    from 100 ns, and pch_n low from 110 - overlap_ns to 120 ns."""
    pch_fall = 110.0 - overlap_ns
    inner = [".subckt inner",
             f"vrwl rwl 0 pulse(0 {VDD} 100n 100p 100p 10n 1u 1)",
             f"vpch pch_n 0 pwl(0 {VDD} {pch_fall}n {VDD} {pch_fall + 0.1}n 0 120n 0 120.1n {VDD})"]
    inner += [f"vwl{i} wl{i} 0 0" for i in range(16)]
    inner += [".ends", ".subckt outer", "xarray inner", ".ends", "xmacro outer"]
    if skip_dout is not None:
        douts = "\n".join(l for l in douts.splitlines() if not l.startswith(f"vd{skip_dout} "))
    return "\n".join(["* march check test", f"vsupply vdd 0 {VDD}", *inner, douts, control_block()])


def run(text, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "march_check.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    figures = {}
    for name in ("bit_errors", "bits_read", "write_overlap_ps"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
        if match:
            figures[name] = float(match.group(1))
    return figures, result.stdout + result.stderr


def test_correct_reads_give_no_errors(tmp_path):
    figures, _ = run(deck(dout_sources()), tmp_path)
    assert figures["bit_errors"] == 0
    assert figures["bits_read"] == 512


def test_every_bit_low_gives_half_the_bits_wrong(tmp_path):
    figures, _ = run(deck(dout_sources(stuck_low=True)), tmp_path)
    assert figures["bit_errors"] == 256


def test_one_flipped_bit_in_each_half_is_counted(tmp_path):
    figures, _ = run(deck(dout_sources(flip={(20, 3), (50, 12)})), tmp_path)
    assert figures["bit_errors"] == 2


def test_overlap_known_answer(tmp_path):
    # replica wordline above 10% from 100 ns to 110.1 ns, pch_n below 50% from 105.05 ns
    figures, _ = run(deck(dout_sources(), overlap_ns=5.0), tmp_path)
    assert 4.5e3 < figures["write_overlap_ps"] < 5.6e3


def test_no_overlap_is_zero(tmp_path):
    # pch_n falls 1.9 ns after the replica wordline is below 10%
    figures, _ = run(deck(dout_sources(), overlap_ns=-2.0), tmp_path)
    assert figures["write_overlap_ps"] == 0


def test_missing_dout_gives_no_figure(tmp_path):
    figures, log = run(deck(dout_sources(), skip_dout=7), tmp_path)
    # ngspice reports the unknown vector; signoff fails a run whose log has an error
    assert re.search(r"^Error", log, re.M)
