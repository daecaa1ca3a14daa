"""MIM area of the power cell, read from the netlist that signoff supplies."""

import os
import sys

from jerrail import netlist


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit("area: SIGNOFF_NETLIST is not set; run this bench through signoff")
    capacitors = netlist.mim_capacitors(netlist.read(path), "power_cell")
    if not capacitors:
        sys.exit("area: power_cell holds no MIM capacitor")
    for top, bottom, area, capacitance in capacitors:
        print(f"mim {top} {bottom}: {area:.0f} um2, {capacitance * 1e12:.1f} pF nominal")
    print(f"mim_um2 = {sum(area for _, _, area, _ in capacitors):.6g}")
    print(f"mim_pf = {sum(capacitance for *_, capacitance in capacitors) * 1e12:.6g}")


if __name__ == "__main__":
    main()
