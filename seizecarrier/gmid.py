"""gm/ID tables of the kit's 1.8 V devices, swept in ngspice at the project's corners."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("tt", 1.80, 27),
    "ss_hot": ("ss", 1.71, 85),
    "ss_cold": ("ss", 1.71, -40),
    "ff_cold": ("ff", 1.89, -40),
}

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.5, 1.0]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0]),
}

WIDTH = 5.0
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vth"]


def library() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.exists():
        raise FileNotFoundError(f"kit library not found: {path}")
    return path


def instances():
    for device, (polarity, lengths) in DEVICES.items():
        for index, length in enumerate(lengths):
            yield device, polarity, length, f"{device}_{index}"


def deck(corner: str, out: Path) -> str:
    process, vdd, temp = CORNERS[corner]
    area = WIDTH * 0.29
    lines = [
        f"gm/id sweep at {corner}",
        f".lib {library()} {process}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        "vg gn 0 0",
        "eg gp 0 vdd gn 1",
        f"vdn dn 0 {vdd / 2}",
        f"vdp dp 0 {vdd / 2}",
    ]
    saved, columns = ["gn"], []
    for device, polarity, length, name in instances():
        if polarity == "n":
            pins = "dn gn 0 0"
        else:
            pins = "dp gp vdd vdd"
        lines.append(f"x{name} {pins} sky130_fd_pr__{device} w={WIDTH} l={length}"
                     f" ad={area} as={area} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")
        inner = f"@m.x{name}.msky130_fd_pr__{device}"
        for quantity in ("id", "gm", "gds", "cgg", "vth"):
            saved.append(f"{inner}[{quantity}]")
            columns.append(f"{inner}[{quantity}]")
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"dc vg 0 {vdd} 0.01",
        "set wr_singlescale",
        f"wrdata {out.name} v(gn) " + " ".join(columns),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(corner: str, folder: Path) -> dict:
    data = folder / f"{corner}.dat"
    spice = folder / f"{corner}.sp"
    spice.write_text(deck(corner, data))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", spice.name], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed on {spice}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    table = np.loadtxt(data)
    names = list(instances())
    if table.ndim != 2 or table.shape[1] != 2 + 5 * len(names):
        raise ValueError(f"unexpected sweep output in {data}")
    tables = {}
    for position, (device, _, length, _) in enumerate(names):
        block = table[:, 2 + 5 * position: 7 + 5 * position]
        for vgs, (drain, gm, gds, cgg, vth) in zip(table[:, 1], np.abs(block)):
            if drain < 1e-12:
                continue
            tables.setdefault(device, []).append(
                [length, vgs, drain / WIDTH, gm / drain, gm / max(gds, 1e-15),
                 gm / (2 * np.pi * cgg) / 1e9, vth])
    return tables


def write_tables(build: Path) -> None:
    build.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=build) as scratch:
        for corner in CORNERS:
            for device, rows in sweep(corner, Path(scratch)).items():
                with open(build / f"{device}_{corner}.csv", "w", newline="") as handle:
                    writer = csv.writer(handle)
                    writer.writerow(COLUMNS)
                    for row in rows:
                        writer.writerow([f"{value:.6g}" for value in row])


def load(device: str, corner: str, build: Path = Path("build/gmid")) -> np.ndarray:
    path = build / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run make gmid")
    return np.genfromtxt(path, delimiter=",", names=True)


def size(device: str, corner: str, length: float, gm_id: float, current: float,
         build: Path = Path("build/gmid")) -> dict:
    """Width, vgs and ft for a device carrying current (A) at the given gm/ID."""
    table = load(device, corner, build)
    rows = table[np.isclose(table["l_um"], length)]
    if rows.size == 0:
        raise ValueError(f"no table for {device} at l={length}")
    # gm/id falls with vgs above weak inversion
    order = np.argsort(rows["gm_id"])
    gm_id_sorted = rows["gm_id"][order]
    if not gm_id_sorted[0] <= gm_id <= gm_id_sorted[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {gm_id_sorted[0]:.1f}..{gm_id_sorted[-1]:.1f}")
    strong = rows[rows["vgs"] > rows["vth"] - 0.2]
    order = np.argsort(strong["gm_id"])
    pick = lambda name: float(np.interp(gm_id, strong["gm_id"][order], strong[name][order]))
    density = pick("id_per_um")
    return {"w_um": current / density, "vgs": pick("vgs"), "ft_ghz": pick("ft_ghz"),
            "gm_gds": pick("gm_gds"), "id_per_um": density}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("tables").add_argument("--build", default="build/gmid")
    query = sub.add_parser("size")
    query.add_argument("device")
    query.add_argument("corner")
    query.add_argument("length", type=float)
    query.add_argument("gm_id", type=float)
    query.add_argument("current", type=float)
    query.add_argument("--build", default="build/gmid")
    args = parser.parse_args(argv)
    if args.command == "tables":
        write_tables(Path(args.build))
        return 0
    result = size(args.device, args.corner, args.length, args.gm_id, args.current, Path(args.build))
    print(" ".join(f"{key}={value:.4g}" for key, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
