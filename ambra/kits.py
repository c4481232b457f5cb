import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    vdd: float
    nmos: str
    pmos: str
    pmos_input: str  # the complementary input pair's device
    load_resistor: str
    lmin: float
    wmin: float
    # mismatch: sigma(Vth) of one device is avt * geometry(w, l) / sqrt(w * l), in V um
    avt: dict = field(default_factory=dict)
    sheet_ohm: dict = field(default_factory=dict)
    cox_f_um2: float = 0.0

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.pdk

    @property
    def xschemrc(self):
        return self.root / "libs.tech" / "xschem" / "xschemrc"

    @property
    def model_library(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"


def _sky130_nfet_geometry(w, l):
    # the kit scales the nfet_01v8 mismatch term with its threshold geometry factors
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def _flat_geometry(w, l):
    return 1.0


SKY130 = Kit(
    name="sky130",
    pdk="sky130A",
    vdd=1.8,
    nmos="nfet_01v8",
    pmos="pfet_01v8",
    pmos_input="pfet_01v8_lvt",
    load_resistor="res_high_po",
    lmin=0.15,
    wmin=0.42,
    avt={
        "nfet_01v8": (3.356e-3, _sky130_nfet_geometry),
        "pfet_01v8": (5.856e-3, _flat_geometry),
        # the low-threshold PMOS applies its mismatch term outside the geometry factors
        "pfet_01v8_lvt": (10.89e-3, _flat_geometry),
    },
    sheet_ohm={"res_high_po": 325.0},
    cox_f_um2=8.3e-15,
)

KITS = {"sky130": SKY130}


def get(name):
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit '{name}': AMBRA knows {', '.join(sorted(KITS))}") from None


def sigma_vth(kit, model, w, l):
    """Threshold sigma of one device, in volts."""
    try:
        avt, geometry = kit.avt[model]
    except KeyError:
        raise KitError(f"no mismatch data for {model} in kit {kit.name}") from None
    if w <= 0 or l <= 0:
        raise KitError(f"device size must be positive, got w={w} l={l}")
    return avt * geometry(w, l) / (w * l) ** 0.5
