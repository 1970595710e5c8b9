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
- The gain and offset of the PFD and pump pair at the 100 MHz lock point (python3
  bench/spur.py at tt, slow and fast, schematic, no mismatch) miss the offset row at every
  corner and the gain row at tt and fast. The gain near lock is 1.126, 1.052 and 1.180
  times that at ±100 ps, against 0.9 to 1.1. At tt the width of UP less DN grows 1.137 ps a
  ps of lag near lock against 1.084 from -100 to 100 ps, because the reset comes about
  18 ps earlier when the edges are 100 ps apart. Each ps of that width also carries 219.4 µA
  near lock against 204.4 µA far from it, where one switch stays on alone for longer. The
  offset at zero lag is -18.0, -14.2 and -18.1 ps, against ±5 ps, because UP is 48.5, 60.7
  and 55.4 ps narrower than DN there. UP and UPB drive the pump's PMOS switches and DN and
  DNB far smaller NMOS, so UPB falls in 135, 203 and 108 ps. Not mended: equal loads and
  delays on the four switch lines and one driver design for both sides.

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
  generator put a pfet_01v8 diode (threshold magnitude near 1.1 V at -40 °C) above the follower, so the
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
- The jitter budget left out the varactor gate references and their 5 kΩ gate resistors. The
  noise bench now reads each group's gain from a current step into both of its gates and takes
  .noise of each gate level at the VCO's operating point. On the design of 6950369
  (schematic, noise bench of this change) the gate sources gave 0.501, 0.644 and 0.394 ps at tt,
  slow and fast (vhigh 0.328, 0.476 and 0.208 ps, vlow 0.294, 0.315 and 0.278 ps, gate
  resistors 0.052, 0.070 and 0.037 ps), and the jitter became 1.039, 1.352 and 0.958 ps. The
  stretch row was missed at slow. Below 300 kHz the local beta multiplier and the replica
  dominated, and from 1 to 10 MHz the buffers' own 8/1 µm pairs and 2/1 µm loads.
- A filter between each buffer and its gate resistors (about 110 kΩ and 36 pF for vhigh,
  250 kΩ and 16 pF for vlow) cut the gate sources to about 0.09 ps in a .noise deck at slow
  (band 3, A = 110, group gains estimated at 180 and 93 MHz/V).
  It was dropped before a full run, because the charge that the gates take when the swing
  grows or the band changes lands on the slow node. At slow, 125 °C a 1000 to 0111 step
  moves each upper gate by about 28 mV for 20 ns through 5 kΩ, about 0.1 pC a gate, which
  would leave the filter node about 5 mV off vhigh for microseconds.
- The gate references are now filtered where no gate charge reaches: the amplifiers'
  targets (thr through 500 kΩ into 32 pF, tl through 500 kΩ into 16 pF), with 48 pF across
  the upper string resistor so that the amplifier's noise reaches vhigh at unity above about
  1 MHz. A first vhigh amplifier with an 80 µA tail and 16/4 µm loads left its pair 0.03 V
  of drain to source, lost its gain and read 2.1 ps in .noise at slow. The loads are now
  128/4 µm at a 160 µA tail. A first vlow amplifier with a 160/2 µm pair, 8/8 µm loads and a
  40 µA tail oscillated near 33 MHz (vlow ±0.2 V in the settle deck at slow, 125 °C, which
  also doubled the ISF the noise bench read), and a 40/2 µm pair was worse. The pair is now
  32/1 µm with 4/4 µm loads and 0.4 pF at its output.
- With the filtered targets and the new amplifiers (schematic, noise bench) the gate sources
  give 0.116, 0.144 and 0.093 ps at tt, slow and fast (vhigh 0.063, 0.088 and 0.041 ps,
  vlow 0.078, 0.086 and 0.070 ps, gate resistors 0.051, 0.069 and 0.036 ps), and the jitter
  0.918, 1.198 and 0.871 ps, so the stretch row holds at slow by 2 fs. No slow node sits
  between a buffer and its gate resistors, so a VCTRL step leaves no slow drag. In the
  reference bench's settle deck the gates are within 1 mV 54 to 58 ns after a 1000 to 0111
  step at slow, 125 °C (A = 110) and 34 to 42 ns after it at fast, -40 °C (A = 011), and
  its push deck at slow, -40 °C (band 5, A = 111, 0.9 V) starts the VCO at 1.62 V and reads
  +6.7 MHz/V. On the VCO bench bank_hold reads 286.9 mV at slow, 125 °C and 126.9 and
  126.8 mV at fast, -40 and 125 °C, pushing -47.6, -28.4 and -52.4 MHz/V, the swing at the
  held code 0.802, 0.964 and 0.798 V, and the local gain 77.0 to 313.9, 118.8 to 321.6 and
  98.6 to 358.2 MHz/V. The operating point of the VCO with its loads needs gmin stepping
  at slow, tt and ss, -40 °C, 1.71 V and source stepping at fast, -40 °C, as the
  design of 6950369 does. The loop bench's ten-cycle deck of the whole top level was not run.
- With EN stepped in the reference bench's settle deck (``--enable``) at slow, -40 °C and
  1.71 V, the references of 6950369 had not settled 900 ns after EN. The beta multiplier's
  start-up pulled bp to 0.64 V (0.89 V settled), the replica overshot and vhigh sat at the
  supply until about 1.1 µs. In a 3 µs run of this design bp was still 17 mV low at 2.9 µs,
  because about 70 pF of 8 µm long mirror gates (an estimate) hang on bp behind its 10 µA
  diode, and the swing grew only from about 550 ns. The 640 ns of the BIAS state is
  therefore not met, before or after this change, and stays open.
- The first bypass of the target filters opened 2.3 µs after EN, while bp still moved, and
  held thf and tlf 43 and 220 mV off their settled levels (vhigh 1.42 V, vlow 0.92 V against
  1.35 and 0.70 V), to relax over 8 to 16 µs (3 µs EN run, slow, -40 °C). The timer now
  runs 9.4, 8.1 and 7.2 µs at slow, -40 °C, tt, 25 °C and fast, 125 °C (transient of the
  timer alone), so the filters take the targets after the bias has settled. A whole EN run
  of that length was not made.

- The spread of local gain was put down to the bands' f cubed. Read settled
  (``bench/blocks/vco_gain.py``: bands 0, 7, 8 and 15 or 0 and 15, VCTRL ramped 0.41 to
  1.39 V and back in 150 ns each way after a 200 ns lead-in, schematic, with the tail code
  that the amplitude step holds for the design of 6950369, 110 at slow, 125 °C and 011 at
  fast) the design of 6950369 gave 60.1 to 329.8 MHz/V at slow, 125 °C (least in band 15
  at 1.325 V, most in band 0 at 0.775 V), 103.6 to 353.7 MHz/V at fast, 125 °C (band 15 at
  0.475 V, band 0 at 0.925 V) and 133.2 to 335.4 MHz/V at fast, -40 °C. Band 0 alone spans
  4.6 to 1 at slow, 125 °C, while band 0 over band 15 at one VCTRL is only 1.2 to 1.45.
  The bench's 30 ns ramps smooth that shape, and the sign-off run read the least gain at
  slow, 125 °C near 0.45 V (83.2 MHz/V), not at the top.
