# pitquad

pitquad is a 1.6 GHz quadrature clock PLL for the LPDDR4-3200 memory PHY of an accelerator
SoC, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. Its I phase clocks DQS and its Q phase, 90°
later, centres DQ at 3.2 Gb/s. It is an integer-N charge-pump PLL (N = 32, 100 MHz reference)
with an LC oscillator at 3.2 GHz and a source-coupled-logic (SCL) quadrature divide-by-2 whose
PMOS loads are switched by the clock. Every analog block is a hand-written SPICE subcircuit
on the kit's devices, and the control logic is synthesisable SystemVerilog with a
real-number model of every block around it. The divider and its bias are drawn in Magic from
the kit's device generators, and every bench simulates their extraction.

## 1. Block diagram

The diagram shows the signal path at lock and the control logic that starts, calibrates and
watches it.

```
REF ─► PFD ─UP,DN─► CP ─► LPF ─VCTRL─► VCO ─3.2 GHz─► SCL ÷2 ─I─► CML→CMOS ─┬─► TSPC ÷16 ─► FB ─► PFD, logic
        ▲ FB         ▲ PUMP_EN, PIN    ▲ B[3:0], A[2:0] └─Q─► CML→CMOS ─┐    │   (dummies of its clock input
        │            │                 │                                 ▼    ▼    on the other three lines)
BYP ────┼────────────┼─────────────────┼─────────────────────────► glitch-free switch ─► 4 buffers ─► IP IN QP QN
        │            │                 │                                 ▲ SEL, STOP               (200 fF each)
      pitquad_ctrl (rtl/) on REF, FB and BYP: sequencer, amplitude and band search, counter, lock,
      loss of reference, frequency monitor, registers
bias: beta multiplier, VPIN and the pump's reference ─► every block; the VCO has its own tail and varactor references
```

## 2. Results

The following table gives the figures of the locked rows and of the project's own rows at
each corner, with the source of each figure. Every figure was printed by one run of
`signoff run signoff/pitquad.toml` through `.ci/run` on a clean clone, on commit 7aeaba6 (the release differs from it only in documents and in the pending list's wording). Schematic
means transistors with junction areas and estimated wire loads, and no layout. Model means
the real-number models fitted to block simulations that the same bench made at that corner.
The VCO bench's figures are the worse of the two temperature ends of each corner.

| Figure | tt | slow | fast | Limit | Source | Row |
|---|---|---|---|---|---|---|
| Lowest frequency in the window (GHz) | 2.839 | 2.691 | 2.971 | at most 3.12 | schematic | bank_low |
| Highest frequency in the window (GHz) | 3.484 | 3.371 | 3.571 | at least 3.28 | schematic | bank_high |
| Least adjacent-band overlap (%) | 78.5 | 76.4 | 79.2 | at least 30 | schematic | bank_overlap |
| Hold margin, band held across temperature (mV) | 112 | 217 | 43 | at least 0 | schematic | bank_hold |
| Least local KVCO in the window (MHz/V) | 119 | 93 | 110 | at least 100 | schematic | vco_kvco_min |
| Most local KVCO in the window (MHz/V) | 278 | 463 | 290 | at most 300 | schematic | vco_kvco_max |
| Supply pushing at lock, magnitude (MHz/V) | 104 | 107 | 110 | at most 100 | schematic | vco_pushing |
| I-to-Q error at the converters (°) | 0.28 | 0.07 | 0.01 | at most 1 | schematic | vco_iq |
| Lowest off bank switch node (V) | 1.33 | 1.25 | 1.41 | at least -0.1 | schematic | vco_switch_node |
| Swing with the held code, other temperature end (V) | 0.79 | 0.81 | 0.90 |  | schematic |  |
| Phase margin, worst lock point (°) | 57.1 | 55.6 | 56.4 | at least 55 | model | phase_margin |
| Least phase margin over the window (°) | 56.8 | 55.5 | 53.8 | at least 55 | model | phase_margin_window |
| Bandwidth at 100 MHz (MHz) | 2.16 | 2.26 | 2.47 |  | model |  |
| Lock from reset, band search included, worst reference (µs) | 14.5 | 14.2 | 14.0 | at most 20 | model | lock_time |
| Frequency monitor self-test errors | 0 | 0 | 0 | 0 | model | fmon_selftest |
| Frequency error, last 20 reference periods (ppm) | 47.1 | 68.7 | 44.2 | at most 100 | schematic | lock_tt, lock_corners |
| Settling from 500 ps to within 10 ps (ns) | 1060 | 1260 | 850 |  | schematic |  |
| Static phase error (ps) | -0.9 | -27.8 | 6.2 |  | schematic |  |
| Model against transistors after the step (% of the step) | 24.8 | 25.6 | 32.3 | at most 20 | model and schematic | model_agreement |
| Power, four 200 fF loads, logic not included (mW) | 19.3 | 18.3 | 20.2 | at most 36 at tt | schematic | power |
| Run time of the transistor deck, one thread (min) | 26.7 | 25.7 | 19.3 |  |  |  |
| Switch, clocks at rest: STOP to the first BYP edge on OIP (ns) | 13.5 | 13.6 | 13.4 | at most 25 | schematic | stop_bypass |
| Logic bench failures / cases / unknown outputs after reset | 0 / 25 / 0 | – | – | 0 / at least 5 / 0 | model | logic_bench, logic_cases, logic_reset |

The rows bank_low, bank_high, bank_overlap, bank_hold, phase_margin, lock_time,
fmon_selftest, lock_tt, lock_corners, power, logic_bench, logic_cases and logic_reset are
met, and so are the project's own rows vco_iq, vco_switch_node and the three rows of the
switch with its clocks at rest. The rows model_agreement, vco_kvco_min, vco_kvco_max,
vco_pushing and phase_margin_window are missed after one attempt each, and stand in
`signoff/pending` with their figures and causes. The drawn divider, the spur and noise
benches, the loss-of-reference bench on transistors and the logic's flow are not built yet,
so div_low, div_high, ref_spur, jitter, lor_flag, lor_pulse and the flow rows are pending
too. Of the three planted faults, a bank cell group wired to the wrong bit and lock asserted on
the count alone were caught in that run by bank_overlap and logic_bench. The third, the
filter's zero resistor drawn at a third of its length, pushed the model's lock run out of its
fitted range, which stopped the model bench instead of failing phase_margin, so the run ended
on `SIGNOFF FAIL` in its fault check. That resistor is now drawn at 28 µm for 51 µm in the
fault, and the model bench run by hand on a patched copy gives a phase margin of 51.7° at tt,
56.5° at slow and 47.7° at fast, with every run complete, so phase_margin fails as it must.

The whole `.ci/run` took 75 minutes on this machine's 8 cores, with up to eight benches side by
side. The VCO bench now reads the oscillator after a
200 ns settling run, because the varactor gates' reference recovers over about 0.2 µs after the
swing builds, and it takes 8 to 18 minutes a corner and temperature end, so the run with its
faults needs about 350 CPU-minutes and would take longer than CI's 120 minutes on 2 cores (`ci-time` on
the pending list). Each transistor deck (19 to 27 minutes) is under the 30 minutes a corner
that would call for the specification's two-run form.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. With the filter fault
redrawn, this release should end on `SIGNOFF OPEN`, because the rows and parts in
`signoff/pending` are not yet met or built; the full run has not been repeated on it.

