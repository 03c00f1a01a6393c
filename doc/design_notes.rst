Design notes
============

Each entry is a design failure met while the lane was built, with its cause and the fix taken.

Driver
------

Die-pad capacitance of 1.06 pF
   The first unit had its rsil at 60% of R_unit and equal outer and inner devices. A disabled unit
   loaded the pad with 12.4 fF (6.75 fF of inner drain, 5.4 fF of rsil), and the half and quarter
   cells added more because their rsil is two and four times as long. The rsil then took 45% of the
   unit with outer devices twice as wide as the inner ones, so a unit loaded the pad with 8.3 fF
   and the die pad was 755 to 792 fF over the corners, at the cost of a less linear unit away from
   mid-swing (about -14% at 0.3 V and +25% at 0.9 V at tt). That unit failed the return loss in a
   run of equal bits (below).

Narrow fingers in the quarter cell
   A quarter cell with exactly a quarter of the unit's NMOS width gave 6.5% too little current,
   because narrow fingers lose current. Its NMOS devices (and the half cell's) were widened until
   the quarter cell landed within +2% (pull-up) and +5% (pull-down) of a quarter unit at tt. The
   reworked half and quarter cells, on the unit's resistor, are sized by simulation of the three
   cells at mid-swing, since their narrow enables lose even more.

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
   With n_post = round(w_post * N / 64) the post share moved by 1/32 for each register step, whatever
   the bank's resolution, so 56 of the counts from 64 to 191 stepped by more than 1.5 dB before they
   reached 8 dB. The tap registers now count in 128ths (n_post = round(w_post * N / 256) half-units),
   in ``rtl/ffe_map.sv`` and ``buckle/codes.py`` alike. The largest step over N = 64 to 191 is then
   1.39 dB (at N = 67), and the smallest reach to 8 dB is 8.01 dB (at N = 93).

De-emphasis settings at 7 CPU seconds each
   Each of a setting's four DC points jumped main and post between 0 and vdd, failed Newton and
   needed dynamic gmin stepping, 230 to 290 iterations a point on the extracted slice. An ``op`` for
   each point with ``.option gminsteps=0 noopiter`` goes straight to source stepping in about 90
   iterations, and no setting moves by more than 0.0008 dB. A higher ``itl2`` doubled the time,
   ``rshunt`` changed nothing, and enables stepped by PWL sources took four to seven times the
   iterations. The reach figure now simulates 40 settings at tt in the time the old bench took for 26.

rsil model notices in the lane's logs
   The lane's logs carried hundreds of the rsil model's vmax notices and tens of jmax notices, on
   segment pieces of both slices and on the decaps' damping resistors. The kit's rsil card leaves both
   limits at the r3_cmc model's defaults (100 A/µm and 9.9e9 V), and every notice comes from the
   operating point's Newton iterations, whose iterates reach tens of kilovolts, before the initial
   transient solution. The singular-matrix warnings come at the same moments, on nodes that only
   saturated rsil pieces or a transistor's noise node reach. No device was changed.
   ``bench/current_density.py`` counts no notice in the transient at tt, fast and fast_hot, and
   measures real peaks of 1.65 mA/µm in a segment and 0.27 mA/µm in a decap.

Segment rsil heads against the kit's contact rating
   The kit rates rsil by its contacts (0.3 mA DC a contact at 105 °C, the open process
   specification, section 2.15), and a 0.5 µm segment rsil has one contact bar at each head. At
   fast_hot a segment with one leg enabled carries 0.20 mA of DC (68% of one contact), and at fast
   (-40 °C) 0.28 mA (92%). The decaps' 10 µm rsil stays under 10% at every corner. A 0.64 µm
   segment rsil would hold two contacts at the same resistance with 52.41 µm units, but its
   capacitance, 1.44 times larger, would add about 0.17 pF to a die pad that already carries
   1.27 pF, where the return loss keeps only 0.7 dB above its row at fast. The segments stay at
   0.5 µm, because the DC rule is met without the change. These currents were read on the 41 µm
   unit of the same resistance, and ``make current-density`` has not been run on the 60 µm one.

Pads rising 13 to 28 ps before they fall
   In the pre-driver's first stage the single 1 µm PMOS pulled up more slowly than the 1.2 µm NMOS
   pair pulled down, which gave 19.5 ps of the difference; the tap buffer and the segment add about
   5 ps each. The NMOS pair is now 0.9 µm, and the pads rise 5.0 to 7.6 ps earlier than they fall in
   the lane.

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

Flip-flop to flip-flop hold of 0.09 UI into the final mux2
   On the Ed/Od paths and on the b flip-flop to b latch paths, the launching latch opens on the same
   clock edge that closes the capturing one, so the hold margin was only the clock-to-output delay:
   0.12 of the 800 ps UI at tt and 0.09 at fast. An always-open latch, fed from the launching latch's
   complement output, now delays each of these paths, and the final level holds 193 to 382 ps (0.24
   to 0.48 UI) with the data still settled before the capturing latch opens.

Hold of the b flip-flop to b latch paths at 312.5 MHz and 625 MHz
   The always-open delay latch gave these paths the final level's 190 to 380 ps, only 0.06 to 0.24
   of their own 3.2 ns and 1.6 ns UI. A pair of minimum-width long-channel inverters
   (``hold_delay``) now sits ahead of the delay latch, 0.3 µm long at 625 MHz and 0.8 µm in
   ``mux2_single_long`` at 312.5 MHz. The paths then hold 0.19 to 0.38 UI at 625 MHz and 0.19 to
   0.40 UI at 312.5 MHz, and ``bd`` still settles before the b latch opens at slow, for 5 to 7 µW.

Retimed enable 123 ps before a closing latch
   The first retiming cell had one flop on the rising edge of the free 312.5 MHz clock and one on the
   falling edge of the free 1.25 GHz clock, followed by two inverters. Its output moved 677 ps after
   the sampling edge at tt, only 123 ps before the 1.25 GHz clock buffer's latch closed, because six
   stages followed the falling edge. The output slave now opens on the free clock itself and drives
   the enable wire directly, which brought the output to 514 to 549 ps at tt.

Metastable first flop at slow
   The sweep's second pass at slow put ``clk_en`` 35 to 40 ps before the sampling edge. The first
   flop settled late, the second flop sampled it undecided, and the retimed enable moved 787 ps after
   the edge, 13 ps before a latch closed (no runt in that run). A third flop on the next falling edge
   of the 1.25 GHz clock now gives the second a whole period to settle. A late first flop now costs
   one 1.25 GHz period (2.16 ns in place of 1.36 ns), and no retimed edge comes within 193 ps of a
   closing latch at any corner.

Slow setup at the retiming cell
   With minimum input devices a rising ``clk_en`` needed more than 100 ps of setup at slow. The first
   master's input and loop devices are now twice as wide, and the decision lies 87 to 92 ps before
   the edge at slow, inside the SDC's 0.3 ns.

Idle power of 1.12 mW with the retiming cell
   The blocks bench's idle deck ties ``clk_en`` low, but its operating point left the retiming
   cell's flops holding a one, so the clock buffers ran until the first low had passed through, and
   the package recharged the decaps inside the idle window: 0.94 mW on the core pair at tt. The deck
   now starts the flops and the enable wire from the state that idle holds (``.ic``), and the core
   pair draws 0.112 mW, of which about 0.04 mW is the retiming cell's clocks.

Lane CPU time
   The first lane took 7.7 to 8.6 CPU seconds a bit with a 5 ps maximum step. Device evaluation takes
   89% of the transient, at about 4.4 Newton iterations a time point, so the iteration count is what
   matters. A 20 ps maximum step with KLU alone gave 3.4 to 3.9 s a bit. With reltol 3e-3 as well the
   lane takes 2.3 to 2.5 s a bit. Against reltol 1e-3 the far-end samples at the eye centre move by
   up to 4.6 mV (1.8 mV rms) and the eye by +3.4 mV and +0.011 UI; droop, edge asymmetry and energy
   agree within 0.3 mV and 0.1 ps. reltol 2e-3 was no closer. KLU's operating point can leave the
   serializer's latches in the other state, which shows only in the first settling words.

Settling bits cannot be shortened
   The channel's pulse response keeps 0.76% of its area beyond 60 UI. Far-end samples one PRBS7 period
   apart still differ by about 10 mV between bits 9 and 48, while the supplies settle within about
   10 bits. An eye read over bits 17 to 143 was 3.9 mV taller than over bits 40 to 166, so the lane
   keeps 40 settling bits.

Drawn serializer
----------------

Gated clocks with ten times their wire estimate
   The clock buffer carried 15 fF on each output for its spine. The first drawing put 145 and
   152 fF of wiring on c312 and c312b and 148 and 139 fF on c1g25 and c1g25b, because every leaf
   port ran a Metal3 vertical over the whole cell height and each clock pair ran on adjacent Metal4
   tracks, with 54 fF between c1g25 and c1g25b alone. The port verticals now span only their own
   landings, with the level above extending each to its track, and each pair takes two middle
   tracks of its row with two empty tracks between them and one on each side. The clocks carry 87
   to 90 fF (c312), 45 fF (c625) and 83 fF (c1g25) of wiring, and the buffer's stages from its gate
   on are 1.7 times their schematic widths, so that its edges stay near the 60 ps it was sized for.

Serializer paths twice as slow once drawn
   With every inner net wired, a latch stage took about twice its schematic delay, because the small
   latches drive 5 to 7 fF of wire on each inner node and up to 30 fF between leaves. The od path
   from the launching edge grew from 276 to 550 ps at tt, and at slow od and the b paths of the
   final and 625 MHz mux2 missed their capturing phase (17 to 52 errors on each tap in runs by hand
   of the serializer bench on the extraction, 16 to 24 words). The delay elements that held the
   schematic's hold times went: the open latches behind the Ed/Od slaves, the long-channel pair of
   the 625 MHz mux2 and the open latch on the final mux2's b path. The drawn wire now holds those
   paths (at least 0.15 of their UI at fast). A mux2's selects sit between the latches that feed
   them, and the tracks between the device rows, which shortened the verticals.

Final level's setup of 0.19 UI at slow
   e and o leave the 625 MHz selects about 240 ps after their clock at slow, and the final mux2
   must take them before the 1.25 GHz clock falls half a period later. Drawn, the final latches
   needed more than the 150 ps left, and two latch sizes 1.7 times wider did not change that. Two
   inverters (``cells/clkdelay.spice``) now delay the 1.25 GHz clock into its buffer, which moves
   the setup at that boundary to 0.42 UI at slow and leaves 0.51 UI of hold at fast. With a 0.45 µm
   first NMOS they added duty-cycle error (15, 28 and 12 ps at tt, slow and fast), and the lane at
   slow read a 94.8 mV eye against the model's 251 mV (CI run of e4129ef). Widening that NMOS
   by 0.05 µm to 0.5 µm gives 9.4, 10.9 and 5.9 ps (runs by
   hand of the serializer bench on the extraction, 16 words).

Final level's latches hand data over late at slow
   The serializer bench once read only the mux2 input boundaries at 50% crossings, and passed at
   slow. It now reads every latch and select boundary of the schematic, with data settled at 90% of
   vdd. Runs by hand on the extraction with every wiring capacitor scaled by 1.1 at slow (10 words,
   d8 at 0 and 1220 ps after the ck312 falling edge) read a margin of -1.08 and -1.05 UI, 27 of 118
   boundary figures below zero, and 2 and 1 errors on post. The final level's latch outputs take
   about 210 ps from 10% to 90% on their drawn wire at slow, and ed and od 320 to 520 ps. e and o
   settle as late as 89 ps after the Ed/Od masters open, so the masters pass them on, and each latch
   behind hands the data over later. edm and odm settle 0.15 and 0.14 of the 400 ps half period after
   the slaves open, ed 0.75 after xpost.xam opens, xpost.am 1.05 to 1.08 after xpost.xas opens, and
   the final selects' inputs 0.14 to 0.89 into their phase. That is the P to N skew at the outputs,
   where a post_p crossing lies up to 647 ps from the nearest post_n crossing, so the bench could not
   read ``skew_pn_ps``. In the 312.5 MHz mux2 bd departs 2.45 ns after xbs opens, through the
   long-channel pair and the open latch, and settles 0.64 to 0.68 of the 1.6 ns half period after xbl
   opens. blb still settles 0.07 to 0.11 ahead of the select's b phase. At fast with 0.9 times the
   wiring no boundary is negative. d8 launched at the falling edge runs through the open 312.5 MHz
   masters into the slaves 76 to 81 ps after they close, and the 312.5 MHz select inputs move about
   130 ps after their phase closes, so ``margin_ui`` reads 0.048 and 0.081 against the row's 0.15.
   No fix is taken yet.

Drawn wire at its typical capacitance at every corner
   The extraction wrote every wiring capacitor of both drawn blocks as a plain capacitor at its
   typical value, so the kit's capacitance corner (0.9 at bcs, 1.1 at wcs) never reached the drawn
   wire, and the serializer ran its slow corner on 9% too little of it. signoff's pex check reads
   neither an expression of ``cap_cpara`` nor an instance of the kit's ``cparasitic`` as a
   capacitor, so each capacitor now keeps its typical value and takes ``m={cap_cpara}``. Tests
   measure a net's capacitance in ngspice under the bcs, typ and wcs sections and find 0.9, 1.0 and
   1.1 times the typical wiring, on a stand-in and on both built extractions.

P select one inverter behind the N select
   In each final mux2 the N select took the latches' true outputs and the P select their
   complements, one inverter behind. At slow the complements reached their select 3 to 107 ps after
   its phase had opened, so every P edge followed its data: 147.5 ps of P to N skew at the outputs
   and 36.1 ps at the pads, and the lane's far-end eye at slow fell from 264 to 127 mV. A pass gate
   from the latch's storage node does not match the rails, because it has no gain. Every latch of
   the final level is now a ``latch_pair``, whose two rails each take one input rail through a
   clocked inverter and an output inverter of the same size and load, and both selects of a tap take
   the two rails of the same latches.

Final level rebuilt with fewer stages
   The final mux2 retimed their inputs again behind Ed and Od: the pre tap's a flip-flop held e as
   Ed's did, the main tap's b flip-flop held e a cycle late as Ed, and the post tap's a flip-flop
   held Ed a cycle later. The final level now has the Ed and Od flip-flops, three b latches, and the
   slaves of Edd and Odd, whose masters are the main and pre b latches (both open while c1g25 is
   high on ed and od). That is 9 latch pairs in place of 19 latches. Each Ed/Od master takes e or o
   and its complement from a small inverter. The clock delay gained a second inverter pair, so that e
   and o settle about 100 ps before the masters open at slow, where they settled 41 to 78 ps after
   (runs by hand of the serializer bench, 10 words). The latch pair's output inverter was chosen
   from three sizes in runs by hand at slow and fast on one placement: 4.8/2.0 µm read 0.120 and
   0.166 UI, 6.4/2.8 µm 0.148 and 0.178 UI, 8.4/3.6 µm 0.087 and 0.190 UI. The largest output
   loaded its clocked inverter too much at slow.

Hold in the line's UI
   The bench judges every setup in the half period of the clock that times it, and every hold past
   the capture latches in the line's 400 ps UI, because a hold is a race of gate delays against one
   clock edge and does not grow with the period. A hold in half the period could not be met at
   312.5 MHz: a slave's hold is its master's clock to output, 77 to 84 ps at fast, and d8 may arrive
   anywhere in 1.22 ns of the master's 1.6 ns open phase, which leaves no room for 240 ps on both
   sides of that hand-off. The capture boundaries keep their data UI for both. With holds in the
   line's UI the lower levels need no hold delay: the long-channel pair and the open latch on each b
   path went, which moved bd from 2.45 ns after xbs opens at slow to one latch delay after it. The
   312.5 and 625 MHz levels take a smaller select (``sel2_small``) for their short nets, and the
   625 MHz mux2 wider latches (``latch_fast``), because its slaves' setup at slow read 0.071 UI with
   the narrow ones (0.226 UI wider). Its xbs stays narrow, so that bs holds 58 ps at fast with the
   wide latch and more with the narrow one.

Stacked selects carry the last bit into the next edge
   With every select input settled before its phase, the P to N skew at slow still read 15.9 ps
   (run by hand, 10 words). Each output edge moved with the age of its select input (correlation
   of -0.85 to -1.00 at slow between an edge's skew and the time since its input settled), because
   the select's stacked clocked inverters keep on the node between the data and the clock device a
   charge that the last bit set, at 0.71 to 1.44 V on the P side. The final selects now pass their
   inputs through pass gates into the output buffer, with no stacked node. The spread of each class
   of edge fell from 3 to 6 ps to 1 to 2 ps rms at slow.

Output edges and the taps' coupled outputs
   The remaining skew was the output buffer's rise against its fall, rises 4 to 7 ps later at tt and
   slow, and pre_p, which ran beside post_p with 9.5 fF between them. XN5 went from 3.2 to 3.4 µm and
   XP6 from 22 to 23 µm (3.6 and 24 µm overshot to rises 5 ps early), and the serializer's router
   keeps a free track between outputs of different taps. The skew reads 9.3, 5.1 and 5.3 ps at
   slow, tt and fast (runs by hand, 10 words, d8 at both ends at slow).

Duty cycle of the 1.25 GHz clock with the matched final level
   c1g25b fell 10.7 to 13.3 ps before c1g25 rose at tt and slow, which left both rails' high times
   short by 10 to 12 ps in sum. The true branch's t1 pull-up was slow for the new load, and the two
   rails couple by 24 fF through the latch pairs. XP3 went from 1.24 to 1.36 µm and XN3 from 0.7 to
   0.74 µm, which align both crossings, and the clock delay's first NMOS (0.59 µm over its 2 µm
   enable device) centres the two high times. The duty-cycle error reads 5.2, 6.7 (8.0 with d8 at
   its earliest) and 4.0 ps at tt, slow and fast, with the drawn wiring at each corner's capacitance
   (runs by hand, 10 words).

Contacts of the rows either side of a rail
   The rows are mirrored in turn, so two rows share each rail, and their leaves' tap contacts and
   Via1 cuts fell a few tens of nm apart. DRC read more than 600 contact bars. The cuts now keep to
   the 600 nm grid of the cell edges, so that both rows put them in the same places.

Gate contacts of a narrow device
   The kit draws a 0.15 µm NMOS with its gate 30 nm right of a wider PMOS's, so a column with a
   shared gate drew two overlapping poly contacts, which DRC read as a contact bar. A column's two
   gates now share one contact.

Idle power of 0.395 mW on the core pair
   Each clock buffer stopped at its first gate in idle, but the retiming cell's 1.25 GHz flops, the
   clock delay and the 1.25 GHz buffer's enable latch kept switching their drawn wire, so the core
   pair drew 0.395 mW at tt and the lane 0.572 mW against the 0.5 mW row. The retiming cell now
   stops that domain. A gate latch holds ``en1g25`` high while the first flop's output or the third
   flop's master holds a one, so the domain runs until the low of ``clk_en`` has reached the last
   flop, and ``en1g25`` gates the cell's own 1.25 GHz flops and the clock delay, whose first
   inverter became a gate on the free clock. The latch opens only while ck1g25 and ck625 are both
   low. With the latch open in every low phase of ck1g25, a ``clk_en`` 100 ps before the sampling
   edge at slow left the first flop undecided for 587 ps, and the enable rose 3 ps after a rising
   edge of ck1g25. Opening in the second low phase after the sampling edge gives the first flop most
   of 1.6 ns to settle. The domain restarts two 1.25 GHz periods after that edge, so the retimed
   enable rises 2.90 to 3.00 ns after it in place of 1.36 ns, still a quarter period before a
   closing latch.

   The first drawing sent a gated clock from the cell to the clock delay. That wire ran beside d7
   and o, and ck625, which the cell now takes, ran beside ck1g25 from the left edge, so the
   duty-cycle error of the 1.25 GHz clock grew to 33 and 49 ps at tt and slow (serializer bench,
   10 words, against 9.4 and 11.6 ps). The gate now sits at the clock delay on the free clock, only
   ``en1g25`` crosses the block, ck625 enters on its buffer's row, and the delay's first NMOS is
   0.6 µm over a 2 µm enable device. In runs by hand the blocks bench at tt reads 0.136 mW on the
   core pair and 0.311 mW for the lane, the serializer bench (10 words) 0 errors and 7.2, 11.6 and
   8.1 ps of duty-cycle error at tt, slow and fast against 9.4, 11.6 and 5.8 ps before, the
   transitions bench's clock-gate sweep no error in 38 switches at each corner, and the lane at tt,
   which wakes from idle, 0 errors, a 283.7 mV and 0.857 UI eye and 8.65 pJ a bit. These runs were on
   the final level before its rebuild. The serializer grew to 195.2 µm then, which took d7's wire to
   43.7 fF, so the SDC loads the d8 pins with 48 fF. The rebuilt serializer is 162.8 µm wide.

Decoupling
----------

Core supply droop of 59 to 69 mV in the lane
   Each data edge draws about 3.5 pC from the core pair into the segment gates of both sides, and the
   pattern's current rang the 0.5 nH package against one 100 pF decap. Ten decap leaves (about 1 nF)
   on the core pair bring the droop to 13.3 to 14.9 mV. Each leaks 3.1 µA at tt.

Driver supply droop of 21 mV at fast
   With one decap leaf on the driver pair, the calibrated lane's driver supply dipped by 21.0 mV at
   the fast corner, where 72 quarter-units switch with the sharpest edges. A second leaf on the driver
   pair brings it to 13.2, 12.5 and 15.4 mV at tt, slow and fast, and adds 3 to 9 µA of leakage.

Core supply droop of 20.3 mV at slow on the extracted slice
   The drawn slice's wiring raised the pre-drivers' draw from the core pair to about 6.7 pC on each
   data edge, and with ten decap leaves the core pair dipped 20.3 mV at the slow corner. Twelve
   leaves bring it to 14.1, 17.3 and 14.0 mV at tt, slow and fast, for 7.4 µW more idle leakage at
   tt (2.6 µW at slow and 21 µW at fast).

Multiplicity on a subcircuit whose devices carry their own m
   In ngspice's transient, ``decap m=10`` replaced the m=45 and m=67 of the devices inside instead of
   multiplying them, and did not multiply the ``cparasitic`` inside at all. That gave about a sixtieth
   of the intended capacitance and ±130 mV of 1 GHz ringing on both supply pairs. The core decap is
   now ten separate instances. ``predrv`` and ``seg`` take m correctly, because their devices carry
   no m of their own; only the segment's 2 fF gate-wire estimate is not multiplied.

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

Calibration front end
---------------------

Comparator favoured its last result
   The thresholds moved by 5 to 10 mV with the decision history, because an SR latch directly on the
   StrongARM's outputs loads its two sides differently in each state. Two matched inverters, which
   sit in the same state at every decision, now isolate a NOR latch behind them.

Kickback on one input only
   The node passed two transmission gates to the comparator and vref only one, so during
   regeneration the inputs differed by about 12 mV. An always-on gate with the same wire load now
   sits in the vref path.

vref not recovered by the decision
   With 3.9 kΩ legs and 2.4 pF (4.7 ns), the input that held node X's idle 0 V was swapped onto vref
   and dipped it by about 4 mV, with 1.1 mV left at the decision. The legs are now 1 kΩ (1.2 ns),
   drawing 0.6 mA only while ``vref_en`` is high, and the rppd is 8 µm wide for about 0.5 mV of
   mismatch. The dip on a decision is now 0.30 to 0.55 mV.

Slow replica enables
   Minimum gates driving the 16-unit groups' 100 fF of enable left node X still moving by 0.6 mV at
   the decision. Wider gates (2 µm n pairs, 1 µm p) settle it to 0.03 mV.

Swap gate mismatch
   The four swap gates mismatch, so their kick is not cancelled by the swap, and the mean of the two
   thresholds varied by about 3 mV. 74 fF of MIM on each comparator input divides the kick by about
   ten.

X thresholds 3 to 5 mV low at slow
   X starts from 0 V at each decision, and 1 µm gates (kΩ range at ss and 125 °C) could not recharge
   the 74 fF inputs in time. The gates are now 4 µm n and 8 µm p, and X and Y agree within 0.5 mV at
   slow.

Threshold runs took 2.8 CPU seconds a decision
   The whole front end has about 280 PSP devices. The threshold runs now use the sense path alone
   (``zcal_sense``) with rsil sources of the replicas' impedance, and a bracketing search of 56
   decisions, so a sample takes 30 to 47 CPU seconds. Replica settling was checked once at tt on the
   whole front end.

Time step too small on the ESD diode
   One slow sample stopped at the pad's ESD diode with trapezoidal integration. A run that stops this
   way is repeated with gear, then with trap at a 100 ps maximum step, and says so.

Logic
-----

Flip mean half a step high
   The flip code is the first code that decides high, so the balance lies half a step below it, and
   rounding the mean up gave 105 where the balance was 104. The mean is now rounded down, in the RTL
   and in ``buckle.zq.ideal_codes``.

A reference above the range settled on code 1
   Code 0 turns the replica off, so a walk down always flipped at code 1 and a 20 kΩ reference ended
   there. A walk down now flags the time-out when it reaches code 1.

Stale word after wake
   The generator's output register kept its last word through idle, and the gearbox stopped in the
   same cycle as the core with data in it, so the first d8 word after wake was stale. A restart now
   empties the word register, and the gearbox clock gate closes one word later.

Zero words in PRBS31
   PRBS31 has runs of up to 30 zeros, so a zero word may not count as an error. A zero word now only
   blocks lock, and errors are bit mismatches and zero runs longer than 6 (PRBS7) or 30 (PRBS31).

Reset at time zero in Icarus
   A reset that starts low makes no negative edge, so the wake circuit and the clock gate stayed
   unknown. The testbenches drive ``rst_n`` high and then low at 1 ns.

``$countones`` of an expression in Icarus
   ``$countones`` of a concatenation of XORs returned 7 for equal operands. The XOR is assigned to a
   vector first.

Logic flow
----------

Zero-run count too deep for the word clock
   The PRBS checker counted the zero run bit by bit through the 16 bits of a word, 7.25 ns of logic
   at the slow corner against the 6.4 ns word clock, and the flow ended 1.47 ns short. The run now
   comes from the word's leading and trailing zeros and any window of seven zeros. A Yosys SAT proof
   showed the old and new functions equal for every input, and the same proof fails when the window
   is cut to six zeros.

Word clock left out of the tree
   The flow put an output buffer on ``word_clock``, and the tree builder then skipped the whole word
   clock net (CTS-0105), which left 38 loads on one small flip-flop with 1.1 ns edges. Only the
   inputs are buffered now (``BUFFER_PORTS_ARGS = -inputs``).

False misses with both corners in one session
   One session with the slow and fast Liberty mixes the word clock's latency over the corners. It
   showed a -0.28 ns hold on ``reg_rdata`` that each corner alone met, and the repair after global
   routing spent about 190 CPU s on a -0.68 ns miss that does not exist. That repair is skipped, the
   repair after the tree aims 0.4 ns high, and each corner is timed in a session of its own
   (``flow/corners.tcl``).

Router and repair time
   The default pin access took 174 CPU s a call and tripled the router's time. One access point a
   pin brings the router from about 17 to about 5 CPU minutes, still with no violation. The repair
   after the tree spun a second thread on the same layout, so it runs on one.

d8 half-cycle path through the tree's insertion delay
   The tree builder put four clk312 buffers ahead of the divider, and the falling-edge d8 path
   missed by 0.39 ns. The tree is built with ``-no_insertion_delay``, and with ``-apply_ndr none``
   because the repair after it stopped with ODB-0445.

report_power crashed on case analysis
   Case analysis on the clock-gate enables made ``report_power`` fail with a segmentation fault.
   The idle script stops the clocks at the gate outputs and holds the enables low by their
   activity instead.

Idle power of the routed logic
   The tree builder used its largest buffers everywhere, and the part of the tree that runs in idle
   drew 0.64 mW at tt. Limiting the tree to the two smallest buffers and no dummy loads brought the
   logic to 0.271 mW, against the plan's 0.05 mW. Most of the rest is the word clock's net, which
   runs on to the gearbox's phase selects. Gating the phase with the gearbox's wake register
   (``free_word & awake_gearbox``) made a half-cycle path from that register to d8 that missed setup
   by 0.12 ns at slow, and the idle estimate of that run rose to 0.37 mW, so it was dropped. A
   register that toggles on the gated gearbox clock keeps the word clock's phase through idle,
   because the gate drops clk312 edges in pairs, and it took the idle estimate to 0.165 mW with the
   logic bench unchanged. The re-placed logic then missed setup by 0.031 ns at slow on a path from
   ``w_pre`` through the FFE map, so it was dropped too. The lane's whole idle power (0.348 mW at
   tt) met the 0.5 mW row, and the logic's share stayed a missed plan budget.

