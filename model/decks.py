"""The model bench's decks: its blocks, and one column on transistors at nine levels."""

import os
from pathlib import Path

from . import sequence
from .spice import header

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
PHASES = ROOT / "build" / "model_phases.inc"

# sequencer lines that reach the phase driver as s_NAME
LOGIC_LINES = ["busen_o", "busen_e", "inprst_o", "inprst_e", "rdrst_o", "rdrst_e", "rdsig_o", "rdsig_e",
               "bank", "clamp", "samp_ro", "samp_so", "samp_re", "samp_se"]
SAMPLE_LEVELS = [1.2, 1.45, 1.7, 1.95, 2.2]
# the hold capacitor: the middle column's input current on a ramp with its reset sample closed,
# less that on a ramp with every sample open
RAMP_COLUMN = 3
RAMP_V = 0.2
RAMP_NS = 100
# the read block's pixels: the reset level of the nine-level read against four signal levels,
# then a dark pixel at a lower reset level for the slopes of the slot-b offset and the clamp step
READ_PAIRS = [(2.2, 1.2), (2.2, 1.45), (2.2, 1.7), (2.2, 2.2), (1.7, 1.7)]
FIRST_READ_NS = 1000
READ_NS = 1000
# each read's bank is charged while the other bank is read, from the one input, relative to the
# read's bus enable. The input never moves between a read's reset hold measure and the end of its
# signal read, because the step couples into the held levels through the open bootstraps.
INPUT_RESET_NS = (-580, -560)
CHARGE_RESET_NS = (-540, -400)
INPUT_SIGNAL_NS = (-380, -360)
CHARGE_SIGNAL_NS = (-340, -230)
# token clocked in once after reset, and held
TOKEN = {"rst_n": "pwl(0 0 5n 0 6n {hi})", "tok_d": "{hi}", "tok_clk": "pwl(0 0 10n 0 11n {hi} 30n {hi} 31n 0)"}
# the nine input levels of the column on transistors, each a dark-to-signal pixel from 2.2 V
COLUMN_RESET = 2.2
COLUMN_LEVELS = [1.2 + 0.125 * index for index in range(9)]


def vlogic():
    return float(os.environ.get("SIGNOFF_VLOGIC", "1.8"))


def merged(intervals):
    """Touching or overlapping high intervals as one."""
    result = []
    for begin, end in sorted(intervals):
        if result and begin <= result[-1][1] + 2:
            result[-1] = (result[-1][0], max(result[-1][1], end))
        else:
            result.append((begin, end))
    return result


def logic_sources(highs, direct=None):
    """50 ohm sources for every sequencer line, high over the given intervals."""
    lines = [".param hi={vlogic}"]
    for name in LOGIC_LINES:
        shape = sequence.pwl(merged(highs.get(name, []))) if highs.get(name) else "pwl(0n 0)"
        lines += [f"v{name} {name}_src 0 {shape}", f"r{name} {name}_src s_{name} 50"]
    for name, level in (direct or {}).items():
        lines += [f"v{name} {name}_src 0 {level}", f"r{name} {name}_src {name} 50"]
    return lines


def read_schedule(window):
    """Line intervals for the read block, read k's bus enable rising at FIRST_READ_NS + k READ_NS.

    Reads alternate between the odd bank (bank high) and the even bank, and each read's bank is
    charged in the span before it, while the other bank is read."""
    highs = {name: [] for name in LOGIC_LINES}
    starts = [FIRST_READ_NS + READ_NS * index for index in range(len(READ_PAIRS))]
    for index, start in enumerate(starts):
        for name in ("inprst_o", "rdrst_o", "busen_o", "rdsig_o", "clamp"):
            highs[name] += [(start + begin, start + end) for begin, end in window[name]]
        bank = "o" if index % 2 == 0 else "e"
        if bank == "o":
            highs["bank"].append((start - 350, start + 450))
        highs[f"samp_r{bank}"].append((start + CHARGE_RESET_NS[0], start + CHARGE_RESET_NS[1]))
        highs[f"samp_s{bank}"].append((start + CHARGE_SIGNAL_NS[0], start + CHARGE_SIGNAL_NS[1]))
    return highs, starts


def input_source(starts):
    """The pga output through 1 kohm: each read's reset level, then its signal level, ahead of it."""
    points = [f"0n {READ_PAIRS[0][0]}"]
    level = READ_PAIRS[0][0]
    for (reset, signal), start in zip(READ_PAIRS, starts):
        for (begin, end), target in ((INPUT_RESET_NS, reset), (INPUT_SIGNAL_NS, signal)):
            points += [f"{start + begin:g}n {level}", f"{start + end:g}n {target}"]
            level = target
    return [f"vpga pga 0 pwl({' '.join(points)})", "rpga pga in 1k"]


