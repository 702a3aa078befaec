<!-- ----------------------------------------------------------------------- -->
<!-- README.md : dhow-synth fractional-N clock synthesizer                    -->
<!-- ----------------------------------------------------------------------- -->

# dhow-synth

dhow-synth is a fractional-N clock synthesizer for a SKY130 system on chip. It
makes 640 to 800 MHz from a 50 MHz reference for the processor and bus clocks,
from 1.8 V ±5 % over −40 to 125 °C. It is a type-II charge-pump loop with a
current-starved three-stage ring, an extended-range divider of four 2/3 cells
driven by a MASH 1-1-1 modulator, and charge-pump mismatch calibration in lock:
RC filters average the UP and DN pulses, an auto-zeroed latched comparator
compares the averages, and the logic trims the pump's sink current until the
on-times match.

## 1 Block diagram

```
 ref_clk ─►┌─────┐ up,dn ┌────────────┐ vcp ┌──────────┐ vctrl ┌───────────────┐ fvco ┌────────┐
           │ pfd ├──────►│ chargepump ├────►│loopfilter├──────►│ vco (3 stages)├─────►│ outbuf ├─► clk_out
      fb ─►└──┬──┘       └─────▲──────┘     └────▲─────┘       └───▲───────┬───┘      └────────┘   200 fF
           ▲  │ up,dn          │ trim[5:0]       │ preset_switch   │ band[5:0]
           │  ▼                │                 │                 │       ▼
           │ ┌────────────┐ ┌──┴─────────────────┴─────────────────┴─┐ ┌───────────┐
           │ │ cal_filter │ │ logic: sequencer, band search, trim,     │ │  divider  │
           │ │ cal_comp.  ├►│ lock detect, registers; MASH 1-1-1       ├►│  4 x 2/3  │
           │ └────────────┘ └──────────────────────────────────────────┘ └─────┬─────┘
           └──────────────────────────── fb ─────────────────────────────────────┘
                       bias: bandgap, Icp, ring and comparator currents, 0.85 V
```

The leaf cells are xschem schematics in `schematic/`. The oscillator
(`spice/vco.spice`), the divider (`spice/divider.spice`) and the top level
(`spice/pll.spice`) are SPICE netlists that instantiate them, with kit buffer
cells wherever logic meets an analog block. The modulator is synthesisable
SystemVerilog (`rtl/mash111.sv`) and runs inside the transistor loop through
ngspice's d_cosim with Icarus Verilog. The cells' datasheets are in
`doc/blocks/`, the loop and its bench in `doc/pll.rst`, the review of the plan
in `doc/design_review.rst`, and the notes on design failures in `doc/notes/`.

## 2 Results

The rows of the specification that are built so far are given in the table
below. Every figure comes from the schematics with estimated wire loads, and is
the worst over the corners that the row holds (typical, slow and fast, and
for the oscillator -40, 27 and 125 °C at each). The closed-loop figures name
the run of the loop bench that made them (`doc/pll.rst`).

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| range_low | ≤ 640 MHz | 514.0 MHz | fast, 125 °C | `signoff sim signoff/pll.toml vco --corner fast` |
| range_high | ≥ 800 MHz | 920.5 MHz | slow, −40 °C | `signoff sim signoff/pll.toml vco --corner slow` |
| band_overlap | ≥ 3 % | 40.4 % | slow, 125 °C | `signoff sim signoff/pll.toml vco --corner slow` |
| pump_mismatch | ≤ 2 % | 0.386 % | slow, 16 samples | `signoff sim signoff/pll.toml pump --corner slow` |
| lock_typical | ≤ 10 µs | 2.20 µs | typical | loop bench, run loop_settle |
| lock_corners | ≤ 10 µs | 2.54 µs | slow | loop bench, run loop_settle |
| static_phase_error | ≤ 40 ps | 11.2 ps | fast | loop bench, run loop_settle |
| power | ≤ 20 mW | 5.99 mW | typical | loop bench, run loop_check |
| divider_count | 0 | 0 | every corner | `signoff sim signoff/pll.toml divider --corner CORNER` |
| loop_transistor_count | 0 | 0 | every corner | loop bench, run loop_check |
| loop_transistor_correction | 1 | 1 | every corner | loop bench, run loop_check |
| calibration_sign | 1 | 1 | every corner | loop bench, runs cal_plus and cal_minus |

The loop bench is `signoff sim signoff/pll.toml loop --corner CORNER`. The
rows of the loop model, the standby bench, the logic and its flow are not
built yet. They fail, and stand in `signoff/pending` with the parts still to
come and the block budgets not yet met.

## 3 Running

The project needs the sign-off command `signoff`, which is installed on the
machine and judges every row of `signoff/pll.toml`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the list of open items, `signoff/pending`.

The main job, the closed loop at the typical corner:

    make loop

The tests (the project's own tests, then `signoff run signoff/pll.toml` whole,
then the list of open items):

    make test

`.ci/run` installs what the project uses, builds every netlist and the
cosimulated modulator from source, and runs `make test`. On a clean clone with
an empty HOME on this machine's 8 cores it took 3697 s (62 minutes), against
an aim of 30 minutes. Of that, `signoff run` spent 2808 s on the rows, where
the loop bench runs 32 to 37 minutes at each corner (its two calibration runs
of 16 us are the longest), and 881 s on the divider fault at three corners.

Other targets: `make loop-whole` runs the loop as one transient with every
block on transistors (about 1.2 hours of CPU at typical, estimated from the
ten-cycle run), and `make
loop-behavioural` closes the loop on the behavioural models in
`spice/behavioural/`, for debugging only.
