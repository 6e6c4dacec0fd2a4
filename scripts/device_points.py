"""Device operating points for the front-end headroom budget."""

import os
import re
import subprocess
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

CORNERS = {
    "ss_cold": ("ss", -40),
    "tt": ("tt", 27),
    "ff_hot": ("ff", 85),
}

# name, type, W, L, fingers, drain current, well
DEVICES = [
    ("pair, wells on VDD", "p", 576, 0.5, 64, 30e-6, "vdd"),
    ("pair, wells on sources", "p", 576, 0.5, 64, 30e-6, "source"),
    ("pair 14/1, wells on sources", "p", 14, 1, 4, 30e-6, "source"),
    ("follower 96/1, well on source", "p", 96, 1, 16, 16e-6, "source"),
    ("tail 30/4", "p", 30, 4, 15, 30e-6, "vdd"),
    ("bottom source 37/4", "n", 37, 4, 37, 37e-6, "vss"),
    ("FB1 unit 2/2", "n", 2, 2, 1, 4.2e-6, "vss"),
]


def deck(corner, kind, width, length, fingers, current, well, supply=1.14):
    process, temp = CORNERS[corner]
    lines = ["* device point",
             f".lib {KIT}/models/cornerMOSlv.lib mos_{process}",
             f".temp {temp}",
             f"vdd vdd 0 {supply}"]
    geometry = f"w={width}u l={length}u ng={fingers} as=1p ad=1p ps=4u pd=4u"
    if kind == "p":
        body = "s" if well == "source" else "vdd"
        lines += [f"is s 0 dc {-current}",
                  f"xm d 0 s {body} sg13_lv_pmos {geometry}",
                  "vd d 0 -0.4"]
        name = "@n.xm.nsg13_lv_pmos"
        vgs = "v(s)"
    else:
        lines += [f"is vdd g dc {current}",
                  f"xm g g 0 0 sg13_lv_nmos {geometry}"]
        name = "@n.xm.nsg13_lv_nmos"
        vgs = "v(g)"
    lines += [".control", "set num_threads=1", "op",
              f"print {vgs} {name}[vdss] {name}[gm]", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set ngbehavior=hsa\nset ng_nomodcheck\n")
            for library in OSDI:
                init.write(f"osdi {KIT}/osdi/{library}\n")
        path = os.path.join(folder, "point.sp")
        with open(path, "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=120)
    values = re.findall(r"^\S+ = ([-+\d.eE]+)$", result.stdout, re.M)
    if len(values) != 3:
        raise RuntimeError("device point not read:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return [float(value) for value in values]


def main():
    print("| Device | Corner | Vgs (V) | vdss (V) | gm (uS) |")
    print("|---|---|---|---|---|")
    for name, kind, width, length, fingers, current, well in DEVICES:
        for corner in CORNERS:
            vgs, vdss, gm = run(deck(corner, kind, width, length, fingers, current, well))
            print(f"| {name} | {corner} | {abs(vgs):.3f} | {vdss:.3f} | {gm * 1e6:.0f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
