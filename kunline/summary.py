import sys
from pathlib import Path

from . import mirror, netlist, sizing

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["gain_cell", "drain_term", "supply"]
TWINS = {"drain_term": {"at": "bt", "bt": "at"}}


def main():
    data = sizing.load()
    print(f"sizing: {sizing.DEFAULT_PATH.relative_to(ROOT)} ({data['generator']})")
    print(f"{'cell':<12} {'ports':>5} {'devices':>7} {'width um':>9} {'height um':>9}  mirror")
    failed = False
    for cell in CELLS:
        subcircuit = netlist.read_subcircuit(ROOT / "build" / "netlist" / f"{cell}.spice", cell)
        _, top = mirror.read(ROOT / "build" / "gds" / f"{cell}.gds", cell)
        box = top.dbbox()
        asymmetry = mirror.asymmetry(ROOT / "build" / "gds" / f"{cell}.gds", cell, twins=TWINS.get(cell))
        verdict = "symmetric" if asymmetry.clean else "ASYMMETRIC"
        failed |= not asymmetry.clean
        print(f"{cell:<12} {len(subcircuit.ports):>5} {len(subcircuit.devices):>7} "
              f"{box.width():>9.2f} {box.height():>9.2f}  {verdict}")
    print("sign-off: `make test` runs pytest, reruns the sizer against design/sizing.json, then `signoff run signoff/splitter.toml`")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
