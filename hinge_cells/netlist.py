from hinge_cells.circuit import TERMINALS


def device_line(device, kit):
    nets = " ".join(device.nets[terminal] for terminal in TERMINALS[device.kind])
    names = kit.parameters
    if device.kind == "mim":
        sizes = [f"{names['w']}={kit.size(device.w)}", f"{names['l']}={kit.size(device.l)}"]
    else:
        sizes = [f"{names['w']}={kit.size(device.w * device.fingers)}", f"{names['l']}={kit.size(device.l)}",
                 f"{names['fingers']}={device.fingers}"]
    if device.multiplier > 1:
        sizes.append(f"{names['multiplier']}={device.multiplier}")
    return f"X{device.name} {nets} {kit.models[device.kind]} {' '.join(sizes)}"


def text(circuit, kit):
    for device in circuit.devices:
        if device.kind == "mim":
            kit.check_mim(device.w, device.l)
        else:
            kit.check_mos(device.kind, device.w, device.l)
    lines = [f"* {circuit.name}, written by hinge_cells.netlist from its description for {kit.name}",
             f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    lines += [device_line(device, kit) for device in circuit.devices]
    lines += [".ends", ""]
    return "\n".join(lines)


def write(circuit, kit, path=None):
    body = text(circuit, kit)
    if path is not None:
        with open(path, "w") as handle:
            handle.write(body)
    return body
