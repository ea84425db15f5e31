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
     - Waits for the model, which is not built yet.
     - rows ``model_lowest``, ``model_highest`` and ``model_chosen``, listed as open.
   * - R9
     - CI time: the plan's lines add up to 61 CPU minutes, not 55.
     - low
     - CPU times of each bench are recorded in the README.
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
       passes; the search then starts at code 7. The model bench with delayed inputs waits for the
       model.
     - directed Icarus cases ``late_400us`` and ``late_2500us``.
   * - C3
     - The output falls from code 14 to code 15, so the no_pass fallback gives less voltage for
       more power.
     - medium
     - Held, more strongly than the case predicted: 1.39 V at code 14 and 1.16 V at code 15 at tt.
       A failed code 15 returns to code 14 and holds it with no_pass. The settled output does not
       rise with code at the top of the range.
     - directed Icarus case ``none_pass``; stretch row ``vout_low_input`` runs ``top`` at 0.30 V
       (the output collapses to 0.030 V there, no_pass).
