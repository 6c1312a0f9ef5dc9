import os
import resource
import subprocess
import sys
from pathlib import Path
from time import process_time

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from waitwin import characterise, command, measure, model  # noqa: E402
from waitwin.blocks import BlockError  # noqa: E402
from waitwin.ngspice import FAILURES, SimulationError  # noqa: E402
from waitwin.trim import TrimCodes, TrimError  # noqa: E402

DECK = ROOT / "benches" / "agreement.sp"
# the deck's sine, clock and trim codes
AMPLITUDE = 0.68
FREQUENCY = 1.7647059e6
DELAY = 27.25e-9
CLOCK_DELAY = 2e-9
CLOCK_PERIOD = 8.3333e-9
CODES = TrimCodes(offset_a=63, gain_a=63, offset_b=-63, gain_b=0)
DISTINCT_CODES = 16
CODE_SPAN = 768
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class AgreementError(Exception):
    pass


def transistor_codes(paths, directory, temp, vdd):
    lines = characterise.deck_lines(DECK, *paths, temp, vdd)
    (directory / "agreement.sp").write_text("\n".join(lines) + "\n")
    (directory / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    with open(directory / "agreement.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", "agreement.sp"], cwd=directory, stdout=log,
                                  stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise AgreementError(f"ngspice exited with {finished.returncode}; see {directory / 'agreement.log'}")
    for line in (directory / "agreement.log").read_text(errors="replace").splitlines():
        if any(pattern in line.lower() for pattern in FAILURES + ("unable to open", "mismatched xspice")):
            raise AgreementError(f"ngspice reported '{line.strip()}'")
    table = measure.read_wrdata(directory / "agreement.txt")
    # each code with its own sampling instant, carried where pair_levels carries the level
    instants = [(time, channel, time) for time, channel, _ in measure.sampled_levels(table, vdd)]
    samples, paired = measure.pair_levels(measure.decode_codes(table, vdd), instants)
    return samples, nominal_edges([time for _, time in paired])


def nominal_edges(falls):
    """The rising edge of the bench clock that starts each track fall."""
    falls = np.asarray(falls, dtype=float)
    edges = CLOCK_DELAY + CLOCK_PERIOD * np.floor((falls - CLOCK_DELAY) / CLOCK_PERIOD)
    # the model adds the skew deck's clock-to-instant delay itself, so a fall far from its edge
    # means a lost or extra clock cycle, not a slow driver
    late = falls - edges
    if np.any(late > CLOCK_PERIOD / 4):
        index = int(np.argmax(late))
        raise AgreementError(f"the track fall at {falls[index] * 1e9:.3f} ns comes {late[index] * 1e9:.3f} ns after "
                             "its clock edge")
    return edges


def compare(samples, times, channel_a, channel_b):
    """Model codes at the nominal clock edges; the first code of each channel is start-up."""
    which = np.array([channel for _, channel, _ in samples])
    codes = np.array([code for _, _, code in samples])
    first = np.array([not np.any(which[:index] == which[index]) for index in range(len(samples))], dtype=bool)
    keep = (times > DELAY) & ~first
    for index in (0, 1):
        compared = codes[keep & (which == index)]
        distinct = np.unique(compared).size
        if distinct < DISTINCT_CODES:
            raise AgreementError(f"channel {'AB'[index]} gave {distinct} distinct codes after its first, "
                                 f"fewer than {DISTINCT_CODES}")
        if np.ptp(compared) < CODE_SPAN:
            raise AgreementError(f"channel {'AB'[index]} spans codes {compared.min()} to {compared.max()}, "
                                 f"less than {CODE_SPAN} codes")
    differences = {}
    predicted = np.zeros(codes.size, dtype=np.int64)
    for index, channel in enumerate((channel_a, channel_b)):
        mine = which == index
        pair = (CODES.offsets[index], CODES.gains[index])
        plate = model.sample(channel, AMPLITUDE, FREQUENCY, -2 * np.pi * FREQUENCY * DELAY, times[mine], pair[1])
        predicted[mine] = model.quantise(channel, plate, pair, None)
        differences[index] = predicted[mine & keep] - codes[mine & keep]
    return differences, predicted, codes, keep


def run():
    paths, directory, temp, vdd = command.simulation_setting()

    os.chdir(directory)
    samples, times = transistor_codes(paths, directory, temp, vdd)
    began = process_time()
    with open(directory / "model.log", "w") as log:
        session = characterise.start(log)
        channels, _ = characterise.channel_figures(session, paths, temp, vdd)
    model_cpu = process_time() - began
    differences, predicted, codes, keep = compare(samples, times, *channels)

    with open(directory / "codes.txt", "w") as listing:
        listing.write("# clock_edge_ns channel transistor model compared\n")
        for edge, (_, which, code), guess, kept in zip(times, samples, predicted, keep):
            listing.write(f"{edge * 1e9:9.3f} {'AB'[which]} {code:4d} {guess:4d} {int(kept)}\n")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"codes_a = {differences[0].size}")
    print(f"codes_b = {differences[1].size}")
    print(f"mean_difference_a_lsb = {differences[0].mean():.4g}")
    print(f"mean_difference_b_lsb = {differences[1].mean():.4g}")
    print(f"transistor_cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")
    print(f"model_cpu_s = {model_cpu:.4g}")
    print(f"max_code_difference_lsb = {max(np.abs(values).max() for values in differences.values())}")


def main():
    try:
        run()
    except (AgreementError, measure.MeasureError, model.ModelError, BlockError, characterise.CharacteriseError,
            TrimError, SimulationError, command.CommandError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