- The shape comes from the varactor's C(V) moving with temperature while vhigh does not.
  With a sine on each side of the tank (``bench/blocks/varactor_cv.py``, 0.41 to 0.57 V a
  side as the VCO's swing grows over the window) a pfet_01v8 group on 2.6 pF tunes fastest
  about 0.05 to 0.09 V below its gate level at -40 °C and about 0.35 V below it at 125 °C.
  When hot, the upper group then peaks near 1.0 V, so only its tail tunes the top of the
  window, and the lower group's gates reach inversion there (negative slope above 1.17 V
  at slow, 125 °C). The same deck puts a pfet_01v8_hvt group's peak about 0.1 V higher and
  its inversion about 0.06 V later. The swing also grows from 0.82 to 1.13 V differential
  peak from 0.45 to 1.35 V at slow, 125 °C (tail code 110).
- The networks tried, read on the settled deck (schematic), are in the table below. The B3
  unit is a small copy of both groups whose S/D/B follows VCTRL when B3 is set and sits at
  VSS otherwise.

  ====  ======================================================  ==============  ==============  ==============
  Run   Network                                                 slow, 125 °C    fast, 125 °C    fast, -40 °C
  ====  ======================================================  ==============  ==============  ==============
  0     design of 6950369                                       60.1 / 329.8    103.6 / 353.7   133.2 / 335.4
  1     upper group hvt                                         not run         96.5 / 327.9    not run
  2     both groups hvt                                         99.8 / 310.9    not run         109.0 / 313.5
  3     both hvt, 144 and 63 µm, B3 unit 35 µm hvt and 15 µm    113.9 / 326.8   84.2 / 361.4    123.4 / 324.1
  4     upper hvt 150 µm, lower 70 µm, B3 unit 17 µm hvt, 7 µm  95.1 / 289.4    107.7 / 327.2   145.2 / 293.2
  5     as 4 with the lower group half hvt                      104.3 / 302.4   98.8 / 332.5    not run
  ====  ======================================================  ==============  ==============  ==============

  Each cell gives the least and the most local gain in MHz/V. Runs 1 and 2 read bands 0
  and 15 only, and run 1 at slow, 125 °C ran at tail code 011 by mistake and is left out.
  Hot, the hvt lower group lifted the top of the window at slow (run 2) but cut the bottom
  at fast (run 3, 84.2 MHz/V in band 7 at 0.475 V), and run 3's unit gave bands 8 to 15
  about 25 % more gain where 12 % closes the step from band 7 to band 8. Run 5 helps slow,
  125 °C and costs the bottom at fast, 125 °C again (98.8 MHz/V in band 15 at 0.475 V), so
  run 4 went to the VCO bench: the upper group hvt, the lower group as before, and a B3
  unit of 17 µm hvt on vhigh and 7 µm pfet_01v8 on vlow (12 and 11.5 µm square couplings,
  so Cc/Cvar is at least the main groups'), with the fixed MIM cut from 9.06 to 8.8 µm
  square for the unit's capacitance with B3 clear. Settled, run 4 still misses 100 MHz/V
  at slow, 125 °C at the top of the window (bands 0 and 7) and 300 MHz/V at fast, 125 °C
  in band 0 near 0.93 V. At slow, -40 °C (tail code 111) it gave 109.8 to 229.7 MHz/V,
  least in band 15 near 0.98 V between the two groups. The unit's S/D/B node stays above
  -17 mV with B3 clear.
- Run 4 on the VCO bench (``signoff sim ... vco``, schematic with the extracted divider,
  one run at each of the six ends) gave the figures below, against 83.2 to 352.5 MHz/V and
  bank_hold of 74 to 296 mV at the four ends read for the design of 6950369. Every other
  row was met at every end.

  ===========  ===============  =========  ========  ==========  ========  ===========
  End          KVCO (MHz/V)     Hold (mV)  Pushing   f (GHz)     Overlap   CPU-minutes
  ===========  ===============  =========  ========  ==========  ========  ===========
  slow, 125    107.7 / 273.5    108.2      -32.4     2.70, 3.39  76.1 %    15.9
  slow, -40    76.8 / 188.6     273.9      -3.2      2.72, 3.41  68.7 %    15.8
  fast, 125    99.4 / 315.8     15.1       -46.7     2.90, 3.53  82.6 %    14.1
  fast, -40    121.6 / 280.0    4.7        -26.6     2.95, 3.61  78.9 %    16.2
  tt, -40      111.0 / 221.4    69.8       -19.8     2.84, 3.51  73.6 %    16.5
  tt, 125      121.9 / 321.4    93.1       -41.6     2.81, 3.47  79.9 %    16.5
  ===========  ===============  =========  ========  ==========  ========  ===========

  Pushing is in MHz/V and f gives the lowest and highest frequency of the window. The
  switch nodes stayed at 1.26 V or above, the I-to-Q error at 0.21° or under, and the
  swing at bank 1000 with the held code was 0.849 V at slow, 125 °C (code 110) and 0.905 V
  at slow, -40 °C (code 111). The most gain fell at every corner (273.5 against 313.0
  MHz/V at slow, 321.4 against 335.5 at tt, 315.8 against 352.5 at fast), but the least
  fell to 76.8 MHz/V at slow, -40 °C (band 12 near 0.98 V). At -40 °C the hvt group tunes
  fastest near 1.35 V (C(V) deck at fast), which leaves a gap above the lower group, and
  the bench's 30 ns ramps read that gap deeper than the settled deck (109.8 MHz/V).
  bank_hold fell to 4.7 and 15.1 mV at fast and to 69.8 against 280 mV at tt, -40 °C, and
  its cause was not run down. The least gain and the hold margin both got worse, so
  spice/vco.sp stays as in 6950369 (run 4 is commit 0633e6b).
- Run 6 is run 4 with the upper group split into 75 µm hvt and 75 µm pfet_01v8 on the same
  gates. On the settled deck at slow, -40 °C (bands 0, 7, 8, 12 and 15, tail code 111) it
  gave 128.1 to 265.6 MHz/V against 109.8 to 229.7 for run 4, so the gap closed. It was
  not run at the hot ends or on the VCO bench.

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

- In the whole run of eeefe97 the divider bench's first mismatch sample at tt stopped on
  'Timestep too small' in its VCO staircase at the other temperature end
  (``amplitude_other``), on the VCO with the filtered gate references. The other nine samples
  and the three corners ran. The stretch row quad_error had no figure in that run. The stop
  was not traced, and it stays on the pending list (``div-sample-timestep``).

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
- A PMOS cascode gate raised toward VDD did not mend slow_rc_low. With the gate held by an
  ideal source 0.55 to 0.80 V under VDD (operating points of the pump alone at slow_rc_low,
  schematic), the mismatch at VCTRL 1.35 V read -10.4 % at 0.55 V and -6.2 % at 0.80 V,
  because the source and its cascode then both sat in triode and a lower gate gives the stack
  more current. The stack needed a lower overdrive. The source and sink and their references
  are now twice as wide, which read -3.2 % there at the same gate.
- The excess of Iup at ff, 125 °C came from the reference's cascode, not from leakage. The
  lvt reference's Vsg was only 0.415 V, so its cascode, whose drain is the mirror's gate, had
  0.17 V against a Vdsat of 0.19 V and sat in triode with a larger Vsg. The reference's lower
  device then ran 21 mV under the source's (0.243 against 0.264 V), which at its gds/Id of
  about 1 /V gave +2.1 %, and the NMOS feed another +0.3 % (fast_hot, 0.9 V). With lvt devices
  twice as wide it read +3.4 to +4.0 % at any gate level 0.45 to 0.65 V under VDD. The
  reference and source are now pfet_01v8, whose larger Vsg keeps the reference's cascode
  saturated, and each cascode gate is a replica of its cascode at the cascode's current
  density standing on a res_high_po of the pump reference's type.
- The sink's droop at 0.45 V came from the steering switches, which drop 0.14 V at 200 µA and
  left the sink 0.31 V. Its cascode sat in triode (0.10 V against a Vdsat of 0.16 V), and its
  lower device ran 23 mV under the reference's. The sink at twice the width, with its cascode
  gate from the replica, keeps Idn at 0.45 V within 0.8 % of its mid-window value at fast_hot.
- At fast_hot the static copy with DN held still reads Idn 1.4 % under Iup mid-window. The
  buffer cannot sink the 200 µA that the source steers into DUM, so DUM rises to about 1.6 V,
  and the off lvt UP switch (36/0.35 µm) then leaks 2.4 µA into VCTRL. The switches and the
  buffer's output stage are not changed here.
- The first pre-charge changes reached 95 % of VPIN too late in runs of the pre-charge copy
  alone (schematic). An lvt NMOS half of the DUM switch at the old width took 981 ns at
  slow_cold and 892 ns at slow. Boost tails of 150 µA in the buffer with the standard NMOS
  pair took 740 and 636 ns, because the NMOS tail had 0.07 V at mid-window at slow_cold and
  carried a fraction of its current. An lvt NMOS pair without the boost took 637 and 540 ns.
  With an lvt pair, the boost and a 16 µm lvt switch half it took 299 and 265 ns, but that
  version's input pairs were twice as wide and put 67 to 110 fF more on VCTRL in lock at tt
  (AC run of the pump alone), which is part of C2. The pairs are back at their size.

- With the regulated VCO references the gain at lock at slow rose to about 260 MHz/V, the
  model's crossover to 2.7 MHz, and the phase margin at slow fell to 53.1° (window 53.0°),
  under the 55° row, because the filter's pole sat close to the crossover. The filter's own
  C2 is cut from 0.5 to about 0.17 pF, which leaves about 0.5 pF with the pump, buffer and
  wiring. The model bench then gives 56.4°, 59.5° and 59.7° at slow, tt and fast (least in
  the window 56.3°).
- The first EN-gated switch drivers were one stacked gate each, with 4 µm PMOS and 2 µm
  NMOS, driving a switch gate directly. They swung the gates in about 150 ps (PFD design
  deck at tt, schematic), so the pulses were all edge, and ND fell to 0.3 V while both
  NMOS switches were off. Each gate now drives an inverter of 8 and 4 µm, which swings a
  switch gate in about 60 ps.
- With the gate's stacked PMOS at 4 µm the PMOS switch's gate pulse was 42 ps narrower at
  mid-rail than the NMOS switch's, and the net charge at zero lag was -0.79 fC. At 6 µm the
  pulse was 23 ps wider and the charge +2.0 fC (PFD design deck at tt, schematic). The gate
  now has 5 µm PMOS.
- Flip-flops of drive 4 in the PFD, with the NAND alone in the reset, gave an overlap of
  329 ps and a width gain near lock of 1.35, against 280 ps and 1.15 with drive 1 (PFD
  design deck at tt, schematic). They were not kept.
- Lags of ±5 ps stopped the PFD design deck on a time step too small at the bias block's
  ENB node (tt), while ±2 and ±4 ps ran. The deck's lag sweep uses ±2 and ±4 ps.
- With the driver's ratio set at tt, 25 °C, the pair's offset at slow is -15.9 ps against
  the 5 ps planned (spur bench without mismatch, schematic). In the PFD design deck the
  charge nets to zero at -13.7 to -22.6 ps at 125 °C and at -9.4 to 2.0 ps at -40 °C. The
  PMOS switch's gate pulse at mid-rail is 10 to 21 ps wider than the NMOS switch's at
  125 °C and 20 to 39 ps narrower at -40 °C. Not mended: a driver whose rise and fall
  track over temperature, or wider switches with more overdrive at 1.71 V, is not built.
- The NAND alone in the PFD's reset gave the shortest overlap, 278, 402 and 201 ps at tt,
  slow and fast, but a reset pulse of 186 ps at fast against the 202 ps that the kit lists as
  the flip-flops' least reset width at ff (PFD design deck, schematic). The reset ends as soon
  as the first flip-flop clears, so a slower second one could stay set. The inverter pair
  back in the reset gave 240 ps at fast, but an overlap of 324 ps at tt in the noise bench
  and a jitter of 0.943 and 1.203 ps at tt and slow, over the 1.2 ps stretch row at slow. An
  AOI gate now starts the reset after one gate and an AND copy of the two outputs holds it
  one gate longer, which gave reset pulses of 360, 497 and 276 ps with overlaps of 275, 398
  and 202 ps at tt, slow and fast, and jitter of 0.888 and 1.149 ps at tt and slow (PFD
  design deck and noise bench, schematic).
- The pump's cascode gate replicas and its PMOS reference feed each other, so both can rest
  at zero current, which a weak leaker clears in a transient. In the whole run of 1e2b8bb the
  VCO bench's quadrature deck at tt, -40 °C, whose operating point holds the VCO's start-up
  with .ic, failed gmin and source stepping, and ngspice's transient operating point ran on
  for over 30 CPU-minutes until the run was stopped; the other five ends had passed. The
  same deck with the pump of 29a7efe found its operating point by source stepping, and so
  did this deck with nodesets on PG, VCN and VCP alone (the deck's operating point, divider
  extracted). The pump now gives ngspice those nodesets, and the bench ran at tt, -40 °C in
  5.9 CPU-minutes (schematic divider).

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
- The drag that the two-way mean leaves was traced at slow, 125 °C on the schematic, with
  trial band runs of bands 0, 1, 3, 2, 6 and 7 (A = 110, plain runs) ramped from 0.30 to
  1.50 V over 15 ns and over 30 ns. The gates lag VCTRL, and their references are dragged
  with them: on 15 ns ramps vhigh sits up to 28 mV above its median on the up ramp and
  31 mV below it on the down ramp. A gate's mean less its own reference's trace therefore
  reads nearly alike on both ramps (30 and 26 mV at 0.9 V in band 2) while the ramps lie
  11 MHz apart there. Taken against the reference's median over the band's two ramps, the
  gates' mean lag moves each ramp back onto a curve of the same shape as the other's. In
  band 3 the two moved ramps then lie 4.2 MHz apart within 0.9 MHz across the window, which
  is what the swing and the bank's switch nodes, not read, leave.
- Fitting a factor on the lag so that both ramps agree was tried on the same runs and is
  ill-posed there. One factor a band came out at 0.7 to 0.9 on 15 ns ramps and 1.1 to 1.2
  on 30 ns ramps against the references' medians, and at -1.5 to 3.6 against their traces.
  As a line or a quadratic in VCTRL, or as each gate group's share of the tuning, it gave
  shares outside 0 to 1, and a term for the swing did not help. Interpolating each grid
  point to zero lag is the same fit a point at a time and has no answer at the top of the
  window, where both ramps lag alike. The factor is therefore the physical one, 1.
- The moved ramps' shapes still part just after each ramp's start. At the top of the window
  the down ramp, 2 to 4 ns after its turn, read the gain from 1.30 to 1.35 V 15 % lower on
  30 ns ramps than on 15 ns ramps, while the up ramp there moved by 6 %. The bench now blends
  the moved ramps, weighting the up ramp by the height in the window and the down ramp by
  the rest, with their even distance, taken where both are far from their starts, split
  between them. On the trial runs that moved the least and most local gain of bands 1 to 7
  by +0.2 to +3.8 % and +0.8 to +1.4 % from 15 to 30 ns ramps, against -7 to -9 % and
  +3 to +3.5 % for the plain mean of both ramps.
- Ramps of 12 ns with a 1 ns hold after each bank step were tried at the same end. A bank
  step that sets a bit shows about 10 ns late, so band 3's up ramp read about 70 MHz off
  its down ramp at 0.9 V and the fit of the lag had no answer. The bench holds 10 ns after
  a step that sets a bit and 6 ns after one that clears one, and its ramps run from 0.25 to
  1.60 V, because at -40 °C the gates' lag reaches about 150 mV and ramps to 1.50 V left
  the moved up ramp short of 1.38 V in the chosen bands at the other end.

- The whole run of 2357b4a ran on a machine that took 2.3 to 2.5 times the CPU time of the
  earlier runs for every bench. The divider bench at all three corners ran into its
  12-minute time-out, and the VCO bench at slow and fast, -40 °C into its 30 minutes while
  its other-end run was still going (the 125 °C and tt ends finished in 29 to 30 minutes of
  wall time). The run was stopped after 46 minutes, since it could not pass. Every bench's
  time-out is tripled in the sign-off configuration (patience = 3), since a time-out guards
  against a hung run and not the run's budget, which stays the CI time.

- The divider bench's first mismatch sample at tt stopped on 'Timestep too small' at 1.2 ns
  in the tail-code staircase at 125 °C, the other temperature end, in every run since
  eeefe97, and at 11, 12 and 13 ps steps alike. Its operating point held the IB
  reference's resistor node (XRc, res_xhigh_po) at 36,619 V, a second solution that the
  resistor's voltage coefficient allows, where the node sits at 0.522 V in the physical one.
  Every deck of the VCO alone now starts the search with a node set of 0.5 V there. The
  same deck then ran through, and node sets of 0.3 and 0.5 V gave records within 0.4 nV of
  each other (ngspice on the deck that signoff sim wrote for tt, sample 1).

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

The bench now reads each band as in section 1.7 and steps the bank 5 ps after VCTRL's
corner. ``make vco-stretch CORNER=slow TEMP=125`` runs it plainly and with ``--stretch 2``
(both on the schematic divider) and prints each figure's move. The I-to-Q row is judged on
the phase itself, and the hold margin's move is taken against 100 mV at least. The
following table gives the whole bench at slow, 125 °C (schematic, plain runs on a shared
machine, 8.4 and 14.8 CPU-minutes).

==================  ==========  ==========  ==========
Figure              1 x         2 x         change
==================  ==========  ==========  ==========
f_low_ghz           2.7246      2.7246      0.00 %
f_high_ghz          3.4998      3.5047      +0.14 %
overlap_min_pct     79.90       80.04       +0.18 %
hold_margin_mv      299.7       296.8       -0.96 %
kvco_min_mhz_v      74.9        69.2        -7.7 %
kvco_max_mhz_v      343.7       354.4       +3.1 %
pushing_mhz_v       -27.43      -24.66      +10.1 %
switch_node_min_v   1.268       1.276       +0.62 %
iq_phase_deg        90.085      90.013      -0.08 %
pm_deg              52.11       51.57       -1.0 %
==================  ==========  ==========  ==========

Three rows still miss the 3 % bound. The least gain lies at 1.30 to 1.35 V in bands 12 to
15, whose curves are tilted: with twice the waits they read 6 to 11 MHz/V more at the
bottom of the window and 4 to 9 MHz/V less at its top, and they bulge by up to 3 MHz in the
middle. The moved ramps there still differ in shape by up to 5.6 MHz, so the lag of the
swing and the bank's switch nodes, which the bench does not read, is left in the blend.
The most gain is band 0's, the first band of the run, read 60 ns after the start: its
curve rises by up to 5 MHz at the top with twice the lead-in. A settling ramp of band 0
before it is read, as the later bands have, was not tried.
Pushing moves by 10 %, since the frequency at each supply still drifts at 100 ns
(0.35 MHz/V each 10 ns in the earlier bench's own supply runs at slow, 125 °C).

The following table gives the same check at fast, -40 °C (schematic, plain runs on a
shared machine, 9.9 and 17.4 CPU-minutes), against +15.6 and +5.0 % on the least and most
gain of the earlier bench's band run there.

==================  ==========  ==========  ==========
Figure              1 x         2 x         change
==================  ==========  ==========  ==========
f_low_ghz           2.9910      2.9913      +0.01 %
f_high_ghz          3.7127      3.7232      +0.28 %
overlap_min_pct     81.08       81.53       +0.56 %
hold_margin_mv      100.3       112.6       +12.2 %
kvco_min_mhz_v      130.1       135.7       +4.3 %
kvco_max_mhz_v      291.4       310.1       +6.4 %
pushing_mhz_v       -25.29      -23.43      +7.3 %
switch_node_min_v   1.430       1.425       -0.38 %
iq_phase_deg        90.005      90.001      0.00 %
pm_deg              58.05       57.60       -0.77 %
==================  ==========  ==========  ==========

At fast, -40 °C every band's curve rises with twice the waits from the middle of the
window to its top, by 3.2 to 6.5 MHz at 1.35 V in bands 1 to 15 and by 10.5 MHz in band 0,
the first of the run, while the bottom stays within 0.3 MHz. The gates' lag is largest at
this end (up to 93 mV at the lock band), and the moved ramps still read the top low on
17 ns ramps. The most gain, at 1.00 to 1.05 V, moves from band 1 to band 0, and band 1's
own rises by 4 %. The least gain lies at 0.45 to 0.50 V in bands 14 and 15, where a
change of 0.28 MHz over the step moves it by 4.3 %. The hold margin follows the chosen
bands' curves at the hot end. The check therefore still fails at both ends that were run,
and the other four ends were not run.

A first comparison took the plain run from signoff sim and read the band edges 1 to 2 %
higher with twice the waits. signoff sim simulates the drawn divider's extraction and the
bench run alone the schematic divider, and at slow, 125 °C band 0 ran 47 MHz slower with
the extraction 20 ns from the start, so the check compares two runs of the bench alone.
The tail-code staircase at 8 ns a code chose A = 110 plainly and A = 101 with twice the
dwell, because code 4's detector margin read -0.3 mV against +2.6 mV. It now holds each
code 16 ns (+2.8 mV, and +2.1 mV at 32 ns).

With signoff sim at slow, 125 °C the bench took 8.8 CPU-minutes, where the earlier bench
took 18.5 on the same machine an hour before, both with two ngspice runs at once while
other benches ran. The following table compares both runs (schematic, drawn divider).

==================  ==========  ==========
Figure              earlier     now
==================  ==========  ==========
amp_code            6           5
f_low_ghz           2.7049      2.6963
f_high_ghz          3.4209      3.4418
overlap_min_pct     78.62       80.01
hold_margin_mv      287.8       307.7
kvco_min_mhz_v      83.2        72.6
kvco_max_mhz_v      313.0       329.8
pushing_mhz_v       -47.41      -29.06
switch_node_min_v   1.240       1.270
iq_err_deg          0.089       0.135
pm_deg                          52.66
CPU-minutes         18.49       8.81
==================  ==========  ==========

The new row vco_phase_margin misses at slow, 125 °C: 52.7° at the 102.5 MHz lock point
(band 1, 0.814 V), 53.6° at 100 MHz and 54.1° at 97.5 MHz, against 56.6° that the model
bench gave at slow in the whole run of a4e843f. The cause is not traced: the bench's gain
and capacitance at lock were not yet compared with the model bench's table.

With signoff sim at fast, -40 °C (drawn divider, shared machine) the bench took
11.3 CPU-minutes, 336 s of it in the band run, and met every row: gains of 124.7 to
278.4 MHz/V, a hold margin of 121.1 mV, pushing of -27.9 MHz/V, I-to-Q 0.11° from 90° and
a phase margin of 58.0°. Neither end meets the 8 CPU-minutes aimed at, and the tt ends and
the other two ends were not run.

The bench's CPU time was then cut against a goal of 6 CPU-minutes an end, run alone, with
every row's figure held within 2 % (0.5° for I-to-Q) of the bench with every run at 6 ps.
The tail-code staircase now pauses at the end of each code and stops once the code that
AMP holds has had its own dwell. At fast, -40 °C it read the same margins and swings, its
record within 0.4 µV of the full staircase's. The
quadrature runs at 12 ps and is read after 24 ns. Against 6 ps and 40 ns it then read
0.05°, 0.10° and 0.29° further from 90° at fast, -40 °C, slow, 125 °C and tt, -40 °C, where
the top level is still settling (0.14° further after 30 ns at tt, -40 °C). The supply runs step
at 9 ps, which moved pushing at the same lock point by -0.66 % at slow, 125 °C and -0.33 %
at fast, -40 °C (12 ps moved it by -2.2 % and -0.15 %). The band run steps at 12 ps, and
each period's frequency f is put on the 6 ps scale of the other end's run through the
trapezoidal rule's phase error, which runs a tank of frequency f at atan(π f h) / (π h) for
a step h. The other end's run keeps 6 ps, since the hold margin moves about 5 mV for each
MHz there.

Two attempts on the band run's step missed. At 9 ps with the periods read as they came, the
band edges read 0.1 to 0.2 % low and the gains moved by -0.15 to -0.53 %, but at fast,
-40 °C the bands chosen for 97.5 and 102.5 MHz moved from 14 and 9 to 13 and 8 and the hold
margin from 110.3 to 192.1 mV, and at slow, 125 °C the lock point rose 15 mV and pushing
moved from 26.75 to 28.76 MHz/V (+7.5 %). The band run then read on a scale other than the
other end's and supply runs. At 12 ps read as it came (band run alone), the band edges read
0.3 to 0.5 % low and the least gain at slow, 125 °C moved from 66.60 to 65.15 MHz/V
(-2.2 %). Put on the 6 ps scale, the same 12 ps tables lie within 0.65 MHz (rms 0.18 MHz) of
the 6 ps tables at fast, -40 °C and within 0.2 MHz (rms 0.08 MHz) at slow, 125 °C.

The following table gives the figures of the rows for the bench with every run at 6 ps and
the bench now (python3 bench/vco.py --jobs 1, schematic, one ngspice run at a time).

==================  ==========  ==========  ==========  ==========  ==========
Figure              fast, -40   fast, -40   slow, 125   slow, 125   tt, -40
                    6 ps        now         6 ps        now         now
==================  ==========  ==========  ==========  ==========  ==========
f_low_ghz           2.99192     2.99195     2.72606     2.72609     2.87414
f_high_ghz          3.71499     3.71439     3.50089     3.50097     3.60456
overlap_min_pct     80.916      80.909      79.894      79.878      76.342
hold_margin_mv      110.31      110.31      287.63      287.63      314.66
kvco_min_mhz_v      135.79      137.39      66.60       65.76       120.94
kvco_max_mhz_v      293.15      292.87      344.73      343.76      265.24
pushing_abs_mhz_v   25.524      25.487      26.749      26.603      21.729
switch_node_min_v   1.4287      1.4287      1.2685      1.2693      1.3166
iq_err_deg          0.007       0.061       0.084       0.185       0.435
pm_deg              57.78       57.84       51.86       51.90       59.39
CPU-minutes         24.90       14.27       22.87       13.88       14.80
==================  ==========  ==========  ==========  ==========  ==========

The least gain moved by +1.2 % and -1.3 %, and every other row's figure by 0.6 % or less.
The chosen bands, the tail code and the lock point (within 0.2 mV) stayed. The machine was
shared with other runs, and the 6 ps bench was run about an hour before the new one. The
other end's run, the same 30,718 time points in both, took 194 s then and 124 to 134 s
after, so part of the cut is the lighter load. Both benches were then run side by side at
fast, -40 °C and took 23.80 and 14.74 CPU-minutes (bands 700 and 374 s, other end 176 and
160 s), with the same figures as above. The bench now takes 131,097 time points there
against 222,345 (bands 63,508 against 126,614). The earlier 8.4 and 9.9 CPU-minutes run
alone came from a quieter machine, and 6 CPU-minutes an end was not shown on this one. The
tt figures of the 6 ps bench other than I-to-Q (0.145°) and the other three ends were not
run.

The nodes behind the drift were then read at slow, 125 °C on the schematic. The bench's
supply deck (band 1, A = 101, VCTRL held at 0.814 V) was run for 300 ns at 1.71 and
1.89 V with the VCO's internal nodes written, and a band run of bands 0 and 1 with a 300 ns
lead-in at 0.25 V. The following table gives each node's mean over the 8 ns window that
starts at each time, in the supply deck at 1.71 V started from the tank's .ic.

=============================  ==========  ==========  ==========  ==========
Node                           60 ns       100 ns      200 ns      290 ns
=============================  ==========  ==========  ==========  ==========
frequency (MHz)                3323.52     3326.90     3327.98     3328.35
upper gates less vhigh (mV)    11.75       2.17        0.40        0.37
lower gates less vlow (mV)     8.75        1.21        0.16        0.15
nbias less nref (mV)           2.25        1.89        1.22        0.82
swing (mV)                     845.9       846.5       842.3       839.4
tail (mV)                      464.3       465.7       467.3       467.9
tank common mode (mV)          1115.5      1116.5      1117.2      1117.7
vhigh (mV)                     1323.64     1323.75     1323.58     1323.49
vlow (mV)                      951.18      951.74      951.81      951.81
=============================  ==========  ==========  ==========  ==========

After 100 ns only the tail mirror's gate, behind its 40 kΩ and 4 pF filter, still moves.
It relaxes towards nref with a time constant of about 230 ns, and the swing, the tail and
the tank's common mode follow it. From 100 to 290 ns the frequency rises 1.45 MHz while the
mirror's gate falls 1.07 mV and the gates' lag 1.8 and 1.1 mV. The target filters thf and
tlf hold within 0.01 mV, and the on switch node of B0 within 0.7 mV, after 100 ns. Band 0's lead-in shows the same nodes: at 60 ns the gates lag 11.6 and 8.5 mV and
the mirror's gate sits 2.0 mV high, and the frequency at 0.25 V rises 1.1 MHz from 60 to
290 ns.

The mirror's offset comes from the start. The tank's .ic of VDD/2 ± 0.2 V held its common
mode 0.18 and 0.26 V below the operating point at 1.71 and 1.89 V, so the tail started at
207 and 276 mV and rose by 261 and 347 mV as the swing grew. The mirror's gate-drain
capacitance carried about 1 % of that rise onto the filtered gate, 2.6 and 3.0 mV, and the
unequal offsets at the two supplies moved pushing by 6.5 % from 100 to 200 ns. Started from
its operating point by the 0.2 pC differential kick of the other VCO decks, the tail rises
by 194 and 207 mV, the mirror's gate starts about 1.5 mV high at both supplies, and the
gates lag 3.7 against 11.8 mV at 60 ns. The following table gives the pushing that each
8 ns window reads, at slow, 125 °C in the same decks and at fast, -40 °C in the bench's
decks (band 11, A = 011, 0.950 V, 1.7955 and 1.9845 V), both schematic.

=========================  ==========  ==========  ==========  ==========  ==========
Window start (ns)          60          100         120         200         240
=========================  ==========  ==========  ==========  ==========  ==========
slow, 125, .ic (MHz/V)     -35.43      -30.51      -29.82      -28.53      -28.14
slow, 125, kick (MHz/V)    -26.87      -26.84      -26.76      -26.56      -26.48
fast, -40, kick (MHz/V)    -23.79      -23.20      -23.00      -22.44      -22.28
=========================  ==========  ==========  ==========  ==========  ==========

At fast, -40 °C the mirror's gate starts 1.39 and 1.48 mV high and relaxes over about
134 ns, and the frequency moves 0.66 and 0.90 MHz a mV at the two supplies, so pushing
there still moved 3.3 % from 100 to 200 ns with the kick.

The band run was then tried on bands 0, 1 and 3 alone at slow, 125 °C (A = 101, schematic,
plain and with twice the waits). Every later band is read after the previous band's
sweep, and band 0 after a plain hold. The following table gives each band's most local gain
in MHz/V, plainly and with twice the waits, for three starts of the run.

======================  ==================  ==================  ==================
Start                   band 0              band 1              band 3
======================  ==================  ==================  ==================
.ic                     343.6, 354.0        343.8, 349.7        334.1, 336.1
kick                    346.0, 355.8        345.3, 351.0        334.6, 336.5
kick and a sweep        353.7, 356.6        349.1, 351.0        335.2, 336.8
======================  ==================  ==================  ==================

With the sweep band 0 moves +0.8 % against +2.8 %, and every band's curve still tilts
with twice the waits, by about -2 MHz at 0.45 V and +0.5 to +2 MHz at 1.35 V. The least
local gains of these bands, at 1.30 to 1.35 V, read 64 to 79 MHz/V. Band 1's read 78.5
and 64.5 MHz/V in two runs that differ only in band 0's lead-in, because a change of 0.7 MHz
at the top grid point moves it by 14 MHz/V.

Every band and supply deck of the bench now starts the tank from its operating point with
the kick. The first band's 60 ns lead-in holds 14 ns, sweeps the band once up and down
unread and holds 10 ns before its read ramps, so that the band run and the other end's
run keep their length. The supply decks read after 200 ns instead of 100 ns.

``make vco-stretch`` was then run with these changes at slow, 125 °C and fast, -40 °C
(schematic, plain runs, two ngspice runs at once for each end and four in all, on a
machine that other runs shared). The following table gives each figure plainly and with
twice the waits, and its move.

==================  ==========  ==========  ==========  ==========  ==========  ==========
Figure              slow, 125   slow, 125   change      fast, -40   fast, -40   change
                    1 x         2 x                     1 x         2 x
==================  ==========  ==========  ==========  ==========  ==========  ==========
f_low_ghz           2.72608     2.72536     -0.03 %     2.99211     2.99172     -0.01 %
f_high_ghz          3.50451     3.50647     +0.06 %     3.71986     3.72475     +0.13 %
overlap_min_pct     79.761      79.930      +0.21 %     81.103      81.531      +0.53 %
hold_margin_mv      290.67      288.10      -0.88 %     117.72      123.50      +4.91 %
kvco_min_mhz_v      64.48       67.12       +4.09 %     138.32      135.22      -2.25 %
kvco_max_mhz_v      353.69      356.58      +0.82 %     308.13      312.92      +1.55 %
pushing_mhz_v       -23.064     -22.566     +2.16 %     -22.434     -21.939     +2.21 %
switch_node_min_v   1.2707      1.2776      +0.55 %     1.4280      1.4263      -0.12 %
iq_phase_deg        90.185      90.063      -0.13 %     90.061      90.024      -0.04 %
pm_deg              51.77       51.53       -0.47 %     57.79       57.59       -0.33 %
==================  ==========  ==========  ==========  ==========  ==========  ==========

Pushing moves +2.2 % at both ends against +10.1 and +7.3 %, the most gain +0.8 and +1.6 %
against +3.1 and +6.4 %, and the least gain at fast, -40 °C -2.3 % against +4.3 %. The kick
itself moved the plain figures. Pushing at slow, 125 °C read -23.06 MHz/V against
-26.60 MHz/V for the bench started from the .ic, and the most gain there moved from 343.8
to 353.7 MHz/V, now in band 0.

Two rows still miss the 3 % bound. At slow, 125 °C the least gain lies at 1.30 to 1.35 V
in every band, 64 to 76 MHz/V plainly, and moves by -2 to +10 MHz/V band by band with twice
the waits, while the curves tilt by about -1 to -2 MHz at 0.45 V. A 0.15 MHz change at one of the top two grid
points moves it by the 3 %, and the two moved ramps still part by up to 5.3 MHz there. At
fast, -40 °C the three hold margins each rise 5 to 7 mV with twice the waits (117.7 to
123.5 mV for 102.5 MHz in band 9), so the other end's curves at fast, 125 °C still rise
near the top of the window with longer ramps. Neither is the start's drift. Both rest on
the drag that the moved ramps leave at the top of the window, which the bench does not yet
take out. The other four ends were not run.

The plain bench took 19.19 and 21.12 CPU-minutes at slow, 125 °C and fast, -40 °C, against
19.78 and 20.18 for the bench before these changes, run half an hour earlier on the same shared
machine (python3 bench/vco.py --jobs 1). The supply runs took 156 and 171 s at slow,
125 °C against 94 and 79 s, and 187 and 164 s at fast, -40 °C against 94 and 78 s, while
the band run took 403 and 488 s against 583 and 606 s on the changing load. The longer
supply runs thus add 2.6 and 3.0 CPU-minutes at the two ends on this machine, more than the
1 CPU-minute aimed at, and the bench still does not meet 6 CPU-minutes an end.


1.8.1 CPU time of the VCO bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench was cut again against 8 CPU-minutes an end in the sign-off run, about 6 run
alone, with every row's figure held within 2 % of the bench before (3 mV for the hold
margin, 0.5° for I-to-Q). The other end's run now steps at 12 ps, and its periods are put
on the 6 ps scale as the band run's are. The VCO's own decks select KLU, which cut a 40 ns
piece of the other end's deck from 33.8 to 27.6 CPU-s (mean of two runs each, fast, -40 °C).
The pump's and the divider's decks stay without it. The bench runs one ngspice run at a
time unless ``--jobs 2`` is given.

Three attempts missed. The band run at 18 ps, put on the 6 ps scale, moved the most local
gain by +15.9 % and the least by -6.5 % at fast, -40 °C, and the largest gap between the
two ramps grew from 5.5 to 12.4 MHz, so the band run keeps 12 ps. The quadrature run at
24 ps took 2028 points where 1400 would have run at the limit, and about 1.5 times the CPU
time of the 12 ps run under a like load, so it keeps 12 ps. The tail-code staircase at
12 ps read code 1's detector margin at fast, 125 °C as -0.42 mV against +1.31 mV at 6 ps,
and the code that AMP holds moved from 2 to 3. That moved the most local gain there from
384.5 to 341.2 MHz/V and the hold margin from 334.2 to 190.5 mV, so the staircase keeps 6 ps.

The following table compares the bench before and now at fast, -40 °C, where the hold
margin is least, and at slow, 125 °C, where the local gain is least (python3 bench/vco.py
--jobs 1, schematic, each with an empty store of kept runs). Every other row's figure moved by 0.04 % or less, and
the chosen bands, the tail code and the lock point stayed.

==================  ==========  ==========  ==========  ==========
Figure              fast, -40   fast, -40   slow, 125   slow, 125
                    before      now         before      now
==================  ==========  ==========  ==========  ==========
hold_margin_mv      110.31      110.34      287.63      287.93
swing_hold_v        0.9343      0.9384      0.6595      0.6524
kvco_min_mhz_v      137.39      137.37      65.76       65.79
iq_err_deg          0.061       0.061       0.185       0.185
==================  ==========  ==========  ==========  ==========

The machine was shared with other runs at a load of 3 to 7 throughout, which raised the
CPU time of the same deck by up to about two times. Run side by side at fast, -40 °C, the
bench before took 17.06 CPU-minutes and the bench now 13.97 (-18 %): the other end's run
200.5 against 93.9 s, the band run 459.0 against 417.2 s, the quadrature 103.5 against
84.4 s and the two supply runs 167.4 against 148.9 s. The bench before took 10.31
CPU-minutes there when run alone earlier the same day, so the bench now would take about
8.4 alone, and the goal of 6 is missed. The band run at 12 ps holds half of what is left,
and its waits and ramps set the gain rows (section 1.8).

The following table gives the bench now at the six ends (python3 bench/vco.py --corner C
--temp T --jobs 1, schematic, one ngspice run at a time, each with an empty store of kept
runs, on the same shared machine). The tt, 125 °C end ran last, at a load of about 3, and the
others at 4 to 7. The most local gain at fast, 125 °C, 384.5 MHz/V, is over its row's limit.

==================  ==========  ==========  ==========  ==========  ==========  ==========
Figure              tt, -40     tt, 125     slow, -40   slow, 125   fast, -40   fast, 125
==================  ==========  ==========  ==========  ==========  ==========  ==========
f_low_ghz           2.8741      2.8407      2.7472      2.7261      2.9920      2.9472
f_high_ghz          3.6046      3.5682      3.5065      3.5010      3.7144      3.6732
overlap_min_pct     76.34       81.52       74.47       79.88       80.91       85.01
hold_margin_mv      315.2       353.4       435.6       287.9       110.3       334.2
kvco_min_mhz_v      120.9       75.5        116.0       65.8        137.4       107.4
kvco_max_mhz_v      265.2       334.0       253.5       343.8       292.9       384.5
pushing_abs_mhz_v   21.73       50.09       2.85        26.60       25.49       46.14
switch_node_min_v   1.317       1.338       1.235       1.269       1.429       1.476
iq_err_deg          0.435       0.076       0.283       0.185       0.061       0.042
pm_deg              59.39       55.84       60.38       51.90       57.84       53.61
amp_code            5           4           7           5           3           2
CPU-minutes         12.32       8.72        12.69       12.95       13.97       11.18
==================  ==========  ==========  ==========  ==========  ==========  ==========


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
- The ten-cycle run waited 130 to 150 ns for the drift to fall under 3 ppm/ns, about half
  of its simulated time. The drift that is left decays regularly: from one feedback period
  to the next the period changed by -319, -226, -157, -103, -72, -51 and -34 ppm at 60 to
  120 ns, a ratio of 0.67 to 0.74 a period (tt, loop bench). The run in lock now pauses
  first at 80 ns, once the gate references have settled, carries that decay on over the ten
  cycles and takes the mean of the expected periods as the reference's period. The lead-in
  ends once the last three changes fall regularly and the expected periods gather under
  5 ps (1 % of the step) against their mean. On the record of the 140 ns run, that period
  is 10.00217 ns chosen at 80 ns and 10.00186 ns at 140 ns, where the mean of the last four
  periods used before was 10.00259 ns. At tt the lead-in now ends at 80 ns with 3.4 ps
  gathered, and the ten cycles took 4.29 against 6.13 CPU-minutes (signoff sim, load 7 to
  8). The count error (0), the correction's sign (1) and the power (19.49 against 19.48 mW)
  held, the tenth cycle's phase error went from -45.8 to -43.1 ps and the model's agreement
  from 12.6 to 10.9 %, which also moved with the new tuning table. VCTRL's move over the
  ten cycles rose from 26.9 to 29.5 mV, and its cause was not looked into. At slow the
  lead-in ended at 90 ns with 4.5 ps gathered, and the ten cycles took 3.84 CPU-minutes
  with a count error of 0, a correction's sign of 1 and an agreement of 10.5 % (8.9 % in
  the whole run of a4e843f). Fast was not rerun. The whole loop (``make loop``) keeps the
  drift rule.
