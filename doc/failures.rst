Design failures
===============

Each note gives a failure met while the blocks were designed, its cause and its fix, with the run that showed it. Runs that name a configuration under ``build/dev/`` used private configurations and scratch decks of the design phase, which are not kept in the repository. The benches they point at are the committed ones unless the note names a scratch deck.

Rectifier and link
------------------

Gate bias pulled away at carrier-on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the carrier on and vrect held at 1.6 V, the NMOS gate bias fell from 0.37 V to 0.05 V and the current stayed near 1.2 mA (``signoff sim build/dev/rect.toml pw --corner tt``), because the coupling caps carried the carrier-on step of the coil common mode onto the bias nodes. A divider of vrect now holds the coil common mode through 100 kohm to each terminal, and each bias node has 1 pF, which gave 0.28 V and 1.44 mA.

Floating transmit coil
~~~~~~~~~~~~~~~~~~~~~~

The first block run failed its operating point with singular matrices at the transmit coil (``signoff sim build/dev/rect.toml rectifier --corner tt``), because the series tuning caps leave that coil with no DC path. A 10 Mohm bleed to vss was added.

Run voided by a failed crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot vrect never reached 1.5 V, and the failed ``when`` measure voided the run (``signoff sim build/dev/rect.toml rectifier --corner ss_hot``). The crossing is now measured only when the vrect peak exceeds 1.5 V.

Idle current over 5 uA
~~~~~~~~~~~~~~~~~~~~~~

With the carrier off at 1.95 V the rectifier drew 5.8 uA at tt (``signoff sim build/dev/rect.toml rectifier --corner tt``), because the PMOS gate bias sat only 0.1 V below the reference. Doubling the PMOS offset resistor to 400 um gave 3.3 uA.

Open after the first cut
~~~~~~~~~~~~~~~~~~~~~~~~

In ``signoff sim build/dev/rect.toml rectifier`` the first cut left device stress of 2.36 to 2.90 V, PMOS gate to drain being the worst pair. The slow corners stalled near 0.8 to 0.9 V with the 0.68 mA sink, and tt gave about 1.3 mA at 1.6 V against the planned 3.2 mA.

Link capacity at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ideal switches and vrect held at 1.55 V the link gave at best 0.91 mA at ss_hot and 1.01 mA at ss_cold (``signoff sim build/dev/a2.toml ideal --corner ss_hot,ss_cold --at ctune=300,400,450,600``). Less the 20 % reversal loss, ss_hot gives about 0.73 mA against the 0.68 mA sink, so even an ideal rectifier cannot charge 60 pF to 1.5 V within 100 ns there.

Bias nodes too slow for short runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a 60 ns deck the bias levels moved with unrelated sizes (``signoff sim build/dev/a2c.toml pw --corner ss_hot --at lsp=5,60 --at wrp=4,16``), because the references feed 1 pF through about 1.4 Mohm and had not settled. The decks were lengthened to 150 ns.