def read_deck(window):
    highs, starts = read_schedule(window)
    stop = starts[-1] + 450
    measures = []
    for index, start in enumerate(starts):
        bank = "o" if index % 2 == 0 else "e"
        measures += [
            f"meas tran hold_reset{index} find v(xcolumn.hold_r{bank}) at={start - 201}n",
            f"meas tran hold_signal{index} find v(xcolumn.hold_s{bank}) at={start + 199}n",
            f"meas tran far_reset{index} find v(far) at={start + 199}n",
            f"meas tran far_signal{index} find v(far) at={start + 399.5}n",
            f"meas tran sampled{index} find v(cds_out) at={start + 399.5}n",
        ]
    holds = " ".join(f"xcolumn.hold_{name}" for name in ("ro", "so", "re", "se"))
    return "\n".join([
        "model block: the read path from the hold capacitors through the bus to the sampler",
        *header(),
        *logic_sources(highs, TOKEN),
        *input_source(starts),
        f'.include "{BENCHES}/model_read.inc"',
        ".control",
        f"save far cds_out vclamp {holds} vsampling_ramp#branch",
        f"tran 0.1n {stop}n 0 10n",
        *measures,
        "meas tran vclamp_level find v(vclamp) at=900n",
        "meas tran sampling_amps find i(vsampling_ramp) at=500n",
        ".endc",
        ".end",
    ]) + "\n", starts


def sample_inputs(sampled):
    """The five dark levels through 1 kohm, the middle one ramped with its reset sample closed
    and again with every sample open, and back at its level before the next sample."""
    first, second = sampled
    end = first[1]
    if second[0] - end < 190 or end - first[0] < 500:
        raise sequence.BadPhases("the sampling phases leave no room for the capacitance ramps")
    lines = []
    for index, level in enumerate(SAMPLE_LEVELS, 1):
        shape = f"{level}"
        if index == RAMP_COLUMN:
            low, high = level - RAMP_V, level + RAMP_V
            shape = (f"pwl(0 {low} {end - 450:g}n {low} {end - 450 + RAMP_NS:g}n {level} {end + 50:g}n {level} "
                     f"{end + 50 + RAMP_NS:g}n {high} {end + 160:g}n {high} {end + 180:g}n {level})")
        lines += [f"vin{index} in{index}_src 0 {shape}", f"rin{index} in{index}_src in{index} 1k"]
    ramps = {"ramp_closed": end - 360, "ramp_open": end + 140}
    return lines, ramps


def sample_times(lines):
    """The odd bank's first reset and signal samples, and the time at which the holds are read."""
    if not lines.get("samp_ro") or not lines.get("samp_so"):
        raise sequence.BadPhases("the include samples no odd bank")
    sampled = (lines["samp_ro"][0], lines["samp_so"][0])
    held_at = sampled[1][1] + 100
    token = lines.get("tok_d")
    if token and token[0][0] < held_at:
        raise sequence.BadPhases(f"the token rises at {token[0][0]:g} ns, before the holds are read")
    return sampled, held_at


def sample_deck():
    sampled, held_at = sample_times(sequence.highs(PHASES.read_text()))
    inputs, ramps = sample_inputs(sampled)
    measures = []
    for index in range(1, len(SAMPLE_LEVELS) + 1):
        measures += [f"meas tran hold_reset{index} find v(xcol{index}.hold_ro) at={held_at:g}n",
                     f"meas tran hold_signal{index} find v(xcol{index}.hold_so) at={held_at:g}n"]
    measures += [f"meas tran {name}_amps find i(vin{RAMP_COLUMN}) at={at:g}n" for name, at in ramps.items()]
    saved = " ".join(f"xcol{index}.hold_ro xcol{index}.hold_so" for index in range(1, len(SAMPLE_LEVELS) + 1))
    return "\n".join([
        "model block: one bank's bootstrapped switches of five columns at five dark levels",
        *header(),
        f'.include "{PHASES}"',
        *inputs,
        f'.include "{BENCHES}/model_sample.inc"',
        ".control",
        f"save {saved} vin{RAMP_COLUMN}#branch",
        f"tran 0.1n {held_at:g}n 0 10n",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def settle_deck():
    return "\n".join([
        "model block: the far end's steps with the dual and the single loop",
        *header(),
        ".param dual=1",
        f'.include "{BENCHES}/settle.inc"',
        ".control",
        "wrdata settle_dual.txt v(far)",
        "echo \"settle_dual_ns = $&worst_ns\"",
        "echo \"step_dual_v = $&step\"",
        "alterparam dual=0",
        "reset",
        # without a largest step ngspice would hold the single loop to the 0.1 ns print step
        "tran 0.1n 1200n 0 0.5n",
        "wrdata settle_single.txt v(far)",
        ".endc",
        ".end",
    ]) + "\n"


def column_deck():
    half = vlogic() / 2
    measures = []
    for index in range(1, len(COLUMN_LEVELS) + 1):
        measures += [f"meas tran column{index} find v(cds_out) when v(ovalid)={half:g} fall={index}",
                     f"meas tran column_far{index} find v(far) when v(ovalid)={half:g} fall={index}"]
    return "\n".join([
        "model check: column 1 on transistors at nine input levels, one a line",
        *header(),
        f'.include "{PHASES}"',
        f'.include "{BENCHES}/readout.inc"',
        ".control",
        "save cds_out ovalid far",
        "tran 10n $read_stop 0 20n",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"
