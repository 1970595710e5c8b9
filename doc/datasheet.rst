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

The analog figures in this datasheet are from the schematic: hand-written transistor
netlists with junction areas and estimated wire loads, simulated in ngspice. No block is
drawn yet. The figures of lock time, phase margin and the frequency monitor are from the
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

3. Closed loop
==============

The loop bench ``loop`` (``bench/loop.py``, a command bench of ``signoff/pitquad.toml``)
first measures the VCO with its real loads at VCTRL = VPIN in every band, the gain of the band
nearest 3.2 GHz, and the capacitance that the varactors put on VCTRL at both ends of the
control window. It presets the band code and the filter's voltages for 3.2 GHz, starts the
feedback edge 500 ps behind the reference, and runs the whole transistor deck for 2 µs with
the trapezoidal rule and a step of at most 1/50 of the shortest period that the chosen band
reaches inside the control window (``step_ps``). REF and BYP (100.3 MHz,
independent of REF) enter through 100 Ω with 100 ps edges, and each phase line carries
200 fF of MIM.

The following table gives its figures at each corner, from the schematic, as printed in one
run of ``signoff run signoff/pitquad.toml`` through ``.ci/run`` held to two cores, so two
corners ran side by side and the third after them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Band chosen at VPIN (code)
     - 7
     - 4
     - 11
     -
   * - KVCO of the chosen band (MHz/V)
     - 223
     - 236
     - 184
     -
   * - Varactor capacitance on VCTRL at 0.45 / 1.35 V (pF)
     - 0.92 / 0.59
     - 0.72 / 0.40
     - 0.99 / 0.10
     -
   * - Settling from 500 ps to within 10 ps (ns)
     - 690
     - 980
     - 700
     -
   * - Static phase error (ps)
     - 7.8
     - -1.8
     - 12.3
     -
   * - Frequency error, last 20 reference periods (ppm)
     - 0.23
     - 3.4
     - 0.24
     - at most 100
   * - Power (mW)
     - 18.2
     - 16.5
     - 20.1
     - at most 36 at tt
   * - Run time of the transistor deck (min)
     - 5.8
     - 5.6
     - 5.7
     - 

The power is that of the analog blocks with their four 200 fF loads. The logic is not
built yet, and its budget is 0.5 mW.

Note that VCTRL carries about 90 mV peak to peak at twice the VCO frequency, because the
varactors' source, drain and body sit on it and the tank's common mode moves at 6.4 GHz.
The PFD does not see it, but it reaches the pump's output. Its effect on the VCO's
frequency and noise has not been simulated apart. The ripple at the reference rate, from the pump's pulses at
lock, is about 10 mV on the 1 ns mean of VCTRL at tt. The spur bench that turns it into a
figure is not built yet.

4. Blocks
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
     - vco.sp
     - 4.0
     - 2.95 to 3.45 GHz at VCTRL 0.9 V, KVCO 212 MHz/V at code 7, 1.02 V differential peak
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
     - UP and DN overlap 328 ps at lock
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

5. Not yet built
================

The logic, the block models, the noise budget, the drawn divider, the logic's flow and the
planted faults are not built yet. Their rows, and every row whose bench is not built yet, are
listed in ``signoff/pending`` and printed by every sign-off run.
