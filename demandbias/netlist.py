"""SPICE netlists of blocks, finger by finger, dummies included."""

def _um(nm, kit):
    return f"{nm / 1000:g}{kit.size_suffix}"


def device_cards(block, kit, device):
    model = kit.device(device.role)["model"]
    body = block.body_of(device, kit)
    cards = []
    for finger in range(1, device.fingers + 1):
        stack = len(device.lengths)
        for index, (gate, length) in enumerate(zip(device.gates, device.lengths)):
            source = device.source if index == 0 else f"{device.name}_{finger}_s{index}"
            drain = device.drain if index == stack - 1 else f"{device.name}_{finger}_s{index + 1}"
            suffix = f"_{finger}" + (chr(ord("a") + index) if stack > 1 else "")
            cards.append(f"X{device.name}{suffix} {drain} {gate} {source} {body} {model} w={_um(device.width, kit)} l={_um(length, kit)}")
    return cards


def resistor_cards(block, kit, resistor):
    spec = kit.resistors[resistor.role]
    model = spec["models"][resistor.width]
    body = resistor.body or block.ground
    size = f"w={_um(resistor.width, kit)} " if spec.get("width_parameter") else ""
    cards = []
    for segment in range(1, resistor.segments + 1):
        a = resistor.a if segment == 1 else f"{resistor.name}_{segment - 1}"
        b = resistor.b if segment == resistor.segments else f"{resistor.name}_{segment}"
        cards.append(f"X{resistor.name}_{segment} {a} {b} {body} {model} {size}l={_um(resistor.length, kit)}")
    return cards


def capacitor_cards(kit, capacitor):
    """One card a unit cell, so that the netlist and the layout hold the same devices. The top plate comes first,
    as in both kits' models and in Magic's extraction."""
    spec = kit.capacitors[capacitor.role]
    size = f"w={_um(capacitor.width, kit)} l={_um(capacitor.length, kit)}"
    return [f"X{capacitor.name}_{unit} {capacitor.top} {capacitor.bottom} {spec['model']} {size}"
            for unit in range(1, capacitor.units + 1)]


def diode_cards(kit, diode):
    spec = kit.diodes[diode.role]
    if spec["element"] == "d":
        # a bare junction model, whose kit scales area and perimeter as um2 and um (Magic writes them so too)
        area = diode.width * diode.length * 1e-6
        perimeter = 2 * (diode.width + diode.length) * 1e-3
        return [f"D{diode.name} {diode.anode} {diode.cathode} {spec['model']} area={area:g} pj={perimeter:g}"]
    return [f"X{diode.name} {diode.anode} {diode.cathode} {spec['model']} w={_um(diode.width, kit)} l={_um(diode.length, kit)}"]


def subckt(cell, kit):
    """A block's devices, or a composite's own devices and its part instances."""
    block = getattr(cell, "own", cell)
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    if block is not None:
        for device in block.all_devices():
            lines += device_cards(block, kit, device)
        for resistor in block.resistors:
            lines += resistor_cards(block, kit, resistor)
        for capacitor in block.capacitors:
            lines += capacitor_cards(kit, capacitor)
        for diode in block.diodes:
            lines += diode_cards(kit, diode)
    for instance, part, wiring in getattr(cell, "parts", ()):
        lines.append(f"X{instance[1:]} {' '.join(wiring[port] for port in part.ports)} {part.name}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write(path, blocks, kit, title):
    text = f"* {title}\n* Written by python -m demandbias build from the block descriptions; do not edit.\n\n"
    text += "\n".join(subckt(block, kit) for block in blocks)
    path.write_text(text)
    return path
