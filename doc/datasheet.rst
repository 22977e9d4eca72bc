Humtri datasheet
================

Humtri is a 4-bit, 1 GS/s flash ADC macro on IHP SG13G2 for one I or Q path of a UWB ranging receiver. Fifteen comparators compare the input with the taps of an rppd ladder. Each comparator is a low-gain preamplifier with triode loads, two track-and-latch stages and a precharged regenerative latch, with a 5-bit current trim DAC on the preamplifier outputs. At start-up the calibration logic humtri_cal trims all fifteen comparators in parallel by a successive-approximation search with a majority of 8 decisions a bit, then releases the thermometer and binary outputs.

The figures below say where each one comes from: the transistors with the drawn slice as extracted (the ladder, bias, clock tree and buffers as schematics), the schematic leaf cells, or the real-number model. Each names its run. Figures that are estimates are listed at the end.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply vdd
     - 1.08 to 1.32 V (sg13_lv devices), the macro's only supply
   * - temperature
     - -40 to 125 C
   * - input span
     - vrefn 0.75 V to vrefp 1.05 V, 18.75 mV a code
   * - sample clock clk
     - 1 GHz, 0 to vdd, sampled on its falling edge at the slices
   * - calibration clock clk_cal
     - 100 MHz, asynchronous to clk
   * - bias ibias
     - 20 uA into the macro

Ports
-----

.. list-table:: macro humtri_adc
   :header-rows: 1

   * - port
     - dir
     - note
   * - vdd, vss
     - supply
     -
   * - vin
     - in
     - 0.75 to 1.05 V, driven from 50 ohm in the benches
   * - vrefp, vrefn
     - in
     - 1.05 V and 0.75 V, from 10 ohm in the benches; the ladder between them is 16 rppd units of 25 ohm, so they carry about 0.7 mA
   * - ibias
     - in
     - 20 uA
   * - clk
     - in
     - 1 GHz
   * - cal
     - in
     - ties both inputs of every comparator to its tap
   * - trim[74:0]
     - in
     - comparator k takes trim[5k-1:5k-5], MSB first, offset binary; a higher code lowers the threshold
   * - dout[14:0]
     - out
     - held decisions, comparator k drives dout[k-1]
   * - clkout
     - out
     - buffered copy of slice 8's clock; it clocks the logic

.. list-table:: logic humtri_cal
   :header-rows: 1

   * - port
     - dir
     - note
   * - clk_cal
     - in
     - 100 MHz
   * - rst_n
     - in
     - asserted asynchronously, released through a synchroniser in each domain
   * - clk
     - in
     - the macro's clkout; every register of this domain takes its falling edge
   * - dout[14:0]
     - in
     - captured on the falling edge of clk, and through two flops into clk_cal
   * - cal, trim[74:0]
     - out
     - to the macro
   * - cal_done, cal_fault
     - out
     - cal_fault: a trim code ended at 0 or 31, or clk was lost during the search
   * - therm[14:0]
     - out
     - zero until release, then dout registered on the falling edge of clk
   * - code[3:0]
     - out
     - binary code of therm, registered on the falling edge of clk

A sample taken at falling edge n of clk at the slices is in dout after rising edge n+1, in therm at falling edge n+1 and in code at falling edge n+4 of clkout. The encoder is pipelined over three registers, since the kit's slow Liberty leaves room for about one gate in a period after a register's clock-to-output and setup. It expects a thermometer without bubbles.

Calibration
-----------

