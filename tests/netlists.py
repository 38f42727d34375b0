from epidom import cells as table
from epidom.spice import subckt_ports


def check_ports(path, cell, fan_in=None):
    """Ports X CLK A0.. VDD VSS for a fan-in, or the cell table's ports without one."""
    if fan_in is None:
        expected = table.find(cell).ports
    else:
        expected = ["X", "CLK"] + [f"A{index}" for index in range(fan_in)] + ["VDD", "VSS"]
    ports = subckt_ports(path, cell)
    if ports != expected:
        raise ValueError(f"{cell} ports are {' '.join(ports)}, expected {' '.join(expected)}")
