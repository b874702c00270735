"""MIM area of the schematics"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Half of the kit's recommended MIM area for a whole chip (MIM.gR)
BUDGET_UM2 = 87400.0

# Largest single MIM device (MIM.g)
DEVICE_UM2 = 5625.0

SIZE = re.compile(r"^(w|l)=([0-9.]+)(u?)$", re.IGNORECASE)


class AreaError(ValueError):
    """A schematic whose MIM devices can't be counted"""


def device_area(line, where):
    """Area in um² of one cap_cmim instance line."""
    sizes = {}
    for field in line.split()[1:]:
        match = SIZE.match(field)
        if match:
            name, value, micro = match.groups()
            sizes[name.lower()] = float(value) * (1.0 if micro else 1e6)
        elif "=" in field:
            raise AreaError(f"{where}: cap_cmim with parameter {field}, which this count does not take")
    if set(sizes) != {"w", "l"}:
        raise AreaError(f"{where}: cap_cmim without both w and l")
    return sizes["w"] * sizes["l"]


def schematic_areas(path):
    """Area of every cap_cmim instance of one schematic, as (line number, um²)."""
    path = Path(path)
    if not path.exists():
        raise AreaError(f"{path}: no such schematic")
    areas = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or not fields[0].lower().startswith("x"):
            continue
        if "cap_cmim" in (field.lower() for field in fields):
            areas.append((number, device_area(line, f"{path.name} line {number}")))
    return areas


def main(paths):
    if not paths:
        paths = sorted(ROOT.glob("spice/*.spice"))
    total, largest = 0.0, 0.0
    for path in paths:
        areas = schematic_areas(path)
        area = sum(value for _, value in areas)
        total += area
        largest = max([largest] + [value for _, value in areas])
        print(f"{Path(path).name}: {len(areas)} MIM devices, {area:.0f} um2")
    print(f"largest device = {largest:.0f} um2 (at most {DEVICE_UM2:.0f})")
    print(f"mim_area_um2 = {total:.0f} (at most {BUDGET_UM2:.0f})")
    return 0 if total <= BUDGET_UM2 and largest <= DEVICE_UM2 else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except AreaError as error:
        print(f"mim_area failed: {error}", file=sys.stderr)
        sys.exit(2)
