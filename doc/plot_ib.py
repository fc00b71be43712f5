#!/usr/bin/env python3
"""Plot the shaped-hybrid bias I_B against load, from the shb bench at tt"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

RUN = ROOT / "build/signoff/vesper-rail.sim.shb/spec/shb/tt"
SENSE_RATIO = 5000


def main():
    print(f"reading {RUN}")
    static = measure.read_table(RUN / "shb_dc.txt")
    sense = measure.column(static, "i-sweep")
    bias = measure.column(static, "ib")
    dynamic = measure.read_table(RUN / "shb_dyn.txt")
    time = measure.column(dynamic, "time")
    step = measure.column(dynamic, "ib")

    load_ma = 1e3 * SENSE_RATIO * sense
    minimum, maximum = bias[0], bias[-1]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)

    # static currents against load
    left.plot(load_ma, 1e6 * bias, "k", lw=2, label="I_B")
    left.plot(load_ma, 1e6 * np.full_like(sense, minimum), "C0--", label="I_min")
    left.plot(load_ma, 1e6 * sense, "C1--", label="I_ada = I_load / 5000")
    left.plot(load_ma, 1e6 * (minimum + sense), "C2:", label="I_min + I_ada")
    left.axhline(1e6 * maximum, color="C3", ls="-.", label="clamp I_max")
    left.set_xlabel("load current (mA)")
    left.set_ylabel("current (uA)")
    left.set_ylim(0, 1e6 * maximum * 1.6)
    left.set_title("DC, tt 27 C")
    left.legend(fontsize=7)

    # dynamic branch on a falling gate
    shown = (time > 9e-6) & (time < 14e-6)
    right.plot(1e6 * (time[shown] - 10e-6), 1e6 * step[shown], "k", lw=2, label="I_B")
    right.axhline(1e6 * maximum, color="C3", ls="-.", label="clamp I_max")
    right.set_xlabel("time after vg starts falling (us)")
    right.set_ylabel("current (uA)")
    right.set_title("I_dyn: vg falls 0.3 V in 300 ns at 2 mA")
    right.legend(fontsize=7)

    figure.suptitle("Shaped-hybrid bias of vr_core, schematic simulation (signoff sim, bench shb, tt)", fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc/ib_vs_load.png"
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
