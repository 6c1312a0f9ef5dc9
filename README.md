# Waitwin

Waitwin is a SKY130 hard macro: a two-channel time-interleaved 10-bit SAR ADC at 20 MS/s
aggregate, for the receive channel of a wearable ultrasound patch. Each channel converts at
10 MS/s with a bootstrapped differential sampling switch, a binary MIM capacitor DAC with
Vcm-based switching and a StrongARM comparator. A production trim cancels the channels' offset
and gain mismatch with capacitive trim arrays on the comparator inputs. One 120 MHz bench clock
runs both channels and their logic, and every sampling instant is a rising clock edge taken
through matched hand-drawn drivers, so routed logic never times a sample.

```
            clk ─► clock_buffer ─┬─► sample_driver A ─► track A ──────┐
                                 ├─► sample_driver B ─► track B ───┐  │
                                 ├─► strobe_driver A/B ─► strobes  │  │
                                 └─► waitwin_control (SystemVerilog)
                                       ▲ comparator A/B   │ DAC and trim controls, arm, track_start, strobe enables
 vinp/vinn ─► channel A: bootstrap_switch ×2 ─► cdac_array (+ offset and gain trim caps) ─► comparator
          └─► channel B: the same, sampling 50 ns later
 vrefp/vrefn/vcm ─► reference_decap ─► dac_switch banks of both channels
```

## Results

Figures come from `bash .ci/run` (`signoff run signoff/waitwin.toml`) on commit 90114d2 in a clean
clone, on transistors with the capacitor array extracted from its layout and every other block as
schematic with estimated wire loads, unless a row says model, RTL or flow. The run ended SIGNOFF
OPEN for waitwin and SIGNOFF PASS for the array's own configuration.