Attempt 1: one reference branch for each type (kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The series reference chain was split into a PMOS and an NMOS diode branch, because it needs vrect above both thresholds. A 40 um NMOS offset resistor left 36.7 uA idle at tt (``signoff sim build/dev/rect.toml rectifier --corner tt``), and 250 um gave 1.40 mA and 4.75 uA, which was kept. Variants with a 16 um PMOS reference (8.1 to 12.9 uA idle) were not kept.

Idle current through the coil hold divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An idle deck with ammeters (``signoff sim build/dev/a2.toml idle --corner tt,ss_hot``) showed the coil at 1.90 V with the carrier off and the PMOS pair leaking 2.6 uA into the divider, because the stronger pair pulls the coil to its rail. The divider was removed, and the PMOS pair now holds the coil at vrect so that the NMOS offset alone sets the idle current (3.1 uA at ss_hot). The bench tuning halves went to 14.14 um square, the best of 350, 400 and 450 um^2 a half at ss_hot and ss_cold (``signoff sim build/dev/a2.toml tune --corner tt,ss_cold --at ctune=350,400,450``), and 250 um of NMOS offset was kept because 210 um gave 4.8 uA.

Bench cases disturbed by carrier-on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held-vrect cases started the carrier with the reservoir full, and the common-mode step set the tt stress (2.57 V in the first 3 ns against 2.41 V later in ``signoff sim build/dev/a2.toml stress --corner tt``). The stress case now ramps vrect from zero to 1.75 V over 50 ns and the held current is taken from 300 to 400 ns. The rectifier bench then gave 1.51 mA, 95 ns, 2.20 V and 2.58 uA at tt, and no 1.5 V crossing at ss_hot or ss_cold.

Attempt 2: NMOS gates on the opposite terminal (not kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

NMOS gates fed from the opposite terminal need no reference, but gave 40 uA idle at tt and 26.6 uA at ss_hot (``signoff sim build/dev/a2.toml rectifier --corner ss_hot``). The NMOS pair holds the coil low with the carrier off, and the PMOS offset that blocks the idle path takes its drive away.

Attempt 3: NMOS bias lifted by a carrier detector (not kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A PMOS detector on the coil common mode lifted the NMOS bias while the carrier runs. With a 2/0.15 um detector ss_cold gave only 0.52 mA (``signoff sim build/dev/a2e.toml bench --corner tt,ss_cold``), because vrect/2 is below the PMOS threshold there, and an LVT detector latched the carrier-off case at 350 uA at tt.

Open after the second attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stress stayed at 2.1 to 2.3 V with vrect at 1.75 V, NMOS gate to drain, and the slow corners stalled near 1.0 to 1.1 V with the 0.68 mA sink. The 1.5 V crossing at tt took 95 ns against about 90 ns.

Power management
----------------

Bias did not start at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The beta multiplier settled at 8 nA with vrect at 1.55 V (``signoff sim build/dev/power.toml startup --corner ss_cold``), because the regular pfet_01v8 mirror needed more headroom at -40 C. The mirror and pull-up moved to pfet_01v8_lvt and the core to L = 1 um, which gave 93 ns. The bench now gives no figure when the settled current is under 1 uA, because a dead bias still found a 90 % crossing of its leakage.

Clamp idle limiter held the driver off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A diode-connected PMOS on the detector output conducted only when tripped, so the shunt stayed below 0.1 mA up to 2.0 V (``signoff sim build/dev/power.toml clampdc --corner ss_cold``). It was replaced by a 600 kohm load, and the driver moved to pfet_01v8_lvt.

Clamp loop unstable with a high-gain detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clamp loop had -42 to -50 deg of phase margin (``signoff sim build/dev/power.toml stability --corner tt``), because the current-fed 60 pF reservoir is an integrator. A 2 pF and 10 kohm network from the detector output to vrect and a 10 kohm driver load gave 68 to 77 deg, at the cost of the 85 mV/ns ramp case.

Soft-start boost too weak
~~~~~~~~~~~~~~~~~~~~~~~~~

With the boost tail driven from nbias the rail rose at about 3.4 mV/ns (``signoff sim build/dev/power.toml probe --corner tt``, a scratch deck), because the 6 um input pair passed only about 60 uA. The pair was widened to 24 um, and the boost gate now comes from vrect through an inverter driven by rail_up.

Rail fell out of its window after release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fed from 2.0 V behind 300 ohm, the rail overshot to 1.43 V and fell to 1.04 V after release (``signoff sim build/dev/power.toml sequence --corner tt``). The reference ramp left the input pair off until about 0.6 V, the boost ended at the 1.18 V trip before the loop settled, and slew current through the 4.9 kohm nulling resistor stalled the rail at 1.23 V. The reference now settles within about 20 ns of bias start, the boost holds until release, and the nulling resistor is shorted while the boost is on.

Boost mirrored from nbias slowed the bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 48 um boost device mirrored from nbias added about 0.4 pF, and the bias was detected only at 140 ns at ss_cold (``signoff sim build/dev/power.toml seqprobe --corner ss_cold``). The boost gate is again driven from vrect.

Tail step rang the rail after release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cutting the boost at once kicked the feedback node by 90 mV, and the rail rang between 1.25 and 1.36 V (``signoff sim build/dev/power.toml seqprobe --corner ss_cold``). A 1 pF divider capacitor stalled the start-up for about 100 ns and was not kept. The boost now fades through a weak pull-down and 0.1 pF, which gave 1.27 to 1.34 V.

Clamp misses the 85 mV/ns ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ramp case peaked at 2.16 V at tt and 2.18 V at ss_cold (``signoff sim build/dev/power.toml startup --corner tt``), because the compensated detector turns the shunt on about 100 ns after the threshold. A 1 pF capacitor onto the shunt gate left 2.164 V and was removed, so a level-sensitive fast path is needed.

Larger gate tie did not cut the droop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 15 pF vrect-to-gate capacitor in place of 5 pF cut the droop after a 100 mV dip only from 72 to 70 mV and dropped ldo_pm_deg to 43 deg (``signoff sim build/dev/power.toml regulation --corner tt --samples 0``). With Miller compensation the rail follows a vrect step until the Miller charge moves, so 5 pF was kept.

Fast level path through an inverter chattered
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second comparator on tap driving the shunt gate through an inverter gave a ramp peak of 2.03 V and then swung between 1.68 and 2.03 V (``signoff sim build/dev/b3/b3.toml fastramp --corner tt``), because its output took about 3 ns each way. Tap also read 0.48 of vrect on the ramp against 0.523 at DC, so xc1 was raised to 16.5 um.

Fast level path with a current-mode output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A diode-connected NMOS on the comparator output, mirrored onto a resistor pull-up that gates a weaker PMOS, trips at 1.818 to 1.882 V with 69 to 73 deg of clamp margin. The ramp case peaked at 2.034 V at tt and up to 2.088 V at ss_cold against 1.95 V (``signoff sim build/dev/b3/b3.toml startup --corner tt``). This version is kept.

Hysteresis comparator was no faster
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Hysteresis loads still gave ramp peaks of 2.030 to 2.044 V (``signoff sim build/dev/b3/b3.toml fastramp --corner tt``), because the loads slew about 0.5 V before regeneration. Meeting 1.95 V needs about 1 ns from the threshold, which few-uA comparators do not give.

Bias start-up slow at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fast-ramp start-up took 94.7 ns at ss_cold (``signoff sim build/dev/power.toml startup --corner ss_cold``), because the regular injector was barely on at -40 C. A low-threshold injector and a 50 fF kick capacitor gave 60.4 ns at ss_cold (``signoff sim build/dev/b3/b3.toml startup --corner ss_cold``), and the injector drain on vrect (102 ns) was not kept.

Rail followed the reservoir through the Miller capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rail climbed to 1.56 V on a reservoir ramp and drooped 75 mV after a 100 mV dip (``signoff sim build/dev/b4/b4.toml probe --corner tt``), because charge sharing through the Miller capacitor moves the pass gate with vrect. Cascodes were put on the input pair with the compensation capacitor into the output-side cascode's source, and the nulling resistor was removed. The droop fell to 11 mV with ldo_pm_deg at 53 to 61 deg.

Divider lag overshot the start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rail overshot to 1.386 V before release at ff_cold (``signoff sim build/dev/b4/b4.toml seqprobe --corner ff_cold``), because the divider's 52 kohm delayed the feedback node by about 10 ns. A 0.39 pF capacitor across the upper divider gave 1.312 V and 64 deg, and 0.2 pF (1.349 V) was not kept.

Boost fade kicked the rail through the cascode node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_cold the rail rose from 1.31 to 1.366 V as the boost faded (``signoff sim build/dev/b4/b4.toml seqprobe --corner ff_cold``), because the cascode source step reaches the rail through the compensation capacitor. A 6 um boost device in place of 12 um gave 1.357 V with release at 259 ns at ss_cold, and 3 um (283 ns) was not kept.

Reset margin at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~

The slow-ramp release point was 1.311 V at ss_cold, above the 1.300 V rail (``signoff sim build/dev/b4/b4.toml regulation --corner ss_cold --samples 0``), because the comparator's 0.42/4 tail made it about 20 ns late at -40 C. A 1 um tail gave 1.290 V and a margin of 0.010 V.

Sense amplifier
---------------

Decision memory from the SR latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first offset runs gave +7.5 mV ramped up and -7.6 mV ramped down, all of it hysteresis (``signoff sim build/dev/sense.toml offset --corner tt --samples 0``), because the latch outputs drove the top device of each NAND stack. They now drive the bottom device, and about 1.3 mV remains each way.

First bit wrong at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.42 um standard-threshold precharge devices the first decision was wrong at ss_cold (``signoff sim build/dev/sense.toml holdopen --corner ss_cold``), because they barely turned on from 1.22 V at -40 C. Low-threshold precharge and latch PMOS of 0.7 um and 2 um with a low-threshold buffer pull-up give 144 ps from CLK to the tail at ss_cold and the first bit right. The clock-lead sweep put the window at -100 to 500 ps at tt, so the bench leads CLK by 200 ps.

Offset sigma over the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 6 um by 0.5 um input pair the sigma at tt was 8.33 mV against the specification's 8 mV (``signoff sim build/dev/sense.toml offset --corner tt --samples 30``). Doubling the width of both latch pairs gave 5.08 mV.

Whole receiver
--------------

Loopback counted 255 errors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``testmode`` run read 255 errors (``signoff sim signoff/biax_tier.toml testmode --corner tt``), because the bridge's two thresholds passed rail_ok through an unknown band and left the registers unknown. The bridge now has one threshold, and the run gave 0 errors in 141 bits.

Rail under its window after release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first stream at tt released at 270 ns with the rail at 1.218 V and the reservoir at 2.11 V (``signoff sim signoff/biax_tier.toml stream --corner tt``), because the regulator was still slewing and the clamp was too slow. After the power rework it released at 206 ns with the rail at 1.290 to 1.361 V and 0 bit errors.

Quiescent run too slow
~~~~~~~~~~~~~~~~~~~~~~

With the logic as transistors, 200 ns of ``quiescent`` took 6.7 minutes against 12 s with the logic reduced to its capture flop (scratch copies of the bench). The bench now selects KLU, which halved the time, and runs 400 ns.

Transmitter of the benches
--------------------------

Slow corners starved by the bench's bridge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first landing's slow-corner misses (release at 589 and 612 ns) came from the benches' transmitter, whose 150 um and 40 um legs let the rectifier deliver only 0.57 mA at ss_hot against the 0.68 mA needed. The legs are now 300 um PMOS and 80 um NMOS, and the tt stream released at 160 ns (``signoff sim signoff/biax_tier.toml stream --corner tt``). The leg gates switch in 107 ps rising and 124 ps falling at ss_hot in a private deck, not the 50 ps intended.

Rectifier and shunt clamp with the stronger transmitter
-------------------------------------------------------

Runs named ``build/dev/power_a/...`` are private decks and scripts of this pass, not kept in the repository.

Starting point
~~~~~~~~~~~~~~

With the 300/80 um legs the first-cut rectifier gave 3.44 mA at 1.6 V but 2.358 V of stress at tt and 2.395 V at ff_cold, NMOS gate to drain (``signoff sim signoff/biax_tier.toml rectifier --corner tt --out build/sim/power_a/rect0_tt -j 1``). The idle current was 2.58 uA.

Shunt clamp
~~~~~~~~~~~

Attempt 1: follower and mirrored detector (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A follower from vref set a PMOS detector's gate, and its current was mirrored 50 times into the shunt. Temperature moved the level by about -1.2 mV/K, and the shunt had no knee and still carried several mA at 1.55 V (``build/dev/power_a/dcsweep.cir``).

Attempt 2: detector gate on vref, drain resistor (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A low-threshold PMOS with its gate on vref drove the shunt gate through about 3 kohm, the example shape of the plan. Its level moved 150 mV between ss_cold and ff_cold and 70 to 300 uA flowed in the detector at 1.55 V (``build/dev/power_a/dcs3.cir`` with ``clamp_v3.spice``), because the resistor needs the shunt's whole threshold before the shunt conducts.

Attempt 3: dead-zone resistor on a diode mirror (kept as the fast path)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A resistor of about 8 kohm across the mirror diode leaves the shunt at 14 nA at 1.55 V, and a 100/1 um detector takes it from 50 uA to 5 mA in 80 mV. Untrimmed, the level spread from 1.58 to 1.68 V over the corners (``build/dev/power_a/dcs4.cir`` with ``clamp_v4.spice``), mostly with temperature.

Attempt 4: trim integrator through a series resistor (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A slow trim loop sank current from the detector gate through 70 kohm, which held the gate near 0 V for about 100 ns after carrier-on, so the 1.5 V crossing took 116 ns against 29 ns without the clamp (``build/dev/power_a/runbench.sh tt rect_edges.sp clamp_v5.spice rectifier_v2.spice rb_tt.log``). The trim now sinks from the follower's output.

Rectifier
~~~~~~~~~

The sizing runs used private copies of the bench's stress case (``build/dev/power_a/rs.cir`` and ``rs2.cir``), not kept in the repository.

Attempt 1: the first cut at the clamp level (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the reservoir held at 1.6 V the first cut reached 2.15 V at tt and ff_cold over 300 to 400 ns, NMOS gate to drain being the worst pair. Its PMOS bias sat 0.45 V under vrect, so the off NMOS saw vrect plus a PMOS drop of 0.38 to 0.45 V plus its own gate swing.

Attempt 2: wider switches and a lower PMOS bias (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Wider switches and a lower PMOS bias brought the stress to 1.90 V at tt and 1.82 V at ff_cold. The same sizes drew 5.9 uA idle at ss_hot against the 5 uA limit (operating point of ``build/dev/power_a/rop.cir``), and the extra capacitance detuned the tank and cut the held current to 2.62 mA at tt.

Attempt 3: strong PMOS gate swing (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A larger PMOS gate swing restored 3.42 mA at tt (``build/dev/power_a/runbench.sh tt rect_edges.sp clamp_v6.spice rectifier_v3.spice rb3_tt.log``), but the stress rose to 2.10 V, PMOS gate to drain. The PMOS drop stayed near 0.23 V, because it peaks as the tank recovers after each reversal.

Attempt 4: PMOS of 320 um with less swing (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A 320 um PMOS with a 14 um coupling cap lost more drive than it gained in width (``build/dev/power_a/rs2.cir`` with ``rectifier_v4.spice``). The PMOS drop rose to 0.29 V at tt and 0.35 V at ff_cold, and the whole-run stress was 2.07 and 2.11 V.

Attempt 5: bias 0.15 V under the reference (kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The PMOS bias was tapped 0.15 V under its reference, and the NMOS bias cap was cut to 8 um square to end its lag. The bench gave 1.929 V at tt and 1.968 V at ss_hot (``build/dev/power_a/runbench.sh tt rect_edges2.sp clamp_final.spice rectifier_v7.spice rb7_tt.log``), so ss_hot misses 1.95 V by 18 mV.

Attempt 5: faster trim and the level's temperature spread (kept, open)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The trim needed about 1 us to act, and a low-threshold trim device with 0.5 pF brought vrect to 1.60 V by 400 ns (``build/dev/power_a/trimstep.cir``). The reservoir still peaked at 1.79 V at ff_cold on the untrimmed level, and a level 50 mV lower was not kept, because the quiescent shunt then drew 200 to 450 uA at tt.

Attempt 6: whole receiver with the lower-only trim (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The stream missed the stress with 2.055 V at ff_cold (``signoff sim signoff/biax_tier.toml stream --corner ff_cold --out build/sim/power_a/stream_ff -j 1``), because vrect sat up to 1.79 V until the trim acted. The untrimmed level must be near 1.6 V at the cold corners.

Attempt 7: raise-only trim (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A trim that only raises the level had no bound, and vrect cycled between 1.50 and 1.68 V at ss_hot (``build/dev/power_a/trimstep.cir`` with ``clamp_r3.spice``). A diode limit left the raise too weak.

Attempt 8: raise by starving the follower (kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The follower's current is copied 60 times and fed back into its source, so the integrator can raise the gate by about 100 mV at most. The whole receiver then met the stress with 1.914 V at ff_cold and 1.936 V at tt (``signoff sim signoff/biax_tier.toml stream --corner ff_cold --out build/sim/power_a/stream_ff2 -j 1``). A 0.12 pF integrator rang and 0.24 pF was kept.

Rectifier attempt 6: NMOS coupling cap 10 um (kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At ss_hot the attempt 5 rectifier reached 1.967 V, NMOS gate to drain. A 10 um NMOS coupling cap gave 1.941 V with the held current at 1.40 mA against 1.41 mA (``build/dev/power_a/rs3.cir`` with ``rectifier_v8.spice`` and ``rectifier_final.spice`` at ss_hot).

Attempt 9: integrator referred to the detector gate (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the attempt 8 clamp the 1.5 V crossing at ss_hot took 263 ns (``signoff sim signoff/biax_tier.toml rectifier --corner ss_hot --out build/sim/power_a/rect_ss_hot -j 1``), because the untrimmed level there is about 1.46 V. Referring the integrator to the detector gate rang between 1.48 and 1.68 V (``build/dev/power_a/trimstep.cir`` with ``clamp_r5.spice``), so it was not kept and the slow start stays open.

Attempt 10: clamp phase margin at light current (kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The attempt 8 clamp gave clamp_pm_deg of 45.5 deg at ss_cold (``signoff sim signoff/biax_tier.toml stability --corner ss_cold --out build/sim/power_a/stab_ss_cold -j 1``). Halving the drive resistor to 8 kohm gave 50.1 deg, and a 0.85 um detector took back the level it added.

Attempt 11: untrimmed level lowered for ff_cold (kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ff_cold stream's stress was 1.958 V with vrect at 1.648 V (``signoff sim signoff/biax_tier.toml stream --corner ff_cold --out build/sim/power_a/stream_ff3 -j 1``). A 0.7 um detector lowered the level by about 20 mV, and the stream then gave 1.934 V at ff_cold and 1.927 V at tt with no errors (``stream_ff4``, ``stream_tt4``), at the cost of ss_hot, where the level is 1.43 V.

Final figures
~~~~~~~~~~~~~

With the attempt 11 clamp and attempt 6 rectifier, ``signoff sim signoff/biax_tier.toml BENCH --corner C --out build/sim/power_a/f_BENCH_C -j 1`` gave rect_stress_v of 1.821 to 1.941 V against 1.95 V, clamp_pm_deg of 49.4 to 58.4 deg and rect_rise_ns of 262.1 ns at ss_hot. The quiescent current was 138.5 uA at tt.

Open
----

These were open after this pass:

* At ss_hot the untrimmed level is about 1.43 V, so the 1.5 V crossing takes 262 ns, because of its temperature coefficient of about -1 mV/K.
* The ss_hot stream misses the stress by 7 mV, 1.957 V (``signoff sim signoff/biax_tier.toml stream --corner ss_hot --out build/sim/power_a/stream_ss_hot -j 1``), in the fourth recorded attempt at that row.
* The rectifier's drops stay near 0.2 to 0.29 V rather than 0.15 V.

Power management, second pass
-----------------------------

Release late at ss_cold with the stronger link
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a link stand-in matched to the stronger transmitter the chain released at 274 ns at ss_cold (``signoff sim signoff/biax_tier.toml sequence --corner ss_cold``), within 300 ns by only 26 ns. A probe copy showed a 63 ns reset delay, a divider lag of about 15 ns and a reference pulled down to 0.47 V. A smaller delay capacitor, a 1 um comparator tail, a 14 x 14 um divider capacitor and a longer reference pull-down gave a release at 215 ns at ss_cold. This version was superseded by the next note.

Release under the rail window at ff_hot_1v62
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

That reset released with the rail at 1.204 V against 1.22 V (``signoff sim benches/crossed.toml sequence --corner ff_hot_1v62``), because the delay was only 12 ns there. A 1.15 V threshold cannot meet both this crossing and 300 ns at ss_cold, and a resistor and MIM delay (46 to 113 ns) was not kept. The rising threshold was raised to 1.23 V, with a 12 x 12 um divider capacitor.

Rail overshoot as the boost fades
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rail rose to 1.372 V at ff_hot_1v62 as the boost faded (``signoff sim build/dev/power_b/dev.toml seqhead --corner ff_hot_1v62``), because it faded in about 60 ns against the loop's 50 ns time constant. A 16 um boost pull-down in place of 8 um gave 1.331 to 1.351 V, and 20 um failed the operating point and was not kept.

Divider capacitor too large
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 17 x 17 um divider capacitor made tap lead the rail, and the comparator tripped near 1.10 V (``signoff sim build/dev/power_b/dev.toml seqprobe160 --corner ss_cold``). A 12 x 12 um one left tap at 0.755 to 0.768 of the rail, and 14 x 14 um was kept.

Reset margin at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~

The release point was 1.290 V at ss_cold, 10 mV under the rail (``signoff sim signoff/biax_tier.toml regulation --corner ss_cold --samples 0``), because the bias starts only above about 1.3 V of reservoir at -40 C. The 1.23 V threshold gives a margin of 0.029 V at ss_cold and 0.054 to 0.077 V over 30 seeds at tt.

Runs of the whole receiver after these changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/biax_tier.toml stream --corner C`` released at 117.1 to 238.1 ns with the rail at 1.274 to 1.346 V and 0 bit errors at the four corners. The clamp's file changed between the ss_cold run and the others.

Drawn sense-amplifier core
--------------------------

Coupling capacitors with the plates reversed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extraction did not match the schematic (``signoff extract signoff/sense_amp.toml sense_amp``), because the layout puts every input capacitor's top plate on the input and the schematic had the coupling capacitors' top plates on RXP and RXN. The schematic now names the input first on the coupling capacitors.

Serpentine resistors short of their length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias serpentine extracted as 1271.7 um against 1300 um (same command), because its corners count less than the centre line. Segments of 29.645 um extract as 1300.08 um.

Metal 2 notches at the track vias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DRC run found met2.2 and licon.7 errors (``signoff run signoff/sense_amp.toml --only drc,lvs``), because the via landings stood 30 nm proud of the track. Vias now land on the track itself, 0.3 um from the tap ends.

Offset mean and hysteresis of the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shielded layout met the sigma (4.19 mV, ``signoff sim signoff/sense_amp.toml offset --corner tt --samples 30``) but flipped at +14.0 and -18.5 mV without mismatch, all of it hysteresis from the wiring. A 1.4 um precharge, stubs of a pair run to one height and a contacted stack node brought it to +2.49 and -2.22 mV (``build/dev/core/x``), and a stronger clock pull-down was not kept. The offset row is judged on sigma and is met.

Extracted core silent at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold 28 of 30 samples never raised DOUT (``signoff sim signoff/sense_amp.toml offset --corner ss_cold --samples 30``), because the late clock cut the precharge to about 0.8 ns and the SR latch could not lift the 18 fF decision net. Of the variants tried, a 2 um clock with a 2 um low-threshold SR latch PMOS was kept (+3.40 and -3.81 mV), and stronger clock buffers alone made it worse.

First decision after the hold unresolved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``holdopen`` with the drawn core (``signoff sim build/dev/core/biax_tier.toml holdopen --corner tt --at hold_phase=0,90,180,270``) printed no first_bit_ok, with the latch nodes 0.62 V apart the wrong way 1 ns after the edge. A 12 um by 0.25 um input pair and a faster clock buffer gave +0.98 V and were kept, while shields or 4 um latch devices alone changed nothing. No single lead suited both views, so the 200 ps lead was left.

Final figures of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/sense_amp.toml -j 2`` passes DRC, LVS (39 devices, 10 ports) and the offset row at tt (4.73 mV). Over 30 samples the sigma is 4.57 to 5.95 mV at the four corners, with a hysteresis mean of 7.74 mV at ss_cold. The latch split of 0.12 to 0.35 V leaves first_bit_ok unprinted.

Drawn core one bit late in the stream
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``stream`` gave 43, 77 and 74 bit errors at tt, ss_cold and ss_hot (``signoff sim signoff/biax_tier.toml stream --corner tt,ss_cold,ss_hot,ff_cold``), because DOUT moved 2.67 ns after CLK, past its capturing edge. A 6 um tail and 3 um latch devices moved it to 1.39 ns. A lead sweep found the first bit right everywhere from 400 to 500 ps, so the bench leads by 450 ps.

Slow fall of DOUT after a reversal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``stream`` still gave 16 to 36 errors at tt (``signoff sim signoff/biax_tier.toml stream --corner tt,ss_cold,ss_hot,ff_cold --at clk_phase=2.7n,2.9n,3.1n,3.3n``), each a 0 after a 1, because a 0 passes two gates of the NAND latch. Separated decision tracks and a wider latch and output stage cut the fall from 3.04 to 2.52 ns at ss_cold and left no error at 2.9 and 3.0 ns. The quiescent current rose from about 138 to 177 uA against 180 uA.

Offset row at ss_cold with the faster latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wider NAND latch gave an offset mean of +18.4 mV at ss_cold and one sample that never flipped (``signoff sim signoff/biax_tier.toml offset --corner tt,ss_cold,ss_hot,ff_cold --samples 30``). Returning it to 2 um and 1 um brought every sample into the ramp (sigma 7.83 mV) but gave 38 stream errors, so the wider latch was kept and the row stays open.

Clamp level over temperature, rectifier stress when hot
-------------------------------------------------------

Files named ``build/dev/clamp_tc/...`` are private decks, scripts and configurations of this pass, not kept in the repository.

Cause of the level's temperature coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The untrimmed attempt 11 level fell from 1.592 V at -40 C to 1.473 V at 85 C at tt, because the follower's source rose by +0.75 mV/K while the detector's source-gate voltage fell by -1.7 mV/K. A device scan (``scan.py``) showed such a level reaches zero coefficient only near 1.75 to 1.8 V, so a 1.6 V level needs a PTAT detector gate.

Clamp attempt 12: PTAT core (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A beta-multiplier core at the detector gate held the level within 7 to 10 mV from -40 to 85 C. Its 1.3 us gate time constant left the ss_hot stream at a vrect minimum of 1.324 V with 2 bit errors (``signoff sim build/dev/clamp_tc/devH.toml stream --corner ss_hot --out build/sim/clamp_tc/sH_ss_hot -j 1``), and the design review's R2 rules out a beta multiplier here.

Clamp attempt 13: follower starved by a fixed copy (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A fixed PMOS copy of 20 to 40 times the follower's current, fed back into its source, cut the level's fall from 119 to about 100 mV in DC. On the clamp-only ramp the copy stayed on and the reservoir sat at the 2.2 V drive for 600 ns (``tsm.sh`` with ``cm_mA.spice`` at tt).

Clamp attempt 14: device types and densities (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Other device types, lengths and currents gave falls of 84 to 104 mV from -40 to 85 C, but widened the knee from 55 to 100 to 120 mV (``gen.py`` and ``m_gen.py`` variants through ``dcm.sh``). Both logarithmic handles move the level only by n vt ln of a ratio, which changes by about 20 % over the range.

Clamp attempt 15: wide follower, shorter detector (kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A 200 um follower with a 0.6 um detector gives 1.614 to 1.503 V from -40 to 85 C at tt, a fall of 108 to 113 mV against 116 to 121 mV (``dcm.sh`` with ``clamp_final_m.spice``). The goal of under 30 mV is not met.

Rectifier attempt 7: gate floors (kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The held stress was 1.985 V at ff_hot_1v62, off NMOS gate to drain (``rs.sh ff_hot_1v62``), because nbias falls when hot. An NMOS follower floor on each switch gate gave 1.907 V (``signoff sim benches/crossed.toml rectifier --corner ff_hot_1v62 --out build/sim/clamp_tc/x_ff_hot -j 1``), and smaller coupling caps (2.007 V) were not kept.

Rectifier attempt 8: 11 um coupling with 16 um floors (kept)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ff_cold stream's stress of 1.937 V (``signoff sim signoff/biax_tier.toml stream --corner ff_cold --out build/sim/clamp_tc/stream_ff_cold -j 1``) left no room for the clamp. 11 um coupling caps with 16 um floors gave 1.853 V at ff_cold and 1.908 V at tt_hot (``rs.sh`` with ``rect_fc11.spice`` and ``rect_fc11f16.spice``), and 8 um floors (1.930 V at tt_hot) were not kept.

Start-up with the wide follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 1.5 V crossing moved from 44 to 75 ns at tt and from 262 to 222 ns at ss_hot, because the shorter detector draws 5 mA at 1.39 V during the ramp (``ramp_cmp.sh``). The releases stay within 300 ns.

Final figures
~~~~~~~~~~~~~

``signoff sim signoff/biax_tier.toml BENCH --corner C --out build/sim/clamp_tc/final_BENCH_C -j 1`` on the attempt 15 clamp and attempt 8 rectifier, with the crossings from ``signoff sim benches/crossed.toml rectifier --corner C --out build/sim/clamp_tc/x_C_final -j 1``:

=============================  =====  =====  =======  ======  =======  ===========  ======
Figure                         Limit  tt     ss_cold  ss_hot  ff_cold  ff_hot_1v62  tt_hot
=============================  =====  =====  =======  ======  =======  ===========  ======
rectifier rect_stress_v (V)    1.95   1.896  1.803    1.877   1.853    1.876        1.908
rectifier rect_off_ua (uA)     5      2.85   1.99     4.05    2.35     3.14         3.84
stability clamp_pm_deg (deg)   45     52.2   48.6     57.0    51.3
=============================  =====  =====  =======  ======  =======  ===========  ======

The quiescent bench gave 195.3 uA at tt. The streams (``final_stream_C``) decoded every bit with stress of 1.832 to 1.929 V and release at 122.1 to 267.6 ns, where before this pass ff_hot_1v62 gave 2.009 V.

Bench transmitter edges
-----------------------

Runs named ``build/dev/tx_edges/...`` are a private configuration, deck and scripts, not kept in the repository.

Scratch deck
~~~~~~~~~~~~

The deck's first version printed negative leg edges (``signoff sim build/dev/tx_edges/tx_edges.toml probe --corner ss_hot --samples 0 --out build/sim/tx_edges/probe0_ss_hot -j 1``), because the legs drift through 20 and 80 % between edges. Each edge is now timed from when its gate leaves the rail.

Known case
~~~~~~~~~~

The present sizes give 72.0 and 88.7 ps at ss_hot from 20 to 80 % and 105.5 and 123.2 ps from 10 to 90 % (``signoff sim build/dev/tx_edges/tx_edges.toml edges --corner ss_hot --samples 0 --out build/sim/tx_edges/base2_ss_hot -j 1``). The earlier 107 and 124 ps are thus 10 to 90 % figures.

Fan-out four does not reach 50 ps at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The present chain is tapered at a fan-out of about four, and its slow fall comes from a PMOS to NMOS ratio of 3.7. The same taper at a ratio of 3 (attempt ``f4``) gives 73.2 and 79.9 ps from 20 to 80 %, because a fan-out of four gives about 75 ps into these legs at ss_hot.

Smaller last-stage fan-out
~~~~~~~~~~~~~~~~~~~~~~~~~~

Last stages at fan-outs of 2.7 to 1.2 were swept at ss_hot (``build/dev/tx_edges/try.sh NAME SPEC ss_hot``). Attempt s7 (135/45 um, fan-out 2.1) is kept with 48.0 and 50.7 ps from 20 to 80 %, and a 320 um last stage for 50 ps from 10 to 90 % was not kept.

Edges of the kept chain
~~~~~~~~~~~~~~~~~~~~~~~

With the kept chain (``signoff sim build/dev/tx_edges/tx_edges.toml edges --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/sim/tx_edges/final_edges -j 1``) the gate edges are 27.5 to 50.9 ps against 47.5 to 88.6 ps. It reaches the leg gates 36 to 51 ps earlier, which moves the carrier against the benches' fixed clock phase.

Rectifier bench with the kept chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kept chain (``signoff sim build/dev/tx_edges/tx_edges.toml rectifier --corner C --samples 0 --out build/sim/tx_edges/rectifier_C -j 1``) gives 0.4 to 5 % more current, the same stress and the same rise within 2 ns. After the gate floors it gave 1.756 mA at ss_hot against 1.682 mA for the present transmitter.

Stream with the kept chain
~~~~~~~~~~~~~~~~~~~~~~~~~~

With either transmitter (``signoff sim build/dev/tx_edges/tx_edges.toml stream --corner C --samples 0 --out build/sim/tx_edges/stream_C -j 1``) every bit decodes, and ss_hot misses the stress row (1.9559 and 1.9567 V) and the vrect minimum row (1.4383 and 1.4388 V) alike. The edges neither cause nor cure those misses.

Receive tuning swept again for the reworked rectifier
-----------------------------------------------------

Runs named ``build/dev/tune/...`` are a private configuration and bench copies with the tuning side as a parameter, not kept in the repository.

Area of the earlier figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The coil hold divider note gives 350 to 450 um^2 "a half" and then 14.14 um square, which is 200 um^2, and its command names tt and ss_cold while its text says ss_hot and ss_cold. Its configuration (``build/dev/a2.toml``) is gone, so neither could be checked.

Sweep at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~

Sides of 8 to 17 um (``signoff sim build/dev/tune/tune.toml rectifier --corner C --at tune_side=S --out build/sim/tune/RUN -j 1``) put the held current's peak at 12 to 12.25 um. At 12 um it was 1.762 mA at ss_hot against 1.584 mA at 14.14 um, with 16 mV less stress, and 12 um was chosen.

Typical and fast corners
~~~~~~~~~~~~~~~~~~~~~~~~

At tt and ff_cold (``signoff sim build/dev/tune/tune.toml rectifier --corner C --at tune_side=12,14.14 --out build/sim/tune/check_C -j 1``) 12 um gave 5 % more current and about 20 mV less stress. The ff_cold rise grew from 19.4 to 22.4 ns, and its waveform was not looked at.

Transmitter changed during the work
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The faster buffers went into benches/tx_link.spice during the sweep, and the first tt and ff_cold checks against them were stopped unfinished. Every figure in this section is from a private copy with the earlier buffers (``build/dev/tune/tx_link_committed.spice``).

Whole receiver at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim build/dev/tune/tune.toml stream --corner ss_hot --at tune_side=S --out build/sim/tune/stream_ss_hot_S -j 1`` gave 1.891 V of stress and 0 bit errors at both sides, with release at 266.1 and 267.6 ns. The clamp and its trim set the reservoir once the link delivers more than the sink, so the extra current goes into the shunt.

Whole receiver at the other locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim build/dev/tune/tune.toml stream --corner tt,ss_cold,ff_cold --at tune_side=S --out build/sim/tune/stream_more_S -j 1`` gave 0 bit errors with either side. 12 um cut the ff_cold stress from 1.929 to 1.897 V, and the other figures moved by 3 mV or less.

Hot crossings
~~~~~~~~~~~~~

At the hot crossings (``signoff sim build/dev/tune/crossed.toml rectifier --corner C --at tune_side=12,14.14 --out build/sim/tune/cross_C -j 1``) 12 um gave 1.889 V against 1.908 V at tt_hot. The streams there were not run.

Choice
~~~~~~

Both tuning halves go to 12 um square in spice/biax_rx.spice and in the rectifier bench. The held current rises by 5 to 11.2 % and the stress falls at every corner tried, while the ff_cold start-up is 3 ns slower.

Sense amplifier at the slow corners, second pass
------------------------------------------------

Late precharge at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A hysteresis deck (``signoff sim build/dev/lead/lead.toml hyst --corner tt,ss_cold,ss_hot,ff_cold --samples 0``) gave flip points of +18.8 and -19.2 mV at ss_cold, because the clock buffer's 2 um standard PMOS barely turned on at -40 C. A low-threshold pull-up and 2 um precharge devices gave ±1.7 mV, sigmas of 3.55 to 4.00 mV and no stream error (``signoff sim signoff/biax_tier.toml stream --corner tt,ss_cold,ss_hot,ff_cold``). A latch equalizer made the decision 290 ps later and was not kept.

Quiescent current with the memory removed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quiescent current rose from 177.2 to 203.5 uA against 180 uA (``signoff sim signoff/biax_tier.toml quiescent --corner tt``), because the sense amplifier now decided near threshold on every sample. Smaller NAND pull-ups and a smaller clock pull-up made DOUT 150 and 210 ps later at ss_cold and were not kept. The clamp's wider follower gave 195.3 uA, and a 3 um regulator tail in place of 7 um gave 175.2 uA but let the stream's rail reach 1.374 V at ss_hot against 1.38 V. A 56 um compensation capacitor kept 60.6 to 69.3 deg and a 1.360 V rail in the sign-off run of fb852bf, and 50 um (49.1 deg) was not kept.

Link model, logic and flow
--------------------------

Logic too slow for the slow Liberty corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stock flow missed setup by 3.08 ns at ss_n40C_1v44, because every register ran on the falling edge. The retimed logic (``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/dev/lead/flow``) missed only at SCAN_OUT (-2.25 ns) and by 33 ps in a removal check, and ``testmode`` gave 0 errors.

First logic bench
~~~~~~~~~~~~~~~~~

The self-checking bench (tests/logic/logic_tb.sv, run by ``python3 -m biax.logic_bench``) missed no limit. The notes below are failures met while it was built.

Names that Icarus reads as keywords
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first compile stopped at a queue named ``sequence`` and a task named ``release`` (``iverilog -g2012 ... -s logic_tb`` in ``build/dev/logic``), both SystemVerilog keywords. They are now ``generated`` and ``release_reset``.

No inside operator in Icarus 13
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``inside`` stopped the compile with "inside expressions not supported yet" (``python3 -m biax.logic_bench +case=nothing``). The name is now looked up in a loop.

One check too many in each case
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Cases asked for 127 checks reported 128 (``vvp -n bench.vvp`` in ``build/dev/logic``), because the scan task waited one extra edge. It now reads at the caller's edge.

Logic bench after the retiming
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference now models the retimed pipeline, and the final bench gave failures = 0 and checks = 12735 (``python3 -m biax.logic_bench --design build/logic/biax_logic.v``). ``python3 -m pytest -q tests/test_logic.py`` passed 40 tests.

Old reference against the retimed logic
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The old reference gave failures = 2009 (``python3 -m biax.logic_bench``), because it launched INJ half a period late. It was rewritten.

A pipeline error that the first patch did not make
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first mutant only renamed the mismatch register, so the bench rightly gave 0 failures (``logic_bench.run`` on ``build/dev/retime/mutants/mismatch_not_registered``). The patch now makes ``mismatch`` combinational.

Outputs that change on the sampling edge
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The bench reads every output through a 1 ps delay to avoid a race with zero-delay cells. A copy without it (``build/dev/retime/tb_nodelay.sv``) also passed.

Errors the bench was shown to catch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

All 17 mutants in ``build/dev/retime/mutants/NAME`` failed, from 2 to 8214 failures (``logic_bench.run``). The carry and held-capture errors are caught only in the stuck and scan cases.

Planted checker fault
^^^^^^^^^^^^^^^^^^^^^

tests/faults/logic_all_zero.patch removes the all-zero clause from the registered mismatch. In a copy under ``build/dev/retime/tree``, ``python3 -m biax.logic_bench`` gave failures = 0 before ``patch -p1 < tests/faults/logic_all_zero.patch`` and failures = 208 after it.

Place and route of the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bash flow/run.sh`` runs the stock OpenROAD flow on sky130hd and prints five figures through ``python3 -m biax.flow_report build/flow``. Private runs ``build/dev/flow/NAME`` are not kept in the repository. The committed flow first gave -2.2434 ns of slow setup at scan_out (``signoff sim signoff/biax_tier.toml flow --corner tt --out build/sim/flow/final -j 1``).

Slow corner
^^^^^^^^^^^

ss_n40C_1v44 gave -3.08 ns against -2.04 ns at ss_100C_1v40 on the earlier RTL (``bash flow/run.sh`` and private run ``ss100``), because the kit's cells are slower cold at these supplies. A dfrtn_1 needs 1.31 ns from clock to output and 0.83 ns of setup at ss_n40C_1v44 against 1.14 and 0.62 ns at ss_100C_1v40.

Constraints
^^^^^^^^^^^

DOUT's input delay was raised to 2.00 ns, because the core's 0 after a reversal settles at 1.98 ns. An exception that named renamed registers was dropped with only a warning (STA-0349), and the repair added hold buffers (WNS -1.08 ns at CTS). Exceptions now select pins by function, and warnings fail the run.

Synthesis settings
^^^^^^^^^^^^^^^^^^

The retimed RTL missed by -1.31 ns at errors[7] and -0.51 ns at all_zero, through half adders and slow four-input cells. Runs ``b1`` to ``b3`` (no adder map, slow Liberty, no or4) left misses, and run ``b4``, now committed, left scan_out the only miss.

Hold repair with setup misses elsewhere
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Removal checks missed by 0.027 ns (``bash flow/run.sh``), because the repair declines hold buffers while any setup path misses. flow/post_cts.tcl now runs a hold pass with ``-allow_setup_violations``, which gave 0.448 ns.

Setup at the slow corner missed by 2.24 ns
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

scan_out has 0.9 ns after the uncertainty, but the clock gate and tree, the register and the output buffer take 3.17 ns at ss_n40C_1v44. The stock settings gave -3.08 ns on the earlier RTL (``bash flow/run.sh``), and runs ``a2`` to ``a5`` gave -2.30 to -3.28 ns and were not kept. The budget belongs to the tester's strobe, and the limit stayed open.

Setup at the fast corner missed by 0.08 ns
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The committed flow gave -0.075 to -0.091 ns at scan_out at ff_n40C_1v56. Clock changes (runs ``a4`` and ``a8``) were not kept, because they cost hold at the slow corner.

Tool notes
^^^^^^^^^^

``report_worst_slack`` has no corner option, so ``find_timing_paths -scenes CORNER -path_delay max -group_path_count 1`` is used. ``insert_buffer -load_pins`` crashed without ``-buffer_name`` (``build/dev/flow/eco_try.tcl``), and run ``a9`` took 470 s in the router.

Scan strobed on the falling edge
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

scan_out shifts on the falling edge, and the testmode bench now reads it at the next falling edge, so the constraint names that strobe. The committed flow then met every row, with setup slacks of 0.072 and 0.068 ns and hold slacks of 0.449 and 0.143 ns (``signoff sim signoff/biax_tier.toml flow --corner tt --out build/sim/lead/flow1 -j 1``).

Link model
~~~~~~~~~~

``python3 -m model bench`` fits the link from block runs and prints the rail minima and the bit error rate. Runs ``build/dev/model/CORNER`` are private, not kept in the repository.

Final figures
^^^^^^^^^^^^^

``signoff sim signoff/biax_tier.toml model --corner C --out build/sim/model/final_C -j 1`` against the stream bench:

=======================  ======  =======  ======  =======
Figure                   tt      ss_cold  ss_hot  ff_cold
=======================  ======  =======  ======  =======
Model rail minimum (V)   1.2827  1.2868   1.2796  1.2884
Stream rail minimum (V)  1.2828  1.2883   1.2808  1.2878
Model release (ns)       151.2   208.6    236.1   100.3
Stream release (ns)      152.0   210.8    236.5   100.7
log10 BER (floored)      -300    -300     -300    -300
=======================  ======  =======  ======  =======

The drive amplitude enters the link current only through the scaling a i(v / a), and its check at 0.8 of the supply was dropped as inconclusive. The H-bridge's open amplitude is taken as 4 vdd / pi, and the 100 ps noise aperture is assumed.

Link run too slow with the drawn core on every copy
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Six copies took 243 s at tt (``python3 -m model bench``, build/dev/model/tt), over the 4 minute budget. The core's input now enters as its 1 GHz admittance, and the final deck takes about 50 s.

Bias resistor noise read from the wrong plot
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The probe gave 0.008 of 4kTR, because ``setplot noise1`` read the wrong plot. Read correctly, res_high_po gives 1.00.

Rail minimum: release instant of the power-on reset
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A threshold and delay from one ramp released at 161.5 ns against 152.2 ns at tt, and a fit from two ramps left ss_hot 10.5 mV low, so neither was kept. The comparator is now modelled as tripping once its integrated overdrive reaches a charge fitted from three ramps, which puts every corner within 15 mV.

Link current at phase reversals
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The current turns negative for two cycles after each reversal, so the rectifier delivered 1.09 mA at ss_hot against 1.36 mA from the envelope alone. A reverse weight of 1 - a delayed ss_hot to 257 to 261 ns (``build/dev/model/diag``) and was not kept, and 4 a (1 - a) gave 234.2 ns against 236.5 ns.

Long stream: reservoir dips
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The DC sweep let go of the shunt at once, so the reservoir dipped to 1.571 V against 1.547 V. The shunt current now follows its DC value with time constants of 0.63 ns and 1.29 ns, and the reservoir minimum is within 0.7 to 5.8 mV of the start-up run's.

Long stream: rail
^^^^^^^^^^^^^^^^^

A step response (27 mV off at ss_hot) and a free fit were not kept. A fit held to the DC line regulation follows within 2.4 mV rms (``build/dev/model/kernel_check.py``).

Start-up of the link
^^^^^^^^^^^^^^^^^^^^

A settled-bias link current released ss_cold at 200.1 ns against 210.8 ns. It now grows as 1 - exp(-t / T), which gave 208.6 ns.

Run time
^^^^^^^^

The start-up deck took 97 s at tt with a 20 ps step, which also capped ngspice's largest step, and 33 s with 0.1 ns for the same release (151.84 ns). The link deck's step went from 10 ps to 25 ps, which moved its held currents by at most 0.3 %.

Noise and bit error rate
^^^^^^^^^^^^^^^^^^^^^^^^

The noise is an estimate from .noise of a stand-in, over an assumed 100 ps aperture. About 220 mV of signal against 24 mV of offset floors log10 of the BER at -300.

Decks that ngspice half reads
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A garbled line (``r1 top``) only warned, and the deck still printed figures (tests/test_model.py). Any warning now fails the deck.

Benches, third pass
-------------------

Delivered power bench without a figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt with a 1.98 V driver the rail never left its window, so the stretch row had no figure. A ramp to 8 mA (``signoff sim signoff/biax_tier.toml power --corner tt --at vdd=1.98 --out build/sim/lead/power8``) measured the regulator, not the link, and was not kept. The bench now prints the power at the end of the 3 mA ramp, 3.74 mW with the rail at 1.245 V (``--out build/sim/lead/power3``).

Phase sweep stopped after its first corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make phase`` stopped after tt, because a missed row makes ``signoff sim`` exit non-zero. The target now fails only when a log holds no stream run.

Planted coupling fault that did not reach the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first patch changed the layout alone, so ``signoff extract signoff/sense_amp.toml sense_amp`` refused to extract. The patch now changes both views.

Link disturbances, the fifth corner and test mode
-------------------------------------------------

Clamp trim wound up in a dropout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The raise-only trim integrated whenever the reservoir was under its target, whether or not the shunt conducted, so a weak link ran it towards its bound. In a scratch bench with the sequence bench's link stand-in at ff_cold, a 400 ns weak spell took the integrator to 0.88 V and a 40 ns gap to 0.71 V. The integrator's tail now runs only while the shunt conducts, and the integrator is held at the trim device's source while rail_up is low (``signoff sim build/rectifier/old/old.toml dropout --corner ff_cold`` before, ``signoff sim build/rectifier/scratch/scratch.toml dropout --corner ff_cold`` after).

Trim released before the reference settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first version cleared the trim only while rail_up was low and the shunt was not conducting, so that the trim could lift the hot reservoir before release. At ff_cold_high the shunt caught the start while the level reference was still charging its 2 pF gate capacitor, the trim integrated on top of it, and the reservoir reached 1.71 V at 140 ns and fell back only through the follower's 230 kohm resistor, so the held switch stress read 2.030 V. The trim is now held while rail_up is low, whatever the shunt does (``signoff sim benches/crossed.toml rectifier --corner ff_cold_high``).

Lower clamp level left the hot reservoir on the untrimmed level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Lowering the whole untrimmed level by about 50 mV took the cold switch stress down, but the reservoir waits on the untrimmed level until release, so the stream's reservoir minimum fell to 1.417 V at ss_hot and 1.403 V at ff_hot. The detector was narrowed to 30 um and the follower changed to a regular device, which flattens the level from 1.62 V at -40 C to 1.54 V at 85 C at 1 mA, and the reservoir minimum is now 1.490 V at ss_hot (``signoff sim signoff/biax_tier.toml stream --corner ss_hot``).

Gate ceilings on the rectifier's PMOS pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A PMOS clamp from each PMOS gate to VSS, biased from pbias, was added to keep the top of the coupled gate swing under VRECT at ff_hot, where it rose 90 mV above the reservoir. The clamp restores the gate's average downward, so the whole swing moved down: the bottom of the swing raised the on device's gate-to-drain voltage to 1.963 V, and the PMOS reverse conduction cut the held link current at ff_hot from 4.0 to 1.18 mA. The ceilings were removed and the PMOS bias tapped lower instead (``signoff sim signoff/biax_tier.toml rectifier --corner ff_hot``).

Return of the carrier overshoots the first start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the link stand-in of the sequence bench collapsing the reservoir to 0.33 V in a 40 ns gap and restarting it at about 90 mV/ns, the reservoir peaks 37 mV above its first start on the return at ff_cold and 36 mV at ff_hot, with the trim cleared; after a 400 ns weak spell the return is 11 and 18 mV above it. The first start is caught while the level reference is still rising, and the return with the reference settled, so the fast path's delay shows only on the return. The clamp before this work read 56 and 47 mV at ff_cold. The gap case is open (``signoff sim build/rectifier/scratch/scratch.toml dropout --corner ff_cold``, ``--corner ff_hot``).

Switch stress at ff_cold_high with the clamp holding the reservoir
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rectifier's stress case now holds the reservoir with the shunt clamp alone, so at ff_cold_high the clamp sinks the whole 5.4 mA of the link with no load. The reservoir then rides 1.58 to 1.68 V, at the top of the clamp's proportional band for -40 C, and a PMOS path drops 0.285 V at the 25 mA peaks, so the off NMOS sees 1.975 V at its drain against -0.03 V at its gate, 2.006 V in all. Three attempts are recorded: the clamp whose trim ran before release read 2.030 V, the final clamp 2.006 V, and the final clamp with its dead-zone resistor halved 2.064 V, because the larger threshold current raised the level by 60 mV. It is open (``signoff sim benches/crossed.toml rectifier --corner ff_cold_high``, ``signoff sim build/rectifier/varA/varA.toml rect --corner ff_cold_high``).

Setup slack lost to a deeper clock tree
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the count of checked bits and its copy in the scan chain the logic had 75 flip-flops, and the flow's setup slack at ss_n40C_1v44 fell from +0.072 ns to -0.045 ns on the INJ_N output (``signoff sim signoff/biax_tier.toml flow --out build/testmode/flow1``, tt). The clock tree grew a third H-tree level, and the launch latency reached 1.68 ns against the output's budget. The warm-up register, a 16-stage shift register, became a 4-bit counter with a flag, which left 64 flip-flops and -0.022 ns (``--out build/testmode/flow2``). The kit's one-drive clock gate took 0.45 ns to drive the tree's root, so the gate is now the four-drive cell. The slack is then +0.024 ns at ss_n40C_1v44 and +0.057 ns at ff_n40C_1v56 (``--out build/testmode/flow3``), thinner than before.

Hold switches conducting from VREF into the rail's well
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rail at 0 V and VREF at 0.9 V through its 1 kohm source, the extracted core drew 22.7 uA from VREF at tt and 59.7 uA at ff_hot (scratch deck ``ngspice -b build/testmode/vref_check/tt-old/run.sp``, and ``ff_hot-old``). The hold switches' sources sit on VREF and their n-well was VRAIL, so the source junctions were forward-biased until the rail rose. The switches now sit in an n-well of their own, tapped to VREF, 1.27 um from the rail's well, and the same decks give no measurable current (``tt-new``, ``ff_hot-new``). In operation the core draws 5 to 7 nA from VREF either way.

Loopback short of its bits with the slower test-mode release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reworked reset the test-mode release took 54 to 121 ns instead of 17 to 30 ns, and the logic checked only 123 bits at ss_cold before the scan began, against 127 (``signoff sim signoff/biax_tier.toml testmode --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/int/testmode``). The scan now starts 80 ns later and the run lasts 880 ns, which gave 143 bits at ss_cold (``--out build/int/testmode2``).

Release under the rail's window with VREF late at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the late-VREF case of ``sequence`` the reset waited for VREF at every corner, but at ff_hot it released with the rail at 1.147 V (``signoff sim signoff/biax_tier.toml sequence --corner ff_hot``). Both the rail's target and the reset's thresholds follow VREF, so a reference still rising when the delay ends lets the release through under the window. VREF settled before carrier-on is an operating condition of the datasheet, and this case is recorded, not fixed.

Return of the carrier above the first start in the gap bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trim held at zero until release, the reservoir's peak after a 40 ns gap was still 45.5 mV over the first start's at ss_hot and 52.3 mV at ff_hot, against 20 mV (``signoff sim signoff/biax_tier.toml gap --corner ss_hot,ff_hot --out build/int/gap``). On ea2d19a the same bench gave 58.1 mV at ff_hot. The fast shunt path catches a full-strength link on a reservoir near 1.22 V, while the first start rises behind the rectifier's forming bias. It is open.


DOUT capture
------------

Decisions lost in the capturing flip-flop's setup time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a sky130_fd_sc_hd__dfrtn_1 on the rail taking DOUT on the falling CLK edge, the stream counted 38 errors in 147 bits at ss_cold and 38 in 151 at ss_hot, each a 0 after a 1, while DOUT read at the edge itself gave none (``signoff sim signoff/biax_tier.toml stream --corner ss_cold``, ``ss_hot``, on 6d64b23). That 0 reached DOUT 1.92 ns after the rising edge through both gates of the SR latch, inside the flip-flop's setup before the edge at 2.0 ns, which a scratch deck put at 0.5 ns at ss_cold and 1.30 V and 1.2 ns at 1.22 V. DOUT is now taken on the next rising edge, and a 0 raises the output gate straight from latch_p, which moved the latest 0 at ss_cold and 1.22 V from 2.64 to 1.84 ns and the latest 1 from 2.10 to 2.28 ns (scratch deck of the extracted core, 40-bit PRBS-7 carrier).

Capture register too slow for the half period into the check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic's rising-edge capture register, a resettable cell behind the gated tree's 1.6 ns, reached the falling-edge check with -0.088 ns of setup slack at ss_n40C_1v44 (``bash flow/run.sh``). Without a reset the faster cell cleared it, and scan_out then missed by 0.020 ns through its output buffer, which was 0.024 ns inside before. The outputs now leave unbuffered, which gives +0.173 ns. Clocking the register ahead of the gate was tried too and gave -0.821 ns, because the tree synthesis delayed the gate's own clock to balance the two.


Quiescent current with the clamp's trim as a start leaves it
--------------------------------------------------------------

Detector current left standing by the trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``quiescent`` let the DC operating point set the clamp's trim integrator, at 1.52 V, and read 167.85 uA at tt. It now takes the trim from a copy of the clamp held at 1.55 V from the start, 10 us after rail_up rises, and on 22b82ad's circuits it read 183.06 uA with the trim at 1.052 V (``signoff sim signoff/biax_tier.toml quiescent --corner tt`` on ea9db43). The trim rises only while its enable, a transistor on the shunt's drive like the diode, conducts, so it stopped with the drive at 0.35 V and 41 uA of detector current standing in xdead; with the trim at 1.2 V the detector falls to about 20 uA.

Clamp changes that worsened a listed miss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was judged against a tenth of each listed miss's distance from its limit, from 22b82ad's 2.0057 V in ``rectifier`` at ff_cold_high, 1.4438 V reservoir minimum in ``stream`` at fs_hot (both ``signoff sim benches/crossed.toml``) and 45.7 and 52.6 mV in ``gap``. A low-threshold enable gave 2.0226 V, because its full tail reaches the gate node through the clear switch while rail_up is low and raises the level at the start. A dead resistor 1.5 times longer, with the detector and diode two thirds as wide, gave 1.4396 V, 61.3 mV at ff_hot and a clamp phase margin of 45.6 deg at ff_cold, because its drive node is 1.5 times slower. A regular enable four times wider gave 2.0244 V. The low-threshold enable with its tail 8 or 3 um long gave 1.4406 and 1.4427 V, and the wider regular enable with a 3 um tail 1.4426 V, because a weaker tail trims the hot start more slowly. Turning the tail off while rail_up is low, with either enable, gave 1.981 V but 1.432 V, so the same current into the gate node lifts the hot start. Each was run on 22b82ad with only that change to spice/clamp.spice.

The kept clamp has the regular enable four times wider and a 2 um tail: 2.0033 V, 1.4445 V, and 44.2 and 51.0 mV (``signoff sim ... rectifier --corner ff_cold_high``, ``stream --corner fs_hot``, ``gap --corner ss_hot,ff_hot`` on 74bf99f), with 1.9915 and 1.9906 V in the streams at ff_cold_high and sf_cold and 1.9973 V in ``rectifier`` at sf_cold against 1.9919, 1.9903 and 1.9974 V before, and ``quiescent`` gives 175.22 uA. The low-threshold enable with a 2 um tail met the same bound (2.0023 and 1.4440 V) but was not kept: its threshold moves from the diode's across the corners, and in a scratch deck of the clamp alone held at 1.55 V for 1 ms at ff_cold it raised the detector's gate, and with it the level, by 47 mV where the kept clamp raises it by 0.5 mV. Held at 1.57 V for 1 ms the kept clamp raises it by 37 mV at ff_cold and 28 mV at ss_cold, against 32 and 6 mV before; no bench holds a weak link that long.

Quiescent window inside the rail's settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the kept clamp the 400 ns run read 179.98 uA over 300 to 400 ns, because the rail was still rising from CLK's start (1.296 V against 1.302 V settled) and its capacitor's charge came through VRECT. The same deck run for 1 us read 175.2 to 176.0 uA in every 100 ns window from 400 ns on, and 183.1 to 183.6 uA on 22b82ad's clamp (scratch copies of the bench's run folders). The run now lasts 600 ns and averages the last 100 ns.

Drawn core against the kit's front-end rules
--------------------------------------------

Resistor head contacts short of npc
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's KLayout rules with the front-end group on (the kit's ``sky130A.lydrc`` with ``FEOL = true``, run by ``klayout -b`` on ``build/layout/sense_amp.gds``) found 8 licon.15 errors on 391d491: the npc over the resistor field ended 0.08 um past the top of each resistor head's poly contact, against 0.1 um, because it stopped at the head's top edge. The npc now ends 0.1 um past the contacts, the same run finds no licon.15 error, ``signoff run signoff/sense_amp.toml --only drc,lvs`` passes, and ``signoff sim signoff/sense_amp.toml offset --corner tt`` gives 3.81 mV as before.
