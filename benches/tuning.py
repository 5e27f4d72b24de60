# ----------------------------------------------------------------------------
# tuning.py    ring frequency over every band and vctrl
# ----------------------------------------------------------------------------

import pathlib
import resource

import numpy as np

import ngspice
import ring

VCTRL = (0.5, 0.7, 0.9, 1.1, 1.3)


def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    cases = [(band, vctrl) for band in range(ring.BANDS) for vctrl in VCTRL]
    results = ring.sweep("tuning", cases)

    # table for the plot
    folder = pathlib.Path(ngspice.environment()["SIGNOFF_DIR"])
    table = np.column_stack((np.array(cases), results))
    np.savetxt(folder / "tuning.csv", table, fmt=("%d", "%.2f", "%.3f", "%.6e", "%.6e"),
               delimiter=",", header="band,vctrl_v,frequency_mhz,ring_a,buffer_a", comments="")

    frequency = results[:, 0].reshape(ring.BANDS, len(VCTRL))
    low, high = frequency[:, 0], frequency[:, -1]
    print(f"low_mhz = {frequency.min():.1f}")
    print(f"high_mhz = {frequency.max():.1f}")
    print(f"overlap_pct = {ring.overlap_pct(low, high):.2f}")
    print(f"monotonic = {int(np.all(np.diff(frequency, axis=1) > 0))}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.1f}")


if __name__ == "__main__":
    ngspice.bench(main)
