=====================================
pitquad datasheet
=====================================

1. Description
==============

pitquad is a 1.6 GHz quadrature clock PLL for an LPDDR4-3200 PHY on SKY130 at 1.8 V ±5 %
from -40 to 125 °C. An LC VCO at 3.2 GHz with a 4-bit switched-capacitor bank and pfet_01v8
varactors, whose gates are AC-coupled and biased from a temperature-tracking reference,
feeds a source-coupled-logic quadrature divide-by-2, whose latches have PMOS loads switched
by the clock and separate AC coupling and DC bias for their PMOS and NMOS clock gates (after
"Design of quadrature frequency divider based on SCL", section 2.1). CML-to-CMOS converters
feed a TSPC divide-by-16, a tri-state PFD of kit flip-flops and a current-steering charge
pump with a passive second-order filter. A glitch-free switch hands the I output to a
bypass clock, and four buffers drive 200 fF each.

The control logic ``pitquad_ctrl`` (``rtl/``) starts the PLL from reset, calibrates the
VCO's amplitude and band, closes the loop, detects lock, loss of lock and loss of
reference, watches the output frequency and hands the output to the bypass clock. It is
described in the control logic's own document.

The analog figures in this datasheet are from the schematic, hand-written transistor
netlists with junction areas and estimated wire loads simulated in ngspice, with the divider
as its extracted layout. The divide-by-2 and its bias are the one drawn block. Every bench
that holds the divider simulates the netlist that Magic extracts from its layout, with
its wiring capacitance, and no other block is drawn. The figures of lock time, phase margin and the frequency monitor are from the
real-number models, fitted at each corner to block simulations of the same bench run. In
every transistor run the logic's outputs are tied to the values that it would hold.

2. Pins
=======

The top level ``pitquad`` has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V ±5 %
   * - REF
     - input
     - reference clock, 97.5 to 102.5 MHz
   * - BYP
     - input
     - bypass clock, 100 MHz, independent of REF
   * - EN
     - input
     - enables the bias and the VCO
   * - PUMP_EN
     - input
     - enables the charge pump; low holds VCTRL
   * - PIN
     - input
     - high drives VCTRL to VPIN through the pump's buffer
   * - SEL
     - input
     - low selects the PLL, high the bypass clock
   * - STOP
     - input
     - high clears the I and Q side of the switch at once, for a VCO that is off or stopped
   * - B3 to B0
     - input
     - bank code, B3 the MSB, 1111 the lowest band
   * - A2 to A0
     - input
     - VCO tail current code
   * - FB
     - output
     - feedback clock, VCO / 32
   * - OK
     - output
     - amplitude detector, high above 0.8 V differential peak
   * - OIP, OIN, OQP, OQN
     - output
     - I and Q phases, each into 200 fF

3. Registers
============

The register block of the control logic has a 4-bit address and 8-bit data, clocked by BYP,
because BYP runs whenever the IP is powered. The following table gives the map. Bits not
listed read 0 and ignore writes, and addresses A to F read 0. A restart clears
``band_fail``, ``fmon_err``, ``fb_stopped``, the amplitude fault and the self-test result.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0
     - CONTROL
     - read, write
     - 09
     - 0 enable (1), 1 restart (write 1, reads 0), 2 force bypass, 3 relock on loss of lock
       (1), 4 self-test start (write 1, reads 0)
   * - 1
     - BAND_OVERRIDE
     - read, write
     - 08
     - 7 override on, 3:0 band code
   * - 2
     - AMP_OVERRIDE
     - read, write
     - 04
     - 7 override on, 2:0 amplitude code
   * - 3
     - WINDOW
     - read, write
     - 27
     - 7:4 frequency monitor tolerance in counts (2), 3:0 log2 W (7, used from 5 to 8)
   * - 4
     - STATUS
     - read
     - 00
     - 7 ``fb_stopped``, 6 ``fmon_err``, 5 ``band_fail``, 4 lock, 3:0 state (section 3)
   * - 5
     - EVENTS
     - read, write 1 to clear bit 1
     - 00
     - 5:4 self-test errors, 3 self-test done, 2 amplitude fault, 1 loss of reference sticky,
       0 loss of reference live
   * - 6
     - BAND
     - read
     - 08
     - 3:0 band code in use
   * - 7
     - AMP
     - read
     - 00
     - 2:0 amplitude code in use
   * - 8
     - COUNT_LOW
     - read
     - 00
     - 7:0 of the last count
   * - 9
     - COUNT_HIGH
     - read
     - 00
     - 3:0 are bits 11:8 of the last count

