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
`.ci/run` on a clean clone of commit 60720c3, which ran `signoff run signoff/div2.toml` and
`signoff run signoff/pitquad.toml`. Schematic means transistors with junction areas and
estimated wire loads. Divider extracted means that the divider and its bias are the netlist
that Magic extracts from the GDS of `layout/div2.tcl`, and every other block is schematic.
Model means the real-number models fitted to block simulations that the same bench made at
that corner. Logic in Icarus means the control logic's RTL running in ngspice's `d_cosim`.
Routed logic means the logic after the stock OpenROAD flow, timed at the kit's slow and fast
Liberty corners. The VCO bench's figures are the worse of the two temperature ends of each
corner.

| Figure | tt | slow | fast | Limit | Source | Row |
|---|---|---|---|---|---|---|
| Lowest frequency in the window (GHz) | 2.838 | 2.692 | 2.966 | at most 3.12 | schematic, divider extracted | bank_low |
| Highest frequency in the window (GHz) | 3.479 | 3.371 | 3.562 | at least 3.28 | schematic, divider extracted | bank_high |
| Least adjacent-band overlap (%) | 78.5 | 76.4 | 79.2 | at least 30 | schematic, divider extracted | bank_overlap |
| Hold margin, band held across temperature (mV) | 91 | 218 | 2 | at least 0 | schematic, divider extracted | bank_hold |
| Least local KVCO in the window (MHz/V) | 118 | 98 | 109 | at least 100 | schematic, divider extracted | vco_kvco_min |
| Most local KVCO in the window (MHz/V) | 276 | 435 | 287 | at most 300 | schematic, divider extracted | vco_kvco_max |
| Supply pushing at lock, magnitude (MHz/V) | 106 | 106 | 116 | at most 100 | schematic, divider extracted | vco_pushing |
| I-to-Q error at the converters, VCO bench (°) | 0.26 | 0.09 | 0.21 | at most 1 | schematic, divider extracted | vco_iq |
| Lowest off bank switch node (V) | 1.32 | 1.25 | 1.41 | at least -0.1 | schematic, divider extracted | vco_switch_node |
| Swing with the held code, other temperature end (V) | 0.80 | 0.83 | 0.92 |  | schematic, divider extracted |  |
| Divider area, bounding box (µm²) | 9272 | – | – | at most 15000 | layout | div2_area |
| Divider alone at 3.2 GHz, ratio | 2.0000 | 2.0000 | 2.0001 | 1.99 to 2.01 | extraction | div2_ratio (own) |
| Divider alone at 3.2 GHz, I-to-Q phase (°) | 90.47 | 90.12 | 90.93 | 87 to 93 | extraction | div2_iq_phase (own) |
| Divider range, lowest input frequency (GHz) | 0.731 | 0.544 | 1.231 | at most 2.8 | divider extracted | div_low |
| Divider range, highest input frequency (GHz) | 7.200 | 6.184 | 4.184 | at least 3.6 | divider extracted | div_high |
| I-to-Q phase at the converters, divider bench (°) | 90.25 | 90.10 | 90.01 |  | divider extracted |  |
| Quadrature error, worst of 10 mismatch samples (°) | 5.34 | – | – | at most 3 | divider extracted | quad_error (stretch) |
| Reference spur at I, worst of 10 mismatch samples (dBc) | -66.7 | – | – | at most -42 | schematic, divider extracted | ref_spur |
| Jitter of I, 10 kHz to 50 MHz (ps rms) | 0.831 | 1.008 | 0.774 | at most 1.5 | estimate: schematic .noise and ISF, model loop | jitter, jitter_stretch (1.2) |
| Phase margin, worst lock point (°) | 58.1 | 56.6 | 58.1 | at least 55 | model | phase_margin |
| Least phase margin over the window (°) | 58.0 | 56.3 | 56.9 | at least 55 | model | phase_margin_window |
| Bandwidth at 100 MHz (MHz) | 2.40 | 2.22 | 2.45 |  | model |  |
| Lock from reset, band search included, worst reference (µs) | 14.0 | 14.3 | 14.1 | at most 20 | model | lock_time |
| Frequency monitor self-test errors | 0 | 0 | 0 | at most 0 | model | fmon_selftest |
| Frequency error, last 20 reference periods (ppm) | 18.0 | 18.1 | 9.8 | at most 100 | schematic, divider extracted | lock_tt, lock_corners |
| Settling from 500 ps to within 10 ps (ns) | 940 | 1140 | 620 |  | schematic, divider extracted |  |
| Static phase error (ps) | 2.8 | -6.3 | 12.7 |  | schematic, divider extracted |  |
| Model against transistors after the step (% of the step) | 17.3 | 11.0 | 8.6 | at most 20 | model and schematic, divider extracted | model_agreement |
| Power of the analog blocks, four 200 fF loads (mW) | 18.8 | 18.3 | 20.3 | at most 36 | schematic, divider extracted | power (tt) |
| Run time of the transistor deck, one thread (min) | 32.7 | 34.9 | 32.3 |  |  |  |
| Loss of reference: first missing REF edge to the flag (FB periods) | 6.11 | 6.10 | – | at most 8 | schematic, divider extracted, logic in Icarus | lor_flag |
| Loss of reference: first missing REF edge to SEL (FB periods) | 8.54 | 8.51 | – |  | schematic, divider extracted, logic in Icarus |  |
| Loss of reference: shortest I phase through the handover (ps) | 299 | 298 | – | at least 270 | schematic, divider extracted, logic in Icarus | lor_pulse |
| Switch, clocks at rest: STOP to the first BYP edge on OIP (ns) | 13.5 | 13.6 | 13.4 | at most 25 | schematic | stop_bypass |
| Switch, first high phase of BYP on OIP (ns) | 4.99 | 4.99 | 5.00 | at least 4.5 | schematic | stop_bypass_phase |
| Logic flow: router and antenna violations | 0 | – | – | at most 0 | routed logic | flow_routed |
| Logic flow: worst setup slack, slow and fast Liberty, 5 % derate (ns) | 0.508 | – | – | at least 0 | routed logic | flow_setup |
| Logic flow: worst hold slack, slow and fast Liberty, 5 % derate (ns) | 0.116 | – | – | at least 0 | routed logic | flow_hold |
| Logic bench failures / cases / unknown outputs after reset | 0 / 25 / 0 | – | – | 0 / at least 5 / 0 | model | logic_bench, logic_cases, logic_reset |

