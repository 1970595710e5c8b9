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
     - Logic bench cases ``counter_plus_1pct``, ``counter_minus_1pct``,
       ``counter_plus_2pct``, ``counter_minus_2pct``, ``counter_band_0`` and
       ``counter_band_15`` (model, tt): each count within one of its expected value.
   * - R2
     - The varactors put 0.6 to 1.2 pF on VCTRL. With a filter that left them out, the
       margin fell from 60° to about 49 to 53°, and a model without them would read 60°.
     - high
     - C2 is the total capacitance on VCTRL. Icp is 200 µA and C1 over the total C2 is
       about 20.
     - The loop bench measures the varactors' capacitance on VCTRL at both window ends
       (``cvar_low_pf``, ``cvar_high_pf``) before every closed-loop run: 0.10 to 0.99 pF
       over the three corners, the least at fast with VCTRL at 1.35 V. With the filter's
       own 0.49 pF the total C2 is 0.6 to 1.5 pF. The model carries it as cvar(VCTRL) in every lock point's C2, and the rows phase_margin
       and model_agreement judge the result at every corner.
   * - R3
     - A beta multiplier fixes gm·R, not Icp·R, so the loop gain spread 6 to 8 times from
       slow to fast and the margin fell to about 50 to 53° at both extreme corners.
     - high
     - The pump's reference current is VPIN across a res_high_po of the filter's type, so
       Icp·R moves only with VDD. C1 over the total C2 is about 20.
     - Built in ``bias`` (IB_CP) and ``cp``. The loop bench runs at all three corners
       (lock_corners), and the phase_margin row of the model at every corner.
   * - R4
     - One count over W = 128 is 25 MHz, about one bank step, so a correct search that
       read 127 or 129 raised band_fail in 64 % of good searches.
     - high
     - A CHECK state counts the chosen code over 4W and moves one code nearer where the
       residual is over half a step.
     - Logic bench case ``band_unreachable`` (80 MHz reference), the lock_time row of
       the model at every corner.
   * - R5
     - A band chosen at one end of the temperature range was held at the other. The
       varactor's curve moves about 0.25 V over temperature, more than the half-window.
     - high
     - A shared control window of 0.45 to 1.35 V, varactor bias that tracks temperature,
       KVCO of at least 120 MHz/V, and the bank_hold row.
     - The varactors' gates are AC-coupled and biased from a reference of the VCO's own
       whose level rises with temperature as their C(V) moves (D1 below). The VCO bench
       prints the bank_hold row at both temperature ends of every corner.
   * - R6
     - The reference stops mid-lock. DN holds the pump on for up to six feedback periods,
       and on return a stale lock flag handed back SEL at once.
     - medium
     - While LOCKED, DN sampled on FB's falling edge drops EN within one period. The live
       loss signal drives SEL. On return SEL comes back after two fresh counts.
     - Logic bench case ``lost_in_lock`` (model, tt). The lor rows on transistors are not
       built yet.
   * - R7
     - The frequency monitor's self-test forced the band two codes off with the loop
       closed, and the varactor pulled the count back into the window.
     - high
     - The self-test runs with the pump off and PIN asserted, inverts the MSB both ways and
       counts over 4W.
     - The fmon_selftest row of the model at every corner, and the logic bench case
       ``fmon_selftest``.
   * - R8
     - Amplitude calibrated at code 0000 fell about 11 % at the chosen 3.2 GHz band, under
       the divider's 0.8 V at slow.
     - medium
     - AMP holds the bank at 1000 and its target includes the swing lost between bands.
     - The model's amplitude is swing(A) times a band ratio, both characterised at each
       corner. The div rows at the corner's swing are not built yet.
   * - R9
     - The transistor loop alone was estimated at 18 to 29 minutes a corner, so
       characterisation plus the deck could pass 30 minutes.
     - medium
     - The first closed loop measures the deck's time. Where it takes over 30 minutes a
       corner, the specification's two-run form applies there.
     - The loop bench prints its own run time (``run_minutes``). The measured times are
       in the datasheet.

2. Second review
================

