Datasheet
=========

Cahdel is a deskew DLL for the general clock of an SoC in SKY130. It takes the 500 to 800 MHz
clock of the chip's main PLL and aligns the far leaf of a repeated clock spine to it, at 1.8 V
±5 % from −40 to 125 °C. The fine delay comes from tristate-inverter sections that are enabled
one by one beside an always-on section, the way a section-switched ring DCO sets its drive, so
no step is unbounded. The analog blocks are hand-written SPICE on the kit's devices, and the
controller is SystemVerilog taken through the kit's OpenROAD flow.

The rows are judged on the first loop, with one spine segment, its return path and dummy, and one
leaf of 64 flops. The four-segment spine with two leaves is built and its benches run by hand,
but at ss it misses the supply-jitter and latency rows (Full spine, below). The single segment
misses supply jitter too, with slow transistors at 1.71 V and −40 °C. The fine line is
drawn, and every testbench simulates its extraction. The rest of the DLL is schematic with
estimated wire loads, so each transistor figure below says whether it comes from a run with the
extracted fine line or from an earlier run on the schematic line.

Block diagram
-------------

The forward path runs from the reference pin to the leaf:

- The receiver (``rx``) takes ``ref_in`` and gives ``refr``, which splits to the line and to
  the dummy.
- The line gate holds the line input low while ``line_on`` is low and opens and closes only in a
  low phase of the reference.
- The coarse line is 64 inverter-pair cells folded into eight rows of eight. The tap mux selects
  one of its 64 taps through a two-level transmission-gate tree in reflected order, so a ±1 step
  switches one level only.
- The fine line has one input inverter, two tristate-inverter stages, each with an always-on
  section and eight graded sections enabled by a thermometer code, and its own code latches. It
  is the one analog block drawn so far.
- A size-4 repeater drives 1 mm of spine into the leaf driver and a leaf of 64
  sky130_fd_sc_hd__dfxtp_1 clock pins on their own supply.

The feedback side sits at the receiver:

- The return path (a repeater, 1 mm of wire and two receiver copies) brings the far-leaf tap
  back as ``fbk``.
- The dummy is a twin of the return path with one receiver copy and delays ``refr`` to ``refd``.
  The two paths hold the same stages, so at lock the leaf edge meets the reference edge at the
  pin, modulo whole periods.
- The bang-bang detector, a StrongARM sense-amplifier flop with an SR latch, samples ``fbk`` on
  the rising edge of ``refd``.
- Three divide-by-2 cells make ``clk_ctl`` (``refd`` / 8) from a buffered copy of ``refd``.
  The capture block registers the decision of ``refd`` edge 7 as ``ref_late`` and makes the
  load request ``load`` for the mux and the fine line.
- The controller (``dll_ctrl``) runs on ``clk_ctl`` and drives the coarse and fine codes and
  ``line_on``.

The capture block changes ``ref_late`` on the falling edge of ``refd`` at 7.5 reference cycles,
0.5 T before ``clk_ctl`` rises. The controller moves its codes just after that edge, and
``load`` is high from cycle 2 to cycle 4 of the update, after the codes have settled. The mux
samples ``load`` on its own output, switches its selects while the old and the new tap are both
low, and hands the same sample to the fine line, so the coarse and the fine step leave on the
same output edge.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Reference frequency
     - 500 to 800 MHz
   * - Supply (``vdd``, ``vdd_sink``)
     - 1.71 to 1.89 V
   * - Temperature
     - −40 to 125 °C
   * - Controller clock ``clk_ctl``
     - reference / 8, 62.5 to 100 MHz
   * - Update interval
     - 8 reference cycles

Sign-off runs three corners. Wire ladders built by hand take the factor ``cwire``, since the
kit's capacitance corner moves only its own capacitors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives, ``cwire``
   * - tt
     - tt
     - 1.80 V
     - 25 °C
     - typical, 1.0
   * - ss
     - ss
     - 1.71 V
     - 125 °C
     - high, 1.1
   * - ff
     - ff
     - 1.89 V
     - −40 °C
     - low, 0.9

Pins
----

The analog core (``dll_core``) holds everything from the receiver to the detector, the dividers
and capture, with the spine segment and the leaf.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``ref_in``
     - input
     - reference from the PLL
   * - ``leaf_far``
     - output
     - far-leaf tap, beside the farthest flop, where the return path starts
   * - ``clk_ctl``
     - output
     - controller clock, ``refd`` / 8
   * - ``ref_late``
     - output
     - registered decision, 1 when ``fbk`` reaches the detector before ``refd`` and more delay
       is needed
   * - ``c0`` to ``c5``
     - input
     - coarse code, 0 to 63
   * - ``fa0`` to ``fa7``
     - input
     - section enables of fine stage A, thermometer from bit 0
   * - ``fb0`` to ``fb7``
     - input
     - section enables of fine stage B, thermometer from bit 0
   * - ``line_on``
     - input
     - line gate enable, low holds the line input low
   * - ``vdd``
     - supply
     - DLL supply
   * - ``vdd_sink``
     - supply
     - the leaf flops' own supply
   * - ``vss``
     - ground
     -

