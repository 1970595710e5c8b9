==========================
pitquad design failures
==========================

Each failure met while designing is kept here with its cause and its fix, so that it is not
met again. Block failures come first, then the failures of the closed loop as blocks were
swapped from behavioural models to transistors.

1. Blocks
=========

1.1 TSPC divide-by-16 and PFD
-----------------------------

- The first input-capacitance figure of the divider came from the clock source's mean power
  and read 0.3 fF. The source's RC is far shorter than the edge, so almost no energy is lost
  in it. The figure is now the charge integrated over one rising half-period (7.0 fF).
- A reset delay of clkdlybuf4s15_1 and buf_1 gave 434 ps of UP and DN overlap at lock,
  above the 400 ps aimed at. An inverter pair in its place gives 328 ps at tt.

1.2 LC VCO and bank
-------------------

- The bank cell's internal node ``b`` was the same net as its port ``B``, since SPICE ignores
  case. The switch was shorted to its gate and the bank did nothing. The nodes are now
  ``sp`` and ``sn``.
- The first cross-coupled pair (pfet 24 µm, nfet 12 µm of regular threshold) did not start.
  pfet_01v8 gives only about 9 µA/µm at 0.9 V of Vsg and the tail fell into triode. The pair
  is now pfet 140 µm and nfet_01v8_lvt 48 µm.
- The first varactor was AC-coupled in inversion. With about 0.35 V on its gate its C-V
  centre sat near 1.1 V of VCTRL with a turning point inside the window, and moving it down
  needed a gate bias below VSS. Its 77 ns gate bias also did not settle in a short bench. The
  varactor is now DC-coupled, gate on the tank and S/D/B on VCTRL, where the window runs from
  accumulation towards depletion and follows the flat-band voltage.

- The tail reference's enable was an nfet above the diode, whose source sat at Vgs. At ss and
  -40 °C it cut the reference to less than half, and the amplitude step found no code (0.50 V
  at 111). The enable is now a pfet at the supply end.
- With the reference on res_high_po, whose resistance rises with temperature as fast as
  VDD - Vgs does, the tail current was flat while the coil's Q fell when hot. A code chosen at
  -40 °C at ff gave 0.68 V at 125 °C. The resistor is now res_xhigh_po, and the amplitude step
  holds one code above the first OK.
- A first swing-over-temperature deck started the tank with 0.4 V differential. The spike
  latched OK through the detector's hysteresis while the swing was only 0.66 V. The deck now
  starts with a 0.1 V kick.
- The DC-coupled varactor of the previous entry let the negative swing reach inversion near
  the top of the window. At slow, band 4, A = 100, the local KVCO fell to 36 MHz/V at 1.2 V
  and turned negative at 1.3 V. Its gate bias was the tank common mode, which follows VDD,
  so the pushing at tt was -249 MHz/V. The gates are now AC-coupled through MIM and biased
  through 20 kΩ from a reference of the VCO's own that does not follow VDD. The tuning deck
  (bands 0, 8 and 15) now gives 101 to 273 MHz/V at ss, -40 °C and 108 to 271 MHz/V at
  ss, 125 °C, and the pushing deck -75 MHz/V at tt.
- With one varactor group on one gate bias, no bias kept the local KVCO within 100 to
  300 MHz/V over the whole window. A VCTRL ramp at tt, band 7, with ideal biases gave 47 to
  210 MHz/V at the best one, falling at both ends. Two groups biased 0.6 V apart fixed it,
  the upper one larger (160 µm against 70 µm a side), because it alone tunes the top of the
  window while the lower group's swing reaches inversion there.
- The best gate bias moves by about 0.3 V from -40 to 125 °C and sits about 0.1 V higher at
  ff than at ss. A beta multiplier's current in res_xhigh_po follows the process, but it rose
  1.5 times over temperature against the 1.25 times needed (0.88 to 1.31 V at ss in an
  operating-point run). The upper bias now rides on an lvt diode whose falling Vgs trims the
  slope.
- With the lower bias as that current in res_xhigh_po alone (1.6 times over temperature),
  the swing at -40 °C (coil Q of 12, tail code 111 at ss) carried the lower group into
  inversion at the top of the window. The tuning deck gave 82 MHz/V at 1.35 V at ss, -40 °C,
  bands 0 and 8. VCTRL ramps with ideal biases at ss, -40 °C, band 8 gave 85 MHz/V with the
  lower bias at 0.54 V and 106 MHz/V at 0.64 V. The lower bias now comes from a divider of
  the upper one plus a current of its own, about 1.3 times over temperature.
- The first reference ladder of 0.35 µm res_xhigh_po found an operating point at ss, -40 °C
  with vlow at -112 V, and a 1.41 µm ladder with the divider found one at tt, -40 °C with
  vlow at -167 V. The kit's voltage coefficient turns a short, narrow res_xhigh_po negative
  far from its bias, and the solver stopped there. The ladder is now 2.85 µm wide and 22 to
  45 µm long, and the gate and filter resistors, which carry no DC current, are res_high_po,
  which has no voltage coefficient.
- With the beta multiplier's devices at l = 2 µm the reference followed VDD at 0.15 to
  0.35 V/V, and at 10 µA each branch (4 pF filter, 0.64 µs with the coupling MIM on the node)
  the charge that the gates pump in while the swing grows held vlow 70 mV high 100 ns after
  start and 37 mV high at 600 ns. The pushing at tt, band 8, 0.9 V read -114 MHz/V. With
  l = 8 µm and 40 µA branches (0.16 µs) it reads -42 MHz/V after 600 ns.
- At slow (125 °C), band 2, 0.92 V the pushing deck gives -129 MHz/V. With the gate biases
  held by ideal sources it gives -47 MHz/V, the rest of which comes from the tail current
  following VDD (12 % for 0.1 V) and the swing moving the varactors' large-signal
  capacitance. The upper bias sits 0.28 V under VDD there, so its source leaves saturation and
  the bias follows VDD at 0.23 V/V. Shorter upper ladder resistors gave -108 MHz/V (vhigh
  0.05 V lower) and -102 MHz/V (0.1 V lower), but the first already dropped the least local
  KVCO at ss, -40 °C to 89 MHz/V, so the higher bias was kept and this pushing is still open.
