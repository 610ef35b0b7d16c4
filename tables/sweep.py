#!/usr/bin/env python3
"""Sweep gm/ID and inverter delay tables from the SKY130 models in ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

# section, supply, temperature, resistor and capacitor variant
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "slow": ("ss", 1.71, 105, "high"),
    "slow_cold": ("ss", 1.71, -40, "high"),
    "fast": ("ff", 1.89, -40, "low"),
}
TABLE_CORNERS = ("tt", "slow_cold")

DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.25, 0.5)),
    "pfet_01v8": ("p", (0.15, 0.25, 0.5)),
    "nfet_01v8_lvt": ("n", (0.15, 0.25, 0.5)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5)),
}

SWEEP_WIDTH = 5.0
SWEEP_VDS = 0.9
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.8, 0.025
DIFFUSION = 0.29

# inverter flavour: nmos, pmos, nmos length, pmos length
FLAVOURS = {
    "std": ("nfet_01v8", "pfet_01v8", 0.15, 0.15),
    "lvt": ("nfet_01v8_lvt", "pfet_01v8_lvt", 0.15, 0.35),
}
INVERTER_WN = 1.0
INVERTER_RATIOS = (2, 3)
CHAIN_FANOUT = 4
CHAIN_STAGES = 5
DUT_STAGE = 2

OP_PARAMS = ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")


def junctions(width, fingers=1):
    finger_width = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (
        f"ad={drains * finger_width * DIFFUSION:.4g} as={sources * finger_width * DIFFUSION:.4g} "
        f"pd={2 * drains * (finger_width + DIFFUSION):.4g} ps={2 * sources * (finger_width + DIFFUSION):.4g}"
    )


def model_header(corner):
    section, _, temperature, rc = CORNERS[corner]
    text = COMBINED_LIB.read_text().splitlines()
    start = text.index(f".lib {section}")
    stop = text.index(f".endl {section}")
    lines = [f"* {corner}: section {section} of {COMBINED_LIB.name}, R and C {rc}"]
    for line in text[start + 1:stop]:
        line = line.replace("parameters_res_nom", f"parameters_res_{rc}")
        line = line.replace("parameters_cap_nom", f"parameters_cap_{rc}")
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip('"')
            line = f'.include "{COMBINED_LIB.parent / name}"'
        lines.append(line)
    lines.append(f".temp {temperature}")
    return "\n".join(lines)


def inner(instance, device):
    return f"@m.{instance}.msky130_fd_pr__{device}"


def device_instances():
    for index, (device, (polarity, lengths)) in enumerate(DEVICES.items()):
        for length in lengths:
            yield f"xd{index}l{int(round(length * 100)):03d}", device, polarity, length


def device_deck(corner, data_file):
    # NMOS gates sit on the swept node. PMOS sources and bodies sit on it
    # instead, with gates at ground, so one sweep sets |VGS| for both.
    lines = [f"gm/ID sweep {corner}", model_header(corner), "vg g 0 0", f"vdn dn 0 {SWEEP_VDS}", f"vdp g dp {SWEEP_VDS}"]
    saves = []
    for instance, device, polarity, length in device_instances():
        pins = "dn g 0 0" if polarity == "n" else "dp 0 g g"
        lines.append(f"{instance} {pins} sky130_fd_pr__{device} L={length} W={SWEEP_WIDTH} nf=1 {junctions(SWEEP_WIDTH)}")
        saves += [f"{inner(instance, device)}[{name}]" for name in OP_PARAMS]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg {VGS_START} {VGS_STOP + VGS_STEP / 2:.4f} {VGS_STEP}",
        f"wrdata {data_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def inverter(name, flavour, ratio, node_in, node_out, copies):
    nmos, pmos, length_n, length_p = FLAVOURS[flavour]
    wp = INVERTER_WN * ratio
    # The kit's mult parameter only scales mismatch, and ngspice's m is what
    # actually multiplies the device, so we set both.
    multiplier = f"m={copies} mult={copies}"
    return [
        f"x{name}n {node_out} {node_in} 0 0 sky130_fd_pr__{nmos} L={length_n} W={INVERTER_WN} nf=1 {junctions(INVERTER_WN)} {multiplier}",
        f"x{name}p {node_out} {node_in} vdd vdd sky130_fd_pr__{pmos} L={length_p} W={wp} nf=1 {junctions(wp)} {multiplier}",
    ]


def inverter_configs():
    for flavour in FLAVOURS:
        for ratio in INVERTER_RATIOS:
            yield f"{flavour}{ratio}", flavour, ratio


def inverter_deck(corner, data_file):
    vdd = CORNERS[corner][1]
    lines = [f"FO4 inverter {corner}", model_header(corner), f"vsupply vdd 0 {vdd}"]
    lines.append(f"vpulse src 0 pulse(0 {vdd} 0.3n 40p 40p 1n 2n)")
    lines.append("vtrip vin 0 0")
    measures = []
    for tag, flavour, ratio in inverter_configs():
        # geometric chain, so each stage drives four copies of itself
        lines.append(f"rsrc_{tag} src {tag}_0 50")
        for stage in range(CHAIN_STAGES):
            lines += inverter(f"{tag}s{stage}", flavour, ratio, f"{tag}_{stage}", f"{tag}_{stage + 1}", CHAIN_FANOUT ** stage)
        lines += inverter(f"{tag}trip", flavour, ratio, "vin", f"{tag}_trip", 1)
        dut_in, dut_out = f"{tag}_{DUT_STAGE}", f"{tag}_{DUT_STAGE + 1}"
        half = vdd / 2
        measures += [
            f"meas tran tphl_{tag} trig v({dut_in}) val={half} rise=1 targ v({dut_out}) val={half} fall=1",
            f"meas tran tplh_{tag} trig v({dut_in}) val={half} fall=1 targ v({dut_out}) val={half} rise=1",
        ]
    trips = " ".join(f"v({tag}_trip)" for tag, _, _ in inverter_configs())
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 0.5p 2.6n",
        *measures,
        f"dc vtrip 0 {vdd} 1m",
        f"wrdata {data_file} {trips}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(deck_path):
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or "could not find a valid modelname" in text or "Error" in text and "simulation(s) aborted" in text:
        raise RuntimeError(f"ngspice failed on {deck_path}, see {log_path}")
    return text


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    if values.shape[1] != len(names):
        raise RuntimeError(f"{path}: {len(names)} names but {values.shape[1]} columns")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def device_rows(data, instance, device, length):
    vgs = np.round(data[next(iter(data))], 4)
    column = lambda name: data[f"{inner(instance, device)}[{name}]"]
    current = np.abs(column("id"))
    gm = np.abs(column("gm"))
    gds = np.abs(column("gds"))
    vth = np.abs(column("vth"))
    # cgg from BSIM4 leaves out the overlap capacitances, so we add them back for ft
    cgg = np.abs(column("cgg")) + np.abs(column("cgso")) + np.abs(column("cgdo")) + np.abs(column("cgbo"))
    rows = []
    for k in range(len(vgs)):
        rows.append((
            length,
            vgs[k],
            current[k] / SWEEP_WIDTH,
            gm[k] / current[k],
            gm[k] / gds[k],
            gm[k] / (2 * math.pi * cgg[k]) / 1e9,
            vth[k],
            vgs[k] - vth[k],
        ))
    return rows


def write_device_tables(corner, data, out_dir):
    section, vdd, temperature, rc = CORNERS[corner]
    written = []
    for device, (polarity, lengths) in DEVICES.items():
        rows = []
        for instance, name, _, length in device_instances():
            if name == device:
                rows += device_rows(data, instance, device, length)
        sign = "" if polarity == "n" else "magnitudes, "
        path = out_dir / f"{device}_{corner}.csv"
        with open(path, "w") as handle:
            handle.write(
                f"# generated by tables/sweep.py: sky130_fd_pr__{device} {corner} ({section}, {temperature} C, R and C {rc}), "
                f"W={SWEEP_WIDTH:g} um nf=1, |VDS|={SWEEP_VDS} V, VSB=0, {sign}ft=gm/(2 pi Cgg) with overlap\n"
            )
            handle.write("l_um,vgs,id_per_um,gm_id,gm_gds,ft_ghz,vth,vov\n")
            for row in rows:
                handle.write("{:g},{:.3f},{:.4e},{:.4g},{:.4g},{:.4g},{:.4f},{:.4f}\n".format(*row))
        written.append(path)
    return written


def trip_point(vin, vout):
    difference = vout - vin
    crossings = np.nonzero(np.diff((difference >= 0).astype(int)))[0]
    if len(crossings) != 1:
        raise ValueError(f"expected one crossing of vout = vin, found {len(crossings)}")
    k = int(crossings[0])
    fraction = difference[k] / (difference[k] - difference[k + 1])
    trip = vin[k] + fraction * (vin[k + 1] - vin[k])
    slope = np.gradient(vout, vin)
    gain = abs(slope[k] + fraction * (slope[k + 1] - slope[k]))
    return trip, gain


def parse_measures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(tp(?:hl|lh)_\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def write_inverter_table(results, out_dir):
    path = out_dir / "inverter_fo4.csv"
    with open(path, "w") as handle:
        handle.write(
            f"# generated by tables/sweep.py: FO4 chain delay (fan-out {CHAIN_FANOUT}, input from the previous FO4 stage, "
            f"50% points) and unloaded trip point and gain, Wn={INVERTER_WN:g} um nf=1, corners "
            + "; ".join(f"{name} {section} {vdd} V {temperature} C R and C {rc}" for name, (section, vdd, temperature, rc) in CORNERS.items())
            + "\n"
        )
        handle.write("corner,flavour,nmos,pmos,ln_um,lp_um,wn_um,wp_um,vdd,tphl_ps,tplh_ps,tpd_ps,vtrip,gain_trip\n")
        for corner, rows in results:
            for row in rows:
                handle.write("{},{},{},{},{:g},{:g},{:g},{:g},{:g},{:.2f},{:.2f},{:.2f},{:.4f},{:.3g}\n".format(corner, *row))
    return path


def inverter_rows(corner, text, data):
    vdd = CORNERS[corner][1]
    measures = parse_measures(text)
    vin = data[next(iter(data))]
    rows = []
    for tag, flavour, ratio in inverter_configs():
        nmos, pmos, length_n, length_p = FLAVOURS[flavour]
        try:
            fall, rise = measures[f"tphl_{tag}"], measures[f"tplh_{tag}"]
        except KeyError as missing:
            raise RuntimeError(f"inverter {corner}: measure {missing} failed") from None
        trip, gain = trip_point(vin, data[f"v({tag}_trip)"])
        rows.append((
            flavour, nmos, pmos, length_n, length_p, INVERTER_WN, INVERTER_WN * ratio, vdd,
            fall * 1e12, rise * 1e12, (fall + rise) / 2 * 1e12, trip, gain,
        ))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=ROOT / "tables", type=Path, help="folder for the CSV tables")
    parser.add_argument("--scratch", default=ROOT / "build/tables", type=Path, help="folder for decks, logs and raw data")
    parser.add_argument("--jobs", default=2, type=int, choices=(1, 2), help="ngspice processes at once")
    parser.add_argument("--only", choices=("devices", "inverter"), help="make one kind of table only")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    args.scratch.mkdir(parents=True, exist_ok=True)

    jobs = []
    if args.only != "inverter":
        for corner in TABLE_CORNERS:
            jobs.append(("devices", corner, device_deck))
    if args.only != "devices":
        for corner in CORNERS:
            jobs.append(("inverter", corner, inverter_deck))

    def work(job):
        kind, corner, make_deck = job
        deck = (args.scratch / f"{kind}_{corner}.sp").resolve()
        data = deck.with_suffix(".dat")
        if data.exists():
            data.unlink()
        deck.write_text(make_deck(corner, data.name))
        text = run_deck(deck)
        if not data.exists():
            raise RuntimeError(f"ngspice wrote no data for {deck}")
        return kind, corner, text, read_wrdata(data)

    inverter_results = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for kind, corner, text, data in pool.map(work, jobs):
            if kind == "devices":
                for path in write_device_tables(corner, data, args.out):
                    print(f"wrote {path}")
            else:
                inverter_results.append((corner, inverter_rows(corner, text, data)))
    if inverter_results:
        print(f"wrote {write_inverter_table(inverter_results, args.out)}")


if __name__ == "__main__":
    sys.exit(main())