The controller's ports follow. The timing column gives the budgets of the flow's constraints,
counted from ``clk`` at the controller's port (design notes, Controller flow).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
     - Timing
   * - ``clk``
     - input
     - ``clk_ctl``
     - 10 ns period at 800 MHz
   * - ``rst_n``
     - input
     - reset, asserted asynchronously and released through a two-flop synchroniser
     - one period to the synchroniser
   * - ``ref_late``
     - input
     - decision from the capture block
     - changes 8.75 to 9.38 ns after the edge
   * - ``standby``
     - input
     - standby request, asynchronous, through a two-flop synchroniser
     - one period to the synchroniser
   * - ``reg_we``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``
     - input
     - register write, sampled on the rising edge of ``clk``
     - 2 ns on the host's side
   * - ``reg_rdata[7:0]``
     - output
     - register read, combinational from ``reg_addr``
     - 2 ns on the host's side
   * - ``coarse[5:0]``
     - output
     - coarse code to ``c0`` to ``c5``
     - within 1.7 ns of the edge, 10 fF
   * - ``fine_a[7:0]``, ``fine_b[7:0]``
     - output
     - section enables to ``fa`` and ``fb``
     - within 1.7 ns of the edge, 10 fF
   * - ``line_on``
     - output
     - line gate enable
     - within 1.7 ns of the edge, 10 fF
   * - ``lock``, ``lost``, ``range_error``
     - output
     - status flags, as in STATUS
     - 2 ns on the host's side

The fine code runs from 0 to 16, and a larger code gives more delay. Code f enables 16 − f
sections, half of them rounded up in stage A and the rest in stage B, so one step alternates
between the two stages. Code 16 leaves only the always-on sections.

Registers
---------

Registers are 8 bits wide and are written on the rising edge of ``clk_ctl``. A write acts from
the next update on, and a write of a value outside the range given is ignored. Bits not listed
read 0, and address 7 reads 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Reset
     - Bits
   * - 0
     - CTRL
     - 0
     - 0 ENABLE, 1 RESTART (write 1, reads 0), 2 STANDBY, 3 MANUAL
   * - 1
     - STATUS
     - 0
     - 3:0 state, 4 lock, 5 lost (write 1 to clear), 6 range_error, 7 acceleration armed
   * - 2
     - COARSE
     - 0
     - 5:0 reads the coarse code and writes the manual target (0 to 63)
   * - 3
     - FINE
     - 8
     - 4:0 reads the fine code and writes the manual target (0 to 16)
   * - 4
     - CARRY_CODES
     - 9
     - 4:0 fine codes moved at a carry or borrow (1 to 16)
   * - 5
     - RUN_LENGTH
     - 4
     - 3:0 agreeing decisions before an accelerated coarse step (1 to 15)
   * - 6
     - MIN_COARSE
     - 0
     - 5:0 lowest coarse code at which the sweep accepts a transition (0 to 63)

COARSE and FINE read the code register, which takes coarse 0 and fine 8 at the second
``clk_ctl`` edge in reset. The reset column of these two gives the manual targets.

.. list-table::
   :header-rows: 1

   * - State
     - Code
   * - idle
     - 0
   * - fill
     - 1
   * - sweep
     - 2
   * - confirm
     - 3
   * - track
     - 4
   * - standby
     - 5
   * - wait
     - 6
   * - walk
     - 7
   * - manual
     - 8
   * - halt
     - 9

CARRY_CODES resets to one coarse step in fine steps at tt. The mean coarse step over the mean
fine step of the loop bench's tables is 9.0, 9.5 and 8.4 at tt, ss and ff (84.2 ps over
149.3 / 16 ps at tt, CI run on commit 9d8f0cc), so a carry leaves the leaf within about one fine
step of where it was, except a carry or borrow between coarse 0 and 1. The step from code 0 to 1
through the tap mux is much shorter than the others, so there the leaf moves by several fine steps
against the correction, and the fine code then walks it back.

Operation
---------

The controller makes one update on every rising edge of ``clk_ctl``. Every mode moves the
coarse code by at most one step an update, because the mux is glitch-free only for ±1 steps.

Cold start
~~~~~~~~~~

``rst_n`` asserts asynchronously and releases at the second ``clk_ctl`` edge after it rises.
The reference must be running, since ``clk_ctl`` comes from it through the dummy. ``line_on``
falls with reset, so the gate closes the line in its next low phase, a whole update before the
code register takes coarse 0 and fine 8. The mux then takes the new code while every tap is low.
``line_on`` rises at the third ``clk_ctl`` edge after ``rst_n`` rises.

The host writes MIN_COARSE for the reference frequency (table below) and then sets ENABLE.

- Fill. The controller waits two updates for the loop to fill.
- Sweep. The coarse code steps up by one every update from 0, whatever the decision. The first
  early decision after two late ones holds the code for one update, and a second early decision
  at the same code accepts it. A late one resumes the sweep. A transition below MIN_COARSE is
  passed over.
- Track. Tracking starts at the accepted code with fine 8.

The model's cold lock from the worst start phase is given under Results (``cold_lock``).

Tracking and lock
~~~~~~~~~~~~~~~~~

In tracking the fine code moves by one per update, toward more delay when ``ref_late`` is 1. A
late decision at fine 16 is a carry, which moves coarse up by one and fine down to
16 − CARRY_CODES. An early decision at fine 0 is a borrow, which moves coarse down by one and fine
up to CARRY_CODES. ``lock`` is asserted after four reversals within 16 updates, and the loop
then dithers between adjacent codes.

Acceleration is armed on a standby exit from tracking and when ``lost`` is raised. While it is
armed, once RUN_LENGTH decisions in a row agree, each further agreeing decision moves coarse by
one in place of fine. The first reversal disarms it.

Standby and relock
~~~~~~~~~~~~~~~~~~

