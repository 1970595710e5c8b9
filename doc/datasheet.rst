=====================================
pitquad datasheet
=====================================

1. Description
==============

pitquad is a 1.6 GHz quadrature clock PLL for an LPDDR4-3200 PHY on SKY130 at 1.8 V ±5 %
from -40 to 125 °C. An LC VCO at 3.2 GHz with a 4-bit switched-capacitor bank and pfet_01v8
varactors feeds a source-coupled-logic quadrature divide-by-2, whose latches have PMOS loads switched
by the clock and separate AC coupling and DC bias for their PMOS and NMOS clock gates (after
"Design of quadrature frequency divider based on SCL", section 2.1). CML-to-CMOS converters
feed a TSPC divide-by-16, a tri-state PFD of kit flip-flops and a current-steering charge
pump with a passive second-order filter. A glitch-free switch hands the I output to a
bypass clock, and four buffers drive 200 fF each.

The VCO's tail current DAC mirrors the bias block's IB_VCO, so no resistor fed from VDD sets
it. The varactor gates are AC-coupled to the tank and biased through 5 kΩ from two
references that amplifiers regulate, so the gate levels follow neither VDD nor the swing
that builds in the tank. The upper level stays near 1.35 V over temperature and the lower
one rises with it, which keeps a band chosen at one end of the temperature range inside the
control window at the other and keeps the bands from folding at the top of the window when
hot.

The control logic ``pitquad_ctrl`` (``rtl/``) starts the PLL from reset, calibrates the
VCO's amplitude and band, closes the loop, detects lock, loss of lock and loss of
reference, watches the output frequency and hands the output to the bypass clock. It is
described in the control logic's own document.

The analog figures in this datasheet are from the schematic, hand-written transistor
netlists with junction areas and estimated wire loads simulated in ngspice, with the divider
as its extracted layout. The divide-by-2 and its bias are the one drawn block. Every bench
that holds the divider simulates the netlist that Magic extracts from its layout, with
its wiring capacitance, and no other block is drawn. The figures of lock time, phase margin
and the frequency monitor are from the real-number models, fitted at each corner to block
simulations of the same bench run. In the loss-of-reference bench and in both runs of the loop
bench the logic's RTL runs in Icarus through ngspice's ``d_cosim`` against the transistors.
In every other transistor run the logic's outputs are tied to the values that it would
hold.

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
   * - UP, DN
     - output
     - the PFD's pump commands, read by the logic's phase test and early DN trip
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

.. include:: results.rst

4.1 VCO at both temperature ends
--------------------------------

The VCO bench (``bench/vco.py``) ramps every band up and down over 0.25 to 1.60 V in 17 ns
each way in one run an end, and moves each period back in VCTRL by the varactor gates' mean
lag behind their settled levels before the two ramps are blended. It also steps the tail
codes, ramps the chosen bands at the other temperature end, runs one deck at each supply and
the top level's quadrature, and characterises the pump, filter and dividers at its own end
for the phase margin at its lock points. The following table gives each end from the
sign-off run named in the README (schematic, divider extracted).

.. list-table::
   :header-rows: 1

   * - End
     - Tail code
     - Band for 100 MHz
     - VCTRL at lock (V)
     - Local gain (MHz/V)
     - Hold margin (mV)
     - Pushing (MHz/V)
     - Swing at lock (V)
     - Phase margin (°)
     - CPU (min)
   * - tt, -40 °C
     - 5
     - 6
     - 0.881
     - 114.8 to 263.8
     - 279.8
     - -19.5
     - 0.917
     - 59.6
     - 23.9
   * - tt, 125 °C
     - 4
     - 6
     - 0.963
     - 73.7 to 328.9
     - 226.2
     - -46.7
     - 0.871
     - 54.0
     - 22.2
   * - slow, -40 °C
     - 7
     - 3
     - 0.809
     - 116.8 to 241.6
     - 436.2
     - 2.1
     - 0.922
     - 61.1
     - 22.9
   * - slow, 125 °C
     - 5
     - 3
     - 0.831
     - 61.8 to 338.7
     - 299.0
     - -24.9
     - 0.795
     - 52.4
     - 22.2
   * - fast, -40 °C
     - 3
     - 10
     - 0.998
     - 134.4 to 292.2
     - 139.1
     - -24.6
     - 0.853
     - 57.9
     - 24.1
   * - fast, 125 °C
     - 2
     - 9
     - 0.983
     - 102.2 to 375.3
     - 288.6
     - -44.9
     - 0.732
     - 53.1
     - 22.0

The gain spreads most at the hot ends, where the varactor's C(V) has moved about 0.3 V
down in VCTRL while vhigh stays put, so little tunes the top of the window (least gain in
bands 12 to 15 at 1.30 to 1.35 V) and the upper group alone sets the peak near 0.9 to
1.05 V. The phase margin at the hot ends is read with that higher gain at lock and is under
55°, while the model bench reads 56.5° at slow, 125 °C with its own fit.

``make vco-stretch`` runs the bench alone plainly and with twice its waits and ramps. The
bench now starts each band run and supply run from its operating point with the tank kicked,
sweeps band 0 once inside the lead-in before it is read, and reads pushing 200 ns after the
start. The following table gives the moves at the two ends that were run with that bench
(schematic divider, bench alone on a shared machine); the other four ends were not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, 125 °C
     - fast, -40 °C
   * - Band edges
     - -0.03 %, +0.06 %
     - -0.01 %, +0.13 %
   * - Least overlap
     - +0.21 %
     - +0.53 %
   * - Hold margin
     - -0.88 %
     - +4.91 %
   * - Least local gain
     - +4.09 %
     - -2.25 %
   * - Most local gain
     - +0.82 %
     - +1.55 %
   * - Pushing
     - +2.16 %
     - +2.21 %
   * - Switch node
     - +0.55 %
     - -0.12 %
   * - I-to-Q phase
     - -0.13 %
     - -0.04 %
   * - Phase margin
     - -0.47 %
     - -0.33 %

