=====================================
pitquad control logic
=====================================

1. Description
==============

The control logic ``pitquad_ctrl`` starts the PLL from reset, calibrates the VCO's amplitude
and band, closes the loop, detects lock and loss of reference, watches the output frequency
and hands the output to the bypass clock when the PLL cannot provide it. It is synthesisable
SystemVerilog in ``rtl/``, one module a file, and it synthesises for sky130hd with Yosys
(``read_slang``). Verilator's ``--lint-only -Wall`` reports nothing on it.

The logic runs on three clocks. The reference clock (REF) runs the sequencer, the counting
window and the lock detector. The feedback clock (FB, the divide-by-16 output, constrained at
112 MHz) runs the frequency counter and the loss-of-reference detector. The bypass clock
(BYP) runs the register block and drives the switch's SEL and STOP, because it runs whenever
the IP is powered. The asynchronous reset ``rst_n`` is released in each domain through its
own two-flop synchroniser.

The following table lists the modules.

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - ``pitquad_ctrl``
     - all
     - top level, domain resets and crossings
   * - ``pitquad_sequencer``
     - REF
     - state machine, band search, amplitude loop, lock, frequency monitor and its self-test
   * - ``pitquad_window``
     - REF
     - opens and closes each counting window and times FB's answer
   * - ``pitquad_phase_test``
     - REF
     - phase test of the lock detector
   * - ``pitquad_counter``
     - FB
     - counts FB edges while the window is open
   * - ``pitquad_refloss``
     - FB
     - live loss of reference and the early DN trip
   * - ``pitquad_registers``
     - BYP
     - register block, SEL and STOP
   * - ``pitquad_sync``
     - any
     - two-flop synchroniser
   * - ``pitquad_reset_sync``
     - any
     - reset asserted at once and released on the clock
   * - ``pitquad_event_sync``
     - REF
     - brings in an FB event that may have been raised while REF was stopped
   * - ``pitquad_bundle_cdc``
     - two
     - hands a static bundle across with a request and acknowledge

2. Pins
=======

The following table gives the ports of ``pitquad_ctrl``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ref_clk``
     - input
     - REF, 97.5 to 102.5 MHz
   * - ``fb_clk``
     - input
     - FB, the divide-by-16 output
   * - ``byp_clk``
     - input
     - BYP, 100 MHz
   * - ``rst_n``
     - input
     - asynchronous reset, active low
   * - ``amp_ok``
     - input
     - OK of the amplitude detector, asynchronous
   * - ``up``, ``dn``
     - input
     - PFD outputs
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_write``
     - input
     - register port, sampled on the rising edge of BYP
   * - ``reg_rdata[7:0]``
     - output
     - register read data, decoded from ``reg_addr`` without a clock
   * - ``en``
     - output
     - EN of the bias and the VCO
   * - ``pump_en``
     - output
     - PUMP_EN
   * - ``pin``
     - output
     - PIN, the pump's buffer drives VCTRL to VPIN
   * - ``sel``, ``stop``
     - output
     - SEL and STOP of the switch, from the BYP domain
   * - ``band[3:0]``, ``amp[2:0]``
     - output
     - B3 to B0 and A2 to A0
   * - ``locked``
     - output
     - lock
   * - ``lor``
     - output
     - live loss of reference
   * - ``band_fail``, ``fmon_err``
     - output
     - band that cannot reach its target, frequency monitor error

Every output is known while ``rst_n`` is low, with or without clocks. In reset EN, PUMP_EN,
PIN and lock are low, SEL and STOP are high, and the codes are 1000 and 000.

3. Sequencer
============

