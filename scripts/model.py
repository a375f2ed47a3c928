#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic  # noqa: E402
import readout  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
ASSEMBLIES = ["spice/replica_column.spice", "spice/array.spice", "spice/korvel.spice"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class Failed(Exception):
    pass


def subckts(text):
    """Names of the subcircuits that a netlist defines."""
    return {match[1].lower() for match in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def without(text, names):
    """The netlist with the named subcircuits and every .include line left out."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping and head != ".include":
            kept.append(line)
        if head == ".ends" and skipping:
            skipping = False
    return "\n".join(kept) + "\n"


def cells(folder, header, netlist):
    """One file with the corner, signoff's cells, the project's assemblies and the kit cells they need."""
    given = netlist.read_text()
    defined = subckts(given)
    parts = [header.read_text(), given]
    for name in ASSEMBLIES:
        text = (ROOT / name).read_text()
        parts.append(without(text, defined))
        defined |= subckts(text)
    kit = (KIT_CELLS / "spice/sg13g2_stdcell.spice").read_text()
    parts.append(without(kit, defined))
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def localised(deck, library):
    """A bench deck that reads the cells file in place of its own includes of cells and assemblies."""
    lines = []
    for line in (ROOT / deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1]
            if target.startswith("../spice/") or target.startswith("../build/"):
                if f".include {library}" not in lines:
                    lines.append(f".include {library}")
                continue
            line = f".include {(ROOT / deck).parent / target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, deck, library, names):
    """Runs one deck in ngspice and returns the named figures that it prints."""
    name = Path(deck).stem
    path = folder / f"{name}.sp"
    path.write_text(localised(deck, library))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                         capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise Failed(f"{deck}: ngspice exited {run.returncode}, see {name}.log")
    found = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [figure for figure in names if figure not in found]
    if missing:
        raise Failed(f"{deck}: no value for {', '.join(missing)}, see {name}.log")
    return {figure: found[figure] for figure in names}


def run_model(folder, parameters):
    """Simulates the model with these parameters in Icarus and returns what its bench prints."""
    binary = folder / "model.vvp"
    overrides = [f"-Pmodel_tb.{name}={value:.6g}" for name, value in parameters.items()]
    try:
        models = logic.kit_models(folder)
    except logic.Failed as error:
        raise Failed(str(error)) from None
    sources = [ROOT / "benches/model_tb.sv", ROOT / "rtl/korvel_model.sv", ROOT / "rtl/sequencer.sv", *models]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "model_tb", *overrides,
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise Failed(f"iverilog: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise Failed(f"vvp exited {run.returncode}, see model.log")
    found = {match[1]: float(match[2]) for match in map(FIGURE.match, run.stdout.splitlines()) if match}
    for figure in ("access_ns", "read_energy_pj", "write_energy_pj", "standby_ua"):
        if figure not in found:
            raise Failed(f"the model bench printed no {figure}, see model.log")
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    try:
        library = cells(folder, header, netlist)

        # block runs
        row = simulate(folder, "benches/row_path.sp", library,
                       ["clk_to_wl_ns", "sequencer_pj", "row_pj", "sequencer_ua", "predecoder_ua", "driver_ua"])
        column = simulate(folder, "benches/column_read.sp", library,
                          ["wrong_reads", "wl_to_sae_ns", "sae_to_restore_ns", "restore_to_dout_ns",
                           "column_read_pj", "column_write_pj", "timing_read_pj", "timing_write_pj",
                           "column_ua", "timing_ua"])
        if column["wrong_reads"] != 0:
            raise Failed("the one-column read read wrongly, so its stage times mean nothing")
        parameters = {
            "T_WORDLINE_NS": row["clk_to_wl_ns"],
            "T_REPLICA_NS": column["wl_to_sae_ns"],
            "T_SENSE_NS": column["sae_to_restore_ns"],
            "T_OUTPUT_NS": column["restore_to_dout_ns"],
            "E_SEQUENCER_PJ": row["sequencer_pj"],
            "E_ROW_PJ": row["row_pj"],
            "E_TIMING_READ_PJ": column["timing_read_pj"],
            "E_TIMING_WRITE_PJ": column["timing_write_pj"],
            "E_COLUMN_READ_PJ": column["column_read_pj"],
            "E_COLUMN_WRITE_PJ": column["column_write_pj"],
            "I_SEQUENCER_UA": row["sequencer_ua"],
            "I_PREDECODER_UA": row["predecoder_ua"],
            "I_WORDLINE_DRIVER_UA": row["driver_ua"],
            "I_TIMING_UA": column["timing_ua"],
            "I_COLUMN_UA": column["column_ua"],
        }
        model = run_model(folder, parameters)

        # the transistors: the whole macro's read and standby
        read = simulate(folder, "benches/read.sp", library, ["read_energy_pj"])
        try:
            read.update(readout.figures(readout.load(folder / "read.txt"), float(os.environ["SIGNOFF_VDD"])))
        except (OSError, KeyError, readout.Garbled) as error:
            raise Failed(f"read: {error}") from None
        standby = simulate(folder, "benches/standby.sp", library, ["idd_ua"])
    except Failed as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    error = 100 * abs(model["access_ns"] - read["access_ns"]) / read["access_ns"]
    figures = {name.lower(): value for name, value in parameters.items()}
    figures.update({
        "model_access_ns": model["access_ns"],
        "transistor_access_ns": read["access_ns"],
        "access_error_pct": error,
        "model_read_energy_pj": model["read_energy_pj"],
        "transistor_read_energy_pj": read["read_energy_pj"],
        "model_write_energy_pj": model["write_energy_pj"],
        "model_standby_ua": model["standby_ua"],
        "transistor_standby_ua": standby["idd_ua"],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
