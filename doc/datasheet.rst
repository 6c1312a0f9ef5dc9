Waitwin datasheet
=================

Waitwin is a two-channel time-interleaved 10-bit SAR ADC for SKY130, delivered as a hard macro.
It converts at 20 MS/s aggregate, each channel at 10 MS/s, from one 120 MHz clock, and it is
made for the receive channel of a wearable ultrasound patch. Each channel samples on a
bootstrapped differential switch, converts on a binary MIM capacitor DAC with Vcm-based
switching, and decides with a StrongARM comparator. A production trim, run once per die at
27 C and 1.8 V, sets a capacitive offset trim and a gain trim in each channel, so that channel A
matches channel B over supply and temperature.

Both sampling instants are rising edges of the one clock taken through matched hand-drawn
inverter drivers, so the routed logic never times a sample. The conversion control is
synthesised SystemVerilog on sky130_fd_sc_hd cells.

Block diagram
-------------

::

               clk_in ─► clock_buffer ─┬─► sample_driver A ─► track A ───────┐
                                       ├─► sample_driver B ─► track B ────┐  │
                                       ├─► strobe_driver A, B ─► strobes  │  │
                                       └─► waitwin_control ◄── decisions  │  │
                                             │ DAC, trim and sequencing controls
   vinp, vinn ─► channel A: bootstrap_switch ×2 ─► cdac_array, offset and gain trim ─► comparator
             └─► channel B: the same, sampling 50 ns after A
   vrefp, vrefn, vcm ─► reference_decap ─► DAC switches of both channels

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, one domain for analog and logic
   * - vrefp, vrefn, vcm
     - analog in
     - 0.9 V ± Vref/2 and 0.9 V, from a low-impedance source (Vref = 0.89 V in every bench)
   * - vinp, vinn
     - analog in
     - differential input, common mode 0.9 V, 1.6 Vpp differential full scale
   * - clk_in
     - in
     - 120 MHz, a rising edge samples
   * - reset_n
     - in
     - asynchronous assertion, release synchronised inside; clk_in must run during reset
   * - offset_trim_a[6:0], offset_trim_b[6:0]
     - in
     - bit 6 sign (1 is negative), bits 5:0 magnitude; static
   * - gain_trim_a[5:0], gain_trim_b[5:0]
     - in
     - 32 is nominal; static
   * - dout[9:0]
     - out
     - offset binary, 512 at zero differential input
   * - dout_valid, dout_channel
     - out
     - dout_valid is high for one clk_in cycle in six; dout_channel is 0 for channel A

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.7 to 1.9 V
   * - temperature
     - 0 to 85 C
   * - clock
     - 120 MHz, 50 % duty cycle
   * - reference
     - Vref = vrefp - vrefn of 0.89 V sets 1.6 Vpp full scale at gain code 32
   * - input source
     - 25 ohm a side in every bench

The macro holds no reference buffer. Each conversion step draws its charge from vrefp and vrefn
through the on-chip 0.4 nF decoupling, so the reference source must recover within a DAC step
(the benches drive the references through 1 ohm and 0.5 nH).

Conversion
----------

A mod-12 counter on clk_in gives channel A its phase and channel B the same phase six cycles
later. A channel tracks for 1.5 cycles, samples on rising edge 0, decides its ten bits on the
strobes of rising edges 1 to 10, and moves one DAC bit at each falling edge between them. The
code leaves on dout one cycle after the last decision.

::

   phase          11   0    1    2    3   ...   9    10   11   0
   clk_in       _|‾|_|‾|_|‾|_|‾|_|‾|_     _|‾|_|‾|_|‾|_|‾|_|‾|_
   track        ‾‾‾‾‾|__________________________________|‾‾‾‾‾‾‾   (sampling instant: rising 0)
   offset trim  _______|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________   (falling ½ to falling 10½)
   strobe       __________|‾|_|‾|_|‾|_     _|‾|_|‾|______________   (rising 1 to 10)
   DAC bit 9-k  ____________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________   (from falling k½)
   dout_valid   ____________________________________________|‾‾|_   (rising 11, one cycle)

Every control to an analog block comes from a flop and changes on one clock edge only. At falling
10½ every DAC and trim control clears, the bottom plates return to vcm and the switches start
to track again.

Specification
-------------

