#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SPICE2V = ROOT / "scripts" / "spice2v.py"
DESIGN = "sequencer"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LATE_DERATE = 1.05
EARLY_DERATE = 0.95
PHYSICAL_CELLS = ("sg13g2_fill_*", "sg13g2_decap_*", "sg13g2_antennanp")

# The Liberty view gives the clock gate as a statetable, which Yosys cannot read, so the
# equivalence check uses this model of it: a latch open while CLK is low, ANDed with CLK.
CLOCK_GATE_MODEL = """\
module sg13g2_lgcp_1 (GCLK, CLK, GATE);
  output GCLK;
  input CLK, GATE;
  reg gate_q;
  always @* if (!CLK) gate_q = GATE;
  assign GCLK = CLK & gate_q;
endmodule
"""

TIMING_TCL = """\
set sta_recovery_removal_checks_enabled 1
{liberty}
read_db {{{odb}}}
read_sdc {{{sdc}}}
read_spef {{{spef}}}
set_propagated_clock [all_clocks]
set_timing_derate -late {late}
set_timing_derate -early {early}

report_parasitic_annotation -report_unannotated
puts "setup checks begin"
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks -multiple_clock
puts "setup checks end"
report_checks -path_delay max -group_path_count 5 -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {{slew cap fanout}} -digits 3
report_clock_skew -digits 3

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run(command, log, cwd=None, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def need_tools():
    for tool in ("make", "openroad", "yosys", "yosys-abc", "nproc"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT", "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise FlowError(f"${name} is not set")
    if not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError("$FLOW_HOME holds no Makefile")
    if not Path(os.environ["SIGNOFF_NETLIST"]).is_file():
        raise FlowError(f"no netlist at {os.environ['SIGNOFF_NETLIST']}")


def make_command(work, cores, *targets):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]


def flow_variable(work, name):
    text = run(make_command(work, 1, f"print-{name}"), work / f"print_{name}.log", cwd=work)
    match = re.search(rf"^{name}: (.*)$", text, re.M)
    if not match or not match.group(1).split():
        raise FlowError(f"the flow gives no {name}")
    return match.group(1).split()


# stock flow

def run_flow(work, cores):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run(make_command(work, cores, "finish"), work / "make.log", cwd=work)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    return results, logs


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no detailed-route metrics in {metrics}")
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise FlowError("the detailed-route metrics give no violation count")
    return count


# timing, one corner per session
# The flow's last step extracts 6_final.spef with OpenRCX at its one nominal RC corner, and both
# corners read that file.

def corner_slack(work, results, corner, libs):
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(
        liberty="\n".join(f"read_liberty {{{lib}}}" for lib in libs),
        odb=results / "6_final.odb", sdc=SDC, spef=results / "6_final.spef",
        late=LATE_DERATE, early=EARLY_DERATE))
    text = run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
               work / f"timing_{corner}.log", cwd=work)
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise FlowError(f"openroad reported an error, see {work / f'timing_{corner}.log'}")
    checks = re.search(r"^setup checks begin\n(.*?)^setup checks end$", text, re.M | re.S)
    if not checks or checks.group(1).strip():
        raise FlowError(f"the constraints leave paths unchecked at the {corner} corner:\n"
                        + (checks.group(1) if checks else text[-2000:]))
    slack = {}
    for check, path in (("setup", "max"), ("hold", "min")):
        match = re.search(rf"^worst slack {path} (-?\d+\.\d+)$", text, re.M)
        if not match:
            raise FlowError(f"no {check} slack at the {corner} corner")
        slack[check] = float(match.group(1))
    return slack


# equivalence of the routed netlist with the simulated one

def reference_verilog(work):
    if not SPICE2V.is_file():
        raise FlowError(f"{SPICE2V.relative_to(ROOT)} is missing")
    out = work / "reference.v"
    run([sys.executable, str(SPICE2V), os.environ["SIGNOFF_NETLIST"], DESIGN, str(out)],
        work / "spice2v.log")
    if not out.is_file():
        raise FlowError("spice2v.py wrote no Verilog")
    return out


def canonical(port):
    return re.sub(r"[\\\[\]_]", "", port).lower()


def port_renames(ports, module):
    renames = {}
    for port in ports:
        name = "p_" + canonical(port)
        if name in renames.values():
            raise FlowError(f"two ports of {module} map to {name}")
        renames[port] = name
    return renames


def prove_equivalent(work, reference, routed, lib):
    model = work / "clock_gate_model.v"
    model.write_text(CLOCK_GATE_MODEL)
    loaded = work / "equiv_loaded.il"
    ports = work / "equiv_ports.txt"

    # both netlists flat, over the kit's cell logic
    load = "\n".join([
        f"read_liberty -ignore_miss_func {lib}",
        f"read_verilog -overwrite {model}",
        "proc",
        f"read_verilog {reference}",
        f"rename {DESIGN} gold",
        f"read_verilog {routed}",
        f"rename {DESIGN} gate",
        "delete " + " ".join(f"{module}/t:{cell}" for module in ("gold", "gate") for cell in PHYSICAL_CELLS),
        "hierarchy -check",
        "flatten gold gate",
        "select -assert-none gold/t:sg13g2_* gate/t:sg13g2_*",
        "splitnets -ports gold gate",
        "opt_clean gold gate",
        "check -assert gold gate",
        f"write_rtlil {loaded}",
        f"select -write {ports} gold/x:* gate/x:*",
    ])
    (work / "equiv_load.ys").write_text(load + "\n")
    run(["yosys", "-q", "-l", str(work / "equiv_load.log"), "-s", str(work / "equiv_load.ys")],
        work / "equiv_load.out")

    found = {"gold": [], "gate": []}
    for line in ports.read_text().split():
        module, _, port = line.partition("/")
        if module in found:
            found[module].append(port)
    renames = {module: port_renames(names, module) for module, names in found.items()}
    if sorted(renames["gold"].values()) != sorted(renames["gate"].values()) or not renames["gold"]:
        raise FlowError("the two netlists have different ports:\n"
                        f"  reference: {sorted(found['gold'])}\n  routed: {sorted(found['gate'])}")

    # miter, every clock and reset sampled on one global clock, all registers starting at 0
    aiger = work / "equiv_miter.aig"
    prove = [f"read_rtlil {loaded}"]
    for module, table in renames.items():
        prove.append(f"cd {module}")
        prove += [f"rename \\{old} {new}" for old, new in table.items()]
        prove.append("cd ..")
    prove += [
        "miter -equiv -flatten gold gate miter",
        "hierarchy -top miter",
        "clk2fflogic",
        "setundef -init -zero",
        "techmap",
        "opt -fast",
        "setundef -init -zero",
        "aigmap",
        "select -assert-none t:$_DFF_* t:$_DLATCH_* t:$_SR_* t:$_ALDFF_* t:$_DFFSR_*",
        f"write_aiger -zinit {aiger}",
    ]
    (work / "equiv_miter.ys").write_text("\n".join(prove) + "\n")
    run(["yosys", "-q", "-l", str(work / "equiv_miter.log"), "-s", str(work / "equiv_miter.ys")],
        work / "equiv_miter.out")

    text = run(["yosys-abc", "-c", f"read_aiger {aiger}; print_stats; dprove -v"],
               work / "equiv_abc.log", env=dict(os.environ, TMPDIR="/tmp"))
    verdict = [line for line in text.splitlines() if line.startswith("Networks are")]
    if len(verdict) == 1 and verdict[0].startswith("Networks are equivalent"):
        return True
    raise FlowError(f"equivalence not proven, see {work / 'equiv_abc.log'}")


def main():
    try:
        need_tools()
        signoff_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        signoff_dir.mkdir(parents=True, exist_ok=True)
        work = signoff_dir / "orfs"
        cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()

        results, logs = run_flow(work, cores)
        violations = route_violations(logs)
        print(f"route_violations = {violations}", flush=True)

        slack = {}
        for corner in CORNERS:
            libs = flow_variable(work, f"{corner.upper()}_LIB_FILES")
            slack[corner] = corner_slack(work, results, corner, libs)
        for corner in CORNERS:
            print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.4f}")
            print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.4f}")

        reference = reference_verilog(signoff_dir)
        typical = flow_variable(work, "LIB_FILES")[0]
        prove_equivalent(signoff_dir, reference, results / "6_final.v", typical)
        print("equivalent = 1")
    except (FlowError, OSError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
