import subprocess
from pathlib import Path

PORT_NETWORK = Path(__file__).resolve().parent.parent / "benches" / "port_network.inc"


def port_network(source, **values):
    """The 50 ohm port and the off-chip network from a source node to rfin, from the benches' one copy.

    values (capacitance, inductance in F and H) override the parts for a sweep."""
    overrides = "".join(f" {name}={value:.6g}" for name, value in values.items())
    return f""".include {PORT_NETWORK}
xport {source} rfin wurx_port{overrides}"""


# the off-chip network with the port quiet, as every whole-chain bench sees it
QUIET_PORT = "* quiet port behind the off-chip network\n" + port_network("0")

# a deck that holds wurx_analog without wurx_top adds the top level's wire load on rfin
RFIN_LOAD = "cwrfin rfin 0 200f"

# bench reference current, with a finite output resistance
BENCH_BIAS = """iibias ibias 0 100n
ribias ibias 0 100meg"""


def clock_bursts(supply, bursts, node="clksource"):
    """Series pulse sources giving the 1 MHz clock at node in bursts of (start in s, cycles), low between them."""
    if not bursts or any(cycles < 1 for _, cycles in bursts):
        raise ValueError("no clock burst, or a burst without a cycle")
    for (start, _), (before, cycles) in zip(bursts[1:], bursts):
        if start < before + cycles * 1e-6:
            raise ValueError(f"clock burst at {start * 1e6:.6g} us starts before the one ahead ends")
    lines, below = [], "0"
    for index, (start, cycles) in enumerate(bursts):
        above = node if index == len(bursts) - 1 else f"{node}_{index + 1}"
        lines.append(f"vclk{index} {above} {below} pulse(0 {supply} {start * 1e6:.6g}u 5n 5n 495n 1u {cycles})")
        below = above
    return "\n".join(lines)


def dac_levels(code):
    """Select levels (0 or 1) of the dac switches for a signed code in LSB, replica side positive,
    the half unit as its least bit; s, r and d name the sig, replica and dump switches of each bit."""
    if code * 2 != int(code * 2):
        raise ValueError(f"code {code} is not a whole number of half LSBs")
    magnitude = int(abs(code))
    half = 1 if abs(code) > magnitude else 0
    levels = {"hs": half if code < 0 else 0, "hr": half if code > 0 else 0, "hd": 1 - half}
    for bit in range(5):
        on = magnitude >> bit & 1
        levels[f"s{bit}"] = on if code < 0 else 0
        levels[f"r{bit}"] = on if code > 0 else 0
        levels[f"d{bit}"] = 1 - on
    return levels


def pwl(points):
    """An ngspice pwl source from (time in s, value) pairs."""
    return "pwl(" + " ".join(f"{time * 1e6:.6g}u {value:.6g}" for time, value in points) + ")"


def run_ngspice(folder, name, text):
    """Write NAME.sp in folder, run it in batch and stop on any ngspice failure."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(folder / f"{name}.sp")], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed with code {done.returncode}, see {folder / f'{name}.log'}")
