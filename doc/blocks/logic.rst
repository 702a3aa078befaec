Control Logic
=============

1 Design
--------

pll_logic (rtl/pll_logic.sv) holds the sequencer, the band search, the trim
calibration, the lock detector, the register block and the modulator
(rtl/mash111.sv). Everything runs from ref_clk except the modulator, its reset
release and the band search's edge counter, which are clocked by fdiv. Every
output that reaches an analog block comes from a flip-flop, so no decode glitch
reaches a buffer. The modules are listed in the table below.

=================  =====================  ============================================
Module             File                   Function
=================  =====================  ============================================
pll_logic          rtl/pll_logic.sv       Top, synchronizers and analog control flops
pll_sequencer      rtl/pll_sequencer.sv   States from reset to lock, commit and standby
band_search        rtl/band_search.sv     Binary search of the band, nearer of a pair
fdiv_counter       rtl/fdiv_counter.sv    fdiv edges counted in the fdiv domain
trim_cal           rtl/trim_cal.sv        Successive approximation and tracking
lock_detect        rtl/lock_detect.sv     locked and lost_lock
pll_regs           rtl/pll_regs.sv        Registers, ratio check and commit
pll_sync           rtl/pll_sync.sv        Two-flop synchronizer
pll_reset_sync     rtl/pll_reset_sync.sv  Asynchronous assert, synchronous release
mash111            rtl/mash111.sv         MASH 1-1-1 modulator
pll_regs_pkg       rtl/pll_regs_pkg.sv    Addresses, fields, ratio limits, state codes
=================  =====================  ============================================

1.1 Sequencer
~~~~~~~~~~~~~

After reset the sequencer waits in IDLE until CTRL.enable is set. It then
enables the bias for BIAS_WAIT cycles (1 us), and holds vctrl at the preset
voltage with the pump off for PRESET_WAIT cycles (10 us) while C1 charges and
the ring runs. The band search follows with the divider and the modulator
running. The loop is closed by holding the divider and PFD in reset with the
pump enabled for RING_LEAD cycles, then releasing both as described in
section 5, with the preset switch opened on the same edge. Once locked, the
calibration runs if CTRL.cal_en is set and CTRL.trim_force is clear, and it
then tracks for as long as the loop stays locked. The states are listed in the
table below, with the outputs that are high in each (B bias_en, V vco_en, P
pump_en, S preset_en, O out_en, D div_rst, R pfd_rst, M modulator held).

====  ===========  ==============  ==============================================
Code  State        Outputs high    Leaves when
====  ===========  ==============  ==============================================
0     IDLE         D R M           enable is set
1     BIAS         B D R M         BIAS_WAIT cycles have passed
2     PRESET       B V S D R M     PRESET_WAIT cycles have passed and no commit
                                   waits, to SEARCH, or to CLOSE with band_force
3     SEARCH       B V S R         the search is done
4     CLOSE        B V P S D R     RING_LEAD cycles have passed
5     LOCK_WAIT    B V P O         locked rises, to CAL or LOCKED, or
                                   LOCK_TIMEOUT cycles pass, to PRESET
6     LOCKED       B V P O         cal_en set and trim_force clear, or locked falls
7     CAL          B V P O         locked falls, or cal_en cleared
8     COMMIT       B V S D R M     the new ratio is loaded, to PRESET
9     SLEEP_IN     B V P D R       one cycle has passed
10    SLEEP        D R             standby is released
11    WAKE_BIAS    B D R           BIAS_WAIT cycles have passed, to WAKE_RING, or
                                   to PRESET if no band was found before
12    WAKE_RING    B V P D R       RING_LEAD cycles have passed, to LOCK_WAIT
====  ===========  ==============  ==============================================

A cleared enable returns every state to IDLE. Standby (the standby pin or
CTRL.standby) is taken from any state from BIAS to CAL. From BIAS, PRESET and
SEARCH, where the loop is open and the pump off, it goes straight to SLEEP;
from CLOSE and the closed-loop states it passes SLEEP_IN, which holds the PFD
and divider for a cycle before the ring and bias stop. No band has been found
in the open-loop states, so the exit runs the preset and the band search.