The ``standby`` pin or the STANDBY bit holds the codes, ignores the detector and clears ``lock``
without setting ``lost``, because the spine may drift while the loop is blind. ``line_on`` falls,
so the gate holds the line input low, while the dummy, the dividers and ``clk_ctl`` keep running.

On exit the gate opens, the controller waits two updates and returns to the state it left. A
standby taken in tracking resumes from the held codes with acceleration armed and needs four new
reversals for ``lock``. A standby taken in the sweep resumes the sweep. The relock time after
100 ps of spine drift runs from the update that leaves standby, which comes after the pin's
two-flop synchroniser, to the new ``lock``, and is given under Results (``relock``). A host that
times from the pin's fall sees some updates more.

Standby has not been simulated on transistors. The ``gate`` bench closes and reopens the gate
through a reset, which drives ``line_on`` the same way.

Loss of lock
~~~~~~~~~~~~

Eight agreeing decisions in a row while locked clear ``lock``, set the sticky ``lost`` and arm
acceleration. Tracking goes on. Writing 1 to STATUS bit 5 clears ``lost``.

Range error
~~~~~~~~~~~

``range_error`` is set and the controller halts with its codes held in two cases:

- The sweep reaches code 63 without an accepted transition. A stuck detector, a dead return path
  or a period longer than the line spans does this.
- A carry would pass coarse 63 or a borrow would pass coarse 0, because the spine drifts further
  than the line can follow.

RESTART clears ``range_error`` and walks the coarse code down to 0, and a new sweep follows if
ENABLE is set. Leaving the halt by clearing ENABLE or by manual control keeps the flag.

Restart and manual control
~~~~~~~~~~~~~~~~~~~~~~~~~~

RESTART, clearing ENABLE and leaving manual control walk the coarse code down to 0 one step an
update, with fine at 8. The sweep starts only from 0. In manual control the coarse code walks to
the COARSE target, and then fine takes the FINE target.

MIN_COARSE by frequency band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MIN_COARSE keeps the lock point above code 0 where the supply and temperature can drift while the
loop runs. Room below the lock point is needed only where the forward delay at code 0, at the
slowest end of the ranges, exceeds the period. A transition passed over lengthens the path by a
period and doubles its supply jitter, so each band takes the lowest value that holds.

.. list-table::
   :header-rows: 1

   * - Reference
     - MIN_COARSE
   * - 500 to 525 MHz
     - 0
   * - 525 to 550 MHz
     - 5
   * - 550 to 600 MHz
     - 4
   * - 600 to 625 MHz
     - 3
   * - 625 to 675 MHz
     - 2
   * - 675 to 725 MHz
     - 4
   * - 725 to 775 MHz
     - 3
   * - 775 to 800 MHz
     - 2

