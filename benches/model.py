import itertools
import json
import os
import resource
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from waitwin import characterise, command, model  # noqa: E402
from waitwin.blocks import BlockError  # noqa: E402
from waitwin.ngspice import SimulationError  # noqa: E402
from waitwin.trim import TrimCodes, TrimError  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
SEED = 1

# pre-trim mismatch of the specification, applied to channel A in both signs
PRE_OFFSET_V = 20e-3
PRE_GAIN = 0.02
# the skew row's limit and the comparator drift, in both signs
SKEW_BOUND = 10e-12
# The comparator_drift row (0.3 mV) is unmet, so the drift is its largest measured figure while it
# stays unmet: 0.45 mV at 3 sigma at ss, 85 C in the CI runs on commits a9cec50 and 5e79e51.
DRIFT = 0.45e-3


def sine_record(channels, codes, rng):
    record, _ = model.convert(channels, codes, model.amplitude_at(model.LEVEL_DBFS),
                              model.TEST_CYCLES / model.RECORD / model.SAMPLE_PERIOD, 0.3, model.RECORD, rng)
    return record


def evaluate(trim_channels, run_channels, signs, rng):
    offset_sign, gain_sign, skew_sign, drift_sign = signs
    mismatch = dict(offset_v=offset_sign * PRE_OFFSET_V, gain_share=gain_sign * PRE_GAIN,
                    skew=skew_sign * SKEW_BOUND)
    trimmed = (model.with_mismatch(trim_channels[0], **mismatch), trim_channels[1])
    codes = model.run_trim(trimmed, rng)
    mismatch["offset_v"] += drift_sign * DRIFT
    converting = (model.with_mismatch(run_channels[0], **mismatch), run_channels[1])
    record = sine_record(converting, codes, rng)
    return model.spectrum(record, model.TEST_CYCLES), codes, (record, sine_record(converting, TrimCodes(), rng))


def run():
    paths, directory, temp, vdd = command.simulation_setting()

    # ngspice writes its model checks to the working folder
    os.chdir(directory)
    with open(directory / "model.log", "w") as log:
        session = characterise.start(log)
        run_channels, extra = characterise.channel_figures(session, paths, temp, vdd)
        # The trim's 164 kHz tone sees neither the tracking lag nor the switch's third harmonic, and
        # its sine and cosine correlation is blind to the sampling delay, so at 27 C and 1.8 V only
        # the DAC, the trim steps and the comparator are simulated again.
        trim_channels, _ = characterise.channel_figures(session, paths, TRIM_TEMP, TRIM_VDD, run_channels)
    (directory / "model_blocks.json").write_text(json.dumps(
        {"trim": [asdict(channel) for channel in trim_channels], "run": [asdict(channel) for channel in run_channels],
         **extra}, indent=1))

    # every sign of the mismatch and the bounds, each with its own trim; the worst is reported
    results = []
    for signs in itertools.product((-1, 1), repeat=4):
        rng = np.random.default_rng(SEED)
        found, codes, record = evaluate(trim_channels, run_channels, signs, rng)
        results.append((signs, found, codes, record))
    worst_sndr = min(results, key=lambda result: result[1].sndr_db)
    worst_spur = max(results, key=lambda result: result[1].spur_dbc)
    untrimmed = model.spectrum(worst_sndr[3][1], model.TEST_CYCLES)
    np.savetxt(directory / "model_record.txt",
               np.column_stack([np.arange(model.RECORD) % 2, worst_sndr[3][0], worst_sndr[3][1]]), fmt="%d",
               header=f"channel, trimmed code and untrimmed code of the worst-SNDR case, signs {worst_sndr[0]}, "
                      f"trim {worst_sndr[2]}, {model.TEST_CYCLES} cycles in {model.RECORD}")

    channel = run_channels[0]
    held = model.amplitude_at(model.LEVEL_DBFS)
    _, shares, joint = channel.gain_bit_shares()
    figures = {
        "plate_gain": channel.plate_gain,
        "tau_ps": 1e12 * channel.tau,
        "delay_a_0_ps": 1e12 * run_channels[0].delay[0], "delay_a_63_ps": 1e12 * run_channels[0].delay[1],
        "delay_b_0_ps": 1e12 * run_channels[1].delay[0], "delay_b_63_ps": 1e12 * run_channels[1].delay[1],
        "hd3_dbc": 20 * np.log10(max(abs(complex(*channel.third)) * held ** 2, 1e-12)),
        "lsb_mv": 1e3 * sum(channel.steps) / 511,
        "offset_step_mv": 1e3 * channel.offset_step / channel.plate_gain,
        "gain_step_pct": 100 * (channel.capacitance_ratio(63) / channel.capacitance_ratio(0) - 1) / 63,
        **{f"gain_bit_{bit}_pct": 100 * share for bit, share in enumerate(shares)},
        **{f"gain_bits_{bit}_{bit + 1}_joint_pct": 100 * value for bit, value in enumerate(joint)},
        "gain_step_31_32_pct": 100 * (1 - channel.capacitance_ratio(31)),
        "plate_cap_pf": 1e12 * channel.plate_cap,
        "sampled_noise_uv": 1e6 * channel.sampled_noise(32),
        **extra,
        "comparator_noise_uv": 1e6 * channel.comparator_noise,
        "worst_sndr_offset_a_code": worst_sndr[2].offset_a, "worst_sndr_gain_a_code": worst_sndr[2].gain_a,
        "worst_sndr_offset_b_code": worst_sndr[2].offset_b, "worst_sndr_gain_b_code": worst_sndr[2].gain_b,
        "image_dbc": worst_spur[1].image_dbc, "offset_spur_dbc": worst_spur[1].offset_dbc,
        "cpu_s": sum(getattr(resource.getrusage(resource.RUSAGE_SELF), name) for name in ("ru_utime", "ru_stime")),
        "untrimmed_sndr_db": untrimmed.sndr_db, "untrimmed_spur_dbc": untrimmed.spur_dbc,
        "sndr_db": worst_sndr[1].sndr_db,
        "spur_dbc": worst_spur[1].spur_dbc,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        run()
    except (model.ModelError, BlockError, characterise.CharacteriseError, TrimError, SimulationError,
            command.CommandError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
