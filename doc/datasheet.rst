.. ---------------------------------------------------------------------------
.. datasheet.rst : dhow-synth fractional-N clock synthesizer datasheet
.. ---------------------------------------------------------------------------

dhow-synth Fractional-N Clock Synthesizer
=========================================

1 Design
--------

dhow-synth is a fractional-N clock synthesizer IP for a SKY130 system on chip.
It makes a clock of 640 to 800 MHz from a 50 MHz reference, in steps of 763 Hz,
and runs from 1.8 V +-5 % over -40 to 125 C. The loop is a type-II charge-pump
PLL. Its three-stage current-starved ring runs at the output frequency without
an output divider, and a 6-bit band bank sets the ring's range. A band search
picks the band for each ratio, and the loop then locks with vctrl near 0.85 V.
The feedback divider of four 2/3 cells takes a ratio of 9 to 20 from a MASH
1-1-1 modulator, for a mean ratio of 12.8 to 16.0.

The synthesizer calibrates the mismatch of its charge pump in lock. Two RC
filters average the UP and DN pulses, an auto-zeroed latched comparator
compares the averages, and the logic trims the pump's sink current until the
mean on-times match. The trim then tracks the pump as the temperature drifts,
which keeps the fractional spurs and the static phase error down.

The loop gain is set by ratios of like parts. The pump and ring currents are a
bandgap voltage across res_high_po resistors, so Icp times R1 and the ring's
relative gain Kvco/f hold over process and temperature, and Kvco/N is nearly
the same at every ratio. A standby state stops the ring, the pump and the bias
while the loop filter holds vctrl, and keeps the band, trim, calibration and
modulator state. The loop then relocks without a new band search.

The IP is an analog core and its control logic. The analog core
(spice/pll.spice) is built of xschem leaf cells (schematic/), with a kit buffer
cell wherever a logic signal meets an analog block. The control logic pll_logic
(rtl/) is SystemVerilog, clocked by ref_clk and, for the modulator, by the
divider output fdiv. The charge pump is drawn in Magic and extracted, and the
other analog blocks are still schematics with estimated wire loads (section 8).

2 Block Diagram
---------------

The blocks and the signals between them are shown below.

::

                 +----------------------------------------------------------------------+
                 | analog core, spice/pll.spice                                         |
     ref_clk --->|-> pfd --> chargepump --> loopfilter --> vco --+--> outbuf -----------|--> clk_out
                 |    ^   |       ^ trim        ^ preset    ^ band |                    |
                 |    |   |       |             | switch    |      v                    |
                 |    |   +-> cal_filter -> cal_comparator  |   divider <- ratio        |
                 |    +------------------- fb ----------------------+                   |
                 | bias: pump, ring and comparator currents, 0.85 V reference           |
                 +----------------------------------------------------------------------+
                       ^ enables, resets, band, trim,          | fdiv, up_mon, dn_mon,
                       | ratio, calibration controls           v cal_out
                 +----------------------------------------------------------------------+
     rst_n ----->| pll_logic, rtl/pll_logic.sv: sequencer, band search, trim            |--> locked
     standby --->| calibration, lock detector, registers, MASH 1-1-1 modulator          |--> reg_rdata[15:0]
     reg_* ----->|                                                                      |
                 +----------------------------------------------------------------------+

The blocks are listed in the table below. Each has its own datasheet in
doc/blocks/.

==============  ================================================================
Block           Function
==============  ================================================================
pfd             Tri-state phase-frequency detector with a reset delay, held in
                reset in standby
chargepump      16 uA source and sink with replica feedback, 6-bit sink trim,
                output floating when disabled
loopfilter      Passive third order, R1 8.4 kOhm, C1 160 pF, C2 4.6 pF, R3
                5 kOhm, C3 2 pF (res_high_po, cap_mim_m3_1)
preset_switch   Holds vctrl at the 0.85 V reference during the band search
vco             Three differential current-starved stages with a 6-bit MIM band
                bank, vco_vi transconductor, buffer to a single-ended clock
