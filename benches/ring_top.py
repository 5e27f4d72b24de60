# ----------------------------------------------------------------------------
# ring_top.py    top of the drawn ring's tuning range
# ----------------------------------------------------------------------------

import pathlib
import resource

import ngspice
import ring

# Only the ring is listed in the ring's own configuration, so the blocks
# around it come from the schematic netlists.
AROUND = ("build/netlist/vtoi.spice", "build/netlist/bias.spice", "build/netlist/phase_buffer.spice")


def main():
    env = ngspice.environment()
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # fastest band at the top of the control window, as the ring bench runs it
    control = ring.control([(0, ring.VCTRL_HIGH)])
    ngspice.run("ring_top", ring.circuit(ngspice.supply()), control, AROUND)
    table = ngspice.read_table(pathlib.Path(env["SIGNOFF_DIR"]) / "case0.dat")
    frequency, ring_current, _ = ring.measure_case(table)

    print(f"high_mhz = {frequency:.1f}")
    print(f"ring_ma = {1e3 * ring_current:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.1f}")


if __name__ == "__main__":
    ngspice.bench(main)