- An off bank cell's switch nodes were held at VSS, so they swung to -0.33 V at A = 100 and
  -0.41 V at A = 110 at tt, forward-biasing the drain junctions on each negative peak. Each
  cell now drives its resistors from an inverter on B, so an off cell's nodes sit at VDD
  and an on cell's at VSS. The cell gained a VDD port for the inverter. The lowest settled
  off node in the bands deck is now 1.18 V (ss, -40 °C, A = 111).

- The tail reference was moved from a res_xhigh_po fed from VDD to the bias block's IB_VCO.
  IB_VCO alone rises 1.5 times from -40 to 125 °C, so the reference adds a Vgs/R current
  (the Vgs of a device carrying IB, held across res_xhigh_po by a follower). The first
  generator put a pfet_01v8 diode (|Vth| near 1.1 V at -40 °C) above the follower, so the
  follower and the device carrying IB had no room and IB fell to a few µA. The diode is now
  pfet_01v8_lvt and the follower 80 µm wide. With 0.3 V across IB_VCO's output device in
  the bias block, IB moved 12 % for VDD ±5 % at slow, -40 °C. With that device 4 µm long and
  the input 0.2 V lower it moves 7 %, and the reference 4.4 %.
- The regulated gate reference first used res_xhigh_po in the loop's string and in the
  divider for vlow. Operating points at tt and slow, 125 °C, stopped on the model's voltage
  coefficient with vhigh at -13 kV or 4 V, because the loop can drive the string far out.
  The string, its replica and the divider are now res_high_po, which leaves vhigh 10 to
  70 mV higher when hot than before.
- The first replica copied a quarter of the old vhigh source's current, but the old diode
  carried only 70 to 79 % of it, the rest going into the divider for vlow. vhigh came out
  0.25 V high at tt, -40 °C. The replica now carries 0.74 of a quarter.
- The gate resistors were cut from 20 to 5 kΩ (time constant near 15 ns instead of 60 ns).
  The swing at slow, 125 °C, A = 110, bank 1000 fell 2.7 % (0.818 V), and in the VCO bench's
  pushing run at slow, -40 °C (band 3, A = 111) the VCO did not start at 1.62 V after the
  kick, so the run read 6638 MHz/V. The resistors are back at 20 kΩ.
- That start-up failure was not the gate resistors' doing, and 20 kΩ failed there too. At
  ss, -40 °C and 1.62 V the pair's operating point before the swing builds is set by the
  two thresholds in series (nfet_01v8_lvt 0.66 V, pfet_01v8 0.92 V): 0.13 mA a side with the
  tail in triode at 10 mV, and a net small-signal conductance of +3.0 mS across the tank at
  band 3, A = 111 (operating point and AC run). After the bench's kick the swing held
  0.75 V for about 40 ns and died as the gates settled. The design before the new
  references has the same pair and the same pair current there, with a net +1.4 mS. Run
  in the same deck, its res_xhigh_po gate ladder converged to vhigh near -3.6 kV with
  17 mA drawn from VDD, and only that state oscillated. A pfet_01v8_lvt pair (60/0.35 µm) now sits beside the
  pfet_01v8 pair and gives -5.2 mS there. An lvt pair alone (74/0.35 µm) started as well but
  cut the swing at slow, 125 °C, A = 111 from 0.96 to 0.73 V, because its smaller W/L needs
  more Vsg at full current and the tail lost its headroom. The fixed MIM was cut from 10.25
  to 9.1 µm square for the added load (band 8 at tt, 3.110 GHz small signal, as before).
  The VCO bench at slow, -40 °C then chose band 4 for 100 MHz at 0.93 V, and at 125 °C
  VCTRL sat 0.6 mV above the window (bank_hold). At 9.06 µm the tank is about 4 MHz higher
  and the least hold margin there is 34.6 mV. With the start-up fixed, the gate resistors are
  5 kΩ again.
- That VCO was not taken into the design. Read with every band held at each 50 mV level of
  VCTRL (20 to 24 CPU-minutes a corner and temperature end), it missed bank_hold by 42 mV at
  tt, -40 °C, by 214 mV at fast, -40 °C and by 22 mV at fast, 125 °C, and the sign-off bench
  read -25 mV at slow, 125 °C. Its bands sit higher than before (3.761 GHz at the top at
  fast, -40 °C, against 3.562 GHz), and its regulated references run 10 to 70 mV higher
  when hot. Its pushing was -15 to -51 MHz/V everywhere, its least local gain 94 MHz/V
  (slow, 125 °C) and its most 390 MHz/V (fast, -40 °C, band 0 near 0.9 V). The design keeps
  the VCO of the last sign-off run, whose start at ss, -40 °C and 1.62 V rests on the
  operating point above, until the hold margin is recovered with the new references.
- The hold margin was lost to the gate references, not to the tank. At fast, band 12,
  A = 011 and VCTRL 0.95 V the tank fell 104 MHz from -40 to 125 °C. With vhigh and vlow
  forced to their -40 °C values in the 125 °C run it fell 19 MHz, with vhigh alone forced
  20 MHz and with vlow alone forced 91 MHz (drift deck of the reference bench, schematic).
  vhigh rose 0.46 V there, which carried the upper varactor group into accumulation.
- vhigh was rebuilt from two stacked wide lvt diodes and a string a quarter as long, and
  vlow from a smaller current of its own, so both were held nearly flat (vhigh falling 55
  to 119 mV, vlow within 30 mV). The drift at 0.95 V fell to +7, -8 and -13 MHz at slow,
  tt and fast, and bank_hold read 255 mV at fast, -40 °C, 338 mV at tt, -40 °C and 305 mV
  at fast, 125 °C on the VCO bench. It was dropped because the bands at fast, 125 °C then
  folded above about 1.2 V (least local gain -117 MHz/V). With vlow raised back to the
  earlier levels they still folded, and with vhigh forced to 1.30 V at fast, 125 °C or
  1.35 V at slow, 125 °C they did not (least gain 101 and 103 MHz/V, bands 0 and 15), so
  the upper group's gates had reached inversion on the swing.
- The string was then made twice as long, so vhigh sits near 1.35 V at -40 °C and 1.33 to
  1.42 V at 125 °C, and vlow again rises about 0.26 to 0.36 V with temperature from a fifth
  of vhigh and its own current. The fixed MIM was not changed. On the VCO bench (schematic)
  bank_hold reads 153 mV at fast, -40 °C, 74 mV at fast, 125 °C, 280 mV at tt, -40 °C and
  296 mV at slow, 125 °C, the local gain 95 to 343 MHz/V (least at fast, 125 °C, most
  there too) and pushing -12 to -44 MHz/V. tt, 125 °C and slow, -40 °C were not run on the
  bench. The references settle 39 ns after the swing at slow, 125 °C, and the VCO starts at
  ss, -40 °C and 1.62 V (pushing +11.0 MHz/V in band 5, A = 111).

