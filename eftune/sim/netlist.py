from eftune.netlist import read_cdl


def schematic_spice(cdl_path):
    """The CDL's subcircuit for ngspice, with each kit device called as the subcircuit it is."""
    subckt = read_cdl(cdl_path)
    lines = [f"* {subckt.name} from {cdl_path}", f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        nodes = " ".join([device.drain, device.gate, device.source, device.body])
        lines.append(f"X{device.name} {nodes} {device.model} "
                     f"w={device.width_nm / 1000:g} l={device.length_nm / 1000:g}")
    lines.append(f".ends {subckt.name}")
    return "\n".join(lines) + "\n"