Idle power after the tracking logic
   The first routing of the tracking logic drew 0.463 mW in idle (OpenSTA, typical Liberty), against
   0.271 mW before. The repair after the tree had sized the free word clock's last buffers up to
   buf_16, because that net ran on as data into the gearbox's phase selects, whose paths to the
   gearbox registers it was mending. The gearbox now follows the word clock's phase on a register of
   its own, clocked by the gated gearbox clock, which drops clk312 edges in pairs and so keeps the
   register in step through idle. The same change had been dropped earlier for a miss on the path
   from ``w_pre`` through the FFE map, which the stepper now registers. The routed logic then drew
   0.176 mW in idle, and its worst setup slack at slow is 0.054 ns.

Enable skew over 0.25 ns
   A data check between every pair of enable bits at 0.25 ns failed at slow by 0.03 ns: the routed
   bits spread by 0.26 to 0.28 ns, most of it the core clock's skew between leaves and the flip-flops'
   rising and falling clock-to-output delays. The bound is one UI (0.4 ns), which leaves 0.12 ns, and
   the ``transitions`` bench skews the enable edges by that bound plus 100 ps for the spread of the
   slices' own enable pins.

Sign-off time
-------------

CI over 30 minutes
   A clean clone took 33.9 minutes on eight cores. The slice's sign-off (about 3 minutes) waited for
   the lane's, and each of the two planted circuit faults reruns the ``blocks`` bench at three
   corners on two cores, which kept the fault stage at 718 s because the bench ran its five
   simulations one after another. The drawn blocks are now signed off beside the flow, and the
   ``blocks`` bench runs its idle, de-emphasis, model and return-loss simulations side by side once
   the codes are found, each in a folder of its own because ngspice reads its ``.spiceinit`` from
   the deck's folder. The bench fell from 236 to 170 s of wall time at tt under ``signoff sim``, and
   CI took 26.4 minutes, with the fault stage at 404 s. The spec stage (802 s) is the transistor
   lane's, 86 s of calibration, model and RTL and 540 to 650 s of transient.

