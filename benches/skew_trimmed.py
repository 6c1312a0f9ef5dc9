import importlib.util
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from waitwin import characterise, command  # noqa: E402
from waitwin.blocks import BlockError  # noqa: E402
from waitwin.ngspice import SimulationError  # noqa: E402
from waitwin.trim import TrimCodes, TrimError, TrimPass, first_pass_codes, second_pass_codes  # noqa: E402

GAIN_DECK = ROOT / "benches" / "skew_trimmed_gain.sp"
SKEW_DECK = ROOT / "benches" / "skew.sp"
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
CHANNELS = ("a", "b")

# the trim bench's pre-trim gain mismatch, so that both benches add the same MIM
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def added_mim(pre_gain_pct):
    """Kit MIM from each top plate to vcm: a base on both channels and pre_gain_pct more on A."""
    return trim_bench.added_mim(pre_gain_pct, lambda channel, plate: f"{plate}_{channel}")


def with_mim(lines, pre_gain_pct):
    if lines[-1] != ".end":
        raise characterise.CharacteriseError(f"a deck must end in .end, not {lines[-1]!r}")
    return lines[:-1] + ["* pre-trim gain mismatch"] + added_mim(pre_gain_pct) + [".end"]


def code_commands(codes):
    return [f"alter vgain_{channel}_{bit} dc={TRIM_VDD * ((code >> bit) & 1)}"
            for channel, code in zip(CHANNELS, codes.gains) for bit in range(6)]


def plate_capacitances(session, codes):
    # the gains of a trim pass, with no offset on either channel
    characterise.run_again(session, f"gain at codes {codes.gains}", TRIM_TEMP, code_commands(codes))
    found = tuple(characterise.ac_capacitance(session, f"top_p_{channel}") for channel in CHANNELS)
    return TrimPass(codes, (0.0, 0.0), found, ())


def trimmed_codes(session, paths, pre_gain_pct):
    """The trim procedure's codes for the channels' gains at 27 C and 1.8 V, and each pass's gain mismatch."""
    lines = with_mim(characterise.deck_lines(GAIN_DECK, *paths, TRIM_TEMP, TRIM_VDD), pre_gain_pct)
    session.circuit(lines)
    first = plate_capacitances(session, TrimCodes())
    second = plate_capacitances(session, first_pass_codes(first))
    codes = second_pass_codes(first, second)
    residual = plate_capacitances(session, codes)
    session.command("destroy all")
    session.command("remcirc")
    mismatch = [100 * (found.gains[0] / found.gains[1] - 1) for found in (first, second, residual)]
    return second.codes, codes, mismatch


def run():
    paths, directory, temp, vdd = command.simulation_setting()
    pre_gain_pct = command.number("SIGNOFF_PRE_GAIN_PCT")

    # ngspice writes its model checks to the working folder
    os.chdir(directory)
    with open(directory / "skew_trimmed.log", "w") as log:
        session = characterise.start(log)
        first_codes, codes, mismatch = trimmed_codes(session, paths, pre_gain_pct)
        lines = characterise.deck_lines(SKEW_DECK, *paths, temp, vdd, {"gain_code_a": codes.gain_a,
                                                                       "gain_code_b": codes.gain_b})
        # the deck's measures read nodes that its .save leaves out when it runs in a session
        output = characterise.run_deck(session, "skew", with_mim(lines, pre_gain_pct), temp, ["save all"])
        delays = [characterise.measured(output, f"delay_{channel}_ps") for channel in CHANNELS]
        skew = characterise.measured(output, "skew_ps")

    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures = {"pre_gain_measured_pct": mismatch[0], "first_gain_trim_a": first_codes.gain_a,
               "first_gain_trim_b": first_codes.gain_b, "first_gain_residual_pct": mismatch[1],
               "gain_trim_a": codes.gain_a, "gain_trim_b": codes.gain_b, "gain_residual_pct": mismatch[2],
               "delay_a_ps": delays[0], "delay_b_ps": delays[1], "cpu_s": usage.ru_utime + usage.ru_stime,
               "skew_ps": skew}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        run()
    except (BlockError, characterise.CharacteriseError, TrimError, SimulationError, command.CommandError) as error:
        print(f"skew_trimmed bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
