# ----------------------------------------------------------------------------
# ring_top.py    top of the drawn ring's tuning range
# ----------------------------------------------------------------------------

import resource

import ngspice
import ring

# Only the ring is listed in the ring's own configuration, so the blocks
# around it come from the schematic netlists.
AROUND = ("build/netlist/vtoi.spice", "build/netlist/bias.spice", "build/netlist/phase_buffer.spice")


def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    frequency, ring_current, _ = ring.sweep("ring_top", [(0, ring.VCTRL_HIGH)], AROUND)[0]
    print(f"high_mhz = {frequency:.1f}")
    print(f"ring_ma = {1e3 * ring_current:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.1f}")


if __name__ == "__main__":
    ngspice.bench(main)