- The settling run and the ten cycles were to be cut to 3.5 CPU-minutes a corner with
  every figure within 5 % of the bench before. On a machine at a load of 4 to 7 (loop bench
  with ``--params`` from a model run, schematic) they took 1.82 and 9.87 CPU-minutes at tt
  and 1.86 and 8.95 at slow, the ten cycles' limit of 50 steps a cycle setting 99 % of
  their 32,000 steps. At 35 steps the ten cycles took 6.31 CPU-minutes at tt, but the
  model's agreement moved from 11.07 to 11.66 %. At 40 steps it moved to 11.46 % at tt and
  from 8.01 to 6.67 % at slow, where the lead-in ended at 100 against 90 ns. There every error
  of the ten rose by 0.5 to 6.7 ps, the mark of a reference period about 100 ppm off the
  free-running VCO's: the drift that the lead-in carries on at slow does not decay
  regularly (changes of -127, -94 and -180 ppm a period before 90 ns), so any change ahead
  of the step moves the agreement by a few ps. The ten cycles keep 50 steps a cycle and
  their lead-in, and end 1 ns after their eleventh reference edge in place of half a
  period. The settling run takes a 200 ps step limit in place of 50 ps, which halves its
  steps. The two runs then took 1.02 and 7.98 CPU-minutes at tt and 1.05 and 7.93 at slow,
  with every figure of the ten cycles unchanged, and stay above 3.5; a lead-in whose drift is
  read from a settled start, or a reference that follows the expected periods, is not
  built.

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