The check asks for moves under 3 %. The least gain at slow, 125 °C and the hold margin at
fast, -40 °C still miss it, both from the ramps' drag at the top of the window, so
``vco-bench-stretch`` stays on the pending list. The earlier bench moved pushing by 10.1 and
7.3 % and the least gain by -7.7 % at slow, 125 °C. The nodes behind the drift and each
attempt are in the design failures, section 1.8.

5. Closed loop
==============

The whole transistor loop with the logic acting takes over 30 CPU-minutes a corner, so the
loop bench ``loop`` (``bench/loop.py loop``) makes the specification's two-run form at every
corner. It first characterises the blocks at its corner (``bench/characterise.py``),
fits the model's parameters and runs the model. Both runs then carry the control logic's
RTL in Icarus through ngspice's ``d_cosim``, preset into LOCKED with the band and tail codes
of the model's lock point at 100 MHz, as the loss-of-reference bench presets it. The logic
drives EN, PUMP_EN, PIN, SEL, STOP and the codes through 1 kΩ each, and it enables the pump,
holds lock, samples DN for the early trip and runs the phase test during both runs. The
bench fails if the logic moves the bank code. Each run starts with the feedback edge 500 ps
behind the reference.

The model's parameters are fitted to block runs at the corner, at most two at a time. The
first three runs below are one ngspice session of the VCO with its loads, paused between
them. The following table lists the runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Parameters
     - Timing
   * - Tail codes 0 to 7 stepped up at bank 1000, VCTRL at VDD/2
     - swing at each code, the detector's threshold, the held code
     - 12 ns start-up, 8 ns a code
   * - Every band at VPIN behind the filter's zero resistor and C2, in Gray order
     - each band's frequency and swing at the VCTRL it sits at
     - 80 ns lead-in, 13 ns after a bit is set, 8 ns after one is cleared, 2 ns read
   * - VCTRL ramps of 30 ns from 0.25 to 1.55 V, bands 0, 15 and the band nearest
       3.2 GHz, each up and then down
     - shape of the tuning curves as the mean of both ways, capacitance on VCTRL
     - 10 ns and a settling ramp, then a 2 ns return and a 13 ns hold before each ramp
   * - Three DC sweeps of the pump and the filter's AC
     - UP and DN currents, the PIN buffer's limit, VPIN, R, C1 and C2
     - –
   * - PFD into the pump, REF and FB together through 100 Ω
     - reset width
     - 14 ns
   * - Divide-by-2, converters and divide-by-16 from a 3.2 GHz source
     - divider delay
     - 12 ns

Each band's reading is carried over the grid along the ramps of bands 0 and 15, with the
varactors' share of 1/f² interpolated between them, and the third ramp checks it.

5.1 Settling run
----------------

The PFD, pump, filter and bias are transistors, with the top level's wire loads on their
nets. The oscillator and dividers are one behavioural subcircuit written at the corner from
the model's parameters, with no 3.2 GHz waveform. The VCO's frequency over 32, from the
fitted f(VCTRL) of the preset band, charges 1 F, so the voltage on it counts feedback
cycles. A matched line delays it by the dividers' fitted delay, and FB rises with a 100 ps
edge each time the delayed count passes a whole cycle. The fitted varactor capacitance at
the preset VCTRL loads VCTRL as a fixed capacitor, because following the fitted C(VCTRL),
which falls steeply with the regulated references, stopped the run on its time step. The count is preset so that the first FB edge falls at 5 ns. A 1 ns
reference pulse 1 ns later clears the PFD's DN with the pump still off and lets the logic
enable the pump, and the next reference edge leads the second FB edge by 500 ps. The run
lasts 1.25 times the model's settling time plus 25 reference periods, and at least 1 µs,
with a step of at most 50 ps. lock_tt and lock_corners come from this run.

5.2 Ten cycles on transistors
-----------------------------

The whole transistor top level, with 200 fF of MIM on each phase line, runs with the pump
off and no reference from 80 ns on, every 10 ns, until the feedback period's decay,
projected forward over the ten cycles, strays by under 5 ps from its mean. The tank is started by a 0.2 pC current
kick from the operating point, which leaves the varactor gates where they sit. The run is paused and resumed in
ngspice's pipe mode, so the lead-in is simulated once. The reference then starts at the
mean of the projected feedback periods, so the loop starts in lock. A 1 ns
clearing pulse comes first, and the next reference edge leads the next feedback edge by
500 ps. The run ends half a period after the tenth reference cycle, with the trapezoidal
rule, KLU and a step of at most 1/50 of the shortest period that the chosen band reaches in
the control window. ngspice lowers trtol to 1 for a circuit with XSPICE devices, and the
run sets it back to its default of 7, which moved the phase errors by under 0.3 ps and
saved a fifth of the time at tt.

The count is the number of FB edges in the ten reference periods from the step, each
period centred on its reference edge, less ten, as a magnitude. The correction's sign is 1
where the phase error at the tenth reference edge has moved towards zero from the step by
5 % of the step or more, -1 where it has moved away by as much, and 0 otherwise. ``model_err_pct`` is the largest gap between the
phase errors of this run and of the model's step run (100 MHz, from its lock point) at the
eleven reference edges of the ten cycles, as a share of the step. This is the proportional
part of the response, where a wrong Icp·R·KVCO or varactor capacitance shows; the settling
run shares the model's fit and cannot check it. The power is the mean over the ten cycles.

