"""Merged extraction of a drawn block"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from potentiostat import diffusion
from potentiostat.diffusion import DiffusionError
from potentiostat.extraction import (ExtractionError, node_positions, parse, schematic_ports, terminals,
                                     well_junction, write)
from potentiostat.wells import WellError, measure

# Reverse bias of every well junction: the signal wells sit near mid-supply
WELL_BIAS_V = 1.65

# Smallest source and drain total that the log reports by net
REPORT_UM2 = 100.0

ROOT = Path(__file__).resolve().parent.parent

# Magic's flat capacitance extraction, as for LVS
MAGIC = """drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} in {gds}" }}
load {cell}
select top cell
expand
flatten flat_{cell}
load flat_{cell}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o flat.spice
quit -noprompt
"""


def extract(cell, gds, folder):
    """Run Magic on the GDS in folder and return its flat netlist and its .ext file."""
    rcfile = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    if not rcfile.exists():
        raise ExtractionError(f"no Magic set-up at {rcfile}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist, nodes = folder / "flat.spice", folder / f"flat_{cell}.ext"
    for stale in (netlist, nodes):
        stale.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(MAGIC.format(gds=gds.resolve(), cell=cell))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
        cwd=folder, capture_output=True, text=True, timeout=1800,
    )
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not netlist.exists() or not nodes.exists():
        raise ExtractionError(f"Magic failed on {gds}, see {folder / 'extract.log'}")
    return netlist.read_text(), nodes.read_text()


def main(arguments):
    if len(arguments) != 3:
        print("usage: extract_merged.py CELL LAYOUT.gds OUT.spice", file=sys.stderr)
        return 2
    cell, gds, output = arguments[0], Path(arguments[1]), Path(arguments[2])
    try:
        if not gds.exists():
            raise ExtractionError(f"no layout at {gds}")
        ports = schematic_ports((ROOT / "spice" / f"{cell}.spice").read_text(), cell)

        # Extract flat, then merge each group's parallel units
        print(f"extracting {cell} from {gds}", flush=True)
        text, ext = extract(cell, gds, ROOT / "build/work/extract" / cell)
        name, devices, passives, capacitors = parse(text)

        # Take each net's source and drain from the drawing, ties left out
        magic = terminals(devices)
        drawn = diffusion.measure(gds, cell, set(magic), node_positions(ext))
        for (net, model), (area, edge) in sorted(drawn.items(), key=lambda item: -item[1][0]):
            written = magic[(net, model)]
            if max(area, written[0]) >= REPORT_UM2:
                print(f"  {model} source and drain on {net}: {written[0]:.0f} um2 and {written[1]:.0f} um "
                      f"in Magic's netlist, {area:.0f} um2 and {edge:.0f} um drawn", flush=True)

        # Add the well junctions that Magic leaves out
        wells = measure(gds, cell)
        junctions = [(net, well_junction(area, edge, WELL_BIAS_V))
                     for net, (area, edge) in sorted(wells.items()) if net != "VSS"]
        for net, (area, edge) in sorted(wells.items()):
            print(f"  well {net}: {area:.0f} um2, {edge:.0f} um of edge", flush=True)
        netlist, merged, farads = write(cell, ports, devices, capacitors, drawn, substrate="VSS",
                                        passives=passives, wells=junctions)
    except (ExtractionError, DiffusionError, WellError, OSError, subprocess.TimeoutExpired) as error:
        print(f"extraction failed: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(netlist)
    for device, count in sorted(merged, key=lambda item: -item[1]):
        print(f"  {device.model} w={device.width * 1e6:.3g}u l={device.length * 1e6:.3g}u m={count}: "
              f"{device.drain} {device.gate} {device.source}")
    dummies = len(devices) - sum(count for _, count in merged)
    well_farads = sum(farads for _, farads in junctions)
    written_um2 = sum(total[0] for total in magic.values())
    drawn_um2 = sum(area for area, _ in drawn.values())
    print(f"{cell}: {len(devices)} transistors, {dummies} shorted dummies left out, the rest merged into {len(merged)}, "
          f"{len(passives)} resistors and MIM units, {farads * 1e12:.3f} pF of wiring, "
          f"{well_farads * 1e12:.3f} pF of well junctions, {drawn_um2:.0f} um2 of drawn source and drain "
          f"against {written_um2:.0f} um2 in Magic's netlist, written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