divider         Four 2/3 cells, ratios 8 to 31, output retimed to the ring
outbuf          Tapered CMOS buffer into 200 fF, output held low when disabled
bias            Bandgap on the kit's PNP, pump, ring and comparator currents and
                the 0.85 V reference
cal_filter      Two matched RC averages of UP and DN (1 us), swapped by chop
cal_comparator  Auto-zeroed preamplifier and latch
pll_logic       Sequencer, band search, trim calibration, lock detector,
                registers and MASH 1-1-1 modulator
==============  ================================================================

3 Pins
------

The pins of the IP are listed in the table below. The nets between the analog
core and pll_logic are internal, and are listed in doc/pll.rst section 2 and
doc/blocks/logic.rst section 2.

=================  =========  ==================================================
Pin                Direction  Function
=================  =========  ==================================================
vdd                supply     1.8 V +-5 %
vss                supply     Ground
ref_clk            input      50 MHz reference, CMOS levels
rst_n              input      Asynchronous reset, low active, released on
                              ref_clk
standby            input      High requests standby, synchronized to ref_clk
reg_sel            input      Register access on this ref_clk cycle
reg_write          input      With reg_sel, writes reg_wdata on the rising
                              edge of ref_clk
reg_addr[3:0]      input      Register address
reg_wdata[15:0]    input      Write data
reg_rdata[15:0]    output     Read data of reg_addr while reg_sel is high,
                              else 0
locked             output     Lock detector output, also STATUS bit 0
clk_out            output     640 to 800 MHz clock into 200 fF, held low
                              outside the closed-loop states
=================  =========  ==================================================

4 Operating Conditions
----------------------

The operating conditions are given in the table below.

==============================  ======  ======  ======  ======
Parameter                       Min     Typ     Max     Unit
==============================  ======  ======  ======  ======
Supply vdd                      1.71    1.80    1.89    V
Temperature                     -40     27      125     C
Reference frequency                     50              MHz
Reference phase noise floor                     -150    dBc/Hz
Mean ratio INT + FRAC/65536     12.8            16.0
Output frequency                640             800     MHz
Output load                             200             fF
==============================  ======  ======  ======  ======

The reference floor is the value that the jitter estimate assumes for the
input, not a figure of the IP. The rows of section 7 are judged at the corners
listed in the table below. The oscillator's rows are run at -40, 27 and 125 C
at each corner, and the pump's rows over 16 mismatch samples.

=======  =======  ======  ===========  ======================
Corner   Process  vdd     Temperature  Resistors, capacitors
=======  =======  ======  ===========  ======================
typical  tt       1.80 V  27 C         typical
slow     ss       1.71 V  125 C        high
fast     ff       1.89 V  -40 C        low
=======  =======  ======  ===========  ======================

5 Registers
-----------

A register is written on a rising edge of ref_clk while reg_sel and reg_write
are high, from the third rising edge after rst_n rises. reg_rdata follows
reg_addr without a clock while reg_sel is high. The registers are listed in the
table below, with the values that rst_n sets.

=======  ======  =====  ======  =====  ===========================================
Address  Name    Bits   Access  Reset  Function
=======  ======  =====  ======  =====  ===========================================
0        CTRL    0      RW      0      enable, starts the sequence, cleared
                                       returns to IDLE with every block off
0        CTRL    1      RW      0      standby, as the standby pin
0        CTRL    2      RW      1      frac_en, FRAC counts in a commit
0        CTRL    3      RW      1      cal_en, calibration and tracking in lock
0        CTRL    4      RW      0      band_force, band from BAND, no search
0        CTRL    5      RW      0      trim_force, trim from TRIM, no
                                       calibration
0        CTRL    6      W       0      commit, a one applies INT, FRAC and the
                                       frac_en of the same write
1        INT     15:0   RW      14     Integer part of the ratio
2        FRAC    15:0   RW      26214  Fraction of the ratio in units of 2^-16
3        BAND    5:0    RW      32     Write: band for band_force. Read: band in
                                       use, a higher code is slower
4        TRIM    5:0    RW      32     Write: trim for trim_force. Read: trim in
                                       use, a higher code sinks more
