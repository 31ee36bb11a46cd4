"""Sizing tables for sg13_hv devices, made from ngspice sweeps.

python3 -m fenrampvfc.tables OUTDIR
"""

import csv
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

LENGTHS_UM = [0.45, 0.5, 0.6, 1.0, 2.0]
WIDTH_UM = 10.0
VDS = 1.0
GM_ID_POINTS = [4, 6, 8, 10, 12, 14, 16, 18, 20]

# process corner, supply, temperature of the inverter table
INVERTER_CORNERS = [
    ("tt", "mos_tt", 3.3, 27),
    ("ss_hot", "mos_ss", 3.0, 125),
    ("ss_cold", "mos_ss", 3.0, -40),
    ("ff_cold", "mos_ff", 3.6, -40),
    ("sf_cold", "mos_sf", 3.0, -40),
]
INVERTER_RATIOS = [1.0, 2.0, 3.0, 4.0]
INVERTER_WN_UM = 1.0


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(path):
        raise RuntimeError(f"no ngspice models under {path}")
    return path


def spiceinit(folder):
    osdi = os.path.join(models_dir(), "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
            handle.write(f"osdi {os.path.join(osdi, name)}\n")
        handle.write("set num_threads=1\nset ng_nomodcheck\n")


def run_ngspice(folder, deck_text):
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or "error" in done.stdout.lower().replace("errors", ""):
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def sweep_device(folder, polarity, length_um):
    device = "sg13_hv_nmos" if polarity == "n" else "sg13_hv_pmos"
    sign = 1 if polarity == "n" else -1
    inner = f"@n.xm.n{device}"
    lib = os.path.join(models_dir(), "models", "cornerMOShv.lib")
    deck = f"""gm/ID sweep {device} L {length_um}u
.lib {lib} mos_tt
.temp 27
Vd d 0 {sign * VDS}
Vg g 0 0
XM d g 0 0 {device} w={WIDTH_UM}u l={length_um}u ng=1
.control
save {inner}[ids] {inner}[gm] {inner}[gds] {inner}[cgg]
dc Vg 0 {sign * 2.5} {sign * 0.01}
wrdata sweep.txt {inner}[ids] {inner}[gm] {inner}[gds] {inner}[cgg]
.endc
.end
"""
    run_ngspice(folder, deck)
    data = np.loadtxt(os.path.join(folder, "sweep.txt"))
    if data.ndim != 2 or data.shape[1] != 8:
        raise RuntimeError(f"{device} sweep: unexpected output shape {data.shape}")
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 1])
    gm = np.abs(data[:, 3])
    gds = np.abs(data[:, 5])
    cgg = np.abs(data[:, 7])
    keep = current > 1e-9
    return vgs[keep], current[keep], gm[keep], gds[keep], cgg[keep]


def gm_id_table(vgs, current, gm, gds, cgg):
    ratio = gm / current
    rows = []
    for target in GM_ID_POINTS:
        # gm/ID falls as Vgs rises above threshold; take the first crossing from strong inversion
        if target < ratio.min() or target > ratio.max():
            continue
        above = np.where(vgs > vgs[np.argmax(ratio)])[0]
        branch = above if len(above) > 2 else np.arange(len(vgs))
        x = ratio[branch][::-1]
        pick = lambda values: float(np.interp(target, x, values[branch][::-1]))
        density = pick(current) / WIDTH_UM * 1e6
        rows.append({
            "gm_id": target,
            "vgs_v": round(pick(vgs), 4),
            "id_per_w_ua_um": round(density, 4),
            "gm_gds": round(pick(gm) / pick(gds), 1),
            "ft_ghz": round(pick(gm) / (2 * math.pi * pick(cgg)) / 1e9, 3),
            "cgg_per_w_ff_um": round(pick(cgg) / WIDTH_UM * 1e15, 3),
        })
    return rows


def inverter_row(folder, name, corner_lib, vdd, temp, ratio):
    lib = os.path.join(models_dir(), "models", "cornerMOShv.lib")
    wn = INVERTER_WN_UM
    wp = wn * ratio
    stage = (f"XMp{{o}} {{o}} {{i}} vdd vdd sg13_hv_pmos w={wp}u l=0.5u ad={wp * 0.34:.3f}p as={wp * 0.34:.3f}p "
             f"pd={2 * (wp + 0.34):.3f}u ps={2 * (wp + 0.34):.3f}u\n"
             f"XMn{{o}} {{o}} {{i}} 0 0 sg13_hv_nmos w={wn}u l=0.6u ad={wn * 0.34:.3f}p as={wn * 0.34:.3f}p "
             f"pd={2 * (wn + 0.34):.3f}u ps={2 * (wn + 0.34):.3f}u\n")
    body = stage.format(o="a", i="in") + stage.format(o="b", i="a")
    for load in range(4):
        body += stage.format(o=f"l{load}", i="b")
    deck = f"""inverter {name} ratio {ratio}
.lib {lib} {corner_lib}
.temp {temp}
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
{body}
.control
tran 5p 12n
meas tran fall find time when v(b)={vdd / 2} fall=1
meas tran rise find time when v(b)={vdd / 2} rise=1
meas tran tin1 find time when v(a)={vdd / 2} fall=1
meas tran tin2 find time when v(a)={vdd / 2} rise=1
print rise fall tin1 tin2 > result_tran.txt
dc Vin 0 {vdd} 0.002
meas dc vm find v(in) when v(a)={vdd / 2}
print vm > result_dc.txt
.endc
.end
"""
    run_ngspice(folder, deck)
    values = {}
    for result in ("result_tran.txt", "result_dc.txt"):
        with open(os.path.join(folder, result)) as handle:
            for line in handle:
                parts = line.replace("=", " ").split()
                if len(parts) == 2:
                    values[parts[0]] = float(parts[1])
    for key in ("rise", "fall", "tin1", "tin2", "vm"):
        if key not in values:
            raise RuntimeError(f"inverter {name} ratio {ratio}: no {key} in result")
    # node b rises after node a falls, and falls after a rises
    return {
        "corner": name,
        "wp_wn": ratio,
        "tplh_ps": round((values["rise"] - values["tin1"]) * 1e12, 1),
        "tphl_ps": round((values["fall"] - values["tin2"]) * 1e12, 1),
        "threshold_v": round(values["vm"], 4),
        "threshold_fraction": round(values["vm"] / vdd, 4),
    }


def write_csv(path, rows):
    if not rows:
        raise RuntimeError(f"no rows for {path}")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    outdir = argv[1]
    os.makedirs(outdir, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        spiceinit(scratch)
        for polarity in ("n", "p"):
            rows = []
            for length in LENGTHS_UM:
                for row in gm_id_table(*sweep_device(scratch, polarity, length)):
                    rows.append({"l_um": length, **row})
            write_csv(os.path.join(outdir, f"gm_id_hv_{polarity}mos.csv"), rows)
        rows = []
        for name, corner_lib, vdd, temp in INVERTER_CORNERS:
            for ratio in INVERTER_RATIOS:
                rows.append(inverter_row(scratch, name, corner_lib, vdd, temp, ratio))
        write_csv(os.path.join(outdir, "inverter_hv.csv"), rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
