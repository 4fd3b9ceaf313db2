"""The one description of a block: devices by role and size, nets, matched groups and floorplan."""

from dataclasses import dataclass, field


class DescriptionError(ValueError):
    pass


KINDS = ("mirror", "interdigitated", "common_centroid")
PAIRS = ("interdigitated", "common_centroid")


@dataclass
class Device:
    """A transistor made of identical fingers; a stack has one gate per entry of gates, source side first."""

    name: str
    role: str
    width: int  # nm per finger
    lengths: tuple  # nm, one per gate
    gates: tuple  # one net per gate
    source: str
    drain: str
    fingers: int = 1
    body: str = None


@dataclass
class Resistor:
    """A string of identical straight segments in series, joined at their ends in metal."""

    name: str
    role: str
    width: int  # nm
    length: int  # nm per segment
    segments: int
    a: str
    b: str
    body: str = None


@dataclass
class Capacitor:
    """An array of identical MIM unit cells in parallel, rows by columns; top and bottom are the plates' nets."""

    name: str
    role: str
    width: int  # nm, one unit cell
    length: int  # nm, one unit cell
    units: int
    top: str
    bottom: str


@dataclass
class Diode:
    """A junction diode of one drawn area; a clamp of several is several of these."""

    name: str
    role: str
    width: int  # nm
    length: int  # nm
    anode: str
    cathode: str


@dataclass
class Group:
    """A matched group with its dummies inside its own guard ring: a unit-finger mirror, or a pair of two devices
    drawn interdigitated in one row or as a common-centroid quad."""

    name: str
    members: tuple
    rail: str
    dummies: int = 1
    centroid: bool = True
    ring: bool = True
    kind: str = "mirror"

    @property
    def rows(self):
        """How many rows the group is drawn in; every row has its dummies at both ends."""
        return 2 if self.kind == "common_centroid" else 1


@dataclass
class Cluster:
    """Unmatched devices of one polarity side by side in one guard ring."""

    name: str
    members: tuple
    rail: str