1.3 SCL divide-by-2 and converters
----------------------------------

- With 6 µm PMOS loads and VBP at 0.76 V the loads were too weak. The outputs fell to 0.02 V
  and the tail sat in triode. The loads are now 12 µm with VBP 0.2 V lower.
- A converter of self-biased inverters alone gave a duty cycle of 42.4 %, because the
  divider's output falls fast and rises slowly, so its mean is not its crossing point. A
  comparator ahead of each inverter fixed it (50.1 % at tt).
- A 0.37° quadrature error and a ratio of 2.00006 came from slow settling of 40 kΩ clock-gate
  bias and 60 kΩ converter feedback. They are now 10 kΩ and 30 kΩ.
- The pairs of the latch use nfet_01v8_lvt, since the regular threshold left too little
  headroom in the four-high stack at 1.8 V.
- Ten mismatch samples of the divider bench at tt put Q 0.2 to 14.3° off 90° at the
  converter outputs, against the 3° of the quadrature error row, while the divider's own
  outputs stay within 4.7°. Each CML-to-CMOS converter takes 221 ps, about a third of the
  625 ps output period, and mismatch moves the I and Q converters' delays apart by up to
  12 ps. The fix, not yet made, is a shorter converter with larger comparator and first-stage
  devices, so that the two converters match.

1.4 Drawn divider
-----------------

- Magic read the ``.mag`` cells that an earlier run had left in ``build/layout`` and drew over
  them, so old wires survived. After a change of output order IN was shorted to QP and QN.
  The script now deletes the folder's ``.mag`` files before it draws.
- On the 0.15 µm gates the generators' unused gate-contact row is a lone 0.29 × 0.23 µm met1
  pad, under the 0.083 µm² minimum area (m1.6, 19 errors in the KLayout deck and 57 in
  Magic). Turning the row off moved the device and shrank its guard ring, which left the
  PMOS wells open in LVS. Both rows are kept and each unused pad is stretched to 0.29 × 0.34 µm.
- The first extraction put Q 92.7° behind I at tt and 94.1° at fast, against 90.3° and 90.5°
  on the schematic. The outputs had unequal neighbours, the clock tracks were of unequal
  length (CKP 62 µm, CKN 25 µm), and the latch pitch (30.13 µm) differed from the pitch of
  each latch's MIMs (37.08 µm). The latch pitch now equals the MIM pitch, VSS shields run
  between the lines over one span, and the outputs are ordered IP QP QN IN. The block alone
  then gives 90.5° at tt and 90.9° at fast.
- With the extraction in the loop, every band of the VCO ran about 1.2 % lower than with the
  schematic's wire loads (band 0 at tt 3.265 against 3.308 GHz at 0.3 V). The gate nodes
  behind the clock coupling MIMs carry their resistors' and the MIMs' bottom-plate
  capacitance, so each MIM passes more of the tank's swing as load. At slow the band search
  then found band 0 49 MHz short of 3.28 GHz at VPIN, past the logic's reach, and the model's
  lock run at 102.5 MHz ended in FAIL after 8000 reference cycles. The tank's fixed MIM is
  trimmed from 10.6 to 10.25 µm a side (about 30 fF less, differential) to restore the
  frequency.

1.5 Bias, pump and filter
-------------------------

- The pump reference first forced VPIN across the filter-type resistor, which left the
  follower transistor no drain headroom. It now forces the VDD/4 tap of the same divider
  across one 12 kΩ unit, so Icp·R still moves only with VDD.
- Mirror devices of different finger widths fell into different model bins and their ratios
  were off by more than 10 %. Every mirror now uses equal fingers with ``nf``.
- The UP current fell 7 % at VCTRL 1.35 V, because the regular pfet switches dropped 0.4 V.
  The switches are now pfet_01v8_lvt with a wider source and a higher cascode bias.
- The pump's cascode bias loop could rest at zero current. A weak always-on device starts it.
- A resistance read as 1/I instead of V/I made the 12 kΩ unit 10.8 kΩ. It is now l = 51 µm.
- At the crossings of ``make crossings`` the pump's UP/DN mismatch reached 5.38 % at
  fast_hot (VCTRL 0.45 V) and 6.46 % at slow_rc_low (VCTRL 1.35 V) against 5 %. Icp is VPIN
  over a resistor, so it rises with the resistor corner (212 µA at slow_rc_low), and at
  1.71 V the UP source runs out of headroom at the top of the window. Not mended: the output
  source and sink need a lower overdrive at 1.71 V.
- At slow_cold the pre-charge left VCTRL 62 mV below VPIN after 1 µs. DUM lags VPIN by 13 mV
  and VCTRL lags DUM by a further 33 mV through the pre-charge switch. A low-threshold input
  pair in the buffer moved VCTRL by 1 mV only. A pre-charge switch four times wider halved
  the error (-29 mV) but still reached 95 % only after about 750 ns, in a run of the pump
  alone. Neither change was kept, because both move the loop's rows.

- With the regulated VCO references the gain at lock at slow rose to about 260 MHz/V, the
  model's crossover to 2.7 MHz, and the phase margin at slow fell to 53.1° (window 53.0°),
  under the 55° row, because the filter's pole sat close to the crossover. The filter's own
  C2 is cut from 0.5 to about 0.17 pF, which leaves about 0.5 pF with the pump, buffer and
  wiring. The model bench then gives 56.4°, 59.5° and 59.7° at slow, tt and fast (least in
  the window 56.3°).

1.6 Bypass switch
-----------------

- The switch's twelve kit flip-flops made 288 of the closed loop's 764 transistors, and the
  deck's time follows its transistor count. Hand-made falling-edge TSPC flops with a shared
  first stage for each pair of lines brought the switch from 410 to 171 transistors.
- With the PLL clocks at rest and I high, the enable latch, which was open only while its
  line was low, never cleared, so BYP never reached the output. A STOP input now clears the
  I and Q side at either resting level.
- In the first TSPC design the clock device sat next to the middle node of the output
  stage, and charge sharing cut the first PLL pulse after enable to 236 ps at fast. The
  clock device is now at the supply.
