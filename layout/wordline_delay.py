"""Delay along a strapped word line of the drawn mat, from an RC extraction of build/gds/mat.gds.

Word line 3 is driven at the column-0 edge, where the row decoder sits, by the decoder's own nand2
and rd_driver (cells/row_decoder.spice). The figure is the 50 % delay from the gate of column 0's
access device to that of column 15, at tt (1.8 V, 25 C) and at ss (1.62 V, -40 C). Magic's
extresist lumps a net's coupling capacitance at its port node, and places that node where it likes,
so the script also gives a bound: the driver on column 0's gate and all of that capacitance on
column 15's. Everything it writes is under build/wordline.
"""

import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "wordline"
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
ROW = 3
NEAR, FAR = 0, 15
CORNERS = [("tt", "tt", 1.8, 25), ("ss", "ss", 1.62, -40)]

EXTRACT = """drc off
gds read mat_flat.gds
load mat
select top cell
extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o mat_rc.spice
quit -noprompt
"""

DECK = """* word line {row} driven from the column-0 edge, {name}
.lib "{library}" {process}
.include "{root}/cells/row_decoder.spice"
.include "{netlist}"
.temp {temp}

vdd vdd 0 {vdd}
vss vss 0 0
vblp vblp 0 0.45
vpre pre 0 0
vin in 0 pwl(0 0 0.3n 0 0.35n {vdd})

* decoder stage of the driven row; the other rows' drivers hold their lines low
xnand in vdd select vdd vss rd_nand2
xdriver select wl{row} vdd vss rd_driver
{holds}
{bit_lines}
xmat {ports} mat

.tran 1p 1.5n
.control
set num_threads=1
save v(wl{row}) {near} v(xmat.{far})
run
let port = -1
let near = -1
let far = -1
meas tran port when v(wl{row})={half} rise=1
meas tran near when {near}={half} rise=1
meas tran far when v(xmat.{far})={half} rise=1
if port < 0 or near < 0 or far < 0
  echo wordline: a crossing was not found
  quit 1
end
let port_to_far_ps = 1e12 * (far - port)
let near_to_far_ps = 1e12 * (far - near)
print port_to_far_ps
print near_to_far_ps
.endc
.end
"""


def flatten():
    gds = ROOT / "build" / "gds" / "mat.gds"
    if not gds.exists():
        raise SystemExit("wordline: build/gds/mat.gds is missing, run make layout")
    library = gdstk.read_gds(gds)
    top = next(cell for cell in library.top_level() if cell.name == "mat")
    flat = gdstk.Library("mat", unit=1e-6, precision=1e-9)
    flat.add(top.flatten())
    flat.write_gds(WORK / "mat_flat.gds")


def extract():
    (WORK / "extract.tcl").write_text(EXTRACT)
    with open(WORK / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "magic" / "sky130A.magicrc"), "extract.tcl"],
                       cwd=WORK, stdout=log, stderr=subprocess.STDOUT, check=True)
    netlist = WORK / "mat_rc.spice"
    if not netlist.exists():
        raise SystemExit("wordline: Magic wrote no RC netlist, see build/wordline/extract.log")
    return netlist.read_text()


def ports(netlist):
    header = re.search(r"^\.subckt mat (.*?)\n(?!\+)", netlist, re.MULTILINE | re.DOTALL)
    if not header:
        raise SystemExit("wordline: no subcircuit mat in the RC netlist")
    return header.group(1).replace("\n+", " ").split()


def gate_node(netlist, column):
    """The word line's node at the gate of the access device of this row and column."""
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("X") or "l=0.5" not in fields:
            continue
        drain, gate, source = fields[1:4]
        if gate.split(".")[0] == f"wl{ROW}" and f"bl{column}" in (drain.split(".")[0], source.split(".")[0]):
            return gate
    raise SystemExit(f"wordline: no access device of row {ROW}, column {column} in the RC netlist")


def bound(netlist, near, far):
    """The port moved onto the near gate, and every capacitor on the old port node onto the far gate."""
    port = f"wl{ROW}"
    moved = f"wl{ROW}.old_port"
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XRC":
            if fields[0].startswith("C"):
                fields = [far if field == port else field for field in fields]
            fields = [moved if field == port else port if field == near else field for field in fields]
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(name, netlist_file, order, near, far, process, vdd, temp):
    holds = "\n".join(f"xhold{row} vdd wl{row} vdd vss rd_driver" for row in range(8) if row != ROW)
    holds += "\nxholddummy vdd dwl vdd vss rd_driver"
    bit_lines = "\n".join(f"vbl{column} bl{column} vblp 0" for column in range(16))
    deck = DECK.format(row=ROW, name=name, library=PDK / "combined" / "sky130.lib.spice", process=process,
                       root=ROOT, netlist=netlist_file, temp=temp, vdd=vdd, half=vdd / 2, holds=holds,
                       bit_lines=bit_lines, ports=" ".join(order), near=near, far=far)
    path = WORK / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(run.stdout + run.stderr)
    figures = dict(re.findall(r"^(\w+_ps) = ([-0-9.e+]+)", run.stdout, re.MULTILINE))
    if run.returncode or len(figures) != 2:
        raise SystemExit(f"wordline: the {name} run failed, see build/wordline/{name}.log")
    return float(figures["port_to_far_ps"]), float(figures["near_to_far_ps"])


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    flatten()
    netlist = extract()
    order = ports(netlist)
    near, far = gate_node(netlist, NEAR), gate_node(netlist, FAR)
    (WORK / "mat_rc_bound.spice").write_text(bound(netlist, near, far))

    print(f"word line {ROW}, driven at column {NEAR} by rd_driver; Magic RC extraction of build/gds/mat.gds")
    print("| run | corner | port to column 15 (ps) | column 0 to column 15 (ps) |")
    print("|---|---|---|---|")
    for corner, process, vdd, temp in CORNERS:
        runs = (("", "mat_rc.spice", f"v(xmat.{near})"), ("_bound", "mat_rc_bound.spice", f"v(wl{ROW})"))
        for suffix, netlist_file, near_probe in runs:
            name = f"wordline_{corner}{suffix}"
            port_to_far, near_to_far = simulate(name, netlist_file, order, near_probe, far, process, vdd, temp)
            print(f"| {name} | {process}, {vdd} V, {temp} C | {port_to_far:.1f} | {near_to_far:.1f} |")


if __name__ == "__main__":
    main()