The values are the largest over the three processes, from the running line at the four ends of
the supply and temperature range (``cahdel.blocks.min_coarse_bands`` on the drift bench's end
runs of commit d09d7e0's circuits, schematic). The drift bench of the CI run on commit 9d8f0cc
read its ends within 0.001 ps of those files (``drift_ends_change_ps``). The table holds no
margin against another measure of the line.

Results
-------

Every testbench of this version simulates the drawn fine line's extraction in place of the
schematic line, and the loop decks delay the codes and ``line_on`` by the routed controller's
figures (957, 1811 and 630 ps at tt, ss and ff). No complete ``signoff run`` of the DLL on this
version is recorded, so the figures below come from the runs listed here, and the Source column
of each row names its own.

- Extracted figures come from ``signoff run -j 3 signoff/cahdel.toml`` on commit 71775b8 of the
  drawn line's branch, with the extracted fine line in every testbench and the earlier code delay
  estimates of 800, 1700 and 500 ps. The run was stopped after 68 minutes, before its ``drift``,
  ``twins``, ``powerup`` and ``logic`` benches, ``latency`` at tt and ff and its fault check had
  finished (design notes, Drawn line in the loop). Of the transistor benches' rows that finished,
  only ``tap_mux_phase`` was missed.
- Schematic figures come from ``signoff run`` on commit 9d8f0cc in a clean clone (the CI run),
  with the schematic fine line and estimated wire loads. That run ended SIGNOFF FAIL. Its spec
  check was OPEN with 35 of 36 items met, the miss being the controller's setup at the slow
  Liberty, and its fault check caught 2 of 3 faults and ended in an error, because the patch of
  the logic fault (``standby_keeps_lock``) no longer applied to the RTL. The patch was made again
  on commit e1330a5, and no signoff run of the faults on it is recorded.
- Model figures come from the sampled loop model on the block or line runs of the run named.
- The supply-jitter figures come from ``signoff sim signoff/cahdel.toml ripple`` at tt, ss and
  ff and at ss with the temperature at −40 °C, on the circuits of commit 61c952f with the
  extracted fine line, after the bench's lock rule took in code 0's excess through the mux
  (design notes, Supply jitter, slow and cold).
- The drawn fine line's own figures come from the clean-clone CI run on commit f888fd2
  (``signoff/fine_line.toml``, extracted).

Transistor figures are at 800 MHz unless a row says otherwise, on the one-segment loop. The loop
is judged in the specification's two-run form. The settling run keeps the receiver, spine, leaf,
return path, dummy and detector on transistors, with the line, dividers, capture and controller
behavioural, and starts 100 ps early of lock from preset codes. The check run is 26 reference
cycles on transistors alone, started beside lock, over two controller updates. Both lump the
leaf's flops to their clock-pin capacitance.

The specification's rows
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
     - Source
   * - coarse plus fine span beyond 2 ns plus one coarse step (``range_margin``)
     - ≥ 0
     - 3270 ps
     - 5309 ps
     - 2001 ps
     - ``line``
     - schematic
   * - largest fine step, worst of 10 mismatch samples (``fine_step_max``)
     - ≤ 20 ps
     - 10.6 ps
     - 15.2 ps
     - 9.6 ps
     - ``fine``
     - schematic
   * - smallest fine step, worst of 10 (``fine_monotonic``)
     - ≥ 0
     - 7.5 ps
     - 8.9 ps
     - 6.0 ps
     - ``fine``
     - schematic
   * - fine span over the largest coarse step, worst of 10 (``fine_span``)
     - ≥ 1.2
     - 1.49
     - 1.36
     - 1.65
     - ``fine``
     - schematic
   * - loop reaches and holds lock (``lock_typical``, ``lock_corners``)
     - locked
     - yes
     - yes
     - yes
     - ``loop``, both runs
     - extracted
   * - mean static skew at the leaf (``skew``)
     - ±30 ps
     - 1.9 ps
     - 0.6 ps
     - −1.7 ps
     - ``loop``, check run and settled detector phase
     - extracted
   * - bang-bang dither at the leaf, pp (``dither``)
     - ≤ 70 ps
     - 11.5 ps
     - 14.6 ps
     - 17.3 ps
     - ``loop``, settling run
     - extracted
   * - power, DLL supply (``power``)
     - ≤ 15 mW at tt
     - 8.67 mW
     - 7.77 mW, not judged
     - 9.76 mW, not judged
     - ``loop``, check run
     - extracted
   * - recovery from a 100 ps step, loop against model (``model_agreement``)
     - within 20 %
     - 6.9 %
     - 9.0 %
     - 0.3 %
     - ``loop``, settling run and model
     - extracted and model
   * - jitter for 18 mV pp of 10 MHz ripple at the 500 MHz lock code (``supply_jitter``)
     - ≤ 45 ps
     - 33.3 ps
     - 37.4 ps
     - 28.3 ps
     - ``ripple``, forward path, one period at lock
     - extracted, ``signoff sim``
   * - the same with slow transistors at 1.71 V and −40 °C (``supply_jitter_cold``)
     - ≤ 45 ps
     -
     - **54.6 ps, missed**
     -
     - ``ripple`` at ss and −40 °C, one period at lock (coarse 2)
     - extracted, ``signoff sim``
   * - cold lock, worst start phase, 500 and 800 MHz (``cold_lock``)
     - ≤ 1000 cycles
     - 328
     - 288
     - 376
     - ``blocks``
     - model on extracted block runs
   * - relock after 100 ps of spine drift (``relock``)
     - ≤ 256 cycles
     - 112
     - 136
     - 168
     - ``blocks``
     - model on extracted block runs
   * - failed cases of the logic bench, unknown bits after reset (``logic_bench``, ``logic_reset``)
     - 0, 0
     - 0, 0
     -
     -
     - ``logic``
     - RTL in Icarus around the model, CI run on 9d8f0cc
   * - added random jitter at the leaf, rms (``random_jitter``, stretch)
     - ≤ 2 ps
     - 0.70 ps
     - 0.93 ps
     - 0.45 ps
     - ``noise``, forward path
     - extracted at tt (``signoff sim``, commit 35b9329), schematic at ss and ff (``signoff sim``,
       commit 32a1b9c)
   * - leaf-to-leaf skew under mismatch, worst of 10 samples (``leaf_skew``, stretch)
     - ≤ 20 ps
     - 1.78 ps
     - 2.50 ps
     - 1.21 ps
     - ``leaves``, full spine, flops lumped to their pin
     - schematic (``signoff sim`` of the ``leaves`` bench before the clean-clone CI run of this
       version)

The power row of the specification includes the spine and both leaves. The figure above covers
one spine segment and one leaf, the loop that the rows judge. Through the full spine the twins
deck at tt, 800 MHz and coarse 0, with both leaves of kit flops, draws 14.51 mW from the DLL
supply without the controller, and the flops' own clock power is 1.75 mW, 16.26 mW in all
(``spine`` bench, by hand; see Full spine). The fine bench's rows run on
the extraction in this version, but their figures above are still the schematic line's, and the
drawn line's own row follows under Drawn fine line.

The random jitter figure is an estimate from ``.noise`` at each node's crossing and charge-kick
sensitivities at the 800 MHz lock code, with a noiseless reference and an ideal supply (design
notes, Random jitter). On the schematic line it gave 0.695 ps at tt, and on the drawn line
0.699 ps, of which the fine line holds 0.146 ps. The coarse line and the tap mux hold 77 to 86 %
of the variance at every corner.

The controller's rows come from the ``flow`` bench, which routes ``dll_ctrl`` in the kit's stock
OpenROAD flow on sky130hd and times it at the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C,
1.95 V) Liberty with the kit's matching RC rules on the routed block and a 5 % derate. The same
routed block is timed at the typical Liberty (tt, 25 °C, 1.80 V), which judges no row. Figures from
``signoff sim signoff/cahdel.toml flow`` on commit bfdedd7, whose slow and fast figures are those
of the CI run on commit 9d8f0cc to the last digit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow
     - typical
     - fast
   * - routing violations (``flow_routing``)
     - 0
     - 0
     -
     -
   * - setup slack (``flow_setup_slow``, ``flow_setup_fast``)
     - ≥ 0
     - **−0.161 ns, missed**
     - 0.335 ns
     - 0.435 ns
   * - hold slack (``flow_hold_slow``, ``flow_hold_fast``)
     - ≥ 0
     - 0.278 ns
     - 0.147 ns
     - 0.091 ns

