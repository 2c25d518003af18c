#!/usr/bin/env python3
"""Write the routed sequencer from the ORFS flow as a SPICE subcircuit.

    python3 scripts/flow_spice.py [WORK] [OUT]
    WORK: the flow's work folder (default build/flow)
    OUT:  default WORK/luzrot_seq_flow.spice

The subcircuit has the name, ports and order of the Yosys one
(luzrot_seq_gates), so a bench includes either. It holds every instance of
the final database: clock tree, hold and port buffers, the clock gate, and the
tap, fill and decap cells that the kit's SPICE library defines.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import seq_gates  # noqa: E402

PHYSICAL = ("__tap", "__fill", "__decap")
ODB = "results/sky130hd/luzrot_seq/base/6_final.odb"

OPENROAD = """
read_db {odb}
write_verilog {out}/luzrot_seq_cells.v
"""

# the kit's Liberty lacks tap and fill cells: their ports come from
# its Verilog blackboxes
YOSYS = """
read_verilog -lib {blackbox}
read_verilog {out}/luzrot_seq_cells.v
hierarchy -top luzrot_seq
splitnets -ports
write_json {out}/luzrot_seq_cells.json
"""


def run(command, log, env):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        sys.exit(f"flow_spice: {command[0]} failed, see {log}")


def main():
    root = Path(__file__).resolve().parent.parent
    work = Path(sys.argv[1] if len(sys.argv) > 1 else root / "build/flow").resolve()
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else work / "luzrot_seq_flow.spice"
    odb = work / ODB
    if not odb.is_file():
        sys.exit(f"flow_spice: {odb} missing; run the flow first")
    out = work / "spice"
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")

    (out / "write_cells.tcl").write_text(OPENROAD.format(odb=odb, out=out))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
         str(out / "write_cells.tcl")], out / "openroad.log", env)

    blackbox = seq_gates.PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v"
    (out / "read_cells.ys").write_text(YOSYS.format(blackbox=blackbox, out=out))
    run(["yosys", "-q", "-s", str(out / "read_cells.ys")], out / "yosys.log", env)

    netlist = json.loads((out / "luzrot_seq_cells.json").read_text())
    cells = netlist["modules"]["luzrot_seq"]["cells"]
    pins = seq_gates.cell_pins()

    # physical cells without a kit subcircuit are left out; logic ones stop the run
    left_out = {}
    for name, cell in list(cells.items()):
        kind = cell["type"]
        if kind not in pins and any(tag in kind for tag in PHYSICAL):
            left_out[kind] = left_out.get(kind, 0) + 1
            del cells[name]
    kinds = {}
    for cell in cells.values():
        kinds[cell["type"]] = kinds.get(cell["type"], 0) + 1
    gate = cells.get("clock_gate")
    if not gate or gate["type"] != "sky130_fd_sc_hd__dlclkp_1":
        sys.exit("flow_spice: no clock_gate of the kit's dlclkp_1 in the flow's netlist")

    physical = sum(count for kind, count in kinds.items() if any(tag in kind for tag in PHYSICAL))
    missing = ", ".join(f"{kind} x{count}" for kind, count in sorted(left_out.items())) or "none"
    header = (f"* luzrot_seq after the ORFS flow, from {odb.relative_to(work)}\n"
              f"* {len(cells) - physical} logic cells, {physical} tap, fill and decap cells\n"
              f"* left out, no kit subcircuit: {missing}\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + seq_gates.spice(netlist, pins))
    print(f"flow_spice: {target}: {len(cells) - physical} logic cells, "
          f"{physical} physical cells, left out: {missing}")


if __name__ == "__main__":
    main()