A loop that has not locked LOCK_TIMEOUT cycles (40 us) after entering
LOCK_WAIT has lost its band, by a drift past the band's headroom or a step of
the reference, and the sequencer goes back to PRESET and runs the band search
again. Lock takes 10 us or less from a 2 ns error on transistors and relock 5
us, and the lock detector asserts locked 64 cycles later, so the timeout is
about three times the longest of these. A commit
waiting in SEARCH, CLOSE, LOCK_WAIT, LOCKED or CAL moves the sequencer to
COMMIT, which clears locked and search_done, holds the divider, the PFD and the
modulator, loads the ratio and goes back to PRESET, so the band search is run
again for the new ratio. Band and trim are kept through a commit, and so are
cal_done and the tracking.

1.2 Band search
~~~~~~~~~~~~~~~

A higher band code adds capacitance, so a band whose count exceeds the target
is too fast and keeps its bit. The search sets one bit at a time from code 32.
For each trial it waits 8 cycles, opens the gate for COUNT_CYCLES (512)
reference cycles, and reads the count of fdiv edges once the gate has closed in
the fdiv domain. The target is COUNT_CYCLES, since fdiv runs at the reference
frequency when the band is right. After six trials the search has the last band
that counted fast (b) and counts b and b + 1 once more, and the band whose count
is nearer the target is kept. A tie keeps b. A search that ends at 63 keeps 63.
Each count takes about 528 cycles, so the eight counts take about 85 us.

1.3 Calibration
~~~~~~~~~~~~~~~

A comparison follows the sequence of doc/blocks/cal.rst, section 3. chop is
set and zero raised together, az is high for the last CAL_AZ (50) cycles of a
CAL_SETTLE (400, 8 us) wait, and zero falls on the falling edge after az falls.
After another CAL_SETTLE wait, CAL_DECISIONS (16) strobes of one cycle are
given CAL_SPACING (25) cycles apart, and each decision is read just before the
next strobe. A comparison takes 1200 cycles (24 us). More than 8 decisions high
reads as a weaker sink with chop low, and as a stronger sink with chop high.

The trim is found by a successive approximation from code 32, once with chop
low and once with chop high, and the mean of the two codes, rounded up, is
kept. cal_done is then set. Tracking runs comparisons in pairs, chop low then
chop high, and moves the trim by one code when both comparisons of a pair ask
for the same direction with a majority (a count of 8 of 16 asks for neither). A search that ends at code 0 or 63,
or tracking that reaches either, sets cal_fail. The trim is then held at that
code and calibration stops, while the loop stays closed and locked. Clearing
cal_en clears cal_done and cal_fail, and setting it again restarts the search.
A loss of lock stops a comparison. After relock the search starts again if it
had not finished, and tracking resumes if it had.

1.4 Lock detector
~~~~~~~~~~~~~~~~~

up_mon and dn_mon are sampled on the falling edge of ref_clk through two flops
on that edge. A cycle is good when neither was high. locked rises after
LOCK_CYCLES (64) good cycles in a row, and falls after LOSS_CYCLES (4) bad
cycles in a row, which also sets the sticky lost_lock. The detector runs only
in LOCK_WAIT, LOCKED and CAL, and holds locked low elsewhere.

1.5 Ratio and modulator
~~~~~~~~~~~~~~~~~~~~~~~

INT, FRAC and CTRL.frac_en are written freely and take effect together through
a commit (CTRL.commit written as one). The commit checks the mean ratio
INT + FRAC/65536 (FRAC counted only with frac_en set) against 12.8 to 16.0.
12.8 is not a whole number of steps, so the lowest ratio taken is INT 12 with
FRAC 52429. A ratio outside the range is refused, the ratio in use is kept and
bad_ratio is set. An accepted commit clears bad_ratio and waits until the
sequencer holds the modulator in reset, and only then loads int_ratio and frac.
The modulator is released on fdiv edges through two flops, so both are steady
for two fdiv edges before the first one that uses them.

The modulator has one adder between registers. Its second accumulator adds the
first one's registered sum a clock later, and its third the second one's, with
the carries delayed to match, so its sequence is that of the chained
accumulators two fdiv cycles later. The ratio leaves a register. The
combiner's registered carries and int_ratio give two candidate ratios, and the
third accumulator's carry selects one of them. Until the first fdiv edge after
reset the port shows int_ratio. The longest path in the fdiv domain is then
one 16-bit adder (section 8).