5        STATUS  0      R       0      locked
5        STATUS  1      R, W1C  0      lost_lock, held until a one is written
5        STATUS  2      R       0      search_done, cleared by a commit
5        STATUS  3      R       0      cal_done
5        STATUS  4      R       0      cal_fail
5        STATUS  5      R, W1C  0      bad_ratio, also cleared by an accepted
                                       commit
5        STATUS  11:8   R       0      Sequencer state
=======  ======  =====  ======  =====  ===========================================

After reset the ratio in use is 14.4 (720 MHz). The sequencer states, as STATUS
bits 11:8 read them, are listed in the table below with the state of clk_out in
each.

====  ==========  =======  ========================================================
Code  State       clk_out  Next
====  ==========  =======  ========================================================
0     IDLE        low      BIAS once enable is set
1     BIAS        low      PRESET after 1 us
2     PRESET      low      SEARCH after 10 us, or CLOSE with band_force
3     SEARCH      low      CLOSE when the band search is done
4     CLOSE       low      LOCK_WAIT after 60 ns
5     LOCK_WAIT   running  LOCKED, or CAL with cal_en, once locked rises; PRESET
                           and a new band search if it has not risen in 40 us
6     LOCKED      running  CAL when cal_en is set, LOCK_WAIT when locked falls
7     CAL         running  LOCKED when cal_en is cleared, LOCK_WAIT when locked
                           falls
8     COMMIT      low      PRESET once the new ratio is loaded
9     SLEEP_IN    low      SLEEP after one cycle
10    SLEEP       low      WAKE_BIAS when standby is released
11    WAKE_BIAS   low      WAKE_RING after 1 us, or PRESET if no band was found
12    WAKE_RING   low      LOCK_WAIT after 60 ns
====  ==========  =======  ========================================================

trim_force acts as a cleared cal_en in LOCK_WAIT, LOCKED and CAL. Standby is
taken from any state from BIAS to CAL: from BIAS, PRESET and SEARCH straight to
SLEEP, with the ring and pump left off, and from the others through SLEEP_IN.
A standby asked before a band was found ends with the preset and band search.

6 Operation
-----------

6.1 Power-up and Lock
~~~~~~~~~~~~~~~~~~~~~

The supply and ref_clk must be present before rst_n is released. The start
takes three register writes: INT, FRAC, and then CTRL with enable, frac_en,
cal_en and commit set in one write. The sequencer then runs the steps listed in
the table below. Each wait counts reference cycles of 20 ns.

====  ==========  =====================  ===========================================
Step  State       Time                   Action
====  ==========  =====================  ===========================================
1     BIAS        1 us                   Bias enabled
2     PRESET      10 us                  Ring enabled, vctrl held at 0.85 V through
                                         the preset switch while C1 charges, pump
                                         off
3     SEARCH      about 85 us            Band search (section 6.2)
4     CLOSE       60 ns                  Pump enabled, divider and PFD held with
                                         the ring running
5     LOCK_WAIT   lock time, 64 cycles   Divider and PFD released, preset switch
                                         opened, clk_out enabled
6     CAL         12 comparisons, 24 us  Trim search (section 6.3), then tracking
                  each
====  ==========  =====================  ===========================================

The divider is released just after a rising edge of ref_clk, and the PFD on the
falling edge that follows. The first comparison pairs the next rising reference
edge with the divider's second output edge. The divider's first edge comes
three ring periods late, because its release is retimed by the ring, so the
first period after a release is three ring periods short. The first phase error
is then the divider's delay, the ring's place in its period at the release and
the modulator's excursion, not the ring's start-up. locked
(the pin and STATUS bit 0) rises after 64 reference cycles in a row in which
neither UP nor DN is still high at the falling edge of ref_clk. clk_out runs
from LOCK_WAIT on, and a client must wait for locked before it uses the clock.

6.2 Band Search
~~~~~~~~~~~~~~~

