"""CDL netlists for LVS, with kit devices as elements in the kit's own CDL style."""

from .hierarchy import netlist


def subcircuit(cell) -> str:
    lines = [f".SUBCKT {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices():
        parameters = " ".join(f"{key}={value}" for key, value in device.parameters + device.cdl_parameters)
        lines.append(f"{device.name} {' '.join(device.terminals)} {device.model} {parameters}".rstrip())
    for instance in cell.instances():
        nets = " ".join(instance.net_of(port) for port in instance.cell.ports)
        lines.append(f"X{instance.name} {nets} / {instance.cell.name}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def text(cell, generator: str) -> str:
    return netlist(cell, generator, subcircuit)


def write(cell, path, generator: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(cell, generator))
