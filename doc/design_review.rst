=====================================
pitquad design review findings
=====================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. They worked concrete cases by hand and reported faults that they could show. The
following table keeps each finding with its failing case, its severity, the fix taken into
the plan, and the test or run that covers it now. Where that test belongs to a part not yet
built, the part is named and the finding stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The frequency counter sampled a 100.5 MHz feedback clock with the 100 MHz reference
       and saw only the beat, so a window of 128 read 0, 1 or a folded count and the band
       search ran to a bank end at every corner.
     - high
     - The counter runs on the feedback clock. The reference domain opens and closes its
       window through a synchroniser and reads the count once it is static. The feedback
       domain is constrained at 112 MHz.
     - Not built yet: the logic bench cases at ±1 %, ±2 % and both bank ends
       (``logic`` on the pending list).
   * - R2
     - The varactors put 0.6 to 1.2 pF on VCTRL. With a filter that left them out, the
       margin fell from 60° to about 49 to 53°, and a model without them would read 60°.
     - high
     - C2 is the total capacitance on VCTRL. Icp is 200 µA and C1 over the total C2 is
       about 20.
     - The loop bench measures the varactors' capacitance on VCTRL at both window ends
       (``cvar_low_pf``, ``cvar_high_pf``) before every closed-loop run: 0.39 to 1.01 pF
       over the three corners. With the filter's own 0.49 pF the total C2 is 0.9 to
       1.5 pF. The phase_margin and model_agreement rows are not built yet.
   * - R3
     - A beta multiplier fixes gm·R, not Icp·R, so the loop gain spread 6 to 8 times from
       slow to fast and the margin fell to about 50 to 53° at both extreme corners.
     - high
     - The pump's reference current is VPIN across a res_high_po of the filter's type, so
       Icp·R moves only with VDD. C1 over the total C2 is about 20.
     - Built in ``bias`` (IB_CP) and ``cp``. The loop bench runs at all three corners
       (lock_corners). The phase_margin row of the model is not built yet.
   * - R4
     - One count over W = 128 is 25 MHz, about one bank step, so a correct search that
       read 127 or 129 raised band_fail in 64 % of good searches.
     - high
     - A CHECK state counts the chosen code over 4W and moves one code nearer where the
       residual is over half a step.
     - Not built yet: logic bench case of an unreachable target, lock_time row.
   * - R5
     - A band chosen at one end of the temperature range was held at the other. The
       varactor's curve moves about 0.25 V over temperature, more than the half-window.
     - high
     - A shared control window of 0.45 to 1.35 V, varactor bias that tracks temperature,
       KVCO of at least 120 MHz/V, and the bank_hold row.
     - The varactors are DC-coupled, gate on the tank, so the window's edge follows the
       flat-band voltage rather than the pfet threshold. One design run at tt models moved
       band 0111 by 22 MHz (about 0.1 V of VCTRL) from -40 to 125 °C. The VCO bench and
       its bank_hold row, which must confirm this at the corners, are not built yet.
   * - R6
     - The reference stops mid-lock. DN holds the pump on for up to six feedback periods,
       and on return a stale lock flag handed back SEL at once.
     - medium
     - While LOCKED, DN sampled on FB's falling edge drops EN within one period. The live
       loss signal drives SEL. On return SEL comes back after two fresh counts.
     - Not built yet: logic bench case of a reference lost and restored, and the lor rows.
   * - R7
     - The frequency monitor's self-test forced the band two codes off with the loop
       closed, and the varactor pulled the count back into the window.
     - high
     - The self-test runs with the pump off and PIN asserted, inverts the MSB both ways and
       counts over 4W.
     - Not built yet: fmon_selftest row.
   * - R8
     - Amplitude calibrated at code 0000 fell about 11 % at the chosen 3.2 GHz band, under
       the divider's 0.8 V at slow.
     - medium
     - AMP holds the bank at 1000 and its target includes the swing lost between bands.
     - Not built yet: div rows at the corner's swing and the model's amplitude(A, band).
   * - R9
     - The transistor loop alone was estimated at 18 to 29 minutes a corner, so
       characterisation plus the deck could pass 30 minutes.
     - medium
     - The first closed loop measures the deck's time. Where it takes over 30 minutes a
       corner, the specification's two-run form applies there.
     - The loop bench prints its own run time (``run_minutes``). The measured times are
       in the datasheet.
