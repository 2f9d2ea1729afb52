"""Corner set-up for design runs outside signoff: model sections, temperature and supply."""

import os
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "lane.limits.toml"
PASSIVES = ("res", "cap", "hbt")


def locked(path=LIMITS):
    """The locked corners, in the order of the limits file, with typical passives where it names none."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table.get("corner", []):
        corner = dict(process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]))
        corner.update({name: entry.get(name, "typ") for name in PASSIVES})
        found[entry["name"]] = corner
    if not found:
        raise RuntimeError(f"{path} holds no [[corner]]")
    return found


CORNERS = locked()

# crossings that the supply and temperature ranges allow, run by lowstack.crossed
# The kit's diode corners are tt, ss and ff only, so sf and fs take dio_tt.
CROSSED = {
    "ss_cold_bcs": dict(process="ss", vdd=1.14, temp=-40.0, res="bcs", cap="bcs", hbt="bcs"),
    "ff_cold_wcs": dict(process="ff", vdd=1.26, temp=-40.0, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=105.0, res="typ", cap="typ", hbt="typ"),
    "sf": dict(process="sf", vdd=1.2, temp=27.0, res="typ", cap="typ", hbt="typ"),
    "fs": dict(process="fs", vdd=1.2, temp=27.0, res="typ", cap="typ", hbt="typ"),
    "tt_hot_low": dict(process="tt", vdd=1.14, temp=105.0, res="typ", cap="typ", hbt="typ"),
}

DIODE = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


def corner(name):
    if name in CORNERS:
        return CORNERS[name]
    if name in CROSSED:
        return CROSSED[name]
    raise KeyError(f"unknown corner {name}; one of {', '.join(list(CORNERS) + list(CROSSED))}")


def models_dir():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"


def header(name):
    settings = corner(name)
    models = models_dir()
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{settings['process']}",
        f".lib {models}/cornerMOShv.lib mos_{settings['process']}",
        f".lib {models}/cornerRES.lib res_{settings['res']}",
        f".lib {models}/cornerCAP.lib cap_{settings['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{settings['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{DIODE[settings['process']]}",
        f".temp {settings['temp']:g}",
        f".param vdd={settings['vdd']:g}",
    ]
    return "\n".join(lines) + "\n"


# the kit's MOS models are PSP, compiled by OpenVAF, so ngspice needs these loaded before any deck
NEEDED_OSDI = ("psp103.osdi", "psp103_nqs.osdi")


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    found = sorted(osdi.glob("*.osdi"))
    lacking = [name for name in NEEDED_OSDI if name not in {path.name for path in found}]
    if lacking:
        raise FileNotFoundError(f"{osdi} lacks {', '.join(lacking)}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in found]
    return "\n".join(lines) + "\n"


def write_setup(name, folder):
    """Write header.spice and .spiceinit for one corner into a run folder.

    ngspice reads .spiceinit only from its working folder, so a bench that runs ngspice elsewhere names
    this folder in SPICE_USERINIT_DIR, as signoff does with its own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name))
    (folder / ".spiceinit").write_text(spiceinit())
    return folder / "header.spice"


if __name__ == "__main__":
    print(write_setup(sys.argv[1], sys.argv[2]))