Lanes slowed by the benches beside them
   With the clock gate's sweep added, CI took 28.7 minutes (1720 s) for the commit of the retiming
   cell. The three lane runs took 790 to 868 s of wall time for 648 to 730 s of CPU, because the
   zcal, blocks and transitions benches ran up to twelve ngspice processes beside them for their
   first ten minutes and were all done four minutes before the lanes. Those three benches now lower
   their own priority by ten steps (``kit.behind_lane``), so the lanes keep their cores and the
   others take the rest. In the next CI run the lanes took 598 to 668 s, the spec rows 720 s in
   place of 925 s, and the whole run 22.9 minutes.

Fault build lost the kit's PCell module
   In the CI run of 70f3a1c the planted fault ``post_group_multiplicity`` gave no catch, because
   its rebuild of the slice stopped inside the kit's KLayout PCell library with a missing file. The
   library writes a preprocessed copy of each PCell module to the temporary folder under a fixed
   name and deletes it once loaded, so two layout builds side by side (the fault copies are built
   in parallel) can delete each other's copy. ``make layout-slice`` now gives KLayout a temporary
   folder inside the build (``build/layout/tmp``).

Tracking
--------

Enable pins behind one control buffer
   The ``transitions`` bench first drove each enable pin of the two slices through one kit buf_1.
   The 16-copy groups then crossed 1.49 ns after their sources at tt, against 0.12 to 0.16 ns for
   group 0, so on the main carry up groups 0 to 5 dropped before group 6 drove, and the run of ones
   gave three errors. Each pin now takes one buffer for each segment copy of its group (an m on the
   instance), which brings the pins to 120 to 187 ps at tt. The chip's own enable distribution must
   do the same, and the SDC's 10 fF output load does not describe it.

