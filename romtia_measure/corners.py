"""Model and condition lines of one corner, for the block benches."""

import sys
import tomllib
from pathlib import Path

LIMITS = Path("signoff/romtia.limits.toml")
CROSSED = Path("signoff/crossed.toml")


def corners(paths=(LIMITS, CROSSED)):
    """The locked corners and the crossings, by name."""
    table = {}
    for path in paths:
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle)["corner"]:
                if corner["name"] in table:
                    raise ValueError(f"corner {corner['name']} is defined twice")
                table[corner["name"]] = corner
    return table


def corner_lines(corner):
    """ngspice lines that load the kit's models at a corner and set its conditions."""
    process = corner["process"]
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process corner {process}")
    passive = {"wcs": "wcs", "bcs": "bcs", None: "typ"}
    lines = [
        f"* corner {corner['name']}: written by python3 -m romtia_measure.corners",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{passive[corner.get('res')]}",
        f".lib cornerCAP.lib cap_{passive[corner.get('cap')]}",
        f".temp {corner['temp']:g}",
        f".param vsup={corner['vdd']:g}",
        ".csparam vsup={vsup}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    table = corners()
    if len(argv) != 1 or argv[0] not in table:
        print(f"usage: python3 -m romtia_measure.corners {{{'|'.join(table)}}}", file=sys.stderr)
        return 2
    sys.stdout.write(corner_lines(table[argv[0]]))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
