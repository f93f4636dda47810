Design notes
============

Each note is a failure met while building the first closed loop, with its cause and fix. Figures
name the run that made them and are schematic figures at tt unless stated.

Loop deck run time
------------------

The first loop deck spent 180 s expanding its netlist and 44 s on 2 ns of transient (12 ns took
5.9 minutes). We found two causes.

- ngspice's subcircuit expansion grows with the square of the instance count: 16 kit flops expand
  in 2.4 s and 64 in 43 s (without signoff's start-up file). The 64 flops of the leaf hold 1,536
  of the deck's MOSFETs. We keep them, since the specification loads the leaf with kit flop clock
  pins. With signoff's start-up file the whole loop expands in about 12 s.
- A 4 ps maximum step held the transient at 525 points for 2 ns. KLU alone cut that window from
  22 s to 15 s. Over 20 ns of the closed loop, KLU with a 15 ps maximum step took 114 s, and with
  a 25 ps maximum step and reltol 2e-3 it took 86 s, which the loop deck now uses. The step stays
  under the 40 to 70 ps edges of the detector inputs, and crossings are interpolated. The same
  20 ns with the leaf flops lumped as capacitors took 54 s, so the flops are about half the cost.

The loop run length is then set from the model: the updates it predicts to lock from the preset,
plus six updates held in lock and three of margin. With a 100 ps preset error and a 25 ps maximum
step, the loop deck took 16.8 minutes of CPU at tt (282 ns), 10.5 at ss and 29.8 at ff (352 ns)
in a clean-clone run of ``.ci/run``. On a machine loaded with other simulations the same decks
took 26.1 and 16.6 minutes, and ff ran past a 45-minute limit, so the bench allows 60 minutes.
The ff run sits at the 30-minute target, and a shorter ff run or the two-run form is still to
come.

Detector aperture and its latch
-------------------------------

With the NAND SR latch driven straight from the StrongARM's sense nodes, the aperture moved by
about 4 ps with the previous decision, because the latch loads the sense nodes unequally in its
two states. An inverter now sits between each sense node and the latch, which is a NOR pair.

Receiver edge and twin loads
----------------------------

The receiver's output edge with its real load is 34 to 44 ps (tt to ss), not the 60 to 70 ps
planned, because the first coarse cell is a minimum inverter. The leaf driver was therefore sized
for a 45 ps far-leaf edge, so the return repeater and its dummy twin see input edges within 8 ps
at every corner (block deck ``spine``).

The receiver's delay moves about 4 ps per fF of load (block deck ``rx``), so load matching matters
more than edge matching. The first closed loop put the dividers and capture directly on refd and
copies of them on fbk and on the first return copy. The open-loop run at the lock code then showed
the leaf 22 ps early of the reference while the detector was 32 ps late (``loop`` bench,
``open_lock``), because the main receiver drives far less than its twin on fbk. The dividers and
capture now hang behind a receiver copy on refd, fbk carries only the detector pin, and the first
return copy carries one extra receiver input in place of the detector's clock pin.

Controller reset under co-simulation
------------------------------------

Icarus under d_cosim sets the inputs to 0 before any process waits on them, so a deck that holds
rst_n low from time 0 gives no falling edge and the controller's outputs stay unknown. The
co-simulation wrapper adds a 1 ps power-on reset pulse and then loads the preset codes on the first
low phase of the controller clock. A bad preset makes vvp print FATAL while ngspice still exits 0,
so the loop bench checks that the first codes it reads are the preset.

Tap mux select window
---------------------

The first closed loop at tt walked the fine code up from a preset 100 ps early, carried into the
coarse code, and lost about 120 ps at every carry instead of gaining 15 ps, so it never locked.
The coarse code had no effect once the clock was running. The select latches' window opened two
cells after ``out`` fell and closed two cells later, about 100 ps at tt, and through a minimum NAND
gate and a buffer that drives 16 latches it never rose above mid-rail. The mux had only ever
taken the code present at the operating point, where an idle detector holds every latch open.

The window now opens two cells after ``out`` falls and stays open until ``out`` rises. The code
latches are closed through the whole low phase, so the decoded selects change once, when the
window opens, while the old and the new tap are both low. The plan closed the window two cells
before ``out`` rises, but with no data moving after the opening that edge carries no hazard. A
fixed-code deck stepped from coarse 2 to 3 with the clock running now moves the mux output by
76.5 ps, one coarse step (tt).

The tap-mux bench had passed the broken mux because it counted edges only, and a mux that never
switches adds no edge. It now also prints ``tracked_step_ps``, half the difference between the
output period while the code climbs and while it falls, which is the coarse step when the mux
follows its code and zero when it does not.

With the wide window the tap-mux bench (``make tapmux``) counts one extra edge in 126 code
changes at tt (narrowest pulse 261 ps) and at ss (51 ps), and none at ff (529 ps), while the
output follows the code (``tracked_step_ps`` 76.4, 91.9 and 59.5 ps, the coarse step at each
corner). The code latches
are open while ``out`` is high and close as it falls, so a code that changes inside their closing
aperture can be caught half old and half new and select another tap for one cycle. We tried
opening the code latches two cells after ``out`` rises and recharging the idle detector from that
phase. At tt the bench then showed a 27 ps pulse, and at ss and ff the output stopped, because a
mux whose output sticks high no longer bleeds into the idle state. That change was taken back,
and the aperture hazard stays open (``signoff/pending``).

At the operating point the select window is open, so the idle detector holds the select latches
open but not the code latches. The mux's first edges after power-up can come from the tap that
its code latches held at the operating point (coarse code 20 or so at ss in the ``line`` bench),
and it takes the code on the first high phase of ``out``. The ``line`` bench therefore reads each
delay from the last output edge, the answer to its single edge after a 2 ns gap.