- The flops' outputs glitched by 0.45 to 0.72 V on the enable and request lines. An inverter
  after each second stage, and weaker first-stage pull-ups, keep them under 0.01 V.
- A first-stage pull-up of 0.42 µm did not settle in half a period at ss (first pulse
  294 ps). It is now 0.64 µm.

1.7 Benches
-----------

- Kit MOSFETs written with an ``M`` prefix were refused, because the kit's devices are
  subcircuits. Every device is an ``X`` instance.
- ngspice keeps the old value of a failed ``meas``, which once showed division at 0.05 V of
  clock. The divider deck now clears its times first and reports no output when nothing
  toggles.
- The spur bench's first search for the lag at lock held VCTRL on a voltage source. At tt and
  100 MHz it found 23.3 ps, and the deck with the filter in place then drifted 40 µV a
  period, because the pump's charge depends on the ripple that it makes. The search now runs
  with the filter in place and reads the charge through a series source, which gives 19.1 ps
  and a drift within its 0.1 fC tolerance.
- In the first sign-off run one mismatch sample of the spur bench stopped on 'Timestep too
  small' at a REF edge, on the branch of the source that reads the pump's current. A lock
  deck that stops on that error alone is now run again at a step 10 % shorter, then 10 %
  longer.
- The spur bench's first short VCO run fitted the frequency to both varactor groups'
  gate-to-VCTRL voltages, to reach the settled gain without waiting for the gates. At tt it
  gave 110 to 390 MHz/V where the band sweep gave 217 to 229, because the bank's
  switch nodes still crept after each band change and the fit gave that creep to the gates.
  The gain is now read from a VCTRL step alone, 60 ns after the band change.
- That run then read the gain 2 to 10 ns after the step, with the gates partly back at their
  references. On the regulated references at tt (band 8, 0.80 to 0.85 V) that gave 222
  MHz/V against 254.5 MHz/V with the gates settled, which is now read 50 ns after the step.
  A line through the readings before the step, meant to carry the bank's creep past it, read
  the settled gain about 2 % low because the creep decays, so the readings before the step
  are now averaged.
- The same run's first varactor capacitance took the current before the VCTRL step over a
  window of 4 ns rather than whole tank periods. The tank's ripple through the varactors
  then read as 9 µA of leakage, and the capacitance as 1.44 pF against 1.09 pF.
- An .ic of VDD/2 ± 0.2 V on the tank started the VCO with its two sides unequally far from
  their common mode, and the coupling capacitors carried that onto the varactor gates (ghn
  0.36 V high 5 ns in at tt) and VCTRL, which sat 19 mV low 40 ns in. The loop bench's ten
  cycles waited 200 ns at tt for the frequency's drift to fall under 3 ppm/ns. A 0.2 pC
  differential current kick from the operating point now starts the tank in the loop, lor
  and noise decks, and the lead-in ends at 140 ns.
- The loss-of-reference bench's first lock point without its start deck read the bands at
  VPIN 37 to 41 ns after the kick and the chosen band at a second VCTRL 15 to 35 ns after
  it. The VCO gains 0.1 % over that time, so the secant read 374 MHz/V at tt. Both band
  decks now read the chosen band at the same time from the kick.
- The divider bench's range sweep ran tones 0.25 GHz apart from 1.2 GHz up and at 0.3, 0.6
  and 0.9 GHz, and took the contiguous range from them. It stepped over failing bands inside
  the range: at tt 1.0, 1.1 and 1.125 GHz fail while 0.9 and 1.2 GHz divide, so the range's
  low end read 0.73 GHz where it lies at 1.15 GHz (1.08 against 0.54 GHz at slow). The bench
  now walks out from 3.2 GHz in steps of 0.3 GHz up to the first failing tone and bisects that
  step. The ends stay ragged: passes and fails alternate 25 to 50 MHz apart near them.
- The VCO bench's sawtooth form took 13.6 CPU-minutes at slow, -40 °C on the VCO with
  regulated gate references and 5 kΩ gate resistors (plain ngspice runs here, 7.0 minutes of
  wall time, two runs at once). Its bands were read on one 20 ns ramp each, up only, which
  the varactor gates' drag biases, and the quadrature run of the whole top level took 259 s
  of it for 218 ns. The bench now reads every band
  from a 30 ns ramp up and one down in one run a temperature end, the bands in Gray order so
  that one bank bit flips a step, and takes each band's frequency as the mean of the two
  ramps (a quadratic through the periods within 40 mV, each ramp weighted alike). The
  quadrature is read after 80 ns instead of 200 ns, and pushing from one 108 ns run at each
  supply. It took 10.6 CPU-minutes at slow, -40 °C on the same circuit (bands 370 s, top
  level 103 s, other end 79 s, the two supplies 62 s, tail codes 19 s, each with the 12 s
  library load of a plain run), against the 5 CPU-minutes aimed at.
- A fit that also took the gates' measured lag (each group's gate mean less its settled
  reference) as a term was tried on that run and dropped. The two groups' lags move nearly
  in step. A single term for their sum gave local gains of -31 to 347 MHz/V in band 0,
  against 111 to 302 MHz/V from the plain mean, and a term for each group was
  ill-conditioned (-1656 to 1167 MHz/V in band 1). The summed lag reaches 138 mV at 30 ns a
  ramp, and the down ramp starts from the up ramp's lag, so at 0.9 V it lags -30 mV against
  +100 mV on the up ramp and the mean does not cancel the drag there. The check with four
  times longer waits below was meant to give the size of what is left.
- The following table compares both benches at slow, -40 °C on that circuit (schematic,
  plain runs). Pushing of the new bench was run at 0.849 V, the lock point of the dropped
  lag fit, and its other figures were read again from the same waveforms.

  ==============================  ==========  ==========
  Figure                          sawtooth    two-way
  ==============================  ==========  ==========
  f_low_ghz                       2.7615      2.7643
  f_high_ghz                      3.5500      3.5477
  overlap_min_pct                 76.1        76.6
  hold_margin_mv                  69.8        85.3
  vctrl_lock_v                    0.898       0.862
  kvco_min_mhz_v                  120.2       110.4
  kvco_max_mhz_v                  301.3       347.5
  pushing_mhz_v                   -10.9       -14.0
  switch_node_min_v               1.229       1.216
  swing_v                         0.938       0.953
  swing_hold_v                    1.038       1.055
  iq_phase_deg                    90.000      90.101
  cvar_low_pf, cvar_high_pf       1.43, 0.75  1.47, 0.74
  CPU-minutes                     13.6        10.6
  ==============================  ==========  ==========

