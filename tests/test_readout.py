import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import readout  # noqa: E402

VDD = 1.2
TIME = numpy.linspace(0, 20e-9, 2001)


def ramp(start, stop, low=0.0, high=VDD):
    return numpy.clip((TIME - start) / (stop - start), 0, 1) * (high - low) + low


def signals(split0=0.13, split15=0.13, dout_times=(12e-9, 13e-9)):
    table = {
        "time": TIME,
        "clk": ramp(9.95e-9, 10.05e-9),
        "sae": ramp(10.5e-9, 11.5e-9),
        "rwl": ramp(10.2e-9, 10.4e-9),
        "xmacro.xarray.wl15": ramp(10.2e-9, 10.4e-9),
        "xcolumn0.bl": numpy.full_like(TIME, VDD),
        "xcolumn15.bl": numpy.full_like(TIME, VDD),
        # blb droops linearly from 10 ns, so its split at sae's 50% point (11 ns) is known
        "xcolumn0.blb": VDD - numpy.clip(TIME - 10e-9, 0, None) / 1e-9 * split0,
        "xcolumn15.blb": VDD - numpy.clip(TIME - 10e-9, 0, None) / 1e-9 * split15,
    }
    for index, moment in enumerate(dout_times):
        table[f"dout{index}"] = ramp(moment - 0.1e-9, moment + 0.1e-9)
    return table


def test_split_known_answer():
    assert readout.figures(signals(), VDD)["split_mv"] == pytest.approx(130, abs=1)


@pytest.mark.parametrize("first, second", [(0.10, 0.15), (0.15, 0.10)])
def test_split_takes_smaller_column(first, second):
    assert readout.figures(signals(first, second), VDD)["split_mv"] == pytest.approx(100, abs=1)


@pytest.mark.parametrize("times", [(12e-9, 13e-9), (13e-9, 12e-9)])
def test_access_takes_last_output(times):
    assert readout.figures(signals(dout_times=times), VDD)["access_ns"] == pytest.approx(3.0, abs=0.01)


def test_access_counts_falling_outputs():
    table = signals(dout_times=(12e-9,))
    table["dout1"] = VDD - ramp(14.4e-9, 14.6e-9)
    assert readout.figures(table, VDD)["access_ns"] == pytest.approx(4.5, abs=0.01)


def test_wordline_delay():
    assert readout.figures(signals(), VDD)["wl_far_ns"] == pytest.approx(0.3, abs=0.01)


def decided(table, trips=(11.5e-9, 11.5e-9), sides=("set", "set")):
    """Restoring-stage outputs of columns 0 and 15, the named side of each rising at the given time."""
    for latch, moment, side in zip(("xlatch0", "xlatch15"), trips, sides):
        for name in ("set", "clear"):
            table[f"xmacro.xarray.{latch}.{name}"] = (ramp(moment - 0.05e-9, moment + 0.05e-9) if name == side
                                                      else numpy.zeros_like(TIME))
    return table


def test_split_at_decision_known_answer():
    # blb falls 130 mV a ns from 10 ns and the restoring stage trips at 11.5 ns
    assert readout.figures(decided(signals()), VDD)["split_decision_mv"] == pytest.approx(195, abs=1)


def test_split_at_decision_against_the_decision_is_negative():
    table = decided(signals(), sides=("clear", "set"))
    assert readout.figures(table, VDD)["split_decision_mv"] == pytest.approx(-195, abs=1)


def test_split_at_decision_of_blb_side():
    # bl falls instead of blb, so the clear side decides and the split counts positive
    table = signals()
    table["xcolumn0.bl"], table["xcolumn0.blb"] = table["xcolumn0.blb"], table["xcolumn0.bl"].copy()
    table = decided(table, sides=("clear", "set"))
    assert readout.figures(table, VDD)["split_decision_mv"] == pytest.approx(195, abs=1)


@pytest.mark.parametrize("trips", [(11.2e-9, 11.8e-9), (11.8e-9, 11.2e-9)])
def test_split_at_decision_takes_smaller_column(trips):
    assert readout.figures(decided(signals(), trips), VDD)["split_decision_mv"] == pytest.approx(156, abs=1)


def test_split_at_decision_needs_both_columns():
    table = decided(signals())
    del table["xmacro.xarray.xlatch15.clear"]
    with pytest.raises(readout.Garbled):
        readout.figures(table, VDD)


def test_split_at_decision_needs_a_trip():
    table = decided(signals())
    table["xmacro.xarray.xlatch0.set"] = numpy.zeros_like(TIME)
    with pytest.raises(readout.Garbled):
        readout.figures(table, VDD)


def repeated_read(bump):
    """A read at 10 ns that toggles nothing, with a small bump on dout0 whose size is known."""
    table = signals(dout_times=())
    table["dout0"] = numpy.full_like(TIME, VDD) - bump * numpy.exp(-((TIME - 12e-9) / 0.2e-9) ** 2)
    table["dout1"] = numpy.zeros_like(TIME)
    return table


def test_excursion_of_a_repeated_read():
    figures = readout.excursions(repeated_read(0.08), ["dout0", "dout1"], VDD, 20e-9)
    assert figures == [pytest.approx(0.08, abs=0.002)]


def test_excursion_skips_toggling_reads():
    assert readout.excursions(signals(), ["dout0", "dout1"], VDD, 20e-9) == []


def test_no_read_fails():
    table = signals()
    table["sae"] = numpy.zeros_like(TIME)
    with pytest.raises(readout.Garbled):
        readout.figures(table, VDD)


def write(folder, table):
    names = list(table)
    lines = [" ".join(f"v({name})" if name != "time" else name for name in names)]
    lines += [" ".join(f"{table[name][index]:.6e}" for name in names) for index in range(len(TIME))]
    (folder / "read.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    script = Path(__file__).resolve().parent.parent / "scripts" / "readout.py"
    return subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)},
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write(tmp_path, signals())
    done = run(tmp_path)
    assert done.returncode == 0
    assert "split_mv = 130" in done.stdout


def test_script_prints_split_at_decision(tmp_path):
    write(tmp_path, decided(signals()))
    done = run(tmp_path)
    assert done.returncode == 0
    assert "split_decision_mv = 195" in done.stdout


def test_missing_table_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    write(tmp_path, signals())
    text = (tmp_path / "read.txt").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "read.txt").write_text("\n".join(text))
    assert run(tmp_path).returncode != 0


def test_short_row_fails(tmp_path):
    write(tmp_path, signals())
    text = (tmp_path / "read.txt").read_text().split("\n")
    text[7] = " ".join(text[7].split()[:-1])
    (tmp_path / "read.txt").write_text("\n".join(text))
    assert run(tmp_path).returncode != 0