A second reading of the plan, with no simulation, gave six more cases. Each was checked with
the shortest run that could show it, or written into the logic's own rules
(``doc/logic.rst``) before the logic was built. The following table keeps each case that
held, with the logic bench case that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Two counts within ±1 of W pass before the loop has acquired, with a dead pump, or
       while the PFD slips cycles at under 1 MHz, so lock was asserted on a loop that was
       not phase-locked.
     - Lock needs a phase test as well as the count: UP and DN short for 64 consecutive
       reference cycles, and lock is cleared on repeated violations (logic, section 1).
     - Logic bench cases ``dead_pump`` (lock never asserted) and ``slow_slip`` (lock
       cleared), and the planted fault ``lock_without_phase_test``, which the logic bench
       catches.
   * - C2
     - One missing reference edge dropped EN through the early detector, but live loss was
       never raised, so nothing re-entered CLOSE and lock stayed asserted on a free-running
       VCO.
     - The early trip is latched, clears lock and re-enters CLOSE on the next REF toggle
       (logic, section 2).
     - Logic bench case ``missing_edge``: pump off 15 ns after the last edge, no lock
       with the pump off, relock through CLOSE.
   * - C3
     - The tail code is set once at one temperature. At ss, calibrated at 125 °C, the
       swing at -40 °C was 0.37 V at bank 1000 and 0.42 V in band 4, and calibrated at
       -40 °C, AMP found no code at all (0.50 V at 111). At ff, calibrated at -40 °C, it
       fell to 0.68 V at 125 °C (``bench/blocks/vco_temp.sp``, schematic).
     - The VCO's reference enable is a pfet at the supply, the reference resistor is
       res_xhigh_po, and AMP holds the tail code one step above the first code with OK
       asserted. The worst swing after a temperature move is then 0.81 V (ff, calibrated
       at -40 °C, read at 125 °C in band 10).
     - ``bench/blocks/vco_temp.sp`` at slow and fast with the temperature moved, the logic
       bench case ``amp_held``, and the VCO bench's ``swing_hold_v`` (the held code read at
       the other temperature end). The divider bench at that swing is not built yet
       (``case-amp-temperature``).
   * - C4
     - Reference lost during BAND resumed in CLOSE with an unfinished code, and the PLL
       hung with neither lock nor band_fail. Lost in CLOSE, the pump drained the filter.
     - Live loss drops EN in every state. On return the sequencer re-enters CLOSE only if
       CHECK had passed, and otherwise restarts BAND with PIN asserted (logic, section 3).
     - Logic bench cases ``lost_in_band`` and ``lost_in_close``.
   * - C5
     - A stopped feedback clock stops the counter and the loss-of-reference detector, so
       lock stayed asserted with no output clock, and an amplitude fault waited for ever
       in BAND.
     - The reference domain times every window and takes a late one as a zero count, which
       clears lock and raises fmon_err or band_fail (logic, section 4).
     - Logic bench cases ``fb_stopped`` and ``no_oscillation``.
   * - C6
     - With the VCO off, I and Q may rest high, so the switch's enable latches never opened
       and BYP never reached the output. The earlier switch in the ``switch`` bench at tt,
       with SEL raised and I at rest high, gave no BYP edge on OIP within 40 ns, and its QP
       line stayed at 1.8 V.
     - The switch has a STOP input that clears the I and Q side at either resting level,
       driven by the logic whenever the VCO is off or stopped (logic, section 5).
     - The ``switch`` bench and its rows stop_bypass, stop_bypass_phase and stop_q_rest,
       at every corner.

3. Review of the first loop
===========================

The first closed loop was reviewed by reading its netlists and benches and by short
simulations of one block at one corner. The following table keeps each finding with the
repair made at its cause, and the row or run that now shows it. The figures are from the
sign-off run named in the README's results (schematic), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The varactors' gates sat on the tank and their source, drain and body on VCTRL, so
       near the top of the window the swing reached inversion. At slow, band 4, the local
       KVCO fell to 36 MHz/V at 1.2 V and turned negative at 1.3 V.
     - The gates are AC-coupled through 2.6 pF MIM and biased through 20 kΩ in two groups
       from a reference of the VCO's own that rises with temperature as the varactors'
       C(V) moves and does not follow VDD.
     - VCO bench rows vco_kvco_min and vco_kvco_max at both temperature ends (110 to 121 MHz/V least and 241 to 290 MHz/V most at five of the six corner and
       temperature ends; at slow, -40 °C 93 and 462 MHz/V, both rows pending),
       and the model's phase_margin and phase_margin_window.
   * - D2
     - The tank common mode followed VDD and the varactors read it as VCTRL: pushing of
       -249 MHz/V at tt. The tail mirror's gate was unfiltered.
     - The varactor bias above, and a 40 kΩ and 4 pF filter on the tail mirror's gate.
     - VCO bench row vco_pushing (-5 to -110 MHz/V, pending: 300 ns after the supply step the
       reference is still settling).
   * - D3
     - The Q converter carried no divide-by-16 load, so I-to-Q was 85.7° at slow.
     - A dummy of the divide-by-16's clock input (``tspc_dummy``) on clk_in, clk_qp and
       clk_qn, so the four converter outputs carry equal loads.
     - VCO bench row vco_iq with the whole top level's loads (within 0.28° of 90° at every corner and temperature end). The divider's
       design deck, loaded as the top level, gives 90.06° at tt and 90.02° at slow.
   * - D4
     - The PFD's bench loaded its outputs with 10 fF and the pump's bench drove it from
       ideal sources.
     - The PFD's design deck drives the real pump, bias and filter.
     - ``bench/blocks/pfd.sp``: overlap at lock 258 ps at tt and 360 ps at slow, gain near
       lock 1.10 and 1.08, UP minus DN -52 and -68 ps at zero lag. The spur bench is not
       built yet.
   * - D5
     - An off bank cell's switch nodes were held at VSS and swung to -0.41 V.
     - Each cell drives its bias resistors from an inverter on B, so an off cell's nodes sit
       at VDD.
     - VCO bench row vco_switch_node (1.25 V or higher at every corner and temperature end).

