import importlib.util
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from waitwin import characterise, command  # noqa: E402
from waitwin.blocks import BlockError  # noqa: E402
from waitwin.ngspice import SimulationError  # noqa: E402
from waitwin.trim import (GAIN_MAX, GAIN_NOMINAL, TrimCodes, TrimError, TrimPass,  # noqa: E402
                          first_pass_codes, second_pass_codes)

GAIN_DECK = ROOT / "benches" / "skew_trimmed_gain.sp"
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
PRE_GAIN_PCT = np.round(np.arange(-40, 41) * 0.05, 2)
LIMIT_PCT = 0.15

# the trim bench's added MIM
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)
PROBE_PCT = (trim_bench.BASE_MIM_PCT, 2 * trim_bench.BASE_MIM_PCT)


def probe_lines():
    # two MIMs of the added MIM's sides, each on its own node driven by 1 A of ac current
    lines = ["* probes of the added MIM's capacitance"]
    for index, percent in enumerate(PROBE_PCT):
        side = trim_bench.mim_side_um(percent)
        lines += [f"xmim_probe_{index} mim_probe_{index} vcm sky130_fd_pr__cap_mim_m3_1 w={side:.4f} l={side:.4f} "
                  "mult=1", f"rmim_probe_{index} mim_probe_{index} vcm 1g",
                  f"imim_probe_{index} 0 mim_probe_{index} dc 0 ac 1"]
    return lines


def gain_commands(codes, vdd):
    return [f"alter vgain_{channel}_{bit} dc={vdd * ((value >> bit) & 1)}"
            for channel, value in zip("ab", codes) for bit in range(6)]


def table(session, temp, vdd):
    """C_T of one channel at every gain code, without added MIM, and the added MIM's capacitance at
    each probe side (F)."""
    capacitances = np.empty(GAIN_MAX + 1)
    # A takes codes 0 to 31 and B codes 63 to 32 in the same runs: without mismatch the two
    # channels are one circuit, which a last run with both at code 32 checks
    for code in range(GAIN_MAX // 2 + 1):
        codes = (code, GAIN_MAX - code)
        characterise.run_again(session, f"gain codes {codes}", temp, gain_commands(codes, vdd))
        capacitances[code] = characterise.ac_capacitance(session, "top_p_a")
        capacitances[GAIN_MAX - code] = characterise.ac_capacitance(session, "top_p_b")
    characterise.run_again(session, "gain codes (32, 32)", temp, gain_commands((GAIN_NOMINAL, GAIN_NOMINAL), vdd))
    plates = [characterise.ac_capacitance(session, f"top_p_{channel}") for channel in "ab"]
    if abs(plates[0] / plates[1] - 1) > 1e-6:
        raise characterise.CharacteriseError(f"channels A and B differ at gain code 32: {plates[0]:.6e} and "
                                             f"{plates[1]:.6e} F")
    probes = np.array([characterise.ac_capacitance(session, f"mim_probe_{index}") for index in range(len(PROBE_PCT))])
    return capacitances, probes


def added(probes, percent):
    """The added MIM of percent of C_T, from the two probes: the kit MIM is ca (w + dw) (l + dw)."""
    sides = np.array([trim_bench.mim_side_um(value) for value in PROBE_PCT])
    roots = np.sqrt(probes)
    # sqrt(C) = sqrt(ca) (side + dw) is a line in the side
    slope = (roots[1] - roots[0]) / (sides[1] - sides[0])
    if percent <= 0 or trim_bench.mim_side_um(percent) <= 0:
        return 0.0
    return float((roots[0] + slope * (trim_bench.mim_side_um(percent) - sides[0])) ** 2)


def plates(capacitances, probes, pre_gain_pct, codes):
    base = trim_bench.BASE_MIM_PCT
    return (capacitances[codes.gain_a] + added(probes, base + pre_gain_pct),
            capacitances[codes.gain_b] + added(probes, base))


def trim(capacitances, probes, pre_gain_pct):
    """The procedure's codes for one pre-trim mismatch, from capacitances at 27 C and 1.8 V."""
    def measured(codes):
        return TrimPass(codes, (0.0, 0.0), plates(capacitances, probes, pre_gain_pct, codes), ())
    first = measured(TrimCodes())
    return second_pass_codes(first, measured(first_pass_codes(first)))


def steps(capacitances):
    return 100 * np.diff(capacitances) / capacitances[GAIN_NOMINAL]


def run():
    paths, directory, temp, vdd = command.simulation_setting()

    # ngspice writes its model checks to the working folder
    os.chdir(directory)
    with open(directory / "gain_sweep.log", "w") as log:
        session = characterise.start(log)
        found = {}
        for condition in ((TRIM_TEMP, TRIM_VDD), (temp, vdd)):
            deck = characterise.deck_lines(GAIN_DECK, *paths, *condition)
            if deck[-1] != ".end":
                raise characterise.CharacteriseError(f"{GAIN_DECK.name} must end in .end")
            session.circuit(deck[:-1] + probe_lines() + [".end"])
            found[condition] = table(session, *condition)
            session.command("destroy all")
            session.command("remcirc")
    trimming, residual = found[(TRIM_TEMP, TRIM_VDD)], found[(temp, vdd)]
    for (condition_temp, condition_vdd), (capacitances, _) in found.items():
        print(f"c_t_ff at {condition_temp:g} C {condition_vdd:g} V: "
              + " ".join(f"{1e15 * value:.3f}" for value in capacitances), file=sys.stderr)

    worst, worst_case, over, codes_of = 0.0, None, 0, {}
    for pre_gain in PRE_GAIN_PCT:
        codes = trim(*trimming, pre_gain)
        plate_a, plate_b = plates(*residual, pre_gain, codes)
        value = 100 * (plate_a / plate_b - 1)
        over += abs(value) > LIMIT_PCT
        codes_of[pre_gain] = (codes.gain_a, codes.gain_b, value)
        if abs(value) > abs(worst):
            worst, worst_case = value, pre_gain
    for pre_gain, (gain_a, gain_b, value) in codes_of.items():
        print(f"case pre_gain_pct {pre_gain:+.2f}: gain_trim_a {gain_a} gain_trim_b {gain_b} "
              f"residual {value:+.4f} %", file=sys.stderr)

    trim_steps, run_steps = steps(trimming[0]), steps(residual[0])
    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures = {"mean_step_pct": float(np.mean(trim_steps)), "min_step_pct": float(trim_steps.min()),
               "max_step_pct": float(trim_steps.max()), "min_step_code": int(np.argmin(trim_steps)),
               "max_step_code": int(np.argmax(trim_steps)), "run_min_step_pct": float(run_steps.min()),
               "run_max_step_pct": float(run_steps.max()), "cases": len(PRE_GAIN_PCT), "cases_over": over,
               "worst_pre_gain_pct": worst_case, "cpu_s": usage.ru_utime + usage.ru_stime,
               "residual_pct": worst}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        run()
    except (BlockError, characterise.CharacteriseError, TrimError, SimulationError, command.CommandError) as error:
        print(f"gain_sweep bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
