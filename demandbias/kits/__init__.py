"""Process kits that the primitives can draw on."""

import importlib

KITS = ("sky130",)


class KitError(ValueError):
    pass


class Kit:
    def __init__(self, module):
        self.name = module.NAME
        self.signoff_kit = module.SIGNOFF_KIT
        self.grid = module.GRID
        self.dbu = module.DBU_UM
        self.layers = dict(module.LAYERS)
        self.devices = dict(module.DEVICES)
        self.resistors = dict(getattr(module, "RESISTORS", {}))
        self.rules = dict(module.RULES)

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {name!r}") from None

    def device(self, role):
        try:
            return self.devices[role]
        except KeyError:
            known = ", ".join(sorted(self.devices))
            raise KitError(f"kit {self.name} has no device role {role!r}; its roles are {known}") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name!r}") from None

    def snap(self, value):
        """Round a length in nm up to the kit's manufacturing grid."""
        return -(-int(value) // self.grid) * self.grid


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(KITS)}")
    return Kit(importlib.import_module(f"demandbias.kits.{name}"))
