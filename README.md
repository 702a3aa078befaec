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
SystemVerilog in `rtl/` (`rtl/pll_logic.sv`, which holds the modulator
`rtl/mash111.sv`) and runs inside the transistor loop through ngspice's
d_cosim with Icarus Verilog. The datasheet of the IP, with its pins,
registers, sequences and the full table of rows, is `doc/datasheet.rst`. The
cells' datasheets are in `doc/blocks/`, the loop and its bench in
`doc/pll.rst`, the review of the plan in `doc/design_review.rst`, and the notes
on design failures in `doc/notes/`.

## 2 Results

The rows of the specification are given in the table below. The full table,
with the margin, place, source and run of every row, is in `doc/datasheet.rst`
section 7, where `doc/datasheet_rows.py` makes it from a run's values. Every figure
comes from the clean CI run of commit e69e2c0 (`doc/ci_time.rst` section 11)
unless the row says otherwise, on the schematics with estimated wire loads and the charge
pump's extracted layout, which every bench simulates (`doc/blocks/chargepump.rst`
section 9), and is the
worst over the corners that the row holds (typical, slow and fast, and for the
oscillator -40, 27 and 125 °C at each). Model rows come from the real-number
model fitted to each corner's block runs (`doc/blocks/model.rst`,
`doc/model_fit.rst`), and the jitter from the linear budget (`doc/jitter.rst`).

| Row | Limit | Worst figure | Where | Source and run |
|---|---|---|---|---|
| range_low | ≤ 640 MHz | 551 MHz | fast, 125 °C | schematic, vco bench |
| range_high | ≥ 800 MHz | 939.9 MHz | slow, 125 °C | schematic, vco bench |
| band_overlap | ≥ 3 % | 41.09 % | fast, 125 °C | schematic, vco bench |
| pump_mismatch | ≤ 2 % | 0.4206 % | slow, sample 13 | extracted pump, pump bench; 0.413 % on the schematic in the run of d34ac02 (`doc/blocks/chargepump.rst`) |
| pump_mismatch_drawn | ≤ 2 % | 0.6226 % | fast, sample 13 | extracted layout, `signoff/chargepump.toml` (`doc/blocks/chargepump.rst` section 8) |
| lock_typical | ≤ 10 µs | 2.16 µs | typical | extracted pump, loop bench run loop_settle |
| lock_corners | ≤ 10 µs | 2.52 µs | slow | extracted pump, loop bench run loop_settle |
| static_phase_error | ≤ 40 ps | 17.16 ps | fast | extracted pump, loop bench run loop_settle, trim preset to the model's calibration result |
| power | ≤ 20 mW | 8.64 mW | typical | extracted pump, loop bench run loop_check |
| model_phase_step | ≤ 20 % | 17.3 % | typical | model against loop_settle, extracted pump |
| model_frequency_step | ≤ 20 % | 26.47 % (unmet) | slow | model against loop_step, extracted pump; listed in `signoff/pending` (`doc/notes/loop_frequency_step_tail.rst`) |
| reference_spur | ≤ −35 dBc | −94.13 dBc | fast | lock-state transistor run through the fitted Kvco, model bench, extracted pump; edges at one phase (integer lock), the modulator's swing of the pump pulses in fractional operation not in this run |
| fractional_spur | ≤ −35 dBc | −46.64 dBc | fast | model bench, pump fitted to the extracted pump |
| fractional_spur_stretch | ≤ −40 dBc | −46.64 dBc | fast | model bench, gates nothing |
| jitter | ≤ 45 ps | 24.6 ps | slow | linear budget, estimate (`doc/jitter.rst`) |
| bandwidth | 0.4 to 1.2 MHz | 0.750 to 0.970 MHz | slow, fast | linear loop of the fitted model, model bench |
| phase_margin | ≥ 55° | 62.94° | fast | linear loop of the fitted model, model bench |
| relock | ≤ 5 µs | 1.77 µs | slow | model bench, 100 µs of standby |
| ramp_lock | 0 | 0 | every corner | model bench, 640 and 800 MHz, both directions |
| ramp_headroom | ≥ 0 mV | 273.2 mV | fast | model bench |
| logic_failures | 0 | 0 | none | logic bench (Verilator, model with typical parameters) |
| logic_cases | ≥ 6 | 12 | none | logic bench |
| logic_reset | 0 | 0 | none | Icarus reset test |
| relock_transistors | ≤ 5 µs | 4.009 µs | typical | schematic with the extracted pump, standby bench: relock_settle on the fitted oscillator from the standby run's node voltages (`doc/pll.rst` section 6) |
| setup_slow | ≥ 0 ns | +0.181 ns | slow, 5 % derate | routed layout of the logic, flow bench (`doc/blocks/logic.rst` section 8) |
| hold_slow | ≥ 0 ns | +0.307 ns | slow, 5 % derate | routed layout, flow bench |
| setup_fast | ≥ 0 ns | +1.622 ns | fast, 5 % derate | routed layout, flow bench |
| hold_fast | ≥ 0 ns | +0.108 ns | fast, 5 % derate | routed layout, flow bench |
| route_violations | 0 | 0 | none | routed layout, flow bench |