- The model's f(VCTRL) table took each ramped band's shape from its up ramp alone, while the
  VCO bench takes the mean of an up and a down ramp. The varactor gates lag VCTRL through
  their 5 kΩ, so an up ramp reads the frequency of a lower VCTRL, and the model read the
  gain up to 13 % high above 1.1 V and about 5 % low below 0.7 V (slow, 125 °C, band 4). The
  three ramped bands now run up over the grid and straight back down, as on the VCO bench,
  and the table takes the mean of both ways at each grid point. In one characterisation at
  tt (schematic divider, run alone) band 7's up ramp gave 262 and 259 MHz/V from 1.0 to
  1.2 V where both ways give 248 and 228, and the middle band's check fell from 0.66 to
  0.25 %. On the model bench (schematic, divider extracted) the check fell from 0.71 to
  0.27 % at tt and from 0.67 to 0.38 % at slow, the bandwidth at 100 MHz rose from 2.50 to
  2.61 MHz at tt, the least phase margin in the window went from 59.04° to 58.66° at tt and
  from 56.48° to 56.22° at slow, and the lock time from 13.90 to 13.53 µs at tt and from
  13.74 to 14.44 µs at slow. On the loop bench at tt the gain at the preset rose from 226.2
  to 237.4 MHz/V and the preset moved from 0.8930 to 0.8973 V, and the VCO started open
  there 158 ppm above 100 MHz, against 259 ppm below it before.