5.3 Results
-----------

The following table gives the loop bench's figures at each corner from the sign-off run
named in the README (schematic with the divider extracted, logic in Icarus). The run of
each figure is named, and the CPU time is user and system time of the bench's own
processes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - slow
     - fast
     - Limit
   * - Band chosen, tail code, VCTRL preset (V)
     - model bench
     - 6, 100, 0.895
     - 3, 110, 0.851
     - 10, 011, 0.995
     - 
   * - Phase error at the step (ps)
     - settling
     - 503.3
     - 499.3
     - 505.8
     - 
   * - Settling to within 10 ps (ns)
     - settling
     - 630
     - 590
     - 600
     - 
   * - Static phase error (ps)
     - settling
     - 13.0
     - 5.4
     - 16.3
     - 
   * - Frequency error, last 20 reference periods (ppm)
     - settling
     - 4.2
     - 3.1
     - 12.0
     - at most 100 (lock_tt, lock_corners)
   * - Lock held by the logic to the end
     - settling, ten cycles
     - yes, yes
     - yes, yes
     - yes, yes
     - 
   * - Lead-in, and the drift at its end (ns, ppm/ns)
     - ten cycles
     - 80, 22.9
     - 100, 9.3
     - 80, 14.8
     - 
   * - Reference against 100 MHz, from the lead-in's feedback (ppm)
     - ten cycles
     - 162
     - -555
     - 1050
     - 
   * - Phase error at the step and at the tenth reference edge (ps)
     - ten cycles
     - 503.7, -40.7
     - 498.8, -39.9
     - 505.6, -6.8
     - 
   * - Count error (edges)
     - ten cycles
     - 0
     - 0
     - 0
     - 0 (loop_count)
   * - Sign of the correction
     - ten cycles
     - 1
     - 1
     - 1
     - 1 (loop_correction)
   * - Model against transistors over the ten cycles (% of the step)
     - ten cycles and model
     - 9.9
     - 8.4
     - 6.1
     - at most 20 (model_agreement)
   * - Power of the analog blocks, four 200 fF loads (mW)
     - ten cycles
     - 19.8
     - 19.2
     - 21.1
     - at most 36 at tt (power)
   * - CPU time: characterisation, settling run, ten cycles, whole bench (min)
     - all
     - 4.9, 0.7, 6.0, 11.6
     - 4.7, 0.8, 6.6, 12.1
     - 4.9, 0.8, 6.1, 11.8
     - 

The power is that of the analog blocks with their four 200 fF loads. The routed logic adds
3.81 mW at tt (section 13), so the PLL takes about 23.7 mW at tt against 36 mW. The ten
cycles' lead-in now ends once the feedback period's decay, projected forward from 80 ns,
strays by under 5 ps, so the drift at its end is larger than the earlier 3 ppm/ns rule left.

5.4 Whole loop on transistors
-----------------------------

``make loop`` runs ``bench/loop.py whole`` at one corner (tt unless CORNER is set): the
whole transistor top level with the logic acting, from the preset with the feedback edge
500 ps behind a 100 MHz reference after the same lead-in, until the model's settling time
and a quarter more plus 25 reference periods have passed, and draws
``doc/plots/lock_tt.png``. The following table gives its figures at tt, from one run on
commit 820f4fd (the circuits of the sign-off run named in the README, with the divider's
schematic as every make target uses), with the model's parameters from its own
characterisation. It
was not run at slow or fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Limit
   * - Band, tail code, VCTRL preset and settled (V)
     - 7, 100, 0.865, 0.867
     -
   * - Phase error at the step (ps)
     - 499.4
     -
   * - Settling to within 10 ps (ns)
     - 570
     -
   * - Static phase error (ps)
     - -3.5
     -
   * - Frequency error, last 20 reference periods (ppm)
     - 5.7
     - at most 100
   * - Lock held by the logic to the end
     - yes
     -
   * - Model against transistors, 21 cycles or more (% of the step)
     - 11.9
     - at most 20
   * - Power of the analog blocks over the last 20 periods (mW)
     - 19.7
     -
   * - CPU time of the transistor run (min)
     - 32.4
     -


6. Frequency monitor self-test
==============================

The model bench runs the frequency monitor's self-test in the model loop with the real logic
at each corner, after lock at 100 MHz, with the pump off and PIN asserted. It counts over 4W
at the locked code (no flag expected), with the MSB inverted (a flag expected, in the sense
that the MSB sets), and at the locked code again (no flag expected). The following table
gives the errors at each corner (model, from the sign-off run named in the README).

.. include:: selftest.rst

The logic bench's ``fmon_flag`` and ``fmon_flag_slow`` cases show the flag in both senses
(model, tt): a count of 124 with REF 3 % fast and of 131 with REF 3 % slow, and none at
126 with REF 1 % fast.

7. Loss of reference
====================

The loss-of-reference bench ``lor`` runs the whole top level on transistors, with the
divider extracted, and the control logic's RTL in Icarus through ngspice's ``d_cosim``. The
logic drives EN, PUMP_EN, PIN, SEL, STOP and the codes, and it reads REF, FB, BYP, OK, UP and
DN. The deck starts in lock at the lock point for 100 MHz, which short decks of the VCO
with its loads find at the corner, with the logic preset into LOCKED. The logic's shell
drives REF from the first feedback edge after 5 ns for four edges and then holds it low.
The control logic's own document describes the bench and its preset in full. The following table gives
its figures from the sign-off run named in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Band, tail code, VCTRL preset (V)
     - 6, 100, 0.909
     - 3, 110, 0.864
     - 10, 011, 0.995
     - 
   * - First missing REF edge to the flag (FB periods)
     - 6.12
     - 6.13
     - 6.12
     - at most 8
   * - First missing REF edge to SEL (FB periods)
     - 8.55
     - 8.54
     - 8.57
     - 
   * - Shortest high or low phase of OIP or OIN (ps)
     - 299
     - 298
     - 304
     - at least 270
   * - Lock error at the stop (ps)
     - 31
     - 10
     - 40
     - 
   * - CPU time: lock point decks, whole run (min)
     - 1.2, 6.2
     - 1.2, 6.2
     - 1.4, 6.8
     - 