The project's own rows are given in the table below.

| Row | Limit | Worst figure | Source and run |
|---|---|---|---|
| divider_count | 0 | 0 | schematic, divider bench |
| divider_step_count | 0 | 0 | schematic, divider_step bench (the divider fault's bench) |
| divider_release_count | 0 | 0 | schematic, divider_release bench |
| loop_transistor_count | 0 | 0 | loop bench run loop_check, every block on transistors |
| loop_transistor_correction | 1 | 1 | loop bench run loop_check |
| calibration_sign | 1 | 1 | loop bench on the extracted pump, calibration runs 4 codes either side of the on-time balance measured in the first three runs |

The calibration runs of the loop bench measured the on-time balance at codes
33.4, 34.3 and 34.8 at typical, slow and fast, where one code moves the UP
less DN on-time by 5.1, 5.4 and 4.5 ps. The runs 4 codes either side of it
gave no wrong decision of 16 at any corner. The fault runs (a loop filter R1
of half length, a divider released one period late, a band search keeping the
farther band, a preset switch closed before the bias is ready) were each
caught.

The loop bench is `signoff sim signoff/pll.toml loop --corner CORNER`, and the
model bench `signoff sim signoff/pll.toml model --corner CORNER`. The block
budgets not yet met and the parts still to come stand in `signoff/pending`.

## 3 Running

The project needs the sign-off command `signoff`, which is installed on the
machine and judges every row of `signoff/pll.toml` and, for the drawn charge
pump, of `signoff/chargepump.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
list of open items, `signoff/pending`. The layout needs Magic, netgen and
KLayout with the kit's set-up under PDK_ROOT.

The main job, the closed loop at the typical corner:

    make loop

The charge pump's layout, its extraction and the merged netlist that the
benches simulate (`build/layout/`):

    make layout

The tests (the project's own tests, then `signoff run signoff/chargepump.toml`
and `signoff run signoff/pll.toml` whole, then the list of open items):

    make test

`.ci/run` installs what the project uses, builds every netlist, the
cosimulated logic and the Verilator model from source, and runs `make test`.
Its latest clean run (commit fef7aa8, `doc/ci_time.rst` section 13) took
6721 s (112 minutes, 769 CPU minutes) on 8 cores against an aim of 30 minutes
and a limit of 120, and ended SIGNOFF PASS for `signoff/chargepump.toml` and
SIGNOFF OPEN for `signoff/pll.toml`, with the same figures as the run of
e69e2c0. The three loop benches take 420 CPU minutes of it, and the loop bench
at fast, 91 minutes, is its critical path. The clean run of 2943fc3 just
before it, on the same machine, failed after 148 minutes, when the same work
ran at about half the speed and signoff stopped three benches at their
time-outs (section 12), so the run is near the limit.

The datasheet's row tables (`doc/datasheet_rows.rst`) and its lock transient
plot are made from a finished run, the plot with the packages of
`doc/plots/requirements.txt`:

    python3 doc/datasheet_rows.py build/signoff/pll/spec/values.csv build/signoff/chargepump/spec/values.csv --run "clean CI run of COMMIT"
    python3 doc/plots/lock_transient.py build/signoff/pll doc/plots/lock_transient.png --run "clean CI run of COMMIT"

Other targets: `make loop-whole` runs the loop as one transient with every
block on transistors (about 1.2 hours of CPU at typical, estimated from the
ten-cycle run), and `make
loop-behavioural` closes the loop on the behavioural models in
`spice/behavioural/`, for debugging only.
