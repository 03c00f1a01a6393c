Design notes
============

Each entry is a design failure met while the lane was built, with its cause and the fix taken.

Driver
------

Die-pad capacitance of 1.06 pF
   The first unit had its rsil at 60% of R_unit and equal outer and inner devices. A disabled unit
   loaded the pad with 12.4 fF (6.75 fF of inner drain, 5.4 fF of rsil), and the half and quarter
   cells added more because their rsil is two and four times as long. The rsil now takes 45% of the
   unit and the outer devices are twice as wide as the inner ones, so a unit loads the pad with
   8.3 fF and the die pad is 755 to 792 fF over the corners. The cost is more sigb gate per unit and
   a less linear unit away from mid-swing (about -14% at 0.3 V and +25% at 0.9 V at tt).

Narrow fingers in the quarter cell
   A quarter cell with exactly a quarter of the unit's NMOS width gave 6.5% too little current,
   because narrow fingers lose current. Its NMOS devices (and the half cell's) were widened until
   the quarter cell lands within +2% (pull-up) and +5% (pull-down) of a quarter unit at tt.

Weak pre-driver
   The first pre-driver gave 53 ps sigb edges. Its last two stages were raised to 2u/4u and
   6.4u/12.8u for each unit it drives, which gives 35 to 37 ps at tt. The gated NAND's series NMOS
   still sets most of the 137 ps delay from data to sigb; widening it would load the bank input
   further.

Main bank input of 225 fF
   Each group's pre-driver is instanced with m equal to its weight, so the main bank input carries
   about 225 fF, the post bank 73 fF and the pre bank 36 fF. The serializer output stage was sized
   for 60 fF. A ``tapbuf`` leaf (two inverters, about 25 fF of input) now buffers each bank input
   inside the driver side, with 55 ps edges into the main bank at tt.

De-emphasis step above 1.5 dB at some codes
   With n_post = round(w_post * N / 64) the post share moves by 1/32 for each register step, whatever
   the bank's resolution, so 56 of the counts from 64 to 191 step by more than 1.5 dB before they
   reach 8 dB. The codes found at the three corners (104, 148 and 72 quarter-units for the pull-up)
   happen to step by 1.45 to 1.48 dB. Tap registers in 128ths (n_post = round(w_post * N / 128))
   leave no failing count in a Python sweep, with a largest step of 1.39 dB. That change belongs to
   the logic and the blocks bench and is on the pending list.

Serializer
----------

Inverter rule of thumb 2.5 times off
   An inverter of wn=1u and wp=2u into 20 fF gave about 50 ps of delay and 71 to 78 ps edges at tt,
   not the 20 ps assumed. The select's output stage is 22u/9u behind a 7.6u/3.2u stage, which gives
   47 ps edges into 60 fF at tt.

P to N skew of 19.6 ps at the serializer outputs
   The select rose and fell at different speeds because its stacked p devices at twice the n width
   were too weak. A 3.3u/1.4u stack, a 7.6u/3.2u middle stage and a 22u/9u output bring the skew to
   5.8 ps at tt.

Duty-cycle error of 11.5 to 15.8 ps on the 1.25 GHz clock
   Part of it was the bench's ``sg13g2_buf_4``, which alone gives -6.6 ps at tt and -12.4 ps at slow.
   The rest was the clock buffer's complement branch not crossing with the true branch and an
   unbalanced gate. The bench clocks now use ``sg13g2_buf_8``, the cross-coupling is 1.2u/0.6u and
   the gate's n devices are 1.45u. The duty cycle moves by about 5 ps for each 0.1u of that width.

Flip-flop to flip-flop hold cannot be mid-bit
   On the Ed/Od paths into the final mux2 and on the b flip-flop to b latch paths, both ends share
   one clock net, so the hold margin is the clock-to-output delay: about 0.12 of the 800 ps UI at tt
   and 0.09 at fast. These paths stay on one edge, and the bench prints their hold in ps.

Lane CPU time
   The first serializer run took 829 CPU seconds with a 10 ps maximum step; 20 ps brought it to
   575 s, and KLU saved only about 10%. The 864 PSP devices of the tree set the cost. The whole lane
   takes 7.8 to 8.7 CPU seconds a bit at tt against the plan's one second, so CI runs the three
   corners side by side.

Decoupling
----------

Core supply droop of 59 mV in the lane
   The decap bench steps the driver pair only. In the lane the core pair carries the serializer, the
   tap buffers and the pre-drivers, whose edges draw more charge at once than the plan's budget
   assumed, and the worst droop is 58.9 to 60.8 mV at tt against 20 mV. The driver pair stays at
   18 mV. The eye is open with it, and the fix (more core decoupling or a slower tap buffer) is on
   the pending list.

20 pF cannot both damp and hold the supply
   To keep Q below 1 with 0.5 nH, 20 pF needs about 5 Ω of damping, and then a 0.5 pC main-tap edge
   in 30 ps drops the supply by 100 to 170 mV. The decap leaf is 25 pF next to the supply and 75 pF
   behind about 4 Ω of rsil, which gives Q of 0.9 to 1.2 and 17 to 21 mV of droop in its own bench.

Damping resistor moves with temperature
   With the rsil's 3100 ppm/K the damping resistance falls at -40 °C and Q rose to 1.39 at the fast
   corner. A longer damping rsil (4.5 µm) gives Q of 0.90, 1.17 and 1.09 at tt, slow and fast.

Channel
-------

A short ladder is a resistor, not a line
   With the flat delay moved to the T line, the ladder holds only about 250 ps, and a loss taken
   mostly as skin effect made R much larger than ωL. The first ladder needed four times its element
   values and S11 was only -4 to -9 dB. The loss is now split about 55/45 between skin and
   dielectric branches, so that R is close to G·Z0² in band, and S11 stays below -15.5 dB up to
   3 GHz.

ngspice accepts some broken element lines
   ``Cfar out 2e-13`` (one node missing) reads the value as a node name, and ``2x-13`` reads as 2,
   without an error. The channel tests garble netlists in ways that ngspice rejects, and a changed
   value is caught by the comparison with the FFT of S21.

A single post-cursor gives no single best tap
   With the tap weights summing to one, the peak-distortion opening is flat for every post tap up to
   the zero-forcing value. The tap tests use geometric tails, which one tap cancels exactly, and ties
   go to the setting with the fewest steps.

Pad edges
---------

Pad rise and fall differ by 26 ps
   The first P to N skew at the pads paired each P edge with the opposite N edge and took the worse
   direction, which read -26.4 ps. The pads rise about 26 ps earlier than they fall, so the two
   directions cancel: the P path against the N path is -0.2 ps. The measurement now reports the
   skew and the rise-fall asymmetry apart.

Eye measurement
---------------

Alignment a whole period early
   A repeated PRBS7 correlates as well 127 UI early, so a waveform too short for its counted bits was
   aligned on its settling bits instead of being rejected. The delay is now at least zero and limited
   to lags where the counted bits, with one spare UI on each side, fit in the waveform.

Closed eye sliced on its crossing
   A flat or evenly closed eye has the same height at every phase, and taking the first phase sliced
   on the 0 V crossing. Ties now go to the middle of the longest run of tallest phases.