## 3. Tools and set-up

The project needs these tools on the machine: `signoff` (the sign-off command, which runs
every bench at every corner, checks the drawn divider's DRC, LVS and extraction, and judges
each figure against the specification's limits), ngspice 45 with XSPICE, the SKY130 kit
under `$PDK_ROOT`, Magic, Netgen and KLayout with its Python module (`$PYTHON_EXE`),
Verilator 5, Icarus Verilog, GNU make and Python 3.11. The Python packages are pinned in
`requirements.txt`.

Two commands do the whole set-up and run on a fresh machine:

| Command | What it does |
|---|---|
| `make` | The main job: the typical-corner closed loop with its lock plot (`doc/plots/lock_tt.png`), the VCO tuning curves of the three corners (`doc/plots/tuning_*.png`), the phase noise by source at tt (`doc/plots/phase_noise_tt.png`) and the divider's layout (`doc/plots/layout_div2.png`) |
| `make check` | The tests: pytest on the measurement code and the models, `make layout`, `signoff run signoff/div2.toml` and `signoff run signoff/pitquad.toml`, and the pending list |

`bash .ci/run` installs the Python packages and runs `make check`.

## 4. Sources

The following table lists where each part of the design is kept.

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file: `bias`, `coil`, `capbank`, `vco`, `ampdet`, `scl_latch`, `div2`, `cml2cmos`, `tspc_div16`, `tspc_dummy`, `pfd`, `cp`, `lpf`, `clksw`, `outbuf`, and the top level `pitquad` |
| `spice/behavioural/` | Behavioural models of the same ports, used to close the loop before each block was swapped for transistors |
| `rtl/` | The control logic `pitquad_ctrl`, one module a file |
| `model/` | Real-number models of every block, the plant top, the model testbench and its Verilator build (`model/build.sh`), the parameter fit (`fit.py`) and the linear loop (`loop.py`) |
| `bench/loop.py` | The model and loop benches: characterisation at the corner (`bench/characterise.py`), the model's margins, lock time and self-test, then the whole transistor deck from a 500 ps phase error and its comparison with the model |
| `bench/vco.py` | The VCO bench: every band over the control window at both temperature ends, hold margin, local gain, pushing, switch nodes, swing and quadrature with the top level's loads |
| `layout/div2.tcl` | The Magic script that draws the divider and its bias from the kit's device generators (`make layout`), and `layout/plot.py`, which draws its plot |
| `bench/div.py` | The divider bench: range, I-to-Q phase and the loads' source-gate voltage of the extracted divider at the corner's VCO swing, with the top level's loads |
| `bench/spur.py` | The spur bench: the VCO's gain at the corner, then the PFD into the real pump and filter at each lock point |
| `bench/noise.py`, `model/noise.py` | The jitter budget: .noise of the pump, filter and VCO, the VCO's impulse sensitivity from charge kicks, and the loop's shaping |
| `bench/div2_alone.sp` | The drawn divider's own bench in `signoff/div2.toml` |
| `bench/logic/` | The logic bench (Verilator, closed around the models) and the reset test (Icarus) |
| `bench/switch_stopped.sp` | The switch bench: handover to the bypass clock with the PLL clocks at rest |
| `bench/deck.py`, `bench/oscillator.py`, `bench/measure.py` | Deck building shared by every command bench, the oscillator's sweeps, and the waveform measurements |
| `bench/blocks/` | The design testbenches of each block, run with `bench/run_deck.py` |
| `tests/` | pytest on every measurement and the models, `tests/cases/model_tt.params` (the typical corner's parameters, written by `model/fit.py`), and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations of the PLL and of the drawn divider, the locked limits and the pending list |
| `doc/` | The datasheet, the control logic, the design review findings and the design failures |
| `doc/plots/` | Lock transient at tt, tuning curves at three corners, phase noise by source at tt and the divider's layout, made by `make` |
