# pitquad

pitquad is a 1.6 GHz quadrature clock PLL for the LPDDR4-3200 memory PHY of an accelerator
SoC, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. Its I phase clocks DQS and its Q phase, 90°
later, centres DQ at 3.2 Gb/s. It is an integer-N charge-pump PLL (N = 32, 100 MHz reference)
with an LC oscillator at 3.2 GHz and a source-coupled-logic (SCL) quadrature divide-by-2 whose
PMOS loads are switched by the clock. Every analog block is a hand-written SPICE subcircuit
on the kit's devices, and the control logic is synthesisable SystemVerilog with a
real-number model of every block around it.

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
`signoff run signoff/pitquad.toml` through `.ci/run` on a clean clone, SOURCE_RUN. Schematic
means transistors with junction areas and estimated wire loads, and no layout. Model means
the real-number models fitted to block simulations that the same bench made at that corner.
The VCO bench's figures are the worse of the two temperature ends of each corner.

RESULTS_TABLE

ROWS_TEXT

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. This release ends on
`SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are not yet met or built.

## 3. Tools and set-up

The project needs these tools on the machine: `signoff` (the sign-off command, which runs
every bench at every corner and judges each figure against the specification's limits),
ngspice 45 with XSPICE, the SKY130 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog,
GNU make and Python 3.11. The Python packages are pinned in `requirements.txt`.

Two commands do the whole set-up and run on a fresh machine:

| Command | What it does |
|---|---|
| `make` | The main job: the typical-corner closed loop with its lock plot (`doc/plots/lock_tt.png`), and the VCO tuning curves of the three corners (`doc/plots/tuning_*.png`) |
| `make check` | The tests: pytest on the measurement code and the models, `signoff run signoff/pitquad.toml`, and the pending list |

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
| `bench/logic/` | The logic bench (Verilator, closed around the models) and the reset test (Icarus) |
| `bench/switch_stopped.sp` | The switch bench: handover to the bypass clock with the PLL clocks at rest |
| `bench/deck.py`, `bench/oscillator.py`, `bench/measure.py` | Deck building shared by every command bench, the oscillator's sweeps, and the waveform measurements |
| `bench/blocks/` | The design testbenches of each block, run with `bench/run_deck.py` |
| `tests/` | pytest on every measurement and the models, `tests/cases/model_tt.params` (the typical corner's parameters, written by `model/fit.py`), and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The datasheet, the control logic, the design review findings and the design failures |
| `doc/plots/` | Lock transient at tt and tuning curves at three corners, made by `make` from the schematic |
