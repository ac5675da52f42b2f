Design failures
===============

Each note gives a failure met while the blocks were designed, its cause and its fix, with the run that showed it. Runs that name a configuration under ``build/dev/`` used private configurations and scratch decks of the design phase, which are not kept in the repository; the benches they point at are the committed ones unless the note names a scratch deck.

Rectifier and link
------------------

Gate bias pulled away at carrier-on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the carrier on and vrect held at 1.6 V, the NMOS gate bias fell from 0.37 V to 0.05 V within 40 ns and the delivered current stayed near 1.2 mA (private characterisation deck, ``signoff sim build/dev/rect.toml pw --corner tt``). With the carrier off the coil sat close to vrect, so carrier-on stepped its common mode down to about vrect/2, and the coupling caps carried that step onto the gates and the high-impedance bias nodes. The coil common mode is now held near its running level by a divider of vrect (about 1 uA) through 100 kohm to each terminal, and each bias node has a 1 pF cap. The NMOS gate then held 0.28 V and the current rose to 1.44 mA in the same run.

Floating transmit coil
~~~~~~~~~~~~~~~~~~~~~~

The first run of the block testbench reported singular matrices at the transmit coil nodes and a failed operating point (``signoff sim build/dev/rect.toml rectifier --corner tt``). The series tuning caps leave the transmit coil with no DC path. A 10 Mohm bleed from one coil terminal to vss was added in the transmit link.

Run voided by a failed crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot vrect never reached 1.5 V, and the failed ``when`` measure voided the whole run (``signoff sim build/dev/rect.toml rectifier --corner ss_hot``). The crossing is now measured only when the vrect peak exceeds 1.5 V, so the other figures are still printed.

Idle current over 5 uA
~~~~~~~~~~~~~~~~~~~~~~

With the carrier off and vrect held at 1.95 V the rectifier drew 5.8 uA at tt (``signoff sim build/dev/rect.toml rectifier --corner tt``). The PMOS gate bias was only 0.1 V below the reference, so the switch pairs conducted a few uA from vrect to vss. The PMOS offset resistor was doubled to 400 um, which gave 3.3 uA at tt.

Open after the first cut
~~~~~~~~~~~~~~~~~~~~~~~~

These remained after the first cut, from ``signoff sim build/dev/rect.toml rectifier`` at each corner.

* Device stress reaches 2.36 to 2.90 V at tt, ss_hot and ff_cold, PMOS gate to drain being the worst pair. The terminal also swings 0.2 to 0.3 V past vss and vrect while conducting, so the drain to source voltage alone exceeds 1.95 V at ff_cold with vrect held at 1.90 V.
* The slow corners do not start. The gate bias is taken from vrect, so below about 1 V the switches get no bias and the reservoir stalls near 0.8 to 0.9 V with the 0.68 mA sink.
* At tt the link gives about 1.3 mA at vrect 1.6 V, under half the planned 3.2 mA, and the 1.5 V crossing takes 112 ns.

Link capacity at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The coil link was run with ideal voltage-controlled switches in place of the rectifier, 200 fF on each terminal and vrect held at 1.55 V (``signoff sim build/dev/a2.toml ideal --corner ss_hot,ss_cold --at ctune=300,400,450,600``, where ctune is the tuning area in um^2 per half). At best it gave 0.91 mA at ss_hot and 1.01 mA at ss_cold, and at ss_hot it fell to 0.74 mA with 10 % less tuning capacitance and under 0.6 mA with 30 % more. Less the 20 % reversal loss, ss_hot gives about 0.73 mA against the 0.68 mA sink. Even an ideal rectifier therefore holds 1.55 V at ss_hot only just, and cannot charge 60 pF to 1.5 V within 100 ns.

Bias nodes too slow for short runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a 60 ns private deck the bias levels moved with unrelated sizes (``signoff sim build/dev/a2c.toml pw --corner ss_hot --at lsp=5,60 --at wrp=4,16``). The references feed 1 pF through about 1.4 Mohm and had not settled, and the carrier-on step of the coil common mode reaches them through the gate feeds. The characterisation decks were lengthened to 150 ns.

