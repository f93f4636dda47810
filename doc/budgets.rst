Budgets against first figures
=============================

The plan's budgets are set beside the first figures measured at tt. Every figure is from the
schematic (no layout is drawn yet) with estimated wire loads, at 1.80 V and 25 °C.

Delays
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget (ps)
     - First figure (ps)
     - Run
   * - coarse step, mean and largest
     - 55
     - 74.7, 75.4
     - ``line`` and ``fine`` benches
   * - fine span
     - 82 (1.5 coarse steps)
     - 130.7 (1.73 coarse steps)
     - ``fine`` bench, nominal
   * - largest fine step
     - 8
     - 8.6 (10.1 worst of 10 mismatch samples)
     - ``fine`` bench
   * - forward delay at code 0, ref_in to leaf
     - 900
     - 528 + 251 = 779
     - ``line`` bench (ref_in to fine line output) plus block deck ``spine``
   * - return path against dummy (repeater, wire and receiver copy)
     - 500 each
     - 317 against 334
     - block deck ``spine``

The coarse step is a third above its budget because a minimum inverter pair is set by its own
load, and wider devices would break the power budget of the line. The range margin is large
(the ``line`` bench gives 2.7 ns at tt), so the line is longer than it needs to be. The fine line
was widened to keep its span at least 1.2 coarse steps under mismatch at ss.

Power at 800 MHz
----------------

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (mW)
     - First figure (mW)
     - Run
   * - coarse line and tap mux
     - 2.1
     - 2.13
     - ``line`` bench
   * - fine line
     - 0.4
     - 0.35
     - ``fine`` bench, code 0
   * - one spine segment and the leaf driver
     - 0.78 and 0.65
     - 1.53 together
     - block deck ``spine``
   * - return path (one segment)
     - 0.53 (2.1 for four)
     - 0.53
     - block deck ``spine``
   * - leaf flops' own clock power, on their own supply
     - (about 2 for 64 flops)
     - 0.86
     - block deck ``spine``
   * - whole first loop, DLL supply, in lock
     - 
     - 5.58 (0.87 more on the flops' own supply)
     - ``loop`` bench

The coarse line and mux are 0.03 mW over their budget at tt (2.30 mW at ff) since the mux got
its faster group inverters and output chain. The ``line`` figures at tt were run before the last
two changes of the mux's latch timing, which add no switching on the signal path. The receiver
copies, detector, capture and dividers were not measured on their own. The first
loop has one of the four spine segments and one of the two leaves, so its total is not comparable
with the 15 mW row, which covers the full spine.