After reset release the logic raises cal and sets every trim code to 16. It starts the search once it has seen clk running (a request echoed through clk's own synchroniser, four round trips). For each bit from the MSB down it sets the bit, waits 3 clk_cal cycles, counts 8 decisions and clears the bit when more than 4 read 1. It then drops cal and raises cal_done one clk_cal cycle later. therm is released through two flops on clk after that. A reset during the search restarts it, a loss of clk restarts it and sets cal_fault, and a code that ends at 0 or 31 sets cal_fault.

In the model bench, with the real logic on the model at a 100 MHz clk_cal and a 1 GHz clk, cal_done rises 701.6 ns after reset release at typ, slow and fast (the limit is 1 us). That is 70.2 clk_cal cycles, where the architecture's sequence counts 64: each round trip of the handshake that detects clk crosses two flops in each domain, so the four trips take several cycles each. The transistor benches run clk_cal at 495 MHz to save time, and cal_done rises 147.9 ns into the convert deck at typ (CI run of b406b09).

Results
-------

The specification's rows and the project's own, from the fresh-clone CI run of commit 9556911 (2026-12-26). The logic and flow rows of that run were met (0 failed checks, 0 unknown outputs, 0 violations, setup slack 0.031 ns at slow, hold slack 0.113 ns at fast). The slice's configuration ended SIGNOFF PASS. "Extracted slice" means the drawn slice as Magic extracts it (wiring capacitance), inside a macro whose other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - corner
     - source
     - run
   * - ramp_typ
     - at most 1 LSB
     - 0.059 LSB
     - typ
     - transistors, extracted slice
     - CI 9556911
   * - ramp
     - at most 1 LSB
     - 0.116 LSB at slow (typ 0.059, fast 0.049)
     - every corner
     - transistors, extracted slice
     - CI 9556911
   * - recovery
     - 0 wrong of 60
     - 0, each level half a period before its sample
     - slow
     - transistors, extracted slice
     - CI 9556911
   * - recovery_lead (project)
     - at most 500 ps
     - 477.6 ps
     - slow
     - transistors, extracted slice
     - CI 9556911
   * - power
     - at most 14 mW
     - 13.49 mW (slow 10.47, fast 16.92, not judged)
     - typ
     - transistors, extracted slice
     - CI 9556911
   * - residual_offset, 30 draws
     - at most 4.7 mV
     - 2.28 mV
     - slow
     - transistors, extracted slice, taps 1, 8 and 15
     - CI 9556911
   * - trim_in_range, 30 draws
     - at least 1 code
     - 5 codes
     - slow
     - transistors, extracted slice
     - CI 9556911
   * - offset_before_trim, 30 draws
     - reported only
     - -13.2 to +16.1 mV, sigma 7.09 mV
     - slow
     - transistors, extracted slice
     - CI 9556911
   * - offset_spread_steps (project)
     - sigma at most 3.2 steps
     - 4.66 steps (missed, pending)
     - slow
     - transistors, extracted slice
     - CI 9556911
   * - cal_time
     - at most 1000 ns
     - 701.6 ns
     - every corner
     - model and logic
     - CI 9556911
   * - threshold_agreement
     - at most 2 mV
     - 0.424 mV at fast (slow 0.127, typ 0.314)
     - every corner
     - model against extracted slice
     - CI 9556911
   * - dnl (stretch)
     - at most 0.3 LSB
     - 0.109 LSB
     - slow
     - model
     - CI 9556911
   * - enob (stretch)
     - at least 3.6 bits
     - 3.824 bits at fast (slow 3.964, typ 3.877)
     - every corner
     - model
     - CI 9556911
   * - trim_step_tap1, _tap8, _tap15 (project)
     - 1.3 to 1.7 mV
     - 1.465 mV (tap 1, fast) to 1.699 mV
     - every corner
     - transistors, extracted slice, threshold by bisection
     - CI 9556911
   * - model_trim_step (project)
     - at least 1.3 mV
     - 1.477 mV
     - slow
     - model bench
     - CI 9556911
   * - model_offset_code16 (project)
     - at most 1 step
     - 0.616 steps at fast (slow 0.496, typ 0.568)
     - every corner
     - model bench
     - CI 9556911
   * - chain_decisions (project)
     - 0
     - 0 at typ, slow and fast
     - all
     - transistors, extracted slice
     - CI 9556911
   * - capture_margin (project)
     - at least 100 ps
     - 144.3 ps (typ 349.9, fast 381.1)
     - slow
     - transistors, extracted slice
     - CI 9556911
   * - ramp_mismatch (project)
     - at most 1 LSB
     - 0.355 LSB (draw 1), 0.066 LSB (draw 2)
     - typ
     - transistors with mismatch, extracted slice
     - CI 9556911
   * - cal_fault_mismatch (project)
     - 0
     - 1 in draw 1 (slices 3 and 6 at code 0), 0 in draw 2 (missed, pending)
     - typ
     - transistors with mismatch, extracted slice
     - CI 9556911
   * - slice_threshold
     - within 18.75 mV
     - -0.997 mV worst
     - typ, slow, fast
     - transistors, extracted slice
     - CI 9556911
   * - slice DRC and LVS
     - zero errors, match
     - zero, match
     -
     - drawn slice
     - CI 9556911

At ss with 1.08 V and 125 C, inside the operating range but away from the recovery row's corner, a 0.5 LSB overdrive after a full-scale step fails. The recovery bench at that crossing (signoff sim of benches/crossings/crossings.toml, 2026-12-26, on the circuits of commit 9556911) read 51 of 60 such samples wrong, most codes one away from ideal and some two, and full-scale levels that follow a step also read one code off. No row of the specification binds there.

threshold_agreement compares the transistors' search, which ngspice runs without noise, with the logic's search on the model with its noise off. The model now takes each tap's trim step from the clocked slice's threshold at codes 16 and 15, with the DC balance giving only the shape of the 32 levels, which removed most of the 1.15 mV that the previous design left at fast.

Offsets before and after trim
-----------------------------

The selfcal bench calibrates one extracted slice with the logic in each of 30 fixed-seed mismatch draws at slow (1.08 V, -40 C), taking taps 8, 15 and 1 in turn (CI run of 9556911). Before trim the threshold lies -13.2 to +16.1 mV from the tap (standard deviation 7.09 mV, 4.66 of each draw's own steps); after trim it lies within 2.28 mV of the tap, and every draw ends at least 5 codes from an end of the trim range. At typ and at fast with 1.08 V and 125 C (``make coverage``, see the README) the spread is 10.7 and 10.2 mV, and one of the 30 draws at the latter crossing ended at an end code.

The threshold step from code 16 to 15 at taps 1, 8 and 15 (trimstep bench, bisection on the clocked slice, 25 ohm ladder units) is 1.46 to 1.70 mV over the corners. The replica pair of the gm-tracking trim unit is 64/0.52 um, so its own offset moves the step of a die by about 2.6%.

.. image:: offsets_slow.png

The picture above is from the CI run of b406b09 (the previous design, tap 8 only) and was not redrawn.

Linearity and spectrum (model)
------------------------------

The model is humtri_adc in model/humtri_adc.sv. Each comparator sees the input through a single pole at its front end's bandwidth, samples it at the slices' falling edge, adds a Gaussian draw of its input-referred noise, compares it with its tap plus its offset at code 16 plus the shift of its present trim code, and drives dout after the next rising edge plus a delay that grows as the logarithm of the overdrive falls. Every parameter comes from the model bench at the same corner (model/params holds the files of slow and typ). For DNL and ENOB the model adds to each offset a seeded draw from the spread that the model bench measures (seed 7).

.. list-table:: model, after calibration by humtri_cal at 100 MHz
   :header-rows: 1

   * - figure
     - slow
     - typ
     - run
   * - DNL after trim, from the 15 trimmed thresholds
     - 0.072 LSB
     - 0.090 LSB
     - model bench, commit 5b4ce15
   * - INL after trim (the ladder's end taps included)
     - 0.278 LSB
     - 0.383 LSB
     - model bench, commit 5b4ce15
   * - DNL and INL with the trim held at code 16
     - 0.968 and 1.211 LSB
     - 1.136 and 1.392 LSB
     - model bench, commit 5b4ce15
   * - ENOB, 489.99 MHz, 4096 samples
     - 3.766 bits
     - 3.860 bits
     - model bench, commit 5b4ce15
   * - DNL and INL from a ramp histogram, 65536 samples, at least 3394 a code
     - 0.068 and 0.281 LSB
     -
     - ``make model-ramp PARAMS=model/params/slow.par``, commit 5b4ce15
   * - ENOB, 490.05 MHz, 16384 samples
     - 3.765 bits
     -
     - ``make model-spectrum PARAMS=model/params/slow.par``, commit 5b4ce15

The ENOB of an ideal 4-bit quantizer of the same samples is 3.995 bits. The model at slow loses 0.23 bits. Runs of the 4096-sample tone with one parameter of the slow file changed at a time put most of it on the front end's 1.1 GHz pole (3.928 bits with the pole moved to 100 GHz), 0.03 bits on decisions near a threshold that reach dout late (3.796 bits with the delay held at its 30 mV value), and none measurable on the noise.

``make tone-transistors`` ran the calibrated macro on the transistors with 64 coherent samples of a 484.375 MHz tone, beside the model with a record of the same length, at commit 5b4ce15:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors, ENOB
     - ideal quantizer of the same inputs
     - amplitude of the tone in the codes
     - model, ENOB (64 samples)
   * - slow
     - 3.739 bits
     - 4.040 bits
     - 0.933 of the input's
     - 3.763 bits
   * - typ
     - 3.973 bits
     - 4.037 bits
     - 0.975 of the input's
     - 3.769 bits

At slow the model agrees with the transistors within 0.03 bits. At typ it reads 0.2 bits low, because it carries drawn offsets and noise that the transistor run, without mismatch and silent in transient, does not. Sixty-four samples leave each ENOB uncertain by a few hundredths of a bit.

.. image:: model_codes_slow.png

.. image:: model_linearity_slow.png

.. image:: model_spectrum_slow.png

Area
----

The slice is drawn: 26.0 x 83.9 um, 2190 um^2 by the drawn cell's extent as signoff reads it, with 298 fF of extracted wiring, DRC clean and LVS matched (``signoff/humtri_slice.toml``). The rest of the macro is not drawn, so its area is an estimate. Fifteen slices side by side take 390 x 82.4 um, about 0.032 mm^2, and the ladder, bias and clock tree are taken at about a third of that again, which gives about 0.045 mm^2 for the analog core, against the 0.05 mm^2 planned. The calibration logic, placed and routed by the flow, holds 22466 um^2 of standard cells at 64% utilisation in a 230 x 230 um block (0.053 mm^2), so the macro with its logic is about 0.1 mm^2.

.. image:: slice_layout.png

Estimates and what was not run
------------------------------

- Noise. ngspice devices are silent in transient, so no transistor figure carries noise. The model's decision noise is the front end's integrated output noise from .noise (15 slices on their 50 ohm input, TL1 tracking) referred to the input by the DC gain, 0.55 mV rms at slow and 0.75 mV at typ. It leaves out TL1's and the latches' own noise and the sampling.
- The model's offset spread is a DC estimate that reads low (3.78 mV at slow against 7.09 mV from the selfcal bench's transient draws, CI run of 9556911), so its untrimmed DNL reads low too.
- The model's front-end bandwidth is small-signal (AC from the 50 ohm source to the preamplifier outputs), and its decision delay is a fit of two overdrives. The model has no slewing, so a full-scale tone near Nyquist is compressed less than on the transistors.
- Undrawn blocks. The ladder, bias, clock tree, buffers and clkout's buffer are schematics with estimated wiring capacitance; only the slice is drawn and extracted. The macro's area is an estimate.
- Power is the transistor figure at typ over the convert bench's ramp; the logic's power is not included.
- The flow's figures are for the logic alone, with dout's input delays taken from the chain bench of one slice.
- Not run: a transient noise simulation, an extracted macro, the logic's LVS, the long model records at typ and fast.