The flag comes from the loss-of-reference detector three feedback cycles after the last
toggle of REF reaches the feedback domain, and SEL follows through the bypass domain. The
early DN trip drops the pump's EN within one feedback period of the first missing edge, so
VCTRL holds while the flag comes. The shortest phase is that of the PLL's own clock on OIP
before the handover, and the handover to BYP adds no shorter phase.

8. Drawn divider
================

The divide-by-2 and its bias are drawn in Magic from the kit's device generators by one
script, ``layout/div2.tcl``, which ``make layout`` runs to write ``build/layout/div2.gds``.
One NMOS row holds both latches' tails and pairs and the bias devices. Above it sit the PMOS
loads, then the clock-gate resistors, the six clock coupling MIMs and the three 20 × 20 µm
bias decoupling MIMs. The master and the slave are one drawing shifted by 37.08 µm, coupling
MIMs included, so that both latches see the same clock path. The four outputs and the two
clock lines run on met3 between VSS shields over one span, in the order IP QP QN IN, so that
every output has the same neighbours. The wire loads of the schematic were removed once the
block was drawn, and every bench of the PLL simulates the extraction.

The block has its own sign-off configuration, ``signoff/div2.toml``, with the locked area row
and two rows of its own on the block alone (``bench/div2_alone.sp``: 3.2 GHz clocks of 0.8 V
differential peak around 0.9 V through 15 Ω a side, 100 µA into IB, 20 fF on each output).
Its bounding box is 79.7 × 116.3 µm (9272 µm², against the specification's 15000 µm²),
and Magic extracts 599 fF of wiring capacitance. The following table gives the block's
own rows from the sign-off run named in the README (extraction).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Division ratio, 3.2 GHz
     - 2.0000
     - 2.0000
     - 2.0001
     - 1.99 to 2.01
   * - I-to-Q phase, 3.2 GHz (°)
     - 90.47
     - 90.12
     - 90.93
     - 87 to 93

A planted layout fault, the master's load coupling MIM wired to the other clock phase
(``tests/faults/div2_load_clock_phase.patch``), is caught by LVS.

.. image:: plots/layout_div2.png

9. Divider range and quadrature
===============================

The ``div`` bench (``bench/div.py``) runs the extracted divider at the corner's VCO swing,
loaded as in the top level by the CML-to-CMOS converters, the divide-by-16 on I and its dummy on
Q, the switch and the four buffers with 200 fF each. The swing is the least of the differential
peaks that AMP's held code gives at the corner and with the code held from the other end of the
temperature range, read from an amplitude sweep of the VCO with its loads. The amplitude sweep
steps the tail code every 6 ns. The clocks are sines of that swing around the tank's common mode
from the same run, through 15 Ω a side. Each tone starts from the operating point, settles for 2
ns and is then counted. A tone passes when both converter outputs keep every period within a
quarter input period of two input periods over 32 input cycles. The range is found by a walk out
from 3.2 GHz on each side. The lower walk steps by 0.3 GHz from 2.8 to 1.0 GHz and then runs
0.8, 0.6, 0.45 and 0.3 GHz. The upper walk steps by 0.3 GHz from 3.6 to 4.8 GHz and then by 0.6
GHz to 7.2 GHz. Each walk stops at its first failing tone, and that step is bisected to 50 MHz.
Near both ends passes and fails alternate from one tone to the next 25 to 50 MHz apart, so an
end depends on the tones that were run. The I-to-Q phase and the PMOS loads' source-gate voltage
in each clock phase are read at 3.2 GHz from 10 ns on. The following table gives the nominal
figures at each corner and the mismatch samples from the sign-off run named in the README
(divider extracted, the other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Lowest input frequency of the range (GHz)
     - 1.150
     - 1.075
     - 1.038
     - at most 2.8
   * - Highest input frequency of the range (GHz)
     - 7.200 (sweep's end)
     - 5.775
     - 4.162
     - at least 3.6
   * - VCO swing used, differential peak (V)
     - 0.860
     - 0.889
     - 0.919
     - 
   * - Tank common mode (V)
     - 1.152
     - 1.092
     - 1.234
     - 
   * - AMP code at the corner, at the other end
     - 4, 4
     - 6, 7
     - 3, 3
     - 
   * - I-to-Q phase at the converters (°)
     - 90.25
     - 90.10
     - 90.12
     - 
   * - I-to-Q phase at the divider outputs (°)
     - 90.44
     - 90.32
     - 90.30
     - 
   * - Load source-gate voltage while tracking, mean (V)
     - 1.502
     - 1.492
     - 1.510
     - 
   * - Load source-gate voltage while holding, mean (V)
     - 1.053
     - 1.018
     - 1.042
     - 
   * - Quadrature error at the converters, 10 mismatch samples (°)
     - 1.02 to 5.35, 6 over 3
     - –
     - –
     - at most 3 (stretch)
   * - I-to-Q phase at the divider outputs, 10 mismatch samples (°)
     - 88.77 to 93.55
     - –
     - –
     - 

The quadrature error row is a stretch row, run on 10 fixed-seed mismatch samples at tt. A
mismatch sample runs the 3.2 GHz tone alone, since the range rows are judged on the nominal
run. The miss comes mostly from the converters, whose 221 ps delay differs between I and Q
under mismatch. Sample 1, which earlier runs lost to a second operating point in its VCO
staircase at the other temperature end, gives 1.71° since the VCO's decks start the search
at the IB reference's resistor node.

10. Reference spur
==================

The ``spur`` bench (``bench/spur.py``) measures the VCO's gain and varactor capacitance at
the corner, then drives the real pump into the real filter from the PFD at each lock point
(97.5, 100 and 102.5 MHz reference). FB's lag behind REF is set where the net charge per
reference period is under 0.1 fC, with the filter in place. The ripple's component at the
reference on VCTRL, A1, and the local gain K give β = K·A1/f_ref. The sideband is
20·log10(β/2) at the VCO and 6 dB lower at the I output. The row ref_spur holds every
mismatch sample and names no corner, so the sign-off run simulates its 10 fixed-seed samples
at tt, and the row ref_spur_corners runs the bench without mismatch at every corner. Every
run reads all three lock points.

A run without mismatch then reads the PFD and pump pair at the 100 MHz lock point, from one
lock deck at each of the lags -100, -10, 0, 10 and 100 ps with the filter in place. The gain
near lock is the slope of the net charge a period from -10 to 10 ps, and the row
pfd_gain_ratio holds it within 10 % of the slope from -100 to 100 ps. The offset is the net
charge at zero lag over the gain near lock, positive where the pair pumps up, and the row
pfd_offset holds it within ±5 ps. Run alone with ``python3 bench/spur.py`` (schematic) on
the pair with equal switch loads and the AOI reset, the ratio is 1.086, 1.034 and 1.097 at
tt, slow and fast, against 1.126, 1.052 and 1.180 before, and the offset -2.69, 9.17 and
-6.36 ps, against -18.0, -14.2 and -18.1 ps, so pfd_offset stays on the pending list at slow
and fast. A mismatch sample leaves these five decks out, since no row reads them there.

The VCO with its loads runs once, paused and resumed from the bench. The tail codes step up
as in the amplitude sweep, and AMP's held code is then applied. The top and bottom bands at
VPIN give every band's frequency, since 1/f² is linear in the code, and so the band nearest
each lock frequency. Each of those bands is held with VCTRL 25 mV below its estimated lock
point for 60 ns, read for 12 ns and stepped 50 mV up. K is the frequency step read 50 to
58 ns after the VCTRL step with the varactor gates settled, and the step's charge over 2 ns
gives the capacitance on VCTRL. The gates follow a step through their coupling capacitors
and return to their references with a time constant near 20 ns, so at the reference
frequency they hold still, and the ripple sees less gain than K. At tt (band 8, 0.80 to
0.85 V, held 200 ns before the step) the step read 218 MHz/V at once, 243 MHz/V after 20 ns
and 254.5 MHz/V after 90 ns, so the spur is read about 1.2 dB high. A run took 1.5 to 2.4 CPU-minutes in the sign-off
run named in the README, 2.1 to 2.4 with the five decks of the pair in the runs without
mismatch, most of it in the VCO run's waits after the band changes and the steps.

The following table gives the worst lock point of each run from the sign-off run named in
the README: the three corners without mismatch (row ref_spur_corners) and the 10
fixed-seed mismatch samples at tt (row ref_spur), divider extracted, the other blocks
schematic. K and the capacitance come from the stepped run described above. The pair's gain
ratio and offset are read in the runs without mismatch only. The table is generated by
``doc/spur_table.py`` from the run's spur bench logs.

.. include:: spur.rst

Run alone at each corner with ``signoff sim`` before the divider was drawn and before the
PFD and pump were matched (schematic
divider, 0.5 pF fixed MIM, no mismatch), the bench gave -68.5 dBc at tt, -64.5 dBc at slow
and -70.1 dBc at fast, all at 102.5 MHz. The slow corner's wider UP and DN pulses (401 and
454 ps) give it the largest ripple (1014 µV).

The following table compares the band sweeps with the stepped run at tt without mismatch on
the VCO with regulated varactor references, each with the corner header and extracted divider
of ``signoff sim``. The band sweeps read K with VCTRL ramped 51 mV/ns, which drags the gates
along, so their K is 17 to 21 % lower and their lock points 50 mV higher. The capacitance
agrees within 1 %. The band sweeps took 7.5 CPU-minutes and the stepped run 3.3.

.. list-table::
   :header-rows: 1

   * - Reference (MHz)
     - Band
     - VCTRL (V)
     - KVCO (MHz/V)
     - Capacitance on VCTRL (pF)
     - Spur at I (dBc)
   * - 97.5, band sweeps
     - 8
     - 0.895
     - 216.6
     - 1.108
     - -69.0
   * - 97.5, stepped run
     - 8
     - 0.847
     - 274.6
     - 1.106
     - -66.9
   * - 100, band sweeps
     - 6
     - 0.922
     - 239.6
     - 1.081
     - -67.9
   * - 100, stepped run
     - 6
     - 0.873
     - 292.9
     - 1.071
     - -66.2
   * - 102.5, band sweeps
     - 4
     - 0.934
     - 253.2
     - 1.073
     - -67.3
   * - 102.5, stepped run
     - 4
     - 0.881
     - 304.3
     - 1.063
     - -65.8

With ``signoff sim --samples 2`` the stepped run gave -66.4 and -65.1 dBc for the first two
mismatch samples, both at 102.5 MHz, in 3.4 and 3.6 CPU-minutes.

11. Jitter budget
=================

The integrated jitter of the I output from 10 kHz to 50 MHz is an estimate. ngspice has no
periodic noise analysis and its devices are silent in a transient, so each source's density
is taken from .noise at its bias point, and the VCO's sensitivity from 24 charge kicks of
20 fC in a noiseless transient (``bench/noise.py``, ``model/noise.py``). The kicks, 16.4 tank
periods apart, follow the sense window of the run that the VCO's gains are read against. The loop's transfer
functions from the linear model shape each source, and the divide-by-2 takes 6 dB off the
VCO's phase noise. The varactor gate levels tune the VCO as VCTRL does, so their noise,
read by .noise at the VCO's operating point and split into the references' and the gate
resistors' shares, passes each group's gain (from a current step into both of its gates)
and the loop's high-pass. The pump's noise with both switches on is weighted by the reset overlap per
reference period, which overstates its flicker part. The reference is taken as a
-150 dBc/Hz floor at 100 MHz. The dividers, converters, switch and buffers are not in the
budget. The following table gives the budget by source at each corner from the noise bench's
runs in the sign-off run named in the README.

.. include:: jitter.rst

.. image:: plots/phase_noise_tt.png

12. Blocks
==========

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
       0.97 V differential peak at bank 1000, with its 95 µA varactor reference; the
       gate references' quieter buffers since add about 0.15 mA (operating point), which
       this figure does not hold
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
     - UP and DN overlap 275 ps at zero lag and a reset pulse of 360 ps, driving the real
       pump's four equal switch drivers; no dead zone from -500 to 500 ps at tt, slow and
       fast
   * - cp
     - cp.sp
     - 0.76
     - Icp 200 µA, UP/DN match within 0.4 % over VCTRL 0.45 to 1.35 V, the four switch
       drivers included, pre-charge to 95 % of VPIN in 208 ns
   * - bias
     - bias.sp
     - 0.62
     - starts in 314 ns from a 100 ns supply ramp
   * - clksw and four outbuf
     - clksw.sp
     - 6.6
     - shortest phase 312 ps through both handovers (300 ps at slow)
   * - control logic
     - ``make flow`` (OpenSTA)
     - 3.81
     - 1702 cells, 18,841 µm² of cells on a 31,791 µm² die, every clock at 100 MHz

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

13. Control logic implementation
================================

The control logic is built by the stock OpenROAD flow of the sky130hd platform
(``flow/run.sh``, ``make flow``), and the ``flow`` bench reads the flow's own reports. The
flow repairs and times the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty
corners of sky130_fd_sc_hd with a 5 % derate on every delay. REF and BYP are constrained at
100 MHz and FB at 112 MHz, because the VCO reaches 3.6 GHz during the band search. The three
clocks are declared asynchronous to each other, since every crossing is a two-flop
synchroniser or a toggle. After the flow each Liberty corner is timed alone on the routed
netlist and its extracted parasitics, and the power is computed by OpenSTA on the typical
Liberty with every clock at 100 MHz and a vectorless input activity of 0.1. The following
table gives the figures of the sign-off run named in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Router and antenna violations
     - 0
     - 0
   * - Worst setup slack (ns)
     - 0.539
     - at least 0
   * - Worst hold slack (ns)
     - 0.099
     - at least 0
   * - Cells, without tap cells
     - 1702
     - 
   * - Cell area, without tap and fill cells (µm²)
     - 18841
     - 
   * - Die area (µm²)
     - 31791
     - 
   * - Power at tt, 100 MHz, input activity 0.1 (mW)
     - 3.81
     - 

The logic's power is far above the 0.5 mW that the plan budgeted, because its 350
flip-flops are clocked in every cycle and their clock pins and the clock tree take most of
it. Clock gates on the registers that hold still in lock are not built. The figure is
vectorless, not from the logic bench's activity.

14. Crossings
=============

Each block's shortest design testbench was run once on the schematic, outside sign-off, at
the crossings of the ranges beyond the three corners: slow and cold (ss, 1.71 V, -40 °C,
resistors and capacitors high), fast and hot at low supply (ff, 1.71 V, 125 °C, low), and
passives against transistors (ss at 1.71 V and 125 °C with low resistors and capacitors, ff
at 1.89 V and -40 °C with high). ``make crossings`` runs them and writes the crossings
document, which holds every figure. The following table gives the main figures from its run
on commit 2cab58e (2026-12-25), the PFD and pump with their four equal switch drivers.

.. list-table::
   :header-rows: 1

   * - Block, figure
     - slow_cold
     - fast_hot
     - slow_rc_low
     - fast_rc_high
     - Limit
   * - bias, start-up from the supply ramp and from EN (ns)
     - 374, 171
     - 257, 123
     - 276, 165
     - 373, 120
     - at most 500
   * - vco, band 15 lowest (GHz)
     - 2.739
     - 2.904
     - 2.925
     - 2.734
     - at most 3.12
   * - vco, band 0 highest (GHz)
     - 3.486
     - 3.537
     - 3.562
     - 3.580
     - at least 3.28
   * - vco, swing at A = 111 (V, differential peak)
     - 0.891
     - 1.243
     - 1.204
     - 1.095
     - at least 0.8
   * - ampdet, OK rises at (V, differential peak)
     - 0.784
     - 0.747
     - 0.803
     - 0.796
     - 0.72 to 0.88
   * - cml2cmos, worst duty cycle (%)
     - 49.3
     - 51.0
     - 50.1
     - 49.6
     - 47 to 53
   * - pfd, UP and DN overlap at lock (ps)
     - 366
     - 258
     - 398
     - 202
     - at least 0
   * - cp, worst UP/DN mismatch (%)
     - 0.79
     - 0.83
     - 0.93
     - 0.18
     - at most 5
   * - cp, VCTRL less VPIN 1 µs after PIN (mV)
     - -15.5
     - -2.8
     - -6.3
     - -8.7
     - within ±50
   * - cp, pre-charge to 95 % of VPIN (ns)
     - 364
     - 190
     - 265
     - 188
     - at most 720
   * - clksw and outbuf, shortest phase through the handover (ps)
     - 298
     - 307
     - 306
     - 310
     - at least 270
   * - ten-cycle deck of the top level, tank swing 15 to 20 ns after its operating point (V)
     - 0.782
     - 1.133
     - 1.107
     - 0.968
     - at least 0.4

At every crossing the divider divides by exactly 2 at 2.8 and 3.6 GHz with 0.3 and 0.4 V of
clock, its I-to-Q error stays under 0.06°, the divide-by-16 divides at 1.6 and 1.8 GHz, and
the bypassed Q lines stay under 0.2 mV. The pump's current is VPIN over a resistor, so it
rises with the low resistor corner. Its source and sink are wide for a low overdrive, and
their cascode gates are replicas of the cascodes, so the match holds at 1.71 V at both ends
of the window. Boost tails in the dummy buffer while PIN is high bring VCTRL to 95 % of
VPIN within the 640 ns of BIAS at every crossing with the filter's C1 of 35.3 pF. The
ten-cycle deck of the whole top level with the logic finds its
operating point by source stepping at every crossing on the filtered gate references; at
slow_cold the references before them left it with none. The limits
of the detector's threshold (±10 % of 0.8 V) and of the pre-charge (BIAS and the first AMP
step, 72 reference cycles, and the 50 mV that the control window keeps in reserve) were
derived for these runs from the sequencer's timing and the calibration target.

15. Run times
=============

CI must finish the whole ``.ci/run``, faults included, within 180 CPU-minutes (user plus
system time), which is what a machine of 2 cores completes inside CI's 120 minutes, and
within 45 minutes on 8 cores. The following table gives the plan by part against which the
benches were cut, and what each part took in the whole runs of a4e843f, eeefe97, 29a7efe,
149a833 and e9e387d on a clean clone (8 cores, nothing else running). The runs were made on
different machines. On that of 29a7efe the divider bench, whose decks are those of eeefe97
but for a node set, took 2.9 times its CPU time in the run of eeefe97 and the logic's flow 1.7 times;
on that of 149a833 the same divider decks took 21.0 CPU-minutes against 64.5 in the run of
29a7efe, and 32.6 on that of e9e387d. The first line is the whole run's time less the
benches' own.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - Planned CPU-minutes
     - a4e843f
     - eeefe97
     - 29a7efe
     - 149a833
     - e9e387d
   * - pytest, layout, the divider's own sign-off and the switch deck
     - 1
     - 2
     - 6.2
     - 9.2
     - 13.1
     - 6.4
     - 12.4
   * - vco
     - 6 corner and temperature ends
     - 30
     - 118.7
     - 79.3
     - 137.3
     - 39.4
     - 60.9
   * - div
     - 3 corners and 10 mismatch samples
     - 17
     - 24.0
     - 22.0
     - 64.5
     - 21.0
     - 32.6
   * - spur
     - 10 mismatch samples, and 3 corners from eeefe97 on
     - 17
     - 22.5
     - 30.7
     - 61.3
     - 23.3
     - 39.6
   * - model
     - 3
     - 12
     - 14.7
     - 15.0
     - 39.4
     - 11.3
     - 19.5
   * - loop (characterisation, settling run, ten cycles)
     - 3
     - 24
     - 30.1
     - 35.4
     - 39.0
     - 17.8
     - 35.1
   * - lor
     - 3
     - 10
     - 13.9
     - 19.2
     - 32.4
     - 12.9
     - 25.6
   * - noise
     - 3
     - 9
     - 12.0
     - 17.0
     - 35.0
     - 10.3
     - 19.1
   * - logic and flow
     - 2
     - 10
     - 10.1
     - 12.1
     - 21.2
     - 10.6
     - 15.3
   * - faults: lpf_short_resistor and bank_msb_on_b2 (model bench at each corner), lock_without_phase_test (logic bench)
     - 7
     - 25
     - 25.0
     - 32.6
     - 25.6
     - 13.8
     - 18.6
   * - total
     -
     - 156
     - 277.2
     - 272.5
     - 468.8
     - 166.9
     - 278.7

The following table gives what each bench printed of its own CPU time in the run of e9e387d,
by run.

.. include:: runtimes.rst

The whole run of 149a833 took 166.9 CPU-minutes (9882 s user, 131 s system) and 31:08 of
wall time. Its spec check took 1365 s and its three faults 438 s of wall time. Both are
within the budget. The whole runs of bb3588c and bea67a0, whose circuits and benches are
those of 149a833 with the documents, their generators and a comment changed, gave the same
figures in 171.1 CPU-minutes (10137 s user, 129 s system) and 31:41, with a spec check of
1383 s and faults of 435 s, and in 181.7 CPU-minutes (10767 s user, 136 s system) and
34:20, with a spec check of 1486 s and faults of 493 s. The budget is met only within that
machine's spread from run to run (loop bench 20.1 against 17.8 CPU-minutes, spur 26.1
against 23.3, VCO 42.4 against 39.4 in the last run), so ``ci-time`` stays on the pending
list. Its VCO bench took 6.0 to 7.0
CPU-minutes an end, about 13 a corner, and its loop bench 5.7 to 6.4 and its lor bench 3.9
to 5.1 a corner, against 5 a bench and corner, so ``vco-bench-time`` and ``loop-lor-time``
stay on the pending list.

