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
`doc/blocks/`, the review of the plan in `doc/design_review.rst`, and the notes
on design failures in `doc/notes/`.

## 2 Results

RESULTS_TABLE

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
cosimulated modulator from source, and runs `make test`. CI_TIME

Other targets: `make loop-whole` runs the loop as one transient with every
block on transistors (more than two hours at typical), and `make
loop-behavioural` closes the loop on the behavioural models in
`spice/behavioural/`, for debugging only.