Compressed bridge word too short
   The bench puts both edge sets of a step inside one long run of PRBS7, a few UI apart where the
   logic holds each for a word clock. With 2 UI between them and the skewed bits 0.33 ns late, the
   main carry's second set began 0.47 ns after the first and the far end dipped to 39 mV in the run of
   ones at slow. The sets are now 3 UI apart.

Start-up offset in the transitions decks
   An operating point on the driving codes stands for a long run of one bit, and left the first
   counted bit 54 mV from a deck that started 96 bits earlier. The decks now start with every group
   off, as the lane does from idle, and 8 settling bits leave every counted bit within 10 mV of a
   96-bit start and sliced the same.

Supply noise as PWL sources
   The zcal threshold deck took the lane's supply noise as PWL voltage sources, and ngspice cut its
   step after every breakpoint: one threshold run took 37,441 time points and 73 CPU s, against
   3,752 quiet. The noise now enters through B sources of ``pwl(time, ...)``, which set no
   breakpoints, with a breakpoint every 100 ps in the last nanosecond before each decision. That run
   took 11 s and stayed within 0.1 mV at the comparator inputs.

vref's dip swamped by the noise
   With the noise in every threshold run, vref moved 20 to 35 mV around each decision, because it
   follows the core pair. The first run, which only brackets the thresholds to 17 mV, stays quiet and
   alone gives vref's level and dip.