The whole run of e9e387d took 278.7 CPU-minutes (16538 s user, 185 s system) and 47:16 of
wall time, with a spec check of 2129 s and faults of 629 s, over the budget on both counts.
Its circuits, analog benches and models are those of 149a833 but for a comment in the pump,
and it gave the same figures but for the logic bench's case count and the flow's, which
moved with the logic. Each part took 1.35 to 2.0 times its CPU time in the run of 149a833
(the faults 1.35, the loop and lor benches 2.0): the VCO bench 9.3 to 11.1 CPU-minutes an
end, the loop bench 10.8 to 12.3 and the lor bench 8.3 to 8.9 a corner.

The whole run of 29a7efe took 468.8 CPU-minutes (27952 s user, 175 s system) and 1:15:58 of
wall time, with a spec check of 3602 s and faults of 828 s. The run of eeefe97 took 272.5
CPU-minutes and 41:36, with a spec check of 1919 s and faults of 510 s. Most of the
difference between these runs is the machine and its load. The VCO bench of 29a7efe took
11.6 CPU-minutes at tt, 125 °C on its machine with only the test suite beside it for its
first two minutes, and 22.0 to 24.1 an end in the run, where six ends and the other benches
run side by side on 8 cores. The bench before that commit's last cut took 10.3 CPU-minutes
alone at fast, -40 °C there, against 9.9 for an older and longer bench on the machine of
eeefe97. A machine as slow as that of 29a7efe would put the run of 149a833 over the budget
again.