The slow setup miss is on the code outputs. ``line_on`` arrives 1.81 ns and the codes 1.45 to
1.72 ns after ``clk``, against the SDC's 1.7 ns, which was the loop decks' earlier estimate. The
decision path meets with 71 ps to spare. By the capture and loading timing the codes need to
settle within about 2.9 ns of ``clk`` less the mux's select decode at ss and 800 MHz, and
``line_on`` has about an update (design notes, Code timing at the line). The loop decks now take
the latest routed arrival at each corner, ``line_on``'s 957, 1811 and 630 ps at tt, ss and ff.

The project's own rows
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
     - Source
   * - twin error in the check run, leaf error less detector phase (``twin_skew``)
     - ±6 ps
     - 0.25 ps
     - 0.02 ps
     - 0.04 ps
     - ``loop``, check run
     - extracted
   * - leaf high time (``leaf_duty``)
     - 47 to 53 %
     - 51.7 %
     - 48.6 %
     - 52.2 %
     - ``loop``, check run
     - extracted
   * - locked skew moved by a 48 or 52 % reference (``duty_cycle``)
     - ≤ 3 ps
     - 0.09 ps
     - 0.60 ps
     - 0.07 ps
     - ``loop``, duty run
     - schematic
   * - return and receiver pair errors at the duty each twin sees (``return_twin_duty``,
       ``rx_twin_duty``)
     - ±6 ps each
     - −1.5, 2.4 ps
     - −2.3, 1.3 ps
     - −1.1, 1.5 ps
     - ``twins``
     - schematic
   * - margin from the first moved ``fbk`` edge to the decision at ``refd`` edge 7, worse of 500
       and 800 MHz (``latency``)
     - ≥ 0.3 ns
     - 2.48 ns
     - 1.18 ns
     - 2.49 ns
     - ``latency``
     - extracted at ss, schematic at tt and ff
   * - ``fbk`` edge beyond both the old and the new phase across a carry and a borrow
       (``carry_shift``)
     - ≤ 2 fine steps
     - 1.28
     - 0.41
     - 0.79
     - ``latency``
     - extracted at ss, schematic at tt and ff
   * - ``refd`` edges without an ``fbk`` edge across that carry and borrow (``carry_edges``)
     - 0
     - 0
     - 0
     - 0
     - ``latency``
     - schematic
   * - mux ``out`` edges added or lost over every coarse step kind (``tap_mux_edges``)
     - 0
     - 0
     - 0
     - 0
     - ``tapmux``
     - schematic
   * - narrowest ``out`` phase against the phase rule (``tap_mux_phase``)
     - ≥ 0
     - **−0.34 ps, missed**
     - 2.15 ps
     - 0.87 ps
     - ``tapmux``
     - extracted
   * - least select-switch margin to the both-low interval (``tap_mux_switch``)
     - ≥ 0
     - 39.4 ps
     - 23.4 ps
     - 15.2 ps
     - ``tapmux``
     - schematic
   * - ``out`` high time less half a period (``tap_mux_high_time``)
     - ≤ 50 ps
     - 15.7 ps
     - −20.7 ps
     - 29.4 ps
     - ``tapmux``
     - extracted
   * - reference cycles to the first full-width mux output from no selected tap, worse of 500
       and 800 MHz (``tap_mux_power_up``)
     - ≤ 4
     - 2.59
     - 2.83
     - 2.44
     - ``powerup``
     - schematic
   * - narrowest leaf phase through a reset on the running clock from coarse 40
       (``line_gate_phase``)
     - ≥ 40 %
     - 47.0 %
     - 46.2 %
     - 46.4 %
     - ``gate``
     - extracted, controller co-simulated
   * - drift runs that raise ``range_error``, of 256 (``drift_range``)
     - 0
     - 0
     - 0
     - 0
     - ``drift``
     - model on schematic line runs
   * - largest leaf skew through the drift ramps (``drift_skew``)
     - ≤ 30 ps
     - 11.6 ps
     - 14.3 ps
     - 21.4 ps
     - ``drift``
     - model on schematic line runs

``tap_mux_phase`` was missed at tt once the drawn line replaced the schematic line, which met it
by 1.8 ps. The mux's output stages, the fine line's input buffering and its clock generator were
resized in ten recorded attempts (design notes, Drawn fine line back in the loop), and the phase
margins at every corner lie within the bench's 25 ps time step.

The latency bench with the routed code delay, on commit 3d7d7fa (schematic, ``signoff sim`` one
corner at a time), gave margins of 2.48, 1.20 and 2.49 ns at tt, ss and ff and carry shifts of
1.14, 0.64 and 0.66 fine steps with no edge lost. The margins moved by under 10 ps from the runs on
the estimates, since ``load`` and not the code sets when the line takes a new code. The loop
bench with that delay on the same commit met every row at ss and ff (schematic). No loop run
combines the drawn line with the routed code delay.

Drawn fine line
~~~~~~~~~~~~~~~