| Row | Limit | Result | Where |
|---|---|---|---|
| conversion_typical: largest code error after each channel's line fit, logic as kit transistors, three levels a channel | 1 LSB | 0.096 LSB | converter_gates, tt |
| conversion_corners: the same, logic in Icarus through d_cosim | 1 LSB | 0.096, 0.233, 0.242 LSB | converter, tt, ss, ff |
| power at 20 MS/s, reference charge included | 1.2 mW | 0.77 mW | converter_gates, tt |
| offset residual after trim, pre-trim ±20 mV and ±2 %, 0 and 85 C | ±1.56 mV | -0.42 to 0.16, -0.18 to 0.15, -0.17 to 0.16 mV | trim, tt, ss, ff |
| gain residual after trim, the same runs | ±0.15 % | -0.021 to 0.021, -0.112 to 0.090, -0.042 to 0.056 % | trim, tt, ss, ff |
| gain_residual_inside: the same at +20 mV and -1.5, +1.3 and +1.5 %, the corner's temperature | ±0.15 % | -0.020 to 0.001, -0.115 to 0.041, -0.001 to 0.053 % | trim, tt, ss, ff |
| gain_residual_sweep: the trim procedure on the top-plate capacitance of every gain code, pre-trim gain mismatch -2 to +2 % in 0.05 % steps, worst of 81 cases, 0 and 85 C, 1.7 and 1.9 V | ±0.15 % | 0.037 to 0.044, -0.052 to 0.044, -0.064 to -0.050 % | gain_sweep, tt, ss, ff |
| trim_mismatch: the same after trim with 5 mismatch samples, +20 mV and +2 %, 0 C | ±1.56 mV, ±0.15 % | -0.20 to 0.10 mV, -0.022 to 0.018 % | trim, tt |
| sampling-instant skew, mean ± 3 sigma of 30 mismatch samples | ±10 ps | -3.8 to 2.9, -6.9 to 6.2, -3.7 to 2.8 ps | skew, tt, ss, ff |
| skew_trimmed: skew after trim of -2, 0 and +2 % of pre-trim gain mismatch made as top-plate MIM, codes chosen by the trim procedure, no mismatch | ±3 ps | 0.34, -0.24, -0.81 ps at tt, 2.49, -0.15, -2.83 ps at ss, -2.30, -2.49, -2.59 ps at ff | skew_trimmed, tt, ss, ff |
| conversion time, all 10 bits and sampling | 100 ns | 81.9 ns at 0 C, 79.5 ns at 85 C | conversion_time, ss, 1.7 V |
| dac_steps: largest DAC bit-step error of a channel through its switches | 0.25 LSB | 0.046, 0.056, 0.056 LSB | dac_steps, tt, ss, ff |
| SNDR at 9.9 MHz, -1 dBFS, after trim, model | 54 dB | 55.4 to 56.1, 55.7 to 56.4, 55.3 to 56.0 dB at tt, ss, ff | model, every corner at 0 and 85 C |
| model_agreement: model against transistor codes on a 1.7647 MHz sine, 16 codes a channel, trim codes at the ends | 2 LSB | 1, 1, 1 LSB | agreement, tt, ss, ff |
| interleave spur after trim, model (stretch) | -66 dBc | unmet: -63.6 to -63.1, -64.2 to -64.1, -63.8 to -63.5 dBc at tt, ss, ff | model |
| logic_verilator and logic_icarus: self-checking bench failures | 0 | 0 and 0 | logic, RTL |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 | logic, RTL |
| flow_routing: violations after detailed routing | 0 | 0 | flow |
| flow_slow_slack and flow_fast_slack, 5 % derates | 0 ns | +0.218 ns at ss_100C_1v60, +0.148 ns at ff_n40C_1v95 | flow |
| bootstrap switch stress: gate, source and drain of any 1.8 V device, inputs 0.3 to 1.5 V | 1.95 V | 1.836 to 1.842, 1.828 to 1.842, 1.933 to 1.935 V at tt, ss, ff | device_stress, every corner at 0 and 85 C |
| bootstrap switch stress: the same for the thick-oxide devices | 5.0 V | 3.16 to 3.17, 3.10, 3.23 V | the same runs |
| bootstrap switch stress: largest junction forward bias | 0.3 V | 0.142 to 0.148, 0.218 to 0.226, 0.159 to 0.169 V | the same runs |
| comparator offset drift between two comparators from 27 C and 1.8 V to the corner at 0 and 85 C, 3 sigma of 30 samples | ±0.3 mV | -0.20 to 0.25 mV at tt, -0.05 to 0.06 mV at ss, 0 C, -0.22 to 0.25 mV at ff, 85 C; unmet at ss, 85 C (-0.39 to 0.45 mV) and ff, 0 C (-0.31 to 0.27 mV) | comparator_drift |
| capacitor array alone: largest bit-weight error, extracted | 0.25 LSB | 0.038 to 0.056 LSB | cdac_bit_weights, signoff/cdac_array.toml |

The planted faults were caught in the same run: dac_bit2_weight by the dac_steps row (4.1 LSB),
bootstrap_follower_ground by the sndr row (16.5 to 23.1 dB), and logic_offset_trim_late by the
logic_icarus row. cdac_swapped_units is caught by the array's LVS in its own configuration. The
run took 423.0 CPU minutes and 63.0 minutes on 8 cores, and the same run on commit 64cd09e,
with the same figures, 384.8 and 56.6, on a host that ran the same deck 1.9 times slower than in
the previous closing run, over the budget of 150 and 30 (doc/cpu.rst). Every
unmet or unbuilt item stands in signoff/pending with its reason.

## Set-up and use

