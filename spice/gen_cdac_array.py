#!/usr/bin/env python3
"""Cdac array netlist writer"""
import pathlib

# unit size: 1.6 um square gives 4.1 fF (3.84 fF area, 0.26 fF edge), 262 fF a side at typical
UNIT = "w=1.6u l=1.6u"
GROUPS = [(6, 32), (5, 16), (4, 8), (3, 4), (2, 2), (1, 1), (0, 1)]


def netlist():
    ports = ["TOPP", "TOPN"] + [f"BP{bit}" for bit, _ in GROUPS] + [f"BN{bit}" for bit, _ in GROUPS] + ["VSS"]
    lines = [
        "* CDAC unit array",
        "* Written by spice/gen_cdac_array.py, one cap_cmim instance a unit; edit the script, not this file.",
        f".subckt cdac_array {' '.join(ports)}",
    ]
    for side, top in (("P", "TOPP"), ("N", "TOPN")):
        lines.append(f"* side {side}")
        for bit, units in GROUPS:
            for unit in range(units):
                lines.append(f"XC{side}{bit}_{unit} {top} B{side}{bit} cap_cmim {UNIT}")
    lines.append(".ends cdac_array")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(__file__).with_name("cdac_array.spice")
    target.write_text(netlist())
    print(f"wrote {target}")
