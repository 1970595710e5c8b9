# pitquad

pitquad is a 1.6 GHz quadrature clock PLL for the LPDDR4-3200 memory PHY of an accelerator
SoC, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. Its I phase clocks DQS and its Q phase, 90°
later, centres DQ at 3.2 Gb/s. It is an integer-N charge-pump PLL (N = 32, 100 MHz reference)
with an LC oscillator at 3.2 GHz and a source-coupled-logic (SCL) quadrature divide-by-2 whose
PMOS loads are switched by the clock. Every analog block is a hand-written SPICE subcircuit
on the kit's devices.

## 1. Block diagram

The diagram shows the signal path at lock. The logic that will drive the control inputs
is not built yet, so in this release the codes and enables are tied to the rails.

```
REF ─► PFD ─UP,DN─► CP ─► LPF ─VCTRL─► VCO ─3.2 GHz─► SCL ÷2 ─I─► CML→CMOS ─┬─► TSPC ÷16 ─► FB ─► PFD
        ▲ FB         ▲ EN, PIN         ▲ B[3:0], A[2:0]  └─Q─► CML→CMOS ─┐    │
                                                                         ▼    ▼
BYP ───────────────────────────────────────────────────────────► glitch-free switch ─► 4 buffers ─► IP IN QP QN
                                                                         ▲ SEL, STOP                (200 fF each)
bias: beta multiplier, VPIN and the pump's reference (VPIN-derived, across the filter's resistor type) ─► every block
```

## 2. Results

The following table gives the figures of the closed loop and of its characterisation. Every
figure is from the schematic (transistors with junction areas and estimated wire loads, no
layout), printed by the loop bench `loop` in one run of `signoff run signoff/pitquad.toml`
on a clean clone, at the corner named.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Corner | tt, 1.8 V, 25 °C | ss, 1.71 V, 125 °C | ff, 1.89 V, -40 °C | |
| Band chosen at VPIN (code) | 7 | 4 | 11 | |
| Bands at VPIN, code 15 to 0 (GHz) | 2.959 to 3.466 | 2.838 to 3.371 | 3.078 to 3.565 | |
| KVCO of the chosen band (MHz/V) | 223 | 236 | 184 | |
| Varactor capacitance on VCTRL at 0.45 / 1.35 V (pF) | 0.92 / 0.59 | 0.72 / 0.40 | 0.99 / 0.10 | |
| Phase error at the start (ps) | 500 | 500 | 501 | |
| Settling to within 10 ps (ns) | 690 | 980 | 700 | |
| Static phase error (ps) | 7.8 | -1.8 | 12.3 | |
| Frequency error over the last 20 reference periods (ppm) | 0.23 | 3.4 | 0.24 | at most 100 |
| Power, four 200 fF loads, logic not included (mW) | 18.2 | 16.5 | 20.1 | at most 36 at tt |
| Run time of the transistor deck, one thread (min) | 5.8 | 5.6 | 5.7 | |
| Switch, clocks at rest: STOP to the first BYP edge on OIP (ns) | 13.5 | 13.6 | 13.4 | at most 25 |

The rows lock_tt, lock_corners and power are met on the schematic, and so are the project's
own rows of the switch with its clocks at rest (stop_bypass, stop_bypass_phase, stop_q_rest).
The run was made with `.ci/run` held to two cores, so two corners ran side by side and the
third after them. Each deck is under the 30 minutes a corner that would call for the
specification's two-run form, and the whole CI run took 14 minutes. The lock transient at tt
(`doc/plots/lock_tt.png`) and the tuning curves at tt (`doc/plots/tuning_tt.png`) are made by
`make`, from the same bench run by hand.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. This release ends on
`SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are not yet met or built.

## 3. Tools and set-up

The project needs these tools on the machine: `signoff` (the sign-off command, which runs
every bench at every corner and judges each figure against the specification's limits),
ngspice 45 with XSPICE, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3.11. The
Python packages are pinned in `requirements.txt`.

Two commands do the whole set-up and run on a fresh machine:

| Command | What it does |
|---|---|
| `make` | The main job: the typical-corner closed loop with its lock plot (`doc/plots/lock_tt.png`), and the VCO tuning curves (`doc/plots/tuning_tt.png`) |
| `make check` | The tests: pytest on the measurement code, `signoff run signoff/pitquad.toml`, and the pending list |

`bash .ci/run` installs the Python packages and runs `make check`.

## 4. Sources

The following table lists where each part of the design is kept.

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file: `bias`, `coil`, `capbank`, `vco`, `ampdet`, `scl_latch`, `div2`, `cml2cmos`, `tspc_div16`, `pfd`, `cp`, `lpf`, `clksw`, `outbuf`, and the top level `pitquad` |
| `spice/behavioural/` | Behavioural models of the same ports, used to close the loop before each block was swapped for transistors |
| `bench/loop.py` | The loop bench: VCO bands, gain and varactor capacitance, then the whole transistor deck from a 500 ps phase error |
| `bench/switch_stopped.sp` | The switch bench: handover to the bypass clock with the PLL clocks at rest |
| `bench/measure.py` | Edge times, phase error, frequency error, settling and power |
| `bench/blocks/` | The design testbenches of each block, run with `bench/run_deck.py` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The datasheet, the control logic's rules, the design review findings and the design failures |
| `doc/plots/` | Lock transient and tuning curves at tt, generated by `make` (`bench/loop.py`, `bench/tuning.py`) from the schematic |
