#!/usr/bin/env python3
"""Noise plots in the layout of ngspice's 'wrdata all' after .noise, with known fits, and the
small tables of the band-law, tuning and ring-noise tests."""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
FREQUENCIES = [10 ** (3 + k / 5) for k in range(26)]  # 1 kHz to 100 MHz, 5 a decade

# device total: (white V^2/Hz, flicker V^2)
DEVICES = {
    "onoise_n.xbias.xm1.nsg13_lv_nmos": (4e-16, 2e-12),
    "onoise_n.xbias.xm2.nsg13_lv_nmos": (0.0, 0.0),
    "onoise_r.xbias.xr1.rrppd": (1e-16, 0.0),
    "onoise_n.xring.xs1.nsg13_lv_pmos": (5e-17, 1e-12),
    "onoise_n.xring.xa.nsg13_lv_pmos": (2e-16, 3e-13),
}
# generators, which the reader must not count again; the second holds a space as the kit's do
GENERATORS = {
    "onoise_n.xbias.xm1.nsg13_lv_nmos_id": "onoise_n.xbias.xm1.nsg13_lv_nmos",
    "onoise_r.xbias.xr1.rrppd_rh 1": "onoise_r.xbias.xr1.rrppd",
}


def density(name, frequency):
    white, flicker = DEVICES[name]
    return math.sqrt(white + flicker / frequency)


def write(path, total_scale=1.0, bad_row=None):
    names = ["frequency", "onoise_spectrum", *DEVICES, *GENERATORS]
    lines = [" ".join(names)]
    for row, frequency in enumerate(FREQUENCIES):
        values = [density(name, frequency) for name in DEVICES]
        total = math.sqrt(sum(v * v for v in values))
        if row == bad_row:
            total *= total_scale
        generators = [density(device, frequency) / 2 for device in GENERATORS.values()]
        lines.append(" ".join(f"{v:.15e}" for v in [frequency, total, *values, *generators]))
    path.write_text("\n".join(lines) + "\n")


write(HERE / "noise_plot.txt")
write(HERE / "noise_total_off.txt", total_scale=1.01, bad_row=7)
(HERE / "noise_names.txt").write_text("xbias.xm1 xmn\nxbias.xm2 xmd\nxbias.xr1 xr\nxring.xs1 ring.xs1\n")
(HERE / "noise_unnamed.txt").write_text("xbias.xm1 xmn\nxbias.xm2 xmd\nxring.xs1 ring.xs1\n")
(HERE / "noise_garbled.txt").write_text("frequency onoise_spectrum\n1e3 1e-8\n1.6e3 x\n")


# BAND POINTS
# period = a/(7 + band) + c with a = 40 ns, c = 0.2 ns at 0.46 V and a = 26 ns, c = 0.24 ns at 0.72 V
rows = ["band vctrl period_s"]
rows += [f"{b} 0.46 {4e-8 / (7 + b) + 2e-10:.17g}" for b in (0, 4, 12, 8)]
rows += [f"{b} 0.72 {2.6e-8 / (7 + b) + 2.4e-10:.17g}" for b in (16, 20, 28, 24, 31)]
(HERE / "law_points.txt").write_text("\n".join(rows) + "\n")

# STAIRCASE
# Periods (ns) on straight lines in vctrl, band 1 bent by 20 ps at 0.59 V and band 2 by -30 ps at 0.69 V
rows = ["band vctrl freq_mhz period_ns"]
for band, (p0, p1, bent, by) in enumerate([(3.0, -2.0, -1, 0), (2.6, -1.6, 3, 0.02), (2.35, -1.4, 5, -0.03)]):
    for k in range(7):
        period = p0 + p1 * (0.44 + 0.05 * k) + (by if k == bent else 0)
        rows.append(f"{band} {0.44 + 0.05 * k:.2f} {1e3 / period:.6f} {period:.6f}")
(HERE / "staircase.txt").write_text("\n".join(rows) + "\n")

# RING NOISE
# three kicks of weights 0.45, 0.3 and 0.25
(HERE / "ring_isf.txt").write_text(
    "kick phase advance_s spread_s\n0 0.6 2e-12 0\n1 0.1 -1e-12 0\n2 0.2 3e-12 0\n")
(HERE / "ring_devices.txt").write_text(
    "cap 0 2e-13\ndevice 0 m1 1e-16 4e-12\ndevice 0 m2 2e-16 1e-12\n"
    "cap 1 1e-13\ndevice 1 m1 3e-16 4e-12\n"
    "cap 2 3e-13\ndevice 2 m2 1e-16 9e-12\n")
(HERE / "ring_no_cap.txt").write_text("cap 0 2e-13\ndevice 0 m1 1e-16 4e-12\ncap 2 3e-13\n")