Decisions during traffic moved by the core pair's noise
   With the lane's supply noise replayed on the front end, the mean thresholds moved by up to 4 mV
   from one noise seed to the next (up to 1.35% on the pull-up and 1.05% on the pull-down), against
   the plan's 0.5% line. vref divided the core pair while the replicas and nodes X and Y hang on the
   driver pair, so every decision saw the difference of two noisy pairs. Moving vref to the driver
   pair halved the noise on Y and left X as it was, because its 2.4 pF bypass went to the bottom rail
   only, and above the divider's corner (about 130 MHz) vref followed vssq instead of mid-rail. The
   bypass is now 1.2 pF to each rail, which keeps vref at mid-rail at every frequency and the kick
   capacitance at 2.4 pF. Over four noise seeds at tt and slow (mismatch sample 1) both thresholds
   then moved by at most 0.8 mV (0.26%), with means under 0.06%, and the quiet figures stayed within
   one code. Over the 24 samples the pull-down moves by at most 0.25%, and the pull-up by up to 0.58%
   at fast, where half of vssq's bounce still moves vref against node X, whose ZQ resistor returns
   to the board's ground. A majority of three searches, or one step a search, would have left 0.5 to 0.8% (a
   Monte Carlo of the search with the measured decision noise), so no filter was added to the logic.

Logic bench stopped on a planted fault
   In the first CI run with the tracking logic, the planted fault ``logic_swap_not_undone`` broke the
   search so that a node's reference search took no word clocks, and the idle case placed near its
   end printed a negative point. The bench's parser took only non-negative points and stopped with an
   error, so signoff read no figure and the fault check failed. The parser now reads any integer
   point, the case counts as a failure because idle met no search, and a test holds that. Under
   either planted logic fault the bench now ends with failures (75 and 77).

Code steps and enable drivers
-----------------------------

Bridge word held for a whole word clock
   The stepper used to move a code through a bridge word held for one word clock, with the main
   bank on both codes' groups and the post and pre banks only on the groups both share. At
   w_post = 45 the post count moves from 15 to 16 half-units between N 88 and 89, and those counts
   share no group, so the bridge drove main alone with no de-emphasis for 16 UI. The transitions
   bench had hidden it by placing the bridge's two edge sets 3 UI apart inside one run. A deck of
   that design (both extracted slices, fast process at 1.26 V and 34 °C, where N 88.5 gives 47.6 and
   52.4 Ω, both codes stepping 88 to 89 and back, the bridge held 16 UI across the exit of the run
   of ones and an isolated bit, and across the end of the run of zeros and an isolated bit) counted
   6 errors in 172 bits, with its smallest far-end sample at -40.4 mV, against 0 errors and
   +150.5 mV for the same bits with the codes held at 88. The failing bits were the exits and the
   isolated bits, where a lost de-emphasis leaves the previous level. The stepper now switches
   straight from one mapped word to the next, and the lane's enable drivers make the whole word
   change at every segment together.

Pre-driver released with its segments
   A group that is off holds sigb high through its pre-driver, which took the group's enable nets as
   its own gating. A group switched straight on would therefore pull the wrong way until sigb
   followed the data. Each group's pre-driver now has its own enable (``preen``), and the logic
   turns it on a word clock before the group's inner gates switch and keeps it on until a word
   clock after they switch off. The six decode devices of each pre-driver are gone from the
   schematic and the drawing.

Enable pins 1.5 ns apart
   The logic's enable pins load from a quarter-unit to 32 units of inner gates, and with one kit
   buf_1 a pin the 16-copy groups crossed 1.49 ns after group 0. The lane now owns its enable
   drivers (``levels/enable_drive.spice``): a flop a pin on a ck312 clock that runs only while the
   logic's ``en_load`` is high, and a buffer a group sized to its load in both slices.

Two switches in consecutive word clocks
   In the first stepper without a bridge, a tap write could be taken a word clock after a code
   step's switch, so en_load stayed high for two word clocks and the second change had no leading
   pre-driver word clock. A word is now taken only once the last one has been driven for a word
   clock with en_load low, so every change gets its own leading and trailing pre-driver word clock.

Idle left pre_en and en_load on
   The core clock gate closed as soon as the wake circuit saw the sleep acknowledge, before the
   stepper could drop pre_en a word clock after the segments. tx_core now passes the acknowledge
   only once the stepper has released every enable.

Enable monitor on a held word
   The logic bench's first enable monitor flagged a word that was still held after the taps
   register had moved on. The monitor now judges each word only in the word clock where it
   appears.

Plan path with 6 ps of setup slack
   The code-to-group map (``ffe_map``) took most of a word clock at slow, and the plan path had
   6 ps of slack. The map now registers its rounded tap counts halfway, and the stepper registers
   the groups with the codes they came from, which leaves 1.10 ns at slow.

Static benches with their pre-drivers off
   Once the pre-drivers had their own enables, a static bench that set a group's enables left its
   pre-driver off, which holds the segments' gates high. The benches now tie each group's
   ``preen`` to its enables with a B source, which follows an ``alter`` of the enables.

ESD library included twice
   The lane's logs carried four "redefinition of .subckt" warnings for the kit's ESD diodes. The
   kit's diode corner section already includes the ESD library, and the configurations' ``[spice]``
   include and the header for runs by hand included it again. Both extra includes are gone.

