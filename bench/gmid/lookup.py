#!/usr/bin/env python3
import argparse
import csv
from pathlib import Path


def read_table(tables, device, length, vsb):
    name = f"{device}_L{length:g}" + (f"_vsb{vsb:g}" if vsb else "")
    with open(Path(tables) / f"{name}.csv") as stream:
        return name, [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]


def lookup(tables, device, length, gm_id, vsb=0.0):
    name, rows = read_table(tables, device, length, vsb)
    # gm/ID falls as VGS rises, so walk down to the first point below the target.
    rows.sort(key=lambda row: row["vgs"])
    for low, high in zip(rows, rows[1:]):
        if (low["gm_id"] - gm_id) * (high["gm_id"] - gm_id) <= 0 and low["gm_id"] != high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise SystemExit(f"gm/ID {gm_id} is outside the sweep of {name}")


def gm_id_at(tables, device, length, id_w, vsb=0.0):
    name, rows = read_table(tables, device, length, vsb)
    rows.sort(key=lambda row: row["id_w"])
    for low, high in zip(rows, rows[1:]):
        if low["id_w"] <= id_w <= high["id_w"] and low["id_w"] != high["id_w"]:
            share = (id_w - low["id_w"]) / (high["id_w"] - low["id_w"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise SystemExit(f"ID/W {id_w} is outside the sweep of {name}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("device")
    parser.add_argument("length", type=float)
    parser.add_argument("gm_id", type=float, nargs="?")
    parser.add_argument("--id-w", type=float, help="current density in A/um, in place of gm/ID")
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args()
    if (args.gm_id is None) == (args.id_w is None):
        parser.error("give gm/ID or --id-w")
    if args.id_w is None:
        point = lookup(args.tables, args.device, args.length, args.gm_id, args.vsb)
    else:
        point = gm_id_at(args.tables, args.device, args.length, args.id_w, args.vsb)
    print(f"gm/ID {point['gm_id']:.3g} 1/V, VGS {point['vgs']:.3f} V, ID/W {point['id_w'] * 1e6:.3g} uA/um, fT {point['ft_hz'] / 1e9:.3g} GHz, gm*ro {point['gm_ro']:.3g}")


if __name__ == "__main__":
    main()
