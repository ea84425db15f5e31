Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand. A second
review of the plan added three cases (C1 to C3). Each finding is kept here with its failing case,
its severity, what was done, and the test or run that covers it in this project. Figures are from
the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - Forward body bias at ff_hot, code 0: V_phi plus the stage drop across a switch's body
       junction exceeds 0.6 V with 25 pF flying capacitors.
     - high
     - 50 pF flying capacitors. The project row ``body_bias`` holds the peak under 0.6 V at every
       corner.
     - ``top`` prints ``body_bias_peak`` over the whole run (0.388 V at tt, 0.463 V at ff_hot,
       0.399 V at ss_cold); row ``body_bias``.
   * - R2
     - Start-up from zero: the stage drop approaches (V_ideal - vout)/N, which could push the body
       bias to 0.66 to 0.8 V in the first window.
     - medium
     - No soft start was built, because the start-up runs do not show the case (see C1). The
       project row ``body_bias_startup`` fails the start-up bench above 0.6 V at every corner.
     - ``startup`` prints ``body_bias_peak``; row ``body_bias_startup``.
   * - R3
     - DTMOS junction current at ff_hot: efficiency fails near 270 um of DTMOS NMOS.
     - high
     - Held, and not met. The switches needed 160 um each (1280 um in the pump) and the driver
       2000 um to work at all at tt, far over the 200 um budget. At ff_hot the driver draws
       23.6 uA of the 24.6 uA input and the efficiency is 13.9 %. The row is open.
     - ``top`` prints the input-current breakdown (pump, driver, ideal, excess); row
       ``efficiency`` at ff_hot.
   * - R4
     - ss_cold: the lvt PMOS conducts 8 to 15 times less, so no code reaches the trip.
     - high
     - Held. Started at 1.30 V, the output collapses to 0.007 V at ss_cold and no code passes.
       The clock driver is the weaker part at ss_cold in this first cut. Open.
     - rows ``vout_mean``, ``efficiency`` and ``calibration_code`` at ss_cold.
   * - R5
     - Comparator kickback of up to 0.2 V on the 2.49 MOhm tap, against a stiff reference.
     - high
     - The reference reaches the comparator through a res_xhigh_po arm built like the divider, so
       the kick is common-mode (about 0.11 V on each input, equal).
     - ``trip`` with the real divider and reference arm: 3 sigma within -21.7 / +21.9 mV over 30
       samples.
   * - R6
     - Strobe after the divider's release, so every decision failed.
     - medium
     - Strobe at cycle 30 with the divider on, sample at 31, release at 32; port sense_en_n.
     - ``trip`` and ``sense_current`` follow the window's cycle timing; the directed Icarus case
       ``window`` checks the edges; ``top`` runs the logic's own windows.
   * - R7
     - ``no code passes`` and ``only code 15 passes`` both end at lo = 15.
     - medium
     - The search runs over 0 to 14 after code 14 passes. When code 14 fails, a short decision at
       code 15 runs; code 15 is kept only when it passes twice in a row, and a fail asserts
       no_pass and returns to code 14.
     - directed Icarus cases ``none_pass`` and ``only_15``.
   * - R8
     - A model fitted at code 8 alone misses the input current that grows with frequency and any
       constant loss.
     - high
     - The model is fitted at two codes (2 and 14) and two loads (0.5 and 0.9 uA), so that
       R_on, I_x and alpha separate, and its input current at the same points gives I_0 and k_f.
       Codes 0 and 15 and the chosen code are compared at 1 uA, never a fitted point. Met at tt
       and ff_hot with little room at code 15 (doc/notes/model-high-code.md); no figure at
       ss_cold, where the pump does not settle at the fit loads.
     - ``model`` bench; rows ``model_lowest``, ``model_highest`` and ``model_chosen``.
   * - R9
     - CI time: the plan's lines add up to 61 CPU minutes, not 55.
     - low
     - CPU times of each bench are recorded in the README. The clean-clone run of 7f99f03, with
       the model, logic and flow benches and four planted faults, took 30 minutes and 137 CPU
       minutes.
     - README, benchmark table.
   * - C1
     - Soft start belongs to no block: at 0.45 V and ff_hot from zero the body junction would see
       V_phi plus a 0.4 V stage drop.
     - medium
     - Did not hold in simulation: from zero the flying nodes follow their phases and the peak
       stays near V_phi. The start-up bench with the real driver gives 0.369 V at tt, 0.382 V at
       ss_cold and 0.436 V at ff_hot from a 0.45 V input. No soft start is built. The start-up
       bench fails above 0.6 V through the row ``body_bias_startup``.
     - ``startup`` at every corner; row ``body_bias_startup``.
   * - C2
     - An input that arrives after reset: code 7 is judged after 78 us of input and fails, and the
       search ends four steps too high, or at code 15 with no calibration after the input.
     - high
     - The logic first checks code 14 and repeats that check, with no_pass asserted, until it
       passes; the search then starts at code 7. The model bench runs the input arriving 0.1, 0.4,
       1, 1.5, 2 and 2.5 ms after reset, with the start-up delay and time constant fitted at this
       corner, and its worst calibration time is the ``calibration_time`` figure.
     - directed Icarus cases ``late_400us`` and ``late_2500us``; the ``logic`` bench's late
       cases; ``model`` bench, row ``calibration_time``.
   * - C3
     - The output falls from code 14 to code 15, so the no_pass fallback gives less voltage for
       more power.
     - medium
     - Held, more strongly than the case predicted: 1.39 V at code 14 and 1.16 V at code 15 at tt.
       A failed code 15 returns to code 14 and holds it with no_pass. The settled output does not
       rise with code at the top of the range.
     - directed Icarus case ``none_pass``; stretch row ``vout_low_input`` runs ``top`` at 0.30 V
       (the output collapses to 0.030 V there, no_pass).