Beside that register a second one, late_q, holds the same ratio less
RELEASE_LATE, never less than 8, for the first period after a release
(section 5). first_seen, a flop cleared by div_rst and set by the divider's
first edge, selects it: while first_seen is clear the port carries late_q, and
from the first edge on the modulator's ratio. No fdiv edge comes while
first_seen is clear, so late_q is read only while it is steady, and the
select's own path, first_seen's clock to the port, is the one the flow times.

The modulator is held in IDLE, BIAS, PRESET and COMMIT. Everywhere else it
runs whenever fdiv runs, during the band search as well, so the count sees the
mean ratio. In standby and in CLOSE, fdiv stops with the divider and the
modulator keeps its state.

1.6 Standby
~~~~~~~~~~~

On entry the output buffer is disabled, and pfd_rst and div_rst rise on the
next falling edge of ref_clk, between the pulses that follow the rising edges.
The pump, the ring and the bias are switched off on the rising edge after
that, once the PFD is held. preset_en
stays low, so the filter holds vctrl. Band, trim, the calibration state and the
modulator state are kept. On exit the bias is enabled for BIAS_WAIT cycles, the
ring and the pump for RING_LEAD cycles (60 ns, longer than the ring's start-up
of 12.6 to 16.3 ns), and the divider and PFD are then released as in section 5.

1.7 Start in the closed loop or in standby
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With START_CLOSED set, reset leaves the sequencer in WAKE_RING with the band
ready, so the logic starts as it does on a standby exit. For the loop deck the
registers are preset through the parameters: CTRL_RESET 16'h0035 (enable,
frac_en, band_force, trim_force), BAND_RESET and TRIM_RESET the preset codes,
and INT_RESET and FRAC_RESET the ratio. Counting rising ref_clk edges after
rst_n rises, the reset synchronizer releases on the second, bias_en, vco_en and
pump_en rise on the third, div_rst falls on the sixth and pfd_rst on the
falling edge after it. The lock detector then runs, so locked rises 64 good
cycles after lock. The cosimulated top is compiled with these parameters, for
example ``iverilog -g2012 -s logic_cosim -P logic_cosim.START_CLOSED=1 -P
logic_cosim.CTRL_RESET=16'h0035 -P logic_cosim.BAND_RESET=6'd25 -P
logic_cosim.TRIM_RESET=6'd36``, with the files of the cosim rule in the
Makefile.

With START_SLEEP set, reset leaves the sequencer in SLEEP with the band ready,
so a run can start inside standby. The reset values of the analog control
flops are those of SLEEP, so nothing moves as the logic leaves reset. The
standby pin's synchronizer is cleared by reset, so CTRL_RESET must hold
CTRL.standby too, or the sequencer leaves SLEEP on the first cycle. The
standby bench (doc/pll.rst, section 6) starts its standby run so, and writes
CTRL without standby once the pin is seen. Neither parameter changes the
synthesised logic at its default.

2 Ports
-------

The ports of pll_logic are listed in the table below. The analog controls have
the names and levels of spice/pll.spice.

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
ref_clk    input      Reference clock, 50 MHz
rst_n      input      Asynchronous reset, low active, released on ref_clk
standby    input      High requests standby, synchronized to ref_clk
reg_sel    input      Register access on this cycle
reg_write  input      With reg_sel, writes reg_wdata on the rising ref_clk edge
reg_addr   input      Register address, 4 bits
reg_wdata  input      Write data, 16 bits
reg_rdata  output     Read data of reg_addr while reg_sel is high, else 0
locked     output     Lock detector output, also STATUS bit 0
fdiv       input      Divider output, clocks the modulator and the edge counter
up_mon     input      UP of the PFD, for the lock detector
dn_mon     input      DN of the PFD, for the lock detector
cal_out    input      Comparator decision
bias_en    output     High enables the bias
pump_en    output     High enables the charge pump
vco_en     output     High enables the ring
preset_en  output     High closes the preset switch
pfd_rst    output     High holds the PFD in reset
div_rst    output     High holds the divider in reset
out_en     output     High enables the output buffer, in the closed-loop states
band       output     Band code, 6 bits, high adds capacitance
trim       output     Sink trim code, 6 bits, high sinks more
ratio      output     Division ratio from the modulator, 5 bits, fdiv domain, less
                      RELEASE_LATE in the first period after a release (section 5)