Every figure comes from one run of the project's CI (``bash .ci/run``, which runs ``signoff run
signoff/waitwin.toml``) on commit 90114d2 in a clean clone. The last column says what was simulated: transistors (every analog block as schematic
with estimated wire loads), the capacitor array as Magic extracts it from its layout, the
behavioural model, the RTL or the OpenROAD flow's routed block. The corners are tt (1.8 V,
27 C), ss (1.7 V, 0 C, high R and C) and ff (1.9 V, 85 C, low R and C). Rows that give 0 and
85 C run at both temperatures at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 10 30 12 14

   * - Row
     - Limit
     - Result
     - Corners
     - From
   * - Conversion, logic as kit transistors: largest code error after each channel's line fit
     - 1 LSB
     - 0.096 LSB (three levels a channel)
     - tt
     - transistors, extracted array
   * - Conversion, logic in Icarus: the same
     - 1 LSB
     - 0.096, 0.233, 0.242 LSB (three levels a channel)
     - tt, ss, ff
     - transistors, extracted array
   * - Offset mismatch after trim, pre-trim ±20 mV and ±2 %
     - ±1.56 mV
     - -0.42 to 0.16 mV
     - tt, ss, ff at 0 and 85 C
     - transistors, extracted array
   * - Gain mismatch after trim, the same runs
     - ±0.15 %
     - -0.112 to 0.090 %
     - tt, ss, ff at 0 and 85 C
     - transistors, extracted array
   * - Gain mismatch after trim, +20 mV and -1.5, +1.3 and +1.5 % (project row)
     - ±0.15 %
     - -0.115 to 0.053 %
     - tt, ss, ff
     - transistors, extracted array
   * - Gain mismatch after trim, worst of -2 to +2 % in 0.05 % steps, 1.7 and 1.9 V (project row)
     - ±0.15 %
     - -0.064 to 0.044 %
     - tt, ss, ff at 0 and 85 C
     - top-plate capacitance of every gain code, extracted array
   * - Sampling-instant skew, untrimmed, mean ± 3 sigma of 30 mismatch samples
     - ±10 ps
     - -3.8 to 2.9, -6.9 to 6.2, -3.7 to 2.8 ps
     - tt, ss, ff
     - transistors, extracted array
   * - Conversion time, all 10 bits and sampling, 1.7 V
     - 100 ns
     - 81.9 ns at 0 C, 79.5 ns at 85 C
     - ss
     - transistors, extracted array
   * - Power at 20 MS/s, reference charge included
     - 1.2 mW
     - 0.77 mW
     - tt
     - transistors, extracted array
   * - SNDR at 9.9 MHz, -1 dBFS, after trim
     - 54 dB
     - 55.3 to 56.4 dB
     - tt, ss, ff at 0 and 85 C
     - model
   * - Model against transistor codes on a slow sine
     - 2 LSB
     - 1, 1, 1 LSB (16 codes a channel)
     - tt, ss, ff
     - transistors and model
   * - Interleave spur after trim (stretch)
     - -66 dBc
     - unmet: -64.2 to -63.1 dBc
     - tt, ss, ff at 0 and 85 C
     - model
   * - Self-checking logic bench, Verilator and Icarus
     - 0 failures
     - 0 and 0
     - -
     - RTL
   * - Unknown outputs after reset, Icarus
     - 0
     - 0
     - -
     - RTL
   * - Routing violations of the logic
     - 0
     - 0
     - -
     - OpenROAD flow
   * - Logic slack with 5 % derates at ss_100C_1v60 and ff_n40C_1v95
     - 0 ns
     - +0.218 and +0.148 ns
     - -
     - OpenROAD flow
   * - Skew after trim of ±2 % pre-trim gain mismatch made as top-plate MIM, no mismatch (project row)
     - ±3 ps
     - -0.81 to 0.34, -2.83 to 2.49, -2.59 to -2.30 ps
     - tt, ss, ff
     - transistors, extracted array
   * - Comparator offset drift from 27 C, 3 sigma of 30 samples (project row)
     - ±0.3 mV
     - unmet: -0.39 to 0.45 mV at ss, 85 C and -0.31 to 0.27 mV at ff, 0 C; within at tt
     - tt, ss, ff at 0 and 85 C
     - transistors
   * - Bootstrap switch stress, 1.8 V devices (project row)
     - 1.95 V
     - 1.934 V
     - tt, ss, ff at 0 and 85 C
     - transistors
   * - DAC bit-step error through the switches (project row)
     - 0.25 LSB
     - 0.046 to 0.056 LSB
     - tt, ss, ff
     - transistors, extracted array

.. figure:: model_agreement.png
   :width: 80 %

   Transistor code against model code on the agreement bench's 1.7647 MHz sine at tt, ss and ff
   (transistors with the extracted array and the logic in Icarus, against the model with its
   blocks simulated at the same corner), 16 compared codes a channel. Made by ``doc/plots.py``
   from the sign-off run's files.

Rows printed as unmet stand in signoff/pending with their reasons and recorded attempts. The
interleave spur is a stretch row and gates nothing.

Trim
----

