Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and working
concrete cases by hand. A second reading of the plan added cases C1 to C6. The table keeps each finding,
how it was fixed and what covers it. Where the covering test belongs to a part that is not built yet, the
row names that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - K_fine from 128-cycle counts at two DAC codes is off by 15 to 44 %, and icp, the integral gain and
       the jump step all follow it.
     - major
     - Counts serve the band search only. K_fine comes from the settled accumulator with the loop closed
       at f0 and at f0 + 115 MHz.
     - Model rows bandwidth, peaking, relock and lock_time, and a logic-bench case with the oscillator
       gain 50 % off (``kfine_minus50pct``).
   * - R2
     - R_p·I_cp follows the beta-multiplier's 1/(µR), so the bandwidth moves by 0.8 to 1.4 times over
       corners where no trim sees it.
     - major
     - The pump reference is V_x/R_x with R_x an rppd matched to R_p. A closed-loop trim sets icp.
     - ``bias_bm`` makes ``icp_ref`` from V/R_x, and ``benches/cp.sp`` prints R_p·I_cp. Model rows
       bandwidth and peaking at every corner, with the icp that the trim chooses.
   * - R3
     - Integral gain in powers of two puts the zero at f_c/2.7 at fast, with 2.2 dB of peaking.
     - major
     - K_I = m·2^(g−10) with a 3-bit mantissa.
     - ``jc_intfilt`` has the mantissa. Model row peaking at the frame's lowest and highest segments.
   * - R4
     - The tank sits at VREG while both varactors are ground-referenced, so regulator noise reaches the
       oscillator at 420 to 620 MHz/V.
     - major
     - Both varactors are AC-coupled through MIM with their gate bias from ``vref``. The regulator's
       reference is filtered to a pole at or below 100 kHz.
     - The ``osc`` bench prints pushing. The jitter estimate with the regulator's .noise is not built yet
       (``signoff/pending``).
   * - R5
     - clk_div runs up to 182 MHz and is unrelated to clk_ref, so a flow that times both at 6.67 ns passes
       a part that fails.
     - major
     - The clocks are asynchronous. The word crosses by a synchroniser, and clk_div is constrained at
       5.5 ns.
     - ``jc_wordsync`` in the closed loop and the logic bench's runs at 161 and 182 MHz. The flow's slack
       rows are not built yet (``signoff/pending``).
   * - R6
     - Lock flagged from counts and TDC sums with 160 to 250 kHz of error left.
     - major
     - Lock when the accumulator settles, with the TDC out of saturation. C4 below reworks the test.
     - Model row lock_time, which also checks the frequency at the flag.
   * - R7
     - The requantizer reaches 256 and wraps to 0, a drop of 255 LSB.
     - major
     - Saturating accumulator and requantizer. Codes 0 to 15 and 240 to 255 are guard codes.
     - ``jc_intfilt`` saturates, and the ``osc`` bench counts the fine range over codes 16 to 239. The
       logic bench drives the accumulator above 250 and below 5.
   * - R8
     - A frame moved by 80 MHz reloads stale codes and never re-runs the band search.
     - major
     - A frame write clears the code store and re-runs band search and calibration when the frame leaves
       the band. Loss of lock escalates to a band search, then to ``cal_fail``.
     - The logic bench's frame writes, one of which moves the frame by 80 MHz into another band, and its
       forced 20 MHz step with the escalation.
   * - R9
     - A short transistor run cannot settle, and a long one breaks the CI budget.
     - major
     - Presets near lock, a 30 ps step, the modulator's quantization phase removed, and the two-run
       fallback at a corner that needs over 30 minutes.
     - The ``loop`` bench and its CPU minutes in the README.
   * - R10
     - At the frame wrap the N step acts at once but the reloaded code arrives 32 ns later, a kick of
       0.8 to 1.3 rad.
     - minor
     - The reload is applied five cycles ahead of its N step.
     - ``jc_chirp`` applies the reload five cycles ahead of the N step. Model rows chirp_error and
       relock_reload.
   * - R11
     - Tables of the plan disagreed.
     - minor
     - The tables were derived again.
     - Nothing to run.
   * - C1
     - A new f0 in the same band clears the code store, so the frame start jumps by 105 MHz with only the
       5 MHz feed-forward. The TDC saturates for over four windows and the ramp misses its error limit.
     - major
     - At a frame start with no stored code, preload a code interpolated from the calibration's two
       settled points for the new f0, and start the ramp only after lock there.
     - The logic bench writes f0 from 4.20 to 4.21 GHz during a frame.
   * - C2
     - A 64-cycle count resolves 68 MHz, so at f0 = 4.2245 GHz a reading of 63 sends the band search below
       centre, beyond what one neighbour can reach, and ``cal_fail`` is raised though a higher band holds
       the frame.
     - major
     - Search for the frame's centre. After the last decision, a 256-cycle count shifts the band by the
       whole remaining error, followed by a recount.
     - The logic bench sweeps f0 and the count's phase, and the fault ``search_aims_at_f0`` must fail it.
   * - C3
     - With K_fine unknown the loop slews 115 MHz at 6 to 9 MHz/µs, so K_fine calibration takes 6 to 19 µs
       and cold start passes 20 µs.
     - major
     - Preload each calibration step with the code from the nominal K_fine, keep the raised K_I until the
       TDC leaves saturation, and redo the time budget with one band retry.
     - Model row lock_time at every corner.
   * - C4
     - Over 128 cycles the accumulator moves by an even multiple of K_I (40 to 60 kHz), so a 50 kHz lock
       threshold needs exactly 64 ones, and a ramp alone moves 427 kHz a window.
     - major
     - Compare window averages of the accumulator with the commanded ramp removed, against a threshold set
       from the simulated spread in lock.
     - Model row lock_time and the logic bench's lock detection during ramps.
   * - C5
     - With the TDC pump's inputs open, the proportional path alone removes the 30 ps step and carries a
       5 MHz step with feed-forward, so the lock rows pass with no integral action.
     - major
     - A second settling run steps the word by 5 MHz without feed-forward. Its phase error at 1.2 µs must
       have fallen well below the 142 ps that the proportional path alone would hold.
     - Row ``integral_action`` of the ``loop`` bench at every corner. The comparison with the model's trace
       is not built yet (``signoff/pending``).
   * - C6
     - The DAC reference, V_cm and the varactor gate bias had no block and no noise budget, and the DAC
       reference would reach the oscillator at up to 420 MHz/V.
     - major
     - The ``vref`` block drives all three, each with a noise limit from its own MHz/V.
     - ``benches/bias.sp`` prints each output's noise. Their place in the jitter figure is not built yet.