The rows bank_low, bank_high, bank_overlap, bank_hold, div2_area, div_low, div_high,
ref_spur, jitter, phase_margin, phase_margin_window, lock_time, fmon_selftest, lock_tt,
lock_corners, model_agreement, power, flow_routed, flow_setup, flow_hold, logic_bench,
logic_cases and logic_reset are met, and so are the project's own rows. The logic adds
3.58 mW at tt (OpenSTA on the routed netlist, every clock at 100 MHz, input activity 0.1),
so the PLL takes about 22.4 mW against 36 mW. Of the stretch rows, jitter_stretch is met and
quad_error is missed, mostly through the CML-to-CMOS converters' delay under mismatch.
lor_flag and lor_pulse are met at tt and slow, but at fast the loss-of-reference bench's
first deck with the logic in `d_cosim` did not finish within its time-out and gave no figure.
vco_kvco_min, vco_kvco_max and vco_pushing are missed after three recorded attempts each.
These five rows stand in `signoff/pending` with their figures and causes. Every planted
fault was caught in that run: a bank cell group wired to the wrong bit by bank_overlap, lock
asserted on the count alone by logic_bench, the filter's zero resistor drawn at 28 µm by
phase_margin, and the divider's load coupling MIM wired to the other clock phase by the
divider's LVS.

The whole `.ci/run` on 60720c3 took 123 minutes on this machine's 8 cores: 97 for the spec
check, with up to eight benches side by side, and 26 for the three faults. The VCO bench
(about 20 minutes a corner and temperature end), the transistor loop (33 to 35 minutes of
settling run and deck after 11 of characterisation) and the loss-of-reference bench at fast,
which ran to its 60-minute time-out, were the longest runs. That is over CI's 120 minutes,
and a machine of 2 cores would take far longer (`ci-time` on the pending list). With the
bench's time-out at 35 minutes the spec check should end with the transistor loops, about
ten minutes sooner, which still leaves the run close to 120 minutes here. Each transistor
deck is over 30 minutes a corner when three run side by side with other benches, the case
for the specification's two-run form, which is not built.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The drawn divider's own
run, `signoff run signoff/div2.toml`, ended on `SIGNOFF PASS`: DRC clean in the KLayout deck
and in Magic's full rules, LVS matched, 9272 µm² against the specification's 15000 µm², and
its planted fault caught by LVS. The run of `signoff/pitquad.toml` on 60720c3 ended on
`SIGNOFF FAIL`, because the loss-of-reference rows gave no value at fast and were not yet on
the pending list. They are on it now, with the bench's time-out cut from 60 to 35 minutes,
so the release is expected to end on `SIGNOFF OPEN`. That has not been shown by a full run.

## 3. Tools and set-up