Attempt 1: one reference branch for each type (kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The series reference chain needs vrect above both thresholds, so it was split into a PMOS diode loaded by 1400 um of res_high_po and an NMOS diode fed by 1500 um. The switches were widened to 100 um (NMOS) and 240 um (PMOS), and the PMOS divider was lowered to about half of the swing. With a 40 um NMOS offset resistor the idle current was 36.7 uA at tt (``signoff sim build/dev/rect.toml rectifier --corner tt``), because both switch pairs sat near threshold, so the NMOS offset resistor was raised to 250 um. It then gave 1.40 mA, 96 ns, 2.64 V and 4.75 uA at tt, 0.35 mA, 0.99 V and 5.14 uA at ss_hot, 0.51 mA and 0.84 V at ss_cold, and 2.93 mA and 37 ns at ff_cold, in the bench as it then stood. Sizing variants with a 16 um PMOS reference did not help (1.46 mA and 12.9 uA at tt with 180 um of PMOS and 100 um of NMOS offset resistor, 1.28 mA and 8.1 uA with 300 um of PMOS offset resistor).

Idle current through the coil hold divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A private idle deck with ammeters in each branch (``signoff sim build/dev/a2.toml idle --corner tt,ss_hot``) showed the coil at 1.90 V with the carrier off, not at the divider level, and the PMOS pair leaking 2.6 uA at tt into the divider. Whichever switch pair is stronger pulls the coil to its rail, and the divider then lets the weaker pair leak at full drain voltage. The divider was removed. The PMOS pair now sits close to threshold (60 um offset resistor) and holds the coil at vrect, where it sees almost no drain voltage, and the NMOS offset alone sets the idle current. The same deck then gave 2.6 uA at tt and 3.1 uA at ss_hot. The NMOS divider bottom was cut to 15 um square and the bench tuning halves to 14.14 um square, the best of 350, 400 and 450 um^2 a half at ss_hot and ss_cold (``signoff sim build/dev/a2.toml tune --corner tt,ss_cold --at ctune=350,400,450``). A 210 um NMOS offset resistor gave 4.8 uA at ss_hot, too close to the limit, so 250 um was kept.

Bench cases disturbed by carrier-on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held-vrect cases started the carrier with the reservoir already full, so the coil common mode fell by about vrect/2 within 3 ns and the coupling caps carried that step onto the gates and the bias nodes. The stress figure at tt came from that step (2.57 V in the first 3 ns against 2.41 V later in ``signoff sim build/dev/a2.toml stress --corner tt``), and the bias took over 100 ns to recover, past the 60 to 100 ns window of the held current. In the receiver the reservoir is charged only by the carrier, so the stress case now ramps vrect from zero to 1.75 V over 50 ns, and the held current is taken from 300 to 400 ns. Final figures of ``signoff sim build/dev/rect.toml rectifier --corner C``:

=======  ============  =========  ============  ==========  =========
Corner   Current (mA)  Rise (ns)  Sink avg (V)  Stress (V)  Idle (uA)
=======  ============  =========  ============  ==========  =========
tt       1.51          95         not printed   2.20        2.58
ss_hot   0.57          none       1.11          2.12        3.16
ss_cold  0.70          none       0.98          2.19        1.90
ff_cold  2.98          37         not printed   2.28        2.43
=======  ============  =========  ============  ==========  =========

The first cut in the same bench gave 1.21 mA, 126 ns, 2.40 V and 3.3 uA at tt, and 2.70 mA, 40 ns and 2.43 V at ff_cold.

Attempt 2: NMOS gates on the opposite terminal at DC (not kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The NMOS gates were fed from the opposite terminal through 30 um of res_high_po and a 512 fF coupling cap, so the pair needs no bias and conducts from vrect of zero, and the NMOS reference was removed. At tt it gave 1.38 mA, 92 ns and 2.16 V, with the NMOS pairs at 1.84 V, but 40 uA idle. At ss_hot it gave 0.27 mA, 1.04 V and 26.6 uA (``signoff sim build/dev/rect.toml rectifier --corner tt``, ``signoff sim build/dev/a2.toml rectifier --corner ss_hot``, older bench). The NMOS pair, diode-connected through the coil, holds the coil low with the carrier off, so the PMOS pair must block the idle path at full drain voltage, and the offset that does so takes its drive away.

Attempt 3: NMOS bias lifted by a carrier detector (not kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A PMOS with its gate on the coil common mode (100 kohm from each terminal) was added to lift the NMOS bias towards threshold while the carrier runs, so the idle offset no longer limits the drive. The NMOS reference became a diode with a 250/345 um divider, and the lift came through 200 to 660 um of res_high_po. With a 2/0.15 um detector and a 62 um^2 divider bottom it gave 1.40 mA, 108 ns, 2.13 V and 2.1 uA at tt and 0.52 mA and 0.81 V at ss_cold (``signoff sim build/dev/a2e.toml bench --corner tt,ss_cold``), because the detector stays off at ss_cold, where vrect/2 is below the PMOS threshold. With an LVT detector (2/0.35 um) the carrier-off case latched at 350 uA at tt and 134 uA at ss_cold. The lifted NMOS pulls the coil down, which turns the detector on harder, so the idle state is lost.

Open after the second attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Device stress is 2.1 to 2.3 V with vrect held at 1.75 V, NMOS gate to drain being the worst pair. At tt the off NMOS sees its drain about 0.16 V above vrect while its gate swings half of the terminal swing below a bias that sits 0.23 V under threshold for the idle current.
* The slow corners stall near 1.0 to 1.1 V with the 0.68 mA sink. The held current at 1.55 V is 60 to 70 % of what ideal switches give, and ideal switches would hold 1.55 V at ss_hot only just.
* The 1.5 V crossing at tt takes 95 ns against about 90 ns.

Power management
----------------

Bias did not start at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The beta multiplier settled at 8 nA with vrect at 1.55 V
(``signoff sim build/dev/power.toml startup --corner ss_cold``).
The regular pfet_01v8 mirror and the NMOS diode needed more headroom than 1.55 V at -40 C.
The mirror and the start-up pull-up were moved to pfet_01v8_lvt, and the core was shortened to L = 1 um to cut the load on nbias, which brought the fast-ramp start-up to 93 ns at ss_cold.
The same run showed that a bias that never starts still found a 90 % crossing of its own leakage, so the bench now gives no figure when the settled current is under 1 uA.

Clamp idle limiter held the driver off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A diode-connected PMOS on the detector output, meant to keep the driver gate near its threshold while idle, only conducted in the tripped direction.
With it the driver could never carry more than the detector tail current, and the shunt stayed below 0.1 mA up to 2.0 V
(``signoff sim build/dev/power.toml clampdc --corner ss_cold``, a DC sweep of vrect).
The diode was replaced by a 600 kohm load to vrect, and the driver was moved to pfet_01v8_lvt.

Clamp loop unstable with a high-gain detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the resistive load the clamp loop crossed over near 100 MHz with a phase margin of -42 to -50 deg
(``signoff sim build/dev/power.toml stability --corner tt``).
The 60 pF reservoir is an integrator when it is fed by current, and the detector and driver poles sat below the crossover.
A 2 pF capacitor in series with 10 kohm from the detector output to vrect was added, and the driver load was cut to 10 kohm, which gave 68 to 77 deg at every corner.
This compensation slows the detector, so the 85 mV/ns ramp case is not met (see below).

Soft-start boost too weak
~~~~~~~~~~~~~~~~~~~~~~~~~

With the boost tail device driven from nbias the rail rose at about 3.4 mV/ns while the boost was on
(``signoff sim build/dev/power.toml probe --corner tt``, a scratch start-up deck).
The 6 um input pair could not pass more than about 60 uA with its gates at 0.9 V, and the boost device mirrored only 57 uA.
The input pair was widened to 24 um, the mirror to 16 um, and the boost device now takes its gate straight from vrect through an inverter driven by rail_up.

Rail fell out of its window after release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reservoir fed from 2.0 V behind 300 ohm, the rail rose late, overshot to 1.43 V and fell to 1.04 V after release, and rail_ok pulsed once before it stayed high
(``signoff sim build/dev/power.toml sequence --corner tt``, release 213 ns).
Three causes were found.
The reference ramp started from 0 V, so the NMOS input pair carried almost no current until the reference passed about 0.6 V and the gate stayed near vrect.
The boost was removed when the comparator tripped at 1.18 V, before the loop had settled, and the nominal tail then slewed the gate at about 2 mV/ns, so the rail sagged below the falling threshold and the comparator chattered.
The slew current also flowed through the 4.9 kohm nulling resistor, and the charge it left on the Miller capacitor made the rail stall at 1.23 V and creep at about 1 mV/ns with the boost still on.
The ramp device was widened so the reference settles within about 20 ns of bias start, the POR now drives rail_up from its release delay so the boost holds until release, the nulling resistor is shorted while the boost is on, and the pass gate is held one threshold below vrect (rather than at it) until the bias starts.

Boost mirrored from nbias slowed the bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A boost device mirrored from nbias (48 um wide) loaded nbias with about 0.4 pF, and the bias took until 140 ns to be detected at ss_cold
(``signoff sim build/dev/power.toml seqprobe --corner ss_cold``, a scratch copy of the sequence bench).
The boost gate is again driven from vrect through the rail_up inverter.

Tail step rang the rail after release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cutting the boost at once stepped the tail node, which kicked the feedback node by 90 mV through the input pair's gate capacitance, and the rail rang between 1.25 and 1.36 V after release
(``signoff sim build/dev/power.toml seqprobe --corner ss_cold``).
A 1 pF capacitor across the upper divider removed the kick but made the feedback node lead the rail, which stalled the start-up ramp for about 100 ns, so it was removed.
The boost now fades over some tens of ns through a weak pull-down and a 0.1 pF capacitor, which gave 1.27 to 1.34 V after release at ss_cold.

Clamp misses the 85 mV/ns ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the threshold moved to 1.72 V the ramp case still peaked at 2.16 V at tt and 2.18 V at ss_cold
(``signoff sim build/dev/power.toml startup --corner tt``).
The compensated detector slews its output at about 5 mV/ns, so the shunt turns on about 100 ns after the threshold.
A 1 pF capacitor from vrect to the shunt gate gave only 0.4 V of gate during the ramp and none once the ramp stopped, and left the peak at 2.164 V, so it was removed.
A level-sensitive fast path is still needed.

Larger gate tie did not cut the droop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Raising the vrect-to-gate capacitor from 5 to 15 pF cut the droop after a 100 mV dip only from 72 to 70 mV, dropped ldo_pm_deg to 43 deg at 50 uA, and slowed the start-up by 24 ns
(``signoff sim build/dev/power.toml regulation --corner tt --samples 0`` and ``stability --corner tt``).
With Miller compensation the rail follows a vrect step until the amplifier moves the Miller charge, so the gate tie only slows the droop. The 5 pF capacitor was kept.

Fast level path through an inverter chattered
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second comparator on tap, with a wider vref-side device for an offset, drove the shunt gate through an inverter and a PMOS.
With a 7.6 uA tail it tripped at 1.92 V and the ramp case peaked at 2.12 V, and with a 4 uA tail and a lower offset it peaked at 2.03 V and then swung between 1.68 and 2.03 V
(``signoff sim build/dev/b3/b3.toml fastramp --corner tt``, a clamp-only copy of the ramp case).
The comparator output had to swing rail to rail on about 10 fF from a few uA, which took about 3 ns each way, and the PMOS pulled the shunt gate to 1.7 V.
Tap also read 0.48 of vrect on the ramp against 0.523 at DC, because the detector gates load it, so xc1 was raised from 13.6 to 16.5 um.

Fast level path with a current-mode output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The inverter was replaced by a diode-connected NMOS on the comparator output, mirrored five times onto a node pulled up by 650 squares of res_high_po, which gates a weaker PMOS onto the shunt gate.
It trips at 1.818 to 1.882 V over the four corners with a 3.1 to 5.0 uA tail, settles smoothly between 1.86 and 1.90 V, and leaves clamp_pm_deg at 69 to 73 deg.
The ramp case peaked at 2.034 V at tt, 2.088 V at ss_cold, 2.072 V at ss_hot and 1.986 V at ff_cold, against 1.95 V
(``signoff sim build/dev/b3/b3.toml startup --corner tt``, and the same at each corner).
The diode node still has to rise about 0.25 V from the tail current, so the shunt gate moves about 3 ns after tap crosses the trip. This version is kept.

Hysteresis comparator was no faster
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Diode and cross-coupled PMOS loads (1.5 to 1 ratio) gave the comparator hysteresis, but the ramp case still peaked at 2.031 V with a 4 uA tail and at 2.030 V with an 11 uA tail, and a tail gated from tap instead of vref gave 2.044 V
(``signoff sim build/dev/b3/b3.toml fastramp --corner tt``).
The regeneration starts from a strongly unbalanced state, so the loads slew about 0.5 V on each side from the tail current before the loop gain takes over.
A path that meets 1.95 V needs about 1 ns from the threshold, which these few-uA comparators do not give.

Bias start-up slow at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fast-ramp start-up took 94.7 ns at ss_cold
(``signoff sim build/dev/power.toml startup --corner ss_cold``).
The 18 fF kick capacitor coupled only about 65 % of the ramp onto the kick node, and the regular injector, with its source on nbias, was barely on at -40 C, so nbias crept up at about 8 mV/ns.
Moving the injector drain from pbias to vrect made it 102 ns, so it was put back.
The injector is now a low-threshold device and the kick capacitor is 50 fF, which gave 23.9, 60.4, 40.8 and 21.0 ns at tt, ss_cold, ss_hot and ff_cold with the settled bias current unchanged at 3.7 to 5.1 uA
(``signoff sim build/dev/b3/b3.toml startup --corner ss_cold``).

Rail followed the reservoir through the Miller capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rail climbed to 1.56 V on a 1.55 to 1.95 V reservoir ramp at 10 mV/ns, fell to 1.04 V on the ramp back, and drooped 75 mV after a 100 mV, 1 ns dip
(``signoff sim build/dev/b4/b4.toml probe --corner tt``, a scratch deck of ramps and steps at 0.5 mA, and ``regulation --corner tt --samples 0``).
With the Miller capacitor on the pass gate, charge sharing on the gate changes the source-gate voltage by Cc/Ctotal times the difference between the vrect and rail movements, so the gate only settles once the rail has moved as far as vrect or the amplifier has slewed the Miller charge.
Raising the gate tie only shrinks that ratio, which is why the 15 pF attempt did not help.
NMOS cascodes (low threshold, gates on vref) were put on the input pair, and the compensation capacitor now runs from the rail to the source of the output-side cascode, so its current is fed into the gate without tying the gate to the rail.
The nulling resistor and its shorting switches were removed, since the current buffer leaves no right-half-plane zero.
The same ramp case gave 1.27 to 1.34 V, the droop fell to 11 mV, ldo_pm_deg was 53 to 61 deg over the four corners, and the rail stayed within 9.3 mV at vrect 1.40 V with 0.8 mA at ss_cold (``build/dev/b4/dropout.sp``).

Divider lag overshot the start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the change above the rail overshot to 1.386 V before release and to 1.369 V after it at ff_cold
(``signoff sim build/dev/b4/b4.toml seqprobe --corner ff_cold``, the sequence bench with extra measures).
The divider's 52 kohm Thevenin resistance against the input pair's gate capacitance delayed the feedback node by about 10 ns, while the boosted tail slewed the rail at 25 mV/ns.
A 0.39 pF capacitor across the upper divider brought the pre-release peak to 1.312 V and raised ldo_pm_deg at ff_cold from 53 to 64 deg (a 0.2 pF one gave 1.349 V and 60 deg).

Boost fade kicked the rail through the cascode node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_cold the rail still rose from 1.31 to 1.366 V after release while the boost faded
(``signoff sim build/dev/b4/b4.toml seqprobe --corner ff_cold``).
The cascode source moves up by about 0.1 V as the tail falls from its boosted value, and the compensation capacitor carries that step into the rail.
The boost device was cut from 12 um to 6 um, which gave 1.357 V with release at 259 ns at ss_cold, while 3 um gave 1.345 V but 283 ns, too close to the 300 ns limit.

Reset margin at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~

The slow-ramp release point in the regulation bench was 1.311 V at ss_cold, above the 1.300 V rail, so por_margin_v was negative (0.004 V before the regulator change)
(``signoff sim build/dev/b4/b4.toml regulation --corner ss_cold --samples 0``).
The comparator trips at 1.16 V on a slow rail ramp, but its 0.42/4 tail at -40 C left it about 20 ns late when the soft start brought the rail through the threshold, and the rail, still limited by vrect, went on rising through the release delay.
The tail was shortened to 1 um, which gave a release point of 1.290 V and a margin of 0.010 V, with the comparator and divider taking 6.9 uA at tt.

Sense amplifier
---------------

Decision memory from the SR latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first offset runs without mismatch gave +7.5 mV with the input ramped up and -7.6 mV with it ramped down, so the whole figure was hysteresis (``signoff sim build/dev/sense.toml offset --corner tt --samples 0`` and the same deck with the ramp reversed). The latch outputs drove the top device of each NAND stack, whose channel is formed or not depending on the held decision, so the load on the two regenerating nodes depended on the previous bit. The latch outputs now drive the bottom device of each stack, which is on through every precharge whatever the held state. The remaining hysteresis is about 1.3 mV each way, of which 0.4 mV is the ramp step.

First bit wrong at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

With standard-threshold precharge devices of 0.42 um the first decision after release was wrong at ss_cold while tt was right (``signoff sim build/dev/sense.toml holdopen --corner ss_cold``). From a 1.22 V rail at -40 C those devices barely turned on, so the drain nodes started each sample between 0.9 and 1.2 V and followed the carrier through the input pair's gate-drain capacitance. Low-threshold precharge devices restored the drains but loaded the clock, which then took 406 ps from CLK to the tail at ss_cold against 200 ps at tt and moved the sample 70 degrees of carrier off the peak. The precharge and latch PMOS are now low-threshold devices of 0.7 um and 2 um, and the second buffer stage pulls up through a low-threshold PMOS. The delay from CLK to the tail is now 144 ps at ss_cold, 114 ps at tt and 83 ps at ff_cold, and the first bit is right at all three. A sweep of the clock lead in ``holdopen`` put the right-decision window at -100 to 500 ps at tt and 0 to beyond 500 ps at ss_cold, so the bench leads CLK by 200 ps.

Offset sigma over the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the input pair was changed to 6 um by 0.5 um for speed, the offset sigma at tt was 8.33 mV over 30 samples against the specification's 8 mV (``signoff sim build/dev/sense.toml offset --corner tt --samples 30``). Comparing the same ten seeds, a 1 um wide cross-coupled latch contributed most of it. Doubling the width of both latch pairs brought the sigma to 5.08 mV over 30 samples.

Whole receiver
--------------

Loopback counted 255 errors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``testmode`` run at tt read 255 errors on the scan pins and the logic's outputs sat at the bridge's unknown level from release on (``signoff sim signoff/biax_tier.toml testmode --corner tt``). The input bridge had separate low and high thresholds, so rail_ok passed through an unknown band on its way up, and the asynchronous reset of every register saw an unknown and left the state unknown after release. The bridge now has one threshold at half the forced rail, and the same run gave 0 errors in 141 bits.

Rail under its window after release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole-receiver run at tt released at 270 ns with the rail at 1.218 V and the reservoir overshooting to 2.11 V (``signoff sim signoff/biax_tier.toml stream --corner tt``). The regulator was still slewing when rail_ok rose, and the clamp's reference loop was too slow to catch the reservoir. The start-up sequence and the clamp were reworked (see the power management notes), after which the same run gave a release at 167 ns, a rail of 1.235 to 1.428 V and a reservoir peak of 1.89 V. The rail then followed the reservoir up as the link pushed it to the clamp, which the cascoded compensation fixed: 1.290 to 1.361 V, release at 206 ns, 0 bit errors in 158 bits.

Quiescent run too slow
~~~~~~~~~~~~~~~~~~~~~~

With the logic as kit-cell transistors, 200 ns of ``quiescent`` took 6.7 minutes on one thread against 12 s with the logic reduced to its capture flop (scratch copies of the bench). The solver, not the device count alone, set the time. The bench now selects KLU, which halved the time, and its run was cut to 400 ns with the current taken over the last 100 ns, after the rail and the POR have settled.