cal_chop   output     Chop state of the calibration filter, changes on falling edges
cal_zero   output     Both averages on UP, changes on falling edges
cal_az     output     Comparator auto-zero
cal_clk    output     Comparator strobe, high for one cycle
=========  =========  ==========================================================

The parameters and their defaults are listed in the table below. The waits
count ref_clk cycles of 20 ns.

=============  =========  =====================================================
Parameter      Default    Function
=============  =========  =====================================================
BIAS_WAIT      50         Bias settling, 1 us
PRESET_WAIT    500        C1 charging with the preset switch, 10 us
COUNT_CYCLES   512        Count window of the band search, also its target
LOCK_CYCLES    64         Good cycles before locked
LOSS_CYCLES    4          Bad cycles before lost_lock
CAL_SETTLE     400        Settling of the averages, 8 tau
CAL_AZ         50         Length of az
CAL_SPACING    25         Cycles between decisions
CAL_DECISIONS  16         Decisions in one comparison
RING_LEAD      3          Ring running before the release, 60 ns
RELEASE_LATE   3          Ring edges taken off the first period after a release
LOCK_TIMEOUT   2000       Cycles in LOCK_WAIT before the preset and search rerun, 40 us
START_CLOSED   0          Reset leaves the sequencer in WAKE_RING
START_SLEEP    0          Reset leaves the sequencer in SLEEP (over START_CLOSED)
CTRL_RESET     16'h000c   Reset value of CTRL
INT_RESET      14         Reset value of INT and of the ratio in use
FRAC_RESET     26214      Reset value of FRAC, and of the fraction in use
BAND_RESET     32         Reset value of BAND and of the band found
TRIM_RESET     32         Reset value of TRIM and of the calibrated trim
=============  =========  =====================================================

3 Registers
-----------

Registers are written on the rising ref_clk edge with reg_sel and reg_write
high, from the third rising edge after rst_n rises. The registers and their
bits are listed in the table below.

=======  ======  =======  ======  ======================================================
Address  Name    Bits     Access  Function
=======  ======  =======  ======  ======================================================
0        CTRL    0        RW      enable, starts the sequence, cleared stops everything
0        CTRL    1        RW      standby
0        CTRL    2        RW      frac_en, FRAC counts in the next commit
0        CTRL    3        RW      cal_en, calibration and tracking in lock
0        CTRL    4        RW      band_force, band from BAND and no search
0        CTRL    5        RW      trim_force, trim from TRIM and no calibration
0        CTRL    6        W       commit, writing one applies INT, FRAC and frac_en
1        INT     15:0     RW      Integer part of the ratio, 12 to 16
2        FRAC    15:0     RW      Fraction of the ratio in units of 2^-16
3        BAND    5:0      RW      Write: forced band. Read: band in use
4        TRIM    5:0      RW      Write: forced trim. Read: trim in use
5        STATUS  0        R       locked
5        STATUS  1        R, W1C  lost_lock, sticky, cleared by writing one
5        STATUS  2        R       search_done, cleared by a commit
5        STATUS  3        R       cal_done
5        STATUS  4        R       cal_fail
5        STATUS  5        R, W1C  bad_ratio, also cleared by an accepted commit
5        STATUS  11:8     R       Sequencer state, codes of section 1.1
=======  ======  =======  ======  ======================================================

4 Clock-Domain Crossings
------------------------

The logic has two clocks, ref_clk and fdiv, and takes four asynchronous
inputs. Each crossing is listed in the table below.

=================  ============  ============  =========================================
Signal             From          To            Scheme
=================  ============  ============  =========================================
rst_n              pin           ref_clk       pll_reset_sync, released on two edges
standby            pin           ref_clk       pll_sync, two flops
up_mon, dn_mon     PFD           ref_clk fall  Two flops on the falling edge
cal_out            comparator    ref_clk       pll_sync, read 20 or more cycles later
gate               ref_clk       fdiv          Two flops in fdiv_counter
gate_seen          fdiv          ref_clk       pll_sync, closes the handshake
count (12 bits)    fdiv          ref_clk       Read only after gate_seen has returned
                                               low, when the count no longer moves
modulator hold     ref_clk       fdiv          Asserted at once, released by
                                               pll_reset_sync on two fdiv edges
int_ratio, frac    ref_clk       fdiv          Changed only under the modulator hold
ratio              fdiv          divider       Settles after the fdiv edge, a whole
                                               period before the divider loads it
