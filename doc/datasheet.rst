=====================================
pitquad datasheet
=====================================

1. Description
==============

pitquad is a 1.6 GHz quadrature clock PLL for an LPDDR4-3200 PHY on SKY130 at 1.8 V ±5 %
from -40 to 125 °C. An LC VCO at 3.2 GHz with a 4-bit switched-capacitor bank and pfet_01v8
varactors feeds a source-coupled-logic quadrature divide-by-2, whose latches have PMOS loads
switched by the clock and separate AC coupling and DC bias for their PMOS and NMOS clock gates
(after "Design of quadrature frequency divider based on SCL", section 2.1). CML-to-CMOS
converters feed a TSPC divide-by-16, a tri-state PFD of kit flip-flops and a current-steering
charge pump with a passive second-order filter. A glitch-free switch hands the I output to a
bypass clock, and four buffers drive 200 fF each.

Every figure in this datasheet is from the schematic: hand-written transistor netlists with
junction areas and estimated wire loads, simulated in ngspice. No block is drawn yet, and the
control logic is not built yet, so its inputs are tied to the rails in every run.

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

3. Closed loop
==============

LOOP_SECTION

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
     - 4.1
     - 2.95 to 3.45 GHz at VCTRL 0.9 V, KVCO 209 MHz/V at code 7, 1.04 V differential peak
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
     - 6.7
     - shortest phase 312 ps through both handovers

5. Not yet built
================

The logic, the block models, the noise budget, the drawn divider, the logic's flow and the
planted faults are not built yet. Their rows, and every row whose bench is not built yet, are
listed in ``signoff/pending`` and printed by every sign-off run.