The benches changed between the runs of eeefe97 and 29a7efe as follows.

- The VCO bench runs its band run at a 12 ps step and its other end's run at 12 ps, both
  read on the 6 ps scale through the trapezoidal rule's phase error, its supply runs at 9 ps
  and its quadrature for 34 ns. Its decks of the VCO use the KLU solver, and it runs one
  ngspice run at a time. Beside the bench before at the same load it took 13.97 against
  17.06 CPU-minutes at fast, -40 °C. Its band and supply runs then start from the operating
  point with the tank kicked, band 0 is swept once before it is read, and pushing is read
  200 ns after the start instead of 100 ns, which adds about 1.5 to 3 CPU-minutes an end
  (design failures, section 1.8).
- The spur bench steps its VCO run at 8 ps and its lock decks at 10 ps, about 0.72 of its
  work a corner. The loop bench's settling run steps 200 ps, and the noise bench's VCO runs
  step 10 ps (36 % less CPU time, jitter within 0.9 %).
- Every ngspice run and the model harness are kept under one store, keyed by the deck with
  only the subcircuits it uses, the start-up file, the files it names and ngspice itself.
  The loop and noise benches read the model bench's characterisation, and since 29a7efe the
  faults, which run in copies of the project, read the same store. The lpf fault then took
  1.6 CPU-minutes against 15.6 in the run of eeefe97, and the bank fault, whose patch
  changes every deck of the VCO, 22.0 against 15.4 on the slower machine.
