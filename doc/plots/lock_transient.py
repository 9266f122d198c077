#!/usr/bin/env python3
# ------------------------------------------------------------------
# lock_transient.py    Plot of the closed loop from preset to lock
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import loop, measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a loop run (holds loop.txt)")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--k", type=float, default=11, help="fine steps a tap, for the code axis")
    parser.add_argument("--title", help="run named in the title (default: the folder's name)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/lock_transient.png")
    args = parser.parse_args()

    if not (args.run / "loop.txt").is_file():
        sys.exit(f"{args.run} holds no loop run (loop.txt): run `make loop` first, which runs "
                 "`signoff sim signoff/segtap.toml loop --corner tt_1p20V_25C`, and copy its folder aside")
    wave = measure.read_wrdata(args.run / "loop.txt", loop.PROBES)
    time, half = wave["time"], args.vdd / 2
    ref = measure.crossings(time, wave["v(xdut.ref)"], half, "rise")
    fb = measure.crossings(time, wave["v(xdut.fb)"], half, "rise")
    clock = measure.crossings(time, wave["v(clk_out)"], half, "rise")
    strobe = measure.crossings(time, wave["v(dqs_out)"], half, "rise")
    period = measure.period(clock)
    error = measure.nearest(ref, fb)
    kept, shift = measure.following(clock, strobe, period / 2)
    falls, fall_shift = measure.following(measure.crossings(time, wave["v(clk_out)"], half, "fall"),
                                          measure.crossings(time, wave["v(dqs_out)"], half, "fall"), period / 2)
    code = measure.decode([wave[f"v(xdut.m{name})"] for name in loop.CODE_BITS], args.vdd)
    lock_from = measure.held_from(time, wave["v(lock)"], half)

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    axes[0].step(time * 1e9, (code >> 5) + 1 + (code & 31) / args.k, where="post", lw=0.8)
    axes[0].set_ylabel(f"C + F/{args.k:g}")
    axes[1].plot(fb * 1e9, error * 1e12, ".", ms=2)
    axes[1].set_ylabel("fb - ref (ps)")
    axes[2].plot(kept * 1e9, (shift - period / 4) * 1e12, ".", ms=2, label="rising")
    axes[2].plot(falls * 1e9, (fall_shift - period / 4) * 1e12, ".", ms=2, label="falling")
    axes[2].legend(fontsize=7)
    axes[2].set_ylabel("dqs - clk - T/4 (ps)")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
        if lock_from is not None:
            axis.axvline(lock_from * 1e9, color="k", lw=0.8, ls="--")
    figure.suptitle(f"segtap closed loop, 400 MHz, {args.title or args.run.name}; made by doc/plots/lock_transient.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
