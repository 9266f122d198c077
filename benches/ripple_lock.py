# ------------------------------------------------------------------
# ripple_lock.py    Lock band and codes at 400 MHz from line probes
# ------------------------------------------------------------------

import re

import numpy as np

from benches import measure, ripple_figures, spicebench
from benches.spicebench import BenchError, run_ngspice

FREQUENCY     = 400e6
PROBE_PERIODS = 1.4         # to tap 16's first edge at the band that locks
BANDS         = 8

PROBES = ["v(line_in)"] + [f"v(tap{index})" for index in range(1, 17)] + ["v(zero)", "v(full)", "v(ref)"]


def search_control(vdd, stop):
    """A binary search over the bands inside one ngspice session, so the deck is read once.

    A band is kept when tap 16 on the master path lies beyond one period of the replica, on the
    first edges (1.3% later than the third at tt, band 5), or when tap 16 has not switched by
    the end of the probe. The last kept band's waveforms are left in line.txt and the band in
    the log. Each measure is reset first, because a failed measure keeps its old value.
    """
    half = vdd / 2
    edges = "\n".join(f"  let {name} = -1\n  meas tran {name} when v({node})={half} rise=1"
                      for name, node in (("t_in", "line_in"), ("t_first", "tap1"),
                                         ("t_zero", "zero"), ("t_full", "full"), ("t_ref", "ref")))
    # Tap 16 is measured only where it has switched, since a measure that fails is an error.
    edges += (f"\n  let t_last = -1\n  let top = vecmax(v(tap16))\n  if top > {half}\n"
              f"    meas tran t_last when v(tap16)={half} rise=1\n  end")
    return f""".option klu
.control
set wr_singlescale
set wr_vecnames
let low = 0
let high = {BANDS - 1}
let kept = -1
let probes = 0
while probes < {BANDS}
  if low < high
    let band = floor((low + high) / 2)
  else
    if kept = high
      break
    end
    let band = high
  end
  let volts0 = {vdd} * (band - 2 * floor(band / 2))
  let volts1 = {vdd} * (floor(band / 2) - 2 * floor(band / 4))
  let volts2 = {vdd} * floor(band / 4)
  alter vband0 dc = $&volts0
  alter vband1 dc = $&volts1
  alter vband2 dc = $&volts2
  tran 1p {stop} 0 {spicebench.LINE_STEP}
  let probes = probes + 1
{edges}
  if t_in < 0 or t_first < 0 or t_zero < 0 or t_full < 0 or t_ref < 0
    echo "error: a line probe edge is missing at band $&band"
    quit 1
  end
  let path = {stop}
  if t_last > 0
    let path = t_last - t_first + t_zero - t_ref
  end
  echo "probe: band $&band, tap 16 path $&path"
  if path > {1 / FREQUENCY}
    let high = band
    let kept = band
    wrdata line.txt {' '.join(PROBES)}
  else
    if band = high
      echo "error: no band reaches one period at tap 16"
      quit 1
    end
    let low = band + 1
  end
  destroy all
end
echo "lock_band = $&kept"
.endc
.end
"""


def find_lock(setting):
    """The band that the search picks at 400 MHz, the master's lock code on it, and the slave
    code that the logic maps from it."""
    period = 1 / FREQUENCY
    text = spicebench.line_deck(setting, 0, FREQUENCY, 0.5, PROBE_PERIODS)
    head = text[:text.index(".control")]
    lines = run_ngspice(setting["dir"], "lock_search.sp", head + search_control(setting["vdd"], PROBE_PERIODS * period))
    found = [re.fullmatch(r"\s*lock_band = (\d+)(\.0*)?\s*", line) for line in lines]
    bands = [int(match.group(1)) for match in found if match]
    if len(bands) != 1 or not 0 <= bands[0] < BANDS:
        raise BenchError("the band search printed no band (see lock_search.log)")
    band = bands[0]

    wave = measure.read_wrdata(setting["dir"] / "line.txt", ["time"] + PROBES)
    half = setting["vdd"] / 2
    edges = {name: measure.crossings(wave["time"], wave[name], half, "rise") for name in PROBES}
    short = [name for name, found_edges in edges.items() if found_edges.size < 1]
    if short:
        raise BenchError(f"{', '.join(short)} at band {band} show no edge")
    taps = np.array([edges[f"v(tap{index})"][0] - edges["v(line_in)"][0] for index in range(1, 17)])
    paths = taps + edges["v(zero)"][0] - edges["v(ref)"][0] - taps[0]
    delta = (edges["v(full)"][0] - edges["v(zero)"][0]) / 31
    coarse, fine = ripple_figures.lock_code(paths, delta, period)
    tau = measure.cell_delay(taps)
    k_steps = tau / delta
    slave_tap, slave_fine = ripple_figures.slave_code(coarse, fine, k_steps)
    return {"band": band, "coarse": coarse, "fine": fine, "tau": tau, "delta": delta,
            "k": k_steps, "slave_tap": slave_tap, "slave_fine": slave_fine, "d16": paths[15],
            "replica": edges["v(ref)"][0]}
