"""The model bench: block simulations at the run's corner, the fit, and the check against one
column on transistors at nine input levels. Run by signoff as the command of the bench model."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import channel, decks, fit, sequence
from .parameters import CENTRE_FAR, CENTRE_HOLD, Parameters
from .spice import ERROR, SimulationFailed, run, value, values, waveform

CODE = 32
# from the bus enable to the clamp's opening, and from the signal read to ovalid's fall
SLOT_A_NS = 195
SLOT_B_NS = 185


def sample_block(folder):
    log = run(folder, "sample", decks.sample_deck())
    levels = np.array(decks.SAMPLE_LEVELS)
    count = len(levels)
    resets = values(log, [f"hold_reset{index}" for index in range(1, count + 1)])
    signals = values(log, [f"hold_signal{index}" for index in range(1, count + 1)])
    reset_fit, reset_worst = fit.polynomial(levels, resets - levels, 2, CENTRE_HOLD)
    signal_fit, signal_worst = fit.polynomial(levels, signals - levels, 2, CENTRE_HOLD)
    hold_farads = fit.ramp_farads(value(log, "ramp_closed_amps"), value(log, "ramp_open_amps"),
                                  decks.RAMP_V / (decks.RAMP_NS * 1e-9))
    return reset_fit, signal_fit, max(reset_worst, signal_worst), hold_farads


def read_block(folder, window):
    text, starts = decks.read_deck(window)
    log = run(folder, "read", text)
    count = len(starts)
    hold_reset = values(log, [f"hold_reset{index}" for index in range(count)])
    hold_signal = values(log, [f"hold_signal{index}" for index in range(count)])
    far_reset = values(log, [f"far_reset{index}" for index in range(count)])
    far_signal = values(log, [f"far_signal{index}" for index in range(count)])
    output = values(log, [f"sampled{index}" for index in range(count)])
    follower, offset, follower_worst = fit.reads(
        np.concatenate([hold_reset, hold_signal]), np.concatenate([far_reset, far_signal]),
        np.concatenate([np.zeros(count), np.ones(count)]), np.concatenate([far_reset, far_reset]),
        CENTRE_HOLD, CENTRE_FAR)
    nominal = float(channel.vclamp(CODE, Parameters.refn, Parameters.refp))
    step, sampler_gain, sampler_worst = fit.sampler(far_reset, far_signal, output - nominal, CENTRE_FAR)
    return {
        "follower": follower, "signal_offset": offset, "clamp_step": step, "sampler_gain": sampler_gain,
        "sampling_farads": fit.ramp_farads(value(log, "sampling_amps"), 0.0, 1e6),
        "vclamp": value(log, "vclamp_level"), "worst": max(follower_worst, sampler_worst),
    }


def settle_block(folder):
    log = run(folder, "settle", decks.settle_deck())
    fitted, misfit = {}, 0.0
    for loop in ("dual", "single"):
        time, level = waveform(Path(folder) / f"settle_{loop}.txt")
        low, high, last = (float(np.interp(at, time, level)) for at in (395e-9, 795e-9, 1195e-9))
        for edge, piece in (("rise", (400e-9, 795e-9, low, high)), ("fall", (800e-9, 1195e-9, high, last))):
            fitted[f"settle_{loop}_{edge}"], edge_misfit = fit.settling(fit.step_pieces(time, level, [piece]))
            misfit = max(misfit, edge_misfit)
    return fitted, misfit, value(log, "settle_dual_ns")


def start_column(folder):
    deck = Path(folder) / "column.sp"
    deck.write_text(decks.column_deck())
    handle = open(Path(folder) / "column.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return process, handle


def finish_column(folder, process, handle):
    try:
        code = process.wait(timeout=1800)
    except subprocess.TimeoutExpired:
        process.kill()
        raise SimulationFailed("the column on transistors ran over 1800 s") from None
    finally:
        handle.close()
    log = (Path(folder) / "column.log").read_text()
    if code != 0:
        raise SimulationFailed(f"ngspice exited with {code} on the column; see {folder}/column.log")
    if ERROR.search(log):
        raise SimulationFailed("ngspice reported an error or a failed measure on the column")
    return values(log, [f"column{index}" for index in range(1, len(decks.COLUMN_LEVELS) + 1)])


def predict(parameters, reset, levels):
    """The nine pixels of the column check, as the model gives them, with what settling leaves."""
    p = parameters
    far_r = channel.far_reset(channel.held(reset, p.pedestal_reset), p.follower)
    far_s = channel.far_signal(channel.held(levels, p.pedestal_signal), far_r, p.follower, p.signal_offset)
    previous = np.concatenate([[far_r], far_s[:-1]])
    left_reset = channel.remaining(SLOT_A_NS * 1e-9, far_r - previous, p.settle_dual_rise, p.settle_dual_fall)
    left_signal = channel.remaining(SLOT_B_NS * 1e-9, far_s - far_r, p.settle_dual_rise, p.settle_dual_fall)
    return channel.cds_out(reset, levels, CODE, p, left_reset, left_signal)


def report(parameters, measured, predicted, extra, kelvin):
    p = parameters
    errors = (predicted - measured) * 1e3
    gain = channel.gain(p)
    lines = [f"model_err_mv = {np.max(np.abs(errors)):.4f}"]
    lines += [f"model_err{index}_mv = {error:+.4f}" for index, error in enumerate(errors, 1)]
    lines += [
        f"transistor_black_mv = {(measured[-1] - 2.0) * 1e3:+.4f}",
        f"model_black_mv = {(predicted[-1] - 2.0) * 1e3:+.4f}",
        f"model_gain = {gain:.5f}",
        f"model_pedestal_reset_mv = {p.pedestal_reset[0] * 1e3:+.4f}",
        f"model_pedestal_signal_mv = {p.pedestal_signal[0] * 1e3:+.4f}",
        f"model_pedestal_slope = {p.pedestal_signal[1]:+.6f}",
        f"model_pedestal_square = {p.pedestal_signal[2]:+.6f}",
        f"model_follower_offset_mv = {(p.follower[0] - CENTRE_HOLD) * 1e3:+.4f}",
        f"model_follower_gain = {p.follower[1]:.5f}",
        f"model_follower_square = {p.follower[2]:+.6f}",
        f"model_slot_b_offset_mv = {p.signal_offset[0] * 1e3:+.4f}",
        f"model_slot_b_slope = {p.signal_offset[1]:+.6f}",
        f"model_clamp_step_mv = {p.clamp_step[0] * 1e3:+.4f}",
        f"model_clamp_slope = {p.clamp_step[1]:+.6f}",
        f"model_sampler_gain = {p.sampler_gain[0]:.5f}",
        f"model_sampler_square = {p.sampler_gain[1]:+.6f}",
        f"model_vclamp_err_mv = {(extra['vclamp'] - 2.0) * 1e3:+.4f}",
        f"model_hold_pf = {p.hold_farads * 1e12:.4f}",
        f"model_sampling_pf = {p.sampling_farads * 1e12:.4f}",
        f"model_ktc_uv = {channel.ktc_input_referred(p.hold_farads, p.sampling_farads, gain, p.sampler_gain[0], kelvin) * 1e6:.2f}",
    ]
    for name in ("settle_dual_rise", "settle_dual_fall", "settle_single_rise", "settle_single_fall"):
        settling = getattr(p, name)
        lines += [f"model_{name}_ns = {fit.settle_time_ns(settling):.2f}",
                  f"model_{name}_ring_tau_ns = {settling.ring_tau * 1e9:.3f}",
                  f"model_{name}_ring_mhz = {settling.ring_hz * 1e-6:.3f}",
                  f"model_{name}_tail_tau_ns = {settling.tail_tau * 1e9:.3f}"]
    lines += [f"settle_bench_dual_ns = {extra['settle_ns']:.2f}",
              f"model_fit_worst_mv = {extra['worst'] * 1e3:.4f}",
              f"model_settle_misfit = {extra['misfit']:.4f}"]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    try:
        if not decks.PHASES.exists():
            raise SimulationFailed(f"{decks.PHASES} is missing; run make build")
        window = sequence.load(decks.PHASES)
        # the column on transistors is the longest run: it goes alongside the blocks
        process, handle = start_column(folder)
        try:
            pedestal_reset, pedestal_signal, pedestal_worst, hold_farads = sample_block(folder)
            read = read_block(folder, window)
            settling, misfit, settle_ns = settle_block(folder)
        except BaseException:
            process.kill()
            handle.close()
            raise
        measured = finish_column(folder, process, handle)
    except (SimulationFailed, fit.BadFit, sequence.BadPhases, OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1

    parameters = Parameters(pedestal_reset=pedestal_reset, pedestal_signal=pedestal_signal,
                            follower=read["follower"], signal_offset=read["signal_offset"],
                            clamp_step=read["clamp_step"], sampler_gain=read["sampler_gain"],
                            hold_farads=hold_farads, sampling_farads=read["sampling_farads"], **settling)
    (folder / "model_parameters.json").write_text(json.dumps(parameters.as_dict(), indent=1) + "\n")
    predicted = predict(parameters, decks.COLUMN_RESET, np.array(decks.COLUMN_LEVELS))
    extra = {"vclamp": read["vclamp"], "settle_ns": settle_ns, "misfit": misfit,
             "worst": max(pedestal_worst, read["worst"])}
    print("\n".join(report(parameters, measured, predicted, extra, kelvin)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