div_rst to the      ref_clk       fdiv          first_seen cleared at once; the divider
first-period                                   is held, so fdiv is stopped until its
select                                         first edge; one fdiv period bounds it
=================  ============  ============  =========================================

A band search with no fdiv edges never sees gate_seen rise, and reads a count
of zero after a 32-cycle time-out, so a dead ring reads as a slow band and the
search can't stall. fdiv_counter leaves reset on rst_n directly, while its gate
is low, so no flop sees its input change at release.

5 Release Timing
----------------

The divider, the PFD and the modulator are released in the same way after the
band search and on a standby exit. div_rst falls just after a rising edge of
ref_clk (t0), and pfd_rst falls on the following falling edge (t0 + 10 ns).
The logic relies on the divider's rule that its first output edge (edge 0)
follows the fourth rising edge of the ring after div_rst falls (the third when
div_rst falls just after a rising edge), and that the period from edge 0 to
edge 1 has the ratio present when div_rst fell (doc/blocks/divider.rst,
sections 1 and 2). Edge 0 must come before the PFD leaves reset at t0 + 10 ns,
which holds for any ring above about 430 MHz, so it is not compared. The band
search leaves the ring within 640 to 800 MHz before every release. The ring
runs for RING_LEAD cycles before t0, so its 12.6 to 23.1 ns start-up is over
before the release.

Edge 0 is three ring periods later than a divider started on the first ring
edge would give, because the release is retimed by the ring. Left as it is,
edge 1 would reach the PFD about 6.5 ns after the reference edge at t0 + 20 ns,
a third of a reference period, and the relock would spend most of its time
removing it (doc/notes/relock_first_error.rst). The ratio bus therefore
carries the modulator's ratio less RELEASE_LATE (3) from div_rst until the
first fdiv edge, and never less than 8. The first comparison then pairs the
reference edge at t0 + 20 ns with edge 1, one ratio of ring periods after the
first ring edge that follows t0, and the first phase error is the divider's
delay, that ring edge's place within its period and the modulator's
accumulated excursion. With ratios of 9 and 10 (an integer part of 12 or 13
and the modulator at its lowest) only one or two edges can be taken off, and
the rest of the three periods stays in the first error.

The modulator keeps its state across the release, so the ratio present at t0
is the one it last presented, and the sequence continues from there. After a
commit the modulator starts from its reset state and presents INT for the first
five periods, because its reset is released on two fdiv edges and its pipeline
is two clocks long.

6 Verification
--------------

The logic bench (benches/logic.py, run as ``signoff sim signoff/pll.toml logic
--corner typical``) builds benches/logic_tb.sv with the loop model
(model/pll_plant.sv) in Verilator through ``make logic``, and runs each case
as its own simulation on the model parameters of the typical corner,
tests/cases/model_typical.params. Each case starts from reset and checks
itself. The cases are listed in the table below.

============ ==================================================================
Case         Checks
============ ==================================================================
cold_640     Cold start at 12.8: the band kept is the nearer of the final pair
             by the search's own counts, and by the oscillator's frequency
             within two counts, and within 3 % of the target, lock, cal_done
             without cal_fail or lost_lock, frequency within 0.1 %, on-time
             balance within 2 % over 20 us
cold_720     The same at 14.4
cold_800     The same at 16.0
retune       640 to 800 MHz and back through commits: locked and search_done
             clear at once, the band changes and is checked as above, relock
             and frequency
path_offset  Cold start at 14.4 with a 30 ps path offset in the calibration
             path, modulator running, on-time balance within 2 %
ramp         Path offset of 30 ps, lock at -40 C, then a ramp to 125 C at
             10 C/ms with tracking: still locked, no lost_lock or cal_fail,
             on-time balance within 2 % at the end
cal_fail     30 % added sink mismatch: cal_fail set, trim held at 0 or 63,
             locked kept, no lost_lock
standby      100 us of standby from lock: every block off, bias 1 us before the
             ring, ring 40 ns or more before the release, band, trim and
             modulator state kept, first phase error under 5 ns, relock within
             20 us, no lost_lock, calibration state kept
loss         5 % step of the reference period: lost_lock set and locked
             cleared, relock, lost_lock sticky until written, and relock after
             the step back