The band search is a binary search of the six band bits from code 32, with
vctrl held at 0.85 V. A higher code adds capacitance and is slower. For each
trial the logic waits 8 cycles and counts fdiv edges over 512 reference cycles
in the fdiv domain. The target count is 512, because fdiv runs at the reference
frequency in the right band, and a trial that counts more is too fast and keeps
its bit. After six trials the last band that counted fast (b) and b + 1 are
counted again, and the one whose count is nearer 512 is kept, b on a tie. A
count takes about 528 reference cycles, and the eight counts take about 85 us.
A ring that gives no fdiv edge reads a count of zero after a time-out, which
keeps the search from stalling. With band_force set the search is skipped and
BAND is used.

6.3 Calibration
~~~~~~~~~~~~~~~

Calibration starts once locked has risen, with cal_en set and trim_force clear.
A comparison first sets the chop state and feeds both averages from UP (zero),
and auto-zeroes the comparator over the last 50 cycles of a 400-cycle wait (8
us, about 8 time constants of the averages). zero then falls, and after another
400 cycles the comparator takes 16 decisions 25 cycles apart. The spacing is
needed because the difference of the averages wanders with the loop's phase
over microseconds. A comparison takes 1200 reference cycles (24 us).

The trim is found by a successive approximation from code 32, once with chop
low and once with chop high, and the mean of the two codes, rounded up, is
kept. The mean cancels the offset of the two averaging paths. cal_done is then
set, and tracking follows. It runs comparisons in pairs of opposite chop state
and moves the trim by one code when both ask for the same direction by a
majority of their decisions (8 of 16 asks for neither). One code moves the sink
by 1/16 of a 1 uA unit, 0.39 % of Icp by design, and the trim spans about -12.5
to +12.1 % of the nominal sink.

6.4 New Ratio
~~~~~~~~~~~~~

The ratio is INT + FRAC/65536, with FRAC counted only when frac_en is set in
the commit write, and the output frequency is 50 MHz times the ratio. The ratio
must lie within 12.8 to 16.0. 12.8 is not a whole number of steps, so the
lowest ratio taken is INT 12 with FRAC 52429. INT and FRAC can be written at
any time and take effect only through a commit, which is a CTRL write with bit
6 set. That write sets the other CTRL bits too, and must carry enable and the
other bits in use.

An accepted commit clears bad_ratio. In SEARCH, CLOSE, LOCK_WAIT, LOCKED or CAL
it moves the sequencer to COMMIT, which clears locked and search_done and holds
the divider, the PFD and the modulator while the new ratio is loaded. The
sequence then runs again from PRESET with a new band search, and clk_out is
held low from the commit until LOCK_WAIT. Band and trim are kept, and so are
cal_done and the tracking. After a commit the modulator starts from its reset
state and presents INT for the first five divider periods.

6.5 Standby
~~~~~~~~~~~

Standby is requested by the standby pin or by CTRL.standby, and is taken in
every state from BIAS to CAL (codes 1 to 7). A request during a commit waits
until the sequencer reaches PRESET. On entry clk_out is held low, and the PFD
and the divider are held in reset on the next falling edge of ref_clk, between
the pulses that follow the rising edges. The pump, the ring and the bias are
switched off on the rising edge after that. The preset switch stays open, so
the loop filter holds vctrl while the pump's output floats. Band, trim, the
calibration state and the modulator state are kept.

When standby is released, the bias runs for 1 us, and the ring and the pump
then run for 60 ns before the divider and the PFD are released as in section
6.1. The 60 ns is longer than the ring's start-up. The lock detector then runs
and locked rises as after a start. If no band had been found before standby,
the sequence goes through PRESET and a band search instead.

In the standby bench of the clean CI run of e69e2c0 (typical, schematic with
the extracted pump, 100 us of standby), the relock on the fitted oscillator
takes 4.009 us from the fall of the standby pin (relock_transistors, section
7.2). The first phase error after the release is 2.24 ns with every block on
transistors (relock_check), against 0.59 ns in the model bench; the gap is not
yet traced (signoff/pending, relock-first-error). In standby the supply draws
75.6 uA from 60 to 98 us after entry. It is not measured at other corners or
after a longer standby, and what draws it is not yet traced (signoff/pending,
standby-current).

6.6 Loss of Lock and Calibration Failure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