- The characterisation ran the VCO three times: a tail-code staircase, every band at VPIN
  after an 80 ns lead-in, and the ramps after a settling ramp. It now runs once, in an
  ngspice session paused after the staircase for AMP's code and after the band walk for the
  middle band to ramp. Outside the band walk a switch in the bench shorts the filter's zero
  resistor and another lifts C2 off VCTRL, so that the ramps' current is the varactors'
  alone. The three down ramps that the mean needs cost about what the two start-ups saved.
  The model bench took 4.21 and 4.08 CPU-minutes at tt and slow against 4.43 and 4.31
  before (signoff sim on a machine at a load of 7 to 8), so the 2.5 CPU-minute target is
  missed. With 20 ns ramps the session took 142 against 183 CPU-s, but the gain in the
  window moved by up to 7 % and the capacitance on VCTRL by up to 3.5 % against 30 ns ramps
  (tt, schematic divider), so the ramps stay at 30 ns.
- The first session began its band walk in AMP's bank right after the staircase. That band
  still crept up by 40 ppm/ns 40 ns after AMP's code took over and read 0.07 % low, and
  band 0 after it read 0.19 % low, 10 ns after the MSB's eight cells turned off (tt, model
  bench). The walk now starts with band 0 as the staircase ends and ends in AMP's bank, as
  the separate band run did. The bands then read 0.066 % (band 0, the first) to 0.000 %
  (band 15) below the separate run's, at VCTRL within 0.5 mV, so the frequency still
  creeps after the staircase, by 1 to 4 mV of VCTRL at the lock points.