The fine line is drawn by coordinates with klayout.db (``make layout``) and signed off on its own
by ``signoff/fine_line.toml``, with DRC in the kit's KLayout deck and in Magic, LVS against its
schematic, capacitance-only extraction and its row under mismatch. Figures from the clean-clone CI
run on commit f888fd2:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - largest fine step at the spine repeater, worst of 10 mismatch samples at each of tt, ss and
       ff (``fine_step_max_drawn``)
     - ≤ 20 ps
     - 14.8 ps over the 30 runs
   * - section drawn wider in the layout alone (fault ``fine_section_width``)
     - caught
     - caught by LVS
   * - stage A's section 7 drawn twice as wide in both views (fault ``fine_section7_width``)
     - caught
     - **not caught**, 15.2 ps against 14.8 ps as built

The second fault was caught (20.3 to 30.2 ps) before the input inverter grew to 7.5/3.75 um for
the forward delay at ss. That inverter now drives the stage hard enough that section 7's nfet
width barely moves the step.

Further figures
~~~~~~~~~~~~~~~

These figures belong to no row. Each names its source as above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
     - Source
   * - mean coarse step
     - 83.4 ps
     - 115.7 ps
     - 63.2 ps
     - ``line``
     - schematic
   * - fine span at the spine repeater, nominal
     - 151.9 ps
     - 203.1 ps
     - 122.9 ps
     - ``line``
     - schematic
   * - sweep margin (62 coarse steps less 2 ns)
     - 3119 ps
     - 5107 ps
     - 1878 ps
     - ``line``
     - schematic
   * - ``ref_in`` to the fine line's output at code 0, line gate included
     - 1014 ps
     - 1400 ps
     - 754 ps
     - ``line``
     - schematic
   * - forward delay at coarse 0, as the ripple bench's phase run reads it
     - 1367 ps
     - 1870 ps
     - 1026 ps
     - ``ripple``
     - extracted
   * - ``ref_in`` to the leaf at code 0, slowest of the four supply and temperature ends
     - 1453.9 ps
     - 1855.1 ps
     - 1176.5 ps
     - ``drift``, line runs at 1.71 V and −40 °C
     - schematic
   * - largest fine step that the loop shows at the leaf
     - 9.7 ps
     - 13.5 ps
     - 9.2 ps
     - ``loop``, settling run
     - schematic
   * - leaf jump at the carry in the settling run
     - no carry
     - 8.9 ps
     - −7.4 ps
     - ``loop``, settling run
     - schematic
   * - ``refd`` edge after the update at which ``fbk`` moves
     - 5
     - 6
     - 5
     - ``loop``, check run
     - extracted
   * - receiver delay, edge sensitivity
     - 154 ps, 0.06 ps/ps
     - 199 ps, 0.12 ps/ps
     - 116 ps, 0.00 ps/ps
     - ``blocks``, block deck ``rx``
     - schematic
   * - detector offset
     - −0.3 ps
     - −1.0 ps
     - −0.4 ps
     - ``blocks``, block deck ``bbpd``
     - schematic
   * - ``ref_late`` change to ``clk_ctl``, 800 and 500 MHz
     - 633, 1008 ps
     - 629, 1005 ps
     - 621, 997 ps
     - ``blocks``, block deck ``divider``
     - schematic
   * - line gate delay
     - 71 ps
     - 100 ps
     - 54 ps
     - ``blocks``, block deck ``rx``
     - schematic
   * - return and receiver pair errors at equal duty
     - −1.4, 1.8 ps
     - −2.3, 1.7 ps
     - −0.8, 0.8 ps
     - ``blocks``, block deck ``spine``
     - extracted
   * - skew moved by a 40 and a 100 ps pin edge
     - −1.8, 1.5 ps
     - −2.7, 3.4 ps
     - −0.2, −0.7 ps
     - ``blocks``, block deck ``spine``
     - schematic
   * - cold lock at 500 and at 800 MHz
     - 320, 264
     - 288, 240
     - 376, 296
     - ``blocks``
     - model on schematic block runs
   * - lock code at 500 MHz (coarse, fine), periods at lock
     - 8, 5, one
     - 2, 1, one
     - 16, 3, one
     - ``ripple``
     - schematic
   * - random jitter above 1 MHz, rms
     - 0.686 ps
     - 0.919 ps
     - 0.451 ps
     - ``noise`` on commit 32a1b9c
     - schematic

The flow bench's routed controller has its clock at the flops 0.835 to 0.933 ns after ``clk``
at slow, 0.472 to 0.529 ns at typical and 0.319 to 0.358 ns at fast, and its codes leave 1.450 to
1.715 ns, 0.788 to 0.913 ns and 0.521 to 0.599 ns after ``clk``.

The whole closed loop on transistors, with the line and dividers on transistors too, ran outside
CI (``make loop-corners``) on commit 3d50d37's circuits, before the tap mux was rebuilt and with
the schematic fine line. It held lock at tt, ss and ff and recovered in 115.2, 91.4 and 131.0
cycles against the model's 112, 80 and 120 (design notes, Whole loop at every corner). It has not
been run on the rebuilt mux or the drawn line.

Full spine
----------