locked falls after 4 bad reference cycles in a row, and lost_lock is then set
and held until a one is written to it. The sequencer returns to LOCK_WAIT
without a new band search, and clk_out keeps running. A comparison in progress
stops. After the relock the trim search starts again if it had not finished,
and otherwise the tracking resumes. A change of the reference that the band in
use can't follow needs a commit, which runs the band search again.

A trim search that ends at code 0 or 63, or tracking that reaches either code,
sets cal_fail. The trim is then held at that code and calibration stops, while
the loop stays closed and locked. Clearing cal_en clears cal_done and cal_fail,
and setting it again restarts the trim search.

A commit whose ratio lies outside 12.8 to 16.0 is refused. bad_ratio is set,
and the ratio, band and lock in use are kept.

7 Performance
-------------

7.1 Figures and Their Sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row of the specification (signoff/pll.limits.toml, and for the drawn
charge pump signoff/chargepump.limits.toml) and every row of the project
(signoff/pll.toml) is judged by signoff at the corners of section 4. Each row's
figure is its worst value over the corners, temperatures and mismatch samples
that it holds: the greatest for an upper limit, the least for a lower limit,
and for a band the value nearest to either end or farthest outside it. The
margin is the distance from the figure to the nearer limit in the row's unit,
negative where the limit is missed. A stretch row is given with its figure and
gates nothing. A row that is not met or not yet measured stands in
signoff/pending, and its reason is given below the tables.

The source of a figure is the netlist or model that made it. The sources are
listed in the table below.

=========================  ======================================================
Source                     Meaning
=========================  ======================================================
schematic                  xschem schematics with junction areas and estimated
                           wire loads
extracted pump             The charge pump's Magic layout, extracted for
                           capacitance, with the bias block on its schematic
schematic, extracted pump  Every block on its schematic except the charge pump,
                           which is extracted
extracted layout           The drawn charge pump alone, extracted
model                      The real-number loop model, its linear loop or its
                           jitter budget, with parameters fitted to block runs at
                           the same corner in the same run
model, estimate            The linear jitter budget, from simulated
                           sensitivities and .noise at operating points, because
                           ngspice's devices are silent in transient
model against schematic    The model's step response against the transistor
                           loop's at the same corner
RTL                        The control logic in Icarus
RTL with the model         The control logic in Verilator around the loop model
                           with the parameters of the typical corner
routed layout              The control logic after the OpenROAD flow
=========================  ======================================================

The runs that make the figures are listed in the table below.

=================  =============================================================
Run                Content
=================  =============================================================
vco bench          Oscillator fed by the bias block, loaded by the first divider
                   cell and outbuf into 200 fF, every band at 0.4, 0.85 and
                   1.3 V
pump bench         Pump fed by the bias block, trim found at 0.85 V, UP and DN
                   currents from 0.4 to 1.3 V, 16 mismatch samples
loop_settle        7 us of closed loop from a 2 ns phase error at ratio 14.4. An
                   oscillator and counter fitted to the corner's block runs stand
                   in for the ring, divider and outbuf, and every other block is
                   on transistors.
loop_check         Ten reference cycles with every block on transistors, started
                   in lock
loop_step          The fitted loop in lock, then the reference period stepped
                   from 20 ns to 20 x 14.4/14.5 ns
calibration runs   The fitted loop in lock with the trim 4 codes either side of
                   the measured on-time balance, 16 decisions each
model bench        Block runs at the corner, the model fitted to them, its
                   linear loop, jitter budget and scenarios. reference_spur comes
                   from its lock-state run of bias, PFD, pump and filter on
                   transistors, whose reference and divider edges keep one
                   phase every cycle, as in an integer lock.
logic bench        Ten self-checking cases of the logic around the model, and a
                   reset test in Icarus
standby bench      At typical: five comparisons in lock on transistors, the
                   standby pin, 100 us of standby as its own coarse transient,
                   then the relock from its final node voltages, once on the
                   fitted oscillator gated by the ring's enable (relock_settle,
                   7 us, gives relock_us) and once with every block on
                   transistors for ten reference cycles (relock_check), with
                   the logic cosimulated (doc/pll.rst section 6)