The trim is done once per die at 27 C and 1.8 V. A tester drives a coherent sine, an odd number
of cycles in 4096 samples of each channel, and records the codes of both channels with the trim
pins at offset 0 and gain 32. The procedure averages each channel's codes for its offset,
correlates the offset-free codes with a stored sine and cosine for means X and Y, and takes the
amplitude as 2·sqrt(X² + Y²). For the offset, channel B keeps its own best code and channel A is
trimmed onto B. For the gain, both channels move, and the pair of codes is the one that moves
neither channel further than it must, then the fewest codes in all. A second record taken with
the chosen codes measures the steps of this die and corrects what remains. Both channels share
one gain step, found from how far A's gain over B's moved between the records.

::

   python3 -m waitwin.trim first.txt --codes 0 32 0 32 --output codes.txt
   python3 -m waitwin.trim second.txt --codes OA GA OB GB --previous first.txt --previous-codes 0 32 0 32

A record holds one sample a line, ``channel code``, in time order. The procedure refuses a record
that is too short, not coherent, clipped or stuck, and a mismatch beyond the combined trim range
(about ±28 mV of offset, and ±3.5 % of gain at ff, where a gain code is smallest).

.. list-table::
   :header-rows: 1

   * - Trim
     - Step
     - Range
   * - offset, 7 bits with sign
     - 0.44 to 0.50 mV
     - ±63 steps
   * - gain, 6 bits
     - 0.034 to 0.082 % a single code, means 0.057 % (ff) to 0.075 % (ss)
     - 0 to 63, 32 nominal

The offset steps are the model bench's block figures over the three corners. The gain steps are
the gain_sweep bench's top-plate capacitances at every gain code at 27 C and 1.8 V (extracted
array, ``signoff sim`` on commit 62a6c0c). Every gain bit is 2^k unit capacitors with 2^k unit
switches. The smallest step is that of code 47 to 48, where bits 4 and 5 meet, at every corner.

Power
-----