Review of the first transistor cut
----------------------------------

The first cut was read from its own CI run and waveforms, and the revised plan was then reviewed
afresh (D1 to D9 from the first cut, P1 to P5 from the plan). Figures are from the schematic
unless a row says otherwise. Scratch runs named here were made outside the project's benches and
are recorded in ``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - D1
     - ss_cold, code 14: the phases swing -0.04 to 0.27 V and are high for a small part of the
       period; the duty cycle collapses along the driver chain and the output falls to 7 mV.
     - high
     - New driver: a wide gate-driven stage whose PMOS has its n-well on the 1.8 V clock, then one
       DTMOS stage per phase with a header gated by the other phase. Not closed at ss_cold: the
       duty cycle is 43.8 % at code 8 and 23.7 % at code 14, and no code passes the trip. Three
       attempts and the device analysis are in the notes; rows open in signoff/pending.
     - ``pump_driver`` rows ``driver_duty_low``, ``driver_high_level`` at codes 0, 8, 14, 15 and
       every corner; ``top`` at ss_cold.
   * - D2
     - ff_hot: 23.5 of 24.6 uA through the driver, not explained by the known parts.
     - high
     - Measured by terminal (doc/notes/ff-hot-input-split.md): 34 nA/um of off current in the lvt
       PMOS at VDS = 0.43 V, 5 uA of DTMOS body current, 10 uA only while switching. Body
       resistor of 600 kOhm with a 14.4 pF gate-to-body MIM on the final NMOS, L = 0.5 um
       pull-up in series with the header, gate-driven PMOS reverse biased when off. Efficiency at
       ff_hot rose from 13.9 % to 36.8 % (top, code 0). The driver still draws 3.9 uA beyond the
       transfer current, against a 1.5 uA bound.
     - rows ``efficiency`` at ff_hot and ``driver_excess``.
   * - D3
     - The p-wells rise above the deep n-well on vout in start-up and in the ss_cold collapse,
       held as a linear capacitor and counted by no row.
     - high
     - Each pump stage has its own deep n-well on its output, and the driver's on vin. The
       p-well to deep n-well junctions are counted in ``body_bias_peak`` and printed as
       ``pwell_above_dnw`` (0.387 V at ff_hot in top). The drawn pump extracts these junctions as
       linear capacitance only. Short start-up runs (100 us, tt and ff_hot) with the kit's pw2dn
       diode on every p-well, its series resistance set to zero in a scratch copy because the
       kit's value stalls the transient, stayed within 2.7 mV of linear stand-ins of the kit's
       capacitance; the highest junction reached 0.556 V at ff_hot for about 40 ns. The driver's
       stand-in went from 0.3 to 0.7 pF (doc/notes/well-diode-models.md).
     - rows ``pwell_bias`` and ``pwell_bias_startup``; ``body_bias`` and ``body_bias_startup``;
       recorded runs.
   * - D4
     - Comparator stuck low at tt: the window lands at code 14 and the output rows pass on a
       circuit that failed.
     - high
     - ``top`` prints no output figures and fails when cal_done is low or no_pass is high at the
       end, or when the window starts less than five output time constants after cal_done.
     - rows ``calibration_done`` and ``calibration_pass`` at every corner; ``tests/test_top.py``.
   * - D5
     - The search assumes the output rises with code up to 14; the first cut peaked below 15.
     - medium
     - Not mended. ``code_step`` shows the settled output falling from code 13 to code 14 by
       43 mV at tt, and at every crossing, because the driver's switching current grows with
       frequency. Code 14 still passes the trip at tt and ff_hot, so the search ends correctly
       there. Open in signoff/pending.
     - row ``code_step`` at every corner; ``make crossings``.
   * - D6
     - The on DTMOS NMOS in deep n-well is also the kit's vertical NPN, not in the netlist.
     - medium
     - One scratch run at ff_hot, code 0, with sky130_fd_pr__npn_05v5 instances on every pump
       switch and final driver NMOS (emitter areas from the drawn n+): output 1.521 V against
       1.522 V without them, input current 11.42 uA against 11.41 uA. The body resistor keeps the
       forward bias low enough that the NPN does not matter.
     - recorded run (this row).
   * - D7
     - At the default tolerance the sense path's trip moves by tens of millivolts with the time
       step, more than the margins of recorded decisions.
     - high
     - One ``top`` run at tt (vin 0.35 V) was repeated from a copy of its generated deck with
       ``.option reltol=1e-4`` added and nothing else changed, on commit 2e261e6 with no
       uncommitted changes in the tree. Both runs made the same decisions (codes 14, 7, 3 and 1
       passed, code 0 failed) and chose code 1. The closest decision is the pass at code 1, with
       vout about 1.308 V at the strobe in both runs. At the default tolerance and at 1e-4:
       cal_done rose at 2.403 ms in both, vout_mean 1.3074 and 1.3075 V, efficiency 63.79 % in
       both, ripple 11.88 and 11.89 mV, about 24 and 36 CPU minutes. Only tt was rerun, and
       ss_cold and ff_hot still run at the default tolerance.
       The decision at code 1 is marginal all the same: clean-clone CI runs at tt chose code 1
       (commits 72550dd, a8093ac and 7f99f03) and code 2 (commit 9d2f68c, whose logic had a 1 ps
       instead of a 1 ns time precision, with the circuit of a8093ac). The model fitted at tt
       chooses code 2, which ``code_agreement`` (-1) allows. Both codes meet every row, so the
       spread moves the figures (1.307 against 1.339 V) and not a verdict. Open: no change to
       the sense path was made to widen the margin.
     - recorded run (this row).
   * - D8
     - The strobe samples vout at an arbitrary point of its ripple, after 6 mV of droop.
     - medium
     - The sense window opens at the pump-divider count that puts the strobe in the last
       reference cycle of a pump half period at every code. The trip bench's comment on droop
       was corrected.
     - directed Icarus case ``strobe_phase``.
   * - D9
     - The PMOS n-wells were held by the deep n-well diode model, with a comment that the kit
       has no n-well diode.
     - low
     - pd2nw in the driver. The drawn pump extracts its n-wells as capacitance.
     - reading.
   * - P1
     - An off lvt PMOS passes about 9.6 nA/um at ff_hot, so a driver sized for ss_cold leaks.
     - high
     - Measured worse: 36.5 nA/um at VDS = 0.45 V. pfet_01v8 and pfet_01v8_hvt do not conduct at
       0.35 V, so the pull-up is lvt at L = 0.5 um (ratio 8 against 3.6) in series with the
       header. The pump's PMOS switches went from 60 to 20 um (doc/notes/pump-pmos-leakage.md).
     - rows ``driver_excess`` and ``efficiency`` at ff_hot.
   * - P2
     - A driver sized for start-up switches about 33 pF and costs the top codes.
     - high
     - Partly held: the gate-driven stage now carries the final stage's gates, and the output
       still falls from code 13 to 14 (D5).
     - row ``code_step``.
   * - P3
     - A series body resistor leaves the on device a fraction of its drive during the edge.
     - medium
     - The 14.4 pF gate-to-body MIM is twelve times the p-well's estimated capacitance. The body
       node is recorded in every whole-circuit bench (``xnf.body``).
     - ``pump_driver`` at ss_cold, codes 14 and 15.
   * - P4
     - A slow start at ss_cold fails the first code-14 check and pushes calibration past 3 ms.
     - high
     - Up to three short rechecks of code 14 before code 15 is tried; worst calibration time for
       a first pass between 478 and 700 us is 2.674 ms (scratch Icarus sweep). The model's
       start from zero is fitted to a transistor run at code 14 at each corner and compared with
       it (project row ``model_start``). It reaches the trip later than the transistors (by 17 %
       at tt), so its calibration times err long. At ss_cold the transistors do not start and the
       model bench fails, so the case stays open there.
     - directed Icarus cases ``recheck_pass`` and ``slow_start_700us``; ``logic`` bench slow
       starts; ``model`` bench, rows ``calibration_time`` and ``model_start``.
   * - P5
     - The plan counted the junction table twice.
     - medium
     - Recomputed from the new circuit by terminal at ff_hot (doc/notes/driver-body-resistor.md).
     - reading.