@dataclass
class Block:
    name: str
    ports: tuple
    supply: str
    ground: str
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    clusters: list = field(default_factory=list)
    floorplan: tuple = ()  # group, cluster, resistor, capacitor and diode names, left to right
    notes: dict = field(default_factory=dict)
    quiet: tuple = ()  # high-impedance nets whose channel tracks keep a free track to either neighbour
    capacitors: list = field(default_factory=list)
    diodes: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise DescriptionError(f"{self.name} has no device {name!r}")

    def dummies(self):
        """The dummy fingers of each matched group, as devices with every terminal on the group's rail."""
        found = []
        for group in self.groups:
            first = self.device(group.members[0])
            found.append(Device(f"{group.name}_dummy", first.role, first.width, tuple(first.lengths),
                                (group.rail,) * len(first.lengths), group.rail, group.rail,
                                2 * group.dummies * group.rows, first.body))
        return found

    def all_devices(self):
        return [*self.devices, *self.dummies()]

    def part(self, name):
        for part in [*self.groups, *self.clusters, *self.passives()]:
            if part.name == name:
                return part
        raise DescriptionError(f"{self.name}: the floorplan names {name!r}, which is no group, cluster or passive part")

    def passives(self):
        return [*self.resistors, *self.capacitors, *self.diodes]

    def body_of(self, device, kit):
        if device.body:
            return device.body
        return self.supply if kit.device(device.role)["polarity"] == "p" else self.ground

    def validate(self, kit):
        """Refuse a description that no layout or netlist can be made from, with a message that names the fault."""
        names = set()
        for item in [*self.devices, *self.passives()]:
            if item.name in names:
                raise DescriptionError(f"{self.name}: {item.name} is declared twice")
            names.add(item.name)
        for device in self.devices:
            if device.role not in kit.devices:
                raise DescriptionError(
                    f"{self.name}: device {device.name} has role {device.role!r}, which kit {kit.name} does not have "
                    f"(its roles are {', '.join(sorted(kit.devices))})")
            if not isinstance(device.fingers, int) or device.fingers < 1:
                raise DescriptionError(f"{self.name}: device {device.name} has {device.fingers} fingers; it needs at least one")
            if len(device.gates) != len(device.lengths) or not device.lengths:
                raise DescriptionError(f"{self.name}: device {device.name} needs one gate net per gate length")
            if device.width <= 0 or any(length <= 0 for length in device.lengths):
                raise DescriptionError(f"{self.name}: device {device.name} has a size that is not positive")
        for resistor in self.resistors:
            if resistor.role not in getattr(kit, "resistors", {}):
                raise DescriptionError(f"{self.name}: resistor {resistor.name} has role {resistor.role!r}, which kit {kit.name} does not have")
            if resistor.segments < 1:
                raise DescriptionError(f"{self.name}: resistor {resistor.name} needs at least one segment")
        for capacitor in self.capacitors:
            if capacitor.role not in getattr(kit, "capacitors", {}):
                raise DescriptionError(f"{self.name}: capacitor {capacitor.name} has role {capacitor.role!r}, which kit {kit.name} does not have")
            if capacitor.units < 1 or capacitor.width <= 0 or capacitor.length <= 0:
                raise DescriptionError(f"{self.name}: capacitor {capacitor.name} needs at least one unit of positive size")
        for diode in self.diodes:
            if diode.role not in getattr(kit, "diodes", {}):
                raise DescriptionError(f"{self.name}: diode {diode.name} has role {diode.role!r}, which kit {kit.name} does not have")
            if not all(isinstance(size, int) and size > 0 for size in (diode.width, diode.length)):
                raise DescriptionError(f"{self.name}: diode {diode.name} has width {diode.width!r} and length "
                                       f"{diode.length!r}; both must be whole nm above zero")
        grouped = set()
        for group in self.groups:
            if group.kind not in KINDS:
                raise DescriptionError(f"{self.name}: group {group.name} is of kind {group.kind!r}, which is none of {', '.join(KINDS)}")
            members = [self.device(name) for name in group.members]
            pair = group.kind in PAIRS
            if pair and len(members) != 2:
                raise DescriptionError(f"{self.name}: pair {group.name} has {len(members)} members; it needs exactly two")
            if not members:
                raise DescriptionError(f"{self.name}: group {group.name} has no members")
            first = members[0]

            # a pair's gates may differ, but both devices need the same fingers, one gate each
            if pair:
                if len(first.lengths) != 1:
                    raise DescriptionError(f"{self.name}: pair {group.name} has a stack of {len(first.lengths)} gates; a pair takes one")
                if first.fingers % 2:
                    raise DescriptionError(f"{self.name}: pair {group.name} has {first.fingers} fingers per device; "
                                           "no order of an odd count sets both centroids together")
            for member in members[1:]:
                if self._matched(member, pair) != self._matched(first, pair):
                    raise DescriptionError(f"{self.name}: group {group.name} mixes fingers; {member.name} differs from {first.name}")
            for name in group.members:
                if name in grouped:
                    raise DescriptionError(f"{self.name}: {name} is in two groups")
                grouped.add(name)
        for name in [member for cluster in self.clusters for member in cluster.members]:
            if name in grouped:
                raise DescriptionError(f"{self.name}: {name} is both matched and in a cluster")
            grouped.add(name)
        placed = set()
        for name in self.floorplan:
            part = self.part(name)
            placed.update(getattr(part, "members", (part.name,)))
        missing = [item.name for item in [*self.devices, *self.passives()] if item.name not in placed]
        if missing:
            raise DescriptionError(f"{self.name}: the floorplan places no group or cluster holding {', '.join(missing)}")
        for port in self.ports:
            if not any(port in self.nets_of(item) for item in [*self.devices, *self.passives()]):
                raise DescriptionError(f"{self.name}: port {port} reaches no device")
        for net in self.quiet:
            if not any(net in self.nets_of(item) for item in [*self.devices, *self.passives()]):
                raise DescriptionError(f"{self.name}: quiet net {net} reaches no device")
            if net in (self.supply, self.ground):
                raise DescriptionError(f"{self.name}: {net} is a rail and cannot be a quiet net")
        return self

    @staticmethod
    def _matched(device, pair):
        """What the devices of a group share: a mirror's devices also share their gate nets, a pair's their fingers."""
        return (device.role, device.width, tuple(device.lengths)) + ((device.fingers,) if pair else (tuple(device.gates),))

    @staticmethod
    def nets_of(item):
        if isinstance(item, Resistor):
            return {item.a, item.b}
        if isinstance(item, Capacitor):
            return {item.top, item.bottom}
        if isinstance(item, Diode):
            return {item.anode, item.cathode}
        return {item.source, item.drain, *item.gates}


@dataclass
class Composite:
    """Cells stacked bottom to top and joined by net, above the devices of its own (own, drawn as a block)."""

    name: str
    ports: tuple
    parts: list = field(default_factory=list)  # (instance name, Block or Composite, {part port: net})
    own: Block = None
    # nets that run straight up from the lower part's port to the upper part's track, instead of out to the joining
    # columns on the left; the upper part moves right until its edge clears those columns
    straight: tuple = ()

    def cells(self):
        """Every distinct cell below and including this one, each after the cells that it holds."""
        found = []
        for _, part, _ in self.parts:
            for cell in (part.cells() if isinstance(part, Composite) else [part]):
                if cell.name not in [known.name for known in found]:
                    found.append(cell)
        return [*found, self]

    def nets(self):
        nets = set(self.own.ports) if self.own else set()
        for _, _, wiring in self.parts:
            nets.update(wiring.values())
        return nets

    def validate(self):
        if self.own is not None and self.own.name != self.name:
            raise DescriptionError(f"{self.name}: its own devices are described as block {self.own.name}")
        for instance, part, wiring in self.parts:
            if sorted(wiring) != sorted(part.ports):
                raise DescriptionError(f"{self.name}: {instance} wires {', '.join(sorted(wiring))} where {part.name} "
                                       f"has ports {', '.join(sorted(part.ports))}")
        missing = [port for port in self.ports if port not in self.nets()]
        if missing:
            raise DescriptionError(f"{self.name}: port {', '.join(missing)} reaches no part")
        for net in self.straight:
            holders = [instance for instance, _, wiring in self.parts if net in wiring.values()]
            if len(holders) != 2 or net in self.ports or (self.own and net in self.own.ports):
                raise DescriptionError(f"{self.name}: straight net {net} must join exactly two parts and nothing else; "
                                       f"it is on {', '.join(holders) or 'no part'}")
        return self