The sequencer steps through the following states on REF. The state code is the one read in
the STATUS register.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - EN, PUMP_EN, PIN
     - Action
     - Leaves when
   * - 0
     - RESET
     - 0, 0, 0
     - everything off, SEL requested
     - the enable bit is set
   * - 1
     - BIAS
     - 1, 0, 1
     - the filter charges to VPIN
     - 64 cycles
   * - 2
     - AMP
     - 1, 0, 1
     - bank at 1000, A counts up from 000, 8 cycles a step
     - OK is seen, or A is at 111 without OK (amplitude fault)
   * - 3
     - BAND
     - 1, 0, 1
     - binary search from the MSB, each step settling for 16 cycles and counting over 128
     - four steps
   * - 4
     - CHECK
     - 1, 0, 1
     - the chosen code counted over 512 after 16 cycles of settling
     - one count
   * - 5
     - CLOSE
     - 1, 1, 0
     - counts over W, phase test
     - two counts within ±1 of W and a passed phase test
   * - 6
     - LOCKED
     - 1, 1, 0 (PUMP_EN 0 once the phase test fails)
     - lock asserted, counts over W (frequency monitor)
     - a count outside ±2 of W, a failed phase test, or a self-test start
   * - 7
     - TEST
     - 1, 0, 1
     - frequency monitor self-test
     - three counts over 4W
   * - 8
     - FAIL
     - 1 then 0, 0, 1
     - SEL requested, EN dropped 32 cycles later
     - restart or the enable bit cleared