The full spine has four repeaters, each driving 1 mm of 2 um met4 with 3 um to its neighbours,
and splits at the far end into two leaves of 64 kit flops each. The far tap of leaf a starts the
4 mm return path, and the dummy is its twin from ``refr``. Its benches run by hand
(``make spine``), because at ss it misses rows that the single segment meets, and the rows still
judge the single segment. These figures come from ``signoff sim`` of those benches (extracted fine
line, the rest schematic; design notes, Full spine):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss
     - ff
   * - forward delay at code 0, from ``ref_in`` to the far leaf (``ripple_spine`` phase run)
     - 1731.5 ps
     - 2350.8 ps
     - 1303.7 ps
   * - 500 MHz lock, periods; supply jitter, pp (``ripple_spine``; row 45 ps)
     - 1; 32.8 ps
     - 2; **68.9 ps, missed**
     - 1; 27.6 ps
   * - latency margin at 800 and 500 MHz, moved fbk edge (``latency_spine``; row 0.3 ns)
     - no figure: the placement run's operating point met a singular matrix
     - **−0.090 ns, missed**; 2.081 ns; edge 7
     - 1.256 ns; 4.107 ns; edge 6
   * - carry beyond either phase, lost edges (``latency_spine``; row 2 fine steps)
     - no figure
     - 1.29; 0
     - 0.32; 0
   * - twins deck at coarse 0: leaf high, return and receiver twin errors (``spine``)
     - 52.5 %; −1.17, 2.76 ps
     - 49.5 %; −2.35, 1.72 ps
     - stopped after 75 minutes without a figure
   * - twins deck: DLL supply without the controller, flops' own clock power (``spine``)
     - 14.51 mW; 1.75 mW
     - 13.00 mW; 1.54 mW
     - stopped
   * - loop, two runs: locked, skew, dither, model error (``loop_spine``)
     - yes; −0.22 ps; 11.3 ps; 15.6 %
     - yes; 0.44 ps; 26.1 ps; 9.8 %
     - yes; 0.79 ps; 8.5 ps; 8.4 %
   * - loop check run: twin error, leaf high (row 47 to 53 %), power (row 15 mW at tt)
     - 1.23 ps; **53.03 %, missed**; 13.91 mW
     - 0.20 ps; 50.10 %; 12.75 mW
     - 0.45 ps; **53.47 %, missed**; 15.16 mW
   * - loop duty run: locked skew moved by a 48 and a 52 % reference (row 3 ps)
     - 0.47, 0.43 ps
     - **6.38, 4.48 ps, missed**
     - 0.52, 0.80 ps
   * - leaf-to-leaf skew, worst of 10 samples (``leaves``; stretch row 20 ps)
     - 1.78 ps
     - 2.50 ps
     - 1.21 ps
   * - CPU of ``spine``, ``ripple_spine``, ``latency_spine``, ``loop_spine`` (minutes)
     - 4.2, 5.8, no figure, 14.6
     - 5.1, 7.9, 12.9, 15.4
     - over 75 (stopped), 24.7, 43.1, 43.7

The leaf's flops sit on their own supply. In the twins deck, with both leaves of kit flops, the
DLL supply draws 14.51 mW at tt, 800 MHz and coarse 0 without the controller, and the flops' own
clock power is 1.75 mW, 16.26 mW in all. The loop's check run, with the flops lumped to their pin
capacitance, draws 13.91 mW at its lock code.

Power
-----

The split at tt and 800 MHz comes from the testbenches of the CI run on commit 9d8f0cc, each
measuring its own supply (schematic). The block testbenches run at other codes and loads than
the loop, so the remainder by difference is a rough figure. The loop with the drawn line
(extracted, commit 71775b8) takes 8.67 mW at tt, 0.27 mW more than the schematic loop below, and
its split was not made.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (mW)
     - Run
   * - line gate, coarse line and tap mux
     - 4.49
     - ``line``, code 63 with the codes loading every cycle
   * - fine line
     - 0.65
     - ``fine``, code 0, each of the ten samples
   * - spine repeater, 1 mm of spine and leaf driver
     - 1.72
     - ``blocks``, block deck ``spine``
   * - return repeater and 1 mm of return wire
     - 0.60
     - ``blocks``, block deck ``spine``
   * - receiver and its five copies, dummy path, detector, dividers, capture and the
       controller's 23 output buffers
     - 0.94, by difference
     - not measured on their own
   * - whole loop, DLL supply
     - 8.40
     - ``loop``, check run
   * - the leaf's 64 flops on their own supply, not in the DLL's figure
     - 1.15
     - ``blocks``, block deck ``spine``

The controller's logic is co-simulated in Icarus and has no power figure. The loop lumps the
leaf's flops to their pin capacitance, so it carries none of their own clock power.

Area
----

The controller is a routed block and the fine line is drawn, through DRC and LVS in
``signoff/fine_line.toml``. The other analog blocks are estimated from the floorplan sketches in
their circuit files.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area (um²)
     - Basis
   * - controller, routed
     - 136.8 by 136.8 um die
     - 18724 (9198 in 1261 cells)
     - ``flow`` bench, CI run on commit 9d8f0cc
   * - fine line, drawn
     - 69.3 by 55.3 um
     - 3835
     - signoff's figure for the drawing of ``make layout``
   * - coarse line and tap mux
     - eight 2.72 um rows by 49 um
     - 1066
     - sketch, without the decode row below
   * - line gate
     - four 2.72 um rows by 9 um
     - 98
     - sketch
   * - receiver and five copies
     - 7 by 5 um each
     - 210
     - sketch
   * - detector
     - 17 by 7 um
     - 119
     - sketch
   * - dividers, three
     - 6 by 5 um each
     - 90
     - sketch
   * - capture
     - 20 by 10 um
     - 200
     - sketch
   * - leaf driver
     - 10 by 20 um
     - 200
     - sketch

The fine line's stage rows fill only the left half of their width, so a compacted drawing can be
smaller. The sketched analog blocks come to about 2000 um² before routing between them. The
repeaters are sketched by height only and are not counted. The spine, return and dummy wires
(1 mm each, of met4) are clock routing and the leaf's flops are the clock's load, so neither is
counted.

