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

# EDGE NOISE
# plus and minus cross the middle level at 10.002 and 9.998 ns, then at 19.999 and 20.001 ns,
# each on a 0.2 ns ramp
def ramps(rises):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - 0.1e-9, 0.0), (rise + 0.1e-9, 1.2), (rise + 3e-9, 1.2), (rise + 3.2e-9, 0.0)]
    return points


plus = ramps([10.002e-9, 19.999e-9])
minus = ramps([9.998e-9, 20.001e-9])
times = sorted({t for t, _ in plus + minus} | {25e-9})


def level(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


(HERE / "edge_wave.txt").write_text(
    "time v(out_plus) v(out_minus)\n"
    + "".join(f"{t:.6e} {level(plus, t):.9f} {level(minus, t):.9f}\n" for t in times))
(HERE / "edge_kicks.txt").write_text(
    "kick node tau_s weight_s time_s edge_s\n0 0 1e-9 1e-12 9.9e-09 1e-08\n1 1 1e-9 2e-12 1.99e-08 2e-08\n")
# three kicks on two nodes, weights 1, 2 and 1 ps
(HERE / "edge_shifts.txt").write_text(
    "kick node weight_s delay_s_per_c\n0 0 1e-12 1000\n1 0 2e-12 -500\n2 1 1e-12 2000\n")
(HERE / "edge_devices.txt").write_text(
    "cap 0 0\ndevice 0 m1 1e-24 4e-18\ncap 1 0\ndevice 1 m1 2e-24 1e-18\ncap 2 0\ndevice 2 m2 1e-24 9e-18\n")
# phase of a single pole at 20 MHz, and one point that leads
(HERE / "pole.txt").write_text(
    "frequency phase\n"
    + "".join(f"{f:.6e} {-math.atan(f / 20e6):.17e}\n" for f in [1e5, 1e6, 2e6, 5e6, 1e7])
    + "1.000000e+09 1.000000e-01\n")