bad_writes   INT 17, 16 + 1/65536, 12 + 52428/65536 and 12 without frac_en
             refused with bad_ratio, the ratio in use, band and lock kept
standby_open Standby asked in BIAS, PRESET and SEARCH: SLEEP within 1 us, no
             SLEEP_IN, no pump_en, no ring start, every block off; the exit
             passes PRESET, searches and locks within 0.1 %
lock_timeout 25 % step of the reference period from lock at 14.4, past the
             band's reach: one time-out after LOCK_TIMEOUT cycles, a new band
             search whose band is checked as above, lock at 900 MHz
============ ==================================================================

Every case also fails on any assertion of the loop model (model/model_params.sv,
``violation``), such as a divider ratio under 8, vctrl past a rail, the pump's
vcp outside its compliance or a preset switch closed before the bias is ready.
The bench's verdict line of each case gives its failed checks and the model's
assertion count.

The bench prints failures (failed cases, plus one if Yosys infers a latch or
can't run), cases and latches, and runs the Icarus reset test
(tests/rtl/tb_logic_reset.sv), which holds rst_n low, reads every register
address, releases rst_n and prints reset_unknowns, the reads in which any
output of pll_logic is X or Z. The latch check synthesizes the RTL with
``yosys -p "read_slang ...; synth -top pll_logic"`` and counts latch cells.
tests/faults/band_search_farther.patch makes the search keep the farther band
of the pair, and the bench must then fail. tests/faults/preset_before_bias.patch closes the preset
switch in BIAS as well, before the bias is ready; the loop still locks, and
only the model's assertion fails the bench.

7 Results
---------

The figures in this section come from ``python3 benches/logic.py`` (the logic
bench as signoff runs it) at commit e69e2c0, on the loop model with
tests/cases/model_typical.params, which the model bench made from the
schematic block runs of the typical corner. They are figures of the model, not
of transistors. The bench printed failures = 0, cases = 12, latches = 0 and
reset_unknowns = 0, with no model assertion in any case, and took 48 s of wall
time with the build up to date. Building the bench in Verilator takes about
25 s of wall time and 35 s of CPU time more. The main results of the cases are
given in the table below. Balance is the difference of the mean UP and DN
on-times over 1000 cycles, relative to their mean.

============  =====  ===========  =====  =========  ===========================
Case          Band   Frequency    Trim   Balance    Other
============  =====  ===========  =====  =========  ===========================
cold_640      36     640.063 MHz  29     -0.013 %   band 37 at 634.43 MHz
cold_720      26     720.012 MHz  28     -0.330 %   band 27 at 713.43 MHz
cold_800      18     800.072 MHz  30     0.523 %    band 17 at 809.11 MHz
path_offset   26     720.012 MHz  28     -0.330 %   30 ps path offset
ramp          26     719.992 MHz  29     -0.142 %   at -40 C, trim 27 at 125 C
cal_fail      -      locked       0      none       cal_fail set, lock kept;
                                                    band not printed
standby       26     719.892 MHz  28     none       relock 1.59 us, first phase
                                                    errors -1.84, 1.80 and
                                                    -0.14 ns
standby_open  26     719.900 MHz  32     none       SLEEP within 1 us from
                                                    BIAS, PRESET and SEARCH
lock_timeout  26     720.115 MHz  28     none       time-out after 39.61 us
                                                    against 40.00 us
============  =====  ===========  =====  =========  ===========================

The retune case returned to band 36 at 640 MHz after band 18 at 800 MHz. In
the loss case the loop relocked at 758.27 MHz after the 5 % reference step,
with lost_lock set and held until it was written, and no time-out. In the
model the path offset enters path a alone, so the comparator's auto-zero
stores it with the comparator's own offset and removes it before the chop
mean is taken. The successive approximation with chop low then ends on the
same code as the mean at 720 MHz, with or without the offset. The chop mean
itself acts only on the front end's error ahead of the swap (cal_offset_s in
the parameter file).

With tests/faults/preset_before_bias.patch applied to a copy, every case
passed its own checks and failed on the model's assertion "preset switch
closed while the bias is off" at 0.29 us, failures = 12.

With tests/faults/band_search_farther.patch applied to a copy of the
repository, the bench gave failures = 9, every case that runs a band
search, in a run of an earlier version that found band 20 at 720 MHz.
At 720 MHz the final counts were 515 for band 20 and 508 for band 21,
and the patched search kept band 21. Its frequency is 0.37 % farther from the
target, inside the two counts that the frequency check allows, so that case is
caught by the count check alone.

