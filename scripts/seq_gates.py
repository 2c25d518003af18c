#!/usr/bin/env python3
"""Synthesise luzrot_seq into kit cells and write its SPICE subcircuit."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = "en clk rst_n range_b ready pwr_on kick arm range valid fault".split()
SUPPLY = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vssd", "VNB": "vssd"}

YOSYS = """
read_liberty -lib {lib}
read_slang {rtl} --top luzrot_seq
synth -top luzrot_seq -flatten
dfflibmap -liberty {lib}
abc -liberty {lib} -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty {lib}
write_verilog -noattr -noexpr {out}/luzrot_seq_gates.v
write_json {out}/luzrot_seq_gates.json
"""


def cell_pins():
    pins = {}
    for line in CELL_SPICE.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            pins[words[1]] = words[2:]
    return pins


def spice(netlist, pins):
    module = netlist["modules"]["luzrot_seq"]
    names = {}
    for name, net in module["netnames"].items():
        for bit in net["bits"]:
            if isinstance(bit, int) and (bit not in names or not net.get("hide_name")):
                names.setdefault(bit, "n_" + re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_"))
    for port, info in module["ports"].items():
        names[info["bits"][0]] = port

    lines = [f".subckt luzrot_seq_gates {' '.join(PORTS)} vccd vssd"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"seq_gates: {kind} is not a kit cell")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                nodes.append(names.get(bit, f"n{bit}") if isinstance(bit, int) else
                             ("vccd" if bit == "1" else "vssd"))
            else:
                nodes.append(f"nc_{index}_{pin.lower()}")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(".ends luzrot_seq_gates")
    return "\n".join(lines) + "\n"


def main():
    root = Path(__file__).resolve().parent.parent
    out = root / "build/seq"
    out.mkdir(parents=True, exist_ok=True)
    script = YOSYS.format(lib=LIB, rtl=root / "rtl/luzrot_seq.sv", out=out)
    (out / "seq_gates.ys").write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")
    with open(out / "yosys.log", "w") as log:
        done = subprocess.run(["yosys", "-q", "-s", str(out / "seq_gates.ys")],
                              stdout=log, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        sys.exit(f"seq_gates: yosys failed, see {out / 'yosys.log'}")
    netlist = json.loads((out / "luzrot_seq_gates.json").read_text())
    (out / "luzrot_seq_gates.spice").write_text(spice(netlist, cell_pins()))


if __name__ == "__main__":
    main()