- The check that four times longer waits and ramps (``--stretch 4``) move the figures by
  under 5 % was started once, at slow, -40 °C on the same circuit, and gave no figures: its
  band run stopped on 'Timestep too small' at 3.12 µs, on the down ramp of band 12 (the
  step that turns the MSB's eight cells on), after 23 CPU-minutes. The cause is not found,
  and the check at slow and fast, both temperature ends, is not made. Without it the drag
  left in the two-way mean is not bounded.
- On the VCO with the stacked-diode gate references the two-way bench at slow, -40 °C
  (plain runs, one ngspice run at a time) took 10.8 CPU-minutes and read a hold margin of
  211 mV (band 6 for 97.5 MHz), local gains of 118 to 357 MHz/V, pushing of -4.8 MHz/V, a
  lowest off switch node of 1.23 V and I-to-Q 0.04° from 90°. At fast, -40 °C (two runs at
  once) it took 11.2 CPU-minutes and read a hold margin of -11.8 mV, because 97.5 MHz chose
  band 15, the lowest, whose curve at 125 °C reaches 3.12 GHz only below the window. It read
  local gains of 113 to 362 MHz/V and pushing of -30.6 MHz/V there. The other four corner
  and temperature ends were not run.
- The regulated-reference VCO was timed at four corner and temperature ends with plain runs
  of the bench on a machine that other runs shared (schematic, two ngspice runs at once at
  fast, -40 °C and one at a time at the other three ends). The following table gives each
  ngspice run's wall time in seconds. These add up to the bench's CPU time within 1 %.

  ==================  ==========  ==========  ==========  ==========
  Run                 fast, -40   slow, -40   slow, 125   fast, 125
  ==================  ==========  ==========  ==========  ==========
  tail codes          27.5        21.7        22.6        23.5
  quadrature          138.1       154.0       122.4       136.0
  bands               451.8       414.9       406.6       456.7
  other end           103.9       94.1        102.5       103.9
  lower supply        41.8        41.2        38.1        41.1
  upper supply        45.9        36.3        34.3        36.9
  CPU-minutes         13.50       12.72       12.12       13.31
  ==================  ==========  ==========  ==========  ==========

  Every run steps at its 6 ps limit (223,525 points for the 1.34 µs band run), so the time
  is the simulated time times the cost of a step.
- Ramps of 15 ns and holds of 12 ns were tried on the band run at fast, -40 °C. It took
  258 s against 452 s, and the frequency fell by 8 to 15 MHz between 1.05 and 1.35 V in every
  band, because the gates lag further on the faster ramp and the two-way mean cancels only
  part of that. The following table compares the band figures. The most local gain fell by
  10.5 %, so the ramps were kept at 30 ns.

  ==================  ==========  ==========
  Figure              30 ns       15 ns
  ==================  ==========  ==========
  f_low_ghz           2.9965      2.9974
  f_high_ghz          3.7159      3.7040
  overlap_min_pct     80.3        78.3
  kvco_min_mhz_v      115.9       109.3
  kvco_max_mhz_v      314.5       281.5
  switch_node_min_v   1.454       1.466
  ==================  ==========  ==========

- The same runs show a ripple of up to 56 MHz/V (13 to 18 MHz/V rms) that the reading itself
  puts on the local gains, from errors of up to 1.7 MHz at the grid points. At 0.95 V in band 0 (fast, -40 °C, 30 ns) the up ramp reads 3.606 GHz and
  the down ramp 3.627 GHz. The quadratic through both ramps' periods tilts with the share of
  each ramp's periods on either side of the grid point, which changes from one point to the
  next, so band 0's gains read 177, 190, 258, 207 and 256 MHz/V over its first five steps.
  A quadratic through each ramp alone, the two values at the point then averaged, reads 193,
  207, 219, 227 and 233 MHz/V there. The following table gives the least and most local gain
  both ways from the same waveforms. The bench still reads the joint fit, because the
  per-ramp reading moves these rows by 3 to 12 % and was compared only at these four ends.

  ==================  ============  ============
  Run                 joint fit     each ramp
  ==================  ============  ============
  fast, -40, 30 ns    115.9, 314.5  129.4, 287.2
  slow, -40, 30 ns    113.0, 254.0  120.4, 232.7
  slow, 125, 30 ns    83.5, 313.3   85.8, 303.9
  fast, 125, 30 ns    96.2, 371.9   103.1, 341.9
  fast, -40, 15 ns    109.3, 281.5  125.0, 255.1
  ==================  ============  ============

- The supply runs' 100 ns lead-in was read again from the two 108 ns waveforms at fast,
  -40 °C, with each 8 ns window started earlier. The following table gives the pushing that
  each start reads. The figure still falls by about 0.3 MHz/V every 10 ns at 100 ns, so the
  lead-in was kept.

  ==================  ======  ======  ======  ======  ======
  Window start (ns)   60      70      80      90      100
  ==================  ======  ======  ======  ======  ======
  pushing (MHz/V)     -26.75  -26.30  -25.95  -25.65  -25.33
  ==================  ======  ======  ======  ======  ======

- On the first 60 ns of the band deck at fast, -40 °C, ngspice took 22.5 s with its default
  solver, at 3.5 Newton iterations a step and 71 % of the time in the device loads. KLU took
  22.6 s. Device bypass took 19.3 s and moved the frequency from 40 to 60 ns by -1.5 MHz, and
  10 fF on each divider output in place of the converters took 19.7 s and moved it by
  +1.0 MHz. Neither was kept. Bypass changes the figures, and the divider's own load belongs
  in the deck.
- A 12 ns rest at the top of each ramp was then tried with the same 15 ns ramps and 12 ns
  holds, so that the down ramp starts from settled gates as the up ramp does. The band run
  took 302 s. Read a ramp at a time, its curves lie within 3 MHz of the 30 ns run's at every
  grid point of bands 0, 4, 8, 11 and 15, where the 15 ns run without the rest was up to
  14 MHz low. Its gains read 127.2 to 271.5 MHz/V that way, against 129.4 to 287.2 for the
  30 ns run, and 48.0 to 355.0 with the joint fit. It was not kept, because it moves the
  rows' figures by 10 to 14 % with the change of fit and by up to 5.5 % without it.


1.8 VCO bench with longer waits
-------------------------------

The check that longer waits and ramps move the VCO bench's figures by under 5 % was run
again at fast, -40 °C, on the band run alone (schematic, plain runs). With four times
longer waits and ramps the band run stopped on 'Timestep too small' at 3.12 µs, the same
time as the earlier run at slow, -40 °C, and with twice longer ones at 2.52 µs, after 17
and 15 minutes. Both stops fall where a down ramp ends and B0 steps, with the step cut to
7.5e-24 s on the branch of the A0 source. The stop at 3.12 µs is the step from band 12 to
band 13, not the MSB's. Taking out VCTRL's repeated top points did not help. Moving every
bank step 5 ps after VCTRL's corner let the run with twice the waits through, in 15.1
CPU-minutes. The bench itself still steps the bank on VCTRL's corner.

The following table compares that run with the bench's own waits at fast, -40 °C.

==================  ==========  ==========  ==========
Figure              1 x         2 x         change
==================  ==========  ==========  ==========
f_low_ghz           2.9965      2.9943      -0.07 %
f_high_ghz          3.7159      3.7268      +0.29 %
overlap_min_pct     80.3        81.5        +1.5 %
kvco_min_mhz_v      115.9       134.0       +15.6 %
kvco_max_mhz_v      314.5       330.2       +5.0 %
switch_node_min_v   1.454       1.449       -0.4 %
==================  ==========  ==========  ==========

The local gains miss the 5 % bound at twice the waits already. Read a ramp at a time they
are 129.4 to 287.2 MHz/V and 132.1 to 317.3 MHz/V. The curves rose by 8 to 11.5 MHz at 1.2
to 1.35 V and fell by up to 2 MHz at 0.45 V, against a fall of up to 14 MHz with 15 ns
ramps. The drag that the two-way mean leaves thus falls about in step with the ramp rate,
and the 30 ns bench reads the top of the window some 15 to 20 MHz low. The other corner
and temperature ends, four times the waits, and the hold, pushing and quadrature rows were
not run.


2. Closed loop
==============

2.1 Swap order
--------------

The loop was first closed with every block behavioural (``spice/behavioural/``), and then
the blocks were swapped for their transistor netlists a group at a time. The following table
gives the loop bench's figures after each step, at tt on the schematic, each from one run of
``bench/loop.py --behavioural LIST``. No swap broke the loop. The failures of the whole
transistor loop follow the table.

.. list-table::
   :header-rows: 1

   * - Step
     - Blocks on transistors
     - Frequency error (ppm)
     - Phase error (ps)
     - Settling (ns)
     - Run time (min)
   * - 1
     - none
     - 0.57
     - -0.2
     - 990
     - 0.6
   * - 2
     - tspc_div16, pfd
     - 30.5
     - -8.2
     - 980
     - 2.9
   * - 3
     - and div2, scl_latch, cml2cmos
     - 0.80
     - -9.2
     - 930
     - 3.7
   * - 4
     - and vco, capbank, coil
     - 0.10
     - 0.3
     - 710
     - 3.4
   * - 5
     - and cp, lpf, bias
     - 0.72
     - 8.2
     - 700
     - 4.5
   * - 6
     - every block
     - 1.09
     - 7.4
     - 720
     - 11.2

2.2 Failures
------------

- The behavioural loop was first closed with a falling VCO gain and the pump's UP and DN
  crossed at the top level. The transistor VCO rises with VCTRL, because its varactors run
  from accumulation towards depletion across the window. The crossing was taken out, and the
  behavioural VCO given a rising gain, before step 4.
- In the first run with every block on transistors, the DC operating point left one PFD
  flip-flop set. The pump sank current from t = 0 until the first reference edge, VCTRL fell
  from 0.91 to 0.19 V on C2 in 6 ns, and the phase error grew to 950 ps before the loop
  turned it. The bench now starts both flip-flops cleared, as after a reset, and the phase
  error falls from 500 ps at once.
- At the fast corner the divide-by-16 gave a feedback period of 3.5 ns at the start. The
  converters' outputs sit at mid-rail for about 3 ns until the VCO's swing builds, and the
  TSPC stages toggle on their own in that time. The PFD saw two feedback edges for one
  reference edge, VCTRL fell to 0.04 V, and the loop took 1.2 µs to recover from the cycle
  slip. Presetting the TSPC outputs did not help, since their dynamic nodes were left as the
  operating point found them. The bench now runs the start with the pump off and no
  reference, finds the first feedback edge that opens two regular periods, clears the PFD
  with one short reference pulse while the pump is still off, enables the pump 1 ns before
  the first regular reference edge, and refuses a start with no regular run of periods. This
  is what the sequencer's CLOSE state will do.
- The clearing pulse was first as wide as half a reference period, so it overlapped the
  first regular edge and the reference's PWL ran backwards in time. The pulse is now 1 ns
  wide, and the PWL refuses overlapping pulses.
- With the loop filter on VCTRL during the band measurement, and the source holding it
  through 1 MΩ, the varactors' charge at start-up moved VCTRL through the measurement
  window (R times C2 is 6 ns), and every band read 0.6 % high. The preset then missed by
  0.1 V at tt and fast. The bands are measured with VCTRL on a source again, which put the
  preset within 35 mV of the locked VCTRL at tt.
- The first sign-off run in CI ended in SIGNOFF FAIL after 66 minutes, where the same run
  here had taken 14 minutes with the three corners side by side. The log kept only its tail,
  which did not name the failing row. The bench then stopped each ngspice run after 60
  minutes of its own, and a slower machine running the corners on two cores can pass that,
  so the likely cause was that limit. The bench now sets no time limit of its own (sign-off's
  bench limit is 240 minutes), its step is 1/50 of the fastest period that the chosen band
  reaches in the window rather than of 3.6 GHz, the switch lost 239 transistors, and a failed
  run prints the tail of every bench's own output.

2.3 Two-run form
----------------

- The first ten-cycle run on transistors waited a fixed 400 ns before its reference and
  took 11.3 CPU-minutes at tt. ngspice cuts trtol to 1 for the whole circuit once the
  logic's XSPICE devices are in it. Setting it back to 7 with ``xtrtol`` moved the ten
  phase errors by under 0.3 ps and cut the run to 9.1 CPU-minutes.
- At the end of that 400 ns the feedback frequency at the preset was 593 ppm under
  100 MHz and still rising by 8 ppm/ns, as the varactor gates settled (tt, earlier gate
  references). A reference at 100 MHz would have added a frequency step to the phase step.
  The drift alone, estimated from its rate, made about 40 ps of the 77 ps gap to the model
  at the tenth cycle. The reference now takes the feedback period at the end of the
  lead-in, and the lead-in runs until the drift is under 3 ppm/ns. With the regulated gate
  references this is 200 ns at tt, and the run takes 6.0 CPU-minutes.
- ngspice's ``source`` of a file of ``alter`` commands inside ``.control`` did not change
  the sources of the running circuit, so the lead-in and the run with the reference could
  not share one batch run. The run is driven in ngspice's pipe mode instead, paused at the
  end of the lead-in and resumed after ``alter``.
- With the VCO whose gate references are held flat over temperature, the settling run
  stopped on 'Timestep too small' at tt and fast, within 7 ns of its start. Its varactor
  load was a capacitance that followed VCTRL along the fitted table, which now falls by
  0.85 pF over the window. A fixed capacitance ran, and so the run now holds the table's
  value at the preset VCTRL, from which it moves by tens of mV. A current through ``ddt``
  of the table's capacitance or of its charge stopped at the first REF edge.

3. Logic and model
==================

3.1 Logic
---------

- The phase test first passed lock after 512 clean cycles. With the typical corner's
  parameters refreshed from the repaired VCO, the logic bench's ``dead_pump`` case left the
  VCO 0.12 % off its target with the pump dead. Its phase drifted 6 ns in 512 cycles, inside
  the 10 ns that a falling-edge sample lets through, and lock was asserted. The clean run is
  now 1024 cycles, which rejects a drift above 1 ps a cycle.
- The frequency monitor's self-test first counted a third code four steps the other way from
  the locked code, clamped to the bank. At fast with a 97.5 MHz reference the logic locks
  band 13, band 15 is only 1.2 % slower against a tolerance of 1.56 %, and the model bench
  read one self-test error. The third count is now the locked code again, which must leave
  no flag, and both senses of the monitor are covered by the logic bench.
- The early DN trip in LOCKED aborted the monitor's window and re-entered CLOSE at once. A
  VCO running fast trips the same detector on every cycle, so a count that was too high was
  never flagged. In the logic bench's ``fmon_flag_slow`` case (reference 3 % slow with the
  pump dead) the monitor read 128 and raised no flag. The trip now drops lock and the pump
  at once and lets the window finish before CLOSE, and the case reads 131 with a flag.
