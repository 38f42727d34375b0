from epidom.spice import subckt_ports


def check_ports(path, cell, fan_in):
    expected = ["X", "CLK"] + [f"A{index}" for index in range(fan_in)] + ["VDD", "VSS"]
    ports = subckt_ports(path, cell)
    if ports != expected:
        raise ValueError(f"{cell} ports are {' '.join(ports)}, expected {' '.join(expected)}")
