#!/usr/bin/env python3
# ------------------------------------------------------------------
# tuning_curves.py    Cell delay against band at the three corners
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("ss_1p14V_125C", "tt_1p20V_25C", "ff_1p26V_m40C")
RUNS = ("build/signoff/segtap.sim.line/spec/line", "build/signoff/segtap/spec/line")
FIGURE = re.compile(r"^tau_band(\d)_ps = ([-+0-9.eE]+)\s*$")


def read_taus(folder):
    """tau_band<b>_ps figures that the line bench printed in one run folder, by band."""
    log = folder / "command.log"
    if not log.is_file():
        return {}
    taus = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            taus[int(match.group(1))] = float(match.group(2))
    return taus


def main():
    parser = argparse.ArgumentParser(description="cell delay against band from the line bench's runs")
    parser.add_argument("runs", nargs="?", type=Path,
                        help="folder holding one folder a corner (default: the line bench's last runs)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/tuning_curves.png")
    args = parser.parse_args()

    places = [args.runs] if args.runs else [ROOT / run for run in RUNS]
    curves = {}
    for corner in CORNERS:
        for place in places:
            taus = read_taus(place / corner)
            if taus:
                curves[corner] = taus
                break
    if not curves:
        print("no line run with tau_band<b>_ps figures found; run first, at each corner:\n"
              "  signoff sim signoff/segtap.toml line --corner tt_1p20V_25C\n"
              "  signoff sim signoff/segtap.toml line --corner ss_1p14V_125C\n"
              "  signoff sim signoff/segtap.toml line --corner ff_1p26V_m40C", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(5.0, 3.4))
    for corner in CORNERS:
        if corner in curves:
            bands = sorted(curves[corner])
            axis.plot(bands, [curves[corner][band] for band in bands], "o-", ms=3, lw=1, label=corner)
    axis.set_xlabel("band")
    axis.set_ylabel("cell delay tau (ps)")
    axis.set_xticks(range(8))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    missing = [corner for corner in CORNERS if corner not in curves]
    note = f" (no run at {', '.join(missing)})" if missing else ""
    figure.suptitle(f"segtap tuning curves, line bench{note}\nmade by doc/plots/tuning_curves.py", fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