- The unreachable-band case first used a 90 MHz reference. The repaired VCO's band 15
  reaches 2.88 GHz at tt, so the search locked there. The case now uses 80 MHz (2.56 GHz),
  below band 15 at every corner.

3.2 Benches of the VCO and the model
------------------------------------

- The VCO bench first read the oscillator within 30 ns of its start. The growing swing
  pumps charge into the varactor gates' reference, which recovers over a few hundred ns, so
  on the repaired VCO the bench read pushing of -253 to -263 MHz/V, least local gains of 67
  to 100 MHz/V, hold margins down to -45 mV at fast, and I-to-Q 6.6° from 90° at tt, -40 °C,
  and the quadrature deck was too short for 20 I cycles at slow. The bands are now read in
  one continuous run with the bank code stepped and VCTRL a sawtooth, after 200 ns of
  settling run, pushing from one run that settles at each supply, and the quadrature after
  200 ns in a run long enough for a 2.5 GHz VCO. The bench's run time rose from about 1.5 to
  about 8 minutes a corner and temperature end.
- The model's tuning table is fitted from the same sweeps, so the first loop run on the
  repaired VCO preset VCTRL at 0.934 V at tt where the transistor loop settled at 0.805 V,
  and the model's phase error differed from the transistors' by 47 to 66 % of the step.
  With the settled sweeps the preset is within 31 to 53 mV of the settled VCTRL and the gap
  is 24.8, 25.6 and 32.3 % at tt, slow and fast, still over the 20 % limit. The rest comes
  from the transistor deck itself, which starts with the varactor reference unsettled, so
  VCTRL drifts down for about 1 µs while the reference recovers (``doc/plots/lock_tt.png``).
  The fix belongs in the VCO, a reference that settles in tens of ns, and is not made yet.