Review after the first closed loop
----------------------------------

A reading of the first loop as built, with its netlists and waveforms, added R12 to R20. R19 and R20
belong to the drawn ``cp_tdc`` and the corner crossings, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - The first CI run took 169 CPU minutes for a third of the specification, and a model-row fault
       would rerun a long bench at every corner.
     - major
     - A bench's independent ngspice runs go in parallel, one folder and one thread each, and every run
       holds one of nproc slots of the machine, so the benches and corners that sign-off starts together
       never oversubscribe it. Short runs take a free slot first, then the two longest runs, then the
       word step's run. The word step without feed-forward rides in the loop bench's settling runs, so
       the ``integ`` bench is gone. The loop bench carries two settling runs, one ten-cycle transistor
       run started off the lock point, whose first divider edge comes from a run stopped at that edge,
       and its oscillator fit in two rounds, and the ``osc`` bench reads each point over 1.5 to 3.2 ns.
       The model's fault is aimed at the short ``model`` bench.
     - The CPU table and the cost table in the README, from clean-clone CI runs on 8 processors (27
       minutes, 133 CPU minutes) and on two (71 minutes).
   * - R13
     - The cold start with one band retry came to 21.5 µs by cycle counts, and the K_fine preload from a
       nominal 1.4 MHz/LSB landed 27 to 46 MHz off on the designed curve.
     - major
     - The cold-start table in ``doc/sequencer.md`` is counted in cycles from the model. KNOM resets to
       the designed slope, the lock wait uses 64-cycle windows, and the band search stops within one
       band step. The neighbour band is chosen at the close, before K_fine is measured, so a retry
       repeats only the close, and the trim counts 64 cycles.
     - Model row ``lock_time`` at every corner and the logic bench's six retry cases, whose starts lock
       within 20 µs (17.2 to 19.6 µs at tt, up to 19.4 µs at slow and fast on the model bench's
       parameter files).
   * - R14
     - The locked agreement rows pass a model whose TDC path is dead, because the proportional path alone
       stays within 20 % of the step.
     - major
     - The loop bench prints both rows as locked. Own rows add ``integral_action`` at every corner and
       ``agree_trace``, the 64-cycle phase-error traces after a word step without feed-forward. The
       model still lacks the V_cm buffer's output impedance, which leaves ``agree_trace`` at 11.2 % at
       tt (``doc/failures/model-vcm-buffer-impedance.md``).
     - Rows ``integral_action`` and ``agree_trace`` at every corner, where the loop bench runs the model
       on the settling runs' presets, and ``meas`` tests on recorded traces, where a dead TDC path and
       a halved K_prop fail ``agree_trace``.
   * - R15
     - The 100 ns mean in lock wandered 200 kHz rms and 600 kHz peak, past the relock threshold.
     - major
     - Most of the 600 kHz was the relock transient in too short a run. Of the rest, the DAC reference
       sagged under code bursts (a bleeder on vrefdac), the modulator's quantization reached vprop (the
       integral path cancels the known part, and the ripple pole moves to about 10 MHz), and the
       first-order requantizer idled near integer codes (second order now). With ``jc_logic``
       co-simulated, the cancelling adds wander on transistors (360 against 66 kHz at fast). The
       cause is the ladder's static step at code 128 (DNL -0.11 LSB at slow, +0.10 at fast), which
       the cancelling's code activity turns into wander; rungs trimmed for one corner give 56 kHz at
       fast and 70 kHz at slow (``doc/failures/dac-major-carry-cancel.md``). A ladder that holds the
       step within 0.02 LSB at every corner is not built yet.
     - Own rows ``lock_wander_model`` and ``lock_wander`` (the phase step's settling run, its last 1 µs)
       at every corner, and ``relock`` at every corner. ``lock_wander`` is listed in
       ``signoff/pending`` with its attempts in ``doc/attempts.md``.
   * - R16
     - The DAC filter's delay is 34 ns, not the 11 and 13 MHz poles once written, so the −115 MHz wrap
       left 190 ps at the PFD against a 160 ps full scale.
     - minor
     - The frame generator slews the word and the code over 256 cycles at the wrap with the boost off.
       The fits measure the DAC poles with the varactor load (about 3 and 10 MHz at tt).
     - Model rows ``chirp_error`` and ``relock_reload`` at every corner, and ``jc_chirp``'s own test.
   * - R17
     - At slow the jump's feed-forward never reached vfine, and the boosted integral path overshot.
     - major
     - The cause was the DAC reference. Its regulator's pass, at 0.15 mA, acted as a 660 Ω diode faster
       than its amplifier, and a 3-code step pulled vrefdac 32 mV down for 200 ns. A 2.5 kΩ bleeder holds
       the pass at 0.55 mA. Every co-simulated run is also replayed in the RTL, pin by pin.
     - Rows ``lock_every_corner`` and ``lock_every_corner_settled`` at slow, and row ``logic_replay``
       with its tests on a recorded pin trace.
   * - R18
     - The lock plot's phase trace read as a 155 ps static offset, from an arbitrary constant in the
       quantization sum.
     - minor
     - The trace is referenced to the raw PFD offset, printed as ``static_offset_ps``.
     - Loop bench figure ``static_offset_ps`` and ``doc/plots/lock_transient.png``.
   * - R21
     - R_p returned the pump current through a 40 µA V_cm follower that peaked at 0.93 kΩ near 3 MHz at
       tt and 1.25 kΩ near 2 MHz at slow, sank 40 µA against a 0.5 mA pump, and was also the TDC
       comparator's threshold. The model drove V_cm from an ideal source.
     - major
     - ``vref`` returns R_p through a class-AB pair of followers biased by a replica (1.25 to 1.6 mA),
       16.8, 22.5 and 13.2 Ω at most from 10 kHz to 20 MHz at tt, slow and fast, and holds ±0.69 mA
       within 0.84 mV. The comparator's threshold ``vth`` has its own filter branch. ``fit_rc.sp`` fits
       R_p, C_p and the ripple section through ``bias_bm`` and ``vref``.
     - Own row ``vcm_zout`` (bias bench, AC) at every corner, ``noise_vcm``, and the model rows
       ``peaking`` and ``bandwidth``.
   * - R22
     - The model's fine path was a curve through five codes, so its loop wandered 26 kHz in lock where the
       transistor core wandered 102 to 270 kHz.
     - major
     - The model takes the ladder's 256 static levels from ``fit_levels.sp`` (ladder on ``vref`` with the
       varactor's leakage) and each band's curve in volts. It runs the settling run's presets and step
       for as long as the settling run, and the loop bench compares the two wanders.
     - Own row ``agree_wander`` at every corner. The comparison found the DAC reference's sag: the
       R-2R ladder draws 0 to 101 µA from ``vrefdac``, jumping between neighbouring codes, and the
       regulator rose to 120 Ω near 10 MHz (``doc/failures/dac-reference-sag.md``). ``vrefdac`` is now a
       shunt regulator with a flipped follower, own row ``vrefdac_zout`` (11.5, 15.7 and 10.0 Ω), and the
       model carries the reference's impedance and the ladder's current per code (``fit_dacref.sp``).
       ``agree_wander`` then reads 23, 59 and 117 % at tt, slow and fast (listed at fast). ``relock``,
       ``relock_reload``, ``lock_time`` and ``chirp_error`` are measured on that model.
   * - R23
     - With the cancelling on the integral DAC, its code crossed the major carry and the ladder's static
       step there (−0.11 LSB at slow, +0.10 LSB at fast) came out as wander, which no one ladder can trim.
     - major
     - The cancelling left the integral path. ``jc_cancel`` rounds the modulator's phase to 1/32 period
       with error feedback, and ``cp_cancel``, a signed current DAC mirrored from the pump reference with
       its trim, takes that charge off vp in the half period after the pump pulse
       (``doc/loop_dynamics.md``). The integral DAC now moves by about ±1.5 codes in lock.
     - ``lock_wander`` at every corner: 28.8, 48.1 and 28.3 kHz with the stiff DAC reference (76.6, 59.5
       and 62.8 kHz before it). Own rows ``cancel_match`` (cancel bench; 3.1, 4.0 and 4.3 % with the
       43-MOS cell) and ``dac_dnl`` (ten mismatch samples of the ladder at tt; 0.43 LSB worst with the
       2 × 77 µm units).
   * - R24
     - The lock flag judged the integral code and the TDC's saturation, so a loop wandering 270 kHz read
       locked.
     - minor
     - The flag's promise is stated in frequency terms in ``doc/datasheet.md``: it sees the integral
       path's window means and not what the proportional path takes back within a window.
     - Logic-bench case ``flag_short_excursion``.
   * - R25
     - At slow ``agree_phase_step`` held because the soft V_cm gave the transistor loop the overshoot that
       the model has.
     - major
     - With the stiff return the transistor loop recovers from the 30 ps step more slowly than the model
       over the first 40 cycles at slow and does not overshoot, while the model overshoots by 6 ps. The
       pump's small-offset gain on transistors does not explain it (``doc/attempts.md``). Part of it at
       slow was the model's missing zero-offset charge. At tt and fast the settling run keeps a 5 to 6 ps offset
       after the step whose cause is not found yet.
     - ``agree_phase_step`` at every corner. The model's pumps now carry their charge at zero phase
       offset from the pump bench (``doc/failures/model-pump-zero-offset.md``), which had put the model's
       lock point 33 ps late at slow. With that and the stiff DAC reference it reads 16.7, 14.0 and
       23.8 % (listed at fast), ``agree_freq_step`` 7.2, 11.2 and 10.4 %, and ``agree_trace`` 8.3, 12.2
       and 7.4 % (listed at slow).
   * - R26
     - A frame written into the same band could sit where the fine gain has fallen, and its last segments
       never relocked.
     - major
     - A written frame is accepted only if its codes stay within 88 to 180, where the local fine gain stays
       above about 0.7 of the calibrated one; otherwise the band search and calibration run again. The
       K_fine cases are held to 20 µs from 0.85 to 1.15 of the fitted gain (corners ±8 %, layout ±7 %).
     - Logic-bench cases ``frame_write_80mhz``, ``frame_write_inside``, ``kfine_minus15pct`` and
       ``kfine_plus15pct``.
   * - R27
     - During the band search ``en_pump`` drove no circuit, and the pumps pulled the counted oscillator.
     - major
     - ``en_pump`` holds the PFD in reset, and R_p keeps vp at V_cm.
     - Own row ``search_vp_hold`` (search bench) and ``lock_time``.
   * - R28
     - At ff, 125 C and 1.26 V the regulator gives 0.67 V and the CML cell stops; at ss, −40 C and 1.14 V it
       is in dropout.
     - critical
     - None yet, listed as ``corner_crossings``.
     - ``psrr`` and ``reg_vout`` at every crossing.
   * - R29
     - A 64-cycle band count read one edge off sent a bit the wrong way; two recounts put cold starts at slow
       past 20 µs.
     - major
     - The band moves by the 256-cycle count's error without a recount (C2).
     - Own row ``lock_time_sweep``.
