Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by reading and arithmetic, with the kit's Liberty and layer figures, and reported
only faults they could show. The plan was then fixed. The table keeps each finding, its fix and
the test or run that covers it. A finding whose part is not built yet is marked open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 8 × 8 tap mux glitches at group boundaries. At ss and 800 MHz, code 7 to 8 lifts
       ``out`` by about 0.55 V through charge sharing with the group node that follows tap 15,
       and binary steps such as 011 to 100 pass taps up to four away.
     - glitches the leaf clock
     - Odd groups are wired in reverse, so a ±1 step moves one select level. The decoded selects
       are latched in a window that opens two cells after ``out`` falls. As built, the window
       stays open until ``out`` rises. The code latches ahead of the decode close when ``out``
       falls, so the selects move once, at the opening. A code that changes inside the code
       latches' closing aperture is still open (see the design notes, "Tap mux select window").
     - ``tapmux`` bench (``make tapmux``): every adjacent code pair both ways at 800 MHz at tt,
       ss and ff, counting output edges and the narrowest pulse, and checking that the output
       follows the code (``tracked_step_ps``).
   * - 2
     - The sweep never starts when code 0 samples early (tt at 500 MHz, forward delay 900 ps
       below T/2): ``ref_late`` stays 0 and neither lock nor ``range_error`` is set.
     - blocks cold lock
     - The sweep steps on every update. The first early sample after two late ones holds the code
       for one update, and a second early sample accepts it.
     - ``tests/test_sweep.py``: start phases across the whole period at 500 and 800 MHz, with
       code 0 early and late.
   * - 3
     - Acceleration re-arms after its own overshoot and cycles at 75 ps pp (124 ps at ss) while
       lock stays asserted.
     - dither, false lock
     - Acceleration is armed only on standby exit and on loss of lock, and the first reversal
       disarms it.
     - Open. Acceleration comes with the next controller work. The model carries it as an
       option, off by default.
   * - 4
     - The hold check of the decision left out the controller's clock tree. At ss and 800 MHz the
       controller samples about 0.9 ns after refd rises, past the capture change at 0.78 ns.
     - costs margin, can block lock
     - The decision is re-registered once per update on refd's falling edge in the seventh cycle,
       which leaves 1.5 T of setup and 6.5 T of hold.
     - ``divider`` block deck prints ``capture_setup_ps`` and ``capture_hold_ps``, and the
       ``loop`` bench prints the setup and hold margin of ``ref_late`` at the controller clock.
       The flow's SDC is open (no flow yet).
   * - 5
     - Twin stages saw unlike input edges (22 ps at the return repeater, 18 ps at the receiver
       copy, 30 to 55 ps of aperture shift at refd).
     - skew
     - Two receiver copies on fbk and one on refd, input edges of each twin pair matched within
       8 ps, ref_in driven with a fixed 60 ps edge through 200 Ω.
     - ``blocks`` bench prints each twin pair's delay and input edges; ``skew`` row of the loop.
   * - 6
     - A three-inverter receiver compares unlike edges, so a 49/51 % reference moves the leaf by
       twice the duty error.
     - skew
     - The receiver is non-inverting.
     - Open. The run with a 48/52 % reference is not built yet.
   * - 7
     - Standby before the first lock ends in a false range error.
     - lock after standby
     - Standby returns to the state it left.
     - Open. Standby comes with the next controller work.
   * - 8
     - A long spine can never raise ``range_error``.
     - logic bench
     - Partly taken. ``range_error`` marks what the line cannot cancel (drift beyond either end,
       a period beyond the span, a stuck detector, a dead return path).
     - Open. Range error and the logic bench come with the next controller work.
   * - 9
     - The coarse-step floor followed the range row, but the sweep needs 62 steps ≥ T.
     - margin
     - Floor T/62 = 32.3 ps (budget 36 ps), forward delay bound T − 3 coarse steps at ss.
     - ``line`` bench prints ``sweep_margin_ps``; the model's cold lock covers all start phases.
   * - 10
     - The CPU budget assumed the 10 ps cap sets the time step; with 128 line nodes it stays near
       4 ps.
     - CI time
     - Run length sized from the first deck's measured time.
     - ``loop`` bench prints its CPU time; the figures are in the design notes ("Loop deck run time").