4. Review of the corners, the drawn divider and the flow
========================================================

The landed design, with every block on transistors, the divider drawn and the logic routed,
was reviewed by reading its netlists, benches and pending list, by short simulations of one
block at one corner (schematic, one thread), and by cases of the logic closed around the
block models at tt. The following table keeps each finding with its fix, or the reason it
is still open, and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Supply pushing came from the VCO's two references, not its core. At fast, 125 °C,
       band 10, each path moved alone by +5 % gave -60 MHz/V through the varactor gate
       reference (vhigh followed VDD at 0.37 V/V) and -58 MHz/V through the tail reference,
       whose resistor was fed from VDD; -134 MHz/V in all.
     - high
     - Fixed: the tail DAC mirrors the bias block's IB_VCO, with a Vgs/R share that sets
       its temperature slope, and the varactor gate references are held by two regulating
       amplifiers from a beta multiplier of the VCO's own, so neither follows VDD.
     - vco_pushing at both temperature ends of every corner (VCO bench, one run at each
       supply), and the operating points in the comments of ``spice/vco.sp``.
   * - F2
     - The varactor gate references settled with a time constant of 130 to 155 ns, as the
       building swing pumped charge into their 4 pF filters, so every bench waited 200 to
       400 ns and the VCO bench's 15 ns steps read the transient (kvco_max 435 MHz/V at
       slow, -40 °C).
     - medium
     - Fixed: the regulated references are within 1 mV before the swing settles to 1 %,
       the gate resistors are 5 kΩ (about 14 ns), the VCO bench reads each ramp back by
       its gates' measured lag and blends the two ways, and every bench's lead-in is cut
       to match.
     - The VCO bench's stretch check with every hold and ramp twice as long
       (``make vco-stretch``, ``doc/failures.rst``, section 1.8), the settling deck in
       ``bench/blocks/vco_refs.py``, and vco_kvco_min and vco_kvco_max. The check still
       moves some figures by more than 3 % and stays on ``signoff/pending``
       (``vco-bench-stretch``).
   * - F3
     - The PFD drove very unequal loads: UP and UPB the pump's PMOS switches (85 to
       125 fF), DN and DNB about 8 fF, from the same inverters. At tt into the real pump
       UPB fell in 136 ps against 63 ps on DNB, the net charge at zero lag was -5.9 fC, and
       the gain near lock was about 1.33 times that at ±100 ps.
     - medium
     - Partly fixed: the pump has four EN-gated switch drivers of one design, one for each
       line, its PMOS switches are pfet_01v8 at 24/0.15 µm for the NMOS switches'
       on-resistance, and each line carries a dummy gate of the other side's switch, so
       the PFD sees four equal loads. The reset is an AOI held one gate longer by an AND
       copy of the flip-flops' outputs, which keeps the pulse past the cells' least reset
       width at ff (276 ps) with an overlap of 202 to 398 ps, where the NAND alone gave a
       pulse of 186 ps at ff (PFD design deck, schematic). The gain near lock is within
       10 % of that at ±100 ps at every corner, and the offset at zero lag still misses
       ±5 ps at slow and fast, where the PMOS switch's drive pulse and the NMOS switch's
       move apart with temperature.
     - The spur bench's own rows pfd_gain_ratio and pfd_offset at every corner, ref_spur
       and ref_spur_corners, and the noise bench's pump share of the jitter; pfd_offset
       and ``pump-noise`` stay on ``signoff/pending``.
   * - F4
     - The pump's UP/DN match failed at two crossings of the ranges: 6.46 % at
       slow_rc_low, 1.35 V, because the PMOS cascode bias sat 0.72 V under VDD, and 5.38 %
       at fast_hot, 0.45 V, where Iup is 3 % high even mid-window.
     - medium
     - Fixed: each cascode gate is a replica of its cascode at its current density, the
       ff, 125 °C error was the lvt reference's cascode in triode, so the reference and
       source are now pfet_01v8 and twice as wide, and EN is gated in the switch drivers,
       with no device in series with the output.
     - ``make crossings`` records the match and the pre-charge at every crossing, within
       5 % and within the BIAS state.
   * - F5
     - The jitter budget left out the varactor gate references, whose .noise through 100
       to 150 MHz/V per varactor group gives 0.27 to 0.55 ps at tt (hand estimate).
     - low
     - Fixed: each gate reference and each gate resistor is a tuning input of
       ``model/noise.py`` through its own group's gain (see K1).
     - The noise bench's figures by source at every corner (``jitter_gate_ps`` and the
       sources under it), ``make noise``'s plot of the phase noise by source, the rows
       jitter and jitter_stretch, and the own stretch row jitter_goal at 0.7 ps.
   * - F6
     - A 3 µs loss of reference, returning at an arbitrary phase with a stale DN in the
       PFD, sent VCTRL from 0.84 V to 0.14 V in the model loop at tt before relock 10.3 µs
       after the return.
     - medium
     - Open: phase realignment, the divide-by-16 held in reset across two reference edges
       and released preset on a clear PFD.
     - Open on ``signoff/pending`` (``realignment``).
   * - F7
     - EVENTS read 10 and BAND 00, not 00 and 08, until the first status hand-over: the
       bundle's reset constant was misaligned with its fields.
     - low
     - Fixed: its width and reset value follow the fields.
     - Logic bench case ``reset_reads``.