Enable drivers' pull-down path late
   In the first cut the NOR that gates the pull-down enables was weaker than the pull-up's NAND and
   loaded its flop more, so enpd ran 20 to 25 ps behind enpub and the spread was 49 ps at tt. The
   NOR and the flop's output inverter were widened, and the four edges balanced on lumped loads.

Coarse buffer copies
   With a last-stage copy for each 22 fF the small groups had four or five copies, and group 1 ran
   7 ps early. A copy now drives about 11 fF, so the smallest groups take nine.

Rising enables 20 ps late at slow
   The middle stage's NMOS was at minimum width and set the rising edges at slow. It is now
   0.45 µm against 0.7 µm of PMOS, and the pull-up NAND was widened (7 and 6.5 µm) to remove a 6 to
   8 ps lag of enpub seen with both slices.

Spread set by the switching pattern
   In the drawn slice each group's enpub and enpd tracks run side by side and couple 5 to 78 fF a
   slice. The coupling doubles the load when a group's pull-up and pull-down enables move apart
   and vanishes when they move together, so the delay moved by up to ±13 ps at slow with the
   pattern. A last stage 1.5 times stronger barely helped (33.9 to 32.9 ps), and the balancing
   above brought the spread to 25.6 ps at slow, within the 40 ps line. A shield or wider spacing
   between the two tracks in the slice would remove most of what is left.

Release of the power-up deck's .ic
   The power-up deck sets every enable flop and the retiming cell on with ``.ic``. A ``.ic`` on a
   subcircuit port was ignored with a warning, so the deck names the level's own nets, and the
   bench checks every stored node at t = 0 and fails when one is off. The pads then carry a common
   kick of up to 104 µA (fast) for the first 0.1 ns as ngspice releases the nodes, which settles to
   under 1 µA in the last nanosecond, and no enable moves. The bench prints the kick, the peak
   after it and the last nanosecond apart.

Switches every 16 bits
   The enable flops load a new word only on a ck312 edge, once every 16 bits of a word clock, so a
   step's placement in the data cannot be chosen freely. One unbroken PRBS7 stream would have
   needed 480 to 1340 bits a deck to place every step. Each step's stretch of bits now starts a
   PRBS7 phase of its own, chosen so that the switch bit has the wanted placement.

Switch delay assumed too short
   The transitions decks first placed each switch 0.30 ns after the flops' clock edge, and the
   placement check read the switches 1.07 to 1.21 UI into their bit, because the inner gates cross
   0.61 to 0.63 ns after the bench clock's edge at tt. The decks now take a delay for each corner
   (0.55, 0.75 and 0.45 ns) and check the placement in every run.

Disturbance read late
   A step reaches the far end about 0.4 ns before the bit it is placed in, because it acts on the
   pad at once. A window that opened at the switch bit read 44.5 mV where the peak was 53 mV, so
   the window opens two bits earlier.

Transitions decks cost twice as much a UI
   With the enable drivers, the retiming cell and the tt deck's held-code references, the
   transitions bench took 4,893 CPU s at tt, 2,770 s at slow and 2,775 s at fast, against the
   plan's 1,500 s for all three corners. The step decks cost 3.0 to 3.3 CPU s a UI against 1.8 s
   before. The signed-off bench now runs the two carries up and down inside runs (104 bits a
   deck, no references), and every placement with the references and the w_post 46 deck run by
   hand (``make transitions-full``). In the CI run of 4d603cd the bench still took 2,981 CPU s for
   three corners, the step decks 3.7 to 4.2 CPU s a UI, and it stands in ``signoff/pending``.

Main-carry steps over the disturbance line
   With every placement and held-code references (``make transitions-full``, runs by hand on the
   final enable drivers), the main carry's up steps disturb the far end by 25.02 mV at tt and
   27.18 mV at slow against the plan's 25 mV, while the inner gates at the slice ports cross within
   17 to 22 ps of each other. Every such deviation is a loss of level. Two causes fit: with the
   groups switching off and on crossing half supply together, both sets of stacked inner devices
   conduct only partly for a few tens of picoseconds, and the port figure leaves out the drawn
   enable tracks' own delay along a 16-copy group. No fix has been tried yet. Leading the turning-on
   edges by about half an edge would fill the dip but spends the spread line, so the next step is to
   measure the crossings at the far segment of each group.

Lane CPU with the enable drivers
   The enable drivers add 1,203 MOS instance lines to the lane's transistors, and a tt lane took
   4.43 CPU s a bit over 216 bits, against 2.8 to 3.1 s before. The logic now returns the enables a
   word clock later, behind the pre-drivers' lead, and the enable flops add a ck312 period, so the
   driver turns on 40 bits after the wake's first word and the generator's first PRBS7 bit leaves
   16 bits later. Counting from 16 or from 40 bits after the driver turned on gave the same eye to
   the printed digit (tt, 282.91 mV and 0.849 UI), so 16 settling bits remain and the lane runs 192
   bits as before. The CI run of 4d603cd still gave 5.16, 4.86 and 5.88 CPU s a bit, which stands
   in ``signoff/pending`` (``lane_cpu``).

Carry decks on codes the process never holds
   The code-step decks stepped both codes 97 ↔ 98 and 88 ↔ 89 at w_post 45 at every corner and
   at the corner's own temperature. The slow process holds 119 to 155 from -40 to 125 °C, so its
   decks ran a 77 to 85 Ω driver, and the fast process holds 73 at -40 °C, so its decks ran about
   37 to 41 Ω. ``make drift`` now writes each process's calibrated codes at -40, 27 and 125 °C and its
   trained taps into ``bench/code_range.json``. The bench takes the carry of each bank that switches
   the most groups within that range, runs its deck where the mean of the tracked codes reaches the
   middle of the step (linear between the three calibrations), and fails when the pull-up or the
   pull-down lies outside 45 to 55 Ω there on either code.

Pull-down code at 27 °C one step above the drift table
   The drift table in the README and datasheet gave 105 / 106 at tt and 27 °C, from an earlier
   slice. The lane at 4d603cd and ``make drift`` now both find 105 / 107 (50.50 / 50.74 Ω), and the
   tables give that.

Steps in consecutive word clocks
   With every placement, tap writes and a search, two carry decks a corner at two word clocks a
   step would have run about 480 UI a corner. The events now switch in consecutive word clocks, the
   first in word clock 2, and a deck counts 8 bits past its last switch, so the two decks run 288 UI.
   Each event still takes the stepper's own pin records, and its pre-driver union runs into the
   next event's.

Pin buffers a ninth of a deck
   The decks drove each of the logic's 53 pins through a kit ``sg13g2_buf_1``, 212 of the deck's
   1,975 transistors. The pins now come straight from sources with 50 ps edges in the transitions
   decks and the lane, whose flop inputs take under 2 fF.

Operating point by gmin stepping
   The step decks spent 79 CPU s in dynamic gmin stepping before the transient at tt. Source
   stepping found the same saved node voltages in 13 s and is now the decks' method. With the
   calibration front end in a deck, source stepping fails (a singular matrix at the slices' first
   steps and then a time step too small), so that deck keeps gmin stepping.

Replica decisions double the driver pair's droop
   With a tracking search's decisions on the driver pair during the post carry deck, the pair dips
   30.2 mV at tt and 30.9 mV at fast, against 14.5 and 16.1 mV in the main carry deck without them,
   over the plan's 20 mV. The peak comes about 1 ns after ``cal_en`` rises for a pull-down decision,
   where PU-B against PD draws about 12 mA from vddq to vssq through both package halves; a pull-up
   decision into the ZQ resistor adds about 3 mV. The far-end margin moved by at most 0.3 mV
   (133.9 mV with the search at tt, 134.2 mV for the same deck without the front end, run by hand),
   so the replicas keep their gates and the
   line stands in ``signoff/pending`` (``decision_droop``). One attempt was measured on a deck of one
   extracted slice with the package, where data alone droops the pair 8.35 mV and a pull-down
   decision 29.8 mV, the pair ringing at about 2.8 ns. Gates that start each enable edge of the 2- to
   16-unit groups on long-channel devices and finish it on short ones 2.8 ns after ``cal_en`` (an
   rppd and MIM delay and three inverters, 38 more transistors) brought the pull-down decision to
   13.7 mV and left nodes X and Y within 0.03 mV of settled at the tt decision, but at slow the
   late finish still rang the pair and left node Y 0.078 mV off against 0.007 mV. Long-channel gates
   alone left the replica current 0.45% short at the decision. The trial is not in the design.