The project needs the sign-off command `signoff`, which is installed on the development and CI
machines, together with ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout and the SKY130 kit under
`$PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all the set-up and run the work:

    python3 -m pip install -e . pytest && make demo     # whole converter at tt, prints its codes and figures
    python3 -m pip install -e . pytest && make test     # builds the logic and passes the tests

`make demo` runs the whole converter at tt on three levels a channel with its logic in Icarus
(the converter bench, about five minutes), prints each code as the simulation makes it, and ends with
the largest code error after each channel's line fit.

`make signoff` runs the whole sign-off (`signoff run signoff/waitwin.toml`), as CI does in
`.ci/run`. `make layout` draws the capacitor array, and `signoff run signoff/cdac_array.toml`
signs it off on its own with DRC, LVS, extraction and its bit-weight row (doc/cdac_array.rst).
`make extracted` extracts it with Magic and merges its parallel units into the netlist that
every bench of signoff/waitwin.toml simulates.
`make crossed` runs each block's shortest bench at the crossed corners of doc/crossed_corners.rst,
outside sign-off. `make plots` draws the datasheet's plots from the last sign-off run's files
(it needs matplotlib, `python3 -m pip install matplotlib`).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, one domain for analog and logic |
| vrefp, vrefn, vcm | analog in | 0.9 V ± Vref/2 (Vref = 0.89 V in the benches) and 0.9 V |
| vinp, vinn | analog in | differential input, common mode 0.9 V, 1.6 Vpp differential full scale |
| clk_in | in | 120 MHz; a rising edge samples |
| reset_n | in | asynchronous assertion, deassertion synchronised in the logic |
| offset_trim_a[6:0], offset_trim_b[6:0] | in | bit 6 sign (1 = negative), bits 5:0 magnitude, about 0.45 mV a step; static |
| gain_trim_a[5:0], gain_trim_b[5:0] | in | 32 is nominal; a single code's step is 0.034 to 0.082 % of the gain over the corners (means 0.057 % at ff to 0.075 % at ss) on the drawn array with its switches; static |
| dout[9:0] | out | offset binary, 512 at zero input |
| dout_valid, dout_channel | out | one clk cycle in six; channel 0 is A |

## Trim

The trim procedure is `waitwin.trim` (Python with numpy and scipy). A tester drives a coherent
sine, an odd number of cycles in 4096 samples a channel, and records the codes. The procedure
averages each channel's codes for its offset and correlates the offset-free codes with a stored
sine and cosine for the amplitude 2·sqrt(X² + Y²). For the offset, channel B keeps its own best
code and channel A is trimmed onto B. For the gain, both channels move: the pair of codes that
moves neither channel further than it must, then the fewest codes in all. A second record taken
with the new codes gives the die's own gain step, from how far A's gain over B's moved, and
corrects the remaining error.

    python3 -m waitwin.trim record.txt --codes 0 32 0 32

A record holds one sample a line, `channel code`, in time order.

### Trim bench

benches/trim.py runs the procedure's own code choice (`first_pass_codes`, `second_pass_codes`)
against both channels on transistors, in one ngspice session driven through ngspice's shared
library. The deck holds both channels with their sample drivers, bootstrap switches, arrays, trim
switches, comparators and strobe drivers, and the reference decoupling. DAC bits 7 to 0 stay at
vcm throughout, so each side's bottom plates of those bits share one dac_switch_256. Every switch
keeps its own legs and logic. The bench clock reaches the drivers through 50 ohm, without the
clock buffer, which sets no transition. The arm and compare-enable controls reach the drivers
through 300 ohm, while track_start keeps a kit buffer, whose delay sets when tracking starts. The
pre-trim offset is a threshold shift of channel A's comparator input device xinput_p, and the
pre-trim gain error is added MIM on A's top plates over a base of 2 % on both channels.

Each pass is one transient from power-up. The bootstrap capacitors charge for two and a half clock
periods, a warm-up strobe sets the comparator's latch, and the first slot samples on the fourth
rising edge. A slot is two clock periods: the input is sampled on one rising edge and compared on
the next. The centre transition gives the offset, and the transition with bit 8 switched gives
half the span. A search finds a transition to within 40 uV: after each decision the bench steps
the input by half its last step towards the transition, and the top-plate voltage between the last
two levels is the comparator's flip point. A probe samples two levels about the expected
transition and places it where the top-plate voltage at the strobe equals the flip point found at
the same temperature and supply, which takes two slots where a search takes five to nine. A probe
whose decision lies more than 0.2 mV on the wrong side of the transition it gives runs the pass
again with a search for that transition, and a search that misses its bracket widens it fourfold.
A pass is tried three times at most.

| Pass | Temperature and supply | Trim codes | Centre | Upper |
|---|---|---|---|---|
| first | 27 C, 1.8 V | offset 0, gain 32 on both channels | search | probe |
| second | 27 C, 1.8 V | from `first_pass_codes` | probe | probe |
| residual | the run's temperature and the corner's supply | from `second_pass_codes` | search | probe |

The bench prints offset_residual_mv and gain_residual_pct (A minus B), the codes of both passes,
the transitions of the residual pass, passes and cpu_s.

## Model, logic and flow

`waitwin.model` converts a sine in both channels from block figures, in top-plate volts: each
channel's sampling delay at its gain code, tracking time constant, the switch's third harmonic,
kT/C, the comparator's noise with its reset terms, its DAC bit steps, the capacitance of every
gain code built from each gain bit and each pair of neighbouring bits, and its trim steps. The model bench
(`benches/model.py`) simulates those blocks at the run's corner, temperature and supply, applies
the pre-trim mismatch in both signs, runs the trim procedure on the model's own record at 27 C
and 1.8 V and prints the SNDR and the largest interleave spur of 8192 samples at 9.9 MHz. The
agreement bench (`benches/agreement.py`) runs the whole converter on a 1.7647 MHz sine, 17
conversions a channel, and compares at least 16 distinct codes a channel with the model's codes at
the nominal sampling edges. The skew_trimmed bench (`benches/skew_trimmed.py`) adds the trim
bench's pre-trim gain mismatch as top-plate MIM, lets the trim procedure choose the gain codes from
both plates' capacitance and runs the skew deck at those codes. The gain_sweep bench
(`benches/gain_sweep.py`) runs the trim procedure on both channels' top-plate capacitance at
every gain code for pre-trim gain mismatch from -2 to +2 % in 0.05 % steps, choosing the codes at
27 C and 1.8 V and reading the residual at the run's temperature and supply. doc/datasheet.rst
gives the equations and the block decks.

The conversion control has a self-checking testbench (`rtl/waitwin_control_tb.sv`) with a
comparator model of each channel that decides on a known input through the DAC and trim
controls, and an Icarus reset test (`rtl/waitwin_control_reset_tb.sv`). The logic bench
(`benches/logic.py`) runs the testbench in Verilator and Icarus and the reset test. The flow
bench (`benches/flow.py`) runs the kit's stock OpenROAD flow through `flow/run.sh` to a routed
block and times it at ss_100C_1v60 and ff_n40C_1v95 with 5 % derates, one corner a session. The
flow's own `make lvs` fails as installed and is not run.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block; channel.spice and waitwin.spice above the leaves |
| rtl/ | waitwin_control in SystemVerilog, its d_cosim wrapper and the synthesis to kit cells |
| benches/ | ngspice decks, the model's block decks and the command benches (trim, gain_sweep, skew_trimmed, model, agreement, logic, flow) |
| waitwin/ | trim procedure, behavioural model, block measurements and the measurements that the benches use |
| tables/ | gm/ID, switch resistance and inverter delay tables, with the script that makes them |
| signoff/ | sign-off configuration, the locked limits and the open items |
| flow/ | OpenROAD-flow-scripts configuration, SDC and flow script of waitwin_control |
| tests/ | pytest tests, tests/faults/ (planted faults) |
| layout/ | gdstk script of the capacitor array and the script of its image |
| offline/ | the crossed corners' configuration, run by hand outside sign-off (`make crossed`) |
| doc/ | datasheet and its plots, design review table, the array layout, crossed corners, sign-off CPU time and design-failure notes |
