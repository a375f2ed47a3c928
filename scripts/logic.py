#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
BENCHES = {"logic_tb": ("failures", "reads_checked"), "reset_tb": ("reset_unknowns",)}


class Failed(Exception):
    pass


def functional(text):
    """The kit's cell models without their specify blocks.

    Those blocks hold only zero delays and timing checks, and Icarus 13 rejects the ifnone paths in
    them ("sorry: not supported"). The timing checks also drive the cells' delayed_* copies of
    their inputs, which are assigned here instead, since Icarus 12 leaves them undriven.
    """
    def module(match):
        body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", match[0], flags=re.S)
        copies = sorted(set(re.findall(r"\bdelayed_(\w+)", body)))
        ports = set(re.findall(r"\w+", body[:body.index(";")]))
        if not set(copies) <= ports:
            raise Failed(f"cannot tell what drives a delayed input in: {body[:body.index(';')]}")
        assigns = "".join(f"\tassign delayed_{name} = {name};\n" for name in copies)
        return body[:-len("endmodule")] + assigns + "endmodule"

    return re.sub(r"^module\b.*?\bendmodule\b", module, text, flags=re.S | re.M)


def kit_models(folder):
    cells, primitives = KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise Failed(f"{path} is missing")
    copy = folder / "sg13g2_stdcell.v"
    copy.write_text(functional(cells.read_text()))
    return [copy, primitives]


def run(label, command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Failed(f"{label} exited {result.returncode}, see {log}")
    return result.stdout


def simulate(folder, variant, sequencer, models):
    figures = {}
    for bench, names in BENCHES.items():
        binary = folder / f"{variant}_{bench}.vvp"
        sources = [ROOT / f"benches/{bench}.sv", ROOT / "rtl/korvel_model.sv", sequencer, *models]
        run(f"iverilog ({variant} {bench})", ["iverilog", "-g2012", "-o", str(binary), "-s", bench, *map(str, sources)],
            folder / f"{variant}_{bench}_compile.log", folder)
        output = run(f"vvp ({variant} {bench})", ["vvp", "-n", str(binary)], folder / f"{variant}_{bench}.log", folder)
        found = {match[1]: int(match[2]) for match in map(FIGURE.match, output.splitlines()) if match}
        for name in names:
            if name not in found:
                raise Failed(f"{variant} {bench} printed no {name}, see {variant}_{bench}.log")
            figures[name] = found[name]
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        print(f"logic: {missing} is not set", file=sys.stderr)
        return 1
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise Failed(f"{tool} is not on PATH")
        folder.mkdir(parents=True, exist_ok=True)
        models = kit_models(folder)

        # gate netlist of the sequencer
        gates = folder / "sequencer_gates.v"
        run("spice2v.py", [sys.executable, "-B", str(ROOT / "scripts/spice2v.py"), str(netlist), "sequencer", str(gates)],
            folder / "spice2v.log", folder)

        results = {"rtl": simulate(folder, "rtl", ROOT / "rtl/sequencer.sv", models),
                   "gates": simulate(folder, "gates", gates, models)}
    except Failed as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for variant, figures in results.items():
        for name, value in figures.items():
            print(f"{variant}_{name} = {value}")
    print(f"failures = {sum(figures['failures'] for figures in results.values())}")
    # each netlist must check that many reads alone, which a sum would hide
    print(f"reads_checked = {min(figures['reads_checked'] for figures in results.values())}")
    print(f"reset_unknowns = {sum(figures['reset_unknowns'] for figures in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