5. Review of the regulated references and the two-run loop
==========================================================

The design with regulated varactor gate references and the two-run loop was reviewed by
reading it and by one characterisation and two .noise decks at slow (ss, 1.71 V, 125 °C,
schematic, one thread). The following table keeps each finding with its fix, or the reason
it is still open, and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The varactor gate references were the largest noise source outside the budget. At
       slow, band 0011, A = 110, VCTRL 0.85 V, vhigh gave 75 nV/√Hz and vlow 95 nV/√Hz at
       1 MHz, filtered only by the 5 kΩ gate resistors, and through the two groups' gains
       they added at least 0.56 ps to the slow corner's 1.189 ps.
     - high
     - Fixed: the amplifiers' targets are filtered (500 kΩ into 32 and 16 pF), a capacitor
       across the upper string resistor brings the vhigh amplifier's noise gain to one above
       about 1 MHz, and both amplifiers have larger input pairs and loads. A timer from EN
       shorts the target filters' resistors while the bias settles. The gate sources gave
       0.116, 0.144 and 0.093 ps at tt, slow and fast (noise bench, schematic), against
       0.501, 0.644 and 0.394 ps before.
     - The noise bench at every corner (``jitter_gate_ps``, each reference and each gate
       resistor through its own group's gain), and the rows jitter and jitter_stretch.
       The start of the gate levels within the BIAS state after EN at slow, -40 °C, 1.71 V
       is not met and stays on ``signoff/pending`` (``gate-settle-en``).
   * - K2
     - The model's f(VCTRL) came from the up ramps alone, which the gates' drag biases,
       so at slow, 125 °C, band 4 the model read the gain about 5 % low below 0.7 V and up
       to 13 % high above 1.1 V.
     - medium
     - Fixed: the tuning table is the mean of an up and a down ramp at each grid point.
     - ``tests/test_characterise.py`` (ramps with a known drag of both signs, and a
       missing ramp that fails), phase_margin_window and lock_time.
   * - K3
     - The phase margin was judged at one temperature a corner, while the VCO's gain at
       lock peaks at the other end (352 MHz/V at fast, 125 °C).
     - medium
     - Open: the VCO bench now characterises the pump and filter at its own end and prints
       the margin at the lock points of that end. At slow, 125 °C it reads 52.7° against
       the model bench's 56.6° at the same end, with a higher gain at lock from the
       settled reading, so the filter is not yet changed for it.
     - The own row vco_phase_margin at both temperature ends of every corner, on
       ``signoff/pending`` with its figure.
   * - K4
     - The datasheet's jitter section came from a run before the filter's C2 cut and the
       new references, and contradicted the README's table of the sign-off run.
     - low
     - Fixed: the section's table is written by ``doc/jitter.py`` from the noise bench's
       logs of the sign-off run, and the self-test table by ``doc/results.py``.
     - ``tests/test_jitter_table.py`` and ``tests/test_results.py``.