4. Results
==========

The following table gives every row of the specification and the project's own rows, with
the figure at each corner, its source and its margin against the limit. All figures are
from the sign-off run named in the README. The VCO bench's figures are the worse of the two
temperature ends of each corner. A row marked pending is on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Margin
     - Source
     - Row
   * - Lowest frequency in the window (GHz)
     - 2.839
     - 2.691
     - 2.971
     - at most 3.12
     - 0.149
     - schematic
     - bank_low
   * - Highest frequency in the window (GHz)
     - 3.484
     - 3.371
     - 3.571
     - at least 3.28
     - 0.091
     - schematic
     - bank_high
   * - Least adjacent-band overlap (%)
     - 78.5
     - 76.4
     - 79.2
     - at least 30
     - 46.4
     - schematic
     - bank_overlap
   * - Hold margin, band held across temperature (mV)
     - 112
     - 217
     - 43
     - at least 0
     - 43
     - schematic
     - bank_hold
   * - Least local KVCO in the window (MHz/V)
     - 119
     - 93
     - 110
     - at least 100
     - -7 (missed)
     - schematic
     - vco_kvco_min
   * - Most local KVCO in the window (MHz/V)
     - 278
     - 463
     - 290
     - at most 300
     - -163 (missed)
     - schematic
     - vco_kvco_max
   * - Supply pushing at lock, magnitude (MHz/V)
     - 104
     - 107
     - 110
     - at most 100
     - -10 (missed)
     - schematic
     - vco_pushing
   * - I-to-Q error at the converters (°)
     - 0.28
     - 0.07
     - 0.01
     - at most 1
     - 0.72
     - schematic
     - vco_iq
   * - Lowest off bank switch node (V)
     - 1.33
     - 1.25
     - 1.41
     - at least -0.1
     - 1.35
     - schematic
     - vco_switch_node
   * - Swing with the held code, other temperature end (V)
     - 0.79
     - 0.81
     - 0.90
     - –
     - –
     - schematic
     - –
   * - Phase margin, worst lock point (°)
     - 57.1
     - 55.6
     - 56.4
     - at least 55
     - 0.6
     - model
     - phase_margin
   * - Least phase margin over the window (°)
     - 56.8
     - 55.5
     - 53.8
     - at least 55
     - -1.2 (missed)
     - model
     - phase_margin_window
   * - Bandwidth at 100 MHz (MHz)
     - 2.16
     - 2.26
     - 2.47
     - –
     - –
     - model
     - –
   * - Lock from reset, band search included, worst reference (µs)
     - 14.5
     - 14.2
     - 14.0
     - at most 20
     - 5.5
     - model
     - lock_time
   * - Frequency monitor self-test errors
     - 0
     - 0
     - 0
     - 0
     - –
     - model
     - fmon_selftest
   * - Frequency error, last 20 reference periods (ppm)
     - 47.1
     - 68.7
     - 44.2
     - at most 100
     - 31.3
     - schematic
     - lock_tt, lock_corners
   * - Settling from 500 ps to within 10 ps (ns)
     - 1060
     - 1260
     - 850
     - –
     - –
     - schematic
     - –
   * - Static phase error (ps)
     - -0.9
     - -27.8
     - 6.2
     - –
     - –
     - schematic
     - –
   * - Model against transistors after the step (% of the step)
     - 24.8
     - 25.6
     - 32.3
     - at most 20
     - -12.3 (missed)
     - model and schematic
     - model_agreement
   * - Power, four 200 fF loads, logic not included (mW)
     - 19.3
     - 18.3
     - 20.2
     - at most 36 at tt
     - 16.7
     - schematic
     - power
   * - Run time of the transistor deck, one thread (min)
     - 26.7
     - 25.7
     - 19.3
     - –
     - –
     - –
     - –
   * - Switch, clocks at rest: STOP to the first BYP edge on OIP (ns)
     - 13.5
     - 13.6
     - 13.4
     - at most 25
     - 11.4
     - schematic
     - stop_bypass
   * - Logic bench failures / cases / unknown outputs after reset
     - 0 / 25 / 0
     - –
     - –
     - 0 / at least 5 / 0
     - 0 / 20 / 0
     - model
     - logic_bench, logic_cases, logic_reset

