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
# the read block's pixels: the reset level of the nine-level read against four signal levels,
# then a dark pixel at a lower reset level for the slopes of the slot-b offset and the clamp step
READ_PAIRS = [(2.2, 1.2), (2.2, 1.45), (2.2, 1.7), (2.2, 2.2), (1.7, 1.7)]
FIRST_READ_NS = 1000
READ_NS = 800
CHARGE_NS = (-390, -250)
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

    Reads alternate between the odd bank (bank high) and the even bank; the bank not being read
    is charged early in each pre-selection, while inp is held at REFN."""
    highs = {name: [] for name in LOGIC_LINES}
    starts = [FIRST_READ_NS + READ_NS * index for index in range(len(READ_PAIRS))]
    for index, start in enumerate(starts):
        for name, source in (("inprst_o", "inprst_o"), ("rdrst_o", "rdrst_o"), ("busen_o", "busen_o"),
                             ("rdsig_o", "rdsig_o"), ("clamp", "clamp")):
            highs[name] += [(start + begin, start + end) for begin, end in window[source]]
        if index % 2 == 0:
            highs["bank"].append((start - 350, start + 450))
        if index + 1 < len(starts):
            bank = "e" if index % 2 == 0 else "o"
            highs[f"samp_r{bank}"].append((start + CHARGE_NS[0], start + CHARGE_NS[1]))
            highs[f"samp_s{bank}"].append((start + CHARGE_NS[0], start + CHARGE_NS[1]))
    highs["samp_ro"].insert(0, (200, 500))
    highs["samp_so"].insert(0, (200, 500))
    return highs, starts


def input_sources(starts):
    """Each capacitor's own input through 1 kohm, moved to its next level once its last read ends."""
    lines = []
    for bank in ("o", "e"):
        for kind, position in (("r", 0), ("s", 1)):
            reads = [index for index in range(len(READ_PAIRS)) if (index % 2 == 0) == (bank == "o")]
            level = READ_PAIRS[reads[0]][position]
            points = [f"0n {level}"]
            for index in reads[1:]:
                move = starts[index - 1] - 395
                points += [f"{move:g}n {level}", f"{move + 5:g}n {READ_PAIRS[index][position]}"]
                level = READ_PAIRS[index][position]
            name = f"in_{kind}{bank}"
            lines += [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} 1k"]
    return lines


def read_deck(window):
    highs, starts = read_schedule(window)
    stop = starts[-1] + 450
    measures = []
    for index, start in enumerate(starts):
        bank = "o" if index % 2 == 0 else "e"
        measures += [
            f"meas tran hold_reset{index} find v(hold_r{bank}) at={start - 201}n",
            f"meas tran hold_signal{index} find v(hold_s{bank}) at={start + 199}n",
            f"meas tran far_reset{index} find v(far) at={start + 199}n",
            f"meas tran far_signal{index} find v(far) at={start + 399.5}n",
            f"meas tran sampled{index} find v(cds_out) at={start + 399.5}n",
        ]
    return "\n".join([
        "model block: the read path from the hold capacitors through the bus to the sampler",
        *header(),
        *logic_sources(highs, {"rst_n": "{vlogic}", "tok_clk": "0"}),
        *input_sources(starts),
        f'.include "{BENCHES}/model_read.inc"',
        ".control",
        "save far cds_out vclamp hold_ro hold_so hold_re hold_se vhold_sense#branch vsampling_sense#branch",
        f"tran 0.1n {stop}n 0 10n",
        *measures,
        "meas tran vclamp_level find v(vclamp) at=900n",
        "meas tran hold_amps find i(vhold_sense) at=500n",
        "meas tran sampling_amps find i(vsampling_sense) at=500n",
        ".endc",
        ".end",
    ]) + "\n", starts


def sample_deck():
    text = PHASES.read_text()
    lines = sequence.highs(text)
    held_at = lines["samp_so"][0][1] + 100
    measures = []
    for index in range(1, len(SAMPLE_LEVELS) + 1):
        measures += [f"meas tran hold_reset{index} find v(hold_r{index}) at={held_at:g}n",
                     f"meas tran hold_signal{index} find v(hold_s{index}) at={held_at:g}n"]
    return "\n".join([
        "model block: one bank's bootstrapped switches at five dark levels",
        *header(),
        f'.include "{PHASES}"',
        f'.include "{BENCHES}/model_sample.inc"',
        ".control",
        "save " + " ".join(f"hold_r{index} hold_s{index}" for index in range(1, len(SAMPLE_LEVELS) + 1)),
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
        "tran 0.1n 1200n",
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