The converter draws 0.77 mW at 20 MS/s at tt (converter_gates bench, logic as kit transistors,
every supply and reference counted as its voltage times its average current). The logic takes
about 0.38 mW of it (``make -C rtl power``, OpenSTA on the tt Liberty with the self-checking
bench's activity, on the same RTL), and each comparator about 27 uW (the scratch decks of
the design-failure note on the comparator's offset drift).

Layout
------

The capacitor array of one channel is drawn by a gdstk script and checked by Magic and netgen in
its own sign-off configuration (doc/cdac_array.rst). Every bench of the converter simulates the
array as Magic extracts it.

.. figure:: cdac_array.png
   :width: 55 %

   One channel's capacitor array with its offset and gain trim, 157.2 x 177.6 um, made by
   ``doc/plots.py`` through ``make layout-image``.

Behavioural model
-----------------

The model (``waitwin/model.py``) converts a sine in each channel the way the blocks do, in
top-plate volts, with figures that the model bench takes from block simulations at the run's
corner, temperature and supply. For a channel at gain code g, offset code o and a sine
A·sin(ωt + φ), the held top-plate voltage at the nominal instant t\ :sub:`n` is

::

   r(g)  = C(g) / C(32)                            built from each gain bit and neighbour pair
   θ     = ω (t_n + d(g) + s) + φ                  d(g): delay on a steady ramp, s: skew term
   a     = A / sqrt(1 + (ω τ r(g))²)               τ: tracking time constant at code 32
   v     = G (a sin θ + |h3| (f / 9.9 MHz) a³ sin(3θ + arg h3)) + n_kTC
   n_kTC ~ N(0, 2kT / (C_p r(g)))

where G is the plate gain and h3 the switch's third harmonic at 9.9 MHz. C(g) is C(0) plus the
share of each selected gain bit, taken from bit 8's step at that bit alone, plus the joint share
of each selected pair of neighbouring bits, taken from bit 8's step at the pair. Neighbouring gain
capacitors couple, so their shares do not add (design-failure note Gain code built from single
gain bits), and code 63 is simulated as a check on the sum. Each of the ten
decisions compares v plus the comparator offset, o·Δo / r(g) and a comparator noise draw with
zero, and moves the residue by the next bit's step w\ :sub:`k` / r(g) towards zero. The codes
of both channels interleave, A on even samples.

.. list-table:: Block figures
   :header-rows: 1

   * - Figure
     - Deck
     - How it is taken
   * - G, τ, h3
     - benches/model_sampling.sp
     - one channel tracks a -1 dBFS sine at 9.9 MHz; one period of the top plates is fitted
   * - d(0), d(63)
     - benches/skew.sp
     - the skew deck at A code 0 and B code 63, rising and falling ramps
   * - w\ :sub:`0` to w\ :sub:`8`, bit 8 at codes 0, 1, 2, 4, 8, 16, 32, 3, 6, 12, 24, 48 and 63,
       Δo, C\ :sub:`p`
     - benches/model_dac.sp
     - one whole channel holds vcm and raises each bit, the offset trim at +63 and 10 fC on one plate
   * - comparator noise
     - benches/model_comparator_noise.sp, model_comparator.sp and model_comparator_reset.sp
     - .noise with the strobe high and the first-stage nodes held 0.2 V below vdd, integrated to
       1 / (2 T), where T is the time the first stage takes to fall by 0.45 V after a full strobe,
       and added in power to the reset kT/C of the first-stage and latch nodes (their
       capacitance from an AC run), each divided by the first stage's gain at 1 mV of input

The model bench (``benches/model.py``) runs the blocks at the run's condition and the DAC and
comparator again at 27 C and 1.8 V. It applies ±20 mV and ±2 % of pre-trim mismatch to channel A
(the gain as added top-plate capacitance), runs the trim procedure on two model records of a
164 kHz sine at 27 C and 1.8 V, adds 0.45 mV of comparator drift and the skew row's 10 ps with
both signs, and converts 8192 samples of a -1 dBFS sine at 9.9 MHz (4055 cycles) at
the run's condition. Of the sixteen sign cases it prints the lowest SNDR and the highest
interleave spur, the larger of the image at fs/2 - f and the offset tone at fs/2.

Without mismatch the two channels' blocks are alike, so the model bench simulates one. The
comparator is symmetric, so its own offset has no part that drifts without mismatch. The drift
that the model sees comes from the offset and gain steps, which the DAC deck gives at 27 C and
1.8 V and again at the run's condition, and from 0.45 mV of comparator drift. The
comparator_drift row's bound is 0.3 mV, but the row is unmet and its largest figure is 0.45 mV at
3 sigma at ss, 85 C (CI runs on commits a9cec50 and 5e79e51), so the model takes that figure
while the row stays unmet.

.. figure:: model_spectrum.png
   :width: 80 %

   The model's record of the lowest SNDR (ff, 85 C, 8192 samples) before trim, with ±20 mV
   and ±2 % between the channels, and after it, with the drift and skew bounds applied. Made by
   ``doc/plots.py`` from the sign-off run's files.

The agreement bench (``benches/agreement.py``) runs the whole converter with its logic in Icarus
on a 1.7647 MHz sine (3/17 of the channel rate) of 0.68 V peak, 17 conversions a channel, with A
at offset +63 and gain 63 and B at offset -63 and gain 0, and converts the same sine on the model
with its blocks simulated at the same corner. The model samples at the nominal rising clock edge
of each code and adds its own delay d(g), so the clock-to-track delay is counted once. The first
code of each channel is start-up and is not compared, and each channel must give at least 16
distinct compared codes over at least 768 codes of range.

Caveats
-------

* The comparator noise is an estimate from .noise, because ngspice has no periodic noise
  analysis and its devices are silent in a transient. It holds the first stage at its
  integrating bias and takes the integration's bandwidth, which is the usual first-order
  estimate of a StrongARM's input noise, and adds the reset kT/C of the first-stage and latch
  nodes referred to the input through the first stage's gain. kT/C is computed from the
  extracted plate capacitance.
* The macro has no reference buffer. The benches drive vrefp, vrefn and vcm through 1 ohm and
  0.5 nH, and a system must hold the references as well.
* The trim is done at 27 C and 1.8 V at the die's own corner, and the residuals are judged over
  supply and temperature at that corner. The crossed corners (doc/crossed_corners.rst) are run
  outside sign-off.
* The gain trim moves a channel's sampling instant by about 0.17 ps a code at tt and 0.27 ps at
  ss (model bench, codes 0 and 63), because the selected capacitance slows the sampling network.
  Trimmed against pre-trim gain mismatch made as top-plate MIM, the skew stays within its 3 ps
  project bound at every corner (-2.83 to 2.49 ps), and the model carries this delay at the trim
  codes it chooses.
* Some budgets of the design's plan are broken while the specification's rows that they serve
  are met: the comparator's input noise is 496 to 634 uV rms against 400 uV (estimate with the
  reset terms), its drift 0.45 mV against 0.3 mV, the SNDR 55.3 to 56.4 dB against the plan's
  56 dB, and the gain residual up to 0.115 % against 0.103 % (doc/design_review.rst).
* The comparator's offset drift misses 0.3 mV at ss, 85 C and ff, 0 C, and the model adds the
  largest measured drift, 0.45 mV, in both signs.
* The third harmonic of the sampling switch is taken at 9.9 MHz and scaled with frequency, as
  the on-resistance's modulation of the tracking lag scales. It lies near the fit's numerical
  floor (below -95 dBc).