logic flow         pll_logic through the kit's stock OpenROAD flow on
                   sky130hd, setup and hold at the slow and fast corners with a
                   5 % derate (doc/blocks/logic.rst section 8)
=================  =============================================================

The tables of section 7.2 are made by doc/datasheet_rows.py from the values
that signoff writes for a run (spec/values.csv), and they name that run.

7.2 Results
~~~~~~~~~~~

The tables below, with the limit, figure, margin, place, source and run of
every row, are made by doc/datasheet_rows.py into doc/datasheet_rows.rst from
the spec/values.csv of the clean CI run of e69e2c0 (doc/ci_time.rst
section 11).

The lock-state run of reference_spur (section 7.1) does not hold the
modulator's swing of the pump pulses in fractional operation.

.. include:: datasheet_rows.rst

7.3 Lock Transient
~~~~~~~~~~~~~~~~~~

The lock transient of loop_settle at each corner is drawn by
doc/plots/lock_transient.py from the lock_transient.csv that the loop bench
writes in each corner's run folder, and is shown in the figure below.

.. figure:: plots/lock_transient.png

   Phase error and vctrl of loop_settle from its first comparison, after a 2 ns
   phase error at ratio 14.4, at typical, slow and fast. vctrl is shown less
   its mean over the last 128 cycles, which the legend gives. Schematic with
   the extracted pump and the fitted oscillator, clean CI run of e69e2c0.

The output phase noise by source is shown in doc/jitter.rst section 4.

7.4 Sign-off Verdicts
~~~~~~~~~~~~~~~~~~~~~

In the clean CI run of e69e2c0 (doc/ci_time.rst section 11) ``signoff run
signoff/chargepump.toml`` ended SIGNOFF PASS and ``signoff run
signoff/pll.toml`` ended SIGNOFF OPEN: its spec check failed only on
model_frequency_step (26.5 % at slow), listed in signoff/pending, and its four
faults were caught. The jitter row is met there (24.6 ps at slow). The clean
run of baf712e gave the same verdicts. In the clean CI run of 8a3b93b
(section 9 there) the spec check also failed on jitter (113.8 ps at fast). ``signoff run
signoff/chargepump.toml --release``, run alone outside CI on a tree with the
same pump, layout and configuration (none of them changed after commit
fa0bb80), ended SIGNOFF PASS in 2 minutes 17 s. ``signoff run
signoff/pll.toml --release`` was run once at 4159ac3, outside CI in a fresh
clone, and ended SIGNOFF FAIL after 6401 s, as its release bars allow no open
item. Its spec check passed 30 of 33 items. It failed on the two rows listed
in signoff/pending, model_frequency_step (24.2 % at slow) and jitter
(113.8 ps at fast), and gave no value for divider_count at fast, whose
ngspice run had not finished after 60 minutes. That run took 27 to 35 minutes
in the clean CI run of 8a3b93b. In the release run the machine was loaded with
development runs of the ring's new bias beside it (a load of about 20 on
8 cores), the likely cause, but the divider bench at fast was not
repeated alone to show it. Its three faults were caught (390 s), and the lock
check passed.

8 Limitations
-------------

Only the charge pump is drawn. Every other block is a schematic with estimated
wire loads, and an extracted ring is expected to run at 0.45 to 0.8 of its
schematic frequency. The oscillator's range and gain must therefore be measured
again once it is drawn. The settling and step rows come from the fitted
oscillator, and the loop with every block on transistors runs for ten reference
cycles only. The band search, the trim search, the cold start and the
temperature ramps are shown on the model, and the calibration front end's
decisions on transistors. The standby path is simulated on transistors at
typical only, and its relock on the fitted oscillator, with ten cycles on
transistors. The jitter is an estimate (section 7.2). The fractional spur and
the modulator's part of the jitter come from a model pump that is linear in
the phase offset. The pump's charge near zero offset is not measured
(signoff/pending, review-e5).

The block design targets that are not met yet (the band step, tuning and drift
of the oscillator, the ring's margin for its layout and the pump's own charge
at the ends of the control range) stand in signoff/pending with their figures.