AMP holds the code one step above the first one with OK seen (through a two-flop
synchroniser, at the end of the step's 8 cycles), capped at 111. The extra step covers the
swing lost when the temperature moves after calibration (section 9).

In BAND each step sets the next bit below the ones already decided, so the search tries 1000
first. A count over 128 means the VCO is fast, and the bit is kept because a higher code is a
slower band. The search and CHECK always use 128 and 512 reference cycles, whatever the
window register holds, because the step limits below are counts over 512.

CHECK takes the residual of the count against 512. One count over 512 is 6.25 MHz of VCO
and one band step is about 34 MHz (5 counts). A residual of more than 3 counts (half a step)
moves the code one step nearer. ``band_fail`` is raised when the residual cannot be brought
within reach, which is 5 counts (31 MHz, the control window of ±0.45 V at the lowest KVCO of
100 MHz/V less 14 MHz kept for temperature drift). That is a residual beyond 5 counts when
the code is already at the end of the bank in the direction needed, or beyond 10 counts
anywhere. ``band_fail`` keeps the pump off, hands the output to the bypass clock and then
turns the VCO off.

A failed phase test in LOCKED clears lock and turns the pump off at once, so VCTRL is held,
and the window in progress is allowed to finish. Its count then tells a stopped FB (a zero
count, section 4) from a loop that slips, and the frequency monitor judges it as any other
count. A loss of lock, whether from that count or from a count outside ±2 of W, then restarts
BAND with the band code at 1000 and SEL requested when the relock bit is set (its reset
value), and otherwise returns to CLOSE with the same code.

The band and amplitude overrides take effect at the next start. An amplitude override skips
AMP, and a band override skips BAND and CHECK and is also where a loss of lock returns.

4. Counting window
==================

The window starts and stops the FB-domain counter through a level that crosses into FB on a
two-flop synchroniser. The counter counts every FB rising edge at which it sees the level
high, so a count over N reference cycles is N times FB over REF, to within ±1. The counter
echoes the level back one FB edge after its last count, and the REF domain reads the count
once it sees the echo fall, by which time the count has been static for at least two REF
cycles.

The REF domain times every window. When FB has not echoed the window's close within
N + 32 reference cycles of its start, the count is taken as zero. A zero count sets the
status bit ``fb_stopped``, clears lock, raises ``fmon_err`` in LOCKED and ``band_fail`` in
BAND and CHECK, and ends in FAIL, where STOP is raised (section 7). AMP does not count, so an
amplitude fault with no oscillation goes on to BAND, whose first window then ends in
``band_fail``.

5. Lock detector
================

Lock is asserted only when both tests in the following table have passed, and it is cleared
when either fails.

.. list-table::
   :header-rows: 1

   * - Test
     - Passes when
     - Clears lock when
   * - count
     - two consecutive counts within ±1 of W
     - a count outside ±2 of W
   * - phase
     - 1024 consecutive reference cycles without a violation
     - 4 violations within any 16 cycles

A violation is UP still high at the falling edge of REF, or DN still high at the falling
edge of FB. The phase test passes pulses of up to half a period (5 ns) rather than 2 ns,
because a fixed delay of 2 ns cannot be built in synthesisable RTL. A drifting phase is then
clean over 10 ns of its travel, so the clean run is 1024 cycles rather than 64. It rejects a
drift of more than 1 ps a cycle, a frequency error above 0.1 % (3.2 MHz of VCO). A clean run
of 512 was tried first and let a dead pump through: with the typical corner's parameters
the VCO sat 0.12 % off its target, drifted 6 ns in 512 cycles, and lock was asserted. A dead
pump that leaves the VCO within 0.1 % of its target would still pass. The UP sample crosses into the REF clock's
rising edge through a second flop and the DN sample through a two-flop synchroniser.

Lock is also gated directly by the FB domain's early trip and loss of reference, so it
drops within one FB period of either.

6. Loss of reference
====================

The loss-of-reference detector has two parts on FB, and both act on PUMP_EN and lock
directly, ahead of the sequencer.

The early trip is armed in LOCKED. A flop on FB's falling edge samples DN, and DN still high
there means that the reference edge is overdue, so the trip is latched and PUMP_EN and lock
drop within one FB period. The trip is held until the REF domain has seen it, which it can
only do once REF toggles again. The sequencer keeps the pump off, lets the current window
finish so that the frequency monitor still judges its count, and then re-enters CLOSE, so
lock returns only through both tests of section 5, and the trip is released. A single
missing edge thus costs a relock and never leaves the pump off with lock asserted. The window
is kept because a VCO running fast trips the same detector (REF seems late on every cycle),
and with the window aborted the monitor never flagged a count that was too high: the logic
bench's ``fmon_flag_slow`` case read 128 and no flag before the change, 131 and a flag after
it.

For the live loss, REF toggles a flop on every rising edge, and the toggle crosses into FB
on a two-flop synchroniser. Three FB cycles without a change raise ``lor``, which drops
PUMP_EN in every state, clears lock and holds the counter at zero, and SEL follows through
the BYP domain. The band code is frozen because the sequencer stops with REF. The flag comes
within about 6 FB periods of the first missing edge. The detector is armed from BAND to
TEST, since FB is trusted only once the amplitude is set and the pump is off before BAND
anyway.

The event is held in FB until the REF domain acknowledges it, and it reaches the REF domain
through a flop set without the clock, so it is seen on REF's first edge after the return,
ahead of any stale window. On that edge the sequencer re-enters CLOSE with the chosen code if
CHECK had passed, restarts BAND with PIN asserted and the code at 1000 from BAND or CHECK,
and restarts BIAS from BIAS or AMP. SEL is held until CLOSE has seen two fresh counts within
±1 of W. The sticky bit in the EVENTS register records every loss until it is cleared.

7. Switch controls
==================

STOP is raised from the BYP domain whenever the VCO is disabled (EN low in RESET, with the
enable bit cleared, and at the end of FAIL) or found stopped (``fb_stopped``). SEL is raised
by the force bypass bit, by ``band_fail``, by a loss of reference, and by the sequencer from
RESET, from a restart of BAND and from a loss of reference until CLOSE has seen two counts
within ±1 of W. While the VCO is off or stopped SEL follows STOP one BYP cycle later, so the
switch never waits for a low phase of a clock that does not run. STOP is not raised while
the PLL clocks run, and a ``band_fail`` with the VCO running uses the normal SEL handover
first and turns the VCO off 32 reference cycles later. Note that a stuck divider with a
running VCO looks to the logic like a stopped VCO, so STOP is raised then too.

8. Frequency monitor
====================

In LOCKED the counter keeps counting over W, and a count outside W ± tolerance sets
``fmon_err``, which is held until the next start. A zero count in LOCKED sets it too. Any
frequency error also moves the phase, so the phase test usually clears lock before the
window closes, and the monitor then flags the window in which it happened (section 3). W is
set as its log2 (5 to 8) and the tolerance in counts, both in the WINDOW register, with reset
values of 128 and 2.

A write of the self-test bit starts the self-test once the sequencer is next in LOCKED.
Lock is released, the pump is turned off and PIN is asserted, and three counts over 4W are
taken, each after 16 cycles of settling, against a tolerance of 4 times the register's. The
following table gives the codes and the result that each count must give.

.. list-table::
   :header-rows: 1

   * - Count
     - Code
     - Expected
   * - 1
     - the locked code
     - no flag
   * - 2
     - the locked code with its MSB inverted
     - a flag, high when the MSB was 1 (a faster band)
   * - 3
     - the locked code again
     - no flag

The third count shows that the flag follows the count back into the window. A code four
steps the other way was tried first, to flag the other sense as well, but near a bank end it
lies only two bands away: at fast with a 97.5 MHz reference the logic locks band 13, and
band 15 is 1.2 % slower against a tolerance of 1.56 %, so that count could never be
flagged. Both senses of the comparison are covered by the logic bench's ``fmon_flag`` case.

Each count that does not give its result adds one to the error count in the EVENTS register,
and the done bit is set. The sequencer then restores the locked code and relocks through
CLOSE. The self-test's counts do not set ``fmon_err``.

9. Amplitude held over temperature
==================================

The amplitude step above the first OK is kept because the swing moves with temperature
after calibration. The following table gives the VCO's differential peak swing from
``bench/blocks/vco_temp.sp`` (schematic, with the detector on the tank), read at the other
end of the temperature range with the code held.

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

Without the extra step, the ff case calibrated at -40 °C gives 0.63 V at 125 °C. The margin
of the last row is 11 mV, because the detector's threshold still moves with the tank's common
mode (``ampdet-common-mode`` on the pending list). The VCO and divider benches with the code
chosen at the other end of the temperature range are not built yet.

10. Registers
=============

The register block has a 4-bit address and 8-bit data on BYP. A write presents the address
and data with ``reg_write`` high for one BYP cycle, and a read decodes ``reg_rdata`` from
``reg_addr`` directly. The port is usable from the third BYP cycle after reset is released.
Configuration reaches the REF domain, and status comes back, as bundles handed across with a
request and acknowledge, so a status read lags the sequencer by under 100 ns. The following
table gives the map. Bits not listed read 0 and ignore writes, and addresses A to F read 0.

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

A restart clears ``band_fail``, ``fmon_err``, ``fb_stopped``, the amplitude fault and the
self-test result, and starts again from RESET. Clearing the enable bit turns the VCO off.

11. Clock domain crossings
==========================

The following table lists every crossing. No count or code crosses except while it is
static.

.. list-table::
   :header-rows: 1

   * - From, to
     - Signals
     - Scheme
   * - BYP, REF
     - configuration, restart and self-test toggles
     - bundle with request and acknowledge
   * - REF, BYP
     - state, lock, flags, codes, last count
     - bundle with request and acknowledge
   * - REF, BYP
     - EN, ``fb_stopped``, SEL request, ``band_fail``
     - two-flop synchronisers
   * - FB, BYP
     - live loss and loss held
     - two-flop synchronisers
   * - REF, FB
     - window level, REF toggle, arming and acknowledges
     - two-flop synchronisers
   * - FB, REF
     - window echo, DN sample
     - two-flop synchronisers
   * - FB, REF
     - count
     - read after the echo has fallen, static
   * - FB, REF
     - loss and trip events
     - flop set without the clock, then one flop on REF
   * - asynchronous, REF
     - ``amp_ok``, UP sample on REF's falling edge
     - two-flop synchroniser, one flop on the rising edge

12. Verification
================

The logic bench ``logic`` (``bench/logic/run.py``) builds the RTL with the block models of
``model/`` in Verilator 5 (``--binary --timing``) and runs each case below from reset, with
the parameters fitted at the typical corner (``tests/cases/model_tt.params``). Each case
checks its own results and prints what it saw, and the bench prints ``cases`` and
``failures``. The same command runs the reset test in Icarus (``iverilog -g2012``), which
counts the outputs that are unknown in reset with the clocks stopped and running and after
release at every register address, and prints ``unknown_outputs``. The figures are from the
model, not from transistors.

The following table gives the cases and what each saw in a run of the bench's command
(``python3 bench/logic/run.py``) with the committed typical-corner parameters, in which
every case passed.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Seen
   * - ``lock_97m5``, ``lock_100m``, ``lock_102m5``
     - lock from reset within 60 µs and held, VCO within 100 ppm, pump on, PLL selected
     - lock asserted 23.4, 22.7 and 22.1 µs after reset, bands 9, 7 and 5, A 4, within 1 ppm
   * - ``counter_plus_1pct``, ``counter_minus_1pct``, ``counter_plus_2pct``,
       ``counter_minus_2pct``
     - with band 7 forced and a dead pump, REF set for FB 1 % and 2 % above and below it, the
       count is within 1 of 128 FB/REF
     - 130, 127, 130 and 125 against 129.28, 126.72, 130.56 and 125.44
   * - ``counter_band_0``, ``counter_band_15``
     - the same at both ends of the bank, REF at 100 MHz
     - 139 against 139.27, 117 against 116.97
   * - ``band_unreachable``
     - REF at 80 MHz (VCO 2.56 GHz, below band 15 at every corner): ``band_fail``, pump
       off, bypass selected, VCO off and STOP
     - FAIL at band 15
   * - ``dead_pump``
     - lock never asserted over 60 µs with a pump whose currents are zero
     - never asserted, VCO 2461 ppm from its target
   * - ``slow_slip``
     - pump dead in lock and REF 0.3 % fast (0.38 counts a window), lock cleared
     - cleared after 1.64 µs by the phase test
   * - ``missing_edge``
     - one missing REF edge in lock: pump off within one period, never off with lock
       asserted, relock
     - pump off 15.1 ns after the last edge, no ``lor``, relocked 10.5 µs later
   * - ``lost_in_lock``
     - REF stopped for 2 µs in lock: ``lor`` within 8 FB periods, pump off, lock cleared,
       SEL, band frozen; on return CLOSE with SEL held, relock, SEL released, sticky bit set
       and cleared
     - ``lor`` 61 ns after the first missing edge, relocked 10.1 µs after the return
   * - ``lost_in_band``
     - REF stopped during BAND, on return BAND from 1000 with PIN, then lock
     - locked 21.6 µs after the return
   * - ``lost_in_close``
     - REF stopped during CLOSE, on return CLOSE, then lock
     - locked 10.2 µs after the return
   * - ``fb_stopped``
     - FB stuck in lock: lock cleared and pump off within 0.3 µs, ``fb_stopped`` and
       ``fmon_err``, STOP, then SEL
     - lock cleared and pump off by the phase test after 76 ns, zero count, STOP at 1.17 µs
       and SEL 10 ns later
   * - ``no_oscillation``
     - a VCO that does not start: amplitude fault, ``band_fail``, ``fb_stopped``, STOP and
       SEL, pump off
     - FAIL 4.2 µs after reset, A at 111
   * - ``bypass_vco_stopped``
     - enable cleared in lock: EN off, STOP, then SEL; force bypass with the VCO off holds
       both; enabled again with force bypass: lock with STOP released and SEL held; SEL
       released with force bypass
     - STOP 0.14 µs after the write, relocked 22.8 µs after enabling
   * - ``amp_held``
     - A one step above the first code with OK at bank 1000, from the parameter file
     - A 4 held
   * - ``fmon_flag``
     - REF stepped at the start of a window in lock with the pump dead: 1 % fast gives a
       count within 128 ± 2 and no flag, 3 % fast a count outside it and ``fmon_err``
     - 126 and no flag, 124 and ``fmon_err``
   * - ``fmon_flag_slow``
     - the same with REF 3 % slow: a count above the window and ``fmon_err``
     - 131 and ``fmon_err``
   * - ``fmon_selftest``
     - no ``fmon_err`` in lock, self-test done with no errors and ``fmon_err`` kept low,
       relock
     - done with 0 errors at band 7 in 16.3 µs
   * - ``registers``
     - reset values, writes read back, a write to STATUS ignored, status, codes and last
       count in lock, unused address
     - 13 checks
   * - ``reset_reads``
     - every register against its documented reset value on each BYP cycle from the third
       to the eighth after the release, with REF stopped and with REF at 1.25, 3.75, 6.25
       and 8.75 ns after BYP
     - no wrong read of 96 in any of the five set-ups
   * - ``reset_mid_run``
     - reset in lock: every output at its reset value, lock again after release
     - locked again 22.7 µs after release

The bench takes about 80 s on one core, about 45 s of it the Verilator build. The reset test
found no unknown output. The planted fault ``tests/faults/lock_without_phase_test.patch``,
which asserts lock on the count test alone, fails ``dead_pump``.


The loss-of-reference bench ``lor`` (``bench/lor.py``) runs the same RTL against the
transistors. The whole top level is simulated by ngspice, with the drawn divider extracted
under sign-off, and the logic runs in Icarus through a ``d_cosim`` instance
(``bench/logic/cosim_shell.sv``, compiled by ``bench/cosim.py`` into the run folder). The
logic drives EN, PUMP_EN, PIN, SEL, STOP and the band and amplitude codes, each through
1 kΩ, and it reads REF, FB, BYP, OK, UP and DN.

The deck starts in lock at the lock point of 100 MHz, which the bench finds at the corner
from four short decks of the VCO with its loads (divider, converters, amplitude detector and
bias), at the deck's own time step. The first steps the tail code as AMP does and gives the
code that AMP holds. The second runs the bank's middle code for 25 ns and gives the varactor
gates' start, described below. The third holds VCTRL at VDD/2 behind the filter's zero
resistor and C2 and steps the five bands around the one that the second deck's frequency
predicts (taken 0.6 % slow, for that deck's unsettled gates), 12 ns each, and the band
nearest 3.2 GHz at VPIN is taken, as the logic's search takes it. The fourth runs that band
at a second VCTRL near lock, and VCTRL of lock comes from the line through the two readings.
A band nearest the target at the end of the five read on the far side fails the bench.

The growing swing and the tank's start-up kick move the varactor gates' mean by up to 0.3 V,
and the shift decays through the gates' 20 kΩ in about 55 ns, so a VCO started at its
operating point runs about 0.6 % slow for 100 ns (VCO with its loads, schematic, fast, band
11, A = 011). Every deck of the bench starts each gate below its operating point by the
shift that the second deck sees 5 ns in. The VCO then runs 0.2 % above its settled frequency
from 15 to 25 ns and within 0.07 % from 25 ns.

The shell resets the logic and then presets it into LOCKED with those codes at time zero.
This preset is the bench's own and not a path of the logic. The co-simulator's outputs read
low until their first change and reach the deck only after the operating point, so the shell
sends every output relative to its preset level and the deck inverts it back. Loss of
reference is held disarmed for the preset's first four reference cycles, because the
feedback domain counts quiet cycles before the deck's first reference edge, and arming at
once raised a false ``lor`` three feedback cycles in. The RTL's flops switch on their clock
edge, so REF enters the logic 300 ps late, as the clock to output of its toggle would make
it. Otherwise the toggle changes exactly at the feedback edges that sample it in lock. Every
output leaves the logic 300 ps after its change, with 100 ps edges.

The shell also drives the bench's reference, through 100 Ω into REF. It follows the first
feedback edge after 15 ns. A 1 ns pulse 1 ns after that edge clears the DN that the edge
leaves in the PFD before the pump is on, four regular edges then land on the feedback edges
that follow, and REF stays low after them. The fourth edge leaves loss of reference armed
for one reference period before the stop. A line from the shell rises 52 ns after SEL and
ends the run. The time step is a 40th of the VCO's period at 3 % above lock, and a
feedback period shorter than that allows fails the bench.

The bench prints ``lor.flag_periods``, the time from the first missing reference edge to
``lor`` in feedback periods, and ``lor.min_pulse_ps``, the shortest high or low phase of OIP
and OIN from 40 ns before that edge until the bypass clock has run two whole periods on OIP,
counted from two bypass periods after SEL. It also prints ``lor.sel_periods``, the same count
to SEL, and ``lor.lock_error_ps``, the lag of the feedback edge at the last reference edge. It
fails when the reference is not the shell's plan, when the flag never rises or rises while
REF still runs, or when the bypass clock is not seen on OIP.

The following table gives the results of ``signoff sim signoff/pitquad.toml lor`` at each
corner on this machine (schematic, divider extracted), with the CPU time of the whole bench
(user and system, the bench and its simulations).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, tail code, VCTRL (V)
     - Flag (FB periods)
     - SEL (FB periods)
     - Shortest phase (ps)
     - Lock error (ps)
     - CPU (min)
   * - tt
     - 6, 100, 0.928
     - 6.13
     - 8.61
     - 299
     - 0
     - 4.6
   * - slow
     - 2, 110, 0.824
     - 6.12
     - 8.57
     - 298
     - 70
     - 5.4
   * - fast
     - 10, 011, 0.916
     - 6.13
     - 8.47
     - 304
     - 0
     - 5.4

The lock point's four decks take 1.0 to 1.4 CPU-minutes of each run. The CPU time follows
the machine's load: the same slow run took 4.2 CPU-minutes with the load average near 7 and
5.4 near 10 on this machine's 8 cores, and the fast run 4.5 and 5.4. At slow the VCO slowed
by 0.26 % over the four edges, and the loop's lag grew to 70 ps, well inside the 300 ps
after which REF's toggle would reach the feedback domain one cycle earlier.