Enable timing cases over their CPU line
   The four timing cases on the enable drivers alone (every pin at 0.05 ns, every pin at 2.9 ns,
   and ``en_load`` and the enables at opposite ends, both ways) take 103 to 110 CPU s a corner
   against 60 s. Each ck312 edge cuts the time step even in word clocks where nothing switches,
   about 5 s a word clock for 1,200 transistors. The cases run on an ideal supply, because the
   lane's package made a quiet deck take five times the time points.

Pre-driver enables timed as word clock outputs
   The SDC let ``pre_en`` settle up to a fifth of a word clock before the next word clock edge,
   5.12 ns after its own, where a group's pre-driver would lead its inner gates by about 5 ns, under
   the word clock that the benches hold it to. ``pre_en`` is now timed like the enables, 0.3 ns
   before the ``clk312`` edge after its word clock edge; the routed logic already met that at
   2.733 ns.

Model
-----

Pad capacitance in the channel transfer
   The source voltage is the Norton current times R, so the pad capacitance must also divide the
   source by Z_out/R. Without that, the capacitance raised the high-frequency response. The model now
   gives exactly S21/2 for a matched source, and the tt eye moved from 254.5 to 249.9 mV.

Tap-pulse run stopped at its last point
   The transient ended with "Timestep too small" exactly at its stop time. The run now ends 50 ps
   past the last window, with a 5 ps maximum step (within 2 mV of a 2.5 ps run).

Duplicate leaf cells broke every multiplicity
   Including the slice level after ``$SIGNOFF_NETLIST`` defined the leaf cells a second time, and
   ngspice then rejected the ``m`` of every instance. Every bench now takes the slice from the
   netlist alone, and while the slice had no layout its schematic also stood in for the segment and
   pad cells.

Tap search took 70 seconds
   A statistical eye of each of the 774 distinct settings was too slow. The search screens every
   setting by its worst-case eye, takes a coarse statistical eye of the best 24 and a full eye of the
   best 4, in about 8 s a channel, and picks the same taps.

The SST driver is not linear
   Per share of the code, the main-bank pulse reaches 1.29 V while the post and pre banks reach
   1.20 V at tt. The linear Thevenin model keeps this error, and its eye width reads high because it
   has no rise-fall asymmetry.

Code step too long for the word clock
   The first stepper compared the codes with their targets, moved them a quarter-unit and mapped both
   codes to bank groups in one word clock, and the routed logic missed setup at slow by about 1.3 ns
   at the enable registers. The next codes and their group map are now registered a word clock
   ahead, so a step plans in one word clock and then switches over two (the bridge word, then the new
   word). The planned codes are held through the bridge word, because the first stepper recomputed
   them from a target that could move during it.

Two bank maps a third larger
   Mapping the present and the next codes took two copies of the FFE map and grew the synthesised
   logic from 51.5k to 75.8k µm². The enable registers already hold the present codes' groups, so
   one map of the next codes serves, and the logic came to 59.8k µm².

Checker input path
   The path from ``rx_word`` through the PRBS7 prediction to the error count had 0.12 ns of setup at
   slow, and went to -0.029 ns once the logic grew. ``prbs_chk`` now takes ``rx_word`` into a register
   first, which adds one word clock to wake (15 to 16 word clocks against 64).

Idle power read on ringing
   Averaging right after the clocks started read the package and decap ringing. The idle deck now
   starts the clocks at 0.2 ns and averages over one whole 312.5 MHz period from 1.8 ns, with only the
   channel's near-end 200 fF on the pads, under KLU.

Drawn slice
-----------

Driver rails shorted in the first drawing
   A Metal3 block beside the ESD cells landed Via2 on both the VSS tab and the VDD pin of the
   ``diodevdd_2kv`` cell, so vddq and vssq were one net. The extraction script refused the shorted
   ports and LVS reported the same short. The block was removed.

Group multiplicity read two ways
   A group of k units was instanced with m = k and drawn as k copies that share their inner nets.
   LVS took m as a multiplier and matched, but signoff's check of the project's extraction flattens
   m into k copies with inner nets of their own, and found about four times too few devices. The leaf
   cells now take a ``copies`` parameter and put it on each device's m, which both read as parallel
   devices on shared nets. ngspice gives the same current for a 16-unit group either way (7.379 mA).

Pre-driver supplies of 24 Ω and bank spines of 170 Ω
   The first drawing fed the pre-drivers and tap buffers through 0.8 µm Metal1 and Metal2 rails
   over 437 µm, and ran each bank spine as a 0.2 µm Metal2 track up to 390 µm long. Every supply now
   has a via stack to Metal4 in each column under its own top-metal straps (0.43 to 0.49 Ω from
   the port to the farthest column), and each spine is 1.7 to 2 µm of Metal4 (13 to 19 Ω). The
   extraction holds capacitance only, so these resistances are computed by the layout script, and
   only the pad bus and the four supply rails are simulated, as series resistors at the ports.

Die pad of 1.6 pF on the extracted slice
   The first extraction gave 1.6 pF of die pad and 11.8 dB of return loss at tt. The 27 inner drain
   nets held 757 fF, mostly to the vddq band beside two group-long drain tracks, and the pad net
   held 346 fF. Each unit's drain now reaches its rsil through its own short vertical, a group takes
   one drain strap away from the vddq band, and the pad bus is 16 µm wide. The drain nets hold
   286 fF and the die pad is 1261 to 1275 fF over the corners, which gives 12.7 to 13.4 dB. A
   narrower strap under a wider top-metal bus was tried and gave back what it saved. The pad net
   still held about 330 fF, most of it on the edges of the strap over the rsil heads, so the plan's
   0.8 pF was not met. The strap has since given way to a stack on each head (the return-loss note
   below), and the pad net holds 176 fF, but the longer unit resistor keeps the die pad at 1125 to
   1221 fF. The fallback of the plan (one pool of about 48 units with per-group tap select) is not
   drawn.

Pre-driver last stages as wide as the segment
   Each unit's pre-driver ended in a 12.8/6.4 µm inverter, about a unit's segment gate, so its own
   gate and drain cost more than the segment. XP6/XN6 and XP7/XN7 are halved, which keeps a fan-out
   of about three. Halving alone moved the pad edge asymmetry at tt from -5.3 to -10.6 ps, so XN7 is
   2.6 µm rather than 3.2 µm. The lane at tt fell from 9.52 to 8.82 pJ a bit with the same eye.

Pre-driver tracks three times a group long
   Every shared pre-driver net ran a minimum-pitch Metal2 track over the whole group on the P, gate
   and N levels, so the first, second and sigb nets held 1301, 1161 and 1119 fF. Each net now has
   one group-long track, on a level where its neighbours are short pieces, plus a piece in each
   column only from its first landing to its last. sigb runs nearest the devices, and the spines are
   1 µm of Metal4. The three nets hold 553, 487 and 732 fF, the spines 317 fF instead of 505 fF,
   and the lane at tt fell to 8.12 pJ.

Tap buffers sized for the main bank
   All three tap buffers were sized for the main bank. The pre buffer sat about 370 µm from its
   groups, and its spine switches on every data edge even while w_pre is 0. The buffer is now one
   copy for the post and pre banks and two for the main bank, and the pre buffer is drawn just
   before group 13, so its spine holds 47 fF instead of 110 fF. The lane at tt fell to 7.80 pJ.

