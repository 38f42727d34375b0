from pathlib import Path


def subckt_ports(path, name):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            if ports:
                return ports
    raise ValueError(f"no .subckt {name} with ports in {path}")


def check_ports(path, cell, fan_in):
    expected = ["X", "CLK"] + [f"A{index}" for index in range(fan_in)] + ["VDD", "VSS"]
    ports = subckt_ports(path, cell)
    if ports != expected:
        raise ValueError(f"{cell} ports are {' '.join(ports)}, expected {' '.join(expected)}")