- The session's staircase first ran behind the filter, as the band walk does. At slow code
  4's detector margin is within 0.2 mV of zero (-0.12 mV on the bare source, +0.10 mV behind
  the filter), so AMP's code moved from 6 to 5, the swing from 0.890 to 0.785 V and the
  least phase margin in the window from 56.48° to 55.21° (loop bench at slow). The
  staircase and the ramps now have VCTRL on the bare source, and the model bench at slow
  holds code 6 again. The loop bench runs at tt and slow quoted in section 2.3 had the
  staircase behind the filter (code 4 at tt either way).
- The spur bench's VCO run read each band of lock twice before its VCTRL step and twice
  after it, over 4 ns each. It now reads 3 ns each (nine edges at 3.1 to 3.3 GHz) and once
  after the step, which shortens the run by 21 ns. Without mismatch the spur moved from
  -63.63 to -63.73 dBc at tt and from -60.68 to -60.76 dBc at slow, and the gains by 0.9
  to 1.3 %. A run took 1.86 and 1.93 CPU-minutes at tt and slow against 2.27 and 2.26, and
  a mismatch sample at tt 1.62 to 2.13 against 1.93 to 2.60 (signoff sim, load 7 to 8), with
  the worst sample at -61.97 against -61.90 dBc. The run misses its 1.5 CPU-minute target.
  The staircase to AMP's code, the bank's ends and the two 20 ns waits at each band of lock,
  which the bank's and the gates' settling set, leave about 200 ns of the VCO with its loads
  (0.3 to 0.4 CPU-s a ns), and the six lock decks about 0.6 CPU-minutes.