8 Flow and Timing
-----------------

The logic is taken from RTL to a routed layout by the kit's stock OpenROAD
flow (OpenROAD-flow-scripts, platform sky130hd). flow/run.sh runs the flow's
finish target with flow/config.mk in a run folder. Synthesis reads the RTL
with the slang front end, since read_verilog can't read it, and runs with
-noabc and without the stock adder map, which would map the modulator's small
sums to slow full-adder cells. Timing is repaired at the slow and the fast
corner at once. The clock tree step skips its own repair, and flow/post_cts.tcl
reads the SDC again once the tree is built, so that the port budgets follow
the tree, and then repairs timing. The settings are listed in the table below.

==================  ==========================================================
Setting             Value
==================  ==========================================================
Platform            sky130hd
Front end           slang (SYNTH_HDL_FRONTEND)
Synthesis           -noabc, no adder map (ADDER_MAP_FILE), ABC period 6131 ps
Corners             slow ss_100C_1v60, fast ff_n40C_1v95
Utilization         40 %, die 217.2 x 217.2 um
Hold margin         0.1 ns
Repair after tree   flow/post_cts.tcl (SKIP_CTS_REPAIR_TIMING = 1)
Threads and seed    NUM_CORES = 2, OR_SEED = 1
==================  ==========================================================

8.1 Clocks and port budgets
~~~~~~~~~~~~~~~~~~~~~~~~~~~

flow/pll_logic.sdc defines the two clocks of the table below, with 0.2 ns of
setup and 0.05 ns of hold uncertainty and a 5 % derate, early and late, on
cells and nets. fdiv is fastest with the ring at the band search's top, band
0 at 0.85 V, 1312.8 MHz at the fast corner and -40 C (doc/blocks/vco.rst,
section 3.3), divided by the least ratio that the modulator presents, 9. The
period is kept at that of 1468.0 MHz, the ring's top at 1.3 V before the ring
bias of cd756e8, which covers it with 12 % to spare; the ring reaches 1.3 V
only in a band near its lock band. The same period is used at both corners.

=======  ========  ============================================================
Clock    Period    Source
=======  ========  ============================================================
ref_clk  20 ns     Reference, 50 MHz
fdiv     6.131 ns  1468.0 MHz / 9 = 163.1 MHz
=======  ========  ============================================================