Review of the model, logic bench and flow
-----------------------------------------

The model bench, the logic bench and the logic's flow were built last, and their first runs were
read the same way (M1 to M7). Figures are from the model bench's own transistor runs, with the
extracted pump, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - M1
     - The planned fit load of 2 uA at code 2: the output runs down to 0.08 V at tt, and at
       1.25 uA it drifts towards 1.0 V over 3 ms, so a fit through it has no meaning.
     - high
     - Fit loads 0.5 and 0.9 uA, on the linear part of the load line and never the 1 uA of a
       compared point (doc/notes/pump-load-knee.md). The knee itself was not analysed further.
     - ``model`` bench, its fit error and extrapolation figures.
   * - M2
     - Near 1 uA at the low codes the output settles over milliseconds, so a run of a few output
       time constants reads high (code 0: 1.278 V at 550 us, 1.268 V at 3 ms).
     - high
     - Every fit and comparison run lasts 600 us and takes the geometric extrapolation of its last
       three 100 us windows. A fit run that approaches no level fails the bench. A compared run
       that approaches none keeps its last window's mean and says so. The pump_driver and
       code_step benches still read their figures 115 to 400 us and 150 us after a start at
       1.30 V, so their output figures are not settled values.
     - ``tests/test_fit.py``; ``model`` bench.
   * - M3
     - The model fitted at codes 2 and 13 put code 15 84 mV high at tt.
     - high
     - Codes 2 and 14, and I_x held at zero or above. Met with little room at tt and ff_hot
       (doc/notes/model-high-code.md). The remaining error looks like a switch resistance that
       grows with frequency, which the model's equation has no term for.
     - row ``model_highest`` (missed again on the resized pump, N2).
   * - M4
     - The rise from zero is not an exponential (fit error 60 to 65 mV at tt), so the model's
       time to the trip differs from the transistors'.
     - medium
     - The model reaches the trip 17 % late at tt and 6 % late at ff_hot. The project row
       ``model_start`` allows 30 % late and 10 % early, because a late model overstates
       ``calibration_time`` and an early one would understate it.
     - row ``model_start``.
   * - M5
     - At a 0.30 V input no code's settled output reaches the trip in the model at tt, so that
       calibration never ends.
     - medium
     - The case has no calibration time, and ``t_done`` is the worst over the other cases; the
       logic must hold no_pass high there, which ``code_error`` judges (a search that ends in no
       code counts as code 16 on both sides). The bench prints how many cases had no passing
       code.
     - ``model`` bench, ``cases_without_pass``; row ``calibration_code``.
   * - M6
     - code_manual is synchronised bit by bit, so a change in manual mode can show an
       intermediate code for one reference cycle and load one pump half period from it.
     - low
     - Not mended. code_manual is a static setting. The effect of one such half period on the
       output was not simulated.
     - reading.
   * - M7
     - The flow times the logic with the spef of one nominal RC rule set, not corner RC.
     - low
     - Accepted: the setup slack is 155 ns of a 312.5 ns period, and the hold slack is 0.13 ns
       at the fast corner after the flow's hold repair.
     - ``flow`` bench, rows ``flow_setup_slack`` and ``flow_hold_slack``.
   * - S1
     - The pump alone is under the trip at ss_cold: from 500 Ohm bench phases the first drawn
       core (NMOS 160 um, PMOS 20 um, 50 pF) settles at 1.115 / 1.224 / 1.273 V at codes
       8 / 11 / 14.
     - high
     - The pump is resized from the recorded sweep (doc/sweep.md) and from pump-and-driver
       runs: PMOS 40 um and 100.8 pF flying capacitors. The extraction costs about 40 mV at
       ss_cold code 8 with the driver against 8 mV from bench phases, which ruled out 30 um and
       75.6 pF.
     - ``make sweep`` (doc/sweep.md); ``pump_alone`` in ``signoff/pump.toml``; rows
       ``vout_mean`` and ``calibration_pass`` at ss_cold.
   * - S2
     - The pump needs phases from well under 1 kOhm at ss_cold; the 800 um pull-up at
       L = 0.5 um behind a 600 um header let the resized pump fall to 0.60 V at code 8.
     - high
     - A segmented final stage: a small base segment at every code and a wide segment
       (2500 um pull-up and header, 5000 um pull-down) that the logic clocks from code 8 up.
       Each pull-up's n-well is on the clock with its gate's logic value, and each header's
       n-well follows its gate through 600 kOhm (doc/notes/driver-header-well.md). At ss_cold
       code 8 this driver gives 1.313 V where ideal 100 Ohm switches from the same input give
       1.291 V (scratch runs, schematic pump of 30 um and 75.6 pF).
     - rows ``driver_phase_loss`` and ``vout_mean`` at ss_cold.
   * - S3
     - The driver rows sample the phase at the end of its half period and never see its sag
       under load: the first driver passed duty and level at ss_cold code 8 while the pump
       behind it collapsed.
     - high
     - New bench ``phase_sag``: the pump with the driver against the same pump from ideal
       500 Ohm switches on its own copy of the input and 2 kOhm source, so that both draw their
       charge through the source. The project row ``driver_phase_loss`` allows the driver
       50 mV less output than the reference.
     - rows ``driver_phase_loss``, ``phase_sag_settled`` and ``phase_sag_reference_settled``.
   * - S4
     - pump_driver and code_step read their output 115 to 400 us and 150 us after a start at
       1.30 V, before it has settled at ss_cold.
     - high
     - pump_driver, code_step and phase_sag run in windows until the output's mean has moved
       less than 0.5 mV over two windows, or to 1 ms (1.2 ms below code 8), and each prints the
       drift of its output mean over its last two windows; the project rows
       ``driver_settled``, ``code_step_settled`` and the two phase_sag rows fail above 1 mV.
       The model's fit runs stop on the same rule with 100 us windows and fail after 40
       windows. top prints the drift of its window mean, and the row ``top_settled`` fails
       above 1 mV.
     - rows ``driver_settled``, ``code_step_settled``, ``phase_sag_settled``,
       ``top_settled``.
   * - Q1
     - Start-up from zero at ss_cold code 15: a final stage that switches about 49 pF a cycle
       costs about 0.2 V of vout at 1.6 MHz through the source.
     - high
     - Not closed. At code 15 the wide segment is clocked, and its gate charge is drawn from vin
       through the 2 kOhm source. The row stays in signoff/pending with its figure.
     - row ``startup``.
   * - Q2
     - With code 14 under the trip at ss_cold, the logic loops between the check, the rechecks
       and code 15 and never raises cal_done, although lower codes pass.
     - high
     - The check code and the top of the search moved to code 11, at the peak of the ss_cold
       output over code (1.313 / 1.325 / 1.322 / 1.313 / 1.300 V at codes 8 / 11 / 12 / 13 /
       14, scratch runs). ``code_step`` now compares codes 10 and 11.
     - rows ``code_step``, ``calibration_done``, ``calibration_pass``; ``logic`` bench.
   * - Q3
     - A 40 um pump PMOS buys about 55 mV at ss_cold and costs about 5 points at ff_hot.
     - medium
     - The driver was closed first (S2). The held wide segment still cost 4 points at ff_hot,
       and with the extraction's 40 mV at ss_cold the pump PMOS went to 40 um all the same,
       with 100.8 pF flying capacitors to win back a point at ff_hot.
     - rows ``efficiency`` at ff_hot and ``vout_mean`` at ss_cold.
   * - N1
     - At ss_cold the base segment (codes 0 to 7) does not hold 1 uA, so the search's first
       trial, code 5, pulls the output from 1.36 to 0.88 V. Codes 8 and 10 then fail their
       windows while the output recovers with a time constant near a millisecond, and the
       search ends at code 11 with the output still rising by 5.3 mV a window at the
       measurement (top at ss_cold: 1.312 V, 42.8 %).
     - medium
     - A base segment scaled up to three times still collapses at ss_cold codes 4 and 7 and
       costs ff_hot 0.8 points a step (doc/notes/driver-base-segment-scale.md). Fixed in the
       logic instead: a search trial senses every 256 reference cycles and ends at its first
       low decision, so a failing code pulls the output only a little under the trip, and top
       runs on until its output has settled. At ss_cold the search still ended at code 11, at
       0.75 ms instead of 1.92 ms, with the output at 1.331 V, 43.4 %
       (doc/notes/search-trial-collapse.md), until the recovery at code 11 after a failed
       trial (N9) let it reach code 9.
     - row ``top_settled`` (met at every corner); ``logic`` bench, ``sense_current``.
   * - N2
     - The model cannot be fitted at ss_cold, because the base segment's fit runs at 0.9 uA
       collapse; at tt and ff_hot the model is 65 to 97 mV low at code 15, where its input
       current I_0 + k_f f is 14 to 18 % above the transistors'.
     - high
     - Six fit points instead of four meet model_lowest and model_chosen at tt and ff_hot.
       The third attempt gives each segment a current ceiling I_sat, above which the pump
       collapses to a fitted level, an edge term in the driver's current, and fit points at
       code 8 with 0.9 uA and code 15 with 0.5 uA: the model now fits at ss_cold, and
       model_lowest and model_highest are met at every corner (doc/notes/model-segment-fit.md).
       From a cold start at ss_cold the model chose no code until the logic lost its code 15
       decision (N8).
     - rows ``function``, ``model_lowest``, ``model_highest``, ``model_chosen`` and the
       calibration rows (signoff/pending).
   * - N3
     - At ss_cold the settled output peaks at code 8 (1.352 V) and falls to 1.327 V at code 11.
     - low
     - The check code stays 11, the highest code that holds the trip at every corner, so
       every code from 8 to 11 passes at ss_cold and the search's premise holds; the
       ``code_step`` row, which asks for a rise into code 11, is missed there by 15 mV.
     - row ``code_step`` (signoff/pending). Top codes 8 and 9 were measured too: 8 misses
       at ff_hot by 2.8 mV, 9 at ss_cold by 1.9 mV (doc/notes/code-step-top-code.md).
   * - N4
     - At ss_cold code 15 the driver's phases do not swing: one phase stays high for 85 % of
       the period and the other never rises, so the pump collapses and start-up from zero at
       code 15 fails.
     - high
     - Open; this is Q1's case. The wide pull-down is too slow, and each phase's pull-up
       waits on a header gated by the other phase, so the phases lock
       (doc/notes/driver-code15-phase-lock.md). Three wide segments with a gate-driven
       pull-down make the phases swing at code 15 but lose 25 to 36 mV at ss_cold code 8.
       Ideal 500 Ohm phases fed through the 2 kOhm source leave the pump at 1.04 V there, so
       start-up at ss_cold code 15 is out of reach with this pump. Start-up at tt meets
       0.5 ms.
     - rows ``startup`` and the driver rows at ss_cold code 15 (signoff/pending).
   * - N5
     - The planted fault ``driver_header_narrow`` (wide header 25 x 10 um) was judged on
       model_highest, which has no figure at ss_cold.
     - medium
     - The fault is now judged on ``driver_phase_loss``, the row built for a phase that sags
       under load: on a patched copy at ss_cold the phase loss went from -7.9 to 149.8 mV. The
       fault was not rerun against model_highest on this circuit.
     - planted fault ``driver_header_narrow``; row ``driver_phase_loss``.
   * - N6
     - With the wide segment clocked, some pump-and-driver runs stop at their first time point,
       and whether they do turns on behavioural probes that drive nothing: the narrowed-header
       fault's phase_sag run at tt with the probes, the model's fit run at ff_hot code 8
       without them.
     - medium
     - phase_sag takes the harness without probes (benches/pump_driver_core.inc), the other
       decks keep them, so every deck is a circuit that has run
       (doc/notes/bench-first-timepoint.md). The convergence itself was not analysed.
     - every bench that includes the harness fails when a run stops; planted fault
       ``driver_header_narrow``.
   * - N7
     - CI took 210.7 CPU minutes against 150. Most of the whole-circuit benches' time points
       sat at the analog reference clock's edges, which only the logic sees.
     - high
     - The reference is a digital oscillator, and the logic's outputs carry a 100 ns delay so
       that the co-simulation never cuts an analog step back; top at tt takes 8 minutes
       instead of 19. Top and startup stop once their outputs have settled. ngspice lowered
       trtol to 1 for the whole circuit because of the logic's XSPICE devices; the whole-circuit
       decks now keep it at 7 like the analog benches, which halves their time and removes the
       trapezoidal overshoot on the clock nodes that had raised the body-bias peaks
       (doc/notes/cosim-digital-clock.md).
     - README (Benches, CPU time of the clean-clone CI run); rows ``body_bias`` and
       ``body_bias_startup``.
   * - N8
     - From a cold start at ss_cold the pump rises slowly at code 11 (pump and driver from
       zero reach 0.877 V at 2 ms; 2.1 ms time constant in the model). In the model the check
       and rechecks fail, the decision at code 15, where the wide segment saturates, pulls the
       output down again, and no code is chosen within 10 ms. The whole circuit was not run
       through a cold-start calibration.
     - high
     - Partly closed. The logic has no step above code 11 and rechecks code 11 until it passes,
       and after a failed search trial it recovers at code 11 before the next one (N9). The
       model then chooses code 8, the lowest passing code, at 5.45 ms at worst, and its rise
       from zero, fitted up to the trip, meets model_start (+25.2 %). calibration_time
       stays open: from zero at ss_cold the output itself crosses the trip at 3.64 ms at code 8,
       the fastest code there, and at 4.38 ms at code 11 (doc/notes/cold-start-slow-corner.md).
     - rows ``calibration_time`` (signoff/pending), ``calibration_code``, ``model_chosen`` and
       ``model_start`` at ss_cold (clean-clone CI run of commit 02bffe6).
   * - N9
     - At ss_cold a failed search trial left the output under the trip, and codes 8 and 10,
       which pass with about 30 mV of margin, rose too slowly to pass their first intermediate
       window, so the search chose code 11 where code 8 passes.
     - medium
     - After a failed trial the logic returns to code 11 and rechecks it every 256 cycles, up to
       31 times, until the output is over the trip again, and only then sets the next code. The
       whole circuit from 1.30 V at ss_cold chose code 9 at 2.68 ms, at 50.0 % instead of
       43.4 % (clean-clone CI run of commit 188a906; a `signoff sim` run with trtol at 1 chose
       code 8). Code 8 failed its fourth intermediate window with the output near 1.32 V, about
       20 mV over the trip deck's level; the model chose code 8. Not explained yet.
     - bench ``logic`` (cases recovery_pass and recovery_restart); rows ``function`` and
       ``calibration_code`` at ss_cold.
   * - N10
     - driver_overlap took the largest sample of min(phi1, phi2), and at ff_hot the phase
       edges cross between time points, so the figure depended on the time step (52.3 % at
       period/400 and 48.0 % at period/200 at code 15).
     - medium
     - The deck reads the level at the interpolated crossing of the phases, which moves by 0.7
       point from period/200 to period/800. ff_hot codes 8, 14 and 15 read 44.9, 49.5 and
       54.1 % against 39.9, 47.0 and 48.0 % sampled (doc/notes/driver-overlap-sampling.md).
     - row ``driver_overlap``.
   * - N11
     - In the whole circuit at ss_cold the comparator decided low at codes 8 and 10 with the
       divider's tap 5.7 and 6.4 mV over its reference at the strobe, and high at code 11 with
       0.9 to 5.7 mV, so the search chose code 9 where the model, whose trip is the trip deck's
       1.300 V, chose code 8. In a scratch rerun of the CI run's ss_cold top deck to 1.7 ms with
       the tap, the reference and cmp_out saved, the output did not move within 200 ns of the
       strobes, and at code 11 cmp_out rose about 100 ns after the strobe while at codes 8 and
       10 it stayed low. The trip deck, without the pump, trips within 0.1 mV of 1.300 V there.
     - medium
     - Explained and mended. The whole-circuit decisions were numerically wrong: at the default
       tolerances the solver stepped over the comparator's regeneration, and copies of the
       ss_cold top deck decided against inputs of up to 9 mV at the tap. benches/harness.inc now
       forces steps of 0.5 to 2 ns from the strobe until the latch has decided, and in the same
       copies every decision then follows its input to within 0.5 mV and the search chooses
       code 8, the model's code (doc/notes/cosim-comparator-steps.md).
     - row ``function`` at ss_cold.
   * - N12
     - Typical transistors at 0 C: codes under 8 fell slowly towards 1.25 V, passed their
       trials, and the search kept code 4.
     - high
     - Base pull-down now 1200 um: code 0 holds 1.343 V there and is kept
       (doc/notes/typical-cold-base-segment.md).
     - ``signoff/aegboost_cold.toml``, top at tt_cold.
   * - Q4
     - Each clock pin swinging the n-wells of a 2000 um pull-up and a 2000 um header carries
       about 3 pF, 2 to 5 uW from the 1.8 V rail against 1.3 to 1.6 uW delivered.
     - medium
     - The headers stay ordinary DTMOS devices: each header's n-well follows its own gate
       through 600 kOhm and is on no clock pin (doc/notes/driver-header-well.md; a header on
       the clock's n-well collapsed ss_cold in the scratch runs). Only the pull-ups' n-wells
       are on the clocks, and the wide segment's clocks are held below code 8. The rail's
       power has not been measured on this circuit.
     - not yet covered: the 1.8 V rail's power at the chosen code is not printed by any bench
       (signoff/pending).
   * - Q5
     - About 4 to 5 pF hangs on each clock pin, while the benches drive it from buf_2 and the
       flow signs off the logic against a 0.02 pF load.
     - low
     - Open: the clock pins' measured load is not yet in the flow's constraints.
     - not yet covered (signoff/pending).
   * - S5
     - The clock pins' power from the 1.8 V rail is shown nowhere.
     - medium
     - Open, as Q4. A scratch run at ff_hot code 14 with the wide segment clocked showed the
       harvester current reversed (about -19 uA): the clocked n-wells couple charge from the
       1.8 V clocks into the input node (doc/notes/driver-rail-injection.md).
     - not yet covered (signoff/pending).
   * - S6
     - No load margin: at the low codes the pump's load line has a knee just above 1 uA, so a
       25 % load step collapses the output until recal.
     - medium
     - Open. On the resized pump the knee moved: at ss_cold code 6 the pump and driver
       collapse at 0.9 uA from 1.30 V (model bench fit run, extracted pump).
     - not yet covered (signoff/pending).
   * - S7
     - D7 as it stands: the chosen code at tt moves with the logic's time precision.
     - low
     - Open: not rerun on the resized pump and segmented driver.
     - not yet covered (signoff/pending).
   * - S8
     - The datasheet claimed a 0.30 V input and was silent on a code that fails once the die
       cools or the input falls.
     - low
     - Now 0.35 to 0.45 V, no code at 0.30 V, recal after either falls.
     - datasheet text.

Mismatch: ``pump_driver`` was run at tt, code 8, with the kit's mismatch switched on
(MC_MM_SWITCH=1) for seeds 1 to 10, the way signoff draws the trip row's samples, and once
without it. The decks were generated on commit 2e261e6 and run from copies. The clock driver is
the schematic and the pump its extraction, in which every finger draws its own mismatch. A
check of the same draw showed 4.4 mV of threshold difference between two copies of the 30 um
input NMOS and 0.36 mV between two copies of the 2000 um final NMOS.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal
     - seeds 1 to 10
     - row
   * - duty_low
     - 49.08 %
     - 49.07 to 49.12 %
     - at least 45 %
   * - duty_high
     - 49.10 %
     - 49.08 to 49.13 %
     - at most 55 %
   * - high_drop
     - 0.197 %
     - 0.196 to 0.200 %
     - within 5 %
   * - low_level
     - 0.332 mV
     - 0.331 to 0.341 mV
     - within 20 mV
   * - overlap
     - 12.70 %
     - 12.22 to 13.01 %
     - under 50 %
   * - vout_mean
     - 1.4653 V
     - 1.4646 to 1.4663 V
     -
   * - driver_current
     - 6.680 uA
     - 6.666 to 6.692 uA
     -
   * - driver_excess
     - 2.178 uA
     - 2.159 to 2.184 uA
     - judged at ff_hot, code 0
   * - efficiency
     - 56.48 %
     - 56.37 to 56.60 %
     -

The spread of every driver figure is small against its margin. The widest is the overlap, 0.8 %
of vin across the samples against 37 % of room to its bound. The devices that set the phases are
wide enough that the two phase chains and the two halves of each stage do not depend on their
matching for the driver rows at tt. Only code 8 at tt was run, and ten samples give a spread,
not a 3-sigma bound. The trip row keeps its 30 fixed-seed samples.
