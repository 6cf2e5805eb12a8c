"""Sweep of the input pair and coupling capacitor at the leakage corner, from the device grid."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from krespike import model
from krespike.spice import ROOT

GRID = ROOT / "build" / "devices" / "grid_ff.json"
PLOT = ROOT / "doc" / "plots" / "noise_vs_area.png"
CAPACITORS = (40e-12, 60e-12, 75e-12, 100e-12)
GAIN_RATIO = 102.0                 # Cin / Cf, 40 dB less the loop's loss at 1 kHz
LOAD_LENGTH = 20e-6
LOAD_ASPECT = 0.5                  # grid point nearest the mirror's W/L of 0.4
PSEUDO_RESISTANCE = 5e9            # antiparallel string at ff and 70 C, from its I-V at zero bias
OTHER_UVRMS = 1.0                  # budget line for the second stage, bias, vref and servo


class SizingError(RuntimeError):
    pass


def load_grid(path=GRID):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: missing, run python3 -m krespike.devices --grid --corner ff")
    try:
        grid = json.loads(path.read_text())
        corner = grid["corner"]
        points = grid["points"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: not a device grid ({error})") from error
    if not points:
        raise SizingError(f"{path}: no points")
    for point in points:
        if "figures" not in point or "kind" not in point:
            raise SizingError(f"{path}: a point has no figures")
    return corner, points


def device(figures):
    return model.Device(gm=figures["gm"], white=figures["s_white"], k=figures["flicker_k"],
                        alpha=figures["alpha"], area=figures["area"], cox=figures["cox"])


def loads_by_current(points):
    chosen = {}
    for point in points:
        figures = point["figures"]
        if point["kind"] != "nmos":
            continue
        if np.isclose(figures["l"], LOAD_LENGTH) and np.isclose(figures["w"] / figures["l"], LOAD_ASPECT):
            chosen[round(figures["id"] * 1e9)] = figures
    return chosen


def evaluate(corner, points, capacitors=CAPACITORS):
    """Every pair point at every Cin, with its noise parts. A pair whose gate current flows into the
    gate cannot be served by the PMOS sinks and is marked so."""
    loads = loads_by_current(points)
    rows = []
    for point in points:
        if point["kind"] != "pmos":
            continue
        pair = point["figures"]
        load = loads.get(round(pair["id"] * 1e9))
        if load is None:
            raise SizingError(f"no load point at {pair['id'] * 1e6:g} uA in the grid")
        for cin in capacitors:
            channel = model.Channel(
                pair=device(pair), load=device(load), cin=cin, cf=cin / GAIN_RATIO, cp=pair["cgg"],
                gate_noise=pair["s_ig_1k"], sink_current=max(pair["ig"], 0.0),
                pseudo_resistance=PSEUDO_RESISTANCE, temp=corner["temp"], other_uvrms=OTHER_UVRMS)
            parts = model.parts(channel)
            rows.append({
                "area_um2": pair["area"] * 1e12,
                "l_um": pair["l"] * 1e6,
                "id_ua": pair["id"] * 1e6,
                "cin_pf": cin * 1e12,
                "ig_pa": pair["ig"] * 1e12,
                "served": pair["ig"] > 0,
                "noise_gain": channel.noise_gain,
                "gm_ratio": load["gm"] / pair["gm"],
                "input_uvrms": 1e6 * np.sqrt(sum(parts.values())),
                "parts_uvrms": {name: 1e6 * np.sqrt(value) for name, value in parts.items()},
            })
    return rows


def best(rows):
    served = [row for row in rows if row["served"]]
    if not served:
        raise SizingError("no grid point leaks out of the gate, so no point can be served by the sinks")
    return min(served, key=lambda row: row["input_uvrms"])


def plot(rows, corner, path=PLOT, source=GRID):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for cin in sorted({row["cin_pf"] for row in rows}):
        areas = sorted({row["area_um2"] for row in rows})
        noise = []
        for area in areas:
            candidates = [row["input_uvrms"] for row in rows
                          if row["served"] and row["cin_pf"] == cin and row["area_um2"] == area]
            noise.append(min(candidates) if candidates else np.nan)
        axes.semilogx(areas, noise, marker="o", label=f"Cin {cin:g} pF")
    areas = sorted({row["area_um2"] for row in rows})
    axes.set_xticks(areas)
    axes.set_xticks([], minor=True)
    axes.set_xticklabels([f"{area:g}" for area in areas])
    axes.axhline(6.0, color="black", linestyle="--", linewidth=1, label="limit 6 uVrms")
    axes.set_xlabel("input gate area per device (um2)")
    axes.set_ylabel("input-referred noise, 50 Hz to 5 kHz (uVrms)")
    axes.set_title(f"Model at {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, best L and current")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"generated by python3 -m krespike.sizing from {Path(source).name}", fontsize=6)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp.png")
    figure.savefig(temporary, metadata={"Software": "krespike.sizing"})
    temporary.replace(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--grid", default=str(GRID))
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)
    try:
        corner, points = load_grid(args.grid)
        rows = evaluate(corner, points)
        chosen = best(rows)
    except (SizingError, model.ModelError, KeyError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    print(f"# model at {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, from {args.grid}")
    print("| area (um2) | L (um) | id (uA) | Cin (pF) | Ig (pA) | gm3/gm1 | noise (uVrms) |")
    print("|---|---|---|---|---|---|---|")
    served = sorted((row for row in rows if row["served"]), key=lambda row: row["input_uvrms"])
    for row in served[:12]:
        print(f"| {row['area_um2']:g} | {row['l_um']:g} | {row['id_ua']:g} | {row['cin_pf']:g} | "
              f"{row['ig_pa']:.0f} | {row['gm_ratio']:.2f} | {row['input_uvrms']:.2f} |")
    print()
    print("best = " + ", ".join(f"{key} {chosen[key]:g}" for key in ("area_um2", "l_um", "id_ua", "cin_pf")))
    for name, value in chosen["parts_uvrms"].items():
        print(f"part_{name}_uvrms = {value:.3f}")
    print(f"input_uvrms = {chosen['input_uvrms']:.3f}")
    plot(rows, corner, Path(args.plot), args.grid)
    return 0


if __name__ == "__main__":
    sys.exit(main())
