# ----------------------------------------------------------------------------
# circuit.py    ring start state and loads shared by the benches
# ----------------------------------------------------------------------------

PHASES = ("p0", "n1", "p2", "n3", "n0", "p1", "n2", "p3")     # lag order, 45 degrees apart
PLATES = tuple(f"{side}{stage}_b{bit}" for side in "pn" for stage in range(4) for bit in range(5))


def samplers():
    # StrongARM clock input and 40 fF of wire on every phase
    return "\n".join(
        f"xtail{k} vss_s clk{k} vss_s vss_s sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
        f"xpre{k}a vdd_s clk{k} vdd_s vdd_s sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
        f"xpre{k}b vdd_s clk{k} vdd_s vdd_s sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
        f"cwire{k} clk{k} 0 40f" for k in range(8)) + "\nvsamp vdd_s 0 {vdd}\nvsampgnd vss_s 0 0"


# ----------------------------------------------------------------------------
# Ring start
# ----------------------------------------------------------------------------
# An open band switch leaves its capacitor plate floating. Started from the
# operating point, the plate swings below ground with the node, the switch's
# drain junction rectifies it, and the plate charges for microseconds while
# the ring speeds up by about 0.4 %. Every deck therefore starts the open
# plates at their node's level.

def start_state(band, polarity, vdd):
    # Ring nodes start at the levels of one half period, which no static
    # state satisfies, so a transition runs round the ring from the first
    # step. Open bank plates start at their node's level, the level that
    # they settle to, and closed ones at ground.
    high = {"p0", "n1", "p2", "n3"} if polarity > 0 else {"n0", "p1", "n2", "p3"}
    nodes = {node: vdd if node in high else 0.0 for node in PHASES}
    plates = {node: 0.0 if (band >> int(node[-1])) & 1 else nodes[node.split("_")[0]]
              for node in PLATES}
    return {**nodes, **plates}


def start_conditions(levels, top):
    # ring nodes belong to the level above the ring, plates to the ring
    return ".ic " + " ".join(
        f"v({top}{'' if node in PHASES else 'xring.'}{node})={level:.4f}"
        for node, level in levels.items())
