"""SKY130 model and cell set-up for ngspice runs made outside signoff."""

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
CELL_SPICE = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# name: (process, vdd, temp, res/cap)
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss": ("ss", 1.62, -40, "high"),
    "ff": ("ff", 1.98, 85, "low"),
}

RESCAP = ("typical", "high", "low")

# ngspice start-up: the kit's ss bins of some cell devices fail BSIM4's parameter check, so skip it
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def write_spiceinit(folder):
    """Put the kit's .spiceinit in a run folder."""
    path = Path(folder) / ".spiceinit"
    path.write_text(SPICEINIT)
    return path


def header(corner="tt", vdd=None, temp=None, seed=1, cells=True, rescap=None):
    """Model includes and options for one corner, as plain ngspice lines.

    rescap (typical, high or low) overrides the corner's resistor and capacitor models.
    """
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}")
    process, corner_vdd, corner_temp, corner_rescap = CORNERS[corner]
    rescap = corner_rescap if rescap is None else rescap
    if rescap not in RESCAP:
        raise KeyError(f"unknown res/cap corner {rescap!r}")
    vdd = corner_vdd if vdd is None else vdd
    temp = corner_temp if temp is None else temp
    if rescap == "typical":
        rescap_file = "res_typical__cap_typical"
        res, cap = "nom", "nom"
    else:
        rescap_file = f"res_{rescap}__cap_{rescap}"
        res = cap = rescap
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap_file}.spice",
        f".include {COMBINED}/rescap/{rescap_file}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if cells:
        lines.append(f".include {CELL_SPICE}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys

    if sys.argv[1:2] == ["--spiceinit"]:
        print(SPICEINIT, end="")
    else:
        print(header(*(sys.argv[1:2] or ["tt"])), end="")