- The spur bench's lag search was first made to go on in the same ngspice run at each new
  lag, to save the lead-in period and a start of ngspice for each lag. The filter still held
  part of the last lag's charge, so a reading after a change carried about 16 % of the last
  reading's charge a period (tt sample 2 at 102.5 MHz, -0.39 fC where a run of its own read
  near zero). The secant then took a slope of 40 µA where the pump gives 270 µA, the search
  took five readings and more, and it ran past the run's last pause. Each lag has a run of
  its own again.
- The spur bench was cut for a goal of 1.3 CPU-minutes a corner and 1.0 a mismatch sample.
  The VCO run now steps 8 ps with its frequencies scaled to 6 ps, the lock decks step 10 ps,
  and later lag searches start from the change in VCTRL. A mismatch sample was also cut to
  the 100 and 102.5 MHz lock points, which was taken back, because it left a lock point of
  the row out. Every spur figure at tt, slow and tt sample 1 stayed within 0.05 dB, and
  the gains, VCTRL and ripple within 0.9 % (signoff sim). Paired with the bench before on a
  machine that other work loaded, a run took 0.60 to 0.89 of its CPU time at tt and 0.53 to
  0.79 in sample 1 (at two lock points), and by Newton iterations about 0.72 and 0.55. From the 2.0 to 2.7
  CPU-minutes of the last sign-off run that gives about 1.5 a corner and 1.1 to 1.5 a sample,
  which misses the goal. The VCO run holds most of what is left: its step saves only 15 % of
  the iterations, and its two 20 ns waits at each band of lock set the gain. Read from the
  tt run's record, the readings before the step taken 3 ns sooner moved the gains by 0.1 to
  1.7 %.

