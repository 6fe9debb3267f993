"""The model bench: block simulations at one corner, the fit, the prediction against supply, and
the transistor read of the critical column at the same corner.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD
and SIGNOFF_CORNER set. Prints 'name = number' figures and exits non-zero when a simulation or
the fit fails."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, fit, params, predict, spice
from .split import ReadPath

ROOT = Path(__file__).resolve().parent.parent
OFFSET_RANGE = 0.048
OFFSET_STEPS = 6

# sense timing of both reads, appended to the read bench's own measures
READ_TIMING = """
meas tran model_supply find v(vdd) at=1n
let model_half = model_supply / 2
meas tran model_wl_one when v(wl15)=$&model_half rise=2
meas tran model_wl_zero when v(wl15)=$&model_half rise=4
meas tran model_sae_one when v(sae)=$&model_half rise=1
meas tran model_sae_zero when v(sae)=$&model_half rise=2
let sae_after_wl_one = model_sae_one - model_wl_one
let sae_after_wl_zero = model_sae_zero - model_wl_zero
print sae_after_wl_one sae_after_wl_zero
"""


def sampled_offsets(header, netlist, folder, supply, c_bitline):
    """Offset of each sampled amplifier by bisection on the split: the split at which its
    decision turns from bl low to blb low. The same seed draws the same mismatch in every run."""
    count = blocks.AMPLIFIER_SAMPLES
    output = spice.run(blocks.offset_deck(header, netlist, supply, c_bitline, count, OFFSET_RANGE, OFFSET_STEPS),
                       folder, "offset")
    found = spice.values(output, "offset_")
    if found.get("unresolved") != 0:
        raise spice.SimulationError(f"offset: {found.get('unresolved', 'an unknown number of')} decisions did not resolve")
    try:
        low = np.array([found[f"low_{index}"] for index in range(count)])
        high = np.array([found[f"high_{index}"] for index in range(count)])
    except KeyError as error:
        raise spice.SimulationError(f"offset: interval {error} not printed") from error
    # a copy whose interval still touches an end of the range was never decided inside it
    if np.any(low <= -OFFSET_RANGE) or np.any(high >= OFFSET_RANGE):
        raise spice.SimulationError(f"an amplifier offset lies beyond {OFFSET_RANGE * 1000:.0f} mV")
    return (low + high) / 2


def noise_sigma(folder, supply):
    """Input-referred noise integrated over the noise bandwidth of the bl-to-latch gain,
    pi/2 times its -3 dB frequency (single-pole equivalent)."""
    density = np.array(spice.table(f"{folder}/noise_{supply:.3f}.txt", 1))
    gain = np.array(spice.table(f"{folder}/gain_{supply:.3f}.txt", 1))
    frequency, magnitude = gain[:, 0], gain[:, 1]
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise spice.SimulationError(f"noise at {supply} V: no -3 dB point of the gain between 1 MHz and 10 GHz")
    first = below[0]
    # magnitude falls through the -3 dB level between the points first-1 and first
    corner = float(np.interp(magnitude[0] / np.sqrt(2), magnitude[[first, first - 1]], frequency[[first, first - 1]]))
    band = np.pi / 2 * corner
    inside = density[:, 0] <= band
    return float(np.sqrt(np.trapezoid(density[inside, 1] ** 2, density[inside, 0])))


def transistor_read(header, netlist, folder):
    """The read bench itself at nominal devices, on the same netlist: split at sae and at done,
    and the time from the word line's half swing to sae's on both reads."""
    netlist_text = Path(netlist).read_text()
    lines = (ROOT / "benches" / "read.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if not line.lower().startswith(".include"))
    if blocks.drawn_column(netlist_text):
        body = re.sub(r"xcolumn\.xcell(\d+)\.(qb?)\b", r"xcolumn.xcell\1_\2", body)
    end = body.lower().rfind(".endc")
    if end < 0:
        raise spice.SimulationError("read bench: no control section")
    body = body[:end] + READ_TIMING.lstrip("\n") + body[end:]
    deck = blocks.opening("read of word 15, transistors", header, netlist) + body + "\n"
    output = spice.run(deck, folder, "read")
    found = spice.values(output, "")
    for name in ("split_mv", "split_detector_mv", "split_zero_mv", "split_one_mv", "bit_errors",
                 "sae_after_wl_one", "sae_after_wl_zero"):
        if name not in found:
            raise spice.SimulationError(f"read: {name} not printed")
    return found


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    supplies = blocks.supplies(corner_vdd)

    # nominal currents and detector threshold
    spice.run(blocks.static_deck(header, netlist, corner_vdd), folder, "static_nominal")
    nominal = {supply: fit.nominal_tables(folder, supply) for supply in supplies}
    trips = {fit.tag(supply): nominal[supply][3] for supply in supplies}

    # sampled cells and replicas
    mismatch_header = folder / "header_mismatch.spice"
    mismatch_header.write_text(blocks.mismatch_header(Path(header).read_text()))
    spice.run(blocks.cell_sample_deck(mismatch_header.name, netlist, corner_vdd), folder, "cells_sampled")
    spice.run(blocks.replica_sample_deck(mismatch_header.name, netlist, corner_vdd, trips), folder, "replicas_sampled")

    # capacitances at each line's own read current
    bitline_amps = {fit.tag(supply): float(nominal[supply][0](supply, supply)) for supply in supplies}
    spice.run(blocks.bitline_deck(header, netlist, corner_vdd, bitline_amps), folder, "bitline")
    c_bitlines = {supply: fit.bitline(folder, supply, bitline_amps[fit.tag(supply)]) for supply in supplies}
    replica_amps = float(nominal[corner_vdd][2](corner_vdd, corner_vdd))
    spice.run(blocks.replica_line_deck(header, netlist, corner_vdd, replica_amps), folder, "replica_line")
    c_replica = fit.replica_line(folder, corner_vdd, replica_amps)

    # edges of the read bench's own read after a write at the corner's supply, and of reads at the
    # other supplies, whose cycle stretches as a gate delay, C V / I, with the cell's current; a
    # run too short for an edge is repeated once, three times as long
    reference = nominal[corner_vdd][0](corner_vdd, corner_vdd)
    pace = {fit.tag(supply): max(1.0, float(reference / nominal[supply][0](supply, supply)) * supply / corner_vdd)
            for supply in supplies}
    timing = {}
    for index, (schedule, stop) in enumerate(blocks.timing_schedules(corner_vdd, pace)):
        name = f"timing_{index}"
        try:
            output = spice.run(blocks.timing_deck(header, netlist, trips, schedule, stop), folder, name)
        except spice.SimulationError:
            longer = {key: value * 3.0 for key, value in pace.items()}
            schedule, stop = blocks.timing_schedules(corner_vdd, longer)[index]
            output = spice.run(blocks.timing_deck(header, netlist, trips, schedule, stop), folder, f"{name}_long")
        timing.update(spice.values(output, "timing_"))
    edges = {supply: fit.edges(timing, supply) for supply in supplies}

    # sense amplifier offset and noise
    c_read = c_bitlines[corner_vdd](corner_vdd * 0.75)
    offsets = sampled_offsets(mismatch_header.name, netlist, folder, corner_vdd, c_read)
    offset_sigma = float(np.std(offsets, ddof=1))
    spice.run(blocks.noise_deck(header, netlist, corner_vdd), folder, "noise")

    entries = {}
    for supply in supplies:
        left, right, replica, trip = nominal[supply]
        found = edges[supply]
        read_path = ReadPath(supply, left, replica, c_bitlines[supply], c_replica, trip, found["word_line"],
                             found["replica_word_line"], found["t_d"], found["start"], found["replica_start"],
                             found["high_cross"], found["high_done"], found["high_sense"])
        entries[supply] = {"path": read_path, "cell_right": right, "detector_delay": found["detector_delay"],
                           "mismatch": fit.sampled_spread(folder, supply),
                           "noise": noise_sigma(folder, supply)}
    parameter_file = folder / "model_parameters.json"
    params.save(parameter_file, corner, corner_vdd, offset_sigma, entries)

    # the model runs from its parameter file alone
    _, offset_sigma, loaded = params.load(parameter_file)
    predictions = {supply: predict.predict(loaded[supply], offset_sigma) for supply in sorted(loaded)}
    read = transistor_read(header, netlist, folder)

    own_supply = min(loaded, key=lambda supply: abs(supply - corner_vdd))
    here = predictions[own_supply]
    model_mv = here.split * 1000
    transistor_mv = read["split_mv"]
    # sae after the word line's half swing, on the read that gives the bench's split
    sae_model_ps = (here.t_sense - loaded[own_supply]["path"].word_line.t50) * 1e12
    side = "zero" if read["split_zero_mv"] <= read["split_one_mv"] else "one"
    sae_transistor_ps = read[f"sae_after_wl_{side}"] * 1e12
    figures = {
        "split_model_mv": model_mv,
        "split_transistor_mv": transistor_mv,
        "split_error_pct": abs(model_mv - transistor_mv) / transistor_mv * 100,
        "sae_time_model_ps": sae_model_ps,
        "sae_time_transistor_ps": sae_transistor_ps,
        "sae_time_error_ps": sae_model_ps - sae_transistor_ps,
        "replica_cross_error_ps": (here.t_cross - edges[own_supply]["cross"]) * 1e12,
        "split_detector_model_mv": here.split_detector * 1000,
        "split_done_model_mv": here.split_done * 1000,
        "split_detector_transistor_mv": read["split_detector_mv"],
        "split_sigma_mv": here.sigma_split * 1000,
        "offset_sigma_mv": offset_sigma * 1000,
        "noise_estimate_mv": here.sigma_noise * 1000,
        "margin_sigmas": here.margin_sigmas,
        "bit_failure": here.bit_failure,
        "macro_failure": here.macro_failure,
        "transistor_bit_errors": read["bit_errors"],
    }
    for supply, prediction in predictions.items():
        key = f"{supply:.2f}".replace(".", "v")
        figures[f"split_mv_{key}"] = prediction.split * 1000
        figures[f"macro_failure_{key}"] = prediction.macro_failure
    (folder / "model_results.json").write_text(json.dumps(
        {"corner": corner, "corner_vdd": corner_vdd, "figures": figures, "offsets_mv": list(offsets * 1000),
         "predictions": [vars(prediction) for prediction in predictions.values()]}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, params.ParameterError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