5. Closed loop
==============

The loop bench ``loop`` (``bench/loop.py loop``) characterises the blocks at its corner
(``bench/characterise.py``), fits the model's parameters and runs the model, then presets
the band that the model's tuning table puts nearest 3.2 GHz at VPIN, the tail code that the
amplitude step holds at that corner (one above the first code whose detector margin is
positive at bank 1000) and the filter's voltages, starts the feedback edge 500 ps behind the
reference, and runs the whole transistor deck with the trapezoidal rule, KLU, and a step of
at most 1/50 of the shortest period that the chosen band reaches inside the control window.
The run stops at 1.25 times the model's settling time plus 20 ns and 25 reference periods,
and never before 1 µs. REF and BYP (100.3 MHz, independent of REF) enter through 100 Ω with
100 ps edges, and each phase line carries 200 fF of MIM. The same 500 ps step is run on the
model, and ``model_err_pct`` is the largest gap between the two phase errors, cycle by
cycle, as a share of the step.

The following table gives its figures at each corner (schematic, except where the model is
named).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Band chosen (code), tail code held
     - 5, 101
     - 2, 111
     - 10, 011
   * - VCTRL preset and settled (V)
     - 0.836, 0.805
     - 0.898, 0.846
     - 0.933, 0.899
   * - Swing at the chosen band (V, differential peak, model's fit)
     - 1.04
     - 1.02
     - 1.03
   * - KVCO at the preset (MHz/V, model's table)
     - 197
     - 222
     - 212
   * - Capacitance of the VCO on VCTRL at the preset (pF)
     - 1.15
     - 1.10
     - 1.05
   * - Pump UP current (µA), R (kΩ), C1 (pF), C2 off the VCO (pF)
     - 200, 12.0, 30.0, 0.78
     - 160, 14.4, 33.7, 0.84
     - 251, 10.0, 26.5, 0.77
   * - PFD reset width into the pump (ps), divider delay (ps)
     - 305, 704
     - 431, 955
     - 223, 694
   * - Bandwidth at 100 MHz (MHz, model)
     - 2.16
     - 2.26
     - 2.47
   * - Stop time of the deck (µs), step (ps)
     - 1.345, 6.05
     - 1.495, 6.08
     - 1.120, 6.09
   * - Settling from 500 ps to within 10 ps (ns)
     - 1060
     - 1260
     - 850
   * - Static phase error (ps)
     - -0.9
     - -27.8
     - 6.2
   * - Frequency error, last 20 reference periods (ppm)
     - 47.1
     - 68.7
     - 44.2
   * - Model against transistors (% of the step)
     - 24.8
     - 25.6
     - 32.3
   * - Power (mW)
     - 19.3
     - 18.3
     - 20.2
   * - Run time of the transistor deck (min)
     - 26.7
     - 25.7
     - 19.3

The power is that of the analog blocks with their four 200 fF loads. The logic's power from
its flow is not built yet, and its budget is 0.5 mW.

The transistor loop starts with the VCO's varactor reference unsettled. While the swing
builds, the varactor gates pump charge into it, and it recovers over about 0.2 µs, so the
first few hundred ns of the transistor loop's response carry a frequency error that the
model, whose VCO is settled from the start, does not have. This is the main part of the gap
that ``model_agreement`` reports.

6. Frequency monitor self-test
==============================

The model bench runs the frequency monitor's self-test in the model loop with the real logic
at each corner, after lock at 100 MHz, with the pump off and PIN asserted. It counts over 4W
at the locked code (no flag expected), with the MSB inverted (a flag expected, in the sense
that the MSB sets), and at the locked code again (no flag expected). The following table
gives the errors at each corner (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Self-test errors
     - Lock from reset, worst of 97.5, 100, 102.5 MHz (µs)
   * - tt
     - 0
     - 14.5
   * - slow
     - 0
     - 14.2
   * - fast
     - 0
     - 14.0

The logic bench's ``fmon_flag`` and ``fmon_flag_slow`` cases show the flag in both senses
(model, tt): a count of 124 with REF 3 % fast and of 131 with REF 3 % slow, and none at
126 with REF 1 % fast.

7. Blocks
=========

The following table gives each block's supply power at the typical corner from its own
design testbench in ``bench/blocks/`` (schematic, tt, 1.8 V, 25 °C). They add up to the
closed loop's figure within the loads that differ between the benches and the loop.

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Power (mW)
     - Main figures at tt
   * - vco (A = 100)
     - vco_bands.sp
     - 4.2
     - band 0 3.33 to 3.55 GHz and band 15 2.83 to 3.00 GHz over the window at -40 °C,
       0.97 V differential peak at bank 1000, with its 95 µA varactor reference
   * - ampdet
     - ampdet.sp
     - 0.08
     - OK rises at 0.80 V and falls at 0.76 V differential peak
   * - div2
     - div2.sp
     - 3.6
     - divides 2.8 to 3.6 GHz at 0.3 and 0.4 V peak per side, I-to-Q 90.07°
   * - cml2cmos, each
     - div2.sp
     - 1.4
     - duty 50.1 %
   * - tspc_div16
     - tspc_div16.sp
     - 0.12
     - divides by 16 up to 3.5 GHz at tt and slow
   * - pfd
     - pfd.sp
     - 0.05
     - UP and DN overlap 258 ps at lock, driving the real pump
   * - cp
     - cp.sp
     - 0.68
     - Icp 200 µA, UP/DN match within 1.8 % over VCTRL 0.45 to 1.35 V
   * - bias
     - bias.sp
     - 0.62
     - starts in 314 ns from a 100 ns supply ramp
   * - clksw and four outbuf
     - clksw.sp
     - 6.6
     - shortest phase 312 ps through both handovers (300 ps at slow)

The switch is also judged with its PLL clocks at rest, the case of a VCO that is off or
stopped. The ``switch`` bench (``bench/switch_stopped.sp``) stops the clocks with I high and
with I low, then raises STOP and SEL, and also powers up with STOP and SEL already high and
no PLL clock. The following table gives its rows from one run of
``signoff run signoff/pitquad.toml`` (schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - Limit
   * - From STOP to the first BYP edge on OIP (ns)
     - 13.5
     - 13.6
     - 13.4
     - at most 25
   * - First high phase of BYP on OIP (ns)
     - 4.99
     - 4.99
     - 5.00
     - at least 4.5
   * - Highest level of a Q line once cleared (V)
     - 0.000
     - 0.003
     - 0.000
     - at most 0.1

The delay depends on the phase of BYP at STOP, from one to two BYP periods. At power-up
with STOP and SEL already high, BYP reaches OIP at its first edge, 3.5 to 3.7 ns from the
start.

8. Run times
============

The following table gives the run time of each bench at each corner in the sign-off run of
the README, on the machine that ran it (8 cores, with eight benches side by side), as the
benches print it.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Note
   * - vco, each temperature end (min)
     - 18.8, 18.3
     - 18.4, 17.6
     - 18.7, 18.5
     - two ngspice runs at once, 14 processes on 8 cores
   * - model, characterisation (min)
     - 14.5
     - 13.3
     - 8.2
     - in the model bench; the loop bench's own took 7.6, 5.7 and 6.3
   * - loop, transistor deck (min)
     - 26.7
     - 25.7
     - 19.3
     - one thread, three decks side by side
   * - logic (min)
     - 1.3
     - –
     - –
     - no corner

The whole ``.ci/run`` took 75 minutes. About 350 CPU-minutes in all, most of them
the VCO bench's settling runs and the characterisation, so it would take longer than CI's 120 minutes on a
machine of 2 cores. This is on the pending list as ``ci-time``.

9. Plots
========

The following plots are made by ``make`` from simulations of the schematic:
``doc/plots/lock_tt.png`` (lock transient at tt, ``bench/loop.py --plot``) and
``doc/plots/tuning_tt.png``, ``tuning_slow.png`` and ``tuning_fast.png`` (every band over the
control window at the corner's own temperature, ``bench/vco.py --plot``). The tuning curves were drawn by ``make tuning`` and the lock transient by ``make loop``, both run on the release's sources.

10. Not yet built
=================

The loss-of-reference bench on transistors with the logic in d_cosim, the transistor loop
with the logic acting, the logic's OpenROAD flow and the crossings are not built yet. Their
rows, and every row not yet met, are listed in ``signoff/pending`` and printed by every
sign-off run.