- The tuning fit first took the varactors' capacitance as the same in every band, which
  missed the measured bands by 0.44 % at tt. The varactors' share of 1/f² is now a straight
  line between bands 0 and 15, checked at the chosen band.
- Near its threshold the amplitude detector's OK output takes tens of ns to switch, so
  sweeps of 4 ns a code missed it (slow, 125 °C held code 7 at 4 ns and 5 at 25 ns). The held
  code is chosen from the comparator's input margin at the end of each code.

- The first sign-off run read a least local gain of 98 MHz/V and a most of 435 MHz/V at
  slow, -40 °C, and pushing of 116 MHz/V at fast, 125 °C. Three attempts followed, each run
  on the VCO bench with the sign-off run's header and netlist (schematic, divider
  extracted), at the failing ends only.

  1. The 435 MHz/V kink in band 8 follows the sweep's 0111 to 1000 step. A bank step upsets
     the swing and the gate reference, which take about 100 ns to recover. Band 8 read 483,
     298 and 246 MHz/V with holds of 15, 60 and 120 ns after the step.
  2. The 20 ns ramp (51 mV/ns) drags the AC-coupled varactor gates (20 kΩ on about 3.3 pF).
     With 120 ns holds and 200 ns ramps the least gain is 142 MHz/V at slow, -40 °C and
     108 at fast, 125 °C, and the most is 334 at slow, -40 °C (band 15 at 0.90 V) and 253
     at fast, 125 °C. The remaining peak is the circuit's: AMP holds the tail code chosen at
     bank 1000, so at slow, -40 °C bands 10 to 15 swing only 0.26 to 0.09 V differential at
     VCTRL 0.45 V, and the swing builds between 0.75 and 0.9 V. That bench takes 39 minutes
     a temperature end, twice the sign-off bench, and its pushing deck stopped on a time-step
     failure at slow, -40 °C, so it is not the sign-off bench yet.
  3. Read 600 ns after each supply step, pushing is -150 MHz/V at fast, 125 °C and +173 at
     slow, -40 °C, worse than the 300 ns reading. The top source of the varactor reference
     sits only 0.13 to 0.25 V under VDD, in triode, so the reference follows VDD at about
     0.45 V/V. Ideal reference sources give about -65 MHz/V. Reference mirrors twice as wide
     gave -137 and were not kept. A regulated reference, and a tail code chosen at the
     searched band, are not built.

