#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cdac.py   writes blocks/cdac.sp, one DAC side of unit capacitors
# ----------------------------------------------------------------------------
"""Type out the unit-capacitor netlist of one DAC side: python3 blocks/cdac.py > blocks/cdac.sp"""

import math

JUMPS = (209, 147, 76, 40, 20, 8, 6, 3, 1, 1)
UNIT_UM = 1.15
UNITS_PER_FINGER = 48   # a 1 um NMOS finger (blocks/dac_driver.sp)


def driver_fingers(units):
    return max(1, math.ceil(units / UNITS_PER_FINGER))


def netlist():
    ports = " ".join(f"D{k}" for k in range(1, len(JUMPS) + 1))
    lines = [
        "* " + "-" * 76,
        "* cdac.sp   one DAC side, typed out by blocks/cdac.py",
        "* " + "-" * 76,
        "* Generated file: edit blocks/cdac.py and run it again.",
        "",
        f".subckt cdac VREF VSS TOP {ports}",
        "",
    ]
    for k, units in enumerate(JUMPS, start=1):
        lines.append(f"* weight {k}: {units} units")
        lines.append(f"Xdrv{k} VREF VSS D{k} B{k} dac_driver fingers={driver_fingers(units)}")
        for unit in range(1, units + 1):
            lines.append(f"XC{k}_{unit} TOP B{k} cap_cmim w={UNIT_UM}u l={UNIT_UM}u")
        lines.append("")
    lines.append("* dummy unit, bottom plate held at VREF")
    lines.append(f"XCdummy TOP VREF cap_cmim w={UNIT_UM}u l={UNIT_UM}u")
    lines += ["", ".ends cdac"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    assert 1 + sum(JUMPS) == 512
    print(netlist(), end="")