CPU by bench
------------

CI aims at 30 minutes of wall time, with at most 180 minutes of CPU for a run and 12 minutes for
a bench at one corner. The latest clean-clone CI run, on commit 32aadb3 with nothing beside it,
took 254.7 minutes of CPU and 64.3 minutes of wall time, so the run is over budget
(``cpu_budget`` in ``signoff/pending``). The project's commands give their printed CPU. The
benches that signoff runs itself print none, so for those the table gives the wall time of their
single-thread ngspice run.

.. list-table::
   :header-rows: 1

   * - Bench (CI run on 32aadb3, minutes)
     - tt
     - ss
     - ff
   * - ``loop`` (printed CPU)
     - 11.5
     - 10.9
     - 25.6
   * - ``latency`` (printed CPU)
     - 8.8
     - 8.0
     - 22.5
   * - ``noise`` (printed CPU)
     - 6.7
     - 6.5
     - 12.0
   * - ``ripple`` (printed CPU; ss at −40 °C 3.8)
     - 3.8
     - 3.6
     - 7.4
   * - ``drift``, ``gate``, ``tapmux`` (printed CPU)
     - 3.9, 4.1, 3.3
     - 3.8, 3.2, 2.8
     - 4.4, 6.0, 5.8
   * - ``line``, ``powerup``, ``twins`` (wall time)
     - 5.1, 2.5, 2.8
     - 4.6, 2.5, 2.3
     - 5.3, 4.2, 5.7
   * - ``blocks``; ``fine`` and ``leaves``, ten samples each (wall time)
     - 1.5; 2.4, 0.2
     - 1.5; 2.1, 0.2
     - 1.8; 2.7, 0.2

``flow`` printed 7.2 minutes of CPU. ``loop`` and ``latency`` at ff, and ``noise`` at ff, are
over 12 minutes. The whole transistor loop outside CI took 30.0, 23.7 and 34.6 minutes a corner
on commit 3d50d37's circuits. It was not run again. ``make loop`` prints each ngspice run as it
starts, and its CPU when it ends.

Plots
-----

.. figure:: plots/delay_tables.png

   Coarse and fine delay steps at tt from the loop bench's table runs (CI run on commit 9d8f0cc,
   schematic). The fine steps are taken through the mux, fine line and spine repeater.

.. figure:: plots/settling_tt.png

   Lock transient at tt and 800 MHz, the settling run of the same CI run. The codes (top) and the
   leaf's phase against ``ref_in`` (bottom) follow the model from the 100 ps start error, and
   ``lock`` rises at the dashed line. The line, dividers and controller are behavioural here and
   the spine, leaf, return path and detector are transistors (schematic).

.. figure:: plots/jitter_by_source.png

   Random jitter estimate at the leaf by block, ``noise`` bench at tt, 800 MHz, coarse 14 and
   fine 8 (``signoff sim`` on commit 32a1b9c, schematic). Each bar is the block's rms, with its
   share of the variance.

.. figure:: plots/fine_line_layout.png

   The drawn fine line, 69.3 by 55.3 um. The stages and the clock generator sit in the two middle
   rows, and each outer pair of rows holds the latch pairs and enable inverters of eight bits.

The first three are made by ``python3 -m cahdel.plots RUN_FOLDER doc/plots`` from the ``loop``
and ``noise`` run folders at tt, and the layout plot by ``make doc/plots/fine_line_layout.png``.

Open items
----------

The pending list holds every row that is not met and every part not yet built, with its reason and
best figure. Its items are these:

- The controller misses setup at the slow Liberty by 0.161 ns, on ``line_on`` and the code
  outputs against the SDC's 1.7 ns. By the loading timing the codes have about 1.2 ns more.
- Supply jitter with slow transistors at 1.71 V and −40 °C is 54.6 ps pp against 45 ps, at
  the one-period 500 MHz lock. Low-Vt devices in the forward path lower it, but they lengthen the
  forward delay at ss and 125 °C past a one-period lock. Three attempts are recorded in the
  design notes.
- ``tap_mux_phase`` is missed at tt by 0.34 ps since the drawn line's extraction replaced the
  schematic line in the loop. A compacted drawing with shorter stage rows is the next step.
- The phase rule's margins of 0.8 to 2.2 ps in the drawn line's ``tapmux`` runs lie within the
  bench's 25 ps step. At a 5 ps step an earlier version of the line missed it at tt and ff.
- The fault ``fine_section7_width`` is no longer caught by the drawn line's row. The layout fault
  ``fine_section_width`` is still caught by LVS.
- The full spine is built and its benches run by hand, but at ss it misses supply jitter
  (68.9 ps pp at two periods) and latency (−0.05 to −0.09 ns against 0.3 ns) after three recorded
  attempts each, so the rows still judge the single segment (Full spine).
- At ff the tap mux misses its phase rule by 41 ps at 500 MHz, and its high time is 53 ps from
  half a period at 650 MHz against 50 ps (schematic). CI runs the mux at 800 MHz only, and the code
  walk of 0 to 63 and back has not been run on it.
- At ss, 1.71 V and −40 °C the mux's switches land up to 26 ps past their interval and ``out``
  is high 79 ps short of half a period (schematic).
- CI takes about twice its CPU budget, and ``loop`` and ``latency`` at ff exceed a bench's.
- The rows' figures are the single segment's, and the lock transient on transistors alone was
  last run on the earlier mux and the schematic line.