- Every deck of the VCO alone starts the operating point search at the IB reference's
  resistor node, so the divider bench's first mismatch sample, which found a second
  operating point in every earlier run, now gives its figures.

The whole run of 2357b4a between those two runs was stopped after 46 minutes, when the
divider bench at every corner and the VCO bench at both -40 °C ends had run into their
time-outs of 12 and 30 minutes on a machine even slower than that of 29a7efe. Every time-out
is tripled since. The commit eeefe97 did not land as such. Its circuits and benches are
those of 80b5f24, apart from a refactor of ``bench/oscillator.py`` that writes the same
decks. The whole run of 1e2b8bb was stopped after 35 minutes, with every bench done but the
VCO bench at tt, -40 °C, whose quadrature deck had spent over 30 CPU-minutes in ngspice's
transient operating point; the pump's nodesets of 149a833 mend it (design failures, section
1.5).

The parts that would leave the most margin on a slower machine are the VCO bench at 6
CPU-minutes an end on the machine of 29a7efe, the divider bench's range search (0.88 of its
time at each corner) and the spur bench at 1.5 a run. No row is eased for it.

16. Plots
=========

The following plots are made by ``make``: ``doc/plots/lock_tt.png`` (lock transient at tt,
``bench/loop.py --plot``), ``doc/plots/tuning_tt.png``, ``tuning_slow.png`` and
``tuning_fast.png`` (every band over the control window at the corner's own temperature,
``bench/vco.py --plot``), ``doc/plots/phase_noise_tt.png`` (phase noise by source at tt,
``bench/noise.py --plot``) and ``doc/plots/layout_div2.png`` (the divider's GDS,
``layout/plot.py``). The make targets run outside the sign-off, so they simulate the
divider's schematic without wire loads, not its extraction. Every plot was drawn on commit
820f4fd, whose circuits are those of the sign-off run named in the README. In that lock
transient the model follows the transistors within 11.9 % of the step, and the phase noise
plot's jitter is 0.888 ps at tt, against 0.891 ps with the divider extracted in the sign-off
run.

.. image:: plots/tuning_tt.png

.. image:: plots/lock_tt.png

17. Not yet built
=================

The local gain of the VCO stays outside 100 to 300 MHz/V at the hot ends, and the phase
margin judged with the gain that the VCO bench reads at those ends is under 55° at slow and
fast, 125 °C. The PFD and pump pair's offset at zero lag is outside ±5 ps at slow and fast.
The whole run meets 180 CPU-minutes only within the machine's spread from run to run
(166.9 to 181.7, section 15), and the VCO bench and the loop and lor benches take more
than 5 CPU-minutes a corner. Phase
realignment and clock gating of the logic are not built. These parts, and every
row not yet met, are listed in ``signoff/pending`` and printed by every sign-off run.