Inputs are driven by a sky130_fd_sc_hd__buf_2 and outputs carry 20 fF. The
budgets are listed in the table below. The register port and the analog
controls count from the mean clock arrival at the registers (at_mean_arrival
of /opt/signoff/sdc.tcl). Every analog control must settle 2 ns before the
edge of ref_clk opposite to the one that launches it, which is checked against
both edges. The release of div_rst gets 3 ns, because the divider's first
edge, four ring periods later (6.95 ns at 640 MHz with the divider's delay),
must come before pfd_rst falls on the next falling edge. ratio counts from
the fdiv pin, because the divider loads it four ring periods before its next
output edge (2.72 ns at 1468.0 MHz) and its load flops need 0.28 ns more.

========================================  =========  =====================  =====  =====
Ports                                     Direction  Reference              Max    Min
========================================  =========  =====================  =====  =====
reg_sel, reg_write, reg_addr, reg_wdata   input      ref_clk, mean arrival  6.0    0.5
reg_rdata, locked                         output     ref_clk, mean arrival  6.0    0.0
Analog controls                           output     ref_clk, both edges    2.0    0.0
div_rst after a rising edge               output     ref_clk, falling edge  7.0    0.0
ratio                                     output     fdiv at the pin        3.0    0.0
========================================  =========  =====================  =====  =====

Delays are in ns. reg_rdata is decoded from reg_sel and reg_addr in the same
cycle, so the read path has 8 ns.

8.2 Crossings
~~~~~~~~~~~~~

Each crossing of section 4 is constrained as the table below lists. The paths
get a bound with set_max_delay -ignore_clock_latency and no hold check, and no
path between the clocks is left to a clock group, so a crossing added without
an exception would be timed as a synchronous path between unrelated clocks.

=======================================  ============================================  ========
Crossing                                 From and to                                   Bound
=======================================  ============================================  ========
rst_n, standby, cal_out, up_mon, dn_mon  pin to the first flop, and rst_n to the       2 ns
                                         reset synchronizers and the fdiv counter
gate                                     search.gate to counter.gate_meta              6.131 ns
gate_seen                                counter.gate_seen to gate_ack_sync.meta       6.131 ns
Modulator hold                           mod_hold_q to the reset pins of mod_reset     6.131 ns
count (12 bits)                          counter.count to search.sample                20 ns
int_ratio, frac                          regs.int_ratio and regs.frac to the fdiv      20 ns
                                         domain and to ratio
=======================================  ============================================  ========

The first stages get one fdiv period, so the handshake and the reset release
keep their latency. The count is read two ref_clk cycles or more after it
stops, and int_ratio and frac change only while the modulator is held, two
ref_clk cycles or more before it is released, so one ref_clk period bounds
them. The recovery and removal checks of the registers that the two reset
synchronizers release are timed in their own clock.

8.3 Results
~~~~~~~~~~~

The flow bench (benches/flow.py, run as ``signoff sim signoff/pll.toml flow
--corner typical``) runs flow/run.sh in its run folder and times the routed
design in OpenSTA within OpenROAD (flow/sta.tcl), one Liberty corner at a
time, with the SDC, a 5 % derate on cells and nets and the parasitics that the
flow extracted from the routed layout. It counts the detailed router's DRC
markers and the antenna violations of a check_antennas on the routed design
(flow/checks.tcl). The figures of ``signoff sim signoff/pll.toml flow --corner
typical`` on the tree of the first-period select (section 5) are listed in the
table below. They come from the routed layout, with parasitics from OpenRCX
and the kit's Liberty.

==========================  ==============  =========================================
Figure                      Value           Worst endpoint
==========================  ==============  =========================================
setup_slack_slow_ns         0.0717          ratio[1] from first_seen, fdiv
hold_slack_slow_ns          0.3015          regs.int_ratio[0], reset removal
setup_slack_fast_ns         1.5844          ref_reset.rst_n reset pin, rst_n bound
hold_slack_fast_ns          0.1088          lock.up_sync, ref_clk falling edge
route_violations            0               no DRC marker, no antenna violation
Cells                       2842            357 flip-flops
Area                        26922 um^2      cells, on a 56495 um^2 core
==========================  ==============  =========================================

The modulator's adders of 10 bits or more are kept as modules of their own and
mapped as Kogge-Stone trees (flow/config.mk). Flattened, ABC mapped them as
ripple chains of maj3 cells, which met the slow corner by 0.1156 ns before the
select was added and missed it by 0.899 ns with it; the trees cost about 2800
um^2 of the 5349 um^2 that the area grew by (doc/notes/relock_first_error.rst
section 4). The figures of the run at f923c51, before the select, were setup
0.1156 and hold 0.3259 ns at slow, setup 1.5883 and hold 0.1092 ns at fast,
2062 cells and 21573 um^2 on a 45479 um^2 core. In the clean CI run of
e69e2c0, with the sequencer's LOCK_WAIT time-out added, the flow bench gave
setup 0.1811 and hold 0.3065 ns at slow, setup 1.6223 and hold 0.1081 ns at
fast, no route violations, 2885 cells and 27337 um^2; the slow corner's setup
slack moves by about 0.1 ns with the placement of each version.

The cell count leaves out fill and tap cells. The flow of b249484, run once by
flow/run.sh alone and once by the bench, gave the same routed database (the
flow's own hash of 5_2_route.odb) and the same four slacks, so the layout
follows from the tree and the seed. In the run at f923c51 the longest path at
the slow corner was the second accumulator's 16-bit sum, which arrived 6.34 ns
after the fdiv edge at the pin, with 0.84 ns of tree, against 6.46 ns; with
the select it is first_seen's clock to ratio[1]. The bench took 344 s of wall
time and 577 s of CPU time beside the logic bench. At f923c51 it took 426 s
and 679 s while other jobs ran on the machine, and the flow 392 s of it, 268 s
in detailed routing; at b249484, before the bound on the asynchronous inputs
left out the capture clock's latency, 336 s and 554 s on a quieter
machine. The first routed runs missed setup at the slow corner in the
modulator (doc/notes/logic_flow_modulator_setup.rst).
