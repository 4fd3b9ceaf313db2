"""Process kits that the primitives can draw on."""

import importlib

KITS = ("sky130", "sg13g2")


class KitError(ValueError):
    pass


class Kit:
    """A kit's layers and rules, reached through the roles that the primitives draw with.

    A primitive asks for a layer role (such as "local", the metal that lands on contacts) and a rule role (such as
    "contact.size"). Each kit module maps the roles to its own layer names and to the rule names of its own design
    rules, and holds every value under the rule's own name.
    """

    def __init__(self, module):
        self.name = module.NAME
        self.signoff_kit = module.SIGNOFF_KIT
        self.grid = module.GRID
        self.dbu = module.DBU_UM
        self.size_suffix = module.SIZE_SUFFIX
        self.layers = dict(module.LAYERS)
        self.layer_roles = dict(module.LAYER_ROLES)
        self.supplies = dict(module.SUPPLIES)
        self.ratings = dict(module.RATINGS)
        self.parts = dict(module.PARTS)
        self.devices = dict(module.DEVICES)
        self.resistors = dict(getattr(module, "RESISTORS", {}))
        self.capacitors = dict(getattr(module, "CAPACITORS", {}))
        self.diodes = dict(getattr(module, "DIODES", {}))
        self.rules = dict(module.RULES)
        self.rule_roles = dict(module.RULE_ROLES)

    def rule(self, role):
        """The value in nm of the rule behind a role, the largest where it names several; a role that the kit has no
        rule for counts as 0."""
        if role not in self.rule_roles:
            raise KitError(f"kit {self.name} has no rule for {role!r}")
        names = self.rule_roles[role]
        if names is None:
            return 0
        values = []
        for name in names if isinstance(names, tuple) else (names,):
            if name not in self.rules:
                raise KitError(f"kit {self.name} maps {role!r} to rule {name!r}, which it does not hold")
            values.append(self.rules[name])
        return max(values)

    def rule_name(self, role):
        self.rule(role)
        return self.rule_roles[role]

    def part(self, name):
        """The device role that a block's part (such as "control_n") takes on this kit."""
        try:
            return self.parts[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no part {name!r}") from None

    def device(self, role):
        try:
            return self.devices[role]
        except KeyError:
            known = ", ".join(sorted(self.devices))
            raise KitError(f"kit {self.name} has no device role {role!r}; its roles are {known}") from None

    def has_layer(self, role):
        return self.layer_roles.get(role) is not None

    def layer(self, role):
        """GDS layer and datatype of a layer role, or None where the kit draws nothing for it."""
        if role not in self.layer_roles:
            raise KitError(f"kit {self.name} has no layer role {role!r}")
        name = self.layer_roles[role]
        if name is None:
            return None
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} maps layer role {role!r} to {name!r}, which its layer map lacks") from None

    def snap(self, value):
        """Round a length in nm up to the kit's manufacturing grid."""
        return -(-int(value) // self.grid) * self.grid


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(KITS)}")
    return Kit(importlib.import_module(f"demandbias.kits.{name}"))
