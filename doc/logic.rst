=====================================
pitquad control logic
=====================================

The control logic is not built yet. This page holds the rules that its RTL, its
self-checking bench and its models must meet, beyond the state table of the plan. Each rule
comes from a failing case that a second review of the plan found, and each stays on
``signoff/pending`` under the key given until a logic bench case covers it.

1. Lock means phase lock
========================

A count within ±1 of W is not proof of lock. CHECK leaves the VCO within about 19 MHz of
its target, and one count over W = 128 is 25 MHz, so the count test alone passes before the
loop has acquired, with a dead pump, or while the PFD slips cycles at under 1 MHz.

Lock is therefore asserted only after both tests below have passed, and the count stays the
coarse test.

.. list-table::
   :header-rows: 1

   * - Test
     - Passes when
     - Clears lock when
   * - count
     - two counts within ±1 of W
     - a count outside ±2 of W
   * - phase
     - 64 consecutive reference cycles with UP low 2 ns after REF and DN low 2 ns after FB
     - 4 cycles that fail the test within any 16 cycles

UP and DN each take about 330 ps past the later edge at lock, so a 2 ns sample leaves
1.6 ns of static or transient phase error. The sampling flops are clocked by REF and FB
through a delay of standard cells, and their outputs cross into the reference domain
through two-flop synchronisers. Key ``case-phase-lock``.

2. A missing reference edge
===========================

The early detector (DN still high 5 ns after an FB edge while LOCKED) is latched. The trip
drops the pump's EN, clears lock and is kept until REF next toggles, whether or not the
live loss of reference was raised. On that toggle the sequencer re-enters CLOSE, so lock
returns only through both tests of section 1. A single missing edge thus costs a relock and
never leaves the pump off with lock asserted. Key ``case-missing-edge``.

3. Loss of reference in every state
===================================

Live loss of reference drops EN in every state, not only in LOCKED, so the pump holds
VCTRL. When REF toggles again the sequencer re-enters CLOSE only if CHECK had passed before
the loss, and otherwise restarts BAND with PIN asserted and the band code cleared to 1000.
The logic bench loses the reference during BAND and during CLOSE, besides the case in lock.
Key ``case-lost-in-band``.

4. A stopped feedback clock
===========================

The counter and the loss-of-reference detector run on FB, so a stopped VCO or divider
stops them too. The reference domain therefore times every window. When FB has not
acknowledged the window's close within W + 32 reference cycles, the count is taken as zero.
A zero count sets the status bit ``fb_stopped``, clears lock, raises ``fmon_err`` in
LOCKED and ``band_fail`` during AMP, BAND and CHECK, and requests the switch's STOP input
(section 5). An amplitude fault with no oscillation thus ends in ``band_fail`` rather than
in a wait for a count that never comes. Key ``case-stopped-fb``.

5. Handover with the PLL clocks stopped
=======================================

The switch (``clksw``) has a STOP input that clears the I and Q enables at once, whatever
level the I and Q lines rest at, after which SEL starts BYP on its low phase as in a normal
handover. The register block drives STOP from the bypass domain whenever the VCO is
disabled (RESET, enable cleared), found stopped (section 4), or ``band_fail`` hands the
output to the bypass clock. STOP is never raised while the PLL clocks run, because it may
cut a phase, and the normal SEL handover serves that case.

6. Amplitude held over temperature
==================================

AMP counts the tail code up with the bank at 1000 and holds the code one step above the
first one with OK asserted, capped at 111. The extra step covers the swing lost when the
temperature moves after calibration. The following table gives the VCO's differential peak
swing from ``bench/blocks/vco_temp.sp`` (schematic, with the detector on the tank), read
at the other end of the temperature range with the code held.

.. list-table::
   :header-rows: 1

   * - Process
     - Calibrated at
     - First OK, held
     - Swing there (V)
     - Swing at the other end, bank 1000 and chosen band (V)
   * - ss, 1.71 V
     - 125 °C
     - 100, 101
     - 0.85
     - 0.92, 0.98 (band 4)
   * - ss, 1.71 V
     - -40 °C
     - 101, 110
     - 1.02
     - 0.94, 1.01 (band 4)
   * - ff, 1.89 V
     - 125 °C
     - 001, 010
     - 0.83
     - 0.95, 0.93 (band 10)
   * - ff, 1.89 V
     - -40 °C
     - 001, 010
     - 0.95
     - 0.83, 0.81 (band 10)

Without the extra step, the ff case calibrated at -40 °C gives 0.63 V at 125 °C. The
margin of the last row is 11 mV, because the detector's threshold still moves with the
tank's common mode (``ampdet-common-mode`` on the pending list). Key
``case-amp-temperature``.