The project needs these tools on the machine: `signoff` (the sign-off command, which runs
every bench at every corner, checks the drawn divider's DRC, LVS and extraction, and judges
each figure against the specification's limits), ngspice 45 with XSPICE, the SKY130 kit
under `$PDK_ROOT`, Magic, Netgen and KLayout with its Python module (`$PYTHON_EXE`),
Verilator 5, Icarus Verilog with ngspice's `d_cosim` library for it, Yosys, OpenROAD and the
OpenROAD flow scripts under `$FLOW_HOME`, GNU make and Python 3.11. The Python packages are pinned in
`requirements.txt`.

Two commands do the whole set-up and run on a fresh machine:

| Command | What it does |
|---|---|
| `make` | The main job: the whole transistor loop at tt with the logic acting, and its lock plot (`doc/plots/lock_tt.png`), the VCO tuning curves of the three corners (`doc/plots/tuning_*.png`), the phase noise by source at tt (`doc/plots/phase_noise_tt.png`) and the divider's layout (`doc/plots/layout_div2.png`) |
| `make check` | The tests: pytest on the measurement code and the models, `make layout`, `signoff run signoff/div2.toml` and `signoff run signoff/pitquad.toml`, and the pending list |

`bash .ci/run` installs the Python packages and runs `make check`. Three more targets run
outside CI: `make layout` draws the divider (which `make check` also does), `make flow`
takes the logic through the OpenROAD flow into `build/flow`, and `make crossings` runs each
block's design testbench at the crossings of the ranges and writes the crossings document.

## 4. Sources

The following table lists where each part of the design is kept.

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file: `bias`, `coil`, `capbank`, `vco`, `ampdet`, `scl_latch`, `div2`, `cml2cmos`, `tspc_div16`, `tspc_dummy`, `pfd`, `cp`, `lpf`, `clksw`, `outbuf`, and the top level `pitquad` |
| `spice/behavioural/` | Behavioural models of the same ports, used to close the loop before each block was swapped for transistors |
| `rtl/` | The control logic `pitquad_ctrl`, one module a file |
| `model/` | Real-number models of every block, the plant top, the model testbench and its Verilator build (`model/build.sh`), the parameter fit (`fit.py`) and the linear loop (`loop.py`) |
| `bench/loop.py` | The model and loop benches: characterisation at the corner (`bench/characterise.py`), the model's margins, lock time and self-test, then the two runs with the logic in `d_cosim` (the settling run with the fitted oscillator and dividers, and ten cycles of the whole transistor top level from a 500 ps phase error, compared with the model); `whole` runs the whole transistor loop with the logic until it settles (`make loop`) |
| `bench/vco.py` | The VCO bench: every band ramped up and down over the control window in one run a temperature end, the chosen bands at the other end, hold margin, local gain, pushing from one run at each supply, switch nodes, swing and quadrature with the top level's loads |
| `layout/div2.tcl` | The Magic script that draws the divider and its bias from the kit's device generators (`make layout`), and `layout/plot.py`, which draws its plot |
| `bench/div.py` | The divider bench: range, I-to-Q phase and the loads' source-gate voltage of the extracted divider at the corner's VCO swing, with the top level's loads |
| `bench/spur.py` | The spur bench: the VCO's gain at the corner, then the PFD into the real pump and filter at each lock point |
| `bench/noise.py`, `model/noise.py` | The jitter budget: .noise of the pump, filter and VCO, the VCO's impulse sensitivity from charge kicks, and the loop's shaping |
| `bench/lor.py`, `bench/cosim.py` | The loss-of-reference bench: the whole top level on transistors with the logic's RTL in Icarus through `d_cosim` (shell in `bench/logic/cosim_shell.sv`), started in lock, then the reference stopped |
| `flow/` | The logic through the stock OpenROAD flow on sky130hd (`flow/run.sh`, `make flow`), and `bench/flow.py`, which reads its violations, slack at the slow and fast Liberty corners, area and power |
| `bench/crossings.py` | `make crossings`: each block's design testbench at the crossings of the ranges, outside CI, which writes the crossings document |
| `bench/div2_alone.sp` | The drawn divider's own bench in `signoff/div2.toml` |
| `bench/logic/` | The logic bench (Verilator, closed around the models) and the reset test (Icarus) |
| `bench/switch_stopped.sp` | The switch bench: handover to the bypass clock with the PLL clocks at rest |
| `bench/deck.py`, `bench/oscillator.py`, `bench/measure.py` | Deck building shared by every command bench, the oscillator's sweeps, and the waveform measurements |
| `bench/blocks/` | The design testbenches of each block, run with `bench/run_deck.py`, and the VCO reference decks (`vco_refs.py`: settling, drift over temperature with nodes held, pushing) |
| `tests/` | pytest on every measurement and the models, `tests/cases/model_tt.params` (the typical corner's parameters, written by `model/fit.py`), and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations of the PLL and of the drawn divider, the locked limits and the pending list |
| `doc/` | The datasheet, the control logic, the crossings of the ranges (generated), the design review findings and the design failures; `doc/results.py` and `doc/runtimes.py` write the results and run-time tables from a sign-off run |
| `doc/plots/` | Lock transient at tt, tuning curves at three corners, phase noise by source at tt and the divider's layout, made by `make` |