- The model's phase margin fell to 53.8° at fast at the bottom of the control window in
  the band chosen there, where the local gain is near 100 MHz/V and the crossover sits near
  the filter's zero. C1 is now 35.3 pF (20 MIM devices) instead of 30, which lowers the zero
  by 15 %, and the least margin in the window is 58.0°, 56.3° and 56.9° at tt, slow and
  fast (model bench).
- The model's agreement with the transistor loop was 35.7 %, 24.0 % and 33.6 % at tt, slow
  and fast. A preset of the varactor reference cannot help, because it returns to its own
  DC level while the swing builds. The transistor loop now first runs 400 ns with the pump
  off and no reference, which gave 28.5 % at fast. The model also read each band at VPIN on
  a bare VCTRL source after 200 ns, while in the loop C2 lets the varactors' ripple ride on
  VCTRL (3.2015 against 3.2058 GHz at fast, band 10). The bands at VPIN are now read behind
  the filter's zero resistor and C2 after 400 ns, the preset lands within 0.5 mV of the
  settled VCTRL, and the gap is 8.6 % at fast (loop bench at fast).

- The bank fault (half of the MSB group on B2) was first aimed at lock_time on the model
  bench, to spare six reruns of the VCO bench. The model loop drove VCTRL to 1.5 V at tt,
  97.5 MHz, where the VCO model stopped on its grid assertion, and all three corners gave no
  value, which a fault check does not count as caught. Off the grid after PIN the model now
  holds the frequency at the grid's end and reports the first time, a step run that leaves
  the grid still stops, and a lock run that has not locked after 4000 reference cycles
  prints that bound as its lock time. With the fault on the regulated-reference VCO the model
  bench at tt reads 40.9 µs and one self-test error (3.2 CPU-minutes).

3.3 Flow
--------

- At 40 % core utilisation the logic's die was 43,291 µm². At 55 % and a placement density
  of 0.70 it is 31,588 µm², with every flow row still met.
- With clkbuf_16 free to the clock tree builder the logic took 3.96 mW at tt. The tree is
  now built from clkbuf_4 and clkbuf_8, and takes 3.58 mW. This is still far above the
  0.5 mW budget, because 350 flip-flops are clocked every cycle and their clock pins alone
  take about 1.6 mW. Clock gates on the registers that hold still in lock are not built.
- With NUM_CORES of 8 on a machine that other jobs kept busy (load 8 to 16), global
  placement took 605 CPU-s for 1552 cells and the whole flow 1183. On one core the flow took
  530 CPU-s and every stage wrote a database of the same checksum, so the flow now runs on
  one core unless FLOW_CORES is set.

3.4 Loss-of-reference bench
---------------------------

- ``d_cosim``'s outputs read low at the operating point and reach the deck only after it,
  so EN was off at the start and the VCO began only after 44 ns. The logic's shell now sends
  each output relative to its preset level, and the deck inverts it back.
- ``force`` and ``release`` in the shell stalled ngspice's Icarus interface with no CPU use.
  The preset is made with plain assignments.
- The feedback domain counted quiet cycles before the deck's first reference edge, and a
  false loss of reference rose three feedback cycles in. The bench holds the detector
  disarmed for the preset's first four reference cycles.
- In zero-delay RTL the REF toggle changes exactly on the feedback edge that samples it in
  lock. REF enters the logic 300 ps late, for the toggle's clock-to-output delay. On silicon
  a skew of that size would hold the synchroniser metastable every cycle, so a toggle on
  every second REF edge is on the pending list.
- In the sign-off run the first deck at fast (45 ns of feedback edges, no reference) ran past
  the bench's 60-minute time-out, while tt and slow took about 22 minutes in all. Each of the
  logic's ``dac_bridge`` outputs drove its control net directly, and with those ideal
  drivers on the nets the operating point failed gmin and source stepping and stayed in
  ngspice's transient operating point. Each output now drives its net through 1 kΩ, about a
  sky130hd cell's output resistance, and source stepping converges at every corner. Gmin
  stepping still fails first on this deck, so it is left out (``gminsteps=0``): source
  stepping alone reached the same operating point at fast in 4.6 against 17.7 s.
- The bench then took about 22 minutes a corner, 10 of them in the model's
  characterisation for the preset, and its second deck repeated the first's 45 ns. It now
  finds the lock point from four short VCO decks and runs one deck, whose reference the
  logic's shell drives from the first feedback edge it follows, in 4.2 to 5.4 CPU-minutes a
  corner.
- A VCO started at its operating point ran 0.6 % slow for its first 100 ns (fast, band 11,
  A = 011), because the growing swing and the tank's kick move the varactor gates' mean by
  up to 0.3 V and the shift decays through 20 kΩ in about 55 ns. A first run at fast (band
  12, schematic divider, before the regulated gate references) from a VCTRL preset of
  0.98 V let the feedback edge fall 330 ps behind the reference within five
  edges. REF's toggle, 300 ps late into the logic, then changed twice between two feedback
  edges, and the flag came 4.1 feedback periods after the missing edge, where lock gives
  6.1. Every deck now starts the gates at the shift that a 25 ns start deck sees, and the
  lock error at the stop is at most 70 ps (slow).
- ``stop when v(finished)`` found no vector when ``.save`` did not list it, and the run went
  on to its bound. The saved list now holds it.
- On the regulated VCO references the lor deck at fast ran into its 30-minute time-out and
  the loop bench's ten-cycle run at fast ran over 70 CPU-minutes (sign-off run of 2ab35f5),
  where both took 3 to 4 CPU-minutes before. Under the sign-off's ngspice settings source
  stepping now fails on the whole top level at fast, and ngspice falls back to its default
  transient operating point, 10 µs at 100 ns steps, in which the tank oscillates. The same
  deck with ngspice's plain settings converged by source stepping, so the point is marginal
  rather than missing. Both decks now set a 5 ns fallback at 100 ps steps (``optran``): it
  found the point in 12 s, and the lor run at fast from it took 3.0 CPU-minutes and matched
  the run from source stepping within 15 ps on every REF, FB and OIP edge and on the flag.
  In the loop's deck gmin stepping, tried first, failed again after the fallback and sent
  ngspice back to it until it stopped on too many iterations, so gmin stepping is left out
  of both decks.