Stretch energy at the fast corner
   After the three changes above the lane spends 7.80 and 7.73 pJ a bit at tt and slow but 8.56 pJ at
   fast, where the driver alone takes 4.97 pJ. The driver's share is set by the SST's static current
   into the channel and the trained post tap pulling against the main tap on steady bits, and it
   grows with the fast corner's supply. Only a lower driver rail or a smaller post tap would reduce
   it, and both cost eye height, so the stretch row stays missed at fast.

Return loss of 9.6 dB in a run of equal bits
   The return-loss bench read the two extracted slices with no FFE taps and no DC load on the pads,
   so every stack sat at its rail with almost no drain-source voltage, and its sweep stopped at
   1.19 GHz. In a run of equal bits the post bank pulls against the main bank, the pads sit between
   the rails and each stack's small-signal resistance rises far above its large-signal one. The
   bench now reads each static state that the data puts the driver in, with each pad held through
   50 Ω to a common node behind chokes and a linear sweep that ends at 1.25 GHz. On the design of
   a5a2359 (blocks bench by hand at each corner, calibrated codes 105 / 107, 150 / 155 and 73 / 81,
   trained w_post 46, 46 and 44, range w_post 41):

   .. list-table::
      :header-rows: 1

      * - State
        - tt
        - slow
        - fast
      * - No taps
        - 12.47 dB, 96.9 Ω
        - 12.63 dB, 96.5 Ω
        - 12.53 dB, 96.4 Ω
      * - Run of equal bits, trained w_post
        - 9.76 dB, 140.3 Ω
        - 9.63 dB, 142.3 Ω
        - 10.05 dB, 136.3 Ω
      * - Transition bit, trained w_post
        - 12.49 dB
        - 12.63 dB
        - 12.55 dB
      * - Run of equal bits, range w_post
        - 10.03 dB, 136.2 Ω
        - 9.98 dB, 137.7 Ω
        - 10.26 dB, 133.6 Ω

   The impedance is the differential one at 10 MHz. The cause is the unit's split: the MOS stack
   carried 55% of the 1.3 kΩ unit and the rsil 45%.

   The unit's rsil now takes 62% of the 1.34 kΩ unit at mid-swing (60 µm in place of 41 µm), and
   its data devices are three times as wide (XP1 32.4 µm, XN1 12.6 µm), so that the unchanged
   enables carry most of the stack's share. The half and quarter cells take the unit's 60 µm
   resistor and weaker stacks, because resistors of two and four times the unit's length held two
   and four times its capacitance. The longer resistors are paid for on the pad's wiring: the strap
   of every metal along the resistor heads and the TopMetal1 bus under the TopMetal2 bus are gone,
   each head reaches the bus through a stack of its own, two cuts square up to Metal4, and the vddq
   rail is open on every metal where a drain vertical crosses it. The least state is the run at the
   trained post tap at every corner, 12.25, 12.69 and 12.15 dB at tt, slow and fast (blocks bench
   in ``make check`` by hand on the design of ea1aec1), with 116.5, 115.8 and 114.7 Ω at 10 MHz. Three
   attempts came first, each read on two extracted slices with the codes of a DC sweep and w_post 44:

   * The unit alone, with full-width head stacks: 12.03, 12.47 and 11.85 dB.
   * A post-bank unit with 75% of rsil (72.5 µm) gave 109 Ω in a run, but the taller resistor band
     it needs added about 60 fF of drain wiring to every other unit: 12.12, 12.72 and 11.86 dB. A
     post unit with wider enables on the unit's 60 µm resistor read 114 Ω and 11.94 dB at tt. Both
     were dropped. A unit resistor of 54 or 64 µm gave no more at fast (12.01 and 11.95 dB).
   * The half and quarter cells on the unit's resistor: 12.11, 12.59 and 12.01 dB, and with the
     narrower head stacks 12.23, 12.73 and 12.12 dB.

   The cost is on the core pair and the pre-drivers, whose load is the wider data gate: the lane at
   tt spends 9.81 pJ a bit (pre-drivers and tap buffers 3.28 pJ, 2.37 pJ before), the 1.25 GHz
   clock's duty-cycle error at the final mux2 is 22.7 ps at slow (11.2 ps before) with 13.9 mV of
   core droop, and the pads rise 10.2 ps before they fall at tt. The larger rsil share also widens
   each process's code range, 93 to 131 at tt from -40 to 125 °C (94 to 121 before). A head stack
   adds 12.3 Ω in series with its own unit (0.9%), which neither the extraction nor the replicas carry.

TopMetal2 straps 2 µm apart
   The slice drew each supply's TopMetal2 strap on the same band as its TopMetal1 strap, so the four
   straps of a row, 7.7 to 12 µm wide, lay 2 µm apart over 391 µm, six places under the kit's
   recommended 5 µm beside a line wider than 5 µm over a run of more than 50 µm (TM2.bR). The kit
   deck's TM2.bR step, which the sign-off's DRC runs, reported none of them. The TopMetal2 straps now
   keep 5 µm: vssq and vddq keep their widths and move away from the row's edge, vddq over the rsil's
   drain ends with 2.5 µm over its TopMetal1 strap for a row of TopVia2, and vss narrows to 8.4 µm
   (its rail 0.485 Ω from 0.460 Ω; the vddq and vssq rails that the replicas carry are unchanged).
   The extracted die pad rose by 3 to 4 fF to 1177, 1224 and 1128 fF at tt, slow and fast, and the
   least return loss fell by 0.01 dB to 12.24, 12.68 and 12.14 dB (``make check`` run by hand of
   425e35b's design).
   ``layout/rules.py`` reads the rule on the drawn slice in ``make layout-slice``.

Merged rsil 1.9% high
   The extraction first merged parallel rsil by adding their widths. The kit's rsil widens every
   body by 10 nm and counts the heads of each device, so one wide resistor came out 1.9% high for a
   16-unit group and lost most of its perimeter capacitance. Parallel resistors of one size now add
   their m.

Driver impedance up to 3 Ω above the target
   With the extracted slice, the zcal bench read up to 53.3 Ω at tt, because the driver sees its pad
   bus and rails (about 0.9 Ω) and the replicas did not, besides the rsil merge above. The replicas
   now carry the slice's drawn bus and rail resistance as wire estimates, and a test holds them to
   the figures that the layout script computes.

Clock enable changes while ck312 is high
   The RTL changes ``clk_en`` just after the word clock's rising edge, which is also a ck312 rising
   edge, and the clkbuf gate was a static NAND of the clock and ``clk_en``. A change while a clock
   was high cut a runt on every gated clock (8 to 10 runts in ``bench/clock_gate.py`` at each
   corner). The gate now latches ``clk_en`` while its own clock is low and switches only then the
   static ground device under its clock NMOS, so the clocks start and stop on whole pulses, with no
   runt at tt, slow, fast and fast_hot. The lane bench now switches ``clk_en`` 1.0 ns after a ck312
   rising edge, where ck312 and ck1g25 are high. The latches' clocks keep running in idle, about
   8 µW a gate at tt.

Duty-cycle error of 13.2 ps at fast_hot
   The stacked gate NMOS and the bench's ``sg13g2_buf_8`` both lost high time at the fast process
   corner, so no single gate width held every corner (1.65 µm gave 3.7 ps at fast_hot but 17.1 ps at
   tt). A first latch gate with XN1 at 1.1 µm over a 4 µm ground device ran 10.7 and 13.1 ps of
   high-time error at tt and slow. A resized gate and cross-coupling gave 9.9 ps at tt and 8.1 ps at
   fast_hot but 18.9 ps of P to N skew. The clock now passes through XN1 (1.21 µm) alone over an 8 µm
   static ground device, with a 2.8 µm XP1 and a smaller first true inverter and pass gate, which
   gives 8.8, 5.5, 2.7 and 8.0 ps at tt, slow, fast and fast_hot in the serializer bench.