3.3 Flow
--------

- At 40 % core utilisation the logic's die was 43,291 µm². At 55 % and a placement density
  of 0.70 it was 31,588 µm², with every flow row still met.
- With clkbuf_16 free to the clock tree builder the logic took 3.96 mW at tt. The tree is
  now built from clkbuf_4 and clkbuf_8; the logic then took 3.58 mW. This is still far
  above the 0.5 mW budget, because 350 flip-flops are clocked every cycle and their clock
  pins alone take about 1.6 mW. Clock gates on the registers that hold still in lock are not built.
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
- The bench was to be cut to 4 CPU-minutes a corner. Its deck's limit of 40 steps a cycle
  set 98 % of its 26,000 steps. At 30 steps a cycle in every deck the held tail code at
  slow moved from 6 to 5, so the amplitude sweep keeps 40 steps. With the band decks and
  the deck at 30 the deck's steps fell by a quarter and the flag and shortest pulse moved
  by under 0.01 periods and 0.4 ps at tt and slow, but the bench took 8.29 and 8.02 against
  9.31 and 9.74 CPU-minutes (lor bench, a machine at a load of 4 to 7, schematic). The
  deck's 175 to 195 ns are set by the logic's four
  disarmed reference cycles, the flag and the handover, and the VCO runs at 3.2 GHz to the
  end. The bench stays above 4 CPU-minutes.
- At slow the bench's lock point sits 0.10 V below the loop bench's (0.751 against
  0.853 V, band 4), and the feedback edge is 342 ps late at the stop. REF's toggle then
  changes twice between two feedback edges and the flag comes 4.14 feedback periods after
  the missing edge, against 6.11 at tt. The cause in the lock point's decks is not found.
