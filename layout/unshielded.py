"""Extracts the coupling between adjacent bit lines of the mat drawn without its shields.

Magic couples an edge only to its nearest facing conductor, so the drawn mat gives no coupling
between bit lines at all. The residual over a grounded shield is taken as this unshielded
coupling times the shielded to unshielded ratio measured for the published technique (0.25 fF
against 5.98 fF, "Effect of Shield Line on Noise Margin and Refresh Time of Planar DRAM Cell for
Embedded Application", section III, Table 1). The variant is written under build/unshielded and
is never a view of the product.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mat  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "unshielded"
SHIELDED_FF = 0.25
UNSHIELDED_FF = 5.98
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "": 1.0}

EXTRACT = """drc off
gds read {gds}
load mat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o mat.spice
quit -noprompt
"""


def unshielded_library():
    library = gdstk.Library("mat", unit=1e-6, precision=1e-9)
    pair = mat.bit_pair()
    dummy = mat.dummy_cell()
    top = gdstk.Cell("mat")
    mat.place_rows(top, pair, dummy)
    mat.bit_lines(top)
    mat.bit_line_labels(top)
    mat.tap_rows(top)
    mat.implant(top)
    mat.edges(top)

    # flat, so that Magic extracts it as one cell
    top.flatten()
    library.add(top)
    return library


def extract(gds):
    script = WORK / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    with open(WORK / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       cwd=WORK, stdout=log, stderr=subprocess.STDOUT, check=True)
    netlist = WORK / "mat.spice"
    if not netlist.exists():
        raise SystemExit(f"unshielded: Magic wrote no netlist, see {WORK / 'extract.log'}")
    return netlist.read_text()


def coupling(netlist):
    """Capacitance between each adjacent pair of bit lines, in fF."""
    pairs = {}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)([afp]?)F?", fields[3], re.IGNORECASE)
        if not match:
            raise SystemExit(f"unshielded: unread capacitor {line!r}")
        nodes = {fields[1], fields[2]}
        for column in range(mat.COLUMNS - 1):
            if nodes == {f"bl{column}", f"bl{column + 1}"}:
                value = float(match.group(1)) * UNITS[match.group(2).lower()] * 1e15
                pairs[column] = pairs.get(column, 0.0) + value
    missing = [column for column in range(mat.COLUMNS - 1) if column not in pairs]
    if missing:
        raise SystemExit(f"unshielded: no coupling found between bit lines {missing} and their right neighbours")
    return pairs


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    gds = WORK / "mat_unshielded.gds"
    unshielded_library().write_gds(gds)
    pairs = coupling(extract(gds))
    for column, value in sorted(pairs.items()):
        print(f"bl{column} to bl{column + 1}: {value:.4f} fF")
    inner = pairs[7]
    print(f"unshielded coupling, bl7 to bl8: {inner:.4f} fF (Magic, C only, {gds.relative_to(ROOT)})")
    print(f"residual over a grounded shield: {inner * SHIELDED_FF / UNSHIELDED_FF:.5f} fF")


if __name__ == "__main__":
    main()
