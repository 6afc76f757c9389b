#!/usr/bin/env python3
# Writes the reference diodes and the cell instances of ip/tr_trimdac.spice between its CELLS markers; the rest
# of the file is hand-written.
from pathlib import Path

NETLIST = Path(__file__).with_name("tr_trimdac.spice")
BEGIN = "* CELLS BEGIN\n"
END = "* CELLS END\n"
REFERENCE_UNITS = 16


def cells():
    lines = [f"* Reference, {REFERENCE_UNITS} unit diodes\n"]
    for unit in range(REFERENCE_UNITS):
        lines.append(f"Xr{unit} ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1\n")
    lines.append("\n")
    for bit in range(6):
        units = 2 ** bit
        lines.append(f"* Bit {bit}, {units} unit{'s' if units > 1 else ''}\n")
        for unit in range(units):
            lines.append(f"X{bit}_{unit} iout d{bit} ibdac vdd vss tr_trimdac_cell\n")
        lines.append("\n")
    return "".join(lines)


def main():
    text = NETLIST.read_text()
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    NETLIST.write_text(head + BEGIN + cells() + END + tail)


if __name__ == "__main__":
    main()
